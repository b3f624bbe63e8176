* lna two-tone intermodulation
.include fixture.spice
.include ../circuit/lna.spice

vsupply vdd 0 {vdd}
xreference vdd irefo reference
viref irefo iref 0

* mode and enable pins, each driven by a kit inverter whose input is the pin's inverse
.param highgain=1
vmode hgb 0 {vdd*(1-highgain)}
xdrive hg hgb vdd 0 sg13g2_inv_1
xenable en 0 vdd 0 sg13g2_inv_1

* -30 dBm available in each tone from the 100 ohm source at 290 K
.param tone=28.2843m low=1.95e9 high=2.05e9
vlow src mid sin(0 {tone} {low})
vhigh mid 0 sin(0 {tone} {high})
rsource src single 100
xbalun single inp inn 0 balun

xdut inp inn outp outn hg en iref vdd 0 lna
cloadp outp 0 150f
cloadn outn 0 150f

* record window and largest time step. signoff refuses a parameter that only the
* control section uses, so these reach it through .csparam
.param maxstep=1p start=40n stop=60n
.csparam tmax={maxstep}
.csparam tstart={start-10p}
.csparam tstop={stop}

.control
* the source resistor at 290 K, as in the noise bench
let source_dtemp = 16.85 - $temp
alter rsource dtemp = $&source_dtemp
set wr_singlescale
set wr_vecnames
* the bias probes sit on nets of the core's own level, since the extracted netlist keeps no inner names
save v(src) v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.vcas) v(xdut.xcore.vcasb) v(iref)
* ngspice stores the first point one step after tstart, so the record starts 10 ps early
tran 1p $&tstop $&tstart $&tmax
let emf = v(src)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vx = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2
let vcas = v(xdut.xcore.vcas)
let vcasb = v(xdut.xcore.vcasb)
let vb = v(iref)
wrdata twotone.data emf vin vout vx vcas vcasb vb
.endc
.end

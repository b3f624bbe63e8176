* lna two-tone intermodulation at 1.95 and 2.05 GHz
.include fixture.spice
.include ../circuit/lna.spice

vsupply vdd 0 {vdd}
xreference vdd irefo reference
viref irefo iref 0

* the mode pin is driven by a kit inverter, so its input is the inverse of hg
.param highgain=1
vmode hgb 0 {vdd*(1-highgain)}
xdrive hg hgb vdd 0 sg13g2_inv_1

* -30 dBm available in each tone from the 100 ohm source at 290 K
.param tone=28.2843m
vlow src mid sin(0 {tone} 1.95e9)
vhigh mid 0 sin(0 {tone} 2.05e9)
rsource src single 100 temp=16.85
xbalun single inp inn 0 balun

xdut inp inn outp outn hg iref vdd 0 lna
cloadp outp 0 150f
cloadn outn 0 150f

* largest time step, 1 ps, halved to show that the figure holds
.param maxstep=1p
.csparam tmax={maxstep}

.control
set wr_singlescale
set wr_vecnames
save v(src) v(inp) v(inn) v(outp) v(outn)
* the start-up of the input network and the tank falls under 1e-4 of the output within 4 ns at
* tt and slow_cold in both modes, so 10 ns is left to settle. The 20 ns record then holds two
* periods of the tone spacing and whole periods of each tone. It begins 10 ps early because
* ngspice stores its first point one step after tstart.
tran 1p 30n 9.99n $&tmax
let emf = v(src)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata twotone.data emf vin vout
.endc
.end

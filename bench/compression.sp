* lna gain compression under a stepped single tone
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

* level plan in dBm of available power from the 100 ohm source: the small-signal level, then count
* levels from first in steps of step. Each level holds for hold after a linear ramp of ramp
.param frequency=2e9 smallsignal=-30 first=-14 step=1 count=17 hold=100n ramp=2n
.param period={ramp+hold}
.func emf(dbm) {sqrt(8*100*1e-3*10**(dbm/10))}
.func level(k) {k < 1 ? smallsignal : first + (min(k, count) - 1) * step}

* emf amplitude, ramped from the level before at the start of each period
bamplitude amplitude 0 v = emf(level(floor(time/period) - 1)) +
+ (emf(level(floor(time/period))) - emf(level(floor(time/period) - 1))) * min((time - floor(time/period)*period)/ramp, 1)
bsource src 0 v = v(amplitude) * sin(2*pi*frequency*time)
rsource src single 100
xbalun single inp inn 0 balun

xdut inp inn outp outn hg en iref vdd 0 lna
cloadp outp 0 150f
cloadn outn 0 150f

* the run ends with the last level. signoff refuses a parameter that only the control section
* uses, so these reach it through .csparam
.param maxstep=5p
.csparam tmax={maxstep}
.csparam tstop={(count+1)*period}

.control
* the source resistor at 290 K, as in the noise bench
let source_dtemp = 16.85 - $temp
alter rsource dtemp = $&source_dtemp
set wr_singlescale
set wr_vecnames
* the bias probes sit on nets of the core's own level, since the extracted netlist keeps no inner names
save v(amplitude) v(src) v(outp) v(outn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.vcas) v(xdut.xcore.vcasb) v(iref)
tran $&tmax $&tstop 0 $&tmax
let envelope = v(amplitude)
let emf = v(src)
let vout = v(outp) - v(outn)
let vx = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2
let vcas = v(xdut.xcore.vcas)
let vcasb = v(xdut.xcore.vcasb)
let vb = v(iref)
wrdata compression.data envelope emf vout vx vcas vcasb vb
.endc
.end

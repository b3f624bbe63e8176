* lna supply power and bias in both modes, from power-up
* the reference current enters at vdd and is counted in the power
.include fixture.spice
.include ../circuit/lna.spice

* supply ramps up at 0.1 us, mode goes to low current at 1.3 us
vsupply supply 0 pwl(0 0 0.1u 0 0.2u {vdd})
vpin supply vdd 0
xreference supply irefo reference
viref irefo iref 0
vmode hgb 0 pwl(0 0 1.3u 0 1.3001u {vdd})
* both pin drivers on the measured supply, so that the pull-downs count in the power
xdrive hg hgb vdd 0 sg13g2_inv_1
xenable en 0 vdd 0 sg13g2_inv_1

* settled windows, one in each mode
vgate gate 0 pwl(0 0 1.0u 0 1.0001u 1 1.2u 1 1.2001u 0 2.3u 0 2.3001u 1 2.5u 1)

* quiet source, its resistor held at 290 K as in the noise bench
rsource single 0 100
xbalun single inp inn 0 balun

xdut inp inn outp outn hg en iref vdd 0 lna
cloadp outp 0 150f
cloadn outn 0 150f

.control
* the source resistor at 290 K, as in the noise bench
let source_dtemp = 16.85 - $temp
alter rsource dtemp = $&source_dtemp
set wr_singlescale
set wr_vecnames
save v(vdd) v(iref) i(vpin) i(viref) v(hg) v(gate) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.sp) v(xdut.sn)
tran 1n 2.5u
let vpin = v(iref)
let ivdd = i(vpin)
let iref = i(viref)
let vdsp = v(xdut.xcore.xp) - v(xdut.sp)
let vdsn = v(xdut.xcore.xn) - v(xdut.sn)
let hg = v(hg)
let gate = v(gate)
let vdd = v(vdd)
wrdata power.data vdd ivdd iref hg gate vdsp vdsn vpin
.endc
.end

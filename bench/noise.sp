* lna noise figure in high-gain mode
.include fixture.spice
.include ../circuit/lna.spice

vsupply vdd 0 {vdd}
xreference vdd irefo reference
viref irefo iref 0

vmode hgb 0 0
xdrive hg hgb vdd 0 sg13g2_inv_1
xenable en 0 vdd 0 sg13g2_inv_1

* 100 ohm source. A resistor's noise temperature is the circuit's plus its dtemp, which the control
* section sets to 16.85 C less the circuit's, so that the source is at 290 K at every corner. ngspice
* takes an instance temp= of 16.85 as a noise temperature of 317 K
vsource src 0 dc 0 ac 1
rsource src single 100
xbalun single inp inn 0 balun

xdut inp inn outp outn hg en iref vdd 0 lna
cloadp outp 0 150f
cloadn outn 0 150f

.control
* the source resistor at 290 K
let source_dtemp = 16.85 - $temp
alter rsource dtemp = $&source_dtemp
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsource lin 21 1.9e9 2.1e9
setplot noise1
wrdata noise.data inoise_spectrum
.endc
.end

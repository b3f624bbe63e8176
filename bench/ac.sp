* lna voltage gain and band tilt in both modes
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

* 100 ohm differential source, its resistor held at 290 K as in the noise bench
vsource src 0 dc 0 ac 1
rsource src single 100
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
save v(inp) v(inn) v(outp) v(outn)
ac lin 41 1.8e9 2.2e9
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata ac_hg.data vin vout

alterparam highgain=0
reset
* reset drops the alter, so the source is held again
let source_dtemp = 16.85 - $temp
alter rsource dtemp = $&source_dtemp
ac lin 41 1.8e9 2.2e9
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata ac_lg.data vin vout
.endc
.end

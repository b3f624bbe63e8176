* lna voltage gain in both modes
.include fixture.spice
.include ../circuit/lna.spice

vsupply vdd 0 {vdd}
xreference vdd irefo reference
viref irefo iref 0

* the mode pin is driven by a kit inverter, so its input is the inverse of hg
.param highgain=1
vmode hgb 0 {vdd*(1-highgain)}
xdrive hg hgb vdd 0 sg13g2_inv_1

* 100 ohm differential source at 290 K
vsource src 0 dc 0 ac 1
rsource src single 100 temp=16.85
xbalun single inp inn 0 balun

xdut inp inn outp outn hg iref vdd 0 lna
cloadp outp 0 150f
cloadn outn 0 150f

.control
ac lin 21 1.9e9 2.1e9
let gain = vdb(outp,outn) - vdb(inp,inn)
meas ac gain_hg_db find gain at=2e9

alterparam highgain=0
reset
ac lin 21 1.9e9 2.1e9
let gain = vdb(outp,outn) - vdb(inp,inn)
meas ac gain_lg_db find gain at=2e9
.endc
.end

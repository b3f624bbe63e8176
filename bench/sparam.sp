* lna differential s-parameters in both modes
.include fixture.spice
.include ../circuit/lna.spice

vsupply vdd 0 {vdd}
xreference vdd irefo reference
viref irefo iref 0

.param highgain=1
vmode hgb 0 {vdd*(1-highgain)}
xdrive hg hgb vdd 0 sg13g2_inv_1

* 100 ohm ports through ideal baluns
vport1 single1 0 dc 0 ac 1 portnum 1 z0 100
xbalun1 single1 inp inn 0 balun
vport2 single2 0 dc 0 ac 0 portnum 2 z0 100
xbalun2 single2 blockp blockn 0 balun
* the outputs rest near vdd, so the output balun is dc blocked
cblockp outp blockp 1u
cblockn outn blockn 1u

xdut inp inn outp outn hg iref vdd 0 lna
cloadp outp 0 150f
cloadn outn 0 150f

.control
set wr_singlescale
set wr_vecnames
sp lin 991 0.1e9 10e9
wrdata sparam_hg.data s_1_1 s_2_1 s_1_2 s_2_2

alterparam highgain=0
reset
sp lin 991 0.1e9 10e9
wrdata sparam_lg.data s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end

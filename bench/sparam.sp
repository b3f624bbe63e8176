* lna differential and single-ended s-parameters in both modes
.include fixture.spice
.include ../circuit/lna.spice

vsupply vdd 0 {vdd}
xreference vdd irefo reference
viref irefo iref 0

.param highgain=1
vmode hgb 0 {vdd*(1-highgain)}
xdrive hg hgb vdd 0 sg13g2_inv_1
xenable en 0 vdd 0 sg13g2_inv_1

* sp takes every port in the circuit, so the port set not in use is renumbered
* above the active one and cut off by 1e12 ohm bench resistors
.param fourport=0
.param rtwo={fourport ? 1e12 : 1e-6}
.param rfour={fourport ? 1e-6 : 1e12}

* 100 ohm ports through ideal baluns
vport1 single1 0 dc 0 ac 1 portnum {fourport ? 5 : 1} z0 100
xbalun1 single1 balun1p balun1n 0 balun
rbalun1p balun1p inp {rtwo}
rbalun1n balun1n inn {rtwo}
vport2 single2 0 dc 0 ac 0 portnum {fourport ? 6 : 2} z0 100
xbalun2 single2 balun2p balun2n 0 balun
rbalun2p balun2p blockp {rtwo}
rbalun2n balun2n blockn {rtwo}

* 50 ohm single-ended ports 1 to 4 on inp, inn, outp and outn
vportinp portinp 0 dc 0 ac 0 portnum {fourport ? 1 : 3} z0 50
vportinn portinn 0 dc 0 ac 0 portnum {fourport ? 2 : 4} z0 50
vportoutp portoutp 0 dc 0 ac 0 portnum {fourport ? 3 : 5} z0 50
vportoutn portoutn 0 dc 0 ac 0 portnum {fourport ? 4 : 6} z0 50
rportinp portinp inp {rfour}
rportinn portinn inn {rfour}
rportoutp portoutp blockp {rfour}
rportoutn portoutn blockn {rfour}

* the outputs rest near vdd, so both output port sets are dc blocked
cblockp outp blockp 1u
cblockn outn blockn 1u

xdut inp inn outp outn hg en iref vdd 0 lna
cloadp outp 0 150f
cloadn outn 0 150f

.control
set wr_singlescale
set wr_vecnames
set fourport_vectors = ( s_1_1 s_2_1 s_3_1 s_4_1 s_1_2 s_2_2 s_3_2 s_4_2 s_1_3 s_2_3 s_3_3 s_4_3 s_1_4 s_2_4 s_3_4 s_4_4 )

sp lin 991 0.1e9 10e9
wrdata sparam_hg.data s_1_1 s_2_1 s_1_2 s_2_2

alterparam fourport=1
reset
sp lin 991 0.1e9 10e9
wrdata sparam4_hg.data $fourport_vectors

alterparam highgain=0
alterparam fourport=0
reset
sp lin 991 0.1e9 10e9
wrdata sparam_lg.data s_1_1 s_2_1 s_1_2 s_2_2

alterparam fourport=1
reset
sp lin 991 0.1e9 10e9
wrdata sparam4_lg.data $fourport_vectors
.endc
.end

measure_sparam4_pad_reordered: the pad of measure_sparam4_pad with its ports numbered in another order

* ports 1 to 4 on outn, inp, outp and inn
v1 outn 0 dc 0 ac 1 portnum 1 z0 50
v2 inp 0 dc 0 ac 0 portnum 2 z0 50
v3 outp 0 dc 0 ac 0 portnum 3 z0 50
v4 inn 0 dc 0 ac 0 portnum 4 z0 50

* the tap is a virtual ground for the differential mode only
rseriesp inp outp 25
rseriesn inn outn 25
rshuntp outp tap 50
rshuntn outn tap 50
rtap tap 0 12.5

.control
set wr_singlescale
set wr_vecnames
set vectors = ( s_1_1 s_2_1 s_3_1 s_4_1 s_1_2 s_2_2 s_3_2 s_4_2 s_1_3 s_2_3 s_3_3 s_4_3 s_1_4 s_2_4 s_3_4 s_4_4 )

* high-gain pad, 75 ohm a side to ground in common mode
sp lin 100 0.1G 10G
wrdata sparam4_hg.data $vectors

* low-current pad, 200 ohm a side to ground in common mode
alter rtap 75
sp lin 100 0.1G 10G
wrdata sparam4_lg.data $vectors
.endc

.end

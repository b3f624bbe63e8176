measure_sparam_pad: resistive L pads between two 100 ohm differential ports

* the pads float, and their single tie to ground carries no current
v1 inp inn dc 0 ac 1 portnum 1 z0 100
v2 outp outn dc 0 ac 0 portnum 2 z0 100
rseriesp inp outp 50
rseriesn inn outn 50
rshunt outp outn 100
rground inn 0 1k

.control
set wr_singlescale
set wr_vecnames

* high-gain pad, 100 ohm in series and 100 ohm across port 2
sp lin 100 0.1G 10G
wrdata sparam_hg.data s_1_1 s_2_1 s_1_2 s_2_2

* low-current pad, 50 ohm in series and 200 ohm across port 2
alter rseriesp 25
alter rseriesn 25
alter rshunt 200
sp lin 100 0.1G 10G
wrdata sparam_lg.data s_1_1 s_2_1 s_1_2 s_2_2
.endc

.end

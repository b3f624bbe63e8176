measure_ac_networks: a series RLC read across its capacitor, and an RC loaded divider

* high gain: 25 ohm, 10 nH and 0.65 pF in series, resonant at 1.974 GHz with a Q of 5
v1 inp inn dc 0 ac 1
rtie inn 0 1k
rseries inp mid 25
lseries mid outp 10n
cshunt outp inn 0.65p

* low gain: 100 ohm into 100 ohm parallel 0.5 pF
v2 lgin 0 dc 0 ac 1
rupper lgin lgout 100
rlower lgout 0 100
clower lgout 0 0.5p

.control
set wr_singlescale
set wr_vecnames

* every 40 MHz from 1.83 GHz, so that 1.9, 2.0 and 2.1 GHz fall between points
ac lin 11 1.83e9 2.23e9
let vin = v(lgin)
let vout = v(lgout)
wrdata ac_lg.data vin vout

* signoff's start-up file sets numdgt=10, which widens the columns
set numdgt=10
ac lin 41 1.8e9 2.2e9
let vin = v(inp) - v(inn)
let vout = v(outp) - v(inn)
wrdata ac_hg.data vin vout
.endc

.end

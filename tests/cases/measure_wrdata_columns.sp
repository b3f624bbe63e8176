measure_wrdata_columns: real and complex vectors written by wrdata

v1 a 0 dc 0 ac 1 sin(0 1 1meg)
r1 a b 1k
c1 b 0 159.155p

.control
set wr_vecnames

* one scale column per vector
ac lin 3 0.5meg 1.5meg
let gain = mag(v(b))
wrdata multiscale.data gain v(b)

* the layout of the testbenches
set wr_singlescale
wrdata mixed.data gain v(b) v(a)
tran 10n 1u
wrdata transient.data v(a) v(b)

* no header line
unset wr_vecnames
wrdata unnamed.data v(a) v(b)
.endc

.end

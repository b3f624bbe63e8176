* cross-coupled common-gate pair
.subckt cascode_pair xp xn outp outn vcas vcasb vss
* section a (always on), 2 x 36 fingers of 2 um a side
xm3ap1 outp gap xp vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
xm3ap2 outp gap xp vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
xm3an1 outn gan xn vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
xm3an2 outn gan xn vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1

* section b, off in low-current mode
xm3bp1 outp gbp xp vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
xm3bp2 outp gbp xp vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
xm3bn1 outn gbn xn vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
xm3bn2 outn gbn xn vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1

* cross-coupling, each source to the opposite gates, about 8 x cgs of a section
xccap xp gan cap_cmim w=45u l=45u
xccan xn gap cap_cmim w=45u l=45u
xccbp xp gbn cap_cmim w=45u l=45u
xccbn xn gbp cap_cmim w=45u l=45u

* gate bias, high against the coupling capacitors at 2 GHz
xrcap vcas gap vss rppd w=0.5u l=19u
xrcan vcas gan vss rppd w=0.5u l=19u
xrcbp vcasb gbp vss rppd w=0.5u l=19u
xrcbn vcasb gbn vss rppd w=0.5u l=19u

* wire loads
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
.ends cascode_pair

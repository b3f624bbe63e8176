* schematic-style core: the coupling capacitors inside cascode_pair, written gate first
.subckt input_pair gp gn sp sn xp xn vss
xm1p xp gp sp vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm1n xn gn sn vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
.ends input_pair

.subckt cascode_pair xp xn outp outn vcas vcasb vss
xm3ap outp gap xp vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
xm3an outn gan xn vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
xm3bp outp gbp xp vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
xm3bn outn gbn xn vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1

* cross-coupling
xccap gan xp cap_cmim w=45u l=45u
xccan gap xn cap_cmim w=45u l=45u
xccbp gbn xp cap_cmim w=45u l=45u
xccbn gbp xn cap_cmim w=45u l=45u

* bias and loads that touch the same nets
xrcap vcas gap vss rppd w=0.5u l=19u
xrcan vcas gan vss rppd w=0.5u l=19u
xrcbp vcasb gbp vss rppd w=0.5u l=19u
xrcbn vcasb gbn vss rppd w=0.5u l=19u
xcgap gap vss cap_cmim w=5u l=5u
xwxp xp vss cparasitic c=20f
.ends cascode_pair

.subckt lna_core gp gn sp sn outp outn iref vcasb vdd vss
xinput gp gn sp sn xp xn vss input_pair
xcascode xp xn outp outn iref vcasb vss cascode_pair
xctp outp vdd cap_cmim w=26u l=26u
.ends lna_core

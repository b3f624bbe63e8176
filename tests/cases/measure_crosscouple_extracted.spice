* extracted-style core: one flat subckt, nets named after the schematic's hierarchy, and
* drain and source of x3 and x1 written in the other order as Magic does
.subckt lna_core gp gn sp sn outp outn iref vcasb vdd vss
X0 xp gp sp vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
X1 sn gn xn vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
X2 outp xcascode_gap xp vss sg13_lv_nmos w=72u l=0.13u ng=36
+ rfmode=1
X3 xn xcascode_gan outn vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
X4 outp xcascode_gbp xp vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
X5 outn xcascode_gbn xn vss sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
X6 xp xcascode_gan cap_cmim w=45u l=45u
X7 xcascode_gap xn cap_cmim w=45u l=45u
X8 xp
+ xcascode_gbn cap_cmim w=45u l=45u
X9 xcascode_gbp xn cap_cmim w=45u l=45u
X10 iref xcascode_gap vss rppd w=0.5u l=19u
X11 iref xcascode_gan vss rppd w=0.5u l=19u
X12 vcasb xcascode_gbp vss rppd w=0.5u l=19u
X13 vcasb xcascode_gbn vss rppd w=0.5u l=19u
X14 outp vdd cap_cmim w=26u l=26u
C0 xcascode_gap xn 1.52f
C1 xp vss 21.3f
.ends lna_core

* common-source input pair with gate-source capacitors
.subckt input_pair gp gn g1p g1n sp sn xp xn vb vss
* dc blocks, large against cgs + cx
xcdcp gp g1p cap_cmim w=50u l=50u
xcdcn gn g1n cap_cmim w=50u l=50u

* gate bias from the mirror, high against the source at the gate node
xrbp vb g1p vss rppd w=0.5u l=19u
xrbn vb g1n vss rppd w=0.5u l=19u

* cx holds the input capacitance so that m1 runs at a higher current density
xcxp g1p sp cap_cmim w=18u l=18u
xcxn g1n sn cap_cmim w=18u l=18u

* m1, 8 x 9 fingers of 2 um a side. the instance is repeated because
* each rf instance carries about 40 ohm of gate resistance
xm1p1 xp g1p sp vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1p2 xp g1p sp vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1p3 xp g1p sp vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1p4 xp g1p sp vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1p5 xp g1p sp vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1p6 xp g1p sp vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1p7 xp g1p sp vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1p8 xp g1p sp vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1n1 xn g1n sn vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1n2 xn g1n sn vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1n3 xn g1n sn vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1n4 xn g1n sn vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1n5 xn g1n sn vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1n6 xn g1n sn vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1n7 xn g1n sn vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
xm1n8 xn g1n sn vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1
.ends input_pair

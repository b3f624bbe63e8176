* lna_core written for the rule script's test in the form of a Magic extraction
.subckt lna_core gp gn sp sn outp outn hg iref vdd vss
X0 xp gp sp vss sg13_lv_nmos w=2u l=0.13u ng=1
X1 xn gn sn vss sg13_lv_nmos w=2u l=0.13u ng=1
X2 outp gap xp vss sg13_lv_nmos w=2u l=0.13u ng=1
X3 outn gap xn vss sg13_lv_nmos w=2u l=0.13u ng=1
X4 gap hg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
X5 iref iref vss vss sg13_lv_nmos w=1u l=0.5u ng=1
Cw0 outp vss 1.2e-15
Cw1 outn vss 1.2e-15
.ends lna_core

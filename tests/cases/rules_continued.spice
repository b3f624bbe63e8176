* lna_core, its ports over three lines
.subckt lna_core_bias iref vbias vdd vss
X0 iref iref vss vss sg13_lv_nmos w=1u l=0.5u ng=1
X1 vbias iref vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends lna_core_bias

.SUBCKT LNA_CORE gp gn sp sn
* outputs, mode and supplies
+ outp outn hg   $ continued
+ iref vdd vss
X0 xp gp sp vss sg13_lv_nmos w=2u l=0.13u ng=1
X1 xn gn sn vss sg13_lv_nmos w=2u l=0.13u ng=1
X2 outp gap xp vss sg13_lv_nmos w=2u l=0.13u ng=1
X3 outn gap xn vss sg13_lv_nmos w=2u l=0.13u ng=1
X4 gap hg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
X5 iref iref vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.ENDS LNA_CORE

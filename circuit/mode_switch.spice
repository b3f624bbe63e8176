* high-gain and low-current mode switching
.subckt mode_switch hg vcas vcasb rsw outp outn vdd vss
* hg inverter
xinvp hgb hg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn hgb hg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* replica finger source switch, on in low-current mode with vgs = vdd
xmrs rsw hgb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* section b bias line, cut from vcas and pulled down in low-current mode
xmbs vcasb hgb vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmbd vcasb hgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* tank shunt, about 0.9 kohm a side in low-current mode. the pmos sits at
* the differential midpoint with its channel at vdd
xrshp outp shp vss rppd w=4u l=14u
xrshn outn shn vss rppd w=4u l=14u
xmsh shp hg shn vdd sg13_lv_pmos w=40u l=0.13u ng=10
.ends mode_switch

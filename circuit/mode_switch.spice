* high-gain and low-current mode switching
.subckt mode_switch hg vcas vcasb rsw g1p g1n outp outn vdd vss
* hg inverter
xinvp hgb hg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn hgb hg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* replica finger source switch, on in low-current mode with vgs = vdd
xmrs rsw hgb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* section b bias line, cut from vcas and pulled down in low-current mode
xmbs vcasb hgb vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmbd vcasb hgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* tank shunt, about 1.8 kohm a side in low-current mode. the input shunt holds the
* band tilt now, so the tank shunt is kept light to leave the low mode its gain. the pmos
* sits at the differential midpoint with its channel at vdd
xrshp outp shp vss rppd w=4u l=28u
xrshn outn shn vss rppd w=4u l=28u
xmsh shp hg shn vdd sg13_lv_pmos w=40u l=0.13u ng=10

* input shunt, on in low-current mode. it lifts the input resistance that m1 loses at half its
* current and lowers the gate swing. each side is ac-coupled so that its nmos rests at vss, since a
* switch whose channel sat at vb would keep only 0.4 V of drive at slow_cold
xcip g1p icp cap_cmim w=30u l=30u
xcin g1n icn cap_cmim w=30u l=30u
xrip icp iwp vss rppd w=2u l=1.6u
xrin icn iwn vss rppd w=2u l=1.6u

* about 80 ohm on at slow_cold, part of the shunt. a wider switch loads the gates in high gain
xmip iwp hgb vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xmin iwn hgb vss vss sg13_lv_nmos w=10u l=0.13u ng=5
.ends mode_switch

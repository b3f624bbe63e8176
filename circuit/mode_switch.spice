* high-gain and low-current mode switching
.subckt mode_switch hg en vb vcas vcasb rsw g1p g1n outp outn vdd vss
* pin pull-downs, so that an open hg selects low current and an open en powers down. a 40 um
* channel draws at most 1 uA from a driven pin, at fast_cold
xpdh hg vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1
xpde en vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1

* the pull-down's gate couples about 30 fF of the supply ramp into an open pin and would lift it past
* the gate threshold at power-up. about 220 fF to vss holds an open pin near 0.15 V at tt
xchg hg vss cap_cmim w=12u l=12u
xcen en vss cap_cmim w=12u l=12u

* mode gate, hgb = not (hg and en), so that power-down rests the switches in low-current mode
xnap hgb hg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnbp hgb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnan hgb hg nm vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbn nm en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* power-down: vb to vss, about 20 mV at slow_cold with the reference's 100 uA still flowing
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmvb vb enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* hg buffered for the tank-shunt switch, so that the pin carries no 40 um gate tied to the supply
xhip hgi hgb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhin hgi hgb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* replica finger source switch, on in low-current mode with vgs = vdd
xmrs rsw hgb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* section b bias line, cut from vcas and pulled down in low-current mode
xmbs vcasb hgb vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmbd vcasb hgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* tank shunt, about 1.8 kohm a side in low-current mode. the input shunt holds the
* band tilt now, so the tank shunt is kept light to leave the low mode its gain. the pmos
* sits at the differential midpoint with its channel at vdd, drawn as two halves that mirror each other
xrshp outp shp vss rppd w=4u l=28u
xrshn outn shn vss rppd w=4u l=28u
xmsh1 shp hgi shn vdd sg13_lv_pmos w=20u l=0.13u ng=5
xmsh2 shp hgi shn vdd sg13_lv_pmos w=20u l=0.13u ng=5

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

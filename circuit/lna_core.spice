* drawn core of the lna, everything but the coils
.include bias_mirror.spice
.include input_pair.spice
.include cascode_pair.spice
.include output_tank.spice
.include mode_switch.spice

.subckt lna_core gp gn sp sn outp outn hg en iref vdd vss
xbias iref vcas rsw en vdd vss bias_mirror
xinput gp gn g1p g1n sp sn xp xn iref vss input_pair
xcascode xp xn outp outn vcas vcasb vss cascode_pair
xtank outp outn vdd vss output_tank
xmode hg en iref vcas vcasb rsw g1p g1n outp outn vdd vss mode_switch
.ends lna_core

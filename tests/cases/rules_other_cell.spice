* lna_core_parts written for the rule script's test in the form of a Magic extraction
.subckt lna_core_parts ra rb vdd vss
X0 rb ra vss rppd l=19u w=0.5u b=0
.ends lna_core_parts
xparts ra rb vdd vss lna_core_parts

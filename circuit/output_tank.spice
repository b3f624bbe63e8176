* de-q'd output tank, the load coils are off core
.subckt output_tank outp outn vdd vss
* load resistor, with the coil loss about 210 ohm a side (loaded q near 3)
xrlp vdd outp vss rppd w=4u l=2.6u
xrln vdd outn vss rppd w=4u l=2.6u

* tuning with 6 nH, 150 fF of next stage and the device capacitance. the
* output peaks above 2.0 GHz so that it rises where the input network falls
xctp outp vdd cap_cmim w=20u l=20u
xctn outn vdd cap_cmim w=20u l=20u

* wire loads
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends output_tank

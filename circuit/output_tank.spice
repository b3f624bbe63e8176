* de-q'd output tank, the load coils are off core
.subckt output_tank outp outn vdd vss
* load resistor sets about 150 ohm a side with the coil loss
xrlp vdd outp vss rppd w=4u l=2.6u
xrln vdd outn vss rppd w=4u l=2.6u

* tuning for 2.0 GHz with 4.7 nH, 150 fF of next stage and the device capacitance
xctp outp vdd cap_cmim w=26u l=26u
xctn outn vdd cap_cmim w=26u l=26u

* wire loads
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends output_tank

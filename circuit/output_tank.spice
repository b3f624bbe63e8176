* de-q'd output tank, the load coils are off core
.subckt output_tank outp outn vdd vss
* load resistor, a loaded q near 3 with the coil loss
xrlp vdd outp vss rppd w=4u l=3u
xrln vdd outn vss rppd w=4u l=3u

* tuning with 5.8 nH, 150 fF of next stage and the device capacitance. the
* output peaks above 2.0 GHz so that it rises where the input network falls
xctp outp vdd cap_cmim w=16u l=16u
xctn outn vdd cap_cmim w=16u l=16u
.ends output_tank

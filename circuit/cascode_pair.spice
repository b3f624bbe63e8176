* cross-coupled common-gate pair
.subckt cascode_pair xp xn outp outn vcas vcasb vss
* section a, on in both modes. m3 is a third of m1 at twice its current
* density, so that node x keeps more capacitance of its own than m3 adds
xm3ap outp gap xp vss sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1
xm3an outn gan xn vss sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1

* section b, off in low-current mode. it is drawn without the rf model,
* whose non-quasi-static nodes chatter once the device is deep in cut-off
* (vgs near -0.5 V at fast_cold) and stall the transient
xm3bp outp gbp xp vss sg13_lv_nmos w=24u l=0.13u ng=12
xm3bn outn gbn xn vss sg13_lv_nmos w=24u l=0.13u ng=12

* cross-coupling, about ten times the cgs of a section. the top plate is the gate
* side, so the bottom plate's parasitic lands on node x
xccap gan xp cap_cmim w=18u l=18u
xccan gap xn cap_cmim w=18u l=18u
xccbp gbn xp cap_cmim w=18u l=18u
xccbn gbp xn cap_cmim w=18u l=18u

* gate bias, high against the coupling capacitors at 2 GHz
xrcap vca gap vss rppd w=0.5u l=19u
xrcan vca gan vss rppd w=0.5u l=19u
xrcbp vcb gbp vss rppd w=0.5u l=19u
xrcbn vcb gbn vss rppd w=0.5u l=19u

* common-mode isolation of the gate bias. the taps vca and vcb are differential virtual grounds,
* so only the common mode sees these 40 kohm. tied straight to the vcas reservoir, the gates follow
* node x through cc in common mode and make m3 an inductor there, which m1's cgd turns into a
* negative input resistance near 150 MHz. four segments of the rc size, two a side, take the
* common-mode input reflection most of the way to that of gates held at ac ground
xrtap1 vcas tap vss rppd w=0.5u l=19u
xrtap2 tap mida vss rppd w=0.5u l=19u
xrtan2 mida tan vss rppd w=0.5u l=19u
xrtan1 tan vca vss rppd w=0.5u l=19u
xrtbp1 vcasb tbp vss rppd w=0.5u l=19u
xrtbp2 tbp midb vss rppd w=0.5u l=19u
xrtbn2 midb tbn vss rppd w=0.5u l=19u
xrtbn1 tbn vcb vss rppd w=0.5u l=19u
.ends cascode_pair

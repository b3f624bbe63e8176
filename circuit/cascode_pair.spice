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
xrcap vcas gap vss rppd w=0.5u l=19u
xrcan vcas gan vss rppd w=0.5u l=19u
xrcbp vcasb gbp vss rppd w=0.5u l=19u
xrcbn vcasb gbn vss rppd w=0.5u l=19u
.ends cascode_pair

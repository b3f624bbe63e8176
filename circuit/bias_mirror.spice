* wide-swing cascode mirror
.subckt bias_mirror vb vcas rsw en vdd vss
* replica cascode near the current density of m3. the replicas carry dc
* only and take the plain model: with the rf model their gate nets would mark
* every device on vb and vcas as rf after extraction, and the start-up pmos,
* deep in cut-off, then stalls the transient
xm3r vb vcas r vss sg13_lv_nmos w=2u l=0.13u ng=1

* replica input device, two 2 um fingers against 72 in m1 (ratio 36)
xm1r r vb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* added in low-current mode by the source switch in mode_switch. 2.4 um
* fingers keep the highest mismatch sample of low-current power 5 % under its limit
xm1s r vb rsw vss sg13_lv_nmos w=4.8u l=0.13u ng=2

* vcas branch, a pull from vdd into an m3-like diode over a triode device.
* vcas must sit within 30 mV of vdd at slow_cold to leave m1 its 0.2 V,
* and the replica cascode tolerates triode at fast_cold
xrv vdd vcas vss rppd w=1u l=3u
xmc3 vcas vcas c vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmc1 c vcas f vss sg13_lv_nmos w=1u l=4u ng=1

* footer, cut in power-down. under 3 mV at the branch's 45 uA, where a header from vdd would
* take 25 to 30 um for the same drop
xmf f en vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* start-up path, holds the pin at the low-current bias while vcas is low on a
* supply ramp within its delay below. on a slower ramp it lets go first.
* m3r takes the reference current only once vcas nears 0.5 V, while a pmos
* gated by vcas itself lets go near 0.2 V, and the reference would charge vb
* 0.35 V high in between. the pmos gate therefore follows vcas through about
* 105 kohm and 1.35 pF, about 140 ns
xrsd vcas sg vss rppd w=0.5u l=25u b=7
xcsd sg vss cap_cmim w=30u l=30u

* wide enough to stay in triode, under 45 mV from source to drain at 100 uA
xmsp s sg vb vb sg13_lv_pmos w=32u l=0.13u ng=16

* diode repeats m1r and m1s, so high gain powers up below its settled current
xmsr s s vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmss s s vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2

* decoupling. the vcas pull from vdd is near 1 kohm, so section b's 0.5 pF
* at a mode change dips vcas by a few mV and a small reservoir serves
xcvb vb vss cap_cmim w=20u l=20u
xcres vcas vss cap_cmim w=30u l=30u
.ends bias_mirror

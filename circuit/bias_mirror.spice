* iref-biased cascoded mirror
.subckt bias_mirror vcas vb rsw vss
* iref enters at vcas and needs no vdd path, so no zero-current state exists
* rk sets vcas - vb near 0.22 V at 100 uA
xrk vcas vb vss rppd w=1u l=7.8u

* replica cascode, four 2 um fingers against 144 in m3
xm3r vb vcas r vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1

* replica input device, two 2 um fingers against 72 in m1 (ratio 36)
xm1r r vb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* switched finger halves the density in low-current mode, its source switch is in mode_switch
xm1s r vb rsw vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* decoupling on the bias lines
xcvb vb vss cap_cmim w=20u l=20u
xcvc vcas vss cap_cmim w=20u l=20u
xwvb vb vss cparasitic c=10f
.ends bias_mirror

* lna start-up in high-gain mode with the reference before and after the supply, wake-up on en, and mode changes
.include fixture.spice
.include ../circuit/lna.spice

* early: reference supply at 0.5 us, lna supply at 1.5 us
vrefearly refsupplyearly 0 pwl(0 0 0.5u 0 0.6u {vdd})
vsupplyearly supplyearly 0 pwl(0 0 1.5u 0 1.6u {vdd})

* late: lna supply at 0.5 us, reference supply at 1.5 us
vreflate refsupplylate 0 pwl(0 0 1.5u 0 1.6u {vdd})
vsupplylate supplylate 0 pwl(0 0 0.5u 0 0.6u {vdd})

* wake: reference supply at 0.1 us, lna supply at 0.5 us, en rises at 1.6 us. the reference
* leads, so the pin figure of this case reads the pin before the supply as in early
vrefwake refsupplywake 0 pwl(0 0 0.1u 0 0.2u {vdd})
vsupplywake supplywake 0 pwl(0 0 0.5u 0 0.6u {vdd})
venablewake enbwake 0 pwl(0 {vdd} 1.6u {vdd} 1.6001u 0)

* hg held high from power-up, the inverter input at vss. the en driver sits behind the pin
* source, so en rises with the lna supply and its pull-down current counts in ivdd
vpinearlyhg supplyearly vddearlyhg 0
xreferenceearlyhg refsupplyearly irefearlyhg reference
xdriveearlyhg hgearlyhg 0 supplyearly 0 sg13g2_inv_1
xenableearlyhg enearlyhg 0 vddearlyhg 0 sg13g2_inv_1
rsourceearlyhg singleearlyhg 0 100
xbalunearlyhg singleearlyhg inpearlyhg innearlyhg 0 balun
xdutearlyhg inpearlyhg innearlyhg outpearlyhg outnearlyhg hgearlyhg enearlyhg irefearlyhg vddearlyhg 0 lna
cloadpearlyhg outpearlyhg 0 150f
cloadnearlyhg outnearlyhg 0 150f

vpinlatehg supplylate vddlatehg 0
xreferencelatehg refsupplylate ireflatehg reference
xdrivelatehg hglatehg 0 supplylate 0 sg13g2_inv_1
xenablelatehg enlatehg 0 vddlatehg 0 sg13g2_inv_1
rsourcelatehg singlelatehg 0 100
xbalunlatehg singlelatehg inplatehg innlatehg 0 balun
xdutlatehg inplatehg innlatehg outplatehg outnlatehg hglatehg enlatehg ireflatehg vddlatehg 0 lna
cloadplatehg outplatehg 0 150f
cloadnlatehg outnlatehg 0 150f

* wake from power-down, supply and reference up 1 us ahead of en
vpinwakehg supplywake vddwakehg 0
xreferencewakehg refsupplywake irefwakehg reference
xdrivewakehg hgwakehg 0 supplywake 0 sg13g2_inv_1
xenablewakehg enwakehg enbwake vddwakehg 0 sg13g2_inv_1
rsourcewakehg singlewakehg 0 100
xbalunwakehg singlewakehg inpwakehg innwakehg 0 balun
xdutwakehg inpwakehg innwakehg outpwakehg outnwakehg hgwakehg enwakehg irefwakehg vddwakehg 0 lna
cloadpwakehg outpwakehg 0 150f
cloadnwakehg outnwakehg 0 150f

* mode: supply and reference up together, hg rises at 2 us and falls at 4 us
vsupplymode supplymode 0 pwl(0 0 0.1u 0 0.2u {vdd})
vpinmode supplymode vddmode 0
xreferencemode supplymode irefmode reference
vmode hgbmode 0 pwl(0 0 0.1u 0 0.2u {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd})
xdrivemode hgmode hgbmode supplymode 0 sg13g2_inv_1
xenablemode enmode 0 vddmode 0 sg13g2_inv_1
rsourcemode singlemode 0 100
xbalunmode singlemode inpmode innmode 0 balun
xdutmode inpmode innmode outpmode outnmode hgmode enmode irefmode vddmode 0 lna
cloadpmode outpmode 0 150f
cloadnmode outnmode 0 150f

* check window 1 us after both are up (after en in the wake case), final window at the end
vgate gate 0 pwl(0 0 2.6u 0 2.6001u 1 2.7u 1 2.7001u 0 5.9u 0 5.9001u 2 6u 2)

.control
set wr_singlescale
set wr_vecnames
tran 1n 6u
let gate = v(gate)
let vdd_early_hg = v(vddearlyhg)
let gp_early_hg = v(xdutearlyhg.xcore.g1p)
let gn_early_hg = v(xdutearlyhg.xcore.g1n)
let iref_early_hg = v(irefearlyhg)
let ivdd_early_hg = i(vpinearlyhg)
let vdd_late_hg = v(vddlatehg)
let gp_late_hg = v(xdutlatehg.xcore.g1p)
let gn_late_hg = v(xdutlatehg.xcore.g1n)
let iref_late_hg = v(ireflatehg)
let ivdd_late_hg = i(vpinlatehg)
let vdd_wake_hg = v(vddwakehg)
let gp_wake_hg = v(xdutwakehg.xcore.g1p)
let gn_wake_hg = v(xdutwakehg.xcore.g1n)
let iref_wake_hg = v(irefwakehg)
let ivdd_wake_hg = i(vpinwakehg)
wrdata startup.data gate vdd_early_hg gp_early_hg gn_early_hg iref_early_hg ivdd_early_hg vdd_late_hg gp_late_hg gn_late_hg iref_late_hg ivdd_late_hg vdd_wake_hg gp_wake_hg gn_wake_hg iref_wake_hg ivdd_wake_hg
let hg = v(hgmode)
let ivdd = i(vpinmode)
wrdata mode.data hg ivdd
.endc
.end

* lna start-up in low-current mode with the reference before and after the supply, wake-up on en, and hg open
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

* hg held low from power-up, the inverter input at the supply. the en driver sits behind the pin
* source, so en rises with the lna supply and its pull-down current counts in ivdd
vpinearlylg supplyearly vddearlylg 0
xreferenceearlylg refsupplyearly irefearlylg reference
xdriveearlylg hgearlylg supplyearly supplyearly 0 sg13g2_inv_1
xenableearlylg enearlylg 0 vddearlylg 0 sg13g2_inv_1
rsourceearlylg singleearlylg 0 100
xbalunearlylg singleearlylg inpearlylg innearlylg 0 balun
xdutearlylg inpearlylg innearlylg outpearlylg outnearlylg hgearlylg enearlylg irefearlylg vddearlylg 0 lna
cloadpearlylg outpearlylg 0 150f
cloadnearlylg outnearlylg 0 150f

vpinlatelg supplylate vddlatelg 0
xreferencelatelg refsupplylate ireflatelg reference
xdrivelatelg hglatelg supplylate supplylate 0 sg13g2_inv_1
xenablelatelg enlatelg 0 vddlatelg 0 sg13g2_inv_1
rsourcelatelg singlelatelg 0 100
xbalunlatelg singlelatelg inplatelg innlatelg 0 balun
xdutlatelg inplatelg innlatelg outplatelg outnlatelg hglatelg enlatelg ireflatelg vddlatelg 0 lna
cloadplatelg outplatelg 0 150f
cloadnlatelg outnlatelg 0 150f

* wake from power-down, supply and reference up 1 us ahead of en
vpinwakelg supplywake vddwakelg 0
xreferencewakelg refsupplywake irefwakelg reference
xdrivewakelg hgwakelg supplywake supplywake 0 sg13g2_inv_1
xenablewakelg enwakelg enbwake vddwakelg 0 sg13g2_inv_1
rsourcewakelg singlewakelg 0 100
xbalunwakelg singlewakelg inpwakelg innwakelg 0 balun
xdutwakelg inpwakelg innwakelg outpwakelg outnwakelg hgwakelg enwakelg irefwakelg vddwakelg 0 lna
cloadpwakelg outpwakelg 0 150f
cloadnwakelg outnwakelg 0 150f

* hg open, left to its pull-down, with the early sequence
vpinearlyopen supplyearly vddearlyopen 0
xreferenceearlyopen refsupplyearly irefearlyopen reference
xenableearlyopen enearlyopen 0 vddearlyopen 0 sg13g2_inv_1
rsourceearlyopen singleearlyopen 0 100
xbalunearlyopen singleearlyopen inpearlyopen innearlyopen 0 balun
xdutearlyopen inpearlyopen innearlyopen outpearlyopen outnearlyopen hgearlyopen enearlyopen irefearlyopen vddearlyopen 0 lna
cloadpearlyopen outpearlyopen 0 150f
cloadnearlyopen outnearlyopen 0 150f

* check window 1 us after both are up (after en in the wake case), final window at the end
vgate gate 0 pwl(0 0 2.6u 0 2.6001u 1 2.7u 1 2.7001u 0 5.9u 0 5.9001u 2 6u 2)

.control
set wr_singlescale
set wr_vecnames
tran 1n 6u
let gate = v(gate)
let vdd_early_lg = v(vddearlylg)
let gp_early_lg = v(xdutearlylg.xcore.g1p)
let gn_early_lg = v(xdutearlylg.xcore.g1n)
let iref_early_lg = v(irefearlylg)
let ivdd_early_lg = i(vpinearlylg)
let vdd_late_lg = v(vddlatelg)
let gp_late_lg = v(xdutlatelg.xcore.g1p)
let gn_late_lg = v(xdutlatelg.xcore.g1n)
let iref_late_lg = v(ireflatelg)
let ivdd_late_lg = i(vpinlatelg)
let vdd_wake_lg = v(vddwakelg)
let gp_wake_lg = v(xdutwakelg.xcore.g1p)
let gn_wake_lg = v(xdutwakelg.xcore.g1n)
let iref_wake_lg = v(irefwakelg)
let ivdd_wake_lg = i(vpinwakelg)
let vdd_early_open = v(vddearlyopen)
let gp_early_open = v(xdutearlyopen.xcore.g1p)
let gn_early_open = v(xdutearlyopen.xcore.g1n)
let iref_early_open = v(irefearlyopen)
let ivdd_early_open = i(vpinearlyopen)
wrdata startup.data gate vdd_early_lg gp_early_lg gn_early_lg iref_early_lg ivdd_early_lg vdd_late_lg gp_late_lg gn_late_lg iref_late_lg ivdd_late_lg vdd_wake_lg gp_wake_lg gn_wake_lg iref_wake_lg ivdd_wake_lg vdd_early_open gp_early_open gn_early_open iref_early_open ivdd_early_open
.endc
.end

* lna start-up in low-current mode with the reference before and after the supply
.include fixture.spice
.include ../circuit/lna.spice

* early: reference supply at 0.5 us, lna supply at 1.5 us
vrefearly refsupplyearly 0 pwl(0 0 0.5u 0 0.6u {vdd})
vsupplyearly supplyearly 0 pwl(0 0 1.5u 0 1.6u {vdd})

* late: lna supply at 0.5 us, reference supply at 1.5 us
vreflate refsupplylate 0 pwl(0 0 1.5u 0 1.6u {vdd})
vsupplylate supplylate 0 pwl(0 0 0.5u 0 0.6u {vdd})

* hg held low from power-up, the inverter input at the supply
vpinearlylg supplyearly vddearlylg 0
xreferenceearlylg refsupplyearly irefearlylg reference
xdriveearlylg hgearlylg supplyearly supplyearly 0 sg13g2_inv_1
rsourceearlylg singleearlylg 0 100
xbalunearlylg singleearlylg inpearlylg innearlylg 0 balun
xdutearlylg inpearlylg innearlylg outpearlylg outnearlylg hgearlylg irefearlylg vddearlylg 0 lna
cloadpearlylg outpearlylg 0 150f
cloadnearlylg outnearlylg 0 150f

vpinlatelg supplylate vddlatelg 0
xreferencelatelg refsupplylate ireflatelg reference
xdrivelatelg hglatelg supplylate supplylate 0 sg13g2_inv_1
rsourcelatelg singlelatelg 0 100
xbalunlatelg singlelatelg inplatelg innlatelg 0 balun
xdutlatelg inplatelg innlatelg outplatelg outnlatelg hglatelg ireflatelg vddlatelg 0 lna
cloadplatelg outplatelg 0 150f
cloadnlatelg outnlatelg 0 150f

* check window 1 us after both are up, final window at the end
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
wrdata startup.data gate vdd_early_lg gp_early_lg gn_early_lg iref_early_lg ivdd_early_lg vdd_late_lg gp_late_lg gn_late_lg iref_late_lg ivdd_late_lg
.endc
.end

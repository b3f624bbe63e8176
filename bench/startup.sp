* lna start-up with the reference before and after the supply, and mode changes
.include fixture.spice
.include ../circuit/lna.spice

* early: reference supply at 0.5 us, lna supply at 1.5 us
vrefearly refsupplyearly 0 pwl(0 0 0.5u 0 0.6u {vdd})
vsupplyearly supplyearly 0 pwl(0 0 1.5u 0 1.6u {vdd})
vpinearly supplyearly vddearly 0
xreferenceearly refsupplyearly irefearly reference
rsourceearly singleearly 0 100
xbalunearly singleearly inpearly innearly 0 balun
xdutearly inpearly innearly outpearly outnearly vddearly irefearly vddearly 0 lna
cloadpearly outpearly 0 150f
cloadnearly outnearly 0 150f

* late: lna supply at 0.5 us, reference supply at 1.5 us
vreflate refsupplylate 0 pwl(0 0 1.5u 0 1.6u {vdd})
vsupplylate supplylate 0 pwl(0 0 0.5u 0 0.6u {vdd})
vpinlate supplylate vddlate 0
xreferencelate refsupplylate ireflate reference
rsourcelate singlelate 0 100
xbalunlate singlelate inplate innlate 0 balun
xdutlate inplate innlate outplate outnlate vddlate ireflate vddlate 0 lna
cloadplate outplate 0 150f
cloadnlate outnlate 0 150f

* mode: supply and reference up together, hg rises at 2 us and falls at 4 us
vsupplymode supplymode 0 pwl(0 0 0.1u 0 0.2u {vdd})
vpinmode supplymode vddmode 0
xreferencemode supplymode irefmode reference
vmode hgbmode 0 pwl(0 0 0.1u 0 0.2u {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd})
xdrivemode hgmode hgbmode supplymode 0 sg13g2_inv_1
rsourcemode singlemode 0 100
xbalunmode singlemode inpmode innmode 0 balun
xdutmode inpmode innmode outpmode outnmode hgmode irefmode vddmode 0 lna
cloadpmode outpmode 0 150f
cloadnmode outnmode 0 150f

* check window 1 us after both are up, final window at the end
vgate gate 0 pwl(0 0 2.6u 0 2.6001u 1 2.7u 1 2.7001u 0 5.9u 0 5.9001u 2 6u 2)

.control
set wr_singlescale
set wr_vecnames
tran 1n 6u
let vdd_early = v(vddearly)
let gp_early = v(xdutearly.xcore.g1p)
let gn_early = v(xdutearly.xcore.g1n)
let iref_early = v(irefearly)
let ivdd_early = i(vpinearly)
let vdd_late = v(vddlate)
let gp_late = v(xdutlate.xcore.g1p)
let gn_late = v(xdutlate.xcore.g1n)
let iref_late = v(ireflate)
let ivdd_late = i(vpinlate)
let gate = v(gate)
wrdata startup.data gate vdd_early gp_early gn_early iref_early ivdd_early vdd_late gp_late gn_late iref_late ivdd_late
let hg = v(hgmode)
let ivdd = i(vpinmode)
wrdata mode.data hg ivdd
.endc
.end

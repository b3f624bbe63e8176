* lna control pins: power-down and wake-up on en in both modes, hg open, en open, pin pull-downs
.include fixture.spice
.include ../circuit/lna.spice

* supply and references up at 0.1 us. the pin drivers sit on the supply ahead of each pin source,
* so the pull-downs are read at the pins and not in ivdd
vsupply supply 0 pwl(0 0 0.1u 0 0.2u {vdd})

* en falls at 2 us and rises at 5 us in a and b, hg rises in a and falls in b at 2.5 us
venable enbab 0 pwl(0 0 2u 0 2.0001u {vdd} 5u {vdd} 5.0001u 0)
vmodea hgba 0 pwl(0 0 0.1u 0 0.2u {vdd} 2.5u {vdd} 2.5001u 0)
vmodeb hgbb 0 pwl(0 0 2.5u 0 2.5001u {vdd})

* on, power-down and final windows
vgate gate 0 pwl(0 0 1.6u 0 1.6001u 1 1.95u 1 1.9501u 0 4.5u 0 4.5001u 2 4.95u 2 4.9501u 0 7.6u 0 7.6001u 3 8u 3)

* a: low current, wakes into high gain
vpina supply vdda 0
xreferencea supply irefoa reference
virefa irefoa irefa 0
xdrivea hgoa hgba supply 0 sg13g2_inv_1
vhga hgoa hga 0
xenablea enoa enbab supply 0 sg13g2_inv_1
vena enoa ena 0
rsourcea singlea 0 100
xbaluna singlea inpa inna 0 balun
xduta inpa inna outpa outna hga ena irefa vdda 0 lna
cloadpa outpa 0 150f
cloadna outna 0 150f

* b: high gain, wakes into low current
vpinb supply vddb 0
xreferenceb supply irefob reference
virefb irefob irefb 0
xdriveb hgob hgbb supply 0 sg13g2_inv_1
vhgb hgob hgb 0
xenableb enob enbab supply 0 sg13g2_inv_1
venb enob enb 0
rsourceb singleb 0 100
xbalunb singleb inpb innb 0 balun
xdutb inpb innb outpb outnb hgb enb irefb vddb 0 lna
cloadpb outpb 0 150f
cloadnb outnb 0 150f

* c: hg open, enabled from power-up
vpinc supply vddc 0
xreferencec supply irefoc reference
virefc irefoc irefc 0
xenablec enoc 0 supply 0 sg13g2_inv_1
venc enoc enc 0
rsourcec singlec 0 100
xbalunc singlec inpc innc 0 balun
xdutc inpc innc outpc outnc hgopen enc irefc vddc 0 lna
cloadpc outpc 0 150f
cloadnc outnc 0 150f

* d: en open, hg driven high
vpind supply vddd 0
xreferenced supply irefod reference
virefd irefod irefd 0
xdrived hgod 0 supply 0 sg13g2_inv_1
vhgd hgod hgd 0
rsourced singled 0 100
xbaland singled inpd innd 0 balun
xdutd inpd innd outpd outnd hgd enopen irefd vddd 0 lna
cloadpd outpd 0 150f
cloadnd outnd 0 150f

.control
set wr_singlescale
set wr_vecnames
save v(gate) i(vpina) i(vpinb) i(vpinc) i(vpind) i(virefa) v(hga) v(ena) v(hgb) v(enb) v(enc) v(hgd) i(vhga) i(vena) i(vhgb) i(venb) i(venc) i(vhgd)
tran 2n 8u
let gate = v(gate)
let ivdd_a = i(vpina)
let ivdd_b = i(vpinb)
let ivdd_c = i(vpinc)
let ivdd_d = i(vpind)
let iref_a = i(virefa)
let hg_a = v(hga)
let en_a = v(ena)
let hg_b = v(hgb)
let en_b = v(enb)
let en_c = v(enc)
let hg_d = v(hgd)
let ihg_a = i(vhga)
let ien_a = i(vena)
let ihg_b = i(vhgb)
let ien_b = i(venb)
let ien_c = i(venc)
let ihg_d = i(vhgd)
wrdata pins.data gate ivdd_a ivdd_b ivdd_c ivdd_d iref_a hg_a en_a hg_b en_b en_c hg_d ihg_a ien_a ihg_b ien_b ien_c ihg_d
.endc
.end

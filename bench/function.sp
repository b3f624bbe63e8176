* lna in transient: power-up, high gain, low current, high gain again
.include fixture.spice
.include ../circuit/lna.spice

vsupply vdd 0 pwl(0 0 0.1u 0 0.2u {vdd})
xreference vdd irefo reference
viref irefo iref 0

* mode: high gain, low current from 1.1 us, high gain again from 2.0 us
vmode hgb 0 pwl(0 0 1.1u 0 1.1001u {vdd} 2.0u {vdd} 2.0001u 0)
xdrive hg hgb vdd 0 sg13g2_inv_1
xenable en 0 vdd 0 sg13g2_inv_1

* -30 dBm available at 2.0 GHz, on only around each window
.param tone=28.284m
venvelope envelope 0 pwl(0 0 0.99u 0 0.991u 1 1.021u 1 1.022u 0 1.89u 0 1.891u 1 1.921u 1 1.922u 0 2.79u 0 2.791u 1 2.821u 1 2.822u 0)
btone src 0 v = {tone}*v(envelope)*sin(2*pi*2e9*time)
rsource src single 100
xbalun single inp inn 0 balun

vgate gate 0 pwl(0 0 1.0u 0 1.0001u 1 1.02u 1 1.0201u 0 1.9u 0 1.9001u 1 1.92u 1 1.9201u 0 2.8u 0 2.8001u 1 2.82u 1 2.8201u 0)

xdut inp inn outp outn hg en iref vdd 0 lna
cloadp outp 0 150f
cloadn outn 0 150f

.control
* the source resistor at 290 K, as in the noise bench
let source_dtemp = 16.85 - $temp
alter rsource dtemp = $&source_dtemp
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(hg) v(gate)
tran 1n 2.822u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let outp = v(outp)
let outn = v(outn)
let hg = v(hg)
let gate = v(gate)
wrdata function.data vin vout outp outn hg gate
.endc
.end

# yamrx: 2.0 GHz differential LNA on IHP SG13G2

yamrx is the low-noise amplifier of a 2.0 GHz receive front end on IHP SG13G2. It is a differential
cascode with inductive source degeneration, whose common-gate devices are capacitively
cross-coupled: a cap_cmim capacitor runs from each cascode's source to the gates of the opposite
cascode, so the cascode gate swings against its source and its effective transconductance rises
by 1 + k, k being the capacitive division at the cascode gate. A mode pin selects high gain or a
low-current mode. The amplifier has no trim.

```
   inp --Lg--+                                               +--Ld-- vdd
             gp --Cdc--+-- M1 (Cx) --xp-- M3A, M3B --+-- outp
                       |   |              ^ gates    |  Rload, Ctune, shunt
                       Rb  sp--Ls--vss    | Cc from xn
                       |                  |
   iref = vb --> M3r (gate vcas) --> M1r, switched M1s        vdd --> vcas branch, start-up path
                       |                  |
                       Rb  sn--Ls--vss    | Cc from xp
                       |   |              v gates    |
   inn --Lg--+-- gn --Cdc--+-- M1 (Cx) --xn-- M3A, M3B --+-- outn
                                                     +--Ld-- vdd
   hg --> mode_switch: M1s on, vcasb cut and grounded, tank shunt on (when hg = 0)
```

The gate, source and load coils (Lg, Ls, Ld) are lumped models outside the drawn core. Every MOS
device is sg13_lv, every resistor rppd and every capacitor cap_cmim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential, DC-isolated inside |
| outp, outn | output | RF output, DC at vdd through the load coils, each loaded by 150 fF |
| hg | input | mode: 1 is high gain, 0 is low current (CMOS level) |
| iref | input | 100 uA bias reference into the IP; the pin is the mirror's gate node vb, one Vgs above vss (headroom to vdd in the results) |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |

## Results

Worst value over the corners tt, slow_cold, slow_hot and fast_cold (and 16 mismatch samples for
function_tt), from `signoff run signoff/lna.toml` on the schematic, as .ci/run ran it on a clean
clone on 2026-12-23 (SIGNOFF OPEN). The core is not drawn yet, so no figure comes from an
extracted layout, and none from the model.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| gain_hg | at least 14 dB | 17.29 dB | slow_hot | schematic |
| nf_hg | at most 4.0 dB | 2.69 dB | slow_hot | schematic |
| nf_hg_stretch | at most 3.0 dB at tt | 2.25 dB | tt | schematic |
| gain_lg | at least 8 dB | 12.31 dB | fast_cold | schematic |
| iip3_lg | at least -14 dBm | not measured (model not built) | | |
| s11_hg | at most -8 dB | -12.01 dB | fast_cold | schematic |
| s11_lg | at most -8 dB | -11.33 dB | slow_hot | schematic |
| k_hg, k_lg | above 1 | 47.70, 89.24 | tt, slow_hot | schematic |
| delta_hg, delta_lg | below 1 | 0.929, 0.913 | slow_cold, slow_hot | schematic |
| power_hg | at most 10 mW at tt | 8.47 mW | tt | schematic |
| power_lg | at most 5 mW at tt | 4.66 mW | tt | schematic |
| function_tt | margin at least 0 dB | 3.34 dB | tt, mismatch sample 10 | schematic |
| function | margin at least 0 dB | 2.69 dB | slow_hot | schematic |
| model_gain_hg, model_gain_lg | within 1 dB | not measured (model not built) | | |
| current_ratio | at most 0.6 | 0.561 | slow_hot | schematic |
| vds_m1_min | at least 0.2 V | 0.213 V | fast_cold | schematic |
| startup_overshoot | at most 50 mV | 0 mV | every corner | schematic |
| startup_settle | at most 2 % | 0.0004 % | slow_hot | schematic |
| swing_max | at most 0.3 V | 0.058 V | fast_cold | schematic |

The cross-coupling comparison (`make crosscouple`, tt, schematic) gives 17.87 dB and 2.25 dB NF
with the coupling, against 18.72 dB and 2.26 dB with the same capacitors taken from the opposite
source to vss. The cascodes carry 2.6 % and 2.3 % of the output noise. At this size the coupling
costs 0.85 dB of gain and buys no noise figure, because the capacitance it adds at node x
outweighs its gain in transconductance.

Run time (R7 of the design review): one `function` run at tt takes 21 s on one core
(`signoff sim signoff/lna.toml function --corner tt --samples 0`), and the whole `.ci/run` on a
clean clone took 2 min 0 s on 8 cores, of which `signoff run` took about 90 s.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias_mirror | circuit/bias_mirror.spice | wide-swing cascode mirror: replica M3r and M1r, switched replica M1s, vcas branch, start-up path, vcas reservoir |
| input_pair | circuit/input_pair.spice | M1 pair, Cx and Cdc, gate bias resistors Rb |
| cascode_pair | circuit/cascode_pair.spice | M3A and M3B pairs, coupling capacitors Cc, gate bias resistors Rc |
| mode_switch | circuit/mode_switch.spice | hg inverter, replica finger switch, vcasb switches, tank shunt |
| output_tank | circuit/output_tank.spice | load resistor and tuning capacitor a side |
| coil | circuit/coil.spice | lumped coil: L, series loss for the stated Q at 2 GHz, shunt C |
| lna_core | circuit/lna_core.spice | the drawn core: the five blocks above |
| lna | circuit/lna.spice | the IP: lna_core with its gate (Q 15), source and load (Q 10) coils |

The testbenches in bench/ are plain ngspice decks. Each drives the IP from a 100 ohm differential
source at 290 K through an ideal balun, loads each output with 150 fF, drives hg through a kit
inverter and takes iref from a PMOS mirror of kit devices. measure/ turns what they write into
figures, and tests/ checks those measurements against known answers.

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, python3 with venv, and
`signoff`, the sign-off command that judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN: every item that fails
is listed in `signoff/pending`.

```
make          # every bench at tt on the schematic, with a table of results
make check    # the project's own tests
```

Both commands set up their Python environment (build/venv, from requirements.txt) on first use.
`make signoff` runs the whole sign-off, `make crosscouple` the coupling comparison, and `.ci/run`
what CI runs.

Design review findings are kept in doc/design_review.rst and the failures met while designing in
doc/design_notes.rst.

# yamrx: 2.0 GHz differential LNA on IHP SG13G2

yamrx is the low-noise amplifier of a 2.0 GHz receive front end on IHP SG13G2. It is a differential
cascode with inductive source degeneration, whose common-gate devices are capacitively
cross-coupled: a cap_cmim capacitor runs from each cascode's source to the gates of the opposite
cascode, so the cascode gate swings against its source and its effective transconductance rises
by 1 + k, k being the capacitive division at the cascode gate. The coupling is that of A 0.18 um
Differential LNA with reduced Power Consumption (Section II.D), here without the coils that the
paper adds at the input device's drain and at the cascode's gate. A mode pin selects high gain or
a low-current mode. The amplifier has no trim.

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

Worst value over the corners tt, slow_cold, slow_hot and fast_cold (and the 16 fixed-seed mismatch
samples at tt where a row has them), from `signoff run signoff/lna.toml` as .ci/run ran it on a
clean clone of commit bf05aba on 2026-12-24, which ended SIGNOFF PASS. Every figure comes from
the extracted layout of lna_core, simulated with its coils and testbench around it, except
iip3_lg, which comes from the model, and the model's gain errors, which set the model against the
extracted layout. These three rows are those of the model as it now stands, printed by the model
bench of the two-tone record at commit 8ffeef4 on the same extracted netlists at the four corners. The bench's hg driver is the kit's inverter, extracted from the kit's layout as
well. The datasheet gives the least, typical and greatest value of every row, the curves, the
two-tone record and the model beside the transistors.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| gain_hg | at least 14 dB | 17.16 dB | fast_cold |
| nf_hg | at most 4.0 dB | 2.64 dB | slow_hot |
| nf_hg_stretch | at most 3.0 dB at tt | 2.11 dB | tt |
| gain_lg | at least 8 dB | 14.77 dB | slow_hot |
| iip3_lg | at least -14 dBm | -0.58 dBm (model) | slow_cold |
| s11_hg | at most -8 dB | -13.31 dB | fast_cold |
| s11_lg | at most -8 dB | -9.41 dB | slow_hot |
| k_hg, k_lg | above 1 | 47.9, 82.9 | slow_hot, fast_cold |
| delta_hg, delta_lg | below 1 | 0.873, 0.859 | slow_cold |
| k_cm_hg, k_cm_lg (own) | above 1 | 17.6, 31.4 | fast_cold, slow_cold |
| delta_cm_hg, delta_cm_lg (own) | below 1 | 0.852, 0.840 | slow_cold |
| scc11_hg, scc11_lg (own) | at most 1 | 0.9947, 0.9947 | slow_hot, slow_cold |
| scc22_hg, scc22_lg (own) | at most 1 | 0.887, 0.888 | slow_cold, slow_hot |
| power_hg | at most 10 mW at tt | 8.30 mW | tt |
| power_lg | at most 5 mW at tt | 4.19 mW | tt |
| power_hg_mismatch, power_lg_mismatch | every sample within 10, 5 mW | 8.94, 4.45 mW | tt, samples 6 and 14 |
| power_hg_3sigma, power_lg_3sigma (stretch) | at most 10, 5 mW | 9.28, 4.69 mW | tt |
| function_tt | margin at least 0 dB | 3.54 dB | tt, sample 12 |
| function | margin at least 0 dB | 3.21 dB | fast_cold |
| model_gain_hg, model_gain_lg | within 1 dB | 0.015, 0.025 dB | slow_hot |
| current_ratio | at most 0.6 | 0.513 | fast_cold |
| vds_m1_min | at least 0.2 V | 0.224 V | slow_cold |
| iref_headroom | at least 0.2 V | 0.366 V | slow_cold |
| startup_overshoot, startup_overshoot_lg | at most 50 mV | 0, 0 mV | every corner |
| startup_settle, startup_settle_lg | at most 2 % | 0.0007, 0.0011 % | slow_hot |
| startup_peak, startup_peak_lg (own) | at most 1.5 times settled | 1.0004, 1.17 | fast_cold |
| startup_pin, startup_pin_lg (own) | at most 50 mV above settled | 0, 23.2 mV | every corner, fast_cold |
| mode_overshoot | at most 20 % | 5.0e-6 % | tt |
| mode_settle | at most 2 % | 0.0013 % | fast_cold |
| swing_max | at most 0.3 V | 0.053 V | slow_cold |
| tilt_hg | at most 1 dB | 0.92 dB | fast_cold |
| tilt_lg | at most 1 dB | 0.94 dB | slow_hot |
| gain_lift | at least 0.2 dB | 0.25 dB | fast_cold |
| m3_share_ratio | at most 0.7 | 0.59 | fast_cold |

The start-up rows take the reference 1 us before and 1 us after the supply, with hg high from
power-up (startup) and low (startup_lg). startup_pin reads 0 when the pin stays below its settled
value before the supply, as it does in high gain, where the start-up path holds it at the
low-current bias. In the same clean clone, `signoff run signoff/lna_core.toml` ended SIGNOFF
PASS: DRC clean, LVS match (69 devices, 10 ports), a core area of 36,357 um2, gain_hg_core
17.16 dB worst (fast_cold), and no LU.b or wide-line spacing violation from the own rule script.
The three planted faults were caught in the same runs. The coupling tied to its own side in
schematic and drawing alike dropped high-gain gain to 9.39 dB (slow_hot), Cx returned to vss in
schematic and drawing alike lifted high-gain S11 to -5.15 dB (slow_hot), and the coupling drawn
to its own side in the drawing alone failed LVS. No planted fault yet moves a figure of the model
in CI, which signoff/pending lists. A model bench run at tt on a patched copy of the extracted core
with the Cx slip (`signoff sim signoff/lna.toml model`, recorded with commit 0b716b3, before the
bias isolation and the start-up mend) read 24.89 dB of high-gain gain against 17.69 dB and
0.21 dBm of low-current IIP3 against 6.05 dBm, and still agreed with the transistors within
0.061 dB.

The low-current mode is not yet more linear than high gain, as the specification names it. The
model's low-current IIP3 lies under the high-gain figure at slow_cold and slow_hot for the
specification's tones (-0.58 against 0.61 and -0.50 against 0.72 dBm), and at fast_cold with
tones 20 MHz apart (8.31 against 8.43 dBm; the transient reads 7.88 against 8.39 dBm), and
signoff/pending lists it.

The model (model/) gives gain, noise figure and IIP3 against frequency and mode from sweeps of
the extracted core's own devices at each corner, and runs in CI as the model bench. Its gain lay
within 0.025 dB of the extracted layout's at every corner in both modes in the two-tone record's
model runs. `make twotone` runs the two-tone transient at -30 dBm a tone on the extracted core at
the four corners in both modes, for tones at 1.95 and 2.05 GHz and at 1.99 and 2.01 GHz, with the
time step bounded at 1 ps (one case again at 0.5 ps), and on the schematic at tt, each beside the
model bench on the same netlist. It fails when the model is more than 1 dB from a transient, when
the model's step between the modes is more than 0.5 dB from the transient's, or when a record has
not settled. Its record, from the whole `make twotone` at commit 8ffeef4 (26 runs in 68 min on 8 cores),
reads in dBm:

| Corner | Tones (GHz) | Low current: transient, model | High gain: transient, model | Step low less high: transient, model |
|---|---|---|---|---|
| tt | 1.95, 2.05 | 7.86, 8.07 | 5.05, 5.08 | 2.82, 2.99 |
| tt | 1.99, 2.01 | 8.06, 8.49 | 5.82, 5.86 | 2.24, 2.63 |
| slow_cold | 1.95, 2.05 | -0.72, -0.58 | 0.61, 0.61 | -1.33, -1.19 |
| slow_cold | 1.99, 2.01 | -0.17, -0.02 | 1.15, 1.16 | -1.32, -1.18 |
| slow_hot | 1.95, 2.05 | -0.58, -0.50 | 0.71, 0.72 | -1.30, -1.22 |
| slow_hot | 1.99, 2.01 | -0.02, 0.07 | 1.28, 1.29 | -1.30, -1.22 |
| fast_cold | 1.95, 2.05 | 9.52, 9.79 | 7.41, 7.46 | 2.11, 2.34 |
| fast_cold | 1.99, 2.01 | 7.88, 8.31 | 8.39, 8.43 | -0.51, -0.12 |
| tt, schematic | 1.95, 2.05 | 5.99, 6.14 | 5.38, 5.41 | 0.61, 0.72 |

The model lies within 0.43 dB of every transient, and its step between the modes within 0.39 dB
of the transient's at every corner, at both spacings; `make twotone` ends without error. Halving
the step moved the extracted figure at tt by 0.002 dB and the schematic's by 0.003 dB at most.

The cross-coupling comparison runs in CI at every corner (`make crosscouple` runs it at tt). With
the coupling against the same capacitors taken from node x to vss, on the extracted core, the
crosscouple bench printed the following in the sign-off run.

| Corner | Gain coupled, grounded | NF coupled, grounded | Cascode noise share coupled, grounded |
|---|---|---|---|
| tt | 17.64, 17.23 dB | 2.11, 2.17 dB | 0.77, 1.33 % |
| slow_cold | 17.93, 17.28 dB | 1.98, 2.05 dB | 0.79, 1.49 % |
| slow_hot | 17.67, 16.98 dB | 2.64, 2.74 dB | 1.22, 2.25 % |
| fast_cold | 17.16, 16.91 dB | 1.79, 1.83 dB | 0.56, 0.95 % |

The crossing runs (`make crossings`, outside CI) are recorded in Crossing runs. They were not run
again after the isolation of the cascode gate bias and the start-up mend. The whole `.ci/run` on
a clean clone of bf05aba took 17 min 24 s on 8 cores, and the time of each bench on the extracted
core is in Design notes (Bench times on the extracted core).

## Blocks

| Block | File | Contents |
|---|---|---|
| bias_mirror | circuit/bias_mirror.spice | wide-swing cascode mirror: replica M3r and M1r, switched replica M1s, vcas branch, start-up path, vcas reservoir |
| input_pair | circuit/input_pair.spice | M1 pair, Cx and Cdc, gate bias resistors Rb |
| cascode_pair | circuit/cascode_pair.spice | M3A and M3B pairs, coupling capacitors Cc, gate bias resistors Rc, common-mode isolation of the gate bias (40 kohm a section) |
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
line reads SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS. `signoff/pending`
holds two items of the specification that signoff does not judge and that are not built yet: the
low-current mode's higher linearity and the planted fault that moves a figure of the model.

```
make          # every bench at tt on the schematic, with a table of results
make layout   # build/layout/lna_core.gds from layout/lna_core.py
make check    # the project's own tests
```

Both commands set up their Python environment (build/venv, from requirements.txt) on first use.
`make signoff` runs the whole sign-off, `make model` the model bench at tt, `make crosscouple` the
coupling comparison, `make crossings` the crossing runs, `make twotone` the two-tone record,
`make plots` the datasheet's curves (after `make twotone`), `make touchstone` the Touchstone files
of both modes at tt (build/touchstone/), `make layout-png` the layout picture, and `.ci/run` what
CI runs.
The layout script and the rule script need a Python with the klayout module ($PYTHON_EXE or
/usr/bin/python3 for the kit's PCells, the venv's pinned klayout for layout/rules.py).

Design review findings are kept in Design review, and the failures met while designing in Design
notes.

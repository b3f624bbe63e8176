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
   hg --> mode_switch: M1s on, vcasb cut and grounded, tank shunt and input shunt on (when hg = 0)
   en --> power-down (when en = 0): vcas branch cut, vb to vss, mode logic held in low current
```

The gate, source and load coils (Lg, Ls, Ld) are lumped models outside the drawn core. Every MOS
device is sg13_lv, every resistor rppd and every capacitor cap_cmim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential, DC-isolated inside |
| outp, outn | output | RF output, DC at vdd through the load coils, each loaded by 150 fF |
| hg | input | mode: 1 is high gain, 0 is low current (CMOS level); open selects low current |
| en | input | enable: 1 is on, 0 is power-down (CMOS level); open is power-down |
| iref | input | 100 uA bias reference into the IP; the pin is the mirror's gate node vb, one Vgs above vss (headroom to vdd in the results) |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |

## Results

Worst value over the corners tt, slow_cold, slow_hot and fast_cold (and the 16 fixed-seed mismatch
samples at tt where a row has them), from `signoff run signoff/lna.toml` in a clone of commit
279bde6 on 2026-12-25, which ended SIGNOFF PASS. Its circuit and layout are those of commit 07f2bda.
Every figure comes from the extracted layout of lna_core, simulated with its coils and testbench
around it, except iip3_lg and iip3_step, which come from the model on the same extracted netlist,
and the model's gain errors, which set the model against the extracted layout. The bench's hg and en
drivers are the kit's inverter, extracted from the kit's layout as well. The datasheet gives the
least, typical and greatest value of every row, the curves, the two-tone and compression records and
the model beside the transistors.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| gain_hg | at least 14 dB | 17.27 dB | fast_cold |
| nf_hg | at most 4.0 dB | 2.48 dB | slow_hot |
| nf_hg_stretch | at most 3.0 dB at tt | 1.89 dB | tt |
| gain_lg | at least 8 dB | 10.31 dB | fast_cold |
| iip3_lg | at least -14 dBm | 1.66 dBm (model) | slow_cold |
| iip3_step (own) | at least 0 dB | 0.98 dB (model) | slow_hot |
| iip3_step_stretch (own, stretch) | at least 3 dB | 0.98 dB (model), unmet | slow_hot |
| s11_hg | at most -8 dB | -12.28 dB | slow_hot |
| s11_lg | at most -8 dB | -8.32 dB | slow_cold |
| k_hg, k_lg | above 1 | 46.5, 116.2 | slow_hot, tt |
| delta_hg, delta_lg | below 1 | 0.880, 0.871 | slow_cold |
| k_cm_hg, k_cm_lg (own) | above 1 | 17.9, 47.2 | slow_cold |
| delta_cm_hg, delta_cm_lg (own) | below 1 | 0.860, 0.860 | slow_cold |
| scc11_hg, scc11_lg (own) | at most 1 | 0.9948, 0.9907 | slow_hot, fast_cold |
| scc22_hg, scc22_lg (own) | at most 1 | 0.891, 0.892 | slow_cold, slow_hot |
| power_hg | at most 10 mW at tt | 8.30 mW | tt |
| power_lg | at most 5 mW at tt | 4.19 mW | tt |
| power_hg_mismatch, power_lg_mismatch | every sample within 10, 5 mW | 9.05, 4.48 mW | tt, samples 9 and 15 |
| power_hg_3sigma, power_lg_3sigma (stretch) | at most 10, 5 mW | 9.72, 4.84 mW | tt |
| function_tt | margin at least 0 dB | 1.89 dB | tt, sample 16 |
| function | margin at least 0 dB | 2.10 dB | fast_cold |
| model_gain_hg, model_gain_lg | within 1 dB | 0.018, 0.016 dB | slow_hot |
| current_ratio | at most 0.6 | 0.513 | fast_cold |
| vds_m1_min | at least 0.2 V | 0.225 V | slow_cold |
| iref_headroom | at least 0.2 V | 0.366 V | slow_cold |
| startup_overshoot, startup_overshoot_lg | at most 50 mV | 0, 0 mV | every corner |
| startup_settle, startup_settle_lg | at most 2 % | 0.0007, 0.0029 % | slow_hot |
| startup_peak, startup_peak_lg (own) | at most 1.5 times settled | 1.0004, 1.0000 | fast_cold, every corner |
| startup_pin, startup_pin_lg (own) | at most 50 mV above settled | 0, 23.4 mV | every corner, fast_cold |
| mode_overshoot | at most 20 % | 0 % | every corner |
| mode_settle | at most 2 % | 0.0007 % | fast_cold |
| swing_max | at most 0.3 V | 0.052 V | slow_cold |
| tilt_hg | at most 1 dB | 0.86 dB | fast_cold |
| tilt_lg | at most 1 dB | 0.40 dB | slow_hot |
| gain_lift | at least 0.2 dB | 0.32 dB | fast_cold |
| m3_share_ratio | at most 0.7 | 0.58 | fast_cold |
| down_current (own) | at most 1 uA at tt, slow_cold | 0.037 uA | tt |
| down_current_leaky (own) | at most 10 uA at slow_hot, fast_cold | 0.069 uA | fast_cold |
| wake_hg, wake_lg (own) | at most 1 us | 0.380, 0.489 us | slow_hot, slow_cold |
| wake_overshoot (own) | at most 20 % | 0 % | every corner |
| en_open, en_open_leaky (own) | at most 1, 10 uA | 0.046, 0.065 uA | tt, fast_cold |
| hg_open (own) | within 1 % of low current | 0.00003 % | slow_hot |
| pin_pulldown (own) | at most 2 uA | 0.97 uA | fast_cold |
| down_iref (record) | none | 102.0 to 103.7 uA | slow_hot, fast_cold |

The model bench also prints the gain step between the modes at the pins (row gain_step, a record):
6.70 to 7.16 dB on the extracted layout. The start-up rows take the reference 1 us before and 1 us
after the supply, with hg high from power-up (startup) and low (startup_lg), en rising with the
supply and, in a case of its own, 1 us after the supply is up; startup_lg also powers up with hg
open. In power-down the reference's current still flows into the iref pin (down_iref), so the
reference must be switched off with en; the supply rows in power-down do not count it. On the
testbenches' 100 ns supply ramp, startup_pin reads 0 when the pin stays below its settled value
before the supply, as it does in high gain, where the start-up path holds it at the low-current bias
on such a ramp. `signoff run signoff/lna_core.toml` on the same design (commit 07f2bda) ended
SIGNOFF PASS: DRC clean, LVS match (86 devices, 11 ports), the LEF view held to the layout (11 pins,
size, no uncovered metal), a core area of 39,770 um2, gain_hg_core 17.27 dB worst (fast_cold), and
no LU.b or wide-line spacing violation from the own rule script. The paired nets' extracted wiring
capacitances lie within 0.6 % of each other (Design notes, Matched redraw).

The four planted faults were caught in the same runs. The coupling tied to its own side in
schematic and drawing alike dropped high-gain gain to 9.26 dB (slow_hot), Cx returned to vss in
schematic and drawing alike lifted high-gain S11 to -4.89 dB (slow_hot), the input shunt's
switches driven from hg instead of its inverse, in schematic and drawing alike, took the model's
iip3_step to -3.70 dB (slow_hot), and the coupling drawn to its own side in the drawing alone
failed LVS.

The low-current mode is more linear than high gain at every corner. It takes a switched shunt at
the M1 gates (each side a 30 um cmim, a 2 um by 1.6 um rppd and a 10 um NMOS to vss), which lowers
its gate swing at the cost of about 4 dB of its gain. The shunt is sized by S11 at 2.1 GHz at
slow_cold, so the 3 dB stretch of iip3_step stays unmet (design notes, Low-current linearity).
High gain's transient IIP3 fell below the earlier record at tt and fast_cold, which
signoff/pending lists; the two-tone transients were not run again after the matched redraw.

The model (model/) gives gain, noise figure and IIP3 against frequency and mode from sweeps of
the extracted core's own devices at each corner, and runs in CI as the model bench. Its gain lay
within 0.019 dB of the extracted layout's at every corner in both modes in the sign-off run.
`make twotone` runs the two-tone transient at -30 dBm a tone on the extracted core at the four
corners in both modes, for tones at 1.95 and 2.05 GHz and at 1.99 and 2.01 GHz, with the time step
bounded at 1 ps (one case again at 0.5 ps), and on the schematic at tt, each beside the model
bench on the same netlist. It fails when the model is more than 1 dB from a transient, when the
model's step between the modes is more than 0.5 dB from the transient's, or when a record has not
settled. Its record at commit b351e0d (not run again since the matched redraw, whose model
figures lie 0.02 to 0.16 dB lower) reads in dBm:

| Corner | Tones (GHz) | Low current: transient, model | High gain: transient, model | Step low less high: transient, model |
|---|---|---|---|---|
| tt | 1.95, 2.05 | 8.09, 8.07 | 5.01, 5.04 | 3.08, 3.03 |
| tt | 1.99, 2.01 | 8.80, 8.81 | 5.76, 5.79 | 3.04, 3.02 |
| slow_cold | 1.95, 2.05 | 1.63, 1.70 | 0.65, 0.66 | 0.97, 1.04 |
| slow_cold | 1.99, 2.01 | 2.10, 2.18 | 1.19, 1.20 | 0.91, 0.98 |
| slow_hot | 1.95, 2.05 | 1.75, 1.79 | 0.79, 0.79 | 0.96, 0.99 |
| slow_hot | 1.99, 2.01 | 2.23, 2.28 | 1.34, 1.35 | 0.89, 0.93 |
| fast_cold | 1.95, 2.05 | 11.26, 11.17 | 7.15, 7.18 | 4.11, 3.99 |
| fast_cold | 1.99, 2.01 | 11.90, 11.99 | 8.08, 8.12 | 3.82, 3.87 |
| tt, schematic | 1.95, 2.05 | 7.20, 7.22 | 5.39, 5.42 | 1.81, 1.80 |

The model lies within 0.12 dB of every transient, and so does its step between the modes; `make
twotone` ended without error once the close-tone run at slow_cold in high gain, which had timed
out beside the compression runs, was run again (Design notes, Two-tone time-out at
slow_cold). Halving the step moved the extracted figure at tt by 0.002 dB and the schematic's by
0.001 dB at most.

`make compression` steps a single 2.0 GHz tone from -30 dBm to -14 dBm and then in 1 dB steps to
+2 dBm, each level held 100 ns, on the schematic at tt and slow_cold in both modes. Its record at
commit d996fac gives input P1dB of -3.26 dBm in low-current mode against -5.71 dBm in high gain at
tt (+2.44 dB), and -8.31 against -8.39 dBm at slow_cold (+0.08 dB), short of the 3 dB that the plan
aims at. The script ends with an error, because in high gain the levels 2.7 dB and more into
compression still move node x's mean by up to 3.8 mV over their second half (the gain by under
0.02 dB). The extracted core was not run.

The cross-coupling comparison runs in CI at every corner (`make crosscouple` runs it at tt). With
the coupling against the same capacitors taken from node x to vss, on the extracted core, the
crosscouple bench printed the following in the sign-off run.

| Corner | Gain coupled, grounded | NF coupled, grounded | Cascode noise share coupled, grounded |
|---|---|---|---|
| tt | 17.65, 17.15 dB | 1.89, 1.96 dB | 0.91, 1.60 % |
| slow_cold | 17.82, 17.09 dB | 1.76, 1.84 dB | 0.92, 1.77 % |
| slow_hot | 17.54, 16.74 dB | 2.48, 2.59 dB | 1.42, 2.64 % |
| fast_cold | 17.27, 16.95 dB | 1.54, 1.58 dB | 0.66, 1.15 % |

The crossing runs (`make crossings`, outside CI) are recorded in Crossing runs. They were not run
again after the isolation of the cascode gate bias, the start-up mend and the input shunt. The
time of each bench on the extracted core is in Design notes (Bench times on the extracted core).

## Blocks

| Block | File | Contents |
|---|---|---|
| bias_mirror | circuit/bias_mirror.spice | wide-swing cascode mirror: replica M3r and M1r, switched replica M1s, vcas branch with its power-down footer, start-up path, vcas reservoir |
| input_pair | circuit/input_pair.spice | M1 pair, Cx and Cdc, gate bias resistors Rb |
| cascode_pair | circuit/cascode_pair.spice | M3A and M3B pairs, coupling capacitors Cc, gate bias resistors Rc, common-mode isolation of the gate bias (40 kohm a section) |
| mode_switch | circuit/mode_switch.spice | pin pull-downs and hold capacitors, mode gate (hg and en), power-down switch of vb, replica finger switch, vcasb switches, tank shunt, switched input shunt at the M1 gates |
| output_tank | circuit/output_tank.spice | load resistor and tuning capacitor a side |
| coil | circuit/coil.spice | lumped coil: L, series loss for the stated Q at 2 GHz, shunt C |
| lna_core | circuit/lna_core.spice | the drawn core: the five blocks above |
| lna | circuit/lna.spice | the IP: lna_core with its gate (Q 15), source and load (Q 10) coils |

The testbenches in bench/ are plain ngspice decks. Each drives the IP from a 100 ohm differential
source through an ideal balun, loads each output with 150 fF, drives hg and en each through a kit
inverter and takes iref from a PMOS mirror of kit devices. The noise bench holds the source's
resistor at 290 K at every corner by its dtemp, and the ac, power, function, two-tone and
compression benches hold theirs the same way. The pins bench leaves hg or en open in two of its
cases. measure/ turns what they write into figures, and tests/ checks those measurements against
known answers.

## Use

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, python3 with venv, and
`signoff`, the sign-off command that judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS. `signoff/pending`
holds one own item that signoff does not judge: high gain's two-tone IIP3 below its earlier
record at tt and fast_cold.

```
make          # every bench at tt on the schematic, with a table of results
make layout   # build/layout/lna_core.gds from layout/lna_core.py
make check    # the project's own tests
```

Both commands set up their Python environment (build/venv, from requirements.txt) on first use.
`make signoff` runs the whole sign-off, `make model` the model bench at tt, `make crosscouple` the
coupling comparison, `make crossings` the crossing runs, `make twotone` the two-tone record, `make compression`
the compression record,
`make plots` the datasheet's curves (after `make twotone`), `make touchstone` the Touchstone files
of both modes at tt (build/touchstone/), `make layout-png` the layout picture, and `.ci/run` what
CI runs.
The layout script and the rule script need a Python with the klayout module ($PYTHON_EXE or
/usr/bin/python3 for the kit's PCells, the venv's pinned klayout for layout/rules.py).

Design review findings are kept in Design review, and the failures met while designing in Design
notes.

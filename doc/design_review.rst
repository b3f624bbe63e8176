Design review
=============

The plan was reviewed before any design work, with the requirements and the plan as the only
input, and every later change of the architecture was reviewed in the same way. Each case below
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. The figures in the failing cases of R1 to R8 and C1 are first-order estimates from
the plan's equations, not simulations. R9 to R14 come from a review of the first cut on
transistors, with review runs on its schematic, and R15 to R20 from a review of the revised plan.
R21 to R26 come from a review of the drawn and signed-off design, with review runs on the
schematic and the extracted core, R27 to R31 from first-order estimates on the fourth revision of
the plan, R32 from the main make target on a clean clone, R33 from two-tone transients beyond
the recorded ones and scratch runs of the plan's levers, R34 and R35 from review runs on the
extracted core of c20acb0, R36 to R40 from first-order estimates on the fifth revision of the
plan, and R41 and R42 from review runs on the extracted core of ae4986d. A case whose fix begins
with "Open" is not yet closed. The figures of the runs that cover each case stand in the README and
the datasheet, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A load coil resonated at full Q gives 1.3 to 2.7 kohm a side and more than 40 dB of gain.
       The -30 dBm function tone then clips the outputs and turns on the off shunt switch, while
       the margin still reads positive.
     - serious
     - De-Q'd tank: 4.7 nH load coil, rppd load and cap_cmim tuning in the core, about 150 ohm a
       side. The low-current shunt is sized from the gain obtained.
     - ``ac`` at every corner, ``function`` with its own row ``swing_max`` (at most 0.3 V),
       the model's gain rows ``model_gain_hg`` and ``model_gain_lg`` at every corner (the model
       includes M3's output conductance, node x and the tank).
   * - R2
     - Pulling the section B gates to vss through their bias resistors loads vcas by 0.2 to
       0.4 mA, so vcas, the A gates and the input devices collapse in low-current mode.
     - serious
     - The bias line vcasb is switched (PMOS series switch from vcas, NMOS pull-down), not the
       gates.
     - ``power`` with its own row ``vds_m1_min`` (at least 0.2 V) at every corner, ``gain_lg``.
   * - R3
     - With vcas fed from a vdd branch, a reference current that arrives before the supply
       charges the input gates to several volts, and the core then draws several times its
       current.
     - serious
     - The mirror is biased by the reference alone: iref enters vcas, crosses Rk to vb and the
       replica stack to vss.
     - ``startup`` with the reference 1 us before and after the supply: own rows
       ``startup_overshoot`` (at most 50 mV) and ``startup_settle`` (at most 2 %).
   * - R4
     - Gain follows the load, not the bias, so a low-current mode that fails to switch its bias
       passes every row but power at tt. An NMOS pass switch at vb is off at slow_cold.
     - moderate
     - The added replica fingers are switched at their sources, with the full supply on the gate.
     - ``power`` with its own row ``current_ratio`` (at most 0.6) at every corner.
   * - R5
     - Without a drain-node coil the coupling adds Cgs3 (1 + k) + Cc (1 - k) at node x and can
       raise the cascode noise where node x has little capacitance of its own.
     - serious
     - Cc at least 8 Cgs3, node x budgeted and modelled with its full admittance.
     - ``make crosscouple`` (coupled against gates grounded at RF, tt), recorded in the README.
   * - R6
     - An input device sized for the input capacitance alone runs near an inversion coefficient
       of 0.8 in low-current mode, and IIP3 at -20 C lies on the limit.
     - serious
     - A smaller input device with a cap_cmim Cx from gate to source, at an inversion coefficient
       of at least 2 in low-current mode.
     - ``iip3_lg`` from the model at every corner, and ``make twotone`` at tt and slow_cold,
       recorded in the datasheet.
   * - R7
     - The function bench with the tone on throughout needs more than 50,000 steps a run, and CI
       does not close on 2 cores.
     - moderate
     - The tone is on only around each measuring window, and planted faults aim at short benches.
     - The time of one ``function`` run and of the whole CI, recorded with each landing.
   * - R8
     - The replica does not see the coils' DC drop, so the core current sits a few per cent
       below the mirror ratio.
     - minor
     - None while the error stays under 10 %.
     - ``power`` prints ``core_per_iref_hg`` and ``core_per_iref_lg`` at every corner.
   * - C1
     - Second-order products at 0.1 and 4 GHz are common mode. The coupling then drives each
       cascode gate in phase with its own source, so the cascode presents almost no conductance
       at node x, and a model that uses the differential admittance there underestimates the
       second-order voltage that mixes back into IM3.
     - serious
     - The model solves the second-order products with the common-mode half circuit, in which
       each cascode gate follows its own source through Cc, with the Vds terms of M1 and M3. It
       is held to the two-tone transient within 1 dB at tt and slow_cold, both on the schematic.
       On the extracted core at tt, solving them with the differential half circuit instead
       reads 1.8 dB high in high-gain mode and 0.5 dB low in low-current mode.
     - ``model`` bench (``iip3_lg`` at every corner) and ``make twotone``, which runs the
       transient and the model side by side and fails beyond 1 dB.
   * - R9
     - At the first cut's sizes the coupling lost 0.68 to 0.95 dB of gain against the same
       capacitors grounded at RF, because the cascode, twice as wide as M1, added more
       capacitance at node x than its boosted transconductance was worth.
     - serious
     - Cascode cut to 24 um a section (a third of M1), Cc 18 um by 18 um with its bottom plate on
       node x, and the input network centred so that the coupling's shift of the input
       resonance does not cost gain at fast_cold.
     - ``crosscouple`` at every corner: own rows ``gain_lift`` (at least 0.2 dB) and
       ``m3_share_ratio`` (at most 0.7). ``make crosscouple`` prints the whole comparison.
   * - R10
     - The iref pin sat at vcas, 0.155 V under vdd at slow_cold, and the self-biased mirror left
       no sizing that cures it.
     - serious
     - Wide-swing cascode mirror: the pin is vb, vcas comes from a stiff branch of its own, and
       a start-up path (PMOS gated by vcas over an NMOS diode) holds the pin while vcas is low.
     - ``power`` with its own row ``iref_headroom`` (at least 0.2 V) at every corner, and the
       startup rows.
   * - R11
     - The gain peak lay at 1.90 GHz at tt and 1.84 GHz at the slow corners, and 2.0 GHz sat
       1.3 dB under the peak at slow_hot.
     - moderate
     - Tank and input network re-centred (6 nH load coil, tank peak above 2.0 GHz). The peak row
       was replaced by the band-edge rows of R17.
     - ``ac`` prints the tilt and the peak of each mode at every corner.
   * - R12
     - Replica mismatch spread low-current power to 4.98 mW over the 16 samples at tt.
     - moderate
     - Replica kept at the density of M1 (R15), low-current ratio lowered with a 4.8 um switched
       replica, so that the highest sample stays more than 5 % under the limit.
     - ``power`` over the 16 fixed-seed samples at tt: own rows ``power_hg_mismatch`` and
       ``power_lg_mismatch``, and the 3-sigma stretch rows.
   * - R13
     - The differential bench has no common-mode port, so a common-mode loop through the
       coupling, the gate coils and the tank would pass every row.
     - minor
     - None in the circuit.
     - ``sparam`` adds a 4-port run with 50 ohm single-ended ports, converted to mixed mode:
       own rows ``k_cm_hg``, ``k_cm_lg`` (above 1) and ``delta_cm_hg``, ``delta_cm_lg``
       (below 1) at every corner on the extracted core.
   * - R14
     - The transient settings damp a 2 GHz tone by about 0.3 dB, so a two-tone run with the same
       settings would misread the third-order products.
     - moderate
     - The two-tone bench bounds its time step at 1 ps and runs again at 0.5 ps.
     - ``make twotone``, which fails when IIP3 moves by more than 0.5 dB on halving the step. In
       its record committed with 0b716b3 it moved by 0.02 dB at most.
   * - R15
     - A larger replica at the density of M1 needs a proportionally larger reference current,
       more than it gives back in low-current power.
     - moderate
     - Replica kept at its size and density, nominal low-current current lowered instead. The
       power bench counts the reference branch in every power figure.
     - The mismatch power rows of R12.
   * - R16
     - A start-up path that conducts at all times takes a share of iref that moves with
       temperature and corner.
     - moderate
     - The path conducts only while vcas is low (PMOS gate on vcas, about 0.6 V above the pin in
       operation).
     - ``startup`` with the reference before and after the supply, and ``current_ratio`` at every
       corner.
   * - R17
     - A row on the peak frequency of a flat response is ill-conditioned, and the band edges
       go unguarded.
     - moderate
     - The band edges are held instead of the peak.
     - ``ac`` with its own rows ``tilt_hg`` and ``tilt_lg`` (at most 1 dB) at every corner.
   * - R18
     - The cascode's gate-drain capacitance, driven by an output swinging about five times node
       x, weakens the gate division and raises the break-even capacitance at node x.
     - moderate
     - Cascode sized with the full division in view, crossings drawn on the node x side with the
       bottom plates on node x.
     - The coupling rows of R9 on the extracted core.
   * - R19
     - When hg rises, section B's discharged gates pull charge from vcas and the core current
       spikes.
     - serious
     - vcas is a stiff pull from vdd (about 1 kohm) with a 1.35 pF reservoir, so the dip stays at
       a few millivolts.
     - ``startup`` toggles hg both ways after settling: own rows ``mode_overshoot`` (at most
       20 %) and ``mode_settle`` (at most 2 % after 1 us) at every corner.
   * - R20
     - After extraction each RF device is simulated finger by finger, and nothing showed that CI
       still fits in 30 minutes.
     - moderate
     - Each bench timed once on the extracted core at one corner before the CI set was fixed.
     - The bench times in the design notes.
   * - R21
     - The low-current mode is not more linear than high gain. On the extracted core the model's
       IIP3 in low-current mode lies under that of high gain at three of the four corners (0.01
       against 0.31 dBm at slow_cold, 0.12 against 0.66 dBm at slow_hot and 6.13 against
       8.77 dBm at fast_cold, model bench in the CI run of 2812ce5). A stepped single tone on the
       schematic at tt compresses by 1 dB at -3.4 dBm in low-current mode and at -3.9 dBm in high
       gain. The gain step is only 2.3 to 2.9 dB, and no row sees this, because iip3_lg clears
       -14 dBm by 14 dB.
     - serious
     - A switched shunt at the M1 gates in low-current mode, each side a 30 um cmim, a 2 um by
       1.6 um rppd and a 10 um NMOS to vss driven from hgb, with the tank shunt lightened to
       1.8 kohm a side (design notes, Low-current linearity).
     - Own row ``iip3_step`` (model, low-current less high-gain IIP3, at least 0 dB at every
       corner): 3.03, 1.04, 0.99 and 3.99 dB at tt, slow_cold, slow_hot and fast_cold in the
       sign-off run of b351e0d (extracted). ``make twotone`` at b351e0d puts the low mode over high
       gain on the extracted transient at every corner and both spacings, and ``make
       compression`` (schematic, d996fac) puts the low mode's input P1dB 2.44 dB over high
       gain's at tt and 0.08 dB over it at slow_cold.
   * - R22
     - The start-up path stacks a PMOS threshold on an NMOS gate-source voltage. With the
       reference before the supply the pin and both M1 gates sit 0.22 to 0.24 V above their
       settled value (0.869 against 0.631 V at tt, review run on the schematic), and when vdd
       arrives the core draws 3.1 times its settled current at tt for about 100 ns. The startup
       rows compare the gates with the settled supply and average the current 1 us later, so they
       pass.
     - serious
     - The start-up diode copies M1r and M1s together, so the pin starts at the low-current
       bias, and the 32 um PMOS above it sits in triode. Its gate follows vcas through about
       140 ns, so the path holds the pin until the replica cascode conducts.
     - ``startup`` (hg high) and ``startup_lg`` (hg low) with the reference 1 us before and
       after the supply, at every corner: own rows ``startup_peak`` and ``startup_peak_lg``
       (peak supply current after the supply arrives, at most 1.5 times settled),
       ``startup_pin`` and ``startup_pin_lg`` (pin before the supply, at most 50 mV above
       settled). Clean-clone sign-off run of bf05aba, extracted: peak 1.0004 and 1.17 times,
       pin below settled and 23.2 mV above it at worst (fast_cold).
   * - R23
     - Two layout builds at once can break each other. A clean clone of 2812ce5 ended SIGNOFF FAIL
       on lna.toml with 34 of 34 spec rows met, because the build of the cc_same_side fault
       stopped with FileNotFoundError on a preprocessed PCell module that the build of the other
       fault had deleted from the shared temporary folder.
     - serious
     - Every layout build (``make layout``, each fault's build, ``make layout-png``) runs with
       TMPDIR set to a fresh folder made by mktemp under build/tmp.
     - .ci/run on a clean clone, whose faults group builds both faults together (bf05aba, faults
       2 of 2 caught, SIGNOFF PASS).
   * - R24
     - The mode pin has no defined state and the IP has no power-down. Left open, hg leaves the
       mode undefined and the inverter can draw crowbar current. With iref removed the vcas branch
       still draws about 30 uA (first-order estimate), and no pin turns the IP off.
     - moderate
     - An enable pin en: its low level cuts the vcas branch with a footer under the triode
       device, pulls vb to vss and holds the mode logic in low current through a NAND of hg and
       en. Both pins carry a 0.15 by 40 um NMOS pull-down and a 12 um cmim to vss, so an open hg
       selects low current and an open en powers down. The reference must be switched off with
       en, as its current still flows into the iref pin.
     - The pins testbench with hg open and with en open, and the rows down_current,
       down_current_leaky, wake_hg, wake_lg, wake_overshoot, en_open, en_open_leaky, hg_open and
       pin_pulldown at every corner on the extracted core: in the sign-off run of 07f2bda at most
       0.069 uA in power-down (fast_cold), wake-up at most 0.489 us (slow_cold), 0.065 uA with en
       open and 0.97 uA into a driven-high pin (fast_cold). down_iref records 102.0 to 103.7 uA.
   * - R25
     - The RF inputs have no ESD protection, whose capacitance belongs to the input match and
       whose noise adds to the figure. A review run of the sparam testbench on the extracted core
       at slow_hot, with the kit's diodevdd_2kv and diodevss_2kv and 50 fF of pad at inp and inn,
       kept every row met (S11 -10.20 dB in low-current mode), but the noise figure with them was
       not run.
     - moderate
     - Open. ESD diodes at the RF inputs, outside the drawn core, with their capacitance in the
       match.
     - Every row with the diodes in, the noise figure among them.
   * - R26
     - The drawn core's matching falls short of its plan. The input pair is interdigitated ABAB,
       so the centroids of the two sides lie one pitch (about 3.9 um) apart, the replicas M1r and
       M1s sit about 40 um below the RF row, and the tank-shunt PMOS sits off the axis with one
       side on a long Metal4 run. The extracted imbalance is small (xp and xn 111.8 and 109.4 fF).
     - minor
     - Matched redraw: the input row is common-centroid with both centroids on the axis, the
       replicas M1r and M1s stand on the axis in the middle of the row, and the tank-shunt switch
       is two mirrored halves on the axis.
     - LVS (86 devices, 11 ports) and every row on the extracted core in the sign-off runs of
       07f2bda, and the extracted capacitances of the paired nets in the design notes (Matched
       redraw), each pair within 0.6 %.
   * - R27
     - Series degeneration of M1 in low-current mode detunes the input. With R and Ls in the
       source, the term g1 R / (jwC) adds -j21 to -j36 ohm a side at 2.0 GHz and moves the input
       resonance up by 8 to 13 %, so S11 at 1.9 GHz at tt reaches -9.6 to -6.7 dB once the real
       part is restored to 50 ohm a side (first-order estimate).
     - serious
     - Not used. The switched input shunt was chosen instead (R21), so the source carries no
       resistor and Cx is unchanged.
     - ``s11_lg`` at 1.9 and 2.1 GHz at every corner on the extracted core, and the model's input
       resistance in both modes.
   * - R28
     - The degeneration's DC drop starves the low mode or M1's headroom. 1.75 mA a side through
       16 ohm drops 28 mV that the replica does not see, so the core current falls 15 to 24 %.
       Restoring the current takes ``vds_m1_min`` at slow_cold from 0.224 V to about 0.199 V
       (first-order estimates).
     - serious
     - Not used, so the replica sees no drop and the core keeps its current. The cascode sections
       stay equal.
     - ``vds_m1_min`` and ``current_ratio`` at every corner, in both modes: 0.224 V (slow_cold)
       and 0.513 at most (fast_cold) in the sign-off run of b351e0d.
   * - R29
     - The gain step was budgeted at the source, not at the pins. Gain at the pins goes as 1/Rin
       at resonance, so raising the low mode's Rin from 63 to 74 ohm to 100 ohm costs 2.6 to
       4.0 dB there, and with a stronger shunt as well low-current gain at slow_hot falls to 6.1
       to 8.1 dB against the 8 dB limit (first-order estimates).
     - serious
     - The step is budgeted at the pins. The input shunt was sized first, from S11 at 2.1 GHz,
       and the tank shunt lightened last, which gave the low mode back 0.4 dB.
     - ``gain_lg`` at every corner on the extracted core, 10.34 dB at worst (fast_cold), and the
       gain step at the pins printed by the model bench (``gain_step``), 6.68 to 7.15 dB, both in
       the sign-off run of b351e0d.
   * - R30
     - A pin 0.1 V high still gives the inrush, and power-up in low-current mode doubles it. A
       review run on the schematic with hg held low read a peak of 3.94 times the settled
       low-current supply current at tt (4.25 at fast_cold), with the pin 306 mV above its
       settled value. The startup bench tied hg high and could not see the case.
     - serious
     - The startup testbench runs with hg high and low, and the pin before the supply is held to
       50 mV above its settled value. Once hg had a pull-down, the low-current bench also powers
       up with hg open, which a 12 um cmim on the pin keeps low while the supply ramps (Design
       notes, Power-down and pin states).
     - The start-up rows of R22 (``startup_peak``, ``startup_pin``, ``startup_peak_lg``,
       ``startup_pin_lg``) at every corner, hg open among the cases of ``startup_peak_lg``
       (1.0000 times settled at every corner in the sign-off run of 07f2bda).
   * - R31
     - A source switch costs high gain what low-current mode gains. Under 5 ohm at 1.08 V and
       slow_cold takes 200 to 330 um of NMOS a side and puts 0.5 to 0.8 pF on the source node,
       so high-gain gain at the pins falls 1.2 to 2.1 dB and its noise figure rises 0.15 to
       0.25 dB (first-order estimates).
     - moderate
     - No switch sits in the source. The shunt's 10 um switch lies behind the shunt's cmim and
       rppd, so high gain sees its off capacitance and the shunt's wiring (about 11 fF on each gate
       and 15 fF on the node behind the cmim, extracted). A 20 um switch cost high gain 0.12 dB of
       IIP3 at fast_cold on the schematic.
     - ``gain_hg``, ``nf_hg`` and ``tilt_hg`` at every corner on the extracted core: 17.29 dB,
       2.70 dB and 0.86 dB at worst in the sign-off run of b351e0d.
   * - R32
     - The common-mode input has almost no loss near 150 MHz. ``make`` on a clean clone of 2812ce5
       ended in error, because ``k_cm_lg`` read -13.4 on the schematic at tt, where \|Scc11\|
       reached 1.0009 at 0.16 GHz in low-current mode. On the extracted core \|Scc11\| was 0.9972 to
       0.9991 over the four corners. With Rc, Cc makes each cascode look like an active inductor
       at node x in common mode, which M1's Cgd reflects to the gate as a negative conductance. A
       reactive common-mode termination at the input could then oscillate.
     - serious
     - The cascode gate resistors of each section hang from a tap that reaches vcas or vcasb
       through 40 kohm. The tap is a differential virtual ground, so only the common mode sees
       the resistor, and in common mode the cascode gates float and M3 is no longer inductive.
     - The common-mode rows (``k_cm_hg``, ``k_cm_lg`` above 1, ``delta_cm_hg``, ``delta_cm_lg``
       below 1) on the schematic at tt through ``make``, which CI runs, and on the extracted core
       at every corner, with the largest \|Scc11\| and \|Scc22\| from 0.1 to 10 GHz printed by the
       sparam bench and held by own rows (``scc11_hg``, ``scc11_lg``, ``scc22_hg``, ``scc22_lg``,
       at most 1). Clean-clone run of bf05aba: largest \|Scc11\| 0.9947 at every corner on the
       extracted core and 0.9953 at tt on the schematic (``make``), common-mode K 17.6 or more.
   * - R33
     - The model's IIP3 is not checked at fast_cold, where it errs by 1.7 dB in low-current mode.
       A two-tone transient on the extracted core at fast_cold (-30 dBm a tone, 1 ps step) gave
       7.82 dBm in low-current mode and 8.59 dBm in high gain, where the model printed 6.13 and
       8.77 dBm. On the schematic the same transient gave 10.08 and 8.71 dBm.
     - serious
     - The two-tone record moved to the extracted core at all four corners in both modes and at
       two tone spacings, beside the model on the same netlist, and the model was mended: the
       shared bias network in common mode, the body terms, the nonlinear charges and the whole
       capacitance matrix (design notes, Model IIP3 against the extracted transient).
     - ``make twotone``, which fails a model more than 1 dB from a transient. In its record
       (commit 8ffeef4) the model lies +0.00 to +0.43 dB from the extracted transient at every corner, in
       both modes, at both spacings, and +0.04 to +0.15 dB from the schematic's at tt.
   * - R34
     - A supply dip with the reference held gives the inrush again. The start-up path's PMOS gate
       follows vcas through about 140 ns, so it re-arms only after a long dip. With vdd dropped to
       0 for 100 ns or to 0.6 V for 1 us, the supply current peaked at 2.05 to 2.30 times settled
       in high gain and 2.38 to 2.80 times in low-current mode at tt after the return (3.52 at
       fast_cold), and every case settled within 0.5 us (review runs on the extracted core of
       c20acb0).
     - minor
     - Open. The specification asks for none. A fast discharge of the delay, or a clamp of vb
       above its normal bias, would cover the dips, and the datasheet is to state the recovery.
     - A supply-dip testbench with the peak and the recovery printed in both modes (not built).
   * - R35
     - The common-mode isolation moved the low mode's IIP3, and the model did not follow. After
       the 40 kohm isolation of the cascode gate bias (R32), review transients on the extracted
       core read the low mode 1.46 dB under high gain at both slow corners and the model 1.9 dB
       under the transient in low-current mode at tt and 4.1 dB under at fast_cold. With the
       tones 20 MHz apart the model's high gain at fast_cold moved 2.2 dB where the circuit's
       moved 0.4 dB: the model took the isolated taps as AC ground, which left the 40 kohm out of
       its second-order solution.
     - serious
     - The model's common-mode half circuit carries the bias network as drawn (taps, 40 kohm
       chains, reservoirs) at the sum and difference frequencies, and the rest of the error was
       found in the body terms and the nonlinear charges.
     - ``make twotone`` at both spacings (record of R33). At fast_cold with the close tones the
       model reads 8.31 and 8.43 dBm against 7.88 and 8.39 dBm on the transient.
   * - R36
     - ``iip3_step`` can pass while the low mode stays worse. At both slow corners each mode's
       model IIP3 lay within 1 dB of the transient while the model's step between the modes read
       0.9 to 1.2 dB optimistic, and cutting high gain's current by 15 % would lower its IIP3 by
       about 1.2 dB and pass the row with the low mode unchanged (first-order estimates).
     - serious
     - The model's step between the modes is held within 0.5 dB of the transient's at every
       corner. High gain keeps its current. Its transient IIP3 held or rose at the slow corners
       (0.65 and 0.79 dBm against 0.61 and 0.71 in the record of 8ffeef4) but fell at tt (5.01
       against 5.05) and fast_cold (7.15 against 7.41), because the off shunt's capacitance at the
       gates improves high gain's match there (S11 -14.17 against -13.31 dB, gain 17.29 against
       17.16 dB at fast_cold). signoff/pending lists it.
     - ``make twotone``, which fails a step more than 0.5 dB from the transient's. In the record
       of b351e0d the model's step lies within 0.12 dB of the transient's at every corner and at
       both spacings.
   * - R37
     - The input shunt detunes, and the 3 dB aims lie past the gain and S11 rows. Each side's gate
       branch is about 24 to 30 - j92 ohm, so a shunt adds 0.55 to 0.7 ohm of reactance for each
       ohm of real part. IIP3 parity at the slow corners needs about 560 ohm a side (3.1 to
       3.4 dB of gain), and the 3 dB stretch about 150 ohm, which takes the low-current gain to
       5.9 to 6.5 dB against 8 dB and S11 at 2.1 GHz to -7.3 dB (first-order estimates).
     - moderate
     - The shunt is sized from S11 at 2.1 GHz at slow_cold, which bounds it before input P1dB
       parity does, and it is not retuned, because the detuning is what lowers the gate swing.
       The 3 dB stretch of ``iip3_step`` is out of reach with this lever (design notes,
       Low-current linearity).
     - ``gain_lg``, ``s11_lg`` and ``tilt_lg`` at every corner on the extracted core: 10.34 dB,
       -8.29 dB and 0.40 dB at worst in the sign-off run of b351e0d. ``iip3_step_stretch`` is
       printed unmet at 0.99 dB (slow_hot).
   * - R38
     - Nets shared by both sides would enter the half circuits at half their weight. A net joined
       to both sides (the taps, vcas, vcasb, the M1 bias net) carries the current of both halves;
       with only the p side's resistor in its row, each gate would see 50 kohm where the circuit
       gives 90 kohm in common mode, and a p/n suffix rule would pair nets that are not mirror
       images (first-order estimates).
     - serious
     - A net joined to both sides is a common-mode node: zero in the differential half circuit,
       fed by both sides in the common-mode one. The bias network is found by topology up to its
       reservoirs, and a net reached from one side only stops the model bench.
     - The model's tests: a tap network solved as a two-sided nodal circuit against both half
       circuits at 0.1, 2 and 4 GHz, the search stopping at a reservoir and failing on a net
       reached from one side; and the record of R33 at both spacings.
   * - R39
     - The close-spacing error was not free of the taps, and M3's body effect was missing. With the
       gates floating in common mode, M3's common-mode control is its source-bulk voltage, and the
       sweeps held the bulk fixed (first-order estimates).
     - serious
     - The device sweeps run the bulk as well, and the Taylor series holds Vbs to the third order,
       for every device. Both spacings were read again after each change.
     - The record of R33 at both spacings, and what each change moved, in the design notes (Model
       IIP3 against the extracted transient): the body terms moved the low mode at tt by +2.7 dB
       with the tones 100 MHz apart and +4.2 dB with them 20 MHz apart.
   * - R40
     - A row taken from a make target at one corner would not gate. If ``iip3_step`` came from a
       transient that CI does not run, a later regression would pass.
     - moderate
     - ``iip3_step`` is taken from the model bench, which CI runs at every corner, since the
       model's step agrees with the extracted transient's within 0.12 dB at every corner and both
       spacings (record of b351e0d). No transient bench was added to CI.
     - The sign-off run's ``iip3_step`` at every corner (model on the extracted netlist), and the
       planted fault that drives the shunt switches from hg, which ``iip3_step`` catches.
   * - R41
     - Bench sources given temp=16.85 sat at 317 K, so every NF read 0.22 to 0.28 dB high.
     - minor
     - Each source's dtemp is 16.85 C less the circuit's temperature.
     - Pad test fed from each bench's source at three temperatures.
   * - R42
     - On slow supply ramps the start-up path lets go before vcas is up; a live reference lifts pin
       and M1 gates above settled bias.
     - minor
     - None; the datasheet states the ramp.
     - Not covered; benches ramp in 100 ns.

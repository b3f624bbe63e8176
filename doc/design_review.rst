Design review
=============

The plan was reviewed before any design work by readers who had no part in it. Each finding
below gives the failing case they showed, its severity, the fix taken into the plan and the
test or run that covers it. The figures in the failing cases of R1 to R8
are hand estimates from reading the plan, not simulated, and C1 came from a second reading of
the plan. R9 to R14 came from a review of the first cut on transistors, with review runs on its
schematic, and R15 to R20 from a review of the revised plan. The figures of the runs that cover
each case stand in the README, with the run that made them.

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
     - ``make twotone``: IIP3 moves by at most 0.02 dB on halving the step, and the transient's
       gain at each tone agrees with the ac bench within 0.002 dB.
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

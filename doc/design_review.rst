Design review
=============

The plan was reviewed before any design work by readers who had no part in it. Each finding
below gives the failing case they showed, its severity, the fix taken into the plan and the
test or run that covers it. A finding whose test belongs to a part that is not built yet names
the row of ``signoff/pending`` that stands for it. The figures in the failing cases are hand
estimates from reading the plan, not simulated; C1 came from a second reading of the plan. The
figures of the runs that cover each case stand in the README, with the run that made them.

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
       the model's gain rows (pending ``lna:spec:model_gain_*``).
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
     - ``iip3_lg`` from the model at every corner and the two-tone record (pending ``model``,
       ``two-tone``).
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
     - The model is to solve the second-order products with the common-mode half circuit,
       including the Vds cross terms of M1, and be held to the two-tone transient at tt and
       slow_cold.
     - Not built yet: pending ``model`` and ``two-tone``.

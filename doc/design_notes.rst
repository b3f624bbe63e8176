Design notes
============

Failures met while the design was brought up, each with its cause and fix. A figure of a failure
or of its fix comes from a ``signoff sim signoff/lna.toml`` run of the bench and corner named
beside it, made on the design of that time, and the design before a fix was never committed. The
commit named with a figure is the one that recorded the failure and its fix. Figures of the
design as it now stands come from the sign-off run, which is ``signoff run signoff/lna.toml`` in a
clone of commit 279bde6 (extracted core, SIGNOFF PASS), whose circuit and layout are those of
commit 07f2bda. Up to commit 7882ba7 every run was on the
schematic. From aac0aeb on, ``signoff sim`` runs the extracted core unless ``--schematic`` is
given, and a figure names its netlist where it is known.

Gate resistance of the RF devices
---------------------------------

The input pair first drawn as one device a side showed a real input impedance well above its
design value (tt, schematic, recorded with 7882ba7). With ``rfmode=1`` the kit adds a
gate resistance offset of 40 ohm (``rgo``) to every instance, whatever its finger count. M1 is
therefore repeated as nine instances of eight fingers a side, which leaves a ninth of that offset,
and the cascode sections as two instances each. The common-centroid row of the matched redraw
needs an even count a side, so M1 became eight instances of nine fingers (an eighth of the
offset, 5 ohm a side on the schematic). After extraction every finger is its own device, so the
extracted figures do not depend on the split.

Transient run time
------------------

The function bench first ran with a 5 ps print step. ngspice takes the print step as the largest
time step, so the 1 us run needed at least 200,000 steps. With a 1 ns print step the truncation
error control keeps the step small only while the tone is on, and the whole bench took about
10,000 steps (``function``, tt, schematic, recorded with 7882ba7). The transient gain then lay
0.3 dB under the AC gain (``function`` against ``ac``, tt, schematic, same commit). The number of
RF instances (each with its non-quasi-static network) was cut from 75 to 37 for the same reason.

Input-device headroom
---------------------

The first cut, with a 72 um input device and a 72 um cascode, left 0.19 V across M1 in
low-current mode (``power``, fast_cold, schematic, recorded with 7882ba7), below the 0.2 V of the
``vds_m1_min`` row. M3 sits higher in gate-source voltage than M1 because of its body effect, and
widening Rk alone pushed the iref pin beyond the reach of a PMOS mirror on 1.08 V at slow_cold.
The input device was doubled to 144 um and the cascode to 288 um (with its replica), which
brings the gate of M3 below that of M1, and Rk was then set for about 0.2 V.

Reference compliance
--------------------

The bench reference mirror with 4 um PMOS devices fell short of 100 uA into the iref pin at
slow_cold, and it was widened to 320 um with 2 um length. In the first cut the pin was vcas, the
top of the self-biased mirror. It sat at 0.92 V at slow_cold, within about 0.16 V of the 1.08 V
supply (``startup``, slow_cold, schematic, first cut at 7882ba7, recorded with b20a952).

Since the wide-swing mirror (Design review, R10) the pin is vb, one gate-source voltage above
vss. Its least headroom to vdd is 0.366 V at slow_cold (row ``iref_headroom``, ``power``,
extracted, sign-off run of 6a1c128). ``core_per_iref`` and the power figures are taken with the
current that the bench mirror delivers at that voltage.

Output balun in the S-parameter bench
-------------------------------------

An ideal balun with a grounded centre tap held the outputs at 0 V DC. The output balun is now
DC blocked.

Start-up measurement
--------------------

Two faults of the start-up measurement itself were found on the first run. A sample that fell on
the rising edge of the final window's gate opened a second check window, so a window's kind is
now read at its middle. The overshoot was first taken against the supply pin while it ramps,
which counts every bias that exists before the supply, so it is taken against the settled
supply.

Start-up inrush
---------------

With the reference up before the supply, the first start-up path (a 2 um PMOS gated by vcas
over a diode-connected copy of M1r) held the iref pin and the M1 gates 0.23 to 0.26 V above the
settled high-gain bias and 0.29 to 0.33 V above the low-current bias. When vdd arrived the core
drew 2.2 to 3.2 times its settled current in high gain and 2.6 to 4.3 times in low-current mode
(``startup``, schematic, every corner, commit 9f19d46, whose testbench first ran both modes).

The diode was made a copy of M1r and M1s together, so the pin starts at the low-current bias and
high gain starts below its settled current. The PMOS was widened to 32 um, so it sits in triode
with under 45 mV across it. The pin then stayed within 33 mV of its settled value, but the peak
still reached 2.0 times in high gain and 2.8 times in low-current mode (``startup``, tt,
schematic). The cause is the hand-over. A PMOS gated by vcas lets go once vcas passes about
0.2 V, but M3r takes the reference current only near 0.5 V. In between, the reference charges vb
to about 0.95 V, which reaches the M1 gates through Rb while the supply is still rising. The PMOS
gate now follows vcas through about 105 kohm and 1.35 pF (about 140 ns), so the path stays on
until M3r conducts. The peak is then at most 1.29 times settled and the pin at most 23 mV above
settled at every corner (``startup`` and ``startup_lg``, schematic, commit a82044b). Supply
ramps of 10 ns, 100 ns, 1 us and 10 us gave 1.18, 1.25, 1.37 and 1.01 times with the delay,
against 1.58, 2.82, 1.47 and 1.01 without it (early low-current case, tt, schematic, scratch
copies of the testbench). Once vcas is up, the path carries at most 0.16 pA (slow_hot, high
gain, schematic probe of the PMOS drain current).

With five powered testbench instances in one deck the start-up bench took 895 s on the extracted
core at slow_cold, so the low-current power-up cases run as a bench of their own
(``startup_lg``) beside ``startup``.

Cascode and coupling sizes
--------------------------

With the cascode twice as wide as the input device the coupling cost gain against the same
capacitors grounded at RF (Design review, R9). The cascode was cut to 24 um a section (48 um a
side, a third of M1) and Cc to 18 um by 18 um, the top plate on the cascode gate so that the
bottom plate's parasitic loads node x. A sweep of the section width from 36 um to 16 um (scratch
``ac`` and ``noise`` runs, coupled and grounded, schematic, recorded with aac0aeb) showed the gain
lift rising as the cascode shrinks, while the input devices lose drain-source voltage at
slow_cold. 24 um is the narrowest section that keeps ``vds_m1_min`` above 0.2 V there.

The lift at 2.0 GHz also depends on where the input resonance sits. With the coupling the
cascode presents a lower impedance at node x, so the Miller multiplication of M1's gate-drain
capacitance falls and the input resonance moves up by a few per cent. At fast_cold, where the
input network already peaks above 2.0 GHz, a gate coil of 8.6 nH gave a lift of -0.03 dB while
the output side alone gained 0.3 dB (same scratch runs at fast_cold). The gate coil went back to
9.6 nH on the schematic, which centres the input at fast_cold, and to 9.0 nH once the extracted
core's gate capacitance was in.

vcas headroom
-------------

The cascode at 70 uA/um needs its gate close to vdd at slow_cold for M1 to keep its
drain-source voltage. A first vcas branch with a 6 square rppd from vdd into a diode over a
triode device gave 0.96 V and 0.176 V across M1 (scratch operating-point run, slow_cold,
schematic, recorded with aac0aeb). The branch was stiffened (3 squares, a 0.5 um diode over a
4 um long triode device), which puts vcas a few tens of millivolts under vdd at every corner. At fast_cold the replica cascode then sits near triode, which the mirror
tolerates because M1r stays saturated with its drain near its gate.

Transient stall at fast_cold
----------------------------

The power bench at fast_cold (schematic, recorded with aac0aeb) ran for more than 10 minutes
without finishing after the first resize. In low-current mode section B's gates go to vss while
node x sits near 0.47 V, and the non-quasi-static nodes of the RF model (``rfmode=1``) chattered
at the 1e-14 level, which held the time step near 1 ps. Looser ``chgtol`` helped but would have
loosened the charge control of every small-signal transient. Section B is now drawn and
simulated without the RF model, and the bench then took 5 s at fast_cold (same commit,
schematic).

Band edges
----------

The gain peak sat at 1.92 GHz at slow_hot and 2.06 GHz at fast_cold (``ac``, schematic, recorded
with aac0aeb), and the MIM corners (10 % either way) move both resonances by about 5 %. With a
4.7 nH load the output tank had a loaded Q near 3.5 and the tilt reached 1.5 dB at the slow
corners (same runs). The load coil was raised to 6 nH with a smaller tuning capacitor, and the
tank was tuned above 2.0 GHz so that its rising edge offsets the input network's fall.
Low-current mode then still tilted 1.4 dB at slow_hot (``ac``, schematic, same commit) because
its input network has about half the real part and a higher Q. The source coil went from 1.1
to 1.25 nH and the tank shunt from 4 um by 2.6 um to 4 um by 9 um, which brought every tilt
under 0.9 dB on the schematic at a cost of about 1.5 dB of high-gain gain (``ac`` at the four
corners, schematic, same commit).

The extracted core peaked lower again, and low-current mode tilted 1.25 dB at slow_hot (scratch
``ac`` run on the extracted netlist, recorded with 9ce2130). The off-core coils were re-centred
(gate coil 9.0 nH, load coil 5.8 nH) and the shunt lengthened to 4 um by 14 um. The worst tilts
of the sign-off run are then 0.92 dB (``tilt_hg``, fast_cold) and 0.94 dB (``tilt_lg``,
slow_hot), with little margin either way, because a 10 % MIM corner moves both resonances by 5 %
and the two corners pull the band edges in opposite directions. At the crossing of slow
transistors with fast passives the low-current tilt reaches 1.003 dB (``make crossings`` at
ss_rc_bcs, extracted, recorded with 07a5d22 in Crossing runs).

Testbench faults
----------------

In the power bench a vector named ``iref`` (the reference current) shadowed the node ``iref``,
so the pin voltage read as 0.1 mA and the headroom as the whole supply. The pin voltage is now
taken before the current vector is made.

RF model after extraction
-------------------------

After extraction the power bench at slow_cold stalled after the change into low-current mode.
Signoff gives a drawn transistor the RF model when its gate net is the gate of an RF device in
the schematic, and the replica cascode (then on the RF model) has its gate on vcas. The start-up
PMOS, whose gate is vcas too and which sits in cut-off in operation, was therefore simulated
with the non-quasi-static network and chattered as section B did. The replicas, which carry DC
only, now use the plain model, and no bias net is marked as RF.

While the kit inverter that drives hg in every bench had no layout listed, signoff reported each
deck row as met on the schematic, although lna_core was extracted. The inverter is now listed
with the kit's own layout, so every cell of the benches is extracted. The 16 dummy fingers of the
input row stay in the extracted netlist with every terminal on vss.

Model sweeps
------------

The first device decks of the model bench set ``abstol=1e-15`` to resolve the third-order
coefficients. At the centre of its sweep the tank shunt switch sits at exactly zero
drain-source voltage, and there the operating point failed through gmin and source stepping and
fell into a transient operating point that never finished (``model``, tt, recorded with
ac570d0). The decks now take the kit's absolute tolerance with ``reltol=1e-6``. The device
sweep then took a few seconds a group, and the Taylor coefficients of M1 agreed to six digits
with those of a run at ``reltol=1e-7`` (``model``, tt, high-gain mode, same commit).

A ``wrdata`` after ``op`` takes the first vector of the plot as its scale, so the operating point
of the testbench is taken as a one-point temperature sweep, whose scale is temp-sweep. ngspice
numbers its plots across analyses, so after thirteen DC sweeps and three AC runs the noise plot
is noise16 and ``setplot noise1`` fails. The decks write the noise from the current plot.

A ``.spiceinit`` in a run folder takes precedence over the one that signoff names in
``SPICE_USERINIT_DIR``, and loses the kit's OSDI models. The model bench writes none.

Second-order products in the model
----------------------------------

The second-order products at 0.1 and 3.9 GHz are common mode, so the model solves them in the
common-mode half circuit, in which each cascode gate follows its own source through Cc. Solved in
the differential half circuit instead, the model read 1.8 dB higher in high-gain mode and 0.5 dB
lower in low-current mode (``model`` with that change, tt, extracted, recorded with ac570d0). The
Vds terms of M1 matter as much. Left out, the figure rose by 7.7 dB in high-gain mode and fell by
2.7 dB in low-current mode, and with M3 taken as linear it fell by 2.6 and 5.8 dB (the same runs),
so the output side's terms offset part of those of M1. The model therefore keeps every term of
both devices up to the third order.

Common-mode S-parameters
------------------------

The sp analysis of ngspice takes every source that has a port number, so the differential
2-port and the single-ended 4-port cannot both load the circuit. The sparam testbench connects
each port set through bench resistors of 1e-6 ohm when it is in use and 1e12 ohm when it is not,
and renumbers the idle set after the active one. The 2-port figures were unchanged to within
5.5e-8 in every S-parameter (``sparam``, tt, extracted, recorded with ac570d0). The bench then
took 34 s instead of 10 s (same runs).

Two-tone testbench
------------------

signoff refuses a deck parameter that is used only in the control section, so the two-tone
deck carries its largest time step, the start and the end of its record as ``.csparam``
(``tmax``, ``tstart``, ``tstop``). ngspice stores the first point one step after tstart, so the
record starts 10 ps early to hold whole periods of the tone spacing.

The settings of ``make twotone`` and the reasons for them:

- Largest time step 1 ps, about 500 points a period at 2 GHz. The sign-off benches' settings damp
  a 2 GHz tone by about 0.3 dB. One extracted run and both schematic runs at tt are repeated at
  0.5 ps, and the script fails if the intercept moves by more than 0.5 dB.
- Integration and tolerances are those of every bench (``method=gear reltol=1e-4``). A scratch
  copy of the deck with ``reltol=1e-6``, run at tt in high gain at -40 dBm a tone on the
  extracted core of c20acb0 (scratch run), gave the same intercept to 0.001 dB.
- The record holds two periods of the tone spacing, which is also one whole period of every mixing
  product of the tones: 40 to 60 ns for tones at 1.95 and 2.05 GHz, and 140 to 240 ns for tones
  at 1.99 and 2.01 GHz (see Close-tone record not settled).
- Settling is shown in every run: the measurement prints the change of the intercept from the
  first period of the spacing to the last, and the largest change of the mean of node x, vcas,
  vcasb and vb over the same periods. ``make twotone`` fails a run whose intercept moves by more
  than 0.1 dB or whose bias node moves by more than 1 mV.

Settling read through one period
--------------------------------

The first settling figures came from a plain transform over one period of the tone spacing, and
read the intercept 0.29 dB apart between the two periods at tt in low-current mode and 0.43 dB
apart at -40 dBm in high gain, while the bias nodes moved by 0.02 mV (scratch runs on the
extracted core of c20acb0). One period of the spacing holds whole cycles of the tones and of the
odd-order products, but a half cycle of the even-order products (DC, the difference frequency,
the second harmonics) against the third-order ones, and the layout's small imbalance leaves
even-order products in the differential output. They leaked into the third-order bins. Each
period is now read by a least-squares fit of every mixing product up to the fifth order at once.
The same records then read 0.01 dB. The figure of the whole record is still a plain transform,
since two periods hold whole cycles of every product.

Close-tone record not settled
-----------------------------

With the close tones the record first ran from 40 to 140 ns. At tt in low-current mode its
intercept moved by 0.15 dB from the first period to the second while the bias nodes moved by
0.01 mV, and the same run recorded from 140 to 240 ns read 8.06 dBm against 7.96 dBm, with
0.006 dB of drift (``signoff sim bench/twotone.toml twotone_close``, tt, scratch runs on the extracted core of
c20acb0). The bias means had settled, but not the intercept, which the model's step between the
modes was then compared against. The close record now starts at 140 ns, and a record counts as
settled only within 0.1 dB instead of 0.25 dB. The records with the tones 100 MHz apart moved by
0.03 dB at most and keep their window.

Two-tone time-out at slow_cold
------------------------------

The first run of the close tones at slow_cold in high gain stopped after 30 minutes, signoff's
default time-out for one ngspice run, with no figure. bench/twotone.toml, which CI does not run,
now sets ``patience = 3``. In the record of b351e0d the same run stopped again at 90 minutes,
because the compression runs and a sign-off run shared the 8 cores with the two-tone record. It
was run again with the same ``signoff sim`` arguments into its folder (3791 s), and
``bench/twotone.py --read`` then compared the whole record.

Model IIP3 against the extracted transient
------------------------------------------

Before this work the model took every bias net as AC ground, its sweeps held the bulk fixed, and its
capacitances were linear. On the extracted core it read 6.06 and 5.70 dBm at tt in low-current
and high-gain mode, 0.01 and 0.30 at slow_cold, 0.12 and 0.66 at slow_hot and 6.15 and 8.76 at
fast_cold (sign-off run of c20acb0), and 6.26 and 10.95 dBm at fast_cold with the close tones. Four
changes brought it to the record of ``make twotone``. The table gives the model's IIP3 after each
change, in low-current and high-gain mode, for the tones 100 MHz apart and then 20 MHz apart. The
line of the last change is the model bench of the record (commit 8ffeef4, extracted). Each line
above it is the same characterisation (the same sweeps of the same devices at each corner)
evaluated again by a scratch script with that change and the later ones taken out; its first line
gives the model of c20acb0 back to 0.05 dB at every corner. The last line is the transient of the
record.

.. list-table::
   :header-rows: 1

   * - Model (dBm, lg/hg)
     - tt, 100 MHz
     - tt, 20 MHz
     - slow_cold, 100 MHz
     - slow_cold, 20 MHz
     - slow_hot, 100 MHz
     - slow_hot, 20 MHz
     - fast_cold, 100 MHz
     - fast_cold, 20 MHz
   * - bias nets at AC ground
     - 6.07/5.70
     - 7.95/7.05
     - 0.00/0.30
     - 1.08/0.79
     - 0.12/0.66
     - 1.44/1.26
     - 6.16/8.76
     - 6.27/10.94
   * - shared bias network
     - 6.37/5.28
     - 5.93/6.11
     - -0.45/0.38
     - 0.18/0.92
     - -0.40/0.64
     - 0.24/1.20
     - 8.28/7.99
     - 6.67/9.22
   * - and the body terms
     - 9.08/5.70
     - 10.13/6.46
     - 0.14/0.89
     - 0.66/1.41
     - 0.05/1.02
     - 0.59/1.56
     - 9.26/7.83
     - 8.67/8.83
   * - and the nonlinear charges
     - 8.10/5.09
     - 8.55/5.86
     - -0.59/0.62
     - -0.03/1.17
     - -0.51/0.72
     - 0.06/1.29
     - 9.92/7.47
     - 8.41/8.45
   * - and the capacitance matrix
     - 8.07/5.08
     - 8.49/5.86
     - -0.58/0.61
     - -0.02/1.16
     - -0.50/0.72
     - 0.07/1.29
     - 9.79/7.46
     - 8.31/8.43
   * - transient
     - 7.86/5.05
     - 8.06/5.82
     - -0.72/0.61
     - -0.17/1.15
     - -0.58/0.71
     - -0.02/1.28
     - 9.52/7.41
     - 7.88/8.39

The record's transients differ from the review runs on c20acb0 quoted in Design review (R35), on
the same design:
7.86 and 5.05 dBm at tt against 7.99 and 5.87, -0.72 and 0.61 at slow_cold against -0.16 and
1.30, and 9.52 and 7.41 at fast_cold against 10.26 and 8.47. The review's deck and measurement are
not part of the project, so the difference is not explained here; the record's measurement is
held to known answers by its tests, and its deck is the same on both netlists.

What each change accounted for:

- Shared bias network. The nets that feed both sides (the cascode gate taps, the 40 kohm chains,
  vcas, vcasb and the M1 bias net) are found by topology up to their reservoirs and enter the
  common-mode half circuit with the currents of both sides. This is what the isolation of the
  cascode gate bias changed in the circuit, and it moved the close-tone figures most: high gain
  at fast_cold by -1.7 dB, low current at tt by -2.0 dB. The differential figures did not move.
- Body terms. The sweeps now run the bulk as well, and the Taylor series holds Vbs to the third
  order. With the gates floating in common mode, M3's common-mode control is its source-bulk
  voltage, so the terms of Vbs mixing with the gate drive at the difference frequency matter:
  +2.7 dB in low-current mode at tt and +4.2 dB at tt with the close tones.
- Nonlinear charges. The gate, drain and source charges to the third order, from the device's
  admittances on a 3 x 3 x 3 grid of Vgs, Vds and Vbs about its operating point, add their
  currents j omega q at every product frequency: -0.5 to -1.6 dB at every corner and spacing.
- Capacitance matrix. The device's whole capacitance matrix at 2.0 GHz, with its
  transcapacitances, replaced the five capacitances and the delayed gm, whose delay had also
  entered the source's own admittance. It moved IIP3 by 0.13 dB at most, and the model's gain
  error at tt from 0.057 to 0.009 dB in high gain.

The model now lies within 0.43 dB of the extracted transient everywhere, and its step between the
modes within 0.39 dB of the transient's (record of ``make twotone`` at commit 8ffeef4). The remaining error is
largest in low-current mode at tt and fast_cold (+0.20 to +0.43 dB), where the third-order parts
cancel most (the IM3 breakdown below). There the transient itself depends on the tone level: the
close-tone run at tt at -36 dBm a tone read 8.15 dBm against 7.96 dBm at -30 dBm over the same
early record (``signoff sim bench/twotone.toml twotone_close``, tt, low current, scratch run on the
extracted core of c20acb0), so part of the difference is of higher than third order, which a
third-order model does not hold.

IM3 breakdown
-------------

The model bench writes the parts of the lower third-order product, and ``make twotone`` sums them
by device and by what they mix with (build/twotone/breakdown.csv). The table gives each group's
share of the product in low-current and high-gain mode at each corner, for the specification's
tones, from the model runs of the two-tone record (commit 8ffeef4, extracted). A share is the
group's projection on the whole product, so the shares add up to 100 % and a negative one cancels
part of the rest. "Own" is a device's cubic terms; "via" a node is its second-order terms mixing
a first-order voltage with the second-order voltage of that node at the sum or the difference
frequency; "via gate, source" takes M1's own gate and source, "via gates" the cascode gates, and
"other" the output node and the shared bias nets. "Charges" is the part of all the groups that
comes from the nonlinear charges. The tank's resistors, capacitors and coils are linear in the
model and add nothing; its nonlinear part is the shunt switch, under 1 % everywhere. M3B is off
in low-current mode, where only its junction charges remain.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - M1 own
     - M1 via gate, source
     - M1 via x
     - M3A own
     - M3A via x
     - M3A via gates
     - M3B
     - shunt switch
     - other
     - charges
   * - tt, low current
     - -290 %
     - +208 %
     - +155 %
     - +4 %
     - -36 %
     - +41 %
     - +1 %
     - 0
     - +17 %
     - -3 %
   * - tt, high gain
     - +2 %
     - +55 %
     - +19 %
     - +9 %
     - -17 %
     - +15 %
     - +12 %
     - 0
     - +5 %
     - 0
   * - slow_cold, low current
     - +29 %
     - +32 %
     - +30 %
     - +10 %
     - -22 %
     - +19 %
     - 0
     - 0
     - +2 %
     - +6 %
   * - slow_cold, high gain
     - +89 %
     - +20 %
     - -22 %
     - +3 %
     - +7 %
     - -5 %
     - +6 %
     - 0
     - +1 %
     - +1 %
   * - slow_hot, low current
     - +20 %
     - +28 %
     - +40 %
     - +14 %
     - -31 %
     - +26 %
     - 0
     - 0
     - +2 %
     - +4 %
   * - slow_hot, high gain
     - +77 %
     - +17 %
     - -8 %
     - +5 %
     - +3 %
     - -2 %
     - +7 %
     - 0
     - +1 %
     - +2 %
   * - fast_cold, low current
     - +11 %
     - +5 %
     - -4 %
     - -22 %
     - +617 %
     - -495 %
     - 0
     - -1 %
     - -11 %
     - +62 %
   * - fast_cold, high gain
     - -77 %
     - +112 %
     - +30 %
     - +11 %
     - -47 %
     - +41 %
     - +18 %
     - -1 %
     - +12 %
     - -10 %

In low-current mode at tt the parts cancel heavily: M1's own cubic terms (-290 %) against its
second-order terms through its gate and source at the sum frequency and through node x. That is
where the model's figure is most sensitive to each of them, and where the remaining error of
the model is largest. At fast_cold in low-current mode M3A's second-order terms via node x and via
its own gates nearly cancel each other (+617 and -495 %). In high gain the product is spread over
M1 and both cascode sections with little cancellation, and there the model agrees with the
transient within 0.05 dB.

Layout build race
-----------------

A clean clone of 2812ce5, run by .ci/run with an empty HOME, ended SIGNOFF FAIL on
signoff/lna.toml. Its spec group passed 34 of 34 rows, but the build of the cc_same_side fault
stopped inside the kit's PCell library with FileNotFoundError on a preprocessed module
(bondpad_code_pre.py) in the temporary folder. The library writes each preprocessed module into
the process's temporary folder (``tempfile.gettempdir()``) and deletes it after loading. signoff
builds both circuit faults at the same time, so one build could delete a module while the other
was loading it, and CI failed by chance.

Every layout build (``make layout``, the build of each fault and ``make layout-png``) now runs
with TMPDIR set to a fresh folder that mktemp makes under build/tmp (commit c3fc9f7). .ci/run on a
clean clone covers it, because its faults group builds both faults together.

Common-mode input near 150 MHz
------------------------------

``make`` on a clean clone of 2812ce5 ended in error, because the common-mode input reflection
exceeded 1 near 0.15 GHz. \|Scc11\| reached 1.0009 at tt and 1.0025 at fast_cold in low-current
mode (``sparam``, schematic), so the common-mode input resistance was negative there. The gate
resistors Rc were tied straight to vcas, which its reservoir holds at AC ground. In common mode
each cascode gate then follows node x through Cc, and M3 looks like an inductor of about
Rc Cc/gm3 at node x. Probes on the schematic at tt and 150 MHz read 114 + 44j ohm at node x in
common mode in high gain and 202 + 77j ohm in low-current mode, against 22 and 43 ohm
differentially. The gain from gate to node x, -3.8 - 1.4j and -4.3 - 1.7j, lags in phase, and
M1's Cgd turns that lag into a negative conductance at the gate. The common-mode input resistance
at a pin was +5 ohm in high gain and -14 ohm in low-current mode. Halving or quartering Rc only
moved the frequency up.

The gate resistors of each section now hang from a tap (vca, vcb) that reaches vcas or vcasb
through 40 kohm, four rppd segments of the Rc size. The taps are differential virtual grounds,
so the differential mode does not see the 40 kohm. In common mode the gates float on their
capacitances and M3 becomes a resistance at node x (150 + 7j ohm in high gain, 269 + 5j ohm in
low-current mode, gate to node x -5.1 - 0.1j and -5.9 - 0.0j, same probes). With the fix the
largest \|Scc11\| on the schematic is 0.9950 to 0.9956 over the four corners, against 0.9926
to 0.9936 with the cascode gates held at AC ground in a scratch deck, which is the floor that the
input network sets (``sparam``, schematic, branch commit 8700678). No differential figure on
the schematic moved at its printed digits. The model still takes the taps as AC ground, so its
common-mode half circuit leaves out the 40 kohm, and its low-current IIP3 now lies 0.43 dB above
the schematic's two-tone transient at tt instead of 0.23 dB (``make twotone`` settings, 1 ps).
The model has carried the shared bias network since (Model IIP3 against the extracted transient).

Low-current linearity
---------------------

The low-current mode lay 1.33 dB (slow_cold) and 1.30 dB (slow_hot) under high gain in IIP3 on
the extracted two-tone transient of 8ffeef4. Halving M1's current lowers its g1/g3 by about 5 dB
and its input resistance to 72 to 79 ohm differential (model, schematic), so the same source
drives a larger gate swing into a less linear device. The IM3 breakdown at the slow corners puts
M1 at about 90 % of the low mode's product, its own cubic terms and its second-order terms
through its gate, source and node x in about equal parts.

Of the levers in the plan, the switched input shunt was chosen. Series degeneration of M1 would
detune the input by 8 to 13 % and needs a shorting switch of 200 to 330 um a side, whose
capacitance on the source node costs high gain 1 to 2 dB. A stronger tank shunt does not help
where the output side does not limit, and at the slow corners M3A's groups add up to under 10 %
of the product, so unequal cascode sections have little to win. The current split has about 3 %
left before the low-current power limit.

Each side of the shunt is a 30 um cmim from the M1 gate, an rppd and a 10 um NMOS to vss, driven
from hgb. The cmim lets the switch rest at vss with the whole supply as its drive. The shunt was
first swept on the schematic at the slow corners (model, ac and sparam benches of ``signoff sim``
on the schematic of 68351ae with the shunt added, 20 um switch, tank shunt of 0.9 kohm). The step
is the model's low-current IIP3 less its high-gain IIP3 for the specification's tones.

.. list-table::
   :header-rows: 1

   * - Shunt rppd (ohm, slow_cold)
     - Step slow_cold
     - Step slow_hot
     - Low-current gain slow_hot
     - Low-current S11 slow_cold
   * - none
     - -1.45 dB
     - -1.55 dB
     - 14.85 dB
     - -13.54 dB
   * - 883
     - -0.48 dB
     - -0.56 dB
     - 12.87 dB
     - -12.60 dB
   * - 601
     - -0.09 dB
     - -0.16 dB
     - 12.13 dB
     - -11.86 dB
   * - 460
     - +0.25 dB
     - +0.18 dB
     - 11.51 dB
     - -11.16 dB
   * - 319
     - +0.80 dB
     - +0.75 dB
     - 10.51 dB
     - -10.02 dB

The step grows by about 0.5 dB for each dB of low-current gain that the shunt takes, and S11
worsens at 2.1 GHz because the shunt lowers the input resonance (the plan's 0.55 to 0.7 ohm of
reactance for each ohm of real part). At slow_cold on the extracted core the low mode's input
reactance crosses zero near 1.71 GHz against 1.92 GHz in high gain. Retuning would not help,
because with the input matched and resonant at 2.0 GHz the gate swing is set, to first order, by
the gate coil and the source alone, so the linearity that the shunt gives comes with the
detuning. S11 at 2.1 GHz therefore sets the shunt, not input P1dB parity. Two sizes went with it.

- The 20 um switch lowered high gain's IIP3 by 0.12 dB at fast_cold on the schematic, through its
  off capacitance at the gates. A 10 um switch (about 80 ohm on at slow_cold, counted in the
  shunt) halves that.
- With the input de-Q'd the low mode's tilt fell to 0.13 to 0.20 dB, so the tank shunt was
  lengthened from 14 um to 28 um (0.9 to 1.8 kohm a side). That gives the low mode back 0.4 dB
  of gain for 0.05 to 0.12 dB of its IIP3 (schematic), and raised high gain's IIP3 by 0.09 dB at
  fast_cold on the extracted core.

The rppd was then set on the extracted core at the slow corners (model, ac and sparam benches,
scratch builds of the layout of b351e0d with the rppd length changed).

.. list-table::
   :header-rows: 1

   * - Shunt rppd
     - Step slow_cold, slow_hot
     - Low-current gain slow_cold, slow_hot
     - Low-current S11 slow_cold, slow_hot
   * - 2 um by 1.3 um (220 ohm)
     - +1.32, +1.27 dB
     - 10.70, 10.24 dB
     - -7.98, -8.09 dB
   * - 2 um by 1.6 um (about 260 ohm)
     - +1.04, +0.99 dB
     - 11.15, 10.69 dB
     - -8.29, -8.36 dB
   * - 2 um by 2 um (319 ohm)
     - +0.75, +0.71 dB
     - 11.64, 11.18 dB
     - -8.60, -8.63 dB

The shortest rppd missed s11_lg at slow_cold, and 2 um by 1.6 um was kept. With it the low mode's
input P1dB on the schematic reaches that of high gain at slow_cold (-8.31 against -8.39 dBm) and
leads it by 2.44 dB at tt (``make compression`` at d996fac). The 3 dB stretch of
iip3_step would need about 150 ohm a side, which takes S11 at 2.1 GHz past its row first and the
low-current gain under 8 dB after, so it is out of reach with this lever.

Retuning the input by shrinking Cx, to give high gain back the off switch's capacitance, lowered
high gain's IIP3 instead (5.04 to 4.86 dBm at tt, 7.18 to 7.05 dBm at fast_cold with Cx at
17.4 um, extracted) and took ``tilt_hg`` to 1.05 dB at fast_cold with Cx at 17 um. Cx stays at
18 um.

Power-down and pin states
-------------------------

An enable pin en turns the IP off. Its low level cuts the vcas branch with a footer under the triode
device xmc1, pulls vb to vss through a 4 um NMOS (xmvb, from the inverse of en), and forces the mode
logic into its low-current state, because hgb is made by a NAND of hg and en. The footer costs no
headroom, where a header on the 30 to 45 uA of the branch would have needed 25 to 30 um to stay
under 5 mV at slow_cold (first-order estimate). With the branch cut, vcas rises to vdd through its
rppd and the start-up PMOS, whose gate follows vcas, stays off. vb then sits about 21 mV above vss
at slow_cold with the reference still flowing (schematic, scratch transient, recorded with 07f2bda),
so M1, the replicas and the start-up diode carry only leakage. The cascode gates rest at vdd with
node x floating about 0.72 V below them, in series with the off M1 (same run). The reference's
current then flows into xmvb (102.0 to 103.7 uA, row down_iref), so the reference must be switched
off with en.

Both pins carry a weak pull-down, an NMOS of 0.15 um by 40 um with its gate on vdd, so that an
open hg selects the low-current mode and an open en powers the IP down. A driven-high pin feeds it
0.34 uA at slow_hot, 0.60 uA at tt and 0.97 uA at fast_cold (row pin_pulldown, extracted, in the
sign-off run of 07f2bda).

The first cut left each pin on its pull-down alone, with hg also driving the 40 um tank-shunt
switch. At power-up an open pin then rose with the supply: the pull-down's 6 um2 gate on vdd couples
about 30 fF (first-order estimate) of the ramp into its own drain, the shunt switch's gate added its capacitance to vdd,
and the pull-down only conducts once vdd passes its threshold. With the reference 1 us ahead of a
100 ns supply ramp, an open hg reached 1.19 V, the mode logic held high gain for about 50 ns, and
the supply current peaked at 1.92 times the settled low-current value at tt and 1.84 times at
slow_hot (startup_lg, case early_open, schematic, recorded with 07f2bda), against the 1.5 of
``startup_peak_lg``. An open en rose to 0.86 V and the core drew 0.94 mA for about 50 ns while off.
A 12 um cmim from each pin to vss (about 220 fF) now holds an open pin under 0.15 V (0.14 V on hg
and 0.15 V on en at tt, schematic, scratch transient of 07f2bda), and an inverter buffers hgb into
hgi for the shunt switch, so the pin sees only the NAND's gates. The peak with hg open became 1.00
times settled (startup_lg, tt, schematic, 07f2bda), and the open en no longer wakes the core.

On the extracted core, in the sign-off run of 07f2bda, the supply current in power-down was at
most 0.037 uA at tt and slow_cold and 0.069 uA at slow_hot and fast_cold, the reference pin took
102.0 to 103.7 uA, the IP woke in at most 0.380 us into high gain and 0.489 us into low current,
an open en left it drawing at most 0.065 uA, and the power-up with hg open peaked at 1.0000 times
its settled current at every corner (pins, startup_lg).

Matched redraw
--------------

The first drawing of the core fell short of its matching plan. The input pair was interdigitated
ABAB, so the two sides' centroids lay one pitch apart, the replicas M1r and M1s sat about 40 um
below the RF row, and the tank-shunt PMOS sat off the axis with one side on a long Metal4 run.

The input row is now common-centroid. From the axis outwards the p half runs p n n p p n n p and
the n half mirrors it with the sides exchanged, so both centroids lie on the axis, with a dummy at
each end. A one-row common centroid needs an even count a side, so M1 became eight instances of
nine fingers (the same 72 fingers of 2 um). Each side's gate, source and drain trunks run near the
row in one half and far in the other and exchange heights where they cross at the axis, so both
sides see the same wiring. The replicas M1r and M1s sit in a column on the axis in the middle of
the input row, with M3r above them. The tank-shunt switch is two mirrored halves of 20 um on the
axis, because one device of ten fingers gives one side six diffusion stripes and the other five.
The cascode crossings exchange heights at the axis in the same way.

The wiring capacitance of each net below is the sum of its Cw entries in the netlist that
``signoff extract signoff/lna_core.toml lna_core`` writes, before the redraw (b351e0d) and after
it (07f2bda, with the power-down devices and the pin capacitors).

.. list-table::
   :header-rows: 1

   * - Pair
     - Before (fF)
     - Difference
     - After (fF)
     - Difference
   * - xp, xn
     - 113.07, 110.98
     - 1.87 %
     - 123.23, 123.38
     - 0.13 %
   * - sp, sn
     - 91.83, 94.54
     - 2.90 %
     - 88.30, 88.19
     - 0.13 %
   * - g1p, g1n
     - 116.00, 117.61
     - 1.38 %
     - 113.56, 113.77
     - 0.18 %
   * - outp, outn
     - 25.27, 25.39
     - 0.48 %
     - 25.62, 25.48
     - 0.55 %
   * - shp, shn
     - 9.55, 10.91
     - 13.33 %
     - 12.11, 12.08
     - 0.25 %
   * - icp, icn
     - 14.87, 14.91
     - 0.23 %
     - 14.99, 14.99
     - 0.00 %
   * - iwp, iwn
     - 2.45, 2.36
     - 3.68 %
     - 2.37, 2.37
     - 0.00 %
   * - gap, gan
     - 25.41, 27.97
     - 9.61 %
     - 28.46, 28.61
     - 0.53 %
   * - gbp, gbn
     - 28.03, 27.70
     - 1.18 %
     - 29.30, 29.18
     - 0.43 %

Every pair lies within 1 %. What remains comes from the one crossing of each pair at the axis and
from the mode-switch devices, which cannot all be mirrored. The core grew from 38,921 to
39,770 um2 (LVS area), and its outline from 216.36 by 179.89 um to 214.96 by 185.01 um.

Bench times on the extracted core
---------------------------------

Each bench was timed once on the extracted core at tt with ``signoff sim signoff/lna.toml BENCH
--corner tt --samples 0``, on a machine that was running other simulations at the same time.
The times were recorded with 115089d, and those of sparam and model with ac570d0. The core has
257 devices after extraction, 168 of them RF fingers.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time
   * - ac
     - 6 s
   * - sparam
     - 34 s (15 s before the 4-port run)
   * - noise
     - 4 s
   * - power
     - 34 s
   * - startup
     - 476 s with the wake-up case (commit 07f2bda, beside startup_lg and pins, one thread each);
       382 s before it, 260 s before the high-gain power-up cases (commit a82044b)
   * - startup_lg
     - 495 s with the wake-up and hg-open cases (commit 07f2bda, as above); 183 s before them
       (237 s at slow_cold, commit a82044b)
   * - pins
     - 339 s (commit 07f2bda, as above)
   * - function
     - 110 s
   * - crosscouple
     - 17 s
   * - model
     - 147 to 155 s with two-tone transients on the other cores (commit 8ffeef4, in
       ``make twotone``); 24 to 31 s before the charge grid of each device (recorded with ac570d0)
   * - twotone, tones 100 MHz apart (``make twotone`` only)
     - 600 to 988 s a run, 1064 s at 0.5 ps (commit 8ffeef4, eight simulations on 8 cores);
       789 to 1408 s, 1270 s at 0.5 ps (commit b351e0d, 13 simulations on 8 cores)
   * - twotone_close (``make twotone`` only)
     - 2221 to 3674 s a run, the longest at slow_cold in high gain (commit 8ffeef4, eight
       simulations on 8 cores); 3247 to 4848 s (commit b351e0d, 13 simulations on 8 cores)
   * - compression (``make compression`` only, schematic)
     - 634 to 1061 s a case, 1063 s at 2.5 ps (commit d996fac, seven simulations beside other
       simulations on 8 cores)

The function bench runs 20 times in a sign-off (four corners and 16 mismatch samples at tt) and
the power bench 20 times. The whole .ci/run of 6a1c128 took 13 min 55 s on a clean clone with 8
cores, within the 30 minutes that CI aims at. That of a687f35 took 38 min 56 s, over that aim and
within the 120-minute bound. The difference was not broken down by bench; among the longest
runs are the pins bench and the startup benches with their wake-up and hg-open cases (table
above). All benches stay in CI.

Design notes
============

Failures met while the design was brought up, each with its cause and fix. Every figure here
comes from a ``signoff sim signoff/lna.toml`` run at the corner named beside it (and of the bench
named, where one is), on the schematic unless the extracted core is named. The bench times at the
end come from the extracted core.

Gate resistance of the RF devices
---------------------------------

The input pair first drawn as one device a side showed a real input impedance 40 ohm too high
(tt). With ``rfmode=1`` the kit adds a gate resistance offset of 40 ohm (``rgo``) to every instance,
whatever its finger count. M1 is therefore repeated as nine instances of eight fingers a side,
which leaves about 4.4 ohm, and the cascode sections as two instances each.

Transient run time
------------------

The function bench first ran with a 5 ps print step. ngspice takes the print step as the largest
time step, so 1 us took 206,000 steps and more than six minutes. With a 1 ns print step the
truncation error control keeps the step small only while the tone is on, and the whole bench
takes about 10,000 steps (``function``, tt). The transient gain then lies 0.3 dB under the AC
gain (``function`` against ``ac``, tt). The number of RF instances (each with its
non-quasi-static network) was cut from 75 to 37 for the same reason.

Input-device headroom
---------------------

The first cut, with a 72 um input device and a 72 um cascode, left 0.19 V across M1 in
low-current mode (``power``, fast_cold), below the 0.2 V of the ``vds_m1_min`` row. M3 sits
about 60 mV higher in gate-source voltage than M1 because of its body effect, and widening Rk
alone pushed the iref pin to 1.04 V (slow_cold), beyond the reach of a PMOS mirror on 1.08 V.
The input device was doubled to 144 um and the cascode to 288 um (with its replica), which
brings the gate of M3 below that of M1, and Rk was then set for about 0.2 V.

Reference compliance
--------------------

The bench reference mirror with 4 um PMOS devices gave only 83 uA into the iref pin at 0.88 V
(slow_cold). It was widened to 320 um with 2 um length. At slow_cold the pin still sits at
0.92 V, within about 0.16 V of the 1.08 V supply (``startup``, slow_cold, clean-clone sign-off
run), where the mirror delivers about 97 uA (``power``, slow_cold, same run); ``core_per_iref``
and the power figures are taken with that current.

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

Cascode and coupling sizes
--------------------------

With the cascode twice as wide as the input device the coupling cost 0.85 dB of gain. The
cascode was cut to 24 um a section (48 um a side, a third of M1) and Cc to 18 um by 18 um, the
top plate on the cascode gate so that the bottom plate's parasitic loads node x. A sweep of the
section width from 36 um to 16 um (scratch ac and noise runs on the schematic, coupled and grounded) showed the gain lift rising as the cascode
shrinks, while the input devices lose drain-source voltage at slow_cold. 24 um is the narrowest
section that keeps ``vds_m1_min`` above 0.2 V there.

The lift at 2.0 GHz also depends on where the input resonance sits. With the coupling the
cascode presents a lower impedance at node x, so the Miller multiplication of M1's gate-drain
capacitance falls and the input resonance moves up by a few per cent. At fast_cold, where the
input network already peaks above 2.0 GHz, a gate coil of 8.6 nH gave a lift of -0.03 dB while
the output side alone gained 0.3 dB (same scratch runs, schematic). The gate coil went back to 9.6 nH on the schematic, which
centres the input at fast_cold, and to 9.0 nH once the extracted core's gate capacitance was in.

vcas headroom
-------------

The cascode at 70 uA/um needs about 1.04 V on its gate at slow_cold for M1 to keep 0.25 V. A
first vcas branch with a 6 square rppd from vdd into a diode over a triode device gave 0.96 V
and 0.176 V across M1 (``op`` scratch run, slow_cold). The branch was stiffened (3 squares, a
0.5 um diode over a 4 um long triode device), which puts vcas 20 to 35 mV under vdd at every
corner. At fast_cold the replica cascode then sits near triode, which the mirror tolerates
because M1r stays saturated with its drain near its gate.

Transient stall at fast_cold
----------------------------

The power bench at fast_cold (``signoff sim``, schematic) ran for more than 10 minutes without
finishing after the first resize. In low-current mode section B's gates go to vss while node x sits near 0.47 V, and the
non-quasi-static nodes of the RF model (``rfmode=1``) chattered at the 1e-14 level, which held
the time step near 1 ps. Looser ``chgtol`` helped but would have loosened the charge control of
every small-signal transient. Section B is now drawn and simulated without the RF model, and
the bench takes 5 s at fast_cold.

Band edges
----------

The gain peak sat at 1.92 GHz at slow_hot and 2.06 GHz at fast_cold (scratch ac runs on the
schematic), and the MIM corners (10 %
either way) move both resonances by about 5 %. With a 4.7 nH load the output tank had a loaded
Q near 3.5 and the tilt reached 1.5 dB at the slow corners. The load coil was raised to 6 nH
with a smaller tuning capacitor, and the tank was tuned above 2.0 GHz so that its rising edge
offsets the input network's fall. Low-current mode then still tilted 1.4 dB at slow_hot because
its input network has about half the real part and a higher Q. The source coil went from 1.1
to 1.25 nH and the tank shunt from 4 um by 2.6 um to 4 um by 9 um, which brought every tilt
under 0.9 dB on the schematic at a cost of about 1.5 dB of high-gain gain.

The extracted core peaked lower again, and low-current mode tilted 1.25 dB at slow_hot
(``ac``-equivalent scratch run on the extracted netlist). The off-core coils were re-centred
(gate coil 9.0 nH, load coil 5.8 nH) and the shunt lengthened to 4 um by 14 um. The worst tilts
of the sign-off run are then 0.92 dB (high gain, fast_cold) and 0.94 dB (low current, slow_hot),
with little margin either way, because a 10 % MIM corner moves both resonances by 5 % and the
two corners pull the band edges in opposite directions. At the crossing of slow transistors with
fast passives the low-current tilt reaches 1.003 dB (crossing runs).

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
fell into a transient operating point that never finished (model bench, tt). The decks now take
the kit's absolute tolerance with ``reltol=1e-6``. The whole device sweep then takes 1 to 5 s a
group, and the Taylor coefficients of M1 agree to six digits with those of a run at
``reltol=1e-7`` (tt, high-gain mode).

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
the differential half circuit instead, the model reads 1.8 dB higher in high-gain mode and 0.5 dB
lower in low-current mode (extracted core, tt). The Vds terms of M1 matter as much: left out, the
figure rises by 7.7 dB in high-gain mode and falls by 2.7 dB in low-current mode. With M3 taken as
linear the figure falls by 2.6 and 5.8 dB, so the output side's terms offset part of those of
M1. The model therefore keeps every term of both devices up to the third order.

Common-mode S-parameters
------------------------

The sp analysis of ngspice takes every source that has a port number, so the differential
2-port and the single-ended 4-port cannot both load the circuit. The sparam testbench connects
each port set through bench resistors of 1e-6 ohm when it is in use and 1e12 ohm when it is not,
and renumbers the idle set after the active one. The 2-port figures are unchanged to within
5.5e-8 in every S-parameter (extracted, tt). The bench now takes 34 s instead of 10 s.

Two-tone testbench
------------------

signoff refuses a deck parameter that is used only in the control section, so the two-tone
deck carries its largest time step as ``.csparam tmax={maxstep}``. ngspice stores the first
point one step after tstart, so the record starts 10 ps early to hold two whole periods of the
100 MHz tone spacing.

Bench times on the extracted core
---------------------------------

Each bench was timed once on the extracted core at tt with ``signoff sim signoff/lna.toml BENCH
--corner tt --samples 0``, on a machine that was running other simulations at the same time.
The core has 257 devices after extraction, 168 of them RF fingers.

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
     - 260 s
   * - function
     - 110 s
   * - crosscouple
     - 17 s
   * - model
     - 24 to 31 s

The function bench runs 20 times in a sign-off (four corners and 16 mismatch samples at tt) and
the power bench 20 times, so CI stays well within 30 minutes on 8 cores. All benches stay in CI.

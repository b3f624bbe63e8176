yamrx 2.0 GHz differential LNA
==============================

yamrx is the low-noise amplifier of a 2.0 GHz receive front end on IHP SG13G2. It is a
differential cascode with inductive source degeneration, whose common-gate devices are
capacitively cross-coupled: a cap_cmim capacitor Cc runs from each cascode's source to the gates
of the opposite cascode, which raises the cascode's effective transconductance and lowers its
noise. A mode pin selects high gain or a low-current mode, and an enable pin powers the IP down.
The amplifier has no trim, so every figure below is untrimmed.

The IP has no digital logic. The mode and enable pins drive transistor-level switches through a
gate and inverters of the core's own, so no logic testbench or OpenROAD flow belongs to it.

The drawn core lna_core holds the input pair, the cascodes, the coupling capacitors, the tank's
resistors and capacitors, the mode switches and the bias mirror. The gate coils (9.0 nH, Q of
15), source coils (1.25 nH, Q of 10) and load coils (5.8 nH, Q of 10) are lumped models outside
the core. Every MOS device is sg13_lv, every resistor rppd and every capacitor cap_cmim.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - RF input, 100 ohm differential source, DC-isolated inside the core
   * - outp, outn
     - output
     - RF output, DC at vdd through the load coils, each loaded by 150 fF of the next stage
   * - hg
     - input
     - mode, CMOS level: 1 selects high gain, 0 low current, open selects low current
   * - en
     - input
     - enable, CMOS level: 1 is on, 0 is power-down, open is power-down
   * - iref
     - input
     - bias reference, 100 uA into the pin, which is the mirror's gate node vb
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - ground and substrate

The drawn core adds gp and gn (inner ends of the gate coils) and sp and sn (tops of the source
coils), and passes outp and outn to the load coils.

Modes
-----

.. list-table::
   :header-rows: 1

   * - en, hg
     - Mode
     - Core
   * - 1, 1
     - high gain
     - full core current, cascode sections A and B on, tank unshunted
   * - 1, 0
     - low current
     - about half the core current (switched replica fingers at their sources), section B off
       (its bias line cut from vcas and pulled to vss), tank shunted by an rppd resistor through
       a PMOS switch, and each M1 gate shunted to vss through a cmim, an rppd and an NMOS switch
   * - 0, any
     - power-down
     - vcas branch cut, vb pulled to vss, switches held in their low-current state, leakage only

The input devices stay on in both active modes. The input shunt lowers the low mode's gate swing, which
makes it the more linear mode, and detunes its input to below the band, so its S11 is poorest at
2.1 GHz.

Operating conditions
--------------------

Every figure is taken with the 100 ohm differential source (at 290 K for the noise figure at
every corner) through an ideal bench balun, 150 fF on each output, hg and en each driven by a kit
inverter, and iref from a PMOS mirror of kit devices fed from vdd. The corners are the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors
     - Supply
     - Temperature
   * - tt
     - typical
     - typical
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 1.08 V
     - -20 C
   * - slow_hot
     - ss
     - wcs
     - 1.08 V
     - 85 C
   * - fast_cold
     - ff
     - bcs
     - 1.32 V
     - -20 C

Electrical characteristics
--------------------------

Unless another run is named, every figure in this datasheet comes from the sign-off run, which
is ``signoff run signoff/lna.toml`` in a clone of commit 279bde6, whose circuit and layout are
those of commit 07f2bda. It ended SIGNOFF PASS and simulated the extracted layout of lna_core with
its coils and testbench around it.

The table below is generated from the values.csv of that run and gives each row that signoff
holds. For a row judged at the four corners, the minimum and maximum are the least and greatest
corner and typical is tt. For a mismatch row they are the least and greatest of the 16
fixed-seed samples at tt, and typical is their mean. For a 3-sigma row they are the mean less and
plus three sigma of the same samples. The last column of each row says which of these applies.
iip3_lg and iip3_step come from the model on the extracted netlist, and the gain errors set the
model against the extracted layout.

.. include:: characteristics.rst

The specification's stretch row nf_hg_stretch, the own stretch row iip3_step_stretch, the records
gain_step and down_iref and the 3-sigma power rows are printed and gate nothing. iip3_step_stretch
is unmet at slow_cold and slow_hot (Linearity). down_current_leaky and en_open_leaky are judged at
slow_hot and fast_cold only, so they have no typical value.

Curves
------

.. figure:: lna_gain.png

   Voltage gain at the pins in both modes, extracted layout (solid) and model (dotted), tt.

.. figure:: lna_noise_figure.png

   Noise figure in high-gain mode, extracted layout from .noise (solid) and model (dotted), tt.

.. figure:: lna_s11.png

   Differential S11 in both modes, extracted layout, tt.

.. figure:: lna_stability.png

   Rollett K and \|Delta\|, differential (solid) and common mode (dotted), extracted layout, tt.

.. figure:: lna_twotone.png

   Output spectrum of the two-tone transient in low-current mode at -30 dBm a tone, tones at 1.95
   and 2.05 GHz, extracted layout, tt, 1 ps largest step.

The noise figure was drawn by ``doc/plots.py --run build/signoff/lna --only noise`` from the
noise and model benches at tt of the sign-off run. The other curves were drawn by ``make plots``
(doc/plots.py) at commit b351e0d, from a ``signoff sim`` run of signoff/lna.toml at tt of the ac,
sparam and model benches on the extracted core, and from the record of ``make twotone`` on the
extracted core (the same commit). Each plot's title names its netlist, corner and bench. They
were not drawn again after the matched redraw of 07f2bda, whose sign-off run moved the gains at
tt by at most 0.03 dB and S11 by at most 0.13 dB against the run of b351e0d. ``make touchstone``
writes the differential S-parameters of both modes at tt as build/touchstone/lna_hg.s2p and
lna_lg.s2p (Touchstone 1.0, 100 ohm reference), for the next stage's designers.

Bias reference
--------------

The iref pin is the gate node vb of the wide-swing mirror, one gate-source voltage of the replica
above vss. The reference source must deliver 100 uA into the pin with as little headroom to vdd
as the row iref_headroom shows, which was least at slow_cold (0.366 V in the power bench of the
sign-off run). vb reaches the input gates through rppd resistors, and the cascode bias vcas comes
from a branch of its own from vdd, so the pin does not depend on vcas. A start-up path sits on
the pin: a diode that copies M1r and M1s together under a 32 um PMOS in triode, whose gate
follows vcas through about 140 ns. On a supply ramp within the path's delay, such as the startup
testbenches' 100 ns, the start-up path holds the pin at the low-current bias until the replica
cascode conducts, so a reference that arrives first does not charge the input gates. On a slower
supply ramp the path lets go first, and a live reference lifts the pin and the input gates above
their settled bias, though not above the settled supply, until vcas is up. Once vcas is up the
PMOS is off.

The power figures count the 100 uA into the iref pin as
drawn from vdd, and the power bench reads it as the reference's current beside the IP's own
supply current. The specification states power at tt only. Over the 16 fixed-seed mismatch
samples at tt the highest power is 9.05 mW in high-gain mode (sample 9) and 4.48 mW in low-current
mode (sample 15), rows power_hg_mismatch and power_lg_mismatch.

Power-down
----------

With en low the IP is off. A footer under the vcas branch's triode device cuts that branch, a
4 um NMOS pulls vb to vss, and the mode gate holds every switch in its low-current state, so each
device of the signal path has Vgs = 0 and the start-up path stays off. The supply current from
vdd late in power-down, with the reference still flowing, is the following (pins testbench,
hg high and hg low, the larger of the two).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Limit
   * - supply current in power-down (down_current, down_current_leaky)
     - 0.037 uA
     - 0.015 uA
     - 0.033 uA
     - 0.069 uA
     - 1 uA at tt and slow_cold, 10 uA at slow_hot and fast_cold
   * - supply current with en open, hg high (en_open, en_open_leaky)
     - 0.046 uA
     - 0.027 uA
     - 0.049 uA
     - 0.065 uA
     - the same
   * - current into the iref pin in power-down (down_iref, record)
     - 102.7 uA
     - 102.3 uA
     - 102.0 uA
     - 103.7 uA
     - none
   * - wake-up into high gain (wake_hg)
     - 0.315 us
     - 0.380 us
     - 0.380 us
     - 0.256 us
     - 1 us
   * - wake-up into low current (wake_lg)
     - 0.401 us
     - 0.489 us
     - 0.486 us
     - 0.324 us
     - 1 us

The reference's current still flows into the iref pin in power-down and sinks to vss through
the vb switch: about 102 to 104 uA, a little above the 100 uA of the active bias because vb
then sits near vss (row down_iref). The reference must therefore be switched off with en; the
supply figures above do not count it. Wake-up is the time from en rising, driven by the kit
inverter, to the last time the supply current lies 2 % off its settled value, after hg changed
while the IP was down. The current never overshot its settled value on waking
(wake_overshoot, at most 1e-5 %).

Both control pins carry a weak pull-down, an NMOS of 0.15 by 40 um with its gate on vdd, and a
12 um cmim to vss. An open en powers the IP down and an open hg selects the low-current mode
(row hg_open: the supply current with hg open lies within 3.2e-5 % of the driven low-current
mode's). A pin driven high feeds its pull-down 0.60 uA at tt, 0.48 uA at slow_cold, 0.34 uA at
slow_hot and 0.97 uA at fast_cold (row pin_pulldown, the larger of the two pins), which the pin's
driver supplies. The pins testbench reads that current at the pins, ahead of the IP's supply
figures.

Power-up and mode change
------------------------

The startup testbenches ramp the supply from 0 in 100 ns and bring the reference up 1 us before
and 1 us after it, with hg held high from power-up (startup) and held low (startup_lg), each
through the kit inverter fed from the same supply. en is driven high by its own kit inverter, so
it rises with the supply in those cases, and each bench has a case of its own in which en rises
1 us after the supply is up, with the reference up first. startup_lg powers up once more with hg
left open, reference first. In the sign-off run, in every case and at every corner, the supply
current after the supply arrived peaked at most 1.0004 times its settled value in high gain and
1.0000 times in low-current mode, hg open included (rows startup_peak, fast_cold, and
startup_peak_lg). Before the supply the iref pin stayed below its settled value in high gain and
at most 23.4 mV above it in low-current mode (startup_pin and startup_pin_lg, fast_cold). Neither
input gate nor the pin rose above the settled supply (startup_overshoot, startup_overshoot_lg),
and the supply current 1 us after both were up, or after en, lay within 0.0029 % of its final
value (startup_settle_lg, slow_hot). After the mode pin rose or fell, driven by the kit inverter,
the core current did not overshoot its new value (mode_overshoot) and lay within 0.0007 % of it
from 1 us after the edge (mode_settle, fast_cold). In the pins testbench en falls, hg changes
while the IP is down and en rises again, in both directions (Power-down). The function testbench
runs a -30 dBm tone through power-up, high gain, low current and high gain again. Every window
cleared its mode's gain limit by at least 2.10 dB (function, fast_cold), with at most 52 mV of
swing on either output (swing_max).

Linearity
---------

The low-current mode is the more linear one. In that mode a switched shunt at each M1 gate (a
30 um cmim, a 2 um by 1.6 um rppd and a 10 um NMOS to vss, on from hgb) takes part of the input
current and detunes the input below the band, which lowers the gate swing at 2.0 GHz. It costs the
low mode about 4 dB of gain, and the gain step between the modes at the pins is 6.70 to 7.16 dB
(row gain_step). How far the shunt can go is set by S11 at 2.1 GHz at slow_cold, so the low mode
leads high gain by about 1 dB at the slow corners and by 3 to 4 dB at tt and fast_cold.

IIP3 is taken from the model at every corner, as the specification asks. The model is a
third-order Volterra estimate from the Taylor coefficients of every transistor's drain current and
of its gate, drain and source charges up to the third order in Vgs, Vds and Vbs, swept at each
device's own operating point at the corner. The second-order products at the sum and the
difference of the tones are solved in the common-mode half circuit, which holds the bias network
shared by both sides (the cascode gate taps, their 40 kohm chains and the reservoirs). The
figures below were printed by the model bench on the devices of the extracted core at each corner
in the sign-off run. Each is the lower of the intercepts of the two third-order products. The
low-current row for tones at 1.95 and 2.05 GHz is the row iip3_lg, and the step between the modes
for the same tones is the row iip3_step.

.. list-table::
   :header-rows: 1

   * - IIP3 at the source (dBm)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - low current, 1.95 and 2.05 GHz
     - 7.90
     - 1.66
     - 1.75
     - 11.03
   * - high gain, 1.95 and 2.05 GHz
     - 4.97
     - 0.63
     - 0.77
     - 7.08
   * - step (iip3_step)
     - 2.94
     - 1.03
     - 0.98
     - 3.96
   * - low current, 1.99 and 2.01 GHz
     - 8.66
     - 2.13
     - 2.24
     - 11.96
   * - high gain, 1.99 and 2.01 GHz
     - 5.71
     - 1.17
     - 1.32
     - 7.99

``make twotone`` runs a two-tone transient at -30 dBm a tone on the extracted core at the four
corners in both modes, for both pairs of tones, with the largest time step bounded at 1 ps, and
on the schematic at tt, each beside the model bench on the same netlist. The extracted run at tt
in low-current mode and both schematic runs are repeated at 0.5 ps. Each record holds two periods
of the tone spacing (40 to 60 ns and 140 to 240 ns); each run prints how far its intercept and the
means of node x, vcas, vcasb and vb move from the first period to the last. The table is that
record, of commit b351e0d, with the model of the same commit beside each transient. It was not
run again after the matched redraw of 07f2bda, in whose sign-off run the model's intercepts lie
0.02 to 0.16 dB under those of b351e0d (iip3_lg at tt 7.90 against 8.07 dBm) and its step
0.01 to 0.09 dB under.

.. list-table::
   :header-rows: 1

   * - Corner, tones
     - Low current: transient, model (dBm)
     - High gain: transient, model (dBm)
     - Step: transient, model (dB)
     - Largest drift over the record
   * - tt, 1.95, 2.05 GHz
     - 8.09, 8.07
     - 5.01, 5.04
     - 3.08, 3.03
     - 0.00 dB, 0.01 mV
   * - tt, 1.99, 2.01 GHz
     - 8.80, 8.81
     - 5.76, 5.79
     - 3.04, 3.02
     - 0.00 dB, 0.00 mV
   * - slow_cold, 1.95, 2.05 GHz
     - 1.63, 1.70
     - 0.65, 0.66
     - 0.97, 1.04
     - 0.00 dB, 0.01 mV
   * - slow_cold, 1.99, 2.01 GHz
     - 2.10, 2.18
     - 1.19, 1.20
     - 0.91, 0.98
     - 0.00 dB, 0.00 mV
   * - slow_hot, 1.95, 2.05 GHz
     - 1.75, 1.79
     - 0.79, 0.79
     - 0.96, 0.99
     - 0.00 dB, 0.01 mV
   * - slow_hot, 1.99, 2.01 GHz
     - 2.23, 2.28
     - 1.34, 1.35
     - 0.89, 0.93
     - 0.00 dB, 0.00 mV
   * - fast_cold, 1.95, 2.05 GHz
     - 11.26, 11.17
     - 7.15, 7.18
     - 4.11, 3.99
     - 0.00 dB, 0.01 mV
   * - fast_cold, 1.99, 2.01 GHz
     - 11.90, 11.99
     - 8.08, 8.12
     - 3.82, 3.87
     - 0.00 dB, 0.00 mV
   * - tt, schematic, 1.95, 2.05 GHz
     - 7.20, 7.22
     - 5.39, 5.42
     - 1.81, 1.80
     - 0.00 dB, 0.00 mV

The model lies within 0.12 dB of every transient, and so does its step between the modes. Halving
the step moved the extracted figure at tt by 0.002 dB and the schematic's by 0.001 dB. High gain's
transient IIP3 lies 0.04 dB under the record of 8ffeef4 at tt and 0.26 dB under it at fast_cold
(0.31 dB with the close tones), because the off shunt's capacitance at the gates improves high
gain's match there, and 0.04 and 0.08 dB over it at slow_cold and slow_hot. signoff/pending lists
the fall, which was not measured again on the redrawn core.

``make compression`` steps a single 2.0 GHz tone from -30 dBm to -14 dBm and then in 1 dB steps
to +2 dBm of available power, each level held 100 ns after a 2 ns ramp, on the schematic at tt and
slow_cold in both modes, and reads input P1dB where the gain over the available source voltage
falls 1 dB under its value at -30 dBm. Each level is read over its last 20 ns against the 20 ns
ending at its middle. The record below is of commit d996fac (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB, low current
     - Input P1dB, high gain
     - Low current less high gain
     - IIP3 step (model, extracted, sign-off run)
   * - tt
     - -3.26 dBm
     - -5.71 dBm
     - +2.44 dB
     - +2.94 dB
   * - slow_cold
     - -8.31 dBm
     - -8.39 dBm
     - +0.08 dB
     - +1.03 dB

The low mode compresses later than high gain at both corners, by less than the 3 dB that the plan
aims at. Halving the largest step to 2.5 ps, and running the plan in two segments, left the
low-current P1dB at tt within 0.001 dB. Every level up to 1 dB past each 1 dB point settled
within 0.03 dB of gain and 2 mV of bias. In high gain the levels from -2 dBm (tt) and 0 dBm
(slow_cold) up, 2.7 dB and more into compression, still move node x's mean by 2.2 to 3.8 mV over
their second half while their gain moves under 0.02 dB, which the script reports as unsettled and
ends with an error. The extracted core was not run to an end. Its segments were stopped after a
few minutes, because they would have taken hours. A short extracted run of three levels at tt took 1290 s,
about 8 times the schematic's time per time point, which puts a whole extracted plan near 2.6 to
3.1 hours a case.

Stability
---------

The sparam testbench runs a differential 2-port (100 ohm ports through ideal baluns) and a
4-port with 50 ohm single-ended ports, which is converted to mixed mode for the common-mode
figures. Each figure is the least K or the largest \|Delta\|, \|Scc11\| or \|Scc22\| from 0.1 to
10 GHz, from the sparam bench of the sign-off run, and each line of the table is a row that signoff
holds (k_hg, delta_hg, k_lg, delta_lg, k_cm_hg, delta_cm_hg, k_cm_lg, delta_cm_lg, scc11_hg,
scc11_lg, scc22_hg and scc22_lg, in that order). The common-mode input reflection stays under 1
because the cascode gate bias is isolated in common mode (Design notes, Common-mode input near
150 MHz). Its largest value lies at the low end of the span, where the input is nearly reactive.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - K, high gain, differential
     - 47.2
     - 48.3
     - 46.5
     - 47.9
   * - \|Delta\|, high gain, differential
     - 0.861
     - 0.880
     - 0.879
     - 0.839
   * - K, low current, differential
     - 116.2
     - 116.8
     - 116.9
     - 118.4
   * - \|Delta\|, low current, differential
     - 0.851
     - 0.871
     - 0.870
     - 0.828
   * - K, high gain, common mode
     - 18.6
     - 17.9
     - 19.3
     - 18.0
   * - \|Delta\|, high gain, common mode
     - 0.841
     - 0.860
     - 0.859
     - 0.818
   * - K, low current, common mode
     - 49.9
     - 47.2
     - 49.8
     - 50.3
   * - \|Delta\|, low current, common mode
     - 0.841
     - 0.860
     - 0.859
     - 0.819
   * - \|Scc11\|, high gain
     - 0.9947
     - 0.9947
     - 0.9947
     - 0.9947
   * - \|Scc11\|, low current
     - 0.9883
     - 0.9856
     - 0.9851
     - 0.9907
   * - \|Scc22\|, high gain
     - 0.869
     - 0.891
     - 0.890
     - 0.844
   * - \|Scc22\|, low current
     - 0.871
     - 0.892
     - 0.892
     - 0.846

No row asks for common-mode rejection, and none is stated.

Model
-----

The model (model/, described in its own reference, LNA model) is the p side of the amplifier
written as nodal equations, in a differential and a common-mode half circuit. It holds the input
network with Lg, Ls, Cdc, Cx and the coil losses, node x with the full cross-coupled admittance of
M3 including Cgd3, the cascode output conductance, and the tank with Rload, Ctune, the next stage's
150 fF and, in low-current mode, the tank shunt and the input shunt. The elements take their values
as follows. Nothing is fitted to the amplifier's gain.

.. list-table::
   :header-rows: 1

   * - Element
     - Source of its value
   * - devices, resistors and capacitors of lna_core, wiring capacitance of the extracted core
     - the netlist that signoff gives the model bench, each kit device simulated alone at the corner
       and, for a transistor, at its own operating point in the whole testbench
   * - gate, source and load coils
     - the coil instances of the IP's netlist (circuit/lna.spice), with the series loss for the
       stated Q at 2 GHz
   * - next stage's 150 fF and the 100 ohm source
     - constants of the model, equal to the testbench's load and source

The gains below were printed by the model bench in the sign-off run (extracted).
The extracted layout's gain is that of the ac testbench, which the model bench runs on the same
netlist. The rows model_gain_hg and model_gain_lg hold the difference.

.. list-table::
   :header-rows: 1

   * - Gain at 2.0 GHz (dB)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - high gain, model
     - 17.665
     - 17.841
     - 17.557
     - 17.280
   * - high gain, extracted layout
     - 17.649
     - 17.824
     - 17.538
     - 17.267
   * - low current, model
     - 10.503
     - 11.142
     - 10.672
     - 10.322
   * - low current, extracted layout
     - 10.489
     - 11.127
     - 10.655
     - 10.309

In the same run the model's noise figure in high-gain mode at 2.0 GHz was 1.91 dB at tt against
1.89 dB from .noise on the extracted core (row nf_hg), and 2.50 against 2.48 dB at slow_hot. It
leaves out induced gate noise and reads 0.01 to 0.03 dB over .noise at the four corners. No row
holds it.

Cross-coupling
--------------

The crosscouple bench runs at every corner in CI. It compares the extracted core as drawn with
the same netlist in which each coupling capacitor's node-x end is moved to vss, so that the gates
see the same capacitance with no coupling. The table holds what the bench printed in the
sign-off run, and the rows gain_lift and m3_share_ratio are drawn from it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, coupled and grounded
     - NF, coupled and grounded
     - Cascode share of the output noise, coupled and grounded
   * - tt
     - 17.65, 17.15 dB
     - 1.89, 1.96 dB
     - 0.91, 1.60 %
   * - slow_cold
     - 17.82, 17.09 dB
     - 1.76, 1.84 dB
     - 0.92, 1.77 %
   * - slow_hot
     - 17.54, 16.74 dB
     - 2.48, 2.59 dB
     - 1.42, 2.64 %
   * - fast_cold
     - 17.27, 16.95 dB
     - 1.54, 1.58 dB
     - 0.66, 1.15 %

Crossings
---------

The shortest bench of each block was run once on the extracted core at the crossings that the
specification's ranges allow beyond the sign-off corners (fast and hot at 1.08 V, and the
passives' corners against the transistors' at 1.2 V and 27 C), as recorded in Crossing runs.
Every block worked there. The one own-row miss is the low-current band tilt at ss with bcs
passives, 1.003 dB against the 1 dB of the tilt_lg row, which is listed there and not kept as a
row. The sparam testbench was run again at the crossings once its 4-port run was added, and the
common-mode K stays at 15.8 or above and \|Delta\| at 0.850 or below in both modes. The crossings
were not run again after the isolation of the cascode gate bias, the start-up mend and the input
shunt.

Layout
------

.. figure:: lna_core_layout.png

   The drawn core as layout/lna_core.py drew it at commit 07f2bda (``make layout-png``).

The drawn core is mirror-symmetric about a vertical axis. The input row is common-centroid: from
the axis outwards the p half runs p n n p p n n p and the n half mirrors it with the sides
exchanged, so both sides' centroids lie on the axis, with a dummy at each end and a ptap guard
ring around the row. The replicas M1r and M1s stand in a column on the axis in the middle of the
input row, with M3r above them, and the tank-shunt switch is two mirrored 20 um halves on the
axis. Each pair's trunks exchange heights where they cross at the axis, and the four coupling
crossings run on TopMetal1 on the node x side, all of one length. The input shunt's cmim, rppd and
switch are mirrored either side of the input row, beside the DC blocks. The extracted wiring
capacitances of the paired nets lie within 0.6 % of each other (Design notes, Matched redraw): xp
and xn 123.23 and 123.38 fF, sp and sn 88.30 and 88.19 fF, g1p and g1n 113.56 and 113.77 fF, and
the tank shunt's two sides 12.11 and 12.08 fF.

On the same design, ``signoff run signoff/lna_core.toml`` ended SIGNOFF PASS with no DRC error, an
LVS match of 86 devices and 11 ports, a core area of 39,770 um2 in an outline of 214.96 by
185.01 um, gain_hg_core 17.27 dB at worst (fast_cold), and no LU.b, wide-line spacing or
unlabelled-port finding by the project's own rule script.

The core comes with a LEF abstract, build/layout/lna_core.lef, which the layout script writes
from the same geometry as the GDS: the outline as the macro's size, each port's labelled metal as
its pin (the RF, supply and control ports on their drawn layers), and the rest of each metal layer
as obstruction. The lef check of the same sign-off run held it to the layout: 11 pins, the size,
and no piece of metal under neither a pin nor an obstruction.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Run
     - What it shows
     - In CI
   * - ``signoff run signoff/lna.toml``
     - every row above at four corners on the extracted core, 16 mismatch samples at tt where a
       row has them, and three planted circuit faults (coupling tied to its own side, caught by
       gain_hg at 9.26 dB, Cx returned to vss, caught by s11_hg at -4.89 dB, and the input shunt's
       switches driven from hg, caught by the model's iip3_step at -3.70 dB, all at slow_hot in
       the sign-off run)
     - yes, SIGNOFF PASS
   * - ``signoff run signoff/lna_core.toml``
     - DRC, LVS, the LEF view, the own rule script and gain_hg_core on the drawn core, and the
       planted layout fault (coupling drawn to its own side, caught by LVS)
     - yes, SIGNOFF PASS
   * - ``make twotone``
     - the two-tone transients on the extracted core at four corners, both modes and two tone
       spacings, and on the schematic at tt, beside the model
     - no, recorded above
   * - ``make compression``
     - input P1dB of both modes at tt and slow_cold from a stepped single tone on the schematic
     - no, recorded above
   * - ``make crossings``
     - the crossings of supply, temperature and process
     - no, recorded in Crossing runs
   * - ``make plots``, ``make touchstone``
     - the curves above and the Touchstone files
     - no

The sign-off run of 279bde6 spent 1557 s on the spec rows and 269 s on the faults, 30 min 26 s in
all on 8 cores with nothing else running; that of lna_core (07f2bda) took 11 s once the layout was built.
The whole ``.ci/run`` of a687f35, whose design is that of 07f2bda, took 38 min 56 s on a clean
clone with 8 cores (1840 s on the spec rows and 306 s on the faults, SIGNOFF PASS on both
configurations, 497 tests passed); that of the commit before the input shunt (68351ae) took
15 min 25 s.

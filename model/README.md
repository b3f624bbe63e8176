# LNA model

The model is the p side of the amplifier written as nodal equations, one half circuit for differential signals and one for common-mode signals. The n side's node voltages are the p side's times a sign, -1 in the differential and +1 in the common-mode half circuit. An element that joins a p net to an n net, such as a coupling capacitor Cc from the opposite node x, therefore adds jωCc (v_ga - sign v_x) at the cascode gate. In the differential half circuit each cascode gate swings against its own source, and in the common-mode half circuit it follows it.

Every element of lna_core that touches a p-side signal net is taken from the netlist that signoff hands to the bench, so the extracted core brings its wiring capacitances along. Its parameters come from short simulations at the corner, made by the model bench itself. Nothing is fitted to the amplifier's own gain.

    python3 -m model.bench [FOLDER]

## Nodes

| Node | Nets | Meaning |
|---|---|---|
| pin | inp | input pin, ahead of the gate coil |
| gp | gp | inner end of the gate coil, top plate of Cdc |
| g | g1p | gate of M1 |
| s | sp | source of M1, top of the source coil |
| x | xp | drain of M1, source of M3 |
| ga, gb | gap, gbp | gates of cascode sections A and B |
| out | outp | output, load coil, tank and the next stage's 150 fF |
| sh | shp | inner end of the tank shunt resistor |

Nets are matched by name, so the schematic's hierarchical names (xcascode.gap) and the extracted netlist's flat names (xcascode_gap) give the same node. Every other net (vdd, vss, vb, vcas, vcasb, hg and the floating wiring pieces of the extraction) is taken at AC ground. The bias nodes carry cap_cmim reservoirs and high-value rppd feeds, so this holds at RF.

## Elements

| Element | Source of its value |
|---|---|
| gate, source and load coils | the coil instances of the lna, series L with R = 2π 2 GHz L / Q and half the shunt capacitance at each end |
| rppd | the kit resistor alone at the corner: resistance at DC, capacitance of each end from its admittance at 2.0 GHz |
| cap_cmim | the kit capacitor alone at the corner, capacitance from its admittance at 2.0 GHz |
| wiring capacitance | the extracted netlist's capacitors |
| MOS | each group of fingers that share their four nets, simulated alone at its operating point |

A MOS group is described by the quasi-static small-signal device behind a gate resistance Rg:

    i_d = gm exp(-jωτ) v_gs + gds v_ds - gmb v_s

with Cgs, Cgd and Cgb at the inner gate and Cdb and Csb at drain and source, the bulk at AC ground. The drain of a group is the end of its channel nearer the output, whatever order the netlist writes.

## Parameters

The model bench runs, at the corner of $SIGNOFF_HEADER:
1. The operating point of the whole testbench (the ac testbench without its analyses) in both modes, which gives the terminal voltages of every group.
2. For each group and mode, a deck that holds the group's own instance lines with sources at those voltages. A DC sweep of Vgs over ±60 mV in 25 points at each of 13 drain voltages over ±60 mV is fitted by a polynomial of total degree 5 in (Vgs, Vds), whose terms up to the third order are the Taylor coefficients c_mn of the drain current in Vgs^m Vds^n. g1 = c_10 is gm, c_01 is gds, and c_20, c_30, c_11 and the other terms are the nonlinear coefficients. A bulk sweep over ±60 mV gives gmb. The admittances of gate, drain and source at 2.0 GHz give Rg as the real part of the gate impedance with drain and source shorted, and, with Rg removed, the capacitances and the delay τ. The drain noise current at 2.0 GHz is read with the gate and drain held by ideal sources, so it holds the gate resistance's noise as well.
3. One deck that holds each kit resistor and capacitor size of the signal path alone.

Each group is therefore described at the circuit's own bias, at that corner, in that mode.

## Figures

gain_M_db is v(out) over v(pin) in the differential half circuit with the pin held, which is the differential output over the differential input at the pins, as the ac testbench measures it.

The noise figure adds the output noise power of every resistor (4kT/R at the corner temperature), coil loss and device drain noise, over that of the 100 ohm source at 290 K. An element with both ends on the p side has an uncorrelated twin on the n side and counts twice. An element that crosses between the sides, such as the tank shunt switch, is single. Induced gate noise is left out.

IIP3 is a third-order Volterra estimate by the method of nonlinear currents, for tones F1 = 1.95 GHz and F2 = 2.05 GHz at the source:
1. First order, differential: the node voltages at F1 and -F2 for 1 V of differential EMF behind the 100 ohm source.
2. Second order, common mode: the second-order drain currents of M1 and M3 at F1 + F1 and F1 - F2 (3.9 and 0.1 GHz) are equal on both sides, so they are solved in the common-mode half circuit, with the pin grounded by the bench balun.
3. Third order, differential: the third-order currents at 2F1 - F2, from the cubic terms and from each second-order term mixing a first-order voltage with a second-order one, solved in the differential half circuit.

The intercept is the EMF amplitude A at which the fundamental and the product meet, A^2 = 4/3 |H1(F1)| / |H3(F1, F1, -F2)|, given as the available power A^2 / (8 x 100 ohm). iip3_M_dbm is the lower of the intercepts of the products at 2F1 - F2 and 2F2 - F1, each against its nearer tone. The tank shunt switch is taken as linear, and the nonlinearity of the capacitances and of the body effect is left out.

| Figure | Meaning |
|---|---|
| iip3_lg_dbm, iip3_hg_dbm | IIP3 at the source from the model, in low-current and high-gain mode |
| gain_error_M_db | \|model_gain_M_db - gain_M_db\| |
| model_gain_M_db | model gain at 2.0 GHz |
| gain_M_db | gain_M_db of measure.ac on the ac testbench, run on the same netlist |
| model_nf_M_db | model noise figure at 2.0 GHz, for information |
| model_rin_M_ohm | real part of the model's differential input impedance at 2.0 GHz, for information |

The bench also writes, under FOLDER/model, devices_M.csv (operating point and parameters of each group) and curves_M.csv (model gain and noise figure from 1.5 to 2.5 GHz), which the datasheet's plots read.

## Failures

The bench exits with status 1, and prints no figure, when $SIGNOFF_HEADER, $SIGNOFF_NETLIST or $SIGNOFF_TEMP is not set, lna_core is missing or calls a subckt that is not defined, the two sides do not carry the same signal nodes or a node has no net, an element of a kind it does not model touches a signal net, a simulation fails, a sweep or operating point file is missing, garbled or of the wrong length, a coil lacks l, q or cp, the half circuit is singular, there is no third-order product, or a figure is not finite.

## Tests

tests/test_model.py holds the model's textbook limits: the real part of the input impedance equal to gm Ls / Cgs with lossless coils, a tank alone peaking at 1 / (2π √(LC)) with the gain of its parallel resistor, a device with only a cubic term giving IIP3 from g1 and g3 alone, the same device into a tank tuned nearer one product or the other, whose lower intercept is the figure whichever order the tones are given in, a chain of two quadratic stages whose second-order voltage sees the common-mode load of node x, and a matched resistive pad whose noise figure is 3 dB. The sweep readers are tested on device data written from a known polynomial and a known admittance matrix, with swapped capacitances, on a resistor with unequal end capacitances and a capacitor written from their admittances, and on missing, garbled and short files, which must fail.

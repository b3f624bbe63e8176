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
| ic | icp | input shunt, between its cmim and its rppd |
| iw | iwp | input shunt, between its rppd and its switch |

Nets are matched by name, so the schematic's hierarchical names (xcascode.gap) and the extracted netlist's flat names (xcascode_gap) give the same node.

The bias network that feeds both sides is found by topology, not by name: every net reached from the signal nets of each side through resistors and MOS channels, up to and including the first net that holds a cap_cmim to a supply (a reservoir). Such a net (the taps of the cascode gate bias, the chains to vcas and vcasb, vcas and vcasb themselves, and the M1 bias net vb, which is the iref pin) is a shared node, written (net, c). It carries the current of both sides, so it is zero in the differential half circuit, and in the common-mode half circuit a p-side element that reaches it counts twice there, once for itself and once for its n-side twin. A net reached from one side only stops the bench. Every other net (vdd, vss, hg, the nets beyond a reservoir and the floating wiring pieces of the extraction) is taken at AC ground.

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

with Cgs, Cgd and Cgb at the inner gate and Cdb and Csb at drain and source, the bulk at AC ground. These are printed in devices_M.csv. The half circuit itself takes the group's whole admittance behind Rg: the conductances gm, gds and gmb at DC and the full capacitance matrix C_ij = dq_i/dv_j of inner gate, drain and source at 2.0 GHz, whose transcapacitances (C_dg differs from C_gd) hold the delay τ:

    Y(f) = G + j 2π f C

The drain of a group is the end of its channel nearer the output, whatever order the netlist writes. For the third-order products the group also carries the Taylor series of its drain current and of the charges of its gate, drain and source, each in (v_gs, v_ds, v_bs) up to the third order:

    i_d = Σ c_mnk v_gs^m v_ds^n v_bs^k        q_t = Σ a_t,mnk v_gs^m v_ds^n v_bs^k   (t = g, d, s)

The first-order terms of the charges are the capacitances above; the model takes only their second- and third-order terms, as the currents j ω q_t at each product's frequency.

## Parameters

The model bench runs, at the corner of $SIGNOFF_HEADER:
1. The operating point of the whole testbench (the ac testbench without its analyses) in both modes, which gives the terminal voltages of every group.
2. For each group and mode, a deck that holds the group's own instance lines with sources at those voltages:
   - a DC sweep of Vgs over ±60 mV in 25 points inside a sweep of the bulk over ±60 mV in 9 points, at each of 13 drain voltages over ±60 mV, fitted by a polynomial of total degree 5 in (Vgs, Vds, Vbs), whose terms up to the third order are the c_mnk. c_100 is gm, c_010 is gds, c_001 is gmb;
   - the admittances of gate, drain and source at 2.0 GHz, which give Rg as the real part of the gate impedance with drain and source shorted, and, with Rg removed, the capacitance matrix, the capacitances and the delay τ;
   - the drain noise current at 2.0 GHz with the gate and drain held by ideal sources, so it holds the gate resistance's noise as well;
   - the same admittances on a 3 x 3 x 3 grid of Vgs, Vds and Vbs, each at -50, 0 and +50 mV about the operating point. With Rg removed, the imaginary parts give at each point the derivatives of each terminal's charge: the gate column is dq/dVgs, the drain column dq/dVds, and the source column is minus the sum of the three derivatives, since the source alone moves all three controls. A least-squares fit of a cubic charge to the 81 derivatives of each terminal gives its a_t,mnk.
3. One deck that holds each kit resistor and capacitor size of the signal path alone.

Each group is therefore described at the circuit's own bias, at that corner, in that mode.

## Figures

gain_M_db is v(out) over v(pin) in the differential half circuit with the pin held, which is the differential output over the differential input at the pins, as the ac testbench measures it.

The noise figure adds the output noise power of every resistor (4kT/R at the corner temperature), coil loss and device drain noise, over that of the 100 ohm source at 290 K. An element with both ends on the p side has an uncorrelated twin on the n side and counts twice. An element that crosses between the sides, such as the tank shunt switch, is single. Induced gate noise is left out.

IIP3 is a third-order Volterra estimate by the method of nonlinear currents, for tones F1 and F2 at the source:
1. First order, differential: the node voltages at F1 and -F2 for 1 V of differential EMF behind the 100 ohm source.
2. Second order, common mode: the second-order drain currents and charge currents of every group at F1 + F1 and F1 - F2 are equal on both sides, so they are solved in the common-mode half circuit, with the pin grounded by the bench balun. The shared bias nodes take the currents of both sides there.
3. Third order, differential: the third-order currents at 2F1 - F2, from the cubic terms and from each second-order term mixing a first-order voltage with a second-order one, solved in the differential half circuit.

A channel that crosses between the sides, such as the tank shunt switch, is a single device: the half circuit takes the part of its two terminal currents that has the product's symmetry, (I_p + sign I_n) / 2, which leaves nothing of its channel current in common mode. The passives are linear.

The intercept is the EMF amplitude A at which the fundamental and the product meet, A^2 = 4/3 |H1(F1)| / |H3(F1, F1, -F2)|, given as the available power A^2 / (8 x 100 ohm). iip3_M_dbm is the lower of the intercepts of the products at 2F1 - F2 and 2F2 - F1, each against its nearer tone, for tones at 1.95 and 2.05 GHz, and iip3_M_close_dbm the same for tones at 1.99 and 2.01 GHz.

The bench writes the parts of the lower product at each spacing in breakdown_M_wide.csv and breakdown_M_close.csv: for each group its own cubic terms and its second-order terms mixing with the second-order voltage of each node at the sum or the difference frequency, each for the channel and for the charges, as the part's projection on the whole product (the shares add up to 1) and its level against the whole product in dB.

| Figure | Meaning |
|---|---|
| iip3_lg_dbm, iip3_hg_dbm | IIP3 at the source from the model, in low-current and high-gain mode, tones at 1.95 and 2.05 GHz |
| iip3_lg_close_dbm, iip3_hg_close_dbm | the same, tones at 1.99 and 2.01 GHz |
| gain_error_M_db | \|model_gain_M_db - gain_M_db\| |
| model_gain_M_db | model gain at 2.0 GHz |
| gain_M_db | gain_M_db of measure.ac on the ac testbench, run on the same netlist |
| model_nf_M_db | model noise figure at 2.0 GHz, for information |
| model_rin_M_ohm | real part of the model's differential input impedance at 2.0 GHz, for information |

The bench also writes, under FOLDER/model, the breakdowns above, devices_M.csv (operating point and parameters of each group) and curves_M.csv (model gain and noise figure from 1.5 to 2.5 GHz), which the datasheet's plots read.

## Failures

The bench exits with status 1, and prints no figure, when $SIGNOFF_HEADER, $SIGNOFF_NETLIST or $SIGNOFF_TEMP is not set, lna_core is missing or calls a subckt that is not defined, the two sides do not carry the same signal nodes or a node has no net, a bias net is reached from one side only, an element of a kind it does not model touches a signal net, a simulation fails, a sweep or operating point file is missing, garbled or of the wrong length, a coil lacks l, q or cp, the half circuit is singular, there is no third-order product, or a figure is not finite.

## Tests

tests/test_model.py holds the model's textbook limits: the real part of the input impedance equal to gm Ls / Cgs with lossless coils, a tank alone peaking at 1 / (2π √(LC)) with the gain of its parallel resistor, a device with only a cubic term giving IIP3 from g1 and g3 alone, the same device into a tank tuned nearer one product or the other, whose lower intercept is the figure whichever order the tones are given in, a chain of two quadratic stages whose second-order voltage sees the common-mode load of node x, the same chain into an RC load whose product is written out in closed form with its difference-frequency and sum-frequency terms, in both tone orders, a gate with a cubic charge against its closed form, a device whose capacitance matrix must come back as the half circuit's admittance, and a matched resistive pad whose noise figure is 3 dB. A tap network (each side's node x through a tap resistor to a shared tap, a series resistor to a reservoir with its capacitor) is solved as a two-sided nodal circuit and in the half circuits, at 0.1, 2 and 4 GHz in both symmetries. The bias network search is tested to stop at the reservoir and to fail on a net reached from one side only. The sweep readers are tested on device data written from a known polynomial, a known admittance matrix and known cubic charges behind a gate resistance, with swapped capacitances, on a resistor with unequal end capacitances and a capacitor written from their admittances, and on missing, garbled and short files, which must fail.

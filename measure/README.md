# Measurement commands

The measure package turns the vectors that a testbench writes into the figures that signoff judges. Each testbench deck runs in its own run folder and writes its vectors there with wrdata. A post command then runs from the project root, reads those files and prints each figure on its own line as `name = value` (%.6g). Nothing else is printed on stdout. When a figure can't be made, the command prints one line on stderr and exits with status 1.

    python3 -m measure.sparam [FOLDER]

The run folder is the optional first argument and defaults to $SIGNOFF_DIR. The reader, the windows and the fits are shared in measure/common.py, and each command is a short module beside it.

## Commands

| Command | File | Vectors | Figures |
|---|---|---|---|
| measure.ac | ac_hg.data, ac_lg.data | frequency; vin, vout complex | gain_M_db, tilt_M_db, peak_M_ghz for M in hg, lg |
| measure.sparam | sparam_hg.data, sparam_lg.data, sparam4_hg.data, sparam4_lg.data | frequency; s_1_1, s_2_1, s_1_2, s_2_2 complex in sparam_M, s_i_j for i, j from 1 to 4 complex in sparam4_M | s11_M_db, k_min_M, delta_max_M, k_cm_min_M, delta_cm_max_M, k_dd_min_M, scc11_max_M, scc22_max_M for M in hg, lg |
| measure.noise | noise.data | frequency; inoise_spectrum (V/sqrt(Hz)) | nf_hg_db, or the name given by --name |
| measure.function | function.data | time; vin, vout, outp, outn, hg, gate | gain_w1_db, gain_w2_db, ..., margin_db, swing_max_v |
| measure.power | power.data | time; vdd, ivdd, iref, hg, gate, vdsp, vdsn, vpin | power_hg_mw, power_lg_mw, current_ratio, vds_m1_min_v, core_per_iref_hg, core_per_iref_lg, iref_headroom_v |
| measure.startup | startup.data | time; gate, and vdd_C, gp_C, gn_C, iref_C, ivdd_C for each case C | overshoot_mv, settle_error_pct, peak_ratio, pin_rise_mv, peak_ratio_C, pin_rise_C_mv |
| measure.pins | pins.data | time; gate, ivdd_C for cases a to d, iref_a, and hg_C, en_C with their currents ihg_C, ien_C for each driven pin | down_ua, down_iref_ua, wake_hg_us, wake_lg_us, wake_overshoot_pct, open_hg_error_pct, open_en_ua, pulldown_ua, down_hg_ua, down_lg_ua, overshoot_hg_pct, overshoot_lg_pct |
| measure.modechange | mode.data | time; hg, ivdd | mode_overshoot_pct, mode_settle_error_pct, overshoot_rise_pct, settle_rise_pct, overshoot_fall_pct, settle_fall_pct |
| measure.twotone | twotone.data | time; emf, vin, vout | fund_low_v, fund_high_v, im3_low_v, im3_high_v, p_tone_low_dbm, p_tone_high_dbm, iip3_low_dbm, iip3_high_dbm, iip3_dbm, gain_low_db, gain_high_db |
| measure.touchstone | sparam_hg.data, sparam_lg.data | frequency; s_1_1, s_2_1, s_1_2, s_2_2 complex | none, writes lna_hg.s2p and lna_lg.s2p |

| Command | Option | Default | Meaning |
|---|---|---|---|
| measure.noise | --source-ohms | none, required | resistance of the input source (100 in the testbench) |
| measure.noise | --at | 2e9 | frequency of the figure in Hz |
| measure.noise | --name | nf_hg_db | name of the printed figure |
| measure.function | --frequency | 2e9 | tone frequency in Hz |
| measure.function | --limit MODE=DB | none | gain limit of a mode, given once for each mode (hg=14, lg=8) |
| measure.modechange | --settle | 1e-6 | time after each edge from which the settling error is taken, in s |
| measure.twotone | --tones | none, required | the two tone frequencies in Hz, in either order (1.95e9,2.05e9) |
| measure.twotone | --source-ohms | none, required | resistance of the input source (100 in the testbench) |

## Figures

The gain in ac_M.data is 20 log10 |vout / vin| at each sweep point, and a gain between points is interpolated linearly in dB. gain_M_db is the gain at 2.0 GHz. tilt_M_db is the larger of |gain(1.9 GHz) - gain(2.0 GHz)| and |gain(2.1 GHz) - gain(2.0 GHz)|. peak_M_ghz is the frequency of the highest sweep point and is given for information.

s11_M_db is the largest 20 log10 |S11| from 1.9 to 2.1 GHz, edges included. k_min_M is the least Rollett K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|) and delta_max_M the largest |Delta| = |S11 S22 - S12 S21|, both from 0.1 to 10 GHz. Only sweep points are used, so each band must contain at least one point, and the sweep must reach both edges of it.

sparam4_M.data comes from the same testbench with the baluns cut off and a 50 ohm port on each pin. The outputs reach their ports through the same DC blocks as in the 2-port run.

| Port | Pin |
|---|---|
| 1 | inp |
| 2 | inn |
| 3 | outp |
| 4 | outn |

The single-ended matrix S is converted to mixed mode as Smm = M S M^-1, as in Combined Differential and Common-Mode Scattering Parameters: Theory and Simulation (the conversion from standard to mixed-mode S-parameters), where the rows of M are (1, -1, 0, 0), (0, 0, 1, -1), (1, 1, 0, 0) and (0, 0, 1, 1), each divided by √2. Smm then holds Sdd, Sdc, Scd and Scc as 2 by 2 blocks, input before output, with references of 100 ohm differential and 25 ohm common mode. k_cm_min_M is the least K and delta_cm_max_M the largest |Delta| of Scc from 0.1 to 10 GHz, by the formulas above. scc11_max_M and scc22_max_M are the largest |Scc11| and |Scc22| over the same span. A value above 1 means that the common-mode port has a negative resistance there, which K can hide while |Scc12 Scc21| is small. k_dd_min_M is the least K of Sdd over the same span and is given for information, as a check on the 2-port run. It can differ from k_min_M only through mode conversion, because the baluns short the common mode while the single-ended ports terminate it in 25 ohm. A mixed-mode transmission (Scc12, Scc21, Sdd12 or Sdd21) is taken as zero when it is below 1e-6 of the sum of the magnitudes of the single-ended entries that form it, because only the rounding of the file is then left of it.

The noise figure is 10 log10(v^2 / (4 k T0 R)) with T0 = 290 K, where v is inoise_spectrum interpolated linearly at --at and R is --source-ohms. The input source's own resistor must therefore be at 290 K and be the only source resistance. A testbench holds it there by setting its dtemp to 16.85 C less the circuit's temperature, since a resistor's noise temperature is the circuit's plus its dtemp; an instance temp= does not set it.

In function.data, vin and vout are resampled in each window onto a uniform grid of at least 32 points a period. An offset, a sine and a cosine at the tone frequency are fitted by least squares, and the gain is 20 log10 of the ratio of the output and input amplitudes. margin_db is the least gain minus its mode's limit over all windows. swing_max_v is the largest deviation of outp or outn from its own time-weighted mean in the same window.

In power.data, the means of vdd (ivdd + iref), ivdd + iref, ivdd and iref are taken over each window. power_M_mw is the largest power over the windows of mode M. current_ratio divides the largest low-current draw by the least high-gain draw, which is its worst pairing. core_per_iref_M is mean ivdd over mean iref, halved, and the largest over the mode's windows. vds_m1_min_v is the least sample of vdsp or vdsn inside any window. iref_headroom_v is the least sample of vdd - vpin inside any window of either mode, where vpin is the voltage of the iref pin. Currents are positive into the amplifier.

In startup.data, the cases are found from the suffixes of the vectors named vdd_, gp_, gn_, iref_ and ivdd_ (early_hg, late_hg and wake_hg in the startup testbench, early_lg, late_lg, wake_lg and early_open in startup_lg, where early has the reference up 1 us before the supply, late 1 us after it, wake has both up before en rises, hg or lg is the mode held from power-up and open leaves hg unconnected). overshoot_mv is the largest value of max(gp_C, gn_C, iref_C) over the whole run, less the settled supply (the mean of vdd_C in the final window), over every case. It reads 0 when that is never positive, so a bias that exists while the supply is still low counts only where it rises above the settled rail. settle_error_pct is the largest over the cases of |mean ivdd_C in the check window - mean ivdd_C in the final window| / mean ivdd_C in the final window.

The supply of case C arrives at the first sample at which vdd_C reaches 5 % of its settled value. peak_ratio_C is the largest sample of ivdd_C from that sample to the end of the run over the mean of ivdd_C in the final window, and peak_ratio is the largest over the cases. pin_rise_C_mv is the largest sample of iref_C before the supply arrives, less the mean of iref_C in the final window, and pin_rise_mv is the largest over the cases, or 0 when every case stays at or below its settled pin. The per-case figures are given for information. A case whose reference comes after the supply has its pin near 0 V before the supply, so its pin_rise_C_mv is negative. The largest time step in the file must be at most 2.5 ns, so that a current peak of 10 ns holds several samples.

In pins.data, the gate levels 1, 2 and 3 mark the on, power-down and final windows, and each must occur exactly once and in that order. Case a wakes into high gain and case b into low current after en has been low and hg has changed, case c has hg open and case d has en open. down_hg_ua and down_lg_ua are the mean ivdd of a and b in the power-down window, in which en must be low, and down_ua is the larger. down_iref_ua is the mean iref_a there. Wake-up starts where en_C last crosses half its final level upwards between the power-down and final windows, and ends where ivdd_C last lies more than 2 % from its mean in the final window, interpolated; wake_hg_us comes from a and wake_lg_us from b. overshoot_C_pct is the largest ivdd_C after the edge beyond that mean, over it, and wake_overshoot_pct the larger of the two. open_hg_error_pct is |c - b| / b of the final means, open_en_ua the largest mean ivdd_d over the three windows, and pulldown_ua the largest mean current into a driven pin over the windows in which that pin is high. The largest time step must be at most 2.5 ns.

In mode.data, an edge is a crossing of hg through half of its largest value, and it rises or falls with hg. Each edge is judged up to the next edge, or up to the end of the file for the last one. The settled current after an edge is the time-weighted mean of ivdd over the last 0.2 us of that span, and the settled current before the first edge is the mean over the 0.2 us before it. The current steps up or down as these two settled currents do, whatever the direction of hg. The overshoot is the largest excursion of ivdd beyond the new settled current in the direction of the step, from the edge to the start of the settled span, in percent of the new settled current. It reads 0 when ivdd never passes the new current, so the old current that lingers after the edge is not counted. The settling error is the largest |ivdd - settled| / settled from --settle after the edge to the start of the settled span, in percent. mode_overshoot_pct and mode_settle_error_pct are the worst over every edge. overshoot_rise_pct and settle_rise_pct are the worst over the rising edges of hg, overshoot_fall_pct and settle_fall_pct over the falling ones, and all four are given for information. Ends of a span that fall between samples are interpolated linearly.

In twotone.data, emf is the differential EMF of the source, vin the differential voltage at the input pins and vout the differential output. The lower tone is F1 and the upper one F2, in whichever order --tones gives them. The record is the last whole number of periods of the tone spacing F2 - F1, counted back from the last sample. It is resampled by linear interpolation onto a uniform grid that leaves out its endpoint, with at least as many points as the record holds samples and at least 64 a period of 2F2 - F1. Each amplitude is one DFT term taken exactly at its frequency, 2/N |sum x exp(-j 2 pi f t)| over the N grid points. The tones and every odd-order product lie a whole number of spacing periods apart, so they do not leak into one another. DC and the even-order products fall between them unless the record also holds whole periods of each tone, as the 20 ns record of the two-tone testbench does.

fund_low_v and fund_high_v are the output amplitudes at F1 and F2, and im3_low_v and im3_high_v those at 2F1 - F2 and 2F2 - F1. p_tone_low_dbm and p_tone_high_dbm are the available powers of the tones at the source, A^2 / (8 R), where A is the EMF amplitude of the tone and R is --source-ohms. Each product is set against its nearer tone, so iip3_low_dbm = p_tone_low_dbm + (20 log10 fund_low_v - 20 log10 im3_low_v) / 2, and iip3_high_dbm is found in the same way from F2 and 2F2 - F1. iip3_dbm is the lower of the two. gain_low_db and gain_high_db are 20 log10 of the output over the vin amplitude at each tone and can be compared with the AC gain at the same frequency.

## Cross-coupling comparison

measure.crosscouple is the command of the crosscouple bench. It starts in the project's root, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own copies of the ac and noise testbenches, and works in $SIGNOFF_DIR. The netlist is simulated as it is (coupled) and with each coupling capacitor's node-x terminal moved to vss (grounded, written as grounded.spice), so that the gates see the same capacitance in both. Each variant runs in a folder of its own name. gain_M_db is gain_hg_db of measure.ac and nf_M_db is nf_hg_db of measure.noise with --source-ohms 100, both on that folder. m3_share_M_pct is the share of the cascode devices in the integrated output noise power of the noise run, in percent.

| Figure | Meaning |
|---|---|
| gain_lift_db | gain_coupled_db - gain_grounded_db |
| m3_share_ratio | m3_share_coupled_pct / m3_share_grounded_pct |
| gain_M_db, nf_M_db, m3_share_M_pct | gain, noise figure and cascode noise share of variant M (coupled, grounded) |

Devices are found by their nets, because an extracted netlist has instance names of its own. The netlist must define .subckt lna_core, and every subckt it calls is searched. A net is a cascode gate when its name matches `(^|_)g[ab][pn]$`, node x when it matches `(^|_)x[pn]$` and an output when it matches `(^|_)out[pn]$`, so both the schematic's local nets (gap inside cascode_pair) and the extracted netlist's flat names (xcascode_gap) are found. A coupling capacitor is a cap_cmim instance (x or c) with one terminal on a gate net and the other on node x, in either order. Exactly four must be found, one on each of gap, gan, gbp and gbn, and each must join a gate of one side to node x of the other. A cascode device is a MOS instance (x or m, model ending in nmos or pmos) with its source on node x and its drain on an output. Magic writes drain and source of a finger in either order, so the reverse order is taken as well. Its noise entry is the device total in ngspice's listing whose name ends in the testbenches' core instance xdut.xcore and the device's instance path below lna_core, with at most one element name after it (n.xdut.xcore.xcascode.xm3ap1.nsg13_lv_nmos for xcascode.xm3ap1). Devices of other bench cells, such as the extracted hg driver, whose names also count from x0, are never taken. Every cascode device must have exactly one entry.

## Touchstone files

    python3 -m measure.touchstone FOLDER OUTDIR

measure.touchstone writes the differential S-parameters of the sparam testbench as Touchstone 1.0 files for the next stage. FOLDER is a sparam run folder and must be given, because the command is not a post command. OUTDIR/lna_hg.s2p and OUTDIR/lna_lg.s2p are written from sparam_hg.data and sparam_lg.data, and OUTDIR is created when it is missing. Both modes are read before either file is written, so a failure leaves no file behind. Nothing is printed on stdout.

Each file begins with one comment line that names the mode and the run folder, followed by the option line `# Hz S RI R 100`. Each data line holds the frequency in Hz, then S11, S21, S12 and S22 as real and imaginary parts, which is Touchstone's order for two ports. Every value is written as %.10e, so the values that ngspice writes under numdgt=10 are copied exactly. `make touchstone` runs the sparam testbench at tt on the extracted core into build/touchstone/sim and writes both files to build/touchstone/.

## Windows

A window is a maximal run of samples with gate at or above 0.5. Its mode is hg when the hg vector, interpolated at the middle time of the window, is above half of the largest hg in the file, and lg otherwise. Means are time-weighted over the samples of the window by the trapezoid rule. In startup.data, gate is 1 in the check window and 2 in the final window. A window's kind is its gate level at its middle sample, so a sample that falls on the edge of the final window's gate joins that window.

## File format

The testbench writes each file as follows.

    set wr_singlescale
    set wr_vecnames
    wrdata NAME.data vector1 vector2 ...

ngspice 45 then writes one header line and one line for each point. The header holds the scale name (frequency or time) followed by the vector names, each written as a space and the name padded to 15 characters. A longer name is followed by one space only. Each data line holds the values in the same order, each written as `% .8e` followed by a space. signoff's start-up file sets numdgt=10, which gives `% .10e` and pads the names to 17 characters. The reader splits lines on white space, so it takes either width. A real vector takes one column. A complex vector takes two, its real and imaginary parts, and its name appears twice in the header. In .ac and .sp files the scale frequency still takes a single column. Names are compared in lower case, so S_1_1 and s_1_1 are the same vector.

    frequency       s_1_1           s_1_1           s_2_1           s_2_1          
    1.00000000e+08  2.00000000e-01  0.00000000e+00  4.00000000e-01  0.00000000e+00 

Without wr_singlescale the scale is repeated before every vector, and without wr_vecnames there is no header line. The reader rejects both.

## Failures

Every command exits with status 1, and prints no figure, when any of the following holds:
- The run folder, a file or a vector is missing, or a vector is real where a complex one is needed (or the reverse).
- A line has the wrong number of fields, or a field is not a number.
- A value is nan or inf, or the scale decreases.
- A band or frequency lies outside the data, or a window is too short.
- A figure comes out as nan or inf.

The commands add these failures of their own.

| Command | Fails when |
|---|---|
| measure.ac | either mode's file is missing, 1.9, 2.0 or 2.1 GHz lies outside the data, the frequency repeats, or vin or vout is zero at a point |
| measure.sparam | either mode's 2-port or 4-port file is missing, a 4-port file lacks one of its 16 vectors, \|S12 S21\| is zero in the stability span, or \|Scc12 Scc21\| or \|Sdd12 Sdd21\| is zero there (as defined under Figures) |
| measure.noise | --at lies outside the data, or --source-ohms is not positive |
| measure.function | there is no window, a mode named in --limit has no window, a window's mode has no limit, or a window holds fewer than 10 periods |
| measure.power | either mode has no window, or a window's mean ivdd or iref is not positive |
| measure.startup | the check or final window is missing or appears more than once, no case is found, a case lacks one of its five vectors, a case's final mean vdd, ivdd or iref is not positive, a case's supply is at 5 % of its settled value from the first sample, or a time step is longer than 2.5 ns |
| measure.modechange | hg has no rising or no falling edge, less than 0.2 us of data comes before the first edge, an edge leaves less than --settle + 0.2 us before the next edge or the end, a settled current is not positive, or the settled current does not change at an edge |
| measure.twotone | --tones does not hold two distinct positive frequencies, 2F1 - F2 is not above 0 Hz, --source-ohms is not positive, the data are shorter than one period of the tone spacing, or emf, vin or vout is zero at a frequency where it is measured |
| measure.touchstone | FOLDER or OUTDIR is not given, either mode's file is missing, or the frequency repeats |
| measure.crosscouple | $SIGNOFF_HEADER or $SIGNOFF_NETLIST is not set, lna_core is not defined, the coupling capacitors are not four on distinct gates each crossing sides, vss is not a net of a capacitor's subckt, no cascode device is found, a cascode device has no noise entry or more than one, a simulation fails, measure.ac or measure.noise fails on a variant, or m3_share_grounded_pct is zero |

## Tests

The tests are under tests/ (test_measure_*.py, with decks in tests/cases/measure_*.sp) and run in about 25 seconds.

    build/venv/bin/python -m pytest tests/test_measure_*.py

ngspice must be on the path. Two tests run it on resistive pads between 100 ohm differential ports, whose S-parameters and noise figure are known in closed form, and two on a differential L pad between four 50 ohm single-ended ports, numbered in two orders, whose mixed-mode S-parameters are known in closed form. The noise pad runs once more at -20, 27 and 85 C, fed from the source resistor of each testbench that has one, with the lines that hold it at 290 K, against F = 1 + (L - 1) T / 290 K. One runs it on a series RLC and an RC loaded divider, whose gains are known in closed form as well, and one checks the wrdata layout above. The others write their own data in the wrdata layout to a temporary folder. The net finder of measure.crosscouple is tested on a small schematic-style and a flat extracted-style netlist in tests/cases/.

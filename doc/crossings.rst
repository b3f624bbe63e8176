Crossing runs
=============

Before the corners were taken as closed, the shortest bench of each block was run once at the
crossings that the specification's supply, temperature and process ranges allow beyond the four
sign-off corners. Slow and cold is itself the sign-off corner slow_cold and was not repeated.
The runs are made by ``make crossings`` (bench/crossings.py with the corners of
bench/crossings.toml) and are not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ss_rc_bcs
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - ff_rc_wcs
     - ff
     - 1.2 V
     - 27 C
     - wcs

The benches and the blocks they exercise are ac (cascode_pair, output_tank), sparam (input_pair),
power (bias_mirror, mode_switch) and startup (bias_mirror, mode_switch). Every figure below is
from the extracted core, in the run of ``make crossings`` recorded with commit 07a5d22, which gave
figures in all 12 runs in 359 s on 8 cores. The table names the figures that the benches printed
then. ``make crossings`` now records the rows of each bench from the values.csv of its run.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - ss_rc_bcs
     - ff_rc_wcs
     - Limit
   * - gain_hg_db
     - 17.55
     - 16.91
     - 18.11
     - at least 14
   * - tilt_hg_db
     - 0.71
     - 0.98
     - 0.42
     - at most 1
   * - gain_lg_db
     - 14.94
     - 14.50
     - 15.27
     - at least 8
   * - tilt_lg_db
     - 0.57
     - **1.003**
     - 0.83
     - at most 1
   * - s11_hg_db
     - -16.81
     - -13.13
     - -15.05
     - at most -8
   * - s11_lg_db
     - -11.44
     - -12.03
     - -10.01
     - at most -8
   * - k_min_hg, k_min_lg
     - 43.2, 75.6
     - 55.6, 100.9
     - 44.0, 72.5
     - above 1
   * - delta_max_hg, delta_max_lg
     - 0.853, 0.838
     - 0.830, 0.813
     - 0.872, 0.858
     - below 1
   * - power_hg_mw, power_lg_mw
     - 7.54, 3.88
     - 8.19, 4.10
     - 8.47, 4.34
     - 10, 5 at tt only
   * - current_ratio
     - 0.515
     - 0.501
     - 0.513
     - at most 0.6
   * - vds_m1_min_v
     - 0.349
     - 0.343
     - 0.431
     - at least 0.2
   * - iref_headroom_v
     - 0.532
     - 0.512
     - 0.629
     - at least 0.2
   * - overshoot_mv
     - 0
     - 0
     - 0
     - at most 50
   * - settle_error_pct
     - 2.3e-6
     - 4.5e-5
     - 5.0e-5
     - at most 2
   * - mode_overshoot_pct
     - 0
     - 1.3e-6
     - 0
     - at most 20
   * - mode_settle_error_pct
     - 0.00096
     - 0.0011
     - 0.0010
     - at most 2

Every block works at every crossing. One figure misses its own row: the low-current band tilt at
ss_rc_bcs is 1.003 dB against 1 dB. Slow transistors with fast (low) MIM capacitance put the
low-current input resonance low and the tank peak high, which is the pairing that the band-edge
rows are most sensitive to. The miss is listed here and is not kept as a sign-off row, because
mending it means tuning against a corner that the specification does not sign off. At the
sign-off corners the same figure reaches 0.94 dB (slow_hot).

Common-mode stability at the crossings
--------------------------------------

The sparam testbench gained its 4-port run after the crossing runs above, so it was run once more
at each crossing on the extracted core, with ``signoff sim bench/crossings.toml sparam --corner
CROSSING --samples 0`` (recorded with commit 0b716b3). The 2-port figures repeated those above,
and the common-mode figures held their rows at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - ss_rc_bcs
     - ff_rc_wcs
     - Limit
   * - k_cm_min_hg
     - 16.7
     - 20.7
     - 15.8
     - above 1
   * - delta_cm_max_hg
     - 0.832
     - 0.810
     - 0.850
     - below 1
   * - k_cm_min_lg
     - 29.7
     - 28.9
     - 27.2
     - above 1
   * - delta_cm_max_lg
     - 0.821
     - 0.800
     - 0.838
     - below 1

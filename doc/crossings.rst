.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

=====================
Crossings of ranges
=====================

1. Corners
==========

The three locked corners pair slow transistors with cold, low supply and
high-value passives, and fast transistors with hot, high supply and low-value
passives. The five crossings below fill in the other combinations, and each
pairs the process with passives that work against it. They are defined in
``benches/crossings.toml``, which includes the sign-off configuration, so the
benches and the netlists are exactly those of the sign-off.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - res, cap
   * - ss_hot
     - ss
     - 1.98
     - 85
     - low
   * - ff_cold
     - ff
     - 1.62
     - -20
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
   * - tt_cold_low
     - tt
     - 1.62
     - -20
     - nominal
   * - tt_hot_high
     - tt
     - 1.98
     - 85
     - nominal

Each whole-circuit deck trims the loop filter at 27 C and 1.8 V on the
crossing's own process and passives, as at the locked corners. The rows with
``at`` points (k1, k2, both phase margins, startup_current) also run at -20 and
85 C and at 1.62 and 1.98 V around each crossing.

2. Runs
=======

Every figure below comes from the schematic at commit 8a9b87c, with the
geometric trim bank and the loop-gain bench that breaks the CM loop at the
op-amp's ports. One run made them, in a clean clone of that commit.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Wall time
   * - all seven benches at the five crossings
     - ``make crossings JOBS=6`` (bias_start, lf_coeff, lf_loop, wake,
       dc_quarter, supply_ramp and stress)
     - 27 min 0 s

signoff exited with status 1 because of the k1 and trim_inner_code misses
below, so make stopped before printing the table; every row was printed with
its figure.

3. Results
==========

The whole circuit converts, wakes and starts at every crossing. The worst
figures of each row are listed in the table below. The figures of the rows
that the trim bank does not touch (bias, stress, non-overlap) read as in the
run of commit 43360e8 before it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - bias_startup
     - at most 2 us
     - 1.352 us
     - ff_cold
     - met
   * - biases_ready
     - at least 1
     - 1
     - every crossing
     - met
   * - startup_current
     - at most 1%
     - 1.95e-4 %
     - ff_cold, 85 C, 1.98 V
     - met
   * - wake_time
     - at most 2 us
     - 1.215 us
     - ff_cold
     - met
   * - idle_codes
     - at most 3 codes
     - 0.5
     - every crossing
     - met
   * - mean_code_corners
     - 9.0 to 10.0
     - 9.375 to 9.4375
     - ss_hot, ff_cold
     - met
   * - model_agreement
     - at most 0.5 code
     - 0.25
     - ss_hot
     - met
   * - ramp_idle_codes
     - at most 3 codes
     - 0.5
     - every crossing
     - met
   * - stress_rating
     - at most 20 mV over the supply
     - 16.7 mV
     - ss_hot
     - met
   * - track_nonoverlap
     - at least 0.2 ns
     - 0.246 ns
     - ss_hot
     - met
   * - pm_differential
     - at least 55 deg
     - 77.8 deg
     - ff_hot_low, -20 C, 1.62 V
     - met
   * - pm_common_mode
     - at least 55 deg
     - 61.8 deg
     - ss_hot, -20 C, 1.98 V
     - met
   * - lf_loop_gain_dm, lf_loop_gain_cm
     - at least 40 dB
     - 70.7 dB, 76.1 dB
     - ff_cold and ff_hot_low, 85 C, 1.62 V
     - met
   * - k1_step
     - at most 7.5%
     - 7.457%
     - ff_cold
     - met
   * - k2
     - 1.854 to 2.266
     - 1.877 to 2.120
     - ff_cold, 85 C, 1.62 V
     - met
   * - k1
     - 0.9 to 1.1
     - 0.908 to 1.121
     - ss_hot, -20 C, 1.98 V
     - missed
   * - trim_inner_code
     - 1 to 14
     - 0 and 15
     - ss_hot and ff_cold
     - missed

The trim codes and k1 at each crossing are listed in the table below. The
trim is chosen at 27 C and 1.8 V and held over the four temperature and
supply points.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - k1 at 27 C
     - k1 at -20 C (1.62, 1.98 V)
     - k1 at 85 C (1.62, 1.98 V)
   * - ss_hot
     - 15
     - 1.075
     - 1.118, 1.121
     - 1.008, 1.010
   * - ff_cold
     - 0
     - 0.969
     - 1.005, 1.010
     - 0.908, 0.912
   * - ff_hot_low
     - 14
     - 1.012
     - 1.052, 1.055
     - 0.949, 0.951
   * - tt_cold_low
     - 7
     - 1.015
     - 1.053, 1.058
     - 0.951, 0.954
   * - tt_hot_high
     - 7
     - 1.015
     - 1.053, 1.058
     - 0.951, 0.954

ss_hot and ff_cold pair the slow and fast transistors with the passives that
move R C furthest, the two extreme of the nine pairings. They land on the
bank's end codes, as the bank's span allows (doc/failures.rst, entry 29). At
ss_hot the bank's largest capacitance still leaves k1 at 1.075 at 27 C, and
the resistors' temperature drift raises it to 1.121 at -20 C, 1.9% over the
limit. ff_cold stays inside the window at 0.908 at 85 C. With 15 steps of at
most 7.5% the bank spans at most 1.72, while both extremes together need about
1.73, so re-centring only moves the miss from one extreme to both: a bank
centred between the two extremes (attempt 3, a copy of lf_net with every
capacitor 0.63% larger, ``signoff sim benches/crossings.toml lf_coeff --corner
ss_hot,ff_cold --samples 0``) read 1.107 at ss_hot and 0.898 at ff_cold. The
miss at ss_hot is listed in ``signoff/pending`` (crossings_k1) with this
analysis.

The loop-gain bench reads both margins at every crossing, including ss_hot at
-20 C where its former DC hold found a latched operating point (78.5 and
61.9 deg at 1.62 V, 80.7 and 61.8 deg at 1.98 V).

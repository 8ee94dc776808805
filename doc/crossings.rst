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

Every figure below comes from the schematic at commit 43360e8, after the boot
switch's third redesign, the longer non-overlap delay and the half-clock later
comparator clock. One run made them, in a clean clone of that commit.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Wall time
   * - all seven benches at the five crossings
     - ``make crossings JOBS=6`` (bias_start, lf_coeff, lf_loop, wake,
       dc_quarter, supply_ramp and stress)
     - 24 min 20 s

signoff exited with status 1 because of the k1 miss below, so make stopped
before printing the table; every row was printed with its figure. The figures of the earlier run at
commit d03ca01 (before the redesign, without the stress bench) were the same
for every row that both runs hold: wake_time 1.202 us, mean code 9.375 to
9.4375, model_agreement 0.25, idle and ramp codes 0.5, k1 1.134 and k2 1.869.

3. Results
==========

The whole circuit converts, wakes and starts at every crossing. The worst
figures of each row are listed in the table below. At ss_hot the non-overlap
gap is the smallest of all corners (0.246 ns on a falling edge: the delay
cells are fast at 1.98 V and 85 C while the boot switch's turn-off is slow),
and the device stress reads 16.7 mV over the supply. The largest junction
reverse bias at the crossings is 3.31 V (tt_hot_high), recorded only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - bias_startup
     - at most 2 us
     - 1.354 us
     - ff_cold
     - met
   * - biases_ready
     - at least 1
     - 1
     - every crossing
     - met
   * - startup_current
     - at most 1%
     - 1.96e-4 %
     - ff_cold, 85 C, 1.98 V
     - met
   * - wake_time
     - at most 2 us
     - 1.202 us
     - tt_cold_low
     - met
   * - idle_codes
     - at most 3 codes
     - 0.5
     - every crossing
     - met
   * - mean_code_corners
     - 9.0 to 10.0
     - 9.375 to 9.4375
     - ff_cold, tt_hot_high
     - met
   * - model_agreement
     - at most 0.5 code
     - 0.25
     - ff_cold, tt_hot_high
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
   * - k2
     - 1.854 to 2.266
     - 1.869 to 2.127
     - ff_cold, 85 C, 1.62 V
     - met
   * - k1
     - 0.9 to 1.1
     - 1.134
     - ss_hot, -20 C, 1.98 V
     - missed
   * - pm_differential, pm_common_mode
     - at least 55 deg
     - no value
     - ss_hot, -20 C, both supplies
     - not measured

The trim code landed on the bank's ends at two crossings: code 15 at ss_hot
and code 0 at ff_cold. At ss_hot the slow op-amp and the low-value passives
both raise k1 relative to the locked corners, and the largest trim capacitance
still leaves k1 = 1.130 and 1.134 at -20 C (1.020 at 85 C). At ff_cold, k1
reads 0.908 at 85 C, 0.8% above its limit. The binary bank therefore lacks
range and resolution at the crossings. The geometric bank of design-review
finding 15, re-centred on the fixed-width resistor model, is the fix, and the
k1 miss is listed in ``signoff/pending`` until it lands.

At ss_hot with -20 C, ``lf_loop`` read a DC loop gain of -55 dB and found no
unity crossing, although its operating-point check passed (output common mode
0.826 V, input common mode 0.916 V, 105.5 uA). Newton failed there and source
stepping found the point. The same deck run by plain ngspice without the
``ngbehavior=hsa`` setting reached the point directly and read a DC gain of
73.9 dB, 78.2 deg differential and 62.2 deg common-mode margin. The whole
circuit at the same point (``signoff sim benches/crossings.toml wake dc_quarter
--corner ss_hot --at temp=-20 --at vdd=1.62``) woke in 1.234 us with idle
codes within 0.5 and converted +FS/4 to a mean code of 9.4375. The loop is
therefore stable there, and the bench's operating point is at fault. This is
listed in ``signoff/pending`` until the bench checks the point that each AC
analysis uses.

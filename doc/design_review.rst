.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=============================
Design review of the plan
=============================

1. Method
=========

The plan was read six times by reviewers with no part in it, against the
specification only. They worked concrete cases by hand (headroom, range,
stability and start-up at the worst corner, the logic's sequences, the CPU time
of the longest run) and reported faults that they could show. The first two
rounds simulated no circuit, the third ran one operating point of two
resistor models, and the fourth ran operating points, copies of the loop-gain
bench, the model and transistor tone runs. Each fix below is in the netlists, the logic or the benches,
and the last column names the run that covers it. A run marked pending is
listed in ``signoff/pending`` with its reason.

2. First round
==============

The first round found nine faults, listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - R_x from the low-impedance input also loads the T-node. With the first
       values k1 = 3.12 for k2 = 2.06, the NTF poles lie at 1.26 and the loop
       rails. With C1 = C2 no R_T can give k1 = 1.
     - blocks every loop row
     - R_p = R_T || R_x at the T-node, R_x = R_in C2/(C1 + C2), C2 = 2 C1.
     - ``lf_coeff`` at every corner (rows k1, k2) with the inputs held by the
       bench's 100 ohm sources; model test
       ``test_model_diverges_with_plan_one_coefficients``.
   * - 2
     - At ss_cold a plain switch at 0.9 V has no overdrive, so tracking,
       VCM, top-plate reset and trim switches stall.
     - blocks idle codes, k1 and k2 at ss_cold
     - Bootstrapped tracking switches, bottom plates only at VREFP or VREFN,
       low-Vt switches with their body on the switched node.
     - ``switch_ron`` over 0.5 to 1.3 V at tt, ss_cold and ff_hot (rows
       switch_ron_*); ``sample_diff`` at every corner; ``wake`` and
       ``lf_coeff`` at ss_cold.
   * - 3
     - With k0 = 1 the filter output carries about twice the input and
       clips above 0.65 FS at 1.62 V.
     - degrades SNDR at ss_cold
     - The main array samples on twice its switched capacitance, so the
       network output is halved. Output common mode at VDD/2.
     - ``dc_quarter`` and ``model`` print the op-amp's differential swing.
       The runs at 0.5 and 0.9 FS at ss_cold, the model's swing limit and the
       logic's overload reset are pending.
   * - 4
     - Three actions on edge 0 can overlap and lose part of the sample.
     - degrades margin
     - Top plates open on the rising edge, tracking switches after the local
       non-overlap delay, bottom plates and k0 array on the falling edge.
       The comparator clock rises on the falling edges after edges 1, 3, 5
       and 7, half a clock later than the plan's table, so the references
       have recovered from the plates' first switching when the first bit
       is decided (doc/failures.rst, entry 27).
     - ``sample_diff`` (row sampled_difference, within 1% at every corner).
       The logic bench ``logic_tb`` checks the order and the half-clock gaps
       of TOPRST and TRACK on every sample.
   * - 5
     - The op-amp's finite bandwidth lowers k1 and k2 by 8 to 10%, and the
       trim bank ended at the slow RC corner.
     - blocks k1 and k2 at ss_cold
     - Constant-gm bias, nominal C pre-scaled by the typical loss, bank
       spanning the RC spread around it.
     - ``lf_coeff`` at ss_cold and ff_hot over -20 and 85 C and 1.62 and
       1.98 V after the 27 C trim.
   * - 6
     - A power run with about 1,500 MOSFETs of mapped logic takes 20 to 29
       CPU minutes.
     - degrades the CI budget
     - ``power`` runs the whole circuit with RTL logic beside a logic-only
       transistor copy.
     - CPU seconds of ``dc_quarter``, ``power`` and ``pd_current`` in the
       README's run table.
   * - 7
     - Forty flip-flops on a 64 MHz clock take about 150 uW, not 60 uW.
     - degrades margin
     - Logic budgeted at 160 uW, total 560 uW.
     - ``power`` prints the logic's share beside active_power_uw.
   * - 8
     - With no reset but PD, the logic starts from unknown states after a
       supply ramp.
     - blocks conversion after power-up
     - BIAS_OK is the power-on reset. The asynchronous reset is PD or not
       BIAS_OK, released through a two-stage synchroniser.
     - ``supply_ramp`` at tt, ss_cold and ff_hot (row ramp_idle_codes).
       The Icarus reset test of ``logic_tb`` starts with every register
       unknown and no PD pulse (row logic_reset).
   * - 9
     - The mean of the first 16 codes includes the held samples and reads
       7.8 to 9.1 at +FS/4.
     - blocks mean_code_typical
     - The code register restarts at mid-scale, and the mean is taken over
       samples 6 to 21. The model starts from the same state.
     - ``dc_quarter`` prints both windows beside the model's mean.

3. Second round
===============

The second round read revision 2 and found the four faults below. Each held
for the plan, and revision 3 carries its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 10
     - A 1.28 Mohm DAC unit resistor lags its current by about 41 ns, so the
       loop delay grows to 0.73 Ts and the NTF poles move out to 0.80. A
       single resistor instance hides the lag.
     - blocks wake time and SNDR margin
     - Every network resistor halved and C1, C2 doubled. R_u is 16 series
       segments of the 40 kohm resistor, each with its own substrate
       capacitance.
     - ``lf_coeff``, ``lf_loop`` and every whole-circuit deck use the
       segmented unit. The ``model`` bench measures the unit's current lag
       at each corner (0.007 to 0.014 Ts on the schematic, sign-off run of
       commit 405e11a) and runs the loop with it.
   * - 11
     - A modulator that never starts passes the slow and fast corners,
       because biases are compared with their own dead end values and a dead
       filter gives codes 7 and 8.
     - hides a dead converter
     - Biases are held to fixed design values or to a fixed window, a
       missing BIAS_OK or missing live codes print no figure, and the
       quarter-scale run is held to codes 9 to 10 at every corner.
     - The planted fault ``startup_gate_grounded`` fails the row
       biases_ready of ``bias_start``.
       ``dc_quarter`` at every corner (row mean_code_corners). Measurement
       tests ``test_wake_dead_bias_fails`` and
       ``test_window_bias_outside_window_fails``.
   * - 12
     - wake_us accepted reset codes as settled, so a late BIAS_OK still
       passed.
     - hides a wake-up above 2 us
     - Code settling counts only live codes, sampled after the integrator
       reset is released with the DAC enabled.
     - ``test_wake_ignores_held_codes``.
   * - 13
     - pd_current runs the Yosys netlist, which lacks the buffers, taps and
       decaps of place and route.
     - hides a pd_current miss
     - power and pd_current take the routed netlist once the flow exists.
     - Pending with the flow. The bench says that it runs the unrouted
       netlist.

4. Third round
==============

The third round read the built netlists, with every locked row met on the
schematic (sign-off run of commit 405e11a), and revision 4 of the plan for the
drawn core. It worked with hand arithmetic and the kit's model, tech and netgen
files. Finding 14 was confirmed with an ngspice operating point of both
resistor models at tt. The five findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 14
     - Magic extracts a 0.35 um res_high_po body under the fixed-width model
       sky130_fd_pr__res_high_po_0p35, which reads 12.5% above the generic
       model of the schematics at tt. The extracted filter then needs C1
       below code 0 at ss (k1 about 0.82).
     - blocks k1 and k2 after extraction
     - Every precision resistor written with the kit's fixed-width model,
       resized, and the trim bank re-centred on that model's spread.
     - The schematics now write every res_high_po with a fixed-width model
       (0p35 for the network, the DAC units, the CMFB sense and the VDD/2
       divider; 1p41 for the bias core, its start-up replica, the VCM
       divider, the nulling and CMFB break resistors, resized to the same
       value at tt). With the model include set that signoff uses, a deck
       run here read 39.99 kohm at tt for both res_high_po_0p35 l=39.23 and
       res_high_po w=0.35 l=39.23, so the renaming moved no figure; the
       12.5% difference for the extracted name was not reproduced. Whether
       extraction moves k1 is found only when lf_net is drawn and
       ``lf_coeff`` runs on it; the re-centred bank comes with finding 15.
       Listed in ``signoff/pending`` (layout).
   * - 15
     - The binary trim bank steps k1 by 7 to 10%, while the 27 C landing
       window left by the temperature drift is 9.7% wide.
     - degrades the k1 margin to zero
     - A geometric bank of 15 thermometer units decoded inside lf_net, about
       7.3% a step.
     - Not built yet. It comes with the drawn loop filter, where
       ``lf_coeff`` prints the largest k1 step as its own row. Listed in
       ``signoff/pending`` (layout).
   * - 16
     - The bootstrapped switch's pull-down cascode saw about 2.3 V drain to
       source, and no deck held the tracking switches at the highest op-amp
       output.
     - hides or invents overstress
     - A high-Vt keeper on the pull-down's middle node, the pull-down
       returned into CB, and an edge order that keeps every device on the
       boosted node within VDD (doc/failures.rst, entries 25 and 27). The
       slower turn-off that this order needs is covered by a longer
       non-overlap delay in sar_cdac that follows the boot switch over the
       corners, the k0 array's return to zero held until the tracking
       switches are on, and the first comparator decision moved half a clock
       after edge 1.
     - ``stress`` at tt, ss_cold and ff_hot: row stress_rating (at most
       20 mV over the supply) and row track_nonoverlap (at least 0.2 ns
       between each plate's tracking switch and its reference drivers, both
       edges). Junction reverse bias is printed and recorded. The same bench
       at the five crossings is recorded in doc/crossings.rst.
   * - 17
     - An overload reset that publishes mid-scale makes the output fall as
       the input rises above 0.924 FS.
     - wrong codes for over-range inputs
     - Only the internal state restarts, DOUT keeps the rail code and an
       OVL pin flags the overload.
     - Not built yet. It comes with the overload logic, with whole-circuit
       runs at 0.90, 0.93 and 1.2 FS at ss_cold and an Icarus test of a
       forced run of rail codes. Listed in ``signoff/pending``
       (review_overload).
   * - 18
     - The start-up node sat at 0.61 V at tt, -20 C and 1.98 V, because the
       always-on pull-up sourced about as much as the pull-down sank, so the
       start-up device added 5 to 15% to the core current.
     - degrades bias accuracy and wake margin
     - XS3 made 24/1, three times XN1, and the pull-up made of four 0.42/5
       pfets in series (0.3 to 0.9 uA), so ST rests within 10 mV of VSS.
     - ``bias_start`` prints the start-up device's current after BIAS_OK
       as a share of the core current (row startup_current, at most 1% at
       every corner, temperature and supply point; 4.0% at tt before the
       fix). The planted fault ``startup_gate_grounded`` still fails
       biases_ready.

5. Fourth round
===============

The fourth round read the landed commit e86d272 (every locked row met on the
schematic) before the loop filter is drawn, with the kit's resistor,
capacitor and Magic rules, and ran the kit's nine transistor and passive
pairings, copies of ``lf_loop``, the model and 512-sample transistor tone runs.
Its findings are listed in the table below. Findings 19 to 21 and 24 are
built; 22, 23 and 25 belong to later work, which the last column names, and
each is listed in ``signoff/pending`` until it is built. For finding 26 the tone target and
the trace are built, and the cause that the trace found is fixed in the
product. The figures of the last column come from the schematic, in the
sign-off run of commit de0e5fc unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 19
     - res_high_po's width follows the MOS poly CD, so R C spans 1.81 over
       the nine pairings of transistors and passives, not 1.58 as over the
       locked corners. The binary bank ended on code 15 at ss with low-value
       passives (k1 1.134 at -20 C).
     - k1 misses at the two extreme crossings
     - 15 thermometer units in geometric steps of 1.70^(1/15), decoded from
       the four pins inside lf_net and centred on the geometric mean of the
       nine pairings (doc/failures.rst, entry 29). ss with high passives
       lands on code 1, tt on 7 and ff with low passives on 14. The two
       extreme pairings land on the end codes; a 4-bit bank with steps of at
       most 7.5% cannot reach both (architecture, section 6).
     - ``lf_coeff`` at tt, ss_cold and ff_hot: rows k1_step (at most 7.5%,
       worst 7.42% at ss_cold), trim_inner_code (1 to 14), k1, k2 and their
       mismatch rows; ``make crossings`` figures in doc/crossings.rst. The
       k1 miss at ss with low passives is listed in ``signoff/pending``
       (crossings_k1).
   * - 20
     - On the extracted op-amp the CM loop break by device name fails, and
       deleting it leaves the CM loop closed with a false 140 deg margin.
       The model bench's DAC-lag probe names an inner node of res_unit.
     - loses or falsifies both margin rows and the model rows
     - CMS and CMG are op-amp ports with the joint resistor outside the cell
       (adc_core and every bench), and ``lf_loop`` breaks the CM loop
       between them. The model bench fits a pure delay to the current that
       the DAC units deliver into held virtual grounds per volt at the DP
       and DN pins. No bench or script names a node or device inside ota or
       lf_net.
     - ``lf_loop`` at every corner, temperature and supply point (rows
       lf_loop_gain_dm and lf_loop_gain_cm, at least 40 dB); the planted
       fault cm_joint_inside_ota fails lf_loop_gain_cm (-0.003 dB at tt);
       ``model`` at every corner; tests of the delay fit in
       ``tests/test_model.py``.
   * - 21
     - At ss with low passives, 1.98 V and -20 C ``lf_loop`` read a DC gain
       of -55 dB and no unity crossing, because its DC hold tied the input
       common mode to the output common mode and allowed a latched solution
       near 0 V.
     - loses a margin figure at a crossing
     - The hold sets only the virtual grounds' differential mode from the
       outputs (doc/failures.rst, entry 30). The nodeset holds port nets
       only. The bench prints each loop's gain at 1 Hz and gives no margin
       below 40 dB.
     - ``lf_loop`` at the locked corners and at the five crossings
       (78.5 and 61.8 deg at ss_hot, -20 C, doc/crossings.rst).
   * - 22
     - The model's SNDR is one 16384-sample run a corner and spreads by
       0.37 dB over tone phases, so the worst corner and the budget's terms
       are read from noise.
     - blurs the SNDR row and its budget
     - SNDR as the mean over 16 fixed tone phases with its standard error,
       every term on the same phases.
     - Not built yet. It comes with the model's last terms; listed in
       ``signoff/pending`` (review_model_phases).
   * - 23
     - The DAC unit's lag is low in schematic and extraction, because the
       kit's model carries the body's area capacitance only (2.43 ns at tt
       against about 10 ns with the perimeter term).
     - understates the loop delay
     - The model bench adds the perimeter share to the measured lag and says
       so.
     - Not built yet. It comes with the model's last terms; listed in
       ``signoff/pending`` (review_dac_lag_perimeter).
   * - 24
     - With P unit i beside N unit i, a linear gradient along the DAC array
       leaves an even-order bow (HD2 about 0.94 a at -6 dBFS).
     - hidden even-order distortion
     - N unit 14 - s beside P unit s in slot s of a 3 x 5 grid
       (``resistor_array_plan()`` in layout/lf_core.py), so that slots s
       and 14 - s mirror each other through the array centre. The drawing
       of lf_net is the layout row of ``signoff/pending``.
     - ``make gradient`` at commit 41040ac, a model run with a planted 0.5%
       gradient along x and along y in both placements (table below): the
       drawn plan cancels it, with HD2 at the model's floor of -91.03 dBc.
       Short tests in ``tests/test_dac_gradient.py``.
   * - 25
     - At 0.9 FS the plate-to-plate voltage of the trim and reset switch
       pockets reaches about 0.50 V at 1.98 V and 85 C, which forward-biases
       the n+ to p-well junction.
     - charge loss at the overload edge
     - The overload runs print the largest voltage across C1 and C2; above
       0.4 V hot, the pocket bodies move.
     - Not built yet. It comes with the overload runs; listed in
       ``signoff/pending`` (review_pocket_junction).
   * - 26
     - The circuit adds a second harmonic near -60 dBc at tt and ss_cold on
       a 512-sample tone run, which the linear model cannot hold. The trace
       found its cause in the k0 array, which rests at code 0 while HOLDK is
       low (P plates at VREFN, N plates at VREFP), so at HOLDK its P plates
       only rise and its N plates only fall, by an amount that follows the
       code. The one-way kick on the top plates is even in the input: HD2
       -61.35 dBc and SNDR 61.02 dB at ss_cold on 256 codes, against the
       model's -75.31 dBc and 69.50 dB.
     - the SNDR row on transistors
     - A mid-scale zero state: the 8-unit k0 group rests code-high and 8 of
       the fixed group's 16 units turn the other way to give back the
       offset, so the plates step by code - 8 units either way. It is in
       analog/sar_cdac.spice since commit 6582e4c.
     - ``make tone`` runs the whole circuit with the tone and prints the
       tone, HD2, HD3 and SNDR beside the model's on the same input; its
       spectrum script has short tests in ``tests/test_tone.py``. Seven
       256-sample runs at ss_cold at commit 3bcfb52, one change at a time,
       are in doc/failures.rst, entry 31: HD2 -61.35 dBc unchanged
       (model -75.31 dBc), -59.19 to -62.92 dBc with ideal references, equal
       switch resistance or the old timing, -67.96 dBc and SNDR 67.15 dB with
       the k0 array at a mid-scale zero state
       (``make tone CORNER=ss_cold SAMPLES=256 FREQ=46875 TRACE=k0_mid``).
       The product at commit 106ddc5, 512 codes at 39.0625 kHz
       (``make tone CORNER=C``, schematic): HD2 -75.14, -78.27 and
       -77.91 dBc and SNDR 66.07, 68.24 and 67.97 dB, within the -70 dBc aim
       at the three corners. The sign-off runs of commits 1056df2 and
       19a6637 pass with it. The 256-code readings at 46.875 kHz are taken
       up in finding 30.

The table below holds the figures of ``make gradient`` at commit 41040ac.
They come from the model (model/dsm.py, the model bench's ideal loop with the
units' conductance errors and no circuit noise) on the model bench's -6 dBFS
tone in bin 171 of 16384 codes, as the mean over 8 fixed tone phases. The
gradient runs 0.5% from the first to the last DAC segment along x (segment
pitch 1.35 um) or from the lowest to the highest DAC row along y (row pitch
taken as 50 um), and each unit takes it at the mean position of its 16
segments. The unit row is the case of finding 24, g_i = g (1 + a (i - 7)) on
both sides with a = 0.5%/14. The DAC errors are the largest over the 16 codes
in LSB, one code step of Vr/8.

.. list-table::
   :header-rows: 1

   * - Placement
     - Gradient
     - DAC error (LSB)
     - Even-order part (LSB)
     - HD2 (dBc)
     - SNDR (dB)
   * - none
     - none
     - 0
     - 0
     - -91.03
     - 67.22 +- 0.15
   * - unit row of finding 24
     - along the units
     - 0.0100
     - 0.0100
     - -68.58
     - 64.84 +- 0.14
   * - drawn plan
     - x
     - 0
     - 0
     - -91.03
     - 67.22 +- 0.15
   * - drawn plan
     - y
     - 0
     - 0
     - -91.03
     - 67.22 +- 0.15
   * - old pairing, same grid
     - x
     - 0.0030
     - 0.0030
     - -89.27
     - 67.22 +- 0.25
   * - old pairing, same grid
     - y
     - 0.0125
     - 0.0125
     - -65.64
     - 63.27 +- 0.11

In the drawn plan g_Pi + g_Ni is the same for every unit to within 1e-18 under
either gradient, so the codes equal those of the loop without a gradient.
With the old pairing in the same grid, the y gradient steps once every five
units and bows the DAC by 0.0125 LSB, 3.4 dB above the -69 dBc of the
finding. Along x the columns repeat every five units, which leaves
0.0030 LSB. The model reads the unit row's HD2 as about 1.04 a at its 0.5 Vr
tone, a little above the review's 0.94 a, so 0.5% end to end in a plain row
would sit 0.4 dB above -69 dBc. The model holds only g_Pi + g_Ni. The
difference g_Pi - g_Ni, which a gradient leaves in the drawn plan, drives a
common-mode current that follows the code.

6. Fifth round
==============

The fifth round read the landed commit 71c106c before the op-amp was drawn: a
clean clone with an empty HOME passed ``.ci/run`` (28 min 6 s on 8 cores beside
two tone runs, SIGNOFF PASS with 37 of 37 items and 4 of 4 faults), and
``make convert`` on a fresh clone took 11 min 33 s (6 min 48 s before the
15-unit bank). The plan's drawn core, the kit notes, ota, lf_net, the benches
and the planted faults were read against signoff's drawn checks, and
``lf_loop`` ran at ff, -20 C and 1.98 V with probe capacitors on the op-amp's
nodes. Its findings are listed in the table below. Findings 28 and 29 and the
network's part of 27 come with the drawn network and are listed in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 27
     - Once a cell has its layout key, every bench simulates its extracted
       netlist, so a planted circuit fault that patches only the schematic
       (cm_joint_inside_ota in analog/ota.spice, rx_same_side in
       analog/lf_net.spice) no longer reaches the simulation, and the fault
       check fails.
     - fails CI at the first drawn cell
     - A circuit fault is a slip carried into both the schematic and the
       layout script, so LVS still matches and a row catches it. Its entry
       rebuilds the GDS (``build = "make all"``). A layout fault patches the
       layout script alone.
     - In the sign-off run of commit 5c83b1a, cm_joint_inside_ota patches
       analog/ota.spice and layout/lf_core.py, rebuilds the GDS, passes LVS
       and fails lf_loop_gain_cm (-0.003 dB at ff_hot, 85 C, 1.62 V, against
       at least 40 dB). ota_load_gate_on_drain patches the layout script
       alone and fails the op-amp's LVS in ``signoff run signoff/ota.toml``.
       rx_same_side (fault rx_same_side_alias) patches analog/lf_net.spice
       and the network's device table in layout/lf_core.py and rebuilds the
       GDS. The layout fault rtp_segment_shorted straps xrtpa in the layout
       script alone; ``signoff run signoff/lf_net.toml`` at commit fca7009
       caught it by ratio_code15 (1.9216 to 1.9385 against 2.0937 to
       2.1792).
   * - 28
     - The ratio k2^2/k1 of lf_net moves with the trim code, because every
       unselected trim unit leaves its plate on the T-node (+1.68% at code 0,
       +0.11% at code 15 from the schematic's estimates). A short of xrtpb or
       xrtpc nets about -1.4% at code 0 and can pass a +-2% row.
     - the drawn network's row and its fault
     - The ratio row runs at code 15, its limits the schematic's value at
       code 15 +-2% written as numbers; the planted short is on xrtpa or
       xrtpd (R_p -30% or -16%).
     - The row ratio_code15 of signoff/lf_net.toml (benches/lf_ratio.sp)
       holds 2.0937 to 2.1792. In ``signoff run signoff/lf_net.toml -j 3``
       at commit 4a7ad53 the schematic reads 2.1364 at tt, 2.1327 at
       ss_cold and 2.1425 at ff_hot. At code 0 it reads 2.1472 at tt, only
       0.51% above code 15, because the plate and well estimates have left
       the schematic and come back with the extraction
       (``signoff sim signoff/lf_net.toml lf_ratio --corner tt --schematic
       --at code=0``). On the drawn network the same run at commit fca7009
       reads 2.1582 to 2.1772, the worst at ff_hot, 0.09% inside the upper
       limit; the T-node's wiring and the wells of its shunt switches make
       up the difference (doc/failures.rst, entry 36).
   * - 29
     - When res_unit leaves the cell list, lf_net instantiates a subcircuit
       that no listed file defines, so the first extraction of lf_net fails;
       five cell lists still name res_unit.
     - stops the drawn network's LVS
     - res_unit's subcircuit moves into lf_net.spice and leaves every cell
       list.
     - Built: res_unit's subcircuit is in analog/lf_net.spice, and no cell
       list of signoff/adc.toml or benches/tone.toml names res_unit. A tt
       run of lf_coeff and lf_loop on the schematic after the move met
       their rows (k1 0.9509 to 1.0573, phase margins 85.96 and 68.89 deg).
   * - 30
     - A 256-code record cannot separate HD2 from noise at 46.875 kHz. The
       tone takes bins 2 to 4 and the band ends at bin 8, so the second
       harmonic's bins 5 to 7 are three of the four in-band noise bins left,
       and the README quoted those readings as distortion.
     - a false or hidden harmonic
     - Harmonics are read only from records of 512 codes or more, beside the
       model on the same input. The README gives SNDR alone for the 256-code
       records.
     - ``make tone CORNER=ff_hot SAMPLES=512 FREQ=46875`` on the schematic
       at commit 71c106c is the third recorded attempt of
       review_transistor_hd2. It had not finished after 4.3 CPU hours and
       gave no figure. A repeat of the same run was stopped after 112 CPU
       minutes to free its core for the drawn network's runs, so the row
       stays in ``signoff/pending`` without a figure.

The drawn network departs from the plan's table in two places, both
recorded in doc/failures.rst, entry 36. Each switch has its own well or
deep n-well pocket instead of one pocket per body net, because a pocket
along a 300 to 380 um row put about 400 fF of junction on each T-node. The
trim plates do not reach the shared met3 field; each has its own line beside
its MIM unit, above the switch rows of its bank.

7. Sixth round
==============

The sixth round read the landed commit 42296a5, whose clean clone passed
``.ci/run`` in 34 min 37 s on a free 8-core machine with every row of
signoff/adc.toml on the extracted op-amp and network. The plan, the README's
tables, the leaf netlists, the benches, the extracted netlists and the run's
logs were read, plain ngspice copies of the lf_loop deck ran at ff, -20 C and
1.98 V with the trim pins and loads changed, the wake transient at ss_cold was
read from its waveforms, and ``scripts/tone_run.py`` was run in a clean clone.
Its findings are listed in the table below. Finding 34 belongs to the routed
logic, which the last column names, and stays in ``signoff/pending`` until it
is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 31
     - benches/lf_loop.sp tied the trim pins to code 8 at every corner and
       placed the blocks without adc_core's wire loads, while ff_hot trims
       to code 14. At ff, -20 C, 1.98 V the common-mode margin read 56.34
       deg as built, 55.41 deg at code 14 with adc_core's loads and 55.31 deg
       at code 15, falling 0.63 deg per 100 fF on each output, and adc_core's
       25 fF assumed a 350 x 350 um loop filter where the drawn network
       measures 749 x 610 um.
     - the stability row breaks when the quantizer is drawn
     - lf_loop is a command bench that trims at 27 C as the whole-circuit
       benches do and runs the deck at the corner's own code and at codes 0
       and 15, printing the worst margin with its code. The op-amp's wire
       loads come from a floorplan of the drawn cells
       (scripts/wire_loads.py) in one subcircuit, ota_wires, that adc_core
       and lf_loop share. Each first-stage load of the op-amp is split into a
       fixed half on VBP and a half on the CMFB diode, so the CM crossover
       falls from 16.8 to 9 MHz (doc/failures.rst, entry 40).
     - ``signoff sim signoff/adc.toml lf_loop --samples 0`` at commit 0061816
       on the extracted op-amp and network: the worst margins are at code
       15 at every corner and point, 69.10 deg DM and 67.35 deg CM at
       ff_hot, -20 C, 1.62 V (trim code 14). ``make lf_reserve`` (150 fF
       more on each output) reads 68.12 and 66.73 deg at the same point, so
       both margins hold 58 deg with the reserve. The planted
       cm_joint_inside_ota reads -0.005 to -0.004 dB of CM loop gain at all
       twelve points.
   * - 32
     - ``make tone`` failed on the drawn core: scripts/tone_run.py built only
       the RTL image in its copy, so ``signoff sim`` stopped with "layout of
       ota: there is no file build/gds/ota.gds".
     - every tone figure of the datasheet
     - The copy builds the GDS of every drawn cell of the tone bench with the
       Makefile's rules and stops with the cell's name and the build's error
       where one does not build. ``make tone CHECK=1`` stops once ngspice has
       solved the whole deck's operating point on the extracted cells.
     - tests/test_tone.py runs ``tone_run.py --check`` in a fresh copy of the
       tree: both GDS files are built there, signoff extracts both cells with
       Magic, and ngspice solves nets that only the extracted netlists hold
       (about 20 CPU seconds). A copy patched by a deliberate test bug that
       stops the op-amp's GDS exits 1 with the cell's name before signoff
       starts. No transistor tone run of the drawn core has been made yet.
   * - 33
     - The sign-off's runs summed about 197 CPU minutes at commit 42296a5
       (wake 60, dc_quarter 40, supply_ramp 24, lf_coeff 13, power 12,
       lf_loop 9, faults 20), about 99 minutes on two cores before the build
       and tests, and CPU seconds of one deck differ 1.6 to 2.3 times between
       two machines here.
     - CI past its limit on a 2-core machine
     - CPU is compared as ratios of runs made side by side and as counts.
       The trim search measures 6 or 7 codes in place of 17, dc_quarter,
       supply_ramp and power cap their step at 2 ns, and dc_quarter and
       supply_ramp end after the last code they read (doc/failures.rst,
       entry 41).
     - ``make cpu-compare CPU_OLD=42296a5 CPU_NEW=909a3b5`` ran the tt decks
       of both commits at the same time on one machine (eight ngspice runs
       on 8 cores, beside other runs that loaded both sides alike). The CPU ratios are 0.799 for
       dc_quarter, 0.932 for wake, 0.774 for supply_ramp and 0.935 for
       power, 0.856 for the four together, with the same codes, wake-up time
       and idle codes. wake keeps its 0.5 ns step, since the 2 ns cap moved
       its wake-up time by one clock period at tt. lf_loop grows with its
       trim search and three codes (22.5 CPU minutes for its twelve points
       at commit 0061816, against about 9), and its planted fault as much
       again, so the cut to three quarters is not reached and
       review_cpu_budget stays in ``signoff/pending`` with these figures.
   * - 34
     - The planned clock-gate fix cannot meet the 0.2 uA stretch row: at
       ff_hot 0.241 uA of the 0.255 uA is the logic's, and the routed logic
       leaks about 0.42 uA by the kit's tables.
     - stretch row out of reach by the named fix
     - The clock gate becomes a NAND of CLK and PD_N with an inverter; the
       stretch row then needs the logic's supply switched off in power-down,
       after the specification stands.
     - Not built. It belongs to the overload flag and routed-logic work and
       stays in ``signoff/pending`` (logic_flow_netlist) with the stretch
       row's figure.
   * - 35
     - The README's results table quoted the run of commit 5c83b1a (the
       op-amp drawn, the network schematic), so its worst common-mode margin
       read 62.2 deg where every run since the network was drawn read 56.4
       deg.
     - the results table misstates the design
     - The results table comes from the sign-off run of the commit it
       describes, and each figure says which cells were extracted.
     - The README's results table quotes the spec table of the clean-clone
       run of commit ca0e5a7, in which every bench holding the op-amp or
       the network simulates their extracted layouts, and names the blocks
       still schematic and the source of every other row. The
       tables that set the schematic beside the extracted cells keep their
       own runs.

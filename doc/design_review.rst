.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=============================
Design review of the plan
=============================

1. Method
=========

The plan was read twice by reviewers with no part in it, against the
specification only. They worked concrete cases by hand (headroom, range,
stability and start-up at the worst corner, the logic's sequences, the CPU time
of the longest run) and reported faults that they could show. No circuit was
simulated in the review itself. Each fix below is in the netlists, the logic or
the benches, and the last column names the run that covers it. A run marked
pending is listed in ``signoff/pending`` with its reason.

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
     - ``supply_ramp`` at tt (row ramp_idle_codes). The Icarus reset test
       of ``logic_tb`` starts with every register unknown and no PD pulse
       (row logic_reset). The ramp at ss_cold and ff_hot is pending.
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

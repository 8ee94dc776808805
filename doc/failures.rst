.. ----------------------------------------------------------------------------
.. failures.rst  design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=================
Design failures
=================

Each entry gives what failed, its cause and its fix, in the order met. Every
figure here comes from a schematic run of the bench named in the entry, made
with ``signoff sim signoff/adc.toml BENCH --corner CORNER --samples 0`` at the
corner given, on the netlists as they stood before the fix.

1. Wake-up held back by VCM
===========================

The first whole-circuit ``wake`` run at tt read wake_us = 2.87 us against the
2 us row, although the first live code came at 1.11 us. VCM settled last. Its
divider legs were 0.35 um x 119 um of res_high_po, and in power-down the cut
lower leg leaves VCM at VREFP, so it fell from 1.3 V with a time constant of
several hundred nanoseconds. The legs were made 30 kohm (13 uA from the
references).

2. VCM kicked by the top-plate resets
=====================================

With the faster divider, wake_us still read 2.61 us at tt. VCM dipped by up to
14 mV (1.6%) for about 3 ns at top-plate resets late in the run, with only
3.3 pF on the node. 7.3 pF of MIM decoupling was added in bias_gen.

3. Quantizer bench syntax
=========================

The quantizer bench stopped in ngspice's control block, where ``>`` and ``!=``
are output redirection and not comparisons. The bench uses ``gt`` and ``ne``.

4. Trim sweeps on a transient operating point
=============================================

Each trim sweep of ``lf_coeff`` took about a minute and gave a railed result.
Every operating point failed and fell back to a transient one, which the 1 MH
chokes from the outputs to the virtual grounds left far from DC. A plain choke
also tied the two common modes, and Newton found a latched state with the
outputs at 3 mV. The DC hold is now a choke from a divider with real source
impedance and a series level shift, so it carries only the DAC's differential
current, and the script fails on any fallback to a transient operating point.

5. Trim bank off centre
=======================

With the first bank, ff needed more capacitance than code 15 gave
(k1 = 1.131) and ss trimmed at code 2. C1 became 6.72 pF fixed with a binary
bank of 0.327 pF units, and C2 twice each, which centres the bank on the RC
spread of the corners.

6. Loaded loop filter operating point
=====================================

The DC operating point of the op-amp in the loop filter with the DAC failed in
gmin and source stepping, and the fallback transient point left the 1 TH holds
open with railed outputs. ``.nodeset`` on the bias, op-amp and loop nodes lets
it converge directly at every corner.

7. Bootstrap charge lost at DC
==============================

An AC analysis cannot hold the bootstrap charge, so the tracking switch gates
sat at 1.77 V instead of about 2.7 V and the differential phase margin read
2.6 deg high. The ``lf_loop`` bench holds the gates at 1.5 VDD through 1 TH.

8. Common-mode loop out of reach of the pins
============================================

The CMFB loop has no branch outside the op-amp, so no break at its pins
reaches it. A small break resistor (XRB) was added inside the op-amp. The
bench opens it with ``alter`` and puts a probe and a copy in its place.

9. Miller capacitor against the common-mode margin
==================================================

A smaller Miller capacitor raised the differential crossing at ss_cold, but
dropped the common-mode margin at ff_hot to 51.3 deg at 20 um, because the CM
loop sets the limit. The capacitor stays at 23.5 um x 23.5 um.

10. VCM kicked by the output common mode
========================================

After the decoupling was added, ``wake`` still read 2.85 us at ff_hot and
2.92 us at ss_cold. VCM dipped by 13 mV for about 7 ns once a sample, right
after edge 9. The array samples the op-amp outputs, whose common mode is
VDD/2, and converts against the references, whose common mode is 0.9 V, so the
top plates sat off VCM by the array's share of that difference when the
top-plate switches closed on edge 9. The logic now closes them on edge 10,
after the bottom plates are back on the outputs and the top plates have
returned close to VCM on their own. wake_us became 1.09 us at ff_hot and
1.16 us at ss_cold.

11. Unknown test in Icarus
==========================

The logic bench's reference model never left its unknown state, because
Icarus 13 returns 1 for ``$isunknown`` on the concatenation ``{PD, BIAS_OK}``
when both bits are 0. The bench calls ``$isunknown`` on each signal alone.

12. Open logic port in the mapped netlist
=========================================

The first transistor-logic runs stopped with a singular matrix at node t7.
Yosys merges the T7 register into DOUT3, so both ports share one net, and the
netlist generator named the net after DOUT3 and left T7 open. The generator
now drives a port that shares an earlier port's net through a buf_1.

13. Comparator latch balanced at the operating point
====================================================

The operating point of the whole circuit in power-down put the comparator's
NAND latch on its metastable balance, drawing 66 uA at ff_hot. The latch is
symmetric and held while CLKC is low. The power and pd_current benches set
``.nodeset v(comp)=0``.

14. Boot switch leakage in power-down
=====================================

Each bootstrapped switch leaked 75 nA at ff_hot through its minimum-length
pfet (xmps), which holds VDD off in power-down. xmps is now a high-Vt device,
which leaks 32 pA, and sample_diff still meets its row.

15. Clock gate current in power-down
====================================

The clock gate draws about 0.24 uA at ff_hot in power-down, most of the
0.25 uA total, because Yosys maps ``CLK & ~PD`` onto nor2b_1 with CLK on its
inverted input, whose internal inverter keeps switching. The 1 uA row is met.
The 0.2 uA stretch row needs CLK on a plain gate input (a NAND with PD_N and an
inverter after it), which is not yet done.

16. Power bench CPU time
========================

The first power run took 877 CPU seconds, because the transistor copy of the
logic costs about seven times the RTL loop per simulated microsecond. A
two-sample window, 20 ns of power-down, capacitor loads and KLU bring it to
522 s.

17. Noise analysis with a save list
===================================

The first .noise run of the model bench gave no spectrum, because a ``save``
list in the control block stops ngspice from storing the noise vectors. The
noise runs in its own deck with no save list. Its sweep also ended at 100 kHz,
since ``dec 10`` has no point at 125 kHz, so it now runs to 200 kHz and is
interpolated at the band edge.

18. Output swing sweep
======================

A DC sweep of the op-amp's output swing in the loop filter latched with a
light DC hold, which R_in and the DAC units swamp, and fell back to a transient
operating point deep in saturation with a stiffer one. The swing sweep was
dropped. The model bench prints the peak output it sees (out_peak_v) instead,
and the model has no swing limit yet.

19. Flow final stage
====================

The stock flow's final stage hung after its image dump, with GUI-0111 on a
clock-tree dummy load. The flow script stops at detailed routing and times the
routed database in its own openroad runs, one for each corner.

20. Delay cells as port buffers
===============================

buffer_ports chose clkdlybuf4s15_1 for the ports, which added 0.8 ns to every
output at the slow corner. The port buffer is set to buf_2.

21. Timing without wire load
============================

``extract_parasitics`` annotates only OpenROAD's database, so the timer saw no
wire capacitance. Each corner's openroad run writes the SPEF and reads it back.

22. A dead bias printed no figure to fail
=========================================

With the start-up device's gate grounded, ``bias_start`` and ``wake`` printed
no figure at all, so the planted fault voided their runs instead of failing a
row, and signoff does not count a void run as a catch. ``bias_start`` now
prints biases_ready, which reads 0 when a bias is outside its fixed window or
BIAS_OK is low just before power-down, and the fault is held to that row. Its
measures that need a live BIAS_OK are guarded.

23. Start-up device left on
===========================

``bias_start`` at tt with ``--at temp=-20 --at vdd=1.98`` read
startup_current_pct = 4.0 (5.9 at ss_cold, 0.74 at ff_hot). The always-on
pull-up XS2 (pfet 0.42 um x 20 um) sourced about as much as XS3 (nfet 4/1)
sank, so ST sat at 0.61 V and XS1 kept drawing current from PG. A plain
ngspice run of the same deck at ss and -20 C stopped on XS2 with a negative
Pclm, because 0.42/20 falls in a model bin whose Pclm is negative at ss. The
pull-up became four 0.42/5 pfets in series (0.3 to 0.9 uA) and XS3 became
24/1, three times XN1, so ST rests within 10 mV of VSS and the share reads
below 2e-4 % at every corner, temperature and supply point.

24. Comparator memory at small inputs
=====================================

``quantizer`` met its row at tt but read code_errors = 1 at ss_cold and 2 at
ff_hot, where residues 2 to 3 mV from a threshold read one code off. A copy of
the bench that writes the top plates and the comparator nodes showed the
top-plate difference within 0.01 mV of zero 5 ns after the sampling edge at
every corner, so the top-plate switches inject common mode only. At edge 1 the
difference still lacked 0.44, 0.89 and 0.25 mV (tt, ss_cold, ff_hot) of its
settled value, because the references recover through the bench's 50 ohm in
about 2.5 ns (below 0.07 mV with 5 ohm), yet every wrong decision came with
the right sign at the comparator. Alone, driven through 1 ohm and 1.25 pF by a
slow ramp, the comparator tripped at +1.77 mV going up and -1.76 mV going down
at tt and ff_hot, and at ss_cold it changed its decision on every clock within
+-3 mV. Its 4 um tail emptied the drain nodes in 0.15 ns, so the input pair
had no time to integrate, and the losing X node fell to 47 to 58% of VDD, into
the switching range of the NAND latch it drove, whose state then set small
decisions. The tail became 0.5 um x 0.3 um, which spreads the discharge over
about 1 ns, and XN and XP each drive one inverter into a NOR latch, so their
loads no longer depend on the latch state. The ramp then gave no wrong decision
at any corner with 0.1 ns or 20 ps steps, and decisions below 1 mV took at
most 2.1 ns at ss_cold. ``quantizer`` reads code_errors = 0 at all three
corners, and ``sample_diff`` reads sample_error_pct = 0.053, 0.020 and
0.053 %.

25. Boot switch over its rating
===============================

The new ``stress`` bench read overstress_mv = 311.6, 450.6 and 300.7 mV at
tt, ss_cold and ff_hot, with the tracked input at VDD/2 + 0.45 V. The worst
devices were the pull-down cascode MNG1 (2.07 V drain to source at ss_cold)
and MPX (2.28 V at ff_hot). MNG1's middle node NG floats while GATE is
boosted, so it does not hold near VDD - Vt, and during the edges the boosted
nodes move before the devices that guard them. The largest junction reverse
bias read 3.30 V at ff_hot, and it is recorded only.

Two redesigns were run, and neither has landed. Both add a high-Vt keeper
that holds NG at VDD while tracking, return the pull-down into CB instead of
VSS, keep X at CB until GATE has fallen, hold CB at VSS for two delay cells
while GATE takes its charge from CT (CB and X had fallen to -0.33 V, which put
2.12 V across MPX and MNXT), load the fast internal edges with 20 to 35 fF of
MIM, and drive the boot switches from TRACK instead of TRACKON, because from
TRACKON the k0 array's return to zero pushed the floating N plates to 1.95 V
under gates still near VSS.

The first read 18.6 and 12.7 mV at tt and ss_cold but 43.3 mV at ff_hot (MNXT
gate to drain at turn-on), and with it the ``quantizer`` row read one wrong
code at ss_cold (sample 9, 2 mV above mid-scale). The second, with a narrower
MNIN and a wider MPS, read 17.4, 11.9 and 19.4 mV, and ``sample_diff`` and
``switch_ron`` still held at every corner. Its turn-off takes 1.1 to 2.7 ns
from TRACK, longer than the 0.74 to 0.9 ns non-overlap delay before HOLD, so
the tracking switches and the reference drivers overlap by up to 1.8 ns at
ss_cold and OUT dips by 0.22 V in the bench's 300 ohm stand-in. The non-overlap
delay in sar_cdac must grow to about 3 ns at ss_cold before this version can
land, and the whole-circuit rows must then be rerun. Until then the row stays
in ``signoff/pending`` with the figures of the netlist as built. These are the
first two of three recorded attempts.

26. Power bench copies one clock apart
======================================

In the sign-off run of commit ad68de7, ``power`` at tt gave no figure. The
transistor copy of the logic released RST_INT at 925.2 ns and the RTL at
939.8 ns, one clock apart, so the codes of the two differed. With the new
start-up, BIAS_OK rose at 143.4 ns, 0.7 ns after a bench clock edge, and the
two reset synchronisers resolved that edge differently, which either may. The
bench's clock now starts at 10 ns instead of 2 ns, which puts BIAS_OK's rise
mid-cycle. The same run then read t_copy - t_live = 1.0 ns and
active_power_uw = 319.07.

27. Boot switch, third redesign: the non-overlap and the first decision
=======================================================================

The ``stress`` bench now also prints nonoverlap_ns: for each tracked plate,
the smallest gap between its tracking switch conducting (gate 0.2 V past the
nearer of source and drain) and a reference driver on the same plate
conducting (gate 0.2 V past its reference side), at both edges. On the second
redesign of entry 25 it read -1.19, -2.00 and -0.83 ns at tt, ss_cold and
ff_hot: the gates fell 1.2 to 1.8 ns (tt) and 2.0 to 2.8 ns (ss_cold) after
TRACK, while HOLD rose after one delay cell.

- Five dlygate4sd3 cells in place of one gave only 2.2 ns at ss_cold (0.38 ns
  a cell there, 0.41 ns at tt), since the cells barely slow at ss while the
  boot switch does. The delay became delay cells and a slow stage, a short
  nfet discharging a MIM load like the boot switch's own CB pull-down, so it
  follows the boot switch over the corners.
- The rising edge then read 0.10 ns at ff_hot: the drivers behind the select
  gates turn off 0.2 ns after TRACK rises. A short delay cell before the boot
  switches (TRACKE) widened it, but stress read 131.8 mV at ss_cold: the k0
  array's return to zero, at HOLD's fall, pushed the floating N plates to
  1.75 V under gates still near VSS. The k0 selects now take HOLDK = HOLD or
  (TRACK and TRACKSB), which keeps the k0 code until the tracking switches
  are on and rises just after HOLD.
- X rose 21 mV over the supply at the end of the turn-off (ff_hot). A 2 x 2 um
  MIM on X holds it; 3 x 3 um slowed X enough to lift GATE - CB to 19.5 mV
  over at ss_cold.
- With HOLD 2.2 to 2.8 ns after TRACK at ss_cold, ``quantizer`` read one wrong
  code at ss_cold (sample 9, 2 mV above mid-scale, read as 7). A copy of the
  deck that saved the top plates showed the references 4.4 mV low (795.6 mV)
  when the comparator clock rose on edge 1, 5.5 ns after HOLD, and the top
  difference at -0.12 mV instead of +1.30 mV: the references recover through
  the bench's 50 ohm into 21.8 pF of decoupling, 2.2 ns a time constant.
  ``sample_diff`` read edge1_error_pct = 1.17 % there, against 0.55 % on
  commit 1f4344d. A faster turn-off was tried: MNQ at 2 um read 60 to 78 mV
  over the supply (GATE lagging CB, MNXG gate to source); MNQ at 1 um and an
  inv_2 on TRACKB bring the turn-off at ss_cold from 2.8 to 1.8 ns with MPS
  widened to 3 um (at 2 um GATE lagged CB by 1.66 V at ss_cold). The sample
  still read 7.
- Fix: the comparator clock rises on the falling edge after edges 1, 3, 5 and
  7 and falls half a clock after the edge on which its decision is read. The
  first decision then comes 13 ns after HOLD at ss_cold. ``sample_diff`` reads
  edge1_error_pct = 0.03 % at ss_cold at the new decision point, and
  ``quantizer`` reads code_errors = 0 at tt, ss_cold and ff_hot.
- At the crossing ss_hot (ss, 1.98 V, 85 C) stress read 22.2 mV, MNQD's gate
  to drain at turn-on, where the wider MPS draws more charge from CT against
  MNQD's clamp on CB. MNQD at 8 um in place of 6 um reads 16.7 mV there.

- The sign-off run of commit 882f4a4 then read flow slack of -5.362 ns (slow)
  and -4.065 ns (fast): the flow's constraints still counted CLKC's output
  budget and COMP's arrival from the rising edge. CLKC now joins TRACK among
  the outputs launched on the falling edge, and COMP's input delay counts a
  quarter period from the falling edge that raises CLKC. ``signoff sim
  signoff/adc.toml flow`` then read slack_slow_ns = 0.51 and slack_fast_ns =
  0.126 (setup 1.463 ns at the slow corner).

As built, ``stress`` reads overstress_mv = 14.8, 13.9 and 12.7 mV and
nonoverlap_ns = 0.489, 0.442 and 0.297 ns at tt, ss_cold and ff_hot, with
the figures at the five crossings in doc/crossings.rst. This is the third of
three recorded attempts, and it meets the row.

28. Fixed-width resistor names and the loop-gain bench
======================================================

Every res_high_po of the schematics now uses a fixed-width model (0p35 or
1p41), the name under which Magic extracts a body. The 1.41 um bodies replace
1 um ones and are lengthened to the same value at tt; a deck run at tt, ss
and ff here read them within 0.01% at tt and 0.3% at the resistor corners.
``lf_loop`` then gave no phase margin at any point ("no such device
r.xota.xrb.rbody"): it opens the op-amp's CM break resistor by its ngspice
device name, and the fixed-width model wraps the generic device one level
deeper. The bench now opens r.xota.xrb.x0.rbody, and reads 80.5 and 65.5 deg
at tt (``signoff sim signoff/adc.toml lf_loop --corner tt --samples 0``);
``lf_coeff`` reads the same k1 and k2 as before at tt and ss_cold.

In the sign-off run of commit 00c06d8, the first with these models, every
transistor-level row read as before within 0.1%, while the model's worst
SNDR moved from 66.17 dB (ff_hot, run of commit 882f4a4) to 66.67 dB (tt).
The model takes its coefficients and noise from block simulations at each
corner; which of its inputs moved was not traced.

29. Trim bank out of range at the extreme pairings
==================================================

At the crossing ss_hot (ss transistors, low-value passives) the binary bank
(C1 = 6.72 pF + 0.327 pF x code) ended on code 15 and k1 read 1.134 at
-20 C, and at ff_cold it ended on code 0 with k1 0.908 at 85 C. A run of
``lf_coeff`` at 27 C and 1.8 V over the nine pairings of ss, tt and ff
transistors with low, nominal and high passives (a configuration in the build
folder that includes signoff/adc.toml, one corner a pairing) fitted every trim
table to k1 = A/(C1 + 0.40 pF)^2 within 0.06%. The C1 that lands k1 on 1.007
spans 6.58 pF (ff, high) to 12.10 pF (ss, low), 1.81 with the 0.40 pF added,
while the binary bank's steps in k1 ran from 9.9% at code 0 to 5.6% at code 15.

The bank became 15 thermometer units growing by 1.70^(1/15) from 0.2564 pF,
decoded from the four pins inside lf_net, on the same 6.72 pF fixed part. The
same nine runs then read k1 steps of 7.31 to 7.46% (ff with high passives
largest), ss with high passives on code 1, tt on 7 and ff with low passives on
14, and the two extreme pairings on the end codes with k1 = 1.075 (ss, low)
and 0.969 (ff, high) at 27 C. Over its temperature drift the ss and low
pairing leaves the k1 window at -20 C (doc/crossings.rst). A bank spanning
both extremes with 7.5% steps would need 1.73, so the step row and that
crossing cannot both be met with 15 steps on 0.35 um bodies.

Three attempts are recorded for the ss and low pairing (the crossing ss_hot,
k1 at -20 C and 1.98 V): the binary bank read 1.134, the geometric bank
centred on the geometric mean of the nine pairings reads 1.121 (``make
crossings`` at commit 8a9b87c), and a copy of it with every capacitor 0.63%
larger, centred between the two extremes, read 1.107 there and 0.898 at
ff_cold, 85 C (``signoff sim benches/crossings.toml lf_coeff --corner
ss_hot,ff_cold --samples 0``), so both extremes missed. The bank centred on
the geometric mean is kept, with the miss listed in ``signoff/pending``.

The larger switch count made ``dc_quarter`` at tt take 578 s of user time,
against 424 s for the binary bank in the same conditions (both measured while
other benches shared the cores).

30. Loop-gain bench latched at ss_hot, -20 C
============================================

At ss_hot with -20 C ``lf_loop`` read a DC gain of -55 dB and no unity
crossing, while the first operating point had been right. The DC hold tied
each output to its virtual ground by 1 TH, which also ties the input common
mode to the output common mode, so a second solution exists with both outputs
and both virtual grounds near 0 V. The AC analyses that followed the first
operating point started their own DC solution and fell into it. Without the
op-amp's inner nodes in the nodeset, the 85 C points instead fell back to
ngspice's transient operating point, which ran for 16 minutes.

The hold became one 1 TH servo that sets the virtual grounds' differential
mode from the outputs' and leaves the common mode to the network, as in the
modulator. Every DC solution then converged by gmin stepping at the three
corners and at ss_hot. At tt, -20 C and 1.62 V the margins read 80.98 and
65.51 deg (80.49 and 65.52 before), and at ss_hot, -20 C 78.5 and 61.9 deg.
The script now refuses a margin when that loop's gain at 1 Hz is below 40 dB
and prints the gain for its own row. With the CM joint resistor placed back
inside the op-amp (the planted fault cm_joint_inside_ota), the CM loop gain
reads -0.003 dB and the CM margin that the data would otherwise give is
144 deg at 4.1 MHz, where the true margin at that corner is about 65 deg.

31. Second harmonic on transistors from the k0 array's zero state
=================================================================

A 512-sample transistor tone run of commit e86d272 (the ``dc_quarter`` deck
with a -6 dBFS differential sine at 46.875 kHz, at each corner's own trim code)
read HD2 near -60 dBc at tt and ss_cold and about -67 dBc at ff_hot, 5 to
14 dB above the model's on the same input, where a fully differential
schematic without mismatch makes even order only through an asymmetry between
its P and N halves or between what they share.

``make tone`` (scripts/tone_run.py) runs the whole circuit with the tone in a
copy of the tree and prints the tone, HD2, HD3 and the in-band SNDR of the
Hann-windowed codes beside the model's on the same sampled input and window.
A trace change (benches/trace/NAME.patch) is applied to the copy only. The
runs below were made one change at a time at ss_cold with 256 codes, 16
dropped first, at 46.875 kHz (bin 3), with trim code 1, side by side on the
cores at commit 3bcfb52:
``make tone CORNER=ss_cold SAMPLES=256 FREQ=46875 TRACE=NAME`` (no TRACE for
the first row). The model's figures are the same in each run except the
equal-resistance one, whose changed DAC switches move the model's fitted
parameters and with them its quantization pattern.

.. list-table::
   :header-rows: 1
   :widths: 36 11 11 11 11 11 10

   * - Change
     - HD2 (dBc)
     - HD3 (dBc)
     - SNDR (dB)
     - Model HD2
     - Model SNDR
     - CPU (s)
   * - none
     - -61.35
     - -64.61
     - 61.02
     - -75.31
     - 69.50
     - 12495
   * - ideal references (0 ohm) for all (ideal_refs)
     - -59.19
     - -57.60
     - 58.56
     - -75.31
     - 69.50
     - 12232
   * - ideal references for the NRZ DAC alone (ideal_refs_dac)
     - -59.47
     - -65.25
     - 59.41
     - -75.31
     - 69.50
     - 12496
   * - ideal references for the CDACs alone (ideal_refs_cdac)
     - -61.11
     - -61.83
     - 60.55
     - -75.31
     - 69.50
     - 12675
   * - k0 array held at a mid-scale zero state (k0_mid)
     - -67.96
     - -67.09
     - 67.15
     - -75.31
     - 69.50
     - 12679
   * - equal DAC switch resistance to VREFP and VREFN (equal_ron)
     - -62.92
     - -60.91
     - 62.91
     - -66.28
     - 65.59
     - 12544
   * - comparator clock and HOLD timing of commit 8446130 (old_timing)
     - -59.83
     - -61.42
     - 59.12
     - -75.31
     - 69.50
     - 10741

Ideal references, equal switch resistance and the old timing each leave HD2
within 2.2 dB of the unchanged circuit, so none of the shared reference
source, the DAC's switch asymmetry and the timing changes since commit
8446130 is the cause. The k0 array's zero state is the main one. While HOLDK is low its P
plates sit at VREFN and its N plates at VREFP (code 0), so at HOLDK the P
plates only rise and the N plates only fall, by an amount that follows the
code. The kick on the top plates and on the held op-amp outputs is then one
way and grows with the code, which is even in the input about mid-scale. With
the mid-scale zero state of the trace (the 8-unit group at VREFP on the P
side, and 8 of the fixed group's 16 units turned the other way to give back
its offset) the plates step by code - 8 units, up or down, and HD2 fell by
6.6 dB to -67.96 dBc, the SNDR rising from 61.02 to 67.15 dB. With 256 codes
the model's own HD2 on the same input is -75.31 dBc, so the circuit still
holds about 7 dB of second harmonic of its own at ss_cold.

A 512-sample run of the trace at tt and at ff_hot was started beside the
runs above and stopped unfinished after about 2 h 45 min of CPU each, to
free the cores for the sign-off run; each 256-sample run at ss_cold took
3.0 to 3.5 h of CPU with nine runs on 8 cores.

Fix. The mid-scale zero state is in analog/sar_cdac.spice since commit
6582e4c (the trace change k0_mid.patch of commit 3bcfb52, with its comments
rewritten), and the stress bench probes the fixed group's second half.
``signoff sim signoff/adc.toml quantizer stress --corner tt`` on that tree
read quantizer_codes 0, an overstress of 12.9 mV and a non-overlap gap of
0.487 ns on the schematic. From commit 106ddc5 the tone deck runs on KLU,
which gave the same codes as Sparse 1.3 on a 20-code run at ss_cold in 536 s
of CPU against 782 s. The product's tone runs on the schematic at commit
106ddc5, 256 codes at
46.875 kHz, each corner at its own trim code, side by side with six to seven
runs on 8 cores (``make tone CORNER=C SAMPLES=256 FREQ=46875``; the last row
with ``TRACE=equal_ron``), read:

.. list-table::
   :header-rows: 1
   :widths: 30 8 11 11 11 11 11 10

   * - Corner
     - Trim
     - HD2 (dBc)
     - HD3 (dBc)
     - SNDR (dB)
     - Model HD2
     - Model SNDR
     - CPU (s)
   * - tt
     - 7
     - -71.99
     - -58.94
     - 62.56
     - -68.05
     - 65.82
     - 7539
   * - ss_cold
     - 1
     - -67.96
     - -67.09
     - 67.15
     - -75.31
     - 69.50
     - 7317
   * - ff_hot
     - 14
     - -61.00
     - -63.38
     - 60.18
     - -76.33
     - 70.32
     - 7450
   * - ss_cold, equal DAC switch resistance (equal_ron)
     - 1
     - -69.84
     - -62.75
     - 66.95
     - -66.28
     - 65.59
     - 7028

The ss_cold run repeats the k0_mid trace run's figures to the last digit.
On 256 codes HD2 is below the -70 dBc aim at tt, 2 dB above it at ss_cold,
and 15 dB above the model's at ff_hot, where a second cause acts
(entry 32). With equal switch resistance on top of the fix, HD2 at ss_cold
reads -69.84 dBc, less than 2 dB from the product's; with 256 codes the
model's own HD2 moves by 9 dB between the two runs, so a 2 dB step is within
what the quantization pattern alone moves and the switch resistance is not
taken as a cause.

32. Second harmonic at ff_hot after the k0 fix
==============================================

With the k0 array's mid-scale zero state in the product (entry 31), the
256-code tone run at ff_hot of commit 106ddc5 (trim code 14, 46.875 kHz,
``make tone CORNER=ff_hot SAMPLES=256 FREQ=46875``, schematic) read HD2
-61.00 dBc, HD3 -63.38 dBc and SNDR 60.18 dB, against the model's -76.33 dBc
and 70.32 dB on the same input, while tt and ss_cold read -71.99 and
-67.96 dBc. A 512-code run of commit e86d272, with the code-0 zero state,
had read about -67 dBc at ff_hot, so a second cause acts at ff_hot, and the
mid-scale zero state may add to it there.

Two one-change runs at ff_hot, 256 codes at 46.875 kHz, were started at
commit 2734bed beside the 512-code runs and the sign-off run:
``make tone CORNER=ff_hot SAMPLES=256 FREQ=46875 TRACE=k0_zero`` (the
code-0 zero state put back, benches/trace/k0_zero.patch) and ``TRACE=ideal_refs``
(0 ohm references for all).

The 512-code runs of the same commit at 39.0625 kHz (bin 5,
``make tone CORNER=C``, schematic) read HD2 -75.14, -78.27 and -77.91 dBc,
HD3 -67.36, -72.35 and -69.28 dBc and SNDR 66.07, 68.24 and 67.97 dB at tt,
ss_cold and ff_hot (model -80.07, -73.99 and -76.44 dBc, SNDR 69.00, 66.37
and 68.19 dB), so the -70 dBc aim holds on 512 codes at the three corners.
The -61.00 dBc reading at ff_hot stands at 46.875 kHz on 256 codes only;
whether it is a harmonic of the tone at that frequency or a spur of the
short record near 94 kHz has not been told apart, since no 512-code run at
46.875 kHz was made.

With ideal references (``TRACE=ideal_refs``, commit 2734bed) the ff_hot
256-code run on the schematic read HD2 -65.75 dBc, HD3 -63.18 dBc and SNDR 61.42 dB (model
-76.33 dBc and 70.32 dB, 7962 s of CPU): 4.8 dB less HD2 than the product,
still 10 dB above the model's, so the shared references are not the whole
cause.
The k0_zero run at ff_hot (8284 s of CPU) gave the product's codes to the
last one: its copy of sar_cdac still held the mid-scale zero state. The
patch, written by ``git diff -R``, carried git's own headers with the a/ and
b/ prefixes swapped, and git apply, run in a copy that lies inside the
project's work tree (build/tone/), skipped it without an error, so the
change never reached the copy. The run says nothing about the zero state at
ff_hot and was not repeated. Fix: tone_run.py now applies a patch with
GIT_CEILING_DIRECTORIES set, so git treats the copy as a plain folder, and
fails when a file that the patch names is left unchanged; k0_zero.patch has
its prefixes put right. tests/test_tone.py applies a patch with git headers
in a copy inside a git work tree, a case that fails on the old script.

33. Whole-circuit bench time-out in the sign-off run
=====================================================

The sign-off run on a clean clone of commit f0e9d51 (``.ci/run``, eight
benches at once on eight cores) failed three rows (``mean_code_typical``,
``mean_code_corners`` and ``model_agreement``) because ``dc_quarter`` at tt
and at ff_hot had not finished after its 20 minutes. The same bench at
ss_cold took 19 min 8 s of wall time in that run. The tt deck that this run
wrote took 614 s of CPU when run alone with ngspice on a free core, so the
runs sharing the cores slowed it about two times. The circuit was not the
cause. The same deck with the sar_cdac of commit 6582e4c^ (the code-0 zero
state) took 821 s alone.

The whole-circuit decks (``dc_quarter``, ``wake`` and ``supply_ramp``) now
solve with KLU, as ``power`` and the tone deck already did. The tt deck above
with ``.options klu`` added, as commit 19a6637 has it, took 526 s of CPU
alone and gave the same 22 codes on the schematic (8 7 8 7 9 8 10 10 9 9 10
9 10 10 9 9 10 10 9 9 10 9). Eight copies of that deck cut to its first
1.3 us, run at once, each took 1.27 times their time alone with the default
solver and 1.1 times with KLU. The rest of the slowdown in the sign-off run
was not traced. ``signoff sim signoff/adc.toml wake supply_ramp --corner tt
--samples 0`` at commit 19a6637 gave the same codes and figures on the
schematic as the failed run (wake 1.15533 us, idle code error 0.5, and
BIAS_OK 0.91474 us after the start of the supply ramp).

In the sign-off run of commit 19a6637 the tt bench of ``dc_quarter`` took
11 min 19 s of wall time beside seven other runs, and the whole run passed
in 25 min 38 s.

34. Longer whole-circuit runs with the 15-unit trim bank
========================================================

After commit 3477317 replaced the loop filter's four binary trim units by 15
geometric thermometer units, ``make convert`` on a fresh clone took about
11.5 minutes against 6.8 before. The tt deck of ``dc_quarter`` at commit
93879a5, run alone with ngspice's ``rusage all``, took 30,591 accepted and
4,297 rejected time points in 117,868 Newton iterations. The same deck with
the bank's switches taken out (the units of code 7 tied to their op-amp
node, the others removed) took 30,583, 4,278 and 117,379 and gave the same
22 codes. The deck of commit 24a1929 (the old bank) with ``.options klu``
added took 30,657, 4,351 and 119,386. The new bank adds no time points and
no iterations, so the extra time goes into each iteration. Its 240 switch
transistors, against 64 in the old bank, and the 128 of its decoder bring the
circuit from 977 to 1,289 MOSFETs and from 6,371 to 8,042 equations, and
loading the device models takes three quarters of ngspice's analysis time.
Run side by side, the deck with the switches took 1.27 and 1.36 times the
CPU time of the deck without them, and the deck of commit 93879a5 took 1.38
times that of commit 24a1929 (746 s against 540 s). The counts repeat
exactly from run to run, but the CPU times of one deck varied by up to 34%
with other simulations on the machine, so only ratios of runs made at the
same time are quoted. Run side by side on that loaded machine, ``make
convert`` took 15 min 34 s at commit 93879a5 and 14 min 14 s at commit
24a1929, so the 11.5 and 6.8 minute figures were not reproduced.

No fix is made. A deck that holds only the selected capacitors gave the same
codes at tt in about three quarters of the CPU time, but it leaves out the
switches' resistance, and the same change to the old bank altered its codes
from the tenth sample on, so such a deck would need a check at every corner
first.

35. Extracted op-amp with one device a finger
=============================================

The first drawing of the op-amp split its transistors into fingers 4 um and
8 um wide. Magic extracts every finger as a device of its own, so the
extracted op-amp held 155 MOSFETs (12 of them shorted dummies) against the
schematic's 26, and 179 device lines in all. In the sign-off run of commit
5b5b566 (seven runs at once on 8 cores beside a tone run) ``power`` at tt
took 957 s of analysis time and ``pd_current`` at ff_hot 359 s, against
657 s and 208 s in the run of commit 19a6637 on the schematic. The run
passed, but the load of that run was higher, so the share of the slowdown
that the fingers caused was not measured. The pair and the loads now use
16 um fingers, the second stage 12 um and the bias and current-source rows
8 um. 16 um fingers in the CMFB row broke Magic's LU.2 (n-diffusion within
15 um of a p-tap), so the CMFB pair keeps 8 um fingers. The extracted op-amp now holds
86 MOSFETs and 110 device lines.

In the sign-off run of commit 5c83b1a (seven runs at once beside a tone run)
``dc_quarter`` took about 18 minutes of wall time at each corner, near its
20-minute time-out. The same bench at tt, run at the same time as its
schematic copy, took 871 s of CPU on the extracted op-amp against 808 s on
the schematic, with the same 22 codes, so the drawn op-amp adds about 8%.
The time-outs of the three whole-circuit benches (``dc_quarter``, ``wake``
and ``supply_ramp``) are now 30 minutes, a hang guard above their normal
time; no row changed. In ``.ci/run`` on a clean clone of commit 38977a7,
beside a tone run, ``dc_quarter`` took 18 to 19 minutes of wall time at each
corner and ``power`` at tt 1083 s of analysis time against its 20-minute
time-out, so ``power`` has the same 30-minute hang guard. That run passed in
46 min 43 s, over the 30-minute aim; the 19a6637 run took 25 min 38 s with
the same benches on the schematic. The drawn op-amp accounts for about 8% of
the CPU time of ``dc_quarter``. The rest of the difference was not traced.

36. Trim plates routed on the shared met3 lines
================================================

The first drawing of lf_net took every net, the 60 trim plates included, to
one field of met3 lines between the resistor array and the capacitor and
switch rows. Its extraction passed LVS, but the ratio row read 1.865 to
1.908 against 2.094 to 2.179, and k1 and k2 both fell by about 13% at tt.
Removing capacitors from the extracted netlist located the cause: a C1
plate line beside a C2 plate line adds 1.2 pF per side from the op-amp's
output to its virtual ground once both units are selected, and that
capacitance detunes the resonator. With the C1 and C2 families kept apart
the ratio was met, but the largest k1 step read 9.05% at tt (limit 7.5%):
neighbouring plate lines coupled by about 65 fF, which joins C1 only while
one plate of the pair is selected, so it adds to the first step and takes
from the last. VSS shields between the plate lines brought that step to
8.15% but put about 190 fF of fixed capacitance on every plate, which an
unselected plate leaves on the T-node, and k2 rose by 27% at code 0.

Each bank now has its switches in rows directly under its own MIM units,
with each device's drain strip on a met3 line that stands beside its unit's
bottom-plate tab, so a plate's wiring is a few um of met2 and one vertical
line (0.3 fF to the other plates, 15 fF to fixed nets). The shunt sources
and pocket bodies join a T-node line per unit that meets the row's top-plate
bar, each switch has its own well or deep n-well pocket, and the reset
switch leads its series row. One pocket per body net, as the plan drew it,
spanned the whole 300 to 380 um row and put 400 fF of well junction on each
T-node. With these changes the extracted ratio reads 2.1582 to 2.1772 and
the k1 steps 7.49% to 7.59% with an ideal op-amp (7.53% to 7.62% on the
schematic); ``signoff sim`` runs of commit fca7009.

37. Operating point of the extracted network under hsa
=======================================================

The ratio bench holds the output differential at DC through a 1 TH servo
around an ideal amplifier of gain 1e6. With the extracted network, ngspice's
hsa mode failed its gmin and source stepping at some trim codes and corners,
and its transient fallback settled with the output differential at 2.5 V.
More Newton iterations, KLU or a shunt conductance each mended one case and
not another. The bench now uses KLU, 500 iterations and a fixture gain of
1e4, which converges at every code at tt and at code 15 at the three
corners; the schematic's ratio moves by under 0.02% with the lower gain.

38. dc_quarter's CPU time on the extracted network
===================================================

On the extracted op-amp and network, ``dc_quarter`` at tt took 1462 s of CPU
(``signoff sim signoff/adc.toml dc_quarter --corner tt --samples 0`` at
commit fca7009, trim search included, beside other runs), against 871 s with
the schematic network and a budget of 600 s; its codes and mean code (9.5)
meet the rows. Two shortened copies of the same deck (2.3 us of the run)
located part of the cost. Without the 354 dummy resistor segments the copy
took 441 s against 460 s (4%). With every coupling capacitor of the
extraction lumped to ground at both ends it took 358 s (22% less), so the
3537 coupling capacitors, most of them between lines of the shared met3
field, cost more than the dummies. Neither change is made: the dummies are
drawn for matching, and the coupling capacitors are part of the extracted
netlist that signoff simulates. A smaller layout with fewer shared met3
lines is the open remedy, and the budget is still missed. The hang guards of
``dc_quarter``, ``wake``, ``supply_ramp`` and ``power`` are now 60 minutes, of
``pd_current`` 20 and of the model bench 30, well above their normal time; no
row changed.

A second look at commit 9ea60f2, with ngspice's ``rusage all`` after the
transient, used four copies of the tt deck cut to 1.8 us (the release and six
samples), each run alone on a core with at most five other runs on the
machine. Every copy took the same number of timepoints (8447 to 8486 accepted,
about 1020 rejected) and iterations (31,400 to 31,500), so the extraction does
not slow the time step; it makes each iteration dearer. Analysis time: 246 s
with the schematic op-amp and network (8042 equations), 264 s with the
extracted op-amp and the schematic network (8399), 334 s with both extracted
(8913), 298 s with the extracted network's 3382 coupling capacitors between
signal nets removed (a copy for the count only). Device loading is 74 to 75%
of every copy and matrix factoring 7 to 8%. So the drawn network adds 26%:
its coupling capacitors 11% (the lumped copy of the first paragraph, run
beside other jobs, read 22%), the dummies about 4% (first paragraph), and by
difference the rest for its extra nodes and split devices. The drawn op-amp
adds 7%. The rest is the whole circuit's 1,400 MOSFETs loaded at every
iteration, about 105,000 iterations in the full run if the 31,500 of the copy
scale with its 5.95 us (an estimate, not counted), so the schematic deck alone
is over the budget. The full runs beside each other took 1294 s of CPU
extracted and 971 s on the schematic (``signoff sim signoff/adc.toml
dc_quarter --corner tt --samples 0``, with and without ``--schematic``, trim
search of 45 s included). ``.options bypass=1`` cut the extracted copy to
280 s but moved the largest differential output of the op-amp over the copy
(reached at its end, 1.8 us) from 0.204 to 0.136 V, so it is not used. The
budget stays missed and is listed in ``signoff/pending``.

39. Planted common-mode joint on the extracted network
=======================================================

In ``.ci/run`` on a clean clone of commit bd7797c every row of
signoff/adc.toml passed on the extracted op-amp and network, but the fault
cm_joint_inside_ota was not caught. Ten of its twelve lf_loop runs read a
common-mode loop gain of -0.002 dB against at least 40 dB; the two at 85 C
and 1.98 V (tt and ss_cold) had not finished after 30 minutes, so the row
gave no value and signoff counts no catch. With the joint inside the
op-amp, ngspice's hsa mode fails its gmin and source stepping and falls back
to a transient operating point, which on the extracted network did not end.
A copy of the tt run with ``.option itl1=500`` (or KLU) ended in 238 s once,
and the same run repeated had not ended after 9 CPU minutes.

Cause: the transient operating point cannot end on this deck. The 1 TH
inductors of the DM hold and of the boost gates keep their zero current in a
transient, so the hold that fixes the integrators' DC stays open and the
loop has no operating point to settle to. The operating point must therefore
come from gmin stepping, and the default dynamic steps (gmin divided by 10 a
step) failed by a small margin: the clean deck also needs them, since its
direct Newton iteration fails at tt, 85 C and 1.98 V. Fix: benches/lf_loop.sp
sets ``.option gminfactor=3``, a convergence option only. In copies of the two
stuck runs (faulty op-amp, extracted network) dynamic gmin stepping then
completed and each run ended in 48 and 59 s. ``signoff sim signoff/adc.toml
lf_loop --samples 0`` on the clean circuit gave the same twelve figures as
before the change (PM 72.527 and 56.398 deg), and on a patched copy all
twelve runs ended and read -0.003 to -0.002 dB, so the fault is caught. In
``.ci/run`` on a clean clone of commit ef27db0 the fault check of
signoff/adc.toml caught all four planted faults in 449 s.

40. Common-mode margin of the op-amp at its trimmed code
==================================================
The stability bench tied the trim pins to code 8 at every corner, while
ff_hot trims to code 14, and it placed the blocks without adc_core's wire
loads. A plain ngspice copy of the sign-off's lf_loop deck at ff, -20 C and
1.98 V on the extracted op-amp and network of commit 42296a5 read a
common-mode margin of 56.40 deg at code 8 as built and 54.47 deg at code 15
with adc_core's loads (25 fF on each output) and 150 fF more on each output
for the quantizer's drawing, against the row's 55 deg and the 58 deg that
the reserve needs. The differential margin read 70.66 deg there.

Cause: the CM loop closed at 16.8 MHz through the CMFB diode XC3 and all
128 um of first-stage load gates on VBC. For CM the outputs see the
network's integrating capacitors to virtual grounds whose CM the op-amp does
not hold, so the second stage's CM pole lies far below its DM pole, and the
VBC pole added its own lag near the crossover.

Fix: each first-stage load is split into a fixed half (XM7, XM8, w=16 um,
mirrored 2:1 from the second stage's bias diode XB4, 8 uA) and a
CMFB-controlled half (XM3, XM4, w=32 um on VBC, 1:1 with XC3). The CM loop
gain halves and VBC carries 96 um of gate in place of 160 um, so the CM
crossover falls to 9.0 MHz. The fixed halves sit in the source row beside
XB4 in layout/lf_core.py; the cell grows from 78.05 x 143.79 um to 81.81 x
144.99 um and passes DRC, LVS and its gain row in ``signoff run
signoff/ota.toml`` (72.15 dB at the worst corner, 72.04 dB before). The same
copy of the deck on the extracted op-amp of commit 7420590 reads 68.03 deg
CM and 71.49 deg DM at code 15 with adc_core's loads of that commit, and
67.40 and 70.49 deg with the 150 fF reserve; ``signoff sim signoff/adc.toml
lf_loop --corner ff_hot --at temp=-20 --at vdd=1.98`` with the bench of that
commit (code 8) reads 68.70 and 74.37 deg. The op-amp's supply current is unchanged (122.7 uA at that
point), and the CM loop gain at 1 Hz falls from 79.0 to 73.1 dB.

The cost was read from runs of commits 42296a5 and 7420590 made side by
side. ``signoff sim signoff/adc.toml wake --corner ss_cold,ff_hot`` gives
the same wake-up times (1.2335 and 1.1241 us, trim codes 1 and 14); the
biases settle 18 ns later at ss_cold (0.882 us) and 165 ns earlier at ff_hot
(0.394 us). ``signoff sim signoff/adc.toml model --corner
tt,ss_cold,ff_hot`` reads the .noise estimate 1.4 to 1.7% higher (2.103e-5
against 2.073e-5 V rms at tt), since the fixed halves add their own drain
noise, and the model's SNDR 67.01, 67.04 and 66.15 dB against 67.10, 67.46
and 65.95 dB, changes inside the 0.4 dB spread over tone phases (review
finding 22), so not resolved.
=======
41. Sign-off CPU time
=====================

The clean-clone run of commit 42296a5 took about 197 CPU minutes over its
single-thread runs, and the aim is at most three quarters of that on the same
machine. A 1.8 us copy of the tt deck of ``dc_quarter`` (commit 42296a5,
extracted op-amp and network) with ngspice's ``rusage all`` took 8,447
accepted and 1,015 rejected time points in 31,516 iterations. 34% of its steps
were at the 0.5 ns cap, and 51% of its time points lay within 1 ns after a
clock edge, where the clock ramps and the logic edges restart the step. The
trim search that every whole-circuit bench and the model bench repeat spent
50 s in 17 operating points, 15 of them reached by dynamic gmin stepping
(5,213 iterations), and 2 s in its AC sweeps.

Every change was checked in clean copies of commit 42296a5 and of the new
design with ``signoff sim signoff/adc.toml BENCH --corner C --samples 0 -j 1``:
the decks of commit 59b349e for ``supply_ramp`` (ending at 4.25 us) and those
of commit d954e96 for ``dc_quarter`` and ``power`` at tt.
The CPU time of a run is the user time of signoff and its children. It moved
by up to 40% with the load of the shared machine, so only ratios of runs made
at the same time are quoted as savings.

41.1 Changes
------------

The changes taken are listed in the following table.

================  ================================================================
Change            Reason
================  ================================================================
dc_quarter end    The figures read samples 1 to 21, and the deck ran 22 samples
                  and 0.15 us more. STROBE of sample 21 falls at 5.55 us at
                  ss_cold, where BIAS_OK comes last, and the run now ends at
                  5.70 us in place of 5.95 us. Up to its end the run takes the
                  same time steps as before, so no code can move.
supply_ramp end   The figures read the twelve codes after BIAS_OK. The last one
                  is strobed 2.80 us after BIAS_OK, 3.85 us into the run at
                  ss_cold, and the run now ends at 4.10 us in place of 4.25 us.
supply_ramp step  The step is capped at 2 ns, not at the 0.5 ns print step.
trim search       k1 falls with the code, since each unit adds capacitance. A
                  first deck measures codes 0, 5, 10 and 15, the target is placed
                  between them in log k1, and a second deck measures the codes
                  next to it, so 6 or 7 operating points are solved in place of
                  17. Where k1 does not fall over the measured codes, or the
                  pick's neighbours are not both measured, the rest of the bank
                  is measured and the pick is made over every code. lf_coeff
                  still measures every code for its step row.
CPU records       lf_coeff.run_ngspice ends each deck's log with the CPU time of
                  its ngspice run, and the plain decks print ``rusage``, so that
                  scripts/cpu_sum.py can add up a finished run.
================  ================================================================

The savings measured side by side are given in the following table.

=======================  ==========  ==========  =====  ===========================
Run                      Before      After       Ratio  Note
=======================  ==========  ==========  =====  ===========================
trim search at tt        30.2 s      15.5 s      0.51   ngspice CPU, one after the
                                                        other on one core
supply_ramp at ss_cold   638 s       543 s       0.85   step and trim search, 4.25 us
supply_ramp at ff_hot    632 s       525 s       0.83   as above, runs overlapped
=======================  ==========  ==========  =====  ===========================

The end of ``dc_quarter`` removes 4.2% of its transient, and that of
``supply_ramp`` 3.5%, both by the length of the run alone.

41.2 Checks
-----------

The figures of ``supply_ramp`` before and after the step cap and the new trim
search are given in the following table. The codes are the twelve after
BIAS_OK, and the end of the run moves none of them.

=========  ==========  ====================================  ==========  ==========
Corner     Trim code   Codes before and after                BIAS_OK us  BIAS_OK us
                                                             before      after
=========  ==========  ====================================  ==========  ==========
tt         7, 7        8 7 8 7 8 8 7 7 8 8 7 7 (both)        0.91474     0.914968
ss_cold    1, 1        8 7 8 7 8 8 7 7 8 8 7 7 (both)        1.04642     1.04769
ff_hot     14, 14      8 7 8 7 8 8 7 7 8 8 7 7 (both)        0.799055    0.799417
=========  ==========  ====================================  ==========  ==========

The idle code error reads 0.5 at every corner before and after, and BIAS_OK
moves by at most 0.12%. The deck of commit b35b950, which ends at 4.10 us,
read the same codes and BIAS_OK (1.04769 us) at ss_cold. The plain decks that
now print ``rusage`` (bias_start, quantizer, sample_diff, stress and
switch_ron) met their rows at tt with that commit.

The trim code of the new search equals the pick over all 16 codes in the full
tables of ``dc_quarter`` at tt, ss_cold and ff_hot (codes 7, 1 and 14), and in
the whole-circuit runs above. ``dc_quarter`` and ``wake`` keep their decks and
their time steps, so their figures at the three corners and the five mismatch
samples of ``wake`` follow from the same trim code. The tt run of the new
``dc_quarter`` deck is given in the following table. Samples 1 to 21 read
8 8 7 8 7 9 10 10 9 9 10 9 10 10 9 9 10 9 10 10 9 in both runs, and the run of
42296a5 adds a 22nd code (9).

=====================  ====================  ====================
Figure                 Before (42296a5)      After
=====================  ====================  ====================
mean_code              9.5                   9.5
mean_code_first16      8.875                 8.875
model_error            0.125                 0.125
out_diff_max, V        0.256661              0.256661
out_diff_min, V        -0.0434447            -0.0434447
CPU, s                 1112                  968
=====================  ====================  ====================

The two ``dc_quarter`` runs were not made at the same time, so their CPU
times give no saving.

41.3 Tried and not taken
------------------------

The following table lists the levers that were measured and not taken.

=======================  =============================================================
Lever                    Finding
=======================  =============================================================
2 ns step, whole decks   The 1.8 us copy took 6,424 accepted time points and 26,674
                         iterations (15% fewer). ``dc_quarter`` at ss_cold (decks
                         of commit edc79dd, ending at 5.60 us) took 0.83 of the
                         CPU of 42296a5 side by side, with the same mean code (9.4375)
                         and model error, but samples 17 to 19 read 10 10 9 in
                         place of 11 8 10. One comparator decision near its
                         threshold moved, so the codes are not the same.
4 ns step                6,269 time points and 26,336 iterations, 2% below 2 ns.
itl4 = 40                The same counts as itl4 = 10, so every rejected time
                         point is rejected for its truncation error.
digital clock (d_osc)    The Icarus shim of d_cosim reported 'time reversal'
                         errors from 0.47 us on, and such errors void a run.
KLU in the trim deck     7,148 iterations against 5,213, gmin stepping at all 17
                         operating points.
noopiter, itl1 = 400     5,142 and 7,738 iterations against 5,213.
2 ns step, power         907 s against 972 s side by side (0.93), and
                         active_power_uw read 337.374 against 337.296 uW
                         (+0.023%), a move in the printed digits for a saving
                         of under a minute.
=======================  =============================================================

The coupling capacitors and dummy segments of the drawn network (entry 38)
are part of the extraction that signoff simulates and were left alone.

With these changes the sum is estimated at about 187 CPU minutes against 197:
the trim search saves about 15 s in each of 20 runs (8 ``wake``, 3
``dc_quarter``, 3 ``supply_ramp``, 3 model runs and the 3 of the planted
alias fault), the end of ``dc_quarter`` 1.6 minutes and the step and end of
``supply_ramp`` 3.8 minutes more. The aim of three quarters is missed. The
2 ns step in ``dc_quarter`` and ``wake`` would save about 15 minutes more, and
it needs either a check that accepts the moved codes above or a step that
leaves every code in place at every corner and sample.

41.4 The 2 ns step on the final design
--------------------------------------

On the design with the op-amp's split loads (commit 7409242), ``signoff sim
signoff/adc.toml dc_quarter wake power --corner tt,ss_cold,ff_hot --samples 0``
ran with and without the 2 ns cap at the same time. ``dc_quarter`` gave the
same trim codes and the same 21 or 22 codes at all three corners (mean codes
9.5, 9.4375 and 9.4375, model errors 0.125, 0.1875 and 0.1875), and
``power`` at tt read 337.429 against 337.393 uW (+0.011%, below the 0.1 uW that
the README quotes). Both now cap their step at 2 ns. ``wake`` gave the same
codes and the same wake-up times at ss_cold and ff_hot, but 1.17095 against
1.15533 us at tt, one clock period later, because BIAS_OK crosses the logic's
synchroniser in another clock cycle. That is beyond the 1% of a time figure,
so ``wake`` keeps its 0.5 ns step.

``make cpu-compare CPU_OLD=42296a5 CPU_NEW=909a3b5`` then ran the tt decks of
both commits side by side: dc_quarter 0.799, wake 0.932, supply_ramp 0.774
and power 0.935 of the old CPU, 0.856 for the four, with the same codes. The
clean-clone ``.ci/run`` of commit ca0e5a7 summed 277.3 CPU minutes in
``scripts/cpu_sum.py`` (rows 254.3, faults 23.0), lf_loop 35.0 of them and
its fault 21.6, but that run shared the machine with other runs for its first
20 minutes, so its sum is not comparable with the 197 minutes of commit
42296a5. The cut to three quarters is not shown, and review_cpu_budget stays
in ``signoff/pending``.

42. Stability judged at a code the circuit never runs
=====================================================

benches/lf_loop.sp tied the trim pins to code 8 at every corner and placed
the op-amp without adc_core's wire loads, while ff_hot trims to code 14 and
the margins fall with the code. adc_core's own loads (25 fF on each output)
had been estimated for a 350 x 350 um loop filter, where the drawn network
measures 749 x 610 um, so the row was read neither at the circuit's code
nor with its wiring.

Cause: the bench was written before the trim bank and the drawing, as a
plain deck with no trim search.

Fix: lf_loop is a command bench (scripts/lf_loop.py). It chooses the trim
code at 27 C and 1.8 V with lf_coeff's trim search, as the whole-circuit
benches do, then runs benches/lf_loop.sp at that code and at codes 0 and 15
in one ngspice run and prints the worst margin and gain over the three
with the code each came from. The op-amp's wire loads are counted by
scripts/wire_loads.py from the port lines of the drawn cells in a plain
floorplan of adc_core, and sit in one subcircuit, ota_wires, that adc_core
and lf_loop both instantiate (OUTP 34.8 fF, OUTN 57.1 fF, VGP 49.7 fF, VGN
19.2 fF). ``--at reserve_ff=N`` adds N fF on each output for a recorded run
outside the rows (``make lf_reserve``). The planted fault's operating point
at code 15 failed gmin and source stepping in one sweep of two, so each run
first solves the operating point at the trim code alone and starts the loop
deck from its top-level nets; a .nodeset on every node of the extracted
cells made each operating point about three times slower, and the top-level
nets alone converge without gmin stepping.

The loads were counted on the op-amp of commit 42296a5. ``scripts/wire_loads.py``
on the op-amp with split loads (81.81 x 144.99 um, commit 7420590) gives the
same lengths to within 2 um and every load within 0.2 fF, so ota_wires was
kept.

``signoff sim signoff/adc.toml lf_loop --samples 0`` at commit 0061816 reads
the worst margins at code 15 at every corner and supply and temperature
point: 69.10 deg DM and 67.35 deg CM at ff_hot, -20 C, 1.62 V (trim code 14),
70.01 deg CM at tt and 72.34 deg CM at ss_cold. The same run with the
planted cm_joint_inside_ota reads -0.005 to -0.004 dB of CM loop gain at all
twelve points. Each point takes 8 s of trim search and about 100 s for the
three codes, 22.5 CPU minutes for the twelve (9 at commit 42296a5 for one
code and no trim search).

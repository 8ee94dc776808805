power: active power at +FS/4, RTL loop beside a transistor copy of the logic
* ----------------------------------------------------------------------------
* power.sp  active power of the converting modulator
* ----------------------------------------------------------------------------
* The loop runs with RTL logic. A transistor copy of the logic (the unrouted
* Yosys netlist, without the flow's port, clock-tree and hold buffers) runs
* beside it from its own supply, on the same clock, PD, BIAS_OK and comparator
* output, and drives the capacitance of the gates that the logic drives in
* the core. The RTL bridge drivers and the gates outside the macro have
* supplies that are not counted, so the logic counts once, from the copy.

.include analog/adc_core.spice
.include rtl/adc_ctrl_rtl.spice
.include build/logic/adc_ctrl_cells.spice

* The transistor copy makes each simulated microsecond cost about seven
* times what the RTL loop alone does, so power-down is short and the window
* holds two samples.
.param tclk      = 15.625n
.param t_release = 20n
.param t_stop    = {t_release + 0.9u + 0.5u + 40n}
.param vcm_in    = {(vrefp + vrefn)/2}
.param u_in      = {(vrefp - vrefn)/4}
.param trim_code = 6

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------
* vdd feeds the analog core and vddl the logic copy. vrtl feeds the RTL bridge
* drivers and vext the gates outside the macro.
vdd     vdd     0       {vdd}
vddl    vddl    0       {vdd}
vrtl    vrtl    0       {vdd}
vext    vext    0       {vdd}
vrp     vrp_s   0       {vrefp}
rrp     vrp_s   vrefp   50
vrn     vrn_s   0       {vrefn}
rrn     vrn_s   vrefn   50
vinp    inp_s   0       {vcm_in + u_in/2}
rinp    inp_s   inp     100
vinn    inn_s   0       {vcm_in - u_in/2}
rinn    inn_s   inn     100

* ----------------------------------------------------------------------------
* Clock, power-down and trim pins
* ----------------------------------------------------------------------------
* The clock phase puts BIAS_OK's rise at tt (about 143 ns) mid-cycle. An edge
* within a nanosecond of it lets the RTL and the transistor copy leave reset
* one clock apart, each a legal outcome of its synchroniser.
vclk    clk_s   0       pulse(0 {vdd} 10n 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
rclk    clk_s   clk     50
vpd     pd_s    0       pwl(0 {vdd} {t_release} {vdd} {t_release + 0.2n} 0)
rpd     pd_s    pd      50
vtr0    trim0   0       {vdd*(trim_code - 2*floor(trim_code/2))}
vtr1    trim1   0       {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtr2    trim2   0       {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtr3    trim3   0       {vdd*floor(trim_code/8)}

* ----------------------------------------------------------------------------
* Modulator with RTL logic
* ----------------------------------------------------------------------------
xcore   vdd 0 pd inp inn vrefp vrefn trim0 trim1 trim2 trim3
+       toprst track clkc b3 b2 b1 b0 dout3 dout2 dout1 dout0 dac_en rst_int
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+       comp bias_ok vcm vhalf adc_core
xlogic  vrtl 0 clk pd bias_ok comp
+       toprst track clkc b3 b2 b1 b0 dout3 dout2 dout1 dout0 strobe dac_en rst_int
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 adc_ctrl_rtl

* Output loads, one gate input each
xlstb   strobe  0 0 vext vext nstb  sky130_fd_sc_hd__inv_1
xldo0   dout0   0 0 vext vext ndo0  sky130_fd_sc_hd__inv_1
xldo1   dout1   0 0 vext vext ndo1  sky130_fd_sc_hd__inv_1
xldo2   dout2   0 0 vext vext ndo2  sky130_fd_sc_hd__inv_1
xldo3   dout3   0 0 vext vext ndo3  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Transistor copy of the logic
* ----------------------------------------------------------------------------
xcopy   vddl 0 cb0 cb1 cb2 cb3 clk
+       ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14
+       pd bias_ok comp ctoprst ctrack cclkc cdout0 cdout1 cdout2 cdout3 cstrobe
+       cdac_en crst_int adc_ctrl_cells

* Copy loads
* Each output carries the input capacitance of the gates that it drives in
* the core (kit Liberty at tt, gate area for the bare MOSFETs) and a route
* of about 100 um at 0.1 fF/um, 300 um for DAC_EN along the DAC. Capacitors
* stand in for the gates to keep the run
* within its CPU budget.
*
*   net       gates                                      gates   route
*   TOPRST    inv_2                                       4.5f    10f
*   TRACK     dlygate4sd3_1 nor2_2 and2_1, 2 x boot       17.5f   10f
*   CLKC      tail nfet 4/0.15, 4 pfets 1/0.15            15f     10f
*   B3..B0    inv_1 nand2_1 nor2_1                        7f      10f
*   DOUT      nand2_1 (k0 array), inv_1 (outside)         4.6f    10f
*   T         inv_1 nand2_1 nor2_1                        7f      10f
*   DAC_EN    inv_4, 30 x nand2_1                         78.6f   30f
*   RST_INT   inv_2                                       4.5f    10f
*   STROBE    inv_1 (outside)                             2.3f    10f
clcopy_toprst  ctoprst   0  14.5f
clcopy_track   ctrack    0  27.5f
clcopy_clkc    cclkc     0  25f
clcopy_b3      cb3       0  17f
clcopy_b2      cb2       0  17f
clcopy_b1      cb1       0  17f
clcopy_b0      cb0       0  17f
clcopy_dout3   cdout3    0  14.6f
clcopy_dout2   cdout2    0  14.6f
clcopy_dout1   cdout1    0  14.6f
clcopy_dout0   cdout0    0  14.6f
clcopy_t0      ct0       0  17f
clcopy_t1      ct1       0  17f
clcopy_t2      ct2       0  17f
clcopy_t3      ct3       0  17f
clcopy_t4      ct4       0  17f
clcopy_t5      ct5       0  17f
clcopy_t6      ct6       0  17f
clcopy_t7      ct7       0  17f
clcopy_t8      ct8       0  17f
clcopy_t9      ct9       0  17f
clcopy_t10     ct10      0  17f
clcopy_t11     ct11      0  17f
clcopy_t12     ct12      0  17f
clcopy_t13     ct13      0  17f
clcopy_t14     ct14      0  17f
clcopy_dac_en  cdac_en   0  108.6f
clcopy_rst_int crst_int  0  14.5f
clcopy_strobe  cstrobe   0  12.3f

* The comparator's output latch holds while CLKC is low, and the operating
* point otherwise lands on its metastable balance.
.nodeset v(comp)=0

* KLU solves the large matrix of the two logic views faster than the
* default solver. This bench runs no .noise, which KLU would break.
.options klu
* The step is capped at 2 ns, not at the 0.5 ns print step.
.tran 0.5n {t_stop} 0 2n

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* The window holds whole samples from the first edge 9 after the integrator
* reset is released. VREFN takes current back from the DAC, so its share of
* the reference power is negative.
.control
set num_threads=1
save v(vdd) v(vrefp) v(vrefn) i(vdd) i(vddl) i(vrp) i(vrn)
+ v(bias_ok) v(rst_int) v(crst_int) v(strobe)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(cdout0) v(cdout1) v(cdout2) v(cdout3)
run
rusage all

* Window of two samples
let t_end = time[length(time) - 1]
let level = 0.5*v(vdd)[0]
meas tran t_ok   when v(bias_ok)=$&level rise=1
meas tran t_live when v(rst_int)=$&level fall=1
meas tran t_copy when v(crst_int)=$&level fall=1
let t_last = t_live + 2*250e-9
let fits   = t_last lt t_end
if fits eq 0
  echo "error: the window of two whole samples does not fit in the run"
  let t_last = t_end
end

* Power by supply
let p_analog = -v(vdd)*i(vdd)
let p_logic  = -v(vdd)*i(vddl)
let p_ref    = -v(vrefp)*i(vrp) - v(vrefn)*i(vrn)
meas tran analog_w avg p_analog from=$&t_live to=$&t_last
meas tran logic_w  avg p_logic  from=$&t_live to=$&t_last
meas tran ref_w    avg p_ref    from=$&t_live to=$&t_last

* The copy must release the integrators within a few gate delays of the RTL,
* give the same codes and see every strobe, or its power means nothing.
let gap_low  = abs(v(dout0) - v(cdout0)) + abs(v(dout1) - v(cdout1))
let gap_high = abs(v(dout2) - v(cdout2)) + abs(v(dout3) - v(cdout3))
let code_gap = gap_low + gap_high
meas tran gap      avg code_gap     from=$&t_live to=$&t_last
meas tran strobe_s integ v(strobe) from=$&t_live to=$&t_last
let strobes = strobe_s/(v(vdd)[0]*15.625e-9)
let in_step = abs(t_copy - t_live) lt 5e-9
let same    = gap lt 0.05*v(vdd)[0]
let counted = abs(strobes - 2) lt 0.5
if in_step eq 0
  echo "error: the transistor copy releases RST_INT at $&t_copy s, the RTL at $&t_live s"
end
if same eq 0
  echo "error: the codes of the transistor copy differ from the RTL codes"
end
if counted eq 0
  echo "error: $&strobes strobes in a window of two samples"
end

if (fits eq 1) and (in_step eq 1) and (same eq 1) and (counted eq 1)
  let analog_power_uw    = 1e6*analog_w
  let logic_power_uw     = 1e6*logic_w
  let reference_power_uw = 1e6*ref_w
  let active_power_uw    = analog_power_uw + logic_power_uw + reference_power_uw
  echo "active_power_uw = $&active_power_uw"
  echo "analog_power_uw = $&analog_power_uw"
  echo "logic_power_uw = $&logic_power_uw"
  echo "reference_power_uw = $&reference_power_uw"
end
.endc
.end

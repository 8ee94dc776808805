pd_current: whole modulator in power-down with transistor logic, clock running
* ----------------------------------------------------------------------------
* pd_current.sp  power-down current of the whole modulator
* ----------------------------------------------------------------------------
* The logic is the unrouted Yosys netlist. It lacks the port, clock-tree and
* hold buffers of the OpenROAD flow, so its leakage reads low until the routed
* netlist replaces it.

.include analog/adc_core.spice
.include build/logic/adc_ctrl_cells.spice

.param tclk      = 15.625n
.param t_stop    = 1.5u
.param vcm_in    = {(vrefp + vrefn)/2}
.param trim_code = 8

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------
* Analog and logic draw from VDD through separate sources so that each share
* can be read. The outside loads have their own source and are not counted.
vdd     vdd     0       {vdd}
vddl    vddl    0       {vdd}
vext    vext    0       {vdd}
vrp     vrp_s   0       {vrefp}
rrp     vrp_s   vrefp   50
vrn     vrn_s   0       {vrefn}
rrn     vrn_s   vrefn   50
vinp    inp_s   0       {vcm_in}
rinp    inp_s   inp     100
vinn    inn_s   0       {vcm_in}
rinn    inn_s   inn     100

* ----------------------------------------------------------------------------
* Clock, power-down and trim pins
* ----------------------------------------------------------------------------
vclk    clk_s   0       pulse(0 {vdd} 2n 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
rclk    clk_s   clk     50
vpd     pd_s    0       {vdd}
rpd     pd_s    pd      50
vtr0    trim0   0       {vdd*(trim_code - 2*floor(trim_code/2))}
vtr1    trim1   0       {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtr2    trim2   0       {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtr3    trim3   0       {vdd*floor(trim_code/8)}

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
xcore   vdd 0 pd inp inn vrefp vrefn trim0 trim1 trim2 trim3
+       toprst track clkc b3 b2 b1 b0 dout3 dout2 dout1 dout0 dac_en rst_int
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+       comp bias_ok vcm vhalf adc_core

xlogic  vddl 0 b0 b1 b2 b3 clk
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+       pd bias_ok comp toprst track clkc dout0 dout1 dout2 dout3 strobe dac_en rst_int
+       adc_ctrl_cells

* Output loads, one gate input each
xldo0   dout0   0 0 vext vext ndo0 sky130_fd_sc_hd__inv_1
xldo1   dout1   0 0 vext vext ndo1 sky130_fd_sc_hd__inv_1
xldo2   dout2   0 0 vext vext ndo2 sky130_fd_sc_hd__inv_1
xldo3   dout3   0 0 vext vext ndo3 sky130_fd_sc_hd__inv_1
xlstb   strobe  0 0 vext vext nstb sky130_fd_sc_hd__inv_1

* The comparator's output latch holds while CLKC is low, and the operating
* point otherwise lands on its metastable balance, which draws tens of uA
* and never resolves without noise.
.nodeset v(comp)=0

* Only the clock input gate moves in power-down, so steps of up to 2 ns keep
* the run within its CPU budget.
.tran 2n {t_stop}

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* The current is averaged over the last 32 clocks and compared with the 32
* before, so a run whose floating nodes are still drifting prints no figure.
.control
set num_threads=1
save i(vdd) i(vddl) i(vrp) i(vrn) v(bias_ok) v(rst_int) v(dac_en) v(clkc)
run
rusage time

let t_end   = time[length(time) - 1]
let t_mid   = t_end - 32*15.625e-9
let t_early = t_mid - 32*15.625e-9

* Each reference counts by magnitude, so that a current sunk by VREFN is
* never credited against VREFP.
let drawn_analog = -i(vdd)
let drawn_logic  = -i(vddl)
let drawn_refp   = -i(vrp)
let drawn_refn   = -i(vrn)
meas tran i_analog     avg drawn_analog from=$&t_mid   to=$&t_end
meas tran i_logic      avg drawn_logic  from=$&t_mid   to=$&t_end
meas tran i_refp       avg drawn_refp   from=$&t_mid   to=$&t_end
meas tran i_refn       avg drawn_refn   from=$&t_mid   to=$&t_end
meas tran i_analog_old avg drawn_analog from=$&t_early to=$&t_mid
meas tran i_logic_old  avg drawn_logic  from=$&t_early to=$&t_mid
meas tran i_refp_old   avg drawn_refp   from=$&t_early to=$&t_mid
meas tran i_refn_old   avg drawn_refn   from=$&t_early to=$&t_mid
meas tran ok_max       max v(bias_ok) from=$&t_mid to=$&t_end
meas tran rst_min      min v(rst_int) from=$&t_mid to=$&t_end
meas tran en_max       max v(dac_en)  from=$&t_mid to=$&t_end
meas tran clkc_max     max v(clkc)    from=$&t_mid to=$&t_end

let i_total     = i_analog + i_logic + abs(i_refp) + abs(i_refn)
let i_total_old = i_analog_old + i_logic_old + abs(i_refp_old) + abs(i_refn_old)
let drift       = abs(i_total - i_total_old)

* Power-down state: bias off, integrators held, DAC and comparator idle
let asleep  = (ok_max lt 0.2) and (rst_min gt 0.8) and (en_max lt 0.2) and (clkc_max lt 0.2)
let settled = drift lt (0.05*i_total + 2e-9)
if asleep eq 0
  echo "error: the macro is not in power-down (bias_ok, rst_int, dac_en or clkc)"
end
if settled eq 0
  echo "error: power-down current still drifting, $&i_total_old A then $&i_total A"
end

if (asleep eq 1) and (settled eq 1)
  let ipd_ua           = 1e6*i_total
  let ipd_logic_ua     = 1e6*i_logic
  let ipd_analog_ua    = 1e6*i_analog
  let ipd_reference_ua = 1e6*(abs(i_refp) + abs(i_refn))
  echo "ipd_ua = $&ipd_ua"
  echo "ipd_logic_ua = $&ipd_logic_ua"
  echo "ipd_analog_ua = $&ipd_analog_ua"
  echo "ipd_reference_ua = $&ipd_reference_ua"
end
.endc
.end

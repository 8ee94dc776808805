* ----------------------------------------------------------------------------
* modulator_rtl.spice  whole modulator with RTL logic and bench sources
* ----------------------------------------------------------------------------
* Decks that include this file drive vdd and pd, and set tclk, vcm_in, u_in,
* u_amp, f_tone, t_tone and trim_code.

.include analog/adc_core.spice
.include rtl/adc_ctrl_rtl.spice

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------
vrp     vrp_s   0       {vrefp}
rrp     vrp_s   vrefp   50
vrn     vrn_s   0       {vrefn}
rrn     vrn_s   vrefn   50
* u_in is the differential DC input; u_amp, f_tone and t_tone add a
* differential sine (u_amp = 0 in the DC decks).
vinp    inp_s   0       dc {vcm_in + u_in/2} sin({vcm_in + u_in/2} {u_amp/2} {f_tone} {t_tone})
rinp    inp_s   inp     100
vinn    inn_s   0       dc {vcm_in - u_in/2} sin({vcm_in - u_in/2} {-u_amp/2} {f_tone} {t_tone})
rinn    inn_s   inn     100

* ----------------------------------------------------------------------------
* Clock and trim pins
* ----------------------------------------------------------------------------
vclk    clk_s   0       pulse(0 {vdd} 2n 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
rclk    clk_s   clk     50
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
xlogic  vdd 0 clk pd bias_ok comp
+       toprst track clkc b3 b2 b1 b0 dout3 dout2 dout1 dout0 strobe dac_en rst_int
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 adc_ctrl_rtl

* Output loads, one gate input each
xlstb   strobe  0 0 vdd vdd nstb  sky130_fd_sc_hd__inv_1
xldo0   dout0   0 0 vdd vdd ndo0  sky130_fd_sc_hd__inv_1
xldo1   dout1   0 0 vdd vdd ndo1  sky130_fd_sc_hd__inv_1
xldo2   dout2   0 0 vdd vdd ndo2  sky130_fd_sc_hd__inv_1
xldo3   dout3   0 0 vdd vdd ndo3  sky130_fd_sc_hd__inv_1

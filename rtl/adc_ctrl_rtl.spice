* ----------------------------------------------------------------------------
* adc_ctrl_rtl.spice  adc_ctrl in Icarus through d_cosim, with kit drivers
* ----------------------------------------------------------------------------
* build/rtl/adc_ctrl.vvp is built from rtl/ (see rtl/Makefile.rtl) and is found
* through $ROOT, which signoff sets to the project root in every run deck.

.subckt adc_ctrl_rtl VDD VSS CLK PD BIAS_OK COMP
+ TOPRST TRACK CLKC B3 B2 B1 B0 DOUT3
+ DOUT2 DOUT1 DOUT0 STROBE DAC_EN RST_INT T0 T1
+ T2 T3 T4 T5 T6 T7 T8 T9
+ T10 T11 T12 T13 T14

* Inputs
* One threshold, so a slow or late level never reaches the logic as X.
ainputs [CLK PD BIAS_OK COMP] [clk_d pd_d bias_ok_d comp_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Logic
* The output order follows digital_out of rtl/adc_ctrl_cosim.sv.
alogic [clk_d pd_d bias_ok_d comp_d]
+ [toprst_d track_d clkc_d b3_d b2_d b1_d b0_d dout3_d
+ dout2_d dout1_d dout0_d strobe_d dac_en_d rst_int_d t0_d t1_d
+ t2_d t3_d t4_d t5_d t6_d t7_d t8_d t9_d
+ t10_d t11_d t12_d t13_d t14_d]
+ adc_ctrl_vvp
.model adc_ctrl_vvp d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/rtl/adc_ctrl.vvp"]

* Outputs
* Bridges with 0.15 ns edges, then a buf_2 from VDD for real drive.
aoutputs
+ [toprst_d track_d clkc_d b3_d b2_d b1_d b0_d dout3_d
+ dout2_d dout1_d dout0_d strobe_d dac_en_d rst_int_d t0_d t1_d
+ t2_d t3_d t4_d t5_d t6_d t7_d t8_d t9_d
+ t10_d t11_d t12_d t13_d t14_d]
+ [toprst_b track_b clkc_b b3_b b2_b b1_b b0_b dout3_b
+ dout2_b dout1_b dout0_b strobe_b dac_en_b rst_int_b t0_b t1_b
+ t2_b t3_b t4_b t5_b t6_b t7_b t8_b t9_b
+ t10_b t11_b t12_b t13_b t14_b]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.15n t_fall=0.15n

xbuf_toprst   toprst_b   VSS VSS VDD VDD TOPRST   sky130_fd_sc_hd__buf_2
xbuf_track    track_b    VSS VSS VDD VDD TRACK    sky130_fd_sc_hd__buf_2
xbuf_clkc     clkc_b     VSS VSS VDD VDD CLKC     sky130_fd_sc_hd__buf_2
xbuf_b3       b3_b       VSS VSS VDD VDD B3       sky130_fd_sc_hd__buf_2
xbuf_b2       b2_b       VSS VSS VDD VDD B2       sky130_fd_sc_hd__buf_2
xbuf_b1       b1_b       VSS VSS VDD VDD B1       sky130_fd_sc_hd__buf_2
xbuf_b0       b0_b       VSS VSS VDD VDD B0       sky130_fd_sc_hd__buf_2
xbuf_dout3    dout3_b    VSS VSS VDD VDD DOUT3    sky130_fd_sc_hd__buf_2
xbuf_dout2    dout2_b    VSS VSS VDD VDD DOUT2    sky130_fd_sc_hd__buf_2
xbuf_dout1    dout1_b    VSS VSS VDD VDD DOUT1    sky130_fd_sc_hd__buf_2
xbuf_dout0    dout0_b    VSS VSS VDD VDD DOUT0    sky130_fd_sc_hd__buf_2
xbuf_strobe   strobe_b   VSS VSS VDD VDD STROBE   sky130_fd_sc_hd__buf_2
xbuf_dac_en   dac_en_b   VSS VSS VDD VDD DAC_EN   sky130_fd_sc_hd__buf_2
xbuf_rst_int  rst_int_b  VSS VSS VDD VDD RST_INT  sky130_fd_sc_hd__buf_2
xbuf_t0       t0_b       VSS VSS VDD VDD T0       sky130_fd_sc_hd__buf_2
xbuf_t1       t1_b       VSS VSS VDD VDD T1       sky130_fd_sc_hd__buf_2
xbuf_t2       t2_b       VSS VSS VDD VDD T2       sky130_fd_sc_hd__buf_2
xbuf_t3       t3_b       VSS VSS VDD VDD T3       sky130_fd_sc_hd__buf_2
xbuf_t4       t4_b       VSS VSS VDD VDD T4       sky130_fd_sc_hd__buf_2
xbuf_t5       t5_b       VSS VSS VDD VDD T5       sky130_fd_sc_hd__buf_2
xbuf_t6       t6_b       VSS VSS VDD VDD T6       sky130_fd_sc_hd__buf_2
xbuf_t7       t7_b       VSS VSS VDD VDD T7       sky130_fd_sc_hd__buf_2
xbuf_t8       t8_b       VSS VSS VDD VDD T8       sky130_fd_sc_hd__buf_2
xbuf_t9       t9_b       VSS VSS VDD VDD T9       sky130_fd_sc_hd__buf_2
xbuf_t10      t10_b      VSS VSS VDD VDD T10      sky130_fd_sc_hd__buf_2
xbuf_t11      t11_b      VSS VSS VDD VDD T11      sky130_fd_sc_hd__buf_2
xbuf_t12      t12_b      VSS VSS VDD VDD T12      sky130_fd_sc_hd__buf_2
xbuf_t13      t13_b      VSS VSS VDD VDD T13      sky130_fd_sc_hd__buf_2
xbuf_t14      t14_b      VSS VSS VDD VDD T14      sky130_fd_sc_hd__buf_2

.ends adc_ctrl_rtl

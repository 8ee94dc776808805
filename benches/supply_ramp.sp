supply_ramp: whole modulator from a supply ramp with PD low, RTL logic
* ----------------------------------------------------------------------------
* supply_ramp.sp  power-on through BIAS_OK, idle codes after the ramp
* ----------------------------------------------------------------------------

.param tclk      = 15.625n
.param t_ramp    = 1u
* The twelfth code after BIAS_OK is strobed 2.80 us after it, 3.85 us into
* the run at ss_cold, where BIAS_OK comes last, 250 ns before the end.
.param t_stop    = {t_ramp + 12*250n + 100n}
.param vcm_in    = {(vrefp + vrefn)/2}
.param u_in      = 0
.param u_amp     = 0
.param f_tone    = 1k
.param t_tone    = 0
.param trim_code = 6

.include benches/modulator_rtl.spice

* References and input are present from the start; only the supply ramps.
vdd     vdd     0       pwl(0 0 {t_ramp} {vdd})
vpd     pd      0       0

* KLU solves the whole circuit's matrix faster than the default solver.
* This bench runs no .noise, which KLU would break.
.options klu

* The step is capped at 2 ns, not at the 0.5 ns print step. The clock and
* logic edges set the step through most of a sample, so the codes and the
* swing stay put and a quarter of the time points go.
.tran 0.5n {t_stop} 0 2n

.control
set num_threads=1
save v(vdd) v(bias_ok) v(rst_int) v(strobe) v(dout0) v(dout1) v(dout2) v(dout3)
run
rusage all
wrdata waves.txt v(vdd) v(bias_ok) v(rst_int) v(strobe) v(dout0) v(dout1) v(dout2) v(dout3)
.endc
.end

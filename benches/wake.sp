wake: whole modulator from power-down release with idle input, RTL logic
* ----------------------------------------------------------------------------
* wake.sp  wake-up time and idle codes after power-down release
* ----------------------------------------------------------------------------

.param tclk      = 15.625n
.param t_release = 0.3u
.param t_stop    = {t_release + 12*250n + 50n}
.param vcm_in    = {(vrefp + vrefn)/2}
.param u_in      = 0
.param u_amp     = 0
.param f_tone    = 1k
.param t_tone    = 0
.param trim_code = 6

.include benches/modulator_rtl.spice

vdd     vdd     0       {vdd}
vpd     pd_s    0       pwl(0 {vdd} {t_release} {vdd} {t_release + 0.2n} 0)
rpd     pd_s    pd      50

* KLU solves the whole circuit's matrix faster than the default solver.
* This bench runs no .noise, which KLU would break.
.options klu
.tran 0.5n {t_stop}

.control
set num_threads=1
save v(pd) v(bias_ok) v(rst_int) v(strobe) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(vcm) v(vhalf) v(xcore.ibota)
run
rusage all
wrdata waves.txt v(pd) v(bias_ok) v(rst_int) v(strobe) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(vcm) v(vhalf) v(xcore.ibota)
.endc
.end

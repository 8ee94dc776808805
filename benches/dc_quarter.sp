dc_quarter: whole modulator at +FS/4 from power-down release, RTL logic
* ----------------------------------------------------------------------------
* dc_quarter.sp  whole modulator, quarter-scale DC input
* ----------------------------------------------------------------------------

.param tclk      = 15.625n
.param t_release = 0.3u
* Sample 21 is the last that the figures read. Its STROBE falls 5.55 us into
* the run at ss_cold, where BIAS_OK comes last, 150 ns before the end.
.param t_stop    = {t_release + 21*250n + 150n}
.param vcm_in    = {(vrefp + vrefn)/2}
.param u_in      = {(vrefp - vrefn)/4}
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

* The step is capped at 2 ns, not at the 0.5 ns print step, since the clock
* and logic edges set the step through most of a sample.
.tran 0.5n {t_stop} 0 2n

.control
set num_threads=1
save v(pd) v(bias_ok) v(rst_int) v(strobe) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(xcore.outp) v(xcore.outn)
run
rusage all
wrdata waves.txt v(pd) v(bias_ok) v(rst_int) v(strobe) v(dout0) v(dout1) v(dout2) v(dout3)

* Output swing of the op-amp
let out_diff = v(xcore.outp) - v(xcore.outn)
meas tran out_peak max out_diff
meas tran out_trough min out_diff
echo "out_diff_max = $&out_peak"
echo "out_diff_min = $&out_trough"
.endc
.end

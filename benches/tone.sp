tone: whole modulator with a -6 dBFS in-band sine from power-down release, RTL logic
* ----------------------------------------------------------------------------
* tone.sp  transistor-level tone run for the spectrum of the codes
* ----------------------------------------------------------------------------
* The sine is differential, u_amp = Vr/2 peak (-6 dBFS), 0.2 V a side at the
* locked references. 46.875 kHz is 3 bins of a 256-sample record and 6 of a
* 512-sample one, so the tone is coherent at both. n_live is the record
* length; n_lead covers the wake-up (about 5 samples) and the loop's start
* from reset, which the spectrum script drops. scripts/tone_run.py writes
* n_live into its copy of this deck.

.param tclk      = 15.625n
.param t_release = 0.3u
.param n_live    = 512
.param n_lead    = 24
.param t_stop    = {t_release + (n_lead + n_live)*250n + 150n}
.param vcm_in    = {(vrefp + vrefn)/2}
.param u_in      = 0
.param u_amp     = {(vrefp - vrefn)/2}
.param f_tone    = 46.875k
.param t_tone    = 0
.param trim_code = 6

.include benches/modulator_rtl.spice

vdd     vdd     0       {vdd}
vpd     pd_s    0       pwl(0 {vdd} {t_release} {vdd} {t_release + 0.2n} 0)
rpd     pd_s    pd      50

* KLU in place of the default Sparse 1.3 solver: a 20-code copy of this deck
* at ss_cold (commit 3bcfb52) took 536 s of CPU with KLU against 782 s with
* Sparse 1.3, and both gave the same 16 codes at the same instants.
* The tone runs have no .noise, which KLU breaks.
.options klu
.tran 0.5n {t_stop}

.control
set num_threads=1
save v(pd) v(bias_ok) v(rst_int) v(strobe) v(dout0) v(dout1) v(dout2) v(dout3)
run
wrdata waves.txt v(pd) v(bias_ok) v(rst_int) v(strobe) v(dout0) v(dout1) v(dout2) v(dout3)
.endc
.end

sample_diff: sampled top-plate difference against ideal charge sharing
* ----------------------------------------------------------------------------
* sample_diff.sp  sampled top-plate difference after edge 0
* ----------------------------------------------------------------------------
* Three samples with OUT of +0.3, -0.3 and +0.2 V and k0 codes 0, 15 and 5.
* The ideal top-plate difference is g (-32 OUT + q Vr), with q = 2T + 2c - 31
* from the start code T = 8. The array's own gain g = C_u/C_total is taken from
* the step that B3 makes on edge 2 of the same sample, so parasitics of the top
* plates cancel and only sampling errors remain. sample_error_pct is read just
* before edge 2. edge1_error_pct is read just before the comparator clock rises
* for the first bit, half a clock after edge 1, and adds the recovery of the
* references through the bench's 50 ohm.

.param tclk   = 15.625n
.param tedge0 = 120n

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vrp    vrp_s  0  {vrefp}
rrp    vrp_s  vrefp  50
vrn    vrn_s  0  {vrefn}
rrn    vrn_s  vrefn  50
* VCM from bias_gen through its divider impedance
vcm    vcm_s  0  0.9
rcm    vcm_s  vcm  5k

* ----------------------------------------------------------------------------
* Op-amp output stand-in, 300 ohm a side about VDD/2
* ----------------------------------------------------------------------------
voutp  outp_s 0  pwl(0 {vdd/2 + 0.15} 280n {vdd/2 + 0.15} 280.5n {vdd/2 - 0.15}
+                    530n {vdd/2 - 0.15} 530.5n {vdd/2 + 0.1})
voutn  outn_s 0  pwl(0 {vdd/2 - 0.15} 280n {vdd/2 - 0.15} 280.5n {vdd/2 + 0.15}
+                    530n {vdd/2 + 0.15} 530.5n {vdd/2 - 0.1})
routp  outp_s outp 300
routn  outn_s outn 300

* ----------------------------------------------------------------------------
* Controls, edge 0 at 120 ns, 370 ns and 620 ns
* ----------------------------------------------------------------------------
* TRACK starts low, as it is in reset, so that the boost capacitors are charged
* before the first tracking phase.
vtoprst toprst_s 0 pulse({vdd} 0 {tedge0} 0.2n 0.2n {9*tclk - 0.2n} 250n)
vtrack  track_s  0 pulse(0 {vdd} {tedge0 + 9.5*tclk - 250n} 0.2n 0.2n {7*tclk - 0.2n} 250n)
vb3     b3_s     0 pulse({vdd} 0 {tedge0 + 2*tclk} 0.2n 0.2n {7*tclk - 0.2n} 250n)
* k0 codes 0, 15, 5, changed while tracking
vk3     k3_s     0 pwl(0 0 280n 0 280.2n {vdd} 530n {vdd} 530.2n 0)
vk2     k2_s     0 pwl(0 0 280n 0 280.2n {vdd})
vk1     k1_s     0 pwl(0 0 280n 0 280.2n {vdd} 530n {vdd} 530.2n 0)
vk0     k0_s     0 pwl(0 0 280n 0 280.2n {vdd})

xbtop   toprst_s 0 0 vdd vdd toprst sky130_fd_sc_hd__buf_2
xbtrack track_s  0 0 vdd vdd track  sky130_fd_sc_hd__buf_2
xbb3    b3_s     0 0 vdd vdd b3     sky130_fd_sc_hd__buf_2
xbk3    k3_s     0 0 vdd vdd k3     sky130_fd_sc_hd__buf_2
xbk2    k2_s     0 0 vdd vdd k2     sky130_fd_sc_hd__buf_2
xbk1    k1_s     0 0 vdd vdd k1     sky130_fd_sc_hd__buf_2
xbk0    k0_s     0 0 vdd vdd k0     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Array with the comparator as its load, held in precharge
* ----------------------------------------------------------------------------
xdut vdd 0 vrefp vrefn vcm outp outn topp topn track toprst
+ b3 0 0 0 k3 k2 k1 k0 sar_cdac
xcmp vdd 0 0 topn topp cmpp cmpn comparator

.control
set num_threads=1
save v(topp) v(topn) v(vrp_s) v(vrn_s)
tran 0.05n 700n
let vd = v(topp) - v(topn)
let vref = v(vrp_s) - v(vrn_s)
meas tran vr find vref at=1n

* Top-plate difference at the first decision, before edge 2 and before edge 3
meas tran early0 find vd at=143.1n
meas tran late0  find vd at=150.7n
meas tran step0  find vd at=166.5n
meas tran early1 find vd at=393.1n
meas tran late1  find vd at=400.7n
meas tran step1  find vd at=416.5n
meas tran early2 find vd at=643.1n
meas tran late2  find vd at=650.7n
meas tran step2  find vd at=666.5n

* Array gain from the B3 step
let g0 = -(step0 - late0)/(16*vr)
let g1 = -(step1 - late1)/(16*vr)
let g2 = -(step2 - late2)/(16*vr)

* Ideal from charge sharing, q = -15, 15 and -5
let ideal0 = g0*(-32*0.3 - 15*vr)
let ideal1 = g1*(32*0.3 + 15*vr)
let ideal2 = g2*(-32*0.2 - 5*vr)

let sample0 = 100*(late0 - ideal0)/ideal0
let sample1 = 100*(late1 - ideal1)/ideal1
let sample2 = 100*(late2 - ideal2)/ideal2
let settle0 = 100*(early0 - ideal0)/ideal0
let settle1 = 100*(early1 - ideal1)/ideal1
let settle2 = 100*(early2 - ideal2)/ideal2
let sample_worst = max(abs(sample0), max(abs(sample1), abs(sample2)))
let settle_worst = max(abs(settle0), max(abs(settle1), abs(settle2)))
echo "array_gain = $&g0"
echo "sample_error_pct = $&sample_worst"
echo "edge1_error_pct = $&settle_worst"
rusage time
.endc
.end

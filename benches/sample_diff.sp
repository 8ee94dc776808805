sample_diff: sampled top-plate difference against ideal charge sharing
* ----------------------------------------------------------------------------
* sample_diff.sp  sampled top-plate difference after edge 0
* ----------------------------------------------------------------------------
* Three samples with OUT of +0.3, -0.3 and +0.2 V and k0 codes 0, 15 and 5.
* The ideal top-plate difference is g (-32 OUT + q Vr), with q = 2T + 2c - 31
* from the start code T = 8. The array's own gain g = C_u/C_total is taken from
* the step that B3 makes on edge 2 of the same sample, so parasitics of the top
* plates cancel and only sampling errors remain.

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
meas tran v1_0 find vd at=135.3n
meas tran v2_0 find vd at=166.5n
meas tran v1_1 find vd at=385.3n
meas tran v2_1 find vd at=416.5n
meas tran v1_2 find vd at=635.3n
meas tran v2_2 find vd at=666.5n
let vref = v(vrp_s) - v(vrn_s)
meas tran vr find vref at=1n
let g0 = -(v2_0 - v1_0)/(16*vr)
let g1 = -(v2_1 - v1_1)/(16*vr)
let g2 = -(v2_2 - v1_2)/(16*vr)
let ideal0 = g0*(-32*0.3 - 15*vr)
let ideal1 = g1*(32*0.3 + 15*vr)
let ideal2 = g2*(-32*0.2 - 5*vr)
let e0 = 100*(v1_0 - ideal0)/ideal0
let e1 = 100*(v1_1 - ideal1)/ideal1
let e2 = 100*(v1_2 - ideal2)/ideal2
let worst = max(abs(e0), max(abs(e1), abs(e2)))
echo "array_gain = $&g0"
echo "sample_error_pct_0 = $&e0"
echo "sample_error_pct_1 = $&e1"
echo "sample_error_pct_2 = $&e2"
echo "sample_error_pct = $&worst"
.endc
.end

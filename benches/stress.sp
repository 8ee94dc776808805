stress: oxide and channel voltages of the tracking switches and their gate drivers
* ----------------------------------------------------------------------------
* stress.sp  tracking switch and boot switch device voltages
* ----------------------------------------------------------------------------
* Four samples at the highest op-amp output of a 0.9 FS input, P side high in
* the first and third and N side high in the second and fourth, then a
* power-down. scripts/stress.py reads every device voltage from stress.txt,
* and the gates of the reference drivers for the non-overlap at each edge.

.param tclk   = 15.625n
.param ts     = 250n
.param tedge0 = 200n
.param tpd    = 1100n
.param swing  = 0.45

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vrp    vrp_s  0  {vrefp}
rrp    vrp_s  vrefp  50
vrn    vrn_s  0  {vrefn}
rrn    vrn_s  vrefn  50
* VCM from bias_gen through its divider impedance. Its divider is cut at the
* VREFN end in power-down, so VCM rises to VREFP.
vcm    vcm_s  0  pwl(0 {(vrefp + vrefn)/2} {tpd} {(vrefp + vrefn)/2} {tpd + 0.2n} {vrefp})
rcm    vcm_s  vcm  5k

* ----------------------------------------------------------------------------
* Op-amp output stand-in, 300 ohm a side
* ----------------------------------------------------------------------------
* Each output moves by the full swing in 5 ns during tracking, about one clock
* after TRACK rises. The op-amp's currents stop in power-down and its outputs
* float, so the stand-in is opened by a switch for the power-down window.
.param hi = {vdd/2 + swing}
.param lo = {vdd/2 - swing}
.param mid = {vdd/2}
.param tmove = {tedge0 - 5*tclk}
voutp  outp_s 0  pwl(0 {mid} {tmove} {mid} {tmove + 5n} {hi}
+                    {tmove + ts} {hi} {tmove + ts + 5n} {lo}
+                    {tmove + 2*ts} {lo} {tmove + 2*ts + 5n} {hi}
+                    {tmove + 3*ts} {hi} {tmove + 3*ts + 5n} {lo}
+                    {tpd - 10n} {lo} {tpd - 5n} {hi})
voutn  outn_s 0  pwl(0 {mid} {tmove} {mid} {tmove + 5n} {lo}
+                    {tmove + ts} {lo} {tmove + ts + 5n} {hi}
+                    {tmove + 2*ts} {hi} {tmove + 2*ts + 5n} {lo}
+                    {tmove + 3*ts} {lo} {tmove + 3*ts + 5n} {hi}
+                    {tpd - 10n} {hi} {tpd - 5n} {lo})
vrun   run    0  pwl(0 1 {tpd} 1 {tpd + 0.2n} 0)
sop    outp_s outp_r run 0 opamp_on
son    outn_s outn_r run 0 opamp_on
.model opamp_on sw vt=0.5 vh=0.1 ron=1 roff=1e13
routp  outp_r outp 300
routn  outn_r outn 300

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* TRACK rises half a clock after edge 9 and falls half a clock after edge 0.
* The logic holds TRACK low and TOPRST high in reset and in power-down, so
* TRACK starts low and the boost capacitors are charged before the first
* tracking phase. B and K restart at mid-scale (1000) in reset.
vtrack  track_s  0 pulse(0 {vdd} {tedge0 - 6.5*tclk} 0.2n 0.2n {7*tclk - 0.2n} {ts} 4)
vtoprst toprst_s 0 pulse({vdd} 0 {tedge0} 0.2n 0.2n {10*tclk - 0.2n} {ts} 4)
* SAR bits: B3 decided low on edge 2 and set again on edge 9, the lower bits
* as trials, each edge 0.1 ns apart so that no two source corners coincide
vb3     b3_s     0 pulse({vdd} 0 {tedge0 + 2*tclk} 0.2n 0.2n {7*tclk} {ts} 4)
vb2     b2_s     0 pulse(0 {vdd} {tedge0 + 2*tclk + 0.1n} 0.2n 0.2n {2*tclk} {2*ts} 2)
vb1     b1_s     0 pulse(0 {vdd} {tedge0 + 4*tclk + 0.1n} 0.2n 0.2n {4*tclk} {ts} 4)
vb0     b0_s     0 pulse(0 {vdd} {tedge0 + ts + 6*tclk + 0.1n} 0.2n 0.2n {3*tclk} {2*ts} 2)
* k0 codes 8, 15, 0 and 5, changed while tracking
.param tk = {tedge0 - 3*tclk}
vk3     k3_s     0 pwl(0 {vdd} {tk + ts} {vdd} {tk + ts + 0.2n} {vdd} {tk + 2*ts} {vdd}
+                      {tk + 2*ts + 0.2n} 0 {tk + 3*ts} 0 {tk + 3*ts + 0.2n} 0 {tpd} 0 {tpd + 0.2n} {vdd})
vk2     k2_s     0 pwl(0 0 {tk + ts} 0 {tk + ts + 0.2n} {vdd} {tk + 2*ts} {vdd}
+                      {tk + 2*ts + 0.2n} 0 {tk + 3*ts} 0 {tk + 3*ts + 0.2n} {vdd} {tpd} {vdd} {tpd + 0.2n} 0)
vk1     k1_s     0 pwl(0 0 {tk + ts} 0 {tk + ts + 0.2n} {vdd} {tk + 2*ts} {vdd}
+                      {tk + 2*ts + 0.2n} 0 {tk + 3*ts} 0 {tk + 3*ts + 0.2n} 0 {tpd} 0 {tpd + 0.2n} 0)
vk0     k0_s     0 pwl(0 0 {tk + ts} 0 {tk + ts + 0.2n} {vdd} {tk + 2*ts} {vdd}
+                      {tk + 2*ts + 0.2n} 0 {tk + 3*ts} 0 {tk + 3*ts + 0.2n} {vdd} {tpd} {vdd} {tpd + 0.2n} 0)

xbtrack track_s  0 0 vdd vdd track  sky130_fd_sc_hd__buf_2
xbtop   toprst_s 0 0 vdd vdd toprst sky130_fd_sc_hd__buf_2
xbb3    b3_s     0 0 vdd vdd b3     sky130_fd_sc_hd__buf_2
xbb2    b2_s     0 0 vdd vdd b2     sky130_fd_sc_hd__buf_2
xbb1    b1_s     0 0 vdd vdd b1     sky130_fd_sc_hd__buf_2
xbb0    b0_s     0 0 vdd vdd b0     sky130_fd_sc_hd__buf_2
xbk3    k3_s     0 0 vdd vdd k3     sky130_fd_sc_hd__buf_2
xbk2    k2_s     0 0 vdd vdd k2     sky130_fd_sc_hd__buf_2
xbk1    k1_s     0 0 vdd vdd k1     sky130_fd_sc_hd__buf_2
xbk0    k0_s     0 0 vdd vdd k0     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Array with the comparator as its load, held in precharge
* ----------------------------------------------------------------------------
xdut vdd 0 vrefp vrefn vcm outp outn topp topn track toprst
+ b3 b2 b1 b0 k3 k2 k1 k0 sar_cdac
xcmp vdd 0 0 topn topp cmpp cmpn comparator

* Gear integration, because the trapezoidal rule rings on the logic edges
* and reads as tens of mV of overshoot
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Device nodes only
set nodes = ( v(vdd) v(outp) v(outn) v(track) v(xdut.gatep) v(xdut.gaten)
+ v(xdut.xbootp.trackb) v(xdut.xbootp.ct) v(xdut.xbootp.cb) v(xdut.xbootp.ng) v(xdut.xbootp.x)
+ v(xdut.xbootp.tracki) v(xdut.xbootp.qb)
+ v(xdut.xbootn.trackb) v(xdut.xbootn.ct) v(xdut.xbootn.cb) v(xdut.xbootn.ng) v(xdut.xbootn.x)
+ v(xdut.xbootn.tracki) v(xdut.xbootn.qb)
+ v(xdut.bfp) v(xdut.bfp2) v(xdut.bdp) v(xdut.bm3p) v(xdut.bm2p) v(xdut.bm1p) v(xdut.bm0p)
+ v(xdut.bfn) v(xdut.bfn2) v(xdut.bdn) v(xdut.bm3n) v(xdut.bm2n) v(xdut.bm1n) v(xdut.bm0n)
+ v(vrefp) v(vrefn) v(xdut.hold) v(xdut.holdb)
+ v(xdut.pgp3) v(xdut.pgp2) v(xdut.pgp1) v(xdut.pgp0) v(xdut.ngp3) v(xdut.ngp2) v(xdut.ngp1) v(xdut.ngp0)
+ v(xdut.pgn3) v(xdut.pgn2) v(xdut.pgn1) v(xdut.pgn0) v(xdut.ngn3) v(xdut.ngn2) v(xdut.ngn1) v(xdut.ngn0) )
save $nodes

tran 0.05n 1500n
wrdata stress.txt $nodes
rusage time
.endc
.end

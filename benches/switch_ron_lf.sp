switch_ron_lf on-resistance of the loop filter and DAC switches
* ----------------------------------------------------------------------------
* switch_ron_lf.sp  switch on-resistance over the node range
* ----------------------------------------------------------------------------

* The trim and reset devices are copies of the lf_net sizes (trim: the series
* gate of a C1 unit, which every C1 unit repeats and every C2 unit doubles with
* twice the capacitor). The DAC switches are measured inside fb_dac.

* ----------------------------------------------------------------------------
* Supplies and sweep node
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vnode node  0 0.9
vdiff node2 node 1m

* ----------------------------------------------------------------------------
* Trim gate, C1 unit
* ----------------------------------------------------------------------------
vit   tdrain node2 0
xtn   tdrain vdd node node sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xtp   tdrain 0   node node sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Integrator reset gate
* ----------------------------------------------------------------------------
vir   rdrain node2 0
xrn   rdrain vdd node node sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
xrp   rdrain 0   node node sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* DAC switches, unit 0 with T0 high (DP0 on VREFN, DN0 on VREFP)
* ----------------------------------------------------------------------------
vrefp refp  0 {vrefp}
vrefn refn  0 {vrefn}
vten  en    0 {vdd}
vt0   t0    0 {vdd}
vtlo  tlo   0 0
vdp   dp0   0 {vrefn + 10m}
vdn   dn0   0 {vrefp - 10m}
xdac  vdd 0 refp refn en t0 tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo
+     dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14
+     dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 fb_dac
rl1   dp1  0 1g
rl2   dp2  0 1g
rl3   dp3  0 1g
rl4   dp4  0 1g
rl5   dp5  0 1g
rl6   dp6  0 1g
rl7   dp7  0 1g
rl8   dp8  0 1g
rl9   dp9  0 1g
rl10  dp10 0 1g
rl11  dp11 0 1g
rl12  dp12 0 1g
rl13  dp13 0 1g
rl14  dp14 0 1g
rm1   dn1  0 1g
rm2   dn2  0 1g
rm3   dn3  0 1g
rm4   dn4  0 1g
rm5   dn5  0 1g
rm6   dn6  0 1g
rm7   dn7  0 1g
rm8   dn8  0 1g
rm9   dn9  0 1g
rm10  dn10 0 1g
rm11  dn11 0 1g
rm12  dn12 0 1g
rm13  dn13 0 1g
rm14  dn14 0 1g

.control
set num_threads=1

* mid-rail gates over 0.5 to 1.3 V
dc vnode 0.5 1.3 0.02
let rtrim  = 1m / abs(i(vit))
let rreset = 1m / abs(i(vir))
let rtrim_max  = vecmax(rtrim)
let rreset_max = vecmax(rreset)
echo "ron_trim_max_ohm = $&rtrim_max"
echo "ron_reset_max_ohm = $&rreset_max"

* DAC switches at their reference, plus and minus 50 mV of reference noise
dc vrefp 1.25 1.35 0.05 vrefn 0.45 0.55 0.05
let rdacn = 10m / abs(i(vdp))
let rdacp = 10m / abs(i(vdn))
let rdacn_max = vecmax(rdacn)
let rdacp_max = vecmax(rdacp)
echo "ron_dac_vrefn_max_ohm = $&rdacn_max"
echo "ron_dac_vrefp_max_ohm = $&rdacp_max"
rusage time
.endc
.end

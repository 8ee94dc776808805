lf_loop: DM and CM loop gain of the loaded op-amp in the loop filter
* ----------------------------------------------------------------------------
* lf_loop.sp  op-amp loop stability in the network, quantizer loaded
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, references and inputs
* ----------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vdda   vdda    0  {vdd}
vpd    pd      0  0
vrst   rst     0  0
vrp    vrp_s   0  {vrefp}
rrp    vrp_s   vrefp  50
vrn    vrn_s   0  {vrefn}
rrn    vrn_s   vrefn  50
vinp   inp_s   0  {(vrefp + vrefn)/2}
rinp   inp_s   inp  100
vinn   inn_s   0  {(vrefp + vrefn)/2}
rinn   inn_s   inn  100

* static pins: trim mid code, DAC enabled at 8 of 15 units, CDAC tracking
vhi    hi      0  {vdd}
vlo    lo      0  0

* ----------------------------------------------------------------------------
* Bias and op-amp
* ----------------------------------------------------------------------------
xbias  vdd 0 pd vrefp vrefn vcm vhalf ibota bias_ok bias_gen
xota   vdda 0 pd ibota vhalf gp gn outp outn cms cmg ota

* ----------------------------------------------------------------------------
* Loop filter network and feedback DAC
* ----------------------------------------------------------------------------
xnet   vdd 0 inp inn vgp vgn outp outn lo lo lo hi rst
+      dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14
+      dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 lf_net
xdac   vdd 0 vrefp vrefn hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo
+      dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14
+      dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 fb_dac

* ----------------------------------------------------------------------------
* Quantizer load, tracking phase
* ----------------------------------------------------------------------------
xcdac  vdd 0 vrefp vrefn vcm outp outn topp topn hi hi
+      hi lo lo lo hi lo lo lo sar_cdac
xcmp   vdd 0 lo topn topp comp compn comparator

* The DC analysis cannot hold the boost capacitor's charge, so the tracking
* gates are held at their bootstrapped level through 1 TH.
vboot  boot_s  0  {1.5*vdd}
lbootp boot_s  xcdac.gatep  1e12
lbootn boot_s  xcdac.gaten  1e12

* ----------------------------------------------------------------------------
* DC hold
* ----------------------------------------------------------------------------
* The integrators block DC, so each output is tied to its virtual ground by
* 1 TH. The series source keeps the virtual grounds at the input common mode
* while the outputs sit at VHALF. The hold resonates with C1 and C2 below
* 0.1 Hz, far below both crossings, and 1e15 H gives the same figures.
vhp    vgp     hp  {(vrefp + vrefn)/2 - vdd/2}
lhp    hp      outn  1e12
vhn    vgn     hn  {(vrefp + vrefn)/2 - vdd/2}
lhn    hn      outp  1e12

* ----------------------------------------------------------------------------
* DM loop break at the op-amp inputs
* ----------------------------------------------------------------------------
* Tian probes: series voltage and shunt current injection, driven in
* antiphase on the two sides
vbp    gp      vgp  dc 0 ac 0
vbn    gn      vgn  dc 0 ac 0 180
ibp    0       vgp  dc 0 ac 0
ibn    0       vgn  dc 0 ac 0 180

* ----------------------------------------------------------------------------
* CM loop break at the CMFB pair
* ----------------------------------------------------------------------------
* The joint resistor between the op-amp's CMS and CMG ports sits behind the
* probe. The gate draws no DC current, so the operating point is unchanged.
vbc    cmy     cms  dc 0 ac 0
ibc    0       cms  dc 0 ac 0
xrbc   cmy     cmg  0  sky130_fd_pr__res_high_po_1p41 l=1.85

.csparam out_target = {vdd/2}
.csparam in_target  = {(vrefp + vrefn)/2}

* ----------------------------------------------------------------------------
* Operating point guess
* ----------------------------------------------------------------------------
* Without it Newton and gmin stepping fail on the network and DAC, and the
* fallback transient op leaves the 1 TH holds open.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={(vrefp + vrefn)/2} v(vgn)={(vrefp + vrefn)/2}
+ v(vhalf)={vdd/2} v(vcm)={(vrefp + vrefn)/2} v(ibota)=0.6 v(xbias.ng)=0.58 v(xbias.pg)={vdd - 1}
+ v(xota.vbc)={vdd - 1} v(xota.vbp)={vdd - 1} v(xota.s1p)=0.62 v(xota.s1n)=0.62 v(xota.tail)=0.27

.control
set num_threads=1
save v(vgp) v(vgn) v(gp) v(gn) v(outp) v(outn) v(cms) v(cmy)
+ i(vbp) i(vbn) i(vbc) i(vdda)

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let idd_ota_ua = -i(vdda)*1e6
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(gp) + v(gn))/2
echo "idd_ota_ua = $&idd_ota_ua"
echo "out_cm_v = $&out_cm"
echo "in_cm_v = $&in_cm"

* A dead bias or a false operating point must not give a margin.
let op_bad = (abs(out_cm - out_target) gt 0.05) or (abs(in_cm - in_target) gt 0.05)
if op_bad
  echo "error: operating point off, output CM $&out_cm V, input CM $&in_cm V"
end

* ----------------------------------------------------------------------------
* DM loop gain
* ----------------------------------------------------------------------------
alter vbp acmag = 1
alter vbn acmag = 1
ac dec 40 1 10g
let tv = -(v(vgp) - v(vgn))/(v(gp) - v(gn))
let gain = (v(outp) - v(outn))/(v(gp) - v(gn))
set dm_voltage = $curplot

alter vbp acmag = 0
alter vbn acmag = 0
alter ibp acmag = 1
alter ibn acmag = 1
ac dec 40 1 10g
let ti = (2 + i(vbp) - i(vbn))/(i(vbn) - i(vbp))
let tv = {$dm_voltage}.tv
* double injection
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = 180/pi*ph(loop)
let gain_db = db({$dm_voltage}.gain)
let dc_gain_db = gain_db[40]
echo "dc_gain_db = $&dc_gain_db"

let n_last = length(loop_mag) - 1
if (vecmax(loop_mag) gt 1) and (loop_mag[n_last] lt 1)
  meas ac f_unity_dm when loop_mag=1 fall=last
  meas ac ph_dm find loop_ph at=$&f_unity_dm
  if ph_dm le 0
    let pm_dm_deg = 180 + ph_dm
  else
    let pm_dm_deg = ph_dm - 180
  end
  let ugf_dm_mhz = f_unity_dm/1e6
  echo "pm_dm_deg = $&pm_dm_deg"
  echo "ugf_dm_mhz = $&ugf_dm_mhz"
else
  echo "error: DM loop gain has no unity crossing"
end
alter ibp acmag = 0
alter ibn acmag = 0

* ----------------------------------------------------------------------------
* CM loop gain
* ----------------------------------------------------------------------------
alter vbc acmag = 1
ac dec 40 1 10g
let tv = -v(cms)/v(cmy)
set cm_voltage = $curplot

alter vbc acmag = 0
alter ibc acmag = 1
ac dec 40 1 10g
let ti = (1 + i(vbc))/(-i(vbc))
let tv = {$cm_voltage}.tv
* double injection
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = 180/pi*ph(loop)

let n_last = length(loop_mag) - 1
if (vecmax(loop_mag) gt 1) and (loop_mag[n_last] lt 1)
  meas ac f_unity_cm when loop_mag=1 fall=last
  meas ac ph_cm find loop_ph at=$&f_unity_cm
  if ph_cm le 0
    let pm_cm_deg = 180 + ph_cm
  else
    let pm_cm_deg = ph_cm - 180
  end
  let ugf_cm_mhz = f_unity_cm/1e6
  echo "pm_cm_deg = $&pm_cm_deg"
  echo "ugf_cm_mhz = $&ugf_cm_mhz"
else
  echo "error: CM loop gain has no unity crossing"
end
.endc
.end

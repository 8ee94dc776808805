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
* The integrators block DC, so a servo through 1 TH holds the virtual-ground
* DM at minus the output DM, by a DM current into the virtual grounds. The CM
* is left to the network, as in the modulator. A hold from each output to its
* virtual ground would tie the input CM to the output CM, and that gives a
* second, latched point with both near 0 V, which ngspice reached at ss with
* low-value passives and -20 C. At 1 Hz and above the 1 TH leaves the hold open.
bhold  herr    0     v = v(vgp) - v(vgn) + v(outp) - v(outn)
lhold  herr    hs    1e12
vhold  hs      0     0
fholdp vgp     0     vhold 1
fholdn 0       vgn   vhold 1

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
* Port nets only: the op-amp and the network are extracted, and an extracted
* cell keeps no inner net names.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={(vrefp + vrefn)/2} v(vgn)={(vrefp + vrefn)/2}
+ v(gp)={(vrefp + vrefn)/2} v(gn)={(vrefp + vrefn)/2} v(cms)={vdd/2} v(cmy)={vdd/2} v(cmg)={vdd/2}
+ v(vhalf)={vdd/2} v(vcm)={(vrefp + vrefn)/2} v(ibota)=0.6 v(xbias.ng)=0.58 v(xbias.pg)={vdd - 1}

* Convergence only: ngspice's dynamic gmin stepping divides gmin by 3 a step
* in place of 10. With the common-mode joint inside the extracted op-amp the
* default steps failed, and the fallback transient operating point never ended,
* since the 1 TH hold and boost inductors leave the loop open in a transient.
.option gminfactor=3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
let dm_loop = (tv*ti - 1)/(tv + ti + 2)
let dm_gain = {$dm_voltage}.gain
set dm_current = $curplot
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
let cm_loop = (tv*ti - 1)/(tv + ti + 2)

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
* AC results for scripts/lf_loop.py
let dm_loop_re = real({$dm_current}.dm_loop)
let dm_loop_im = imag({$dm_current}.dm_loop)
let cm_loop_re = real(cm_loop)
let cm_loop_im = imag(cm_loop)
let dm_gain_re = real({$dm_current}.dm_gain)
let dm_gain_im = imag({$dm_current}.dm_gain)
wrdata lf_loop.txt dm_loop_re dm_loop_im cm_loop_re cm_loop_im dm_gain_re dm_gain_im
.endc
.end

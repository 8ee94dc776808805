lf_loop: DM and CM loop gain of the loaded op-amp in the loop filter
* ----------------------------------------------------------------------------
* lf_loop.sp  op-amp loop stability in the network, quantizer loaded
* ----------------------------------------------------------------------------
* Run by scripts/lf_loop.py, which sets the trim codes of the loop below (the
* corner's own code from the trim search, 0 and 15) and the output reserve,
* and reads one wrdata file per code.
.include analog/adc_core.spice

* extra capacitance on each op-amp output, fF: 0 in every sign-off row; the
* script sets it from --at reserve_ff=N
.param reserve_ff = 0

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

* static pins: DAC enabled at 8 of 15 units, CDAC tracking
vhi    hi      0  {vdd}
vlo    lo      0  0

* trim pins, TRIM0 the lowest bit, set for each code by the control loop
vtr0   trim0   0  0
vtr1   trim1   0  0
vtr2   trim2   0  0
vtr3   trim3   0  0

* ----------------------------------------------------------------------------
* Bias and op-amp
* ----------------------------------------------------------------------------
xbias  vdd 0 pd vrefp vrefn vcm vhalf ibota bias_ok bias_gen
xota   vdda 0 pd ibota vhalf gp gn outp outn cms cmg ota

* ----------------------------------------------------------------------------
* Loop filter network and feedback DAC
* ----------------------------------------------------------------------------
xnet   vdd 0 inp inn vgp vgn outp outn trim0 trim1 trim2 trim3 rst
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

* ----------------------------------------------------------------------------
* Wire loads of adc_core's floorplan
* ----------------------------------------------------------------------------
* The same subcircuit as in adc_core. The virtual-ground loads sit on the
* network's side of the DM loop break (VGP, VGN), CMS on the op-amp's side of
* the CM break and CMG on the joint resistor's far end, as in adc_core.
xwota  0 outp outn vgp vgn ibota vhalf cms cmg ota_wires

* Reserve for a later layout change, 0 in sign-off
creservep outp 0 {reserve_ff*1e-15}
creserven outn 0 {reserve_ff*1e-15}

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
.csparam trim_high  = {vdd}

* ----------------------------------------------------------------------------
* Operating point guess
* ----------------------------------------------------------------------------
* Port nets only: the op-amp and the network are extracted, and an extracted
* cell keeps no inner net names. scripts/lf_loop.py first solves one operating
* point at the trim code and adds every node of it as a .nodeset before the
* control block, so that all codes and sweeps start from that point.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={(vrefp + vrefn)/2} v(vgn)={(vrefp + vrefn)/2}
+ v(gp)={(vrefp + vrefn)/2} v(gn)={(vrefp + vrefn)/2} v(cms)={vdd/2} v(cmy)={vdd/2} v(cmg)={vdd/2}
+ v(vhalf)={vdd/2} v(vcm)={(vrefp + vrefn)/2} v(ibota)=0.6 v(xbias.ng)=0.58 v(xbias.pg)={vdd - 1}

* Convergence only: ngspice's dynamic gmin stepping divides gmin by 3 a step
* in place of 10. With the common-mode joint inside the extracted op-amp the
* default steps failed, and the fallback transient operating point never ended,
* since the 1 TH hold and boost inductors leave the loop open in a transient.
.option gminfactor=3

* Each AC analysis solves its own operating point, and this keeps it as a plot
* (op beside ac), so the guard below reads the point that each sweep used.
.option keepopinfo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vgp) v(vgn) v(gp) v(gn) v(outp) v(outn) v(cms) v(cmy)
+ i(vbp) i(vbn) i(vbc) i(vdda)

* The trim codes to run, set by scripts/lf_loop.py. One ngspice run takes them all,
* so the kit's library is read once.
set lf_codes = ( 8 )

foreach code $lf_codes
  * --------------------------------------------------------------------------
  * Trim pins
  * --------------------------------------------------------------------------
  let trim_code = $code
  let trim_bit0 = trim_code - 2*floor(trim_code/2)
  let trim_bit1 = floor(trim_code/2) - 2*floor(trim_code/4)
  let trim_bit2 = floor(trim_code/4) - 2*floor(trim_code/8)
  let trim_bit3 = floor(trim_code/8)
  let trim_v0 = trim_high*trim_bit0
  let trim_v1 = trim_high*trim_bit1
  let trim_v2 = trim_high*trim_bit2
  let trim_v3 = trim_high*trim_bit3
  alter vtr0 dc = $&trim_v0
  alter vtr1 dc = $&trim_v1
  alter vtr2 dc = $&trim_v2
  alter vtr3 dc = $&trim_v3

  * --------------------------------------------------------------------------
  * DM loop gain
  * --------------------------------------------------------------------------
  * After each sweep the guard reads its operating point: a dead bias or a
  * false operating point must not give a margin.
  alter vbp acmag = 1
  alter vbn acmag = 1
  ac dec 40 1 10g
  set dm_voltage = $curplot
  setplot previous
  let idd_ota_ua = -i(vdda)*1e6
  let out_cm = (v(outp) + v(outn))/2
  let in_cm = (v(gp) + v(gn))/2
  echo "code $code dm_voltage sweep operating point: idd_ota_ua $&idd_ota_ua out_cm_v $&out_cm in_cm_v $&in_cm"
  let op_bad = (abs(out_cm - out_target) gt 0.05) or (abs(in_cm - in_target) gt 0.05)
  if op_bad
    echo "error: operating point off at code $code in the dm_voltage sweep, output CM $&out_cm V, input CM $&in_cm V"
  end
  setplot $dm_voltage
  let tv = -(v(vgp) - v(vgn))/(v(gp) - v(gn))
  let gain = (v(outp) - v(outn))/(v(gp) - v(gn))
  alter vbp acmag = 0
  alter vbn acmag = 0

  alter ibp acmag = 1
  alter ibn acmag = 1
  ac dec 40 1 10g
  set dm_current = $curplot
  setplot previous
  let idd_ota_ua = -i(vdda)*1e6
  let out_cm = (v(outp) + v(outn))/2
  let in_cm = (v(gp) + v(gn))/2
  echo "code $code dm_current sweep operating point: idd_ota_ua $&idd_ota_ua out_cm_v $&out_cm in_cm_v $&in_cm"
  let op_bad = (abs(out_cm - out_target) gt 0.05) or (abs(in_cm - in_target) gt 0.05)
  if op_bad
    echo "error: operating point off at code $code in the dm_current sweep, output CM $&out_cm V, input CM $&in_cm V"
  end
  setplot $dm_current
  let ti = (2 + i(vbp) - i(vbn))/(i(vbn) - i(vbp))
  let tv = {$dm_voltage}.tv
  * double injection
  let dm_loop = (tv*ti - 1)/(tv + ti + 2)
  let dm_gain = {$dm_voltage}.gain
  alter ibp acmag = 0
  alter ibn acmag = 0

  * --------------------------------------------------------------------------
  * CM loop gain
  * --------------------------------------------------------------------------
  alter vbc acmag = 1
  ac dec 40 1 10g
  set cm_voltage = $curplot
  setplot previous
  let idd_ota_ua = -i(vdda)*1e6
  let out_cm = (v(outp) + v(outn))/2
  let in_cm = (v(gp) + v(gn))/2
  echo "code $code cm_voltage sweep operating point: idd_ota_ua $&idd_ota_ua out_cm_v $&out_cm in_cm_v $&in_cm"
  let op_bad = (abs(out_cm - out_target) gt 0.05) or (abs(in_cm - in_target) gt 0.05)
  if op_bad
    echo "error: operating point off at code $code in the cm_voltage sweep, output CM $&out_cm V, input CM $&in_cm V"
  end
  setplot $cm_voltage
  let tv = -v(cms)/v(cmy)
  alter vbc acmag = 0

  alter ibc acmag = 1
  ac dec 40 1 10g
  set cm_current = $curplot
  setplot previous
  let idd_ota_ua = -i(vdda)*1e6
  let out_cm = (v(outp) + v(outn))/2
  let in_cm = (v(gp) + v(gn))/2
  echo "code $code cm_current sweep operating point: idd_ota_ua $&idd_ota_ua out_cm_v $&out_cm in_cm_v $&in_cm"
  let op_bad = (abs(out_cm - out_target) gt 0.05) or (abs(in_cm - in_target) gt 0.05)
  if op_bad
    echo "error: operating point off at code $code in the cm_current sweep, output CM $&out_cm V, input CM $&in_cm V"
  end
  setplot $cm_current
  let ti = (1 + i(vbc))/(-i(vbc))
  let tv = {$cm_voltage}.tv
  * double injection
  let cm_loop = (tv*ti - 1)/(tv + ti + 2)
  alter ibc acmag = 0

  * --------------------------------------------------------------------------
  * Results, one file a code, for scripts/lf_loop.py
  * --------------------------------------------------------------------------
  let dm_loop_re = real({$dm_current}.dm_loop)
  let dm_loop_im = imag({$dm_current}.dm_loop)
  let cm_loop_re = real(cm_loop)
  let cm_loop_im = imag(cm_loop)
  let dm_gain_re = real({$dm_current}.dm_gain)
  let dm_gain_im = imag({$dm_current}.dm_gain)
  wrdata lf_loop_c{$code}.txt dm_loop_re dm_loop_im cm_loop_re cm_loop_im dm_gain_re dm_gain_im
  destroy all
end
.endc
.end

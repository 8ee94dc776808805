lf_ratio: loop filter coefficient ratio with an ideal op-amp
* ----------------------------------------------------------------------------
* lf_ratio.sp  lf_net ratio k2^2/k1 at one trim code
* ----------------------------------------------------------------------------

* Trim code, 15 for the ratio row
.param code = 15

* ----------------------------------------------------------------------------
* Supplies, trim and reset
* ----------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vrst   rst     0  0
vtr0   trim0   0  {vdd*(floor(code/1) - 2*floor(code/2))}
vtr1   trim1   0  {vdd*(floor(code/2) - 2*floor(code/4))}
vtr2   trim2   0  {vdd*(floor(code/4) - 2*floor(code/8))}
vtr3   trim3   0  {vdd*(floor(code/8) - 2*floor(code/16))}

* ----------------------------------------------------------------------------
* Inputs at the reference common mode, 100 ohm a side
* ----------------------------------------------------------------------------
* The T-node's current through R_x returns through these sources, which raises
* the ratio by about 0.3%. Schematic and extraction share the offset.
vinp   sinp    0    {(vrefp + vrefn)/2}
vinn   sinn    0    {(vrefp + vrefn)/2}
rinp   sinp    inp  100
rinn   sinn    inn  100

* ----------------------------------------------------------------------------
* DAC unit ends, every unit on VREFP
* ----------------------------------------------------------------------------
* The AC stimulus rides on the references, and the response is taken against
* the unit ends, so the 50 ohm sources stay out of the ratio.
vdrp   sdp     0    dc {vrefp} ac 0.5
vdrn   sdn     0    dc {vrefn} ac 0.5 180
rdrp   sdp     dp   50
rdrn   sdn     dn   50

* ----------------------------------------------------------------------------
* Loop filter network
* ----------------------------------------------------------------------------
xnet   vdd 0 inp inn vgp vgn outp outn trim0 trim1 trim2 trim3 rst
+      dp dp dp dp dp dp dp dp dp dp dp dp dp dp dp
+      dn dn dn dn dn dn dn dn dn dn dn dn dn dn dn lf_net

* ----------------------------------------------------------------------------
* Ideal op-amp
* ----------------------------------------------------------------------------
* This differential amplifier of 1e4, with its output CM held at VDD/2, is a
* measurement fixture of the bench and no part of lf_net. A gain of 1e6 moved
* the schematic's ratio by under 0.02% but left the extracted network's DC
* run without a solution at some trim codes and corners.
vocm   ocm     0    {vdd/2}
eop    outp    ocm  vgp  vgn  0.5e4
eon    outn    ocm  vgn  vgp  0.5e4

* ----------------------------------------------------------------------------
* DC hold
* ----------------------------------------------------------------------------
* The integrators block DC, so a servo through 1 TH holds the output DM at
* zero by a DM current into the virtual grounds, which also carries the DAC's
* DC current. At the fitted frequencies the 1 TH leaves the hold open.
bhold  herr    0     v = v(vgp) - v(vgn) + v(outp) - v(outn)
rhold  herr    hl    1
lhold  hl      hs    1e12
vhold  hs      0     0
fholdp vgp     0     vhold 1
fholdn 0       vgn   vhold 1

.csparam out_target = {vdd/2}
.csparam in_target  = {(vrefp + vrefn)/2}

* The extracted network's operating point under the kit's hsa mode needs
* KLU and more than ngspice's 100 Newton steps. With the default solver the
* DC run falls back to a transient that settles off the servo's target at
* some trim codes.
.option klu itl1=500

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={(vrefp + vrefn)/2} v(vgn)={(vrefp + vrefn)/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vgp) v(vgn) v(dp) v(dn)

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let out_cm = (v(outp) + v(outn))/2
let out_dm = v(outp) - v(outn)
let in_cm = (v(vgp) + v(vgn))/2
echo "out_cm_v = $&out_cm"
echo "in_cm_v = $&in_cm"
let op_bad = (abs(out_cm - out_target) gt 0.01) or (abs(out_dm) gt 0.001) or (abs(in_cm - in_target) gt 0.05)
set op_ok = 1
if op_bad
  set op_ok = 0
  echo "error: operating point off, output CM $&out_cm V, DM $&out_dm V, input CM $&in_cm V"
end

* ----------------------------------------------------------------------------
* DAC path for scripts/lf_ratio.py
* ----------------------------------------------------------------------------
ac dec 10 20k 1meg
let hd = (v(outp) - v(outn))/(v(dp) - v(dn))
let hr = real(hd)
let hi = imag(hd)
if $op_ok
  wrdata lf_ratio.txt hr hi
end
.endc
.end

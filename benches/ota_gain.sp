ota_gain: loaded DC gain of the op-amp alone
* ----------------------------------------------------------------------------
* ota_gain.sp  op-amp open-loop DC gain, 2 pF loads
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vpd    pd      0  0
vhalf  vhalf   0  {vdd/2}
* The op-amp's bias current comes from an ideal 4 uA source, the value that
* bias_gen delivers at tt, so the gain row judges the op-amp alone; bias_gen's
* spread over the corners is in the whole-circuit benches.
iib    vdd     ib 4u
vcm    cm      0  {(vrefp + vrefn)/2}

* ----------------------------------------------------------------------------
* Op-amp and loads
* ----------------------------------------------------------------------------
* The network loads the outputs through capacitors only, so at DC the op-amp
* sees its own CM sense legs; 2 pF stands for the quantizer and the wiring.
xota   vdd 0 pd ib vhalf inp inn outp outn cms cmg ota
xrbc   cms     cmg  0  sky130_fd_pr__res_high_po_1p41 l=1.85
cloadp outp    0  2p
cloadn outn    0  2p

* ----------------------------------------------------------------------------
* DM hold and test input
* ----------------------------------------------------------------------------
* A servo through 1 TH holds the output DM at zero at DC and is open at 1 Hz.
* The input CM stays at the loop filter's 0.9 V.
* Keep rhold in the loop. Without it the error source and the inductor form a
* loop of voltage sources at DC, and the operating point of the extracted
* op-amp, with its sense legs in segments, failed every gmin and source step.
bhold  hdrv    0     v = v(outp) - v(outn)
rhold  hdrv    herr  1
lhold  herr    hs    1e12
vhold  hs      0     0
hinp   inp_h   cm    vhold -1
hinn   inn_h   cm    vhold  1
vinp   inp     inp_h dc 0 ac 0.5
vinn   inn     inn_h dc 0 ac 0.5 180

.csparam out_target = {vdd/2}

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cms)={vdd/2} v(cmg)={vdd/2}

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let out_cm = (v(outp) + v(outn))/2
let out_dm = v(outp) - v(outn)
echo "out_cm_v = $&out_cm"
let op_bad = (abs(out_cm - out_target) gt 0.05) or (abs(out_dm) gt 0.001)
set op_ok = 1
if op_bad
  set op_ok = 0
  echo "error: operating point off, output CM $&out_cm V, DM $&out_dm V"
end

* ----------------------------------------------------------------------------
* Gain at 1 Hz
* ----------------------------------------------------------------------------
ac dec 10 1 10
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_1hz find gain at=1
if $op_ok
  echo "dc_gain_db = $&gain_1hz"
end
.endc
.end

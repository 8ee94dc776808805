bias_start: supply ramp with PD low, then a power-down pulse
* ----------------------------------------------------------------------------
* bias_start.sp  bias_gen start-up, bias-ready and power-down testbench
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Targets
* ---------------------------------------------------------------------------
* VCM and VHALF are held to 1% of their design values. The bias current is
* held to a window (2.5 to 6.5 uA) that covers the process and temperature
* spread of the constant-gm current but excludes a core stuck near zero.
.param t_ramp   = 1u
.param t_pd_on  = 3u
.param t_pd_off = 4.5u
.csparam vcm_target   = {(vrefp+vrefn)/2}
.csparam vhalf_target = {vdd/2}
.csparam ib_low       = 2.5e-6
.csparam ib_high      = 6.5e-6
.csparam t_pd_on      = {t_pd_on}
.csparam t_pd_off     = {t_pd_off}

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
VDDB  VDDB 0 pwl(0 0 {t_ramp} {vdd})
VDDA  VDDA 0 pwl(0 0 {t_ramp} {vdd})
VPD   PDS  0 pwl(0 0 {t_pd_on} 0 {t_pd_on+0.2n} {vdd} {t_pd_off} {vdd} {t_pd_off+0.2n} 0)
RPD   PDS  PD 50
VRP   RPS  0 {vrefp}
VRN   RNS  0 {vrefn}
RRP   RPS  VREFP 50
RRN   RNS  VREFN 50

* ---------------------------------------------------------------------------
* Device under test and its ota load
* ---------------------------------------------------------------------------
XBIAS VDDB 0 PD VREFP VREFN VCM VHALF IBO BIAS_OK bias_gen
VIB   IBO  IBA 0
VINP  SI   0 {(vrefp+vrefn)/2}
RINP  SI   INP 100
RINN  SI   INN 100
XOTA  VDDA 0 PD IBA VHALF INP INN OUTP OUTN CMS CMG ota
XRB   CMS  CMG  0 sky130_fd_pr__res_high_po_1p41 l=1.85
XLOG  BIAS_OK 0 0 VDDB VDDB OKL sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vcm) v(vhalf) v(bias_ok) i(vib) i(vddb) i(vrp) i(vrn) v(vddb)
save @m.xbias.xs1.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
tran 2n 6u

* ---------------------------------------------------------------------------
* Ramp figures
* ---------------------------------------------------------------------------
let vcm_ok   = abs(v(vcm)/vcm_target - 1) le 0.01
let vhalf_ok = abs(v(vhalf)/vhalf_target - 1) le 0.01
let ib_ok    = (i(vib) ge ib_low) and (i(vib) le ib_high)
let rdy_ok   = v(bias_ok) ge v(vddb)/2
let all_ok   = (vcm_ok and vhalf_ok and ib_ok and rdy_ok) or (time ge t_pd_on)
let pre_ok   = rdy_ok or (time ge t_pd_on)
let t_a = t_pd_on - 0.2u
let t_b = t_pd_on - 1n
meas tran t_all  when all_ok=0.5 rise=last
meas tran t_rdy  when pre_ok=0.5 rise=last
meas tran ib_set avg i(vib)  from=$&t_a to=$&t_pd_on
meas tran idd_on avg i(vddb) from=$&t_a to=$&t_pd_on
meas tran ok_end find all_ok at=$&t_b
if ok_end gt 0.5
  let startup_us = t_all*1e6
  let bias_ok_us = t_rdy*1e6
  let ib_ua = ib_set*1e6
  let idd_ua = -idd_on*1e6
  echo "startup_us = $&startup_us"
  echo "bias_ok_us = $&bias_ok_us"
  echo "ib_ua = $&ib_ua"
  echo "idd_bias_ua = $&idd_ua"
else
  echo "note: no start-up time, since a bias never settled in its window or BIAS_OK never rose"
end

* Every bias in its fixed window with BIAS_OK high just before power-down, so
* a core stuck at zero current reads 0 here
let biases_ready = ok_end gt 0.5
echo "biases_ready = $&biases_ready"

* ---------------------------------------------------------------------------
* Start-up device current
* ---------------------------------------------------------------------------
* XS1 drain current against the XN1 branch current, both averaged over the
* last 0.2 us before power-down. The names are preset to a sentinel because a
* failed measure keeps the old value.
let is1_avg   = 1e30
let icore_avg = 1e30
meas tran is1_avg   avg @m.xbias.xs1.msky130_fd_pr__nfet_01v8[id] from=$&t_a to=$&t_pd_on
meas tran icore_avg avg @m.xbias.xn1.msky130_fd_pr__nfet_01v8[id] from=$&t_a to=$&t_pd_on
* A window past the end of the run averages nothing and reads zero
let t_end = time[length(time) - 1]
let measured = (abs(is1_avg) lt 1e29) and (abs(icore_avg) lt 1e29) and (t_pd_on lt t_end)
if (ok_end gt 0.5) and (measured gt 0.5)
  if icore_avg gt 1e-7
    let is1_na   = abs(is1_avg)*1e9
    let icore_ua = icore_avg*1e6
    let startup_current_pct = 100*abs(is1_avg)/icore_avg
    echo "startup_device_na = $&is1_na"
    echo "core_current_ua = $&icore_ua"
    echo "startup_current_pct = $&startup_current_pct"
  else
    echo "note: no start-up current share, since the core current is below 0.1 uA"
  end
else
  echo "note: no start-up current share, since BIAS_OK never rose or a measure failed"
end

* ---------------------------------------------------------------------------
* Power-down figures
* ---------------------------------------------------------------------------
let t_c = t_pd_off - 0.2u
let v_mid = vhalf_target
meas tran ipd avg i(vddb) from=$&t_c to=$&t_pd_off
meas tran irp avg i(vrp)  from=$&t_c to=$&t_pd_off
meas tran ok_after max v(bias_ok) from=$&t_pd_off
let ipd_na = -(ipd+irp)*1e9
echo "ipd_bias_na = $&ipd_na"
if ok_after gt v_mid
  meas tran t_wake when v(bias_ok)=$&v_mid rise=1 from=$&t_pd_off
  let wake_ok_us = (t_wake-t_pd_off)*1e6
  echo "pd_release_us = $&wake_ok_us"
end
rusage time
.endc
.end

quantizer: SAR quantizer with RTL logic against the quantizer equation
* ----------------------------------------------------------------------------
* quantizer.sp  sar_cdac, comparator and adc_ctrl_rtl over ten samples
* ----------------------------------------------------------------------------
* Each sample's OUT is chosen from the code of the sample before, which the
* logic itself produced. Expected codes (from 8 after reset):
*
*   sample   OUT (mV)   c_prev   OUT - k0 term (mV)   code
*   0           0        8          -25                7
*   1         128        7          153               11    3 mV above a threshold
*   2         122       11          -53                6    3 mV below a threshold
*   3        -300        6         -225                3
*   4        -300        3          -75                6    k0 term moves the code
*   5         420        6          495               15
*   6        -400       15         -775                0
*   7        -222        0          153               11
*   8         173       11           -2                7    2 mV below mid-scale
*   9         -23        7            2                8    2 mV above mid-scale

.include rtl/adc_ctrl_rtl.spice

* ----------------------------------------------------------------------------
* Supplies, references and clock
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vrp    vrp_s  0  {vrefp}
rrp    vrp_s  vrefp  50
vrn    vrn_s  0  {vrefn}
rrn    vrn_s  vrefn  50
vcm    vcm_s  0  0.9
rcm    vcm_s  vcm  5k

vclk   clk_s  0  pulse(0 {vdd} 1n 0.2n 0.2n 7.6125n 15.625n)
rclk   clk_s  clk  50
vpd    pd     0  0
* BIAS_OK rises after the supply, as the power-on reset from bias_gen does
vbias  bias_ok 0 pwl(0 0 30n 0 30.2n {vdd})

* ----------------------------------------------------------------------------
* Op-amp output stand-in, 300 ohm a side about VDD/2
* ----------------------------------------------------------------------------
* Levels step 157 ns after each edge 0, while the array tracks.
.param t0 = 330n
voutp  outp_s 0  pwl(0 {vdd/2}
+ {t0}        {vdd/2}           {t0 + 0.5n}    {vdd/2 + 0.064}
+ {t0 + 250n} {vdd/2 + 0.064}   {t0 + 250.5n}  {vdd/2 + 0.061}
+ {t0 + 500n} {vdd/2 + 0.061}   {t0 + 500.5n}  {vdd/2 - 0.150}
+ {t0 + 1000n} {vdd/2 - 0.150}  {t0 + 1000.5n} {vdd/2 + 0.210}
+ {t0 + 1250n} {vdd/2 + 0.210}  {t0 + 1250.5n} {vdd/2 - 0.200}
+ {t0 + 1500n} {vdd/2 - 0.200}  {t0 + 1500.5n} {vdd/2 - 0.111}
+ {t0 + 1750n} {vdd/2 - 0.111}  {t0 + 1750.5n} {vdd/2 + 0.0865}
+ {t0 + 2000n} {vdd/2 + 0.0865} {t0 + 2000.5n} {vdd/2 - 0.0115})
voutn  outn_s 0  pwl(0 {vdd/2}
+ {t0}        {vdd/2}           {t0 + 0.5n}    {vdd/2 - 0.064}
+ {t0 + 250n} {vdd/2 - 0.064}   {t0 + 250.5n}  {vdd/2 - 0.061}
+ {t0 + 500n} {vdd/2 - 0.061}   {t0 + 500.5n}  {vdd/2 + 0.150}
+ {t0 + 1000n} {vdd/2 + 0.150}  {t0 + 1000.5n} {vdd/2 - 0.210}
+ {t0 + 1250n} {vdd/2 - 0.210}  {t0 + 1250.5n} {vdd/2 + 0.200}
+ {t0 + 1500n} {vdd/2 + 0.200}  {t0 + 1500.5n} {vdd/2 + 0.111}
+ {t0 + 1750n} {vdd/2 + 0.111}  {t0 + 1750.5n} {vdd/2 - 0.0865}
+ {t0 + 2000n} {vdd/2 - 0.0865} {t0 + 2000.5n} {vdd/2 + 0.0115})
routp  outp_s outp 300
routn  outn_s outn 300

* ----------------------------------------------------------------------------
* Quantizer
* ----------------------------------------------------------------------------
* The array inverts, so TOPN goes to the comparator's INP.
xcdac  vdd 0 vrefp vrefn vcm outp outn topp topn track toprst
+ b3 b2 b1 b0 dout3 dout2 dout1 dout0 sar_cdac
xcmp   vdd 0 clkc topn topp comp compn comparator
xlogic vdd 0 clk pd bias_ok comp
+ toprst track clkc b3 b2 b1 b0 dout3 dout2 dout1 dout0 strobe dac_en rst_int
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 adc_ctrl_rtl

* Loads, an inverter as the input of each next stage
xlt0   t0      0 0 vdd vdd nt0   sky130_fd_sc_hd__inv_1
xlt1   t1      0 0 vdd vdd nt1   sky130_fd_sc_hd__inv_1
xlt2   t2      0 0 vdd vdd nt2   sky130_fd_sc_hd__inv_1
xlt3   t3      0 0 vdd vdd nt3   sky130_fd_sc_hd__inv_1
xlt4   t4      0 0 vdd vdd nt4   sky130_fd_sc_hd__inv_1
xlt5   t5      0 0 vdd vdd nt5   sky130_fd_sc_hd__inv_1
xlt6   t6      0 0 vdd vdd nt6   sky130_fd_sc_hd__inv_1
xlt7   t7      0 0 vdd vdd nt7   sky130_fd_sc_hd__inv_1
xlt8   t8      0 0 vdd vdd nt8   sky130_fd_sc_hd__inv_1
xlt9   t9      0 0 vdd vdd nt9   sky130_fd_sc_hd__inv_1
xlt10  t10     0 0 vdd vdd nt10  sky130_fd_sc_hd__inv_1
xlt11  t11     0 0 vdd vdd nt11  sky130_fd_sc_hd__inv_1
xlt12  t12     0 0 vdd vdd nt12  sky130_fd_sc_hd__inv_1
xlt13  t13     0 0 vdd vdd nt13  sky130_fd_sc_hd__inv_1
xlt14  t14     0 0 vdd vdd nt14  sky130_fd_sc_hd__inv_1
xlen   dac_en  0 0 vdd vdd nen   sky130_fd_sc_hd__inv_1
xlrst  rst_int 0 0 vdd vdd nrst  sky130_fd_sc_hd__inv_1
xlstb  strobe  0 0 vdd vdd nstb  sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(toprst) v(dout3) v(dout2) v(dout1) v(dout0) v(outp_s) v(outn_s) v(vrp_s) v(vrn_s)
tran 0.1n 2700n
let out = v(outp_s) - v(outn_s)
let vref = v(vrp_s) - v(vrn_s)
meas tran vr find vref at=1n
meas tran supply find v(vdd) at=1n
let half = supply/2

* Code of each sample, read 150 ns after its edge 0, against the equation with
* the code the logic produced before it
let errors = 0
let c_prev = 8
let n = 0
repeat 10
  let rank = n + 1
  meas tran t_sample when v(toprst)=0.9 fall=$&rank
  meas tran level find out at=$&t_sample
  let t_read = t_sample + 150n
  meas tran d3 find v(dout3) at=$&t_read
  meas tran d2 find v(dout2) at=$&t_read
  meas tran d1 find v(dout1) at=$&t_read
  meas tran d0 find v(dout0) at=$&t_read
  let code = 8*(d3 gt half) + 4*(d2 gt half) + 2*(d1 gt half) + (d0 gt half)
  let residue = level - (2*c_prev - 15)/32*vr
  let expect = 0
  let j = 1
  repeat 15
    let expect = expect + (residue gt (j - 8)/16*vr)
    let j = j + 1
  end
  let errors = errors + (code ne expect)
  echo "code_$&n = $&code"
  echo "expected_$&n = $&expect"
  let c_prev = code
  let n = n + 1
end
echo "code_errors = $&errors"
rusage time
.endc
.end

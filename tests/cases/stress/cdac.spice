* ----------------------------------------------------------------------------
* cdac.spice  reduced sar_cdac for the stress measurement tests
* ----------------------------------------------------------------------------

.subckt sar_cdac VDD VSS OUTP TRACK HOLD VREF
xboot VDD VSS TRACK OUTP GATEP boot_switch
xmt  BP GATEP OUTP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tracking
xmr  BP HOLD  VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcu  TOP BP sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
.ends sar_cdac

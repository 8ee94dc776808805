* ----------------------------------------------------------------------------
* switch.spice  reduced boot_switch for the stress measurement tests
* ----------------------------------------------------------------------------

.subckt boot_switch VDD VSS TRACK IN GATE
xmn1 GATE VDD NG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 NG TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 GATE X CT CT sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb CT IN sky130_fd_pr__cap_mim_m3_1 w=15 l=15
cpg GATE VSS 5f
.ends boot_switch

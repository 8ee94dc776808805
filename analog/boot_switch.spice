* ----------------------------------------------------------------------------
* boot_switch.spice  bootstrapped gate driver for the tracking switches
* ----------------------------------------------------------------------------
* GATE sits at IN + VDD while TRACK is high and at VSS otherwise. The
* switches themselves are placed in sar_cdac and share GATE.
*
* In the on phase GATE and CT reach about IN + VDD (up to 3.3 V at ff_hot).
* Every device keeps its gate-source voltage within VDD, but the cascode MNG1
* and the body of MPC/MPS see up to 2.3 V drain to source. This is accepted
* for the first cut and must be checked against the kit's rating later.

.subckt boot_switch VDD VSS TRACK IN GATE

* Phase inverter
xtrackb TRACK VSS VSS VDD VDD TRACKB sky130_fd_sc_hd__inv_1

* Boost capacitor, about 460 fF, ten times the gate load of the switches
xcb CT CB sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Precharge to VDD while TRACK is low
* MPC: body on CT so that its junction stays off when CT rises above VDD
xmnq CB TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc CT GATE VDD CT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate pull-down with cascode, so that no device sees IN + VDD across it alone
xmng1 GATE VDD NG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmng2 NG TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Charge transfer to GATE, MPS controlled through X
* MPS is high-Vt because it holds the whole of VDD off in hold and in
* power-down. A regular pfet of this size leaks 75 nA at ff_hot.
xmps GATE X CT CT sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpx X TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* X follows CB in the on phase
* MNXT starts the turn-on from the precharged state, MNXG then holds X at CB
* above the level that MNXT can pass.
xmnxt X TRACK CB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnxg X GATE CB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Input sense, lifts CB to IN
xmnin CB GATE IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire and plate estimates
* Labelled estimates, bottom plate of the MIM to substrate and local routing
cpcb CB VSS 20f
cpgate GATE VSS 5f

.ends boot_switch

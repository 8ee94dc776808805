* ----------------------------------------------------------------------------
* boot_switch.spice  bootstrapped gate driver for the tracking switches
* ----------------------------------------------------------------------------
* GATE sits at IN + VDD while TRACK is high and at VSS otherwise. The
* switches themselves are placed in sar_cdac and share GATE.
*
* GATE and CT reach about IN + VDD (3.3 V at ff_hot), and every device keeps
* its gate, drain and source within VDD of each other in both phases and
* both edges. The order of the edges is what keeps it so. On turn-on, CB is
* held at VSS until GATE has taken its charge from CT, then released to IN.
* On turn-off, X stays at CB, so MPS keeps GATE with CT while CB falls, and
* the pull-down takes GATE to CB rather than to VSS.
*
* GATE is off 0.8 ns after TRACK falls at ff_hot, 1.1 ns at tt and 1.8 ns at
* ss_cold (stress bench, sign-off run of commit 0140747), within the
* non-overlap delay of sar_cdac.

.subckt boot_switch VDD VSS TRACK IN GATE

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* TRACKB turns the pull-down off before TRACKI starts the boost. QB keeps CB
* at VSS for two delay cells after TRACKI, which outlasts the first rise of
* GATE at every corner, and releases it as late after turn-off. TRACKB is an
* inv_2 so that the turn-off starts within 0.5 ns at ss_cold.
xtrackb  TRACK   VSS VSS VDD VDD TRACKB  sky130_fd_sc_hd__inv_2
xtracki  TRACKB  VSS VSS VDD VDD TRACKI  sky130_fd_sc_hd__inv_1
xtrackd1 TRACKI  VSS VSS VDD VDD TRACKD1 sky130_fd_sc_hd__dlygate4sd3_1
xtrackd2 TRACKD1 VSS VSS VDD VDD TRACKD2 sky130_fd_sc_hd__dlygate4sd3_1
xqb      TRACKD2 VSS VSS VDD VDD QB      sky130_fd_sc_hd__inv_1

* Edge-rate loads, 20 to 55 fF
* A lightly loaded cell output overshoots its rail by 60 to 140 mV when its
* input edge is fast. These loads keep the overshoot on the gates of the
* switch devices within 20 mV.
xctb     TRACKB  VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcti     TRACKI  VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcqb     QB      VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ----------------------------------------------------------------------------
* Boost capacitor and precharge
* ----------------------------------------------------------------------------
* About 460 fF, ten times the gate load of the switches
xcb  CT CB sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* MNQ is small so that CB falls no faster than GATE can follow on turn-off:
* at 2 um GATE lagged CB by up to 2.04 V (MNXG gate to source, ff_hot).
* MNQD holds CB near VSS against the charge that MPS draws from CT on
* turn-on, which would otherwise pull CB and X below VSS. 8 um: at 6 um, with
* MPS at 3 um, MNQD saw 22 mV over the supply from gate to drain at turn-on
* (ss, 1.98 V, 85 C).
xmnq  CB TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmnqd CB QB     VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* MPC: body on CT so that its junction stays off when CT rises above VDD
xmpc  CT GATE   VDD CT  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Gate pull-down
* ----------------------------------------------------------------------------
* The cascode MNG1 discharges GATE into CB, which never lies more than VDD
* below GATE. The keeper MPK holds NG at VDD while tracking, so MNG1 sees only
* GATE - VDD (about IN) across it. MPK is high-Vt for the power-down leakage.
xmng1 GATE VDD    NG  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xmng2 NG   TRACKB CB  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmpk  NG   TRACKB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NG load, about 20 fF
* It keeps NG within 20 mV of its rails while GATE and TRACKB move.
xcng  NG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ----------------------------------------------------------------------------
* Charge transfer
* ----------------------------------------------------------------------------
* MPS is high-Vt because it holds the whole of VDD off in hold and in
* power-down. It is wide so that GATE follows CT down on turn-off; at 2 um,
* with the inv_2 on TRACKB, GATE lagged CB by 1.66 V at ss_cold.
xmps  GATE X    CT  CT  sky130_fd_pr__pfet_01v8_hvt w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* MPX lifts X to VDD only once GATE has fallen, which turns MPS off after
* the turn-off and not before.
xmpx  X    GATE VDD VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* X load, about 10 fF
* Unloaded, X rose 21 mV over the supply at the end of the turn-off (ff_hot);
* 20 fF held it but slowed X enough to lift GATE - CB at ss_cold.
xcx   X    VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* X follows CB in the on phase
* MNXT starts the turn-on against MPX, MNXG then holds X at CB above the
* level that MNXT can pass.
xmnxt X    TRACKI CB  VSS sky130_fd_pr__nfet_01v8   w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
xmnxg X    GATE   CB  VSS sky130_fd_pr__nfet_01v8   w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* Input sense, lifts CB to IN
* Narrow so that the boost is slow enough for the plates to reach IN before
* GATE is fully boosted.
xmnin CB   GATE   IN  VSS sky130_fd_pr__nfet_01v8   w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Wire and plate estimates
* ----------------------------------------------------------------------------
* Labelled estimates, bottom plate of the MIM to substrate and local routing
cpcb CB   VSS 20f
cpgate GATE VSS 5f

.ends boot_switch

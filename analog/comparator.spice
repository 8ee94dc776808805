* ----------------------------------------------------------------------------
* comparator.spice  StrongARM comparator with NOR set-reset latch
* ----------------------------------------------------------------------------

.subckt comparator VDD VSS CLKC INP INN OUTP OUTN

* Tail switch
* Weak on purpose. The drain nodes then fall over about 1 ns, so the input pair
* integrates the input before the cross-coupled pair regenerates. A strong tail
* empties them in 0.15 ns and leaves small inputs to the latch loads.
xmtail TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Input pair
* 2 x 4 um x 0.5 um per side, so that the pair alone gives about 3 mV of offset
* sigma. Two fingers each to keep the drain nodes small.
xmin1a DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin1b DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin2a DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin2b DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cross-coupled pair
* XN falls when INP is above INN.
xmn1 XN XP DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 XP XN DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Precharge while CLKC is low
xmr1 XN CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 XP CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3 DP CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4 DN CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output latch
* XN and XP each drive one inverter, so that their loads never depend on the
* latch state. A latch on XN and XP directly gives the comparator a memory of
* its last decision of about 2 mV. Both inverter outputs are low during
* precharge, which holds the latch.
xinvn XN   VSS VSS VDD VDD SETP sky130_fd_sc_hd__inv_1
xinvp XP   VSS VSS VDD VDD SETN sky130_fd_sc_hd__inv_1
xset  SETN OUTN VSS VSS VDD VDD OUTP sky130_fd_sc_hd__nor2_1
xrst  SETP OUTP VSS VSS VDD VDD OUTN sky130_fd_sc_hd__nor2_1

.ends comparator

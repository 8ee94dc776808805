* ----------------------------------------------------------------------------
* comparator.spice  StrongARM comparator with NAND set-reset latch
* ----------------------------------------------------------------------------

.subckt comparator VDD VSS CLKC INP INN OUTP OUTN

* Tail switch
xmtail TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* Both XN and XP are high during precharge, which holds the latch.
xset XN OUTN VSS VSS VDD VDD OUTP sky130_fd_sc_hd__nand2_1
xrst XP OUTP VSS VSS VDD VDD OUTN sky130_fd_sc_hd__nand2_1

.ends comparator

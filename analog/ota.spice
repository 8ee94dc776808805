* ----------------------------------------------------------------------------
* ota.spice  fully differential two-stage Miller op-amp
* ----------------------------------------------------------------------------
*
* IB     bias current input, about 4 uA sourced by bias_gen into the diode XB0
*        (constant-gm, so gm of the input pair tracks 1/R of res_high_po)
* VHALF  output common-mode reference, VDD/2
* PD     high turns every current off, outputs float
* CMS    output common-mode sense
* CMG    gate of the CMFB pair, joined to CMS outside the cell

.subckt ota VDD VSS PD IB VHALF INP INN OUTP OUTN CMS CMG

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XPDI  PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1
XPD0  IB   PD  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1  VBP  PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2  VBC  PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------
* unit: nfet_01v8 W=8 L=1 per 4 uA, 0.5 uA/um keeps the tail above 0.15 V at ss_cold
XB0   IB   IB  VSS VSS sky130_fd_pr__nfet_01v8 w=8  l=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
XB1   TAIL IB  VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=129.2 ps=129.2
XB2   TLC  IB  VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28  as=9.28  pd=64.58 ps=64.58
XB3   VBP  IB  VSS VSS sky130_fd_pr__nfet_01v8 w=8  l=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
* second-stage current sources, 10x the 4 uA diode
XB4   VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8  l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58
XB5   OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
XB6   OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
* regular-Vt pair at the core's density (0.25 uA/um) so gm1 follows the bias
XM1   S1P  INP TAIL VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=129.2 ps=129.2
XM2   S1N  INN TAIL VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=129.2 ps=129.2
* Each load is split. The fixed half mirrors XB4 (8 uA), and only the other
* half takes its gate from the CMFB diode XC3 (ratio 1). That halves the CM
* loop's gain and the gate load on VBC, so the CM crossover falls to about
* 9 MHz, below the output pole that the network's capacitors set for CM.
XM3   S1P  VBC VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4   S1N  VBC VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM7   S1P  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM8   S1N  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------------------
* Second stage and compensation
* ---------------------------------------------------------------------------
XM5   OUTP S1P VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM6   OUTN S1N VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Miller capacitor and nulling resistor, zero pushed into the left half-plane
* The resistors are fixed-width models (the names Magic extracts). 1.41 um
* bodies, wider than the 0.35 um of the sense legs, since they are short.
XCC1  S1P  ZP  sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XCC2  S1N  ZN  sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
XRZ1  ZP   OUTP VSS sky130_fd_pr__res_high_po_1p41 l=20.19
XRZ2  ZN   OUTN VSS sky130_fd_pr__res_high_po_1p41 l=20.19

* ---------------------------------------------------------------------------
* Common-mode feedback
* ---------------------------------------------------------------------------
* resistive sense, bypassed so the sense adds no pole
* 0.35 um, the narrowest fixed width, keeps each 400 um leg in one body
XRS1  OUTP CMS VSS sky130_fd_pr__res_high_po_0p35 l=400
XRS2  OUTN CMS VSS sky130_fd_pr__res_high_po_0p35 l=400
XCS1  OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCS2  OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* low-Vt pair, its tail sits near 0.2 V with VHALF at 0.81 V
* CMS reaches the pair's gate CMG through a resistor outside the cell, so a
* testbench can break the CM loop between two ports of the drawn op-amp.
XC1   VBC  CMG   TLC VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XC2   VDD  VHALF TLC VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XC3   VBC  VBC   VDD VDD sky130_fd_pr__pfet_01v8    w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends ota

* ----------------------------------------------------------------------------
* lf_net.spice  single-amplifier resonator network with trim and reset
* ----------------------------------------------------------------------------

* res_unit is drawn inside lf_net, in the same resistor array as R_in, R_x
* and R_T, so its subcircuit lives here and is not a cell of its own.
* Wiring, plate and well capacitance comes from the extraction of the drawn
* cell, so this netlist holds kit devices only.

* ----------------------------------------------------------------------------
* res_unit  640 kohm feedback DAC unit resistor
* ----------------------------------------------------------------------------
* Sixteen 40 kohm segments in series, each the same res_high_po_0p35 segment
* as R_in, R_x and R_T, so that every network resistor tracks. The kit lumps the
* substrate capacitance at the two ends of a device, and the segmentation
* spreads it along the unit so that its RC delay is simulated.
.subckt res_unit A B VSS
xr0  A   n1  VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr1  n1  n2  VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr2  n2  n3  VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr3  n3  n4  VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr4  n4  n5  VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr5  n5  n6  VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr6  n6  n7  VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr7  n7  n8  VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr8  n8  n9  VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr9  n9  n10 VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr10 n10 n11 VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr11 n11 n12 VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr12 n12 n13 VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr13 n13 n14 VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr14 n14 n15 VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xr15 n15 B   VSS sky130_fd_pr__res_high_po_0p35 l=39.23
.ends res_unit

.subckt lf_net VDD VSS INP INN VGP VGN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 RST
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14

* ----------------------------------------------------------------------------
* Gate drive for trim and reset
* ----------------------------------------------------------------------------
xtinv0a TRIM0  VSS VSS VDD VDD trimb0 sky130_fd_sc_hd__inv_1
xtinv0b trimb0 VSS VSS VDD VDD b0     sky130_fd_sc_hd__inv_1
xtinv1a TRIM1  VSS VSS VDD VDD trimb1 sky130_fd_sc_hd__inv_1
xtinv1b trimb1 VSS VSS VDD VDD b1     sky130_fd_sc_hd__inv_1
xtinv2a TRIM2  VSS VSS VDD VDD trimb2 sky130_fd_sc_hd__inv_1
xtinv2b trimb2 VSS VSS VDD VDD b2     sky130_fd_sc_hd__inv_1
xtinv3a TRIM3  VSS VSS VDD VDD tb8    sky130_fd_sc_hd__inv_1
xtinv3b tb8    VSS VSS VDD VDD t8     sky130_fd_sc_hd__inv_1
xrinva  RST    VSS VSS VDD VDD rstb   sky130_fd_sc_hd__inv_2
xrinvb  rstb   VSS VSS VDD VDD rsti   sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Thermometer decoder
* ----------------------------------------------------------------------------
* t(i) is high for code >= i. Each level splits the one above with the next
* lower bit: t(2k+1) = t(2k+2) or (t(2k) and b0), and likewise for b1 and b2.
* The levels are static, so the smallest cells drive every switch gate.
xdt4    b2  t8  VSS VSS VDD VDD t4  sky130_fd_sc_hd__or2_1
xdt12   b2  t8  VSS VSS VDD VDD t12 sky130_fd_sc_hd__and2_1
xdt2    b1  t4  VSS VSS VDD VDD t2  sky130_fd_sc_hd__or2_1
xdt6    t4  b1  t8  VSS VSS VDD VDD t6  sky130_fd_sc_hd__a21o_1
xdt10   t8  b1  t12 VSS VSS VDD VDD t10 sky130_fd_sc_hd__a21o_1
xdt14   b1  t12 VSS VSS VDD VDD t14 sky130_fd_sc_hd__and2_1
xdt1    b0  t2  VSS VSS VDD VDD t1  sky130_fd_sc_hd__or2_1
xdt3    t2  b0  t4  VSS VSS VDD VDD t3  sky130_fd_sc_hd__a21o_1
xdt5    t4  b0  t6  VSS VSS VDD VDD t5  sky130_fd_sc_hd__a21o_1
xdt7    t6  b0  t8  VSS VSS VDD VDD t7  sky130_fd_sc_hd__a21o_1
xdt9    t8  b0  t10 VSS VSS VDD VDD t9  sky130_fd_sc_hd__a21o_1
xdt11   t10 b0  t12 VSS VSS VDD VDD t11 sky130_fd_sc_hd__a21o_1
xdt13   t12 b0  t14 VSS VSS VDD VDD t13 sky130_fd_sc_hd__a21o_1
xdt15   b0  t14 VSS VSS VDD VDD t15 sky130_fd_sc_hd__and2_1
xdi1    t1   VSS VSS VDD VDD tb1   sky130_fd_sc_hd__inv_1
xdi2    t2   VSS VSS VDD VDD tb2   sky130_fd_sc_hd__inv_1
xdi3    t3   VSS VSS VDD VDD tb3   sky130_fd_sc_hd__inv_1
xdi4    t4   VSS VSS VDD VDD tb4   sky130_fd_sc_hd__inv_1
xdi5    t5   VSS VSS VDD VDD tb5   sky130_fd_sc_hd__inv_1
xdi6    t6   VSS VSS VDD VDD tb6   sky130_fd_sc_hd__inv_1
xdi7    t7   VSS VSS VDD VDD tb7   sky130_fd_sc_hd__inv_1
xdi9    t9   VSS VSS VDD VDD tb9   sky130_fd_sc_hd__inv_1
xdi10   t10  VSS VSS VDD VDD tb10  sky130_fd_sc_hd__inv_1
xdi11   t11  VSS VSS VDD VDD tb11  sky130_fd_sc_hd__inv_1
xdi12   t12  VSS VSS VDD VDD tb12  sky130_fd_sc_hd__inv_1
xdi13   t13  VSS VSS VDD VDD tb13  sky130_fd_sc_hd__inv_1
xdi14   t14  VSS VSS VDD VDD tb14  sky130_fd_sc_hd__inv_1
xdi15   t15  VSS VSS VDD VDD tb15  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Resistors, VGP side
* ----------------------------------------------------------------------------
* Every resistor is made of the same 40 kohm segment: R_in = 1, R_x = 2/3
* and R_T = 5/3 segments, which puts R_p = R_T || R_x at 19.05 kohm.
* Each segment is written with the fixed-width model res_high_po_0p35, the
* name under which Magic extracts a 0.35 um body, so that schematic and
* extraction simulate one resistor. 0.35 um, the narrowest fixed width, keeps
* a segment 39 um long; its matching shows in the k rows' mismatch samples.
xrinp      INP      VGP      VSS sky130_fd_pr__res_high_po_0p35 l=39.23  $ R_in 40k
xrxpa      INN      rxp1     VSS sky130_fd_pr__res_high_po_0p35 l=39.23  $ R_x 80k || 40k
xrxpb      rxp1     XP       VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xrxpc      INN      XP       VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xrtpa      XP       rtp1     VSS sky130_fd_pr__res_high_po_0p35 l=39.23  $ R_T 40k + 80k || 40k
xrtpb      rtp1     rtp2     VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xrtpc      rtp2     XM       VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xrtpd      rtp1     XM       VSS sky130_fd_pr__res_high_po_0p35 l=39.23

* ----------------------------------------------------------------------------
* DAC unit resistors, VGP side
* ----------------------------------------------------------------------------
xrup0   DP0   VGP VSS res_unit
xrup1   DP1   VGP VSS res_unit
xrup2   DP2   VGP VSS res_unit
xrup3   DP3   VGP VSS res_unit
xrup4   DP4   VGP VSS res_unit
xrup5   DP5   VGP VSS res_unit
xrup6   DP6   VGP VSS res_unit
xrup7   DP7   VGP VSS res_unit
xrup8   DP8   VGP VSS res_unit
xrup9   DP9   VGP VSS res_unit
xrup10  DP10  VGP VSS res_unit
xrup11  DP11  VGP VSS res_unit
xrup12  DP12  VGP VSS res_unit
xrup13  DP13  VGP VSS res_unit
xrup14  DP14  VGP VSS res_unit

* ----------------------------------------------------------------------------
* Integrator capacitors, VGP side
* ----------------------------------------------------------------------------
* C1 is 6.72 pF fixed plus 15 thermometer units, and C2 is twice each. The
* units grow geometrically from 0.2564 pF by 1.036 (unit i is 0.2564 pF x
* 1.036^(i-1)), so that C1 with the 0.40 pF that the op-amp's loss and the
* wiring add steps by 3.6% and k1 by 7.3% per code over a span of 1.70. The
* bank is centred on the geometric mean of the nine transistor and passive
* pairings; the trim at 27 C lands ss with high-value passives on code 1, tt
* on 7 and ff with low-value passives on 14.
* Bottom plates (c1, metal3) face VGP and OUTN, the nodes held by the op-amp.
xc2pf      XP       VGP      sky130_fd_pr__cap_mim_m3_1 w=57.81 l=57.81  $ C2 fixed, half of 13.44 pF
xc2pg      XP       VGP      sky130_fd_pr__cap_mim_m3_1 w=57.81 l=57.81  $ C2 fixed, half of 13.44 pF
xc1pf      XP       OUTN     sky130_fd_pr__cap_mim_m3_1 w=57.81 l=57.81  $ C1 fixed, 6.72 pF

* ----------------------------------------------------------------------------
* Trim banks, VGP side
* ----------------------------------------------------------------------------
* A selected unit joins its capacitor's bottom plate to the op-amp node. An
* unselected one is shorted to the T-node, so no plate floats. Both switches
* are lvt transmission gates with their bodies at the switched node (isolated
* p-well in deep n-well) because plain devices do not conduct at mid-rail at
* 1.62 V and -20 C. Every C1 unit has the same 2/4 um series gate and every
* C2 unit 4/8 um, so R x C stays below 2 ns up to the largest unit. The 1 um
* shunt gates only hold the plate.
xc1p1      XP       m1p1     sky130_fd_pr__cap_mim_m3_1 w=11.17 l=11.17  $ C1 unit  1, 0.2564 pF
xs1p1n     m1p1     t1     OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p1p     m1p1     tb1    OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p1n     m1p1     tb1    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p1p     m1p1     t1     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p2      XP       m1p2     sky130_fd_pr__cap_mim_m3_1 w=11.37 l=11.37  $ C1 unit  2, 0.2656 pF
xs1p2n     m1p2     t2     OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p2p     m1p2     tb2    OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p2n     m1p2     tb2    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p2p     m1p2     t2     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p3      XP       m1p3     sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58  $ C1 unit  3, 0.2752 pF
xs1p3n     m1p3     t3     OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p3p     m1p3     tb3    OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p3n     m1p3     tb3    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p3p     m1p3     t3     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p4      XP       m1p4     sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79  $ C1 unit  4, 0.2851 pF
xs1p4n     m1p4     t4     OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p4p     m1p4     tb4    OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p4n     m1p4     tb4    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p4p     m1p4     t4     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p5      XP       m1p5     sky130_fd_pr__cap_mim_m3_1 w=12.00 l=12.00  $ C1 unit  5, 0.2953 pF
xs1p5n     m1p5     t5     OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p5p     m1p5     tb5    OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p5n     m1p5     tb5    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p5p     m1p5     t5     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p6      XP       m1p6     sky130_fd_pr__cap_mim_m3_1 w=12.22 l=12.22  $ C1 unit  6, 0.3060 pF
xs1p6n     m1p6     t6     OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p6p     m1p6     tb6    OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p6n     m1p6     tb6    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p6p     m1p6     t6     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p7      XP       m1p7     sky130_fd_pr__cap_mim_m3_1 w=12.44 l=12.44  $ C1 unit  7, 0.3170 pF
xs1p7n     m1p7     t7     OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p7p     m1p7     tb7    OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p7n     m1p7     tb7    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p7p     m1p7     t7     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p8      XP       m1p8     sky130_fd_pr__cap_mim_m3_1 w=12.66 l=12.66  $ C1 unit  8, 0.3284 pF
xs1p8n     m1p8     t8     OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p8p     m1p8     tb8    OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p8n     m1p8     tb8    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p8p     m1p8     t8     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p9      XP       m1p9     sky130_fd_pr__cap_mim_m3_1 w=12.89 l=12.89  $ C1 unit  9, 0.3402 pF
xs1p9n     m1p9     t9     OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p9p     m1p9     tb9    OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p9n     m1p9     tb9    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p9p     m1p9     t9     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p10     XP       m1p10    sky130_fd_pr__cap_mim_m3_1 w=13.13 l=13.13  $ C1 unit 10, 0.3525 pF
xs1p10n    m1p10    t10    OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p10p    m1p10    tb10   OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p10n    m1p10    tb10   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p10p    m1p10    t10    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p11     XP       m1p11    sky130_fd_pr__cap_mim_m3_1 w=13.36 l=13.36  $ C1 unit 11, 0.3652 pF
xs1p11n    m1p11    t11    OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p11p    m1p11    tb11   OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p11n    m1p11    tb11   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p11p    m1p11    t11    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p12     XP       m1p12    sky130_fd_pr__cap_mim_m3_1 w=13.60 l=13.60  $ C1 unit 12, 0.3783 pF
xs1p12n    m1p12    t12    OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p12p    m1p12    tb12   OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p12n    m1p12    tb12   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p12p    m1p12    t12    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p13     XP       m1p13    sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85  $ C1 unit 13, 0.3920 pF
xs1p13n    m1p13    t13    OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p13p    m1p13    tb13   OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p13n    m1p13    tb13   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p13p    m1p13    t13    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p14     XP       m1p14    sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10  $ C1 unit 14, 0.4061 pF
xs1p14n    m1p14    t14    OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p14p    m1p14    tb14   OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p14n    m1p14    tb14   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p14p    m1p14    t14    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1p15     XP       m1p15    sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35  $ C1 unit 15, 0.4207 pF
xs1p15n    m1p15    t15    OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1p15p    m1p15    tb15   OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1p15n    m1p15    tb15   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1p15p    m1p15    t15    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p1      XP       m2p1     sky130_fd_pr__cap_mim_m3_1 w=15.86 l=15.86  $ C2 unit  1, 0.5128 pF
xs2p1n     m2p1     t1     VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p1p     m2p1     tb1    VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p1n     m2p1     tb1    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p1p     m2p1     t1     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p2      XP       m2p2     sky130_fd_pr__cap_mim_m3_1 w=16.15 l=16.15  $ C2 unit  2, 0.5312 pF
xs2p2n     m2p2     t2     VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p2p     m2p2     tb2    VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p2n     m2p2     tb2    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p2p     m2p2     t2     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p3      XP       m2p3     sky130_fd_pr__cap_mim_m3_1 w=16.44 l=16.44  $ C2 unit  3, 0.5504 pF
xs2p3n     m2p3     t3     VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p3p     m2p3     tb3    VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p3n     m2p3     tb3    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p3p     m2p3     t3     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p4      XP       m2p4     sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73  $ C2 unit  4, 0.5702 pF
xs2p4n     m2p4     t4     VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p4p     m2p4     tb4    VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p4n     m2p4     tb4    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p4p     m2p4     t4     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p5      XP       m2p5     sky130_fd_pr__cap_mim_m3_1 w=17.04 l=17.04  $ C2 unit  5, 0.5907 pF
xs2p5n     m2p5     t5     VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p5p     m2p5     tb5    VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p5n     m2p5     tb5    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p5p     m2p5     t5     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p6      XP       m2p6     sky130_fd_pr__cap_mim_m3_1 w=17.34 l=17.34  $ C2 unit  6, 0.6120 pF
xs2p6n     m2p6     t6     VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p6p     m2p6     tb6    VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p6n     m2p6     tb6    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p6p     m2p6     t6     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p7      XP       m2p7     sky130_fd_pr__cap_mim_m3_1 w=17.65 l=17.65  $ C2 unit  7, 0.6340 pF
xs2p7n     m2p7     t7     VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p7p     m2p7     tb7    VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p7n     m2p7     tb7    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p7p     m2p7     t7     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p8      XP       m2p8     sky130_fd_pr__cap_mim_m3_1 w=17.97 l=17.97  $ C2 unit  8, 0.6568 pF
xs2p8n     m2p8     t8     VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p8p     m2p8     tb8    VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p8n     m2p8     tb8    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p8p     m2p8     t8     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p9      XP       m2p9     sky130_fd_pr__cap_mim_m3_1 w=18.30 l=18.30  $ C2 unit  9, 0.6805 pF
xs2p9n     m2p9     t9     VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p9p     m2p9     tb9    VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p9n     m2p9     tb9    XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p9p     m2p9     t9     XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p10     XP       m2p10    sky130_fd_pr__cap_mim_m3_1 w=18.62 l=18.62  $ C2 unit 10, 0.7050 pF
xs2p10n    m2p10    t10    VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p10p    m2p10    tb10   VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p10n    m2p10    tb10   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p10p    m2p10    t10    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p11     XP       m2p11    sky130_fd_pr__cap_mim_m3_1 w=18.96 l=18.96  $ C2 unit 11, 0.7304 pF
xs2p11n    m2p11    t11    VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p11p    m2p11    tb11   VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p11n    m2p11    tb11   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p11p    m2p11    t11    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p12     XP       m2p12    sky130_fd_pr__cap_mim_m3_1 w=19.30 l=19.30  $ C2 unit 12, 0.7567 pF
xs2p12n    m2p12    t12    VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p12p    m2p12    tb12   VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p12n    m2p12    tb12   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p12p    m2p12    t12    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p13     XP       m2p13    sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65  $ C2 unit 13, 0.7839 pF
xs2p13n    m2p13    t13    VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p13p    m2p13    tb13   VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p13n    m2p13    tb13   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p13p    m2p13    t13    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p14     XP       m2p14    sky130_fd_pr__cap_mim_m3_1 w=20.00 l=20.00  $ C2 unit 14, 0.8121 pF
xs2p14n    m2p14    t14    VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p14p    m2p14    tb14   VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p14n    m2p14    tb14   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p14p    m2p14    t14    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2p15     XP       m2p15    sky130_fd_pr__cap_mim_m3_1 w=20.36 l=20.36  $ C2 unit 15, 0.8414 pF
xs2p15n    m2p15    t15    VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2p15p    m2p15    tb15   VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2p15n    m2p15    tb15   XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2p15p    m2p15    t15    XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Integrator reset, VGP side
* ----------------------------------------------------------------------------
xr2pn      XP       rsti   VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58   $ C2 short, 0.5 kohm worst
xr2pp      XP       rstb   VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35 ad=5.8    as=5.8    pd=40.58  ps=40.58
xr1pn      XP       rsti   OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58   $ C1 short
xr1pp      XP       rstb   OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35 ad=5.8    as=5.8    pd=40.58  ps=40.58

* ----------------------------------------------------------------------------
* Resistors, VGN side
* ----------------------------------------------------------------------------
* Every resistor is made of the same 40 kohm segment: R_in = 1, R_x = 2/3
* and R_T = 5/3 segments, which puts R_p = R_T || R_x at 19.05 kohm.
xrinn      INN      VGN      VSS sky130_fd_pr__res_high_po_0p35 l=39.23  $ R_in 40k
xrxna      INP      rxn1     VSS sky130_fd_pr__res_high_po_0p35 l=39.23  $ R_x 80k || 40k
xrxnb      rxn1     XN       VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xrxnc      INP      XN       VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xrtna      XN       rtn1     VSS sky130_fd_pr__res_high_po_0p35 l=39.23  $ R_T 40k + 80k || 40k
xrtnb      rtn1     rtn2     VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xrtnc      rtn2     XM       VSS sky130_fd_pr__res_high_po_0p35 l=39.23
xrtnd      rtn1     XM       VSS sky130_fd_pr__res_high_po_0p35 l=39.23

* ----------------------------------------------------------------------------
* DAC unit resistors, VGN side
* ----------------------------------------------------------------------------
xrun0   DN0   VGN VSS res_unit
xrun1   DN1   VGN VSS res_unit
xrun2   DN2   VGN VSS res_unit
xrun3   DN3   VGN VSS res_unit
xrun4   DN4   VGN VSS res_unit
xrun5   DN5   VGN VSS res_unit
xrun6   DN6   VGN VSS res_unit
xrun7   DN7   VGN VSS res_unit
xrun8   DN8   VGN VSS res_unit
xrun9   DN9   VGN VSS res_unit
xrun10  DN10  VGN VSS res_unit
xrun11  DN11  VGN VSS res_unit
xrun12  DN12  VGN VSS res_unit
xrun13  DN13  VGN VSS res_unit
xrun14  DN14  VGN VSS res_unit

* ----------------------------------------------------------------------------
* Integrator capacitors, VGN side
* ----------------------------------------------------------------------------
* Sized as on the VGP side.
* Bottom plates (c1, metal3) face VGN and OUTP, the nodes held by the op-amp.
xc2nf      XN       VGN      sky130_fd_pr__cap_mim_m3_1 w=57.81 l=57.81  $ C2 fixed, half of 13.44 pF
xc2ng      XN       VGN      sky130_fd_pr__cap_mim_m3_1 w=57.81 l=57.81  $ C2 fixed, half of 13.44 pF
xc1nf      XN       OUTP     sky130_fd_pr__cap_mim_m3_1 w=57.81 l=57.81  $ C1 fixed, 6.72 pF

* ----------------------------------------------------------------------------
* Trim banks, VGN side
* ----------------------------------------------------------------------------
* A selected unit joins its capacitor's bottom plate to the op-amp node. An
* unselected one is shorted to the T-node, so no plate floats. Both switches
* are lvt transmission gates with their bodies at the switched node (isolated
* p-well in deep n-well) because plain devices do not conduct at mid-rail at
* 1.62 V and -20 C. Every C1 unit has the same 2/4 um series gate and every
* C2 unit 4/8 um, so R x C stays below 2 ns up to the largest unit. The 1 um
* shunt gates only hold the plate.
xc1n1      XN       m1n1     sky130_fd_pr__cap_mim_m3_1 w=11.17 l=11.17  $ C1 unit  1, 0.2564 pF
xs1n1n     m1n1     t1     OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n1p     m1n1     tb1    OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n1n     m1n1     tb1    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n1p     m1n1     t1     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n2      XN       m1n2     sky130_fd_pr__cap_mim_m3_1 w=11.37 l=11.37  $ C1 unit  2, 0.2656 pF
xs1n2n     m1n2     t2     OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n2p     m1n2     tb2    OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n2n     m1n2     tb2    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n2p     m1n2     t2     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n3      XN       m1n3     sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58  $ C1 unit  3, 0.2752 pF
xs1n3n     m1n3     t3     OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n3p     m1n3     tb3    OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n3n     m1n3     tb3    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n3p     m1n3     t3     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n4      XN       m1n4     sky130_fd_pr__cap_mim_m3_1 w=11.79 l=11.79  $ C1 unit  4, 0.2851 pF
xs1n4n     m1n4     t4     OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n4p     m1n4     tb4    OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n4n     m1n4     tb4    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n4p     m1n4     t4     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n5      XN       m1n5     sky130_fd_pr__cap_mim_m3_1 w=12.00 l=12.00  $ C1 unit  5, 0.2953 pF
xs1n5n     m1n5     t5     OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n5p     m1n5     tb5    OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n5n     m1n5     tb5    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n5p     m1n5     t5     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n6      XN       m1n6     sky130_fd_pr__cap_mim_m3_1 w=12.22 l=12.22  $ C1 unit  6, 0.3060 pF
xs1n6n     m1n6     t6     OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n6p     m1n6     tb6    OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n6n     m1n6     tb6    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n6p     m1n6     t6     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n7      XN       m1n7     sky130_fd_pr__cap_mim_m3_1 w=12.44 l=12.44  $ C1 unit  7, 0.3170 pF
xs1n7n     m1n7     t7     OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n7p     m1n7     tb7    OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n7n     m1n7     tb7    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n7p     m1n7     t7     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n8      XN       m1n8     sky130_fd_pr__cap_mim_m3_1 w=12.66 l=12.66  $ C1 unit  8, 0.3284 pF
xs1n8n     m1n8     t8     OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n8p     m1n8     tb8    OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n8n     m1n8     tb8    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n8p     m1n8     t8     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n9      XN       m1n9     sky130_fd_pr__cap_mim_m3_1 w=12.89 l=12.89  $ C1 unit  9, 0.3402 pF
xs1n9n     m1n9     t9     OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n9p     m1n9     tb9    OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n9n     m1n9     tb9    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n9p     m1n9     t9     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n10     XN       m1n10    sky130_fd_pr__cap_mim_m3_1 w=13.13 l=13.13  $ C1 unit 10, 0.3525 pF
xs1n10n    m1n10    t10    OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n10p    m1n10    tb10   OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n10n    m1n10    tb10   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n10p    m1n10    t10    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n11     XN       m1n11    sky130_fd_pr__cap_mim_m3_1 w=13.36 l=13.36  $ C1 unit 11, 0.3652 pF
xs1n11n    m1n11    t11    OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n11p    m1n11    tb11   OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n11n    m1n11    tb11   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n11p    m1n11    t11    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n12     XN       m1n12    sky130_fd_pr__cap_mim_m3_1 w=13.60 l=13.60  $ C1 unit 12, 0.3783 pF
xs1n12n    m1n12    t12    OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n12p    m1n12    tb12   OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n12n    m1n12    tb12   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n12p    m1n12    t12    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n13     XN       m1n13    sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85  $ C1 unit 13, 0.3920 pF
xs1n13n    m1n13    t13    OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n13p    m1n13    tb13   OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n13n    m1n13    tb13   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n13p    m1n13    t13    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n14     XN       m1n14    sky130_fd_pr__cap_mim_m3_1 w=14.10 l=14.10  $ C1 unit 14, 0.4061 pF
xs1n14n    m1n14    t14    OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n14p    m1n14    tb14   OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n14n    m1n14    tb14   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n14p    m1n14    t14    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc1n15     XN       m1n15    sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35  $ C1 unit 15, 0.4207 pF
xs1n15n    m1n15    t15    OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1n15p    m1n15    tb15   OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1n15n    m1n15    tb15   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh1n15p    m1n15    t15    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n1      XN       m2n1     sky130_fd_pr__cap_mim_m3_1 w=15.86 l=15.86  $ C2 unit  1, 0.5128 pF
xs2n1n     m2n1     t1     VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n1p     m2n1     tb1    VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n1n     m2n1     tb1    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n1p     m2n1     t1     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n2      XN       m2n2     sky130_fd_pr__cap_mim_m3_1 w=16.15 l=16.15  $ C2 unit  2, 0.5312 pF
xs2n2n     m2n2     t2     VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n2p     m2n2     tb2    VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n2n     m2n2     tb2    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n2p     m2n2     t2     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n3      XN       m2n3     sky130_fd_pr__cap_mim_m3_1 w=16.44 l=16.44  $ C2 unit  3, 0.5504 pF
xs2n3n     m2n3     t3     VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n3p     m2n3     tb3    VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n3n     m2n3     tb3    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n3p     m2n3     t3     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n4      XN       m2n4     sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73  $ C2 unit  4, 0.5702 pF
xs2n4n     m2n4     t4     VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n4p     m2n4     tb4    VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n4n     m2n4     tb4    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n4p     m2n4     t4     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n5      XN       m2n5     sky130_fd_pr__cap_mim_m3_1 w=17.04 l=17.04  $ C2 unit  5, 0.5907 pF
xs2n5n     m2n5     t5     VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n5p     m2n5     tb5    VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n5n     m2n5     tb5    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n5p     m2n5     t5     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n6      XN       m2n6     sky130_fd_pr__cap_mim_m3_1 w=17.34 l=17.34  $ C2 unit  6, 0.6120 pF
xs2n6n     m2n6     t6     VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n6p     m2n6     tb6    VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n6n     m2n6     tb6    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n6p     m2n6     t6     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n7      XN       m2n7     sky130_fd_pr__cap_mim_m3_1 w=17.65 l=17.65  $ C2 unit  7, 0.6340 pF
xs2n7n     m2n7     t7     VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n7p     m2n7     tb7    VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n7n     m2n7     tb7    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n7p     m2n7     t7     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n8      XN       m2n8     sky130_fd_pr__cap_mim_m3_1 w=17.97 l=17.97  $ C2 unit  8, 0.6568 pF
xs2n8n     m2n8     t8     VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n8p     m2n8     tb8    VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n8n     m2n8     tb8    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n8p     m2n8     t8     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n9      XN       m2n9     sky130_fd_pr__cap_mim_m3_1 w=18.30 l=18.30  $ C2 unit  9, 0.6805 pF
xs2n9n     m2n9     t9     VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n9p     m2n9     tb9    VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n9n     m2n9     tb9    XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n9p     m2n9     t9     XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n10     XN       m2n10    sky130_fd_pr__cap_mim_m3_1 w=18.62 l=18.62  $ C2 unit 10, 0.7050 pF
xs2n10n    m2n10    t10    VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n10p    m2n10    tb10   VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n10n    m2n10    tb10   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n10p    m2n10    t10    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n11     XN       m2n11    sky130_fd_pr__cap_mim_m3_1 w=18.96 l=18.96  $ C2 unit 11, 0.7304 pF
xs2n11n    m2n11    t11    VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n11p    m2n11    tb11   VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n11n    m2n11    tb11   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n11p    m2n11    t11    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n12     XN       m2n12    sky130_fd_pr__cap_mim_m3_1 w=19.30 l=19.30  $ C2 unit 12, 0.7567 pF
xs2n12n    m2n12    t12    VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n12p    m2n12    tb12   VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n12n    m2n12    tb12   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n12p    m2n12    t12    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n13     XN       m2n13    sky130_fd_pr__cap_mim_m3_1 w=19.65 l=19.65  $ C2 unit 13, 0.7839 pF
xs2n13n    m2n13    t13    VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n13p    m2n13    tb13   VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n13n    m2n13    tb13   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n13p    m2n13    t13    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n14     XN       m2n14    sky130_fd_pr__cap_mim_m3_1 w=20.00 l=20.00  $ C2 unit 14, 0.8121 pF
xs2n14n    m2n14    t14    VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n14p    m2n14    tb14   VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n14n    m2n14    tb14   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n14p    m2n14    t14    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc2n15     XN       m2n15    sky130_fd_pr__cap_mim_m3_1 w=20.36 l=20.36  $ C2 unit 15, 0.8414 pF
xs2n15n    m2n15    t15    VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs2n15p    m2n15    tb15   VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2n15n    m2n15    tb15   XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2n15p    m2n15    t15    XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Integrator reset, VGN side
* ----------------------------------------------------------------------------
xr2nn      XN       rsti   VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58   $ C2 short, 0.5 kohm worst
xr2np      XN       rstb   VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35 ad=5.8    as=5.8    pd=40.58  ps=40.58
xr1nn      XN       rsti   OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58   $ C1 short
xr1np      XN       rstb   OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35 ad=5.8    as=5.8    pd=40.58  ps=40.58

.ends lf_net

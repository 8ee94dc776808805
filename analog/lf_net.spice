* ----------------------------------------------------------------------------
* lf_net.spice  single-amplifier resonator network with trim and reset
* ----------------------------------------------------------------------------

.subckt lf_net VDD VSS INP INN VGP VGN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 RST
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14

* ----------------------------------------------------------------------------
* Gate drive for trim and reset
* ----------------------------------------------------------------------------
* Static pins, buffered so that each switch gets both polarities.
xtinv0a TRIM0 VSS VSS VDD VDD trimb0 sky130_fd_sc_hd__inv_1
xtinv0b trimb0 VSS VSS VDD VDD trim0i sky130_fd_sc_hd__inv_1
xtinv1a TRIM1 VSS VSS VDD VDD trimb1 sky130_fd_sc_hd__inv_1
xtinv1b trimb1 VSS VSS VDD VDD trim1i sky130_fd_sc_hd__inv_1
xtinv2a TRIM2 VSS VSS VDD VDD trimb2 sky130_fd_sc_hd__inv_1
xtinv2b trimb2 VSS VSS VDD VDD trim2i sky130_fd_sc_hd__inv_1
xtinv3a TRIM3 VSS VSS VDD VDD trimb3 sky130_fd_sc_hd__inv_1
xtinv3b trimb3 VSS VSS VDD VDD trim3i sky130_fd_sc_hd__inv_1
xrinva   RST VSS VSS VDD VDD rstb sky130_fd_sc_hd__inv_2
xrinvb   rstb VSS VSS VDD VDD rsti sky130_fd_sc_hd__inv_2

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
* C1 is 6.72 pF fixed plus a binary bank of 0.327 pF units, and C2 is twice
* each. With the wiring and the op-amp's bandwidth loss, codes 0 to 15 span
* 1.7 in C, the RC spread of the process corners plus a code at each end.
* The trim at 27 C lands ss on code 1, tt on 6 and ff on 14. A step moves k1
* by 9% at code 0 and 5% at code 15.
* Bottom plates (c1, metal3) face VGP and OUTN, the nodes held by the op-amp.
xc2pf      XP       VGP      sky130_fd_pr__cap_mim_m3_1 w=57.81 l=57.81  $ C2 fixed, half of 13.44 pF
xc2pg      XP       VGP      sky130_fd_pr__cap_mim_m3_1 w=57.81 l=57.81  $ C2 fixed, half of 13.44 pF
xc1pf      XP       OUTN     sky130_fd_pr__cap_mim_m3_1 w=57.81 l=57.81  $ C1 fixed, 6.72 pF
cbpp2 VGP      VSS 134.4f  $ estimate: metal3 bottom plate of C2, 1% of C
cbpp1 OUTN     VSS 67.2f   $ estimate: metal3 bottom plate of C1, 1% of C

* ----------------------------------------------------------------------------
* Trim banks, VGP side
* ----------------------------------------------------------------------------
* A selected bit joins its capacitor's bottom plate to the op-amp node. An
* unselected one is shorted to the T-node, so no plate floats. Both switches
* are lvt transmission gates with their bodies at the switched node (isolated
* p-well in deep n-well) because plain devices do not conduct at mid-rail at
* 1.62 V and -20 C.
xc1pt0     XP       m1p0     sky130_fd_pr__cap_mim_m3_1 w=12.63 l=12.63  $ C1 bit 0, 1 unit
cbp1pt0 m1p0     VSS 3.26f  $ estimate: bottom plate, 1% of C
xs1p0n     m1p0     trim0i OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ series, R x C near 1 ns
xs1p0p     m1p0     trimb0 OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58  
xh1p0n     m1p0     trimb0 XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh1p0p     m1p0     trim0i XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc1pt1     XP       m1p1     sky130_fd_pr__cap_mim_m3_1 w=17.92 l=17.92  $ C1 bit 1, 2 units
cbp1pt1 m1p1     VSS 6.53f  $ estimate: bottom plate, 1% of C
xs1p1n     m1p1     trim1i OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58    $ series, R x C near 1 ns
xs1p1p     m1p1     trimb1 OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58 
xh1p1n     m1p1     trimb1 XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh1p1p     m1p1     trim1i XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc1pt2     XP       m1p2     sky130_fd_pr__cap_mim_m3_1 w=25.40 l=25.40  $ C1 bit 2, 4 units
cbp1pt2 m1p2     VSS 13.06f  $ estimate: bottom plate, 1% of C
xs1p2n     m1p2     trim2i OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58   $ series, R x C near 1 ns
xs1p2p     m1p2     trimb2 OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58 
xh1p2n     m1p2     trimb2 XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh1p2p     m1p2     trim2i XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc1pt3     XP       m1p3     sky130_fd_pr__cap_mim_m3_1 w=35.98 l=35.98  $ C1 bit 3, 8 units
cbp1pt3 m1p3     VSS 26.11f  $ estimate: bottom plate, 1% of C
xs1p3n     m1p3     trim3i OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58   $ series, R x C near 1 ns
xs1p3p     m1p3     trimb3 OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=32    l=0.35 ad=9.28   as=9.28   pd=64.58  ps=64.58 
xh1p3n     m1p3     trimb3 XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh1p3p     m1p3     trim3i XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc2pt0     XP       m2p0     sky130_fd_pr__cap_mim_m3_1 w=17.92 l=17.92  $ C2 bit 0, 2 units
cbp2pt0 m2p0     VSS 6.53f  $ estimate: bottom plate, 1% of C
xs2p0n     m2p0     trim0i VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58    $ series, R x C near 1 ns
xs2p0p     m2p0     trimb0 VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58 
xh2p0n     m2p0     trimb0 XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh2p0p     m2p0     trim0i XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc2pt1     XP       m2p1     sky130_fd_pr__cap_mim_m3_1 w=25.40 l=25.40  $ C2 bit 1, 4 units
cbp2pt1 m2p1     VSS 13.06f  $ estimate: bottom plate, 1% of C
xs2p1n     m2p1     trim1i VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58   $ series, R x C near 1 ns
xs2p1p     m2p1     trimb1 VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58 
xh2p1n     m2p1     trimb1 XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh2p1p     m2p1     trim1i XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc2pt2     XP       m2p2     sky130_fd_pr__cap_mim_m3_1 w=35.98 l=35.98  $ C2 bit 2, 8 units
cbp2pt2 m2p2     VSS 26.11f  $ estimate: bottom plate, 1% of C
xs2p2n     m2p2     trim2i VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58   $ series, R x C near 1 ns
xs2p2p     m2p2     trimb2 VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=32    l=0.35 ad=9.28   as=9.28   pd=64.58  ps=64.58 
xh2p2n     m2p2     trimb2 XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh2p2p     m2p2     trim2i XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc2pt3     XP       m2p3     sky130_fd_pr__cap_mim_m3_1 w=50.95 l=50.95  $ C2 bit 3, 16 units
cbp2pt3 m2p3     VSS 52.22f  $ estimate: bottom plate, 1% of C
xs2p3n     m2p3     trim3i VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58   $ series, R x C near 1 ns
xs2p3p     m2p3     trimb3 VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=64    l=0.35 ad=18.56  as=18.56  pd=128.6  ps=128.6 
xh2p3n     m2p3     trimb3 XP     XP     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh2p3p     m2p3     trim3i XP     XP     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  

* ----------------------------------------------------------------------------
* Integrator reset, VGP side
* ----------------------------------------------------------------------------
xr2pn      XP       rsti   VGP    VGP    sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58   $ C2 short, 0.5 kohm worst
xr2pp      XP       rstb   VGP    VGP    sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35 ad=5.8    as=5.8    pd=40.58  ps=40.58 
xr1pn      XP       rsti   OUTN   OUTN   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58   $ C1 short
xr1pp      XP       rstb   OUTN   OUTN   sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35 ad=5.8    as=5.8    pd=40.58  ps=40.58 

* ----------------------------------------------------------------------------
* Well parasitics, VGP side
* ----------------------------------------------------------------------------
cwpo OUTN     VSS 60f  $ estimate: switch wells and wiring on the output
cwpv VGP      VSS 60f  $ estimate: switch wells and wiring on the virtual ground
cwpx XP       VSS 20f  $ estimate: shunt and reset wells on the T-node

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
cbpn2 VGN      VSS 134.4f  $ estimate: metal3 bottom plate of C2, 1% of C
cbpn1 OUTP     VSS 67.2f   $ estimate: metal3 bottom plate of C1, 1% of C

* ----------------------------------------------------------------------------
* Trim banks, VGN side
* ----------------------------------------------------------------------------
* A selected bit joins its capacitor's bottom plate to the op-amp node. An
* unselected one is shorted to the T-node, so no plate floats. Both switches
* are lvt transmission gates with their bodies at the switched node (isolated
* p-well in deep n-well) because plain devices do not conduct at mid-rail at
* 1.62 V and -20 C.
xc1nt0     XN       m1n0     sky130_fd_pr__cap_mim_m3_1 w=12.63 l=12.63  $ C1 bit 0, 1 unit
cbp1nt0 m1n0     VSS 3.26f  $ estimate: bottom plate, 1% of C
xs1n0n     m1n0     trim0i OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ series, R x C near 1 ns
xs1n0p     m1n0     trimb0 OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58  
xh1n0n     m1n0     trimb0 XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh1n0p     m1n0     trim0i XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc1nt1     XN       m1n1     sky130_fd_pr__cap_mim_m3_1 w=17.92 l=17.92  $ C1 bit 1, 2 units
cbp1nt1 m1n1     VSS 6.53f  $ estimate: bottom plate, 1% of C
xs1n1n     m1n1     trim1i OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58    $ series, R x C near 1 ns
xs1n1p     m1n1     trimb1 OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58 
xh1n1n     m1n1     trimb1 XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh1n1p     m1n1     trim1i XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc1nt2     XN       m1n2     sky130_fd_pr__cap_mim_m3_1 w=25.40 l=25.40  $ C1 bit 2, 4 units
cbp1nt2 m1n2     VSS 13.06f  $ estimate: bottom plate, 1% of C
xs1n2n     m1n2     trim2i OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58   $ series, R x C near 1 ns
xs1n2p     m1n2     trimb2 OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58 
xh1n2n     m1n2     trimb2 XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh1n2p     m1n2     trim2i XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc1nt3     XN       m1n3     sky130_fd_pr__cap_mim_m3_1 w=35.98 l=35.98  $ C1 bit 3, 8 units
cbp1nt3 m1n3     VSS 26.11f  $ estimate: bottom plate, 1% of C
xs1n3n     m1n3     trim3i OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58   $ series, R x C near 1 ns
xs1n3p     m1n3     trimb3 OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=32    l=0.35 ad=9.28   as=9.28   pd=64.58  ps=64.58 
xh1n3n     m1n3     trimb3 XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh1n3p     m1n3     trim3i XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc2nt0     XN       m2n0     sky130_fd_pr__cap_mim_m3_1 w=17.92 l=17.92  $ C2 bit 0, 2 units
cbp2nt0 m2n0     VSS 6.53f  $ estimate: bottom plate, 1% of C
xs2n0n     m2n0     trim0i VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58    $ series, R x C near 1 ns
xs2n0p     m2n0     trimb0 VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58 
xh2n0n     m2n0     trimb0 XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh2n0p     m2n0     trim0i XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc2nt1     XN       m2n1     sky130_fd_pr__cap_mim_m3_1 w=25.40 l=25.40  $ C2 bit 1, 4 units
cbp2nt1 m2n1     VSS 13.06f  $ estimate: bottom plate, 1% of C
xs2n1n     m2n1     trim1i VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58   $ series, R x C near 1 ns
xs2n1p     m2n1     trimb1 VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58 
xh2n1n     m2n1     trimb1 XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh2n1p     m2n1     trim1i XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc2nt2     XN       m2n2     sky130_fd_pr__cap_mim_m3_1 w=35.98 l=35.98  $ C2 bit 2, 8 units
cbp2nt2 m2n2     VSS 26.11f  $ estimate: bottom plate, 1% of C
xs2n2n     m2n2     trim2i VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58   $ series, R x C near 1 ns
xs2n2p     m2n2     trimb2 VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=32    l=0.35 ad=9.28   as=9.28   pd=64.58  ps=64.58 
xh2n2n     m2n2     trimb2 XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh2n2p     m2n2     trim2i XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  
xc2nt3     XN       m2n3     sky130_fd_pr__cap_mim_m3_1 w=50.95 l=50.95  $ C2 bit 3, 16 units
cbp2nt3 m2n3     VSS 52.22f  $ estimate: bottom plate, 1% of C
xs2n3n     m2n3     trim3i VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=32    l=0.15 ad=9.28   as=9.28   pd=64.58  ps=64.58   $ series, R x C near 1 ns
xs2n3p     m2n3     trimb3 VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=64    l=0.35 ad=18.56  as=18.56  pd=128.6  ps=128.6 
xh2n3n     m2n3     trimb3 XN     XN     sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ shunt, only holds the plate
xh2n3p     m2n3     trim3i XN     XN     sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58  

* ----------------------------------------------------------------------------
* Integrator reset, VGN side
* ----------------------------------------------------------------------------
xr2nn      XN       rsti   VGN    VGN    sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58   $ C2 short, 0.5 kohm worst
xr2np      XN       rstb   VGN    VGN    sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35 ad=5.8    as=5.8    pd=40.58  ps=40.58 
xr1nn      XN       rsti   OUTP   OUTP   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58   $ C1 short
xr1np      XN       rstb   OUTP   OUTP   sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35 ad=5.8    as=5.8    pd=40.58  ps=40.58 

* ----------------------------------------------------------------------------
* Well parasitics, VGN side
* ----------------------------------------------------------------------------
cwno OUTP     VSS 60f  $ estimate: switch wells and wiring on the output
cwnv VGN      VSS 60f  $ estimate: switch wells and wiring on the virtual ground
cwnx XN       VSS 20f  $ estimate: shunt and reset wells on the T-node

.ends lf_net

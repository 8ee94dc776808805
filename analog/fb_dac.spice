* ----------------------------------------------------------------------------
* fb_dac.spice  NRZ thermometer reference switches, 15 units
* ----------------------------------------------------------------------------

.subckt fb_dac VDD VSS VREFP VREFN EN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xeninv   EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Unit 0
* ----------------------------------------------------------------------------
* One gate level for every switch keeps the four edges of a unit within an
* inverter delay. NAND gates drive the pfets and NOR gates the nfets, so EN
* low opens all four.
xinv0    T0 VSS VSS VDD VDD tb0 sky130_fd_sc_hd__inv_1
xgpp0    tb0 EN VSS VSS VDD VDD gpp0 sky130_fd_sc_hd__nand2_1
xgpn0    tb0 enb VSS VSS VDD VDD gpn0 sky130_fd_sc_hd__nor2_1
xgnp0    T0 EN VSS VSS VDD VDD gnp0 sky130_fd_sc_hd__nand2_1
xgnn0    T0 enb VSS VSS VDD VDD gnn0 sky130_fd_sc_hd__nor2_1
xmpp0    DP0   gpp0    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58   $ Ron matched to the nfet at tt
xmpn0    DP0   gpn0    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58    $ Ron near 0.1% of R_u
xmnp0    DN0   gnp0    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn0    DN0   gnn0    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 1
* ----------------------------------------------------------------------------
xinv1    T1 VSS VSS VDD VDD tb1 sky130_fd_sc_hd__inv_1
xgpp1    tb1 EN VSS VSS VDD VDD gpp1 sky130_fd_sc_hd__nand2_1
xgpn1    tb1 enb VSS VSS VDD VDD gpn1 sky130_fd_sc_hd__nor2_1
xgnp1    T1 EN VSS VSS VDD VDD gnp1 sky130_fd_sc_hd__nand2_1
xgnn1    T1 enb VSS VSS VDD VDD gnn1 sky130_fd_sc_hd__nor2_1
xmpp1    DP1   gpp1    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn1    DP1   gpn1    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp1    DN1   gnp1    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn1    DN1   gnn1    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 2
* ----------------------------------------------------------------------------
xinv2    T2 VSS VSS VDD VDD tb2 sky130_fd_sc_hd__inv_1
xgpp2    tb2 EN VSS VSS VDD VDD gpp2 sky130_fd_sc_hd__nand2_1
xgpn2    tb2 enb VSS VSS VDD VDD gpn2 sky130_fd_sc_hd__nor2_1
xgnp2    T2 EN VSS VSS VDD VDD gnp2 sky130_fd_sc_hd__nand2_1
xgnn2    T2 enb VSS VSS VDD VDD gnn2 sky130_fd_sc_hd__nor2_1
xmpp2    DP2   gpp2    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn2    DP2   gpn2    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp2    DN2   gnp2    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn2    DN2   gnn2    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 3
* ----------------------------------------------------------------------------
xinv3    T3 VSS VSS VDD VDD tb3 sky130_fd_sc_hd__inv_1
xgpp3    tb3 EN VSS VSS VDD VDD gpp3 sky130_fd_sc_hd__nand2_1
xgpn3    tb3 enb VSS VSS VDD VDD gpn3 sky130_fd_sc_hd__nor2_1
xgnp3    T3 EN VSS VSS VDD VDD gnp3 sky130_fd_sc_hd__nand2_1
xgnn3    T3 enb VSS VSS VDD VDD gnn3 sky130_fd_sc_hd__nor2_1
xmpp3    DP3   gpp3    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn3    DP3   gpn3    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp3    DN3   gnp3    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn3    DN3   gnn3    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 4
* ----------------------------------------------------------------------------
xinv4    T4 VSS VSS VDD VDD tb4 sky130_fd_sc_hd__inv_1
xgpp4    tb4 EN VSS VSS VDD VDD gpp4 sky130_fd_sc_hd__nand2_1
xgpn4    tb4 enb VSS VSS VDD VDD gpn4 sky130_fd_sc_hd__nor2_1
xgnp4    T4 EN VSS VSS VDD VDD gnp4 sky130_fd_sc_hd__nand2_1
xgnn4    T4 enb VSS VSS VDD VDD gnn4 sky130_fd_sc_hd__nor2_1
xmpp4    DP4   gpp4    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn4    DP4   gpn4    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp4    DN4   gnp4    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn4    DN4   gnn4    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 5
* ----------------------------------------------------------------------------
xinv5    T5 VSS VSS VDD VDD tb5 sky130_fd_sc_hd__inv_1
xgpp5    tb5 EN VSS VSS VDD VDD gpp5 sky130_fd_sc_hd__nand2_1
xgpn5    tb5 enb VSS VSS VDD VDD gpn5 sky130_fd_sc_hd__nor2_1
xgnp5    T5 EN VSS VSS VDD VDD gnp5 sky130_fd_sc_hd__nand2_1
xgnn5    T5 enb VSS VSS VDD VDD gnn5 sky130_fd_sc_hd__nor2_1
xmpp5    DP5   gpp5    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn5    DP5   gpn5    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp5    DN5   gnp5    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn5    DN5   gnn5    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 6
* ----------------------------------------------------------------------------
xinv6    T6 VSS VSS VDD VDD tb6 sky130_fd_sc_hd__inv_1
xgpp6    tb6 EN VSS VSS VDD VDD gpp6 sky130_fd_sc_hd__nand2_1
xgpn6    tb6 enb VSS VSS VDD VDD gpn6 sky130_fd_sc_hd__nor2_1
xgnp6    T6 EN VSS VSS VDD VDD gnp6 sky130_fd_sc_hd__nand2_1
xgnn6    T6 enb VSS VSS VDD VDD gnn6 sky130_fd_sc_hd__nor2_1
xmpp6    DP6   gpp6    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn6    DP6   gpn6    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp6    DN6   gnp6    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn6    DN6   gnn6    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 7
* ----------------------------------------------------------------------------
xinv7    T7 VSS VSS VDD VDD tb7 sky130_fd_sc_hd__inv_1
xgpp7    tb7 EN VSS VSS VDD VDD gpp7 sky130_fd_sc_hd__nand2_1
xgpn7    tb7 enb VSS VSS VDD VDD gpn7 sky130_fd_sc_hd__nor2_1
xgnp7    T7 EN VSS VSS VDD VDD gnp7 sky130_fd_sc_hd__nand2_1
xgnn7    T7 enb VSS VSS VDD VDD gnn7 sky130_fd_sc_hd__nor2_1
xmpp7    DP7   gpp7    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn7    DP7   gpn7    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp7    DN7   gnp7    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn7    DN7   gnn7    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 8
* ----------------------------------------------------------------------------
xinv8    T8 VSS VSS VDD VDD tb8 sky130_fd_sc_hd__inv_1
xgpp8    tb8 EN VSS VSS VDD VDD gpp8 sky130_fd_sc_hd__nand2_1
xgpn8    tb8 enb VSS VSS VDD VDD gpn8 sky130_fd_sc_hd__nor2_1
xgnp8    T8 EN VSS VSS VDD VDD gnp8 sky130_fd_sc_hd__nand2_1
xgnn8    T8 enb VSS VSS VDD VDD gnn8 sky130_fd_sc_hd__nor2_1
xmpp8    DP8   gpp8    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn8    DP8   gpn8    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp8    DN8   gnp8    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn8    DN8   gnn8    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 9
* ----------------------------------------------------------------------------
xinv9    T9 VSS VSS VDD VDD tb9 sky130_fd_sc_hd__inv_1
xgpp9    tb9 EN VSS VSS VDD VDD gpp9 sky130_fd_sc_hd__nand2_1
xgpn9    tb9 enb VSS VSS VDD VDD gpn9 sky130_fd_sc_hd__nor2_1
xgnp9    T9 EN VSS VSS VDD VDD gnp9 sky130_fd_sc_hd__nand2_1
xgnn9    T9 enb VSS VSS VDD VDD gnn9 sky130_fd_sc_hd__nor2_1
xmpp9    DP9   gpp9    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn9    DP9   gpn9    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp9    DN9   gnp9    VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn9    DN9   gnn9    VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 10
* ----------------------------------------------------------------------------
xinv10   T10 VSS VSS VDD VDD tb10 sky130_fd_sc_hd__inv_1
xgpp10   tb10 EN VSS VSS VDD VDD gpp10 sky130_fd_sc_hd__nand2_1
xgpn10   tb10 enb VSS VSS VDD VDD gpn10 sky130_fd_sc_hd__nor2_1
xgnp10   T10 EN VSS VSS VDD VDD gnp10 sky130_fd_sc_hd__nand2_1
xgnn10   T10 enb VSS VSS VDD VDD gnn10 sky130_fd_sc_hd__nor2_1
xmpp10   DP10  gpp10   VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn10   DP10  gpn10   VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp10   DN10  gnp10   VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn10   DN10  gnn10   VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 11
* ----------------------------------------------------------------------------
xinv11   T11 VSS VSS VDD VDD tb11 sky130_fd_sc_hd__inv_1
xgpp11   tb11 EN VSS VSS VDD VDD gpp11 sky130_fd_sc_hd__nand2_1
xgpn11   tb11 enb VSS VSS VDD VDD gpn11 sky130_fd_sc_hd__nor2_1
xgnp11   T11 EN VSS VSS VDD VDD gnp11 sky130_fd_sc_hd__nand2_1
xgnn11   T11 enb VSS VSS VDD VDD gnn11 sky130_fd_sc_hd__nor2_1
xmpp11   DP11  gpp11   VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn11   DP11  gpn11   VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp11   DN11  gnp11   VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn11   DN11  gnn11   VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 12
* ----------------------------------------------------------------------------
xinv12   T12 VSS VSS VDD VDD tb12 sky130_fd_sc_hd__inv_1
xgpp12   tb12 EN VSS VSS VDD VDD gpp12 sky130_fd_sc_hd__nand2_1
xgpn12   tb12 enb VSS VSS VDD VDD gpn12 sky130_fd_sc_hd__nor2_1
xgnp12   T12 EN VSS VSS VDD VDD gnp12 sky130_fd_sc_hd__nand2_1
xgnn12   T12 enb VSS VSS VDD VDD gnn12 sky130_fd_sc_hd__nor2_1
xmpp12   DP12  gpp12   VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn12   DP12  gpn12   VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp12   DN12  gnp12   VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn12   DN12  gnn12   VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 13
* ----------------------------------------------------------------------------
xinv13   T13 VSS VSS VDD VDD tb13 sky130_fd_sc_hd__inv_1
xgpp13   tb13 EN VSS VSS VDD VDD gpp13 sky130_fd_sc_hd__nand2_1
xgpn13   tb13 enb VSS VSS VDD VDD gpn13 sky130_fd_sc_hd__nor2_1
xgnp13   T13 EN VSS VSS VDD VDD gnp13 sky130_fd_sc_hd__nand2_1
xgnn13   T13 enb VSS VSS VDD VDD gnn13 sky130_fd_sc_hd__nor2_1
xmpp13   DP13  gpp13   VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn13   DP13  gpn13   VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp13   DN13  gnp13   VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn13   DN13  gnn13   VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

* ----------------------------------------------------------------------------
* Unit 14
* ----------------------------------------------------------------------------
xinv14   T14 VSS VSS VDD VDD tb14 sky130_fd_sc_hd__inv_1
xgpp14   tb14 EN VSS VSS VDD VDD gpp14 sky130_fd_sc_hd__nand2_1
xgpn14   tb14 enb VSS VSS VDD VDD gpn14 sky130_fd_sc_hd__nor2_1
xgnp14   T14 EN VSS VSS VDD VDD gnp14 sky130_fd_sc_hd__nand2_1
xgnn14   T14 enb VSS VSS VDD VDD gnn14 sky130_fd_sc_hd__nor2_1
xmpp14   DP14  gpp14   VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpn14   DP14  gpn14   VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58
xmnp14   DN14  gnp14   VREFP  VREFP  sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmnn14   DN14  gnn14   VREFN  VSS    sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58

.ends fb_dac

* ----------------------------------------------------------------------------
* sar_cdac.spice  main and k0 capacitive DACs with tracking switches
* ----------------------------------------------------------------------------
* C_u is a 3.4 um x 3.4 um cap_mim_m3_1, 25.7 fF at tt. Every bottom plate is
* at OUTP/OUTN, VREFP or VREFN and never in between, and P and N plates always
* move in opposite directions, so the top-plate common mode stays put.

.subckt sar_cdac VDD VSS VREFP VREFN VCM OUTP OUTN TOPP TOPN TRACK TOPRST
+ B3 B2 B1 B0 K3 K2 K1 K0

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

* Non-overlap
* The reference drivers (HOLD) and the tracking switches are never on
* together. HOLD falls at once on the rise of TRACK, and the boot switches
* start their boost only after TRACKE and two inverters of their own. HOLD
* rises once TRACKD has fallen, after two delay cells and a slow stage: the
* first drivers conduct 1.1, 1.6 and 2.2 ns after TRACK falls at ff_hot, tt and
* ss_cold, and the boot switches take 0.8, 1.1 and 1.8 ns to pull their gates
* down (stress bench, sign-off run of commit 0140747), since their pull-down
* follows CB, which falls only as fast as GATE can follow. The slow stage is
* the same kind of discharge (a short nfet into a MIM load), so the delay
* follows the boot switches over the corners, and the delay cells keep it
* from shrinking as fast at ff. The stress bench prints the smallest gap
* (nonoverlap_ns), and the first comparator decision comes half a clock after
* edge 1, so the references have recovered by then.
xdelay1  TRACK          VSS VSS VDD VDD TRACKD1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2  TRACKD1        VSS VSS VDD VDD TRACKD2 sky130_fd_sc_hd__dlygate4sd3_1
xdelayi  TRACKD2        VSS VSS VDD VDD TRACKD2B sky130_fd_sc_hd__inv_1
* Slow stage: a fall through the narrow MNSL and a rise through the narrow
* MPSL into about 65 fF. The fall sets when HOLD rises; the rise sets when
* HOLDK falls after TRACK rises.
xmpsl    TRACKS TRACKD2B VDD VDD sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmnsl    TRACKS TRACKD2B VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcsl     TRACKS VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xdelayo1 TRACKS         VSS VSS VDD VDD TRACKSB sky130_fd_sc_hd__inv_1
xdelayo2 TRACKSB        VSS VSS VDD VDD TRACKD  sky130_fd_sc_hd__inv_1
xhold    TRACK TRACKD   VSS VSS VDD VDD HOLD    sky130_fd_sc_hd__nor2_2
xholdb   HOLD           VSS VSS VDD VDD HOLDB   sky130_fd_sc_hd__inv_2
* k0 select: HOLDK = HOLD or (TRACK and TRACKSB). It rises just after HOLD,
* and after TRACK rises it stays high until TRACKSB falls, so the k0 array
* keeps its code until the tracking switches are on.
xholdk   TRACK TRACKSB HOLD VSS VSS VDD VDD HOLDK sky130_fd_sc_hd__a21o_1
xtopg    TOPRST         VSS VSS VDD VDD TOPG    sky130_fd_sc_hd__inv_2

* Main array selects
* A P plate goes to VREFP for Bk high and its N plate to VREFN.
xbb3     B3             VSS VSS VDD VDD B3B     sky130_fd_sc_hd__inv_1
xpgp3    B3  HOLD       VSS VSS VDD VDD PGP3    sky130_fd_sc_hd__nand2_1
xngp3    B3  HOLDB      VSS VSS VDD VDD NGP3    sky130_fd_sc_hd__nor2_1
xpgn3    B3B HOLD       VSS VSS VDD VDD PGN3    sky130_fd_sc_hd__nand2_1
xngn3    B3B HOLDB      VSS VSS VDD VDD NGN3    sky130_fd_sc_hd__nor2_1
xbb2     B2             VSS VSS VDD VDD B2B     sky130_fd_sc_hd__inv_1
xpgp2    B2  HOLD       VSS VSS VDD VDD PGP2    sky130_fd_sc_hd__nand2_1
xngp2    B2  HOLDB      VSS VSS VDD VDD NGP2    sky130_fd_sc_hd__nor2_1
xpgn2    B2B HOLD       VSS VSS VDD VDD PGN2    sky130_fd_sc_hd__nand2_1
xngn2    B2B HOLDB      VSS VSS VDD VDD NGN2    sky130_fd_sc_hd__nor2_1
xbb1     B1             VSS VSS VDD VDD B1B     sky130_fd_sc_hd__inv_1
xpgp1    B1  HOLD       VSS VSS VDD VDD PGP1    sky130_fd_sc_hd__nand2_1
xngp1    B1  HOLDB      VSS VSS VDD VDD NGP1    sky130_fd_sc_hd__nor2_1
xpgn1    B1B HOLD       VSS VSS VDD VDD PGN1    sky130_fd_sc_hd__nand2_1
xngn1    B1B HOLDB      VSS VSS VDD VDD NGN1    sky130_fd_sc_hd__nor2_1
xbb0     B0             VSS VSS VDD VDD B0B     sky130_fd_sc_hd__inv_1
xpgp0    B0  HOLD       VSS VSS VDD VDD PGP0    sky130_fd_sc_hd__nand2_1
xngp0    B0  HOLDB      VSS VSS VDD VDD NGP0    sky130_fd_sc_hd__nor2_1
xpgn0    B0B HOLD       VSS VSS VDD VDD PGN0    sky130_fd_sc_hd__nand2_1
xngn0    B0B HOLDB      VSS VSS VDD VDD NGN0    sky130_fd_sc_hd__nor2_1

* k0 array selects
* While HOLDK is low the array sits at its mid-scale zero state, code 8: the
* 8-unit group's P plates at VREFP and N plates at VREFN, the others the other
* way. With HOLDK high it carries the code on K3..K0, so the plates step by
* code - 8 and both ways. A code-0 zero state stepped P plates only up and N
* plates only down, by the code, a kick even in the input that read HD2
* -61.35 dBc against -67.96 dBc with this state (doc/failures.rst, entry 31).
* K3's select is a NOR on HOLDKB, so its zero state is the code-high one; the
* fixed group gives back the 8 units of offset this moves. HOLDK rises
* just after HOLD, once the main plates are driven, and falls only after the
* tracking switches are on. A return to zero while the main bottom plates
* float between driver and switch pushed the floating N plates to 1.75 V,
* over the supply (ss_cold); a k0 step while they float moves the top plates
* with nothing to hold them.
xholdkb  HOLDK          VSS VSS VDD VDD HOLDKB  sky130_fd_sc_hd__inv_1
xkp3     K3  HOLDKB     VSS VSS VDD VDD KGP3    sky130_fd_sc_hd__nor2_1
xkn3     KGP3           VSS VSS VDD VDD KGN3    sky130_fd_sc_hd__inv_1
xkp2     K2  HOLDK      VSS VSS VDD VDD KGP2    sky130_fd_sc_hd__nand2_1
xkn2     KGP2           VSS VSS VDD VDD KGN2    sky130_fd_sc_hd__inv_1
xkp1     K1  HOLDK      VSS VSS VDD VDD KGP1    sky130_fd_sc_hd__nand2_1
xkn1     KGP1           VSS VSS VDD VDD KGN1    sky130_fd_sc_hd__inv_1
xkp0     K0  HOLDK      VSS VSS VDD VDD KGP0    sky130_fd_sc_hd__nand2_1
xkn0     KGP0           VSS VSS VDD VDD KGN0    sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Tracking switches
* ----------------------------------------------------------------------------

* The boot switches take TRACK through one short delay cell (TRACKE, 0.1 to
* 0.3 ns later), so that the drivers behind the select gates are off before
* the boost starts. Their own two inverters and the slow boost (0.5 to 1 ns)
* add to it. The k0 array returns to zero only after they are on (HOLDK).
xtracke  TRACK          VSS VSS VDD VDD TRACKE  sky130_fd_sc_hd__dlygate4sd1_1
xbootp VDD VSS TRACKE OUTP GATEP boot_switch
xbootn VDD VSS TRACKE OUTN GATEN boot_switch

* Widths in proportion to the group capacitance for equal time constants
xmtfp      BFP    GATEP   OUTP   VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmtfp2     BFP2   GATEP   OUTP   VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmtdp      BDP    GATEP   OUTP   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmtm3p     BM3P   GATEP   OUTP   VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmtm2p     BM2P   GATEP   OUTP   VSS   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmtm1p     BM1P   GATEP   OUTP   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmtm0p     BM0P   GATEP   OUTP   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmtfn      BFN    GATEN   OUTN   VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmtfn2     BFN2   GATEN   OUTN   VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmtdn      BDN    GATEN   OUTN   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmtm3n     BM3N   GATEN   OUTN   VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmtm2n     BM2N   GATEN   OUTN   VSS   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmtm1n     BM1N   GATEN   OUTN   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmtm0n     BM0N   GATEN   OUTN   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Reference drivers
* ----------------------------------------------------------------------------

* Fixed group, 16 C_u a side in two halves
* The first half goes P side to VREFN and N side to VREFP at HOLD, the second
* half the other way; the second half gives back the 8 units of offset that
* the k0 array's mid-scale zero state moves. Each half has half the drivers
* and half the tracking switch of the whole group, for the same time constant.
* The off device on each side matches the junction load of the other side.
xmpfp      BFP    VDD     VREFP  VDD   sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmnfp      BFP    HOLD    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmpfn      BFN    HOLDB   VREFP  VDD   sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmnfn      BFN    VSS     VREFN  VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
* Second half, P side to VREFP and N side to VREFN
xmpfp2     BFP2   HOLDB   VREFP  VDD   sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmnfp2     BFP2   VSS     VREFN  VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmpfn2     BFN2   VDD     VREFP  VDD   sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmnfn2     BFN2   HOLD    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* Odd unit, both sides to VREFN
* It brings the sampling capacitance to 32 C_u without adding to the
* differential charge, and shifts the top-plate common mode by about 8 mV.
xmpdp      BDP    VDD     VREFP  VDD   sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmndp      BDP    HOLD    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmpdn      BDN    VDD     VREFP  VDD   sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmndn      BDN    HOLD    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Main switched groups
* 0.5 um of pfet and 0.25 um of nfet per C_u (0.42 um at least), about 0.3 ns
* with the array's own coupling, so the plates settle well before edge 1.
xmpb3p     BM3P   PGP3    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmnb3p     BM3P   NGP3    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmpb3n     BM3N   PGN3    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmnb3n     BM3N   NGN3    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmpb2p     BM2P   PGP2    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmnb2p     BM2P   NGP2    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmpb2n     BM2N   PGN2    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmnb2n     BM2N   NGN2    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmpb1p     BM1P   PGP1    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmnb1p     BM1P   NGP1    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpb1n     BM1N   PGN1    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmnb1n     BM1N   NGN1    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpb0p     BM0P   PGP0    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmnb0p     BM0P   NGP0    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmpb0n     BM0N   PGN0    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmnb0n     BM0N   NGN0    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* k0 groups
xmpk3p     BK3P   KGP3    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmnk3p     BK3P   KGP3    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmpk3n     BK3N   KGN3    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmnk3n     BK3N   KGN3    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmpk2p     BK2P   KGP2    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmnk2p     BK2P   KGP2    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmpk2n     BK2N   KGN2    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmnk2n     BK2N   KGN2    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmpk1p     BK1P   KGP1    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmnk1p     BK1P   KGP1    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpk1n     BK1N   KGN1    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xmnk1n     BK1N   KGN1    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmpk0p     BK0P   KGP0    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmnk0p     BK0P   KGP0    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmpk0n     BK0N   KGN0    VREFP  VDD   sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xmnk0n     BK0N   KGN0    VREFN  VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Top-plate switches
* ----------------------------------------------------------------------------

* Low-Vt pfet with its well on VCM, so there is no body effect at mid-rail.
* About 4 kohm at ss_cold against 1.25 pF, which resets the top plates within
* the seven clocks from edge 9 to edge 0.
xmtopp     TOPP   TOPG    VCM    VCM   sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmtopn     TOPN   TOPG    VCM    VCM   sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Capacitor arrays
* ----------------------------------------------------------------------------

* Main array, 32 C_u a side, of which 15 are switched
xcfp1      TOPP   BFP    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp2      TOPP   BFP    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp3      TOPP   BFP    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp4      TOPP   BFP    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp5      TOPP   BFP    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp6      TOPP   BFP    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp7      TOPP   BFP    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp8      TOPP   BFP    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp9      TOPP   BFP2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp10     TOPP   BFP2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp11     TOPP   BFP2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp12     TOPP   BFP2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp13     TOPP   BFP2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp14     TOPP   BFP2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp15     TOPP   BFP2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfp16     TOPP   BFP2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcdp       TOPP   BDP    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3p1     TOPP   BM3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3p2     TOPP   BM3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3p3     TOPP   BM3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3p4     TOPP   BM3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3p5     TOPP   BM3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3p6     TOPP   BM3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3p7     TOPP   BM3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3p8     TOPP   BM3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm2p1     TOPP   BM2P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm2p2     TOPP   BM2P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm2p3     TOPP   BM2P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm2p4     TOPP   BM2P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm1p1     TOPP   BM1P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm1p2     TOPP   BM1P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm0p1     TOPP   BM0P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

xcfn1      TOPN   BFN    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn2      TOPN   BFN    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn3      TOPN   BFN    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn4      TOPN   BFN    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn5      TOPN   BFN    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn6      TOPN   BFN    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn7      TOPN   BFN    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn8      TOPN   BFN    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn9      TOPN   BFN2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn10     TOPN   BFN2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn11     TOPN   BFN2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn12     TOPN   BFN2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn13     TOPN   BFN2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn14     TOPN   BFN2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn15     TOPN   BFN2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcfn16     TOPN   BFN2   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcdn       TOPN   BDN    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3n1     TOPN   BM3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3n2     TOPN   BM3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3n3     TOPN   BM3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3n4     TOPN   BM3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3n5     TOPN   BM3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3n6     TOPN   BM3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3n7     TOPN   BM3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm3n8     TOPN   BM3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm2n1     TOPN   BM2N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm2n2     TOPN   BM2N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm2n3     TOPN   BM2N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm2n4     TOPN   BM2N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm1n1     TOPN   BM1N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm1n2     TOPN   BM1N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcm0n1     TOPN   BM0N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* k0 array, 15 C_u a side
xck3p1     TOPP   BK3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3p2     TOPP   BK3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3p3     TOPP   BK3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3p4     TOPP   BK3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3p5     TOPP   BK3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3p6     TOPP   BK3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3p7     TOPP   BK3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3p8     TOPP   BK3P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck2p1     TOPP   BK2P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck2p2     TOPP   BK2P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck2p3     TOPP   BK2P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck2p4     TOPP   BK2P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck1p1     TOPP   BK1P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck1p2     TOPP   BK1P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck0p1     TOPP   BK0P   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

xck3n1     TOPN   BK3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3n2     TOPN   BK3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3n3     TOPN   BK3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3n4     TOPN   BK3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3n5     TOPN   BK3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3n6     TOPN   BK3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3n7     TOPN   BK3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck3n8     TOPN   BK3N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck2n1     TOPN   BK2N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck2n2     TOPN   BK2N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck2n3     TOPN   BK2N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck2n4     TOPN   BK2N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck1n1     TOPN   BK1N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck1n2     TOPN   BK1N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xck0n1     TOPN   BK0N   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* Reference decoupling, 12 x 1.82 pF = 21.8 pF
xcref1    VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref2    VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref3    VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref4    VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref5    VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref6    VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref7    VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref8    VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref9    VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref10   VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref11   VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcref12   VREFP  VREFN  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VCM decoupling, since bias_gen drives VCM through several kohm
xcvcm     VCM    VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* Parasitic estimates
* ----------------------------------------------------------------------------

* Top plates: 300 um of met4 strap over the array and 100 um to the
* comparator at about 0.08 fF/um, so 32 fF a side.
cwtopp    TOPP   VSS    32f
cwtopn    TOPN   VSS    32f
* Bottom plates: met3 plate to substrate 0.5 fF per unit and 2 fF of routing.
* The fixed group's two halves carry the whole group's 10 fF, 5 fF each;
* the rule would give each half its own 2 fF of routing (6 fF), which the
* drawn array is to settle.
cwbfp     BFP    VSS    5f
cwbfp2    BFP2   VSS    5f
cwbdp     BDP    VSS    2.5f
cwbm3p    BM3P   VSS    6f
cwbm2p    BM2P   VSS    4f
cwbm1p    BM1P   VSS    3f
cwbm0p    BM0P   VSS    2.5f
cwbk3p    BK3P   VSS    6f
cwbk2p    BK2P   VSS    4f
cwbk1p    BK1P   VSS    3f
cwbk0p    BK0P   VSS    2.5f
cwbfn     BFN    VSS    5f
cwbfn2    BFN2   VSS    5f
cwbdn     BDN    VSS    2.5f
cwbm3n    BM3N   VSS    6f
cwbm2n    BM2N   VSS    4f
cwbm1n    BM1N   VSS    3f
cwbm0n    BM0N   VSS    2.5f
cwbk3n    BK3N   VSS    6f
cwbk2n    BK2N   VSS    4f
cwbk1n    BK1N   VSS    3f
cwbk0n    BK0N   VSS    2.5f

.ends sar_cdac

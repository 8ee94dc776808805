* ----------------------------------------------------------------------------
* bias_gen.spice  constant-gm bias, start-up, bias-ready and dividers
* ----------------------------------------------------------------------------
*
* IB_OTA   sources 2x the core current (4 uA at tt) into the ota's nfet diode
* BIAS_OK  high once the core current is within about 20% of its working value
* PD       high stops the core, cuts both dividers and pulls BIAS_OK low

.subckt bias_gen VDD VSS PD VREFP VREFN VCM VHALF IB_OTA BIAS_OK

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XPDI  PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1
XPD1  PG  PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2  NG  PD  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------
* nfet_01v8 W=8 L=1 at 2 uA is the unit the ota's input pair copies
XN1   NG  NG  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2A  PG  NG  NR  VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2B  PG  NG  NR  VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2C  PG  NG  NR  VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2D  PG  NG  NR  VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XR0 and the divider legs are fixed-width res_high_po models (the names
* Magic extracts). 1.41 um bodies for the core resistor and its start-up
* replica, since the core current follows their match; 28.3 kohm at tt.
XR0   NR  VSS VSS sky130_fd_pr__res_high_po_1p41 l=121.74
* wide pfets at low density keep the diode under 1.15 V at ss_cold
XP1   NG  PG  VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2   PG  PG  VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* Weak always-on pull-up of 0.3 to 0.9 uA, built from four 0.42/5 pfets in
* series. A single 0.42/20 device falls in a model bin whose Pclm is negative
* at ss, which ngspice's model check rejects.
XS2A  ST1 PD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2B  ST2 PD  ST1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2C  ST3 PD  ST2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2D  ST  PD  ST3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* three times XN1, over five times the pull-up, so ST rests within 10 mV of VSS
XS3   ST  NG  VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XS4   ST  PD  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* narrow, so the kick on PG stays between 10 and 25 uA
XS1   PG  ST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Bias output
* ---------------------------------------------------------------------------
XP3   IB_OTA PG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---------------------------------------------------------------------------
* Bias-ready detector
* ---------------------------------------------------------------------------
* XD1 with four core resistors replicates a quarter of XN2. It sinks more than
* the 1.25/4 copy from XP5 until the core current is near its working value.
XP5   U   PG  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD1   U   NG  ND0 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD1  ND0 ND1 VSS sky130_fd_pr__res_high_po_1p41 l=121.74
XRD2  ND1 ND2 VSS sky130_fd_pr__res_high_po_1p41 l=121.74
XRD3  ND2 ND3 VSS sky130_fd_pr__res_high_po_1p41 l=121.74
XRD4  ND3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=121.74
XU1   U   ST  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2   U   PD  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1   U   VSS VSS VDD VDD UN sky130_fd_sc_hd__inv_1
XI2   UN  PD  VSS VSS VDD VDD OKI sky130_fd_sc_hd__nor2_1
XI3   OKI VSS VSS VDD VDD BIAS_OK sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Dividers
* ---------------------------------------------------------------------------
* VCM legs of about 30 kohm (13 uA from the references) so that VCM settles
* within 0.3 us of PD release and the top-plate resets move it by under 1%;
* 1.41 um bodies, since VCM is set by their ratio
XRV1  VREFP VCM VSS sky130_fd_pr__res_high_po_1p41 l=133.02
XRV2  VCM   NV  VSS sky130_fd_pr__res_high_po_1p41 l=133.02
XSV   NV    PDB VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 7.3 pF on VCM besides the array's own 1.8 pF, so that the top-plate resets
* of the CDAC kick it by about 4 mV, under 1%
XCV1  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV4  VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* VDD/2 legs: 0.35 um, the narrowest fixed width, for 300 um of length
XRH1  VDD   VHALF VSS sky130_fd_pr__res_high_po_0p35 l=298.6
XRH2  VHALF NH    VSS sky130_fd_pr__res_high_po_0p35 l=298.6
XSH   NH    PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH   VHALF VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ends bias_gen

* ----------------------------------------------------------------------------
* adc_core.spice  analog core of the modulator with wire loads
* ----------------------------------------------------------------------------
* Not a leaf: benches include this file, and signoff supplies the leaves.

.subckt adc_core VDD VSS PD INP INN VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3
+ TOPRST TRACK CLKC B3 B2 B1 B0 K3 K2 K1 K0 DAC_EN RST_INT
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ COMP BIAS_OK VCM VHALF

* ----------------------------------------------------------------------------
* Bias and op-amp
* ----------------------------------------------------------------------------
xbias   VDD VSS PD VREFP VREFN VCM VHALF IBOTA BIAS_OK bias_gen
xota    VDD VSS PD IBOTA VHALF VGP VGN OUTP OUTN CMS CMG ota
* CM loop joint, outside the op-amp so that benches can break it at ports.
* It carries no DC current and adds a pole above 1 GHz.
xrb     CMS     CMG     VSS sky130_fd_pr__res_high_po_1p41 l=1.85

* ----------------------------------------------------------------------------
* Loop filter network and feedback DAC
* ----------------------------------------------------------------------------
xnet    VDD VSS INP INN VGP VGN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 RST_INT
+       DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14
+       DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 lf_net
xdac    VDD VSS VREFP VREFN DAC_EN
+       T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+       DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14
+       DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 fb_dac

* ----------------------------------------------------------------------------
* Quantizer
* ----------------------------------------------------------------------------
* The array inverts, so TOPN goes to the comparator's INP.
xcdac   VDD VSS VREFP VREFN VCM OUTP OUTN TOPP TOPN TRACK TOPRST
+       B3 B2 B1 B0 K3 K2 K1 K0 sar_cdac
xcmp    VDD VSS CLKC TOPN TOPP COMP COMPN comparator

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* met2 and met3 at about 0.1 fF/um, lengths from the floorplan estimate
cwop    OUTP   VSS  25f
cwon    OUTN   VSS  25f
cwvgp   VGP    VSS  8f
cwvgn   VGN    VSS  8f
cwib    IBOTA  VSS  15f
cwvcm   VCM    VSS  20f
cwvh    VHALF  VSS  30f
cwcmp   COMP   VSS  10f
cwcmpn  COMPN  VSS  5f
* DAC unit wires, 50 um each from the switches to the resistor array
cwdp0   DP0    VSS  5f
cwdp1   DP1    VSS  5f
cwdp2   DP2    VSS  5f
cwdp3   DP3    VSS  5f
cwdp4   DP4    VSS  5f
cwdp5   DP5    VSS  5f
cwdp6   DP6    VSS  5f
cwdp7   DP7    VSS  5f
cwdp8   DP8    VSS  5f
cwdp9   DP9    VSS  5f
cwdp10  DP10   VSS  5f
cwdp11  DP11   VSS  5f
cwdp12  DP12   VSS  5f
cwdp13  DP13   VSS  5f
cwdp14  DP14   VSS  5f
cwdn0   DN0    VSS  5f
cwdn1   DN1    VSS  5f
cwdn2   DN2    VSS  5f
cwdn3   DN3    VSS  5f
cwdn4   DN4    VSS  5f
cwdn5   DN5    VSS  5f
cwdn6   DN6    VSS  5f
cwdn7   DN7    VSS  5f
cwdn8   DN8    VSS  5f
cwdn9   DN9    VSS  5f
cwdn10  DN10   VSS  5f
cwdn11  DN11   VSS  5f
cwdn12  DN12   VSS  5f
cwdn13  DN13   VSS  5f
cwdn14  DN14   VSS  5f

.ends adc_core

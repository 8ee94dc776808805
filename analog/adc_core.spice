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
* Counted from a plain floorplan of the drawn cells (scripts/wire_loads.py reads
* their port lines from build/gds and prints each length): lf_net (749 x 610 um)
* at the origin, its port lines in the met3 field that reaches its bottom edge;
* the op-amp (78 x 144 um) 10 um under that edge with its port field under the
* network's op-amp lines; the joint resistor in that channel on the CMS line;
* sar_cdac 10 um right of the op-amp, its inputs on its left edge, and the
* comparator right of sar_cdac; bias_gen 10 um under the op-amp; fb_dac under
* the network's DAC lines, left of the op-amp. A wire runs on met4 over its own
* port line's column and bends in the channels.
* Capacitance per um from the kit's sky130A.tech (extract section, the same as
* the met3 and met4 entries of the hd techlef): a 0.4 um met4 wire over a drawn
* met3 field 0.144 fF/um (8.42 aF/um2 area, 70.52 aF/um fringe onto met3 at each
* edge); a 0.4 um wire in a channel 0.087 fF/um (met3: 12.37 aF/um2, 40.99 aF/um
* an edge); 20 um of wire inside an undrawn cell at 0.144 fF/um.

* Op-amp nodes, shared with benches/lf_loop.sp, which puts VGP and VGN on the
* network's side of its loop break.
xwota   VSS OUTP OUTN VGP VGN IBOTA VHALF CMS CMG ota_wires

* Other nets
* VCM: bias_gen to sar_cdac round the op-amp's right edge, 50 um in channels and 20 um in each cell
cwvcm   VCM    VSS  10f
* COMP: 20 um out of the comparator and about 90 um in channels to adc_ctrl's input
cwcmp   COMP   VSS  10.7f
* COMPN: no block reads it; the comparator's pin stub, about 35 um in the cell
cwcmpn  COMPN  VSS  5f
* DAC unit wires: fb_dac's outputs 10 um under the network, then up each DP
* or DN line's column over the met3 field to its port piece
* DP0: 10 um channel, 241 um up its column to the port piece, 20 um in fb_dac
cwdp0   DP0    VSS  38.6f
* DP1: 10 um channel, 236 um up its column to the port piece, 20 um in fb_dac
cwdp1   DP1    VSS  37.9f
* DP2: 10 um channel, 235 um up its column to the port piece, 20 um in fb_dac
cwdp2   DP2    VSS  37.7f
* DP3: 10 um channel, 234 um up its column to the port piece, 20 um in fb_dac
cwdp3   DP3    VSS  37.5f
* DP4: 10 um channel, 232 um up its column to the port piece, 20 um in fb_dac
cwdp4   DP4    VSS  37.3f
* DP5: 10 um channel, 306 um up its column to the port piece, 20 um in fb_dac
cwdp5   DP5    VSS  48.0f
* DP6: 10 um channel, 302 um up its column to the port piece, 20 um in fb_dac
cwdp6   DP6    VSS  47.3f
* DP7: 10 um channel, 300 um up its column to the port piece, 20 um in fb_dac
cwdp7   DP7    VSS  47.1f
* DP8: 10 um channel, 299 um up its column to the port piece, 20 um in fb_dac
cwdp8   DP8    VSS  47.0f
* DP9: 10 um channel, 298 um up its column to the port piece, 20 um in fb_dac
cwdp9   DP9    VSS  46.8f
* DP10: 10 um channel, 370 um up its column to the port piece, 20 um in fb_dac
cwdp10  DP10   VSS  57.1f
* DP11: 10 um channel, 365 um up its column to the port piece, 20 um in fb_dac
cwdp11  DP11   VSS  56.4f
* DP12: 10 um channel, 364 um up its column to the port piece, 20 um in fb_dac
cwdp12  DP12   VSS  56.2f
* DP13: 10 um channel, 362 um up its column to the port piece, 20 um in fb_dac
cwdp13  DP13   VSS  56.1f
* DP14: 10 um channel, 361 um up its column to the port piece, 20 um in fb_dac
cwdp14  DP14   VSS  55.9f
* DN0: 10 um channel, 360 um up its column to the port piece, 20 um in fb_dac
cwdn0   DN0    VSS  55.8f
* DN1: 10 um channel, 362 um up its column to the port piece, 20 um in fb_dac
cwdn1   DN1    VSS  56.0f
* DN2: 10 um channel, 363 um up its column to the port piece, 20 um in fb_dac
cwdn2   DN2    VSS  56.2f
* DN3: 10 um channel, 364 um up its column to the port piece, 20 um in fb_dac
cwdn3   DN3    VSS  56.3f
* DN4: 10 um channel, 367 um up its column to the port piece, 20 um in fb_dac
cwdn4   DN4    VSS  56.8f
* DN5: 10 um channel, 297 um up its column to the port piece, 20 um in fb_dac
cwdn5   DN5    VSS  46.7f
* DN6: 10 um channel, 299 um up its column to the port piece, 20 um in fb_dac
cwdn6   DN6    VSS  46.9f
* DN7: 10 um channel, 300 um up its column to the port piece, 20 um in fb_dac
cwdn7   DN7    VSS  47.1f
* DN8: 10 um channel, 301 um up its column to the port piece, 20 um in fb_dac
cwdn8   DN8    VSS  47.2f
* DN9: 10 um channel, 304 um up its column to the port piece, 20 um in fb_dac
cwdn9   DN9    VSS  47.7f
* DN10: 10 um channel, 232 um up its column to the port piece, 20 um in fb_dac
cwdn10  DN10   VSS  37.3f
* DN11: 10 um channel, 233 um up its column to the port piece, 20 um in fb_dac
cwdn11  DN11   VSS  37.4f
* DN12: 10 um channel, 234 um up its column to the port piece, 20 um in fb_dac
cwdn12  DN12   VSS  37.6f
* DN13: 10 um channel, 236 um up its column to the port piece, 20 um in fb_dac
cwdn13  DN13   VSS  37.8f
* DN14: 10 um channel, 238 um up its column to the port piece, 20 um in fb_dac
cwdn14  DN14   VSS  38.2f

.ends adc_core

* ----------------------------------------------------------------------------
* ota_wires  wire loads on the op-amp's ports
* ----------------------------------------------------------------------------
* One place for adc_core and benches/lf_loop.sp. Lengths from the floorplan
* above (op-amp part + channel + other cell), at 0.144 fF/um over a drawn met3
* field and 0.087 fF/um in a channel.
.subckt ota_wires VSS OUTP OUTN VGP VGN IBOTA VHALF CMS CMG
* OUTP: 21 + 29 + 139 um to lf_net's OUTP line (138 um up its column), and 38 + 10 + 20 um to sar_cdac
cwop    OUTP   VSS  34.8f
* OUTN: 10 + 21 + 309 um to lf_net's OUTN line, which starts 309 um up the network, and 38 + 10 + 20 um to sar_cdac
cwon    OUTN   VSS  57.1f
* VGP: 88 um down to the op-amp's INP piece, 28 um across the channel, 240 um up lf_net's VGP column
cwvgp   VGP    VSS  49.7f
* VGN: 109 um down to the op-amp's INN piece, 22 um across the channel, 11 um up lf_net's VGN column
cwvgn   VGN    VSS  19.2f
* IBOTA: 11 um up the op-amp's IB column from its bottom edge, 10 um channel, 20 um in bias_gen
cwib    IBOTA  VSS  5.4f
* VHALF: 71 um up the op-amp's VHALF column from its bottom edge, 10 um channel, 20 um in bias_gen
cwvh    VHALF  VSS  14.0f
* CMS: its line ends at the op-amp's top edge, 2 um to the joint resistor's head
cwcms   CMS    VSS  0.2f
* CMG: from the resistor's far head 3 um in the channel, then 72 um down to the op-amp's CMG piece
cwcmg   CMG    VSS  10.7f
.ends ota_wires

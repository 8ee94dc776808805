# henna-loop CT delta-sigma monitor ADC

A SKY130 hard macro holding a second-order continuous-time delta-sigma ADC for the
received-power and laser-bias monitor of an optical-link transceiver. It converts at
4 MS/s from a 64 MHz clock with 60 dB SNDR over 125 kHz as its target, runs from 1.62
to 1.98 V over -20 to 85 C, and sleeps between readings behind a power-down pin with
a wake-up time of at most 2 us. The loop filter also does the anti-aliasing that a
Nyquist converter would need a separate filter for.

`signoff` is a required tool. Only SIGNOFF PASS is signed off; the current verdict and
every open row are printed by `make check` from `signoff/pending`.

## 1. Design

One two-stage Miller op-amp with continuous-time CMFB and a res_high_po and
cap_mim_m3_1 network form a single-amplifier resonator (k1 = 1, k2 = 2.06). A
cross-coupled resistor R_x into the resonator's T-node cancels the zero of the input
path. A 4-bit SAR quantizer with a StrongARM comparator holds two capacitive DACs:
the main array samples the filter output on bootstrapped switches, and the k0 array
subtracts the previous code in the charge domain to compensate the excess loop
delay. An NRZ resistor DAC of 15 units feeds the code back to the virtual grounds
9/16 of a sample after the sampling edge. The comparator clock rises half a clock
after each of edges 1, 3, 5 and 7, so the references have recovered from the
plates' first switching before the first bit is decided. A constant-gm bias with start-up gives
BIAS_OK, which is also the power-on reset. SystemVerilog logic divides the clock by
16, sequences the SAR and blocks its own clock with one gate in power-down.

```
            R_in             C2          C1
 INP/INN ─┬─/\/\─┬── VG ──┬───||───┬───||───┬── OUT ──┬── main CDAC (32 C_u) ──┐
          │      │        │        X        │         │                        │
          │  R_x (cross)  │    2R_T (X+ to X-)        └── k0 CDAC (y[n-1]) ────┤── StrongARM ── adc_ctrl ── DOUT[3:0]
          └─/\/\──────────┼────────┘        │                                  │        │
                 15 x R_u │      ota (VG in, OUT out, CT CMFB)                  │        │ code on edge 9
 VREFP/N ── fb_dac ─/\/\──┘                                                    │        │
                 ^───────────────── thermometer code T[14:0] ──────────────────┴────────┘
 bias_gen: constant-gm bias, start-up, BIAS_OK, PD, VCM and VDD/2 dividers
```

The leaf blocks are listed in the table below, one SPICE subcircuit a file.

| Block | File | Contents |
|---|---|---|
| bias_gen | analog/bias_gen.spice | beta-multiplier core on res_high_po, start-up, BIAS_OK, VCM and VDD/2 dividers cut in PD |
| ota | analog/ota.spice, layout/lf_core.py | two-stage Miller, fully differential, CT CMFB to VDD/2, CM sense and CMFB gate on ports CMS and CMG; drawn |
| lf_net | analog/lf_net.spice, layout/lf_core.py | R_in, cross-coupled R_x, 2R_T, C1, C2 = 2 C1 with 15 geometric trim units decoded from TRIM[3:0], integrator reset, and the 30 DAC unit resistors (res_unit, 640 kohm in 16 segments); drawn |
| fb_dac | analog/fb_dac.spice | NRZ unit switches to VREFP and VREFN, open when EN is low |
| sar_cdac | analog/sar_cdac.spice | main and k0 arrays, top-plate switches, reference decoupling |
| boot_switch | analog/boot_switch.spice | bootstrapped gate drive of the tracking switches |
| comparator | analog/comparator.spice | StrongARM with inverters and NOR latch |
| adc_core | analog/adc_core.spice | the analog core above the leaves, with the CM joint resistor and wire loads |
| adc_ctrl | rtl/adc_ctrl.sv | divider, SAR sequencer, retiming, reset synchroniser, PD clock gate |

The op-amp is drawn by layout/lf_core.py, a klayout.db script that places MOS finger
rows, res_high_po segments, MIM units, contacts, taps and straight wires from a
device table that mirrors analog/ota.spice (`make all` writes build/gds/ota.gds).
The input pair is an ABBA common centroid with end dummies inside a substrate ring,
the loads, second stage and bias mirrors lie in rows on one centre line, each 400
kohm CM sense leg is eight 50 um segments, and the Miller and sense-bypass
capacitors are MIM units in a column beside the rows. The PD inverter is the kit's
standard cell. Each first-stage load is split into a fixed half on VBP (XM7, XM8,
in the source row beside the bias diode XB4) and a half on the CMFB diode's VBC
(XM3, XM4), which sets the common-mode crossover near 9 MHz (doc/failures.rst,
entry 40). The cell measures 81.81 x 144.99 um (11,862 um2) and passes KLayout's
and Magic's DRC and LVS in `signoff run signoff/ota.toml`, whose row holds the
op-amp's open-loop gain with 2 pF loads at 50 dB or more (72.15 dB extracted at
ff_hot, the worst corner, in that run at commit 7420590). Magic's extraction adds
543 fF of wiring capacitance, of which VBC carries 31 fF, VBP 46 fF, S1P and S1N 62
and 53 fF, and OUTP and OUTN 51 and 56 fF. The picture below is made from the GDS by
scripts/render_gds.py with the kit's layer properties. `make all` takes 0.2 s for
the script, and Magic's extraction of the cell about 1 s.

![Drawn op-amp](doc/ota_layout.png)

The same script draws the network (build/gds/lf_net.gds) from a device table that
mirrors analog/lf_net.spice. All 496 resistor segments (per side R_in 1, R_x 3, R_T 4
and the DAC units 15 x 16) are identical vertical 39.23 um res_high_po bodies in
three rows, with a dummy at each row end and a dummy row above and below (354
dummies). The DAC pairs fill a 3 x 5 grid in row order, each slot holding P unit s
beside N unit 14 - s, so slot s and slot 14 - s mirror each other through the
array's centre and a linear gradient in either direction leaves g_Pi + g_Ni
constant; `make gradient` shows the model's HD2 at its floor of -91 dBc in the
drawn placement against -65.6 dBc for the old pairing under a 0.5% gradient (doc/design_review.rst,
finding 24). The network segments sit at the row ends next to the met3 field. Each
trim bank is one row of MIM units with its series and shunt switches in rows
directly under it: every device's drain strip lies on the met3 line of its own
plate, every switch has its own n-well or deep n-well pocket, the shunts' sources
join a T-node line per unit that meets the row's top-plate bar, and the reset
switch leads its series row. The fixed C2 C1 C2 units of each side form one row,
the two sides mirrored about the middle. The decoder and gate drivers are the
kit's standard cells, stacked with their own taps. The cell measures 749.1 x 609.5
um (456,590 um2, against the plan's estimate of 350 x 350 um) and holds 17.6 pF of
extracted wiring capacitance, 760 fF of it on each T-node, 605 fF on each virtual
ground and 303 fF on each output (doc/failures.rst, entry 36).

`signoff run signoff/lf_net.toml` passes KLayout's and Magic's DRC, LVS, the
extraction and its row, the ratio (k2/2)^2/(k1/2) of the network with an ideal
op-amp at trim code 15 held to the schematic's value at tt +-2% (2.0937 to 2.1792):
the schematic reads 2.1327 to 2.1425 over the three corners and the extracted
network 2.1582 to 2.1772, the worst at ff_hot 0.09% inside the limit. The planted
short of the first R_T segment in the layout script moves it to 1.92. Every locked
row of signoff/adc.toml now simulates the extracted op-amp and network.

![Drawn network](doc/lf_net_layout.png)

The macro's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | differential input, full scale +-(VREFP - VREFN), common mode (VREFP + VREFN)/2 |
| VREFP, VREFN | reference | 1.3 V and 0.5 V |
| CLK | in | 64 MHz |
| PD | in | power-down, high stops bias, op-amp and dividers and blocks the clock |
| TRIM[3:0] | in | static loop filter trim, chosen at 27 C for each process corner |
| DOUT[3:0] | out | code 0 to 15, offset binary, mid-scale 7.5 |
| STROBE | out | one clock pulse when DOUT changes |

## 2. Results

Every figure below comes from the sign-off run of commit ca0e5a7 in `.ci/run` on a
clean clone with an empty HOME (`signoff run signoff/adc.toml -j 8`, corners tt,
ss_cold and ff_hot, with the supply and temperature points and mismatch samples
that each row names). Every bench that holds the op-amp or the network simulates
Magic's extraction of their drawn layouts; bias_gen, fb_dac, sar_cdac, boot_switch
and comparator are schematics with the wire loads of analog/adc_core.spice.
signoff's own table calls each row "met on the schematic", its word for a
configuration of kind models. The model rows come from the model bench's block
simulations of the same cells. The worst value over those runs is given. The spec
check passed 37 of 37 rows in 2634 s. The run's verdicts and CPU time are given
in the CPU table at the end of this section, and the open items of
`signoff/pending` are not rows of that configuration.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Mean code at +FS/4, samples 6 to 21, tt | 9.0 to 10.0 | 9.5 | tt | extracted op-amp and network |
| Mean code at +FS/4, every corner | 9.0 to 10.0 | 9.4375 | ss_cold | extracted op-amp and network |
| Transistor minus model mean code | at most 0.5 | 0.125 | tt | extracted op-amp and network and model |
| k1 after trim | 0.9 to 1.1 | 0.9248 to 1.0486 | ff_hot, 85 C, 1.62 V (lowest) | extracted op-amp and network |
| k2 after trim | 1.854 to 2.266 | 1.9393 to 2.0476 | ff_hot, 85 C, 1.62 V (lowest) | extracted op-amp and network |
| k1, k2 over 10 mismatch samples | as above | 0.9863 to 0.9958, 1.9907 to 2.0185 | tt | extracted op-amp and network |
| Largest k1 step between adjacent trim codes | at most 7.5% | 7.444% | ss_cold, -20 C, 1.62 V | extracted op-amp and network |
| Trim code chosen at 27 C | 1 to 14 | 1 to 14 | ss_cold, ff_hot | extracted op-amp and network |
| Differential phase margin, loaded, worst of the trim code and codes 0 and 15 | at least 55 deg | 69.10 deg (code 15) | ff_hot, -20 C, 1.62 V | extracted op-amp and network |
| Common-mode phase margin, loaded, worst of the trim code and codes 0 and 15 | at least 55 deg | 67.35 deg (code 15) | ff_hot, -20 C, 1.62 V | extracted op-amp and network |
| Op-amp DM gain and CM loop gain at 1 Hz in the loop-gain bench | at least 40 dB | 71.49 dB, 70.40 dB | ff_hot, 85 C, 1.62 V | extracted op-amp and network |
| Bias start-up from a supply ramp | at most 2 us | 1.4236 us | ss_cold | extracted op-amp and network |
| Start-up device current after BIAS_OK, share of the core current | at most 1% | 1.4e-4 % | ff_hot, 85 C, 1.98 V | extracted op-amp and network |
| Wake-up from PD release | at most 2 us | 1.2335 us | ss_cold | extracted op-amp and network |
| Idle codes after 12 samples | at most 3 codes | 0.5 | all | extracted op-amp and network |
| Idle codes over 5 mismatch samples | at most 3 codes | 1.5 | tt, sample 2 | extracted op-amp and network |
| Idle codes 12 samples after a supply ramp with PD low | at most 3 codes | 0.5 | all | extracted op-amp and network |
| Power-down current, clock running | at most 1 uA | 0.255 uA | ff_hot | extracted op-amp and network, unrouted logic on the kit's plain cell netlists, which carry no junction areas or cell wiring, so the logic's switching reads low |
| Active power | at most 900 uW | 337.98 uW | tt | extracted op-amp and network, unrouted logic on the kit's plain cell netlists, which carry no junction areas or cell wiring, so the logic's switching reads low |
| SNDR at -6 dBFS over 125 kHz | at least 60 dB | 66.15 dB | ff_hot | model from block simulations of the extracted op-amp and network |
| Alias rejection near 4 MHz | at least 40 dB | 58.71 dB | ss_cold | model from block simulations of the extracted op-amp and network |
| Logic bench mismatches, unknown outputs after reset | 0 | 0, 0 | RTL | Icarus |
| Routing violations, slack slow and fast with 5% derate | 0, at least 0 ns | 0, 0.51 ns, 0.126 ns | flow | OpenROAD |
| Switch on-resistance: trim series, integrator reset, DAC to VREFN and VREFP | 5000, 1000, 1280, 1280 ohm | 3010.5, 532.1, 907.5, 720.4 ohm | ss_cold | extracted op-amp and network |
| Sampled top-plate difference | at most 1% | 0.055% | ff_hot | schematic of sar_cdac and boot_switch |
| SAR codes against the quantizer equation | 0 | 0 | tt | schematic quantizer, RTL logic |
| Device stress of the boot and tracking switches, over the supply | at most 20 mV | 13.9 mV | ss_cold | schematic of sar_cdac and boot_switch |
| Gap between each plate's tracking switch and its reference drivers | at least 0.2 ns | 0.296 ns | ff_hot | schematic of sar_cdac and boot_switch |
| Power-down current, stretch | at most 0.2 uA | 0.255 uA (missed) | ff_hot | extracted op-amp and network, unrouted logic on the kit's plain cell netlists, which carry no junction areas or cell wiring, so the logic's switching reads low |
| SNDR, stretch | at least 63 dB | 66.15 dB | ff_hot | model |

The op-amp's split first-stage loads cost nothing measurable in power or wake-up.
Run side by side with commit 42296a5 at tt, active power reads 337.98 against
337.30 uW (the recounted wire loads included) and the wake-up time and codes are
the same at tt, ss_cold and ff_hot; the open-loop gain reads 72.15 dB at ff_hot
(72.04 dB before), the model's noise estimate rises 1.4 to 1.7%, and the model's
SNDR moves by less than its 0.4 dB spread over tone phases (doc/failures.rst,
entry 40).

The table below sets the figures that the op-amp's layout can move beside
those of the schematic, from the sign-off run of commit 19a6637 (schematic)
and of commit 5c83b1a (extracted op-amp). Both are worst values over the three
corners. The model's SNDR is one tone phase a corner, and it spreads by about
0.4 dB over tone phases (review finding 22), so its change is not resolved.

| Row | Schematic (19a6637) | Extracted op-amp (5c83b1a) |
|---|---|---|
| Differential phase margin | 77.8 deg, ff_hot, -20 C, 1.62 V | 78.5 deg, ff_hot, -20 C, 1.62 V |
| Common-mode phase margin | 62.2 deg, ff_hot, -20 C, 1.98 V | 62.2 deg, ff_hot, -20 C, 1.98 V |
| Wake-up from PD release | 1.2335 us, ss_cold | 1.2335 us, ss_cold |
| Mean code at +FS/4, tt | 9.4375 | 9.4375 |
| Mean code at +FS/4, every corner | 9.375, ff_hot | 9.375, ff_hot |
| Model SNDR | 65.79 dB, ff_hot | 66.74 dB, tt |
| Active power | 325.9 uW | 335.9 uW |
| Op-amp open-loop gain, 2 pF loads (`signoff run signoff/ota.toml` at commit 5c83b1a) | 71.76 dB, ff_hot | 72.04 dB, ff_hot |

The next table sets the figures that the network's layout moves beside those of
the schematic network, both with the extracted op-amp. The schematic column comes
from the sign-off run of commit 5c83b1a (worst over the three corners, with the
supply and temperature points and mismatch samples of each row). The extracted
column comes from `signoff sim signoff/adc.toml BENCH --corner C --samples 0` at
commit fca7009, without mismatch samples: lf_coeff and lf_loop at tt, ss_cold and
ff_hot, and wake, dc_quarter and the model at tt alone. In `.ci/run` on a clean
clone of commit bd7797c every row of signoff/adc.toml passed at the three corners on
the extracted op-amp and network (37 of 37), while its fault check missed
cm_joint_inside_ota, since two of its runs found no operating point in 30
minutes. lf_loop now sets a finer gmin stepping, and `signoff sim signoff/adc.toml
lf_loop --samples 0` with the bench of commit 9ea60f2 on a patched copy ended
all twelve runs and read -0.003 to -0.002 dB
(doc/failures.rst, entry 39). `.ci/run` on a clean clone of commit ef27db0 then
gave SIGNOFF PASS for all three configurations: 37 of 37 rows on the extracted
op-amp and network, and 4 of 4 planted faults caught.

| Row | Schematic network (5c83b1a) | Extracted network (fca7009) |
|---|---|---|
| k1 after trim | 0.949 to 1.067 | 0.9246 to 1.0481 |
| k2 after trim | 1.926, ss_cold, 85 C, 1.62 V | 1.9387 to 2.0461 |
| Largest k1 step between adjacent trim codes | 7.42%, ss_cold | 7.443%, ss_cold |
| Differential phase margin | 78.5 deg, ff_hot, -20 C, 1.62 V | 72.5 deg, ff_hot, -20 C, 1.62 V |
| Common-mode phase margin | 62.2 deg, ff_hot, -20 C, 1.98 V | 56.4 deg, ff_hot, -20 C, 1.98 V |
| Wake-up from PD release | 1.2335 us, ss_cold | 1.1553 us, tt |
| Mean code at +FS/4, tt | 9.4375 | 9.5 (model 9.625) |
| Model SNDR at -6 dBFS | 66.74 dB, tt | 67.10 dB, tt |
| Alias rejection near 4 MHz (model) | 59.55 dB, ss_cold | 59.08 dB, tt |
| Loop filter area | op-amp 11,223 um2 | op-amp 11,223 um2 and network 456,590 um2 |

The common-mode margin lost about 6 deg to the network's wiring (303 fF on each
output, 605 fF on each virtual ground and 760 fF on each T-node), and read 56.4 deg
at ff_hot with the trim pins at code 8. lf_loop now trims each corner as the
whole-circuit benches do and reads the corner's code and codes 0 and 15, with the
op-amp's wire loads counted from a floorplan of the drawn cells (ota_wires in
analog/adc_core.spice, 34.8 and 57.1 fF on the outputs). Code 15 is the worst at
every corner. With the op-amp's split loads the worst margins read 69.10 deg DM and
67.35 deg CM at ff_hot, -20 C, 1.62 V, and 68.12 and 66.73 deg with 150 fF more on
each output for the quantizer's drawing (`make lf_reserve` at commit 0061816,
extracted op-amp and network; doc/failures.rst, entries 40 and 42).

The main run converts +FS/4 from power-down release at tt with trim code 7 and
gives the codes 8 8 7 8 7 9 10 10 9 9 10 9 10 10 9 9 10 9 10 10 9 (`make
cpu-compare` at commit 909a3b5, the same deck and cells as commit ca0e5a7). The
first codes are the code register's reset value and the held samples, the mean
over samples 6 to 21 is 9.5, and the model on the same input gives 9.625.

Active power splits into 241.5 uW of analog supply, 23.7 uW from the references
and 72.8 uW of logic (power at tt in `make cpu-compare` at commit 909a3b5), with the
logic and the standard cells inside the other blocks on the kit's plain cell
netlists, which carry no junction areas or cell wiring, so the logic's switching
reads low. The model's noise is an estimate from .noise, since ngspice has no
periodic noise analysis and its devices are silent in transient. The model bench
computes the alias rejection from the loop's transfer functions with the measured
coefficients. The project's own rows (switch on-resistance, sampling error,
quantizer codes, the supply ramp, bias readiness, the start-up device current,
device stress and the non-overlap gap) are met at every corner. The boot switch
keeps every device within 20 mV of the supply, and its slower turn-off is covered by
a non-overlap delay in sar_cdac that follows it over the corners (doc/failures.rst,
entries 25 and 27). The stress bench also records the largest junction reverse bias,
3.27 V at ff_hot, for which the kit here states no rating.

The model is linear, so the circuit's own distortion is read from transistor
tone runs (`make tone`, outside CI), which print the tone, HD2, HD3 and in-band
SNDR of the codes beside the model's on the same sampled input and window.
One-change runs traced the second harmonic to the k0 array's code-0 zero state
(doc/failures.rst, entry 31); the mid-scale zero state is in sar_cdac since
commit 6582e4c. The table gives the schematic's figures with a -6 dBFS tone,
each corner at its own trim code, from `make tone CORNER=C SAMPLES=N FREQ=F` at
commit 106ddc5 (one ngspice thread a run, up to eight runs on 8 cores).

| Corner | Trim | Record | HD2 (dBc) | HD3 (dBc) | SNDR (dB) | Model HD2 | Model SNDR |
|---|---|---|---|---|---|---|---|
| tt | 7 | 512 codes, 39.0625 kHz | -75.14 | -67.36 | 66.07 | -80.07 | 69.00 |
| ss_cold | 1 | 512 codes, 39.0625 kHz | -78.27 | -72.35 | 68.24 | -73.99 | 66.37 |
| ff_hot | 14 | 512 codes, 39.0625 kHz | -77.91 | -69.28 | 67.97 | -76.44 | 68.19 |
| tt | 7 | 256 codes, 46.875 kHz | not separated | not separated | 62.56 | | 65.82 |
| ss_cold | 1 | 256 codes, 46.875 kHz | not separated | not separated | 67.15 | | 69.50 |
| ff_hot | 14 | 256 codes, 46.875 kHz | not separated | not separated | 60.18 | | 70.32 |

Harmonics are quoted only from records that separate them from noise. On 256
codes a 46.875 kHz tone takes bins 2 to 4 and the band ends at bin 8, so the
second harmonic's bins 5 to 7 are three of the four in-band noise bins left, and
the HD2 read there is mostly noise; those records give SNDR only. The aim for
HD2 is at most -70 dBc at tt, ss_cold and ff_hot on 512 codes.

The block benches also ran outside CI at five crossings of process, supply,
temperature and passives (`make crossings` at commit 8a9b87c). The whole circuit
wakes, starts and converts at each of them, both phase margins hold (77.8 and
61.8 deg), and so do the stress and non-overlap rows (16.7 mV and 0.246 ns at ss
transistors with 1.98 V and 85 C). k1 reads 1.121 at ss transistors with low-value
passives at -20 C, where the trim sits on its last code: the 15 geometric steps of
at most 7.5% span 1.72, while the two extreme pairings of transistors and passives
need about 1.73. doc/crossings.rst holds the figures and the run that made them.

The CPU time of the longest runs is recorded in the table below.

| Run | CPU time | Budget | Source |
|---|---|---|---|
| Whole `.ci/run` on a clean clone, extracted op-amp and network | 57 min 47 s wall on 8 cores, passed | 30 min | commit ca0e5a7 with an empty HOME, sharing the machine with `make cpu-compare` and `make lf_reserve` for its first 20 minutes: 342 tests passed; signoff/adc.toml SIGNOFF PASS with its spec check 37 of 37 rows in 2634 s and its fault check 4 of 4 in 680 s; signoff/lf_net.toml and signoff/ota.toml SIGNOFF PASS; `scripts/cpu_sum.py` sums 277.3 CPU minutes (rows 254.3, faults 23.0: wake 88.5, dc_quarter 50.3, lf_loop 35.0 and its fault 21.6, supply_ramp 30.4, power 16.7, lf_coeff 13.0), inflated by the shared machine |
| dc_quarter, wake, supply_ramp and power at tt, side by side | 0.799, 0.932, 0.774 and 0.935 of commit 42296a5's CPU, 0.856 for the four | three quarters of 42296a5's sum | `make cpu-compare CPU_OLD=42296a5 CPU_NEW=909a3b5`, the eight runs at once on 8 cores beside `make lf_reserve` and, for their last 20 minutes, the clean-clone `.ci/run` (37.6 min wall); 1363.8 against 1089.4 s for dc_quarter, 761.6 against 709.8 s for wake, 880.5 against 681.3 s for supply_ramp, 1146.5 against 1072.6 s for power; the same codes and wake-up time (doc/failures.rst, entry 41) |
| lf_loop, twelve points, extracted op-amp and network | 22.5 CPU min, up from about 9 | none | user time of `signoff sim signoff/adc.toml lf_loop --samples 0 -j 4` at commit 0061816: trim search of about 8 s and three codes of about 100 s a point (doc/failures.rst, entry 42) |
| dc_quarter at tt, 22 samples, RTL logic, extracted op-amp | 871 s | 600 s | user time of `signoff sim signoff/adc.toml dc_quarter --corner tt --samples 0` at commit 5c83b1a, trim search included, run beside the schematic's copy and a tone run; the same 22 codes |
| dc_quarter at tt, 22 samples, RTL logic, schematic | 808 s | 600 s | the same command with `--schematic`, run at the same time; 526 s for the ngspice deck alone on a free core (tt deck of commit f0e9d51 with `.options klu` as in commit 19a6637) |
| dc_quarter at tt, 22 samples, RTL logic, extracted op-amp and network | 1462 s, over its budget | 600 s | user time of `signoff sim signoff/adc.toml dc_quarter --corner tt --samples 0` at commit fca7009, trim search included, run beside wake, the model and two shortened copies of the same deck (doc/failures.rst, entry 38) |
| dc_quarter at tt, 22 samples, RTL logic, extracted op-amp and network | 1294 s, over its budget (971 s on the schematic) | 600 s | user time of `signoff sim signoff/adc.toml dc_quarter --corner tt --samples 0 -j 1`, with and without `--schematic`, at commit 9ea60f2, run beside each other and up to four shortened copies, trim search of 45 s included; 1.8 us copies of both decks with `rusage all` took the same timepoints and iterations, 74 to 75% of their time in device loading (doc/failures.rst, entry 38) |
| wake at tt, extracted op-amp and network | 942 s | none | user time of `signoff sim signoff/adc.toml wake model --corner tt --samples 0 -j 2` at commit fca7009, the model bench included |
| power at tt, transistor copy of the logic | 894 s, over its budget | 600 s | ngspice's analysis time in the sign-off run of commit 5c83b1a, seven runs on 8 cores beside a tone run (657 s in the run of commit 19a6637 on the schematic) |
| pd_current at ff_hot, transistor logic | 295 s | 300 s | ngspice's analysis time in the sign-off run of commit 5c83b1a (208 s in the run of commit 19a6637) |
| Sign-off run of signoff/adc.toml | 50 min 50 s wall on 7 jobs | outside CI | commit 5c83b1a beside a tone run |
| Layout script and Magic's extraction of the op-amp | 0.2 s and about 1 s | none | `make all` and `signoff run signoff/ota.toml` at commit 5c83b1a |
| Layout script and Magic's extraction of the network | 15 to 17 s and about 8 s | none | `make all` and `signoff run signoff/lf_net.toml` at commit fca7009; the script redraws the left column at up to 40 heights until the met3 lines can be ordered |
| Whole `.ci/run` on a clean clone, extracted network | 52 min 38 s wall on 8 cores, over the aim, passed | 30 min | commit ef27db0 with an empty HOME, nothing else running: 262 tests passed; signoff/adc.toml SIGNOFF PASS with its spec check 37 of 37 rows in 2588 s on the extracted op-amp and network and its fault check 4 of 4 in 449 s; signoff/lf_net.toml and signoff/ota.toml SIGNOFF PASS; commit 81890c3 (documents only since ef27db0) passed the same way in 56 min 13 s, spec check 2592 s, fault check 641 s |
| Whole `.ci/run` on a clean clone, extracted network | 83 min 38 s wall on 8 cores, over the aim, and failed | 30 min | commit bd7797c with an empty HOME: the spec check of signoff/adc.toml passed 37 of 37 rows in 2632 s, signoff/lf_net.toml and signoff/ota.toml gave SIGNOFF PASS, and the fault check of signoff/adc.toml took 2249 s and failed on cm_joint_inside_ota (doc/failures.rst, entry 39) |
| Whole `.ci/run` on a clean clone | 46 min 43 s wall on 8 cores, over the aim | 30 min | commit 38977a7 with the extracted op-amp, beside a tone run; `power` at tt took 1083 s of analysis time and `dc_quarter` 18 to 19 min of wall time at each corner there (doc/failures.rst, entry 35); 25 min 38 s for commit 19a6637 on the schematic |
| `make crossings`, seven benches at five crossings | 27 min 0 s wall on 6 jobs | outside CI | commit 8a9b87c |
| `make tone` at ss_cold, 256 codes | 12495 s (10741 to 12679 s over the seven trace runs) | outside CI | `make tone CORNER=ss_cold SAMPLES=256 FREQ=46875` at commit 3bcfb52, user and system time of the run with nine runs on 8 cores |
| `make tone`, 512 codes, KLU | 14030, 15153 and 14669 s at ss_cold, tt and ff_hot | outside CI | `make tone CORNER=C` at commit 106ddc5, user and system time of each run with six to eight runs on 8 cores (256 codes: 7317 to 7539 s) |

## 3. Use

Two commands do all set-up and runs on a fresh machine with the tools named below.

    make convert     # 21-sample conversion at +FS/4 at tt, prints the codes and their mean
    make check       # build, tests and the whole sign-off, as CI runs it (.ci/run)

Longer runs outside CI: `make crossings` (block benches at five crossings of the
ranges) and `make tone CORNER=tt SAMPLES=512` (the whole circuit with a -6 dBFS
tone, one ngspice thread; TRACE=NAME applies benches/trace/NAME.patch to a copy
of the tree). The tone run builds the drawn op-amp's and network's GDS in its
copy, where signoff extracts them with Magic and simulates those netlists, and
CHECK=1 stops once ngspice has solved the whole deck's operating point on them.
`make gradient` runs the model with a planted 0.5% gradient over
the DAC array in both placements in about 20 s. `make lf_reserve` runs lf_loop at
the three corners with RESERVE_FF (150 by default) more femtofarads on each op-amp
output, a margin check for blocks not yet drawn that no row holds.

`python3 scripts/cpu_sum.py build/signoff/adc` sums the ngspice CPU time of a
finished sign-off run (or of a `signoff sim` folder given by `--out`) for each
bench, for the rows and for the planted faults, and stops on a log without a
CPU line. `make cpu-compare CPU_OLD=A CPU_NEW=B` exports both commits into clean
copies under build/cpu_compare, builds each, runs dc_quarter, wake, supply_ramp
and power at tt in both at the same time, and prints each run's CPU, the ratio
and the time points and iterations where ngspice prints them.

The tools are ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with its flow
scripts, Python 3 with the packages of requirements.txt, and `signoff`. sky130A must
lie under $PDK_ROOT. `make convert` trims the loop filter at tt first, so its codes
are those of the trimmed circuit.

## 4. Documents

doc/design_review.rst holds the review findings and the runs that cover them,
doc/failures.rst the design failures met on the way with their causes and fixes, and
doc/crossings.rst the block benches at the crossings of the specification's ranges.

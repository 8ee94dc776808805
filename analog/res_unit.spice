* ----------------------------------------------------------------------------
* res_unit.spice  640 kohm feedback DAC unit resistor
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

# ----------------------------------------------------------------------------
# report.tcl  routed timing of adc_ctrl at one corner
# ----------------------------------------------------------------------------

foreach name {FLOW_ODB FLOW_LIBERTY FLOW_SDC FLOW_RCX_RULES FLOW_RC_SCALE FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "report.tcl: $name is not set"
    }
}

# Design at the corner
read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Routed parasitics
# OpenRCX annotates only its own database, so the corner's scaled
# extraction goes to the timer through a SPEF file.
set scale $::env(FLOW_RC_SCALE)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(FLOW_SPEF)
read_spef  $::env(FLOW_SPEF)

# Summary
puts "Liberty: [file tail $::env(FLOW_LIBERTY)]"
puts "RC scale: $scale"
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts [format "Core area %.1f um^2" \
    [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
report_design_area
report_cell_usage
check_setup -verbose

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Worst paths
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap fanout}

# Routed netlist with every inserted cell
if {[info exists ::env(FLOW_NETLIST)] && $::env(FLOW_NETLIST) ne ""} {
    write_verilog $::env(FLOW_NETLIST)
    puts "Netlist: [file tail $::env(FLOW_NETLIST)]"
}

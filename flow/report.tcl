# SIGN-OFF TIMING
# One corner is loaded, with the routed parasitics and the derate of the constraints.
set results $env(FLOW_RESULTS)
read_liberty $env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $env(FLOW_SDC)
read_spef $results/6_final.spef

set out [open $env(FLOW_REPORT) w]
puts $out "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $out "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $out "max_slew_violations [sta::max_slew_violation_count]"
puts $out "max_capacitance_violations [sta::max_capacitance_violation_count]"
close $out
report_checks -path_delay min_max -fields {slew cap} -digits 3 > $env(FLOW_REPORT).paths

# NETLIST WITH SUPPLIES
# Tap and fill cells hold no transistors, and decap cells would only leak.
if {[info exists env(FLOW_NETLIST)]} {
  write_verilog -include_pwr_gnd -remove_cells {sky130_fd_sc_hd__tapvpwrvgnd_* \
    sky130_fd_sc_hd__fill_* sky130_ef_sc_hd__fill_* sky130_fd_sc_hd__decap_* sky130_ef_sc_hd__decap_*} \
    $env(FLOW_NETLIST)
}

set results $::env(SAR_FLOW_RESULTS)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SAR_FLOW_SLOW_LIB)
read_liberty -corner fast $::env(SAR_FLOW_FAST_LIB)
read_sdc benches/sar_flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
foreach corner {slow fast} {
  puts "corner $corner"
  puts [format "setup_slack_ns = %.4f" [worst_slack -corner $corner -max]]
  puts [format "hold_slack_ns = %.4f" [worst_slack -corner $corner -min]]
}

# VIOLATIONS
set antenna_nets [check_antennas]
set report [open $::env(SAR_FLOW_DRC_REPORT)]
set route_markers [regexp -all {violation type} [read $report]]
close $report
set slew_pins [sta::max_slew_violation_count]
set capacitance_pins [sta::max_capacitance_violation_count]
puts "route markers $route_markers, antenna nets $antenna_nets, slew pins $slew_pins,\
  capacitance pins $capacitance_pins"
puts "violations = [expr {$route_markers + $antenna_nets + $slew_pins + $capacitance_pins}]"

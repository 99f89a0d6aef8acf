# worst setup and hold slack of the routed trim_sar at one corner, 5% derate
foreach name {CORNER_LIB RESULTS_DIR SDC_FILE} {
  if {![info exists ::env($name)]} {
    puts stderr "slack.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "time_unit = [sta::unit_scale time]"

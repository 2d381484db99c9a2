# One corner of one routed design, for run.tcl
proc fail {message} {
  puts stderr "sta.tcl: $message"
  exit 1
}

foreach name {FLOW_ODB FLOW_SPEF FLOW_LIB FLOW_SDC} {
  if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
    fail "$name does not name a file"
  }
}

if {[catch {
  read_db $::env(FLOW_ODB)
  read_liberty $::env(FLOW_LIB)
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(FLOW_SPEF)
} message]} {
  fail $message
}

if {[llength [all_clocks]] == 0} {
  fail "no clock in $::env(FLOW_SDC)"
}

# paths, for whoever reads the log
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures in seconds and counts
puts "figure setup_s [sta::worst_slack_cmd max]"
puts "figure hold_s [sta::worst_slack_cmd min]"
puts "figure max_slew [sta::max_slew_violation_count]"
puts "figure max_capacitance [sta::max_capacitance_violation_count]"
puts "figure max_fanout [sta::max_fanout_violation_count]"
puts "figure leakage_w [lindex [sta::design_power [sta::scenes]] 2]"

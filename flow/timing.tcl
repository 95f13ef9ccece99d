read_liberty $::env(CAL_LIBERTY)
read_db $::env(CAL_RESULTS)/6_final.odb
read_sdc $::env(CAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CAL_RESULTS)/6_final.spef

set report [open $::env(CAL_REPORT) w]
puts $report "corner liberty [file tail $::env(CAL_LIBERTY)]"

# constraint checks
# rst_n has no input delay on purpose, because its bound is a set_max_delay.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts $report $problems
  close $report
  error "check_setup: $problems"
}

# worst paths
sta::redirect_string_begin
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts $report [sta::redirect_string_end]

# an infinite slack means that no path was timed
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    close $report
    error "no timed path, worst slack $slack"
  }
}
puts $report [format "worst_setup_slack_ns %.4f" $setup]
puts $report [format "worst_hold_slack_ns %.4f" $hold]
close $report

read_liberty $::env(CAL_LIBERTY)
read_db $::env(CAL_RESULTS)/6_final.odb
read_spef $::env(CAL_RESULTS)/6_final.spef

# clocks at their running rates, the ring at its calibrated 250 MHz
create_clock -name ref_clk -period 50.0 [get_ports ref_clk]
create_clock -name ring_clk -period 4.0 [get_ports ring_clk]
set_propagated_clock [all_clocks]

proc outputs_of {pattern} {
  return [get_pins -of_objects [get_cells $pattern] -filter "direction == output"]
}

proc total_power {} {
  return [lindex [sta::design_power [sta::cmd_scene]] 3]
}

set report [open $::env(CAL_REPORT) w]
puts $report "liberty [file tail $::env(CAL_LIBERTY)], ref_clk 20 MHz, ring_clk 250 MHz"
puts $report ""

# calibrating
# Activities are transitions per cycle of the named clock. The counter runs through
# 8 of the 10 reference cycles of a trial, so count[k] toggles 0.8 / 2^k times a ring cycle.
set_power_activity -input -activity 0.0
for {set bit 0} {$bit < 8} {incr bit} {
  set_power_activity -pins [outputs_of "count\[$bit\]*"] -activity [expr {0.8 / (1 << $bit)}] -clock ring_clk
}
set_power_activity -pins [outputs_of {window_sync[* window_last$* idle_edges[* ran_in_settle$* done_sync[* ring_reset_sync[*}] \
  -activity 0.02 -clock ring_clk
set_power_activity -pins [outputs_of {phase[0]*}] -activity 1.0 -clock ref_clk
set_power_activity -pins [outputs_of {phase[1]*}] -activity 0.5 -clock ref_clk
set_power_activity -pins [outputs_of {phase[2]*}] -activity 0.25 -clock ref_clk
set_power_activity -pins [outputs_of {phase[3]* window$* count_clear$* trim[* trial_bit[* searching$* first_trial$* done$* ref_reset_sync[*}] \
  -activity 0.2 -clock ref_clk

puts $report "calibrating: count\[k\] 0.8/2^k and other ring-domain registers 0.02 a ring cycle,"
puts $report "phase\[0\] to phase\[2\] 1, 0.5 and 0.25 and other reference-domain registers 0.2 a reference cycle, rst_n static"
sta::redirect_string_begin
report_power -digits 4
puts $report [sta::redirect_string_end]
set calibrating [total_power]

# done
# Both gated clocks are held by their activity, because set_case_analysis on a gate's
# enable crashes report_power in this build.
set_power_activity -pins [get_pins -of_objects [get_cells -hierarchical *] -filter "direction == output"] -activity 0.0
set_power_activity -pins [get_pins {count_gate.gate/GCLK search_gate.gate/GCLK}] -activity 0.0
puts $report "done: both domains gated, every register output static, both clocks running up to the gates"
sta::redirect_string_begin
report_power -digits 4
puts $report [sta::redirect_string_end]
set done [total_power]

puts $report [format "logic_power_calibrating_uw %.2f" [expr {$calibrating * 1e6}]]
puts $report [format "logic_power_done_uw %.2f" [expr {$done * 1e6}]]
close $report

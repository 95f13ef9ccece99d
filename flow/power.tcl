read_liberty $::env(CAL_LIBERTY)
read_db $::env(CAL_RESULTS)/6_final.odb
read_spef $::env(CAL_RESULTS)/6_final.spef

# clocks at their running rates, the ring at its calibrated 250 MHz
set ref_period 50.0
set ring_period 4.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]
set_propagated_clock [all_clocks]

# trial lengths in reference cycles, from rtl/rc_cal.sv
set calibration_window 8
set track_window 32
set track_interval 1024
set search_cycles [expr {$track_window + 2}]
set count_gate_cycles [expr {$track_window + 5}]
set phase_read 62
set phase_settle 63

proc outputs_of {pattern} {
  return [get_pins -of_objects [get_cells $pattern] -filter "direction == output"]
}

# activity in transitions per cycle of the given period
# This build's -activity divides by the fastest clock's period whatever -clock names, so
# every activity is set as a density in transitions per ns.
proc set_activity {pins transitions period} {
  set_power_activity -pins $pins -density [expr {double($transitions) / $period}]
}

# A gate's output would otherwise follow the activity and duty of its enable, which gives
# neither a running nor a stopped clock, so each gated clock is set at its gate.
proc set_gated_clock {gate period} {
  if {$period > 0} {
    set_power_activity -pins [get_pins $gate.gate/GCLK] -density [expr {2.0 / $period}] -duty 0.5
  } else {
    set_power_activity -pins [get_pins $gate.gate/GCLK] -density 0.0
  }
}

proc register_bits {name} {
  set bits [llength [get_cells -quiet "$name\[*"]]
  if {$bits == 0} {
    error "no $name registers in the netlist"
  }
  return $bits
}

proc static_registers {} {
  set_power_activity -pins [get_pins -of_objects [all_registers -cells] -filter "direction == output"] -density 0.0
}

proc total_power {} {
  return [lindex [sta::design_power [sta::cmd_scene]] 3]
}

proc report_state {report text} {
  puts $report $text
  sta::redirect_string_begin
  report_power -digits 4
  puts $report [sta::redirect_string_end]
  return [total_power]
}

# interval domain, running in track mode
# The high bits are clocked once every carry of the low bits, and at 1024 cycles the wrap
# is one of them.
proc interval_running {} {
  global ref_period track_interval
  set_gated_clock track_gate $ref_period
  set low_bits [register_bits interval_low]
  set high_bits [register_bits interval_high]
  set_gated_clock interval_gate [expr {$ref_period * (1 << $low_bits)}]
  for {set bit 0} {$bit < $low_bits} {incr bit} {
    set_activity [outputs_of "interval_low\[$bit\]*"] [expr {1.0 / (1 << $bit)}] $ref_period
  }
  for {set bit 0} {$bit < $high_bits} {incr bit} {
    set_activity [outputs_of "interval_high\[$bit\]*"] [expr {1.0 / (1 << ($low_bits + $bit))}] $ref_period
  }
  set_activity [outputs_of {track_trial$* search_run$*}] [expr {2.0 / $track_interval}] $ref_period
}

# phase over one trial, settle, the window's cycles and read
proc phase_sequence {window} {
  global phase_read phase_settle
  set sequence [list $phase_settle]
  for {set value 0} {$value < $window} {incr value} {
    lappend sequence $value
  }
  lappend sequence $phase_read $phase_settle
  return $sequence
}

# search domain running one trial after another, transitions counted over one trial
proc search_running {window} {
  global ref_period
  set_gated_clock search_gate $ref_period
  set sequence [phase_sequence $window]
  set cycles [expr {[llength $sequence] - 1}]
  set bits [register_bits phase]
  for {set bit 0} {$bit < $bits} {incr bit} {
    set transitions 0
    for {set index 0} {$index < $cycles} {incr index} {
      set before [lindex $sequence $index]
      set after [lindex $sequence [expr {$index + 1}]]
      incr transitions [expr {(($before ^ $after) >> $bit) & 1}]
    }
    set_activity [outputs_of "phase\[$bit\]*"] [expr {double($transitions) / $cycles}] $ref_period
  }
  set_activity [outputs_of {window$* count_clear$*}] [expr {2.0 / $cycles}] $ref_period
}

set report [open $::env(CAL_REPORT) w]
puts $report "liberty [file tail $::env(CAL_LIBERTY)], ref_clk 20 MHz, ring_clk 250 MHz"
puts $report ""

set_power_activity -input -density 0.0

# calibrating
# The counter runs through 8 of the 10 reference cycles of a trial, so count[k] toggles
# 0.8 / 2^k times a ring cycle, and it stays under 256. The interval domain stays gated
# until done.
static_registers
foreach gate {track_gate interval_gate} {
  set_gated_clock $gate 0
}
search_running $calibration_window
set_gated_clock count_gate $ring_period
for {set bit 0} {$bit < 8} {incr bit} {
  set_activity [outputs_of "count\[$bit\]*"] [expr {0.8 / (1 << $bit)}] $ring_period
}
set_activity [outputs_of {window_sync[* window_last$* idle_edges[* ran_in_settle$* done_sync[* ring_reset_sync[*}] \
  0.02 $ring_period
set_activity [outputs_of {trim[* trial_bit[* searching$* first_trial$* done$* ref_reset_sync[*}] 0.2 $ref_period
set calibrating [report_state $report "calibrating: count\[k\] 0.8/2^k and other ring-domain registers 0.02 a ring cycle,
phase\[k\] as counted over a trial, window and count_clear 0.2, other search-domain registers 0.2 a reference cycle,
interval domain gated, rst_n and track static"]

# done, track low
static_registers
foreach gate {search_gate count_gate track_gate interval_gate} {
  set_gated_clock $gate 0
}
set done [report_state $report "done, track low: all four gated clocks stopped, every register output static,
both clocks running up to the gates and ref_clk into the track synchroniser"]

# track mode
# Each domain is either fully clocked or stopped in the states below, and the mode's
# average weights them by the share of reference cycles that each runs: the interval
# domain always, the search domain 34 and the counter's gate 37 of every interval. A code
# step or a verdict changes at most once a window and is left out.
static_registers
foreach gate {search_gate count_gate} {
  set_gated_clock $gate 0
}
interval_running
set track_idle [report_state $report "track mode between windows: interval\[k\] 1/2^k a reference cycle,
the high interval bits' clock 1/2^low_bits of the reference, search and count domains gated"]

search_running $track_window
set track_search [report_state $report "track mode, search window: the interval domain as above, phase\[k\] as counted
over a trial, window and count_clear two transitions a trial, count domain gated"]

static_registers
set_gated_clock search_gate 0
interval_running
set_gated_clock count_gate $ring_period
set count_share [expr {double($track_window) / $count_gate_cycles}]
set bits [register_bits count]
for {set bit 0} {$bit < $bits} {incr bit} {
  set_activity [outputs_of "count\[$bit\]*"] [expr {$count_share / (1 << $bit)}] $ring_period
}
set ring_cycles [expr {$count_gate_cycles * $ref_period / $ring_period}]
set_activity [outputs_of {window_sync[* window_last$* idle_edges[*}] [expr {2.0 / $ring_cycles}] $ring_period
set track_count [report_state $report "track mode, count gate open: the interval domain as above, count\[k\] (32/37)/2^k
and the window synchroniser and idle_edges two transitions a window, search domain gated"]

set track [expr {$track_idle
  + double($search_cycles) / $track_interval * ($track_search - $track_idle)
  + double($count_gate_cycles) / $track_interval * ($track_count - $track_idle)}]

puts $report [format "track mode: %.2f uW between windows, %.2f uW with the search domain running (%d of %d cycles),\
%.2f uW with the count gate open (%d of %d cycles)" [expr {$track_idle * 1e6}] [expr {$track_search * 1e6}] \
  $search_cycles $track_interval [expr {$track_count * 1e6}] $count_gate_cycles $track_interval]
puts $report ""
puts $report [format "logic_power_calibrating_uw %.2f" [expr {$calibrating * 1e6}]]
puts $report [format "logic_power_done_uw %.2f" [expr {$done * 1e6}]]
puts $report [format "logic_power_track_uw %.2f" [expr {$track * 1e6}]]
close $report

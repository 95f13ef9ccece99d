current_design rc_cal

# clocks
# ring_clk is constrained at 2.7 ns, the fastest trial of the search (about 370 MHz).
set ref_period 50.0
set ring_period 2.7

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two clocks are asynchronous. OpenSTA drops every path between asynchronous
# groups, set_max_delay included, so -allow_paths keeps the crossings for the bounds below.
set_clock_groups -asynchronous -allow_paths -group ref_clk -group ring_clk

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports ring_clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {ref_clk rst_n}]

# output load, an estimate for the 32 DAC switch gates on trim[5]
set_load 0.04 [all_outputs]

# trim and done are reference-domain registers, and the DAC settles in the cycle after a change
set_output_delay -clock ref_clk -max [expr {$ref_period / 2}] [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# crossings
# Every crossing is bounded by one ring period of data path, so a bit of the count bus or
# the release of count_clear reaches every flop before the next ring edge. The hold checks
# of these paths are false because the clocks have no phase relation.
set crossing_bound $ring_period

# window into its synchroniser
set_max_delay $crossing_bound -ignore_clock_latency -from [get_cells {window$*}] -to [get_clocks ring_clk]
set_false_path -hold -from [get_cells {window$*}] -to [get_clocks ring_clk]

# done into its synchroniser
set_max_delay $crossing_bound -ignore_clock_latency -from [get_cells {done$*}] -to [get_clocks ring_clk]
set_false_path -hold -from [get_cells {done$*}] -to [get_clocks ring_clk]

# count_clear, a reset of the counter released with the window's rising edge
set_max_delay $crossing_bound -ignore_clock_latency -from [get_cells {count_clear$*}] -to [get_clocks ring_clk]
set_false_path -hold -from [get_cells {count_clear$*}] -to [get_clocks ring_clk]

# count bus and ran_in_settle, read static after the window synchroniser drains, by the
# search and by the track verdicts alike
set ring_results [get_cells {count[* ran_in_settle$*}]
set_max_delay $crossing_bound -ignore_clock_latency -from $ring_results -to [get_clocks ref_clk]
set_false_path -hold -from $ring_results -to [get_clocks ref_clk]

# rst_n asserts asynchronously and is released through a two-flop synchroniser in each domain
set_max_delay $crossing_bound -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# track into its synchroniser, a static pin
# The input delay only gives the path a launching clock, without which this OpenSTA build
# lists the synchroniser as an unconstrained endpoint. The bound is the max delay.
set_input_delay 0.0 -clock ref_clk [get_ports track]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_ports track]
set_false_path -hold -from [get_ports track]

# track_trial into the count gate's enable
# The enable rises two reference cycles before count_clear releases the counter and falls
# two after count_clear holds it again. A runt or lost edge of count_clk then finds the
# counter and window synchroniser held clear and the done and reset synchronisers settled.
# Only idle_edges can still move, and it is read only before done.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_cells {track_trial$*}] -to [get_clocks ring_clk]
set_false_path -hold -from [get_cells {track_trial$*}] -to [get_clocks ring_clk]

# search_run, track_trial, track_sync and the verdicts into the enables of search_gate,
# track_gate and interval_gate, and the verdicts into trim, stay on ref_clk and are timed as
# single-clock paths.

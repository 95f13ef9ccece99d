`timescale 1ns / 1fs

module tb_rc_cal;

  localparam real REF_HALF_PERIOD = 25.0;
  localparam real WINDOW_NS = 400.0;
  localparam real DONE_LIMIT_NS = 4000.0;
  localparam int SEQUENCE_EDGES = 62;
  localparam int FREEZE_EDGES = 40;
  localparam int FIRST_WINDOW_EDGE = 3;
  localparam int TRIAL_EDGES = 10;
  localparam real RELEASE_DELAY_NS = 38.1;

  logic       ref_clk = 1'b0;
  logic       ring_clk = 1'b0;
  logic       rst_n;
  logic       track = 1'b0;
  logic [5:0] trim;
  logic       done;

  rc_cal dut (
    .ref_clk (ref_clk),
    .ring_clk(ring_clk),
    .rst_n   (rst_n),
    .track   (track),
    .trim    (trim),
    .done    (done)
  );

  // reference clock, offset from the ring's time grid, stopping low when ref_on falls

  logic ref_on = 1'b1;

  initial begin
    #7.3;
    forever begin
      #(REF_HALF_PERIOD);
      if (ref_on || ref_clk) ref_clk = ~ref_clk;
    end
  end

  // behavioural ring, f = f0 + code * step

  real ring_f0_mhz = 250.0;
  real ring_step_mhz = 3.6;
  logic ring_on = 1'b0;

  always begin
    if (ring_on) begin
      #(500.0 / (ring_f0_mhz + ring_step_mhz * trim));
      if (ring_on) ring_clk = ~ring_clk;
    end else begin
      ring_clk = 1'b0;
      @(posedge ring_on);
    end
  end

  // edge and change records

  int  ref_edges = 0;
  int  trim_changes = 0;
  int  done_changes = 0;
  int  unknown_samples = 0;
  int  done_edge = 0;
  real done_time = -1.0;
  int  windows_opened = 0;

  // Icarus 13 reports a concatenation as unknown, so each output is tested alone
  always @(posedge ref_clk) begin
    ref_edges++;
    if ($isunknown(trim) || $isunknown(done)) unknown_samples++;
  end

  always @(posedge dut.window) windows_opened++;
  always @(trim) trim_changes++;
  always @(done) done_changes++;
  always @(posedge done) begin
    done_time = $realtime;
    done_edge = ref_edges;
  end

  // track watch

  // a full counter, at the top of its range
  int track_full = (1 << $bits(dut.count)) - 1;

  wire [5:0] watched_trim = trim;
  wire       watched_done = done;
  wire       watched_window = dut.window;
  wire       watched_search_clk = dut.search_clk;
  wire       watched_count_clk = dut.count_clk;
  wire       watched_track_clk = dut.track_clk;
  wire       watched_track_trial = dut.track_trial;
  wire [9:0] watched_count = dut.count;

  `include "track_watch.svh"

  // expected result

  function automatic real nominal_count(real f0_mhz, real step_mhz, int code);
    return (f0_mhz + step_mhz * code) * WINDOW_NS / 1000.0;
  endfunction

  // largest code with a nominal count of at most 100, or 0 when every code is fast
  function automatic int best_code(real f0_mhz, real step_mhz);
    int code;
    best_code = 0;
    for (code = 0; code < 64; code++)
      if (nominal_count(f0_mhz, step_mhz, code) <= 100.0) best_code = code;
  endfunction

  // A code above best_code whose nominal count lies strictly between 100 and 101
  // can count 100 or 101 depending on the clock phases, so it is accepted too.
  function automatic bit code_accepted(real f0_mhz, real step_mhz, int code);
    int best;
    best = best_code(f0_mhz, step_mhz);
    code_accepted = (code == best)
                  || (code > best && nominal_count(f0_mhz, step_mhz, code) < 101.0);
  endfunction

  function automatic string expected_text(real f0_mhz, real step_mhz);
    int best;
    int top;
    best = best_code(f0_mhz, step_mhz);
    top = best;
    while (top < 63 && code_accepted(f0_mhz, step_mhz, top + 1)) top++;
    if (top == best) return $sformatf("expected %0d", best);
    return $sformatf("expected %0d to %0d", best, top);
  endfunction

  // reference edge after release on which the window for a trim bit opens,
  // with the ring running from release
  function automatic int window_edge(int bit_index);
    return FIRST_WINDOW_EDGE + TRIAL_EDGES * (5 - bit_index);
  endfunction

  // case bookkeeping

  int    passed = 0;
  int    failed = 0;
  string faults;

  task automatic fail(input string message);
    faults = {faults, (faults.len() > 0) ? "; " : "", message};
  endtask

  task automatic close_case(input string name, input string summary);
    if (faults.len() == 0) begin
      passed++;
      $display("PASS %-14s %s", name, summary);
    end else begin
      failed++;
      $display("FAIL %-14s %s: %s", name, summary, faults);
    end
    faults = "";
  endtask

  // stimulus steps

  task automatic set_ring(input real f0_mhz, input real step_mhz);
    ring_f0_mhz = f0_mhz;
    ring_step_mhz = step_mhz;
  endtask

  task automatic assert_reset(input real hold_ns);
    rst_n = 1'b0;
    #1.0;
    if (trim !== 6'b100000 || done !== 1'b0)
      fail($sformatf("reset gave trim %b done %b", trim, done));
    #(hold_ns - 1.0);
  endtask

  // release a given time after a reference edge, return the edge count at release
  task automatic release_reset(input real delay_ns, output int release_edge,
                               output real release_time);
    @(posedge ref_clk);
    #(delay_ns);
    rst_n = 1'b1;
    release_edge = ref_edges;
    release_time = $realtime;
    done_time = -1.0;
  endtask

  task automatic wait_done(input int max_edges);
    int edge_index;
    for (edge_index = 0; edge_index < max_edges && !done; edge_index++)
      @(posedge ref_clk);
    #1.0;
  endtask

  // the 4 us limit applies only where the ring runs from release
  task automatic check_done(input real release_time, input int release_edge, input int edges,
                            input bit limited);
    if (done !== 1'b1) begin
      fail("done did not rise");
    end else begin
      if (limited && done_time - release_time > DONE_LIMIT_NS)
        fail($sformatf("done took %.1f ns", done_time - release_time));
      if (done_edge - release_edge != edges)
        fail($sformatf("done on reference edge %0d, not %0d", done_edge - release_edge, edges));
    end
  endtask

  task automatic check_code(input real f0_mhz, input real step_mhz);
    if (!code_accepted(f0_mhz, step_mhz, trim))
      fail($sformatf("code %0d, expected %0d", trim, best_code(f0_mhz, step_mhz)));
  endtask

  // trim and done must hold, and the counter clock must stop, once done is seen
  task automatic check_frozen();
    int trim_before;
    int done_before;
    int gated_before;
    trim_before = trim_changes;
    done_before = done_changes;
    repeat (2) @(posedge ref_clk);
    gated_before = gated_edges;
    repeat (FREEZE_EDGES) @(posedge ref_clk);
    if (trim_changes != trim_before) fail("trim moved after done");
    if (done_changes != done_before) fail("done moved");
    if (gated_edges != gated_before)
      fail($sformatf("counter clock ran %0d edges after done", gated_edges - gated_before));
  endtask

  task automatic check_known();
    if (unknown_samples != 0) fail($sformatf("%0d unknown samples", unknown_samples));
    unknown_samples = 0;
  endtask

  // done, code, freeze and known outputs of a calibration that ends, then the case's line
  task automatic finish_calibration(input string name, input real release_time, input int release_edge,
                                    input int edges, input bit within_limit, input real f0_mhz,
                                    input real step_mhz, input string opening, input string middle);
    wait_done(edges + 10);
    check_done(release_time, release_edge, edges, within_limit);
    check_code(f0_mhz, step_mhz);
    check_frozen();
    check_known();
    close_case(name, $sformatf("%scode %0d (%s), %sdone on reference edge %0d, %.1f ns after release",
                               opening, trim, expected_text(f0_mhz, step_mhz), middle,
                               done_edge - release_edge, done_time - release_time));
  endtask

  // cases

  task automatic fixed_ring(input string name, input int intended, input real f0_mhz,
                            input real step_mhz, input real release_delay_ns);
    int  release_edge;
    real release_time;
    if (best_code(f0_mhz, step_mhz) != intended)
      fail($sformatf("case table gives %0d, not %0d", best_code(f0_mhz, step_mhz), intended));
    set_ring(f0_mhz, step_mhz);
    ring_on = 1'b1;
    assert_reset(137.0);
    release_reset(release_delay_ns, release_edge, release_time);
    finish_calibration(name, release_time, release_edge, SEQUENCE_EDGES, 1'b1, f0_mhz, step_mhz,
                       "", "");
  endtask

  task automatic late_ring(input string name, input real delay_ns, input real f0_mhz,
                           input real step_mhz, input int edges);
    int  release_edge;
    real release_time;
    set_ring(f0_mhz, step_mhz);
    ring_on = 1'b0;
    assert_reset(137.0);
    release_reset(RELEASE_DELAY_NS, release_edge, release_time);
    #(delay_ns);
    if (done !== 1'b0) fail("done rose before the ring started");
    ring_on = 1'b1;
    finish_calibration(name, release_time, release_edge, edges, 1'b0, f0_mhz, step_mhz,
                       "", $sformatf("ring from %.1f ns after release, ", delay_ns));
  endtask

  // no measurement in any trial: done stays low and the code at 32
  task automatic held_at_reset_code(input string name, input bit running, input real f0_mhz,
                                    input int edges, input string cause);
    int  release_edge;
    real release_time;
    int  trim_before;
    int  done_before;
    set_ring(f0_mhz, 0.0);
    ring_on = running;
    assert_reset(137.0);
    release_reset(RELEASE_DELAY_NS, release_edge, release_time);
    trim_before = trim_changes;
    done_before = done_changes;
    repeat (edges) @(posedge ref_clk);
    if (done !== 1'b0 || done_changes != done_before) fail({"done rose with ", cause});
    if (trim !== 6'b100000 || trim_changes != trim_before)
      fail($sformatf("trim moved to %b with %s", trim, cause));
    check_known();
    close_case(name, $sformatf("done %b, trim %0d after %0d reference cycles",
                               done, trim, edges));
  endtask

  // ring started a given time before release
  task automatic early_ring(input string name, input real before_release_ns, input real f0_mhz,
                            input real step_mhz);
    int  release_edge;
    real release_time;
    set_ring(f0_mhz, step_mhz);
    ring_on = 1'b0;
    assert_reset(137.0);
    @(posedge ref_clk);
    #(RELEASE_DELAY_NS - before_release_ns);
    ring_on = 1'b1;
    #(before_release_ns);
    rst_n = 1'b1;
    release_edge = ref_edges;
    release_time = $realtime;
    done_time = -1.0;
    finish_calibration(name, release_time, release_edge, SEQUENCE_EDGES, 1'b1, f0_mhz, step_mhz,
                       "", $sformatf("ring from %.1f ns before release, ", before_release_ns));
  endtask

  // ring started a given time after a reference edge
  task automatic edge_started_ring(input string name, input int start_edge, input real after_edge_ns,
                                   input real f0_mhz, input real step_mhz, input int edges);
    int  release_edge;
    real release_time;
    set_ring(f0_mhz, step_mhz);
    ring_on = 1'b0;
    assert_reset(137.0);
    release_reset(RELEASE_DELAY_NS, release_edge, release_time);
    repeat (start_edge) @(posedge ref_clk);
    #(after_edge_ns);
    ring_on = 1'b1;
    finish_calibration(name, release_time, release_edge, edges, 1'b1, f0_mhz, step_mhz,
                       "", $sformatf("ring from %.1f ns after reference edge %0d, ", after_edge_ns, start_edge));
  endtask

  task automatic reset_mid_search(input string name, input real after_ns, input real f0_mhz,
                                  input real step_mhz);
    int  release_edge;
    real release_time;
    int  trim_before;
    set_ring(f0_mhz, step_mhz);
    ring_on = 1'b1;
    assert_reset(137.0);
    release_reset(RELEASE_DELAY_NS, release_edge, release_time);
    #(after_ns);
    trim_before = trim;
    if (done !== 1'b0) fail("done already high");
    if (trim_before == 32) fail("trim still at 32, so the reset check proves nothing");

    // no reference edge falls inside the 1 ns check of assert_reset
    assert_reset(211.0);
    release_reset(RELEASE_DELAY_NS, release_edge, release_time);
    finish_calibration(name, release_time, release_edge, SEQUENCE_EDGES, 1'b1, f0_mhz, step_mhz,
                       $sformatf("reset at code %0d, then ", trim_before), "");
  endtask

  task automatic stopped_ring(input string name, input real f0_mhz, input real step_mhz,
                              input int trial_code, input real into_window_ns,
                              input int edges);
    int  release_edge;
    real release_time;
    int  trim_before;
    int  done_before;
    int  windows_before;
    set_ring(f0_mhz, step_mhz);
    ring_on = 1'b1;
    assert_reset(137.0);
    release_reset(RELEASE_DELAY_NS, release_edge, release_time);

    // stop inside the bit-3 window, long enough in for a count above 16
    repeat (window_edge(3)) @(posedge ref_clk);
    if (trim !== trial_code[5:0])
      fail($sformatf("bit-3 trial at code %0d, not %0d", trim, trial_code));
    #(into_window_ns);
    ring_on = 1'b0;

    // two trials for the take-back, then every trial must repeat
    done_before = done_changes;
    repeat (2 * TRIAL_EDGES) @(posedge ref_clk);
    trim_before = trim_changes;
    windows_before = windows_opened;
    repeat (edges) @(posedge ref_clk);
    if (done !== 1'b0 || done_changes != done_before) fail("done rose after the ring stopped");
    if (trim !== trial_code[5:0])
      fail($sformatf("trim at %0d, not back at the bit-3 trial code %0d", trim, trial_code));
    if (trim_changes != trim_before) fail("trim moved with the ring stopped");
    if (windows_opened - windows_before < edges / TRIAL_EDGES)
      fail($sformatf("only %0d windows in %0d reference cycles",
                     windows_opened - windows_before, edges));
    check_known();
    close_case(name, $sformatf("done %b, trim %0d held over %0d reference cycles, %0d trials",
                               done, trim, edges, windows_opened - windows_before));
  endtask

  task automatic paused_ring(input string name, input real f0_mhz, input real step_mhz,
                             input int stop_bit, input real into_window_ns,
                             input real pause_ns, input int edges);
    int  release_edge;
    real release_time;
    set_ring(f0_mhz, step_mhz);
    ring_on = 1'b1;
    assert_reset(137.0);
    release_reset(RELEASE_DELAY_NS, release_edge, release_time);
    repeat (window_edge(stop_bit)) @(posedge ref_clk);
    #(into_window_ns);
    ring_on = 1'b0;
    #(pause_ns);
    if (done !== 1'b0) fail("done rose with the ring stopped");
    ring_on = 1'b1;
    finish_calibration(name, release_time, release_edge, edges, 1'b0, f0_mhz, step_mhz,
                       "", "");
  endtask

  // track cases

  function automatic real track_count(input real f0_mhz, input real step_mhz, input int code);
    return TRACK_SCALE * nominal_count(f0_mhz, step_mhz, code);
  endfunction

  // code that the track law settles on from a start code, or -1 when a code on the
  // way can read on either side of a band edge
  function automatic int track_target(input real f0_mhz, input real step_mhz, input int start);
    int code;
    int next;
    next = start;
    do begin
      code = next;
      next = law_step(track_count(f0_mhz, step_mhz, code), code);
    end while (next >= 0 && next != code);
    return next;
  endfunction

  task automatic track_calibration(input real f0_mhz, input real step_mhz, input bit track_level);
    int  release_edge;
    real release_time;
    mark_law();
    set_ring(f0_mhz, step_mhz);
    ring_on = 1'b1;
    track = track_level;
    assert_reset(137.0);
    release_reset(RELEASE_DELAY_NS, release_edge, release_time);
    wait_done(SEQUENCE_EDGES + 10);
    check_done(release_time, release_edge, SEQUENCE_EDGES, 1'b1);
    check_code(f0_mhz, step_mhz);
  endtask

  // calibrate with track high, then move the ring's law and wait for the first read
  task automatic track_move(input real f0_mhz, input real step_mhz, input real new_f0_mhz,
                            input int start, input int target, output int first_read,
                            output int first_window);
    if (track_target(new_f0_mhz, step_mhz, start) != target)
      fail($sformatf("case table gives %0d, not %0d", track_target(new_f0_mhz, step_mhz, start), target));
    track_calibration(f0_mhz, step_mhz, 1'b1);
    first_read = read_edges.size();
    first_window = open_edges.size();
    set_ring(new_f0_mhz, step_mhz);
    wait_reads(first_read + 1);
  endtask

  task automatic close_track_case(input string name, input int target, input string summary);
    check_code_reached(target);
    check_law();
    check_known();
    close_case(name, summary);
    track = 1'b0;
  endtask

  // The ring's law moves after done so that the code must step to target. Steps fall on
  // reads 2, 4 and so on, then extra_reads hold the code. Track is high through the
  // calibration, or rises 1 ns after done.
  task automatic track_steps(input string name, input real f0_mhz, input real step_mhz,
                             input real new_f0_mhz, input real new_step_mhz, input int start,
                             input int target, input int extra_reads, input bit track_during);
    int    first_read;
    int    first_window;
    int    start_edge;
    int    windows;
    int    idle_edges;
    string found;
    string start_text;
    if (track_target(new_f0_mhz, new_step_mhz, start) != target)
      fail($sformatf("case table gives %0d, not %0d", track_target(new_f0_mhz, new_step_mhz, start),
                     target));
    track_calibration(f0_mhz, step_mhz, track_during);
    if (trim !== start[5:0]) fail($sformatf("calibrated to %0d, not %0d", trim, start));
    track = 1'b1;
    start_edge = done_edge;
    if (!track_during) start_edge = ref_edges;
    first_read = read_edges.size();
    first_window = open_edges.size();
    set_ring(new_f0_mhz, new_step_mhz);

    check_track_run(first_read, first_window, start_edge, start, target, extra_reads, windows,
                    idle_edges, found);
    if (track_during) start_text = "done";
    else              start_text = "track rose";
    close_track_case(name, target, $sformatf("code %0d to %0d (expected %0d), steps at reads %s, first window %0d reference edges after %s, %0d windows %0d apart, clocks still for %0d edges between windows",
                                             start, trim, target, found, window_after(first_window, start_edge),
                                             start_text, windows, window_spacing(first_window), idle_edges));
  endtask

  // the target halfway between two codes, held for a number of windows
  task automatic track_halfway(input string name, input real f0_mhz, input real step_mhz,
                               input int windows, input int span, input int most_steps);
    int first_read;
    int first_window;
    int start_code;
    int steps;
    int worst;
    int low_code;
    int spaced;
    int code_low;
    int code_high;
    low_code = best_code(f0_mhz, step_mhz);
    track_calibration(f0_mhz, step_mhz, 1'b1);
    start_code = trim;
    first_read = read_edges.size();
    first_window = open_edges.size();
    wait_reads(first_read + windows);

    count_steps(first_read, span, steps, worst, code_low, code_high);
    if (worst > most_steps)
      fail($sformatf("%0d steps within %0d windows", worst, span));
    if (code_low < low_code || code_high > low_code + 1)
      fail($sformatf("code from %0d to %0d", code_low, code_high));
    check_spacing(first_window, open_edges.size() - 1, spaced);
    check_law();
    check_known();
    close_case(name, $sformatf("codes %0d and %0d at %.2f and %.2f counts, calibrated to %0d, codes %0d to %0d over %0d windows %0d apart, %0d steps, at most %0d in %0d windows",
                               low_code, low_code + 1, track_count(f0_mhz, step_mhz, low_code),
                               track_count(f0_mhz, step_mhz, low_code + 1), start_code,
                               code_low, code_high, spaced, window_spacing(first_window), steps, worst, span));
    track = 1'b0;
  endtask

  // The reference stops for stop_ns between the first and second windows after the law
  // moves, and again into_window_edges into the second window, which then reads full.
  task automatic track_reference_stop(input string name, input real f0_mhz, input real step_mhz,
                                      input real new_f0_mhz, input int start, input int target,
                                      input real stop_ns, input int into_window_edges,
                                      input real window_stop_ns);
    int    first_read;
    int    first_window;
    int    windows;
    string found;
    track_move(f0_mhz, step_mhz, new_f0_mhz, start, target, first_read, first_window);
    stop_reference(100, stop_ns, into_window_edges, window_stop_ns);
    check_stopped_run(first_read, first_window, start, target, windows, found);
    close_track_case(name, target, $sformatf("code %0d to %0d, held through %.1f ns stopped between windows and %.1f ns stopped %0d reference cycles into a window (read %0d), steps at reads %s, %0d windows %0d reference edges apart",
                                             start, trim, stop_ns, window_stop_ns, into_window_edges,
                                             read_count(first_read + 1), found, windows, window_spacing(first_window)));
  endtask

  // Track falls into_window_edges into the window whose read would step, stays low for
  // off_intervals intervals, and rises again.
  task automatic track_off_on(input string name, input real f0_mhz, input real step_mhz,
                              input real new_f0_mhz, input int start, input int target,
                              input int into_window_edges, input int off_intervals);
    int    first_read;
    int    first_window;
    int    off_code;
    int    still_edges;
    int    first_after;
    int    windows;
    string found;
    track_move(f0_mhz, step_mhz, new_f0_mhz, start, target, first_read, first_window);
    track_off_on_run(first_read, start, target, into_window_edges, off_intervals, off_code,
                     still_edges, first_after, windows, found);
    close_track_case(name, target, $sformatf("code %0d held with track low from %0d reference cycles into a window, clocks still for %0d edges, then code %0d to %0d with steps at reads %s, first window %0d reference edges after track rose, %0d windows",
                                             off_code, into_window_edges, still_edges, start, trim, found,
                                             first_after, windows));
  endtask

  // reset inside a window after the first step, then a full calibration with track high
  task automatic track_reset(input string name, input real f0_mhz, input real step_mhz,
                             input real new_f0_mhz, input int into_window_edges, input int hold_reads);
    int    first_read;
    int    first_window;
    int    release_edge;
    real   release_time;
    int    reset_code;
    string found;
    track_calibration(f0_mhz, step_mhz, 1'b1);
    set_ring(new_f0_mhz, step_mhz);
    wait_reads(read_edges.size() + 2);
    wait_window_open(into_window_edges);
    #3.0;
    reset_code = trim;
    if (trim_changes == 0) fail("no step before the reset");
    assert_reset(137.0);
    release_reset(RELEASE_DELAY_NS, release_edge, release_time);
    first_read = read_edges.size();
    first_window = open_edges.size();
    wait_done(SEQUENCE_EDGES + 10);
    check_done(release_time, release_edge, SEQUENCE_EDGES, 1'b1);
    check_code(new_f0_mhz, step_mhz);
    wait_reads(first_read + hold_reads);
    if (window_after(first_window, done_edge) != interval + 2)
      fail($sformatf("first window %0d reference edges after done", window_after(first_window, done_edge)));
    check_steps(first_read, 1, 0, 0, found);
    check_law();
    check_known();
    close_case(name, $sformatf("reset at code %0d, then code %0d (%s), done on reference edge %0d, %.1f ns after release, first window %0d reference edges after done, %0d reads without a step",
                               reset_code, trim, expected_text(new_f0_mhz, step_mhz), done_edge - release_edge,
                               done_time - release_time, window_after(first_window, done_edge), hold_reads));
    track = 1'b0;
  endtask

  // after one read above the band, a dead window and a full one, then the law again
  task automatic track_no_measurement(input string name, input real f0_mhz, input real step_mhz,
                                      input real new_f0_mhz, input int start, input int target,
                                      input real fast_mhz);
    int    first_read;
    int    first_window;
    int    trim_before;
    bit    verdict_dead;
    bit    verdict_full;
    string found;
    track_move(f0_mhz, step_mhz, new_f0_mhz, start, target, first_read, first_window);
    trim_before = trim_changes;

    // ring stopped over the second window
    wait_trial();
    ring_on = 1'b0;
    wait_reads(first_read + 2);
    ring_on = 1'b1;
    verdict_dead = dut.verdict_high;

    // ring above the counter's range over the third
    wait_trial();
    set_ring(fast_mhz, 0.0);
    wait_reads(first_read + 3);
    set_ring(new_f0_mhz, step_mhz);
    verdict_full = dut.verdict_high;
    if (trim_changes != trim_before) fail("code moved on a dead or full window");

    wait_reads(first_read + 2 * distance(start, target) + 4);
    check_dead_full(first_read, "fast", verdict_dead, verdict_full);
    check_walk(first_read, 4, start, target, found);
    close_track_case(name, target, $sformatf("reads %0d, %0d (ring stopped), %0d (%.0f MHz), code %0d held, then %0d with steps at reads %s",
                                             read_count(first_read), read_count(first_read + 1),
                                             read_count(first_read + 2), fast_mhz, start, trim, found));
  endtask

  initial begin
    faults = "";
    #1.0;
    rst_n = 1'b0;
    #40.0;

    // release late and early in the reference cycle as well
    fixed_ring("a1_code8",       8, 220.4,  3.6, 38.1);
    fixed_ring("a2_code31",     31, 137.6,  3.6, 0.1);
    fixed_ring("a3_code32",     32, 134.0,  3.6, 49.9);
    fixed_ring("a4_code50",     50,  69.2,  3.6, 38.1);
    fixed_ring("a5_code63",     63,  72.8,  2.8, 0.1);
    fixed_ring("a6_code0",       0, 249.2,  3.6, 38.1);
    fixed_ring("a7_all_fast",    0, 260.0,  3.6, 17.0);
    fixed_ring("a8_boundary",   19, 179.25, 3.6, 38.1);
    fixed_ring("a9_fine_step",  50, 200.0,  1.0, 26.3);

    // above 637.5 MHz every window fills the counter, which is no measurement
    held_at_reset_code("a10_saturate", 1'b1, 650.0, 400, "full counts");

    // The ring starts 12 ns before the second window closes, which reads dead,
    // and the third window is discarded.
    late_ring("b_late_ring", 1000.0, 220.4, 3.6, SEQUENCE_EDGES + 3 * TRIAL_EDGES);

    held_at_reset_code("c_no_ring", 1'b0, 250.0, 400, "no ring");

    // a ring that starts 100 ns into the first window still counts over 16 cycles
    // there, so it costs exactly one trial
    edge_started_ring("d_partial", FIRST_WINDOW_EDGE, 100.0, 220.4, 3.6,
                      SEQUENCE_EDGES + TRIAL_EDGES);

    reset_mid_search("e_reset", 2013.7, 69.2, 3.6);

    // The bit-3 trial of code 50 is code 56, which counts 108, so a window that
    // the ring leaves early would keep bit 3 by mistake.
    stopped_ring("f_stopped", 69.2, 3.6, 56, 213.7, 600);

    // The first stop cuts the bit-3 window at about 54 counts, the second leaves
    // the bit-2 window with about 5, and each restart falls inside a window. Both
    // restart in the window that opens on edge 63, which is discarded, and the
    // search resumes at bit 3 on edge 73, so done rises on edge 112.
    paused_ring("g1_paused",  69.2, 3.6, 3, 213.7, 2000.0, 112);
    paused_ring("g2_paused",  69.2, 3.6, 2, 20.0,  1500.0, 112);

    // a ring already running at release, and one that starts 2 ns into the settle
    // cycle before the first window, both keep the first window
    early_ring("h1_running", 20.0, 220.4, 3.6);
    edge_started_ring("h2_settle", FIRST_WINDOW_EDGE - 1, 2.0, 220.4, 3.6, SEQUENCE_EDGES);

    // Law A puts code 8 at 99.68 counts a calibration window. Each new law leaves no code
    // on the way within one count outside the band, so the number of steps is fixed.
    track_steps("t1_track_up",     220.4, 3.6, 205.05, 3.6,  8, 12, 2, 1'b1);
    track_steps("t2_track_down",   220.4, 3.6, 237.45, 3.6,  8,  4, 2, 1'b0);

    // 4.4 MHz is a coarser step than any corner's table gives at its calibrated code
    track_halfway("t3_halfway", 212.6, 4.4, 200, 50, 1);

    // the stop inside a window is long enough to fill the counter
    track_reference_stop("t4_ref_stop", 220.4, 3.6, 230.25, 8, 6, 20000.0, 3, 5000.0);
    track_off_on("t5_off_on", 220.4, 3.6, 237.45, 8, 4, 3, 3);
    track_reset("t6_track_reset", 220.4, 3.6, 237.45, 4, 3);

    track_steps("t7_floor",        242.0, 3.6, 262.0,  3.6,  2,  0, 6, 1'b1);
    track_steps("t8_ceiling",       29.6, 3.6,  15.0,  3.6, 61, 63, 6, 1'b1);

    track_no_measurement("t9_dead_full", 220.4, 3.6, 230.25, 8, 6, 700.0);

    // run.sh judges this line, so nothing may follow it
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule

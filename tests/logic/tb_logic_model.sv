`timescale 1ns / 1fs

module tb_logic_model;

  localparam real TARGET_HZ = 250.0e6;
  localparam real TOLERANCE = 0.03;
  localparam real DONE_LIMIT_NS = 4000.0;
  localparam real VCTRL_CAL = 1.5;
  localparam real VDD33_SAG = 2.0;  // under the model's 2.5 V ring limit

  // A ring that starts 100 ns into the first window has that window discarded
  // and run again, so its limit is the 4 us one plus one trial of ten reference
  // cycles.
  localparam real LATE_DONE_LIMIT_NS = 4500.0;

  localparam real REF_PERIOD_NS = 50.0;
  localparam real RELEASE_DELAY_NS = 38.1;
  localparam int RESET_EDGES = 8;
  localparam int FIRST_WINDOW_EDGE = 3;
  localparam int TRIAL_EDGES = 10;
  localparam int SEQUENCE_EDGES = 62;
  localparam int DONE_WAIT_EDGES = 400;
  localparam int FREEZE_EDGES = 40;
  localparam int NO_RING_EDGES = 2000;
  localparam int AVERAGE_CYCLES = 200;
  localparam int MEASURE_GUARD_EDGES = 100;
  localparam real FOLLOW_TOLERANCE = 0.005;

  real  vdd = 0.0;
  real  vdd33 = 0.0;
  real  vss = 0.0;
  real  vctrl = VCTRL_CAL;
  real  ibias = 0.0;
  logic ref_clk = 1'b0;
  logic ref_on = 1'b1;
  logic rst_n;
  logic track = 1'b0;
  logic clk_out;
  logic done;

  ringclock_model model (
    .vdd    (vdd),
    .vdd33  (vdd33),
    .vss    (vss),
    .vctrl  (vctrl),
    .ibias  (ibias),
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .track  (track),
    .clk_out(clk_out),
    .done   (done)
  );

  // Most track cases run on a second model with a short interval, so that they fit the
  // run time. Each model's ring is powered only in its own cases.

  localparam int SHORT_INTERVAL = 64;

  real  short_vdd33 = 0.0;
  logic short_clk_out;
  logic short_done;

  ringclock_model #(
    .TRACK_INTERVAL(SHORT_INTERVAL)
  ) short_model (
    .vdd    (vdd),
    .vdd33  (short_vdd33),
    .vss    (vss),
    .vctrl  (vctrl),
    .ibias  (ibias),
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .track  (track),
    .clk_out(short_clk_out),
    .done   (short_done)
  );

  // the model under a track case

  logic       use_short = 1'b0;
  wire  [5:0] watched_trim = use_short ? short_model.trim : model.trim;
  wire        watched_done = use_short ? short_done : done;
  wire        watched_window = use_short ? short_model.cal.window : model.cal.window;
  wire        watched_search_clk = use_short ? short_model.cal.search_clk : model.cal.search_clk;
  wire        watched_count_clk = use_short ? short_model.cal.count_clk : model.cal.count_clk;
  wire        watched_track_clk = use_short ? short_model.cal.track_clk : model.cal.track_clk;
  wire        watched_track_trial = use_short ? short_model.cal.track_trial : model.cal.track_trial;
  wire        watched_verdict_high = use_short ? short_model.cal.verdict_high : model.cal.verdict_high;
  wire [15:0] watched_count = use_short ? short_model.cal.count : model.cal.count;

  // 20 MHz reference, off the ring's time grid, stopping low when ref_on falls
  initial begin
    #7.3;
    forever begin
      #(REF_PERIOD_NS / 2.0);
      if (ref_on || ref_clk) ref_clk = ~ref_clk;
    end
  end

  // edge and change records

  int  ref_edges = 0;
  int  trim_changes = 0;
  int  done_changes = 0;
  int  done_edge = 0;
  real done_time = -1.0;

  always @(posedge ref_clk) ref_edges++;
  always @(model.trim) trim_changes++;
  always @(done) done_changes++;

  always @(posedge done) begin
    done_time = $realtime;
    done_edge = ref_edges;
  end

  // a full counter, at the top of its range
  int track_full = (1 << $bits(model.cal.count)) - 1;

  int  watched_done_edge = 0;
  real watched_done_time = -1.0;

  always @(posedge watched_done) begin
    watched_done_time = $realtime;
    watched_done_edge = ref_edges;
  end

  `include "track_watch.svh"

  // period over a counted run of ring cycles

  int  rises = 0;
  int  cycles_wanted = 0;
  real first_rise;
  real last_rise;

  always @(posedge clk_out)
    if (cycles_wanted > 0 && rises <= cycles_wanted) begin
      if (rises == 0) first_rise = $realtime;
      last_rise = $realtime;
      rises++;
    end

  // zero when the ring does not finish the count within the guard
  task automatic measure(output real f_hz);
    int edges;
    rises = 0;
    cycles_wanted = AVERAGE_CYCLES;
    for (edges = 0; edges < MEASURE_GUARD_EDGES && rises <= AVERAGE_CYCLES; edges++)
      @(posedge ref_clk);
    cycles_wanted = 0;
    if (rises <= AVERAGE_CYCLES) f_hz = 0.0;
    else f_hz = AVERAGE_CYCLES / ((last_rise - first_rise) * 1.0e-9);
  endtask

  // checks

  string corner;
  int    failures = 0;

  task automatic check(input string name, input bit ok, input string figure);
    $display("%s %s %s: %s", ok ? "PASS" : "FAIL", corner, name, figure);
    if (!ok) failures++;
  endtask

  function automatic bit near(input real value, input real reference, input real tolerance);
    return value >= reference * (1.0 - tolerance) && value <= reference * (1.0 + tolerance);
  endfunction

  task automatic check_frequency(input string name);
    real f_hz;
    measure(f_hz);
    check({name, " f"}, near(f_hz, TARGET_HZ, TOLERANCE),
          $sformatf("%.2f MHz at code %0d, limit %.2f to %.2f", f_hz / 1.0e6, model.trim,
                    TARGET_HZ * (1.0 - TOLERANCE) / 1.0e6, TARGET_HZ * (1.0 + TOLERANCE) / 1.0e6));
  endtask

  task automatic check_done(input string name, input real release_time, input real limit_ns);
    if (done !== 1'b1)
      check({name, " done"}, 1'b0, $sformatf("done low %0d reference cycles after release",
                                             DONE_WAIT_EDGES));
    else
      check({name, " done"}, done_time - release_time <= limit_ns,
            $sformatf("%.3f us after release, limit %.1f us", (done_time - release_time) / 1000.0,
                      limit_ns / 1000.0));
  endtask

  task automatic check_frozen(input string name);
    logic [5:0] code;
    int         trim_before;
    int         done_before;
    code = model.trim;
    trim_before = trim_changes;
    done_before = done_changes;
    repeat (FREEZE_EDGES) @(posedge ref_clk);
    check({name, " frozen"}, trim_changes == trim_before && done_changes == done_before && done === 1'b1,
          $sformatf("code %0d, then %0d after %0d reference cycles, done %b", code, model.trim,
                    FREEZE_EDGES, done));
  endtask

  // no early done, counted in reference edges after release
  task automatic check_no_false_done(input string name, input int release_edge);
    if (done !== 1'b1)
      check({name, " no false done"}, 1'b0, "done never rose");
    else
      check({name, " no false done"}, done_edge - release_edge >= SEQUENCE_EDGES,
            $sformatf("done on reference edge %0d after release, at least %0d", done_edge - release_edge,
                      SEQUENCE_EDGES));
  endtask

  // stimulus steps

  task automatic power_up();
    vdd = model.at_vdd;
    vdd33 = model.at_vdd33;
    ibias = model.at_ibias;
    vctrl = VCTRL_CAL;
  endtask

  task automatic assert_reset(input int edges);
    rst_n = 1'b0;
    repeat (edges) @(posedge ref_clk);
  endtask

  task automatic release_reset(output real release_time, output int release_edge);
    @(posedge ref_clk);
    #(RELEASE_DELAY_NS);
    rst_n = 1'b1;
    release_time = $realtime;
    release_edge = ref_edges;
    done_time = -1.0;
  endtask

  task automatic wait_done();
    int edges;
    for (edges = 0; edges < DONE_WAIT_EDGES && done !== 1'b1; edges++) @(posedge ref_clk);
    #1.0;
  endtask

  // reference edge after release on which the window for a trim bit opens,
  // with the ring running from release
  function automatic int window_edge(input int bit_index);
    return FIRST_WINDOW_EDGE + TRIAL_EDGES * (5 - bit_index);
  endfunction

  // cases

  task automatic calibration();
    real release_time;
    int  release_edge;
    power_up();
    assert_reset(RESET_EDGES);
    release_reset(release_time, release_edge);
    wait_done();
    check_done("calibration", release_time, DONE_LIMIT_NS);
    repeat (2) @(posedge ref_clk);
    check_frequency("calibration");
    check_frozen("calibration");
  endtask

  // vdd33 rises 100 ns into the first window
  task automatic late_start();
    real release_time;
    int  release_edge;
    power_up();
    vdd33 = 0.0;
    assert_reset(RESET_EDGES);
    release_reset(release_time, release_edge);
    repeat (FIRST_WINDOW_EDGE) @(posedge ref_clk);
    #100.0;
    vdd33 = model.at_vdd33;
    wait_done();
    check_done("late_start", release_time, LATE_DONE_LIMIT_NS);
    repeat (2) @(posedge ref_clk);
    check_frequency("late_start");
  endtask

  // every window counts nothing, so the code stays at the reset code 32
  task automatic no_ring();
    real release_time;
    int  release_edge;
    int  trim_before;
    int  done_before;
    power_up();
    vdd33 = 0.0;
    assert_reset(RESET_EDGES);
    release_reset(release_time, release_edge);
    trim_before = trim_changes;
    done_before = done_changes;
    repeat (NO_RING_EDGES) @(posedge ref_clk);
    check("no_ring done", done === 1'b0 && done_changes == done_before,
          $sformatf("done %b after %0d reference cycles", done, NO_RING_EDGES));
    check("no_ring code", model.trim === 6'd32 && trim_changes == trim_before,
          $sformatf("code %0d after %0d reference cycles, held at 32", model.trim, NO_RING_EDGES));
  endtask

  // vdd33 sags below the ring's limit for 1 us, 213.7 ns into the bit-3 window
  task automatic pause();
    real release_time;
    int  release_edge;
    power_up();
    assert_reset(RESET_EDGES);
    release_reset(release_time, release_edge);
    repeat (window_edge(3)) @(posedge ref_clk);
    #213.7;
    vdd33 = VDD33_SAG;
    #1000.0;
    vdd33 = model.at_vdd33;
    wait_done();
    check_done("pause", release_time, DONE_WAIT_EDGES * REF_PERIOD_NS);
    repeat (2) @(posedge ref_clk);
    check_frequency("pause");
  endtask

  // reset again 2 us into the search, held for four reference cycles
  task automatic reset_again();
    real release_time;
    int  release_edge;
    power_up();
    assert_reset(RESET_EDGES);
    release_reset(release_time, release_edge);
    repeat (40) @(posedge ref_clk);
    #3.0;
    rst_n = 1'b0;
    #1.0;
    check("reset_again reset", model.trim === 6'd32 && done === 1'b0,
          $sformatf("code %0d, done %b just after reset asserted mid-search", model.trim, done));
    repeat (4) @(posedge ref_clk);
    release_reset(release_time, release_edge);
    wait_done();
    check_done("reset_again", release_time, DONE_LIMIT_NS);
    repeat (2) @(posedge ref_clk);
    check_frequency("reset_again");
  endtask

  // the reference stops low for 2 us, a given number of edges after release
  task automatic reference_stop(input string name, input int stop_edge);
    real release_time;
    int  release_edge;
    int  done_before;
    power_up();
    assert_reset(RESET_EDGES);
    release_reset(release_time, release_edge);
    repeat (stop_edge) @(posedge ref_clk);
    #10.0;
    ref_on = 1'b0;
    done_before = done_changes;
    #2000.0;
    check({name, " stopped"}, done === 1'b0 && done_changes == done_before,
          $sformatf("done %b through the stop after reference edge %0d", done, stop_edge));
    ref_on = 1'b1;
    wait_done();
    check_no_false_done(name, release_edge);
    repeat (2) @(posedge ref_clk);
    check_frequency(name);
  endtask

  task automatic vctrl_after_done();
    real        release_time;
    int         release_edge;
    real        f_cal;
    real        f_low;
    real        f_high;
    real        model_low;
    real        model_high;
    logic [5:0] code;
    int         trim_before;
    power_up();
    assert_reset(RESET_EDGES);
    release_reset(release_time, release_edge);
    wait_done();
    repeat (2) @(posedge ref_clk);
    measure(f_cal);
    code = model.trim;
    trim_before = trim_changes;

    vctrl = 1.0;
    repeat (2) @(posedge ref_clk);
    measure(f_low);
    model_low = model.f_hz;
    vctrl = 2.0;
    repeat (2) @(posedge ref_clk);
    measure(f_high);
    model_high = model.f_hz;
    vctrl = VCTRL_CAL;

    check("vctrl_after_done frozen", trim_changes == trim_before && done === 1'b1,
          $sformatf("code %0d, then %0d after 1.0 and 2.0 V, done %b", code, model.trim, done));
    check("vctrl_after_done follows",
          f_low < f_cal && f_high > f_cal && near(f_low, model_low, FOLLOW_TOLERANCE)
          && near(f_high, model_high, FOLLOW_TOLERANCE),
          $sformatf("%.2f, %.2f, %.2f MHz at 1.0, 1.5, 2.0 V, the model gives %.2f and %.2f MHz",
                    f_low / 1.0e6, f_cal / 1.0e6, f_high / 1.0e6, model_low / 1.0e6,
                    model_high / 1.0e6));
  endtask

  // track cases
  // vctrl and ibias stand in for drift. Each case places the count of its target code
  // through a copy of the model's equations at the table's operating point, which is
  // checked against the model's own frequency at the end of the case.

  localparam real WINDOW_NS = 400.0;
  localparam int SHORT_HALFWAY_WINDOWS = 200;
  localparam int HALFWAY_SPAN = 50;

  string faults = "";

  task automatic fail(input string message);
    faults = {faults, (faults.len() > 0) ? "; " : "", message};
  endtask

  task automatic close_case(input string name, input string summary);
    string figure;
    figure = summary;
    if (faults.len() > 0) figure = {summary, ": ", faults};
    check(name, faults.len() == 0, figure);
    faults = "";
  endtask

  // count over a window at a code, with the table's supplies and the model's die temperature
  function automatic real model_count(input int code, input real vctrl_v, input real ibias_a);
    real i_vi;
    real i_dac;
    real f;
    i_vi = model.lookup(0, vctrl_v);
    if (i_vi < 0.0) i_vi = 0.0;
    i_dac = model.lookup(1, code) * (ibias_a / model.at_ibias);
    if (i_dac < 0.0) i_dac = 0.0;
    f = model.lookup(2, model.mirror * (i_vi + i_dac));
    return f * WINDOW_NS * 1.0e-9;
  endfunction

  function automatic real count_at(input int code, input real value, input bit on_ibias, input real other);
    return on_ibias ? model_count(code, other, value) : model_count(code, value, other);
  endfunction

  // the vctrl, or with on_ibias the ibias, that gives a count at a code with the other
  // input held, or -1 outside the range from low to high
  function automatic real solve_input(input int code, input real count, input bit on_ibias, input real other,
                                      input real low, input real high);
    int step;
    if (count_at(code, low, on_ibias, other) > count || count_at(code, high, on_ibias, other) < count) return -1.0;
    for (step = 0; step < 60; step++)
      if (count_at(code, (low + high) / 2.0, on_ibias, other) < count) low = (low + high) / 2.0;
      else high = (low + high) / 2.0;
    return (low + high) / 2.0;
  endfunction

  function automatic real solve_vctrl(input int code, input real count, input real ibias_a);
    return solve_input(code, count, 1'b0, ibias_a, 0.8, 2.2);
  endfunction

  function automatic real solve_ibias(input int code, input real count, input real vctrl_v);
    return solve_input(code, count, 1'b1, vctrl_v, 0.0, 2.0 * model.at_ibias);
  endfunction

  // the vctrl that puts 250 MHz halfway between a code and the next
  function automatic real solve_halfway(input int code, input real ibias_a);
    real low;
    real high;
    int  step;
    low = 0.8;
    high = 2.2;
    for (step = 0; step < 60; step++)
      if (model_count(code, (low + high) / 2.0, ibias_a) + model_count(code + 1, (low + high) / 2.0, ibias_a)
          < 200.0) low = (low + high) / 2.0;
      else high = (low + high) / 2.0;
    return (low + high) / 2.0;
  endfunction

  // Whether the search can end at a code. A trial keeps its bit on a read of at most 100
  // and clears it on 101 or more, and a count between 100 and 101 can be read either way,
  // so every such trial is followed down both branches. Where one DAC step is worth less
  // than a count (a small ibias at ff_cold), more than two codes can be reached.
  function automatic bit search_reaches(input int code, input int trial_code, input int bit_index,
                                        input real vctrl_v, input real ibias_a);
    real count;
    int  next_bit;
    bit  reached;
    if (bit_index < 0) return trial_code == code;
    count = model_count(trial_code, vctrl_v, ibias_a);
    next_bit = (bit_index > 0) ? (1 << (bit_index - 1)) : 0;
    reached = 1'b0;
    if (count < 101.0)
      reached = search_reaches(code, trial_code | next_bit, bit_index - 1, vctrl_v, ibias_a);
    if (!reached && count > 100.0)
      reached = search_reaches(code, (trial_code & ~(1 << bit_index)) | next_bit, bit_index - 1, vctrl_v,
                               ibias_a);
    return reached;
  endfunction

  function automatic bit code_accepted(input int code, input real vctrl_v, input real ibias_a);
    return search_reaches(code, 32, 5, vctrl_v, ibias_a);
  endfunction

  function automatic real track_count(input int code, input real vctrl_v, input real ibias_a);
    return TRACK_SCALE * model_count(code, vctrl_v, ibias_a);
  endfunction

  // code that the track law settles on from a start code, or -1 when a code on the
  // way can read on either side of a band edge
  function automatic int track_target(input real vctrl_v, input real ibias_a, input int start);
    int code;
    int next;
    next = start;
    do begin
      code = next;
      next = law_step(track_count(code, vctrl_v, ibias_a), code);
    end while (next >= 0 && next != code);
    return next;
  endfunction

  function automatic real watched_f_hz();
    return use_short ? short_model.f_hz : model.f_hz;
  endfunction

  // the model's frequency against the copy of its equations
  task automatic check_copy(input real vctrl_v, input real ibias_a);
    real copy_hz;
    copy_hz = model_count(watched_trim, vctrl_v, ibias_a) / (WINDOW_NS * 1.0e-9);
    if (!near(watched_f_hz(), copy_hz, 1.0e-9))
      fail($sformatf("model at %.4f MHz, its copy at %.4f MHz", watched_f_hz() / 1.0e6, copy_hz / 1.0e6));
  endtask

  // power one model and leave the other unpowered, then calibrate it
  task automatic track_calibration(input bit short, input real vctrl_v, input real ibias_a,
                                   input bit track_level);
    real release_time;
    int  release_edge;
    mark_law();
    use_short = short;
    interval = short ? SHORT_INTERVAL : model.TRACK_INTERVAL;
    vdd = model.at_vdd;
    vdd33 = short ? 0.0 : model.at_vdd33;
    short_vdd33 = short ? model.at_vdd33 : 0.0;
    vctrl = vctrl_v;
    ibias = ibias_a;
    track = track_level;
    assert_reset(RESET_EDGES);
    if (watched_trim !== 6'd32 || watched_done !== 1'b0)
      fail($sformatf("reset gave code %0d, done %b", watched_trim, watched_done));
    release_reset(release_time, release_edge);
    wait_watched_done(release_time, release_edge);
    if (!code_accepted(watched_trim, vctrl_v, ibias_a))
      fail($sformatf("calibrated to code %0d at %.4f V and %.3f uA", watched_trim, vctrl_v, ibias_a * 1.0e6));
  endtask

  task automatic wait_watched_done(input real release_time, input int release_edge);
    int edges;
    for (edges = 0; edges < DONE_WAIT_EDGES && watched_done !== 1'b1; edges++) @(posedge ref_clk);
    #1.0;
    if (watched_done !== 1'b1) fail("done did not rise");
    else if (watched_done_edge - release_edge != SEQUENCE_EDGES
             || watched_done_time - release_time > DONE_LIMIT_NS)
      fail($sformatf("done on reference edge %0d, %.3f us after release", watched_done_edge - release_edge,
                     (watched_done_time - release_time) / 1000.0));
  endtask

  // Calibrate the short model, then move vctrl so that the code must step by codes, with
  // the target's count placed 0.9 inside the band's far edge, and wait for the first read.
  task automatic track_move(input int codes, output int start, output int target, output real new_vctrl,
                            output int first_read, output int first_window);
    track_calibration(1'b1, VCTRL_CAL, model.at_ibias, 1'b1);
    start = watched_trim;
    target = start + codes;
    new_vctrl = solve_vctrl(target, (codes < 0) ? 100.9 : 99.1, model.at_ibias);
    if (new_vctrl < 0.0 || track_target(new_vctrl, model.at_ibias, start) != target)
      fail($sformatf("no unambiguous placement of code %0d from %0d", target, start));
    first_read = read_edges.size();
    first_window = open_edges.size();
    vctrl = new_vctrl;
    wait_reads(first_read + 1);
  endtask

  task automatic close_track_case(input string name, input int target, input real vctrl_v,
                                  input real ibias_a, input string summary);
    check_code_reached(target);
    check_copy(vctrl_v, ibias_a);
    check_law();
    close_case(name, summary);
    vctrl = VCTRL_CAL;
    track = 1'b0;
  endtask

  // After done vctrl and ibias move so that the code must step to target, by codes from
  // the calibrated one, or to a rail with a code of -1 or 64. The target's count is
  // placed 0.9 inside the band's far edge, and a rail's beyond the near one. Steps fall
  // on reads 2, 4 and so on, then extra_reads hold the code. Track is high through the
  // calibration, or rises 1 ns after done.
  task automatic track_steps(input string name, input bit short, input real vctrl_v,
                             input real ibias_a, input int codes, input int extra_reads,
                             input bit track_during);
    int    start;
    int    target;
    real   new_vctrl;
    real   new_ibias;
    int    first_read;
    int    first_window;
    int    start_edge;
    int    windows;
    int    idle_edges;
    string found;
    string start_text;
    track_calibration(short, vctrl_v, ibias_a, track_during);
    start = watched_trim;
    target = start + codes;
    new_vctrl = vctrl_v;
    new_ibias = ibias_a;
    if (target < 0) begin
      target = 0;
      new_vctrl = solve_vctrl(0, 104.0, ibias_a);
    end else if (target > 63) begin
      target = 63;
      new_ibias = solve_ibias(63, 97.0, vctrl_v);
    end else begin
      new_vctrl = solve_vctrl(target, (codes < 0) ? 100.9 : 99.1, ibias_a);
    end
    if (new_vctrl < 0.0 || new_ibias < 0.0 || track_target(new_vctrl, new_ibias, start) != target)
      fail($sformatf("no unambiguous placement of code %0d from %0d", target, start));

    track = 1'b1;
    start_edge = watched_done_edge;
    if (!track_during) start_edge = ref_edges;
    first_read = read_edges.size();
    first_window = open_edges.size();
    vctrl = new_vctrl;
    ibias = new_ibias;

    check_track_run(first_read, first_window, start_edge, start, target, extra_reads, windows,
                    idle_edges, found);
    if (track_during) start_text = "done";
    else              start_text = "track rose";
    close_track_case(name, target, new_vctrl, new_ibias,
                     $sformatf("code %0d to %0d (expected %0d) at %.4f V and %.3f uA, %.2f counts, steps at reads %s, first window %0d reference edges after %s, %0d windows %0d apart, clocks still for %0d edges between windows",
                               start, watched_trim, target, new_vctrl, new_ibias * 1.0e6,
                               track_count(target, new_vctrl, new_ibias), found,
                               window_after(first_window, start_edge), start_text, windows,
                               window_spacing(first_window), idle_edges));
  endtask

  // 250 MHz halfway between the calibrated code and the next, held for a number of windows
  task automatic track_halfway(input string name, input int windows, input int span,
                               input int most_steps);
    int  start;
    real new_vctrl;
    int  first_read;
    int  first_window;
    int  steps;
    int  worst;
    int  spaced;
    int  code_low;
    int  code_high;
    track_calibration(1'b1, VCTRL_CAL, model.at_ibias, 1'b1);
    start = watched_trim;
    new_vctrl = solve_halfway(start, model.at_ibias);
    first_read = read_edges.size();
    first_window = open_edges.size();
    vctrl = new_vctrl;
    wait_reads(first_read + windows);

    count_steps(first_read, span, steps, worst, code_low, code_high);
    if (worst > most_steps) fail($sformatf("%0d steps within %0d windows", worst, span));
    if (code_low < start || code_high > start + 1) fail($sformatf("code from %0d to %0d", code_low, code_high));
    check_spacing(first_window, open_edges.size() - 1, spaced);
    check_copy(new_vctrl, model.at_ibias);
    check_law();
    close_case(name, $sformatf("codes %0d and %0d at %.2f and %.2f counts (%.4f V), codes %0d to %0d over %0d windows %0d apart, %0d steps, at most %0d in %0d windows",
                               start, start + 1, track_count(start, new_vctrl, model.at_ibias),
                               track_count(start + 1, new_vctrl, model.at_ibias), new_vctrl, code_low,
                               code_high, spaced, window_spacing(first_window), steps, worst, span));
    vctrl = VCTRL_CAL;
    track = 1'b0;
  endtask

  // The reference stops for stop_ns after the first read once vctrl has moved, and again
  // into_window_edges into the second window, which then reads full.
  task automatic track_reference_stop(input string name, input int codes, input real stop_ns,
                                      input int into_window_edges, input real window_stop_ns);
    int    start;
    int    target;
    real   new_vctrl;
    int    first_read;
    int    first_window;
    int    windows;
    string found;
    track_move(codes, start, target, new_vctrl, first_read, first_window);

    // the first stop waits for the count gate to shut
    stop_reference(4, stop_ns, into_window_edges, window_stop_ns);
    check_stopped_run(first_read, first_window, start, target, windows, found);
    close_track_case(name, target, new_vctrl, model.at_ibias,
                     $sformatf("code %0d to %0d, held through %.1f ns stopped between windows and %.1f ns stopped %0d reference cycles into a window (read %0d), steps at reads %s, %0d windows %0d reference edges apart",
                               start, watched_trim, stop_ns, window_stop_ns, into_window_edges,
                               read_count(first_read + 1), found, windows, window_spacing(first_window)));
  endtask

  // Track falls into_window_edges into the window whose read would step, stays low for
  // off_intervals intervals, and rises again.
  task automatic track_off_on(input string name, input int codes, input int into_window_edges,
                              input int off_intervals);
    int    start;
    int    target;
    real   new_vctrl;
    int    first_read;
    int    first_window;
    int    off_code;
    int    still_edges;
    int    first_after;
    int    windows;
    string found;
    track_move(codes, start, target, new_vctrl, first_read, first_window);
    track_off_on_run(first_read, start, target, into_window_edges, off_intervals, off_code,
                     still_edges, first_after, windows, found);
    close_track_case(name, target, new_vctrl, model.at_ibias,
                     $sformatf("code %0d held with track low from %0d reference cycles into a window, clocks still for %0d edges, then code %0d to %0d with steps at reads %s, first window %0d reference edges after track rose, %0d windows",
                               off_code, into_window_edges, still_edges, start, watched_trim, found,
                               first_after, windows));
  endtask

  // reset inside a window after the first step, then a full calibration with track high,
  // with the target placed well inside the band so the new code holds
  task automatic track_reset(input string name, input int codes, input int into_window_edges,
                             input int hold_reads);
    int    start;
    int    target;
    real   new_vctrl;
    int    first_read;
    int    first_window;
    int    release_edge;
    real   release_time;
    int    reset_code;
    string found;
    track_calibration(1'b1, VCTRL_CAL, model.at_ibias, 1'b1);
    start = watched_trim;
    target = start + codes;
    new_vctrl = solve_vctrl(target, 99.6, model.at_ibias);
    if (new_vctrl < 0.0 || track_count(start - 1, new_vctrl, model.at_ibias) < TRACK_HIGH + 1)
      fail($sformatf("no placement of code %0d that steps from %0d", target, start));
    vctrl = new_vctrl;
    wait_reads(read_edges.size() + 2);
    wait_window_open(into_window_edges);
    #3.0;
    reset_code = watched_trim;
    if (reset_code == start) fail("no step before the reset");

    rst_n = 1'b0;
    #1.0;
    if (watched_trim !== 6'd32 || watched_done !== 1'b0)
      fail($sformatf("reset gave code %0d, done %b", watched_trim, watched_done));
    repeat (RESET_EDGES) @(posedge ref_clk);
    release_reset(release_time, release_edge);
    first_read = read_edges.size();
    first_window = open_edges.size();
    wait_watched_done(release_time, release_edge);
    if (!code_accepted(watched_trim, new_vctrl, model.at_ibias))
      fail($sformatf("calibrated to code %0d", watched_trim));
    wait_reads(first_read + hold_reads);
    if (window_after(first_window, watched_done_edge) != interval + 2)
      fail($sformatf("first window %0d reference edges after done", window_after(first_window, watched_done_edge)));
    check_steps(first_read, 1, 0, 0, found);
    check_copy(new_vctrl, model.at_ibias);
    check_law();
    close_case(name, $sformatf("reset at code %0d, then code %0d (%.2f counts), done on reference edge %0d, %.3f us after release, first window %0d reference edges after done, %0d reads without a step",
                               reset_code, watched_trim, track_count(watched_trim, new_vctrl, model.at_ibias),
                               watched_done_edge - release_edge, (watched_done_time - release_time) / 1000.0,
                               window_after(first_window, watched_done_edge), hold_reads));
    vctrl = VCTRL_CAL;
    track = 1'b0;
  endtask

  // After one read above the band, vdd33 sags through the second window and the
  // reference stops inside the third, then the law again.
  task automatic track_no_measurement(input string name, input int codes, input int into_window_edges,
                                      input real window_stop_ns);
    int    start;
    int    target;
    real   new_vctrl;
    int    first_read;
    int    first_window;
    int    trim_before;
    bit    verdict_dead;
    bit    verdict_full;
    string found;
    track_move(codes, start, target, new_vctrl, first_read, first_window);
    trim_before = watched_trim_changes;

    // ring stopped over the second window
    wait_trial();
    short_vdd33 = VDD33_SAG;
    wait_reads(first_read + 2);
    short_vdd33 = model.at_vdd33;
    verdict_dead = watched_verdict_high;

    // reference stopped inside the third
    wait_window_open(into_window_edges);
    #3.0;
    ref_on = 1'b0;
    #(window_stop_ns);
    ref_on = 1'b1;
    wait_reads(first_read + 3);
    verdict_full = watched_verdict_high;
    if (watched_trim_changes != trim_before) fail("code moved on a dead or full window");

    wait_reads(first_read + 2 * distance(start, target) + 4);
    check_dead_full(first_read, "stopped", verdict_dead, verdict_full);
    check_walk(first_read, 4, start, target, found);
    close_track_case(name, target, new_vctrl, model.at_ibias,
                     $sformatf("reads %0d, %0d (vdd33 at %.1f V), %0d (reference stopped), code %0d held, then %0d with steps at reads %s",
                               read_count(first_read), read_count(first_read + 1), VDD33_SAG,
                               read_count(first_read + 2), start, watched_trim, found));
  endtask

  initial begin
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #1.0;
    if (!model.loaded || !short_model.loaded) $fatal(1, "the model has no table");
    corner = model.corner;

    calibration();
    late_start();
    no_ring();
    pause();
    reset_again();

    // a stop in the settle cycle after the bit-3 trial, and one inside the bit-3 window
    reference_stop("reference_stop_settle", window_edge(3) + TRIAL_EDGES - 1);
    reference_stop("reference_stop_window", window_edge(3) + 3);

    vctrl_after_done();

    // track mode, one case at the default interval
    track_steps("track_default", 1'b0, VCTRL_CAL, model.at_ibias, -1, 0, 1'b1);
    track_steps("track_up", 1'b1, VCTRL_CAL, model.at_ibias, 3, 2, 1'b1);
    track_steps("track_down", 1'b1, VCTRL_CAL, model.at_ibias, -3, 2, 1'b0);
    track_halfway("track_halfway", SHORT_HALFWAY_WINDOWS, HALFWAY_SPAN, 1);
    // the stop inside a window is long enough to fill the counter
    track_reference_stop("track_reference_stop", -2, 5000.0, 3, 5000.0);
    track_off_on("track_off_on", -3, 3, 8);
    track_reset("track_reset", -3, 4, 3);

    // calibrated near a rail, then driven past it
    track_steps("track_floor", 1'b1, solve_vctrl(2, 99.9, model.at_ibias), model.at_ibias, -64, 6, 1'b1);
    track_steps("track_ceiling", 1'b1, VCTRL_CAL, solve_ibias(61, 99.9, VCTRL_CAL), 64, 6, 1'b1);

    track_no_measurement("track_no_measurement", -2, 3, 5000.0);

    // the run script judges this line, so nothing may follow it
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

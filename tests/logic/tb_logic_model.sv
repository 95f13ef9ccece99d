`timescale 1ns / 1fs

module tb_logic_model;

  localparam real TARGET_HZ = 250.0e6;
  localparam real TOLERANCE = 0.03;
  localparam real DONE_LIMIT_NS = 4000.0;
  localparam real VCTRL_CAL = 1.5;
  localparam real VDD33_SAG = 2.0;  // under the model's 2.5 V ring limit

  // A ring that starts inside the first window has that window discarded and run
  // again, so its limit is the 4 us one plus one trial of ten reference cycles.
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

  initial begin
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #1.0;
    if (!model.loaded) $fatal(1, "the model has no table");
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

    // the run script judges this line, so nothing may follow it
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

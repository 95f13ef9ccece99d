`timescale 1ns / 1ps

module tb_reset;

  localparam real REF_HALF_PERIOD = 25.0;
  localparam real ASSERT_AT_NS = 161.7;
  localparam int RESET_EDGES = 8;
  localparam real RELEASE_DELAY_NS = 38.1;
  localparam int RUN_EDGES = 120;
  localparam int TRACK_INTERVAL = 1024;
  localparam int TRACK_WINDOWS = 2;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       ring_absent = 1'b0;
  logic       ring_clk = 1'b0;
  logic [5:0] trim_absent;
  logic [5:0] trim_present;
  logic       done_absent;
  logic       done_present;
  logic       ring_track = 1'b0;
  logic [5:0] trim_track;
  logic       done_track;

  // one copy with the ring held low, one with it running from power-up
  rc_cal dut_absent (
    .ref_clk (ref_clk),
    .ring_clk(ring_absent),
    .rst_n   (rst_n),
    .track   (1'b0),
    .trim    (trim_absent),
    .done    (done_absent)
  );

  rc_cal dut_present (
    .ref_clk (ref_clk),
    .ring_clk(ring_clk),
    .rst_n   (rst_n),
    .track   (1'b0),
    .trim    (trim_present),
    .done    (done_present)
  );

  // a third with track high from power-up, whose ring speeds up after done so that the
  // track windows step the code
  rc_cal dut_track (
    .ref_clk (ref_clk),
    .ring_clk(ring_track),
    .rst_n   (rst_n),
    .track   (1'b1),
    .trim    (trim_track),
    .done    (done_track)
  );

  initial begin
    #7.3;
    forever #(REF_HALF_PERIOD) ref_clk = ~ref_clk;
  end

  // behavioural ring, f = 220 MHz + code * 3.6 MHz, 220 MHz while the code is unknown
  always begin
    if ($isunknown(trim_present)) #(500.0 / 220.0);
    else #(500.0 / (220.0 + 3.6 * trim_present));
    ring_clk = ~ring_clk;
  end

  // the track copy's ring, 220 MHz + code * 3.6 MHz, 12 MHz faster once done is seen
  real track_f0_mhz = 220.0;

  always begin
    if ($isunknown(trim_track)) #(500.0 / 220.0);
    else #(500.0 / (track_f0_mhz + 3.6 * trim_track));
    ring_track = ~ring_track;
  end

  // unknown samples
  // Icarus reports a concatenation as unknown, so each output is tested alone.

  logic asserted = 1'b0;
  logic checking = 1'b0;
  logic finished = 1'b0;
  int   samples = 0;
  int   unknown_absent = 0;
  int   unknown_present = 0;

  always @(posedge ref_clk)
    if (asserted && !finished) begin
      checking = 1'b1;
      samples += 2;
      if ($isunknown(trim_absent) || $isunknown(done_absent)) unknown_absent++;
      if ($isunknown(trim_present) || $isunknown(done_present)) unknown_present++;
    end

  always @(ring_clk)
    if (checking && !finished) begin
      samples++;
      if ($isunknown(trim_present) || $isunknown(done_present)) unknown_present++;
    end

  logic track_finished = 1'b0;
  int   track_samples = 0;
  int   unknown_track = 0;

  always @(posedge ref_clk)
    if (asserted && !track_finished) begin
      track_samples++;
      if ($isunknown(trim_track) || $isunknown(done_track)) unknown_track++;
    end

  always @(ring_track)
    if (checking && !track_finished) begin
      track_samples++;
      if ($isunknown(trim_track) || $isunknown(done_track)) unknown_track++;
    end

  int  ref_edges = 0;
  int  release_edge = 0;
  int  done_edge = -1;

  always @(posedge ref_clk) ref_edges++;
  always @(posedge done_present) if (done_edge < 0) done_edge = ref_edges;

  int track_done_edge = -1;
  int track_code = -1;
  int track_steps = 0;

  // the final search write lands with done, so the code is taken a little after it
  always @(posedge done_track)
    if (track_done_edge < 0) begin
      track_done_edge = ref_edges;
      #1.0;
      track_code = trim_track;
      track_f0_mhz = 232.0;
    end

  always @(trim_track) if (track_code >= 0 && !track_finished) track_steps++;

  initial begin
    #(ASSERT_AT_NS);
    rst_n = 1'b0;
    asserted = 1'b1;
    repeat (RESET_EDGES) @(posedge ref_clk);
    #(RELEASE_DELAY_NS);
    rst_n = 1'b1;
    release_edge = ref_edges;
    repeat (RUN_EDGES) @(posedge ref_clk);
    finished = 1'b1;

    // the track copy runs on through its first windows after done
    repeat (TRACK_WINDOWS * TRACK_INTERVAL + 60) @(posedge ref_clk);
    track_finished = 1'b1;

    if (done_edge < 0 && unknown_present == 0)
      $fatal(1, "reset: the calibration did not finish within %0d reference cycles", RUN_EDGES);
    $display("reset: ring absent, code %0d, done %b, %0d unknown samples",
             trim_absent, done_absent, unknown_absent);
    if (done_edge < 0)
      $display("reset: ring present, code %0d, done %b, %0d unknown samples",
               trim_present, done_present, unknown_present);
    else
      $display("reset: ring present, code %0d, done on reference edge %0d after release, %0d unknown samples",
               trim_present, done_edge - release_edge, unknown_present);
    $display("reset: %0d samples in all", samples);

    // A step shows that a track window ran. Without one, unknown samples still count.
    if (track_steps == 0 && unknown_track == 0)
      $fatal(1, "reset: track high, no step within %0d reference cycles after done", TRACK_WINDOWS * TRACK_INTERVAL);
    $display("reset: track high, done on reference edge %0d after release at code %0d, then code %0d after %0d track steps, %0d unknown samples in %0d",
             track_done_edge - release_edge, track_code, trim_track, track_steps, unknown_track, track_samples);

    // run_reset.sh judges this line, so nothing may follow it
    $display("unknown_outputs = %0d", unknown_absent + unknown_present + unknown_track);
    $finish(0);
  end

endmodule

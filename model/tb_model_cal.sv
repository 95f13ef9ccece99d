`timescale 1ns / 1fs

module tb_model_cal;

  localparam real TARGET_HZ = 250.0e6;
  localparam int RESET_REF_EDGES = 8;
  localparam real RELEASE_DELAY_NS = 38.1;
  localparam int DONE_REF_EDGES = 400;
  localparam int AVERAGE_CYCLES = 200;
  localparam int GUARD_REF_EDGES = 400;

  real  vdd = 0.0;
  real  vdd33 = 0.0;
  real  vss = 0.0;
  real  vctrl = 1.5;
  real  ibias = 0.0;
  logic ref_clk = 1'b0;
  logic rst_n;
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
    .track  (1'b0),
    .clk_out(clk_out),
    .done   (done)
  );

  // 20 MHz reference, off the ring's time grid
  initial begin
    #7.3;
    forever #25.0 ref_clk = ~ref_clk;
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

  real done_time = -1.0;

  always @(posedge done) done_time = $realtime;

  initial begin
    string text;
    string extra;
    int    edges;
    real   release_time;
    real   f_hz;

    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    if ($value$plusargs("vctrl=%s", text) && $sscanf(text, "%f %s", vctrl, extra) != 1)
      $fatal(1, "model: +vctrl=%s is not a number", text);
    #1.0;
    if (!model.loaded) $fatal(1, "model: table not loaded");
    vdd = model.at_vdd;
    vdd33 = model.at_vdd33;
    ibias = model.at_ibias;

    repeat (RESET_REF_EDGES) @(posedge ref_clk);
    #(RELEASE_DELAY_NS);
    rst_n = 1'b1;
    release_time = $realtime;

    for (edges = 0; edges < DONE_REF_EDGES && done !== 1'b1; edges++) @(posedge ref_clk);
    if (done !== 1'b1) $fatal(1, "model: done did not rise within %0d reference cycles", DONE_REF_EDGES);

    repeat (2) @(posedge ref_clk);
    cycles_wanted = AVERAGE_CYCLES;
    for (edges = 0; edges < GUARD_REF_EDGES && rises <= AVERAGE_CYCLES; edges++) @(posedge ref_clk);
    if (rises <= AVERAGE_CYCLES)
      $fatal(1, "model: the ring did not run %0d cycles after done", AVERAGE_CYCLES);
    f_hz = AVERAGE_CYCLES / ((last_rise - first_rise) * 1.0e-9);

    $display("model: code = %0d f_mhz = %.3f done_us = %.3f error_pct = %.2f", model.trim,
             f_hz / 1.0e6, (done_time - release_time) / 1000.0, (f_hz / TARGET_HZ - 1.0) * 100.0);
    $finish(0);
  end

endmodule

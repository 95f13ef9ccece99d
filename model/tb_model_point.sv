`timescale 1ns / 1fs

module tb_model_point;

  localparam int SETTLE_CYCLES = 20;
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
  logic [5:0] held_code;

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

  // reference clock, only a guard on the waits here since reset is held
  always #25.0 ref_clk = ~ref_clk;

  // period and high time over a counted run of ring cycles

  int  rises = 0;
  int  cycles_wanted = 0;
  real first_rise;
  real last_rise;
  real high_total;

  always @(posedge clk_out)
    if (cycles_wanted > 0 && rises <= cycles_wanted) begin
      if (rises == 0) first_rise = $realtime;
      last_rise = $realtime;
      rises++;
    end

  always @(negedge clk_out)
    if (cycles_wanted > 0 && rises > 0 && rises <= cycles_wanted)
      high_total += $realtime - last_rise;

  initial begin
    int    edges;
    int    code;
    string text;
    string extra;

    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #1.0;
    if (!model.loaded) $fatal(1, "model: table not loaded");

    // a held code in place of reset's mid-scale
    if ($value$plusargs("code=%s", text)) begin
      if ($sscanf(text, "%d %s", code, extra) != 1 || code < 0 || code > 63)
        $fatal(1, "model: +code=%s is not a code from 0 to 63", text);
      held_code = code[5:0];
      force model.trim = held_code;
    end
    vdd = model.at_vdd;
    vdd33 = model.at_vdd33;
    ibias = model.at_ibias;

    for (edges = 0; edges < GUARD_REF_EDGES && !model.running; edges++) @(posedge ref_clk);
    if (!model.running) $fatal(1, "model: ring does not run at the table's point");
    repeat (SETTLE_CYCLES) @(posedge clk_out);

    high_total = 0.0;
    cycles_wanted = AVERAGE_CYCLES;
    for (edges = 0; edges < GUARD_REF_EDGES && rises <= AVERAGE_CYCLES; edges++) @(posedge ref_clk);
    if (rises <= AVERAGE_CYCLES) $fatal(1, "model: the ring did not run %0d cycles", AVERAGE_CYCLES);

    $display("model: code = %0d", model.trim);
    $display("model: f_hz = %.6e", AVERAGE_CYCLES / ((last_rise - first_rise) * 1.0e-9));
    $display("model: duty = %.4f", high_total / (last_rise - first_rise));
    $finish(0);
  end

endmodule

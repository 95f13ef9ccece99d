`timescale 1ns / 1fs

module tb_model_track;

  localparam real TARGET_HZ = 250.0e6;
  localparam real CAL_TEMP = 27.0;
  localparam real COLD = -40.0;
  localparam real HOT = 125.0;
  localparam real RATE_C_PER_MS = 50.0;
  localparam real STEP_NS = 1000.0;
  localparam real HOLD_NS = 20000.0;
  localparam real SAMPLE_NS = 10000.0;
  localparam int RESET_REF_EDGES = 8;
  localparam real RELEASE_DELAY_NS = 38.1;
  localparam int DONE_REF_EDGES = 400;

  real  vdd = 0.0;
  real  vdd33 = 0.0;
  real  vss = 0.0;
  real  vctrl = 1.5;
  real  ibias = 0.0;
  logic ref_clk = 1'b0;
  logic rst_n;
  logic clk_tracking;
  logic clk_frozen;
  logic done_tracking;
  logic done_frozen;

  // one die tracking, one with its code frozen at done, on the same table and ramp

  ringclock_model tracking (
    .vdd    (vdd),
    .vdd33  (vdd33),
    .vss    (vss),
    .vctrl  (vctrl),
    .ibias  (ibias),
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .track  (1'b1),
    .clk_out(clk_tracking),
    .done   (done_tracking)
  );

  ringclock_model frozen (
    .vdd    (vdd),
    .vdd33  (vdd33),
    .vss    (vss),
    .vctrl  (vctrl),
    .ibias  (ibias),
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .track  (1'b0),
    .clk_out(clk_frozen),
    .done   (done_frozen)
  );

  // 20 MHz reference, off the ring's time grid
  initial begin
    #7.3;
    forever #25.0 ref_clk = ~ref_clk;
  end

  // frequency of every period

  real last_tracking = -1.0;
  real last_frozen = -1.0;
  real f_tracking = 0.0;
  real f_frozen = 0.0;

  always @(posedge clk_tracking) begin
    if (last_tracking >= 0.0) f_tracking = 1.0e9 / ($realtime - last_tracking);
    last_tracking = $realtime;
  end

  always @(posedge clk_frozen) begin
    if (last_frozen >= 0.0) f_frozen = 1.0e9 / ($realtime - last_frozen);
    last_frozen = $realtime;
  end

  // records

  logic judging = 1'b0;
  logic sweeping = 1'b0;
  real  temp = CAL_TEMP;
  real  worst_error = 0.0;
  real  worst_error_temp = 0.0;
  real  frozen_min = 1.0e12;
  real  frozen_max = 0.0;
  int   code_min = 63;
  int   code_max = 0;
  int   steps = 0;
  int   windows = 0;

  always @(posedge clk_tracking)
    if (judging && f_tracking > 0.0) begin
      if ($abs(f_tracking / TARGET_HZ - 1.0) > worst_error) begin
        worst_error = $abs(f_tracking / TARGET_HZ - 1.0);
        worst_error_temp = temp;
      end
    end

  always @(posedge clk_frozen)
    if (sweeping && f_frozen > 0.0) begin
      if (f_frozen < frozen_min) frozen_min = f_frozen;
      if (f_frozen > frozen_max) frozen_max = f_frozen;
    end

  always @(tracking.trim)
    if (judging) begin
      steps++;
      if (tracking.trim < code_min) code_min = tracking.trim;
      if (tracking.trim > code_max) code_max = tracking.trim;
    end

  // judged from the end of the first track window
  always @(negedge tracking.cal.track_trial) if (done_tracking === 1'b1) begin
    windows++;
    if (!judging) begin
      judging = 1'b1;
      code_min = tracking.trim;
      code_max = tracking.trim;
    end
  end

  // the sample file holds the curve, one line every SAMPLE_NS
  int samples;

  initial begin
    string path;
    if (!$value$plusargs("samples=%s", path)) path = "track_samples.csv";
    samples = $fopen(path, "w");
    if (samples == 0) $fatal(1, "track: cannot write %s", path);
    $fdisplay(samples, "time_us,temp_c,f_tracking_mhz,code_tracking,f_frozen_mhz,code_frozen");
    forever begin
      #(SAMPLE_NS);
      if (done_tracking === 1'b1 && done_frozen === 1'b1)
        $fdisplay(samples, "%.1f,%.2f,%.4f,%0d,%.4f,%0d", $realtime / 1000.0, temp, f_tracking / 1.0e6,
                  tracking.trim, f_frozen / 1.0e6, frozen.trim);
    end
  end

  task automatic set_temp(input real value);
    temp = value;
    tracking.temp = value;
    frozen.temp = value;
  endtask

  // linear ramp at RATE_C_PER_MS in steps of STEP_NS
  task automatic ramp_to(input real target);
    real step;
    step = RATE_C_PER_MS * STEP_NS / 1.0e6;
    while ($abs(target - temp) > step) begin
      set_temp(temp + (target > temp ? step : -step));
      #(STEP_NS);
    end
    set_temp(target);
    #(STEP_NS);
  endtask

  initial begin
    int  edges;
    int  code_cal;
    real f_cal_tracking;
    real f_cal_frozen;

    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #1.0;
    if (!tracking.loaded || !frozen.loaded) $fatal(1, "track: table not loaded");
    set_temp(CAL_TEMP);
    vdd = tracking.at_vdd;
    vdd33 = tracking.at_vdd33;
    ibias = tracking.at_ibias;

    // calibration at 27 C
    repeat (RESET_REF_EDGES) @(posedge ref_clk);
    #(RELEASE_DELAY_NS);
    rst_n = 1'b1;
    for (edges = 0; edges < DONE_REF_EDGES && !(done_tracking === 1'b1 && done_frozen === 1'b1); edges++)
      @(posedge ref_clk);
    if (done_tracking !== 1'b1 || done_frozen !== 1'b1)
      $fatal(1, "track: done did not rise within %0d reference cycles", DONE_REF_EDGES);
    if (tracking.trim !== frozen.trim)
      $fatal(1, "track: the two dies calibrated to %0d and %0d", tracking.trim, frozen.trim);
    code_cal = frozen.trim;
    #(HOLD_NS);
    f_cal_tracking = f_tracking;
    f_cal_frozen = f_frozen;

    // 27 C to -40 C, then -40 C to 125 C and back
    ramp_to(COLD);
    sweeping = 1'b1;
    ramp_to(HOT);
    ramp_to(COLD);
    if (!judging) $fatal(1, "track: no track window ran");

    $display("track: table %s, code %0d at %.0f C, %.3f MHz", tracking.table_path, code_cal, CAL_TEMP,
             f_cal_frozen / 1.0e6);
    $display("track: %0d windows, %0d steps, codes %0d to %0d, worst error at %.1f C", windows, steps,
             code_min, code_max, worst_error_temp);
    $display("track: code_cal = %0d f_cal_mhz = %.4f error_pct = %.4f drift_pct = %.4f frozen_min_mhz = %.4f frozen_max_mhz = %.4f",
             code_cal, f_cal_frozen / 1.0e6, worst_error * 100.0,
             (frozen_max - frozen_min) / f_cal_frozen * 100.0, frozen_min / 1.0e6, frozen_max / 1.0e6);
    $fclose(samples);
    $finish(0);
  end

endmodule

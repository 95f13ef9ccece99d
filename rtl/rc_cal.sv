`timescale 1ns / 1ps

module rc_cal #(
  // reference cycles from one track window to the next, at least 16
  parameter int TRACK_INTERVAL = 1024,
  // reference cycles of a track window, a multiple of the 8 of a calibration trial
  parameter int TRACK_WINDOW = 32
) (
  input  logic       ref_clk,
  input  logic       ring_clk,
  input  logic       rst_n,
  input  logic       track,
  output logic [5:0] trim,
  output logic       done
);

  localparam logic [5:0] TRIM_RESET = 6'b100000;
  localparam int COUNT_BITS = 10;
  localparam int TRACK_SCALE = TRACK_WINDOW / 8;

  localparam logic [COUNT_BITS-1:0] COUNT_ALIVE = 10'd16;
  localparam logic [COUNT_BITS-1:0] COUNT_TARGET = 10'd100;
  localparam logic [COUNT_BITS-1:0] COUNT_FULL = 10'd255;
  localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

  // track band, counts either side of the target that hold the code
  localparam logic [COUNT_BITS-1:0] TRACK_ALIVE = COUNT_BITS'(16 * TRACK_SCALE);
  localparam logic [COUNT_BITS-1:0] TRACK_LOW = COUNT_BITS'(99 * TRACK_SCALE);
  localparam logic [COUNT_BITS-1:0] TRACK_HIGH = COUNT_BITS'(101 * TRACK_SCALE);

  localparam int INTERVAL_BITS = $clog2(TRACK_INTERVAL);
  localparam logic [INTERVAL_BITS-1:0] INTERVAL_LAST = INTERVAL_BITS'(TRACK_INTERVAL - 1);
  localparam int INTERVAL_LOW_BITS = (INTERVAL_BITS > 4) ? 4 : INTERVAL_BITS - 1;
  localparam int INTERVAL_HIGH_BITS = INTERVAL_BITS - INTERVAL_LOW_BITS;
  localparam logic [INTERVAL_BITS-1:0] SEARCH_LAST = INTERVAL_BITS'(TRACK_WINDOW + 1);
  localparam logic [INTERVAL_BITS-1:0] TRIAL_LAST = INTERVAL_BITS'(TRACK_WINDOW + 4);

  localparam logic [5:0] PHASE_WINDOW_LAST = 6'd7;
  localparam logic [5:0] PHASE_TRACK_LAST = 6'(TRACK_WINDOW - 1);
  localparam logic [5:0] PHASE_READ = 6'd62;
  localparam logic [5:0] PHASE_SETTLE = 6'd63;

  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;
  logic       search_clk;
  logic [1:0] ring_reset_sync;
  logic       ring_rst_n;

  logic [5:0] phase;
  logic       window;
  logic       searching;
  logic       first_trial;
  logic [5:0] trial_bit;
  logic       count_clear;

  logic [1:0] track_sync;
  logic       track_run;
  logic       track_clk;
  logic       interval_clk;
  logic [INTERVAL_LOW_BITS-1:0] interval_low;
  logic [INTERVAL_HIGH_BITS-1:0] interval_high;
  logic [INTERVAL_BITS-1:0] interval;
  logic       interval_wrap;
  logic       track_trial;
  logic       search_run;
  logic       track_read;
  logic       track_valid;
  logic       verdict_high;
  logic       verdict_low;
  logic       step_down;
  logic       step_up;

  logic [1:0] done_sync;
  logic       count_clk;
  logic [1:0] window_sync;
  logic       window_last;
  logic [COUNT_BITS-1:0] count;
  logic [2:0] idle_edges;
  logic       ran_in_settle;

  // clock gates
  // After done both domains stop, and only the gates and the track synchroniser see
  // their clocks. Each gate's done enable comes from behind the gate, so it stays shut
  // until rst_n clears done and done_sync asynchronously. In track mode the interval
  // domain reopens both gates for one trial. The count gate's enable then crosses from
  // the reference domain, and it changes only while count_clear holds the counter.

  rc_clock_gate search_gate (
    .clk      (ref_clk),
    .enable   (!done || search_run),
    .gated_clk(search_clk)
  );

  rc_clock_gate count_gate (
    .clk      (ring_clk),
    .enable   (!done_sync[1] || track_trial),
    .gated_clk(count_clk)
  );

  // After track falls the interval domain runs on until a trial under way has finished
  // and the verdict is cleared.
  assign track_run = done && (track_sync[1] || track_trial || verdict_high || verdict_low);

  rc_clock_gate track_gate (
    .clk      (ref_clk),
    .enable   (track_run),
    .gated_clk(track_clk)
  );

  // The high interval bits are clocked only where the low bits carry or the interval wraps,
  // two cases that differ when TRACK_INTERVAL is not a power of two. The gate repeats
  // track_gate's enable on ref_clk, because a gate below track_clk makes clock tree
  // synthesis split track_clk's tree in two.
  rc_clock_gate interval_gate (
    .clk      (ref_clk),
    .enable   (track_run && (&interval_low || interval_wrap)),
    .gated_clk(interval_clk)
  );

  // reset synchronisers

  always_ff @(posedge search_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n) ring_reset_sync <= 2'b00;
    else        ring_reset_sync <= {ring_reset_sync[0], 1'b1};

  assign ring_rst_n = ring_reset_sync[1];

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) track_sync <= 2'b00;
    else        track_sync <= {track_sync[0], track};

  // track interval
  // track_trial opens the count gate on the last edge of the interval, search_run passes
  // the TRACK_WINDOW + 2 reference edges of one trial to the search domain from the next,
  // and the count gate shuts two edges after the trial's read, with the counter held
  // clear again.

  if (TRACK_INTERVAL < TRACK_WINDOW + 6) begin : interval_check
    $error("rc_cal: TRACK_INTERVAL must be at least TRACK_WINDOW + 6 reference cycles");
  end

  assign interval      = {interval_high, interval_low};
  assign interval_wrap = interval == INTERVAL_LAST;

  always_ff @(posedge interval_clk or negedge ref_rst_n)
    if (!ref_rst_n) interval_high <= '0;
    else            interval_high <= interval_wrap ? '0 : interval_high + 1'b1;

  always_ff @(posedge track_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      interval_low <= '0;
      track_trial  <= 1'b0;
      search_run   <= 1'b0;
    end else begin
      interval_low <= interval_wrap ? '0 : interval_low + 1'b1;
      if (interval_wrap && track_sync[1]) track_trial <= 1'b1;
      else if (interval == TRIAL_LAST)    track_trial <= 1'b0;
      search_run <= track_trial && interval <= SEARCH_LAST;
    end

  // search sequencer
  // A calibration trial lasts ten reference cycles. The window is open for eight, the window
  // synchroniser drains in the ninth, and the DAC settles on the new code in the
  // tenth. The count is sampled as the ninth ends. A ring slower than about
  // 45 MHz can still be counting then, but such a count is below 20, so a
  // misread stays below 32 and never passes COUNT_TARGET. The counter is held
  // clear through the tenth cycle, which leaves a stopped ring with a count of zero.

  always_ff @(posedge search_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      phase       <= PHASE_SETTLE;
      window      <= 1'b0;
      count_clear <= 1'b1;
      searching   <= 1'b0;
      first_trial <= 1'b1;
      trial_bit   <= TRIM_RESET;
      trim        <= TRIM_RESET;
      done        <= 1'b0;
    end else begin
      case (phase)
        PHASE_SETTLE: begin
          phase       <= 6'd0;
          window      <= 1'b1;
          count_clear <= 1'b0;
        end

        PHASE_READ: begin
          phase       <= PHASE_SETTLE;
          count_clear <= 1'b1;
          first_trial <= 1'b0;

          // A first window that opened on a running ring is the top-bit trial, and
          // any other first live window is discarded. A dead trial takes back the
          // decision before it, whose window the ring may have left early, and the
          // next live trial is discarded too. After done only track trials run.
          if (done) begin
            if (step_down && trim != 6'd0)     trim <= trim - 6'd1;
            else if (step_up && trim != 6'd63) trim <= trim + 6'd1;
          end else if (count < COUNT_ALIVE) begin
            searching <= 1'b0;
            if (searching && trial_bit != TRIM_RESET) begin
              trim      <= (trim & ~trial_bit) | (trial_bit << 1);
              trial_bit <= trial_bit << 1;
            end
          end else if (count >= COUNT_FULL) begin
            // A full counter is no measurement: a reference that stopped inside the
            // window stretched it. The trial is run again. The counter has room for the
            // track window, so a calibration count is full from 255.
          end else if (!searching && !(first_trial && ran_in_settle)) begin
            searching <= 1'b1;
          end else begin
            searching <= 1'b1;
            trim      <= (count > COUNT_TARGET ? trim & ~trial_bit : trim) | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            done      <= trial_bit[0];
          end
        end

        default:
          if (phase == (done ? PHASE_TRACK_LAST : PHASE_WINDOW_LAST)) begin
            phase  <= PHASE_READ;
            window <= 1'b0;
          end else begin
            phase <= phase + 6'd1;
          end
      endcase
    end

  // track decisions
  // Two windows in a row on the same side of the band step the code. A track window is
  // TRACK_SCALE calibration windows long and its band is 99 to 101 counts for each, so
  // the count's own step of one is a quarter of the band's at the default 32 cycles.
  // A dead or full window is no measurement and leaves the verdict as it was. The verdict is cleared
  // on the first interval edge with track low, so a trial read after it steps nothing.

  assign track_read  = done && phase == PHASE_READ;
  assign track_valid = count >= TRACK_ALIVE && count != COUNT_MAX;
  assign step_down   = track_valid && count > TRACK_HIGH && verdict_high;
  assign step_up     = track_valid && count < TRACK_LOW && verdict_low;

  always_ff @(posedge track_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      verdict_high <= 1'b0;
      verdict_low  <= 1'b0;
    end else if (!track_sync[1]) begin
      verdict_high <= 1'b0;
      verdict_low  <= 1'b0;
    end else if (track_read && track_valid) begin
      verdict_high <= count > TRACK_HIGH && !verdict_high;
      verdict_low  <= count < TRACK_LOW && !verdict_low;
    end

  // done into the ring domain

  always_ff @(posedge count_clk or negedge ring_rst_n)
    if (!ring_rst_n) done_sync <= 2'b00;
    else             done_sync <= {done_sync[0], done};

  // ring cycle counter
  // count is read by the ref_clk domain only while static (bounded-delay crossing)
  // count_clear is a reset from the ref_clk domain, released with the window's rising
  // edge. Only window_sync[0] can change at once then, and it is a synchroniser stage.

  always_ff @(posedge count_clk or posedge count_clear)
    if (count_clear) begin
      window_sync <= 2'b00;
      window_last <= 1'b0;
      count       <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      window_last <= window_sync[1];

      if (window_sync[1] && !window_last) count <= COUNT_BITS'(1);
      else if (window_sync[1] && count != COUNT_MAX) count <= count + 1'b1;
    end

  // ring edges before the window
  // idle_edges fills with ones while the counter is cleared and not yet counting. The
  // synchroniser takes two edges after the window opens, so a third one means that an
  // edge fell before it, in the settle cycle or, after reset, since ring_rst_n rose.
  // ran_in_settle changes only on the first count edge, so the ref_clk domain reads
  // it static at the end of the window, like count.

  always_ff @(posedge count_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      idle_edges    <= 3'b000;
      ran_in_settle <= 1'b0;
    end else begin
      if (window_sync[1] && !window_last) ran_in_settle <= idle_edges[2];

      if (count == '0) idle_edges <= {idle_edges[1:0], 1'b1};
      else               idle_edges <= 3'b000;
    end

endmodule

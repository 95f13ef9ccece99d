`timescale 1ns / 1ps

// d_cosim takes each vector from its top bit down, so the model's input list
// is [track rst_n ring_clk ref_clk] and its output list is [done trim5 ... trim0]
module rc_cal_cosim #(
  parameter int TRACK_INTERVAL = 1024
) (
  input  logic [3:0] din,
  output logic [6:0] dout
);

  rc_cal #(
    .TRACK_INTERVAL(TRACK_INTERVAL)
  ) cal (
    .ref_clk (din[0]),
    .ring_clk(din[1]),
    .rst_n   (din[2]),
    .track   (din[3]),
    .trim    (dout[5:0]),
    .done    (dout[6])
  );

endmodule

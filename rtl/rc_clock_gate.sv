`timescale 1ns / 1ps

module rc_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
    .GCLK(gated_clk),
    .CLK (clk),
    .GATE(enable)
  );
`else
  // latch and AND, the function of sg13g2_lgcp_1
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule

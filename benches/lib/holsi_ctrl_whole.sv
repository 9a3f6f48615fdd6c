// holsi_ctrl as the whole bench co-simulates it: the two complete pixels' SEL and INJ leave.
`timescale 1ns/1ps
`default_nettype none

module holsi_ctrl_whole (
  input  wire CLK,
  input  wire RST_N,
  input  wire SCK,
  input  wire SDI,
  input  wire SLOAD,
  input  wire TRIG,
  output wire INJ,
  output wire SEL_FIRST,
  output wire SEL_LAST
);

  wire [63:0] sel;

  holsi_ctrl ctrl (
    .CLK(CLK), .RST_N(RST_N), .SCK(SCK), .SDI(SDI), .SLOAD(SLOAD), .TRIG(TRIG),
    .INJ(INJ), .SEL(sel), .CODE(), .GAIN(), .TRIM(), .BUSY()
  );

  assign SEL_FIRST = sel[0];
  assign SEL_LAST = sel[63];

endmodule

`default_nettype wire

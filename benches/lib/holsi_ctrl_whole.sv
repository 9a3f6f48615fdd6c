// holsi_ctrl as the whole bench co-simulates it: INJ and the four column lines leave.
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
  output wire SCLK,
  output wire SDATA,
  output wire SUPD,
  output wire SRST_N
);

  holsi_ctrl ctrl (
    .CLK(CLK), .RST_N(RST_N), .SCK(SCK), .SDI(SDI), .SLOAD(SLOAD), .TRIG(TRIG),
    .INJ(INJ), .SCLK(SCLK), .SDATA(SDATA), .SUPD(SUPD), .SRST_N(SRST_N),
    .CODE(), .GAIN(), .TRIM(), .BUSY()
  );

endmodule

`default_nettype wire

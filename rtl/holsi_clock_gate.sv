// Clock gate of holsi_ctrl: the kit's integrated gate in synthesis, its latch and AND otherwise.
`timescale 1ns/1ps
`default_nettype none

module holsi_clock_gate (
  input  wire CLK,
  input  wire ENABLE,
  output wire GCLK
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 cell (.CLK(CLK), .GATE(ENABLE), .GCLK(GCLK));
`else
  // transparent while CLK is low, so ENABLE from this edge's flops opens the next edge
  logic enable_latched;

  always_latch
    if (!CLK) enable_latched = ENABLE;

  assign GCLK = CLK & enable_latched;
`endif

endmodule

`default_nettype wire

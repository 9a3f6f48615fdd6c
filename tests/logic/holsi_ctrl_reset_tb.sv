// Reset test of holsi_ctrl: every output bit must be known under reset with unknown or random inputs.
`timescale 1ns/1ps
`default_nettype none

module holsi_ctrl_reset_tb;

  logic CLK = 1'bx, RST_N = 1'bx, SCK = 1'bx, SDI = 1'bx, SLOAD = 1'bx, TRIG = 1'bx;
  wire INJ, SCLK, SDATA, SUPD, SRST_N, GAIN, BUSY;
  wire [7:0] CODE;
  wire [4:0] TRIM;

  holsi_ctrl dut (.*);

  wire [19:0] outputs = {INJ, SCLK, SDATA, SUPD, SRST_N, CODE, GAIN, TRIM, BUSY};
  logic [19:0] unknown = '0;
  int checks = 0;
  int seed = 7;

  task automatic check();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    checks++;
  endtask

  task automatic randomise();
    {SCK, SDI, SLOAD, TRIG} = $urandom;
  endtask

  initial begin
    void'($urandom(seed));

    // reset with the clock and every input unknown
    #5 RST_N = 0;
    #5 check();

    // clock running, inputs still unknown
    CLK = 0;
    repeat (20) begin
      #10 CLK = ~CLK;
      check();
    end

    // clock running, inputs random and moving
    repeat (40) begin
      #10 CLK = ~CLK;
      randomise();
      check();
    end

    // release with random inputs, and keep checking while the port sees noise
    RST_N = 1;
    repeat (2000) begin
      #10 CLK = ~CLK;
      if (CLK) randomise();
      check();
    end

    // reset again in the middle of that activity
    RST_N = 0;
    #1 check();
    repeat (20) begin
      #10 CLK = ~CLK;
      {SCK, SDI, SLOAD, TRIG} = 4'bxxxx;
      check();
    end

    for (int i = 0; i < $bits(outputs); i++)
      if (unknown[i]) $display("unknown output bit %0d", i);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

`default_nettype wire

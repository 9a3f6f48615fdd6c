// Gate-level activity of the routed holsi_ctrl in the power deck's injection pattern.
`timescale 1ns/1ps
`default_nettype none

module power_tb;

  localparam real PERIOD = 20.0;
  localparam logic [7:0] HEADER_CONFIG = 8'hC5;

  // +idle leaves TRIG low over the window
  bit idle;
  int pulses = 20;
  string dump = "power.vcd";

  logic CLK = 0, RST_N = 0, SCK = 0, SDI = 0, SLOAD = 0, TRIG = 0;
  wire INJ, SCLK, SDATA, SUPD, SRST_N, GAIN, BUSY;
  wire [7:0] CODE;
  wire [4:0] TRIM;

  holsi_ctrl dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // the script checks the count, so that the activity is the one claimed
  int injections = 0;
  bit window = 0;
  always @(posedge INJ) if (window) injections++;

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge CLK);
  endtask

  // serial port at a quarter of CLK, each SCK phase two cycles long
  task automatic send(input logic [37:0] frame);
    for (int i = 37; i >= 0; i--) begin
      SDI = frame[i];
      wait_cycles(2);
      SCK = 1;
      wait_cycles(2);
      SCK = 0;
    end
    wait_cycles(2);
    SLOAD = 1;
    wait_cycles(3);
    SLOAD = 0;
  endtask

  initial begin
    int waited;

    idle = $test$plusargs("idle");
    void'($value$plusargs("pulses=%d", pulses));
    void'($value$plusargs("dump=%s", dump));

    wait_cycles(5);
    RST_N = 1;

    // CODE 255, high gain, TRIM 16, 25 cycles, pixel 63
    send({HEADER_CONFIG, 8'd255, 1'b1, 5'd16, 10'd25, 6'd63});

    waited = 0;
    do begin
      wait_cycles(1);
      waited++;
    end while ((BUSY !== 1'b0 || CODE !== 8'd255) && waited < 2000);
    if (BUSY !== 1'b0 || CODE !== 8'd255 || GAIN !== 1'b1) begin
      $display("error: the controller did not settle on the frame (BUSY %b, CODE %0d)", BUSY, CODE);
      $fatal(1);
    end

    // the window: a whole number of 1 us periods, TRIG high for 3 cycles at the start of each
    @(posedge CLK);
    #1;
    $dumpfile(dump);
    $dumpvars(0, dut);
    window = 1;
    for (int i = 0; i < pulses; i++) begin
      if (!idle) TRIG = 1;
      wait_cycles(3);
      TRIG = 0;
      wait_cycles(47);
    end
    $dumpflush;
    $display("window_ns = %0.1f", pulses * 50 * PERIOD);
    $display("injections = %0d", injections);
    $finish;
  end

endmodule

`default_nettype wire

// HOLSI injection controller, in the column periphery on one 50 MHz clock (20 ns period).
// A serial port sampled in the CLK domain shifts frames into a shadow register, and a frame
// either configures the DAC, the pulse width and the pixel address or loads the 64-bit kill mask.
// Whenever the selection they give differs from what the pixels' select latches hold, the new
// pattern is shifted up the column's chain on SCLK and SDATA and taken by every latch at SUPD.
// Frames, shifts and strobes wait for INJ low, and a trigger gives one INJ pulse of the loaded
// width once the column is up to date and the hold-off that follows every change has run out.
// Between frames almost nothing changes, so every register group that changes only on a serial
// edge, a frame, an apply, a shift, a count or a pulse takes CLK through a kit clock gate.
`timescale 1ns/1ps
`default_nettype none

module holsi_ctrl #(
  // hold-offs in CLK cycles: retarget's worst settling at the three corners plus about 25 %
  parameter int HOLD_CONFIG = 144,  // 2.30 us x 1.25, CODE 255 to 1 at trim 0, ff_hot
  parameter int HOLD_SELECT = 592   // 9.46 us x 1.25, un-kill after a 20 us kill, ff_hot
) (
  input  wire        CLK,
  input  wire        RST_N,
  input  wire        SCK,
  input  wire        SDI,
  input  wire        SLOAD,
  input  wire        TRIG,
  output logic       INJ,
  output logic       SCLK,
  output logic       SDATA,
  output logic       SUPD,
  output logic       SRST_N,
  output logic [7:0] CODE,
  output logic       GAIN,
  output logic [4:0] TRIM,
  output logic       BUSY
);

  localparam logic [7:0] HEADER_CONFIG = 8'hC5;
  localparam logic [7:0] HEADER_KILL   = 8'h3A;
  localparam int CONFIG_BITS = 38;
  localparam int KILL_BITS   = 72;
  localparam int HOLD_WIDTH  = $clog2(HOLD_SELECT + 1);

  // reset: asserted at once, released on CLK
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];
  assign SRST_N  = reset_n;

  // input synchronisers, with one more stage on the strobes for edge detection
  logic [2:0] sck_sync, sload_sync, trig_sync;
  logic [1:0] sdi_sync;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      sck_sync   <= '0;
      sload_sync <= '0;
      trig_sync  <= '0;
      sdi_sync   <= '0;
    end else begin
      sck_sync   <= {sck_sync[1:0], SCK};
      sload_sync <= {sload_sync[1:0], SLOAD};
      trig_sync  <= {trig_sync[1:0], TRIG};
      sdi_sync   <= {sdi_sync[0], SDI};
    end

  wire sck_rise   = sck_sync[1] & ~sck_sync[2];
  wire sload_rise = sload_sync[1] & ~sload_sync[2];
  wire trig_rise  = trig_sync[1] & ~trig_sync[2];

  // shift register: its 64 low stages are the kill-mask stages
  logic [KILL_BITS-1:0] shifter;
  logic [6:0]           bit_count;
  wire                  serial_clk;

  holsi_clock_gate serial_gate (.CLK(CLK), .ENABLE(sck_rise || sload_rise), .GCLK(serial_clk));

  always_ff @(posedge serial_clk or negedge reset_n)
    if (!reset_n) begin
      shifter   <= '0;
      bit_count <= '0;
    end else if (sload_rise) begin
      bit_count <= '0;
    end else if (sck_rise) begin
      shifter <= {shifter[KILL_BITS-2:0], sdi_sync[1]};
      if (bit_count != 7'h7f) bit_count <= bit_count + 7'd1;
    end

  // frame decode; a frame of any other length or header is dropped
  wire config_frame = sload_rise && bit_count == CONFIG_BITS
                      && shifter[CONFIG_BITS-1 -: 8] == HEADER_CONFIG;
  wire kill_frame   = sload_rise && bit_count == KILL_BITS
                      && shifter[KILL_BITS-1 -: 8] == HEADER_KILL;

  // shadow of the last accepted frames, waiting for INJ low and an idle chain
  logic [29:0] config_shadow;
  logic [63:0] kill_shadow;
  logic        config_pending, kill_pending;

  // live registers
  logic [9:0]  width;
  logic [5:0]  address;
  logic        addressed;
  logic [63:0] killed;

  // pulse and hold-off state
  logic [HOLD_WIDTH-1:0] hold;
  logic [9:0]            remaining;
  logic                  trigger_pending;

  // column chain state
  localparam logic [1:0] CHAIN_IDLE   = 2'd0;
  localparam logic [1:0] CHAIN_SHIFT  = 2'd1;
  localparam logic [1:0] CHAIN_WAIT   = 2'd2;
  localparam logic [1:0] CHAIN_UPDATE = 2'd3;

  logic [1:0] chain_state;
  logic [5:0] chain_bit;

  // The pattern is one-hot(address) and not killed, so it is either one pixel or none, and the
  // image of what the pixels' latches hold needs only that pixel's address and a flag.
  wire        selected = addressed && !killed[address];
  logic [5:0] column_address;
  logic       column_selected;

  // The compare is registered to keep the kill-mask lookup off the trigger's path. The pattern
  // moves only when a frame applies, and the cycle after an apply counts as busy, so the lag
  // is never seen by a trigger.
  logic column_stale, applied;
  wire  chain_busy  = chain_state != CHAIN_IDLE || applied || column_stale;
  wire  shift_start = chain_state == CHAIN_IDLE && column_stale && !INJ;

  // A frame waits for the chain as well, so that the pattern never changes during a shift.
  wire apply = (config_pending || kill_pending) && !INJ && !chain_busy;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      column_stale <= 1'b0;
      applied      <= 1'b0;
    end else begin
      column_stale <= selected != column_selected
                      || (selected && address != column_address);
      applied      <= apply;
    end

  wire config_shadow_clk, kill_shadow_clk;

  holsi_clock_gate config_shadow_gate (.CLK(CLK), .ENABLE(config_frame), .GCLK(config_shadow_clk));
  holsi_clock_gate kill_shadow_gate (.CLK(CLK), .ENABLE(kill_frame), .GCLK(kill_shadow_clk));

  always_ff @(posedge config_shadow_clk or negedge reset_n)
    if (!reset_n) config_shadow <= '0;
    else          config_shadow <= shifter[29:0];

  always_ff @(posedge kill_shadow_clk or negedge reset_n)
    if (!reset_n) kill_shadow <= '0;
    else          kill_shadow <= shifter[63:0];

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      config_pending <= 1'b0;
      kill_pending   <= 1'b0;
    end else begin
      if (config_frame) config_pending <= 1'b1;
      else if (apply)   config_pending <= 1'b0;
      if (kill_frame)   kill_pending <= 1'b1;
      else if (apply)   kill_pending <= 1'b0;
    end

  // live registers and kill latches
  wire live_clk, killed_clk;

  holsi_clock_gate live_gate (.CLK(CLK), .ENABLE(apply && config_pending), .GCLK(live_clk));
  holsi_clock_gate killed_gate (.CLK(CLK), .ENABLE(apply && kill_pending), .GCLK(killed_clk));

  always_ff @(posedge live_clk or negedge reset_n)
    if (!reset_n) begin
      CODE      <= '0;
      GAIN      <= 1'b0;
      TRIM      <= 5'd16;
      width     <= '0;
      address   <= '0;
      addressed <= 1'b0;
    end else begin
      CODE      <= config_shadow[29:22];
      GAIN      <= config_shadow[21];
      TRIM      <= config_shadow[20:16];
      width     <= config_shadow[15:6];
      address   <= config_shadow[5:0];
      addressed <= 1'b1;
    end

  always_ff @(posedge killed_clk or negedge reset_n)
    if (!reset_n) killed <= '0;
    else          killed <= kill_shadow;

  // shift, bit 63 first, then the strobe
  // The pattern is frozen from the shift's start to the strobe, so SDATA is read from it bit by
  // bit instead of from a copy. SDATA moves only on the CLK edge where SCLK falls.
  wire chain_clk;

  holsi_clock_gate chain_gate (.CLK(CLK), .ENABLE(chain_state != CHAIN_IDLE || shift_start),
                               .GCLK(chain_clk));

  always_ff @(posedge chain_clk or negedge reset_n)
    if (!reset_n) begin
      chain_state     <= CHAIN_IDLE;
      chain_bit       <= '0;
      SCLK            <= 1'b0;
      SDATA           <= 1'b0;
      SUPD            <= 1'b0;
      column_address  <= '0;
      column_selected <= 1'b0;
    end else begin
      case (chain_state)
        CHAIN_IDLE:
          if (shift_start) begin
            chain_state <= CHAIN_SHIFT;
            chain_bit   <= 6'd63;
            SDATA       <= selected && address == 6'd63;
          end
        CHAIN_SHIFT:
          if (!SCLK) begin
            SCLK <= 1'b1;
          end else begin
            SCLK <= 1'b0;
            if (chain_bit == 0) begin
              chain_state <= CHAIN_WAIT;
              SDATA       <= 1'b0;
            end else begin
              chain_bit <= chain_bit - 6'd1;
              SDATA     <= selected && address == chain_bit - 6'd1;
            end
          end
        // One CLK each for the wait and the strobe is ample, because the column's lines
        // settle within a few ns against the 20 ns period.
        CHAIN_WAIT: begin
          chain_state     <= CHAIN_UPDATE;
          SUPD            <= 1'b1;
          column_address  <= address;
          column_selected <= selected;
        end
        default: begin
          chain_state <= CHAIN_IDLE;
          SUPD        <= 1'b0;
        end
      endcase
    end

  // The select count starts with SUPD, when the column's SELs change, and the configuration
  // count when its frame applies. The longer wins.
  wire [HOLD_WIDTH-1:0] hold_start =
      chain_state == CHAIN_WAIT ? HOLD_WIDTH'(HOLD_SELECT) :
      apply && config_pending   ? HOLD_WIDTH'(HOLD_CONFIG) : '0;

  // hold-off: leaving reset counts as a SEL change
  wire hold_clk;

  holsi_clock_gate hold_gate (.CLK(CLK), .ENABLE(hold != 0 || hold_start != 0), .GCLK(hold_clk));

  always_ff @(posedge hold_clk or negedge reset_n)
    if (!reset_n)
      hold <= HOLD_WIDTH'(HOLD_SELECT);
    else if (hold_start > hold)
      hold <= hold_start;
    else if (hold != 0)
      hold <= hold - 1'b1;

  // trigger and pulse; a trigger during a pulse is dropped
  wire fire = trigger_pending && hold == 0 && !config_pending && !kill_pending && !INJ
              && !chain_busy;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      trigger_pending <= 1'b0;
      INJ             <= 1'b0;
    end else begin
      if (trig_rise && !INJ && !fire) trigger_pending <= 1'b1;
      else if (fire)                  trigger_pending <= 1'b0;

      if (fire && width != 0)       INJ <= 1'b1;
      else if (INJ && remaining == 0) INJ <= 1'b0;
    end

  // the width count runs only from a trigger to the end of its pulse
  wire pulse_clk;

  holsi_clock_gate pulse_gate (.CLK(CLK), .ENABLE(fire || INJ), .GCLK(pulse_clk));

  always_ff @(posedge pulse_clk or negedge reset_n)
    if (!reset_n)                   remaining <= '0;
    else if (fire && width != 0)    remaining <= width - 10'd1;
    else if (INJ && remaining != 0) remaining <= remaining - 10'd1;

  assign BUSY = INJ || hold != 0 || config_pending || kill_pending || trigger_pending
                || chain_busy;

endmodule

`default_nettype wire

// Self-checking testbench of holsi_ctrl against a cycle model of the controller.
`timescale 1ns/1ps
`default_nettype none

module holsi_ctrl_tb;

  int HOLD_CONFIG = dut.HOLD_CONFIG;
  int HOLD_SELECT = dut.HOLD_SELECT;
  localparam real PERIOD = 20.0;
  localparam logic [7:0] HEADER_CONFIG = 8'hC5;
  localparam logic [7:0] HEADER_KILL = 8'h3A;

  logic CLK = 0, RST_N = 1, SCK = 0, SDI = 0, SLOAD = 0, TRIG = 0;
  wire INJ, GAIN, BUSY;
  wire [63:0] SEL;
  wire [7:0] CODE;
  wire [4:0] TRIM;

  holsi_ctrl dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  int failures = 0;
  int printed = 0;
  int seed = 12345;

  task automatic fail(input string what);
    failures++;
    if (failures > 2000) begin
      $display("failures = %0d", failures);
      $finish;
    end
    if (printed < 40) begin
      $display("FAIL at %0t: %s", $realtime, what);
      printed++;
    end
  endtask

  // ---------------------------------------------------------------- reference model
  // The model sees every input through the same three-edge delay as the port (two
  // synchroniser stages and the edge detector), then applies the controller's rules.
  int unsigned cycle = 0;
  bit [2:0] m_sck, m_sload, m_trig;
  bit [1:0] m_sdi;
  bit [1:0] m_reset;
  bit m_bits[$];
  bit m_inj;
  int m_left;
  int m_hold;
  bit m_trigger;
  bit m_config_wait, m_kill_wait;
  bit [29:0] m_config_frame;
  bit [63:0] m_kill_frame;
  int m_code, m_gain, m_trim, m_width, m_address;
  bit m_addressed;
  bit [63:0] m_killed;
  bit [63:0] m_sel;

  function automatic bit [63:0] select_of(int address, bit addressed, bit [63:0] killed);
    bit [63:0] sel = 0;
    if (addressed && !killed[address]) sel[address] = 1;
    return sel;
  endfunction

  task automatic model_reset();
    m_sck = 0; m_sload = 0; m_trig = 0; m_sdi = 0;
    m_bits.delete();
    m_inj = 0; m_left = 0; m_hold = HOLD_SELECT; m_trigger = 0;
    m_config_wait = 0; m_kill_wait = 0; m_config_frame = 0; m_kill_frame = 0;
    m_code = 0; m_gain = 0; m_trim = 16; m_width = 0; m_address = 0; m_addressed = 0;
    m_killed = 0; m_sel = 0;
  endtask

  task automatic model_step();
    bit sck_edge, sload_edge, trig_edge, apply, fire, take_config, take_kill;
    bit [29:0] config_frame;
    bit [63:0] kill_frame, sel_next;
    int hold_next, start;

    sck_edge = m_sck[1] && !m_sck[2];
    sload_edge = m_sload[1] && !m_sload[2];
    trig_edge = m_trig[1] && !m_trig[2];
    take_config = m_config_wait && !m_inj;
    take_kill = m_kill_wait && !m_inj;
    apply = take_config || take_kill;
    fire = m_trigger && m_hold == 0 && !m_config_wait && !m_kill_wait && !m_inj;
    config_frame = m_config_frame;
    kill_frame = m_kill_frame;

    // live registers, kill latches and hold-off, from the frames held before this edge
    hold_next = m_hold > 0 ? m_hold - 1 : 0;
    if (apply) begin
      start = 0;
      if (take_config) begin
        m_code = config_frame[29:22];
        m_gain = config_frame[21];
        m_trim = config_frame[20:16];
        m_width = config_frame[15:6];
        m_address = config_frame[5:0];
        m_addressed = 1;
        start = HOLD_CONFIG;
      end
      if (take_kill) m_killed = kill_frame;
      sel_next = select_of(m_address, m_addressed, m_killed);
      if (sel_next != m_sel) start = HOLD_SELECT;
      if (start > m_hold) hold_next = start;
      m_sel = sel_next;
      m_config_wait = 0;
      m_kill_wait = 0;
    end
    m_hold = hold_next;

    // frames: header first, 38 bits configure, 72 bits load the kill mask
    if (sload_edge) begin
      if (m_bits.size() == 38 && header_of() == HEADER_CONFIG) begin
        for (int i = 0; i < 30; i++) m_config_frame[29 - i] = m_bits[8 + i];
        m_config_wait = 1;
      end
      if (m_bits.size() == 72 && header_of() == HEADER_KILL) begin
        for (int i = 0; i < 64; i++) m_kill_frame[63 - i] = m_bits[8 + i];
        m_kill_wait = 1;
      end
      m_bits.delete();
    end else if (sck_edge) begin
      m_bits.push_back(m_sdi[1]);
      if (m_bits.size() > 100) void'(m_bits.pop_front());
    end

    // trigger and pulse
    if (trig_edge && !m_inj && !fire) m_trigger = 1;
    else if (fire) m_trigger = 0;
    if (fire && m_width != 0) begin
      m_inj = 1;
      m_left = m_width - 1;
    end else if (m_inj) begin
      if (m_left == 0) m_inj = 0;
      else m_left--;
    end

    m_sck = {m_sck[1:0], SCK};
    m_sload = {m_sload[1:0], SLOAD};
    m_trig = {m_trig[1:0], TRIG};
    m_sdi = {m_sdi[0], SDI};
  endtask

  function automatic bit [7:0] header_of();
    bit [7:0] header;
    for (int i = 0; i < 8; i++) header[7 - i] = m_bits[i];
    return header;
  endfunction

  always @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      m_reset = 0;
      model_reset();
    end else if (!m_reset[1]) begin
      m_reset = {m_reset[0], 1'b1};
    end else begin
      model_step();
    end
  end

  // ---------------------------------------------------------------- comparison and monitors
  int since_select = 0, since_config = 0;
  int mismatches = 0;
  logic [63:0] last_sel;
  logic [7:0] last_code;
  logic last_gain, last_inj;
  logic [4:0] last_trim;
  bit checking = 0;

  always @(negedge CLK) begin
    if (checking) begin
      if (INJ !== m_inj || SEL !== m_sel || CODE !== m_code[7:0] || GAIN !== m_gain[0]
          || TRIM !== m_trim[4:0])
        fail($sformatf("outputs INJ=%b SEL=%h CODE=%0d GAIN=%b TRIM=%0d, model %b %h %0d %0d %0d",
                       INJ, SEL, CODE, GAIN, TRIM, m_inj, m_sel, m_code, m_gain, m_trim));
      if (BUSY !== (m_inj || m_hold != 0 || m_config_wait || m_kill_wait || m_trigger))
        fail($sformatf("BUSY=%b against the model", BUSY));
      if ($countones(SEL) > 1) fail($sformatf("more than one SEL: %h", SEL));
      if ((SEL & m_killed) != 0) fail($sformatf("a killed pixel is selected: %h", SEL));

      if (last_inj && INJ && (SEL !== last_sel || CODE !== last_code || GAIN !== last_gain
                              || TRIM !== last_trim))
        fail("SEL or configuration changed during a pulse");
      if (SEL !== last_sel) since_select = 0;
      else since_select++;
      if (CODE !== last_code || GAIN !== last_gain || TRIM !== last_trim) since_config = 0;
      else since_config++;
      if (INJ && !last_inj) begin
        if (since_select < HOLD_SELECT)
          fail($sformatf("INJ rose %0d cycles after a SEL change", since_select));
        if (since_config < HOLD_CONFIG)
          fail($sformatf("INJ rose %0d cycles after a configuration change", since_config));
      end
    end
    last_sel = SEL;
    last_code = CODE;
    last_gain = GAIN;
    last_trim = TRIM;
    last_inj = INJ;
  end

  // ---------------------------------------------------------------- stimulus
  // Inputs move at a random point of the cycle, away from the sampling edge.
  task automatic wait_cycles(input int n);
    repeat (n) @(posedge CLK);
    #($urandom_range(3, 16));
  endtask

  task automatic shift(input logic [71:0] bits, input int count);
    for (int i = count - 1; i >= 0; i--) begin
      SDI = bits[i];
      wait_cycles(2);
      SCK = 1;
      wait_cycles(2);
      SCK = 0;
    end
    wait_cycles(1);
    SLOAD = 1;
    wait_cycles(3);
    SLOAD = 0;
    wait_cycles(1);
  endtask

  function automatic logic [71:0] config_bits(int code, int gain, int trim, int width,
                                              int address);
    return {34'd0, HEADER_CONFIG, code[7:0], gain[0], trim[4:0], width[9:0], address[5:0]};
  endfunction

  task automatic load_config(input int code, gain, trim, width, address);
    shift(config_bits(code, gain, trim, width, address), 38);
  endtask

  task automatic load_kill(input logic [63:0] mask);
    shift({HEADER_KILL, mask}, 72);
  endtask

  task automatic trigger();
    TRIG = 1;
    wait_cycles(3);
    TRIG = 0;
    wait_cycles(1);
  endtask

  task automatic wait_idle(input int limit);
    int n = 0;
    while (BUSY !== 0 && n < limit) begin
      @(posedge CLK);
      n++;
    end
    if (BUSY !== 0) fail($sformatf("still busy after %0d cycles", limit));
    wait_cycles(2);
  endtask

  // cycles from now to the next INJ rise, and that pulse's width
  task automatic measure_pulse(output int delay, output int width, input int limit);
    delay = 0;
    width = 0;
    @(negedge CLK);
    while (INJ !== 1 && delay < limit) begin
      @(negedge CLK);
      delay++;
    end
    while (INJ === 1 && width < 2000) begin
      @(negedge CLK);
      width++;
    end
  endtask

  task automatic trigger_pulse(output int delay, output int width, input int limit);
    fork
      trigger();
      measure_pulse(delay, width, limit);
    join
  endtask

  task automatic expect_pulse(input string name, input int width_wanted, input int limit);
    int delay, width;
    trigger_pulse(delay, width, limit);
    if (width != width_wanted)
      fail($sformatf("%s: pulse of %0d cycles, loaded %0d", name, width, width_wanted));
  endtask

  // a cycle count between two edges seen at the falling clock edge
  function automatic int cycles_between(realtime from, realtime to);
    return $rtoi((to - from) / PERIOD + 0.5);
  endfunction

  task automatic reset_pulse();
    RST_N = 0;
    wait_cycles(3);
    RST_N = 1;
    wait_cycles(3);
  endtask

  realtime t_sel, t_code, t_inj, t_inj_fall;
  always @(SEL) t_sel = $realtime;
  always @(CODE or GAIN or TRIM) t_code = $realtime;
  always @(posedge INJ) t_inj = $realtime;
  always @(negedge INJ) t_inj_fall = $realtime;

  initial begin
    int delay, width, wanted;
    int widths[6];
    logic [63:0] sel_before;
    logic [7:0] code_before;

    $timeformat(-9, 0, " ns", 0);
    void'($urandom(seed));
    if ($test$plusargs("vcd")) begin
      $dumpfile("holsi_ctrl_tb.vcd");
      $dumpvars(0, holsi_ctrl_tb);
    end

    // reset: no pixel, code 0, low gain, trim 16, select hold-off running
    #3;
    RST_N = 0;
    #40;
    RST_N = 1;
    wait_cycles(4);
    checking = 1;
    if (SEL !== 0 || INJ !== 0 || CODE !== 0 || GAIN !== 0 || TRIM !== 16 || BUSY !== 1)
      fail("state after reset");
    trigger_pulse(delay, width, 1000);
    if (width != 0) fail("a pulse with width 0 after reset");
    wait_idle(1000);

    // every field, at both ends and between
    load_config(8'hff, 1, 31, 1023, 63);
    wait_idle(1000);
    if (CODE !== 255 || GAIN !== 1 || TRIM !== 31 || SEL !== 64'h8000_0000_0000_0000)
      fail("configuration of ones");
    load_config(0, 0, 0, 1, 0);
    wait_idle(1000);
    if (CODE !== 0 || GAIN !== 0 || TRIM !== 0 || SEL !== 64'h1) fail("configuration of zeros");
    load_config(8'ha5, 1, 5'h0a, 10'h155, 6'h2a);
    wait_idle(1000);
    if (CODE !== 8'ha5 || GAIN !== 1 || TRIM !== 5'h0a || SEL !== 64'h1 << 42)
      fail("configuration of alternate bits");
    load_config(8'h5a, 0, 5'h15, 10'h2aa, 6'h15);
    wait_idle(1000);
    if (CODE !== 8'h5a || GAIN !== 0 || TRIM !== 5'h15 || SEL !== 64'h1 << 21)
      fail("configuration of the other alternate bits");
    for (int k = 0; k < 6; k++) begin
      load_config(1 << k, k % 2, 1 << (k % 5), 1 << k, 1 << k);
      wait_idle(1000);
      if (CODE !== 8'(1 << k) || SEL !== 64'h1 << (1 << k)) fail($sformatf("walking one %0d", k));
    end

    // pulse widths: the shortest, short, the whole bench's, long, the longest
    widths = '{1, 2, 3, 30, 150, 1023};
    foreach (widths[i]) begin
      wanted = widths[i];
      load_config(128, 1, 16, wanted, 63);
      wait_idle(1000);
      expect_pulse($sformatf("width %0d", wanted), wanted, 100);
      wait_idle(2000);
    end

    // width 0 gives no pulse
    load_config(128, 1, 16, 0, 63);
    wait_idle(1000);
    trigger_pulse(delay, width, 200);
    if (width != 0) fail("width 0 gave a pulse");
    wait_idle(1000);

    // configuration hold-off: a new code and a trigger at once
    load_config(128, 1, 16, 30, 63);
    wait_idle(1000);
    load_config(64, 1, 16, 30, 63);
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_code, t_inj) != HOLD_CONFIG + 1)
      fail($sformatf("configuration hold-off: INJ %0d cycles after CODE, count %0d",
                     cycles_between(t_code, t_inj), HOLD_CONFIG));
    if (width != 30) fail("pulse after the configuration hold-off");
    wait_idle(1000);

    // gain and trim alone start the configuration count too
    load_config(64, 0, 16, 30, 63);
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_code, t_inj) != HOLD_CONFIG + 1) fail("hold-off after a gain change");
    wait_idle(1000);
    load_config(64, 0, 3, 30, 63);
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_code, t_inj) != HOLD_CONFIG + 1) fail("hold-off after a trim change");
    wait_idle(1000);

    // select hold-off: a new address and a trigger at once
    load_config(64, 0, 3, 30, 10);
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_sel, t_inj) != HOLD_SELECT + 1)
      fail($sformatf("select hold-off: INJ %0d cycles after SEL, count %0d",
                     cycles_between(t_sel, t_inj), HOLD_SELECT));
    wait_idle(1000);

    // a trigger during a hold-off waits; a second one there gives no second pulse
    load_config(20, 1, 16, 30, 11);
    wait_cycles(100);
    trigger();
    wait_cycles(100);
    trigger_pulse(delay, width, 2000);
    if (width != 30 || cycles_between(t_sel, t_inj) != HOLD_SELECT + 1)
      fail("a trigger during the select hold-off");
    measure_pulse(delay, width, 600);
    if (width != 0) fail("two triggers during a hold-off gave two pulses");
    wait_idle(1000);

    // a trigger during a pulse is dropped
    load_config(20, 1, 16, 200, 11);
    wait_idle(1000);
    trigger();
    wait_cycles(40);
    trigger();
    wait_idle(1000);
    measure_pulse(delay, width, 400);
    if (width != 0) fail("a trigger during a pulse gave a pulse");

    // B3: a load during a pulse waits for INJ low, and the pulse keeps its width
    load_config(200, 1, 16, 300, 11);
    wait_idle(1000);
    trigger();
    wait_cycles(10);
    if (INJ !== 1) fail("no pulse before the load");
    sel_before = SEL;
    code_before = CODE;
    load_config(17, 0, 9, 40, 12);
    if (INJ !== 1) fail("the pulse ended during the load");
    if (SEL !== sel_before || CODE !== code_before) fail("the load during a pulse changed SEL or CODE");
    @(negedge INJ);
    #1;
    if (cycles_between(t_inj, t_inj_fall) != 300)
      fail($sformatf("pulse of %0d cycles under a load, loaded 300", cycles_between(t_inj, t_inj_fall)));
    if (SEL !== sel_before || CODE !== code_before) fail("SEL or CODE changed with INJ");
    wait_cycles(3);
    if (SEL !== 64'h1 << 12 || CODE !== 17) fail("the load did not take effect after the pulse");
    if (cycles_between(t_inj_fall, t_sel) != 1) fail("the load did not follow INJ's fall by a cycle");
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_sel, t_inj) != HOLD_SELECT + 1 || width != 40)
      fail("hold-off or width after a load during a pulse");
    wait_idle(1000);

    // B2: killing the addressed pixel drops SEL and restarts the select count
    load_kill(64'h1 << 12);
    wait_cycles(3);
    if (SEL !== 0) fail("the killed addressed pixel is still selected");
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_sel, t_inj) != HOLD_SELECT + 1)
      fail($sformatf("kill strobe: INJ %0d cycles after SEL fell", cycles_between(t_sel, t_inj)));
    wait_idle(1000);

    // a kill of the addressed pixel on its own address is kept across a new configuration
    load_config(33, 1, 16, 40, 12);
    wait_idle(1000);
    if (SEL !== 0) fail("a killed pixel was selected by its address");

    // un-kill reselects under the select count
    load_kill(64'h0);
    wait_cycles(3);
    if (SEL !== 64'h1 << 12) fail("un-kill did not reselect");
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_sel, t_inj) != HOLD_SELECT + 1)
      fail($sformatf("un-kill: INJ %0d cycles after SEL rose", cycles_between(t_sel, t_inj)));
    wait_idle(1000);

    // a kill of another pixel changes no SEL and starts no hold-off
    load_kill(64'h1 << 40);
    wait_cycles(3);
    trigger_pulse(delay, width, 20);
    if (width != 40 || delay > 10) fail("a kill of another pixel delayed the pulse");
    wait_idle(1000);

    // a kill strobe during a pulse waits for INJ low
    load_config(33, 1, 16, 400, 12);
    wait_idle(1000);
    trigger();
    wait_cycles(10);
    load_kill(64'h1 << 12);
    if (SEL !== 64'h1 << 12 || INJ !== 1) fail("a kill strobe during a pulse changed SEL");
    @(negedge INJ);
    wait_cycles(3);
    if (SEL !== 0) fail("the kill strobe did not follow the pulse");
    load_kill(64'h0);
    wait_idle(1000);

    // frames of the wrong length or header are dropped
    load_config(99, 0, 1, 30, 5);
    wait_idle(1000);
    shift(config_bits(1, 1, 2, 3, 4), 37);
    shift(config_bits(1, 1, 2, 3, 4) << 1, 39);
    shift({8'h5c, 30'h0}, 38);
    shift({HEADER_CONFIG, 64'h0}, 72);
    wait_cycles(5);
    if (CODE !== 99 || SEL !== 64'h1 << 5 || BUSY !== 0) fail("a garbled frame was taken");

    // reset in the middle of a pulse and of a frame
    load_config(250, 1, 30, 500, 50);
    wait_idle(1000);
    trigger();
    wait_cycles(20);
    RST_N = 0;
    #1;
    if (INJ !== 0 || SEL !== 0 || CODE !== 0 || TRIM !== 16) fail("reset during a pulse");
    wait_cycles(3);
    RST_N = 1;
    wait_cycles(3);
    fork
      load_config(7, 1, 8, 20, 9);
      begin
        wait_cycles(60);
        RST_N = 0;
        wait_cycles(2);
        RST_N = 1;
      end
    join
    wait_cycles(5);
    if (SEL !== 0 || CODE !== 0) fail("a frame cut by reset was taken");
    wait_idle(1000);
    load_config(7, 1, 8, 20, 9);
    trigger_pulse(delay, width, 2000);
    if (width != 20 || SEL !== 64'h1 << 9) fail("first pulse after a reset");
    wait_idle(1000);

    // random frames, kills and triggers, checked against the model every cycle
    for (int k = 0; k < 300; k++) begin
      int choice;
      choice = $urandom_range(0, 9);
      if (choice < 4)
        load_config($urandom_range(0, 255), $urandom_range(0, 1), $urandom_range(0, 31),
                    $urandom_range(0, 60), $urandom_range(0, 3) == 0 ? $urandom_range(0, 63) : 9);
      else if (choice < 5)
        load_kill($urandom_range(0, 1) ? 64'h0 : {$urandom, $urandom} & {$urandom, $urandom});
      else if (choice < 9)
        trigger();
      else
        wait_cycles($urandom_range(1, 500));
    end
    wait_idle(2000);

    checking = 0;
    $display("cycles = %0d", $time / PERIOD);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung sequence is a failure too
  initial begin
    #5ms;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire

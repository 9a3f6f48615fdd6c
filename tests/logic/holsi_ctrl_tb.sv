// Self-checking testbench of holsi_ctrl against a cycle model of the controller and a model column.
`timescale 1ns/1ps
`default_nettype none

module holsi_ctrl_tb;

  int HOLD_CONFIG = dut.HOLD_CONFIG;
  int HOLD_SELECT = dut.HOLD_SELECT;
  localparam real PERIOD = 20.0;
  localparam logic [7:0] HEADER_CONFIG = 8'hC5;
  localparam logic [7:0] HEADER_KILL = 8'h3A;
  localparam int PIXELS = 64;
  // from a frame's apply to SUPD's rise: the shift starts two edges later, takes two cycles a
  // pixel and leaves SCLK low for one cycle before the strobe
  localparam int APPLY_TO_UPDATE = 2 + 2 * PIXELS + 1;

  logic CLK = 0, RST_N = 1, SCK = 0, SDI = 0, SLOAD = 0, TRIG = 0;
  wire INJ, SCLK, SDATA, SUPD, SRST_N, GAIN, BUSY;
  wire [7:0] CODE;
  wire [4:0] TRIM;

  holsi_ctrl dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // ---------------------------------------------------------------- column
  // Pixel k's flip-flop is chain[k], and pixel 0 takes SDATA. The flip-flops power up unknown,
  // and SEL is what the pixels' latches pass on, so an X reaching SEL is a fault of the sequence.
  logic [PIXELS-1:0] chain;
  logic [PIXELS-1:0] SEL;

  always @(posedge SCLK) chain <= {chain[PIXELS-2:0], SDATA};

  always @(SRST_N or SUPD or chain)
    if (SRST_N === 1'b0) SEL = '0;
    else if (SRST_N !== 1'b1 || SUPD === 1'bx || SUPD === 1'bz) SEL = 'x;
    else if (SUPD) SEL = chain;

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
  bit [63:0] m_column, m_shifting;
  int m_shift;
  bit m_sclk, m_sdata, m_supd, m_applied, m_stale;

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
    m_killed = 0; m_column = 0; m_shifting = 0;
    m_shift = -1; m_sclk = 0; m_sdata = 0; m_supd = 0; m_applied = 0; m_stale = 0;
  endtask

  function automatic bit [63:0] model_pattern();
    return select_of(m_address, m_addressed, m_killed);
  endfunction

  // The controller compares the pattern with the column one edge late, and holds everything
  // for the cycle after an apply to cover that.
  function automatic bit model_chain_busy();
    return m_shift >= 0 || m_applied || m_stale;
  endfunction

  task automatic model_step();
    bit sck_edge, sload_edge, trig_edge, apply, fire, take_config, take_kill, busy, stale;
    bit [29:0] config_frame;
    bit [63:0] kill_frame, pattern;
    int hold_next, start;

    sck_edge = m_sck[1] && !m_sck[2];
    sload_edge = m_sload[1] && !m_sload[2];
    trig_edge = m_trig[1] && !m_trig[2];
    pattern = model_pattern();
    stale = pattern != m_column;
    busy = model_chain_busy();
    take_config = m_config_wait && !m_inj && !busy;
    take_kill = m_kill_wait && !m_inj && !busy;
    apply = take_config || take_kill;
    fire = m_trigger && m_hold == 0 && !m_config_wait && !m_kill_wait && !m_inj && !busy;
    config_frame = m_config_frame;
    kill_frame = m_kill_frame;
    hold_next = m_hold > 0 ? m_hold - 1 : 0;
    start = 0;

    // live registers and kill latches, from the frames held before this edge
    if (apply) begin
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
      m_config_wait = 0;
      m_kill_wait = 0;
    end

    // Column sequence, counted in cycles from the shift's start: SDATA takes bit 63 - c / 2 on
    // even cycles c below 128, SCLK is high on the odd ones, SUPD is high on cycle 129.
    if (m_shift >= 0) begin
      m_shift++;
    end else if (m_stale && !m_inj) begin
      m_shift = 0;
      m_shifting = pattern;
    end
    if (m_shift == 2 * PIXELS + 2) m_shift = -1;
    m_sclk = m_shift >= 0 && m_shift < 2 * PIXELS && m_shift % 2 == 1;
    if (m_shift >= 0 && m_shift < 2 * PIXELS && m_shift % 2 == 0)
      m_sdata = m_shifting[PIXELS - 1 - m_shift / 2];
    else if (m_shift == 2 * PIXELS)
      m_sdata = 0;
    m_supd = m_shift == 2 * PIXELS + 1;
    if (m_supd) begin
      m_column = m_shifting;
      start = HOLD_SELECT;
    end

    if (start > m_hold) hold_next = start;
    m_hold = hold_next;
    m_applied = apply;
    m_stale = stale;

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
  int since_select = 0, since_config = 0, since_update = 0;
  int sclk_rises = 0;
  logic [63:0] last_sel;
  logic [7:0] last_code;
  logic last_gain, last_inj, last_sclk, last_sdata, last_supd;
  logic [4:0] last_trim;
  bit checking = 0;

  always @(negedge CLK) begin
    if (checking) begin
      if (INJ !== m_inj || CODE !== m_code[7:0] || GAIN !== m_gain[0] || TRIM !== m_trim[4:0])
        fail($sformatf("outputs INJ=%b CODE=%0d GAIN=%b TRIM=%0d, model %b %0d %0d %0d",
                       INJ, CODE, GAIN, TRIM, m_inj, m_code, m_gain, m_trim));
      if (SCLK !== m_sclk || SDATA !== m_sdata || SUPD !== m_supd || SRST_N !== m_reset[1])
        fail($sformatf("column lines SCLK=%b SDATA=%b SUPD=%b SRST_N=%b, model %b %b %b %b",
                       SCLK, SDATA, SUPD, SRST_N, m_sclk, m_sdata, m_supd, m_reset[1]));
      if (SEL !== m_column) fail($sformatf("column SEL=%h, model %h", SEL, m_column));
      if (BUSY !== (m_inj || m_hold != 0 || m_config_wait || m_kill_wait || m_trigger
                    || model_chain_busy()))
        fail($sformatf("BUSY=%b against the model", BUSY));
      if ($countones(SEL) > 1) fail($sformatf("more than one SEL: %h", SEL));
      if (!model_chain_busy() && (SEL & m_killed) != 0)
        fail($sformatf("a killed pixel is selected: %h", SEL));

      // column lines: quiet around every pulse, SDATA moving only with SCLK low
      if ((INJ || last_inj) && (SCLK !== last_sclk || SDATA !== last_sdata || SUPD !== last_supd))
        fail("SCLK, SDATA or SUPD moved with INJ high");
      if (SDATA !== last_sdata && SCLK !== 1'b0) fail("SDATA moved with SCLK high");
      if (SCLK === 1'b1 && last_sclk === 1'b1) fail("SCLK high for more than one cycle");
      if (SRST_N === 1'b0) begin
        sclk_rises = 0;
        since_update = 0;
      end
      if (SCLK === 1'b1 && last_sclk === 1'b0) begin
        sclk_rises++;
        if (SUPD !== 1'b0) fail("SCLK rose with SUPD high");
        if (sclk_rises > PIXELS) fail("more SCLK edges than pixels before a strobe");
      end
      if (SUPD === 1'b1 && last_supd === 1'b0) begin
        if (sclk_rises != PIXELS) fail($sformatf("SUPD after %0d SCLK edges", sclk_rises));
        if (SCLK !== 1'b0 || last_sclk !== 1'b0) fail("SUPD less than a cycle after SCLK fell");
        sclk_rises = 0;
        since_update = 0;
      end else begin
        since_update++;
      end

      if (last_inj && INJ && (SEL !== last_sel || CODE !== last_code || GAIN !== last_gain
                              || TRIM !== last_trim))
        fail("SEL or configuration changed during a pulse");
      if (SEL !== last_sel) since_select = 0;
      else since_select++;
      if (CODE !== last_code || GAIN !== last_gain || TRIM !== last_trim) since_config = 0;
      else since_config++;
      if (INJ && !last_inj) begin
        if (sclk_rises != 0 || SUPD !== 1'b0)
          fail($sformatf("INJ rose during a shift or before its strobe (%0d SCLK edges)",
                         sclk_rises));
        if (SEL !== model_pattern())
          fail($sformatf("INJ rose with SEL=%h, pattern %h", SEL, model_pattern()));
        if (since_select < HOLD_SELECT)
          fail($sformatf("INJ rose %0d cycles after a SEL change", since_select));
        if (since_update < HOLD_SELECT)
          fail($sformatf("INJ rose %0d cycles after SUPD", since_update));
        if (since_config < HOLD_CONFIG)
          fail($sformatf("INJ rose %0d cycles after a configuration change", since_config));
      end
    end
    last_sel = SEL;
    last_code = CODE;
    last_gain = GAIN;
    last_trim = TRIM;
    last_inj = INJ;
    last_sclk = SCLK;
    last_sdata = SDATA;
    last_supd = SUPD;
  end

  // ---------------------------------------------------------------- stimulus
  // Inputs move at a random point of the cycle, away from the sampling edge.
  task automatic wait_cycles(input int n);
    repeat (n) @(posedge CLK);
    #($urandom_range(3, 16));
  endtask

  task automatic send_bits(input logic [71:0] bits, input int count);
    for (int i = count - 1; i >= 0; i--) begin
      SDI = bits[i];
      wait_cycles(2);
      SCK = 1;
      wait_cycles(2);
      SCK = 0;
    end
    wait_cycles(1);
  endtask

  task automatic send_load();
    SLOAD = 1;
    wait_cycles(3);
    SLOAD = 0;
    wait_cycles(1);
  endtask

  task automatic shift(input logic [71:0] bits, input int count);
    send_bits(bits, count);
    send_load();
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

  // the next strobe of the column, then two cycles
  task automatic wait_update(input string name);
    int n = 0;
    while (SUPD !== 1 && n < 4 * PIXELS) begin
      @(negedge CLK);
      n++;
    end
    if (SUPD !== 1) fail($sformatf("%s: no SUPD", name));
    wait_cycles(2);
  endtask

  realtime t_sel, t_code, t_inj, t_inj_fall, t_supd;
  int updates = 0;
  always @(SEL) t_sel = $realtime;
  always @(CODE or GAIN or TRIM) t_code = $realtime;
  always @(posedge INJ) t_inj = $realtime;
  always @(negedge INJ) t_inj_fall = $realtime;
  always @(posedge SUPD) begin
    t_supd = $realtime;
    updates++;
  end

  initial begin
    int delay, width, wanted, updates_before;
    int widths[6];
    int edges[6];
    logic [63:0] mask;
    realtime load_at;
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
    if (SCLK !== 0 || SDATA !== 0 || SUPD !== 0 || SRST_N !== 1)
      fail("column lines after reset");
    if (!$isunknown(chain)) fail("the column's flip-flops should still be unknown");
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

    // select hold-off: a new address and a trigger at once, counted from SUPD
    load_config(64, 0, 3, 30, 10);
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_sel, t_inj) != HOLD_SELECT + 1)
      fail($sformatf("select hold-off: INJ %0d cycles after SEL, count %0d",
                     cycles_between(t_sel, t_inj), HOLD_SELECT));
    if (cycles_between(t_supd, t_inj) != HOLD_SELECT + 1)
      fail($sformatf("select hold-off: INJ %0d cycles after SUPD", cycles_between(t_supd, t_inj)));
    wait_idle(1000);

    // both counts: the configuration's from the frame, the select count from SUPD
    load_config(90, 1, 12, 30, 47);
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_code, t_supd) != APPLY_TO_UPDATE)
      fail($sformatf("SUPD %0d cycles after the frame applied", cycles_between(t_code, t_supd)));
    if (cycles_between(t_supd, t_inj) != HOLD_SELECT + 1 || SEL !== 64'h1 << 47)
      fail("select hold-off after a new code and address");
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
    wait_update("load during a pulse");
    if (SEL !== 64'h1 << 12 || CODE !== 17) fail("the load did not take effect after the pulse");
    if (cycles_between(t_inj_fall, t_code) != 1) fail("the load did not follow INJ's fall by a cycle");
    if (cycles_between(t_inj_fall, t_supd) != 1 + APPLY_TO_UPDATE)
      fail($sformatf("SUPD %0d cycles after INJ fell", cycles_between(t_inj_fall, t_supd)));
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_sel, t_inj) != HOLD_SELECT + 1 || width != 40)
      fail("hold-off or width after a load during a pulse");
    wait_idle(1000);

    // a frame during the shift waits for its strobe, then shifts again
    load_config(55, 1, 16, 500, 12);
    wait_idle(1000);
    trigger();
    wait_cycles(10);
    load_config(50, 1, 16, 40, 20);
    send_bits(config_bits(60, 1, 16, 40, 30), 38);
    if (INJ !== 1 || CODE !== 55) fail("the pulse ended before the second frame");
    updates_before = updates;
    @(negedge INJ);
    wait_cycles(40);
    send_load();
    if (sclk_rises == 0 || updates != updates_before) fail("the second frame missed the shift");
    if (CODE !== 50) fail("the frame during a shift was taken");
    wait_update("first of two frames");
    if (SEL !== 64'h1 << 20) fail("first of two frames");
    wait_update("second of two frames");
    if (SEL !== 64'h1 << 30 || CODE !== 60) fail("second of two frames");
    if (cycles_between(t_code, t_supd) != APPLY_TO_UPDATE)
      fail("the second frame's shift did not follow its apply");
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_supd, t_inj) != HOLD_SELECT + 1 || width != 40)
      fail("hold-off or width after two frames");
    wait_idle(1000);

    // a second frame taken a few cycles either side of the first one's apply after a pulse
    for (int offset = -3; offset <= 3; offset++) begin
      load_config(55, 1, 16, 400, 63);
      wait_idle(1000);
      trigger();
      wait_cycles(10);
      load_config(50, 1, 16, 40, 0);
      send_bits(config_bits(60, 1, 16, 40, 31 + offset), 38);
      load_at = t_inj + (398 + offset) * PERIOD + $urandom_range(3, 16);
      if (load_at < $realtime) fail("the second frame's bits outlasted the pulse");
      else #(load_at - $realtime);
      send_load();
      wait_idle(2000);
      if (SEL !== 64'h1 << (31 + offset) || CODE !== 60)
        fail($sformatf("a second frame %0d cycles from the first one's apply", offset));
    end
    load_config(20, 1, 16, 40, 12);
    wait_idle(1000);

    // B2: killing the addressed pixel drops SEL and restarts the select count
    load_kill(64'h1 << 12);
    wait_update("kill");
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
    wait_update("un-kill");
    if (SEL !== 64'h1 << 12) fail("un-kill did not reselect");
    trigger_pulse(delay, width, 2000);
    if (cycles_between(t_sel, t_inj) != HOLD_SELECT + 1)
      fail($sformatf("un-kill: INJ %0d cycles after SEL rose", cycles_between(t_sel, t_inj)));
    wait_idle(1000);

    // a kill of another pixel changes no SEL, shifts nothing and starts no hold-off
    updates_before = updates;
    load_kill(64'h1 << 40);
    wait_cycles(3);
    trigger_pulse(delay, width, 20);
    if (width != 40 || delay > 10) fail("a kill of another pixel delayed the pulse");
    if (updates != updates_before) fail("a kill of another pixel gave a strobe");
    wait_idle(1000);

    // After a kill frame no count runs until SUPD, so only the chain holds back a trigger
    // given during the shift or between its last SCLK edge and the strobe.
    edges = '{1, 2, 32, 62, 63, 64};
    foreach (edges[i]) begin
      mask = SEL != 0 ? 64'h1 << 12 : 64'h0;
      fork
        load_kill(mask);
        begin
          repeat (edges[i]) @(posedge SCLK);
          #($urandom_range(3, 16));
          trigger();
        end
      join
      measure_pulse(delay, width, 2000);
      if (width != 40 || cycles_between(t_supd, t_inj) != HOLD_SELECT + 1)
        fail($sformatf("a trigger at SCLK edge %0d: INJ %0d cycles after SUPD", edges[i],
                       cycles_between(t_supd, t_inj)));
      wait_idle(1000);
    end
    if (SEL !== 64'h1 << 12) fail("the pixel was not restored after the triggers during shifts");

    // a kill strobe during a pulse waits for INJ low
    load_config(33, 1, 16, 400, 12);
    wait_idle(1000);
    trigger();
    wait_cycles(10);
    load_kill(64'h1 << 12);
    if (SEL !== 64'h1 << 12 || INJ !== 1) fail("a kill strobe during a pulse changed SEL");
    @(negedge INJ);
    wait_update("kill after a pulse");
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
    if (SRST_N !== 0 || SCLK !== 0 || SDATA !== 0 || SUPD !== 0) fail("column lines under reset");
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

    // reset in the middle of a shift leaves the chain half shifted, and the next frame mends it
    load_config(7, 1, 8, 20, 50);
    repeat (20) @(posedge SCLK);
    RST_N = 0;
    #1;
    if (SEL !== 0 || SRST_N !== 0 || SCLK !== 0) fail("reset during a shift");
    wait_cycles(3);
    RST_N = 1;
    wait_cycles(3);
    if (SEL !== 0) fail("a pixel selected after a reset during a shift");
    load_config(7, 1, 8, 20, 33);
    trigger_pulse(delay, width, 2000);
    if (width != 20 || SEL !== 64'h1 << 33) fail("first pulse after a reset during a shift");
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

// ----------------------------------------------------------------------------
// logic_tb.sv    self-checking cases of tx_logic on the model
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module logic_tb;

  localparam [5:0] CTRL       = 6'h00;
  localparam [5:0] CODES      = 6'h04;
  localparam [5:0] STATUS     = 6'h08;
  localparam [5:0] TRIPS      = 6'h0C;
  localparam [5:0] T_SETTLE   = 6'h10;
  localparam [5:0] T_CAL      = 6'h14;
  localparam [5:0] T_CLK      = 6'h18;
  localparam [5:0] OFFSET_MAX = 6'h1C;
  localparam [5:0] SWING      = 6'h20;

  localparam integer MAX_CYCLES = 10000;
  localparam integer WATCHDOG   = 16000;
  localparam integer WORDS      = 300;

  wire        clk_word, ck312;
  wire [15:0] prdata;
  wire        pready;
  wire        psel, penable, pwrite;
  wire [5:0]  paddr;
  wire [15:0] pwdata;
  wire [7:0]  word8;
  wire        ser_rst, en_clk, en_drv, en_pre, det_clk, det_swap, det_out;
  wire [4:0]  dcc;
  wire        dcc_half;
  wire [3:0]  post;
  wire [2:0]  pre;
  wire [3:0]  swing;
  wire        ready, dcc_fail, timeout;
  reg         rst_n;
  reg  [15:0] word16;

  wire [5:0]  setting = {dcc, dcc_half};

  tx_model model (
    .rst_n    (rst_n),
    .word16   (word16),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .clk_word (clk_word),
    .ck312    (ck312),
    .word8    (word8),
    .ser_rst  (ser_rst),
    .en_clk   (en_clk),
    .en_drv   (en_drv),
    .en_pre   (en_pre),
    .dcc      (dcc),
    .dcc_half (dcc_half),
    .post     (post),
    .pre      (pre),
    .swing    (swing),
    .det_clk  (det_clk),
    .det_swap (det_swap),
    .det_out  (det_out),
    .ready    (ready),
    .dcc_fail (dcc_fail),
    .timeout  (timeout)
  );

  apb_host host (
    .clk     (clk_word),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata)
  );

  // ==========================================================================
  // Reset values by parameter
  // ==========================================================================
  // Two more copies of the logic with PRE and SWING set, one with the enables
  // on through reset. Their ck312 never runs, so they end in a time-out.
  genvar enables;
  generate
    for (enables = 0; enables < 2; enables++) begin : parameter_logic
      wire [15:0] prdata;
      wire [7:0]  word8;
      wire [4:0]  dcc;
      wire [3:0]  post;
      wire [2:0]  pre;
      wire [3:0]  swing;
      wire        pready, ser_rst, en_clk, en_drv, en_pre, dcc_half;
      wire        det_clk, det_swap, ready, dcc_fail, timeout;

      tx_logic #(
        .PRE        (3'd6),
        .SWING      (4'd4),
        .ENABLES_ON (enables[0])
      ) logic_top (
        .clk_word (clk_word),
        .rst_n    (rst_n),
        .word16   (16'h0000),
        .psel     (1'b0),
        .penable  (1'b0),
        .pwrite   (1'b0),
        .paddr    (6'd0),
        .pwdata   (16'h0000),
        .prdata   (prdata),
        .pready   (pready),
        .ck312    (1'b0),
        .word8    (word8),
        .ser_rst  (ser_rst),
        .en_clk   (en_clk),
        .en_drv   (en_drv),
        .en_pre   (en_pre),
        .dcc      (dcc),
        .dcc_half (dcc_half),
        .post     (post),
        .pre      (pre),
        .swing    (swing),
        .det_clk  (det_clk),
        .det_swap (det_swap),
        .det_out  (1'b0),
        .ready    (ready),
        .dcc_fail (dcc_fail),
        .timeout  (timeout)
      );
    end
  endgenerate

  // ==========================================================================
  // Checks
  // ==========================================================================

  integer failed_checks;
  integer checks;

  task automatic check(input bit pass, input string what);
    checks++;
    if (pass) $display("  ok      %s", what);
    else begin
      failed_checks++;
      $display("  FAILED  %s", what);
    end
  endtask

  // ==========================================================================
  // Monitors
  // ==========================================================================

  integer cycle;
  integer ck312_early;
  real    en_clk_time, ser_rst_time, first_ck312_time;
  real    filter_p_at_start, filter_n_at_start;

  initial begin
    cycle            = 0;
    ck312_early      = 0;
    en_clk_time      = -1.0;
    ser_rst_time     = -1.0;
    first_ck312_time = -1.0;
  end

  always @(posedge clk_word) cycle++;

  always @(posedge en_clk)
    if (en_clk_time < 0.0) begin
      en_clk_time       = $realtime;
      filter_p_at_start = model.filter_p;
      filter_n_at_start = model.filter_n;
    end

  always @(negedge ser_rst)
    if (ser_rst_time < 0.0 && rst_n === 1'b1) ser_rst_time = $realtime;

  always @(posedge ck312) begin
    if (ser_rst !== 1'b0) ck312_early++;
    if (first_ck312_time < 0.0) first_ck312_time = $realtime;
  end

  // Pre-cursor enable. Every value change is counted, so a glitch of zero
  // width counts as two edges.
  integer en_pre_edges, en_drv_edges, pre_changes, swing_changes;
  real    en_pre_time, en_drv_time, en_drv_fall_time, en_drv_rise_time, pre_time, swing_time;

  task automatic clear_edges;
    en_pre_edges  = 0;
    en_drv_edges  = 0;
    pre_changes   = 0;
    swing_changes = 0;
  endtask

  initial begin
    clear_edges();
    en_pre_time      = -1.0;
    en_drv_time      = -1.0;
    en_drv_fall_time = -1.0;
    en_drv_rise_time = -1.0;
    pre_time         = -1.0;
    swing_time       = -1.0;
  end

  always @(en_pre) begin
    en_pre_edges++;
    en_pre_time = $realtime;
  end

  always @(en_drv) begin
    en_drv_edges++;
    en_drv_time = $realtime;
    if (en_drv === 1'b0) en_drv_fall_time = $realtime;
    if (en_drv === 1'b1) en_drv_rise_time = $realtime;
  end

  always @(pre) begin
    pre_changes++;
    pre_time = $realtime;
  end

  always @(swing) begin
    swing_changes++;
    swing_time = $realtime;
  end

  // Host words carry an ascending byte count, low byte first
  reg [7:0] next_byte;

  initial begin
    word16    = 16'h0100;
    next_byte = 8'h02;
  end

  always @(posedge clk_word) begin
    #200;
    word16    = {next_byte + 8'd1, next_byte};
    next_byte = next_byte + 8'd2;
  end

  // ==========================================================================
  // Steps
  // ==========================================================================

  task automatic reset_logic;
    rst_n = 0;
    repeat (8) @(posedge clk_word);
    #100 rst_n = 1;
  endtask

  task automatic wait_end(output integer cycles);
    cycles = 0;
    while (!(ready === 1'b1 || dcc_fail === 1'b1 || timeout === 1'b1) && cycles < MAX_CYCLES) begin
      @(posedge clk_word);
      cycles++;
    end
    repeat (4) @(posedge clk_word);
  endtask

  task automatic start(input bit skip_cal, input bit manual, input [1:0] pattern = 2'd0);
    host.write(CTRL, {11'd0, manual, skip_cal, pattern, 1'b1});
  endtask

  // A start from RUNNING, once ready has fallen
  task automatic restart(input [15:0] control, output integer cycles);
    integer waited;
    host.write(CTRL, control);
    waited = 0;
    while (ready !== 1'b0 && waited < 8) begin
      @(posedge clk_word);
      waited++;
    end
    check(ready === 1'b0, "ready falls on a new start");
    wait_end(cycles);
  endtask

  // New pre code with the setting and post code in use kept
  task automatic write_pre(input [2:0] code);
    reg [15:0] value;
    host.read(CODES, value);
    host.write(CODES, {3'd0, code, value[9:0]});
  endtask

  task automatic check_codes_pre(input [2:0] code);
    reg [15:0] value;
    host.read(CODES, value);
    check(value[12:10] == code && value[15:13] == 3'd0,
          $sformatf("CODES reads pre %0d (%04h)", code, value));
  endtask

  // Calibration result against the trips of a settled detector
  task automatic check_calibration(input bit exact_only);
    reg [15:0] trips, codes, status;
    integer    trip_a, trip_b, expected;
    real       zero, error;
    trip_a   = model.ideal_trip(0);
    trip_b   = model.ideal_trip(1);
    expected = (trip_a + trip_b + 1) >> 1;
    zero     = model.ideal_zero();
    host.read(TRIPS, trips);
    host.read(CODES, codes);
    host.read(STATUS, status);
    $display("  trips %0d %0d, expected %0d %0d, setting %0d, zero %0.3f",
             trips[5:0], trips[11:6], trip_a, trip_b, setting, zero);

    check(ready === 1'b1 && en_drv === 1'b1, "ready and en_drv high");
    check(dcc_fail === 1'b0 && timeout === 1'b0, "no dcc_fail, no timeout");
    check(status[3:0] == 4'b0001, "STATUS reads ready, not busy");
    check(trips[5:0] == trip_a && trips[11:6] == trip_b, "TRIPS equal the settled detector's trips");
    check(setting == expected, "setting is (trip A + trip B + 1) / 2");
    check(codes[9:4] == setting, "CODES reads back the setting in use");
    if (!exact_only) begin
      error = setting - zero;
      check(zero >= 0.0 && error <= 1.0 && error >= -1.0, "setting within one half step of the zero");
    end
  endtask

  // After a failure the sequencer must hold still with the driver off
  task automatic check_stopped(input string status_name);
    reg [15:0] first, last;
    reg [5:0]  held_setting;
    integer    det_clk_edges, i;
    reg        det_clk_last;
    host.read(STATUS, first);
    held_setting  = setting;
    det_clk_edges = 0;
    det_clk_last  = det_clk;
    for (i = 0; i < 300; i++) begin
      @(posedge clk_word);
      if (det_clk !== det_clk_last) det_clk_edges++;
      det_clk_last = det_clk;
    end
    host.read(STATUS, last);
    check(en_drv === 1'b0 && ready === 1'b0, "en_drv and ready low");
    check(first == last && first[1] == 1'b0, $sformatf("sequencer stopped (STATUS %04h)", last));
    check(det_clk_edges == 0 && setting == held_setting, "no strobes, setting held");
    if (status_name == "dcc_fail")
      check(dcc_fail === 1'b1 && timeout === 1'b0 && last[2] == 1'b1, "dcc_fail set, timeout clear");
    else
      check(timeout === 1'b1 && dcc_fail === 1'b0 && last[3] == 1'b1, "timeout set, dcc_fail clear");
  endtask

  task automatic check_clock_start;
    check(ck312_early == 0, "no ck312 edge before ser_rst release");
    check(en_clk_time > 0.0 && ser_rst_time > en_clk_time, "ser_rst released after en_clk");
    check(first_ck312_time > ser_rst_time, "ck312 starts after ser_rst release");
  endtask

  // ==========================================================================
  // Word streams
  // ==========================================================================

  reg [7:0] words [0:WORDS-1];

  // word8 is read on the falling edge of ck312, where the serialiser loads it
  task automatic capture_words(input integer skip);
    integer i;
    repeat (skip) @(posedge ck312);
    for (i = 0; i < WORDS; i++) begin
      @(negedge ck312);
      words[i] = word8;
    end
  endtask

  // Reference sequence from the recurrence b[n] = b[n-length] ^ b[n-length+1],
  // with the seed of all ones as the bits before the first.
  bit reference [0:32767+15];

  task automatic make_reference(input integer length);
    integer n, period;
    period = (1 << length) - 1;
    for (n = 0; n < length; n++) reference[n] = 1;
    for (n = length; n < period + length; n++)
      reference[n] = reference[n - length] ^ reference[n - length + 1];
  endtask

  // The generator leaves reset at the seed, after a few 1010 words while the
  // pattern select crosses into the ck312 domain.
  task automatic check_prbs(input integer length, input string name);
    integer period, preamble, n, mismatches;
    period = (1 << length) - 1;
    make_reference(length);
    preamble = 0;
    while (preamble < 8 && words[preamble] == 8'h55) preamble++;
    check(preamble < 8, $sformatf("%s starts after %0d 1010 words", name, preamble));

    mismatches = 0;
    for (n = 0; n < 8 * (WORDS - preamble); n++)
      if (words[preamble + n / 8][n % 8] != reference[length + n % period]) mismatches++;
    check(mismatches == 0, $sformatf("%s from the seed: %0d bits, %0d mismatches",
                                     name, 8 * (WORDS - preamble), mismatches));
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  integer cycles;
  real    word_period;

  task automatic case_calibration(input bit exact_only);
    reset_logic();
    start(0, 0);
    wait_end(cycles);
    $display("  calibration took %0d clk_word cycles", cycles);
    check_clock_start();
    check_calibration(exact_only);
  endtask

  task automatic case_bringup;
    integer i, early_activity;
    reset_logic();
    early_activity = 0;
    for (i = 0; i < 50; i++) begin
      @(posedge clk_word);
      if (en_clk !== 1'b0 || ser_rst !== 1'b1 || ck312 !== 1'b0 || en_drv !== 1'b0) early_activity++;
    end
    check(early_activity == 0, "clock off, ser_rst held and ck312 still before start");
    start(0, 0);
    wait_end(cycles);
    $display("  calibration took %0d clk_word cycles", cycles);
    check_clock_start();
    check(ser_rst_time - en_clk_time > 3.5 * word_period && ser_rst_time - en_clk_time < 6.5 * word_period,
          $sformatf("ser_rst released %0.1f cycles after en_clk", (ser_rst_time - en_clk_time) / word_period));
    check_calibration(0);
  endtask

  // The lane's operating-point start: en_clk and en_drv are reset values, so
  // the driver must stay on from reset through the serialiser's release.
  task automatic case_enables_on;
    integer dropped;
    real    release_time;
    reset_logic();
    release_time = $realtime;
    check(en_clk === 1'b1 && en_drv === 1'b1 && ser_rst === 1'b1 && ready === 1'b0,
          "clock buffer and driver on and ser_rst held at reset release");
    cycles  = 0;
    dropped = 0;
    while (!(ready === 1'b1 || dcc_fail === 1'b1 || timeout === 1'b1) && cycles < MAX_CYCLES) begin
      @(posedge clk_word);
      if (en_clk !== 1'b1 || en_drv !== 1'b1) dropped++;
      cycles++;
    end
    $display("  ready after %0d clk_word cycles", cycles);
    check(dropped == 0, "en_clk and en_drv stay high until ready");
    check(ready === 1'b1 && dcc_fail === 1'b0 && timeout === 1'b0, "ready without a fault");
    check(ck312_early == 0, "no ck312 edge before ser_rst release");
    check(ser_rst_time - release_time > 3.5 * word_period && ser_rst_time - release_time < 7.5 * word_period,
          $sformatf("ser_rst released %0.1f cycles after reset", (ser_rst_time - release_time) / word_period));
    check(first_ck312_time > ser_rst_time, "ck312 starts after ser_rst release");
  endtask

  task automatic case_stopped_clock(input real stop_p, input real stop_n);
    reset_logic();
    start(0, 0);
    wait_end(cycles);
    check(filter_p_at_start == stop_p && filter_n_at_start == stop_n,
          $sformatf("filters start from the stopped levels %0.2f V and %0.2f V",
                    filter_p_at_start, filter_n_at_start));
    check_clock_start();
    check_calibration(0);
  endtask

  task automatic case_failure(input bit skip_cal, input string status_name);
    reset_logic();
    start(skip_cal, 0);
    wait_end(cycles);
    $display("  ended after %0d clk_word cycles", cycles);
    check_stopped(status_name);
  endtask

  task automatic case_gearbox;
    integer i, out_of_order, phase;
    real    word_edge;
    reset_logic();
    start(1, 0);
    wait_end(cycles);
    @(posedge clk_word) word_edge = $realtime;
    @(posedge ck312);
    if (!$value$plusargs("ck312_phase_ps=%d", phase)) phase = -1;
    check($realtime - word_edge > phase - 1.0 && $realtime - word_edge < phase + 1.0,
          $sformatf("ck312 rises %0.0f ps after clk_word", $realtime - word_edge));
    check(ready === 1'b1 && en_drv === 1'b1, "ready and en_drv high without calibration");
    check_clock_start();
    capture_words(24);
    out_of_order = 0;
    for (i = 1; i < WORDS; i++)
      if (words[i] != words[i - 1] + 8'd1) out_of_order++;
    check(out_of_order == 0, $sformatf("%0d data bytes in order, %0d out of order", WORDS, out_of_order));
  endtask

  task automatic case_pattern(input integer pattern);
    integer i, wrong;
    reset_logic();
    start(1, 0, pattern[1:0]);
    capture_words(1);
    wait_end(cycles);
    check(ready === 1'b1, "ready");
    if (pattern == 1) check_prbs(7, "PRBS7");
    else if (pattern == 2) check_prbs(15, "PRBS15");
    else begin
      wrong = 0;
      for (i = 0; i < WORDS; i++)
        if (words[i] != 8'h55) wrong++;
      check(wrong == 0, $sformatf("1010 pattern: %0d of %0d words not 55", wrong, WORDS));
    end
  endtask

  task automatic case_registers;
    reg [15:0] value;
    reset_logic();

    host.write(T_SETTLE, 16'd300);
    host.write(T_CAL, 16'd5000);
    host.write(T_CLK, 16'd80);
    host.write(OFFSET_MAX, 16'd5);
    host.read(T_SETTLE, value);
    check(value == 16'd300, $sformatf("T_SETTLE reads %0d", value));
    host.read(T_CAL, value);
    check(value == 16'd5000, $sformatf("T_CAL reads %0d", value));
    host.read(T_CLK, value);
    check(value == 16'd80, $sformatf("T_CLK reads %0d", value));
    host.read(OFFSET_MAX, value);
    check(value == 16'd5, $sformatf("OFFSET_MAX reads %0d", value));

    // CODES ignored outside manual mode
    host.write(CODES, {6'd0, 6'd21, 4'd7});
    host.read(CODES, value);
    check(value == {6'd0, 6'd32, 4'd10}, $sformatf("CODES write ignored without manual (%04h)", value));

    host.write(CTRL, 16'h0010);
    host.read(CTRL, value);
    check(value == 16'h0010, $sformatf("CTRL reads manual (%04h)", value));
    host.write(CODES, {6'd0, 6'd21, 4'd7});
    host.read(CODES, value);
    check(value == {6'd0, 6'd21, 4'd7}, $sformatf("CODES reads back %04h", value));
    check(dcc == 5'd10 && dcc_half == 1'b1 && post == 4'd7, "dcc 10, dcc_half 1, post 7 at the pins");

    host.write(STATUS, 16'hffff);
    host.read(STATUS, value);
    check(value == 16'h0000, $sformatf("STATUS is read-only and idle (%04h)", value));

    // Manual codes survive a start without calibration
    host.write(CTRL, 16'h0019);
    wait_end(cycles);
    check(ready === 1'b1 && en_drv === 1'b1, "ready with manual codes");
    check(setting == 6'd21 && post == 4'd7, "manual codes kept after start");
    host.read(STATUS, value);
    check(value[3:0] == 4'b0001, $sformatf("STATUS %04h", value));
  endtask

  // Pre code changes through 1 to 2 and back, and to 0. A code written while
  // the driver runs waits for the next start, and en_pre moves only with
  // en_drv.
  task automatic step_pre(input [2:0] from_code, input [2:0] to_code);
    integer edges;
    real    last_edge;
    edges = (from_code != 3'd0) + (to_code != 3'd0);
    clear_edges();
    write_pre(to_code);
    repeat (40) @(posedge clk_word);
    check(pre == from_code && en_pre === (from_code != 3'd0) && en_pre_edges == 0 && pre_changes == 0,
          $sformatf("pre %0d held at %0d with en_drv high, en_pre steady", to_code, from_code));
    check_codes_pre(from_code);

    restart(16'h0019, cycles);
    check(ready === 1'b1 && en_drv === 1'b1, "ready and en_drv high after the start");
    check(pre == to_code && en_pre === (to_code != 3'd0),
          $sformatf("pre %0d and en_pre %b in use", pre, en_pre));
    last_edge = (to_code != 3'd0) ? en_drv_rise_time : en_drv_fall_time;
    check(en_drv_edges == 2 && en_pre_edges == edges && en_pre_time == last_edge,
          $sformatf("en_pre %0d edges with en_drv's %0d, the last at %0.1f ns with en_drv's",
                    en_pre_edges, en_drv_edges, en_pre_time / 1000.0));
    check(pre_changes == 1 && pre_time > en_drv_fall_time && pre_time <= en_drv_rise_time,
          "pre changed once, while en_drv was low");
    check_codes_pre(to_code);
  endtask

  task automatic case_pre_step;
    reset_logic();
    clear_edges();
    host.write(CTRL, 16'h0010);

    // idle, en_drv low
    write_pre(3'd1);
    repeat (2) @(posedge clk_word);
    check(pre == 3'd1, "pre 1 taken at once with en_drv low");
    write_pre(3'd2);
    repeat (2) @(posedge clk_word);
    check(pre == 3'd2, "pre 2 taken at once with en_drv low");
    write_pre(3'd1);
    repeat (2) @(posedge clk_word);
    check(pre == 3'd1 && en_pre === 1'b0 && en_pre_edges == 0, "en_pre low through 1, 2, 1 while idle");

    clear_edges();
    host.write(CTRL, 16'h0019);
    wait_end(cycles);
    check(ready === 1'b1 && pre == 3'd1 && en_pre === 1'b1, "ready with pre 1 and en_pre high");
    check(en_pre_edges == 1 && en_drv_edges == 1 && en_pre_time == en_drv_time,
          "en_pre rose once, with en_drv");

    step_pre(3'd1, 3'd2);
    step_pre(3'd2, 3'd1);
    step_pre(3'd1, 3'd0);
    step_pre(3'd0, 3'd2);
  endtask

  // A write during a run is taken when the next calibration lowers en_drv
  task automatic case_pre_held;
    integer i, moved;
    reset_logic();
    host.write(CTRL, 16'h0011);
    wait_end(cycles);
    check(ready === 1'b1 && pre == 3'd0 && en_pre === 1'b0, "ready after calibration, pre 0, en_pre low");

    clear_edges();
    write_pre(3'd3);
    moved = 0;
    for (i = 0; i < 200; i++) begin
      @(posedge clk_word);
      if (pre != 3'd0 || en_pre !== 1'b0) moved++;
    end
    check(moved == 0 && pre_changes == 0 && en_pre_edges == 0,
          "pre and en_pre unchanged for 200 cycles after a write with en_drv high");
    check_codes_pre(3'd0);

    restart(16'h0011, cycles);
    $display("  calibration took %0d clk_word cycles", cycles);
    check(pre_changes == 1 && pre_time > en_drv_fall_time && pre_time - en_drv_fall_time < 2.5 * word_period,
          $sformatf("pre taken %0.1f ns after en_drv fell", (pre_time - en_drv_fall_time) / 1000.0));
    check(pre == 3'd3 && en_pre === 1'b1 && en_pre_edges == 1 && en_pre_time == en_drv_rise_time,
          "en_pre rose with en_drv at the end of the calibration");
    check_codes_pre(3'd3);
    check_calibration(0);
  endtask

  // +pre=5 with the lane's operating-point start
  task automatic case_pre_plusarg;
    integer dropped;
    reset_logic();
    check(pre == 3'd5 && en_pre === 1'b1 && en_drv === 1'b1, "pre 5 and en_pre high at reset release");
    cycles  = 0;
    dropped = 0;
    while (!(ready === 1'b1 || dcc_fail === 1'b1 || timeout === 1'b1) && cycles < MAX_CYCLES) begin
      @(posedge clk_word);
      if (en_pre !== 1'b1 || pre != 3'd5) dropped++;
      cycles++;
    end
    check(ready === 1'b1 && dropped == 0, "pre 5 and en_pre high until ready");
    check_codes_pre(3'd5);
  endtask

  // +pre=5 from reset with the driver off, then a start without manual mode
  task automatic case_pre_plusarg_start;
    reset_logic();
    check(pre == 3'd5 && en_pre === 1'b0 && en_drv === 1'b0, "pre 5 and en_pre low at reset release");
    repeat (4) @(posedge clk_word);
    check_codes_pre(3'd5);
    clear_edges();
    start(1, 0);
    wait_end(cycles);
    check(ready === 1'b1 && pre == 3'd5 && en_pre === 1'b1, "ready with pre 5 and en_pre high");
    check(en_pre_edges == 1 && en_pre_time == en_drv_rise_time, "en_pre rose with en_drv");

    write_pre(3'd2);
    restart(16'h0009, cycles);
    check(ready === 1'b1 && pre == 3'd5, "CODES write ignored without manual");
  endtask

  // Reset values by parameter, during reset and after release
  task automatic check_parameter_outputs(input string when);
    check(parameter_logic[1].pre == 3'd6 && parameter_logic[1].en_pre === 1'b1
          && parameter_logic[1].en_drv === 1'b1,
          $sformatf("PRE 6 with ENABLES_ON: pre 6, en_pre and en_drv high %s", when));
    check(parameter_logic[0].pre == 3'd6 && parameter_logic[0].en_pre === 1'b0
          && parameter_logic[0].en_drv === 1'b0,
          $sformatf("PRE 6 alone: pre 6, en_pre and en_drv low %s", when));
    check(pre == 3'd0 && en_pre === 1'b0, $sformatf("default PRE: pre 0, en_pre low %s", when));
  endtask

  task automatic case_pre_parameter;
    rst_n = 0;
    repeat (4) @(posedge clk_word);
    check_parameter_outputs("in reset");
    #100 rst_n = 1;
    repeat (20) @(posedge clk_word);
    check_parameter_outputs("after release");
    check_codes_pre(3'd0);
  endtask

  // ==========================================================================
  // Swing code
  // ==========================================================================

  task automatic check_swing(input [3:0] code, input string when);
    reg [15:0] value;
    host.read(SWING, value);
    check(swing == code && value == {12'd0, code},
          $sformatf("swing %0d at the pins and in SWING (%04h) %s", code, value, when));
  endtask

  // Every code with en_drv low, each taken on the first edge after its write.
  // The upper bits of each write are set and must be dropped.
  task automatic case_swing_codes;
    reg [15:0] value;
    integer    code, wrong_pins, wrong_reads, late;
    reset_logic();
    repeat (4) @(posedge clk_word);
    check_swing(4'd11, "from reset");

    wrong_pins  = 0;
    wrong_reads = 0;
    late        = 0;
    for (code = 0; code < 16; code++) begin
      host.write(SWING, {12'hA5C, code[3:0]});
      @(posedge clk_word) #1;
      if (swing != code[3:0]) late++;
      host.read(SWING, value);
      if (swing != code[3:0]) wrong_pins++;
      if (value != {12'd0, code[3:0]}) wrong_reads++;
    end
    check(wrong_pins == 0 && late == 0,
          $sformatf("codes 0 to 15 at the swing pins: %0d wrong, %0d late", wrong_pins, late));
    check(wrong_reads == 0, $sformatf("SWING reads codes 0 to 15: %0d wrong", wrong_reads));

    // SWING and CODES are apart
    host.read(CODES, value);
    check(value == {3'd0, 3'd0, 6'd32, 4'd10} && pre == 3'd0 && post == 4'd10 && setting == 6'd32,
          $sformatf("CODES untouched by the swing writes (%04h)", value));
    host.write(CTRL, 16'h0010);
    host.write(CODES, {3'd0, 3'd5, 6'd21, 4'd3});
    repeat (2) @(posedge clk_word);
    check_swing(4'd15, "after a CODES write");

    host.write(SWING, 16'd7);
    start(1, 1);
    wait_end(cycles);
    check(ready === 1'b1 && en_drv === 1'b1, "ready and en_drv high");
    check_swing(4'd7, "after a start");
  endtask

  // Writes during a run wait for the next calibration, the last one wins
  task automatic case_swing_held;
    integer i, moved;
    reset_logic();
    start(0, 0);
    wait_end(cycles);
    check(ready === 1'b1 && en_drv === 1'b1, "ready after calibration");
    check_swing(4'd11, "after calibration");

    clear_edges();
    host.write(SWING, 16'd4);
    moved = 0;
    for (i = 0; i < 200; i++) begin
      @(posedge clk_word);
      if (swing != 4'd11) moved++;
    end
    check(moved == 0 && swing_changes == 0, "swing unchanged for 200 cycles after a write with en_drv high");
    check_swing(4'd11, "with swing 4 held");
    host.write(SWING, 16'd6);
    repeat (20) @(posedge clk_word);
    check_swing(4'd11, "with swing 6 held");

    restart(16'h0001, cycles);
    $display("  calibration took %0d clk_word cycles", cycles);
    check(swing_changes == 1 && swing_time > en_drv_fall_time
          && swing_time - en_drv_fall_time < 2.5 * word_period,
          $sformatf("swing changed %0d times, %0.1f ns after en_drv fell", swing_changes,
                    (swing_time - en_drv_fall_time) / 1000.0));
    check_swing(4'd6, "after the calibration");
    check(pre == 3'd0 && en_pre === 1'b0 && post == 4'd10, "pre, en_pre and post unchanged");
    check_calibration(0);
  endtask

  // +swing=5 with the lane's operating-point start, then a write held until
  // the next start
  task automatic case_swing_plusarg;
    integer dropped;
    reset_logic();
    check(swing == 4'd5 && en_drv === 1'b1, "swing 5 and en_drv high at reset release");
    clear_edges();
    cycles  = 0;
    dropped = 0;
    while (!(ready === 1'b1 || dcc_fail === 1'b1 || timeout === 1'b1) && cycles < MAX_CYCLES) begin
      @(posedge clk_word);
      if (swing != 4'd5) dropped++;
      cycles++;
    end
    check(ready === 1'b1 && dropped == 0 && swing_changes == 0, "swing 5 until ready");
    check_swing(4'd5, "after ready");

    host.write(SWING, 16'd12);
    repeat (40) @(posedge clk_word);
    check_swing(4'd5, "with swing 12 held");
    restart(16'h0009, cycles);
    check(ready === 1'b1 && swing_changes == 1 && swing_time > en_drv_fall_time
          && swing_time <= en_drv_rise_time, "swing changed once, while en_drv was low");
    check_swing(4'd12, "after the start");
  endtask

  task automatic check_swing_parameter(input string when);
    check(parameter_logic[0].swing == 4'd4 && parameter_logic[1].swing == 4'd4,
          $sformatf("SWING 4 with and without ENABLES_ON: swing %0d and %0d %s",
                    parameter_logic[0].swing, parameter_logic[1].swing, when));
    check(swing == 4'd11, $sformatf("default SWING: swing %0d %s", swing, when));
  endtask

  task automatic case_swing_parameter;
    rst_n = 0;
    repeat (4) @(posedge clk_word);
    check_swing_parameter("in reset");
    #100 rst_n = 1;
    repeat (20) @(posedge clk_word);
    check_swing_parameter("after release");
    check_swing(4'd11, "by default");
  endtask

  // ==========================================================================
  // Case selection
  // ==========================================================================

  string name;

  initial begin
    rst_n         = 0;
    failed_checks = 0;
    checks        = 0;
    #2 word_period = 8.0 * model.period_ps;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: no +case=NAME");
    $display("case %s", name);

    if      (name == "bringup")             case_bringup();
    else if (name == "enables_on")          case_enables_on();
    else if (name == "no_converge")         case_failure(0, "dcc_fail");
    else if (name == "offset_max")          case_failure(0, "dcc_fail");
    else if (name == "stuck_low")           case_failure(0, "dcc_fail");
    else if (name == "stuck_high")          case_failure(0, "dcc_fail");
    else if (name == "no_clock")            case_failure(0, "timeout");
    else if (name == "cal_timeout")         case_failure(0, "timeout");
    else if (name == "offset15")            case_calibration(0);
    else if (name == "below")               case_calibration(1);
    else if (name == "above")               case_calibration(1);
    else if (name == "below_plus")          case_calibration(1);
    else if (name == "below_minus")         case_calibration(1);
    else if (name == "stop_low")            case_stopped_clock(0.21, 0.21);
    else if (name == "stop_rails")          case_stopped_clock(1.2, 0.0);
    else if (name == "stop_rails_reversed") case_stopped_clock(0.0, 1.2);
    else if (name == "late_ck312")          case_calibration(0);
    else if (name == "no_ck312")            case_failure(1, "timeout");
    else if (name == "gearbox")             case_gearbox();
    else if (name == "prbs7")               case_pattern(1);
    else if (name == "prbs15")              case_pattern(2);
    else if (name == "alternate")           case_pattern(3);
    else if (name == "registers")           case_registers();
    else if (name == "pre_step")            case_pre_step();
    else if (name == "pre_held")            case_pre_held();
    else if (name == "pre_plusarg")         case_pre_plusarg();
    else if (name == "pre_plusarg_start")   case_pre_plusarg_start();
    else if (name == "pre_parameter")       case_pre_parameter();
    else if (name == "swing_codes")         case_swing_codes();
    else if (name == "swing_held")          case_swing_held();
    else if (name == "swing_plusarg")       case_swing_plusarg();
    else if (name == "swing_parameter")     case_swing_parameter();
    else $fatal(1, "logic_tb: unknown case %s", name);

    finish_case();
  end

  task automatic finish_case;
    $display("checks = %0d", checks);
    $display("failed_checks = %0d", failed_checks);
    $display("assertions = %0d", model.assertion_failures);
    $display("end of case");
    $finish;
  endtask

  // A case that waits on a clock that never comes ends here
  always @(posedge clk_word)
    if (cycle == WATCHDOG) begin
      check(0, $sformatf("case ended within %0d clk_word cycles", WATCHDOG));
      finish_case();
    end

endmodule

// ----------------------------------------------------------------------------
// tx_logic.sv    transmitter lane logic top
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_logic #(
  parameter logic [1:0]  PATTERN       = 2'd0,
  parameter logic [3:0]  POST          = 4'd10,
  parameter logic [2:0]  PRE           = 3'd0,
  parameter logic [3:0]  SWING         = 4'd11,
  parameter logic [5:0]  DCC_SETTING   = 6'd32,
  parameter logic        MANUAL        = 1'b0,
  parameter logic        SKIP_CAL      = 1'b0,
  parameter logic        AUTOSTART     = 1'b0,
  parameter logic        ENABLES_ON    = 1'b0,
  parameter logic [15:0] T_SETTLE      = 16'd320,
  parameter logic [15:0] T_CAL         = 16'd8192,
  parameter logic [15:0] T_CLK         = 16'd64,
  parameter logic [5:0]  OFFSET_MAX    = 6'd8,
  parameter logic [7:0]  SER_RST_DELAY = 8'd4
) (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [15:0] word16,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  input  logic        ck312,
  output logic [7:0]  word8,
  output logic        ser_rst,
  output logic        en_clk,
  output logic        en_drv,
  output logic        en_pre,

  output logic [4:0]  dcc,
  output logic        dcc_half,
  output logic [3:0]  post,
  output logic [2:0]  pre,
  output logic [3:0]  swing,
  output logic        det_clk,
  output logic        det_swap,
  input  logic        det_out,

  output logic        ready,
  output logic        dcc_fail,
  output logic        timeout
);

  logic        rst_word_n;
  logic        rst312_n;
  logic        start;
  logic [1:0]  pattern;
  logic [1:0]  pattern312;
  logic        skip_cal;
  logic [5:0]  setting;
  logic [15:0] t_settle;
  logic [15:0] t_cal;
  logic [15:0] t_clk;
  logic [5:0]  offset_max;
  logic        busy;
  logic [3:0]  state;
  logic        clock_clear;
  logic        clock_running;
  logic        cal_run;
  logic        cal_active;
  logic        cal_done;
  logic        cal_fail;
  logic [5:0]  cal_setting;
  logic [5:0]  trip_a;
  logic [5:0]  trip_b;
  logic [7:0]  fifo_data;
  logic        pre_write;
  logic [2:0]  pre_data;
  logic        swing_write;
  logic [3:0]  swing_data;

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------
  // The ck312 domain is reset by ser_rst, which rst_n sets asynchronously and
  // which stops ck312. Its registers reset without a ck312 edge, so word8 is
  // known before ck312 has ever run. ser_rst also gives a reset edge after
  // time 0 in simulation, where an edge of rst_n at time 0 can be missed.
  tx_reset_sync word_reset (
    .clk    (clk_word),
    .arst_n (rst_n),
    .rst_n  (rst_word_n)
  );

  tx_reset_sync ck312_reset (
    .clk    (ck312),
    .arst_n (!ser_rst),
    .rst_n  (rst312_n)
  );

  // ---------------------------------------------------------------------------
  // Registers and sequencer
  // ---------------------------------------------------------------------------
  tx_regs #(
    .PATTERN     (PATTERN),
    .POST        (POST),
    .DCC_SETTING (DCC_SETTING),
    .MANUAL      (MANUAL),
    .SKIP_CAL    (SKIP_CAL),
    .T_SETTLE    (T_SETTLE),
    .T_CAL       (T_CAL),
    .T_CLK       (T_CLK),
    .OFFSET_MAX  (OFFSET_MAX)
  ) regs (
    .clk         (clk_word),
    .rst_n       (rst_word_n),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .start       (start),
    .pattern     (pattern),
    .skip_cal    (skip_cal),
    .post        (post),
    .pre_write   (pre_write),
    .pre_data    (pre_data),
    .swing_write (swing_write),
    .swing_data  (swing_data),
    .setting     (setting),
    .t_settle    (t_settle),
    .t_cal       (t_cal),
    .t_clk       (t_clk),
    .offset_max  (offset_max),
    .ready       (ready),
    .busy        (busy),
    .dcc_fail    (dcc_fail),
    .timeout     (timeout),
    .state       (state),
    .pre         (pre),
    .swing       (swing),
    .trip_a      (trip_a),
    .trip_b      (trip_b),
    .cal_active  (cal_active),
    .cal_setting (cal_setting)
  );

  assign dcc      = setting[5:1];
  assign dcc_half = setting[0];

  tx_sequencer #(
    .AUTOSTART     (AUTOSTART),
    .ENABLES_ON    (ENABLES_ON),
    .SER_RST_DELAY (SER_RST_DELAY),
    .PRE           (PRE),
    .SWING         (SWING)
  ) sequencer (
    .clk           (clk_word),
    .rst_n         (rst_word_n),
    .start         (start),
    .skip_cal      (skip_cal),
    .t_clk         (t_clk),
    .t_cal         (t_cal),
    .clock_running (clock_running),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .pre_write     (pre_write),
    .pre_data      (pre_data),
    .swing_write   (swing_write),
    .swing_data    (swing_data),
    .en_clk        (en_clk),
    .ser_rst       (ser_rst),
    .en_drv        (en_drv),
    .pre           (pre),
    .en_pre        (en_pre),
    .swing         (swing),
    .ready         (ready),
    .busy          (busy),
    .dcc_fail      (dcc_fail),
    .timeout       (timeout),
    .clock_clear   (clock_clear),
    .cal_run       (cal_run),
    .state         (state)
  );

  tx_clock_detect clock_detect (
    .ck312    (ck312),
    .rst312_n (rst312_n),
    .clk_word (clk_word),
    .rst_n    (rst_word_n),
    .clear    (clock_clear),
    .running  (clock_running)
  );

  // ---------------------------------------------------------------------------
  // Duty loop
  // ---------------------------------------------------------------------------
  tx_dutyloop dutyloop (
    .clk        (clk_word),
    .rst_n      (rst_word_n),
    .run        (cal_run),
    .t_settle   (t_settle),
    .offset_max (offset_max),
    .det_out    (det_out),
    .det_clk    (det_clk),
    .det_swap   (det_swap),
    .active     (cal_active),
    .setting    (cal_setting),
    .trip_a     (trip_a),
    .trip_b     (trip_b),
    .done       (cal_done),
    .fail       (cal_fail)
  );

  // ---------------------------------------------------------------------------
  // Data path
  // ---------------------------------------------------------------------------
  tx_gearbox gearbox (
    .clk_word (clk_word),
    .rst_n    (rst_word_n),
    .enable   (clock_running),
    .word16   (word16),
    .ck312    (ck312),
    .rst312_n (rst312_n),
    .data     (fifo_data)
  );

  // The two pattern bits are synchronised apart, so a change of pattern can
  // show one word of a third pattern.
  tx_bit_sync #(.WIDTH(2)) pattern_sync (
    .clk   (ck312),
    .rst_n (rst312_n),
    .d     (pattern),
    .q     (pattern312)
  );

  tx_pattern pattern_source (
    .ck312   (ck312),
    .rst_n   (rst312_n),
    .pattern (pattern312),
    .data    (fifo_data),
    .word8   (word8)
  );

endmodule

// ----------------------------------------------------------------------------
// tx_regs.sv    APB registers and codes in use
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_regs #(
  parameter logic [1:0]  PATTERN     = 2'd0,
  parameter logic [3:0]  POST        = 4'd10,
  parameter logic [5:0]  DCC_SETTING = 6'd32,
  parameter logic        MANUAL      = 1'b0,
  parameter logic        SKIP_CAL    = 1'b0,
  parameter logic [15:0] T_SETTLE    = 16'd320,
  parameter logic [15:0] T_CAL       = 16'd8192,
  parameter logic [15:0] T_CLK       = 16'd64,
  parameter logic [5:0]  OFFSET_MAX  = 6'd8
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  output logic        start,
  output logic [1:0]  pattern,
  output logic        skip_cal,
  output logic [3:0]  post,
  output logic        pre_write,
  output logic [2:0]  pre_data,
  output logic        swing_write,
  output logic [3:0]  swing_data,
  output logic [5:0]  setting,
  output logic [15:0] t_settle,
  output logic [15:0] t_cal,
  output logic [15:0] t_clk,
  output logic [5:0]  offset_max,

  input  logic        ready,
  input  logic        busy,
  input  logic        dcc_fail,
  input  logic        timeout,
  input  logic [3:0]  state,
  input  logic [2:0]  pre,
  input  logic [3:0]  swing,
  input  logic [5:0]  trip_a,
  input  logic [5:0]  trip_b,
  input  logic        cal_active,
  input  logic [5:0]  cal_setting
);

  localparam logic [5:0] ADDRESS_CTRL       = 6'h00;
  localparam logic [5:0] ADDRESS_CODES      = 6'h04;
  localparam logic [5:0] ADDRESS_STATUS     = 6'h08;
  localparam logic [5:0] ADDRESS_TRIPS      = 6'h0C;
  localparam logic [5:0] ADDRESS_T_SETTLE   = 6'h10;
  localparam logic [5:0] ADDRESS_T_CAL      = 6'h14;
  localparam logic [5:0] ADDRESS_T_CLK      = 6'h18;
  localparam logic [5:0] ADDRESS_OFFSET_MAX = 6'h1C;
  localparam logic [5:0] ADDRESS_SWING      = 6'h20;

  // ---------------------------------------------------------------------------
  // Reset values
  // ---------------------------------------------------------------------------
`ifdef SYNTHESIS
  localparam logic [1:0]  pattern_init     = PATTERN;
  localparam logic [3:0]  post_init        = POST;
  localparam logic [5:0]  setting_init     = DCC_SETTING;
  localparam logic        manual_init      = MANUAL;
  localparam logic        skip_cal_init    = SKIP_CAL;
  localparam logic [15:0] t_settle_init    = T_SETTLE;
  localparam logic [15:0] t_cal_init       = T_CAL;
  localparam logic [15:0] t_clk_init       = T_CLK;
  localparam logic [5:0]  offset_max_init  = OFFSET_MAX;
`else
  logic [1:0]  pattern_init     = PATTERN;
  logic [3:0]  post_init        = POST;
  logic [5:0]  setting_init     = DCC_SETTING;
  logic        manual_init      = MANUAL;
  logic        skip_cal_init    = SKIP_CAL;
  logic [15:0] t_settle_init    = T_SETTLE;
  logic [15:0] t_cal_init       = T_CAL;
  logic [15:0] t_clk_init       = T_CLK;
  logic [5:0]  offset_max_init  = OFFSET_MAX;
  logic [15:0] plusarg;

  initial begin
    if ($value$plusargs("pattern=%d", plusarg))     pattern_init    = plusarg[1:0];
    if ($value$plusargs("post=%d", plusarg))        post_init       = plusarg[3:0];
    if ($value$plusargs("dcc_setting=%d", plusarg)) setting_init    = plusarg[5:0];
    if ($value$plusargs("manual=%d", plusarg))      manual_init     = plusarg[0];
    if ($value$plusargs("skip_cal=%d", plusarg))    skip_cal_init   = plusarg[0];
    if ($value$plusargs("t_settle=%d", plusarg))    t_settle_init   = plusarg[15:0];
    if ($value$plusargs("t_cal=%d", plusarg))       t_cal_init      = plusarg[15:0];
    if ($value$plusargs("t_clk=%d", plusarg))       t_clk_init      = plusarg[15:0];
    if ($value$plusargs("offset_max=%d", plusarg))  offset_max_init = plusarg[5:0];
  end
`endif

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------
  logic write;
  logic manual;

  assign write     = psel && penable && pwrite;
  assign pready    = 1'b1;
  assign pre_write = write && paddr == ADDRESS_CODES && manual;
  assign pre_data  = pwdata[12:10];

  // SWING is written in any mode, since no loop of the logic owns it
  assign swing_write = write && paddr == ADDRESS_SWING;
  assign swing_data  = pwdata[3:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start      <= 1'b0;
      pattern    <= pattern_init;
      skip_cal   <= skip_cal_init;
      manual     <= manual_init;
      post       <= post_init;
      setting    <= setting_init;
      t_settle   <= t_settle_init;
      t_cal      <= t_cal_init;
      t_clk      <= t_clk_init;
      offset_max <= offset_max_init;
    end else begin
      start <= write && paddr == ADDRESS_CTRL && pwdata[0];

      if (write) begin
        case (paddr)
          ADDRESS_CTRL: begin
            pattern  <= pwdata[2:1];
            skip_cal <= pwdata[3];
            manual   <= pwdata[4];
          end
          ADDRESS_T_SETTLE:   t_settle   <= pwdata;
          ADDRESS_T_CAL:      t_cal      <= pwdata;
          ADDRESS_T_CLK:      t_clk      <= pwdata;
          ADDRESS_OFFSET_MAX: offset_max <= pwdata[5:0];
          default: ;
        endcase
      end

      // The duty loop owns the setting while it runs. CODES writes count only
      // in manual mode.
      if (cal_active)
        setting <= cal_setting;
      else if (write && paddr == ADDRESS_CODES && manual)
        setting <= pwdata[9:4];

      if (write && paddr == ADDRESS_CODES && manual)
        post <= pwdata[3:0];
    end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------
  // prdata is loaded in the setup phase and held through the access phase.
  // CODES and SWING read the pre and swing codes in use, which lag a write
  // made with en_drv high.
  logic [15:0] read_value;

  always_comb
    case (paddr)
      ADDRESS_CTRL:       read_value = {11'd0, manual, skip_cal, pattern, 1'b0};
      ADDRESS_CODES:      read_value = {3'd0, pre, setting, post};
      ADDRESS_STATUS:     read_value = {8'd0, state, timeout, dcc_fail, busy, ready};
      ADDRESS_TRIPS:      read_value = {4'd0, trip_b, trip_a};
      ADDRESS_T_SETTLE:   read_value = t_settle;
      ADDRESS_T_CAL:      read_value = t_cal;
      ADDRESS_T_CLK:      read_value = t_clk;
      ADDRESS_OFFSET_MAX: read_value = {10'd0, offset_max};
      ADDRESS_SWING:      read_value = {12'd0, swing};
      default:            read_value = 16'd0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      prdata <= 16'd0;
    else if (psel && !penable && !pwrite)
      prdata <= read_value;

endmodule

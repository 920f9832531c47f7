// ----------------------------------------------------------------------------
// tx_sequencer.sv    bring-up sequence with time-outs
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_sequencer #(
  parameter logic       AUTOSTART     = 1'b0,
  parameter logic       ENABLES_ON    = 1'b0,
  parameter logic [7:0] SER_RST_DELAY = 8'd4,
  parameter logic [7:0] DRV_SETTLE    = 8'd16,
  parameter logic [2:0] PRE           = 3'd0,
  parameter logic [3:0] SWING         = 4'd11
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        skip_cal,
  input  logic [15:0] t_clk,
  input  logic [15:0] t_cal,
  input  logic        clock_running,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        pre_write,
  input  logic [2:0]  pre_data,
  input  logic        swing_write,
  input  logic [3:0]  swing_data,
  output logic        en_clk,
  output logic        ser_rst,
  output logic        en_drv,
  output logic [2:0]  pre,
  output logic        en_pre,
  output logic [3:0]  swing,
  output logic        ready,
  output logic        busy,
  output logic        dcc_fail,
  output logic        timeout,
  output logic        clock_clear,
  output logic        cal_run,
  output logic [3:0]  state
);

  localparam logic [3:0] IDLE         = 4'd0;
  localparam logic [3:0] CLOCK_ON     = 4'd1;
  localparam logic [3:0] CLOCK_WAIT   = 4'd2;
  localparam logic [3:0] CALIBRATE    = 4'd3;
  localparam logic [3:0] RUNNING      = 4'd4;
  localparam logic [3:0] CAL_FAILED   = 4'd5;
  localparam logic [3:0] TIMED_OUT    = 4'd6;
  localparam logic [3:0] DRIVE_ON     = 4'd7;

  // ---------------------------------------------------------------------------
  // Reset values
  // ---------------------------------------------------------------------------
`ifdef SYNTHESIS
  localparam logic       autostart_init     = AUTOSTART;
  localparam logic       enables_on_init    = ENABLES_ON;
  localparam logic [7:0] ser_rst_delay_init = SER_RST_DELAY;
  localparam logic [2:0] pre_init           = PRE;
  localparam logic [3:0] swing_init         = SWING;
`else
  logic       autostart_init     = AUTOSTART;
  logic       enables_on_init    = ENABLES_ON;
  logic [7:0] ser_rst_delay_init = SER_RST_DELAY;
  logic [2:0] pre_init           = PRE;
  logic [3:0] swing_init         = SWING;
  logic [7:0] plusarg;

  initial begin
    if ($value$plusargs("autostart=%d", plusarg))     autostart_init     = plusarg[0];
    if ($value$plusargs("enables_on=%d", plusarg))    enables_on_init    = plusarg[0];
    if ($value$plusargs("ser_rst_delay=%d", plusarg)) ser_rst_delay_init = plusarg[7:0];
    if ($value$plusargs("pre=%d", plusarg))           pre_init           = plusarg[2:0];
    if ($value$plusargs("swing=%d", plusarg))         swing_init         = plusarg[3:0];
  end
`endif

  // ---------------------------------------------------------------------------
  // State machine
  // ---------------------------------------------------------------------------
  logic        pending;
  logic [15:0] count;
  logic [15:0] count_next;
  logic        go;
  logic [2:0]  pre_held;
  logic [2:0]  pre_next;
  logic        pre_on;
  logic [3:0]  swing_held;

  assign count_next = count + 16'd1;
  assign go         = start || pending;
  assign pre_next   = en_drv ? pre : pre_held;
  assign pre_on     = pre_next != 3'd0;

  // With ENABLES_ON the clock buffer and the driver are on through reset, so a
  // lane starts at its operating point. The sequence then runs from CLOCK_ON
  // as after a start, and en_drv falls only for a calibration.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= enables_on_init ? CLOCK_ON : IDLE;
      pending  <= autostart_init && !enables_on_init;
      count    <= 16'd0;
      en_clk   <= enables_on_init;
      ser_rst  <= 1'b1;
      en_drv   <= enables_on_init;
      en_pre   <= enables_on_init && pre_init != 3'd0;
      ready    <= 1'b0;
      dcc_fail <= 1'b0;
      timeout  <= 1'b0;
    end else begin
      count <= count_next;

      case (state)
        IDLE, RUNNING, CAL_FAILED, TIMED_OUT:
          if (go) begin
            state    <= CLOCK_ON;
            pending  <= 1'b0;
            count    <= 16'd0;
            en_clk   <= 1'b1;
            ser_rst  <= 1'b1;
            en_drv   <= 1'b0;
            en_pre   <= 1'b0;
            ready    <= 1'b0;
            dcc_fail <= 1'b0;
            timeout  <= 1'b0;
          end

        CLOCK_ON:
          if (count_next >= {8'd0, ser_rst_delay_init}) begin
            state   <= CLOCK_WAIT;
            count   <= 16'd0;
            ser_rst <= 1'b0;
          end

        // ck312 runs only once the serialiser leaves reset
        CLOCK_WAIT:
          if (clock_running) begin
            count <= 16'd0;
            if (skip_cal) begin
              state  <= DRIVE_ON;
              en_drv <= 1'b1;
              en_pre <= pre_on;
            end else begin
              state  <= CALIBRATE;
              en_drv <= 1'b0;
              en_pre <= 1'b0;
            end
          end else if (count_next >= t_clk) begin
            state   <= TIMED_OUT;
            timeout <= 1'b1;
          end

        CALIBRATE:
          if (cal_done) begin
            if (cal_fail) begin
              state    <= CAL_FAILED;
              dcc_fail <= 1'b1;
            end else begin
              state  <= DRIVE_ON;
              count  <= 16'd0;
              en_drv <= 1'b1;
              en_pre <= pre_on;
            end
          end else if (count_next >= t_cal) begin
            state   <= TIMED_OUT;
            timeout <= 1'b1;
          end

        // The driver's tails take tens of ns to reach their current after
        // en_drv, so ready waits for them.
        DRIVE_ON:
          if (count_next >= {8'd0, DRV_SETTLE}) begin
            state <= RUNNING;
            ready <= 1'b1;
          end

        default: state <= IDLE;
      endcase
    end

  // ---------------------------------------------------------------------------
  // Pre-cursor code
  // ---------------------------------------------------------------------------
  // Switching the pre tap steps the vsrc load by about 0.7 mA, so a new pre
  // code is held while en_drv is high and taken once en_drv is low. en_pre
  // is set with en_drv above from the code the two will run with, so it
  // changes only with en_drv and never on a code change.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pre_held <= pre_init;
      pre      <= pre_init;
    end else begin
      if (pre_write)
        pre_held <= pre_data;
      pre <= pre_next;
    end

  // ---------------------------------------------------------------------------
  // Swing code
  // ---------------------------------------------------------------------------
  // A swing change moves the driver's three tail mirrors and the pre-drivers'
  // bias together and is not hitless, so a new code is held and taken as the
  // pre code is.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      swing_held <= swing_init;
      swing      <= swing_init;
    end else begin
      if (swing_write)
        swing_held <= swing_data;
      if (!en_drv)
        swing <= swing_held;
    end

  assign busy        = (state == CLOCK_ON) || (state == CLOCK_WAIT) || (state == CALIBRATE) ||
                       (state == DRIVE_ON);
  assign clock_clear = (state == IDLE) || (state == CLOCK_ON);
  assign cal_run     = (state == CALIBRATE);

endmodule

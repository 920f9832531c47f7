// ----------------------------------------------------------------------------
// tx_sequencer.sv    bring-up sequence with time-outs
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_sequencer #(
  parameter logic       AUTOSTART     = 1'b0,
  parameter logic       ENABLES_ON    = 1'b0,
  parameter logic [7:0] SER_RST_DELAY = 8'd4,
  parameter logic [7:0] DRV_SETTLE    = 8'd16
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
  output logic        en_clk,
  output logic        ser_rst,
  output logic        en_drv,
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
`else
  logic       autostart_init     = AUTOSTART;
  logic       enables_on_init    = ENABLES_ON;
  logic [7:0] ser_rst_delay_init = SER_RST_DELAY;
  logic [7:0] plusarg;

  initial begin
    if ($value$plusargs("autostart=%d", plusarg))     autostart_init     = plusarg[0];
    if ($value$plusargs("enables_on=%d", plusarg))    enables_on_init    = plusarg[0];
    if ($value$plusargs("ser_rst_delay=%d", plusarg)) ser_rst_delay_init = plusarg[7:0];
  end
`endif

  // ---------------------------------------------------------------------------
  // State machine
  // ---------------------------------------------------------------------------
  logic        pending;
  logic [15:0] count;
  logic [15:0] count_next;
  logic        go;

  assign count_next = count + 16'd1;
  assign go         = start || pending;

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
            end else begin
              state  <= CALIBRATE;
              en_drv <= 1'b0;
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

  assign busy        = (state == CLOCK_ON) || (state == CLOCK_WAIT) || (state == CALIBRATE) ||
                       (state == DRIVE_ON);
  assign clock_clear = (state == IDLE) || (state == CLOCK_ON);
  assign cal_run     = (state == CALIBRATE);

endmodule

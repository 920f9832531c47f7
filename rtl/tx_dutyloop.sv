// ----------------------------------------------------------------------------
// tx_dutyloop.sv    chopped duty-cycle search on the DCC setting
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_dutyloop (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [15:0] t_settle,
  input  logic [5:0]  offset_max,
  input  logic        det_out,
  output logic        det_clk,
  output logic        det_swap,
  output logic        active,
  output logic [5:0]  setting,
  output logic [5:0]  trip_a,
  output logic [5:0]  trip_b,
  output logic        done,
  output logic        fail
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] SAMPLE = 3'd2;
  localparam logic [2:0] FINISH = 3'd3;
  localparam logic [2:0] DONE   = 3'd4;

  localparam logic [5:0] MIDDLE = 6'd32;
  localparam logic [5:0] TOP    = 6'd63;

  // det_out is read four clk_word edges after the det_clk rising edge, which
  // gives the detector one det_clk period before the synchroniser samples it.
  localparam logic [1:0] SAMPLE_LAST = 2'd3;

  logic [2:0]  state;
  logic [2:0]  bit_index;
  logic [5:0]  accepted;
  logic [16:0] wait_count;
  logic [1:0]  sample_count;
  logic        decision;

  tx_bit_sync decision_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (det_out),
    .q     (decision)
  );

  // ---------------------------------------------------------------------------
  // Decision and result
  // ---------------------------------------------------------------------------
  // Swap A keeps a trial bit on det_out = 0 and swap B on det_out = 1, so each
  // trip is the last setting on the low side of the sign change.
  logic       keep;
  logic [5:0] accepted_next;
  logic [6:0] trip_sum;
  logic [5:0] final_setting;
  logic [5:0] trip_distance;
  logic       trip_at_end;

  assign keep          = (decision == det_swap);
  assign accepted_next = keep ? setting : accepted;
  assign trip_sum      = {1'b0, trip_a} + {1'b0, trip_b} + 7'd1;
  assign final_setting = 6'(trip_sum >> 1);
  assign trip_distance = (trip_a > trip_b) ? trip_a - trip_b : trip_b - trip_a;
  assign trip_at_end   = (trip_a == 6'd0) || (trip_a == TOP) || (trip_b == 6'd0) || (trip_b == TOP);

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      bit_index    <= 3'd5;
      accepted     <= 6'd0;
      setting      <= MIDDLE;
      wait_count   <= 17'd0;
      sample_count <= 2'd0;
      det_clk      <= 1'b0;
      det_swap     <= 1'b0;
      trip_a       <= 6'd0;
      trip_b       <= 6'd0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else if (!run) begin
      state    <= IDLE;
      det_clk  <= 1'b0;
      det_swap <= 1'b0;
      done     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state      <= SETTLE;
          bit_index  <= 3'd5;
          accepted   <= 6'd0;
          setting    <= MIDDLE;
          wait_count <= 17'd0;
          det_swap   <= 1'b0;
          trip_a     <= 6'd0;
          trip_b     <= 6'd0;
          fail       <= 1'b0;
        end

        // The strobe rises on the edge that leaves SETTLE, at least T_SETTLE
        // cycles after the setting reached the clock buffer.
        SETTLE: begin
          det_clk <= !det_clk;
          if (wait_count <= {1'b0, t_settle})
            wait_count <= wait_count + 17'd1;
          else if (!det_clk) begin
            state        <= SAMPLE;
            sample_count <= 2'd0;
          end
        end

        SAMPLE: begin
          det_clk      <= !det_clk;
          sample_count <= sample_count + 2'd1;
          if (sample_count == SAMPLE_LAST) begin
            state      <= SETTLE;
            wait_count <= 17'd0;
            if (bit_index != 3'd0) begin
              accepted  <= accepted_next;
              setting   <= accepted_next | (6'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end else if (!det_swap) begin
              trip_a    <= accepted_next;
              accepted  <= 6'd0;
              setting   <= MIDDLE;
              bit_index <= 3'd5;
              det_swap  <= 1'b1;
            end else begin
              trip_b  <= accepted_next;
              state   <= FINISH;
              det_clk <= 1'b0;
            end
          end
        end

        FINISH: begin
          state    <= DONE;
          setting  <= final_setting;
          det_swap <= 1'b0;
          done     <= 1'b1;
          fail     <= trip_at_end || (trip_distance > offset_max);
        end

        default: ;
      endcase
    end

  assign active = (state != IDLE);

endmodule

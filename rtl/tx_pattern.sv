// ----------------------------------------------------------------------------
// tx_pattern.sv    PRBS7, PRBS15 and 1010 word source
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_pattern (
  input  logic       ck312,
  input  logic       rst_n,
  input  logic [1:0] pattern,
  input  logic [7:0] data,
  output logic [7:0] word8
);

  localparam logic [1:0]  PATTERN_DATA   = 2'd0;
  localparam logic [1:0]  PATTERN_PRBS7  = 2'd1;
  localparam logic [1:0]  PATTERN_PRBS15 = 2'd2;
  localparam logic [6:0]  SEED7          = 7'h7F;
  localparam logic [14:0] SEED15         = 15'h7FFF;
  localparam logic [7:0]  ALTERNATE      = 8'h55;

  logic [6:0]  prbs7;
  logic [14:0] prbs15;
  logic [6:0]  prbs7_next;
  logic [14:0] prbs15_next;
  logic [7:0]  prbs7_bits;
  logic [7:0]  prbs15_bits;

  // ---------------------------------------------------------------------------
  // Eight LFSR steps, first bit in bit 0
  // ---------------------------------------------------------------------------
  function automatic logic [14:0] prbs7_step(input logic [6:0] state);
    logic [6:0] next;
    logic [7:0] bits;
    next = state;
    for (int i = 0; i < 8; i++) begin
      bits[i] = next[6] ^ next[5];
      next    = {next[5:0], bits[i]};
    end
    return {next, bits};
  endfunction

  function automatic logic [22:0] prbs15_step(input logic [14:0] state);
    logic [14:0] next;
    logic [7:0]  bits;
    next = state;
    for (int i = 0; i < 8; i++) begin
      bits[i] = next[14] ^ next[13];
      next    = {next[13:0], bits[i]};
    end
    return {next, bits};
  endfunction

  assign {prbs7_next, prbs7_bits}   = prbs7_step(prbs7);
  assign {prbs15_next, prbs15_bits} = prbs15_step(prbs15);

  // ---------------------------------------------------------------------------
  // Output word
  // ---------------------------------------------------------------------------
  // A generator holds its state while another pattern is selected, so the
  // first word after reset starts from the seed.
  always_ff @(posedge ck312 or negedge rst_n)
    if (!rst_n) begin
      prbs7  <= SEED7;
      prbs15 <= SEED15;
      word8  <= ALTERNATE;
    end else begin
      case (pattern)
        PATTERN_DATA: word8 <= data;
        PATTERN_PRBS7: begin
          word8 <= prbs7_bits;
          prbs7 <= prbs7_next;
        end
        PATTERN_PRBS15: begin
          word8  <= prbs15_bits;
          prbs15 <= prbs15_next;
        end
        default: word8 <= ALTERNATE;
      endcase
    end

endmodule

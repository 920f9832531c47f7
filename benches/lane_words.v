// ----------------------------------------------------------------------------
// lane_words.v    bench word source, preamble then PRBS7 words
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module lane_words #(
  parameter integer PREAMBLE = 6
) (
  input  wire       ck312,
  output reg  [7:0] word
);

  reg [6:0] state = 7'h7f;
  reg [7:0] next;
  reg       feedback;
  integer   count = 0;
  integer   bit_index;

  initial word = 8'h55;

  // bits leave LSB first, so bit 0 of each word is the earliest PRBS bit
  always @(posedge ck312) begin
    if (count < PREAMBLE) begin
      word  <= 8'h55;
      count <= count + 1;
    end else begin
      for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
        feedback        = state[6] ^ state[5];
        state           = {state[5:0], feedback};
        next[bit_index] = feedback;
      end
      word <= next;
    end
  end

endmodule

// ----------------------------------------------------------------------------
// lane_words_tb.v    first four words of the bench word source
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module lane_words_tb;

  reg        ck312 = 1'b0;
  wire [7:0] word;
  integer    count;

  lane_words #(.PREAMBLE(0)) source (.ck312(ck312), .word(word));

  initial begin
    for (count = 0; count < 4; count = count + 1) begin
      #100 ck312 = 1'b1;
      #100 ck312 = 1'b0;
      $display("%b", word);
    end
  end

endmodule

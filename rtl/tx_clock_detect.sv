// ----------------------------------------------------------------------------
// tx_clock_detect.sv    ck312 activity seen from clk_word
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_clock_detect (
  input  logic ck312,
  input  logic rst312_n,
  input  logic clk_word,
  input  logic rst_n,
  input  logic clear,
  output logic running
);

  // ---------------------------------------------------------------------------
  // ck312 divider
  // ---------------------------------------------------------------------------
  // Bit 2 toggles every four ck312 cycles (two clk_word cycles). A ck312/2
  // toggle would have the clk_word period and could alias to a constant.
  logic [2:0] divider;

  always_ff @(posedge ck312 or negedge rst312_n)
    if (!rst312_n) divider <= 3'd0;
    else           divider <= divider + 3'd1;

  // ---------------------------------------------------------------------------
  // Edge count in clk_word
  // ---------------------------------------------------------------------------
  logic       level;
  logic       previous;
  logic [1:0] edges;

  tx_bit_sync level_sync (
    .clk   (clk_word),
    .rst_n (rst_n),
    .d     (divider[2]),
    .q     (level)
  );

  // Three edges are needed because the divider's own reset can produce one
  // edge without ck312 running.
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      previous <= 1'b0;
      edges    <= 2'd0;
    end else begin
      previous <= level;
      if (clear)
        edges <= 2'd0;
      else if (level != previous && edges != 2'd3)
        edges <= edges + 2'd1;
    end

  assign running = (edges == 2'd3);

endmodule

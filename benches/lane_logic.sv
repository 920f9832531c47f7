// ----------------------------------------------------------------------------
// lane_logic.sv    tx_logic on pin vectors for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module lane_logic #(
  parameter logic [1:0] PATTERN     = 2'd1,
  parameter logic [3:0] POST        = 4'd10,
  parameter logic [2:0] PRE         = 3'd0,
  parameter logic [3:0] SWING       = 4'd11,
  parameter logic [5:0] DCC_SETTING = 6'd32,
  parameter logic       MANUAL      = 1'b1,
  parameter logic       SKIP_CAL    = 1'b1,
  parameter logic       AUTOSTART   = 1'b1,
  parameter logic       ENABLES_ON  = 1'b0,
  parameter logic [7:0] SER_RST_DELAY = 8'd4
) (
  input  logic [3:0]  pins_in,
  output logic [29:0] pins_out,
  output logic [3:0]  swing_out
);

  // d_cosim hands the first net of a vector to its most significant bit, so
  // the deck lists the nets in the order of these concatenations.

  // ---- inputs
  logic clk_word;
  logic rst_n;
  logic ck312;
  logic det_out;

  assign {clk_word, rst_n, ck312, det_out} = pins_in;

  // ---- outputs
  logic [7:0]  word8;
  logic        ser_rst;
  logic        en_clk;
  logic        en_drv;
  logic        en_pre;
  logic [4:0]  dcc;
  logic        dcc_half;
  logic [3:0]  post;
  logic [2:0]  pre;
  logic [3:0]  swing;
  logic        det_clk;
  logic        det_swap;
  logic        ready;
  logic        dcc_fail;
  logic        timeout;

  // d_cosim with Icarus stalls on a vector wider than 32 bits, so the swing
  // code has a vector of its own
  assign pins_out  = {word8, ser_rst, en_clk, en_drv, en_pre, dcc, dcc_half, post, pre,
                      det_clk, det_swap, ready, dcc_fail, timeout};
  assign swing_out = swing;

  // ---- logic, APB idle and host word unused
  logic [15:0] prdata;
  logic        pready;

  tx_logic #(
    .PATTERN     (PATTERN),
    .POST        (POST),
    .PRE         (PRE),
    .SWING       (SWING),
    .DCC_SETTING (DCC_SETTING),
    .MANUAL      (MANUAL),
    .SKIP_CAL    (SKIP_CAL),
    .AUTOSTART   (AUTOSTART),
    .ENABLES_ON  (ENABLES_ON),
    .SER_RST_DELAY (SER_RST_DELAY)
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

endmodule

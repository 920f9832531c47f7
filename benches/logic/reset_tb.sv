// ----------------------------------------------------------------------------
// reset_tb.sv    tx_logic outputs checked for x, z and reset codes
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module reset_tb;

  // The run after release outlasts T_CLK, so a sequence started by
  // +autostart=1 ends in its time-out with ck312 still stopped.
  localparam int PERIOD       = 6400;
  localparam int RESET_CHECKS = 16;
  localparam int RUN_CHECKS   = 96;
  localparam int PORTS        = 17;
  localparam int VALUES       = 3;

  logic        clk_word = 1'b0;
`ifdef LEVEL_RESET
  // Low from before time 0, as a co-simulation can start it, so no process
  // sees a falling edge of rst_n
  logic        rst_n    = 1'b0;
`else
  logic        rst_n;
`endif
  logic        ck312    = 1'b0;
  logic [15:0] word16   = 16'hA5C3;
  logic        psel     = 1'b0;
  logic        penable  = 1'b0;
  logic        pwrite   = 1'b0;
  logic [5:0]  paddr    = 6'd0;
  logic [15:0] pwdata   = 16'd0;
  logic        det_out  = 1'b0;

  wire  [15:0] prdata;
  wire         pready;
  wire  [7:0]  word8;
  wire         ser_rst;
  wire         en_clk;
  wire         en_drv;
  wire         en_pre;
  wire  [4:0]  dcc;
  wire         dcc_half;
  wire  [3:0]  post;
  wire  [2:0]  pre;
  wire  [3:0]  swing;
  wire         det_clk;
  wire         det_swap;
  wire         ready;
  wire         dcc_fail;
  wire         timeout;

  tx_logic dut (.*);

  // A second copy with SWING set, whose swing alone is checked
  wire [3:0] parameter_swing;

  tx_logic #(.SWING(4'd4)) parameter_dut (
    .clk_word (clk_word),
    .rst_n    (rst_n),
    .word16   (word16),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (),
    .pready   (),
    .ck312    (ck312),
    .word8    (),
    .ser_rst  (),
    .en_clk   (),
    .en_drv   (),
    .en_pre   (),
    .dcc      (),
    .dcc_half (),
    .post     (),
    .pre      (),
    .swing    (parameter_swing),
    .det_clk  (),
    .det_swap (),
    .det_out  (det_out),
    .ready    (),
    .dcc_fail (),
    .timeout  ()
  );

  always #(PERIOD / 2) clk_word = !clk_word;

  // ---------------------------------------------------------------------------
  // Unknown bits, gathered over every check
  // ---------------------------------------------------------------------------
  logic [15:0] unknown [PORTS];
  int          checks = 0;

  function automatic logic [15:0] unknown_bits(input logic [15:0] value, input int width);
    logic [15:0] bits;
    bits = 16'd0;
    for (int i = 0; i < width; i++)
      bits[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
    return bits;
  endfunction

  function automatic string port_name(input int index);
    case (index)
      0:       return "word8";
      1:       return "ser_rst";
      2:       return "en_clk";
      3:       return "en_drv";
      4:       return "dcc";
      5:       return "dcc_half";
      6:       return "post";
      7:       return "det_clk";
      8:       return "det_swap";
      9:       return "prdata";
      10:      return "pready";
      11:      return "ready";
      12:      return "dcc_fail";
      13:      return "timeout";
      14:      return "en_pre";
      15:      return "pre";
      default: return "swing";
    endcase
  endfunction

  task automatic check_outputs();
    unknown[0]  |= unknown_bits({8'd0, word8}, 8);
    unknown[1]  |= unknown_bits({15'd0, ser_rst}, 1);
    unknown[2]  |= unknown_bits({15'd0, en_clk}, 1);
    unknown[3]  |= unknown_bits({15'd0, en_drv}, 1);
    unknown[4]  |= unknown_bits({11'd0, dcc}, 5);
    unknown[5]  |= unknown_bits({15'd0, dcc_half}, 1);
    unknown[6]  |= unknown_bits({12'd0, post}, 4);
    unknown[7]  |= unknown_bits({15'd0, det_clk}, 1);
    unknown[8]  |= unknown_bits({15'd0, det_swap}, 1);
    unknown[9]  |= unknown_bits(prdata, 16);
    unknown[10] |= unknown_bits({15'd0, pready}, 1);
    unknown[11] |= unknown_bits({15'd0, ready}, 1);
    unknown[12] |= unknown_bits({15'd0, dcc_fail}, 1);
    unknown[13] |= unknown_bits({15'd0, timeout}, 1);
    unknown[14] |= unknown_bits({15'd0, en_pre}, 1);
    unknown[15] |= unknown_bits({13'd0, pre}, 3);
    unknown[16] |= unknown_bits({12'd0, swing}, 4);
    check_values();
    checks++;
  endtask

  // ---------------------------------------------------------------------------
  // Reset values
  // ---------------------------------------------------------------------------
  // Nothing writes a register, so the swing code stays at its reset value
  // throughout: SWING by default, or +swing=N in every copy of the logic.
  localparam logic [5:0] ADDRESS_SWING = 6'h20;

  logic [3:0] expected_swing           = 4'd11;
  logic [3:0] expected_parameter_swing = 4'd4;
  logic       wrong [VALUES];
  int         plusarg;

  initial begin
    for (int value = 0; value < VALUES; value++)
      wrong[value] = 1'b0;
    if ($value$plusargs("swing=%d", plusarg)) begin
      expected_swing           = plusarg[3:0];
      expected_parameter_swing = plusarg[3:0];
    end
  end

  function automatic string value_name(input int index);
    case (index)
      0:       return "swing";
      1:       return "parameter_swing";
      default: return "swing_read";
    endcase
  endfunction

  task automatic check_values();
    if (swing !== expected_swing)                     wrong[0] = 1'b1;
    if (parameter_swing !== expected_parameter_swing) wrong[1] = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Register reads after release
  // ---------------------------------------------------------------------------
  task automatic read_register(input logic [5:0] address);
    @(negedge clk_word);
    psel  = 1'b1;
    paddr = address;
    @(negedge clk_word);
    penable = 1'b1;
    check_outputs();
    if (address == ADDRESS_SWING && prdata !== {12'd0, expected_swing})
      wrong[2] = 1'b1;
    @(negedge clk_word);
    psel    = 1'b0;
    penable = 1'b0;
    check_outputs();
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // ck312 stays at 0 throughout, as it does in the lane until the serialiser
  // leaves reset.
  int total;

  initial begin
    for (int port = 0; port < PORTS; port++)
      unknown[port] = 16'd0;
    // Without an edge of rst_n the simulator first resets the clk_word
    // registers on a clk_word edge, so the level build checks from there on.
`ifndef LEVEL_RESET
    rst_n = 1'b0;
    #1;
    check_outputs();
`endif
    repeat (RESET_CHECKS - 1) begin
      @(negedge clk_word);
      check_outputs();
    end

    @(negedge clk_word);
    rst_n = 1'b1;
    repeat (RUN_CHECKS) begin
      @(negedge clk_word);
      check_outputs();
    end

    for (int address = 0; address < 64; address += 4)
      read_register(address[5:0]);

    total = 0;
    for (int port = 0; port < PORTS; port++)
      for (int i = 0; i < 16; i++)
        if (unknown[port][i]) begin
          total++;
          $display("unknown: %s[%0d]", port_name(port), i);
        end
    $display("unknown_outputs = %0d", total);

    total = 0;
    for (int value = 0; value < VALUES; value++)
      if (wrong[value]) begin
        total++;
        $display("wrong: %s", value_name(value));
      end
    $display("wrong_values = %0d", total);
    $display("reset_checks = %0d", checks);
    $finish;
  end

endmodule

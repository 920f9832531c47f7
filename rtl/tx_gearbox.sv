// ----------------------------------------------------------------------------
// tx_gearbox.sv    16:8 gearbox, asynchronous FIFO with Gray pointers
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_gearbox (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] word16,
  input  logic        ck312,
  input  logic        rst312_n,
  output logic [7:0]  data
);

  localparam int          ADDRESS_BITS = 3;
  localparam int          DEPTH        = 1 << ADDRESS_BITS;
  localparam int          POINTER_BITS = ADDRESS_BITS + 1;
  localparam logic [7:0]  IDLE_WORD    = 8'h55;

  // The read side starts three entries behind the write side, which keeps the
  // fill away from both empty and full for any phase of the locked clocks.
  localparam logic [POINTER_BITS-1:0] PRIME_FILL = 3;

  typedef logic [POINTER_BITS-1:0] pointer_t;

  function automatic pointer_t to_gray(input pointer_t binary);
    return binary ^ (binary >> 1);
  endfunction

  function automatic pointer_t to_binary(input pointer_t gray);
    pointer_t binary;
    binary[POINTER_BITS-1] = gray[POINTER_BITS-1];
    for (int i = POINTER_BITS - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  logic [15:0] entries [DEPTH];

  pointer_t write_binary;
  pointer_t write_gray;
  pointer_t write_gray_seen;
  pointer_t read_binary;
  pointer_t read_gray;
  pointer_t read_gray_seen;

  // ---------------------------------------------------------------------------
  // Write side (clk_word)
  // ---------------------------------------------------------------------------
  pointer_t write_fill;
  logic     full;

  assign write_fill = write_binary - to_binary(read_gray_seen);
  assign full       = (write_fill == pointer_t'(DEPTH));

  tx_bit_sync #(.WIDTH(POINTER_BITS)) read_pointer_sync (
    .clk   (clk_word),
    .rst_n (rst_n),
    .d     (read_gray),
    .q     (read_gray_seen)
  );

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      write_binary <= '0;
      write_gray   <= '0;
    end else if (!enable) begin
      write_binary <= '0;
      write_gray   <= '0;
    end else if (!full) begin
      write_binary <= write_binary + 1'b1;
      write_gray   <= to_gray(write_binary + 1'b1);
    end

  always_ff @(posedge clk_word)
    if (enable && !full)
      entries[write_binary[ADDRESS_BITS-1:0]] <= word16;

  // ---------------------------------------------------------------------------
  // Read side (ck312), low byte then high byte
  // ---------------------------------------------------------------------------
  pointer_t read_fill;
  logic     primed;
  logic     high_byte;

  assign read_fill = to_binary(write_gray_seen) - read_binary;

  tx_bit_sync #(.WIDTH(POINTER_BITS)) write_pointer_sync (
    .clk   (ck312),
    .rst_n (rst312_n),
    .d     (write_gray),
    .q     (write_gray_seen)
  );

  always_ff @(posedge ck312 or negedge rst312_n)
    if (!rst312_n) begin
      read_binary <= '0;
      read_gray   <= '0;
      primed      <= 1'b0;
      high_byte   <= 1'b0;
      data        <= IDLE_WORD;
    end else if (!primed) begin
      primed    <= (read_fill >= PRIME_FILL);
      high_byte <= 1'b0;
      data      <= IDLE_WORD;
    end else if (!high_byte) begin
      if (read_fill == '0) begin
        primed <= 1'b0;
        data   <= IDLE_WORD;
      end else begin
        high_byte <= 1'b1;
        data      <= entries[read_binary[ADDRESS_BITS-1:0]][7:0];
      end
    end else begin
      high_byte   <= 1'b0;
      data        <= entries[read_binary[ADDRESS_BITS-1:0]][15:8];
      read_binary <= read_binary + 1'b1;
      read_gray   <= to_gray(read_binary + 1'b1);
    end

endmodule

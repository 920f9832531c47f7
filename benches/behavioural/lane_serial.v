// ----------------------------------------------------------------------------
// lane_serial.v    behavioural 8:1 serialiser of the lane
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module lane_serial (
  input  wire       ck,
  input  wire       rst,
  input  wire [7:0] word,
  output reg        ck312,
  output reg        serial
);

  reg [1:0] divide = 2'd0;
  reg [7:0] shift  = 8'd0;
  reg [7:0] loaded = 8'd0;
  reg [2:0] slot   = 3'd0;

  initial begin
    ck312  = 1'b0;
    serial = 1'b0;
  end

  // ck312 is ck divided by four; the word is taken on its falling edge
  always @(posedge ck or posedge rst) begin
    if (rst) begin
      divide <= 2'd0;
      ck312  <= 1'b0;
    end else begin
      divide <= divide + 2'd1;
      ck312  <= (divide == 2'd3) || (divide == 2'd0);
    end
  end

  // the bench word source sits inside, because one ngspice run holds one VVP
  wire [7:0] source_word;

  lane_words #(.PREAMBLE(6)) source (.ck312(ck312), .word(source_word));

  always @(negedge ck312) loaded <= source_word;

  // one bit on each clock edge, LSB first, from the word loaded last
  always @(posedge ck or negedge ck) begin
    if (rst) begin
      slot   <= 3'd0;
      serial <= 1'b0;
    end else begin
      if (slot == 3'd0) shift = loaded;
      serial <= shift[slot];
      slot   <= slot + 3'd1;
    end
  end

endmodule

// ----------------------------------------------------------------------------
// apb_host.sv    APB master tasks for the model benches
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module apb_host (
  input  wire        clk,
  output reg         psel,
  output reg         penable,
  output reg         pwrite,
  output reg  [5:0]  paddr,
  output reg  [15:0] pwdata,
  input  wire [15:0] prdata
);

  initial begin
    psel    = 0;
    penable = 0;
    pwrite  = 0;
    paddr   = 0;
    pwdata  = 0;
  end

  // Bus changes just after the rising edge, away from the logic's sampling
  task automatic write(input [5:0] address, input [15:0] data);
    @(posedge clk) #100;
    psel    = 1;
    pwrite  = 1;
    paddr   = address;
    pwdata  = data;
    @(posedge clk) #100;
    penable = 1;
    @(posedge clk) #100;
    psel    = 0;
    penable = 0;
    pwrite  = 0;
  endtask

  task automatic read(input [5:0] address, output [15:0] data);
    @(posedge clk) #100;
    psel    = 1;
    pwrite  = 0;
    paddr   = address;
    @(posedge clk) #100;
    penable = 1;
    @(posedge clk);
    data    = prdata;
    #100;
    psel    = 0;
    penable = 0;
  endtask

endmodule

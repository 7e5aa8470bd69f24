// APB master of the logic bench: single transfers on pclk.
`timescale 1ps/1fs
module apb_master (
  input  logic        pclk,
  output logic [7:0]  paddr,
  output logic        psel,
  output logic        penable,
  output logic        pwrite,
  output logic [31:0] pwdata,
  input  logic [31:0] prdata,
  input  logic        pready,
  input  logic        pslverr
);

  int errors = 0;                         // transfers answered with pslverr

  initial begin
    paddr   = '0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    pwdata  = '0;
  end

  // Signals change 1 ps after the pclk edge, so the slave samples them on the next one.
  task automatic transfer(input logic write, input logic [7:0] address, input logic [31:0] data,
                          output logic [31:0] read_data);
    @(posedge pclk);
    #1;
    paddr   = address;
    pwrite  = write;
    pwdata  = data;
    psel    = 1'b1;
    penable = 1'b0;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    do @(posedge pclk); while (pready !== 1'b1);
    read_data = prdata;
    if (pslverr !== 1'b0) errors++;
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic write(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] ignored;
    transfer(1'b1, address, data, ignored);
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] data);
    transfer(1'b0, address, 32'd0, data);
  endtask

endmodule

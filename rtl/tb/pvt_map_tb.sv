// Applies thermometer reads from a file to pvt_map and prints the code after each.
`timescale 1ns/1ps
module pvt_map_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        capture = 1'b0;
  logic [15:0] therm = '0;
  logic [3:0]  seg;
  logic        seg_valid;
  logic [15:0] reads [0:255];
  int          count;
  string       path;

  pvt_map dut (.*);

  always #2 clk = ~clk;

  initial begin
    if (!$value$plusargs("reads=%d", count) || !$value$plusargs("file=%s", path))
      $fatal(1, "pvt_map_tb needs +reads=N and +file=PATH");
    $readmemh(path, reads, 0, count - 1);

    @(negedge clk);
    $display("reset seg=%0d valid=%0d", seg, seg_valid);
    rst_n = 1'b1;

    for (int i = 0; i < count; i++) begin
      @(negedge clk);
      therm = reads[i];
      capture = 1'b1;
      @(negedge clk);
      capture = 1'b0;
      $display("read %0d seg=%0d valid=%0d", i, seg, seg_valid);
    end
    $finish;
  end

endmodule

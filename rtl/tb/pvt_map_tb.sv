// Applies detector reads from a file to pvt_map, one every two clocks, and prints the codes.
`timescale 1ns/1ps
module pvt_map_tb;

  localparam int MAX_READS = 16384;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        capture = 1'b0;
  logic        direct = 1'b0;
  logic [15:0] therm = '0;
  logic        rail_high = 1'b0;
  logic [3:0]  up;
  logic [3:0]  down;
  logic [4:0]  last_count;
  logic        last_rail;
  logic [17:0] reads [0:MAX_READS-1];   // bit 17 raises direct with the read, bit 16 is rail_high
  logic [3:0]  first_up;
  logic [3:0]  first_down;
  int          count;
  string       path;

  pvt_map dut (.*);

  always #2 clk = ~clk;

  initial begin
    if (!$value$plusargs("reads=%d", count) || !$value$plusargs("file=%s", path))
      $fatal(1, "pvt_map_tb needs +reads=N and +file=PATH");
    if (count < 1 || count > MAX_READS)
      $fatal(1, "pvt_map_tb takes 1 to %0d reads, got %0d", MAX_READS, count);
    $readmemh(path, reads, 0, count - 1);

    @(negedge clk);
    $display("reset code=%0d/%0d", up, down);
    rst_n = 1'b1;

    // A read is captured on one edge and the codes printed after it and after the next edge,
    // so the OR cycle of a code change shows as the first of the two.
    for (int i = 0; i < count; i++) begin
      {direct, rail_high, therm} = reads[i];
      capture = 1'b1;
      @(negedge clk);
      capture = 1'b0;
      direct = 1'b0;
      first_up = up;
      first_down = down;
      @(negedge clk);
      $display("read %0d count=%0d rail=%0d code=%0d/%0d then=%0d/%0d", i, last_count, last_rail, first_up,
               first_down, up, down);
    end
    $display("done %0d reads", count);
    $finish;
  end

endmodule

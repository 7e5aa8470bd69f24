// Carries a quasi-static bus into another clock domain.
module bsl_sync #(
  parameter int          WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  // Two flops a bit, then the bus is taken only when two samples in a row agree, so a word caught
  // while its bits resolve on different edges is never passed on.
  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] sampled;
  logic [WIDTH-1:0] previous;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta     <= RESET;
      sampled  <= RESET;
      previous <= RESET;
      q        <= RESET;
    end else begin
      meta     <= d;
      sampled  <= meta;
      previous <= sampled;
      if (sampled == previous) q <= previous;
    end
  end

endmodule

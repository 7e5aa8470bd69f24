// Tells the pclk domain whether the RX word clock is running.
module clock_detect #(
  parameter int PRESENT_EDGES = 4,   // toggles seen in a row before the clock counts as present
  parameter int STOP_CYCLES   = 12   // pclk cycles without a toggle before it counts as stopped
) (
  input  logic wclk,                 // rx_wclk
  input  logic wclk_rst_n,
  input  logic pclk,
  input  logic prst_n,
  output logic present
);

  // TOGGLE SOURCE
  // The toggle flips every four word clocks (32 ns at 125 MHz), so pclk can sample it from about
  // 20 MHz upwards without aliasing it away.
  logic [1:0] divide;
  logic       toggle;

  always_ff @(posedge wclk or negedge wclk_rst_n)
    if (!wclk_rst_n) begin
      divide <= '0;
      toggle <= 1'b0;
    end else begin
      divide <= divide + 2'd1;
      if (divide == 2'd3) toggle <= ~toggle;
    end

  // SYNCHRONISER
  logic [2:0] sampled;
  logic       flipped;

  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) sampled <= '0;
    else         sampled <= {sampled[1:0], toggle};

  assign flipped = sampled[2] ^ sampled[1];

  // PRESENCE
  logic [7:0] quiet;                 // pclk cycles since the last toggle
  logic [3:0] edges;

  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      quiet   <= '0;
      edges   <= '0;
      present <= 1'b0;
    end else if (flipped) begin
      quiet <= '0;
      if (!present) begin
        if (edges == 4'(PRESENT_EDGES - 1)) present <= 1'b1;
        else                                edges   <= edges + 4'd1;
      end
    end else if (quiet == 8'(STOP_CYCLES - 1)) begin
      edges   <= '0;
      present <= 1'b0;
    end else begin
      quiet <= quiet + 8'd1;
    end

endmodule

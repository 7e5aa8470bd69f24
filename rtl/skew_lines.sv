// Decodes the rx_skew setting to the 25 trim lines of clkrx.
module skew_lines (
  input  logic        clk,        // rx_wclk
  input  logic        hold_rst_n, // the lines follow the setting, so only its reset clears them
  input  logic [6:0]  setting,
  output logic [24:0] lines
);

  // DECODE
  // Lines 0 and 1 carry the two low bits, then one segment of four units for every four settings.
  logic [22:0] segment_on;
  logic [4:0]  segments;

  assign segments = setting[6:2];

  always_comb
    for (int k = 0; k < 23; k++) segment_on[k] = (5'(k) < segments);

  // Registered so that clkrx never sees the decode settle.
  always_ff @(posedge clk or negedge hold_rst_n)
    if (!hold_rst_n) lines <= '0;
    else             lines <= {segment_on, setting[1:0]};

endmodule

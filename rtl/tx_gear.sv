// Word clock divider and 16:8 gear of the TX pins.
module tx_gear (
  input  logic                clk,        // tx_clk
  input  logic                rst_n,
  input  logic [7:0][15:0]    word,       // held from one word edge to the next
  output logic                wclk,       // tx_clk / 2
  output logic                word_edge,  // the coming clk edge raises wclk
  output logic [7:0][7:0]     ser_d
);

  // DIVIDER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) wclk <= 1'b0;
    else        wclk <= ~wclk;
  end

  assign word_edge = ~wclk;

  // GEAR
  // A word loaded on a word edge leaves as its low byte from the next edge and its high byte from
  // the word edge after.
  for (genvar pin = 0; pin < 8; pin++) begin : gen_pin
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) ser_d[pin] <= '0;
      else        ser_d[pin] <= word_edge ? word[pin][15:8] : word[pin][7:0];
    end
  end

endmodule

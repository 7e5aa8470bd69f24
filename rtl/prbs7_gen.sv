// PRBS7 source for one pin, sixteen bits a word.
module prbs7_gen #(
  parameter logic [6:0] SEED = 7'h01
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,    // word is taken on this edge
  output logic [15:0] word        // bit 0 is sent first
);

  logic [6:0]  state;
  logic [6:0]  next_state;
  logic [22:0] sequence_bits;     // bit 7 + n is the n-th bit sent, bits 0 to 6 the register

  // NEXT SIXTEEN BITS
  // The register holds the last bit sent in state[0], so x[n] = x[n-7] ^ x[n-6] is
  // state[6] ^ state[5] when shifting.
  for (genvar k = 0; k < 7; k++) begin : gen_history
    assign sequence_bits[k] = state[6 - k];
  end

  for (genvar n = 7; n < 23; n++) begin : gen_bits
    assign sequence_bits[n] = sequence_bits[n - 7] ^ sequence_bits[n - 6];
  end

  for (genvar k = 0; k < 7; k++) begin : gen_next
    assign next_state[k] = sequence_bits[22 - k];
  end

  assign word = sequence_bits[22:7];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       state <= SEED;
    else if (advance) state <= next_state;
  end

endmodule

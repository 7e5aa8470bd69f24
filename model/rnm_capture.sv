`timescale 1ps/1fs

// Real-number model of rxcap: even decisions through a flop, odd ones through a latch and a flop.
module rnm_capture (
  input  logic rx_clk,
  input  logic even_in,
  input  logic odd_in,
  output logic q_even,       // decision of the previous rising edge
  output logic q_odd         // decision of the falling edge before that
);

  logic odd_held = 1'b0;

  initial begin
    q_even = 1'b0;
    q_odd  = 1'b0;
  end

  // The latch is open while rx_clk is high, so an odd decision that lands after the next rising edge still
  // reaches the flop one cycle later.
  always @(rx_clk or odd_in)
    if (rx_clk) odd_held <= odd_in;

  always_ff @(posedge rx_clk) begin
    q_even <= even_in;
    q_odd  <= odd_held;
  end

endmodule

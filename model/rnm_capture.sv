`timescale 1ps/1fs

// Real-number model of the rxcap stages of one direction: even decisions through a flop, odd ones through a
// latch and a flop.
module rnm_capture #(parameter int PINS = 8) (
  input  logic            rx_clk,
  input  logic [PINS-1:0] even_in,
  input  logic [PINS-1:0] odd_in,
  output logic [PINS-1:0] q_even,  // decisions of the previous rising edge
  output logic [PINS-1:0] q_odd    // decisions of the falling edge before that
);

  logic [PINS-1:0] odd_held = '0;

  initial begin
    q_even = '0;
    q_odd  = '0;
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

`timescale 1ps/1fs
`include "params.svh"

// Real-number model of the eight ser8to1 serialisers and the forwarded clock's mux on one die.
// verilator lint_off ZERODLY
module rnm_serialiser #(parameter int CORNER = 0) (
  input  logic            pll_clk,
  input  logic            rst_n,
  output logic            ld_clk,
  input  logic [7:0][7:0] d,        // [pin][bit], bit 0 first
  input  logic            mux_en,
  output logic [7:0]      dout,     // each driver's din
  output logic            clock_din // the clock driver's din
);

  localparam real LD_CLK_DELAY_PS = 100.0;  // ld_clk after pll_clk, as tx_clk in bench detector

  // DIVIDER
  // Released by rst_n, ld_clk rises on the second pll_clk rising edge and then every fourth.
  logic [2:0] count;

  initial ld_clk = 1'b0;

  always @(posedge pll_clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= '0;
      ld_clk <= #(LD_CLK_DELAY_PS) 1'b0;
    end else begin
      count <= (count == 3'd5) ? 3'd2 : count + 3'd1;
      if (count == 3'd1 || count == 3'd5) ld_clk <= #(LD_CLK_DELAY_PS) 1'b1;
      if (count == 3'd3) ld_clk <= #(LD_CLK_DELAY_PS) 1'b0;
    end
  end

  // LOAD
  // Each word is taken on ld_clk falling and its bits are placed on a fixed grid after the latency. A slot holds
  // the bit parity in its top bit, so that every boundary changes it.
  logic [8:0] slot = '0;

  function logic [8:0] slot_of(input logic [63:0] word, input int bit_index);
    slot_of[8] = bit_index[0];
    for (int pin = 0; pin < 8; pin++) slot_of[pin] = word[8 * pin + bit_index];
  endfunction

  real latency_ps;

  initial latency_ps = rnm_params::ser_latency_ps(CORNER);

  // Each word runs in a forked process of its own, because the latency is longer than a word and Verilator
  // keeps a single pending value for each intra-assignment delay.
  task automatic send(input logic [63:0] word);
    #(latency_ps);
    for (int k = 0; k < 8; k++) begin
      if (k > 0) #(rnm_params::UI_PS);
      slot <= slot_of(word, k);
    end
  endtask

  always begin
    @(negedge ld_clk);
    fork
      send(d);
    join_none
  end

  // PARKING
  // The output latch follows mux_en during the low clock phase, so the pads park after a low phase and
  // restart the same way. The clock pin rises mid even bit and falls mid odd bit, so it parks low.
  logic gate = 1'b0;

  always @(negedge pll_clk or negedge rst_n)
    if (!rst_n) gate <= 1'b0;
    else        gate <= mux_en;

  initial begin
    dout      = '0;
    clock_din = 1'b0;
  end

  always @(slot) begin
    dout <= gate ? slot[7:0] : 8'h00;
    if (!slot[8] && gate) clock_din <= #(rnm_params::UI_PS / 2) 1'b1;
    if (slot[8])          clock_din <= #(rnm_params::UI_PS / 2) 1'b0;
  end

endmodule

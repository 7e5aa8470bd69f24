`timescale 1ps/1fs
`include "params.svh"

// Real-number model of one clock sampler (clksampler) on the far clock pad, deciding its level against vref.
// verilator lint_off ZERODLY
module rnm_edge_sampler #(
  parameter int RX_CORNER = 0,
  parameter int SEED      = 1
) (
  input  logic       clk,          // rx_clk for the even sampler, its complement for the odd one
  input  real        v_mv,         // clock pad level at the decision, from the pad model
  input  real        vref_mv,
  input  logic [5:0] trim,
  input  real        noise_mv,
  input  real        sigma_mv,     // offset sigma, read at each decision
  output logic       strobe,       // toggles to ask the pad model for v_mv
  output logic       q
);

  localparam real AHEAD_PS    = 0.01;
  localparam real NOISE_REACH = 10.0;

  // OFFSET
  // One unit normal for the offset, fixed for the run, then the noise from the same seed.
  int  seed;
  int  draws;
  real unit;

  initial begin
    seed  = SEED;
    unit  = $dist_normal(seed, 0, 1000000) / 1.0e6;
    draws = seed;
  end

  real decision_ps;
  real to_q_ps;

  initial begin
    decision_ps = rnm_params::decision_ps(RX_CORNER);
    to_q_ps     = rnm_params::clk_to_q_ps(RX_CORNER);
  end

  // Pad-side bank (trim[5] high) lowers the threshold, the reference-side bank raises it.
  function real threshold_mv(input logic [5:0] code);
    real correction;
    if (code[5]) correction = rnm_params::edge_trim_mv(RX_CORNER, 1, int'(code[4:0]));
    else correction = -rnm_params::edge_trim_mv(RX_CORNER, 0, int'(code[4:0]));
    return rnm_params::edge_offset_mv(RX_CORNER) + sigma_mv * unit - correction;
  endfunction

  // DECISION
  real  level_mv;
  real  margin_mv;
  logic decided;

  initial begin
    strobe = 1'b0;
    q      = 1'b0;
  end

  always @(posedge clk) begin
    #(decision_ps - AHEAD_PS) strobe = ~strobe;
    #(AHEAD_PS);
    level_mv  = v_mv;
    margin_mv = level_mv - vref_mv - threshold_mv(trim);
    if (noise_mv != 0.0 && margin_mv < NOISE_REACH * noise_mv && margin_mv > -NOISE_REACH * noise_mv) begin
      seed      = draws;
      level_mv += noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
      draws     = seed;
      margin_mv = level_mv - vref_mv - threshold_mv(trim);
    end
    decided = margin_mv > 0.0;
    q <= #(to_q_ps - decision_ps) decided;
  end

endmodule

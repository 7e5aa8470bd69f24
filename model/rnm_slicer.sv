`timescale 1ps/1fs
`include "params.svh"

// Real-number model of one slicer with its trim banks: a decision on the far-end level against vref.
// verilator lint_off ZERODLY
module rnm_slicer #(parameter int RX_CORNER = 0, parameter int SEED = 1) (
  input  logic       clk,          // rx_clk for an even slicer, its complement for an odd one
  input  real        v_mv,         // far-end level at the decision, from the channel model
  input  real        vref_mv,
  input  logic       cal,          // input tied to vref
  input  logic [5:0] trim,
  input  real        inject_mv,
  input  real        noise_mv,
  output logic       strobe,       // toggles to ask the channel for v_mv
  output logic       q
);

  localparam real AHEAD_PS = 0.01;  // the channel answers this long before the decision

  // OFFSET
  // The own offset is one draw about the corner's offset, fixed for the run.
  int  seed = SEED;
  real own_mv;

  initial own_mv = rnm_params::slicer_offset_mv(RX_CORNER) + rnm_params::SLICER_SIGMA_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;

  real lsb_mv;
  real lower_mv;
  real raise_mv;
  real decision_ps;
  real to_q_ps;

  initial begin
    lsb_mv      = rnm_params::trim_lsb_mv(RX_CORNER);
    lower_mv    = rnm_params::trim_lower_mv(RX_CORNER);
    raise_mv    = rnm_params::trim_raise_mv(RX_CORNER);
    decision_ps = rnm_params::decision_ps(RX_CORNER);
    to_q_ps     = rnm_params::clk_to_q_ps(RX_CORNER);
  end

  // Pad-side bank (trim[5] high) lowers the threshold, the reference-side bank raises it, each limited to its range.
  function real correction_mv(input logic [5:0] code);
    real size;
    size = code[4:0] * lsb_mv;
    if (code[5]) return (size < lower_mv) ? size : lower_mv;
    return -((size < raise_mv) ? size : raise_mv);
  endfunction

  function real threshold_mv(input logic [5:0] code, input real inject);
    return own_mv + inject - correction_mv(code);
  endfunction

  // DECISION
  real level_mv;

  initial begin
    strobe = 1'b0;
    q      = 1'b0;
  end

  // A level more than NOISE_REACH sigmas from the threshold can't be turned by the noise, so no draw is
  // made for it. This keeps the draws off the wide-open bits, where they cost the most simulation time.
  localparam real NOISE_REACH = 10.0;

  real        margin_mv;
  bit         threshold_known = 1'b0;  // threshold kept for the last trim and injection
  logic [5:0] trim_used;
  real        inject_used;
  real        threshold_used;

  always @(posedge clk) begin
    #(decision_ps - AHEAD_PS) strobe = ~strobe;
    #(AHEAD_PS);
    if (!threshold_known || trim !== trim_used || inject_mv != inject_used) begin
      threshold_known = 1'b1;
      trim_used       = trim;
      inject_used     = inject_mv;
      threshold_used  = threshold_mv(trim, inject_mv);
    end
    level_mv  = cal ? vref_mv : v_mv;
    margin_mv = level_mv - vref_mv - threshold_used;
    if (noise_mv != 0.0 && margin_mv < NOISE_REACH * noise_mv && margin_mv > -NOISE_REACH * noise_mv) begin
      level_mv += noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
      margin_mv = level_mv - vref_mv - threshold_used;
    end
    q <= #(to_q_ps - decision_ps) (margin_mv > 0.0);
  end

endmodule

`timescale 1ps/1fs
`include "params.svh"

// Real-number model of the eight slicers of one direction that fire on the same clock edge, each with its
// trim banks: a decision on the far-end level against vref.
// verilator lint_off ZERODLY
module rnm_slicer #(
  parameter int RX_CORNER = 0,
  parameter int SEED      = 1,      // seed of the first slicer; slicer k has SEED + 2 * k
  parameter int FIRST     = 0       // 0 for the even slicers (2 * pin), 1 for the odd ones (2 * pin + 1)
) (
  input  logic             clk,        // rx_clk for the even slicers, its complement for the odd ones
  input  real              v_mv [8],   // far-end level of each pin at the decision, from the channel model
  input  real              vref_mv,
  input  logic [15:0]      cal,        // input tied to vref, slicer 2 * pin + FIRST
  input  logic [15:0][5:0] trim,
  input  real              inject_mv [16],
  input  real              noise_mv,
  input  real              sigma_mv,   // offset sigma, read at each decision
  output logic             strobe,     // toggles to ask the channel for v_mv
  output logic [7:0]       q
);

  localparam real AHEAD_PS = 0.01;  // the channel answers this long before the decision

  // A level more than NOISE_REACH sigmas from the threshold can't be turned by the noise, so no draw is
  // made for it. This keeps the draws off the wide-open bits, where they cost the most simulation time.
  localparam real NOISE_REACH = 10.0;

  // OFFSET
  // Each slicer draws one unit normal for its offset, fixed for the run, and then its noise from its own seed.
  // $dist_normal takes no array word as its seed, so each draw goes through seed. The draw is scaled by
  // sigma_mv at the decision, so a testbench may set the sigma at time 0 in any order against this initial.
  int  seeds  [8];
  int  seed;
  real unit   [8];

  initial
    for (int index = 0; index < 8; index++) begin
      seed         = SEED + 2 * index;
      unit[index]  = $dist_normal(seed, 0, 1000000) / 1.0e6;
      seeds[index] = seed;
    end

  function real own_mv(input int slicer);
    return rnm_params::slicer_offset_mv(RX_CORNER) + sigma_mv * unit[slicer];
  endfunction

  real decision_ps;
  real to_q_ps;

  initial begin
    decision_ps = rnm_params::decision_ps(RX_CORNER);
    to_q_ps     = rnm_params::clk_to_q_ps(RX_CORNER);
  end

  // Pad-side bank (trim[5] high) lowers the threshold and the reference-side bank raises it, each by its
  // measured table, which is not a straight line.
  function real correction_mv(input logic [5:0] code);
    if (code[5]) return rnm_params::trim_mv(RX_CORNER, 1, int'(code[4:0]));
    return -rnm_params::trim_mv(RX_CORNER, 0, int'(code[4:0]));
  endfunction

  function real threshold_mv(input int slicer, input logic [5:0] code, input real inject);
    return own_mv(slicer) + inject - correction_mv(code);
  endfunction

  // DECISION
  // Each threshold is kept until its trim or injection changes.
  logic [15:0][5:0] trims_seen;
  bit         known     [8];
  real        inject_used    [8];
  real        threshold_used [8];
  real        sigma_used;
  real        level_mv;
  real        margin_mv;
  logic [7:0] decided;
  int         k;
  int         slicer;

  initial begin
    strobe = 1'b0;
    q      = '0;
    for (int index = 0; index < 8; index++) known[index] = 1'b0;
  end

  always @(posedge clk) begin
    #(decision_ps - AHEAD_PS) strobe = ~strobe;
    #(AHEAD_PS);
    if (trim !== trims_seen || sigma_mv != sigma_used) begin
      trims_seen = trim;
      sigma_used = sigma_mv;
      for (k = 0; k < 8; k++) known[k] = 1'b0;
    end
    for (k = 0; k < 8; k++) begin
      slicer = 2 * k + FIRST;
      if (!known[k] || inject_mv[slicer] != inject_used[k]) begin
        known[k]          = 1'b1;
        inject_used[k]    = inject_mv[slicer];
        threshold_used[k] = threshold_mv(k, trim[slicer], inject_mv[slicer]);
      end
      level_mv  = cal[slicer] ? vref_mv : v_mv[k];
      margin_mv = level_mv - vref_mv - threshold_used[k];
      if (noise_mv != 0.0 && margin_mv < NOISE_REACH * noise_mv && margin_mv > -NOISE_REACH * noise_mv) begin
        seed      = seeds[k];
        level_mv += noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
        seeds[k]  = seed;
        margin_mv = level_mv - vref_mv - threshold_used[k];
      end
      decided[k] = margin_mv > 0.0;
    end
    q <= #(to_q_ps - decision_ps) decided;
  end

endmodule

`timescale 1ps/1fs

// Real-number model of railcmp: whether VDDQ is above a fixed share of VDD, decided on each start of the detector.
module rnm_railcmp #(
  parameter real OFFSET_MV = 0.0,   // input-referred, added to the divider's tap
  parameter real DECIDE_PS = 300.0
) (
  input  logic clk,                 // det_start
  input  real  vdd_mv,
  input  real  vddq_mv,
  output logic high
);

  localparam real RAIL_RATIO = 0.3175;   // the rhigh divider's design ratio

  initial high = 1'b0;

  always @(posedge clk) high <= #(DECIDE_PS) (vddq_mv > RAIL_RATIO * vdd_mv + OFFSET_MV);

endmodule

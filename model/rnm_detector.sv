`timescale 1ps/1fs
`include "params.svh"

// Real-number model of pvtdet: the delay-line stages passed in half a clock period, held as a thermometer.
// verilator lint_off ZERODLY
module rnm_detector #(parameter int CORNER = 0) (
  input  logic        clk,        // pll_clk
  input  logic        start,
  input  real         scale,      // multiplies the stage delay
  output logic [15:0] therm
);

  // HANDSHAKE
  // start is retimed on clk, the line is launched one edge later, and the samplers close on the first falling
  // edge after the launch. Everything resets while start is low, or unknown before the logic's reset.
  logic    retimed  = 1'b0;
  logic    launched = 1'b0;
  logic    fired    = 1'b0;
  realtime launch_time;

  always @(posedge clk or negedge start) begin
    if (start !== 1'b1) begin
      retimed  <= 1'b0;
      launched <= 1'b0;
    end else if (!fired) begin
      retimed  <= 1'b1;
      launched <= retimed;
      if (retimed && !launched) launch_time = $realtime;
    end
  end

  // COUNT
  function automatic int stages(input real window_ps, input real stage_ps);
    stages = (stage_ps > 0.0) ? $rtoi($floor(window_ps / stage_ps)) : 16;
    if (stages > 16) stages = 16;
  endfunction

  function automatic logic [15:0] thermometer(input int count);
    thermometer = '0;
    for (int k = 0; k < 16; k++) thermometer[k] = (k < count);
  endfunction

  // STROBE AND HOLD
  initial therm = '0;

  always @(negedge clk or negedge start) begin
    if (start !== 1'b1) begin
      fired <= 1'b0;
      therm <= #(rnm_params::det_hold_ps(CORNER)) '0;
    end else if (launched && !fired) begin
      fired <= 1'b1;
      therm <= #(rnm_params::det_hold_ps(CORNER))
               thermometer(stages($realtime - launch_time, rnm_params::det_stage_ps(CORNER) * scale));
    end
  end

endmodule

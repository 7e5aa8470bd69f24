`timescale 1ps/1fs
`include "params.svh"

// Real-number model of one txout: a Thevenin source whose transitions the channel model turns into far-end levels.
module rnm_driver #(parameter int CORNER = 0) (
  input  logic       din,
  input  logic [3:0] code,         // units enabled
  input  logic       en,
  output logic       driven,       // en high and at least one unit on; low floats the pad
  output real        edge_time,    // din crossing of the last transition, ps
  output logic       edge_rising,
  output logic [3:0] edge_code,    // code in force at that transition
  output int         edges,        // transitions so far
  output real        source_mv,
  output real        r_ohm,
  output real        edge_ps
);

  // THEVENIN SOURCE
  // Looked up again only when the code changes.
  logic [3:0] source_code = 4'd0;
  real        swing_mv    = 0.0;

  initial begin
    r_ohm     = 1.0e12;
    edge_ps   = 0.0;
    source_mv = 0.0;
  end

  function void follow_code();
    if (code != source_code && code != 4'd0) begin
      source_code = code;
      r_ohm       = rnm_params::ron_ohm(CORNER, rnm_params::table_code(CORNER, int'(code)));
      edge_ps     = rnm_params::edge_ps(CORNER, rnm_params::table_code(CORNER, int'(code)));
      swing_mv    = rnm_params::swing_mv(CORNER, rnm_params::table_code(CORNER, int'(code)));
    end
  endfunction

  // TRANSITIONS
  // A pad leaves the float low, so enabling with din high is a rising transition. The count moves last, in the
  // NBA region, so the channel reads a complete transition.
  initial begin
    driven      = 1'b0;
    edge_time   = 0.0;
    edge_rising = 1'b0;
    edge_code   = 4'd15;
    edges       = 0;
  end

  logic level = 1'b0;

  always @(din or en or code) begin
    if (code != source_code && code != 4'd0) follow_code();
    driven    = en && (code != 4'd0);
    source_mv = (din && driven) ? swing_mv : 0.0;
    if (!driven) begin
      level = 1'b0;
    end else if (din != level) begin
      level       = din;
      edge_time   = $realtime;
      edge_rising = din;
      edge_code   = code;
      edges      <= edges + 1;
    end
  end

endmodule

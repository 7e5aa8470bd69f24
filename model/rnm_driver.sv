`timescale 1ps/1fs
`include "params.svh"

// Real-number model of one txout: a Thevenin source whose transitions the channel model turns into far-end levels.
module rnm_driver #(parameter int CORNER = 0) (
  input  logic       din,
  input  logic [3:0] up,           // pull-up units enabled
  input  logic [3:0] down,         // pull-down units enabled
  input  logic       en,
  output logic       driven,       // en high and at least one unit on in each half; low floats the pad
  output real        edge_time,    // din crossing of the last transition, ps
  output logic       edge_rising,
  output logic [3:0] edge_code,    // code of the half that made that transition
  output logic [3:0] edge_up,      // codes in force at that transition
  output logic [3:0] edge_down,
  output int         edges,        // transitions so far
  output real        source_mv,
  output real        r_ohm,        // resistance of the half that holds the pad
  output real        rise_ps,
  output real        fall_ps
);

  // THEVENIN SOURCE
  // Each half is looked up again only when its code changes. The tables were made at equal codes, so a rise
  // and the pull-up take the up code's, and a fall and the pull-down the down code's.
  logic [3:0] source_up   = 4'd0;
  logic [3:0] source_down = 4'd0;
  real        swing_mv    = 0.0;
  real        r_up_ohm    = 1.0e12;
  real        r_down_ohm  = 1.0e12;

  initial begin
    r_ohm     = 1.0e12;
    rise_ps   = 0.0;
    fall_ps   = 0.0;
    source_mv = 0.0;
  end

  function automatic int table_of(input logic [3:0] code);
    return rnm_params::table_code(CORNER, int'(code));
  endfunction

  function void follow_codes();
    if (up != source_up && up != 4'd0) begin
      source_up = up;
      r_up_ohm  = rnm_params::ron_ohm(CORNER, table_of(up));
      rise_ps   = rnm_params::edge_ps(CORNER, table_of(up));
      swing_mv  = rnm_params::swing_mv(CORNER, table_of(up));
    end
    if (down != source_down && down != 4'd0) begin
      source_down = down;
      r_down_ohm  = rnm_params::ron_ohm(CORNER, table_of(down));
      fall_ps     = rnm_params::edge_ps(CORNER, table_of(down));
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
    edge_up     = 4'd15;
    edge_down   = 4'd15;
    edges       = 0;
  end

  logic level = 1'b0;

  always @(din or en or up or down) begin
    follow_codes();
    driven    = en && (up != 4'd0) && (down != 4'd0);
    source_mv = (din && driven) ? swing_mv : 0.0;
    r_ohm     = !driven ? 1.0e12 : din ? r_up_ohm : r_down_ohm;
    if (!driven) begin
      level = 1'b0;
    end else if (din != level) begin
      level       = din;
      edge_time   = $realtime;
      edge_rising = din;
      edge_code   = din ? up : down;
      edge_up     = up;
      edge_down   = down;
      edges      <= edges + 1;
    end
  end

endmodule

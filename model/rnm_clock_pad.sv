`timescale 1ps/1fs
`include "params.svh"

// Real-number model of the forwarded clock at the far clock pad: a straight ramp through VDDQ/2 at each crossing.
module rnm_clock_pad #(parameter int TX_CORNER = 0) (
  input  logic       clock_din,    // the clock driver's input
  input  logic       driven,
  input  logic [3:0] up,
  input  logic [3:0] down
);

  localparam int KEPT = 4;          // crossings remembered, newest last

  // RAMP
  // The clock pin is the data driver's twin, so the data pin's 20-80 percent edges give the slopes, rise from
  // the up code and fall from the down code, and the swing of the up code's own step tables gives VDDQ.
  real        rise_pad_ps = 0.0;
  real        fall_pad_ps = 0.0;
  real        swing_mv    = 0.0;
  real        rise_slope  = 0.0;     // mV a ps
  real        fall_slope  = 0.0;
  logic [3:0] ramp_up     = 4'd0;
  logic [3:0] ramp_down   = 4'd0;

  function void follow_codes();
    int table_code;
    if (up != ramp_up && up != 4'd0) begin
      ramp_up     = up;
      table_code  = rnm_params::table_code(TX_CORNER, int'(up));
      rise_pad_ps = rnm_params::clock_pad_ps(TX_CORNER, table_code);
      swing_mv    = rnm_params::swing_mv(TX_CORNER, table_code);
      rise_slope  = 0.6 * swing_mv / rnm_params::edge_ps(TX_CORNER, table_code);
    end
    if (down != ramp_down && down != 4'd0) begin
      ramp_down   = down;
      table_code  = rnm_params::table_code(TX_CORNER, int'(down));
      fall_pad_ps = rnm_params::clock_pad_ps(TX_CORNER, table_code);
      fall_slope  = 0.6 * rnm_params::swing_mv(TX_CORNER, table_code) / rnm_params::edge_ps(TX_CORNER, table_code);
    end
  endfunction

  // CROSSINGS
  real crossing [KEPT];
  bit  rising   [KEPT];
  int  count = 0;

  always @(negedge driven) count = 0;

  always @(clock_din)
    if (driven && $realtime > 0) begin
      follow_codes();
      for (int k = 0; k < KEPT - 1; k++) begin
        crossing[k] = crossing[k + 1];
        rising[k]   = rising[k + 1];
      end
      crossing[KEPT - 1] = $realtime + (clock_din ? rise_pad_ps : fall_pad_ps);
      rising[KEPT - 1]   = clock_din;
      if (count < KEPT) count++;
    end

  // LEVEL
  // The ramp of the crossing nearest in time, clipped to the rails. A pad that has not crossed sits low.
  function real level_mv(input real now);
    int  nearest;
    real level;
    if (count == 0) return 0.0;
    nearest = KEPT - 1;
    for (int k = KEPT - count; k < KEPT; k++)
      if ((now - crossing[k]) * (now - crossing[k]) < (now - crossing[nearest]) * (now - crossing[nearest]))
        nearest = k;
    level = swing_mv / 2 + (rising[nearest] ? rise_slope : -fall_slope) * (now - crossing[nearest]);
    if (level < 0.0) return 0.0;
    if (level > swing_mv) return swing_mv;
    return level;
  endfunction

endmodule

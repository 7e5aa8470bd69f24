`timescale 1ps/1fs
`include "params.svh"

// Sampling instant of the even and odd slicers against the data eye centre at the slicer input, while enabled.
module rnm_sample_watch #(parameter int TX_CORNER = 0, parameter int RX_CORNER = 0) (
  input  logic       rx_clk,
  input  real        quiet_ps,       // latest rx_clk edge less its jitter draw
  input  real        data_edge_ps,   // din crossing of the latest transition of a data pin
  input  logic [3:0] data_up,        // codes in force at that transition
  input  logic [3:0] data_down,
  input  int         data_edges,
  input  real        vref_mv,
  input  logic       enable
);

  // RESULTS
  // Read by the testbench. The worst is the largest offset either way, signed, positive late.
  real worst_even_ui;
  real worst_odd_ui;
  real last_even_ui;
  real last_odd_ui;
  int  samples;

  localparam real UI_PS = rnm_params::UI_PS;

  function real wrap_ui(input real value_ps);
    return (value_ps - UI_PS * $floor(value_ps / UI_PS + 0.5)) / UI_PS;
  endfunction

  // EYE CENTRE
  // Midway between the far-end rise and fall crossings of vref, half a UI after them. The rise is read from the
  // own step tables of the up code in force and the fall from the down code's; a fall leaves the swing.
  function real table_crossing(input int code, input bit fall);
    real level;
    real previous;
    real target;
    target = fall ? rnm_params::swing_mv(TX_CORNER, code) - vref_mv : vref_mv;
    previous = 0.0;
    for (int index = 0; index < rnm_params::TABLE_SAMPLES; index++) begin
      level = fall ? rnm_params::own_fall_mv(TX_CORNER, code, index) : rnm_params::own_rise_mv(TX_CORNER, code, index);
      if (index >= rnm_params::table_length(TX_CORNER, fall ? 1 : 0, code)) level = previous;
      if (index > 0 && previous < target && level >= target)
        return rnm_params::TABLE_GRID_PS * (index - 1 + (target - previous) / (level - previous));
      previous = level;
    end
    return -1.0;
  endfunction

  logic [3:0] centre_up = 4'd0;
  logic [3:0] centre_down = 4'd0;
  real        centre_after_ps = 0.0;   // eye centre after a din crossing

  // A table that never reaches vref gives no centre, and the edge is not counted.
  function real centre_ps(input logic [3:0] up, input logic [3:0] down);
    real rise;
    real fall;
    if (up != centre_up || down != centre_down) begin
      centre_up       = up;
      centre_down     = down;
      rise            = table_crossing(rnm_params::table_code(TX_CORNER, int'(up)), 1'b0);
      fall            = table_crossing(rnm_params::table_code(TX_CORNER, int'(down)), 1'b1);
      centre_after_ps = (rise < 0.0 || fall < 0.0) ? -1.0 : (rise + fall) / 2 + UI_PS / 2;
    end
    return centre_after_ps;
  endfunction

  // OFFSETS
  real decision_ps;
  real offset_ui;

  function void clear();
    worst_even_ui = 0.0;
    worst_odd_ui  = 0.0;
    samples       = 0;
  endfunction

  initial begin
    decision_ps   = rnm_params::decision_ps(RX_CORNER);
    worst_even_ui = 0.0;
    worst_odd_ui  = 0.0;
    last_even_ui  = 0.0;
    last_odd_ui   = 0.0;
    samples       = 0;
  end

  always @(rx_clk)
    if (enable === 1'b1 && data_edges > 0 && $realtime > 0 && centre_ps(data_up, data_down) >= 0.0) begin
      offset_ui = wrap_ui(quiet_ps + decision_ps - data_edge_ps - centre_ps(data_up, data_down));
      if (rx_clk) begin
        last_even_ui = offset_ui;
        if (offset_ui * offset_ui > worst_even_ui * worst_even_ui) worst_even_ui = offset_ui;
      end else begin
        last_odd_ui = offset_ui;
        if (offset_ui * offset_ui > worst_odd_ui * worst_odd_ui) worst_odd_ui = offset_ui;
      end
      samples++;
    end

endmodule

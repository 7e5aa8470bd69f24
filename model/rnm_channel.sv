`timescale 1ps/1fs
`include "params.svh"

// Real-number model of one interposer line's far end: step responses summed over recent transitions.
module rnm_channel #(
  parameter int TX_CORNER = 0,
  parameter bit HAS_LEFT  = 1'b1,
  parameter bit HAS_RIGHT = 1'b1
) (
  // own driver
  input  logic       driven,
  input  real        edge_time,
  input  logic       edge_rising,
  input  logic [3:0] edge_code,
  input  int         edges,
  // aggressors, pins p-1 and p+1
  input  real        left_time,
  input  logic       left_rising,
  input  logic [3:0] left_code,
  input  int         left_edges,
  input  real        right_time,
  input  logic       right_rising,
  input  logic [3:0] right_code,
  input  int         right_edges,
  // decision requests from the even and odd slicers, each a toggle
  input  logic       strobe_even,
  input  logic       strobe_odd,
  input  real        vref_mv,
  output real        v_even_mv,
  output real        v_odd_mv
);

  localparam int  DEPTH    = 16;    // transitions a span can hold at 2 Gb/s, with room
  localparam real AHEAD_PS = 0.01;  // slicers read this long after their request

  // STEP TABLES
  real own_rise     [16][rnm_params::TABLE_SAMPLES];
  real own_fall     [16][rnm_params::TABLE_SAMPLES];
  real coupled_rise [16][rnm_params::TABLE_SAMPLES];
  real coupled_fall [16][rnm_params::TABLE_SAMPLES];
  real swing        [16];

  // Each table is read up to its stored length and then holds its final value. Codes without a table of their
  // own copy the one they map to, which is always a code with a table.
  function automatic real sample_mv(input int kind, input int code, input int index);
    case (kind)
      0:       return rnm_params::own_rise_mv(TX_CORNER, code, index);
      1:       return rnm_params::own_fall_mv(TX_CORNER, code, index);
      2:       return rnm_params::coupled_rise_mv(TX_CORNER, code, index);
      default: return rnm_params::coupled_fall_mv(TX_CORNER, code, index);
    endcase
  endfunction

  task automatic load(input int code);
    for (int kind = 0; kind < 4; kind++) begin
      int  length;
      real value;
      length = rnm_params::table_length(TX_CORNER, kind, code);
      for (int index = 0; index < rnm_params::TABLE_SAMPLES; index++) begin
        if (index < length) value = sample_mv(kind, code, index);
        else if (index == length) value = sample_mv(kind, code, rnm_params::TABLE_SAMPLES);
        case (kind)
          0:       own_rise[code][index]     = value;
          1:       own_fall[code][index]     = value;
          2:       coupled_rise[code][index] = value;
          default: coupled_fall[code][index] = value;
        endcase
      end
    end
    swing[code] = rnm_params::swing_mv(TX_CORNER, code);
  endtask

  initial begin
    for (int code = 1; code < 16; code++)
      if (rnm_params::table_code(TX_CORNER, code) == code) load(code);
    for (int code = 1; code < 16; code++) begin
      int source;
      source = rnm_params::table_code(TX_CORNER, code);
      if (source != code) begin
        for (int index = 0; index < rnm_params::TABLE_SAMPLES; index++) begin
          own_rise[code][index]     = own_rise[source][index];
          own_fall[code][index]     = own_fall[source][index];
          coupled_rise[code][index] = coupled_rise[source][index];
          coupled_fall[code][index] = coupled_fall[source][index];
        end
        swing[code] = swing[source];
      end
    end
  end

  // Linear interpolation on the table grid; zero before the step and the final value after the span.
  localparam int LAST = rnm_params::TABLE_SAMPLES - 2;

  function automatic real step_mv(input int kind, input int code, input real age_ps);
    int  index;
    real share;
    if (age_ps <= 0.0) return 0.0;
    share = age_ps / rnm_params::TABLE_GRID_PS;
    index = $rtoi(share);
    if (index > LAST) begin
      index = LAST;
      share = 1.0;
    end else begin
      share = share - index;
    end
    case (kind)
      0:       return own_rise[code][index] + share * (own_rise[code][index + 1] - own_rise[code][index]);
      1:       return own_fall[code][index] + share * (own_fall[code][index + 1] - own_fall[code][index]);
      2:       return coupled_rise[code][index] + share * (coupled_rise[code][index + 1] - coupled_rise[code][index]);
      default: return coupled_fall[code][index] + share * (coupled_fall[code][index + 1] - coupled_fall[code][index]);
    endcase
  endfunction

  // TRANSITION HISTORY
  // Index 0 is the own line, 1 and 2 the aggressors. A transition that has settled leaves the ring, and the own
  // line's base level becomes the level it settled to.
  real  times  [3][DEPTH];
  logic rising [3][DEPTH];
  int   codes  [3][DEPTH];
  int   filled [3];
  real  base_mv;

  initial begin
    filled  = '{0, 0, 0};
    base_mv = 0.0;
  end

  task automatic push(input int line, input real when, input logic up, input logic [3:0] code);
    int  keep;
    real span;
    keep = 0;
    span = (line == 0) ? rnm_params::OWN_SPAN_PS : rnm_params::COUPLED_SPAN_PS;
    for (int k = 0; k < filled[line]; k++) begin
      if (when - times[line][k] < span && filled[line] - k < DEPTH) begin
        times[line][keep]  = times[line][k];
        rising[line][keep] = rising[line][k];
        codes[line][keep]  = codes[line][k];
        keep++;
      end else if (line == 0) begin
        base_mv = rising[line][k] ? swing[codes[line][k]] : 0.0;
      end
    end
    times[line][keep]  = when;
    rising[line][keep] = up;
    codes[line][keep]  = (code == 4'd0) ? 15 : int'(code);
    filled[line]       = keep + 1;
  endtask

  always @(edges) if (edges != 0) push(0, edge_time, edge_rising, edge_code);
  always @(left_edges) if (HAS_LEFT && left_edges != 0) push(1, left_time, left_rising, left_code);
  always @(right_edges) if (HAS_RIGHT && right_edges != 0) push(2, right_time, right_rising, right_code);

  // A floating pad forgets its history and starts again from low.
  always @(negedge driven) begin
    filled[0] = 0;
    base_mv   = 0.0;
  end

  // FAR-END LEVEL
  function automatic real far_mv(input real now);
    real level;
    if (!driven) return vref_mv;
    level = base_mv;
    for (int k = 0; k < filled[0]; k++)
      level += rising[0][k] ? step_mv(0, codes[0][k], now - times[0][k]) : -step_mv(1, codes[0][k], now - times[0][k]);
    for (int line = 1; line < 3; line++)
      for (int k = 0; k < filled[line]; k++)
        level += rising[line][k] ? step_mv(2, codes[line][k], now - times[line][k])
                                 : -step_mv(3, codes[line][k], now - times[line][k]);
    return level;
  endfunction

  initial begin
    v_even_mv = 0.0;
    v_odd_mv  = 0.0;
  end

  always @(strobe_even) v_even_mv = far_mv($realtime + AHEAD_PS);
  always @(strobe_odd)  v_odd_mv  = far_mv($realtime + AHEAD_PS);

endmodule

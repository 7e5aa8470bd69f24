`timescale 1ps/1fs
`include "rnm_steps.svh"

// Real-number model of the eight coupled interposer lines of one direction at their far ends: step responses
// summed over each line's recent transitions and those of its two neighbours.
module rnm_channel #(parameter int TX_CORNER = 0) (
  input  logic [7:0] driven,
  input  real        vref_mv
);

  localparam int  DEPTH        = 16;  // transitions a span can hold at 2 Gb/s, with room
  localparam int  ROOM         = 64;  // ring storage before it is packed
  localparam real UI_PS        = rnm_params::UI_PS;
  localparam real OWN_SPAN_PS  = rnm_params::OWN_SPAN_PS;
  localparam real COUPLED_SPAN_PS = rnm_params::COUPLED_SPAN_PS;
  localparam int  OWN_MASK     = (2 << rnm_steps::OWN_SLOTS) - 2;

  // TRANSITION HISTORY
  // Each line keeps its transitions in time order. A transition older than the own span has settled: it
  // leaves the ring, and the line's base level becomes the level it settled to. A neighbour's line is read
  // through the coupled span, which is shorter, so its ring holds every transition that couples. The rings
  // are pruned when they are read step by step or when they fill.
  real times  [8 * ROOM];           // line l at l * ROOM + first[l] and on
  int  codes  [8 * ROOM];           // table code
  real signs  [8 * ROOM];
  int  first  [8];
  int  filled [8];
  real base_mv [8];

  // The same rings on the bit grid: the newest transition, and bit j set for a transition j UI before it. A
  // transition off the grid, out of turn or at another pair of tables breaks the pattern until it is older
  // than the span.
  real  newest_time [8];
  logic newest_up   [8];
  int   newest_pair [8];            // slot of the rise and fall tables in the store of ring levels
  bit   started     [8];
  int   pattern     [8];
  real  broken_at   [8];
  bit   on_grid     [8];            // the line may be read as a whole through both spans
  int   key_base    [8];            // first key of the line's ring in the store of ring levels
  logic [3:0] last_up   [8];
  logic [3:0] last_down [8];
  int         last_rise [8];        // table codes of last_up and last_down
  int         last_fall [8];
  int         last_pair [8];

  initial
    for (int line = 0; line < 8; line++) begin
      first[line]       = 0;
      filled[line]      = 0;
      base_mv[line]     = 0.0;
      started[line]     = 1'b0;
      pattern[line]     = 0;
      broken_at[line]   = -1.0e30;
      on_grid[line]     = 1'b0;
      last_pair[line]   = -1;
    end

  // Drops what has settled, as seen from the newest transition.
  function void settle(input int line);
    int oldest;
    oldest = line * ROOM + first[line];
    while (filled[line] > 0 && (newest_time[line] - times[oldest] >= OWN_SPAN_PS || filled[line] > DEPTH)) begin
      base_mv[line] = (signs[oldest] > 0.0) ? rnm_steps::swing[TX_CORNER * 16 + codes[oldest]] : 0.0;
      first[line]   = first[line] + 1;
      filled[line]  = filled[line] - 1;
      oldest        = oldest + 1;
    end
  endfunction

  // A transition takes the table of the half that made it, the up code's for a rise and the down code's for a
  // fall.
  function void push(input int line, input real when, input logic up, input logic [3:0] up_code,
                     input logic [3:0] down_code);
    int  source;
    int  slot;
    int  gap;
    real since;
    if (up_code !== last_up[line] || down_code !== last_down[line] || last_pair[line] < 0) begin
      last_up[line]   = up_code;
      last_down[line] = down_code;
      last_rise[line] = rnm_steps::table_of(TX_CORNER, up_code);
      last_fall[line] = rnm_steps::table_of(TX_CORNER, down_code);
      last_pair[line] = rnm_steps::pair_of(TX_CORNER, last_rise[line], last_fall[line]);
    end
    source = up ? last_rise[line] : last_fall[line];

    // pattern on the grid
    since = when - newest_time[line];
    gap   = int'(since / UI_PS);
    if (started[line] && up != newest_up[line] && last_pair[line] == newest_pair[line] && gap > 0 &&
        since - gap * UI_PS < rnm_steps::ON_GRID_PS && gap * UI_PS - since < rnm_steps::ON_GRID_PS) begin
      pattern[line] = (gap > 8) ? 0 : ((pattern[line] | 1) << gap) & OWN_MASK;
    end else begin
      pattern[line] = 0;
      if (started[line] || !up) broken_at[line] = when;
    end

    // ring
    if (first[line] + filled[line] >= ROOM) begin
      settle(line);
      for (int k = 0; k < filled[line]; k++) begin
        times[line * ROOM + k] = times[line * ROOM + first[line] + k];
        codes[line * ROOM + k] = codes[line * ROOM + first[line] + k];
        signs[line * ROOM + k] = signs[line * ROOM + first[line] + k];
      end
      first[line] = 0;
    end
    slot         = line * ROOM + first[line] + filled[line];
    times[slot]  = when;
    codes[slot]  = source;
    signs[slot]  = up ? 1.0 : -1.0;
    filled[line] = filled[line] + 1;

    newest_time[line] = when;
    newest_up[line]   = up;
    newest_pair[line] = last_pair[line];
    started[line]     = 1'b1;
    on_grid[line]     = rnm_steps::GRID_FITS && when - broken_at[line] >= OWN_SPAN_PS;
    key_base[line]    = (((TX_CORNER * rnm_steps::PAIRS + last_pair[line]) * 2 + up) * rnm_steps::PATTERNS
                         + (pattern[line] >> 1)) * rnm_steps::PLACES;
  endfunction

  // A floating pad forgets its history and starts again from low.
  function void forget(input int line);
    filled[line]      = 0;
    base_mv[line]     = 0.0;
    started[line]     = 1'b0;
    pattern[line]     = 0;
    on_grid[line]     = 1'b0;
  endfunction

  // FAR-END LEVEL
  // One line step by step: every transition younger than the span at its age, oldest first.
  function real exact_mv(input int line, input bit own, input real now);
    real level;
    real span;
    int  kind;
    int  slot;
    settle(line);
    level = own ? base_mv[line] : 0.0;
    span  = own ? OWN_SPAN_PS : COUPLED_SPAN_PS;
    for (slot = line * ROOM + first[line]; slot < line * ROOM + first[line] + filled[line]; slot++)
      if (newest_time[line] - times[slot] < span) begin
        kind   = (own ? 0 : 2) + ((signs[slot] > 0.0) ? 0 : 1);
        level += signs[slot] * rnm_steps::step_mv(TX_CORNER, kind * 16 + codes[slot], now - times[slot]);
      end
    return level;
  endfunction

  // Each line once, as its own pin sees it and as its neighbours do, read as a whole where it lies on the
  // grid. Then each pin sums its own line and its neighbours' (vref while the pads float).
  real level_mv     [8];
  real own_part     [8];
  real coupled_part [10];           // line l at index l + 1, with an empty line at each end

  real share;
  int  place;
  int  key;
  int  line;
  int  pin;
  bit  done;

  initial begin
    coupled_part[0] = 0.0;
    coupled_part[9] = 0.0;
  end

  function void levels(input real now);
    for (line = 0; line < 8; line++) begin
      if (filled[line] == 0) begin
        own_part[line]         = base_mv[line];
        coupled_part[line + 1] = 0.0;
      end else if (!on_grid[line] || now <= newest_time[line]) begin
        own_part[line]         = exact_mv(line, 1'b1, now);
        coupled_part[line + 1] = exact_mv(line, 1'b0, now);
      end else begin
        share = (now - newest_time[line]) / rnm_steps::GRID_PS;
        if (share >= rnm_steps::LAST + 1) begin
          place = rnm_steps::LAST + 1;
          share = 0.0;
        end else begin
          place = int'(share - 0.5);  // floor, as share is above 0
          share = share - place;
        end
        key = key_base[line] + place;
        if (!rnm_steps::known[key])
          done = rnm_steps::fill(key, TX_CORNER, newest_pair[line], newest_up[line], pattern[line], place);
        own_part[line]         = rnm_steps::own_a[key] + share * rnm_steps::own_b[key];
        coupled_part[line + 1] = rnm_steps::coupled_a[key] + share * rnm_steps::coupled_b[key];
      end
    end
    for (pin = 0; pin < 8; pin++)
      level_mv[pin] = driven[pin] ? own_part[pin] + coupled_part[pin] + coupled_part[pin + 2] : vref_mv;
  endfunction

  function real far_mv(input int pin_read, input real now);
    levels(now);
    return level_mv[pin_read];
  endfunction

  function real far_exact_mv(input int pin, input real now);
    real level;
    if (!driven[pin]) return vref_mv;
    level = exact_mv(pin, 1'b1, now);
    if (pin > 0) level += exact_mv(pin - 1, 1'b0, now);
    if (pin < 7) level += exact_mv(pin + 1, 1'b0, now);
    return level;
  endfunction

endmodule

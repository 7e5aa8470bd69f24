`ifndef RNM_STEPS_SVH
`define RNM_STEPS_SVH
`include "params.svh"

// Step tables of the channel model, shared by every line of one TX corner, and the levels of whole rings of
// steps on the bit grid, each summed on its first use.
package rnm_steps;

  localparam int  CORNERS    = 3;
  localparam int  SAMPLES    = rnm_params::TABLE_SAMPLES;
  localparam int  LAST       = SAMPLES - 2;
  localparam real GRID_PS    = rnm_params::TABLE_GRID_PS;
  localparam real UI_PS      = rnm_params::UI_PS;
  localparam real ON_GRID_PS = 0.01;  // transitions this close to a whole number of UI apart share the bit grid

  // STEP TABLES
  // Row (kind * 16 + code) of a corner holds kind own rise, own fall, coupled rise or coupled fall. Each table
  // is read up to its stored length and then holds its final value. A code is loaded on its first transition,
  // and a code without a table of its own uses the rows of the code it maps to.
  real steps     [CORNERS * 64 * SAMPLES];
  real settled   [CORNERS * 64];    // what the interpolation gives past the last sample
  real swing     [CORNERS * 16];
  bit  loaded    [CORNERS * 16];
  int  source_of [CORNERS * 16];    // table code of each code plus one, 0 until its first use

  // Kept out of line, because Verilator would otherwise copy the four tables into every caller.
  function automatic real sample_mv(input int corner, input int kind, input int code, input int index);
    /* verilator no_inline_task */
    case (kind)
      0:       return rnm_params::own_rise_mv(corner, code, index);
      1:       return rnm_params::own_fall_mv(corner, code, index);
      2:       return rnm_params::coupled_rise_mv(corner, code, index);
      default: return rnm_params::coupled_fall_mv(corner, code, index);
    endcase
  endfunction

  function void load(input int corner, input int code);
    int length;
    int row;
    for (int kind = 0; kind < 4; kind++) begin
      row    = (corner * 64 + kind * 16 + code) * SAMPLES;
      length = rnm_params::table_length(corner, kind, code);
      for (int index = 0; index < SAMPLES; index++) begin
        if (index < length) steps[row + index] = sample_mv(corner, kind, code, index);
        else if (index == length) steps[row + index] = sample_mv(corner, kind, code, SAMPLES);
        else steps[row + index] = steps[row + index - 1];
      end
      settled[corner * 64 + kind * 16 + code] = steps[row + LAST] + 1.0 * (steps[row + LAST + 1] - steps[row + LAST]);
    end
    swing[corner * 16 + code]  = rnm_params::swing_mv(corner, code);
    loaded[corner * 16 + code] = 1'b1;
  endfunction

  // Code 0 drives nothing and is taken as 15.
  function int table_of(input int corner, input logic [3:0] code_bits);
    int code;
    int source;
    code = int'(code_bits);
    if (source_of[corner * 16 + code] == 0) begin
      source = rnm_params::table_code(corner, (code == 0) ? 15 : code);
      if (!loaded[corner * 16 + source]) load(corner, source);
      source_of[corner * 16 + code] = source + 1;
    end
    return source_of[corner * 16 + code] - 1;
  endfunction

  // One step at an age, by linear interpolation on the table grid: zero before the step and the final value
  // after the span. Row counts from the corner's first row.
  function real step_mv(input int corner, input int row, input real age_ps);
    real share;
    int  index;
    share = age_ps / GRID_PS;
    if (share <= 0.0) return 0.0;
    if (share >= LAST + 1) return settled[corner * 64 + row];
    index = int'(share);
    if (index > share) index = index - 1;
    share = share - index;
    index = (corner * 64 + row) * SAMPLES + index;
    return steps[index] + share * (steps[index + 1] - steps[index]);
  endfunction

  // RINGS ON THE BIT GRID
  // A ring holds the transitions of one line that are younger than its span. When all of them lie on the bit
  // grid, alternate in direction and were made at one pair of tables (rises from the up code's, falls from the
  // down code's), every step sits a whole number of table samples behind the newest one, so the ring's level
  // is A + share * B, with share the newest step's place between two samples. A and B depend only on that
  // sample index, the newest step's direction, the pair, and the pattern of the older ones: bit j is set for a
  // transition j UI before the newest.
  localparam int OWN_SLOTS     = int'((rnm_params::OWN_SPAN_PS - ON_GRID_PS) / UI_PS - 0.5);
  localparam int COUPLED_SLOTS = int'((rnm_params::COUPLED_SPAN_PS - ON_GRID_PS) / UI_PS - 0.5);
  localparam int PER_UI        = int'(UI_PS / GRID_PS);
  localparam int PLACES        = LAST + 2;   // sample indices 0 to LAST, and one for a settled ring
  localparam int PATTERNS      = 1 << OWN_SLOTS;
  localparam int PAIRS         = 4;
  localparam int KEYS          = PAIRS * 2 * PATTERNS * PLACES;

  // The grid form holds only where a UI is a whole number of samples and no span ends within ON_GRID_PS of a
  // whole number of UI. Elsewhere every ring is summed step by step.
  localparam bit GRID_FITS = PER_UI * GRID_PS == UI_PS && OWN_SLOTS <= 6 && COUPLED_SLOTS <= OWN_SLOTS &&
                             (OWN_SLOTS + 1) * UI_PS >= rnm_params::OWN_SPAN_PS + ON_GRID_PS &&
                             (COUPLED_SLOTS + 1) * UI_PS >= rnm_params::COUPLED_SPAN_PS + ON_GRID_PS;

  // One key for the ring seen through both spans: the coupled view keeps the pattern's first COUPLED_SLOTS
  // bits.
  real own_a     [CORNERS * KEYS];
  real own_b     [CORNERS * KEYS];
  real coupled_a [CORNERS * KEYS];
  real coupled_b [CORNERS * KEYS];
  bit  known     [CORNERS * KEYS];

  // PAIRS OF TABLES
  // A corner's pairs take slots in the order they are first met. Two tables a corner, as characterise writes
  // them, make at most four pairs, where a store keyed on every pair of table codes would need 256 slots. A
  // fifth pair stops the run rather than fall back to the slow sum unseen.
  int rise_table [CORNERS * PAIRS];
  int fall_table [CORNERS * PAIRS];
  int pairs_used [CORNERS];

  function int pair_of(input int corner, input int rise, input int fall);
    int slot;
    for (slot = 0; slot < pairs_used[corner]; slot++)
      if (rise_table[corner * PAIRS + slot] == rise && fall_table[corner * PAIRS + slot] == fall) return slot;
    if (slot == PAIRS)
      $fatal(1, "rnm_steps: corner %0d needs a pair slot for rise table %0d and fall table %0d beyond its %0d",
             corner, rise, fall, PAIRS);
    rise_table[corner * PAIRS + slot] = rise;
    fall_table[corner * PAIRS + slot] = fall;
    pairs_used[corner]                = slot + 1;
    return slot;
  endfunction

  real sum_a;
  real sum_b;

  // Steps from the newest back. Directions alternate, and the own line starts from the level that the step
  // before its oldest one settled to. A line is held high by its pull-up, so that level is the rise table's
  // swing.
  function void sum_ring(input int corner, input bit own, input int pair, input logic up, input int pattern,
                         input int place);
    int   slots;
    int   rise;
    int   fall;
    logic step_up;
    int   row;
    int   index;
    real  sign;
    real  base;
    sum_a   = 0.0;
    sum_b   = 0.0;
    base    = 0.0;
    slots   = own ? OWN_SLOTS : COUPLED_SLOTS;
    rise    = rise_table[corner * PAIRS + pair];
    fall    = fall_table[corner * PAIRS + pair];
    step_up = up;
    for (int slot = 0; slot <= slots; slot++) begin
      if (slot == 0 || pattern[slot]) begin
        row   = corner * 64 + ((own ? 0 : 2) + (step_up ? 0 : 1)) * 16 + (step_up ? rise : fall);
        sign  = step_up ? 1.0 : -1.0;
        index = place + slot * PER_UI;
        if (index > LAST) begin
          sum_a += sign * settled[row];
        end else begin
          index  = row * SAMPLES + index;
          sum_a += sign * steps[index];
          sum_b += sign * (steps[index + 1] - steps[index]);
        end
        base    = step_up ? 0.0 : swing[corner * 16 + rise];
        step_up = !step_up;
      end
    end
    if (own) sum_a += base;
  endfunction

  // Sums the ring behind one key through both spans. It returns 1, because Icarus can't call a void function
  // of a package as a statement.
  function bit fill(input int key, input int corner, input int pair, input logic up, input int pattern,
                    input int place);
    sum_ring(corner, 1'b1, pair, up, pattern, place);
    own_a[key] = sum_a;
    own_b[key] = sum_b;
    sum_ring(corner, 1'b0, pair, up, pattern, place);
    coupled_a[key] = sum_a;
    coupled_b[key] = sum_b;
    known[key]     = 1'b1;
    return 1'b1;
  endfunction

endpackage

`endif

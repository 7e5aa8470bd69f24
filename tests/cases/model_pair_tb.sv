// Channel model of lines whose rises and falls take different step tables, on the grid and step by step.
`timescale 1ps/1fs
`include "params.svh"
module model_pair_tb;

  localparam int  CORNER = 0;
  localparam int  PIN    = 3;
  localparam int  BITS   = 254;
  localparam int  READS  = 3 * BITS;
  localparam real QUIET_PS = 5000.0;

  int failures = 0;
  int checks   = 0;

  task automatic check(input string what, input real got, input real expected, input real tolerance);
    checks++;
    if (got > expected + tolerance || got < expected - tolerance) begin
      $display("FAIL %s: %0.6f, expected %0.6f within %0.6f", what, got, expected, tolerance);
      failures++;
    end else begin
      $display("ok   %s: %0.6f", what, got);
    end
  endtask

  task automatic check_above(input string what, input real got, input real least);
    checks++;
    if (!(got > least)) begin
      $display("FAIL %s: %0.6f, expected above %0.6f", what, got, least);
      failures++;
    end else begin
      $display("ok   %s: %0.6f", what, got);
    end
  endtask

  // DRIVERS AND CHANNEL
  // Pins 2 to 4 are driven and the others float.
  logic [3:0] up_code   = 4'd5;
  logic [3:0] down_code = 4'd6;
  logic       en        = 1'b0;
  logic [2:0] din       = 3'b000;
  logic [7:0] driven;

  rnm_channel #(.TX_CORNER(CORNER)) channel (.driven(driven), .vref_mv(200.0));

  for (genvar k = 0; k < 3; k++) begin : lines
    logic       line_driven;
    real        edge_time;
    logic       edge_rising;
    logic [3:0] edge_code;
    logic [3:0] edge_up;
    logic [3:0] edge_down;
    int         edges;
    real        source_mv;
    real        r_ohm;
    real        rise_ps;
    real        fall_ps;

    rnm_driver #(.CORNER(CORNER)) driver (
      .din(din[k]), .up(up_code), .down(down_code), .en(en), .driven(line_driven), .edge_time(edge_time),
      .edge_rising(edge_rising), .edge_code(edge_code), .edge_up(edge_up), .edge_down(edge_down),
      .edges(edges), .source_mv(source_mv), .r_ohm(r_ohm), .rise_ps(rise_ps), .fall_ps(fall_ps)
    );

    always @(edges)
      if (edges != 0) channel.push(k + 2, edge_time, edge_rising, edge_up, edge_down);
  end

  assign driven = {3'b000, lines[2].line_driven, lines[1].line_driven, lines[0].line_driven, 2'b00};

  // KNOWN ANSWERS FROM THE TABLES
  function automatic real table_mv(input bit rise, input int code, input real age_ps);
    real share;
    int  index;
    real low;
    real high;
    share = age_ps / rnm_params::TABLE_GRID_PS;
    index = $rtoi(share);
    share = share - index;
    if (index + 1 >= rnm_params::table_length(CORNER, rise ? 0 : 1, code))
      $display("FAIL known answer at %0.1f ps lies past the stored table of code %0d", age_ps, code);
    low  = rise ? rnm_params::own_rise_mv(CORNER, code, index) : rnm_params::own_fall_mv(CORNER, code, index);
    high = rise ? rnm_params::own_rise_mv(CORNER, code, index + 1) : rnm_params::own_fall_mv(CORNER, code, index + 1);
    return low + share * (high - low);
  endfunction

  // PRBS STREAMS
  // PRBS7 on each pin from its own seed, two periods.
  logic pattern_bits [3][BITS];

  initial begin
    logic [6:0] state;
    for (int k = 0; k < 3; k++) begin
      state = 7'(7'h5B + 17 * k);
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        pattern_bits[k][bit_index] = state[6];
        state = {state[5:0], state[6] ^ state[5]};
      end
    end
  end

  // Three reads a bit, each on the grid form and step by step for every driven pin. A read's level on the
  // centre pin is kept for the comparison of two runs.
  real recorded [2][READS];
  real worst;
  int  on_grid_reads;
  int  late_reads;
  int  first_off_grid;              // read index of the first exact-sum read after bit change_bit, -1 if none
  int  last_off_grid;

  task automatic read_all(input int run, input int read_index, input bit late);
    real fast;
    real exact;
    for (int pin = 2; pin <= 4; pin++) begin
      fast  = channel.far_mv(pin, $realtime);
      exact = channel.far_exact_mv(pin, $realtime);
      if (fast - exact > worst) worst = fast - exact;
      if (exact - fast > worst) worst = exact - fast;
      if (pin == PIN && run >= 0) recorded[run][read_index] = fast;
    end
    if (late) begin
      late_reads++;
      if (channel.on_grid[PIN] && channel.on_grid[PIN - 1] && channel.on_grid[PIN + 1]) on_grid_reads++;
    end
    if (!channel.on_grid[PIN]) begin
      if (first_off_grid < 0) first_off_grid = read_index;
      last_off_grid = read_index;
    end
  endtask

  // Plays the streams from the pins' settled low state. The codes change to new_up and new_down half way
  // through bit change_bit, and reads from bit late_bit on count toward the share on the grid.
  task automatic play(input int run, input int count, input int change_bit, input logic [3:0] new_up,
                      input logic [3:0] new_down, input int late_bit);
    worst          = 0.0;
    on_grid_reads  = 0;
    late_reads     = 0;
    first_off_grid = -1;
    last_off_grid  = -1;
    for (int bit_index = 0; bit_index < count; bit_index++) begin
      din = {pattern_bits[2][bit_index], pattern_bits[1][bit_index], pattern_bits[0][bit_index]};
      #37.3 read_all(run, 3 * bit_index, bit_index >= late_bit);
      #126.6 read_all(run, 3 * bit_index + 1, bit_index >= late_bit);
      if (bit_index == change_bit) begin
        up_code   = new_up;
        down_code = new_down;
        first_off_grid = -1;
      end
      #147.2 read_all(run, 3 * bit_index + 2, bit_index >= late_bit);
      #188.9;
    end
    din = 3'b000;
    #(QUIET_PS);
  endtask

  // Centre pin's level held high long after a lone rise.
  task automatic high_level(output real level);
    din[1] = 1'b1;
    #(QUIET_PS);
    level = channel.far_mv(PIN, $realtime);
    din[1] = 1'b0;
    #(QUIET_PS);
  endtask

  real launch;
  real level;
  real expected;
  real worst_swap;
  int  moved;
  int  rise_code;
  int  fall_code;

  initial begin
    if ($test$plusargs("five_pairs")) begin
      // Tables 5 and 7 in every pairing, then table 15.
      channel.push(0, 1000.0, 1'b1, 4'd5, 4'd6);
      channel.push(1, 1000.0, 1'b1, 4'd6, 4'd5);
      channel.push(2, 1000.0, 1'b1, 4'd5, 4'd4);
      channel.push(3, 1000.0, 1'b1, 4'd6, 4'd7);
      $display("pairs placed %0d", rnm_steps::pairs_used[CORNER]);
      channel.push(4, 1000.0, 1'b1, 4'd15, 4'd15);
      $display("fifth pair placed");
      $finish;
    end

    rise_code = rnm_params::table_code(CORNER, 5);
    fall_code = rnm_params::table_code(CORNER, 6);
    check("grid form fits the tables", rnm_steps::GRID_FITS, 1.0, 0.0);
    check("rise and fall tables differ", rise_code != fall_code, 1.0, 0.0);
    #1000 en = 1'b1;

    // ONE PULSE
    // A rise at code 5 and a fall one UI later at code 6, with the neighbours low.
    #1000 din[1] = 1'b1;
    launch = $realtime;
    #500 din[1] = 1'b0;
    #50.0;
    for (int step = 0; step < 5; step++) begin
      #107.0;
      expected = table_mv(1'b1, rise_code, $realtime - launch) - table_mv(1'b0, fall_code, $realtime - launch - 500.0);
      level    = channel.far_mv(PIN, $realtime);
      check($sformatf("pulse %0.0f ps after its rise, rise table of code 5 less fall table of code 6 (mV)",
                      $realtime - launch), level, expected, 1.0e-6);
      check("pulse read on the grid", channel.on_grid[PIN], 1.0, 0.0);
    end
    #(QUIET_PS);

    // HIGH LINE
    // A line held high sits at the swing of the table that made its rise.
    high_level(level);
    check("high line at pair (5, 6), swing of the rise table (mV)", level, rnm_params::swing_mv(CORNER, rise_code),
          0.01);

    // PRBS AT PAIR (5, 6)
    play(0, BITS, -1, 4'd5, 4'd6, 4);
    check("grid form against step by step at pair (5, 6), pins 2 to 4 (mV)", worst, 0.0, 0.1);
    check("reads on the grid after the span at pair (5, 6)", on_grid_reads, late_reads, 0.0);
    check("reads after the span at pair (5, 6)", late_reads, 3 * (BITS - 4), 0.0);

    // PRBS AT PAIR (6, 5)
    up_code   = 4'd6;
    down_code = 4'd5;
    play(1, BITS, -1, 4'd6, 4'd5, 12);
    check("grid form against step by step at pair (6, 5), pins 2 to 4 (mV)", worst, 0.0, 0.1);
    check("reads on the grid after the span at pair (6, 5)", on_grid_reads, late_reads, 0.0);
    worst_swap = 0.0;
    moved      = 0;
    for (int read_index = 12; read_index < READS; read_index++) begin
      level = recorded[1][read_index] - recorded[0][read_index];
      if (level < 0.0) level = -level;
      if (level > worst_swap) worst_swap = level;
      if (level > 1.0) moved++;
    end
    check_above("largest change of the centre pin when rise and fall swap tables (mV)", worst_swap, 20.0);
    check_above("share of reads moved by more than 1 mV by the swap", real'(moved) / (READS - 12), 0.5);
    high_level(level);
    check("high line at pair (6, 5), swing of the rise table (mV)", level, rnm_params::swing_mv(CORNER, fall_code),
          0.01);

    // PAIR CHANGE MID-STREAM
    // Back at (5, 6), then (6, 5) half way through bit 100. The pattern breaks at the next transition and is
    // read on the grid again once that transition is older than the span.
    up_code   = 4'd5;
    down_code = 4'd6;
    play(-1, 200, 100, 4'd6, 4'd5, 120);
    check("grid form against step by step through a pair change (mV)", worst, 0.0, 0.1);
    check("first exact read after the change lies within 8 bits of it", first_off_grid >= 3 * 100 &&
          first_off_grid < 3 * 108, 1.0, 0.0);
    check("reads on the grid from bit 120", on_grid_reads, late_reads, 0.0);
    check("reads from bit 120", late_reads, 3 * 80, 0.0);
    check("pair slots used at corner 0", rnm_steps::pairs_used[CORNER], 2.0, 0.0);

    $display("checks %0d", checks);
    if (failures == 0) $display("PASS");
    else $display("FAILED %0d checks", failures);
    $finish;
  end

endmodule

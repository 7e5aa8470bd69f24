// Runs skew_track alone on a behavioural clock pad and pair of clock samplers, and checks its answers.
`timescale 1ps/1ps
module skew_track_tb;

  localparam int SETTLE_WORDS = 8;
  localparam int CAL_WORDS    = 8;
  localparam int TRACK_WORDS  = 32;
  localparam int PROBE_STEPS  = 2;
  localparam int TOP          = 95;

  // DUT
  logic            rx_clk = 1'b0;
  logic [1:0]      rx_edge_q = '0;
  logic            clk;
  logic            rst_n = 1'b0;
  logic            handover = 1'b0;
  logic            enable = 1'b0;
  logic [6:0]      setting = 7'd48;
  logic [1:0][5:0] edge_trim;
  logic            step_up;
  logic            step_down;
  logic            calibrated;
  logic            faulty;
  logic            at_limit;
  logic            rising_odd;
  logic [6:0]      origin;
  logic [7:0]      net_moves;
  logic [7:0]      steps;
  logic            counting;

  skew_track #(
    .SETTLE_WORDS (SETTLE_WORDS),
    .CAL_WORDS    (CAL_WORDS),
    .TRACK_WORDS  (TRACK_WORDS),
    .PROBE_STEPS  (PROBE_STEPS)
  ) dut (.*);

  int errors = 0;

  task automatic fail_check(input string what);
    errors++;
    $display("ERROR at %0t ps: %s", $time, what);
  endtask

  // CLOCKS
  // rx_clk at 1 GHz, and the word clock rising on every eighth falling edge, as the divider of rx_deser.
  logic [2:0] divide = '0;
  int         word = 0;

  always #500 rx_clk = ~rx_clk;
  always @(negedge rx_clk) divide <= divide + 3'd1;
  assign clk = divide[2];
  always @(posedge clk) word <= word + 1;

  // SETTING
  // Stands in for skew_scan without its clamp, so a request past an end is caught. The trim lines follow
  // the setting a word later, as skew_lines does.
  logic [6:0] lines = 7'd48;
  int         last_move = -1000;
  int         closest_gap = 1000;   // fewest words between two moves
  int         closest_tracking = 1000;

  always @(posedge clk) begin
    if (step_up && step_down) fail_check("step up and step down together");
    if (step_up || step_down) begin
      if (step_up && setting == 7'(TOP)) fail_check("step up requested at 95");
      if (step_down && setting == 7'd0)  fail_check("step down requested at 0");
      if (word - last_move < closest_gap) closest_gap = word - last_move;
      if (calibrated && word - last_move < closest_tracking) closest_tracking = word - last_move;
      last_move = word;
      if (step_up && setting != 7'(TOP)) setting <= setting + 7'd1;
      if (step_down && setting != 7'd0)  setting <= setting - 7'd1;
    end
    lines <= setting;
  end

  // CLOCK PAD AND SAMPLERS
  // The pad is a trapezoid of period 1000 ps with ramps of slope LSB a ps through the samplers' level,
  // rising at crossing_ps and falling 500 ps later. The even sampler fires at lines * step_ps + drift_ps,
  // the odd one 500 ps later (or with it, for a twin), and each decides 1 when the pad level, its offset,
  // its noise and its trim sum above 0. In script mode the decisions carry exactly script_late late votes
  // in every 256 pairs, whatever the pad.
  real step_ps     = 17.0;
  real slope       = 0.25;
  real swing       = 60.0;
  real crossing_ps = 0.0;
  real drift_ps    = 0.0;
  real noise       = 0.0;
  real offset [2]  = '{0.0, 0.0};
  bit  odd_twin    = 1'b0;
  int  script_late = -1;
  int  pair_index  = 0;
  int  seed        = 11;

  function automatic real pad_level(input real t);
    real u;
    real level;
    u = t - 1000.0 * $floor(t / 1000.0);
    if (u < 500.0) level = slope * ((u < 250.0) ? u : 500.0 - u);
    else           level = -slope * ((u < 750.0) ? u - 500.0 : 1000.0 - u);
    if (level > swing)  level = swing;
    if (level < -swing) level = -swing;
    return level;
  endfunction

  function automatic int correction(input logic [5:0] code);
    return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
  endfunction

  function automatic logic decide(input int sampler, input real instant);
    real jitter;
    jitter = noise * (real'($urandom(seed) % 2001) - 1000.0) / 1000.0;
    seed   = seed + 1;
    return pad_level(instant - crossing_ps) + offset[sampler] + jitter + real'(correction(edge_trim[sampler])) > 0.0;
  endfunction

  // TAGS
  // Each decision pair is tagged with the lines and trims that made it. A word holds the pairs made on the
  // eight rising edges before the one that last shifted, and a counted word must hold only pairs made
  // with the lines and trims of the word in which it is counted.
  logic [18:0] made [9];
  logic [18:0] word_tag;
  logic        word_mixed;
  int          stale_words = 0;
  int          counted_words = 0;

  always @(posedge rx_clk) begin
    logic [1:0] pair;
    real        instant;
    instant = real'(lines) * step_ps + drift_ps;
    if (script_late >= 0) begin
      for (int x = 0; x < 2; x++) begin
        logic late;
        late    = (2 * (pair_index % 256) + x) < script_late;
        pair[x] = ((x == 1) == rising_odd) ? late : !late;
      end
    end else begin
      pair[0] = decide(0, instant);
      pair[1] = decide(1, instant + (odd_twin ? 0.0 : 500.0));
    end
    pair_index++;
    for (int k = 8; k > 0; k--) made[k] = made[k - 1];
    made[0] = {lines, edge_trim};
    #100 rx_edge_q = pair;
  end

  always @(posedge clk) begin
    word_tag   = made[1];
    word_mixed = 1'b0;
    for (int k = 2; k <= 8; k++) if (made[k] !== made[1]) word_mixed = 1'b1;
  end

  always @(negedge clk)
    if (counting === 1'b1) begin
      counted_words++;
      if (word_mixed || word_tag !== {lines, edge_trim}) begin
        stale_words++;
        if (stale_words <= 5)
          fail_check($sformatf("counted a word made at lines %0d, trims %h, now lines %0d, trims %h%s",
                               word_tag[18:12], word_tag[11:0], lines, edge_trim, word_mixed ? " (mixed)" : ""));
      end
    end

  // HELPERS
  function automatic string signed_trim(input logic [5:0] code);
    int value;
    string text;
    value = correction(code);
    if (value >= 0) text = $sformatf("+%0d", value);
    else            text = $sformatf("%0d", value);
    return text;
  endfunction

  task automatic restart;
    @(negedge clk);
    enable      = 1'b0;
    handover    = 1'b0;
    script_late = -1;
    drift_ps    = 0.0;
    noise       = 0.0;
    odd_twin    = 1'b0;
    rst_n       = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  // The pad crosses rising at the even sampler's instant at setting at, or falling when swapped.
  task automatic place(input int at, input bit swapped, input real even_offset, input real odd_offset);
    setting     = 7'(at);
    lines       = 7'(at);
    crossing_ps = real'(at) * step_ps + (swapped ? 500.0 : 0.0);
    offset      = '{even_offset, odd_offset};
    repeat (2) @(negedge clk);
  endtask

  task automatic calibrate(input string name);
    int waited;
    int start_setting;
    start_setting = int'(setting);
    handover = 1'b1;
    waited   = 0;
    while (calibrated !== 1'b1 && faulty !== 1'b1 && waited < 2000) begin
      @(negedge clk);
      waited++;
    end
    handover = 1'b0;
    $display("%s: calibrated %0d faulty %0d, trims %s %s, rising_odd %0d, setting %0d after the probe, origin %0d",
             name, calibrated, faulty, signed_trim(edge_trim[0]), signed_trim(edge_trim[1]), rising_odd, setting,
             origin);
    if (waited >= 2000) fail_check($sformatf("%s: no result within 2000 words", name));
    if (int'(setting) != start_setting) fail_check($sformatf("%s: setting %0d after the calibration, not %0d", name,
                                                      setting, start_setting));
  endtask

  task automatic expect_calibration(input string name, input int even_trim, input int odd_trim, input bit odd_rises);
    if (calibrated !== 1'b1 || faulty !== 1'b0) fail_check($sformatf("%s: not calibrated", name));
    if (correction(edge_trim[0]) != even_trim || correction(edge_trim[1]) != odd_trim)
      fail_check($sformatf("%s: trims %0d %0d, expected %0d %0d", name, correction(edge_trim[0]),
                           correction(edge_trim[1]), even_trim, odd_trim));
    if (rising_odd !== odd_rises) fail_check($sformatf("%s: rising_odd %0d", name, rising_odd));
  endtask

  task automatic expect_fault(input string name);
    if (faulty !== 1'b1 || calibrated !== 1'b0) fail_check($sformatf("%s: not faulty", name));
  endtask

  // Steps over a number of words, after a flush of two counts
  int ups;
  int downs;

  task automatic count_steps(input int words);
    ups   = 0;
    downs = 0;
    repeat (2 * (SETTLE_WORDS + TRACK_WORDS)) @(negedge clk);
    repeat (words) begin
      @(negedge clk);
      if (step_up)   ups++;
      if (step_down) downs++;
    end
  endtask

  // Lowest and highest setting over a number of words
  int lowest;
  int highest;

  task automatic watch(input int words);
    lowest  = 1000;
    highest = -1;
    repeat (words) begin
      @(negedge clk);
      if (int'(setting) < lowest)  lowest  = int'(setting);
      if (int'(setting) > highest) highest = int'(setting);
    end
  endtask

  function automatic int signed_moves;
    return int'($signed(net_moves));
  endfunction

  // CASES
  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    // TRIM SEARCH
    // Noiseless, sampling on the crossings: the flip code is the lowest trim with level + offset + trim
    // above 0, so an offset of -12.5 flips at +13 and one of +9.5 at -9.
    restart;
    place(48, 1'b0, -12.5, 9.5);
    calibrate("search +13 -9");
    expect_calibration("search +13 -9", 13, -9, 1'b0);

    // The ends: +31 is the top code, and -30 the lowest that shows a zero below it.
    restart;
    place(48, 1'b0, -30.5, 30.5);
    calibrate("search +31 -30");
    expect_calibration("search +31 -30", 31, -30, 1'b0);

    // Outside the range: ones at every code, then zeros at every code.
    restart;
    place(48, 1'b0, 31.5, 0.5);
    calibrate("even sampler ones at -31");
    expect_fault("even sampler ones at -31");
    restart;
    place(48, 1'b0, 0.5, -31.5);
    calibrate("odd sampler zeros at +31");
    expect_fault("odd sampler zeros at +31");

    // POLARITY
    // Swapped, the odd sampler sits on the rising crossing. Twins on one crossing read alike after the
    // probe, and so do samplers with no room above the setting for it.
    restart;
    place(48, 1'b1, 3.5, -5.5);
    calibrate("odd on the rising crossing");
    expect_calibration("odd on the rising crossing", -3, 6, 1'b1);
    restart;
    odd_twin = 1'b1;
    place(48, 1'b0, -2.5, 4.5);
    calibrate("both on the rising crossing");
    expect_fault("both on the rising crossing");
    restart;
    place(94, 1'b0, -2.5, 4.5);
    calibrate("no room for the probe at 94");
    expect_fault("no room for the probe at 94");

    // DRIFT
    // With noise the loop settles within a step of the calibrated instant. A drift of the sampling
    // instants by +5 steps moves the setting by -5, and one of -5 steps by +5.
    restart;
    place(48, 1'b0, -6.5, 2.5);
    noise = 1.0;
    calibrate("drift, calibration");
    enable = 1'b1;
    watch(400);
    $display("no drift: setting %0d to %0d", lowest, highest);
    if (lowest < 47 || highest > 49) fail_check("the loop left the calibrated setting by more than a step");
    drift_ps = 5.0 * step_ps;
    watch(600);
    watch(200);
    $display("drift +5 steps: setting %0d to %0d, moved %0d", lowest, highest, int'(setting) - 48);
    if (lowest < 42 || highest > 44) fail_check("a drift of +5 steps did not move the setting by -5");
    drift_ps = -5.0 * step_ps;
    watch(800);
    watch(200);
    $display("drift -5 steps: setting %0d to %0d, moved %0d, net_moves %0d, steps %0d", lowest, highest,
             int'(setting) - 48, signed_moves(), steps);
    if (lowest < 52 || highest > 54) fail_check("a drift of -5 steps did not move the setting by +5");
    if (signed_moves() != int'(setting) - 48) fail_check("net_moves differs from the setting's move");
    if (int'(steps) < 15) fail_check($sformatf("steps %0d after moves of 5 and 10", steps));

    // VOTES
    // Exactly 3/4 of the 512 votes late steps down and 383 holds, 1/4 steps up and 129 holds.
    restart;
    place(48, 1'b0, -6.5, 2.5);
    calibrate("votes, calibration");
    enable = 1'b1;
    script_late = 384;
    count_steps(200);
    $display("384 late of 512: %0d down, %0d up", downs, ups);
    if (downs < 4 || ups != 0) fail_check("384 late votes did not step down every count");
    script_late = 383;
    count_steps(200);
    $display("383 late of 512: %0d down, %0d up", downs, ups);
    if (downs != 0 || ups != 0) fail_check("383 late votes moved the setting");
    script_late = 128;
    count_steps(200);
    $display("128 late of 512: %0d down, %0d up", downs, ups);
    if (ups < 4 || downs != 0) fail_check("128 late votes did not step up every count");
    script_late = 129;
    count_steps(200);
    $display("129 late of 512: %0d down, %0d up", downs, ups);
    if (downs != 0 || ups != 0) fail_check("129 late votes moved the setting");

    // Tracking stops with enable low.
    script_late = 512;
    enable = 1'b0;
    count_steps(200);
    $display("enable low: %0d down, %0d up", downs, ups);
    if (downs != 0 || ups != 0) fail_check("a step with enable low");

    // LIMITS
    restart;
    place(3, 1'b0, -6.5, 2.5);
    calibrate("limit at 0, calibration");
    enable = 1'b1;
    script_late = 512;
    count_steps(400);
    $display("limit at 0: setting %0d, at_limit %0d, net_moves %0d, steps %0d", setting, at_limit, signed_moves(),
             steps);
    if (setting != 7'd0 || at_limit !== 1'b1 || signed_moves() != -3 || steps != 8'd3)
      fail_check("the loop did not stop at 0 with the limit flag");
    restart;
    place(92, 1'b1, 3.5, -5.5);
    calibrate("limit at 95, calibration");
    enable = 1'b1;
    script_late = 0;
    count_steps(400);
    $display("limit at 95: setting %0d, at_limit %0d, net_moves %0d, steps %0d", setting, at_limit,
             signed_moves(), steps);
    if (setting != 7'(TOP) || at_limit !== 1'b1 || signed_moves() != 3 || steps != 8'd3)
      fail_check("the loop did not stop at 95 with the limit flag");

    // PACING
    $display("counted words %0d, from an old setting or trim %0d", counted_words, stale_words);
    $display("closest moves %0d words apart, %0d while tracking", closest_gap, closest_tracking);
    if (counted_words == 0) fail_check("no word counted");
    if (closest_gap < SETTLE_WORDS + 1) fail_check("two moves closer than SETTLE_WORDS + 1 words");
    if (closest_tracking < SETTLE_WORDS + TRACK_WORDS)
      fail_check("two tracking steps closer than SETTLE_WORDS + TRACK_WORDS words");

    if (errors == 0) $display("PASS skew_track_tb");
    else             $display("FAIL skew_track_tb: %0d errors", errors);
    $finish;
  end

  // WATCHDOG
  initial begin
    #2_000_000_000;
    fail_check("simulation ran past 2 ms");
    $finish;
  end

endmodule

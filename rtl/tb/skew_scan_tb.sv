// Runs skew_scan alone on error patterns of known eye and period, and checks its answers.
`timescale 1ps/1ps
module skew_scan_tb;

  localparam int SETTLE_WORDS = 8;
  localparam int LATENCY      = 6;     // words from a decision to the checker's output

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        hold_rst_n = 1'b0;
  logic        run = 1'b0;
  logic        rescan = 1'b0;
  logic [7:0]  scan_words = 8'd4;
  logic [6:0]  min_width = 7'd39;
  logic        checked = 1'b0;
  logic [6:0]  errors_even = '0;
  logic [6:0]  errors_odd = '0;
  logic [6:0]  setting;
  logic        done;
  logic        fail;
  logic [6:0]  last_setting;
  logic [15:0] last_errors;
  logic [15:0] last_errors_even;
  logic [15:0] last_errors_odd;
  logic        setting_done;
  logic [6:0]  range_start;
  logic [6:0]  range_width;
  logic        handover;
  logic        track_done = 1'b0;
  logic        step_up;
  logic        step_down;

  skew_scan #(.SETTLE_WORDS(SETTLE_WORDS)) dut (.*);

  always #4000 clk = ~clk;             // one word every 8 ns

  int errors = 0;

  task automatic fail_check(input string what);
    errors++;
    $display("ERROR at %0t ps: %s", $time, what);
  endtask

  // EYE
  // A setting passes when it lies less than eye_width settings above eye_start, modulo eye_period. With
  // eye_period 0 only the one range passes. A glitch setting fails and a spark setting passes whatever
  // the eye.
  int eye_period = 30;
  int eye_start  = 5;
  int eye_width  = 20;
  int glitch     = -1;
  int spark      = -1;

  function automatic bit passes(input int at);
    int offset;
    if (at == glitch) return 1'b0;
    if (at == spark) return 1'b1;
    offset = at - eye_start;
    if (eye_period > 0) begin
      offset = offset % eye_period;
      if (offset < 0) offset += eye_period;
    end
    return offset >= 0 && offset < eye_width;
  endfunction

  // The checker sees each setting LATENCY words late, and every fifth word is masked.
  logic [6:0] seen [LATENCY];
  int         word = 0;

  always @(posedge clk) begin
    for (int k = LATENCY - 1; k > 0; k--) seen[k] <= seen[k - 1];
    seen[0] <= setting;
    word <= word + 1;
  end

  always @(negedge clk) begin
    checked = (word % 5 != 4);
    if (!checked || $isunknown(seen[LATENCY - 1]) || passes(int'(seen[LATENCY - 1]))) begin
      errors_even = '0;
      errors_odd  = '0;
    end else begin
      errors_even = 7'd3;
      errors_odd  = 7'((word % 3 == 0) ? 1 : 0);
    end
  end

  // TRACKING STAND-IN
  // On each handover it probes PROBE_STEPS up and back, SETTLE_WORDS + 1 words apart, then reports done
  // one word after the last step, as skew_track does. Requests from the cases below go out on the same
  // two lines.
  localparam int PROBE_STEPS = 2;

  logic       manual_up = 1'b0;
  logic       manual_down = 1'b0;
  logic       probe_up = 1'b0;
  logic       probe_down = 1'b0;
  logic [6:0] handed_at;

  assign step_up   = probe_up | manual_up;
  assign step_down = probe_down | manual_down;

  always @(posedge handover) begin
    track_done = 1'b0;
    handed_at  = setting;
    for (int k = 0; k < 2 * PROBE_STEPS; k++) begin
      repeat (SETTLE_WORDS + 1) @(posedge clk);
      #1;
      if (k < PROBE_STEPS) probe_up = 1'b1;
      else                 probe_down = 1'b1;
      @(posedge clk);
      #1;
      probe_up   = 1'b0;
      probe_down = 1'b0;
    end
    @(posedge clk);
    #1;
    if (setting !== handed_at) fail_check($sformatf("the probe left the setting at %0d, not %0d", setting, handed_at));
    if (done !== 1'b0) fail_check("done high before the calibration ended");
    track_done = 1'b1;
  end

  // STEPS
  // Every move is one setting, at least SETTLE_WORDS words after the one before, except when the
  // preset clears it.
  logic [6:0] previous;
  int         since_move = 1000;
  int         moves = 0;
  bit         clearing = 1'b0;

  always @(posedge clk) begin
    #1;
    since_move++;
    if (!$isunknown(previous) && setting !== previous && !clearing) begin
      moves++;
      if (setting > previous + 7'd1 || previous > setting + 7'd1)
        fail_check($sformatf("setting moved from %0d to %0d in one step", previous, setting));
      if (since_move < SETTLE_WORDS)
        fail_check($sformatf("setting moved to %0d %0d words after the step before", setting, since_move));
      since_move = 0;
    end
    previous = setting;
  end

  // JUDGED SETTINGS
  int lowest_judged;
  int highest_judged;

  always @(posedge clk)
    if (setting_done) begin
      if (int'(last_setting) < lowest_judged)  lowest_judged  = int'(last_setting);
      if (int'(last_setting) > highest_judged) highest_judged = int'(last_setting);
      if ((last_errors == 0) != passes(int'(last_setting)))
        fail_check($sformatf("setting %0d judged with %0d errors", last_setting, last_errors));
    end

  // HELPERS
  // The period as the scan holds it, -1 where the span is not a whole number of periods
  function automatic int period_read;
    if (dut.periods == '0) return 0;
    if (int'(dut.span) % int'(dut.periods) != 0) return -1;
    return int'(dut.span) / int'(dut.periods);
  endfunction

  task automatic scan(input bit again, input int limit_words);
    int waited;
    lowest_judged  = 1000;
    highest_judged = -1;
    @(negedge clk);
    rescan = again;
    run    = 1'b1;
    waited = 0;
    while (done !== 1'b1 && waited < limit_words) begin
      @(negedge clk);
      waited++;
    end
    if (done !== 1'b1) fail_check($sformatf("no done within %0d words", limit_words));
  endtask

  task automatic stop;
    @(negedge clk);
    run    = 1'b0;
    rescan = 1'b0;
    repeat (3) @(negedge clk);
    if (done !== 1'b0 || fail !== 1'b0) fail_check("done or fail still high after run fell");
  endtask

  task automatic expect_pass(input string name, input int start, input int width, input int period);
    int centre;
    centre = start + width / 2;
    $display("%s: fail %0d, period %0d, range %0d width %0d, setting %0d, judged %0d to %0d", name, fail,
             period_read(), range_start, range_width, setting, lowest_judged, highest_judged);
    if (fail !== 1'b0) fail_check($sformatf("%s failed", name));
    if (period > 0 && period_read() != period)
      fail_check($sformatf("%s: period %0d, expected %0d", name, period_read(), period));
    if (int'(range_start) != start || int'(range_width) != width)
      fail_check($sformatf("%s: range %0d width %0d, expected %0d width %0d", name, range_start, range_width,
                           start, width));
    if (int'(setting) != centre) fail_check($sformatf("%s: setting %0d, expected %0d", name, setting, centre));
  endtask

  task automatic expect_fail(input string name);
    $display("%s: fail %0d, period %0d, range %0d width %0d, setting %0d", name, fail, period_read(),
             range_start, range_width, setting);
    if (fail !== 1'b1) fail_check($sformatf("%s passed", name));
  endtask

  task automatic expect_window(input string name, input int low, input int high);
    $display("%s: window %0d to %0d", name, lowest_judged, highest_judged);
    if (lowest_judged != low || highest_judged != high)
      fail_check($sformatf("%s: window %0d to %0d, expected %0d to %0d", name, lowest_judged, highest_judged,
                           low, high));
  endtask

  task automatic eye(input int period, input int start, input int width);
    eye_period = period;
    eye_start  = start;
    eye_width  = width;
    glitch     = -1;
    spark      = -1;
  endtask

  localparam int SCAN_LIMIT = 20000;

  // Single-word requests, spaced words apart
  task automatic track_steps(input bit up, input int count, input int spacing);
    for (int k = 0; k < count; k++) begin
      repeat (spacing - 1) @(negedge clk);
      if (up) manual_up = 1'b1;
      else    manual_down = 1'b1;
      @(negedge clk);
      manual_up   = 1'b0;
      manual_down = 1'b0;
    end
    repeat (2) @(negedge clk);
  endtask

  // CASES
  initial begin
    repeat (3) @(negedge clk);
    hold_rst_n = 1'b1;
    rst_n      = 1'b1;
    repeat (3) @(negedge clk);

    // Period 30, eye 20 from 5 (0.667 UI, 42.7/64): 42 passes and 43 fails, so only a period of 30 passes both.
    // Of the three ranges clear of both ends, the one from 35 lies nearest setting 48.
    eye(30, 5, 20);
    min_width = 7'd42;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("period 30, min_width 42", 35, 20, 30);
    expect_window("period 30, full scan", 0, 95);
    stop;
    min_width = 7'd43;
    scan(1'b0, SCAN_LIMIT);
    expect_fail("period 30, min_width 43");
    stop;

    // Period 47, eye 40 from 16 (0.851 UI, 54.5/64), first passing range cut off at setting 0
    eye(47, 16, 40);
    min_width = 7'd54;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("period 47, min_width 54", 16, 40, 47);
    stop;
    min_width = 7'd55;
    scan(1'b0, SCAN_LIMIT);
    expect_fail("period 47, min_width 55");
    stop;

    // One passing range, so no period
    eye(0, 20, 31);
    min_width = 7'd1;
    scan(1'b0, SCAN_LIMIT);
    expect_fail("single range");
    if (period_read() != 0) fail_check($sformatf("single range: period %0d", period_read()));
    stop;

    // A failing setting inside the first eye gives like edges 6 apart, closer than the widest range is wide.
    eye(30, 5, 20);
    glitch    = 10;
    min_width = 7'd1;
    scan(1'b0, SCAN_LIMIT);
    expect_fail("glitch in the first eye");
    $display("glitch: shortest %0d", dut.shortest);
    if (dut.shortest != 7'd6) fail_check($sformatf("glitch: shortest %0d, expected 6", dut.shortest));
    stop;

    // The second range starts a setting late: the first rising pair alone reads 31, which fails min_width
    // 42, and the mean over all five like-edge pairs reads 30. That range, 19 wide, fails the width check
    // itself, so the next nearest is taken.
    eye(30, 5, 20);
    glitch    = 35;
    min_width = 7'd42;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("late edge", 65, 20, 30);
    stop;

    // Nearness to the middle wins over width among ranges that pass the width check.
    eye(30, 5, 20);
    glitch    = 24;
    min_width = 7'd39;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("narrower range first", 35, 20, 0);
    stop;
    eye(30, 5, 20);
    glitch = 54;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("nearest range narrower", 35, 19, 0);
    stop;

    // Two ranges of 18 and 20 at unequal distances from 48, in both orders. The nearer is 18 wide and
    // passes 28/64 of the period.
    eye(40, 10, 20);
    glitch    = 51;
    min_width = 7'd28;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("farther range first", 52, 18, 40);
    stop;
    eye(40, 30, 20);
    glitch = 31;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("nearer range first", 32, 18, 0);
    stop;

    // The widest range touches an end and lies nearer 48 than the other, 23 wide in a period of 53, which
    // passes 27/64 and fails 28/64. The widest is taken only when the other fails.
    eye(70, 0, 40);
    glitch    = 93;
    min_width = 7'd27;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("range at the low end passed over", 70, 23, 53);
    stop;
    min_width = 7'd28;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("widest range at the low end", 0, 40, 53);
    stop;
    eye(70, 56, 40);
    glitch    = 2;
    min_width = 7'd27;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("range at the top end passed over", 3, 23, 53);
    stop;
    min_width = 7'd28;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("widest range at the top end", 56, 40, 53);
    stop;

    // A lone passing setting in a crossing gives no edges.
    eye(30, 5, 20);
    spark     = 28;
    min_width = 7'd42;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("lone passing setting", 35, 20, 30);
    stop;

    // Rescan windows. Kept width 21 at 46: half 21, window 25 to 67.
    eye(30, 6, 21);
    min_width = 7'd39;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("period 30, eye 21", 36, 21, 30);
    stop;
    scan(1'b1, SCAN_LIMIT);
    expect_pass("rescan, kept width 21", 36, 21, 0);
    expect_window("rescan, kept width 21", 25, 67);
    stop;

    // The rescan above could not measure a period, so it passed on the kept one: 45/64 of 30 needs 21.1.
    min_width = 7'd45;
    scan(1'b1, SCAN_LIMIT);
    expect_fail("rescan, kept period 30, min_width 45");
    stop;
    min_width = 7'd39;

    // Kept width 42 at 37: half 42, window 0 to 79. The eye then moves up by 3.
    eye(47, 16, 42);
    scan(1'b0, SCAN_LIMIT);
    expect_pass("period 47, eye 42", 16, 42, 47);
    stop;
    scan(1'b1, SCAN_LIMIT);
    expect_window("rescan, kept width 42", 0, 79);
    stop;
    eye(47, 19, 42);
    scan(1'b1, SCAN_LIMIT);
    expect_pass("rescan, eye moved by 3", 19, 42, 0);
    if (dut.periods != '0) fail_check("a rescan measured a period");
    expect_window("rescan, eye moved by 3", 0, 79);
    if (setting != 7'd40) fail_check($sformatf("rescan after a move of 3 chose %0d, not 40", setting));
    if (range_start == 7'd0 || range_start + range_width - 7'd1 >= 7'd79)
      fail_check("the moved eye touches an end of the rescan window");
    stop;

    // The range from setting 0 gives way to an equal one at 47, and the window is clipped at the top:
    // kept width 40 at 67, half 40.
    eye(47, 47, 40);
    scan(1'b0, SCAN_LIMIT);
    expect_pass("period 47, eye 40 from 0 and 47", 47, 40, 47);
    stop;
    scan(1'b1, SCAN_LIMIT);
    expect_window("rescan, clipped at 95", 27, 95);
    stop;

    // A narrow eye keeps the window at 4 either side: width 4 of 16 is 16/64.
    eye(16, 40, 4);
    min_width = 7'd16;
    scan(1'b0, SCAN_LIMIT);
    expect_pass("period 16, eye 4", 40, 4, 16);
    stop;
    scan(1'b1, SCAN_LIMIT);
    expect_window("rescan, kept width 4", 38, 46);
    stop;
    min_width = 7'd39;

    // TRACKING STEPS
    // A request held through the scan, up to the handover, moves nothing that the scan does not.
    eye(47, 16, 42);
    manual_down = 1'b1;
    fork
      scan(1'b0, SCAN_LIMIT);
      begin
        wait (handover === 1'b1);
        manual_down = 1'b0;
      end
    join
    expect_pass("steps requested during the scan", 16, 42, 47);

    // After done every request moves the setting and the kept setting, and one within SETTLE_WORDS
    // words of the last step is dropped.
    track_steps(1'b0, 3, SETTLE_WORDS + 1);
    track_steps(1'b0, 1, 2);
    $display("three steps down: setting %0d, kept %0d", setting, dut.kept_setting);
    if (setting != 7'd34 || dut.kept_setting != 7'd34)
      fail_check($sformatf("setting %0d and kept setting %0d after three steps down from 37", setting,
                           dut.kept_setting));

    // Run low, as in ALIGN and READY: still taken. The rescan is then centred on the tracked setting.
    stop;
    track_steps(1'b1, 1, SETTLE_WORDS + 1);
    $display("one step up with run low: setting %0d, kept %0d", setting, dut.kept_setting);
    if (setting != 7'd35 || dut.kept_setting != 7'd35) fail_check("a step with run low was not taken");
    scan(1'b1, SCAN_LIMIT);
    expect_window("rescan after tracking steps", 0, 77);
    stop;

    // The ends hold: down to 0 and one more, then up to 95 and one more.
    track_steps(1'b0, int'(setting) + 1, SETTLE_WORDS + 1);
    $display("steps down past 0: setting %0d", setting);
    if (setting != 7'd0) fail_check($sformatf("setting %0d after stepping down past 0", setting));
    track_steps(1'b1, 96, SETTLE_WORDS + 1);
    $display("steps up past 95: setting %0d, kept %0d", setting, dut.kept_setting);
    if (setting != 7'd95 || dut.kept_setting != 7'd95) fail_check("stepping up past 95 did not hold at 95");

    // No step while rst_n is low, nor after it until a scan hands over again.
    begin
      int moved;
      moved = moves;
      rst_n = 1'b0;
      fork
        track_steps(1'b0, 4, SETTLE_WORDS + 1);
        begin
          repeat (20) @(negedge clk);
          rst_n = 1'b1;
        end
      join
      $display("steps requested through a lane reset: %0d moves", moves - moved);
      if (moves != moved) fail_check("a tracking step was taken through a lane reset");
    end

    // A lane reset during a scan holds the setting, with the clock running.
    eye(47, 16, 42);
    @(negedge clk);
    run = 1'b1;
    repeat (1000) @(negedge clk);
    begin
      logic [6:0] kept;
      int         moved;
      kept  = setting;
      moved = moves;
      rst_n = 1'b0;
      run   = 1'b0;
      repeat (40) @(negedge clk);
      rst_n = 1'b1;
      repeat (40) @(negedge clk);
      $display("lane reset: setting %0d before, %0d after, %0d moves", kept, setting, moves - moved);
      if (setting !== kept || moves != moved) fail_check("the lane reset moved the setting");

      // The next scan walks down one step at a time from there.
      scan(1'b0, SCAN_LIMIT);
      expect_pass("after the lane reset", 16, 42, 47);
      $display("after the lane reset: %0d moves", moves - moved);
      if (moves - moved < int'(kept) + 95) fail_check("the scan after the lane reset did not walk from the kept setting");
      stop;

      // A rescan after the lane reset has no kept period and fails.
      scan(1'b1, SCAN_LIMIT);
      if (fail !== 1'b0) fail_check("rescan right after a full scan failed");
      stop;
      rst_n = 1'b0;
      repeat (4) @(negedge clk);
      rst_n = 1'b1;
      scan(1'b1, SCAN_LIMIT);
      expect_fail("rescan with no full scan since the lane reset");
      stop;
    end

    // Only the preset clears it.
    clearing   = 1'b1;
    hold_rst_n = 1'b0;
    @(negedge clk);
    if (setting !== 7'd0) fail_check($sformatf("setting %0d with the preset asserted", setting));
    hold_rst_n = 1'b1;
    @(negedge clk);
    clearing = 1'b0;

    $display("moves %0d", moves);
    if (errors == 0) $display("PASS skew_scan_tb");
    else             $display("FAIL skew_scan_tb: %0d errors", errors);
    $finish;
  end

  // WATCHDOG
  initial begin
    #20_000_000_000;
    fail_check("simulation ran past 20 ms");
    $finish;
  end

endmodule

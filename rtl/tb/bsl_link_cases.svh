// Cases of the logic bench, one task each, included in bsl_link_tb.

// FROM RESET
// Default scan words. Prints the errors at each setting and checks the registers against the controller.
task automatic case_from_reset();
  limit_us = 150.0;
  die_a.print_scan = 1'b1;
  die_b.print_scan = 1'b1;
  // every register at its default
  bring_up(0.2, 0.3, 0.0, 0.0, 0);
  wait_up();
  wait_words(WORDS);
  check_registers_a();
  check_registers_b();
  show_registers_a();
  show_registers_b();
  if (die_a.scan_settings == 0 || die_b.scan_settings == 0) failed("no scan setting reported");
  finish_case(1'b1, $sformatf("%s, %0d and %0d settings scanned", up_times(), die_a.scan_settings,
                              die_b.scan_settings));
endtask

// WORD ORDER
// Counting words carry their index, so a pin one word early or late shows in the check.
task automatic case_word_order();
  limit_us = 80.0;
  die_a.core.pattern = 1;
  die_b.core.pattern = 1;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(2 * WORDS);
  finish_case(1'b1, $sformatf("%0d and %0d words in order on all eight pins", die_a.core.checked,
                              die_b.core.checked));
endtask

// START WORD AND TX_READY
task automatic case_start_word();
  int a_sent;
  int b_sent;
  limit_us = 80.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  fork
    begin while (die_a.ctrl.tx_state != TX_MISSION) @(negedge a_tx_clk); a_sent = die_a.core.sent; end
    begin while (die_b.ctrl.tx_state != TX_MISSION) @(negedge b_tx_clk); b_sent = die_b.core.sent; end
  join
  if (a_sent != 0 || b_sent != 0) failed($sformatf("%0d and %0d words taken before MISSION", a_sent, b_sent));
  wait_up();
  wait_words(WORDS);
  if (die_a.core.first_index != 0 || die_b.core.first_index != 0)
    failed($sformatf("first words delivered are %0d (A) and %0d (B), not 0", die_a.core.first_index,
                     die_b.core.first_index));
  finish_case(1'b1, "no word taken before MISSION, word 0 delivered first on both dies");
endtask

// READY IN THE FRAME
// Only auto_go and the frames join the dies: the core's tx_go and the register's are left low.
task automatic case_ready_in_frame();
  limit_us = 80.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS);
  if (die_a.far_ready_time < die_b.ready_time)
    failed("die A saw far_ready before die B's RX was READY");
  if (die_b.far_ready_time < die_a.ready_time)
    failed("die B saw far_ready before die A's RX was READY");
  if (die_a.mission_time < die_a.far_ready_time || die_b.mission_time < die_b.far_ready_time)
    failed("a TX left TRAIN before its far_ready");
  finish_case(1'b1, $sformatf("far_ready at %0.1f us (A) and %0.1f us (B) after the far READY, MISSION at %0.1f and %0.1f us",
                              die_a.far_ready_time / 1.0e6, die_b.far_ready_time / 1.0e6,
                              die_a.mission_time / 1.0e6, die_b.mission_time / 1.0e6));
endtask

// CLOCK AFTER CLOCK_TIMEOUT
// Both PLLs start after the default time-out, and no register is written after the clocks start.
task automatic case_clock_late();
  logic [31:0] value;
  limit_us = 290.0;
  fails_allowed_a = 1;
  fails_allowed_b = 1;
  // SCAN scan_words 8, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 210.0, 212.0, FAST_SCAN);
  while (die_a.fails == 0 || die_b.fails == 0) @(posedge pclk_a);
  if (die_a.fail_cause_seen != CAUSE_NO_CLOCK || die_b.fail_cause_seen != CAUSE_NO_CLOCK)
    failed($sformatf("causes %0d and %0d, not NO_CLOCK", die_a.fail_cause_seen, die_b.fail_cause_seen));
  if (die_a.fail_time < 199.0e6 || die_a.fail_time > 202.0e6 || die_b.fail_time < 199.0e6 ||
      die_b.fail_time > 202.0e6)
    failed($sformatf("FAIL at %0.1f and %0.1f us, not 200 us after reset", die_a.fail_time / 1.0e6,
                     die_b.fail_time / 1.0e6));
  die_b.apb.read(STATUS, value);
  if (value[2:0] != RX_FAIL || value[6:4] != CAUSE_NO_CLOCK || value[13] != 1'b1)
    failed($sformatf("die B STATUS reads %h in FAIL(NO_CLOCK)", value));
  stop_if_failed();
  wait_up();
  wait_words(WORDS);
  if (die_a.fails != 1 || die_b.fails != 1) failed("more than one FAIL");
  finish_case(1'b1, $sformatf("FAIL(NO_CLOCK) at %0.1f and %0.1f us, then %s without a register write",
                              die_a.fail_time / 1.0e6, die_b.fail_time / 1.0e6, up_times()));
endtask

// RX RELEASED 20 US AFTER THE TX
task automatic case_reset_rx_late();
  limit_us = 100.0;
  // SCAN scan_words 8, CONTROL wake_frames 2
  bring_up(0.2, 20.2, 0.0, 0.0, FAST_SCAN);
  wait_up();
  wait_words(WORDS);
  finish_case(1'b1, $sformatf("die B released 20 us after die A, %s", up_times()));
endtask

// RX RELEASED LONG BEFORE THE CLOCK
// Die B's RX leaves reset 150 us before die A and both PLLs start, inside CLOCK_TIMEOUT.
task automatic case_reset_rx_early();
  limit_us = 220.0;
  // SCAN scan_words 8, CONTROL wake_frames 2
  bring_up(150.0, 0.2, 150.0, 150.0, FAST_SCAN);
  wait_up();
  wait_words(WORDS);
  finish_case(1'b1, $sformatf("die B released 149.8 us before the clocks start, %s", up_times()));
endtask

// ONE RX READY LATE
// Die B scans 24 words a setting against die A's 4, so die B's RX is READY more than a frame after die
// A's wake frames have run out and die A's READY has reached die B. Both TXs must still reach MISSION.
task automatic case_late_ready();
  limit_us = 100.0;
  scan_words_b_set = 24;
  // SCAN scan_words 4 (die A) and 24 (die B), CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS);
  if (die_b.mission_time < die_b.ready_time)
    failed($sformatf("die B's TX left TRAIN at %0.1f us, before its own RX was READY at %0.1f us",
                     die_b.mission_time / 1.0e6, die_b.ready_time / 1.0e6));
  if (die_a.mission_time < die_a.ready_time)
    failed("die A's TX left TRAIN before its own RX was READY");
  finish_case(1'b1, $sformatf("%s, MISSION at %0.1f us (A) and %0.1f us (B)", up_times(),
                              die_a.mission_time / 1.0e6, die_b.mission_time / 1.0e6));
endtask

// A CLOCK THAT NEVER ARRIVES
// Neither PLL starts, so neither RX ever sees a forwarded clock.
task automatic case_no_clock();
  logic [31:0] value;
  limit_us = 230.0;
  fails_allowed_a = 1;
  fails_allowed_b = 1;
  // SCAN scan_words 8, CONTROL wake_frames 2
  bring_up(0.2, 0.3, NEVER, NEVER, FAST_SCAN);
  while (die_a.fails == 0 || die_b.fails == 0) @(posedge pclk_a);
  #5_000_000;
  die_a.apb.read(STATUS, value);
  if (value[2:0] != RX_FAIL || value[6:4] != CAUSE_NO_CLOCK || value[13] != 1'b1)
    failed($sformatf("die A STATUS reads %h, not FAIL(NO_CLOCK)", value));
  die_b.apb.read(STATUS, value);
  if (value[2:0] != RX_FAIL || value[6:4] != CAUSE_NO_CLOCK || value[13] != 1'b1)
    failed($sformatf("die B STATUS reads %h, not FAIL(NO_CLOCK)", value));
  if (die_a.fail_time < 199.0e6 || die_a.fail_time > 202.0e6 || die_b.fail_time < 199.0e6 ||
      die_b.fail_time > 202.0e6)
    failed($sformatf("FAIL at %0.1f and %0.1f us, not 200 us after reset", die_a.fail_time / 1.0e6,
                     die_b.fail_time / 1.0e6));
  if (die_a.fails != 1 || die_b.fails != 1) failed("FAIL entered more than once");
  finish_case(1'b1, $sformatf("FAIL(NO_CLOCK) at %0.1f us (A) and %0.1f us (B), read in STATUS",
                              die_a.fail_time / 1.0e6, die_b.fail_time / 1.0e6));
endtask

// SLEEP AND WAKE IN MISSION
task automatic case_sleep_wake();
  int edges;
  limit_us = 150.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS);
  fork
    set_sleep_a(1'b1);
    set_sleep_b(1'b1);
  join
  while (die_a.ctrl.tx_state != TX_SLEEP || die_b.ctrl.tx_state != TX_SLEEP) @(posedge pclk_a);
  while (die_a.ctrl.rx_state != RX_PAUSE || die_b.ctrl.rx_state != RX_PAUSE) @(posedge pclk_a);
  edges = 0;
  fork : asleep
    forever @(posedge a_tx_clk) edges++;
    begin
      repeat (300) begin
        #10_000;
        if (a_mux_en !== 1'b0 || b_mux_en !== 1'b0) failed("mux_en high in SLEEP");
        if (die_a.rx_valid !== 1'b0 || die_b.rx_valid !== 1'b0) failed("rx_valid high while asleep");
      end
    end
  join_any
  disable asleep;
  if (edges < 100) failed($sformatf("tx_clk made %0d edges in 3 us of SLEEP", edges));
  fork
    set_sleep_a(1'b0);
    set_sleep_b(1'b0);
  join
  while (link_up()) @(posedge pclk_a);
  wait_up();
  wait_words(WORDS);
  finish_case(1'b1, $sformatf("both asleep 3 us with tx_clk running, awake again; words lost in flight %0d (A) and %0d (B)",
                              die_a.core.skipped, die_b.core.skipped));
endtask

// ONE DIRECTION ASLEEP
// Die A's TX sleeps and wakes while die B's TX stays in MISSION, so no frame carries READY back. Three
// wake frames (26 us) against the rescan of an 8-word scan, ALIGN and LOCK (about 16 us) stand in for
// the default eight frames against the default scan.
task automatic case_one_asleep();
  int      a_checked;
  realtime b_ready_again;
  realtime a_mission_again;
  limit_us = 200.0;
  wake_frames_set = 3;
  // SCAN scan_words 8, CONTROL wake_frames 3
  bring_up(0.2, 0.3, 0.0, 0.0, FAST_SCAN);
  wait_up();
  wait_words(WORDS);
  set_sleep_a(1'b1);
  while (die_a.ctrl.tx_state != TX_SLEEP || die_b.ctrl.rx_state != RX_PAUSE) @(posedge pclk_a);
  a_checked = die_a.core.checked;
  #3_000_000;
  if (die_a.core.checked < a_checked + 300) failed("link BA stopped delivering while die A slept");
  if (die_b.ctrl.tx_state != TX_MISSION) failed("die B's TX left MISSION");
  set_sleep_a(1'b0);
  fork
    begin while (die_b.rx_ready !== 1'b1) @(posedge pclk_b); b_ready_again = $realtime; end
    begin while (die_a.ctrl.tx_state != TX_MISSION) @(negedge a_tx_clk); a_mission_again = $realtime; end
  join
  if (a_mission_again < b_ready_again)
    failed($sformatf("die A entered MISSION at %0.2f us, before die B's RX was READY at %0.2f us",
                     a_mission_again / 1.0e6, b_ready_again / 1.0e6));
  wait_words(WORDS);
  if (die_b.ctrl.tx_state != TX_MISSION) failed("die B's TX left MISSION");
  finish_case(1'b1, $sformatf("die B READY again at %0.1f us, die A in MISSION at %0.1f us; link BA kept delivering",
                              b_ready_again / 1.0e6, a_mission_again / 1.0e6));
endtask

// DETECTOR SWEPT IN MISSION
// The detector's stage delay is stepped up and back down. The code must follow each way without turning
// back, and end where it started. Only a code held for two tx_clk cycles counts, because a change passes
// through the OR of the old and new codes for one cycle.
task automatic case_detector_sweep();
  logic [3:0] start_code;
  logic [3:0] last;
  logic [3:0] sample;
  logic [3:0] sample_before;
  int         moves_up;
  int         moves_down;
  int         reversals;
  limit_us = 150.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS / 2);
  start_code = a_seg_code;
  last = a_seg_code;
  sample = a_seg_code;
  moves_up = 0;
  moves_down = 0;
  reversals = 0;
  for (int step = 1; step <= 24; step++) begin
    ab.det_scale = (step <= 12) ? 1.0 + 0.05 * step : 1.0 + 0.05 * (24 - step);
    repeat (150) begin
      @(negedge a_tx_clk);
      sample_before = sample;
      sample = a_seg_code;
      if (sample == sample_before && sample != last) begin
        if (step <= 12) begin
          if (a_seg_code < last) reversals++;
          moves_up++;
        end else begin
          if (a_seg_code > last) reversals++;
          moves_down++;
        end
        $display("sweep det_scale=%0.2f det_count=%0d seg_code=%0d", ab.det_scale, die_a.ctrl.det_count,
                 sample);
        last = sample;
      end
    end
  end
  repeat (200) @(negedge a_tx_clk);
  if (reversals != 0) failed($sformatf("the code turned back %0d times", reversals));
  if (moves_up == 0 || moves_down == 0) failed("the code did not follow the detector");
  if (a_seg_code != start_code) failed($sformatf("code %0d at the end, %0d at the start", a_seg_code, start_code));
  wait_words(WORDS / 2);
  finish_case(1'b1, $sformatf("code %0d, %0d moves up and %0d down with no turn back, back to %0d",
                              start_code, moves_up, moves_down, a_seg_code));
endtask

// RANDOM READS BETWEEN TWO COUNTS
// The detector's delay is set at random, read by read, between two values that give two adjacent counts
// on either side of a code boundary. The code must not change.
task automatic case_random_reads();
  real        scales [0:40];
  int         counts [0:40];
  int         low;
  int         high;
  real        scale_low;
  real        scale_high;
  int         seen_low;
  int         seen_high;
  int         changes;
  int         seed;
  int         coin;
  int         b_target;
  logic [3:0] held;
  limit_us = 220.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS / 2);

  // Counts against the stage delay
  for (int k = 0; k <= 40; k++) begin
    scales[k] = 0.8 + 0.02 * k;
    ab.det_scale = scales[k];
    repeat (24) @(negedge a_tx_clk);
    counts[k] = int'(die_a.ctrl.det_count);
  end

  // The first boundary of the code at or above the nominal delay (k = 10), else the nearest below it
  low = -1;
  for (int k = 10; k <= 40 && low < 0; k++)
    if (counts[k] + 1 == counts[k - 1] &&
        die_a.ctrl.tx.map.units(5'(counts[k])) != die_a.ctrl.tx.map.units(5'(counts[k - 1])))
      low = k;
  for (int k = 9; k >= 1 && low < 0; k--)
    if (counts[k] + 1 == counts[k - 1] &&
        die_a.ctrl.tx.map.units(5'(counts[k])) != die_a.ctrl.tx.map.units(5'(counts[k - 1])))
      low = k;
  if (low < 0) begin
    failed("no code boundary found between adjacent counts");
    finish_case(1'b0, "no boundary");
  end
  high = low - 1;
  scale_high = (high > 0 && counts[high - 1] == counts[high]) ? scales[high - 1] : scales[high];
  scale_low  = (low < 40 && counts[low + 1] == counts[low]) ? scales[low + 1] : scales[low];
  $display("random reads between count %0d (det_scale %0.2f) and count %0d (det_scale %0.2f)", counts[high],
           scale_high, counts[low], scale_low);

  // Settle on the higher count, then the reads. Die B's TX sleeps and its PLL stops meanwhile, because
  // link BA adds nothing to this case and costs half of its simulation time.
  set_sleep_b(1'b1);
  while (die_b.ctrl.tx_state != TX_SLEEP || b_mux_en !== 1'b0) @(posedge pclk_b);
  pll_b_on = 1'b0;
  ab.det_scale = scale_high;
  repeat (600) @(negedge a_tx_clk);
  held = a_seg_code;
  seen_low = 0;
  seen_high = 0;
  changes = 0;
  // The reads are drawn with $dist_normal, which gives the same sequence in Icarus and Verilator.
  seed = 5;
  for (int read = 0; read < 10000; read++) begin
    @(posedge die_a.tx_wclk);
    coin = $dist_normal(seed, 0, 1000);
    ab.det_scale = (coin < 0) ? scale_low : scale_high;
    @(negedge die_a.tx_wclk);
    if (die_a.ctrl.det_count == 5'(counts[low])) seen_low++;
    else if (die_a.ctrl.det_count == 5'(counts[high])) seen_high++;
    if (a_seg_code != held) begin
      changes++;
      held = a_seg_code;
    end
  end
  if (changes != 0) failed($sformatf("the code changed %0d times in 10^4 reads", changes));
  if (seen_low < 3000 || seen_high < 3000)
    failed($sformatf("reads gave count %0d %0d times and count %0d %0d times", counts[low], seen_low,
                     counts[high], seen_high));
  ab.det_scale = 1.0;
  b_target = die_b.core.checked + WORDS / 2;
  while (die_b.core.checked < b_target) @(posedge pclk_b);
  finish_case(1'b1, $sformatf("10^4 reads: count %0d %0d times, count %0d %0d times, code %0d held",
                              counts[low], seen_low, counts[high], seen_high, held));
endtask

// CLOCK PATH OFFSET
// Link AB gets k eighths of a UI and link BA k + 4, so four runs cover every eighth.
task automatic case_clock_offset(input int k);
  case_name = $sformatf("clock_offset_%0d_%0d", k, k + 4);
  limit_us = 80.0;
  ab.clk_offset_ps = 62.5 * k;
  ba.clk_offset_ps = 62.5 * (k + 4);
  // SCAN scan_words 8, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, FAST_SCAN);
  wait_up();
  wait_words(WORDS);
  finish_case(1'b1, $sformatf("offset %0.1f ps on AB and %0.1f ps on BA, %s, rx_skew %0d (B) and %0d (A)",
                              ab.clk_offset_ps, ba.clk_offset_ps, up_times(), b_rx_skew, a_rx_skew));
endtask

// TX AND RX FROM DIFFERENT CORNERS
// Compiled with link AB slow TX and fast RX, link BA fast TX and slow RX.
task automatic case_corners();
  limit_us = 100.0;
  // SCAN scan_words 8, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, FAST_SCAN);
  wait_up();
  wait_words(WORDS);
  finish_case(1'b1, $sformatf("AB corners %0d to %0d: %s; BA corners %0d to %0d: %s", AB_TX_CORNER, AB_RX_CORNER,
                              die_b.chosen(), BA_TX_CORNER, BA_RX_CORNER, die_a.chosen()));
endtask

// SCAN COLD, MISSION HOT
task automatic case_temp_swing();
  logic [3:0] a_cold;
  logic [3:0] b_cold;
  limit_us = 100.0;
  ab.tx_temp_c = -40.0;
  ab.rx_temp_c = -40.0;
  ba.tx_temp_c = -40.0;
  ba.rx_temp_c = -40.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS / 2);
  a_cold = a_seg_code;
  b_cold = b_seg_code;
  for (int step = 1; step <= 29; step++) begin
    #200_000;
    ab.tx_temp_c = -40.0 + 5.0 * step;
    ab.rx_temp_c = -40.0 + 5.0 * step;
    ba.tx_temp_c = -40.0 + 5.0 * step;
    ba.rx_temp_c = -40.0 + 5.0 * step;
  end
  wait_words(WORDS);
  if (!link_up()) failed("the link left MISSION or READY when hot");
  finish_case(1'b1, $sformatf("trained at -40 C, %0d words a way at 105 C; codes %0d/%0d cold, %0d/%0d hot",
                              WORDS, a_cold, b_cold, a_seg_code, b_seg_code));
endtask

// RAIL STEP AFTER TRAINING
task automatic case_rail_step();
  limit_us = 100.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS / 2);
  ab.rx_rail_mv = -20.0;
  ba.rx_rail_mv = 20.0;
  wait_words(2 * WORDS);
  if (!link_up()) failed("the link left MISSION or READY after the step");
  finish_case(1'b1, "RX rails stepped by -20 mV (B) and +20 mV (A) in MISSION");
endtask

// OFFSET BEYOND THE TRIM RANGE
// Die B's slicer 5 (pin 2, odd) gets 250 mV. Its RX must end in FAIL(CAL_RANGE), seen in STATUS.
task automatic case_overrange();
  logic [31:0] value;
  limit_us = 80.0;
  fails_allowed_b = 1;
  ab.offset_inject_mv[5] = 250.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  while (die_b.fails == 0) @(posedge pclk_a);
  #2_000_000;
  die_b.apb.read(STATUS, value);
  if (die_b.fail_cause_seen != CAUSE_CAL_RANGE || value[6:4] != CAUSE_CAL_RANGE || value[2:0] != RX_FAIL)
    failed($sformatf("die B failed with cause %0d, STATUS %h, not FAIL(CAL_RANGE)", die_b.fail_cause_seen, value));
  stop_if_failed();
  while (die_a.rx_ready !== 1'b1) @(posedge pclk_a);
  if (die_a.ctrl.tx_state == TX_MISSION) failed("die A left TRAIN with die B's RX failed");
  finish_case(1'b1, $sformatf("die B FAIL(CAL_RANGE) at %0.1f us, read in STATUS; die A READY on link BA",
                              die_b.fail_time / 1.0e6));
endtask

// LONG MISSION RUN
// Every decision of the run is checked against the far core's words, so the bits counted are bits decided.
task automatic case_long_run(input int words);
  limit_us = 60.0 + 0.012 * words;
  // SCAN scan_words 8, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, FAST_SCAN);
  wait_up();
  show_registers_a();
  show_registers_b();
  wait_words(words);
  if (!link_up()) failed("the link left MISSION or READY in the long run");
  finish_case(1'b1, $sformatf("%s, %0d words a way in MISSION, %0d and %0d bit errors", up_times(),
                              words, die_a.core.bit_errors, die_b.core.bit_errors));
endtask

// SCAN COLD, RUN HOT
// Compiled with the cold set first and the hot set as the swapped pair. Both links train on the cold set, and
// then each receiver and detector is handed over to the hot set, with the trims and rx_skew of the cold scan.
task automatic case_scan_cold();
  logic [3:0] a_cold;
  logic [3:0] b_cold;
  limit_us = 100.0;
  if (SWAP_CORNER < 0) begin
    failed("compiled without a swapped set");
    finish_case(1'b0, "no hot set");
  end
  // SCAN scan_words 8, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, FAST_SCAN);
  wait_up();
  wait_words(WORDS / 2);
  a_cold = a_seg_code;
  b_cold = b_seg_code;
  fork
    swap_ab();
    swap_ba();
  join
  #5_000_000;
  wait_words(2 * WORDS);
  if (!link_up()) failed("the link left MISSION or READY when hot");
  finish_case(1'b1, $sformatf("trained on set %0d, %0d words a way on set %0d; codes %0d/%0d cold, %0d/%0d hot; %s",
                              AB_TX_CORNER, 2 * WORDS, SWAP_CORNER, a_cold, b_cold, a_seg_code, b_seg_code,
                              up_times()));
endtask

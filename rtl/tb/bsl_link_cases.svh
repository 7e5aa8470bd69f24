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
// The stop run ahead of the parked clock delivers every word that either TX accepted, so no word may be
// missing on either die. A sleep adds nothing to unsure_words and retrains nothing.
task automatic case_sleep_wake();
  int edges;
  limit_us = 150.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS);
  die_a.mark();
  die_b.mark();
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
  read_recovery_both();
  die_a.check_planned(1);
  die_b.check_planned(1);
  finish_case(1'b1, $sformatf("both asleep 3 us with tx_clk running, awake again; A: %s; B: %s",
                              die_a.planned_fields(), die_b.planned_fields()));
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
  die_a.mark();
  die_b.mark();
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
  if (die_a.ready_left_after != 0) failed("die A's RX left READY while only die A's TX slept");
  read_recovery_both();
  die_a.check_planned(0);
  die_b.check_planned(1);
  finish_case(1'b1, $sformatf("die B READY again at %0.1f us, die A in MISSION at %0.1f us; link BA kept delivering; A: %s; B: %s",
                              b_ready_again / 1.0e6, a_mission_again / 1.0e6, die_a.planned_fields(),
                              die_b.planned_fields()));
endtask

// DETECTOR SWEPT IN MISSION
// The detector's stage delay is stepped up and back down. Each half of the code must follow each way without
// turning back, and end where it started. Only codes held for two tx_clk cycles count, because a change passes
// through the OR of the old and new codes for one cycle.
task automatic case_detector_sweep();
  logic [7:0] start_code;
  logic [7:0] last;
  logic [7:0] sample;
  logic [7:0] sample_before;
  int         moves_up;
  int         moves_down;
  int         reversals;
  limit_us = 150.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS / 2);
  start_code = {a_up_code, a_down_code};
  last = start_code;
  sample = start_code;
  moves_up = 0;
  moves_down = 0;
  reversals = 0;
  for (int step = 1; step <= 24; step++) begin
    ab.det_scale = (step <= 12) ? 1.0 + 0.05 * step : 1.0 + 0.05 * (24 - step);
    repeat (150) begin
      @(negedge a_tx_clk);
      sample_before = sample;
      sample = {a_up_code, a_down_code};
      if (sample == sample_before && sample != last) begin
        if (step <= 12) begin
          if (sample[7:4] < last[7:4] || sample[3:0] < last[3:0]) reversals++;
          moves_up++;
        end else begin
          if (sample[7:4] > last[7:4] || sample[3:0] > last[3:0]) reversals++;
          moves_down++;
        end
        $display("sweep det_scale=%0.2f det_count=%0d codes=%0d/%0d", ab.det_scale, die_a.ctrl.det_count,
                 sample[7:4], sample[3:0]);
        last = sample;
      end
    end
  end
  repeat (200) @(negedge a_tx_clk);
  if (reversals != 0) failed($sformatf("the codes turned back %0d times", reversals));
  if (moves_up == 0 || moves_down == 0) failed("the codes did not follow the detector");
  if ({a_up_code, a_down_code} != start_code)
    failed($sformatf("codes %0d/%0d at the end, %0d/%0d at the start", a_up_code, a_down_code, start_code[7:4],
                     start_code[3:0]));
  wait_words(WORDS / 2);
  finish_case(1'b1, $sformatf("codes %0d/%0d, %0d moves up and %0d down with no turn back, back to %0d/%0d",
                              start_code[7:4], start_code[3:0], moves_up, moves_down, a_up_code, a_down_code));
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
  logic [7:0] held;
  logic       rail;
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

  // The first boundary of the codes at or above the nominal delay (k = 10), else the nearest below it, at the
  // rail bit that the comparator reads
  rail = die_a.ctrl.det_rail;
  low = -1;
  for (int k = 10; k <= 40 && low < 0; k++)
    if (counts[k] + 1 == counts[k - 1] &&
        die_a.ctrl.tx.map.codes(5'(counts[k]), rail) != die_a.ctrl.tx.map.codes(5'(counts[k - 1]), rail))
      low = k;
  for (int k = 9; k >= 1 && low < 0; k--)
    if (counts[k] + 1 == counts[k - 1] &&
        die_a.ctrl.tx.map.codes(5'(counts[k]), rail) != die_a.ctrl.tx.map.codes(5'(counts[k - 1]), rail))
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
  held = {a_up_code, a_down_code};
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
    if ({a_up_code, a_down_code} != held) begin
      changes++;
      held = {a_up_code, a_down_code};
    end
  end
  if (changes != 0) failed($sformatf("the codes changed %0d times in 10^4 reads", changes));
  if (seen_low < 3000 || seen_high < 3000)
    failed($sformatf("reads gave count %0d %0d times and count %0d %0d times", counts[low], seen_low,
                     counts[high], seen_high));
  ab.det_scale = 1.0;
  b_target = die_b.core.checked + WORDS / 2;
  while (die_b.core.checked < b_target) @(posedge pclk_b);
  finish_case(1'b1, $sformatf("10^4 reads: count %0d %0d times, count %0d %0d times, codes %0d/%0d held",
                              counts[low], seen_low, counts[high], seen_high, held[7:4], held[3:0]));
endtask

// MISSION WITHOUT A LOSS
// No word missing on either die, no RX out of READY and no TX out of MISSION since the mark, and no retrain.
function automatic void check_undisturbed(input string what);
  if (die_a.core.skipped != 0 || die_b.core.skipped != 0)
    failed($sformatf("%0d (A) and %0d (B) words missing %s", die_a.core.skipped, die_b.core.skipped, what));
  if (die_a.ready_left_after != 0 || die_b.ready_left_after != 0) failed($sformatf("an RX left READY %s", what));
  if (die_a.mission_left_after != 0 || die_b.mission_left_after != 0) failed($sformatf("a TX left MISSION %s", what));
  if (die_a.retrains != 0 || die_b.retrains != 0 || die_a.unsure_words != 0 || die_b.unsure_words != 0)
    failed($sformatf("retrains %0d and %0d, unsure_words %0d and %0d %s", die_a.retrains, die_b.retrains,
                     die_a.unsure_words, die_b.unsure_words, what));
  if (!link_up()) failed($sformatf("the link is down %s", what));
endfunction

// TX RAILS APART
// Die A's TX has VDD 60 mV above its set and VDDQ 20 mV below, so its rail comparator reads low. The detector's
// delay is scaled to give count 11, where the rail bit decides the codes (7/7 high, 6/6 low). Die A must apply
// the rail-low codes from its first read on, CODE must read them with rail bit 0, and both links must carry
// their words.
localparam real APART_VDD_MV  = 60.0;
localparam real APART_VDDQ_MV = -20.0;
localparam real APART_SCALE   = 0.91;

task automatic case_rails_apart();
  logic [31:0] value;
  real         ratio;
  limit_us = 80.0;
  ab.tx_vdd_offset_mv  = APART_VDD_MV;
  ab.tx_vddq_offset_mv = APART_VDDQ_MV;
  ab.det_scale         = APART_SCALE;
  ratio = (ab.tx_vddq_set_mv + APART_VDDQ_MV) / (ab.tx_vdd_set_mv + APART_VDD_MV);
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  die_a.mark();
  die_b.mark();
  wait_words(WORDS);
  if (die_a.ctrl.det_count != 5'd11) failed($sformatf("die A counts %0d stages, not 11", die_a.ctrl.det_count));
  if (a_det_rail_high !== 1'b0 || die_a.ctrl.det_rail !== 1'b0) failed("die A's rail comparator reads high");
  if (a_up_code != 4'd6 || a_down_code != 4'd6)
    failed($sformatf("die A applies %0d/%0d, not the rail-low 6/6 of count 11", a_up_code, a_down_code));
  die_a.apb.read(CODE, value);
  if (value[13] != 1'b0 || value[12:8] != 5'd11 || value[7:0] != 8'h66)
    failed($sformatf("die A CODE reads %h, not rail 0, count 11, codes 6/6", value));
  check_registers_a();
  read_recovery_both();
  check_undisturbed("with die A's rails apart");
  finish_case(1'b1, $sformatf("die A TX VDD %0.0f mV, VDDQ %0.0f mV from its set (VDDQ/VDD %0.3f): count %0d, rail bit %0d, codes %0d/%0d; %0d (A) and %0d (B) words checked, none missing",
                              APART_VDD_MV, APART_VDDQ_MV, ratio, die_a.ctrl.det_count, die_a.ctrl.det_rail,
                              a_up_code, a_down_code, die_a.core.checked, die_b.core.checked));
endtask

// VDDQ ACROSS THE THRESHOLD IN MISSION
// Die A's detector is scaled to give count 9, where the rail bit moves both halves (8/8 high, 7/7 low). Its
// VDDQ steps 25 mV down, below 0.3175 of VDD, and later back. Each time the codes must hold through 63 reads
// of the new rail bit and change on the 64th, through the OR of the old and new codes for one tx_clk cycle.
// No word may be lost or wrong and no TX may retrain.
localparam real CROSS_SCALE   = 1.1;
localparam real CROSS_VDDQ_MV = -25.0;
localparam int  HOLD_READS    = 64;

// The step lands while det_start is low, so every read after it sees the new level. Reads are counted on
// the negedge after det_start rises, and the codes of a read show on the negedge after its capture.
task automatic rail_cross_step(input real vddq_offset, input logic [7:0] from, input logic [7:0] to,
                               output string note);
  int         reads;
  int         changes;
  int         first_at;
  logic       start_before;
  logic [7:0] now;
  logic [7:0] last;
  logic [7:0] passed;
  while (a_det_start !== 1'b0) @(negedge a_tx_clk);
  ab.tx_vddq_offset_mv = vddq_offset;
  reads = 0;
  changes = 0;
  first_at = -1;
  start_before = 1'b0;
  last = {a_up_code, a_down_code};
  passed = last;
  if (last != from) failed($sformatf("die A at %0d/%0d before the step, not %0d/%0d", last[7:4], last[3:0],
                                     from[7:4], from[3:0]));
  while (reads < HOLD_READS + 8) begin
    @(negedge a_tx_clk);
    if (a_det_start === 1'b1 && start_before !== 1'b1) reads++;
    start_before = a_det_start;
    now = {a_up_code, a_down_code};
    if (now != last) begin
      changes++;
      if (changes == 1) begin
        first_at = reads;
        passed = now;
      end
      last = now;
    end
  end
  if (first_at != HOLD_READS)
    failed($sformatf("die A's codes first moved after %0d reads of the new rail bit, not %0d", first_at, HOLD_READS));
  if (changes != 2 || passed != (from | to) || last != to)
    failed($sformatf("die A's codes moved %0d times, through %0d/%0d to %0d/%0d, not once through %0d/%0d to %0d/%0d",
                     changes, passed[7:4], passed[3:0], last[7:4], last[3:0], (from[7:4] | to[7:4]),
                     (from[3:0] | to[3:0]), to[7:4], to[3:0]));
  note = $sformatf("%0d/%0d to %0d/%0d through %0d/%0d on read %0d", from[7:4], from[3:0], last[7:4], last[3:0],
                   passed[7:4], passed[3:0], first_at);
endtask

task automatic case_rail_cross();
  string down_note;
  string up_note;
  limit_us = 80.0;
  ab.det_scale = CROSS_SCALE;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS / 2);
  if (die_a.ctrl.det_count != 5'd9) failed($sformatf("die A counts %0d stages, not 9", die_a.ctrl.det_count));
  die_a.mark();
  die_b.mark();
  rail_cross_step(CROSS_VDDQ_MV, {4'd8, 4'd8}, {4'd7, 4'd7}, down_note);
  if (die_a.ctrl.det_rail !== 1'b0) failed("die A's rail bit reads high with VDDQ stepped down");
  wait_words(WORDS / 2);
  rail_cross_step(0.0, {4'd7, 4'd7}, {4'd8, 4'd8}, up_note);
  if (die_a.ctrl.det_rail !== 1'b1) failed("die A's rail bit reads low with VDDQ back");
  wait_words(WORDS / 2);
  read_recovery_both();
  check_undisturbed("across the rail steps");
  finish_case(1'b1, $sformatf("die A VDDQ stepped by %0.0f mV at count %0d: %s; back: %s; %0d (A) and %0d (B) words checked, none missing, no retrain",
                              CROSS_VDDQ_MV, die_a.ctrl.det_count, down_note, up_note, die_a.core.checked,
                              die_b.core.checked));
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

// Both dies' codes as up/down, die A's first
function automatic string pair_text(input logic [7:0] a, input logic [7:0] b);
  return $sformatf("%0d/%0d and %0d/%0d", a[7:4], a[3:0], b[7:4], b[3:0]);
endfunction

// SCAN COLD, MISSION HOT
task automatic case_temp_swing();
  logic [7:0] a_cold;
  logic [7:0] b_cold;
  limit_us = 100.0;
  ab.tx_temp_c = -40.0;
  ab.rx_temp_c = -40.0;
  ba.tx_temp_c = -40.0;
  ba.rx_temp_c = -40.0;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS / 2);
  a_cold = {a_up_code, a_down_code};
  b_cold = {b_up_code, b_down_code};
  for (int step = 1; step <= 29; step++) begin
    #200_000;
    ab.tx_temp_c = -40.0 + 5.0 * step;
    ab.rx_temp_c = -40.0 + 5.0 * step;
    ba.tx_temp_c = -40.0 + 5.0 * step;
    ba.rx_temp_c = -40.0 + 5.0 * step;
  end
  wait_words(WORDS);
  if (!link_up()) failed("the link left MISSION or READY when hot");
  finish_case(1'b1, $sformatf("trained at -40 C, %0d words a way at 105 C; codes %s cold, %s hot", WORDS,
                              pair_text(a_cold, b_cold), pair_text({a_up_code, a_down_code}, {b_up_code, b_down_code})));
endtask

// RAIL STEP AFTER TRAINING
// The RX rails step by -20 mV (die B) and +20 mV (die A) in MISSION. Both TXs then sleep and wake, and each
// RX's rescan after its planned pause must move the chosen setting by the clock path's shift at the kept
// setting, with both ends of its passing range inside its window. The scan counts 16 words a setting, so the
// rescan counts 4 and places the range's ends within a setting.
localparam real RAIL_STEP_A_MV   = 20.0;
localparam real RAIL_STEP_B_MV   = -20.0;
localparam real SHIFT_SLACK      = 1.5;   // settings: each end of the range within one, halved in the middle
localparam int  RAIL_SCAN_WORDS  = 16;

// Setting at the stepped rail whose clkrx delay equals the delay at the kept setting before the step,
// from the model's own clock path (delay0 - rail_ps * mv + (step + step_rail * mv) * setting).
function automatic real rail_shift(input int corner, input int setting, input real mv);
  real step;
  step = rnm_params::clk_step_ps(corner);
  return (step * setting + rnm_params::rail_ps_per_mv(corner) * mv)
         / (step + rnm_params::step_ps_per_mv(corner) * mv) - setting;
endfunction

task automatic case_rail_step();
  int a_full;
  int b_full;
  int a_first;
  int b_first;
  string a_fields;
  string b_fields;
  limit_us = 200.0;
  // SCAN scan_words 16, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, RAIL_SCAN_WORDS);
  wait_up();
  wait_words(WORDS / 2);
  a_full = die_a.last_scan(1'b0, 0);
  b_full = die_b.last_scan(1'b0, 0);
  if (a_full < 0 || b_full < 0) begin
    failed("no full scan recorded");
    finish_case(1'b0, "no full scan");
  end
  ab.rx_rail_mv = RAIL_STEP_B_MV;
  ba.rx_rail_mv = RAIL_STEP_A_MV;
  wait_words(WORDS);
  if (!link_up()) failed("the link left MISSION or READY after the step");
  a_first = die_a.scans;
  b_first = die_b.scans;
  die_a.mark();
  die_b.mark();
  fork
    set_sleep_a(1'b1);
    set_sleep_b(1'b1);
  join
  while (die_a.ctrl.tx_state != TX_SLEEP || die_b.ctrl.tx_state != TX_SLEEP) @(posedge pclk_a);
  while (die_a.ctrl.rx_state != RX_PAUSE || die_b.ctrl.rx_state != RX_PAUSE) @(posedge pclk_a);
  #1_000_000;
  fork
    set_sleep_a(1'b0);
    set_sleep_b(1'b0);
  join
  while (link_up()) @(posedge pclk_a);
  wait_up();
  wait_words(WORDS);
  read_recovery_both();
  die_a.check_planned(1);
  die_b.check_planned(1);
  a_fields = die_a.rescan_fields(a_full, a_first, rail_shift(BA_RX_CORNER, die_a.scan_chosen[a_full], RAIL_STEP_A_MV),
                                 SHIFT_SLACK);
  b_fields = die_b.rescan_fields(b_full, b_first, rail_shift(AB_RX_CORNER, die_b.scan_chosen[b_full], RAIL_STEP_B_MV),
                                 SHIFT_SLACK);
  finish_case(1'b1, $sformatf("RX rails stepped by %0.0f mV (B) and %0.0f mV (A) in MISSION, then a pause; A: %s %s; B: %s %s",
                              RAIL_STEP_B_MV, RAIL_STEP_A_MV, a_fields, die_a.planned_fields(), b_fields,
                              die_b.planned_fields()));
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
  logic [7:0] a_cold;
  logic [7:0] b_cold;
  limit_us = 100.0;
  if (SWAP_CORNER < 0) begin
    failed("compiled without a swapped set");
    finish_case(1'b0, "no hot set");
  end
  // SCAN scan_words 8, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, FAST_SCAN);
  wait_up();
  wait_words(WORDS / 2);
  a_cold = {a_up_code, a_down_code};
  b_cold = {b_up_code, b_down_code};
  fork
    swap_ab();
    swap_ba();
  join
  #5_000_000;
  wait_words(2 * WORDS);
  if (!link_up()) failed("the link left MISSION or READY when hot");
  finish_case(1'b1, $sformatf("trained on set %0d, %0d words a way on set %0d; codes %s cold, %s hot; %s",
                              AB_TX_CORNER, 2 * WORDS, SWAP_CORNER, pair_text(a_cold, b_cold),
                              pair_text({a_up_code, a_down_code}, {b_up_code, b_down_code}), up_times()));
endtask

// RECOVERY
// A die reset loses the words in its own pipelines, which no TX counts: the word register and the gear of
// its TX and the word in its serialiser, one on the pins, and the far RX's raw word, slip window, up to three
// delay words and data register.
localparam int RESET_LOSS_WORDS = 10;
localparam int LOSS_WINDOW      = 64;     // word edges that a TX counts back on a retrain
localparam int RECOVERY_FAILS   = 2;      // FAIL entries that a recovery may pass through, each retried

task automatic read_recovery_both();
  fork
    die_a.read_recovery();
    die_b.read_recovery();
  join
endtask

function automatic bit recovered(input realtime since);
  return link_up() && die_a.ready_last > since && die_b.ready_last > since && die_a.mission_last > since &&
         die_b.mission_last > since;
endfunction

// Checks common to the recovery cases, on each die's words missing against its bound. A TX whose RX was
// blind counts every word taken since, so its count may pass the window.
function automatic void check_recovery(input int a_bound, input int b_bound, input bit blind = 1'b0);
  if (die_a.core.skipped > a_bound)
    failed($sformatf("die A found %0d words of die B missing against a bound of %0d", die_a.core.skipped, a_bound));
  if (die_b.core.skipped > b_bound)
    failed($sformatf("die B found %0d words of die A missing against a bound of %0d", die_b.core.skipped, b_bound));
  if (!die_a.retry_causes_only() || !die_b.retry_causes_only())
    failed($sformatf("FAIL causes %s (A) and %s (B), not SKEW, ALIGN or LOCK", die_a.fail_cause_list(),
                     die_b.fail_cause_list()));
  if (die_a.retries != die_a.fails_left || die_b.retries != die_b.fails_left)
    failed($sformatf("retries %0d (A) and %0d (B) against %0d and %0d exits from FAIL", die_a.retries,
                     die_b.retries, die_a.fails_left, die_b.fails_left));
  if (!blind && (die_a.unsure_words > LOSS_WINDOW * die_a.retrains || die_b.unsure_words > LOSS_WINDOW * die_b.retrains))
    failed($sformatf("unsure_words %0d (A) and %0d (B) beyond %0d a retrain", die_a.unsure_words,
                     die_b.unsure_words, LOSS_WINDOW));
endfunction

function automatic string recovery_text(input int a_bound, input int b_bound);
  return $sformatf("A: %s %s skipped=%0d bound=%0d checked=%0d; B: %s %s skipped=%0d bound=%0d checked=%0d",
                   die_a.event_fields(), die_a.recovery_fields(), die_a.core.skipped, a_bound, die_a.core.checked,
                   die_b.event_fields(), die_b.recovery_fields(), die_b.core.skipped, b_bound, die_b.core.checked);
endfunction

// CLOCK STALL IN MISSION
// Die B's PLL stops for 2 us. Die A's RX loses the clock without a stop run, so its TX retrains, and die
// B's RX sees the stop run and the frames after it and retrains die B's TX once its clock is back. Each
// core may find missing only the words that the far TX counted in unsure_words.
task automatic case_clock_stall();
  realtime stall_at;
  limit_us = 160.0;
  fails_allowed_a = RECOVERY_FAILS;
  fails_allowed_b = RECOVERY_FAILS;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS);
  stall_at = $realtime;
  die_a.mark();
  die_b.mark();
  pll_b_on = 1'b0;
  #2_000_000;
  pll_b_on = 1'b1;
  while (!recovered(stall_at)) @(posedge pclk_a);
  wait_words(WORDS);
  read_recovery_both();
  check_recovery(die_b.unsure_words, die_a.unsure_words);
  if (die_a.retrains < 1 || die_b.retrains < 1)
    failed($sformatf("retrains %0d (A) and %0d (B); both TXs must retrain", die_a.retrains, die_b.retrains));
  if (die_b.far_stops < 1) failed("die B's RX counted no stop run from die A's retrain");
  finish_case(1'b1, $sformatf("die B's PLL stopped at=%0.2f us for length=2.00 us; %s", stall_at / 1.0e6,
                              recovery_text(die_b.unsure_words, die_a.unsure_words)));
endtask

// ONE DIE RESET IN MISSION
// Die B's rst_n is held low for 1 us with its preset_n high, so its registers keep their values. Die B's
// words lost with its own pipelines are held to RESET_LOSS_WORDS, and die A's to die A's unsure_words.
task automatic case_die_reset();
  realtime reset_at;
  limit_us = 170.0;
  fails_allowed_a = RECOVERY_FAILS;
  fails_allowed_b = RECOVERY_FAILS;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS);
  reset_at = $realtime;
  die_a.mark();
  die_b.mark();
  rst_b = 1'b0;
  #1_000_000;
  rst_b = 1'b1;
  while (!recovered(reset_at)) @(posedge pclk_a);
  wait_words(WORDS);
  read_recovery_both();
  check_recovery(RESET_LOSS_WORDS, die_a.unsure_words);
  if (die_a.retrains < 1) failed("die A's TX did not retrain");
  finish_case(1'b1, $sformatf("die B's rst_n low at=%0.2f us for length=1.00 us; %s", reset_at / 1.0e6,
                              recovery_text(RESET_LOSS_WORDS, die_a.unsure_words)));
endtask

// CLOCK STALL WHILE THE FAR TX SLEEPS
// Die A's TX sleeps, so die B's RX takes a planned pause and no frame tells die B of die A's RX. Die B's PLL
// then stops for 2 us, and die A's RX loses its clock without a stop run. Die B's TX stays in MISSION on
// its returning clock, and die A's RX can't train on its words. Die A wakes 3 us after the stall, its
// frames carry no READY, and die B's RX, READY again before the start word, must send die B's TX back to
// TRAIN. Die B counts every word taken while blind, so die A may find missing at most that many.
task automatic case_stall_asleep();
  realtime stall_at;
  limit_us = 220.0;
  fails_allowed_a = 4;
  fails_allowed_b = RECOVERY_FAILS;
  // SCAN scan_words 4, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, SHORT_SCAN);
  wait_up();
  wait_words(WORDS);
  set_sleep_a(1'b1);
  while (die_a.ctrl.tx_state != TX_SLEEP || die_b.ctrl.rx_state != RX_PAUSE) @(posedge pclk_a);
  #1_000_000;
  stall_at = $realtime;
  die_a.mark();
  die_b.mark();
  pll_b_on = 1'b0;
  #2_000_000;
  pll_b_on = 1'b1;
  #3_000_000;
  set_sleep_a(1'b0);
  while (!recovered(stall_at)) @(posedge pclk_a);
  wait_words(WORDS);
  read_recovery_both();
  check_recovery(die_b.unsure_words, die_a.unsure_words, 1'b1);
  if (die_b.retrains < 1) failed("die B's TX did not retrain");
  if (die_b.unsure_words <= LOSS_WINDOW)
    failed($sformatf("die B counted %0d unsure words, no more than its window, after a blind spell",
                     die_b.unsure_words));
  finish_case(1'b1, $sformatf("die A asleep, die B's PLL stopped at=%0.2f us for length=2.00 us, die A woke 3 us later; %s",
                              stall_at / 1.0e6, recovery_text(die_b.unsure_words, die_a.unsure_words)));
endtask

// EYE BELOW THE MINIMUM WIDTH
// Link AB's clock jitter is raised from reset to 60 ps rms, which narrows die B's eye to about a third of a UI,
// against min_width written as 32/64 UI; the healthy eye at typical is about 0.8 UI. Die B's RX must end in
// FAIL(SKEW), retry after retry_time (the default 20 us) and fail again, and once the jitter is back at its
// corner's value the next retry must bring the link up. The scan counts 16 words a setting: at 4, single
// passing settings inside the jittered edges are common enough to be taken for the eye's period.
localparam int  NARROW_MIN_WIDTH  = 32;
localparam real NARROW_JITTER_PS  = 60.0;
localparam int  NARROW_FAILS      = 2;
localparam int  NARROW_SCAN_WORDS = 16;
localparam real RETRY_US          = 20.0;
localparam real RETRY_SLACK_US    = 0.1;

task automatic case_narrow_eye();
  realtime     restored_at;
  real         jitter_before;
  real         gap_us;
  string       gaps;
  limit_us = 200.0;
  fails_allowed_b = NARROW_FAILS;
  jitter_before = ab.jitter_ps;
  ab.jitter_ps = NARROW_JITTER_PS;
  min_width_set = NARROW_MIN_WIDTH;
  // SCAN scan_words 16 and min_width 32, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, NARROW_SCAN_WORDS);
  while (die_b.fails < NARROW_FAILS) @(posedge pclk_b);
  ab.jitter_ps = jitter_before;
  restored_at = $realtime;
  die_a.mark();
  die_b.mark();
  wait_up();
  wait_words(WORDS);
  read_recovery_both();
  if (die_b.fail_causes[0] != CAUSE_SKEW || die_b.fail_causes[1] != CAUSE_SKEW)
    failed($sformatf("die B failed with causes %s, not SKEW", die_b.fail_cause_list()));
  if (die_b.retries != NARROW_FAILS || die_b.fails_left != NARROW_FAILS)
    failed($sformatf("die B STATUS retries %0d and %0d exits from FAIL against %0d FAILs", die_b.retries,
                     die_b.fails_left, NARROW_FAILS));
  gaps = "";
  for (int k = 0; k < NARROW_FAILS && k < die_b.fails_left; k++) begin
    gap_us = (die_b.fail_left_at[k] - die_b.fail_at[k]) / 1.0e6;
    if (gap_us < RETRY_US - RETRY_SLACK_US || gap_us > RETRY_US + RETRY_SLACK_US)
      failed($sformatf("die B left FAIL %0.2f us after entering it, not after retry_time", gap_us));
    gaps = {gaps, (k > 0) ? "," : "", $sformatf("%0.2f", gap_us)};
  end
  if (die_b.ready_time < restored_at) failed("die B's RX was READY before its eye was restored");
  if (die_a.core.skipped != 0 || die_b.core.skipped != 0) failed("words missing after a first bring-up");
  finish_case(1'b1, $sformatf("link AB jitter %0.1f ps rms until restored=%0.2f us, then %0.1f; min_width=%0d; A: %s %s skipped=%0d bound=0; B: %s %s retry_gaps=%s skipped=%0d bound=0",
                              NARROW_JITTER_PS, restored_at / 1.0e6, jitter_before, NARROW_MIN_WIDTH,
                              die_a.event_fields(), die_a.recovery_fields(), die_a.core.skipped,
                              die_b.event_fields(), die_b.recovery_fields(), gaps, die_b.core.skipped));
endtask

// CLOCK-EDGE TRACKING UNDER DRIFT
// Die B's RX rail and temperature ramp in MISSION while PRBS words flow, each leg a straight ramp over
// DRIFT_LEG_US. No word may be lost or delivered wrong, no RX may leave READY and no TX MISSION, die B's
// tracking must have stepped, and both slicer phases of both receivers must sample within DRIFT_LIMIT_UI of
// the eye centre throughout, jitter left out (the model's sampling watch).
localparam real DRIFT_LEG_US     = 20.0;
localparam real DRIFT_UPDATE_NS  = 50.0;
localparam real DRIFT_LIMIT_UI   = 0.15;
localparam real DRIFT_RAIL_MV    = 60.0;
localparam real DRIFT_COLD_C     = -40.0;
localparam real DRIFT_HOT_C      = 105.0;

task automatic drift_leg(input real rail_to, input real temp_to);
  real rail_from;
  real temp_from;
  int  updates;
  rail_from = ab.rx_rail_mv;
  temp_from = ab.rx_temp_c;
  updates = int'(DRIFT_LEG_US * 1.0e3 / DRIFT_UPDATE_NS);
  for (int k = 1; k <= updates; k++) begin
    #(DRIFT_UPDATE_NS * 1.0e3);
    ab.rx_rail_mv = rail_from + (rail_to - rail_from) * k / updates;
    ab.rx_temp_c  = temp_from + (temp_to - temp_from) * k / updates;
  end
endtask

// Trained with die B's RX at the given rail and temperature, then watched from the first MISSION on.
task automatic drift_start(input real rail, input real temp, input real limit);
  limit_us = limit;
  ab.rx_rail_mv = rail;
  ab.rx_temp_c  = temp;
  // SCAN scan_words 8, CONTROL wake_frames 2
  bring_up(0.2, 0.3, 0.0, 0.0, FAST_SCAN);
  wait_up();
  ab.watching = 1'b1;
  ba.watching = 1'b1;
  die_a.mark();
  die_b.mark();
  wait_words(WORDS / 2);
endtask

function automatic string sampling_fields(input real worst_even, input real worst_odd, input int samples);
  return $sformatf("worst_even_ui=%0.4f worst_odd_ui=%0.4f samples=%0d", worst_even, worst_odd, samples);
endfunction

task automatic drift_finish(input string what);
  string a_fields;
  string b_fields;
  wait_words(WORDS);
  ab.watching = 1'b0;
  ba.watching = 1'b0;
  read_recovery_both();
  fork
    die_a.read_track();
    die_b.read_track();
  join
  $display("sampling die=A %s", sampling_fields(ba.sampling.worst_even_ui, ba.sampling.worst_odd_ui,
                                                  ba.sampling.samples));
  $display("sampling die=B %s", sampling_fields(ab.sampling.worst_even_ui, ab.sampling.worst_odd_ui,
                                                  ab.sampling.samples));
  if (!link_up()) failed("the link left MISSION or READY in the drift");
  if (die_a.ready_left_after != 0 || die_b.ready_left_after != 0) failed("an RX left READY in the drift");
  if (die_a.mission_left_after != 0 || die_b.mission_left_after != 0) failed("a TX left MISSION in the drift");
  if (die_a.core.skipped != 0 || die_b.core.skipped != 0)
    failed($sformatf("%0d (A) and %0d (B) words missing in the drift", die_a.core.skipped, die_b.core.skipped));
  if (die_a.retrains != 0 || die_b.retrains != 0 || die_a.unsure_words != 0 || die_b.unsure_words != 0)
    failed($sformatf("retrains %0d and %0d, unsure_words %0d and %0d in the drift", die_a.retrains,
                     die_b.retrains, die_a.unsure_words, die_b.unsure_words));
  if (die_b.track_word[0] !== 1'b1 || die_b.track_word[1] !== 1'b0 || die_b.track_word[2] !== 1'b0)
    failed($sformatf("die B TRACK reads %h: not calibrated, faulty or at a limit", die_b.track_word));
  if (die_b.track_steps <= 0) failed("die B's tracking took no step");
  if (ab.sampling.samples == 0 || ba.sampling.samples == 0) failed("no sampling instant watched");
  if (ab.sampling.worst_even_ui > DRIFT_LIMIT_UI || ab.sampling.worst_even_ui < -DRIFT_LIMIT_UI ||
      ab.sampling.worst_odd_ui > DRIFT_LIMIT_UI || ab.sampling.worst_odd_ui < -DRIFT_LIMIT_UI)
    failed($sformatf("die B sampled %0.3f UI (even) and %0.3f UI (odd) from the eye centre", ab.sampling.worst_even_ui,
                     ab.sampling.worst_odd_ui));
  if (ba.sampling.worst_even_ui > DRIFT_LIMIT_UI || ba.sampling.worst_even_ui < -DRIFT_LIMIT_UI ||
      ba.sampling.worst_odd_ui > DRIFT_LIMIT_UI || ba.sampling.worst_odd_ui < -DRIFT_LIMIT_UI)
    failed($sformatf("die A sampled %0.3f UI (even) and %0.3f UI (odd) from the eye centre", ba.sampling.worst_even_ui,
                     ba.sampling.worst_odd_ui));
  a_fields = $sformatf("%s %s %s skipped=%0d checked=%0d", die_a.track_fields(),
                       sampling_fields(ba.sampling.worst_even_ui, ba.sampling.worst_odd_ui, ba.sampling.samples),
                       die_a.recovery_fields(), die_a.core.skipped, die_a.core.checked);
  b_fields = $sformatf("%s %s %s skipped=%0d checked=%0d", die_b.track_fields(),
                       sampling_fields(ab.sampling.worst_even_ui, ab.sampling.worst_odd_ui, ab.sampling.samples),
                       die_b.recovery_fields(), die_b.core.skipped, die_b.core.checked);
  finish_case(1'b1, $sformatf("%s limit_ui=%0.2f; A: %s; B: %s", what, DRIFT_LIMIT_UI, a_fields, b_fields));
endtask

// RX rail from 0 to -60 mV, to +60 mV and back to 0
task automatic case_rail_drift();
  drift_start(0.0, rnm_params::temp_c(AB_RX_CORNER), 150.0);
  drift_leg(-DRIFT_RAIL_MV, ab.rx_temp_c);
  drift_leg(DRIFT_RAIL_MV, ab.rx_temp_c);
  drift_leg(0.0, ab.rx_temp_c);
  drift_finish($sformatf("die B RX rail 0 to %0.0f to %0.0f to 0 mV legs=%0.0f us", -DRIFT_RAIL_MV,
                         DRIFT_RAIL_MV, DRIFT_LEG_US));
endtask

// RX temperature from -40 to 105 C and back
task automatic case_temp_drift();
  drift_start(0.0, DRIFT_COLD_C, 130.0);
  drift_leg(0.0, DRIFT_HOT_C);
  drift_leg(0.0, DRIFT_COLD_C);
  drift_finish($sformatf("die B RX temperature %0.0f to %0.0f to %0.0f C legs=%0.0f us", DRIFT_COLD_C,
                         DRIFT_HOT_C, DRIFT_COLD_C, DRIFT_LEG_US));
endtask

// Trained with the RX fast (rail high, cold), then moved to its slowest (rail low, hot)
task automatic case_drift_worst();
  drift_start(DRIFT_RAIL_MV, DRIFT_COLD_C, 110.0);
  drift_leg(-DRIFT_RAIL_MV, DRIFT_HOT_C);
  drift_finish($sformatf("die B RX trained at %0.0f mV and %0.0f C, ramped to %0.0f mV and %0.0f C legs=%0.0f us",
                         DRIFT_RAIL_MV, DRIFT_COLD_C, -DRIFT_RAIL_MV, DRIFT_HOT_C, DRIFT_LEG_US));
endtask

// Bench model's drift at the corner: from the corner's own rail and temperature, the RX rail to -60 mV
// with the RX cold, to +60 mV with it hot, and back to where it was trained
task automatic case_drift();
  real trained_c;
  trained_c = rnm_params::temp_c(AB_RX_CORNER);
  drift_start(0.0, trained_c, 150.0);
  drift_leg(-DRIFT_RAIL_MV, DRIFT_COLD_C);
  drift_leg(DRIFT_RAIL_MV, DRIFT_HOT_C);
  drift_leg(0.0, trained_c);
  drift_finish($sformatf("die B RX from 0 mV and %0.0f C to %0.0f mV and %0.0f C, to %0.0f mV and %0.0f C, and back legs=%0.0f us",
                         trained_c, -DRIFT_RAIL_MV, DRIFT_COLD_C, DRIFT_RAIL_MV, DRIFT_HOT_C, DRIFT_LEG_US));
endtask

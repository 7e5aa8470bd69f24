// Brings up bsl_rx from a behavioural TX frame source and an ideal eye, and checks every step.
`timescale 1ps/1fs
module bsl_rx_tb;

  import bsl_pkg::*;

  // DUT
  logic              rst_n = 1'b1;
  logic              pclk = 1'b0;
  logic              rx_clk = 1'b0;
  logic [7:0][1:0]   rx_q = '0;
  logic [1:0]        rx_edge_q = '0;
  logic              rx_wclk;
  logic [7:0][15:0]  rx_data;
  logic              rx_valid;
  logic [15:0]       cal;
  logic [15:0][5:0]  trim;
  logic [1:0][5:0]   edge_trim;
  logic [6:0]        rx_skew;
  logic [24:0]       rx_skew_lines;
  logic              rx_ready;
  logic              link_fail;
  logic [2:0]        fail_cause;
  logic [2:0]        rx_state;
  logic              far_ready;
  logic [23:0]       clock_timeout = 24'd1000;    // 10 us
  logic [15:0]       settle_time   = 16'd50;
  logic [23:0]       lock_timeout  = 24'd8000;    // 80 us, past the scan and two frames
  logic [7:0]        scan_words    = 8'd16;
  logic [6:0]        min_width     = 7'd8;
  logic [15:0]       error_count;
  logic              hold_rst_n = 1'b1;        // pulsed with the first lane reset only
  logic [23:0]       retry_time = 24'd2000;
  logic              rx_lost;
  logic              rx_blind;
  logic [7:0]        retries;
  logic [7:0]        far_stops;
  logic              track_calibrated;
  logic              track_faulty;
  logic              track_limit;
  logic              track_rising_odd;
  logic              track_active;
  logic [6:0]        track_origin;
  logic [7:0]        track_moves;
  logic [7:0]        track_steps;

  bsl_rx dut (.*);

  // CHECKS
  int errors = 0;

  task automatic fail_check(input string what);
    errors++;
    $display("ERROR at %t: %s", $realtime, what);
  endtask

  // CLOCKS
  // The forwarded clock parks low while stopped, as the pads do in SLEEP.
  logic clock_on = 1'b0;

  always #5000 pclk = ~pclk;

  always begin
    #500;
    if (clock_on) rx_clk = ~rx_clk;
    else          rx_clk = 1'b0;
  end

  // TX FRAME SOURCE
  localparam int FRAME_WORDS = PRBS_WORDS + ALIGN_WORDS;

  typedef enum int {TRAIN, START, DATA, PRBS, STOP, PARK} mode_t;

  mode_t       mode = TRAIN;
  int          frame_position = 0;
  logic        far_status = 1'b0;       // READY words in the frames
  int          error_every = 0;         // a flipped PRBS bit on pin 0 every so many words of training
  logic        go = 1'b0;               // send the start word after this frame
  logic        mission_prbs = 1'b0;
  int          data_count = 0;
  int          fake_stop_at = -1;       // data word whose pins 0 to 3 carry the stop word
  logic        stop_request = 1'b0;     // a stop run after the next data word
  logic        frames_after_stop = 1'b0;  // frames follow the stop run, else the clock parks
  int          stop_words = 0;
  int          stop_gap = 0;            // words of zeros after the stop run, then a second stop run
  int          sent_before_stop = -1;
  logic [6:0]  prbs_state [8];
  logic [15:0] tx_word [8];
  int          tx_bit = 16;             // next pair to send, from bit 0
  logic [63:0] line [8];                // newest bit in bit 0
  int          lag [8];                 // bits each pin arrives after the TX, sets its slip

  function logic [15:0] prbs_word(input int pin);
    logic [6:0]  state;
    logic [15:0] word;
    state = prbs_state[pin];
    for (int i = 0; i < 16; i++) begin
      word[i] = state[6] ^ state[5];
      state   = {state[5:0], word[i]};
    end
    prbs_state[pin] = state;
    return word;
  endfunction

  task automatic restart_frames;
    mode           = TRAIN;
    frame_position = 0;
    go             = 1'b0;
    tx_bit         = 16;
    for (int p = 0; p < 8; p++) prbs_state[p] = prbs_seed(p);
  endtask

  task next_words;
    for (int p = 0; p < 8; p++)
      case (mode)
        TRAIN:
          if (frame_position < PRBS_WORDS)                           tx_word[p] = prbs_word(p);
          else if (far_status && frame_position >= FRAME_WORDS - STATUS_WORDS) tx_word[p] = READY_WORD;
          else                                                       tx_word[p] = ALIGN_WORD;
        START: tx_word[p] = START_WORD;
        DATA:  tx_word[p] = (data_count == fake_stop_at && p < 4) ? STOP_WORD : {4'(p), 12'(data_count)};
        STOP:
          if (stop_words == 0 && p >= 5)                   tx_word[p] = {4'(p), 12'(data_count)};
          else if (stop_words >= STOP_RUN
                   && stop_words < STOP_RUN + stop_gap)    tx_word[p] = '0;
          else                                             tx_word[p] = STOP_WORD;
        PARK:  tx_word[p] = '0;
        default: tx_word[p] = prbs_word(p);
      endcase

    if (error_every > 0 && mode == TRAIN && frame_position < PRBS_WORDS && frame_position % error_every == 0)
      tx_word[0][5] = ~tx_word[0][5];

    case (mode)
      TRAIN: begin
        frame_position++;
        if (frame_position == FRAME_WORDS) begin
          frame_position = 0;
          if (go) mode = START;
        end
      end
      START:
        if (mission_prbs) mode = PRBS;
        else              mode = DATA;
      DATA: begin
        data_count++;
        if (stop_request) begin
          stop_request     = 1'b0;
          stop_words       = 0;
          sent_before_stop = data_count;
          mode             = STOP;
        end
      end
      STOP: begin
        stop_words++;
        if (stop_words == STOP_RUN && frames_after_stop) begin
          mode           = TRAIN;
          frame_position = 0;
          go             = 1'b0;
          for (int p = 0; p < 8; p++) prbs_state[p] = prbs_seed(p);
        end else if (stop_words == STOP_RUN + ((stop_gap > 0) ? stop_gap + STOP_RUN : 0)) begin
          mode = PARK;
        end
      end
      PARK: clock_on = 1'b0;
      default: ;
    endcase
  endtask

  // EYE AND SLICERS
  // A slicer decides right only while rx_skew lies inside its window, which repeats every eye_period
  // settings, and at random outside it. With cal high it decides 1 once the trim's correction exceeds
  // its offset.
  int   even_low = 20, even_high = 52;
  int   odd_low = 18, odd_high = 50;
  int   eye_period = 48;
  int   offset [16];
  int   seed = 17;
  int   corrupt_words = 0;              // mission words to corrupt on pin 3
  int   stuck_pin = -1;                 // a pin whose slicers decide 0 whatever arrives

  function automatic logic in_eye(input int setting, input int low, input int high);
    for (int k = -2; k <= 2; k++)
      if (setting >= low + k * eye_period && setting <= high + k * eye_period) return 1'b1;
    return 1'b0;
  endfunction

  function automatic int correction(input logic [5:0] code);
    return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
  endfunction

  function automatic logic cal_decision(input int slicer);
    logic [95:0] trims;
    trims = trim;
    return correction(trims[6 * slicer +: 6]) > offset[slicer];
  endfunction

  // CLOCK PAD
  // Off, the clock samplers read 0. On, the pad ramps at 0.25 LSB a ps through the samplers' level,
  // rising at the even sampler's instant at setting edge_centre, and the RX clock path is edge_drift_ps
  // late. One setting is 17 ps. Each sampler decides 1 when level, trim and 1 LSB of noise sum above 0.
  logic edge_pad_on = 1'b0;
  int   edge_centre = 35;
  real  edge_drift_ps = 0.0;
  int   edge_seed = 23;

  function automatic logic edge_decision(input int sampler);
    real instant;
    real u;
    real level;
    real jitter;
    logic [11:0] trims;
    trims   = edge_trim;
    instant = real'(rx_skew) * 17.0 + edge_drift_ps - real'(edge_centre) * 17.0 + (sampler == 1 ? 500.0 : 0.0);
    u       = instant - 1000.0 * $floor(instant / 1000.0);
    if (u < 500.0) level = 0.25 * ((u < 250.0) ? u : 500.0 - u);
    else           level = -0.25 * ((u < 750.0) ? u - 500.0 : 1000.0 - u);
    jitter = (real'($urandom(edge_seed) % 2001) - 1000.0) / 1000.0;
    edge_seed++;
    return level + jitter + real'(correction(trims[6 * sampler +: 6])) > 0.0;
  endfunction

  // rxcap hands over the pair of each cycle on the next rising edge, the odd decision first in time.
  always @(posedge rx_clk) begin
    logic [15:0] pairs;
    logic [15:0] open_mask;
    logic [31:0] noise;
    logic [1:0]  edge_pair;
    edge_pair = edge_pad_on ? {edge_decision(1), edge_decision(0)} : 2'b00;
    rx_edge_q <= #100 edge_pair;
    if (tx_bit == 16) begin
      next_words;
      tx_bit = 0;
    end
    for (int p = 0; p < 8; p++) begin
      line[p]          = {line[p][61:0], tx_word[p][tx_bit], tx_word[p][tx_bit + 1]};
      pairs[2 * p]     = line[p][lag[p]];
      pairs[2 * p + 1] = line[p][lag[p] + 1];
    end
    // Only a 0 is corrupted, to a 1. A lone 1 cleared can leave the slicer eight zeros in a word, which the
    // checker flags on all eight bits as a stuck slicer rather than three times.
    if (corrupt_words > 0 && mode == PRBS && tx_bit == 14 && !pairs[6]) begin
      pairs[6] = 1'b1;
      corrupt_words--;
    end

    open_mask = {8{in_eye(int'(rx_skew), odd_low, odd_high), in_eye(int'(rx_skew), even_low, even_high)}};
    if (open_mask != 16'hFFFF) begin
      noise = $random(seed);
      pairs = (pairs & open_mask) | (noise[15:0] & ~open_mask);
    end
    if (cal != '0)
      for (int s = 0; s < 16; s++) if (cal[s]) pairs[s] = cal_decision(s);
    if (stuck_pin >= 0 && cal == '0) pairs[2 * stuck_pin +: 2] = 2'b00;

    tx_bit += 2;
    #100 rx_q = pairs;
  end

  // MONITORS
  // Every move of rx_skew is one step, the lines follow the setting, and every valid word is mission data
  // in order on all pins.
  logic [6:0] skew_before = '0;
  int         steps = 0;
  int         expected_count = -1;
  int         valid_words = 0;
  logic       check_data = 1'b0;

  function automatic logic [24:0] lines_for(input logic [6:0] setting);
    logic [24:0] lines;
    lines[1:0] = setting[1:0];
    for (int k = 0; k < 23; k++) lines[2 + k] = (k < int'(setting) / 4);
    return lines;
  endfunction

  logic [24:0] lines_expected = '0;

  always @(posedge rx_wclk) begin
    if (rx_skew_lines !== lines_expected)
      fail_check($sformatf("rx_skew_lines %h for setting %0d", rx_skew_lines, skew_before));
    if (rx_skew !== skew_before) lines_expected <= lines_for(rx_skew);
    if (rx_skew !== skew_before) begin
      steps++;
      if (rx_skew > skew_before + 7'd1 || skew_before > rx_skew + 7'd1)
        fail_check($sformatf("rx_skew moved from %0d to %0d in one step", skew_before, rx_skew));
    end
    skew_before <= rx_skew;

    if (rx_valid) begin
      logic [127:0] words;
      words = rx_data;
      valid_words++;
      if (check_data) begin
        if (expected_count < 0 && words[11:0] != 12'd0)
          fail_check($sformatf("first valid word %h is not the one after the start word", words[15:0]));
        if (expected_count < 0) expected_count = 0;
        for (int p = 0; p < 8; p++) begin
          logic [15:0] sent;
          sent = (expected_count == fake_stop_at && p < 4) ? STOP_WORD : {4'(p), 12'(expected_count)};
          if (words[16 * p +: 16] != sent)
            fail_check($sformatf("pin %0d delivered %h for word %0d", p, words[16 * p +: 16], expected_count));
        end
        expected_count++;
      end
    end
  end

  logic [2:0] state_before = 3'd0;
  logic       visited_cal = 1'b0;
  logic       visited_wait = 1'b0;
  logic       visited_pause = 1'b0;

  function automatic string state_name(input logic [2:0] state);
    case (state)
      RX_WAIT_CLOCK: return "WAIT_CLOCK";
      RX_SETTLE:     return "SETTLE";
      RX_CAL:        return "CAL";
      RX_LOCK:       return "LOCK";
      RX_ALIGN:      return "ALIGN";
      RX_READY:      return "READY";
      RX_PAUSE:      return "PAUSE";
      default:       return "FAIL";
    endcase
  endfunction

  always @(posedge pclk)
    if (rx_state !== state_before) begin
      $display("%t: %s -> %s (cause %0d)", $realtime, state_name(state_before), state_name(rx_state),
               fail_cause);
      if (rx_state == RX_CAL)        visited_cal = 1'b1;
      if (rx_state == RX_WAIT_CLOCK) visited_wait = 1'b1;
      if (rx_state == RX_PAUSE)      visited_pause = 1'b1;
      state_before <= rx_state;
    end

  // LOSS MONITORS
  // rx_lost stays low until the first READY after reset and falls only in READY. far_ready is low from
  // two pclk cycles after rx_lost rises until ALIGN decodes the frames again. The cycles of each stay
  // in FAIL are counted as rx_state reads on pclk.
  logic ready_since_reset = 1'b0;
  logic lost_before = 1'b0;
  int   far_grace = -1;
  int   fail_cycles = 0;
  int   last_fail_cycles = -1;

  always @(posedge pclk) begin
    if (rx_state == RX_READY) ready_since_reset = 1'b1;
    if (rx_lost === 1'b1 && !ready_since_reset) fail_check("rx_lost high before the first READY");
    if (rx_lost === 1'b0 && lost_before === 1'b1 && rst_n && rx_state != RX_READY)
      fail_check($sformatf("rx_lost fell in %s", state_name(rx_state)));
    if (rx_lost === 1'b1 && lost_before === 1'b0) begin
      $display("%t: rx_lost rises in %s", $realtime, state_name(rx_state));
      far_grace = 2;
    end else if (far_grace > 0) begin
      far_grace--;
    end
    if (rx_state == RX_ALIGN) far_grace = -1;
    if (far_grace == 0 && far_ready !== 1'b0) fail_check("far_ready high after rx_lost rose, before ALIGN");
    if (rx_lost === 1'b0 && lost_before === 1'b1) $display("%t: rx_lost falls", $realtime);
    lost_before = rx_lost;

    if (rx_state == RX_FAIL) begin
      fail_cycles++;
    end else if (fail_cycles > 0) begin
      last_fail_cycles = fail_cycles;
      fail_cycles      = 0;
    end
  end

  // SCAN MONITOR
  // Each scan's kind is read as the scan takes its run command, and its settings are counted.
  logic scan_was_rescan = 1'b0;
  logic scan_run_before = 1'b0;
  int   scan_settings = 0;

  always @(posedge rx_wclk) begin
    if (dut.scan_run_w && !scan_run_before) begin
      scan_was_rescan = dut.rescan_w;
      scan_settings   = 0;
    end
    if (dut.scan_run_w && dut.setting_done) scan_settings++;
    scan_run_before = dut.scan_run_w;
  end

  // HELPERS
  task automatic wait_state(input logic [2:0] state, input int limit_us);
    int waited;
    waited = 0;
    while (rx_state !== state && waited < limit_us * 100) begin
      @(posedge pclk);
      waited++;
    end
    if (rx_state !== state)
      fail_check($sformatf("no %s within %0d us (state %s)", state_name(state), limit_us, state_name(rx_state)));
  endtask

  logic power_on = 1'b1;

  // The first reset also pulses hold_rst_n, 1 ns in, so that its fall is an edge every process sees.
  task automatic reset_dut;
    clock_on = 1'b0;
    rst_n    = 1'b0;
    restart_frames;
    #1000;
    if (power_on) hold_rst_n = 1'b0;
    power_on = 1'b0;
    #99000;
    ready_since_reset = 1'b0;
    hold_rst_n = 1'b1;
    rst_n      = 1'b1;

    // A lane reset need not clear rx_skew, so the step and line checks start from the setting it left.
    skew_before    = rx_skew;
    lines_expected = lines_for(rx_skew);
  endtask

  task automatic check_trims;
    logic [95:0] trims;
    trims = trim;
    for (int s = 0; s < 16; s++)
      if (correction(trims[6 * s +: 6]) - offset[s] > 1 || offset[s] - correction(trims[6 * s +: 6]) > 1)
        fail_check($sformatf("slicer %0d trimmed to %0d for offset %0d", s, correction(trims[6 * s +: 6]),
                             offset[s]));
    if (cal !== '0) fail_check("cal still high after CAL");
  endtask

  task automatic check_centre(input int low, input int high);
    int centre;
    centre = low + (high - low + 1) / 2;
    $display("scan: range_start %0d range_width %0d, rx_skew %0d (passing settings %0d to %0d)",
             dut.scan.range_start, dut.scan.range_width, rx_skew, low, high);
    if (dut.scan.range_start != 7'(low) || dut.scan.range_width != 7'(high - low + 1))
      fail_check("scan found the wrong range");
    if (rx_skew != 7'(centre)) fail_check($sformatf("rx_skew %0d, centre %0d", rx_skew, centre));
  endtask

  task automatic send_start(input logic prbs_after);
    mission_prbs   = prbs_after;
    check_data     = !prbs_after;
    expected_count = -1;
    data_count     = 0;
    valid_words    = 0;
    go             = 1'b1;
  endtask

  task automatic show_alignment;
    $display("slips %h, word delays %h", dut.slip, dut.word_delay);
  endtask

  // SCAN COUNTS
  // Errors must be charged to the slicer whose window is closed, and only to it, while the source sends PRBS.
  int   settings_judged = 0;
  logic judge_scan = 1'b1;

  always @(posedge rx_wclk)
    if (dut.setting_done && judge_scan) begin
      logic even_open, odd_open;
      even_open = in_eye(int'(dut.last_setting), even_low, even_high);
      odd_open  = in_eye(int'(dut.last_setting), odd_low, odd_high);
      settings_judged++;
      if (stuck_pin >= 0) begin
        even_open = 1'b0;
        odd_open  = 1'b0;
      end
      if ((dut.last_errors_even == 0) != even_open || (dut.last_errors_odd == 0) != odd_open)
        fail_check($sformatf("setting %0d: %0d even and %0d odd errors with the even eye %s and the odd eye %s",
                             dut.last_setting, dut.last_errors_even, dut.last_errors_odd,
                             even_open ? "open" : "closed", odd_open ? "open" : "closed"));
      if ($test$plusargs("trace"))
        $display("setting %0d: %0d even and %0d odd errors", dut.last_setting, dut.last_errors_even,
                 dut.last_errors_odd);
    end

  // CASES
  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int s = 0; s < 16; s++) offset[s] = (s * 7) % 41 - 20;     // -20 to +20 LSB
    lag = '{3, 7, 11, 15, 0, 5, 25, 13};                               // pin 6 a word behind pin 4

    // No clock past clock_timeout, then the clock arrives.
    reset_dut;
    wait_state(RX_FAIL, 20);
    repeat (2) @(posedge pclk);
    if (fail_cause != CAUSE_NO_CLOCK || !link_fail) fail_check("no clock did not end in FAIL(NO_CLOCK)");
    if (rx_lost !== 1'b0) fail_check("rx_lost high in FAIL before the first READY");
    #2000000;
    clock_on = 1'b1;
    wait_state(RX_SETTLE, 2);
    wait_state(RX_READY, 120);
    check_trims;
    check_centre(20, 50);
    show_alignment;
    if (dut.word_delay == '0) fail_check("no pin was held a word, so the word order case was not run");
    $display("clock samplers at 0: track_calibrated %b, track_faulty %b, edge_trim %h", track_calibrated,
             track_faulty, edge_trim);
    if (track_faulty !== 1'b1 || track_calibrated !== 1'b0 || $isunknown(edge_trim))
      fail_check("clock samplers stuck at 0 did not leave the tracking faulty");
    if (valid_words != 0) fail_check("a training word was delivered as valid");

    // READY words from the far die, then the start word and data.
    if (far_ready) fail_check("far_ready high while the frames carry no READY words");
    far_status = 1'b1;
    fork
      wait (far_ready === 1'b1);
      #20000000;
    join_any
    disable fork;
    if (!far_ready) fail_check("far_ready low two frames after READY words started");
    send_start(1'b0);
    wait (rx_valid === 1'b1);
    repeat (301) @(posedge rx_wclk);
    if (expected_count < 300) fail_check($sformatf("only %0d data words checked", expected_count));
    $display("data: %0d words in order on all pins", expected_count);

    // Stop run, then the clock parks: a planned PAUSE. One data word carries the stop word on four pins
    // and must be delivered, and the first stop word lacks it on three pins and must still end delivery.
    // Three words of zeros and a second stop run come before the clock parks, which is no retrain.
    fake_stop_at = data_count + 10;
    wait (data_count == fake_stop_at + 10);
    frames_after_stop = 1'b0;
    stop_gap          = 3;
    stop_request      = 1'b1;
    wait (clock_on === 1'b0);
    $display("stop run: %0d words sent before it, %0d delivered, rx_valid %b as the clock parks",
             sent_before_stop, expected_count, rx_valid);
    if (expected_count != sent_before_stop) fail_check("words delivered differ from words sent");
    if (rx_valid !== 1'b0) fail_check("rx_valid high as the clock parked after the stop run");
    wait_state(RX_PAUSE, 2);
    repeat (2) @(posedge pclk);
    if (rx_lost !== 1'b0) fail_check("rx_lost high in a planned PAUSE");
    if (far_stops !== 8'd1) fail_check($sformatf("far_stops %0d after one stop run", far_stops));
    #1000000;
    if (far_ready !== 1'b1) fail_check("a planned PAUSE did not keep far_ready");
    restart_frames;
    clock_on = 1'b1;
    wait_state(RX_LOCK, 2);
    wait_state(RX_READY, 60);
    $display("planned PAUSE: rescan of %0d settings, rx_lost %b, far_ready %b", scan_settings, rx_lost,
             far_ready);
    if (!scan_was_rescan) fail_check("the way back from a planned PAUSE ran a full scan");
    if (rx_lost !== 1'b0) fail_check("rx_lost high after a planned PAUSE");
    if (far_ready !== 1'b1) fail_check("far_ready low in READY on frames with READY words");
    fake_stop_at = -1;
    send_start(1'b0);
    wait (rx_valid === 1'b1);
    repeat (101) @(posedge rx_wclk);
    if (expected_count < 100) fail_check($sformatf("only %0d data words checked", expected_count));
    $display("data: %0d words in order on all pins", expected_count);

    // PAUSE without a stop run: the clock stops, the eye drifts and the slips change, and the clock returns
    // with training. The link counts as lost until the start word.
    clock_on = 1'b0;
    begin
      realtime stopped;
      stopped = $realtime;
      fork
        wait (rx_valid === 1'b0);
        #1000000;
      join_any
      disable fork;
      $display("rx_valid dropped %0.0f ns after the clock stopped", ($realtime - stopped) / 1000.0);
      if (rx_valid !== 1'b0 || $realtime - stopped > 300000) fail_check("rx_valid not low within 300 ns");
    end
    #1000000;
    if (rx_state != RX_PAUSE || rx_ready) fail_check("stopped clock in READY did not enter PAUSE");
    if (rx_lost !== 1'b1) fail_check("a clock lost without a stop run left rx_lost low");
    begin
      logic [95:0] kept;
      logic [6:0]  skew_kept;
      kept      = trim;
      skew_kept = rx_skew;
      visited_cal = 1'b0;
      even_low += 3; even_high += 3; odd_low += 3; odd_high += 3;
      lag = '{9, 1, 14, 6, 20, 2, 17, 10};
      restart_frames;
      dut.deser.johnson = 4'b0101;        // a runt as the clock stopped left the divider off its cycle
      check_data = 1'b0;
      #5000000;
      if (trim !== kept || rx_skew !== skew_kept) fail_check("PAUSE did not keep the trims");
      clock_on = 1'b1;
      wait_state(RX_LOCK, 2);
      wait_state(RX_READY, 60);
      if (visited_cal) fail_check("the way back from PAUSE ran CAL");
      check_centre(23, 53);
      show_alignment;
      if (trim !== kept) fail_check("trims changed on the way back from PAUSE");
    end
    #2000000;
    if (rx_lost !== 1'b1) fail_check("rx_lost fell in READY before the start word");
    if (far_ready !== 1'b1) fail_check("far_ready not decoded again from the frames");

    // A new start word before rx_valid, then PRBS in mission with a few errors injected.
    if (rx_valid) fail_check("rx_valid high before the new start word");
    send_start(1'b1);
    wait (rx_valid === 1'b1);
    repeat (4) @(posedge pclk);
    if (rx_lost !== 1'b0) fail_check("rx_lost still high once data flows");
    repeat (200) @(posedge rx_wclk);
    if (error_count != 0) fail_check($sformatf("error_count %0d on clean PRBS", error_count));
    corrupt_words = 5;
    repeat (100) @(posedge rx_wclk);
    $display("mission PRBS: error_count %0d after 5 corrupted bits", error_count);
    if (error_count != 15) fail_check("error_count does not match 5 corrupted bits");

    // PAUSE again, with the clock lost once more during the rescan, then errors while LOCK counts.
    clock_on = 1'b0;
    wait_state(RX_PAUSE, 2);
    visited_cal  = 1'b0;
    visited_wait = 1'b0;
    restart_frames;
    #2000000;
    clock_on = 1'b1;
    wait_state(RX_LOCK, 2);
    #2000000;
    clock_on = 1'b0;
    wait_state(RX_PAUSE, 2);
    lag = '{31, 16, 2, 27, 8, 19, 12, 30};     // block ends spread over three words
    restart_frames;
    #2000000;
    clock_on = 1'b1;
    wait_state(RX_ALIGN, 40);
    error_every = 100;
    #8000000;
    error_every = 0;
    if (rx_state != RX_ALIGN) fail_check("left ALIGN while every hundredth word had an error");
    wait_state(RX_READY, 40);
    if (visited_cal || visited_wait) fail_check("a clock lost during the rescan left the PAUSE path");
    show_alignment;
    if (dut.word_delay == '0) fail_check("no pin was held, so the word order case was not run");
    send_start(1'b0);
    wait (rx_valid === 1'b1);
    repeat (101) @(posedge rx_wclk);
    if (expected_count < 100) fail_check($sformatf("only %0d data words checked", expected_count));
    $display("data: %0d words in order on all pins", expected_count);

    // Far retrain: a stop run, then frames from word 0 with the clock running. Data checking stays on,
    // so a frame word delivered as valid fails.
    visited_cal   = 1'b0;
    visited_wait  = 1'b0;
    visited_pause = 1'b0;
    frames_after_stop = 1'b1;
    stop_request      = 1'b1;
    wait_state(RX_LOCK, 2);
    $display("far retrain: %0d words sent before the stop run, %0d delivered", sent_before_stop,
             expected_count);
    if (expected_count != sent_before_stop) fail_check("words delivered differ from words sent");
    if (rx_lost !== 1'b1) fail_check("a far retrain left rx_lost low");
    wait_state(RX_READY, 60);
    $display("far retrain: rescan of %0d settings, far_stops %0d", scan_settings, far_stops);
    if (visited_pause || visited_cal || visited_wait) fail_check("a far retrain left the rescan path");
    if (!scan_was_rescan || scan_settings >= SKEW_TOP + 1)
      fail_check("a far retrain was not followed by a rescan");
    if (far_stops !== 8'd2) fail_check($sformatf("far_stops %0d after two stop runs", far_stops));
    #2000000;
    if (rx_lost !== 1'b1) fail_check("rx_lost fell in READY before the start word");
    if (far_ready !== 1'b1) fail_check("far_ready not decoded again from the frames");
    send_start(1'b0);
    wait (rx_valid === 1'b1);
    repeat (4) @(posedge pclk);
    if (rx_lost !== 1'b0) fail_check("rx_lost still high once data flows");
    repeat (101) @(posedge rx_wclk);
    if (expected_count < 100) fail_check($sformatf("only %0d data words checked", expected_count));
    $display("data: %0d words in order on all pins", expected_count);

    // A clock lost without a stop run while the far TX stays in MISSION: the rescan and the full scans see
    // no PRBS and end in FAIL(SKEW), which is retried after retry_time, and PRBS frames bring the link back.
    begin
      int retries_before;
      scan_words = 8'd4;
      retry_time = 24'd300;
      visited_cal = 1'b0;
      check_data  = 1'b0;
      judge_scan  = 1'b0;
      clock_on    = 1'b0;
      wait_state(RX_PAUSE, 2);
      #1000000;
      clock_on = 1'b1;
      wait_state(RX_FAIL, 20);
      if (fail_cause != CAUSE_SKEW) fail_check("a rescan on data without PRBS did not end in FAIL(SKEW)");
      if (rx_lost !== 1'b1) fail_check("rx_lost low in FAIL after READY");
      retries_before = retries;
      wait_state(RX_LOCK, 10);
      $display("retry: %0d pclk cycles in FAIL with retry_time %0d", last_fail_cycles, retry_time);
      if (last_fail_cycles != 300) fail_check("time in FAIL differs from retry_time");
      retry_time = 24'd700;
      wait_state(RX_FAIL, 30);
      $display("retry: full scan of %0d settings", scan_settings);
      if (scan_was_rescan || scan_settings != SKEW_TOP + 1) fail_check("a retry did not run a full scan");
      restart_frames;
      judge_scan = 1'b1;
      wait_state(RX_LOCK, 10);
      $display("retry: %0d pclk cycles in FAIL with retry_time %0d, retries %0d", last_fail_cycles,
               retry_time, retries);
      if (last_fail_cycles != 700) fail_check("time in FAIL differs from retry_time");
      if (retries !== 8'(retries_before + 2)) fail_check("retries did not count two retries");
      wait_state(RX_READY, 60);
      if (visited_cal) fail_check("a retry ran CAL");
      check_centre(23, 53);
      if (rx_lost !== 1'b1) fail_check("rx_lost fell before the start word");
      send_start(1'b0);
      wait (rx_valid === 1'b1);
      repeat (4) @(posedge pclk);
      if (rx_lost !== 1'b0) fail_check("rx_lost still high once data flows");
      repeat (101) @(posedge rx_wclk);
      if (expected_count < 100) fail_check($sformatf("only %0d data words checked", expected_count));
      $display("data: %0d words in order on all pins", expected_count);
    end

    // An offset beyond the trim range, after a clock lost in SETTLE.
    offset[5] = 40;
    reset_dut;
    clock_on = 1'b1;
    wait_state(RX_SETTLE, 2);
    clock_on = 1'b0;
    wait_state(RX_WAIT_CLOCK, 1);
    clock_on = 1'b1;
    wait_state(RX_FAIL, 10);
    if (fail_cause != CAUSE_CAL_RANGE) fail_check("offset of 40 LSB did not end in FAIL(CAL_RANGE)");
    if (dut.out_of_range != 16'h0020) fail_check($sformatf("out_of_range %h", dut.out_of_range));
    begin
      int retries_before;
      retries_before = retries;
      #10000000;
      if (rx_state != RX_FAIL || fail_cause != CAUSE_CAL_RANGE || retries !== 8'(retries_before))
        fail_check("FAIL(CAL_RANGE) was retried");
    end
    offset[5] = -12;

    // A passing range narrower than min_width.
    even_low = 60; even_high = 63; odd_low = 58; odd_high = 63;
    scan_words = 8'd4;
    reset_dut;
    clock_on = 1'b1;
    wait_state(RX_FAIL, 60);
    if (fail_cause != CAUSE_SKEW) fail_check("a 4-setting range did not end in FAIL(SKEW)");
    if (rx_lost !== 1'b0) fail_check("rx_lost high in FAIL before the first READY");
    $display("narrow eye: range_start %0d range_width %0d", dut.scan.range_start, dut.scan.range_width);

    // A pin stuck low satisfies the PRBS7 recurrence and repeats every word, so only the zero rule and
    // the longest masked run keep it from passing the scan.
    even_low = 20; even_high = 52; odd_low = 18; odd_high = 50;
    stuck_pin = 2;
    reset_dut;
    clock_on = 1'b1;
    wait_state(RX_FAIL, 30);
    if (fail_cause != CAUSE_SKEW || dut.scan.range_width != 0)
      fail_check($sformatf("pin 2 stuck low: cause %0d, range_width %0d", fail_cause, dut.scan.range_width));

    // The retries count saturates: set one below the top, two more retries leave it at the top.
    dut.sequencer.retries = 8'hFE;
    wait_state(RX_LOCK, 10);
    wait_state(RX_FAIL, 30);
    wait_state(RX_LOCK, 10);
    $display("retries %0d after two retries from 254", retries);
    if (retries !== 8'hFF) fail_check("retries does not saturate at 255");
    stuck_pin = -1;

    // Two equal ranges, the first from setting 0, which may reach further down: the second is taken.
    // Then errors every 300 words: aligned, never 512 clean words, so FAIL(LOCK) at lock_timeout.
    even_low = 0; even_high = 20; odd_low = 0; odd_high = 20; eye_period = 40;
    lock_timeout = 24'd4000;
    reset_dut;
    clock_on = 1'b1;
    wait_state(RX_ALIGN, 40);
    check_centre(40, 60);
    error_every = 300;
    wait_state(RX_FAIL, 30);
    if (fail_cause != CAUSE_LOCK) fail_check("sparse errors after the scan did not end in FAIL(LOCK)");
    error_every = 0;

    // TRACKING
    // A clock pad on the samplers: the scan chooses 35, the tracking calibrates there, and a clock path
    // 3 steps (51 ps) later moves the eye and rx_skew down by 3 while data flows.
    even_low = 20; even_high = 52; odd_low = 18; odd_high = 50; eye_period = 48;
    lock_timeout = 24'd8000;
    edge_pad_on  = 1'b1;
    reset_dut;
    clock_on = 1'b1;
    wait_state(RX_READY, 120);
    $display("tracking: calibrated %b, faulty %b, rising_odd %b, origin %0d, rx_skew %0d", track_calibrated,
             track_faulty, track_rising_odd, track_origin, rx_skew);
    if (track_calibrated !== 1'b1 || track_faulty !== 1'b0 || track_rising_odd !== 1'b0 || track_origin != 7'd35)
      fail_check("the tracking did not calibrate on the clock pad at 35");
    if (rx_skew < 7'd34 || rx_skew > 7'd36) fail_check($sformatf("rx_skew %0d in READY, not within 1 of 35", rx_skew));
    send_start(1'b0);
    wait (rx_valid === 1'b1);
    repeat (50) @(posedge rx_wclk);
    edge_drift_ps = 51.0;
    even_low -= 3; even_high -= 3; odd_low -= 3; odd_high -= 3;
    repeat (1000) @(posedge rx_wclk);
    repeat (2) @(posedge pclk);
    $display("tracking: drift of 3 steps, rx_skew %0d, moves %0d, steps %0d, active %b, %0d words in order",
             rx_skew, $signed(track_moves), track_steps, track_active, expected_count);
    if (rx_skew < 7'd31 || rx_skew > 7'd33) fail_check($sformatf("rx_skew %0d after the drift, not within 1 of 32", rx_skew));
    if (int'($signed(track_moves)) != int'(rx_skew) - 35) fail_check("track_moves differs from the move of rx_skew");
    if (track_active !== 1'b1) fail_check("tracking not active in READY");
    if (rx_state != RX_READY || expected_count < 900) fail_check("data stopped during the tracking");
    edge_pad_on = 1'b0;

    $display("scan counts judged at %0d settings", settings_judged);
    if (errors == 0) $display("PASS bsl_rx_tb");
    else             $display("FAIL bsl_rx_tb: %0d errors", errors);
    $finish;
  end

  // WATCHDOG
  initial begin
    #700000000;
    fail_check("simulation ran past 700 us");
    $finish;
  end

endmodule

// Self-checking testbench of bsl_tx alone, with a behavioural detector and core.
`timescale 1ps/1fs
module bsl_tx_tb;
  import bsl_pkg::*;

  localparam int FRAME_WORDS  = PRBS_WORDS + ALIGN_WORDS;
  localparam int FIRST_STATUS = FRAME_WORDS - STATUS_WORDS;
  localparam time TX_PERIOD   = 4000;

  // DUT
  logic             rst_n = 1'b0;
  logic             tx_clk = 1'b0;
  logic             tx_wclk;
  logic             tx_enable = 1'b0;
  logic [7:0][15:0] tx_data;
  logic             tx_ready;
  logic [7:0][7:0]  ser_d;
  logic             det_start;
  logic [15:0]      det_therm = '0;
  logic             det_rail_high = 1'b1;
  logic [3:0]       up_code;
  logic [3:0]       down_code;
  logic             tx_en;
  logic             mux_en;
  logic             tx_go = 1'b0;
  logic             auto_go = 1'b0;
  logic             tx_sleep = 1'b0;
  logic             local_ready = 1'b0;
  logic             prbs_mission = 1'b0;
  logic [7:0]       wake_frames = 8'd3;
  logic [2:0]       tx_state;
  logic [4:0]       det_count;
  logic             det_rail;
  logic             local_lost = 1'b0;
  logic             local_blind = 1'b0;
  logic [15:0]      unsure_words;
  logic [7:0]       retrains;

  bsl_tx dut (.*);

  // A stall holds tx_clk low from its next falling edge, and it restarts on the same grid.
  logic clock_run = 1'b1;

  always #(TX_PERIOD / 2) tx_clk = clock_run ? ~tx_clk : 1'b0;

  int errors = 0;
  int checks = 0;

  task automatic fail(input string message);
    $display("ERROR: %0d ps: %s", $time, message);
    errors++;
  endtask

  task automatic expect_true(input logic condition, input string message);
    checks++;
    if (condition !== 1'b1) fail(message);
  endtask

  // {up, down} by count and rail bit
  function automatic logic [7:0] codes(input int stages, input logic rail_high);
    case (stages)
      0, 1, 2, 3, 4, 5: codes = {4'd15, 4'd15};
      6:       codes = {4'd11, 4'd11};
      7:       codes = {4'd11, 4'd9};
      8:       codes = rail_high ? {4'd9, 4'd8} : {4'd8, 4'd8};
      9:       codes = rail_high ? {4'd8, 4'd8} : {4'd7, 4'd7};
      10:      codes = {4'd7, 4'd7};
      11:      codes = rail_high ? {4'd7, 4'd7} : {4'd6, 4'd6};
      12:      codes = {4'd6, 4'd6};
      default: codes = rail_high ? {4'd6, 4'd6} : {4'd5, 4'd6};
    endcase
  endfunction

  // DETECTOR
  // Holds a thermometer of `stages` ones from 2.5 ns after start rises and returns to rest 0.3 ns
  // after it falls, as the samplers follow the line back.
  int stages = 10;

  always @(posedge det_start) det_therm <= #2500 16'((32'd1 << stages) - 1);
  always @(negedge det_start) det_therm <= #300 16'h0000;

  // DET_START PULSES
  time start_rise = 0;
  time start_fall = 0;
  int  start_pulses = 0;

  always @(posedge det_start) begin
    start_rise = $time;
    start_pulses++;
    expect_true(start_fall == 0 || $time - start_fall >= TX_PERIOD, "det_start low for less than 4 ns");
    expect_true(tx_state != 3'(TX_SLEEP), "det_start raised in SLEEP");
  end

  always @(negedge det_start) begin
    start_fall = $time;
    if (tx_enable)
      expect_true($time - start_rise == TX_PERIOD, $sformatf("det_start high for %0t ps, not 4 ns", $time - start_rise));
  end

  // CORE
  // Both bytes of every core word are non-zero, so zero bytes on the pins mark idle, drain and sleep.
  logic enable_request = 1'b0;
  int   core_index = 0;

  function automatic logic [15:0] core_word(input int n, input int pin);
    core_word = 16'h8001 | 16'(pin << 12) | 16'((n & 32'h7FF) << 1);
  endfunction

  always_comb
    for (int pin = 0; pin < 8; pin++) tx_data[pin] = core_word(core_index, pin);

  always @(posedge tx_clk) begin
    if (!tx_wclk) begin
      if (tx_ready) core_index <= core_index + 1;
      tx_enable <= enable_request;
    end
  end

  // ACCEPT HISTORY
  // One entry a word edge, pushed before the edge's own state change is seen. A word completes on the
  // pins one word clock after the next word edge, so the monitor reads the entry before last.
  logic accept_history [$];
  logic accept_last = 1'b0;
  logic accept_before = 1'b0;

  always @(posedge tx_clk) begin
    if (!tx_wclk) begin
      accept_history.push_back(tx_ready);
      accept_before <= accept_last;
      accept_last   <= tx_ready;
    end
  end

  function automatic int accepted_since(input int first);
    accepted_since = 0;
    for (int n = first; n < accept_history.size(); n++)
      if (accept_history[n]) accepted_since++;
  endfunction

  function automatic int accepted_in_last(input int edges);
    accepted_in_last = 0;
    for (int n = 0; n < edges && n < accept_history.size(); n++)
      if (accept_history[accept_history.size() - 1 - n]) accepted_in_last++;
  endfunction

  // ENABLE TO CODE
  // det_start must follow tx_enable in the same time step, and the codes be at up_code and down_code by
  // the tx_clk edge 4 ns later.
  logic     from_off;
  int       enables = 0;
  time      enable_time = 0;

  always @(posedge tx_enable) begin
    from_off = (tx_state == 3'(TX_OFF));
    #1;
    if (from_off) begin
      enables++;
      enable_time = $time - 1;
      expect_true(det_start, "det_start did not rise with tx_enable");
      #(TX_PERIOD);
      expect_true({up_code, down_code} == codes(stages, det_rail_high),
                  $sformatf("codes %0d/%0d 4 ns after enable, not the map's", up_code, down_code));
      expect_true(det_count == 5'(stages), $sformatf("det_count %0d, not %0d", det_count, stages));
      expect_true(tx_state == 3'(TX_DETECT) && tx_en && mux_en, "DETECT, tx_en and mux_en not set with the code");
    end
  end

  // CODE CHANGES
  time code_time = 0;
  int  code_changes = 0;
  logic [7:0] code_before = 8'hFF;
  logic [7:0] code_or = '0;
  int  or_cycles_seen = 0;

  always @(up_code or down_code) begin
    expect_true(up_code != 0 && down_code != 0, "a driver code 0");
    code_changes++;
    if (code_or != 0 && code_before == code_or && $time - code_time == TX_PERIOD) or_cycles_seen++;
    code_before = {up_code, down_code};
    code_time = $time;
  end

  // PRBS REFERENCE
  logic [6:0] reference [0:7];

  initial for (int pin = 0; pin < 8; pin++) reference[pin] = prbs_seed(pin);

  function automatic logic prbs_word_matches(input logic [7:0][15:0] word);
    logic [6:0]  state;
    logic [15:0] expected;
    prbs_word_matches = 1'b1;
    for (int pin = 0; pin < 8; pin++) begin
      state = reference[pin];
      for (int k = 0; k < 16; k++) begin
        expected[k] = state[6] ^ state[5];
        state = {state[5:0], expected[k]};
      end
      if (word[pin] != expected) prbs_word_matches = 1'b0;
    end
  endfunction

  task automatic prbs_advance;
    logic [6:0] state;
    for (int pin = 0; pin < 8; pin++) begin
      state = reference[pin];
      for (int k = 0; k < 16; k++) state = {state[5:0], state[6] ^ state[5]};
      reference[pin] = state;
    end
  endtask

  function automatic logic all_pins(input logic [7:0][15:0] word, input logic [15:0] value);
    all_pins = 1'b1;
    for (int pin = 0; pin < 8; pin++) if (word[pin] != value) all_pins = 1'b0;
  endfunction

  // PIN MONITOR
  // A word leaves as its low byte after a tx_wclk falling edge and its high byte after the rising one.
  typedef enum int {IDLE, FRAME, MISSION, STOP} monitor_mode_t;

  monitor_mode_t    mode = IDLE;
  logic [7:0][7:0]  low_bytes;
  logic [7:0][15:0] word;
  int               position = 0;       // frame word expected next
  int               frames = 0;         // whole frames of this training
  int               frames_at_start = -1;
  int               starts = 0;
  int               status_ready = 0;   // frames whose status words were READY_WORD
  int               status_align = 0;
  logic             status_word_ready;
  int               expected_index = 0; // core word expected next in MISSION
  int               mission_words = 0;
  int               prbs_mission_words = 0;
  time              frame_time = 0;
  int               bytes_after_data = 0;
  int               stop_words = 0;     // stop words in the present run
  int               stops_to_sleep = 0;
  int               stops_to_train = 0;

  // STOP DECISION
  // Counters as they stood before the decision edge, and the accepted words of the 64 word edges up to
  // and including it.
  logic [15:0]      unsure_seen;
  logic [7:0]       retrains_seen;
  logic [15:0]      unsure_at_stop;
  logic [7:0]       retrains_at_stop;
  int               window_at_stop = -1;
  int               blind_from = -1;            // first word edge of the history taken while blind
  int               blind_at_stop = -1;         // accepted words since then, -1 when not blind
  int               short_window_at_stop = -1;  // last 32 word edges
  int               long_window_at_stop = -1;   // last 128 word edges
  time              stop_time = 0;

  always @(negedge tx_clk) begin
    unsure_seen   = unsure_words;
    retrains_seen = retrains;
  end

  always @(tx_state) begin
    if (tx_state == 3'(TX_STOP)) begin
      stop_time            = $time;
      unsure_at_stop       = unsure_seen;
      retrains_at_stop     = retrains_seen;
      window_at_stop       = accepted_in_last(64);
      short_window_at_stop = accepted_in_last(32);
      long_window_at_stop  = accepted_in_last(128);
      blind_at_stop        = local_blind ? accepted_since(blind_from) : -1;
    end
  end

  function automatic logic [15:0] unsure_after(input logic [15:0] held, input int added);
    unsure_after = (int'(held) + added > 65535) ? 16'hFFFF : 16'(int'(held) + added);
  endfunction

  task automatic frame_word;
    if (position < PRBS_WORDS) begin
      expect_true(prbs_word_matches(word), $sformatf("frame word %0d is not the PRBS7 expected", position));
      prbs_advance();
    end else if (position < FIRST_STATUS) begin
      expect_true(all_pins(word, ALIGN_WORD), $sformatf("frame word %0d is not ALIGN_WORD", position));
    end else begin
      if (position == FIRST_STATUS) status_word_ready = all_pins(word, READY_WORD);
      expect_true(all_pins(word, status_word_ready ? READY_WORD : ALIGN_WORD),
                  $sformatf("status word %0d is not a uniform READY_WORD or ALIGN_WORD", position));
    end
    if (position == FRAME_WORDS - 1) begin
      frames++;
      if (status_word_ready) status_ready++;
      else                   status_align++;
      position = 0;
    end else begin
      position++;
    end
  endtask

  task automatic stop_run_end;
    expect_true(stop_words == STOP_RUN, $sformatf("stop run of %0d words, not %0d", stop_words, STOP_RUN));
    if (all_pins(word, 16'h0000)) begin
      stops_to_sleep++;
      expect_true(unsure_words == unsure_at_stop && retrains == retrains_at_stop,
                  $sformatf("a stop for SLEEP moved unsure_words %0d to %0d and retrains %0d to %0d",
                            unsure_at_stop, unsure_words, retrains_at_stop, retrains));
    end else begin
      stops_to_train++;
      expect_true(unsure_words == unsure_after(unsure_at_stop, (blind_at_stop > window_at_stop) ? blind_at_stop
                                                                                                 : window_at_stop),
                  $sformatf("a retrain with %0d words accepted in the last 64 word edges and %0d while blind moved unsure_words %0d to %0d",
                            window_at_stop, blind_at_stop, unsure_at_stop, unsure_words));
      expect_true(retrains == ((retrains_at_stop == 8'hFF) ? 8'hFF : retrains_at_stop + 8'd1),
                  $sformatf("a retrain moved retrains %0d to %0d", retrains_at_stop, retrains));
    end
    mode = IDLE;
  endtask

  always @(negedge tx_clk) begin
    if (!tx_wclk) begin
      low_bytes = ser_d;
    end else begin
      for (int pin = 0; pin < 8; pin++) word[pin] = {ser_d[pin], low_bytes[pin]};

      if (mode == STOP && !all_pins(word, STOP_WORD)) stop_run_end();

      if (all_pins(word, 16'h0000)) begin
        if (mode == FRAME)
          expect_true(tx_state == 3'(TX_OFF), $sformatf("training broken off at frame word %0d", position));
        mode = IDLE;
      end else begin
        case (mode)
          IDLE: begin
            mode = FRAME;
            frame_time = $time;
            position = 0;
            frames = 0;
            frames_at_start = -1;
            frame_word();
          end
          FRAME: begin
            if (position == 0 && all_pins(word, START_WORD)) begin
              mode = MISSION;
              starts++;
              frames_at_start = frames;
            end else begin
              frame_word();
            end
          end
          STOP: begin
            stop_words++;
          end
          default: begin
            if (accept_before) begin
              for (int pin = 0; pin < 8; pin++)
                expect_true(word[pin] == core_word(expected_index, pin),
                            $sformatf("MISSION pin %0d sent %h, core word %0d is %h", pin, word[pin],
                                      expected_index, core_word(expected_index, pin)));
              expected_index++;
              mission_words++;
            end else if (all_pins(word, STOP_WORD)) begin
              mode = STOP;
              stop_words = 1;
              expect_true(expected_index == core_index,
                          $sformatf("stop run after core word %0d, but %0d words were accepted",
                                    expected_index, core_index));
            end else begin
              expect_true(prbs_word_matches(word), "MISSION word is not the PRBS7 expected");
              prbs_advance();
              prbs_mission_words++;
            end
          end
        endcase
      end
    end
  end

  // BYTES BEFORE PARKING
  always @(posedge tx_clk) begin
    if (ser_d != '0) begin
      bytes_after_data <= 0;
    end else if (mux_en) begin
      bytes_after_data <= bytes_after_data + 1;
    end
  end

  // PARK TIMING
  time stop_byte_left = 0;
  time mux_fall = 0;
  logic [7:0][7:0] ser_before = '0;

  always @(posedge tx_clk) begin
    #1;
    if (ser_before == {8{8'hF0}} && ser_d != {8{8'hF0}}) stop_byte_left = $time - 1;
    ser_before = ser_d;
  end

  always @(negedge mux_en) mux_fall = $time;

  // HELPERS
  task automatic word_clocks(input int count);
    repeat (count) @(posedge tx_wclk);
    #1;
  endtask

  task automatic wait_frames(input int count, input int word_in_frame);
    wait (mode == FRAME && frames == count && position >= word_in_frame);
  endtask

  // tx_ready follows prbs_mission through a synchroniser and the next word edge, so it is compared
  // only once prbs_mission has held for five tx_clk cycles.
  time prbs_mission_changed = 0;

  always @(prbs_mission) prbs_mission_changed = $time;

  always @(negedge tx_clk) begin
    if (rst_n && $time - prbs_mission_changed > 5 * TX_PERIOD)
      expect_true(tx_ready == (tx_state == 3'(TX_MISSION) && !prbs_mission),
                  "tx_ready not high exactly in MISSION with core data");
    if (rst_n && tx_ready)
      expect_true(tx_state == 3'(TX_MISSION), "tx_ready high outside MISSION");
  end

  // Called before the stop run ends on the pins.
  task automatic expect_stop_to_train(input string name, input int runs);
    wait (stops_to_train > runs);
    expect_true(stops_to_train == runs + 1 && mode == FRAME && position == 1 && frames == 0,
                $sformatf("%s: the stop run did not lead to frame word 0", name));
  endtask

  task automatic expect_retrain(input string name, input int runs);
    expect_stop_to_train(name, runs);
    wait (mode == MISSION);
  endtask

  task automatic hold_mission(input string name, input int words);
    int count;
    count = retrains;
    word_clocks(words);
    expect_true(tx_state == 3'(TX_MISSION) && mode == MISSION && retrains == count,
                $sformatf("%s: MISSION left again", name));
  endtask

  // SCENARIO
  int   accepted;
  int   changes;
  int   runs;
  int   sleeps;
  int   first_window;
  int   dither = 20261;

  initial begin
    #(10 * TX_PERIOD + 1100);

    // OFF after reset
    rst_n = 1'b1;
    word_clocks(6);
    expect_true(tx_state == 3'(TX_OFF) && !tx_en && !mux_en && !det_start && up_code == 4'd15 && down_code == 4'd15 &&
                !tx_ready, "OFF after reset with codes 15/15 and outputs low");

    // BRING-UP
    enable_request = 1'b1;
    wait (mode == FRAME);
    expect_true(frame_time - enable_time == 50_000,
                $sformatf("first frame word complete %0d ps after enable, not 50 ns", frame_time - enable_time));
    wait_frames(1, FIRST_STATUS + 5);
    #1234 local_ready = 1'b1;
    wait_frames(3, 500);
    #777 tx_go = 1'b1;
    wait (mode == MISSION);
    expect_true(frames_at_start == 4, $sformatf("start word after %0d frames, not 4", frames_at_start));
    expect_true(status_align == 2 && status_ready == 2,
                $sformatf("status words: %0d frames ALIGN, %0d READY, not 2 and 2", status_align, status_ready));
    expect_true(tx_state == 3'(TX_MISSION), "not in MISSION after the start word");
    word_clocks(200);

    // DITHER AND A TWO-STAGE MOVE IN MISSION
    changes = code_changes;
    for (int n = 0; n < 1000; n++) begin
      @(posedge tx_wclk);
      dither = dither * 1103515245 + 12345;
      stages = dither[16] ? 9 : 10;
    end
    word_clocks(4);
    expect_true(code_changes == changes && up_code == 4'd7 && down_code == 4'd7,
                "codes moved while the count dithered between 9 and 10");
    stages = 10;
    word_clocks(4);
    code_or = 8'hFF;
    stages = 8;
    word_clocks(4);
    expect_true(or_cycles_seen == 1 && up_code == 4'd9 && down_code == 4'd8,
                "codes 7/7 to 9/8 did not pass through 15/15 for exactly one cycle");
    code_or = '0;

    // RAIL BIT HELD 64 READS
    // At count 8 a low rail bit takes 8/8, but only on its 64th read in a row, and CODE's rail bit follows each read.
    changes = code_changes;
    det_rail_high = 1'b0;
    word_clocks(40);
    expect_true(code_changes == changes && up_code == 4'd9 && det_rail == 1'b0,
                "codes moved before 64 reads of the low rail bit");
    word_clocks(40);
    expect_true(code_changes == changes + 1 && up_code == 4'd8 && down_code == 4'd8,
                "codes 9/8 did not move once to 8/8 after 64 reads of the low rail bit");
    det_rail_high = 1'b1;
    word_clocks(80);
    expect_true(up_code == 4'd9 && down_code == 4'd8 && det_rail == 1'b1, "codes did not return to 9/8");

    // SLEEP
    #999 tx_sleep = 1'b1;
    wait (!mux_en);
    #1;
    expect_true(tx_state == 3'(TX_SLEEP) && tx_en && !tx_ready, "SLEEP keeps tx_en and drops tx_ready");
    expect_true(bytes_after_data == 2, $sformatf("%0d zero bytes with mux_en high after the last data byte, not 2",
                                               bytes_after_data));
    expect_true(mux_fall - stop_time == (2 * STOP_RUN + 5) * TX_PERIOD,
                $sformatf("mux_en fell %0d ps after the sleep decision, not %0d", mux_fall - stop_time,
                          (2 * STOP_RUN + 5) * TX_PERIOD));
    expect_true(stop_byte_left > stop_time && mux_fall - stop_byte_left == 2 * TX_PERIOD,
                $sformatf("mux_en fell %0d ps after the last stop byte left ser_d, not 8 ns", mux_fall - stop_byte_left));
    expect_true(stops_to_sleep == 1 && stops_to_train == 0 && window_at_stop == 64,
                $sformatf("%0d stop runs to SLEEP and %0d to TRAIN, %0d words in the window, not 1, 0 and 64",
                          stops_to_sleep, stops_to_train, window_at_stop));
    expect_true(unsure_words == 0 && retrains == 0,
                $sformatf("SLEEP left unsure_words %0d and retrains %0d, not 0", unsure_words, retrains));
    word_clocks(2);
    accepted = core_index;
    expect_true(expected_index == accepted, $sformatf("%0d core words accepted, %0d sent", accepted, expected_index));
    start_pulses = 0;
    word_clocks(200);
    expect_true(start_pulses == 0 && ser_d == '0 && !mux_en && core_index == accepted,
                "SLEEP must hold det_start low, the pins at zero and accept nothing");

    // WAKE WITH TX_GO STILL HIGH
    #333 tx_sleep = 1'b0;
    wait (mux_en);
    #1;
    expect_true(tx_state == 3'(TX_DETECT), "a wake does not pass through DETECT");
    wait (mode == MISSION);
    expect_true(frames_at_start == 3, $sformatf("wake trained %0d frames, not wake_frames (3)", frames_at_start));
    word_clocks(100);
    expect_true(expected_index + 3 >= core_index && mission_words > 0, "core words lost over the wake");

    // WAKE_FRAMES BELOW TWO
    wake_frames = 8'd1;
    tx_sleep = 1'b1;
    wait (!mux_en);
    word_clocks(20);
    tx_sleep = 1'b0;
    wait (mode == FRAME);
    wait (mode == MISSION);
    expect_true(frames_at_start == 2, $sformatf("wake trained %0d frames with wake_frames 1, not 2", frames_at_start));
    word_clocks(50);

    // OFF, THEN PRBS IN MISSION FROM A FRESH ENABLE
    enable_request = 1'b0;
    word_clocks(2);
    expect_true(tx_state == 3'(TX_OFF) && !tx_en && !mux_en && !tx_ready, "tx_enable low does not return to OFF");
    accepted = core_index;
    wait (mode == IDLE);
    prbs_mission = 1'b1;
    stages = 13;
    word_clocks(10);
    enable_request = 1'b1;
    wait (mode == MISSION);
    expect_true(frames_at_start == 2, $sformatf("PRBS bring-up trained %0d frames, not 2", frames_at_start));
    word_clocks(300);
    expect_true(prbs_mission_words > 250 && core_index == accepted, "PRBS in MISSION took core words or stopped");

    // AUTO-GO WAITS FOR ITS OWN READY BLOCK
    enable_request = 1'b0;
    word_clocks(2);
    wait (mode == IDLE);
    prbs_mission = 1'b0;
    tx_go = 1'b0;
    local_ready = 1'b0;
    auto_go = 1'b1;
    wake_frames = 8'd2;
    word_clocks(10);
    enable_request = 1'b1;
    wait_frames(4, FIRST_STATUS + 5);
    expect_true(tx_state == 3'(TX_TRAIN), "auto-go left TRAIN with the local RX not READY");
    #1234 local_ready = 1'b1;
    wait (mode == MISSION);
    expect_true(frames_at_start == 6,
                $sformatf("auto-go start word after %0d frames, not 6 (READY rose inside frame 4's status block)",
                          frames_at_start));
    word_clocks(50);

    // RETRAIN WITH PART OF THE WINDOW ACCEPTED
    // Core words for 200 word clocks, then PRBS for 20, so the 64 word edges up to the decision hold about
    // 40 accepted words, the last 32 fewer and the last 128 more.
    word_clocks(200);
    prbs_mission = 1'b1;
    word_clocks(20);
    runs = stops_to_train;
    local_lost = 1'b1;
    wait (tx_state == 3'(TX_TRAIN));
    first_window = window_at_stop;
    expect_true(first_window > 0 && first_window < 64 && short_window_at_stop < first_window &&
                long_window_at_stop > first_window,
                $sformatf("retrain window of %0d, %0d and %0d words in 32, 64 and 128 word edges tells no length",
                          short_window_at_stop, first_window, long_window_at_stop));
    prbs_mission = 1'b0;
    expect_retrain("retrain from MISSION", runs);

    // LOCAL_LOST HELD HIGH INTO MISSION
    hold_mission("local_lost held high", 200);
    local_lost = 1'b0;

    // RETRAIN WITH A FEW WORDS ACCEPTED, AND AN EDGE DURING TRAIN
    prbs_mission = 1'b1;
    word_clocks(100);
    accepted = core_index;
    prbs_mission = 1'b0;
    wait (core_index >= accepted + 8);
    prbs_mission = 1'b1;
    word_clocks(20);
    runs = stops_to_train;
    local_lost = 1'b1;
    expect_stop_to_train("retrain with a few words accepted", runs);
    expect_true(window_at_stop >= 8 && window_at_stop < 20 && window_at_stop == long_window_at_stop &&
                window_at_stop != first_window && 2 * window_at_stop != first_window &&
                window_at_stop != 2 * first_window,
                $sformatf("second retrain window of %0d words against %0d in the first", window_at_stop, first_window));
    prbs_mission = 1'b0;
    local_lost = 1'b0;
    word_clocks(10);
    local_lost = 1'b1;
    word_clocks(10);
    expect_true(tx_state == 3'(TX_TRAIN), "local_lost rising during TRAIN left TRAIN");
    wait (mode == MISSION);
    hold_mission("local_lost rising during TRAIN", 200);
    local_lost = 1'b0;

    // LOCAL_LOST RISING WHILE TX_CLK IS STOPPED
    word_clocks(100);
    runs = stops_to_train;
    @(posedge tx_wclk);
    clock_run = 1'b0;
    #2_000_000;
    local_lost = 1'b1;
    #1_000_000;
    expect_true(tx_state == 3'(TX_MISSION) && !tx_clk, "tx_clk not stopped low in MISSION");
    clock_run = 1'b1;
    expect_retrain("local_lost rising in a stall", runs);
    expect_true(window_at_stop == 64, $sformatf("%0d words in the window of a stall with core words, not 64",
                                                window_at_stop));
    hold_mission("local_lost held after a stall", 100);
    local_lost = 1'b0;

    // SATURATION
    // The counters are forced near full, so two retrains reach both limits.
    force dut.unsure_words = 16'hFFF0;
    force dut.retrains = 8'hFE;
    @(negedge tx_clk);
    release dut.unsure_words;
    release dut.retrains;
    word_clocks(100);
    for (int n = 0; n < 2; n++) begin
      runs = stops_to_train;
      local_lost = 1'b1;
      expect_retrain("retrain near saturation", runs);
      expect_true(window_at_stop == 64 && unsure_words == 16'hFFFF && retrains == 8'hFF,
                  $sformatf("unsure_words %h and retrains %h after a retrain near full, not ffff and ff",
                            unsure_words, retrains));
      local_lost = 1'b0;
      word_clocks(100);
    end

    // RETRAIN AND SLEEP TOGETHER
    // local_lost leads by one tx_clk cycle, because the request takes one cycle more than the synchroniser.
    // Both then reach the same word edge, where the retrain wins and sleep follows from MISSION.
    runs = stops_to_train;
    sleeps = stops_to_sleep;
    @(negedge tx_clk);
    local_lost = 1'b1;
    @(negedge tx_clk);
    tx_sleep = 1'b1;
    wait (stops_to_train != runs || stops_to_sleep != sleeps);
    expect_true(stops_to_train == runs + 1 && stops_to_sleep == sleeps,
                "sleep taken before a retrain requested with it");
    wait (mode == MISSION);
    wait (!mux_en);
    expect_true(stops_to_sleep == sleeps + 1 && tx_state == 3'(TX_SLEEP),
                "sleep not taken after a retrain requested with it");
    word_clocks(20);
    tx_sleep = 1'b0;
    wait (mode == MISSION);
    hold_mission("wake after a retrain and sleep", 50);
    local_lost = 1'b0;

    // RETRAIN WHILE BLIND
    // The local RX is blind from a planned PAUSE. A retrain then counts every core word taken since, about
    // 150 here against at most 64 in the window, and a short blind spell leaves the window's count. The core
    // takes a word or two more than asked while prbs_mission crosses its synchroniser.
    prbs_mission = 1'b1;
    word_clocks(100);
    local_blind = 1'b1;
    word_clocks(10);
    blind_from = accept_history.size();
    accepted = core_index;
    prbs_mission = 1'b0;
    wait (core_index >= accepted + 150);
    prbs_mission = 1'b1;
    runs = stops_to_train;
    @(negedge tx_clk);
    local_lost = 1'b1;
    expect_retrain("retrain while blind", runs);
    expect_true(blind_at_stop >= 150 && blind_at_stop <= 154 && window_at_stop <= 64,
                $sformatf("blind retrain with %0d words while blind and %0d in the window, not about 150 and 64",
                          blind_at_stop, window_at_stop));
    local_lost = 1'b0;
    local_blind = 1'b0;
    word_clocks(20);

    prbs_mission = 1'b0;
    word_clocks(40);
    prbs_mission = 1'b1;
    local_blind = 1'b1;
    word_clocks(4);
    blind_from = accept_history.size();
    accepted = core_index;
    prbs_mission = 1'b0;
    wait (core_index >= accepted + 6);
    prbs_mission = 1'b1;
    runs = stops_to_train;
    @(negedge tx_clk);
    local_lost = 1'b1;
    expect_retrain("short blind spell", runs);
    expect_true(blind_at_stop >= 6 && blind_at_stop <= 10 && window_at_stop > blind_at_stop,
                $sformatf("short blind spell with %0d words while blind and %0d in the window, not about 6 and more",
                          blind_at_stop, window_at_stop));
    local_lost = 1'b0;
    local_blind = 1'b0;
    prbs_mission = 1'b0;
    word_clocks(20);

    // RESULT
    expect_true(enables == 3, $sformatf("%0d enables from OFF checked, not 3", enables));
    expect_true(stops_to_sleep == 3 && stops_to_train == 8,
                $sformatf("%0d stop runs to SLEEP and %0d to TRAIN, not 3 and 8", stops_to_sleep, stops_to_train));
    if (errors == 0) $display("PASS bsl_tx_tb: %0d checks", checks);
    else             $display("FAIL bsl_tx_tb: %0d errors in %0d checks", errors, checks);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(600_000_000);
    fail("scenario did not finish in 600 us");
    $finish;
  end

endmodule

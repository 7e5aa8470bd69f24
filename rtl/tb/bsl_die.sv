// One die of the logic bench: the controller, its core, an APB master and the die's own checks.
`timescale 1ps/1fs
module bsl_die
  import bsl_pkg::*;
#(
  parameter int DIE = 0,
  parameter int FAR = 1
) (
  input  logic                pclk,
  input  logic                rst_n,
  input  logic                preset_n,

  // TX SIDE OF THE MODEL
  input  logic                tx_clk,
  output logic [7:0][7:0]     ser_d,
  output logic [3:0]          up_code,
  output logic [3:0]          down_code,
  output logic                tx_en,
  output logic                mux_en,
  output logic                det_start,
  input  logic [15:0]         det_therm,
  input  logic                det_rail_high,

  // RX SIDE OF THE MODEL
  input  logic                rx_clk,
  input  logic [7:0][1:0]     rx_q,
  input  logic [1:0]          rx_edge_q,
  output logic [15:0]         cal,
  output logic [15:0][5:0]    trim,
  output logic [1:0][5:0]     edge_trim,
  output logic [6:0]          rx_skew
);

  string name = "A";
  initial if (DIE != 0) name = "B";

  // CONTROLLER
  logic                tx_wclk;
  logic                tx_enable;
  logic [7:0][15:0]    tx_data;
  logic                tx_ready;
  logic                core_go = 1'b0;
  logic                rx_wclk;
  logic [7:0][15:0]    rx_data;
  logic                rx_valid;
  logic [24:0]         rx_skew_lines;
  logic                rx_ready;
  logic                link_fail;
  logic [7:0]          paddr;
  logic                psel;
  logic                penable;
  logic                pwrite;
  logic [31:0]         pwdata;
  logic [31:0]         prdata;
  logic                pready;
  logic                pslverr;

  bsl_ctrl ctrl (
    .rst_n, .tx_clk, .tx_wclk, .tx_enable, .tx_data, .tx_ready, .tx_go(core_go), .ser_d, .det_start,
    .det_therm, .det_rail_high, .up_code, .down_code, .tx_en, .mux_en, .rx_clk, .rx_q, .rx_edge_q, .rx_wclk, .rx_data, .rx_valid, .cal,
    .trim, .edge_trim, .rx_skew, .rx_skew_lines, .rx_ready, .link_fail, .pclk, .preset_n, .paddr, .psel,
    .penable, .pwrite, .pwdata, .prdata, .pready, .pslverr
  );

  bsl_core #(.DIE(DIE), .FAR(FAR)) core (
    .tx_clk, .tx_wclk, .tx_ready, .tx_enable, .tx_data, .rx_clk, .rx_wclk, .rx_valid, .rx_data
  );

  apb_master apb (
    .pclk, .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready, .pslverr
  );

  // FAILURES
  int    failures = 0;
  string first_failure = "";
  realtime first_failure_at = 0;

  function automatic void failed(input string message);
    failures++;
    if (failures <= 20) $display("check failed: die %s at %0t ps: %s", name, $time, message);
    if (first_failure == "") first_failure_at = $realtime;
    if (first_failure == "") $sformat(first_failure, "die %s at %0.1f us: %s", name, $realtime / 1.0e6,
                                      message);
  endfunction

  // DRIVER CODES
  // Every change of either half only adds units or only removes them, which is make-before-break, and neither
  // half is ever 0.
  logic [3:0] up_last = 4'd15;
  logic [3:0] down_last = 4'd15;
  int         code_changes = 0;

  function automatic void check_half(input string half, input logic [3:0] code, inout logic [3:0] last);
    if ((^code) === 1'bx) begin
      failed($sformatf("%s unknown", half));
      return;
    end
    if (code == 4'd0) failed($sformatf("%s is 0", half));
    if (code != last) begin
      code_changes++;
      if ((code & ~last) != 4'd0 && (last & ~code) != 4'd0)
        failed($sformatf("%s %0d to %0d in one tx_clk cycle", half, last, code));
    end
    last = code;
  endfunction

  always @(negedge tx_clk)
    if (rst_n === 1'b1) begin
      check_half("up_code", up_code, up_last);
      check_half("down_code", down_code, down_last);
    end

  // SKEW STEPS
  // rx_skew moves one setting at a time and at most once every SKEW_MOVE_WORDS words, also across a lane
  // reset, so that clkrx never switches two delay units within one clock edge's flight. The spacing is
  // measured in time, because rx_wclk stops while the clock or the lane is held.
  localparam int      SKEW_MOVE_WORDS = 4;
  localparam realtime WORD_PS         = 8000.0;
  localparam realtime EDGE_SLACK_PS   = 500.0;  // forwarded clock jitter between the two moves

  logic [6:0] skew_last = 7'd0;
  bit         skew_known = 1'b0;
  int         skew_moves = 0;
  realtime    skew_moved_at = 0;

  always @(rx_skew) begin
    if ((^rx_skew) !== 1'bx) begin
      if (skew_known && rx_skew != skew_last) begin
        if (rx_skew != skew_last + 7'd1 && rx_skew + 7'd1 != skew_last)
          failed($sformatf("rx_skew moved from %0d to %0d in one step", skew_last, rx_skew));
        if (rx_skew > 7'(SKEW_TOP)) failed($sformatf("rx_skew %0d beyond %0d", rx_skew, SKEW_TOP));
        if (skew_moves > 0 && $realtime - skew_moved_at < SKEW_MOVE_WORDS * WORD_PS - EDGE_SLACK_PS)
          failed($sformatf("rx_skew moved to %0d %0.1f ns after its last move, under %0d words", rx_skew,
                           ($realtime - skew_moved_at) / 1.0e3, SKEW_MOVE_WORDS));
        skew_moves++;
        skew_moved_at = $realtime;
      end
      skew_last  = rx_skew;
      skew_known = 1'b1;
    end
  end

  // TX_READY ONLY IN MISSION
  logic [2:0] tx_state_seen;
  int         mission_words = 0;

  always @(negedge tx_clk) tx_state_seen <= ctrl.tx_state;

  always @(posedge tx_wclk)
    if (core.ready_seen === 1'b1 && tx_state_seen != TX_MISSION)
      failed($sformatf("tx_ready high in tx_state %0d", tx_state_seen));

  // RX_VALID ONLY IN READY
  always @(posedge rx_wclk)
    if (core.valid_seen === 1'b1 && ctrl.rx_state != RX_READY)
      failed($sformatf("rx_valid high in rx_state %0d", ctrl.rx_state));

  // EVENTS
  // The first of each event, in ps, and the latest, for the recovery cases.
  localparam int EVENTS = 8;              // FAIL entries recorded

  realtime ready_time = 0;
  realtime mission_time = 0;
  realtime far_ready_time = 0;
  realtime fail_time = 0;
  logic [2:0] fail_cause_seen = CAUSE_NONE;
  int      fails = 0;
  realtime ready_last = 0;
  realtime ready_left_last = 0;
  realtime mission_last = 0;
  realtime mission_left_last = 0;
  realtime fail_at [EVENTS];
  realtime fail_left_at [EVENTS];
  logic [2:0] fail_causes [EVENTS];
  int      fails_left = 0;
  logic [2:0] tx_state_last = TX_OFF;

  // A case marks the time of its event, and the first exits from READY and MISSION after it are kept.
  bit      marked = 1'b0;
  realtime mark_at = 0;
  realtime ready_left_after = 0;
  realtime mission_left_after = 0;

  function automatic void mark();
    marked = 1'b1;
    mark_at = $realtime;
    ready_left_after = 0;
    mission_left_after = 0;
  endfunction

  always @(posedge rx_ready) begin
    if (ready_time == 0) ready_time = $realtime;
    ready_last = $realtime;
  end
  always @(negedge rx_ready)
    if (ready_last != 0) begin
      ready_left_last = $realtime;
      if (marked && ready_left_after == 0) ready_left_after = $realtime;
    end
  always @(posedge ctrl.far_ready) if (far_ready_time == 0) far_ready_time = $realtime;
  // rx_skew as the RX enters PAUSE, the kept setting that centres the rescan's window
  int skew_at_pause = -1;

  always @(ctrl.rx_state) if (ctrl.rx_state == RX_PAUSE) skew_at_pause = int'(rx_skew);

  always @(ctrl.tx_state) begin
    if (ctrl.tx_state == TX_MISSION) begin
      if (mission_time == 0) mission_time = $realtime;
      mission_last = $realtime;
    end else if (tx_state_last == TX_MISSION) begin
      mission_left_last = $realtime;
      if (marked && mission_left_after == 0) mission_left_after = $realtime;
    end
    tx_state_last = ctrl.tx_state;
  end

  always @(posedge link_fail) begin
    #1;
    if (fails < EVENTS) begin
      fail_at[fails] = $realtime;
      fail_causes[fails] = ctrl.fail_cause;
    end
    fails++;
    fail_time = $realtime;
    fail_cause_seen = ctrl.fail_cause;
    $display("fail die=%s cause=%0d at %0.2f us", name, ctrl.fail_cause, $realtime / 1.0e6);
  end

  // Only an exit after an entry counts, because a 4-state simulator sees link_fail fall from unknown at reset.
  always @(negedge link_fail)
    if (fails > fails_left) begin
      if (fails_left < EVENTS) fail_left_at[fails_left] = $realtime;
      fails_left++;
    end

  // Times of the recorded FAIL entries or exits, in us, as a comma-separated list.
  function automatic string fail_times(input bit left);
    string text;
    int    count;
    count = left ? fails_left : fails;
    if (count > EVENTS) count = EVENTS;
    if (count == 0) return "none";
    text = "";
    for (int k = 0; k < count; k++) begin
      if (k > 0) text = {text, ","};
      text = {text, $sformatf("%0.2f", (left ? fail_left_at[k] : fail_at[k]) / 1.0e6)};
    end
    return text;
  endfunction

  function automatic string fail_cause_list();
    string text;
    if (fails == 0) return "none";
    text = "";
    for (int k = 0; k < fails && k < EVENTS; k++) begin
      if (k > 0) text = {text, ","};
      text = {text, $sformatf("%0d", fail_causes[k])};
    end
    return text;
  endfunction

  // RECOVERY REGISTERS
  // Read over APB into the fields below: STATUS retries, LOSS unsure_words, retrains and far_stops.
  localparam logic [7:0] STATUS_ADDRESS = 8'h04;
  localparam logic [7:0] LOSS_ADDRESS   = 8'h38;

  int retries      = -1;
  int unsure_words = -1;
  int retrains     = -1;
  int far_stops    = -1;

  task automatic read_recovery();
    logic [31:0] status;
    logic [31:0] loss;
    apb.read(STATUS_ADDRESS, status);
    apb.read(LOSS_ADDRESS, loss);
    retries      = int'(status[23:16]);
    unsure_words = int'(loss[15:0]);
    retrains     = int'(loss[23:16]);
    far_stops    = int'(loss[31:24]);
  endtask

  // TRACK register: calibrated, faulty, limit, rising_odd, active, origin, signed net moves and steps.
  localparam logic [7:0] TRACK_ADDRESS = 8'h3C;

  logic [31:0] track_word = '0;
  int          track_steps = -1;
  int          track_moves = 0;

  task automatic read_track();
    apb.read(TRACK_ADDRESS, track_word);
    track_steps = int'(track_word[31:24]);
    track_moves = int'($signed(track_word[23:16]));
  endtask

  function automatic string track_fields();
    return $sformatf("calibrated=%0d faulty=%0d limit=%0d rising_odd=%0d active=%0d origin=%0d moves=%0d steps=%0d",
                     track_word[0], track_word[1], track_word[2], track_word[3], track_word[4],
                     track_word[14:8], track_moves, track_steps);
  endfunction

  // Clock sampler trims as the testbench traces a trim: positive on the pad-side bank.
  function automatic int signed_trim(input logic [5:0] code);
    return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
  endfunction

  // The register fields and the die's own counts, as name=value pairs for a case's reason line.
  function automatic string recovery_fields();
    return $sformatf("fails=%0d fail_at=%s causes=%s left_fail_at=%s retries=%0d unsure_words=%0d retrains=%0d far_stops=%0d",
                     fails, fail_times(1'b0), fail_cause_list(), fail_times(1'b1), retries, unsure_words,
                     retrains, far_stops);
  endfunction

  function automatic string time_text(input realtime when, input bit valid);
    if (!valid || when == 0) return "none";
    return $sformatf("%0.2f", when / 1.0e6);
  endfunction

  // Exits from READY and MISSION after the mark, and the latest entries, in us.
  function automatic string event_fields();
    return $sformatf("left_ready=%s ready_again=%s left_mission=%s mission_again=%s",
                     time_text(ready_left_after, 1'b1), time_text(ready_last, marked && ready_last > mark_at),
                     time_text(mission_left_after, 1'b1), time_text(mission_last, marked && mission_last > mark_at));
  endfunction

  // Every FAIL recorded has a cause that the RX retries: SKEW, ALIGN or LOCK.
  function automatic bit retry_causes_only();
    for (int k = 0; k < fails && k < EVENTS; k++)
      if (fail_causes[k] != CAUSE_SKEW && fail_causes[k] != CAUSE_ALIGN && fail_causes[k] != CAUSE_LOCK) return 1'b0;
    return 1'b1;
  endfunction

  function automatic string state_text();
    return $sformatf("die %s rx_state %0d cause %0d tx_state %0d", name, ctrl.rx_state, ctrl.fail_cause,
                     ctrl.tx_state);
  endfunction

  // SCAN
  bit print_scan = 1'b0;
  int trace = 0;                          // trace file, shared by both dies
  int scan_errors [0:SKEW_TOP];
  int scan_settings = 0;

  initial for (int k = 0; k <= SKEW_TOP; k++) scan_errors[k] = -1;

  // Each scan's window is the span of settings that it counted, and its result is taken when done rises.
  localparam int SCANS = 16;

  int      scans = 0;
  bit      scan_rescan [SCANS];
  int      scan_low [SCANS];
  int      scan_high [SCANS];
  int      scan_range_low [SCANS];
  int      scan_range_high [SCANS];
  int      scan_chosen [SCANS];
  bit      scan_failed [SCANS];
  realtime scan_done_at [SCANS];

  always @(posedge ctrl.rx.scan.run) begin
    if (scans < SCANS) begin
      scan_rescan[scans] = ctrl.rx.scan.rescan;
      scan_low[scans] = SKEW_TOP + 1;
      scan_high[scans] = -1;
      scan_chosen[scans] = -1;
      scan_range_low[scans] = -1;
      scan_range_high[scans] = -1;
      scan_failed[scans] = 1'b0;
      scan_done_at[scans] = 0;
    end
    scans++;
  end

  // The latest scan of the given kind from scan number first on, or -1.
  function automatic int last_scan(input bit rescan, input int first);
    int found;
    found = -1;
    for (int k = first; k < scans && k < SCANS; k++) if (scan_rescan[k] == rescan) found = k;
    return found;
  endfunction

  always @(posedge ctrl.rx.scan.done) begin
    #1;
    if (scans > 0 && scans <= SCANS) begin
      scan_failed[scans - 1] = ctrl.rx.scan.fail;
      scan_range_low[scans - 1] = int'(ctrl.rx.scan.range_start);
      scan_range_high[scans - 1] = int'(ctrl.rx.scan.range_start) + int'(ctrl.rx.scan.range_width) - 1;
      scan_chosen[scans - 1] = int'(rx_skew);
      scan_done_at[scans - 1] = $realtime;
    end
  end

  always @(posedge ctrl.rx.scan.setting_done) begin
    #1;
    scan_settings++;
    scan_errors[ctrl.rx.scan.last_setting] = int'(ctrl.rx.scan.last_errors);
    if (scans > 0 && scans <= SCANS) begin
      if (int'(ctrl.rx.scan.last_setting) < scan_low[scans - 1]) scan_low[scans - 1] = int'(ctrl.rx.scan.last_setting);
      if (int'(ctrl.rx.scan.last_setting) > scan_high[scans - 1]) scan_high[scans - 1] = int'(ctrl.rx.scan.last_setting);
    end
    if (print_scan)
      $display("scan die=%s setting=%0d errors=%0d", name, ctrl.rx.scan.last_setting, ctrl.rx.scan.last_errors);
    if (trace != 0)
      $fdisplay(trace, "%0.3f,%s,scan_errors,%0d,%0d", $realtime / 1.0e3, name, ctrl.rx.scan.last_setting,
                ctrl.rx.scan.last_errors);
  end

  // TRACE

  always @(ctrl.rx_state) begin
    $display("state die=%s rx_state=%0d at %0.2f us", name, ctrl.rx_state, $realtime / 1.0e6);
    if (trace != 0) $fdisplay(trace, "%0.3f,%s,rx_state,%0d", $realtime / 1.0e3, name, ctrl.rx_state);
  end
  always @(ctrl.tx_state) begin
    $display("state die=%s tx_state=%0d at %0.2f us", name, ctrl.tx_state, $realtime / 1.0e6);
    if (trace != 0) $fdisplay(trace, "%0.3f,%s,tx_state,%0d", $realtime / 1.0e3, name, ctrl.tx_state);
  end
  always @(up_code) if (trace != 0)
    $fdisplay(trace, "%0.3f,%s,up_code,%0d", $realtime / 1.0e3, name, up_code);
  always @(down_code) if (trace != 0)
    $fdisplay(trace, "%0.3f,%s,down_code,%0d", $realtime / 1.0e3, name, down_code);
  always @(rx_skew) if (trace != 0)
    $fdisplay(trace, "%0.3f,%s,rx_skew,%0d", $realtime / 1.0e3, name, rx_skew);
  always @(trim) if (trace != 0)
    for (int s = 0; s < 16; s++) begin
      logic [5:0] setting;
      setting = trim[s];
      $fdisplay(trace, "%0.3f,%s,trim%0d,%0d", $realtime / 1.0e3, name, s,
                setting[5] ? int'(setting[4:0]) : -int'(setting[4:0]));
    end

  // CHOSEN SETTING
  function automatic string chosen();
    int    start;
    int    width;
    string end_note;
    start = int'(ctrl.rx.scan.range_start);
    width = int'(ctrl.rx.scan.range_width);
    end_note = "";
    if (start == 0 || start + width - 1 >= SKEW_TOP) end_note = " at an end";
    return $sformatf("die %s rx_skew %0d range %0d to %0d%s", name, rx_skew, start, start + width - 1, end_note);
  endfunction

  // A planned pause loses no word, adds nothing to unsure_words and retrains nothing. The RX that saw
  // its far TX sleep counts one stop run.
  function automatic void check_planned(input int stops);
    if (core.skipped != 0) failed($sformatf("%0d words missing across a planned pause", core.skipped));
    if (unsure_words != 0) failed($sformatf("unsure_words %0d after a planned pause", unsure_words));
    if (retrains != 0) failed($sformatf("retrains %0d after a planned pause", retrains));
    if (far_stops != stops) failed($sformatf("far_stops %0d, %0d stop runs sent", far_stops, stops));
  endfunction

  function automatic string planned_fields();
    return $sformatf("%s %s skipped=%0d bound=0", event_fields(), recovery_fields(), core.skipped);
  endfunction

  // RESCAN AFTER A PAUSE
  // The window is the span that the rescan counted; the protocol sizes it from the full scan's passing
  // range (half-width its width, at least 4, clipped to the trim) around the kept setting, which the tracking
  // has moved with it until the pause. The chosen setting must move from the full scan's by the predicted
  // shift, and both ends of the rescan's range must lie inside its window unless that end is the trim's own.
  function automatic string rescan_fields(input int full, input int first, input real predicted, input real slack);
    int  rescan;
    int  width;
    int  half;
    int  expect_low;
    int  expect_high;
    int  shift;
    rescan = last_scan(1'b1, first);
    if (full < 0 || full >= SCANS || scan_failed[full]) begin
      failed("no passing full scan before the pause");
      return "no full scan";
    end
    if (rescan < 0 || rescan >= SCANS || scan_done_at[rescan] == 0) begin
      failed("no rescan after the pause");
      return "no rescan";
    end
    width = scan_range_high[full] - scan_range_low[full] + 1;
    half = width;
    if (half < 4) half = 4;
    expect_low = skew_at_pause - half;
    if (expect_low < 0) expect_low = 0;
    expect_high = skew_at_pause + half;
    if (expect_high > SKEW_TOP) expect_high = SKEW_TOP;
    shift = scan_chosen[rescan] - scan_chosen[full];
    if (scan_failed[rescan]) failed("the rescan after the pause failed");
    if (scan_low[rescan] != expect_low || scan_high[rescan] != expect_high)
      failed($sformatf("rescan window %0d to %0d, %0d to %0d from the full scan's range", scan_low[rescan],
                       scan_high[rescan], expect_low, expect_high));
    if ((scan_range_low[rescan] <= scan_low[rescan] && scan_low[rescan] != 0) ||
        (scan_range_high[rescan] >= scan_high[rescan] && scan_high[rescan] != SKEW_TOP))
      failed($sformatf("rescan range %0d to %0d reaches an end of its window %0d to %0d", scan_range_low[rescan],
                       scan_range_high[rescan], scan_low[rescan], scan_high[rescan]));
    if (shift - predicted > slack || predicted - shift > slack)
      failed($sformatf("rescan moved rx_skew by %0d against %0.2f predicted", shift, predicted));
    return $sformatf("before=%0d range_before=%0d..%0d kept=%0d predicted=%0.2f after=%0d shift=%0d window=%0d..%0d expected_window=%0d..%0d rescan_range=%0d..%0d",
                     scan_chosen[full], scan_range_low[full], scan_range_high[full], skew_at_pause, predicted,
                     scan_chosen[rescan], shift, scan_low[rescan], scan_high[rescan], expect_low, expect_high,
                     scan_range_low[rescan], scan_range_high[rescan]);
  endfunction

endmodule

// RX half of the lane controller.
module bsl_rx #(
  parameter int RESCAN_SHIFT = 2     // the rescan counts scan_words >> RESCAN_SHIFT words a setting
) (
  input  logic              rst_n,
  input  logic              hold_rst_n,  // preset_n: clears only what a lane reset must not move at once
  input  logic              pclk,
  input  logic              rx_clk,
  input  logic [7:0][1:0]   rx_q,
  input  logic [1:0]        rx_edge_q,   // clock samplers, as one pin of rx_q
  output logic              rx_wclk,
  output logic [7:0][15:0]  rx_data,
  output logic              rx_valid,
  output logic [15:0]       cal,
  output logic [15:0][5:0]  trim,
  output logic [1:0][5:0]   edge_trim,   // [0] even clock sampler, [1] odd
  output logic [6:0]        rx_skew,
  output logic [24:0]       rx_skew_lines,
  output logic              rx_ready,
  output logic              link_fail,
  output logic [2:0]        fail_cause,
  output logic [2:0]        rx_state,
  output logic              far_ready,
  input  logic [23:0]       clock_timeout,
  input  logic [15:0]       settle_time,
  input  logic [23:0]       lock_timeout,
  input  logic [7:0]        scan_words,
  input  logic [6:0]        min_width,
  output logic [15:0]       error_count,
  input  logic [23:0]       retry_time,  // pclk cycles in FAIL before a retry
  output logic              rx_lost,     // link lost, until the far start word is taken again
  output logic              rx_blind,    // from a planned PAUSE until the far start word
  output logic [7:0]        retries,     // retries out of FAIL, saturating
  output logic [7:0]        far_stops,   // stop runs taken in READY, saturating
  output logic              track_calibrated,
  output logic              track_faulty,
  output logic              track_limit,
  output logic              track_rising_odd,
  output logic              track_active,
  output logic [6:0]        track_origin,
  output logic [7:0]        track_moves,  // signed
  output logic [7:0]        track_steps
);

  import bsl_pkg::*;

  localparam int SETTLE_WORDS = 8;   // words after each step of rx_skew, for the scan and the tracking

  // RESETS
  // The rx_clk and rx_wclk resets are released only once their clocks run. The link reset is also
  // asserted while the clock counts as stopped, which drops rx_valid and clears every handshake, so
  // nothing frozen with the clock is acted on when it returns. The divider is reset by a pclk pulse
  // when the clock stops, because a runt as it stops can leave the Johnson counter on one of its
  // illegal cycles, and a level would hold it still when the clock returns.
  logic [1:0] pclk_reset;
  logic [1:0] rx_clk_reset;
  logic [1:0] wclk_reset;
  logic [1:0] link_reset;
  logic       prst_n;
  logic       rx_rst_n;
  logic       wrst_n;
  logic       lrst_n;
  logic       clock_present;
  logic       present_before;
  logic       divider_clear;
  logic       divider_clear_n;
  logic       link_clear_n;

  assign prst_n          = pclk_reset[1];
  assign rx_rst_n        = rx_clk_reset[1];
  assign wrst_n          = wclk_reset[1];
  assign lrst_n          = link_reset[1];
  assign link_clear_n    = rst_n & clock_present;
  assign divider_clear_n = rst_n & !divider_clear;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) pclk_reset <= '0;
    else        pclk_reset <= {pclk_reset[0], 1'b1};

  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      present_before <= 1'b0;
      divider_clear  <= 1'b0;
    end else begin
      present_before <= clock_present;
      divider_clear  <= present_before && !clock_present;
    end

  always_ff @(negedge rx_clk or negedge divider_clear_n)
    if (!divider_clear_n) rx_clk_reset <= '0;
    else                  rx_clk_reset <= {rx_clk_reset[0], 1'b1};

  always_ff @(posedge rx_wclk or negedge rst_n)
    if (!rst_n) wclk_reset <= '0;
    else        wclk_reset <= {wclk_reset[0], 1'b1};

  always_ff @(posedge rx_wclk or negedge link_clear_n)
    if (!link_clear_n) link_reset <= '0;
    else               link_reset <= {link_reset[0], 1'b1};

  // CLOCK DETECT
  clock_detect detect (
    .wclk       (rx_wclk),
    .wclk_rst_n (wrst_n),
    .pclk       (pclk),
    .prst_n     (prst_n),
    .present    (clock_present)
  );

  // SEQUENCER
  logic cal_done, cal_fail, scan_done, scan_fail, aligned, locked;     // synchronised to pclk
  logic start_taken, stop_taken, far_retrain, far_unready, far_ready_decoded;
  logic cal_run, scan_run, rescan, align_run, ready_run, far_stale;    // on pclk

  rx_seq sequencer (
    .pclk          (pclk),
    .rst_n         (prst_n),
    .hold_rst_n    (hold_rst_n),
    .clock_present (clock_present),
    .clock_timeout (clock_timeout),
    .settle_time   (settle_time),
    .lock_timeout  (lock_timeout),
    .retry_time    (retry_time),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .scan_done     (scan_done),
    .scan_fail     (scan_fail),
    .aligned       (aligned),
    .locked        (locked),
    .start_taken   (start_taken),
    .stop_taken    (stop_taken),
    .far_retrain   (far_retrain),
    .far_unready   (far_unready),
    .state         (rx_state),
    .cause         (fail_cause),
    .cal_run       (cal_run),
    .scan_run      (scan_run),
    .rescan        (rescan),
    .align_run     (align_run),
    .ready_run     (ready_run),
    .far_stale     (far_stale),
    .rx_lost       (rx_lost),
    .rx_blind      (rx_blind),
    .retries       (retries),
    .far_stops     (far_stops)
  );

  // far_ready is held low from the rise of rx_lost until the frames are decoded again in ALIGN.
  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      rx_ready  <= 1'b0;
      link_fail <= 1'b0;
      far_ready <= 1'b0;
    end else begin
      rx_ready  <= (rx_state == RX_READY);
      link_fail <= (rx_state == RX_FAIL);
      far_ready <= far_ready_decoded && !far_stale;
    end

  // COMMANDS TO RX_WCLK
  // Each command is a level that holds for a whole state, so two-flop synchronisers are enough.
  // far_stale holds from the rise of rx_lost through PAUSE and LOCK, whose scan runs on the clock.
  logic [5:0] command_meta;
  logic [5:0] command;
  logic       cal_run_w, scan_run_w, rescan_w, align_run_w, ready_run_w, far_stale_w;

  always_ff @(posedge rx_wclk or negedge lrst_n)
    if (!lrst_n) begin
      command_meta <= '0;
      command      <= '0;
    end else begin
      command_meta <= {cal_run, scan_run, rescan, align_run, ready_run, far_stale};
      command      <= command_meta;
    end

  assign {cal_run_w, scan_run_w, rescan_w, align_run_w, ready_run_w, far_stale_w} = command;

  // DESERIALISER
  logic [7:0][15:0] raw;
  logic             aligned_w;
  logic [7:0][3:0]  slip;
  logic [7:0][1:0]  word_delay;
  logic             far_ready_w;
  logic             start_taken_w;
  logic             stop_taken_w;
  logic             far_retrain_w;
  logic             far_unready_w;

  rx_deser deser (
    .rx_clk      (rx_clk),
    .rx_rst_n    (rx_rst_n),
    .rx_q        (rx_q),
    .rx_wclk     (rx_wclk),
    .rst_n       (wrst_n),
    .link_rst_n  (lrst_n),
    .align_run   (align_run_w),
    .ready_run   (ready_run_w),
    .raw         (raw),
    .aligned     (aligned_w),
    .slip        (slip),
    .word_delay  (word_delay),
    .data        (rx_data),
    .valid       (rx_valid),
    .far_stale   (far_stale_w),
    .far_ready   (far_ready_w),
    .start_taken (start_taken_w),
    .stop_taken  (stop_taken_w),
    .far_retrain (far_retrain_w),
    .far_unready (far_unready_w)
  );

  // PRBS CHECK
  logic [7:0][3:0] errors_even;
  logic [7:0][3:0] errors_odd;
  logic [7:0]      checked;
  logic [6:0]      sum_even;
  logic [6:0]      sum_odd;
  logic            all_checked;
  logic            any_error;

  for (genvar p = 0; p < 8; p++) begin : check
    prbs7_check prbs (
      .clk         (rx_wclk),
      .rst_n       (wrst_n),
      .word        (raw[p]),
      .errors_even (errors_even[p]),
      .errors_odd  (errors_odd[p]),
      .checked     (checked[p])
    );
  end

  assign sum_even = 7'(errors_even[0]) + 7'(errors_even[1]) + 7'(errors_even[2]) + 7'(errors_even[3])
                  + 7'(errors_even[4]) + 7'(errors_even[5]) + 7'(errors_even[6]) + 7'(errors_even[7]);
  assign sum_odd  = 7'(errors_odd[0]) + 7'(errors_odd[1]) + 7'(errors_odd[2]) + 7'(errors_odd[3])
                  + 7'(errors_odd[4]) + 7'(errors_odd[5]) + 7'(errors_odd[6]) + 7'(errors_odd[7]);

  assign all_checked = &checked;
  assign any_error   = (sum_even != '0) || (sum_odd != '0);

  // SLICER CALIBRATION
  logic [15:0] out_of_range;
  logic        cal_done_w, cal_fail_w;

  slicer_cal calibration (
    .clk          (rx_wclk),
    .rst_n        (wrst_n),
    .run          (cal_run_w),
    .raw          (raw),
    .cal          (cal),
    .trim         (trim),
    .out_of_range (out_of_range),
    .done         (cal_done_w),
    .fail         (cal_fail_w)
  );

  // SKEW SCAN
  logic        scan_done_w, scan_fail_w;
  logic [6:0]  last_setting;
  logic [15:0] last_errors;
  logic [15:0] last_errors_even;
  logic [15:0] last_errors_odd;
  logic        setting_done;
  logic [6:0]  range_start;
  logic [6:0]  range_width;

  // The preset is released on rx_wclk, because a scan may be stepping when it rises.
  logic [1:0] hold_reset;
  logic       hrst_n;

  assign hrst_n = hold_reset[1];

  always_ff @(posedge rx_wclk or negedge hold_rst_n)
    if (!hold_rst_n) hold_reset <= '0;
    else             hold_reset <= {hold_reset[0], 1'b1};

  logic handover;
  logic track_done;
  logic track_up;
  logic track_down;
  logic track_enable;
  logic track_counting;

  skew_scan #(
    .SETTLE_WORDS (SETTLE_WORDS),
    .RESCAN_SHIFT (RESCAN_SHIFT)
  ) scan (
    .clk              (rx_wclk),
    .rst_n            (wrst_n),
    .hold_rst_n       (hrst_n),
    .run              (scan_run_w),
    .rescan           (rescan_w),
    .scan_words       (scan_words),
    .min_width        (min_width),
    .checked          (all_checked),
    .errors_even      (sum_even),
    .errors_odd       (sum_odd),
    .setting          (rx_skew),
    .done             (scan_done_w),
    .fail             (scan_fail_w),
    .last_setting     (last_setting),
    .last_errors      (last_errors),
    .last_errors_even (last_errors_even),
    .last_errors_odd  (last_errors_odd),
    .setting_done     (setting_done),
    .range_start      (range_start),
    .range_width      (range_width),
    .handover         (handover),
    .track_done       (track_done),
    .step_up          (track_up),
    .step_down        (track_down)
  );

  // CLOCK-EDGE TRACKING
  // Runs from the end of a passing scan through ALIGN and READY, and stops in every other state.
  assign track_enable = (scan_run_w && scan_done_w && !scan_fail_w) || align_run_w;
  assign track_done   = track_calibrated || track_faulty;
  assign track_active = track_enable && track_calibrated;

  skew_track #(
    .SETTLE_WORDS (SETTLE_WORDS)
  ) track (
    .rx_clk     (rx_clk),
    .rx_edge_q  (rx_edge_q),
    .clk        (rx_wclk),
    .rst_n      (wrst_n),
    .handover   (handover),
    .enable     (track_enable),
    .setting    (rx_skew),
    .edge_trim  (edge_trim),
    .step_up    (track_up),
    .step_down  (track_down),
    .calibrated (track_calibrated),
    .faulty     (track_faulty),
    .at_limit   (track_limit),
    .rising_odd (track_rising_odd),
    .origin     (track_origin),
    .net_moves  (track_moves),
    .steps      (track_steps),
    .counting   (track_counting)
  );

  skew_lines decode (
    .clk        (rx_wclk),
    .hold_rst_n (hrst_n),
    .setting    (rx_skew),
    .lines      (rx_skew_lines)
  );

  // LOCK CHECK
  // After alignment, 512 PRBS words in a row must pass on every pin. Any error starts the count again,
  // and masked words neither count nor break the run.
  logic [8:0] clean_words;
  logic       locked_w;

  always_ff @(posedge rx_wclk or negedge lrst_n)
    if (!lrst_n) begin
      clean_words <= '0;
      locked_w    <= 1'b0;
    end else if (!align_run_w || !aligned_w) begin
      clean_words <= '0;
      locked_w    <= 1'b0;
    end else if (!locked_w) begin
      if (any_error)        clean_words <= '0;
      else if (all_checked) begin
        clean_words <= clean_words + 9'd1;
        if (clean_words == 9'd511) locked_w <= 1'b1;
      end
    end

  // MISSION ERRORS
  // Counting starts eight words after rx_valid rises. The checker's output trails the raw words by four
  // words, and the raw words that hold start-word bits, or take them as history, are flagged.
  logic [15:0] mission_errors;
  logic [3:0]  holdoff;
  logic [7:0]  word_errors;

  assign word_errors = 8'(sum_even) + 8'(sum_odd);

  always_ff @(posedge rx_wclk or negedge wrst_n)
    if (!wrst_n) begin
      mission_errors <= '0;
      holdoff        <= '0;
    end else if (!ready_run_w) begin
      mission_errors <= '0;
      holdoff        <= '0;
    end else if (rx_valid) begin
      if (holdoff != 4'd8) holdoff <= holdoff + 4'd1;
      else if ({1'b0, mission_errors} + 17'(word_errors) > 17'hFFFF) mission_errors <= 16'hFFFF;
      else mission_errors <= mission_errors + 16'(word_errors);
    end

  // STATUS TO PCLK
  // Every result is set at least two rx_wclk cycles before its done flag, so one two-flop stage a bit
  // cannot deliver done ahead of the result. The start, stop, retrain and far-unready flags are levels
  // that hold from their word to the end of READY or to the start word. PAUSE follows the clock's last
  // toggle by twelve pclk cycles, so each of them is seen on pclk before READY is left.
  logic [10:0] status_meta;
  logic [10:0] status;

  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      status_meta <= '0;
      status      <= '0;
    end else begin
      status_meta <= {cal_done_w, cal_fail_w, scan_done_w, scan_fail_w, aligned_w, locked_w, far_ready_w,
                      start_taken_w, stop_taken_w, far_retrain_w, far_unready_w};
      status      <= status_meta;
    end

  assign {cal_done, cal_fail, scan_done, scan_fail, aligned, locked, far_ready_decoded,
          start_taken, stop_taken, far_retrain, far_unready} = status;

  // ERROR COUNT TO PCLK
  // A request and acknowledge toggle pair: the held copy is stable from the request until pclk takes it.
  logic [15:0] errors_held;
  logic        request;
  logic [1:0]  acknowledge_sync;
  logic        acknowledge;
  logic [1:0]  request_sync;

  always_ff @(posedge rx_wclk or negedge wrst_n)
    if (!wrst_n) acknowledge_sync <= '0;
    else         acknowledge_sync <= {acknowledge_sync[0], acknowledge};

  always_ff @(posedge rx_wclk or negedge wrst_n)
    if (!wrst_n) begin
      errors_held <= '0;
      request     <= 1'b0;
    end else if (request == acknowledge_sync[1]) begin
      errors_held <= mission_errors;
      request     <= ~request;
    end

  always_ff @(posedge pclk or negedge prst_n)
    if (!prst_n) begin
      request_sync <= '0;
      acknowledge  <= 1'b0;
      error_count  <= '0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge) begin
        error_count <= errors_held;
        acknowledge <= request_sync[1];
      end
    end

endmodule

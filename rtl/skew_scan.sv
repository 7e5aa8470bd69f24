// Scans rx_skew one step at a time, centres it in a range free of PRBS errors and hands it to the tracking.
module skew_scan #(
  parameter int SETTLE_WORDS = 8,    // words after each step before errors are counted
  parameter int EDGE_WIDTH   = 4,    // least width of a passing range whose edges time the period
  parameter int RESCAN_MIN   = 4,    // least half-width of the rescan window, in settings
  parameter int RESCAN_SHIFT = 2     // a rescan counts scan_words >> RESCAN_SHIFT words a setting
) (
  input  logic        clk,           // rx_wclk
  input  logic        rst_n,
  input  logic        hold_rst_n,    // the only reset of setting
  input  logic        run,
  input  logic        rescan,
  input  logic [7:0]  scan_words,
  input  logic [6:0]  min_width,     // 1/64 UI
  input  logic        checked,       // no pin's word was masked
  input  logic [6:0]  errors_even,   // summed over the pins
  input  logic [6:0]  errors_odd,
  output logic [6:0]  setting,
  output logic        done,
  output logic        fail,
  output logic [6:0]  last_setting,
  output logic [15:0] last_errors,
  output logic [15:0] last_errors_even,
  output logic [15:0] last_errors_odd,
  output logic        setting_done,
  output logic [6:0]  range_start,
  output logic [6:0]  range_width,
  output logic        handover,      // at the chosen setting, waiting for the tracking's calibration
  input  logic        track_done,    // calibrated or faulty
  input  logic        step_up,       // from the tracking
  input  logic        step_down
);

  localparam logic [6:0] TOP        = 7'(bsl_pkg::SKEW_TOP);
  localparam logic [6:0] MIDDLE     = 7'((bsl_pkg::SKEW_TOP + 1) / 2);
  localparam int         CANDIDATES = 8;

  typedef enum logic [3:0] {IDLE, WALK_IN, COUNT, STEP, FINISH, CHOOSE, WALK_OUT, HANDOVER, CALIBRATE,
                            HOLD} phase_t;

  phase_t      phase;
  logic        rescanning;
  logic [6:0]  low;
  logic [6:0]  high;
  logic [6:0]  target;
  logic [7:0]  words;                // words counted at each setting
  logic [7:0]  counted;
  logic [3:0]  paced;                // words since the last step
  logic        settled;
  logic [15:0] sum_even;
  logic [15:0] sum_odd;
  logic [6:0]  run_start;
  logic [6:0]  run_width;

  assign settled = (paced == 4'(SETTLE_WORDS - 1));

  function automatic logic [15:0] add_saturating(input logic [15:0] sum, input logic [6:0] more);
    logic [16:0] total;
    total = {1'b0, sum} + 17'(more);
    add_saturating = total[16] ? 16'hFFFF : total[15:0];
  endfunction

  function automatic logic [15:0] sum_both(input logic [15:0] even, input logic [15:0] odd);
    logic [16:0] total;
    total = {1'b0, even} + {1'b0, odd};
    sum_both = total[16] ? 16'hFFFF : total[15:0];
  endfunction

  // KEPT
  // The window is sized from the last full scan and centred on the last setting chosen, so a rescan
  // cut short by a lost clock starts again from the same window.
  logic [6:0] kept_width;
  logic [7:0] kept_span;
  logic [6:0] kept_periods;
  logic [6:0] kept_setting;

  // WINDOW
  // The kept width either side, so the eye can move by half its width and both its ends stay in view. A
  // 20 mV RX rail step moves the eye by up to 5.3 settings at slow, where the range is 13 to 15 wide.
  logic [6:0] half;
  logic [7:0] reach;
  logic [6:0] rescan_low;
  logic [6:0] rescan_high;
  logic [7:0] rescan_words;

  assign half           = (kept_width < 7'(RESCAN_MIN)) ? 7'(RESCAN_MIN) : kept_width;
  assign reach          = 8'(kept_setting) + 8'(half);
  assign rescan_low     = (kept_setting > half) ? kept_setting - half : 7'd0;
  assign rescan_high    = (reach > 8'(TOP)) ? TOP : reach[6:0];
  assign rescan_words   = scan_words >> RESCAN_SHIFT;

  // SETTING RESULT
  logic [15:0] total_even;
  logic [15:0] total_odd;
  logic        passed;
  logic [6:0]  width_now;
  logic        setting_end;

  assign total_even  = add_saturating(sum_even, errors_even);
  assign total_odd   = add_saturating(sum_odd, errors_odd);
  assign passed      = (total_even == '0) && (total_odd == '0);
  assign width_now   = run_width + 7'd1;
  assign setting_end = (phase == COUNT) && checked && (counted == words - 8'd1);

  // PERIOD
  // The eye period is the mean distance between like edges of successive passing ranges over the whole
  // full scan, rising and falling edges both, kept as a span of settings and the periods in it. One pair
  // alone reads up to 2 settings off at slow and -40 C, where the crossings are 6 settings wide. A range
  // gives its edges once it closes, and only if it is at least EDGE_WIDTH wide, because a noisy crossing
  // can pass at a lone setting. A range that starts at the first setting scanned gives no rising edge.
  // Like edges closer than the widest range is wide mean a split eye, and fail.
  logic [5:0] rises;
  logic [5:0] falls;
  logic [6:0] first_rise;
  logic [6:0] last_rise;
  logic [6:0] first_fall;
  logic [6:0] last_fall;
  logic [6:0] shortest;              // shortest distance between like edges
  logic [6:0] range_first;
  logic [6:0] closing_width;
  logic       closes;
  logic       rising;
  logic       falling;
  logic [6:0] rise_gap;
  logic [6:0] fall_gap;
  logic [6:0] closest;
  logic [7:0] span;
  logic [6:0] periods;

  assign range_first   = (run_width == '0) ? setting : run_start;
  assign closing_width = passed ? width_now : run_width;
  assign closes        = !rescanning && setting_end && (passed ? setting == high : run_width != '0)
                         && closing_width >= 7'(EDGE_WIDTH);
  assign rising        = closes && range_first != low;
  assign falling       = closes && !passed;
  assign rise_gap      = range_first - last_rise;
  assign fall_gap      = setting - last_fall;
  assign span          = ((rises > 6'd1) ? 8'(last_rise - first_rise) : 8'd0)
                       + ((falls > 6'd1) ? 8'(last_fall - first_fall) : 8'd0);
  assign periods       = ((rises > 6'd1) ? 7'(rises - 6'd1) : 7'd0) + ((falls > 6'd1) ? 7'(falls - 6'd1) : 7'd0);

  always_comb begin
    closest = shortest;
    if (rising && rises != '0 && rise_gap < closest)  closest = rise_gap;
    if (falling && falls != '0 && fall_gap < closest) closest = fall_gap;
  end

  // WIDTH CHECK
  // min_width is converted by the period: a range passes when range_width / (span / periods) is at least
  // min_width / 64. A rescan uses the last full scan's span and periods.
  logic [7:0]  use_span;
  logic [6:0]  use_periods;
  logic [19:0] needed;
  logic [19:0] offered;
  logic        measured;

  assign use_span    = rescanning ? kept_span : span;
  assign use_periods = rescanning ? kept_periods : periods;
  assign needed      = 20'(min_width) * 20'(use_span);
  assign offered     = (20'(range_width) * 20'(use_periods)) << 6;
  assign measured    = (use_periods != '0) && (rescanning || shortest > range_width);

  // CHOICE
  // A full scan records the closed ranges at least EDGE_WIDTH wide that touch neither end of the scan,
  // the first CANDIDATES of them. Once the period is known it takes, among those that pass the width
  // check, the one whose centre lies nearest the middle of the trim, so the tracking has room either
  // way, and the first of two equally near. With none, the widest range is taken. A rescan always takes
  // the widest range in its window.
  logic [CANDIDATES-1:0][6:0] candidate_start;
  logic [CANDIDATES-1:0][6:0] candidate_width;
  logic [3:0]  candidates;
  logic [3:0]  choice;
  logic        found;
  logic [6:0]  best_start;
  logic [6:0]  best_width;
  logic [6:0]  best_distance;
  logic [6:0]  trial_start;
  logic [6:0]  trial_width;
  logic [6:0]  trial_centre;
  logic [6:0]  trial_distance;
  logic [19:0] trial_offered;
  logic        trial_better;
  logic [6:0]  chosen_start;
  logic [6:0]  chosen_width;
  logic        recorded;

  assign trial_start    = candidate_start[choice[2:0]];
  assign trial_width    = candidate_width[choice[2:0]];
  assign trial_centre   = trial_start + (trial_width >> 1);
  assign trial_distance = (trial_centre > MIDDLE) ? trial_centre - MIDDLE : MIDDLE - trial_centre;
  assign trial_offered  = (20'(trial_width) * 20'(periods)) << 6;
  assign trial_better   = trial_offered >= needed && (!found || trial_distance < best_distance);
  assign chosen_start   = found ? best_start : range_start;
  assign chosen_width   = found ? best_width : range_width;
  assign recorded       = !rescanning && setting_end && !passed && run_width >= 7'(EDGE_WIDTH)
                          && run_start != low && candidates != 4'(CANDIDATES);

  // TRACKING STEPS
  // The probe's steps are taken while the tracking calibrates, and the tracking's own once the scan is
  // done, in LOCK and after it, until the next scan starts or a lane reset. The kept setting follows the
  // tracking, so a rescan is centred on the tracked setting. A request is taken only once the last step
  // has settled, and never past either end.
  logic tracked;                     // the tracking owns the setting
  logic probing;
  logic following;
  logic rise;
  logic fall;
  logic step_taken;

  assign handover   = run && (phase == HANDOVER || phase == CALIBRATE);
  assign probing    = handover;
  assign following  = tracked && (!run || (phase == HOLD && done));
  assign rise       = step_up && !step_down && setting != TOP;
  assign fall       = step_down && !step_up && setting != '0;
  assign step_taken = (probing || following) && settled && (rise || fall);

  // SETTING
  // Every move of rx_skew is one step, with SETTLE_WORDS words between steps, so clkrx never makes a
  // runt phase. The wait also covers the six words that a decision takes to reach the checker's output,
  // so no error from the previous setting is counted at the new one. A lane reset leaves the setting
  // where it is, and the next scan walks it from there.
  logic [6:0] setting_next;

  always_comb begin
    setting_next = setting;
    if (step_taken)
      setting_next = rise ? setting + 7'd1 : setting - 7'd1;
    else if (run)
      case (phase)
        WALK_IN:  if (settled && setting != low)
                    setting_next = (setting > low) ? setting - 7'd1 : setting + 7'd1;
        COUNT:    if (setting_end && setting != high) setting_next = setting + 7'd1;
        WALK_OUT: if (settled && setting != target)
                    setting_next = (setting > target) ? setting - 7'd1 : setting + 7'd1;
        default: ;
      endcase
  end

  always_ff @(posedge clk or negedge hold_rst_n)
    if (!hold_rst_n) setting <= '0;
    else             setting <= setting_next;

  // SCAN
  // A range that starts at the first setting scanned may reach further down than the scan shows, so
  // an equally wide range found later is taken in its place.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase            <= IDLE;
      rescanning       <= 1'b0;
      low              <= '0;
      high             <= '0;
      target           <= '0;
      words            <= 8'd1;
      counted          <= '0;
      paced            <= '0;
      sum_even         <= '0;
      sum_odd          <= '0;
      run_start        <= '0;
      run_width        <= '0;
      range_start      <= '0;
      range_width      <= '0;
      rises            <= '0;
      falls            <= '0;
      first_rise       <= '0;
      last_rise        <= '0;
      first_fall       <= '0;
      last_fall        <= '0;
      shortest         <= '1;
      kept_width       <= '0;
      kept_span        <= '0;
      kept_periods     <= '0;
      kept_setting     <= '0;
      candidate_start  <= '0;
      candidate_width  <= '0;
      candidates       <= '0;
      choice           <= '0;
      found            <= 1'b0;
      best_start       <= '0;
      best_width       <= '0;
      best_distance    <= '0;
      tracked          <= 1'b0;
      last_setting     <= '0;
      last_errors      <= '0;
      last_errors_even <= '0;
      last_errors_odd  <= '0;
      setting_done     <= 1'b0;
      done             <= 1'b0;
      fail             <= 1'b0;
    end else begin
      setting_done <= 1'b0;
      if (!settled) paced <= paced + 4'd1;

      if (step_taken) begin
        paced <= '0;
        if (following) kept_setting <= setting_next;
      end

      if (!run) begin
        phase <= IDLE;
        done  <= 1'b0;
        fail  <= 1'b0;
      end else begin
        case (phase)
          IDLE: begin
            rescanning  <= rescan;
            low         <= rescan ? rescan_low : 7'd0;
            high        <= rescan ? rescan_high : TOP;
            words       <= rescan ? ((rescan_words == '0) ? 8'd1 : rescan_words)
                                  : ((scan_words == '0) ? 8'd1 : scan_words);
            run_width   <= '0;
            range_start <= '0;
            range_width <= '0;
            rises       <= '0;
            falls       <= '0;
            shortest    <= '1;
            candidates  <= '0;
            tracked     <= 1'b0;
            paced       <= '0;
            phase       <= WALK_IN;
          end

          WALK_IN: if (settled) begin
            paced <= '0;
            if (setting == low) begin
              counted  <= '0;
              sum_even <= '0;
              sum_odd  <= '0;
              phase    <= COUNT;
            end
          end

          COUNT: begin
            sum_even <= total_even;
            sum_odd  <= total_odd;
            if (checked) counted <= counted + 8'd1;
            if (setting_end) begin
              setting_done     <= 1'b1;
              last_setting     <= setting;
              last_errors_even <= total_even;
              last_errors_odd  <= total_odd;
              last_errors      <= sum_both(total_even, total_odd);

              if (recorded) begin
                candidate_start[candidates[2:0]] <= run_start;
                candidate_width[candidates[2:0]] <= run_width;
                candidates                       <= candidates + 4'd1;
              end

              if (passed) begin
                if (run_width == '0) run_start <= setting;
                run_width <= width_now;
                if (width_now > range_width || (width_now == range_width && range_start == low)) begin
                  range_start <= (run_width == '0) ? setting : run_start;
                  range_width <= width_now;
                end
              end else begin
                run_width <= '0;
              end

              if (rising) begin
                if (rises == '0) first_rise <= range_first;
                last_rise <= range_first;
                rises     <= rises + 6'd1;
              end
              if (falling) begin
                if (falls == '0) first_fall <= setting;
                last_fall <= setting;
                falls     <= falls + 6'd1;
              end
              shortest <= closest;

              phase <= STEP;
              paced <= '0;
              if (setting == high) phase <= FINISH;
            end
          end

          STEP: if (settled) begin
            counted  <= '0;
            sum_even <= '0;
            sum_odd  <= '0;
            phase    <= COUNT;
          end

          // The widest range is final here. A range too narrow, or a period not measured, fails before any
          // move.
          FINISH: begin
            if (range_width == '0 || !measured || offered < needed) begin
              fail  <= 1'b1;
              phase <= HOLD;
              paced <= '0;
            end else if (rescanning) begin
              target       <= range_start + (range_width >> 1);
              kept_setting <= range_start + (range_width >> 1);
              phase        <= WALK_OUT;
            end else begin
              kept_span    <= span;
              kept_periods <= periods;
              choice       <= '0;
              found        <= 1'b0;
              phase        <= CHOOSE;
            end
          end

          // One candidate a word
          CHOOSE:
            if (choice == candidates) begin
              range_start  <= chosen_start;
              range_width  <= chosen_width;
              kept_width   <= chosen_width;
              target       <= chosen_start + (chosen_width >> 1);
              kept_setting <= chosen_start + (chosen_width >> 1);
              phase        <= WALK_OUT;
            end else begin
              if (trial_better) begin
                found         <= 1'b1;
                best_start    <= trial_start;
                best_width    <= trial_width;
                best_distance <= trial_distance;
              end
              choice <= choice + 4'd1;
            end

          WALK_OUT: if (settled) begin
            paced <= '0;
            if (setting == target) phase <= HANDOVER;
          end

          // The tracking clears its last result on this word, so it is read from the next one.
          HANDOVER: phase <= CALIBRATE;

          CALIBRATE: if (track_done) begin
            tracked <= 1'b1;
            paced   <= '0;
            phase   <= HOLD;
          end

          // Done follows the fail flag or the calibration by two words, so pclk never takes done with a
          // stale result. A tracking step restarts the pacing but does not drop done.
          default: done <= done || (paced >= 4'd2);
        endcase
      end
    end

endmodule

// Scans rx_skew one step at a time and centres it in the widest range free of PRBS errors.
module skew_scan #(
  parameter int SETTLE_WORDS = 8,    // words after each step before errors are counted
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
  output logic [6:0]  range_width
);

  localparam logic [6:0] TOP = 7'(bsl_pkg::SKEW_TOP);

  typedef enum logic [2:0] {IDLE, WALK_IN, COUNT, STEP, WALK_OUT, FINISH, HOLD} phase_t;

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
  logic [6:0] kept_period;
  logic [6:0] kept_setting;

  // WINDOW
  // Three quarters of the kept width either side, rounded up.
  logic [8:0] three_quarters;
  logic [6:0] half;
  logic [7:0] reach;
  logic [6:0] rescan_low;
  logic [6:0] rescan_high;
  logic [7:0] rescan_words;

  assign three_quarters = (9'(kept_width) * 9'd3 + 9'd3) >> 2;
  assign half           = (three_quarters < 9'(RESCAN_MIN)) ? 7'(RESCAN_MIN) : three_quarters[6:0];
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
  // Settings between like edges of two successive passing ranges, from the first such pair that a full
  // scan meets. An edge needs a judged setting on each side, so a range cut off by the end of the scan
  // gives only its inner edge.
  logic       judged;                // a setting of this scan has been judged
  logic       was_passing;
  logic       rise_seen;
  logic       fall_seen;
  logic [6:0] rise_at;
  logic [6:0] fall_at;
  logic [6:0] period;                // 0 until measured
  logic       rising;
  logic       falling;

  assign rising  = !rescanning && judged && passed && !was_passing;
  assign falling = !rescanning && judged && !passed && was_passing;

  // WIDTH CHECK
  // min_width is converted by the period in settings: a range passes when
  // range_width / period >= min_width / 64. A rescan uses the last full scan's period.
  logic [6:0]  scale;
  logic [13:0] needed;
  logic [13:0] offered;
  logic        measured;

  assign scale    = rescanning ? kept_period : period;
  assign needed   = 14'(min_width) * 14'(scale);
  assign offered  = {1'b0, range_width, 6'd0};
  assign measured = (scale != '0) && (rescanning || period > range_width);

  // SETTING
  // Every move of rx_skew is one step, with SETTLE_WORDS words between steps, so clkrx never makes a
  // runt phase. The wait also covers the six words that a decision takes to reach the checker's output,
  // so no error from the previous setting is counted at the new one. A lane reset leaves the setting
  // where it is, and the next scan walks it from there.
  logic [6:0] setting_next;

  always_comb begin
    setting_next = setting;
    if (run)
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
      judged           <= 1'b0;
      was_passing      <= 1'b0;
      rise_seen        <= 1'b0;
      fall_seen        <= 1'b0;
      rise_at          <= '0;
      fall_at          <= '0;
      period           <= '0;
      kept_width       <= '0;
      kept_period      <= '0;
      kept_setting     <= '0;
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
            judged      <= 1'b0;
            was_passing <= 1'b0;
            rise_seen   <= 1'b0;
            fall_seen   <= 1'b0;
            period      <= '0;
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

              judged      <= 1'b1;
              was_passing <= passed;
              if (rising) begin
                rise_seen <= 1'b1;
                rise_at   <= setting;
                if (rise_seen && period == '0) period <= setting - rise_at;
              end
              if (falling) begin
                fall_seen <= 1'b1;
                fall_at   <= setting;
                if (fall_seen && period == '0) period <= setting - fall_at;
              end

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

          // The range is final here. A range too narrow, or a period not measured, fails before any move.
          FINISH: begin
            if (range_width == '0 || !measured || offered < needed) begin
              fail  <= 1'b1;
              phase <= HOLD;
              paced <= '0;
            end else begin
              if (!rescanning) begin
                kept_width  <= range_width;
                kept_period <= period;
              end
              target       <= range_start + (range_width >> 1);
              kept_setting <= range_start + (range_width >> 1);
              phase        <= WALK_OUT;
            end
          end

          WALK_OUT: if (settled) begin
            paced <= '0;
            if (setting == target) phase <= HOLD;
          end

          // Done follows the fail flag by two words, so pclk never takes done with a stale result.
          default: done <= (paced >= 4'd2);
        endcase
      end
    end

endmodule

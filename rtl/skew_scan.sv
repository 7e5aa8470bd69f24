// Scans rx_skew one step at a time and centres it in the widest range free of PRBS errors.
module skew_scan #(
  parameter int SETTLE_WORDS = 8,    // words after each step before errors are counted
  parameter int RESCAN_HALF  = 20,   // settings either side of the kept setting after PAUSE
  parameter int RESCAN_SHIFT = 2     // a rescan counts scan_words >> RESCAN_SHIFT words a setting
) (
  input  logic        clk,           // rx_wclk
  input  logic        rst_n,
  input  logic        run,
  input  logic        rescan,
  input  logic [7:0]  scan_words,
  input  logic [6:0]  min_width,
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

  // WINDOW
  logic [6:0] rescan_low;
  logic [6:0] rescan_high;
  logic [7:0] rescan_words;

  assign rescan_low   = (setting > 7'(RESCAN_HALF)) ? setting - 7'(RESCAN_HALF) : 7'd0;
  assign rescan_high  = (setting + 7'(RESCAN_HALF) > TOP) ? TOP : setting + 7'(RESCAN_HALF);
  assign rescan_words = scan_words >> RESCAN_SHIFT;

  // SETTING RESULT
  logic [15:0] total_even;
  logic [15:0] total_odd;
  logic        passed;
  logic [6:0]  width_now;

  assign total_even = add_saturating(sum_even, errors_even);
  assign total_odd  = add_saturating(sum_odd, errors_odd);
  assign passed     = (total_even == '0) && (total_odd == '0);
  assign width_now  = run_width + 7'd1;

  // SCAN
  // A range that starts at the first setting scanned may reach further down than the scan shows, so
  // an equally wide range found later is taken in its place. Every move of rx_skew is one step, with SETTLE_WORDS words between steps, so clkrx never makes
  // a runt phase. The wait also covers the six words that a decision takes to reach the checker's
  // output, so no error from the previous setting is counted at the new one.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase            <= IDLE;
      setting          <= '0;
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
            low         <= rescan ? rescan_low : 7'd0;
            high        <= rescan ? rescan_high : TOP;
            words       <= rescan ? ((rescan_words == '0) ? 8'd1 : rescan_words)
                                  : ((scan_words == '0) ? 8'd1 : scan_words);
            run_width   <= '0;
            range_start <= '0;
            range_width <= '0;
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
            end else begin
              setting <= (setting > low) ? setting - 7'd1 : setting + 7'd1;
            end
          end

          COUNT: begin
            sum_even <= total_even;
            sum_odd  <= total_odd;
            if (checked) counted <= counted + 8'd1;
            if (checked && counted == words - 8'd1) begin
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

              phase <= STEP;
              paced <= '0;
              if (setting == high) phase <= FINISH;
              else                 setting <= setting + 7'd1;
            end
          end

          STEP: if (settled) begin
            counted  <= '0;
            sum_even <= '0;
            sum_odd  <= '0;
            phase    <= COUNT;
          end

          // The range is final here. A range narrower than min_width fails before any move.
          FINISH: begin
            if (range_width == '0 || range_width < min_width) begin
              fail  <= 1'b1;
              phase <= HOLD;
              paced <= '0;
            end else begin
              target <= range_start + (range_width >> 1);
              phase  <= WALK_OUT;
            end
          end

          WALK_OUT: if (settled) begin
            paced <= '0;
            if (setting == target) phase <= HOLD;
            else setting <= (setting > target) ? setting - 7'd1 : setting + 7'd1;
          end

          // Done follows the fail flag by two words, so pclk never takes done with a stale result.
          default: done <= (paced >= 4'd2);
        endcase
      end
    end

endmodule

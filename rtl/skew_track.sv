// Holds the slicer clock on the forwarded clock's crossings by stepping rx_skew from two clock samplers.
module skew_track #(
  parameter int SETTLE_WORDS = 8,    // words after a step or a trim change before decisions count
  parameter int CAL_WORDS    = 8,    // words in each count of the trim search and the probe
  parameter int TRACK_WORDS  = 32,   // words in each count of the tracking
  parameter int PROBE_STEPS  = 2     // steps up that show which sampler sits on the rising crossing
) (
  input  logic            rx_clk,
  input  logic [1:0]      rx_edge_q,     // [0] even sampler on clk, [1] odd sampler on clkb
  input  logic            clk,           // rx_wclk
  input  logic            rst_n,
  input  logic            handover,      // the scan holds its chosen setting for the calibration
  input  logic            enable,        // LOCK after the scan, ALIGN and READY
  input  logic [6:0]      setting,
  output logic [1:0][5:0] edge_trim,
  output logic            step_up,
  output logic            step_down,
  output logic            calibrated,
  output logic            faulty,
  output logic            at_limit,
  output logic            rising_odd,    // the odd sampler sits on the rising crossing
  output logic [6:0]      origin,        // setting at calibration
  output logic [7:0]      net_moves,     // signed, saturating
  output logic [7:0]      steps,         // saturating
  output logic            counting       // this word's decisions are counted
);

  localparam logic [6:0] TOP        = 7'(bsl_pkg::SKEW_TOP);
  localparam int         VOTES      = 16 * TRACK_WORDS;
  localparam int         SUM_BITS   = $clog2(VOTES + 1);
  localparam int         WAIT_BITS  = $clog2(SETTLE_WORDS + 1);
  localparam int         WORD_BITS  = $clog2(((CAL_WORDS > TRACK_WORDS) ? CAL_WORDS : TRACK_WORDS) + 1);
  localparam int         MOVE_BITS  = $clog2(PROBE_STEPS + 1);

  // DESERIALISER
  // As one data pin: odd bits from the even sampler, even bits from the odd one. Every decision of a
  // sampler sits on the same kind of crossing, so no slip is needed.
  logic [15:0] shifted;
  logic [15:0] word;
  logic [3:0]  ones_even;
  logic [3:0]  ones_odd;

  always_ff @(posedge rx_clk)
    shifted <= {rx_edge_q[0], rx_edge_q[1], shifted[15:2]};

  always_ff @(posedge clk)
    word <= shifted;

  always_comb begin
    ones_even = '0;
    ones_odd  = '0;
    for (int k = 0; k < 8; k++) begin
      ones_even = ones_even + 4'(word[2 * k + 1]);
      ones_odd  = ones_odd + 4'(word[2 * k]);
    end
  end

  // TRIM CODES
  // The search runs over index 0 to 62, signed trim -31 to +31, and the index of a code is its signed
  // value plus 31. Bit 5 high is the pad-side bank, the positive side.
  function automatic logic [5:0] code_of(input logic [5:0] index);
    if (index >= 6'd31) code_of = {1'b1, 5'(index - 6'd31)};
    else                code_of = {1'b0, 5'(6'd31 - index)};
  endfunction

  typedef enum logic [2:0] {IDLE, SEARCH, RAISE, PROBE, LOWER, TRACK} phase_t;

  phase_t               phase;
  logic                 handover_before;
  logic [WAIT_BITS-1:0] waited;
  logic [WORD_BITS-1:0] counted;
  logic [SUM_BITS-1:0]  sum_even;
  logic [SUM_BITS-1:0]  sum_odd;
  logic [SUM_BITS-1:0]  late;
  logic [5:0]           trial;           // one-hot, the search bit under test
  logic [1:0][5:0]      zeros;           // codes found reading zeros, per sampler
  logic [MOVE_BITS-1:0] moved;
  logic                 agreed;          // both samplers read the same way in the probe

  // COUNTS
  logic                 settled;
  logic                 count_end;
  logic [SUM_BITS-1:0]  total_even;
  logic [SUM_BITS-1:0]  total_odd;
  logic [SUM_BITS-1:0]  total_late;
  logic [4:0]           late_now;
  logic [1:0]           majority;        // mostly ones
  logic [1:0][5:0]      next_zeros;
  logic [5:0]           next_trial;
  logic                 search_end;
  logic                 no_flip;
  logic                 no_room;
  logic                 want_down;
  logic                 want_up;

  assign settled    = (waited == WAIT_BITS'(SETTLE_WORDS));
  assign counting   = settled && (phase == SEARCH || phase == PROBE || (phase == TRACK && enable));
  assign count_end  = (phase == TRACK) ? (counted == WORD_BITS'(TRACK_WORDS - 1))
                                       : (counted == WORD_BITS'(CAL_WORDS - 1));
  assign total_even = sum_even + SUM_BITS'(ones_even);
  assign total_odd  = sum_odd + SUM_BITS'(ones_odd);
  assign late_now   = rising_odd ? 5'(ones_odd) + 5'(4'd8 - ones_even) : 5'(ones_even) + 5'(4'd8 - ones_odd);
  assign total_late = late + SUM_BITS'(late_now);
  assign majority   = {total_odd > SUM_BITS'(4 * CAL_WORDS), total_even > SUM_BITS'(4 * CAL_WORDS)};

  // A sampler whose every trial read ones has no zero in range, and one whose every trial read zeros
  // has no one in range.
  for (genvar x = 0; x < 2; x++) begin : sampler
    assign next_zeros[x] = majority[x] ? zeros[x] : (zeros[x] | trial);
  end

  assign next_trial = trial >> 1;
  assign search_end = (trial == 6'd1);
  assign no_flip    = (next_zeros[0] == 6'd0) || (next_zeros[0] == 6'd63)
                   || (next_zeros[1] == 6'd0) || (next_zeros[1] == 6'd63);
  assign no_room    = ({1'b0, setting} + 8'(PROBE_STEPS) > 8'(TOP));

  // VOTE
  // Step down at 3/4 late votes or more, up at 1/4 or fewer, and hold between.
  assign want_down = (32'(total_late) * 4 >= 32'(3 * VOTES));
  assign want_up   = (32'(total_late) * 4 <= 32'(VOTES));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= IDLE;
      handover_before <= 1'b0;
      waited          <= '0;
      counted         <= '0;
      sum_even        <= '0;
      sum_odd         <= '0;
      late            <= '0;
      trial           <= '0;
      zeros           <= '0;
      moved           <= '0;
      agreed          <= 1'b0;
      edge_trim       <= '0;
      step_up         <= 1'b0;
      step_down       <= 1'b0;
      calibrated      <= 1'b0;
      faulty          <= 1'b0;
      at_limit        <= 1'b0;
      rising_odd      <= 1'b0;
      origin          <= '0;
      net_moves       <= '0;
      steps           <= '0;
    end else begin
      step_up         <= 1'b0;
      step_down       <= 1'b0;
      handover_before <= handover;
      if (!settled) waited <= waited + 1'b1;

      if (counting) begin
        counted  <= counted + 1'b1;
        sum_even <= total_even;
        sum_odd  <= total_odd;
        late     <= total_late;
        if (count_end) begin
          counted  <= '0;
          sum_even <= '0;
          sum_odd  <= '0;
          late     <= '0;
        end
      end

      // START
      // The first trial is trim 0 on both samplers.
      if (handover && !handover_before) begin
        phase      <= SEARCH;
        waited     <= '0;
        counted    <= '0;
        sum_even   <= '0;
        sum_odd    <= '0;
        late       <= '0;
        trial      <= 6'b100000;
        zeros      <= '0;
        edge_trim  <= {2{code_of(6'd31)}};
        calibrated <= 1'b0;
        faulty     <= 1'b0;
        at_limit   <= 1'b0;
        rising_odd <= 1'b0;
        origin     <= setting;
        net_moves  <= '0;
        steps      <= '0;
      end else if (!handover && phase != IDLE && phase != TRACK) begin
        phase <= IDLE;
      end else begin
        case (phase)
          // Each trial index is one below the trial code of the search, so the search ends on the
          // lowest code reading ones, with the code below it reading zeros.
          SEARCH: if (counting && count_end) begin
            zeros  <= next_zeros;
            trial  <= next_trial;
            waited <= '0;
            if (!search_end) begin
              for (int x = 0; x < 2; x++) edge_trim[x] <= code_of((next_zeros[x] | next_trial) - 6'd1);
            end else if (no_flip) begin
              edge_trim <= '0;
              faulty    <= 1'b1;
              phase     <= IDLE;
            end else begin
              for (int x = 0; x < 2; x++) edge_trim[x] <= code_of(next_zeros[x]);
              if (no_room) begin
                faulty <= 1'b1;
                phase  <= IDLE;
              end else begin
                moved  <= '0;
                waited <= WAIT_BITS'(SETTLE_WORDS);
                phase  <= RAISE;
              end
            end
          end

          RAISE: if (settled) begin
            if (moved == MOVE_BITS'(PROBE_STEPS)) begin
              phase <= PROBE;
            end else begin
              step_up <= 1'b1;
              moved   <= moved + 1'b1;
              waited  <= '0;
            end
          end

          // The sampler reading ones after the move up sits on a rising crossing.
          PROBE: if (counting && count_end) begin
            rising_odd <= majority[1];
            agreed     <= (majority[0] == majority[1]);
            moved      <= '0;
            phase      <= LOWER;
          end

          LOWER:
            if (moved == MOVE_BITS'(PROBE_STEPS)) begin
              calibrated <= !agreed;
              faulty     <= agreed;
              if (agreed) phase <= IDLE;
              else        phase <= TRACK;
            end else if (settled) begin
              step_down <= 1'b1;
              moved     <= moved + 1'b1;
              waited    <= '0;
            end

          // A count restarts whenever tracking is not allowed. The ends of the trim hold the setting
          // and set the limit flag.
          TRACK:
            if (!enable) begin
              waited  <= '0;
              counted <= '0;
              late    <= '0;
            end else if (counting && count_end) begin
              if (want_down) begin
                if (setting == '0) begin
                  at_limit <= 1'b1;
                end else begin
                  step_down <= 1'b1;
                  waited    <= '0;
                  if (net_moves != 8'h80) net_moves <= net_moves - 8'd1;
                  if (steps != 8'hFF)     steps     <= steps + 8'd1;
                end
              end else if (want_up) begin
                if (setting == TOP) begin
                  at_limit <= 1'b1;
                end else begin
                  step_up <= 1'b1;
                  waited  <= '0;
                  if (net_moves != 8'h7F) net_moves <= net_moves + 8'd1;
                  if (steps != 8'hFF)     steps     <= steps + 8'd1;
                end
              end
            end

          default: ;
        endcase
      end
    end

endmodule

// APB registers of the lane controller: control, status, trims and time-outs.
module bsl_regs
  import bsl_pkg::*;
(
  // APB
  input  logic                   pclk,
  input  logic                   preset_n,
  input  logic [7:0]             paddr,
  input  logic                   psel,
  input  logic                   penable,
  input  logic                   pwrite,
  input  logic [31:0]            pwdata,
  output logic [31:0]            prdata,
  output logic                   pready,
  output logic                   pslverr,

  // DIE CLOCKS
  input  logic                   rst_n,
  input  logic                   tx_clk,
  input  logic                   rx_wclk,

  // CONTROL
  output logic                   auto_go,
  output logic                   tx_go,
  output logic                   tx_sleep,
  output logic                   prbs_mission,
  output logic [7:0]             wake_frames,     // tx_clk
  output logic [23:0]            clock_timeout,
  output logic [15:0]            settle_time,
  output logic [23:0]            lock_timeout,
  output logic [7:0]             scan_words,      // rx_wclk
  output logic [6:0]             min_width,       // rx_wclk
  output logic [23:0]            retry_time,

  // STATUS, PCLK
  input  logic [2:0]             rx_state,
  input  logic [2:0]             fail_cause,
  input  logic                   rx_ready,
  input  logic                   link_fail,
  input  logic                   far_ready,
  input  logic [15:0]            error_count,
  input  logic [7:0]             retries,
  input  logic [7:0]             far_stops,

  // STATUS, TX_CLK
  input  logic [2:0]             tx_state,
  input  logic [3:0]             up_code,
  input  logic [3:0]             down_code,
  input  logic [4:0]             det_count,
  input  logic                   det_rail,
  input  logic [15:0]            unsure_words,
  input  logic [7:0]             retrains,

  // STATUS, RX_WCLK
  input  logic [15:0][5:0]       trim,
  input  logic [6:0]             rx_skew,
  input  logic                   track_calibrated,
  input  logic                   track_faulty,
  input  logic                   track_limit,
  input  logic                   track_rising_odd,
  input  logic                   track_active,
  input  logic [6:0]             track_origin,
  input  logic [7:0]             track_moves,
  input  logic [7:0]             track_steps
);

  // MAP
  localparam logic [7:0] ADDR_CONTROL       = 8'h00;
  localparam logic [7:0] ADDR_STATUS        = 8'h04;
  localparam logic [7:0] ADDR_CODE          = 8'h08;
  localparam logic [7:0] ADDR_SKEW          = 8'h0C;
  localparam logic [7:0] ADDR_TRIM0         = 8'h10;   // TRIM0 to TRIM3 hold four slicers each
  localparam logic [7:0] ADDR_TRIM3         = 8'h1C;
  localparam logic [7:0] ADDR_ERRORS        = 8'h20;
  localparam logic [7:0] ADDR_CLOCK_TIMEOUT = 8'h24;
  localparam logic [7:0] ADDR_SETTLE_TIME   = 8'h28;
  localparam logic [7:0] ADDR_LOCK_TIMEOUT  = 8'h2C;
  localparam logic [7:0] ADDR_SCAN          = 8'h30;
  localparam logic [7:0] ADDR_RETRY         = 8'h34;
  localparam logic [7:0] ADDR_LOSS          = 8'h38;
  localparam logic [7:0] ADDR_TRACK         = 8'h3C;

  // DEFAULTS
  localparam logic [7:0]  WAKE_FRAMES_RESET   = 8'd8;
  localparam logic [23:0] CLOCK_TIMEOUT_RESET = 24'd20000;   // 200 us of pclk
  localparam logic [15:0] SETTLE_TIME_RESET   = 16'd200;     // 2 us
  localparam logic [23:0] LOCK_TIMEOUT_RESET  = 24'd10000;   // 100 us
  localparam logic [7:0]  SCAN_WORDS_RESET    = 8'd64;
  localparam logic [6:0]  MIN_WIDTH_RESET     = 7'd31;       // 0.48 UI of clean sampling positions
  localparam logic [23:0] RETRY_TIME_RESET    = 24'd2000;    // 20 us

  assign pready = 1'b1;

  logic access;
  logic write;
  logic mapped;

  assign access = psel && penable;
  assign write  = access && pwrite;

  always_comb begin
    case (paddr)
      ADDR_CONTROL, ADDR_STATUS, ADDR_CODE, ADDR_SKEW, ADDR_TRIM0, 8'h14, 8'h18, ADDR_TRIM3, ADDR_ERRORS,
      ADDR_CLOCK_TIMEOUT, ADDR_SETTLE_TIME, ADDR_LOCK_TIMEOUT, ADDR_SCAN, ADDR_RETRY,
      ADDR_LOSS, ADDR_TRACK: mapped = 1'b1;
      default: mapped = 1'b0;
    endcase
  end

  assign pslverr = access && !mapped;

  // WRITABLE
  logic [7:0] wake_frames_pclk;
  logic [7:0] scan_words_pclk;
  logic [6:0] min_width_pclk;

  always_ff @(posedge pclk or negedge preset_n) begin
    if (!preset_n) begin
      auto_go          <= 1'b1;
      tx_go            <= 1'b0;
      tx_sleep         <= 1'b0;
      prbs_mission     <= 1'b0;
      wake_frames_pclk <= WAKE_FRAMES_RESET;
      clock_timeout    <= CLOCK_TIMEOUT_RESET;
      settle_time      <= SETTLE_TIME_RESET;
      lock_timeout     <= LOCK_TIMEOUT_RESET;
      scan_words_pclk  <= SCAN_WORDS_RESET;
      min_width_pclk   <= MIN_WIDTH_RESET;
      retry_time       <= RETRY_TIME_RESET;
    end else if (write) begin
      case (paddr)
        ADDR_CONTROL: begin
          auto_go          <= pwdata[0];
          tx_go            <= pwdata[1];
          tx_sleep         <= pwdata[2];
          prbs_mission     <= pwdata[3];
          wake_frames_pclk <= pwdata[15:8];
        end
        ADDR_CLOCK_TIMEOUT: clock_timeout <= pwdata[23:0];
        ADDR_SETTLE_TIME:   settle_time   <= pwdata[15:0];
        ADDR_LOCK_TIMEOUT:  lock_timeout  <= pwdata[23:0];
        ADDR_SCAN: begin
          scan_words_pclk <= pwdata[7:0];
          min_width_pclk  <= pwdata[14:8];
        end
        ADDR_RETRY:         retry_time    <= pwdata[23:0];
        default: ;
      endcase
    end
  end

  // TO TX_CLK AND RX_WCLK
  bsl_sync #(.WIDTH(8), .RESET(WAKE_FRAMES_RESET)) wake_frames_sync (
    .clk(tx_clk), .rst_n, .d(wake_frames_pclk), .q(wake_frames)
  );

  bsl_sync #(.WIDTH(15), .RESET({MIN_WIDTH_RESET, SCAN_WORDS_RESET})) scan_sync (
    .clk(rx_wclk), .rst_n, .d({min_width_pclk, scan_words_pclk}), .q({min_width, scan_words})
  );

  // FROM TX_CLK AND RX_WCLK
  logic [2:0]        tx_state_pclk;
  logic [3:0]        up_code_pclk;
  logic [3:0]        down_code_pclk;
  logic [4:0]        det_count_pclk;
  logic              det_rail_pclk;
  logic [15:0][5:0]  trim_pclk;
  logic [6:0]        rx_skew_pclk;
  logic [15:0]       unsure_words_pclk;
  logic [7:0]        retrains_pclk;

  bsl_sync #(.WIDTH(17), .RESET({3'd0, 4'd15, 4'd15, 5'd0, 1'b0})) tx_status_sync (
    .clk(pclk), .rst_n(preset_n), .d({tx_state, up_code, down_code, det_count, det_rail}),
    .q({tx_state_pclk, up_code_pclk, down_code_pclk, det_count_pclk, det_rail_pclk})
  );

  bsl_sync #(.WIDTH(24)) tx_loss_sync (
    .clk(pclk), .rst_n(preset_n), .d({retrains, unsure_words}), .q({retrains_pclk, unsure_words_pclk})
  );

  bsl_sync #(.WIDTH(96)) trim_sync (
    .clk(pclk), .rst_n(preset_n), .d(trim), .q(trim_pclk)
  );

  bsl_sync #(.WIDTH(7)) skew_sync (
    .clk(pclk), .rst_n(preset_n), .d(rx_skew), .q(rx_skew_pclk)
  );

  logic [27:0] track_pclk;

  bsl_sync #(.WIDTH(28)) track_sync (
    .clk(pclk), .rst_n(preset_n),
    .d({track_steps, track_moves, track_origin, track_active, track_rising_odd, track_limit, track_faulty,
        track_calibrated}),
    .q(track_pclk)
  );

  // EVENT COUNTS
  logic [7:0] fails;
  logic [7:0] pauses;
  logic [2:0] rx_state_last;

  always_ff @(posedge pclk or negedge preset_n) begin
    if (!preset_n) begin
      fails         <= '0;
      pauses        <= '0;
      rx_state_last <= RX_WAIT_CLOCK;
    end else begin
      rx_state_last <= rx_state;
      if (rx_state == RX_FAIL && rx_state_last != RX_FAIL && fails != 8'hFF) fails <= fails + 8'd1;
      if (rx_state == RX_PAUSE && rx_state_last != RX_PAUSE && pauses != 8'hFF) pauses <= pauses + 8'd1;
    end
  end

  // READ
  function automatic logic [31:0] trim_word(input logic [15:0][5:0] trims, input int first);
    trim_word = '0;
    for (int k = 0; k < 4; k++) trim_word[8*k +: 6] = trims[first + k];
  endfunction

  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        ADDR_CONTROL:       prdata = {16'd0, wake_frames_pclk, 4'd0, prbs_mission, tx_sleep, tx_go, auto_go};
        ADDR_STATUS:        prdata = {8'd0, retries, 1'b0, far_ready, link_fail, rx_ready, 1'b0, tx_state_pclk,
                                      1'b0, fail_cause, 1'b0, rx_state};
        ADDR_CODE:          prdata = {18'd0, det_rail_pclk, det_count_pclk, down_code_pclk, up_code_pclk};
        ADDR_SKEW:          prdata = {25'd0, rx_skew_pclk};
        ADDR_TRIM0:         prdata = trim_word(trim_pclk, 0);
        8'h14:              prdata = trim_word(trim_pclk, 4);
        8'h18:              prdata = trim_word(trim_pclk, 8);
        ADDR_TRIM3:         prdata = trim_word(trim_pclk, 12);
        ADDR_ERRORS:        prdata = {pauses, fails, error_count};
        ADDR_CLOCK_TIMEOUT: prdata = {8'd0, clock_timeout};
        ADDR_SETTLE_TIME:   prdata = {16'd0, settle_time};
        ADDR_LOCK_TIMEOUT:  prdata = {8'd0, lock_timeout};
        ADDR_SCAN:          prdata = {17'd0, min_width_pclk, scan_words_pclk};
        ADDR_RETRY:         prdata = {8'd0, retry_time};
        ADDR_LOSS:          prdata = {far_stops, retrains_pclk, unsure_words_pclk};
        ADDR_TRACK:         prdata = {track_pclk[27:12], 1'b0, track_pclk[11:5], 3'd0, track_pclk[4:0]};
        default:            prdata = '0;
      endcase
    end
  end

endmodule

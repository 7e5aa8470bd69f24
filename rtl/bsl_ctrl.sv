// Lane controller of one die: the TX half, the RX half and their registers.
module bsl_ctrl
  import bsl_pkg::*;
(
  input  logic                   rst_n,

  // TX
  input  logic                   tx_clk,
  output logic                   tx_wclk,
  input  logic                   tx_enable,
  input  logic [7:0][15:0]       tx_data,
  output logic                   tx_ready,
  input  logic                   tx_go,
  output logic [7:0][7:0]        ser_d,
  output logic                   det_start,
  input  logic [15:0]            det_therm,
  input  logic                   det_rail_high,
  output logic [3:0]             up_code,
  output logic [3:0]             down_code,
  output logic                   tx_en,
  output logic                   mux_en,

  // RX
  input  logic                   rx_clk,
  input  logic [7:0][1:0]        rx_q,
  input  logic [1:0]             rx_edge_q,
  output logic                   rx_wclk,
  output logic [7:0][15:0]       rx_data,
  output logic                   rx_valid,
  output logic [15:0]            cal,
  output logic [15:0][5:0]       trim,
  output logic [1:0][5:0]        edge_trim,
  output logic [6:0]             rx_skew,
  output logic [24:0]            rx_skew_lines,
  output logic                   rx_ready,
  output logic                   link_fail,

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
  output logic                   pslverr
);

  // REGISTER FIELDS
  logic        auto_go;
  logic        go_bit;
  logic        sleep_bit;
  logic        prbs_mission;
  logic [7:0]  wake_frames;
  logic [23:0] clock_timeout;
  logic [15:0] settle_time;
  logic [23:0] lock_timeout;
  logic [7:0]  scan_words;
  logic [6:0]  min_width;
  logic [23:0] retry_time;

  // STATUS
  logic [2:0]  tx_state;
  logic [4:0]  det_count;
  logic        det_rail;
  logic [2:0]  rx_state;
  logic [2:0]  fail_cause;
  logic        far_ready;
  logic [15:0] error_count;
  logic        rx_lost;
  logic        rx_blind;
  logic [7:0]  retries;
  logic [7:0]  far_stops;
  logic [15:0] unsure_words;
  logic [7:0]  retrains;
  logic        track_calibrated;
  logic        track_faulty;
  logic        track_limit;
  logic        track_rising_odd;
  logic        track_active;
  logic [6:0]  track_origin;
  logic [7:0]  track_moves;
  logic [7:0]  track_steps;

  // GO
  // The register's parts are retimed on pclk, so that no glitch of the AND reaches the TX's
  // synchroniser. The core's tx_go enters with the register bit. Auto-go stays apart, because the TX
  // holds it until its own READY has been sent.
  logic go_registered;
  logic auto_registered;

  always_ff @(posedge pclk or negedge preset_n) begin
    if (!preset_n) begin
      go_registered   <= 1'b0;
      auto_registered <= 1'b0;
    end else begin
      go_registered   <= go_bit;
      auto_registered <= auto_go && far_ready;
    end
  end

  // TX HALF
  bsl_tx tx (
    .rst_n,
    .tx_clk,
    .tx_wclk,
    .tx_enable,
    .tx_data,
    .tx_ready,
    .ser_d,
    .det_start,
    .det_therm,
    .det_rail_high,
    .up_code,
    .down_code,
    .tx_en,
    .mux_en,
    .tx_go       (tx_go || go_registered),
    .auto_go     (auto_registered),
    .tx_sleep    (sleep_bit),
    .local_ready (rx_ready),
    .local_lost  (rx_lost),
    .local_blind (rx_blind),
    .prbs_mission,
    .wake_frames,
    .tx_state,
    .det_count,
    .det_rail,
    .unsure_words,
    .retrains
  );

  // RX HALF
  bsl_rx rx (
    .rst_n,
    .hold_rst_n  (preset_n),
    .pclk,
    .rx_clk,
    .rx_q,
    .rx_edge_q,
    .rx_wclk,
    .rx_data,
    .rx_valid,
    .cal,
    .trim,
    .edge_trim,
    .rx_skew,
    .rx_skew_lines,
    .rx_ready,
    .link_fail,
    .fail_cause,
    .rx_state,
    .far_ready,
    .clock_timeout,
    .settle_time,
    .lock_timeout,
    .scan_words,
    .min_width,
    .error_count,
    .retry_time,
    .rx_lost,
    .rx_blind,
    .retries,
    .far_stops,
    .track_calibrated,
    .track_faulty,
    .track_limit,
    .track_rising_odd,
    .track_active,
    .track_origin,
    .track_moves,
    .track_steps
  );

  // REGISTERS
  bsl_regs regs (
    .pclk,
    .preset_n,
    .paddr,
    .psel,
    .penable,
    .pwrite,
    .pwdata,
    .prdata,
    .pready,
    .pslverr,
    .rst_n,
    .tx_clk,
    .rx_wclk,
    .auto_go,
    .tx_go        (go_bit),
    .tx_sleep     (sleep_bit),
    .prbs_mission,
    .wake_frames,
    .clock_timeout,
    .settle_time,
    .lock_timeout,
    .scan_words,
    .min_width,
    .retry_time,
    .rx_state,
    .fail_cause,
    .rx_ready,
    .link_fail,
    .far_ready,
    .error_count,
    .retries,
    .far_stops,
    .tx_state,
    .up_code,
    .down_code,
    .det_count,
    .det_rail,
    .unsure_words,
    .retrains,
    .trim,
    .rx_skew,
    .track_calibrated,
    .track_faulty,
    .track_limit,
    .track_rising_odd,
    .track_active,
    .track_origin,
    .track_moves,
    .track_steps
  );

endmodule

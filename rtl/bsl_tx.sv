// TX half of the lane controller.
module bsl_tx
  import bsl_pkg::*;
(
  input  logic             rst_n,
  input  logic             tx_clk,
  output logic             tx_wclk,
  input  logic             tx_enable,
  input  logic [7:0][15:0] tx_data,
  output logic             tx_ready,
  output logic [7:0][7:0]  ser_d,
  output logic             det_start,
  input  logic [15:0]      det_therm,
  input  logic             det_rail_high,
  output logic [3:0]       up_code,
  output logic [3:0]       down_code,
  output logic             tx_en,
  output logic             mux_en,
  input  logic             tx_go,
  input  logic             auto_go,     // auto_go AND far_ready, retimed on pclk
  input  logic             tx_sleep,
  input  logic             local_ready,
  input  logic             local_lost,  // the local RX left READY other than into a planned PAUSE
  input  logic             local_blind, // the local RX is on its way back from a planned PAUSE
  input  logic             prbs_mission,
  input  logic [7:0]       wake_frames,
  output logic [2:0]       tx_state,
  output logic [4:0]       det_count,
  output logic             det_rail,     // rail bit of the last read
  output logic [15:0]      unsure_words, // accepted words whose delivery is not assured, saturating
  output logic [7:0]       retrains      // MISSION left for TRAIN through the stop words, saturating
);

  // RESET AND INPUT SYNCHRONISERS
  logic [1:0] reset_stages;
  logic       reset_n;
  logic [6:0] async_meta;
  logic [6:0] async_sync;        // tx_go, tx_sleep, local_ready, prbs_mission, auto_go, local_lost, local_blind

  always_ff @(posedge tx_clk or negedge rst_n) begin
    if (!rst_n) reset_stages <= '0;
    else        reset_stages <= {reset_stages[0], 1'b1};
  end

  assign reset_n = reset_stages[1];

  always_ff @(posedge tx_clk or negedge reset_n) begin
    if (!reset_n) begin
      async_meta <= '0;
      async_sync <= '0;
    end else begin
      async_meta <= {local_blind, local_lost, auto_go, prbs_mission, local_ready, tx_sleep, tx_go};
      async_sync <= async_meta;
    end
  end

  // BLOCKS
  tx_state_t        state;
  logic             word_edge;
  logic             frame_last;
  logic             ready_sent;
  logic             send_start;
  logic             direct;
  logic             retrain;
  logic [7:0][15:0] word;

  tx_gear gear (
    .clk       (tx_clk),
    .rst_n     (reset_n),
    .word      (word),
    .wclk      (tx_wclk),
    .word_edge (word_edge),
    .ser_d     (ser_d)
  );

  tx_seq sequencer (
    .clk          (tx_clk),
    .rst_n        (reset_n),
    .word_edge    (word_edge),
    .tx_enable    (tx_enable),
    .go           (async_sync[0]),
    .auto_go      (async_sync[4]),
    .sleep        (async_sync[1]),
    .prbs_mission (async_sync[3]),
    .lost         (async_sync[5]),
    .wake_frames  (wake_frames),
    .frame_last   (frame_last),
    .ready_sent   (ready_sent),
    .det_start    (det_start),
    .direct       (direct),
    .tx_en        (tx_en),
    .mux_en       (mux_en),
    .tx_ready     (tx_ready),
    .send_start   (send_start),
    .retrain      (retrain),
    .state        (state)
  );

  tx_frame frame (
    .clk         (tx_clk),
    .rst_n       (reset_n),
    .word_edge   (word_edge),
    .state       (state),
    .send_start  (send_start),
    .accept      (tx_ready),
    .local_ready (async_sync[2]),
    .tx_data     (tx_data),
    .frame_last  (frame_last),
    .ready_sent  (ready_sent),
    .word        (word)
  );

  pvt_map map (
    .clk        (tx_clk),
    .rst_n      (reset_n),
    .capture    (det_start),
    .direct     (direct),
    .therm      (det_therm),
    .rail_high  (det_rail_high),
    .up         (up_code),
    .down       (down_code),
    .last_count (det_count),
    .last_rail  (det_rail)
  );

  assign tx_state = state;

  // LOSS WINDOW
  // One bit a word edge, set when the edge took a core word. The count is kept alongside the bits, so
  // no 64-input sum sits on the retrain decision.
  logic [63:0] window;
  logic [6:0]  window_count;
  logic [6:0]  window_next;       // accepted words in the 64 word edges up to and including this one
  logic [15:0] blind_count;       // accepted words since the local RX went blind, saturating
  logic [15:0] blind_next;
  logic [15:0] lost_words;
  logic [16:0] unsure_sum;

  // BLIND WORDS
  // While the far TX sleeps no frame reports the far RX, so a far reset or a far clock loss in that time
  // is heard of only when the far TX wakes. A retrain then counts every word taken since the local RX
  // went blind, where that is more than the window.
  assign blind_next = !async_sync[6] ? '0 :
                      (tx_ready && word_edge && blind_count != 16'hFFFF) ? blind_count + 16'd1 : blind_count;
  assign lost_words = (async_sync[6] && blind_next > 16'(window_next)) ? blind_next : 16'(window_next);
  assign window_next = window_count + 7'(tx_ready) - 7'(window[63]);
  assign unsure_sum  = {1'b0, unsure_words} + {1'b0, lost_words};

  always_ff @(posedge tx_clk or negedge reset_n) begin
    if (!reset_n) begin
      window       <= '0;
      window_count <= '0;
      blind_count  <= '0;
      unsure_words <= '0;
      retrains     <= '0;
    end else begin
      blind_count <= blind_next;
      if (word_edge) begin
        window       <= {window[62:0], tx_ready};
        window_count <= window_next;
      end
      if (retrain) begin
        unsure_words <= unsure_sum[16] ? 16'hFFFF : unsure_sum[15:0];
        if (retrains != 8'hFF) retrains <= retrains + 8'd1;
      end
    end
  end

endmodule

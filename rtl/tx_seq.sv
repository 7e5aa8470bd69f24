// TX sequencer: enable, detector requests, training, mission, stop run, sleep and retraining.
module tx_seq
  import bsl_pkg::*;
(
  input  logic        clk,          // tx_clk
  input  logic        rst_n,
  input  logic        word_edge,    // the coming edge raises tx_wclk
  input  logic        tx_enable,    // tx_wclk domain, not retimed
  input  logic        go,           // synchronised tx_go from the core or the register
  input  logic        auto_go,      // synchronised auto_go AND far_ready
  input  logic        sleep,        // synchronised tx_sleep
  input  logic        prbs_mission, // synchronised
  input  logic        lost,         // synchronised local_lost
  input  logic [7:0]  wake_frames,
  input  logic        frame_last,   // the word loaded on this word edge ends a frame
  input  logic        ready_sent,   // this frame's status block carried READY
  output logic        det_start,
  output logic        direct,       // drivers off, so the map takes the read directly
  output logic        tx_en,
  output logic        mux_en,
  output logic        tx_ready,
  output logic        send_start,   // the next word is the start word
  output logic        retrain,      // this word edge leaves MISSION for a retrain
  output tx_state_t   state
);

  localparam int DETECT_WORDS = 4;
  localparam int PARK_EDGES   = 5;
  localparam int STOP_BITS    = $clog2(STOP_RUN);

  logic                 det_request;
  logic [1:0]           detect_words;
  logic [2:0]           park_count;
  logic [STOP_BITS-1:0] stop_count;
  logic                 stop_sleep;       // the stop run ends in SLEEP, else in TRAIN
  logic                 lost_before;
  logic                 retrain_pending;
  logic [7:0]           frames;           // training frames sent, saturating
  logic [7:0]           min_frames;
  logic                 go_seen;
  logic                 auto_seen;
  logic                 enough;
  logic                 leave;

  // DETECTOR REQUEST
  // tx_enable reaches det_start through one gate, and the count is mapped on the tx_clk edge 4 ns
  // later. det_request rises only on edges where tx_enable can't fall, so det_start never glitches. Once
  // out of OFF the detector is started in the second half of every word clock and read on the word
  // edge, so its line rests for 4 ns between reads.
  assign det_start = tx_enable & det_request;
  assign direct    = (state == TX_OFF);

  // WAKE TRAINING
  // The register default of 8 frames (70 us) covers the far RX's exit from PAUSE, which the reverse
  // link in MISSION can't report back: clock detect 1 us, a rescan of about 32 settings of 64 words
  // with their settling words (17 us), up to a frame to reach the next alignment block (8.7 us) and
  // LOCK (4.1 us) make about 31 us. Eight frames also hold a full 96-setting scan (about 63 us).
  // The minimum holds after every DETECT and every stop run into TRAIN, so a re-enable or a retrain
  // with tx_go still high trains as long, and fewer than two frames are never sent.
  assign min_frames = (wake_frames < 8'd2) ? 8'd2 : wake_frames;
  assign enough     = (frames == 8'hFF) || (frames + 8'd1 >= min_frames);

  // TRAIN EXIT
  // Under auto-go the TX leaves only after a frame whose whole status block carried its own RX's READY.
  // The far TX can't leave before it has decoded that READY, so neither direction is left training
  // with no frames coming back. A manual tx_go leaves after the wake frames whatever the local RX does.
  assign leave = (go || go_seen || ((auto_go || auto_seen) && ready_sent)) && enough;

  // RETRAIN REQUEST
  // Taken from a rising edge of lost, not its level: the local RX holds lost until it takes the far start
  // word, which can come after this TX is back in MISSION. Training sends what the far die needs, so
  // TRAIN clears the request, but an edge in the same cycle is kept.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost_before     <= 1'b0;
      retrain_pending <= 1'b0;
    end else begin
      lost_before <= lost;
      if (lost && !lost_before) retrain_pending <= 1'b1;
      else if (state == TX_TRAIN) retrain_pending <= 1'b0;
    end
  end

  // A retrain wins over sleep on the same word edge. A sleep would end in a planned pause at the far RX,
  // which reports no loss, so the far TX would never retrain. Sleep is taken from MISSION after the
  // retrain.
  assign retrain = state == TX_MISSION && word_edge && tx_enable && retrain_pending;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= TX_OFF;
      det_request  <= 1'b0;
      tx_en        <= 1'b0;
      mux_en       <= 1'b0;
      tx_ready     <= 1'b0;
      send_start   <= 1'b0;
      go_seen      <= 1'b0;
      auto_seen    <= 1'b0;
      frames       <= '0;
      detect_words <= '0;
      park_count   <= '0;
      stop_count   <= '0;
      stop_sleep   <= 1'b0;
    end else if (state != TX_OFF && word_edge && !tx_enable) begin
      state       <= TX_OFF;
      det_request <= 1'b1;
      tx_en       <= 1'b0;
      mux_en      <= 1'b0;
      tx_ready    <= 1'b0;
      send_start  <= 1'b0;
      go_seen     <= 1'b0;
      auto_seen   <= 1'b0;
    end else begin
      det_request <= !word_edge && state != TX_SLEEP;

      case (state)
        TX_OFF: begin
          if (det_start) begin
            state        <= TX_DETECT;
            det_request  <= 1'b0;
            tx_en        <= 1'b1;
            mux_en       <= 1'b1;
            detect_words <= '0;
          end else begin
            det_request <= det_request || !tx_enable || !word_edge;
          end
        end

        // The pads send zeros for DETECT_WORDS word clocks, so mux_en is retimed into the serialiser
        // and its pipeline is full before the first training word.
        TX_DETECT: begin
          if (word_edge) begin
            if (detect_words == 2'(DETECT_WORDS - 1)) begin
              state     <= TX_TRAIN;
              frames    <= '0;
              go_seen   <= 1'b0;
              auto_seen <= 1'b0;
            end
            detect_words <= detect_words + 2'd1;
          end
        end

        TX_TRAIN: begin
          if (go) go_seen <= 1'b1;
          if (auto_go) auto_seen <= 1'b1;
          if (word_edge && send_start) begin
            state      <= TX_MISSION;
            send_start <= 1'b0;
            tx_ready   <= !prbs_mission;
          end else if (word_edge && frame_last) begin
            if (frames != 8'hFF) frames <= frames + 8'd1;
            if (leave) send_start <= 1'b1;
          end
        end

        TX_MISSION: begin
          if (word_edge) begin
            if (retrain_pending || sleep) begin
              state      <= TX_STOP;
              tx_ready   <= 1'b0;
              stop_count <= '0;
              stop_sleep <= !retrain_pending;
            end else begin
              tx_ready <= !prbs_mission;
            end
          end
        end

        // The word taken on the decision edge is followed by STOP_RUN stop words, the last loaded on the
        // edge that leaves this state.
        TX_STOP: begin
          if (word_edge) begin
            if (stop_count == STOP_BITS'(STOP_RUN - 1)) begin
              if (stop_sleep) begin
                state      <= TX_SLEEP;
                park_count <= '0;
              end else begin
                state     <= TX_TRAIN;
                frames    <= '0;
                go_seen   <= 1'b0;
                auto_seen <= 1'b0;
              end
            end
            stop_count <= stop_count + 1'b1;
          end
        end

        // mux_en parks dout within a 1 GHz cycle, while a byte taken on ld_clk falling needs the
        // serialiser's latency to reach dout. mux_en therefore falls on the fifth edge after the last stop
        // word is loaded, 12 ns after its last byte is launched, when only part of a word of zeros has
        // followed it. The serialiser's latency must stay under 6 ns for that byte to leave whole.
        TX_SLEEP: begin
          if (park_count != 3'(PARK_EDGES - 1)) begin
            park_count <= park_count + 3'd1;
          end else if (mux_en) begin
            mux_en <= 1'b0;
          end else if (word_edge && !sleep) begin
            state        <= TX_DETECT;
            mux_en       <= 1'b1;
            detect_words <= '0;
          end
        end

        default: state <= TX_OFF;
      endcase
    end
  end

endmodule

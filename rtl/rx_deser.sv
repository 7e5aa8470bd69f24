// Deserialises the eight pins 2:16, aligns their words and delivers them between the start and stop words.
module rx_deser (
  input  logic             rx_clk,
  input  logic             rx_rst_n,      // divider reset, released on rx_clk falling edges
  input  logic [7:0][1:0]  rx_q,          // [pin][0 even, 1 odd]
  output logic             rx_wclk,
  input  logic             rst_n,         // rx_wclk: slips, delays and far_ready
  input  logic             link_rst_n,    // rx_wclk: asserted while the clock counts as stopped
  input  logic             align_run,
  input  logic             ready_run,
  output logic [7:0][15:0] raw,           // bit 0 received first
  output logic             aligned,
  output logic [7:0][3:0]  slip,
  output logic [7:0][1:0]  word_delay,    // words each pin is held to line up with the latest
  output logic [7:0][15:0] data,
  output logic             valid,
  input  logic             far_stale,     // far_ready is cleared while high
  output logic             far_ready,
  output logic             far_unready,   // in READY before the start word, the last status block had no READY
  output logic             start_taken,   // the start word was taken in this READY
  output logic             stop_taken,    // a stop word ended delivery in this READY
  output logic             far_retrain    // frames followed the stop run with the clock running
);

  import bsl_pkg::*;

  // DIVIDER
  // The Johnson counter runs on the falling edge, so rx_wclk rises half an rx_clk cycle after the
  // shift registers move and takes each word in the middle of its 1 ns window.
  logic [3:0] johnson;

  always_ff @(negedge rx_clk or negedge rx_rst_n)
    if (!rx_rst_n) johnson <= '0;
    else           johnson <= {johnson[2:0], ~johnson[3]};

  assign rx_wclk = johnson[3];

  // PINS
  // In time q_odd comes before q_even, so each rx_clk cycle's pair enters the shift register as
  // {q_even, q_odd}. Every pin's word is taken on the same rx_wclk edge.
  logic [7:0][15:0] previous;
  logic [7:0][15:0] slipped;
  logic [7:0][15:0] out_word;
  logic [7:0]       align_hit;
  logic [7:0][3:0]  align_at;
  logic [7:0]       frame_now;
  logic [7:0]       frame_before;
  logic [7:0]       ends;

  for (genvar p = 0; p < 8; p++) begin : pin
    logic [15:0] shifted;
    logic [31:0] window;
    logic [15:0] held_one;           // slipped words one, two and three rx_wclk earlier
    logic [15:0] held_two;
    logic [15:0] held_three;

    always_ff @(posedge rx_clk)
      shifted <= {rx_q[p][0], rx_q[p][1], shifted[15:2]};

    always_ff @(posedge rx_wclk) begin
      raw[p]      <= shifted;
      previous[p] <= raw[p];
      held_one    <= slipped[p];
      held_two    <= held_one;
      held_three  <= held_two;
    end

    assign window = {raw[p], previous[p]};

    // ROTATION SEARCH
    // The sixteen rotations of the alignment word differ, so at most one position fits a window of clean
    // data, and the slip is the OR of the positions that fit.
    logic [15:0] rotation_hits;

    for (genvar s = 0; s < 16; s++) begin : rotation
      assign rotation_hits[s] = (window[s +: 16] == ALIGN_WORD);
    end

    assign align_hit[p] = |rotation_hits;
    assign align_at[p]  = {|(rotation_hits & 16'hFF00), |(rotation_hits & 16'hF0F0),
                           |(rotation_hits & 16'hCCCC), |(rotation_hits & 16'hAAAA)};

    assign slipped[p]   = window[{1'b0, slip[p]} +: 16];
    assign out_word[p]  = (word_delay[p] == 2'd0) ? slipped[p] :
                          (word_delay[p] == 2'd1) ? held_one :
                          (word_delay[p] == 2'd2) ? held_two : held_three;
    assign frame_now[p] = (slipped[p] == ALIGN_WORD) || (slipped[p] == READY_WORD);
  end

  assign ends = frame_before & ~frame_now;

  always_ff @(posedge rx_wclk or negedge rst_n)
    if (!rst_n) begin
      frame_before <= '0;
      data         <= '0;
    end else begin
      frame_before <= frame_now;
      data         <= out_word;
    end

  // ALIGNMENT
  // A slip is taken after four words in a row show the alignment word at the same rotation. Since a
  // slip is found only modulo a word, the block's end then sets the word order: each pin is held as many
  // words as its block ended before the latest pin's, up to three.
  typedef enum logic [2:0] {IDLE, SEARCH, WAIT_BLOCK, ARMED, COLLECT, DONE} phase_t;

  phase_t          phase;
  logic [7:0]      found;
  logic [7:0][3:0] candidate;
  logic [7:0][1:0] repeats;
  logic [7:0]      ended;
  logic [7:0][1:0] ended_at;         // words after the first end
  logic [1:0]      window;

  always_ff @(posedge rx_wclk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      found      <= '0;
      candidate  <= '0;
      repeats    <= '0;
      ended      <= '0;
      ended_at   <= '0;
      window     <= '0;
      slip       <= '0;
      word_delay <= '0;
      aligned    <= 1'b0;
    end else if (!align_run) begin
      phase   <= IDLE;
      aligned <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          found      <= '0;
          candidate  <= '0;
          repeats    <= '0;
          word_delay <= '0;
          phase      <= SEARCH;
        end

        SEARCH: begin
          for (int p = 0; p < 8; p++)
            if (!found[p]) begin
              if (align_hit[p] && align_at[p] == candidate[p]) begin
                if (repeats[p] == 2'd3) begin
                  found[p] <= 1'b1;
                  slip[p]  <= candidate[p];
                end else begin
                  repeats[p] <= repeats[p] + 2'd1;
                end
              end else if (align_hit[p]) begin
                candidate[p] <= align_at[p];
                repeats[p]   <= 2'd1;
              end else begin
                repeats[p] <= '0;
              end
            end
          if (&found) phase <= WAIT_BLOCK;
        end

        WAIT_BLOCK: if (&frame_now) phase <= ARMED;

        ARMED: if (|ends) begin
          ended    <= ends;
          ended_at <= '0;
          window   <= 2'd1;
          if (&ends) begin
            word_delay <= '0;
            phase      <= DONE;
          end else begin
            phase <= COLLECT;
          end
        end

        // A block end spread over more than four words, or a pin ending twice, waits for the next block.
        COLLECT: begin
          window <= window + 2'd1;
          for (int p = 0; p < 8; p++)
            if (ends[p]) ended_at[p] <= window;
          ended <= ended | ends;
          if ((ended & ends) != 8'h00) begin
            phase <= WAIT_BLOCK;
          end else if ((ended | ends) == 8'hFF) begin
            for (int p = 0; p < 8; p++) word_delay[p] <= ends[p] ? 2'd0 : window - ended_at[p];
            phase <= DONE;
          end else if (window == 2'd3) begin
            phase <= WAIT_BLOCK;
          end
        end

        default: aligned <= 1'b1;
      endcase
    end

  // PIN VOTES
  function automatic logic most(input logic [7:0] votes);
    most = (4'(votes[0]) + 4'(votes[1]) + 4'(votes[2]) + 4'(votes[3]) + 4'(votes[4]) + 4'(votes[5])
            + 4'(votes[6]) + 4'(votes[7])) >= 4'd5;
  endfunction

  logic [7:0] start_pins;
  logic [7:0] stop_pins;
  logic       stop_now;

  for (genvar p = 0; p < 8; p++) begin : vote
    assign start_pins[p] = (out_word[p] == START_WORD);
    assign stop_pins[p]  = (out_word[p] == STOP_WORD);
  end

  assign stop_now = most(stop_pins);

  // START, STOP AND VALID
  // The start word itself goes out with valid low, so the first valid word is the one after it. The stop
  // word goes out with valid low too and ends delivery until READY is left. Four words in a row after the
  // stop run that are not stop words mean the far TX went back to training with its clock running.
  logic       started;
  logic [1:0] after_stop;            // words in a row since the stop run that were not stop words

  always_ff @(posedge rx_wclk or negedge link_rst_n)
    if (!link_rst_n) begin
      started     <= 1'b0;
      valid       <= 1'b0;
      start_taken <= 1'b0;
      stop_taken  <= 1'b0;
      far_retrain <= 1'b0;
      after_stop  <= '0;
    end else if (!ready_run || !aligned) begin
      started     <= 1'b0;
      valid       <= 1'b0;
      start_taken <= 1'b0;
      stop_taken  <= 1'b0;
      far_retrain <= 1'b0;
      after_stop  <= '0;
    end else begin
      if (!start_taken && most(start_pins)) begin
        started     <= 1'b1;
        start_taken <= 1'b1;
      end
      if (started && stop_now) begin
        started    <= 1'b0;
        stop_taken <= 1'b1;
      end
      valid <= started && !stop_now;

      if (!stop_taken || stop_now)  after_stop  <= '0;
      else if (after_stop == 2'd3)  far_retrain <= 1'b1;
      else                          after_stop  <= after_stop + 2'd1;
    end

  // FAR READY
  // Decoded at the end of each block from the READY words it held, on the slipped words, so the block
  // that ALIGN uses already gives it. It is frozen once data flows, and cleared while far_stale is high.
  logic       slips_known;
  logic [7:0] ready_slipped;
  logic       in_block;
  logic [4:0] ready_words;

  assign slips_known = (phase == WAIT_BLOCK) || (phase == ARMED) || (phase == COLLECT) || (phase == DONE);

  for (genvar p = 0; p < 8; p++) begin : status
    assign ready_slipped[p] = (slipped[p] == READY_WORD);
  end

  // A block without READY seen in READY means the far RX has lost its link while this one is up again,
  // so this die's TX must train for it (far_unready).
  always_ff @(posedge rx_wclk or negedge rst_n)
    if (!rst_n) begin
      in_block    <= 1'b0;
      ready_words <= '0;
      far_ready   <= 1'b0;
      far_unready <= 1'b0;
    end else if (far_stale) begin
      in_block    <= 1'b0;
      ready_words <= '0;
      far_ready   <= 1'b0;
      far_unready <= 1'b0;
    end else if (!align_run || !slips_known) begin
      in_block    <= 1'b0;
      ready_words <= '0;
      far_unready <= 1'b0;
    end else if (!start_taken) begin
      in_block <= most(frame_now);
      if (most(frame_now)) begin
        if (most(ready_slipped) && ready_words != 5'h1F) ready_words <= ready_words + 5'd1;
      end else if (in_block) begin
        far_ready   <= (ready_words >= 5'(STATUS_WORDS / 2));
        far_unready <= ready_run && (ready_words < 5'(STATUS_WORDS / 2));
        ready_words <= '0;
      end
    end else begin
      far_unready <= 1'b0;
    end

endmodule

// Training frames, start word, mission words and stop words of the TX pins.
module tx_frame
  import bsl_pkg::*;
(
  input  logic             clk,          // tx_clk
  input  logic             rst_n,
  input  logic             word_edge,    // the coming edge raises tx_wclk
  input  tx_state_t        state,
  input  logic             send_start,
  input  logic             accept,       // tx_ready: tx_data is taken on this word edge
  input  logic             local_ready,  // synchronised
  input  logic [7:0][15:0] tx_data,
  output logic             frame_last,
  output logic             ready_sent,   // with frame_last: the whole status block carried READY
  output logic [7:0][15:0] word
);

  localparam int FRAME_WORDS  = PRBS_WORDS + ALIGN_WORDS;
  localparam int FIRST_STATUS = FRAME_WORDS - STATUS_WORDS;

  logic [10:0]      position;       // word of the frame loaded next
  logic             ready_held;     // local_ready taken at the first status word
  logic             status;
  logic             train;
  logic             mission;
  logic             advance;
  logic [7:0][15:0] prbs;

  assign train      = (state == TX_TRAIN);
  assign mission    = (state == TX_MISSION);
  assign frame_last = train && !send_start && position == 11'(FRAME_WORDS - 1);
  assign status     = (position == 11'(FIRST_STATUS)) ? local_ready : ready_held;
  assign ready_sent = ready_held;

  // PRBS7 PER PIN
  // The generators hold through the alignment words and run on into MISSION, so each pin sends
  // one unbroken sequence wherever PRBS is sent.
  assign advance = word_edge && ((train && !send_start && position < 11'(PRBS_WORDS)) ||
                                 (mission && !accept));

  for (genvar pin = 0; pin < PINS; pin++) begin : gen_prbs
    prbs7_gen #(.SEED(prbs_seed(pin))) prbs_pin (
      .clk     (clk),
      .rst_n   (rst_n),
      .advance (advance),
      .word    (prbs[pin])
    );
  end

  // WORD SELECT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word       <= '0;
      position   <= '0;
      ready_held <= 1'b0;
    end else if (word_edge) begin
      if (train && send_start) begin
        word <= {PINS{START_WORD}};
      end else if (train) begin
        if (position < 11'(PRBS_WORDS))         word <= prbs;
        else if (position < 11'(FIRST_STATUS))  word <= {PINS{ALIGN_WORD}};
        else                                    word <= {PINS{status ? READY_WORD : ALIGN_WORD}};
        if (position == 11'(FIRST_STATUS)) ready_held <= local_ready;
        position <= frame_last ? '0 : position + 11'd1;
      end else if (mission) begin
        word <= accept ? tx_data : prbs;
      end else if (state == TX_STOP) begin
        word <= {PINS{STOP_WORD}};
      end else begin
        word <= '0;
      end

      if (!train) position <= '0;
    end
  end

endmodule

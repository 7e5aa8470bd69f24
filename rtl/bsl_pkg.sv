// Constants shared by the TX and RX halves of the lane controller.
package bsl_pkg;

  // LANE
  localparam int PINS       = 8;
  localparam int WORD_BITS  = 16;
  localparam int SER_BITS   = 8;       // bits a tx_clk cycle on each pin
  localparam int SLICERS    = 2 * PINS; // slicer 2*pin is even, 2*pin+1 odd
  localparam int TRIM_BITS  = 6;       // trim[5] selects the pad-side bank, trim[4:0] its size
  localparam int SKEW_BITS  = 7;
  localparam int SKEW_TOP   = 95;      // rx_skew settings 0 to 95
  localparam int SKEW_LINES = 25;      // clkrx skew0 to skew24
  localparam int STAGES     = 16;      // detector thermometer

  // FRAME WORDS
  // Both alignment words have sixteen distinct rotations, no rotation of one equals a rotation of the
  // other, and none equals any 16-bit window of PRBS7. The start and stop words are compared after
  // alignment only, and lie at least 4 bits from every PRBS7 window and every rotation of the other two,
  // and 8 bits from each other.
  localparam logic [15:0] ALIGN_WORD = 16'h06B7;
  localparam logic [15:0] READY_WORD = 16'h09D7;
  localparam logic [15:0] START_WORD = 16'hFF00;
  localparam logic [15:0] STOP_WORD  = 16'hF0F0;

  // A TX leaving MISSION sends STOP_RUN stop words in a row, which also flush the far RX pipeline.
  localparam int STOP_RUN = 8;

  // Training frame: PRBS_WORDS of PRBS7, then ALIGN_WORDS alignment words, the last STATUS_WORDS of
  // which are READY_WORD while the local RX is READY.
  localparam int PRBS_WORDS   = 1024;
  localparam int ALIGN_WORDS  = 64;
  localparam int STATUS_WORDS = 16;

  // PRBS7 (x^7 + x^6 + 1): the new bit is state[6] ^ state[5], shifted in at bit 0 and sent.
  // Word bit 0 is sent first.
  function automatic logic [6:0] prbs_seed(input int pin);
    case (pin)
      0: prbs_seed = 7'h01;
      1: prbs_seed = 7'h13;
      2: prbs_seed = 7'h25;
      3: prbs_seed = 7'h37;
      4: prbs_seed = 7'h49;
      5: prbs_seed = 7'h5B;
      6: prbs_seed = 7'h6D;
      default: prbs_seed = 7'h7F;
    endcase
  endfunction

  // STATES
  typedef enum logic [2:0] {
    TX_OFF     = 3'd0,
    TX_DETECT  = 3'd1,
    TX_TRAIN   = 3'd2,
    TX_MISSION = 3'd3,
    TX_SLEEP   = 3'd4,
    TX_STOP    = 3'd5
  } tx_state_t;

  typedef enum logic [2:0] {
    RX_WAIT_CLOCK = 3'd0,
    RX_SETTLE     = 3'd1,
    RX_CAL        = 3'd2,
    RX_LOCK       = 3'd3,
    RX_ALIGN      = 3'd4,
    RX_READY      = 3'd5,
    RX_PAUSE      = 3'd6,
    RX_FAIL       = 3'd7
  } rx_state_t;

  typedef enum logic [2:0] {
    CAUSE_NONE      = 3'd0,
    CAUSE_NO_CLOCK  = 3'd1,
    CAUSE_CAL_RANGE = 3'd2,
    CAUSE_SKEW      = 3'd3,
    CAUSE_ALIGN     = 3'd4,
    CAUSE_LOCK      = 3'd5
  } fail_cause_t;

endpackage

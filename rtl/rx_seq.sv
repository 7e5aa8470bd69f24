// RX bring-up and recovery sequencer on pclk, with every time-out counted in pclk cycles.
module rx_seq #(
  parameter int RETRY_FLOOR = 16     // fewest pclk cycles in FAIL before a retry
) (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        hold_rst_n,      // clears the counts only
  input  logic        clock_present,
  input  logic [23:0] clock_timeout,
  input  logic [15:0] settle_time,
  input  logic [23:0] lock_timeout,
  input  logic [23:0] retry_time,
  input  logic        cal_done,        // synchronised, each result leads its done
  input  logic        cal_fail,
  input  logic        scan_done,
  input  logic        scan_fail,
  input  logic        aligned,
  input  logic        locked,
  input  logic        start_taken,     // synchronised levels that hold for the rest of READY
  input  logic        stop_taken,
  input  logic        far_retrain,
  input  logic        far_unready,     // synchronised: a status block without READY, in READY before start
  output logic [2:0]  state,           // rx_state_t
  output logic [2:0]  cause,           // fail_cause_t
  output logic        cal_run,
  output logic        scan_run,
  output logic        rescan,
  output logic        align_run,
  output logic        ready_run,
  output logic        far_stale,
  output logic        rx_lost,
  output logic        rx_blind,        // from a planned PAUSE until data flows again
  output logic [7:0]  retries,
  output logic [7:0]  far_stops
);

  import bsl_pkg::*;

  rx_state_t   current;
  fail_cause_t failure;
  logic [23:0] elapsed;                // pclk cycles in the state, or since LOCK through ALIGN
  logic        resuming;               // trims and a setting are kept to come back to
  logic        planned;                // a stop run came before the clock was lost
  logic        been_ready;

  assign state = current;
  assign cause = failure;

  // RETRY
  logic retryable;
  logic retry_due;

  assign retryable = (failure == CAUSE_SKEW) || (failure == CAUSE_ALIGN) || (failure == CAUSE_LOCK);
  assign retry_due = ({1'b0, elapsed} + 25'd1 >= {1'b0, retry_time})
                     && (elapsed >= 24'(RETRY_FLOOR - 1));

  // TRANSITIONS
  rx_state_t   stopped;                // where a lost clock leads from LOCK and ALIGN
  rx_state_t   next;
  fail_cause_t next_failure;
  logic        keep_time;

  always_comb begin
    if (resuming) stopped = RX_PAUSE;
    else          stopped = RX_WAIT_CLOCK;

    next         = current;
    next_failure = failure;
    keep_time    = 1'b0;

    case (current)
      RX_WAIT_CLOCK:
        if (clock_present)                next = RX_SETTLE;
        else if (elapsed >= clock_timeout) begin
          next         = RX_FAIL;
          next_failure = CAUSE_NO_CLOCK;
        end

      RX_SETTLE:
        if (!clock_present)               next = RX_WAIT_CLOCK;
        else if (elapsed >= 24'(settle_time)) next = RX_CAL;

      RX_CAL:
        if (!clock_present)               next = RX_WAIT_CLOCK;
        else if (cal_done) begin
          if (cal_fail) begin
            next         = RX_FAIL;
            next_failure = CAUSE_CAL_RANGE;
          end else begin
            next = RX_LOCK;
          end
        end

      // LOCK's time-out runs on through ALIGN, so it covers the scan, the alignment and the error-free
      // run together.
      RX_LOCK:
        if (!clock_present)               next = stopped;
        else if (scan_done) begin
          if (scan_fail) begin
            next         = RX_FAIL;
            next_failure = CAUSE_SKEW;
          end else begin
            next      = RX_ALIGN;
            keep_time = 1'b1;
          end
        end else if (elapsed >= lock_timeout) begin
          next         = RX_FAIL;
          next_failure = CAUSE_LOCK;
        end

      RX_ALIGN:
        if (!clock_present)               next = stopped;
        else if (aligned && locked)       next = RX_READY;
        else if (elapsed >= lock_timeout) begin
          next = RX_FAIL;
          if (aligned) next_failure = CAUSE_LOCK;
          else         next_failure = CAUSE_ALIGN;
        end

      // A far TX that retrains with its clock running is rescanned as after a PAUSE.
      RX_READY:
        if (!clock_present)               next = RX_PAUSE;
        else if (far_retrain)             next = RX_LOCK;

      RX_PAUSE:
        if (clock_present)                next = RX_LOCK;

      // A missing clock is left for SETTLE, so an RX released long before the far die still comes up.
      // The scan and alignment failures are retried with a full scan and the trims kept, and a bad
      // calibration holds until reset. A retry waits at least RETRY_FLOOR cycles, so the scan has seen
      // its run command fall and its done flag is low again before LOCK reads it.
      default:
        if (failure == CAUSE_NO_CLOCK && clock_present) begin
          next         = RX_SETTLE;
          next_failure = CAUSE_NONE;
        end else if (retryable && retry_due) begin
          if (clock_present) next = RX_LOCK;
          else               next = RX_WAIT_CLOCK;
          next_failure = CAUSE_NONE;
        end
    endcase
  end

  // LOSS
  // Every way out of READY but a planned PAUSE, and every FAIL after the first READY, loses the link.
  // A far RX that reports no READY while this one waits for the start word loses it too, though this RX
  // stays in READY: after a planned PAUSE the far TX may be in MISSION with the far RX unable to train,
  // and only a retrain of this die's TX gives it PRBS again. far_ready is not made stale by it, because it
  // is decoded on in READY.
  logic leaving_ready;
  logic lost_now;
  logic lost_far;
  logic next_resuming;

  assign leaving_ready = (current == RX_READY) && (next != RX_READY);
  assign lost_now      = (leaving_ready && !(next == RX_PAUSE && (planned || stop_taken)))
                         || (next == RX_FAIL && current != RX_FAIL && been_ready);
  assign lost_far      = (current == RX_READY) && (next == RX_READY) && far_unready && !start_taken;

  always_comb begin
    next_resuming = resuming;
    if (next == RX_READY || next == RX_PAUSE)         next_resuming = 1'b1;
    else if (next == RX_WAIT_CLOCK || next == RX_FAIL) next_resuming = 1'b0;
  end

  // STATE
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      current    <= RX_WAIT_CLOCK;
      failure    <= CAUSE_NONE;
      elapsed    <= '0;
      resuming   <= 1'b0;
      planned    <= 1'b0;
      been_ready <= 1'b0;
      rx_lost    <= 1'b0;
      rx_blind   <= 1'b0;
      far_stale  <= 1'b0;
      cal_run    <= 1'b0;
      scan_run   <= 1'b0;
      rescan     <= 1'b0;
      align_run  <= 1'b0;
      ready_run  <= 1'b0;
    end else begin
      current  <= next;
      failure  <= next_failure;
      resuming <= next_resuming;

      if (next != current && !keep_time) elapsed <= '0;
      else if (elapsed != '1)            elapsed <= elapsed + 24'd1;

      planned <= (current == RX_READY) && (planned || stop_taken);
      if (next == RX_READY) been_ready <= 1'b1;

      // rx_lost is cleared only by data flowing again, not by READY alone, so a TX whose clock was
      // stalled still sees it when its clock returns.
      if (lost_now || lost_far)                                       rx_lost <= 1'b1;
      else if (current == RX_READY && next == RX_READY && start_taken) rx_lost <= 1'b0;

      if (leaving_ready && next == RX_PAUSE && (planned || stop_taken))  rx_blind <= 1'b1;
      else if (current == RX_READY && next == RX_READY && start_taken)  rx_blind <= 1'b0;

      if (lost_now && !rx_lost) far_stale <= 1'b1;
      else if (next == RX_ALIGN) far_stale <= 1'b0;

      // The rescan flag is high from READY on, well before a rescan is run again.
      rescan    <= next_resuming;
      cal_run   <= (next == RX_CAL);
      scan_run  <= (next == RX_LOCK);
      align_run <= (next == RX_ALIGN) || (next == RX_READY);
      ready_run <= (next == RX_READY);
    end

  // COUNTS
  // Kept through a lane reset, like the counts in ERRORS.
  logic stop_before;

  always_ff @(posedge pclk or negedge hold_rst_n)
    if (!hold_rst_n) begin
      retries     <= '0;
      far_stops   <= '0;
      stop_before <= 1'b0;
    end else begin
      stop_before <= stop_taken;
      if (current == RX_FAIL && next != RX_FAIL && retryable && retries != 8'hFF) retries <= retries + 8'd1;
      if (stop_taken && !stop_before && far_stops != 8'hFF) far_stops <= far_stops + 8'd1;
    end

endmodule

// RX bring-up sequencer on pclk, with every time-out counted in pclk cycles.
module rx_seq (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        clock_present,
  input  logic [23:0] clock_timeout,
  input  logic [15:0] settle_time,
  input  logic [23:0] lock_timeout,
  input  logic        cal_done,        // synchronised, each result leads its done
  input  logic        cal_fail,
  input  logic        scan_done,
  input  logic        scan_fail,
  input  logic        aligned,
  input  logic        locked,
  output logic [2:0]  state,           // rx_state_t
  output logic [2:0]  cause,           // fail_cause_t
  output logic        cal_run,
  output logic        scan_run,
  output logic        rescan,
  output logic        align_run,
  output logic        ready_run
);

  import bsl_pkg::*;

  rx_state_t   current;
  fail_cause_t failure;
  logic [23:0] elapsed;                // pclk cycles in the state, or since LOCK through ALIGN
  logic        resuming;               // on the way back from PAUSE

  assign state = current;
  assign cause = failure;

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

      RX_READY:
        if (!clock_present)               next = RX_PAUSE;

      RX_PAUSE:
        if (clock_present)                next = RX_LOCK;

      // Only a missing clock is left, and for SETTLE, so an RX released long before the far die still
      // comes up. Every other failure holds until reset.
      default:
        if (failure == CAUSE_NO_CLOCK && clock_present) begin
          next         = RX_SETTLE;
          next_failure = CAUSE_NONE;
        end
    endcase
  end

  // STATE
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      current   <= RX_WAIT_CLOCK;
      failure   <= CAUSE_NONE;
      elapsed   <= '0;
      resuming  <= 1'b0;
      cal_run   <= 1'b0;
      scan_run  <= 1'b0;
      rescan    <= 1'b0;
      align_run <= 1'b0;
      ready_run <= 1'b0;
    end else begin
      current <= next;
      failure <= next_failure;

      if (next != current && !keep_time) elapsed <= '0;
      else if (elapsed != '1)            elapsed <= elapsed + 24'd1;

      // The rescan flag is set on entering PAUSE, well before the scan is run again.
      if (next == RX_PAUSE)                                   resuming <= 1'b1;
      else if (next == RX_READY || next == RX_WAIT_CLOCK
               || next == RX_FAIL)                            resuming <= 1'b0;

      rescan    <= (next == RX_PAUSE) || ((next == RX_LOCK || next == RX_ALIGN) && resuming);
      cal_run   <= (next == RX_CAL);
      scan_run  <= (next == RX_LOCK);
      align_run <= (next == RX_ALIGN) || (next == RX_READY);
      ready_run <= (next == RX_READY);
    end

endmodule

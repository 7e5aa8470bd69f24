// Logic bench: two dies, each with its controller and core, joined by one link model each way.
`timescale 1ps/1fs
// verilator lint_off ZERODLY
module bsl_link_tb
  import bsl_pkg::*;
#(
  parameter int AB_TX_CORNER = 0,
  parameter int AB_RX_CORNER = 0,
  parameter int BA_TX_CORNER = 0,
  parameter int BA_RX_CORNER = 0,
  parameter int SWAP_CORNER  = -1        // second set of both links, switched in by a case; -1 for none
);

  // REGISTER MAP
  localparam logic [7:0] CONTROL       = 8'h00;
  localparam logic [7:0] STATUS        = 8'h04;
  localparam logic [7:0] CODE          = 8'h08;
  localparam logic [7:0] SKEW          = 8'h0C;
  localparam logic [7:0] TRIM0         = 8'h10;
  localparam logic [7:0] TRIM3         = 8'h1C;
  localparam logic [7:0] CLOCK_TIMEOUT = 8'h24;
  localparam logic [7:0] SCAN          = 8'h30;
  localparam logic [7:0] RETRY         = 8'h34;

  localparam int  WORDS      = 100;        // words checked each way after READY
  localparam int  FAST_SCAN  = 8;          // scan words a setting where the case does not use the default
  localparam int  SHORT_SCAN = 4;          // scan words a setting where the scan is not the case's subject
  localparam int  FAST_WAKE  = 2;          // training frames after DETECT where the case does not wake a link
  localparam real NEVER      = -1.0;

  // CLOCKS
  // Each die has its own 1 GHz PLL clock and its own pclk, at unrelated phases.
  logic pll_a  = 1'b0;
  logic pll_b  = 1'b0;
  logic pclk_a = 1'b0;
  logic pclk_b = 1'b0;
  bit   pll_a_on = 1'b0;
  bit   pll_b_on = 1'b0;

  initial begin wait (pll_a_on); forever #500 pll_a = ~pll_a; end
  initial begin wait (pll_b_on); #371; forever #500 pll_b = ~pll_b & pll_b_on; end
  initial begin #2000; forever #5000 pclk_a = ~pclk_a; end
  initial begin #6130; forever #4998.5 pclk_b = ~pclk_b; end

  // RESETS
  // Asserted 1 ps after time 0, so that every flop sees the falling edge.
  logic rst_a;
  logic rst_b;
  logic preset_a;
  logic preset_b;

  initial begin
`ifdef VERILATOR
    // A 2-state simulator starts them at 0, which would give no falling edge.
    rst_a    = 1'b1;
    rst_b    = 1'b1;
    preset_a = 1'b1;
    preset_b = 1'b1;
`endif
    #1;
    rst_a    = 1'b0;
    rst_b    = 1'b0;
    preset_a = 1'b0;
    preset_b = 1'b0;
  end

  // DIE A TO DIE B
  logic                a_tx_clk;
  logic [7:0][7:0]     a_ser_d;
  logic [3:0]          a_up_code;
  logic [3:0]          a_down_code;
  logic                a_tx_en;
  logic                a_mux_en;
  logic                a_det_start;
  logic [15:0]         a_det_therm;
  logic                a_det_rail_high;
  logic                b_rx_clk;
  logic [7:0][1:0]     b_rx_q;
  logic [15:0]         b_cal;
  logic [15:0][5:0]    b_trim;
  logic [6:0]          b_rx_skew;
  logic [1:0]          b_rx_edge_q;
  logic [1:0][5:0]     b_edge_trim;

  // DIE B TO DIE A
  logic                b_tx_clk;
  logic [7:0][7:0]     b_ser_d;
  logic [3:0]          b_up_code;
  logic [3:0]          b_down_code;
  logic                b_tx_en;
  logic                b_mux_en;
  logic                b_det_start;
  logic [15:0]         b_det_therm;
  logic                b_det_rail_high;
  logic                a_rx_clk;
  logic [7:0][1:0]     a_rx_q;
  logic [15:0]         a_cal;
  logic [15:0][5:0]    a_trim;
  logic [6:0]          a_rx_skew;
  logic [1:0]          a_rx_edge_q;
  logic [1:0][5:0]     a_edge_trim;

  bsl_die #(.DIE(0), .FAR(1)) die_a (
    .pclk(pclk_a), .rst_n(rst_a), .preset_n(preset_a),
    .tx_clk(a_tx_clk), .ser_d(a_ser_d), .up_code(a_up_code), .down_code(a_down_code), .tx_en(a_tx_en), .mux_en(a_mux_en),
    .det_start(a_det_start), .det_therm(a_det_therm), .det_rail_high(a_det_rail_high),
    .rx_clk(a_rx_clk), .rx_q(a_rx_q), .rx_edge_q(a_rx_edge_q), .cal(a_cal), .trim(a_trim),
    .edge_trim(a_edge_trim), .rx_skew(a_rx_skew)
  );

  bsl_die #(.DIE(1), .FAR(0)) die_b (
    .pclk(pclk_b), .rst_n(rst_b), .preset_n(preset_b),
    .tx_clk(b_tx_clk), .ser_d(b_ser_d), .up_code(b_up_code), .down_code(b_down_code), .tx_en(b_tx_en), .mux_en(b_mux_en),
    .det_start(b_det_start), .det_therm(b_det_therm), .det_rail_high(b_det_rail_high),
    .rx_clk(b_rx_clk), .rx_q(b_rx_q), .rx_edge_q(b_rx_edge_q), .cal(b_cal), .trim(b_trim),
    .edge_trim(b_edge_trim), .rx_skew(b_rx_skew)
  );

  // LINK MODELS
  logic [15:0]     ab_det_therm;
  logic            ab_det_rail_high;
  logic            ab_rx_clk;
  logic [7:0][1:0] ab_rx_q;
  logic [1:0]      ab_edge_q;
  logic [15:0]     ba_det_therm;
  logic            ba_det_rail_high;
  logic            ba_rx_clk;
  logic [7:0][1:0] ba_rx_q;
  logic [1:0]      ba_edge_q;

  link_model #(.TX_CORNER(AB_TX_CORNER), .RX_CORNER(AB_RX_CORNER), .SEED(11)) ab (
    .pll_clk(pll_a), .ser_rst_n(rst_a), .tx_clk(a_tx_clk), .ser_d(a_ser_d), .up_code(a_up_code), .down_code(a_down_code),
    .tx_en(a_tx_en), .mux_en(a_mux_en), .det_start(a_det_start), .det_therm(ab_det_therm),
    .det_rail_high(ab_det_rail_high),
    .cal(b_cal), .trim(b_trim), .rx_skew(b_rx_skew), .rx_clk(ab_rx_clk), .rx_q(ab_rx_q),
    .edge_trim(b_edge_trim), .edge_q(ab_edge_q)
  );

  link_model #(.TX_CORNER(BA_TX_CORNER), .RX_CORNER(BA_RX_CORNER), .SEED(23)) ba (
    .pll_clk(pll_b), .ser_rst_n(rst_b), .tx_clk(b_tx_clk), .ser_d(b_ser_d), .up_code(b_up_code), .down_code(b_down_code),
    .tx_en(b_tx_en), .mux_en(b_mux_en), .det_start(b_det_start), .det_therm(ba_det_therm),
    .det_rail_high(ba_det_rail_high),
    .cal(a_cal), .trim(a_trim), .rx_skew(a_rx_skew), .rx_clk(ba_rx_clk), .rx_q(ba_rx_q),
    .edge_trim(a_edge_trim), .edge_q(ba_edge_q)
  );

  // SWAPPED MODELS
  // A second pair at SWAP_CORNER sees the same inputs from time 0. A case hands each die's receiver, and then
  // its detector, over to it; the tx_clk of every set is the same, so the first pair's stays in use.
  bit              ab_rx_swapped  = 1'b0;
  bit              ba_rx_swapped  = 1'b0;
  bit              ab_det_swapped = 1'b0;
  bit              ba_det_swapped = 1'b0;
  logic [15:0]     ab_swap_det_therm;
  logic            ab_swap_det_rail_high;
  logic            ab_swap_rx_clk;
  logic [7:0][1:0] ab_swap_rx_q;
  logic [1:0]      ab_swap_edge_q;
  logic [15:0]     ba_swap_det_therm;
  logic            ba_swap_det_rail_high;
  logic            ba_swap_rx_clk;
  logic [7:0][1:0] ba_swap_rx_q;
  logic [1:0]      ba_swap_edge_q;

  if (SWAP_CORNER >= 0) begin : swap
    logic tx_clk_ab;
    logic tx_clk_ba;

    link_model #(.TX_CORNER(SWAP_CORNER), .RX_CORNER(SWAP_CORNER), .SEED(11)) ab (
      .pll_clk(pll_a), .ser_rst_n(rst_a), .tx_clk(tx_clk_ab), .ser_d(a_ser_d), .up_code(a_up_code), .down_code(a_down_code),
      .tx_en(a_tx_en), .mux_en(a_mux_en), .det_start(a_det_start), .det_therm(ab_swap_det_therm),
      .det_rail_high(ab_swap_det_rail_high),
      .cal(b_cal), .trim(b_trim), .rx_skew(b_rx_skew), .rx_clk(ab_swap_rx_clk), .rx_q(ab_swap_rx_q),
      .edge_trim(b_edge_trim), .edge_q(ab_swap_edge_q)
    );

    link_model #(.TX_CORNER(SWAP_CORNER), .RX_CORNER(SWAP_CORNER), .SEED(23)) ba (
      .pll_clk(pll_b), .ser_rst_n(rst_b), .tx_clk(tx_clk_ba), .ser_d(b_ser_d), .up_code(b_up_code), .down_code(b_down_code),
      .tx_en(b_tx_en), .mux_en(b_mux_en), .det_start(b_det_start), .det_therm(ba_swap_det_therm),
      .det_rail_high(ba_swap_det_rail_high),
      .cal(a_cal), .trim(a_trim), .rx_skew(a_rx_skew), .rx_clk(ba_swap_rx_clk), .rx_q(ba_swap_rx_q),
      .edge_trim(a_edge_trim), .edge_q(ba_swap_edge_q)
    );

    initial
      if ($test$plusargs("nominal_slicers")) begin
        ab.offset_sigma_mv = 0.0;
        ba.offset_sigma_mv = 0.0;
      end
  end else begin : no_swap
    assign ab_swap_det_therm = '0;
    assign ab_swap_det_rail_high = 1'b0;
    assign ab_swap_rx_clk    = 1'b0;
    assign ab_swap_rx_q      = '0;
    assign ab_swap_edge_q    = '0;
    assign ba_swap_det_therm = '0;
    assign ba_swap_det_rail_high = 1'b0;
    assign ba_swap_rx_clk    = 1'b0;
    assign ba_swap_rx_q      = '0;
    assign ba_swap_edge_q    = '0;
  end

  assign a_det_therm = ab_det_swapped ? ab_swap_det_therm : ab_det_therm;
  assign a_det_rail_high = ab_det_swapped ? ab_swap_det_rail_high : ab_det_rail_high;
  assign b_rx_clk    = ab_rx_swapped ? ab_swap_rx_clk : ab_rx_clk;
  assign b_rx_q      = ab_rx_swapped ? ab_swap_rx_q : ab_rx_q;
  assign b_rx_edge_q = ab_rx_swapped ? ab_swap_edge_q : ab_edge_q;
  assign b_det_therm = ba_det_swapped ? ba_swap_det_therm : ba_det_therm;
  assign b_det_rail_high = ba_det_swapped ? ba_swap_det_rail_high : ba_det_rail_high;
  assign a_rx_clk    = ba_rx_swapped ? ba_swap_rx_clk : ba_rx_clk;
  assign a_rx_q      = ba_rx_swapped ? ba_swap_rx_q : ba_rx_q;
  assign a_rx_edge_q = ba_rx_swapped ? ba_swap_edge_q : ba_edge_q;

  // Each receiver is handed over 1 ps after the later rising edge of its two clocks, with both high and both
  // captures holding the same decisions, so that the deserialiser sees no runt and no extra edge. A detector
  // and its rail comparator are handed over while det_start is low and both pairs read the same.
  task automatic swap_ab();
    while (ab_rx_clk !== 1'b1 || ab_swap_rx_clk !== 1'b1) @(ab_rx_clk or ab_swap_rx_clk);
    #1;
    ab_rx_swapped = 1'b1;
    while (a_det_start !== 1'b0 || ab_det_therm !== ab_swap_det_therm ||
           ab_det_rail_high !== ab_swap_det_rail_high)
      @(a_det_start or ab_det_therm or ab_swap_det_therm or ab_det_rail_high or
        ab_swap_det_rail_high);
    ab_det_swapped = 1'b1;
  endtask

  task automatic swap_ba();
    while (ba_rx_clk !== 1'b1 || ba_swap_rx_clk !== 1'b1) @(ba_rx_clk or ba_swap_rx_clk);
    #1;
    ba_rx_swapped = 1'b1;
    while (b_det_start !== 1'b0 || ba_det_therm !== ba_swap_det_therm ||
           ba_det_rail_high !== ba_swap_det_rail_high)
      @(b_det_start or ba_det_therm or ba_swap_det_therm or ba_det_rail_high or
        ba_swap_det_rail_high);
    ba_det_swapped = 1'b1;
  endtask

  // NOMINAL SLICERS
  // With +nominal_slicers every slicer sits at its corner's own offset, without the random draw.
  bit nominal_slicers = 1'b0;

  initial
    if ($test$plusargs("nominal_slicers")) begin
      nominal_slicers = 1'b1;
      ab.offset_sigma_mv = 0.0;
      ba.offset_sigma_mv = 0.0;
    end

  // CASE RESULT
  string case_name = "unknown";
  string first_failure = "";
  realtime first_failure_at = 0;
  int    failures = 0;
  bit    finished = 1'b0;
  int    fails_allowed_a = 0;           // entries into FAIL that the case expects
  int    fails_allowed_b = 0;
  real   limit_us = 0.0;

  function automatic void failed(input string message);
    failures++;
    if (failures <= 20) $display("check failed: at %0t ps: %s", $time, message);
    if (first_failure == "") first_failure_at = $realtime;
    if (first_failure == "") $sformat(first_failure, "at %0.1f us: %s", $realtime / 1.0e6, message);
  endfunction

  function automatic int total_failures();
    return failures + die_a.failures + die_b.failures + die_a.core.errors + die_b.core.errors
           + die_a.core.unknown + die_b.core.unknown + die_a.apb.errors + die_b.apb.errors;
  endfunction

  // The earliest failed check leads, and the bench's own follows a die's, because a time limit carries
  // where the dies were held.
  function automatic string failure_reason();
    string   die_first;
    realtime die_at;
    die_first = "";
    if (die_a.first_failure != "" && (die_b.first_failure == "" || die_a.first_failure_at <= die_b.first_failure_at)) begin
      die_first = die_a.first_failure;
      die_at = die_a.first_failure_at;
    end else if (die_b.first_failure != "") begin
      die_first = die_b.first_failure;
      die_at = die_b.first_failure_at;
    end
    if (first_failure != "" && die_first != "")
      return (die_at <= first_failure_at) ? {die_first, "; ", first_failure} : {first_failure, "; ", die_first};
    if (first_failure != "") return first_failure;
    if (die_first != "") return die_first;
    if (die_a.core.first_error != "") return {"die A received ", die_a.core.first_error};
    if (die_b.core.first_error != "") return {"die B received ", die_b.core.first_error};
    if (die_a.core.unknown + die_b.core.unknown != 0) return "rx_valid unknown";
    if (die_a.apb.errors + die_b.apb.errors != 0) return "APB transfer answered with pslverr";
    return "";
  endfunction

  task automatic finish_case(input bit reached, input string reason);
    int    count;
    string why;
    string verdict;
    if (finished) return;
    finished = 1'b1;
    count = total_failures();
    if (!reached && count == 0) count = 1;
    why = reason;
    if (count != 0 && failure_reason() != "") why = failure_reason();
    $display("words die=A checked=%0d skipped=%0d die=B checked=%0d skipped=%0d", die_a.core.checked,
             die_a.core.skipped, die_b.core.checked, die_b.core.skipped);
    $display("lanes die=A ready=%0d bit_errors=%0d pin_errors=%s", die_a.rx_ready === 1'b1,
             die_a.core.bit_errors, die_a.core.pin_text());
    $display("lanes die=B ready=%0d bit_errors=%0d pin_errors=%s", die_b.rx_ready === 1'b1,
             die_b.core.bit_errors, die_b.core.pin_text());
    if (count == 0) verdict = "PASS";
    else verdict = "FAIL";
    $display("case %s %s failures=%0d bits=%0d : %s", case_name, verdict, count,
             die_a.core.bits + die_b.core.bits, why);
    if (die_a.trace != 0) $fclose(die_a.trace);
    $finish;
  endtask

  // A case calls this where nothing after a failed check can pass.
  task automatic stop_if_failed();
    if (total_failures() != 0) finish_case(1'b0, "a check failed");
  endtask

  // WATCHDOG
  // The message carries both dies' states, which tell where a case that runs out of time was held.
  initial begin
    wait (limit_us > 0.0);
    #(limit_us * 1.0e6);
    failed($sformatf("simulated time limit of %0.0f us reached; %s, FAIL at %s; %s, FAIL at %s", limit_us,
                     die_a.state_text(), die_a.fail_times(1'b0), die_b.state_text(), die_b.fail_times(1'b0)));
    finish_case(1'b0, "simulated time limit");
  end

  // An unexpected FAIL ends the case at once, because nothing after it can pass.
  always @(posedge pclk_a) begin
    if (die_a.fails > fails_allowed_a) begin
      failed($sformatf("die A RX entered FAIL with cause %0d", die_a.fail_cause_seen));
      finish_case(1'b0, "unexpected FAIL");
    end
    if (die_b.fails > fails_allowed_b) begin
      failed($sformatf("die B RX entered FAIL with cause %0d", die_b.fail_cause_seen));
      finish_case(1'b0, "unexpected FAIL");
    end
  end

  // BRING-UP
  // With scan_words given, the scan and the training frames are shortened to keep the bench fast; the
  // cases that sleep and wake keep the default wake_frames.
  int wake_frames_set = FAST_WAKE;
  int scan_words_b_set = 0;               // die B's own scan words, where they differ from die A's
  int min_width_set = -1;                 // SCAN min_width of both dies, where the case sets it

  function automatic logic [31:0] scan_value(input logic [31:0] value, input int words);
    return {value[31:15], (min_width_set >= 0) ? 7'(min_width_set) : value[14:8], 8'(words)};
  endfunction

  task automatic configure_a(input int words);
    logic [31:0] value;
    die_a.apb.read(SCAN, value);
    die_a.apb.write(SCAN, scan_value(value, words));
    die_a.apb.read(CONTROL, value);
    if (wake_frames_set > 0) die_a.apb.write(CONTROL, {value[31:16], 8'(wake_frames_set), value[7:0]});
  endtask

  task automatic configure_b(input int words);
    logic [31:0] value;
    die_b.apb.read(SCAN, value);
    die_b.apb.write(SCAN, scan_value(value, words));
    die_b.apb.read(CONTROL, value);
    if (wake_frames_set > 0) die_b.apb.write(CONTROL, {value[31:16], 8'(wake_frames_set), value[7:0]});
  endtask

  // Times in us; a clock start of NEVER leaves that PLL off. The forked processes outlive the task, so
  // they read static copies of its arguments.
  real a_release_us;
  real b_release_us;
  real a_clock_us;
  real b_clock_us;
  int  scan_words_set;

  task automatic bring_up(input real a_release, input real b_release, input real a_clock, input real b_clock,
                          input int scan_words);
    a_release_us   = a_release;
    b_release_us   = b_release;
    a_clock_us     = a_clock;
    b_clock_us     = b_clock;
    scan_words_set = scan_words;
    die_a.core.enable = 1'b1;
    die_b.core.enable = 1'b1;
    start_dies();
  endtask

  task start_dies();
    fork
      begin #100_000; preset_a = 1'b1; if (scan_words_set > 0) configure_a(scan_words_set); end
      begin
        #100_000;
        preset_b = 1'b1;
        if (scan_words_b_set > 0) configure_b(scan_words_b_set);
        else if (scan_words_set > 0) configure_b(scan_words_set);
      end
      begin #(a_release_us * 1.0e6); rst_a = 1'b1; end
      begin #(b_release_us * 1.0e6); rst_b = 1'b1; end
      if (a_clock_us >= 0.0) begin #(a_clock_us * 1.0e6); pll_a_on = 1'b1; end
      if (b_clock_us >= 0.0) begin #(b_clock_us * 1.0e6); pll_b_on = 1'b1; end
    join_none
  endtask

  function automatic bit link_up();
    return die_a.rx_ready === 1'b1 && die_b.rx_ready === 1'b1 &&
           die_a.ctrl.tx_state == TX_MISSION && die_b.ctrl.tx_state == TX_MISSION;
  endfunction

  bit chosen_shown = 1'b0;

  task automatic wait_up();
    while (!link_up()) @(posedge pclk_a);
    if (!chosen_shown) show_chosen();
  endtask

  task automatic wait_words(input int words);
    int a_target;
    int b_target;
    a_target = die_a.core.checked + words;
    b_target = die_b.core.checked + words;
    while (die_a.core.checked < a_target || die_b.core.checked < b_target) @(posedge pclk_a);
  endtask

  function automatic string up_times();
    return $sformatf("READY at %0.1f us (A) and %0.1f us (B)", die_a.ready_time / 1.0e6,
                     die_b.ready_time / 1.0e6);
  endfunction

  task automatic show_chosen();
    chosen_shown = 1'b1;
    $display("chosen %s", die_a.chosen());
    $display("chosen %s", die_b.chosen());
  endtask

  // REGISTER READOUT
  task automatic show_registers_a();
    logic [31:0] status;
    logic [31:0] code;
    logic [31:0] skew;
    logic [31:0] trims [4];
    die_a.apb.read(STATUS, status);
    die_a.apb.read(CODE, code);
    die_a.apb.read(SKEW, skew);
    for (int r = 0; r < 4; r++) die_a.apb.read(TRIM0 + 8'(4 * r), trims[r]);
    die_a.read_track();
    $display("registers die=A status=%h code=%h skew=%h trim=%h,%h,%h,%h track=%h edge_trim=%0d,%0d", status, code,
             skew, trims[0], trims[1], trims[2], trims[3], die_a.track_word,
             die_a.signed_trim(a_edge_trim[0]), die_a.signed_trim(a_edge_trim[1]));
  endtask

  task automatic show_registers_b();
    logic [31:0] status;
    logic [31:0] code;
    logic [31:0] skew;
    logic [31:0] trims [4];
    die_b.apb.read(STATUS, status);
    die_b.apb.read(CODE, code);
    die_b.apb.read(SKEW, skew);
    for (int r = 0; r < 4; r++) die_b.apb.read(TRIM0 + 8'(4 * r), trims[r]);
    die_b.read_track();
    $display("registers die=B status=%h code=%h skew=%h trim=%h,%h,%h,%h track=%h edge_trim=%0d,%0d", status, code,
             skew, trims[0], trims[1], trims[2], trims[3], die_b.track_word,
             die_b.signed_trim(b_edge_trim[0]), die_b.signed_trim(b_edge_trim[1]));
  endtask

  // REGISTERS AGAINST THE CONTROLLER
  task automatic check_registers_a();
    logic [31:0] value;
    die_a.apb.read(STATUS, value);
    if (value[2:0] != die_a.ctrl.rx_state || value[12] != die_a.rx_ready || value[10:8] != die_a.ctrl.tx_state)
      failed($sformatf("die A STATUS reads %h", value));
    die_a.apb.read(CODE, value);
    if (value[3:0] != a_up_code || value[7:4] != a_down_code || value[12:8] != die_a.ctrl.det_count ||
        value[13] != die_a.ctrl.det_rail || value[31:14] != 18'd0)
      failed($sformatf("die A CODE reads %h against codes %0d/%0d", value, a_up_code, a_down_code));
    die_a.apb.read(SKEW, value);
    if (value[6:0] != a_rx_skew) failed($sformatf("die A SKEW reads %h against rx_skew %0d", value, a_rx_skew));
    for (int r = 0; r < 4; r++) begin
      die_a.apb.read(TRIM0 + 8'(4 * r), value);
      for (int k = 0; k < 4; k++)
        if (value[8*k +: 6] != a_trim[4*r + k])
          failed($sformatf("die A TRIM%0d field %0d reads %0d against %0d", r, k, value[8*k +: 6],
                           a_trim[4*r + k]));
    end
  endtask

  task automatic check_registers_b();
    logic [31:0] value;
    die_b.apb.read(STATUS, value);
    if (value[2:0] != die_b.ctrl.rx_state || value[12] != die_b.rx_ready || value[10:8] != die_b.ctrl.tx_state)
      failed($sformatf("die B STATUS reads %h", value));
    die_b.apb.read(CODE, value);
    if (value[3:0] != b_up_code || value[7:4] != b_down_code || value[12:8] != die_b.ctrl.det_count ||
        value[13] != die_b.ctrl.det_rail || value[31:14] != 18'd0)
      failed($sformatf("die B CODE reads %h against codes %0d/%0d", value, b_up_code, b_down_code));
    die_b.apb.read(SKEW, value);
    if (value[6:0] != b_rx_skew) failed($sformatf("die B SKEW reads %h against rx_skew %0d", value, b_rx_skew));
    for (int r = 0; r < 4; r++) begin
      die_b.apb.read(TRIM0 + 8'(4 * r), value);
      for (int k = 0; k < 4; k++)
        if (value[8*k +: 6] != b_trim[4*r + k])
          failed($sformatf("die B TRIM%0d field %0d reads %0d against %0d", r, k, value[8*k +: 6],
                           b_trim[4*r + k]));
    end
  endtask

  task automatic set_sleep_a(input bit sleep);
    logic [31:0] value;
    die_a.apb.read(CONTROL, value);
    value[2] = sleep;
    die_a.apb.write(CONTROL, value);
  endtask

  task automatic set_sleep_b(input bit sleep);
    logic [31:0] value;
    die_b.apb.read(CONTROL, value);
    value[2] = sleep;
    die_b.apb.write(CONTROL, value);
  endtask

  // CASES
  `include "bsl_link_cases.svh"

  initial begin
    string trace_path;
    int    offset;
    int    long_words;
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("case unknown FAIL failures=1 bits=0 : no +case= given");
      $finish;
    end
    if ($value$plusargs("trace=%s", trace_path)) begin
      die_a.trace = $fopen(trace_path, "w");
      die_b.trace = die_a.trace;
      $fdisplay(die_a.trace, "time_ns,die,signal,value,extra");
    end
    if (!$value$plusargs("offset=%d", offset)) offset = 0;
    if (!$value$plusargs("long_words=%d", long_words)) long_words = 4096;

    if      (case_name == "from_reset")     case_from_reset();
    else if (case_name == "word_order")     case_word_order();
    else if (case_name == "start_word")     case_start_word();
    else if (case_name == "ready_in_frame") case_ready_in_frame();
    else if (case_name == "clock_late")     case_clock_late();
    else if (case_name == "reset_rx_late")  case_reset_rx_late();
    else if (case_name == "reset_rx_early") case_reset_rx_early();
    else if (case_name == "late_ready")     case_late_ready();
    else if (case_name == "no_clock")       case_no_clock();
    else if (case_name == "sleep_wake")     case_sleep_wake();
    else if (case_name == "one_asleep")     case_one_asleep();
    else if (case_name == "detector_sweep") case_detector_sweep();
    else if (case_name == "random_reads")   case_random_reads();
    else if (case_name == "rails_apart")    case_rails_apart();
    else if (case_name == "rail_cross")     case_rail_cross();
    else if (case_name == "clock_offset")   case_clock_offset(offset);
    else if (case_name == "corners")        case_corners();
    else if (case_name == "temp_swing")     case_temp_swing();
    else if (case_name == "rail_step")      case_rail_step();
    else if (case_name == "overrange")      case_overrange();
    else if (case_name == "long_run")       case_long_run(long_words);
    else if (case_name == "scan_cold")      case_scan_cold();
    else if (case_name == "clock_stall")    case_clock_stall();
    else if (case_name == "stall_asleep")   case_stall_asleep();
    else if (case_name == "die_reset")      case_die_reset();
    else if (case_name == "narrow_eye")     case_narrow_eye();
    else if (case_name == "rail_drift")     case_rail_drift();
    else if (case_name == "temp_drift")     case_temp_drift();
    else if (case_name == "drift_worst")    case_drift_worst();
    else if (case_name == "drift")          case_drift();
    else begin
      $display("case %s FAIL failures=1 bits=0 : no such case", case_name);
      $finish;
    end
  end

endmodule

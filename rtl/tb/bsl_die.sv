// One die of the logic bench: the controller, its core, an APB master and the die's own checks.
`timescale 1ps/1fs
module bsl_die
  import bsl_pkg::*;
#(
  parameter int DIE = 0,
  parameter int FAR = 1
) (
  input  logic                pclk,
  input  logic                rst_n,
  input  logic                preset_n,

  // TX SIDE OF THE MODEL
  input  logic                tx_clk,
  output logic [7:0][7:0]     ser_d,
  output logic [3:0]          seg_code,
  output logic                tx_en,
  output logic                mux_en,
  output logic                det_start,
  input  logic [15:0]         det_therm,

  // RX SIDE OF THE MODEL
  input  logic                rx_clk,
  input  logic [7:0][1:0]     rx_q,
  output logic [15:0]         cal,
  output logic [15:0][5:0]    trim,
  output logic [6:0]          rx_skew
);

  string name = "A";
  initial if (DIE != 0) name = "B";

  // CONTROLLER
  logic                tx_wclk;
  logic                tx_enable;
  logic [7:0][15:0]    tx_data;
  logic                tx_ready;
  logic                core_go = 1'b0;
  logic                rx_wclk;
  logic [7:0][15:0]    rx_data;
  logic                rx_valid;
  logic [24:0]         rx_skew_lines;
  logic                rx_ready;
  logic                link_fail;
  logic [7:0]          paddr;
  logic                psel;
  logic                penable;
  logic                pwrite;
  logic [31:0]         pwdata;
  logic [31:0]         prdata;
  logic                pready;
  logic                pslverr;

  bsl_ctrl ctrl (
    .rst_n, .tx_clk, .tx_wclk, .tx_enable, .tx_data, .tx_ready, .tx_go(core_go), .ser_d, .det_start,
    .det_therm, .seg_code, .tx_en, .mux_en, .rx_clk, .rx_q, .rx_wclk, .rx_data, .rx_valid, .cal, .trim,
    .rx_skew, .rx_skew_lines, .rx_ready, .link_fail, .pclk, .preset_n, .paddr, .psel, .penable, .pwrite,
    .pwdata, .prdata, .pready, .pslverr
  );

  bsl_core #(.DIE(DIE), .FAR(FAR)) core (
    .tx_clk, .tx_wclk, .tx_ready, .tx_enable, .tx_data, .rx_clk, .rx_wclk, .rx_valid, .rx_data
  );

  apb_master apb (
    .pclk, .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready, .pslverr
  );

  // FAILURES
  int    failures = 0;
  string first_failure = "";

  function automatic void failed(input string message);
    failures++;
    if (failures <= 20) $display("check failed: die %s at %0t ps: %s", name, $time, message);
    if (first_failure == "") $sformat(first_failure, "die %s at %0.1f us: %s", name, $realtime / 1.0e6,
                                      message);
  endfunction

  // SEGMENT CODE
  // Every change only adds units or only removes them, which is make-before-break, and the code is never 0.
  logic [3:0] code_last = 4'd15;
  int         code_changes = 0;

  always @(negedge tx_clk) begin
    if (rst_n === 1'b1) begin
      if ((^seg_code) === 1'bx) failed("seg_code unknown");
      else begin
        if (seg_code == 4'd0) failed("seg_code is 0");
        if (seg_code != code_last) begin
          code_changes++;
          if ((seg_code & ~code_last) != 4'd0 && (code_last & ~seg_code) != 4'd0)
            failed($sformatf("seg_code %0d to %0d in one tx_clk cycle", code_last, seg_code));
        end
        code_last = seg_code;
      end
    end
  end

  // SKEW STEPS
  logic [6:0] skew_last = 7'd0;
  bit         skew_known = 1'b0;
  int         skew_moves = 0;

  always @(rx_skew) begin
    if ((^rx_skew) !== 1'bx) begin
      if (skew_known && rx_skew != skew_last) begin
        skew_moves++;
        if (rx_skew != skew_last + 7'd1 && rx_skew + 7'd1 != skew_last)
          failed($sformatf("rx_skew moved from %0d to %0d in one step", skew_last, rx_skew));
        if (rx_skew > 7'(SKEW_TOP)) failed($sformatf("rx_skew %0d beyond %0d", rx_skew, SKEW_TOP));
      end
      skew_last  = rx_skew;
      skew_known = 1'b1;
    end
  end

  // TX_READY ONLY IN MISSION
  logic [2:0] tx_state_seen;
  int         mission_words = 0;

  always @(negedge tx_clk) tx_state_seen <= ctrl.tx_state;

  always @(posedge tx_wclk)
    if (core.ready_seen === 1'b1 && tx_state_seen != TX_MISSION)
      failed($sformatf("tx_ready high in tx_state %0d", tx_state_seen));

  // RX_VALID ONLY IN READY
  always @(posedge rx_wclk)
    if (core.valid_seen === 1'b1 && ctrl.rx_state != RX_READY && ctrl.rx_state != RX_PAUSE)
      failed($sformatf("rx_valid high in rx_state %0d", ctrl.rx_state));

  // EVENTS
  realtime ready_time = 0;                // first READY, in ps
  realtime mission_time = 0;
  realtime far_ready_time = 0;
  realtime fail_time = 0;
  logic [2:0] fail_cause_seen = CAUSE_NONE;
  int      fails = 0;

  always @(posedge rx_ready) if (ready_time == 0) ready_time = $realtime;
  always @(posedge ctrl.far_ready) if (far_ready_time == 0) far_ready_time = $realtime;
  always @(ctrl.tx_state) if (ctrl.tx_state == TX_MISSION && mission_time == 0) mission_time = $realtime;

  always @(posedge link_fail) begin
    #1;
    fails++;
    fail_time = $realtime;
    fail_cause_seen = ctrl.fail_cause;
    $display("fail die=%s cause=%0d at %0.2f us", name, ctrl.fail_cause, $realtime / 1.0e6);
  end

  // SCAN
  bit print_scan = 1'b0;
  int trace = 0;                          // trace file, shared by both dies
  int scan_errors [0:SKEW_TOP];
  int scan_settings = 0;

  initial for (int k = 0; k <= SKEW_TOP; k++) scan_errors[k] = -1;

  always @(posedge ctrl.rx.scan.setting_done) begin
    #1;
    scan_settings++;
    scan_errors[ctrl.rx.scan.last_setting] = int'(ctrl.rx.scan.last_errors);
    if (print_scan)
      $display("scan die=%s setting=%0d errors=%0d", name, ctrl.rx.scan.last_setting, ctrl.rx.scan.last_errors);
    if (trace != 0)
      $fdisplay(trace, "%0.3f,%s,scan_errors,%0d,%0d", $realtime / 1.0e3, name, ctrl.rx.scan.last_setting,
                ctrl.rx.scan.last_errors);
  end

  // TRACE

  always @(ctrl.rx_state) begin
    $display("state die=%s rx_state=%0d at %0.2f us", name, ctrl.rx_state, $realtime / 1.0e6);
    if (trace != 0) $fdisplay(trace, "%0.3f,%s,rx_state,%0d", $realtime / 1.0e3, name, ctrl.rx_state);
  end
  always @(ctrl.tx_state) begin
    $display("state die=%s tx_state=%0d at %0.2f us", name, ctrl.tx_state, $realtime / 1.0e6);
    if (trace != 0) $fdisplay(trace, "%0.3f,%s,tx_state,%0d", $realtime / 1.0e3, name, ctrl.tx_state);
  end
  always @(seg_code) if (trace != 0)
    $fdisplay(trace, "%0.3f,%s,seg_code,%0d", $realtime / 1.0e3, name, seg_code);
  always @(rx_skew) if (trace != 0)
    $fdisplay(trace, "%0.3f,%s,rx_skew,%0d", $realtime / 1.0e3, name, rx_skew);
  always @(trim) if (trace != 0)
    for (int s = 0; s < 16; s++) begin
      logic [5:0] setting;
      setting = trim[s];
      $fdisplay(trace, "%0.3f,%s,trim%0d,%0d", $realtime / 1.0e3, name, s,
                setting[5] ? int'(setting[4:0]) : -int'(setting[4:0]));
    end

  // CHOSEN SETTING
  function automatic string chosen();
    int    start;
    int    width;
    string end_note;
    start = int'(ctrl.rx.scan.range_start);
    width = int'(ctrl.rx.scan.range_width);
    end_note = "";
    if (start == 0 || start + width - 1 >= SKEW_TOP) end_note = " at an end";
    return $sformatf("die %s rx_skew %0d range %0d to %0d%s", name, rx_skew, start, start + width - 1, end_note);
  endfunction

endmodule

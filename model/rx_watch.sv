`timescale 1ps/1fs

// Prints each slicer's scan errors and the slips that ALIGN took, on +watch_rx, for the model bench.
module rx_watch (
  input logic             setting_done,
  input logic [6:0]       last_setting,
  input logic [15:0]      last_errors_even,
  input logic [15:0]      last_errors_odd,
  input logic             aligned,
  input logic [7:0][3:0]  slip,
  input logic [7:0][1:0]  word_delay
);

  bit    enabled = 1'b0;
  string where;

  initial begin
    enabled = $test$plusargs("watch_rx");
    where   = $sformatf("%m");
  end

  // SCAN
  always @(posedge setting_done) begin
    #1;
    if (enabled)
      $display("slicer_scan at=%s setting=%0d even=%0d odd=%0d", where, last_setting, last_errors_even,
               last_errors_odd);
  end

  // ALIGN
  always @(posedge aligned) begin
    string slips;
    string delays;
    #1;
    if (enabled) begin
      slips  = $sformatf("%0d", slip[0]);
      delays = $sformatf("%0d", word_delay[0]);
      for (int pin = 1; pin < 8; pin++) begin
        slips  = {slips, $sformatf(",%0d", slip[pin])};
        delays = {delays, $sformatf(",%0d", word_delay[pin])};
      end
      $display("align at=%s slips=%s word_delays=%s", where, slips, delays);
    end
  end

endmodule

// Icarus has no bind, and only the Verilator build of the logic bench prints these lines.
`ifdef VERILATOR
bind bsl_rx rx_watch watch (
  .setting_done(setting_done), .last_setting(last_setting),
  .last_errors_even(last_errors_even), .last_errors_odd(last_errors_odd), .aligned(aligned_w), .slip(slip),
  .word_delay(word_delay)
);
`endif

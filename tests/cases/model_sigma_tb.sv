// Slicer offset sigma of the link model set at time 0, then changed, read through the slicers' decisions.
`timescale 1ps/1fs
module model_sigma_tb;

  localparam int CORNER = 0;

  logic             pll_clk = 1'b0;
  logic             ser_rst_n = 1'b0;
  logic             tx_clk;
  logic [7:0][7:0]  ser_d = '0;
  logic [3:0]       up_code = 4'd15;
  logic [3:0]       down_code = 4'd15;
  logic             tx_en = 1'b0;
  logic             mux_en = 1'b0;
  logic             det_start = 1'b0;
  logic [15:0]      det_therm;
  logic             det_rail_high;
  logic [15:0]      cal = 16'hFFFF;
  logic [15:0][5:0] trim = '0;
  logic [6:0]       rx_skew = '0;
  logic             rx_clk;
  logic [7:0][1:0]  rx_q;
  logic [1:0][5:0]  edge_trim = '0;
  logic [1:0]       edge_q;

  always #500 pll_clk = ~pll_clk;

  link_model #(.TX_CORNER(CORNER), .RX_CORNER(CORNER), .SEED(3)) dut (.*);

  initial begin
    dut.offset_sigma_mv = 0.0;
    dut.noise_mv        = 0.0;
    dut.jitter_ps       = 0.0;
  end

  // Each slicer's input is tied to vref, so it decides 1 exactly when its threshold is below zero. The injection
  // places every expected threshold 0.2 mV above zero for the even slicers and 0.2 mV below it for the odd ones.
  task automatic place(input real sigma_mv);
    real expected;
    for (int pin = 0; pin < 8; pin++) begin
      expected = rnm_params::slicer_offset_mv(CORNER) + sigma_mv * dut.even.unit[pin];
      dut.offset_inject_mv[2 * pin] = 0.2 - expected;
      expected = rnm_params::slicer_offset_mv(CORNER) + sigma_mv * dut.odd.unit[pin];
      dut.offset_inject_mv[2 * pin + 1] = -0.2 - expected;
    end
  endtask

  task automatic report(input string name);
    repeat (6) @(posedge rx_clk);
    $display("%s even=%02h odd=%02h", name, dut.even_q, dut.odd_q);
  endtask

  initial begin
    #20000 ser_rst_n = 1'b1;
    tx_en  = 1'b1;
    mux_en = 1'b1;
    repeat (4) @(posedge tx_clk);

    place(0.0);
    report("sigma0");
    dut.offset_sigma_mv = 12.0;
    report("sigma12_placed0");
    place(12.0);
    report("sigma12");
    place(6.0);
    report("sigma12_placed6");
    dut.offset_sigma_mv = 24.0;
    place(24.0);
    report("sigma24");
    $display("done");
    $finish;
  end

endmodule

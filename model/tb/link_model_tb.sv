`timescale 1ps/1fs
`include "params.svh"

// Known-answer checks of the real-number models at the typical corner.
module link_model_tb;

  localparam int CORNER = 0;
  localparam int PIN    = 3;

  int failures = 0;

  task automatic check(input string what, input real got, input real expected, input real tolerance);
    if (got > expected + tolerance || got < expected - tolerance) begin
      $display("FAIL %s: %0.4f, expected %0.4f within %0.4f", what, got, expected, tolerance);
      failures++;
    end else begin
      $display("ok   %s: %0.4f", what, got);
    end
  endtask

  // LINK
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
  logic [15:0]      cal = '0;
  logic [15:0][5:0] trim = '0;
  logic [6:0]       rx_skew = '0;
  logic             rx_clk;
  logic [7:0][1:0]  rx_q;
  logic [1:0][5:0]  edge_trim = '0;
  logic [1:0]       edge_q;

  always #500 pll_clk = ~pll_clk;

  link_model #(.TX_CORNER(CORNER), .RX_CORNER(CORNER), .SEED(3)) dut (.*);

  // STANDALONE SLICERS
  // The even bank, read at slicer 0.
  logic             slicer_clk = 1'b0;
  real              slicer_v_mv [8];
  real              slicer_inject_mv [16];
  logic [15:0][5:0] slicer_trims;
  logic [5:0]       slicer_trim = '0;
  logic             slicer_strobe;
  logic [7:0]       slicer_q;

  assign slicer_trims = {90'd0, slicer_trim};

  initial for (int k = 0; k < 16; k++) begin
    slicer_inject_mv[k] = 0.0;
    if (k < 8) slicer_v_mv[k] = 0.0;
  end

  rnm_slicer #(.RX_CORNER(CORNER), .SEED(11)) slicer (
    .clk(slicer_clk), .v_mv(slicer_v_mv), .vref_mv(200.0), .cal(16'h0000), .trim(slicer_trims),
    .inject_mv(slicer_inject_mv), .noise_mv(0.0), .sigma_mv(rnm_params::SLICER_SIGMA_MV), .strobe(slicer_strobe),
    .q(slicer_q)
  );

  task automatic decide(input real level_mv, output logic decision);
    slicer_v_mv[0] = level_mv;
    #500 slicer_clk = 1'b1;
    #500 slicer_clk = 1'b0;
    decision = slicer_q[0];
  endtask

  // Level at which the decision turns to 1, by bisection over +-150 mV about vref
  task automatic threshold(input logic [5:0] code, output real found_mv);
    real low, high, middle;
    logic decision;
    slicer_trim = code;
    low  = 50.0;
    high = 350.0;
    repeat (24) begin
      middle = (low + high) / 2;
      decide(middle, decision);
      if (decision) high = middle;
      else          low  = middle;
    end
    found_mv = (low + high) / 2 - 200.0;
  endtask

  // DETECTOR
  task automatic count_stages(input real scale, output int count);
    dut.det_scale = scale;
    @(posedge tx_clk) det_start <= 1'b1;
    repeat (2) @(posedge tx_clk);
    count = $countones(det_therm);
    @(posedge tx_clk) det_start <= 1'b0;
    repeat (2) @(posedge tx_clk);
  endtask

  // RAIL COMPARATOR
  task automatic rail_read(input real vdd_offset, input real vddq_offset, output logic high);
    dut.tx_vdd_offset_mv  = vdd_offset;
    dut.tx_vddq_offset_mv = vddq_offset;
    @(posedge tx_clk) det_start <= 1'b1;
    repeat (2) @(posedge tx_clk);
    high = det_rail_high;
    @(posedge tx_clk) det_start <= 1'b0;
    repeat (2) @(posedge tx_clk);
  endtask

  // RX CLOCK
  task automatic rising_edge_at(input logic [6:0] setting, output real when);
    rx_skew = setting;
    repeat (8) @(posedge rx_clk);
    @(posedge pll_clk);
    @(posedge rx_clk);
    when = $realtime;
  endtask

  function automatic real table_crossing(input int code, input real level_mv);
    real below, above;
    for (int index = 1; index < rnm_params::TABLE_SAMPLES; index++) begin
      below = rnm_params::own_rise_mv(CORNER, code, index - 1);
      above = rnm_params::own_rise_mv(CORNER, code, index);
      if (below < level_mv && above >= level_mv)
        return (index - 1 + (level_mv - below) / (above - below)) * rnm_params::TABLE_GRID_PS;
    end
    return -1.0;
  endfunction

  initial begin
    int   count;
    int   code;
    real  offset_mv, lower_mv, raised_mv;
    real  launch, half_time, level, swing;
    real  first_edge, later_edge;
    real  worst, error;
    int   seed;
    logic high;
    real  vddq_mv;

    dut.noise_mv  = 0.0;
    dut.jitter_ps = 0.0;

    // SLICER TRIM
    threshold(6'd0, offset_mv);
    threshold({1'b1, 5'd5}, lower_mv);
    threshold({1'b0, 5'd5}, raised_mv);
    check("slicer threshold lowered by pad-side trim 5 (mV)", offset_mv - lower_mv,
          rnm_params::trim_mv(CORNER, 1, 5), 0.01);
    check("slicer threshold raised by reference-side trim 5 (mV)", raised_mv - offset_mv,
          rnm_params::trim_mv(CORNER, 0, 5), 0.01);

    // DETECTOR COUNT
    #20000 ser_rst_n = 1'b1;
    repeat (4) @(posedge tx_clk);
    count_stages(1.0, count);
    check("detector count at det_scale 1.0", count, rnm_params::det_stages(CORNER), 0.0);
    count_stages(1.2, count);
    check("detector count at det_scale 1.2", count,
          $floor(500.0 / (1.2 * 500.0 / (rnm_params::det_stages(CORNER) + 0.5))), 0.0);

    // RAIL COMPARATOR
    // The set's VDDQ is a third of its VDD, so VDDQ trips 0.0475 of itself below its own level.
    vddq_mv = rnm_params::swing_mv(CORNER, rnm_params::table_code(CORNER, 15));
    check("set VDDQ (mV)", vddq_mv, 400.0, 1.0);
    rail_read(0.0, 0.0, high);
    check("rail_high at the set's rails", high, 1.0, 0.0);
    rail_read(60.0, -20.0, high);
    check("rail_high with VDD +60 mV and VDDQ -20 mV", high, 0.0, 0.0);
    rail_read(0.0, -0.0475 * vddq_mv + 0.5, high);
    check("rail_high 0.5 mV above the threshold", high, 1.0, 0.0);
    rail_read(0.0, -0.0475 * vddq_mv - 0.5, high);
    check("rail_high 0.5 mV below the threshold", high, 0.0, 0.0);
    rail_read(-60.0, -0.0475 * vddq_mv - 0.5, high);
    check("rail_high with VDD 60 mV low and VDDQ below its own threshold", high, 1.0, 0.0);
    rail_read(0.0, 0.0, high);

    // SINGLE STEP
    // One pin rises once, all others stay low, so its far end is the own rising table of the up code.
    up_code   = 4'd11;
    down_code = 4'd6;
    code = rnm_params::table_code(CORNER, 11);
    tx_en  = 1'b1;
    mux_en = 1'b1;
    repeat (4) @(posedge tx_clk);
    @(posedge tx_clk) ser_d[PIN] <= 8'hFF;
    wait (dut.drivers[PIN].edges == 1);
    launch = dut.drivers[PIN].edge_time;
    check("code of a rising transition", dut.drivers[PIN].edge_code, 11.0, 0.0);
    #4500;
    for (int index = 0; index < 120; index += 20) begin
      level = dut.channel.far_mv(PIN, launch + index * rnm_params::TABLE_GRID_PS);
      check($sformatf("far-end level %0d ps after the step (mV)", $rtoi(index * rnm_params::TABLE_GRID_PS)),
            level, rnm_params::own_rise_mv(CORNER, code, index), 1e-6);
    end
    swing = rnm_params::swing_mv(CORNER, code);
    half_time = -1.0;
    for (real age = 0.0; age < 4000.0; age += 0.05)
      if (half_time < 0.0 && dut.channel.far_mv(PIN, launch + age) >= swing / 2) half_time = age;
    check("far-end 50 percent time (ps)", half_time, table_crossing(code, swing / 2), 0.1);
    @(posedge tx_clk) ser_d[PIN] <= 8'h00;
    wait (dut.drivers[PIN].edges == 2);
    check("code of a falling transition", dut.drivers[PIN].edge_code, 6.0, 0.0);
    check("resistance low, the down code's (ohm)", dut.drivers[PIN].r_ohm,
          rnm_params::ron_ohm(CORNER, rnm_params::table_code(CORNER, 6)), 1e-6);
    check("fall time, the down code's (ps)", dut.drivers[PIN].fall_ps,
          rnm_params::edge_ps(CORNER, rnm_params::table_code(CORNER, 6)), 1e-6);
    check("rise time, the up code's (ps)", dut.drivers[PIN].rise_ps,
          rnm_params::edge_ps(CORNER, rnm_params::table_code(CORNER, 11)), 1e-6);

    // RING STORE AGAINST STEP BY STEP
    // Random words on every pin with a code change half way, so that rings break and mend.
    worst = 0.0;
    seed  = 5;
    for (int word = 0; word < 40; word++) begin
      @(posedge tx_clk);
      ser_d <= {$urandom(seed), $urandom(seed)};
      if (word == 20) begin
        up_code   <= 4'd9;
        down_code <= 4'd8;
      end
      repeat (8) begin
        #247.3;
        for (int pin = 0; pin < 8; pin++) begin
          error = dut.channel.far_mv(pin, $realtime) - dut.channel.far_exact_mv(pin, $realtime);
          if (error < 0.0) error = -error;
          if (error > worst) worst = error;
        end
      end
    end
    check("ring store against step by step, random words and a code change (mV)", worst, 0.0, 1.0e-6);
    up_code   = 4'd15;
    down_code = 4'd15;

    // RX CLOCK DELAY PER SETTING
    rising_edge_at(7'd0, first_edge);
    rising_edge_at(7'd10, later_edge);
    check("rx_clk delay for 10 settings, modulo the period (ps)",
          (later_edge - first_edge) - 1000.0 * $rtoi((later_edge - first_edge) / 1000.0),
          10 * rnm_params::clk_step_ps(CORNER) - 1000.0 * $rtoi(10 * rnm_params::clk_step_ps(CORNER) / 1000.0), 0.01);

    if (failures == 0) $display("PASS");
    else $display("FAILED %0d checks", failures);
    $finish;
  end

endmodule

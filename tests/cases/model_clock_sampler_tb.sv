// Clock pad ramp and one clock sampler of the model, with the flip found by bisection on the sampler's clock.
`timescale 1ps/1fs
module model_clock_sampler_tb;

  localparam int  CORNER = 0;
  localparam int  CODE   = 7;
  localparam real VREF   = 200.0;

  int failures = 0;

  task automatic check(input string what, input real got, input real expected, input real tolerance);
    if (got > expected + tolerance || got < expected - tolerance) begin
      $display("FAIL %s: %0.4f, expected %0.4f within %0.4f", what, got, expected, tolerance);
      failures++;
    end else begin
      $display("ok   %s: %0.4f", what, got);
    end
  endtask

  // PAD AND SAMPLER
  logic       clock_din = 1'b0;
  logic       sample_clk = 1'b0;
  logic [5:0] trim = '0;
  logic       strobe;
  logic       q;
  real        level_mv = 0.0;

  rnm_clock_pad #(.TX_CORNER(CORNER)) pad (.clock_din(clock_din), .driven(1'b1), .up(4'(CODE)), .down(4'(CODE)));

  rnm_edge_sampler #(.RX_CORNER(CORNER), .SEED(7)) sampler (
    .clk(sample_clk), .v_mv(level_mv), .vref_mv(VREF), .trim(trim), .noise_mv(0.0), .sigma_mv(0.0),
    .strobe(strobe), .q(q)
  );

  always @(strobe) level_mv = pad.level_mv($realtime + 0.01);

  // One clock_din edge to the given level, then the sampler's decision delta ps after the pad crossing.
  real pad_ps;
  real decision_ps;
  real to_q_ps;

  task automatic decide(input logic level, input real delta, output logic decision);
    #2000;
    clock_din = ~level;
    #2000;
    clock_din = level;
    #(pad_ps + delta - decision_ps);
    sample_clk = 1'b1;
    #(to_q_ps + 1.0);
    sample_clk = 1'b0;
    decision = q;
  endtask

  // Decision instant of the flip against the crossing, in ps. A rising crossing must decide 0 early and 1 late,
  // a falling one the other way.
  task automatic flip(input logic level, output real found);
    real  early;
    real  late;
    real  middle;
    logic decision;
    decide(level, -150.0, decision);
    if (decision !== ~level) begin
      $display("FAIL %s crossing decides %b well before it", level ? "rising" : "falling", decision);
      failures++;
    end
    decide(level, 150.0, decision);
    if (decision !== level) begin
      $display("FAIL %s crossing decides %b well after it", level ? "rising" : "falling", decision);
      failures++;
    end
    early = -150.0;
    late  = 150.0;
    repeat (24) begin
      middle = (early + late) / 2;
      decide(level, middle, decision);
      if (decision === level) late = middle;
      else early = middle;
    end
    found = (early + late) / 2;
  endtask

  initial begin
    real slope;
    real offset;
    real lowered;
    real rise;
    real fall;
    real rise_trimmed;
    real fall_trimmed;
    pad_ps      = rnm_params::clock_pad_ps(CORNER, CODE);
    decision_ps = rnm_params::decision_ps(CORNER);
    to_q_ps     = rnm_params::clk_to_q_ps(CORNER);
    slope       = 0.6 * rnm_params::swing_mv(CORNER, CODE) / rnm_params::edge_ps(CORNER, CODE);
    offset      = VREF + rnm_params::edge_offset_mv(CORNER) - rnm_params::swing_mv(CORNER, CODE) / 2;
    lowered     = rnm_params::edge_trim_mv(CORNER, 1, 5);

    // pad level on the ramp and clipped
    #100;
    clock_din = 1'b1;
    #(pad_ps + 20.0);
    check("pad 20 ps after a rising crossing, mV", pad.level_mv($realtime),
          rnm_params::swing_mv(CORNER, CODE) / 2 + 20.0 * slope, 0.01);
    check("pad 400 ps after a rising crossing, mV", pad.level_mv($realtime + 380.0),
          rnm_params::swing_mv(CORNER, CODE), 0.01);
    clock_din = 1'b0;
    #(pad_ps + 30.0);
    check("pad 30 ps after a falling crossing, mV", pad.level_mv($realtime),
          rnm_params::swing_mv(CORNER, CODE) / 2 - 30.0 * slope, 0.01);

    // flips untrimmed and with pad-side code 5, which lowers the threshold
    flip(1'b1, rise);
    flip(1'b0, fall);
    trim = 6'b100101;
    flip(1'b1, rise_trimmed);
    flip(1'b0, fall_trimmed);
    check("rising flip after the crossing, ps", rise, offset / slope, 0.05);
    check("falling flip after the crossing, ps", fall, -offset / slope, 0.05);
    check("pad-side trim 5 moves the rising flip, ps", rise_trimmed - rise, -lowered / slope, 0.05);
    check("pad-side trim 5 moves the falling flip, ps", fall_trimmed - fall, lowered / slope, 0.05);
    $display("slope %0.4f mV/ps, trim %0.4f mV", slope, lowered);
    if (failures == 0) $display("PASS");
    $finish;
  end

endmodule

`timescale 1ps/1fs
`include "params.svh"

// One direction of the link in real numbers: TX serialisers, detector and drivers, the channel, and the RX clock
// path, slicers and capture.
module link_model #(parameter int TX_CORNER = 0, parameter int RX_CORNER = 0, parameter int SEED = 1) (
  input  logic             pll_clk,
  input  logic             ser_rst_n,
  output logic             tx_clk,
  input  logic [7:0][7:0]  ser_d,
  input  logic [3:0]       up_code,
  input  logic [3:0]       down_code,
  input  logic             tx_en,
  input  logic             mux_en,
  input  logic             det_start,
  output logic [15:0]      det_therm,
  output logic             det_rail_high,
  input  logic [15:0]      cal,
  input  logic [15:0][5:0] trim,
  input  logic [6:0]       rx_skew,
  output logic             rx_clk,
  output logic [7:0][1:0]  rx_q,
  input  logic [1:0][5:0]  edge_trim,   // clock samplers, 0 even and 1 odd
  output logic [1:0]       edge_q
);

  // KNOBS
  real det_scale     = 1.0;
  real tx_temp_c     = rnm_params::temp_c(TX_CORNER);  // no TX figure moves with it; the detector does not see it
  real rx_temp_c     = rnm_params::temp_c(RX_CORNER);
  real rx_rail_mv    = 0.0;
  real tx_vdd_offset_mv  = 0.0;    // TX die's rails from its set's; the detector does not see them
  real tx_vddq_offset_mv = 0.0;
  real clk_offset_ps = 0.0;
  real offset_inject_mv [16] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real noise_mv      = rnm_params::NOISE_MV;
  real offset_sigma_mv = rnm_params::SLICER_SIGMA_MV;
  real jitter_ps     = rnm_params::jitter_ps(RX_CORNER);

  // TX DIE
  logic [7:0] dout;
  logic       clock_din;

  rnm_serialiser #(.CORNER(TX_CORNER)) serialiser (
    .pll_clk(pll_clk), .rst_n(ser_rst_n), .ld_clk(tx_clk), .d(ser_d), .mux_en(mux_en), .dout(dout),
    .clock_din(clock_din)
  );

  rnm_detector #(.CORNER(TX_CORNER)) detector (
    .clk(pll_clk), .start(det_start), .scale(det_scale), .therm(det_therm)
  );

  // The sets hold VDDQ at a third of VDD, and the own step tables settle at VDDQ, so the set's rails come
  // from the swing of its tables.
  real tx_vddq_set_mv;
  real tx_vdd_set_mv;

  initial begin
    tx_vddq_set_mv = rnm_params::swing_mv(TX_CORNER, rnm_params::table_code(TX_CORNER, 15));
    tx_vdd_set_mv  = 3.0 * tx_vddq_set_mv;
  end

  rnm_railcmp railcmp (
    .clk(det_start), .vdd_mv(tx_vdd_set_mv + tx_vdd_offset_mv), .vddq_mv(tx_vddq_set_mv + tx_vddq_offset_mv),
    .high(det_rail_high)
  );

  // Index 8 is the forwarded clock's driver, the data drivers' twin.
  for (genvar pin = 0; pin < 9; pin++) begin : drivers
    logic       din;
    logic       driven;
    real        edge_time;
    logic       edge_rising;
    logic [3:0] edge_code;
    logic [3:0] edge_up;
    logic [3:0] edge_down;
    int         edges;
    real        source_mv;
    real        r_ohm;
    real        rise_ps;
    real        fall_ps;

    if (pin < 8) begin : data
      assign din = dout[pin];
    end else begin : clock
      assign din = clock_din;
    end

    rnm_driver #(.CORNER(TX_CORNER)) driver (
      .din(din), .up(up_code), .down(down_code), .en(tx_en), .driven(driven),
      .edge_time(edge_time), .edge_rising(edge_rising), .edge_code(edge_code), .edge_up(edge_up),
      .edge_down(edge_down), .edges(edges), .source_mv(source_mv), .r_ohm(r_ohm), .rise_ps(rise_ps),
      .fall_ps(fall_ps)
    );
  end

  // RX DIE
  real vref_mv;

  initial vref_mv = rnm_params::vref_mv(RX_CORNER);

  real quiet_ps;

  rnm_clockpath #(.TX_CORNER(TX_CORNER), .RX_CORNER(RX_CORNER), .SEED(SEED * 1000 + 99)) clockpath (
    .clock_din(clock_din), .driven(drivers[8].driven), .up(up_code), .down(down_code), .setting(rx_skew),
    .temp_c(rx_temp_c),
    .rail_mv(rx_rail_mv), .offset_ps(clk_offset_ps), .jitter_ps(jitter_ps), .rx_clk(rx_clk), .quiet_ps(quiet_ps)
  );

  // Starts high without an edge. A continuous inverse rose from unknown at time 0 in Icarus and made the odd
  // slicers decide once on the floating pads, which a 2-state simulator does not do.
  logic rx_clk_n = 1'b1;

  always @(rx_clk) rx_clk_n = ~rx_clk;

  // CHANNEL
  // Each driver's transitions go into the channel as they happen, and each bank of slicers' request is
  // answered with the far-end levels AHEAD_PS later.
  localparam real AHEAD_PS = 0.01;

  logic [7:0] driven;

  rnm_channel #(.TX_CORNER(TX_CORNER)) channel (.driven(driven), .vref_mv(vref_mv));

  for (genvar pin = 0; pin < 8; pin++) begin : lanes
    assign driven[pin] = drivers[pin].driven;

    always @(drivers[pin].edges)
      if (drivers[pin].edges != 0)
        channel.push(pin, drivers[pin].edge_time, drivers[pin].edge_rising, drivers[pin].edge_up,
                     drivers[pin].edge_down);

    always @(negedge drivers[pin].driven) channel.forget(pin);
  end

  // SLICERS AND CAPTURE
  logic       strobe_even, strobe_odd;
  real        v_even_mv [8];
  real        v_odd_mv  [8];
  logic [7:0] even_q, odd_q;
  logic [7:0] q_even, q_odd;
  int         even_pin;
  int         odd_pin;

  initial
    for (int pin = 0; pin < 8; pin++) begin
      v_even_mv[pin] = 0.0;
      v_odd_mv[pin]  = 0.0;
    end

  always @(strobe_even) begin
    channel.levels($realtime + AHEAD_PS);
    for (even_pin = 0; even_pin < 8; even_pin++) v_even_mv[even_pin] = channel.level_mv[even_pin];
  end

  always @(strobe_odd) begin
    channel.levels($realtime + AHEAD_PS);
    for (odd_pin = 0; odd_pin < 8; odd_pin++) v_odd_mv[odd_pin] = channel.level_mv[odd_pin];
  end

  rnm_slicer #(.RX_CORNER(RX_CORNER), .SEED(SEED * 1000), .FIRST(0)) even (
    .clk(rx_clk), .v_mv(v_even_mv), .vref_mv(vref_mv), .cal(cal), .trim(trim), .inject_mv(offset_inject_mv),
    .noise_mv(noise_mv), .sigma_mv(offset_sigma_mv), .strobe(strobe_even), .q(even_q)
  );

  rnm_slicer #(.RX_CORNER(RX_CORNER), .SEED(SEED * 1000 + 1), .FIRST(1)) odd (
    .clk(rx_clk_n), .v_mv(v_odd_mv), .vref_mv(vref_mv), .cal(cal), .trim(trim), .inject_mv(offset_inject_mv),
    .noise_mv(noise_mv), .sigma_mv(offset_sigma_mv), .strobe(strobe_odd), .q(odd_q)
  );

  rnm_capture capture (.rx_clk(rx_clk), .even_in(even_q), .odd_in(odd_q), .q_even(q_even), .q_odd(q_odd));

  for (genvar pin = 0; pin < 8; pin++) begin : outputs
    assign rx_q[pin] = {q_odd[pin], q_even[pin]};
  end

  // CLOCK SAMPLERS
  // The data slicers' twins on the far clock pad, the even one on rx_clk and the odd one on its complement.
  localparam real PAD_AHEAD_PS = 0.01;

  logic [1:0] edge_strobe;
  real        edge_v_mv [2];
  logic [1:0] edge_decided;
  logic [0:0] edge_q_even, edge_q_odd;

  initial begin
    edge_v_mv[0] = 0.0;
    edge_v_mv[1] = 0.0;
  end

  rnm_clock_pad #(.TX_CORNER(TX_CORNER)) clock_pad (
    .clock_din(clock_din), .driven(drivers[8].driven), .up(up_code), .down(down_code)
  );

  always @(edge_strobe[0]) edge_v_mv[0] = clock_pad.level_mv($realtime + PAD_AHEAD_PS);
  always @(edge_strobe[1]) edge_v_mv[1] = clock_pad.level_mv($realtime + PAD_AHEAD_PS);

  rnm_edge_sampler #(.RX_CORNER(RX_CORNER), .SEED(SEED * 1000 + 40)) edge_even (
    .clk(rx_clk), .v_mv(edge_v_mv[0]), .vref_mv(vref_mv), .trim(edge_trim[0]), .noise_mv(noise_mv),
    .sigma_mv(offset_sigma_mv), .strobe(edge_strobe[0]), .q(edge_decided[0])
  );

  rnm_edge_sampler #(.RX_CORNER(RX_CORNER), .SEED(SEED * 1000 + 41)) edge_odd (
    .clk(rx_clk_n), .v_mv(edge_v_mv[1]), .vref_mv(vref_mv), .trim(edge_trim[1]), .noise_mv(noise_mv),
    .sigma_mv(offset_sigma_mv), .strobe(edge_strobe[1]), .q(edge_decided[1])
  );

  rnm_capture #(.PINS(1)) edge_capture (
    .rx_clk(rx_clk), .even_in(edge_decided[0]), .odd_in(edge_decided[1]), .q_even(edge_q_even),
    .q_odd(edge_q_odd)
  );

  assign edge_q = {edge_q_odd[0], edge_q_even[0]};

  // SAMPLING INSTANT
  // Pin 0's transitions give the data eye; a testbench enables the watch where it judges the instant.
  logic watching = 1'b0;

  rnm_sample_watch #(.TX_CORNER(TX_CORNER), .RX_CORNER(RX_CORNER)) sampling (
    .rx_clk(rx_clk), .quiet_ps(quiet_ps), .data_edge_ps(drivers[0].edge_time), .data_up(drivers[0].edge_up),
    .data_down(drivers[0].edge_down), .data_edges(drivers[0].edges), .vref_mv(vref_mv), .enable(watching)
  );

endmodule

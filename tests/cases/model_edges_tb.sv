// Serialiser and clock path of the model alone, printing every forwarded clock edge, for both simulators.
`timescale 1ps/1fs
module model_edges_tb;

  logic            pll_clk = 1'b0;
  logic            rst_n = 1'b0;
  logic            mux_en = 1'b0;
  logic            ld_clk;
  logic [7:0][7:0] d;
  logic [7:0]      dout;
  logic            clock_din;
  logic            rx_clk;
  real             quiet_ps;

  initial forever #500 pll_clk = ~pll_clk;

  // Words change on every ld_clk rising edge, as the RTL's do.
  int words = 0;

  always @(posedge ld_clk) begin
    words++;
    for (int pin = 0; pin < 8; pin++) d[pin] <= 8'(words * 29 + 37 * pin);
  end

  initial begin
    d = '0;
    #2000 rst_n = 1'b1;
    #3000 mux_en = 1'b1;
  end

  rnm_serialiser #(.CORNER(0)) serialiser (
    .pll_clk(pll_clk), .rst_n(rst_n), .ld_clk(ld_clk), .d(d), .mux_en(mux_en), .dout(dout), .clock_din(clock_din)
  );

  rnm_clockpath #(.TX_CORNER(0), .RX_CORNER(0), .SEED(11099)) clockpath (
    .clock_din(clock_din), .driven(1'b1), .up(4'd7), .down(4'd7), .setting(7'd48), .temp_c(25.0), .rail_mv(0.0),
    .offset_ps(0.0), .jitter_ps(10.0), .rx_clk(rx_clk), .quiet_ps(quiet_ps)
  );

  // EDGES
  int pin_edges = 0;
  int din_edges = 0;
  int clk_edges = 0;

  always @(dout[0]) if ($realtime > 0) pin_edges++;
  always @(clock_din) if ($realtime > 0) begin
    din_edges++;
    $display("din %0.3f %b", $realtime, clock_din);
  end
  always @(rx_clk) if ($realtime > 0) begin
    clk_edges++;
    $display("rx_clk %0.3f %b", $realtime, rx_clk);
  end

  initial begin
    #50_000;
    $display("edges din=%0d rx_clk=%0d pin0=%0d", din_edges, clk_edges, pin_edges);
    $finish;
  end

endmodule

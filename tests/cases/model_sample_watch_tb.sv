// Sampling instant watch of the model on placed data and clock edges.
`timescale 1ps/1fs
module model_sample_watch_tb;

  localparam int  CORNER = 0;
  localparam int  CODE   = 7;
  localparam real VREF   = 200.0;
  localparam real UI     = 500.0;

  int failures = 0;

  task automatic check(input string what, input real got, input real expected, input real tolerance);
    if (got > expected + tolerance || got < expected - tolerance) begin
      $display("FAIL %s: %0.4f, expected %0.4f within %0.4f", what, got, expected, tolerance);
      failures++;
    end else begin
      $display("ok   %s: %0.4f", what, got);
    end
  endtask

  logic rx_clk = 1'b0;
  real  quiet_ps = 0.0;
  real  data_edge_ps = 0.0;
  int   data_edges = 0;
  logic enable = 1'b0;

  rnm_sample_watch #(.TX_CORNER(CORNER), .RX_CORNER(CORNER)) watch (
    .rx_clk(rx_clk), .quiet_ps(quiet_ps), .data_edge_ps(data_edge_ps), .data_up(4'(CODE)), .data_down(4'(CODE)),
    .data_edges(data_edges), .vref_mv(VREF), .enable(enable)
  );

  // Crossing of vref by a table, searched here on a 0.01 ps grid apart from the watch's own search
  function automatic real crossing(input bit fall);
    real target;
    real level;
    real grid;
    int  index;
    grid   = rnm_params::TABLE_GRID_PS;
    target = fall ? rnm_params::swing_mv(CORNER, CODE) - VREF : VREF;
    for (real age = 0.0; age < grid * (rnm_params::TABLE_SAMPLES - 1); age += 0.01) begin
      index = int'($floor(age / grid));
      level = fall ? rnm_params::own_fall_mv(CORNER, CODE, index)
                     + (rnm_params::own_fall_mv(CORNER, CODE, index + 1) - rnm_params::own_fall_mv(CORNER, CODE, index))
                       * (age / grid - index)
                   : rnm_params::own_rise_mv(CORNER, CODE, index)
                     + (rnm_params::own_rise_mv(CORNER, CODE, index + 1) - rnm_params::own_rise_mv(CORNER, CODE, index))
                       * (age / grid - index);
      if (level >= target) return age;
    end
    return -1.0;
  endfunction

  // One clock edge whose decision lands offset UI after an eye centre at least later UIs on.
  real centre;

  task automatic edge_at(input logic level, input real offset, input int later);
    real first;
    first    = centre + offset * UI - rnm_params::decision_ps(CORNER);
    quiet_ps = first + UI * $ceil(($realtime + later * UI - first) / UI);
    #(quiet_ps - $realtime);
    rx_clk = level;
    #1;
  endtask

  initial begin
    real rise;
    real fall;
    rise = crossing(1'b0);
    fall = crossing(1'b1);
    $display("crossings rise %0.2f fall %0.2f ps after din", rise, fall);

    // no data edge yet, then disabled: nothing counted
    #10_000;
    enable = 1'b1;
    rx_clk = 1'b1;
    #600 rx_clk = 1'b0;
    check("edges counted without a data edge", watch.samples, 0, 0);
    enable = 1'b0;
    data_edge_ps = 12_000.0;
    data_edges = 1;
    #2000;
    centre = data_edge_ps + (rise + fall) / 2 + UI / 2;
    edge_at(1'b1, 0.1, 2);
    check("edges counted while disabled", watch.samples, 0, 0);

    // even then odd, each pair in both orders of size
    enable = 1'b1;
    edge_at(1'b0, 0.0, 0);
    edge_at(1'b1, 0.1, 1);
    check("even offset 0.1 UI", watch.last_even_ui, 0.1, 0.002);
    edge_at(1'b0, -0.2, 1);
    check("odd offset -0.2 UI", watch.last_odd_ui, -0.2, 0.002);
    edge_at(1'b1, -0.05, 1);
    edge_at(1'b0, 0.12, 1);
    check("worst even, larger first", watch.worst_even_ui, 0.1, 0.002);
    check("worst odd, larger first", watch.worst_odd_ui, -0.2, 0.002);
    watch.clear();
    edge_at(1'b1, -0.05, 1);
    edge_at(1'b0, 0.12, 1);
    edge_at(1'b1, 0.1, 1);
    edge_at(1'b0, -0.2, 1);
    check("worst even, larger last", watch.worst_even_ui, 0.1, 0.002);
    check("worst odd, larger last", watch.worst_odd_ui, -0.2, 0.002);
    check("edges counted", watch.samples, 4, 0);

    // a whole UI either way reads the same
    edge_at(1'b1, 0.3, 3);
    check("even offset 0.3 UI three UIs on", watch.last_even_ui, 0.3, 0.002);
    if (failures == 0) $display("PASS");
    $finish;
  end

endmodule

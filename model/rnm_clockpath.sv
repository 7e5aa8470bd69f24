`timescale 1ps/1fs
`include "params.svh"

// Real-number model of the forwarded clock from the clock driver's din to rx_clk out of clkrx.
// verilator lint_off ZERODLY
module rnm_clockpath #(parameter int TX_CORNER = 0, parameter int RX_CORNER = 0, parameter int SEED = 1) (
  input  logic       clock_din,    // the clock driver's input
  input  logic       driven,
  input  logic [3:0] up,
  input  logic [3:0] down,
  input  logic [6:0] setting,      // rx_skew
  input  real        temp_c,
  input  real        rail_mv,      // RX 1.2 V rail deviation
  input  real        offset_ps,
  input  real        jitter_ps,
  output logic       rx_clk,
  output real        quiet_ps      // time of the latest rx_clk edge less its jitter draw
);

  // Each draw goes through seed and is kept in draws, because Verilator 5.046 takes the seed of $dist_normal
  // for an output only and drops a value that it was given before.
  int draws = SEED;
  int seed;

  // DELAY
  // Pad delay of the clock line at the codes in force, the mean of the up and down codes' figures for both
  // edges, because the spread is measured at the corner's own pair and already holds the pad's rise against
  // its fall. Then clkrx at the setting, moved by the rail. The temperature scales the whole clkrx delay (path0_ps at
  // setting 0), while delay0_ps is placed modulo a UI. The falling edge carries the even/odd spread.
  real        delay0_ps;
  real        path0_ps;
  real        temp_per_c;
  real        step_ps;
  real        rail_ps;
  real        step_rail_ps;
  real        corner_temp_c;
  real        spread_ps;
  real        up_pad_ps;
  real        down_pad_ps;
  logic [3:0] pad_up   = 4'd0;
  logic [3:0] pad_down = 4'd0;

  initial begin
    delay0_ps     = rnm_params::clk_delay0_ps(RX_CORNER);
    path0_ps      = rnm_params::clk_path0_ps(RX_CORNER);
    temp_per_c    = rnm_params::clock_temp_pct(RX_CORNER) / 100.0;
    step_ps       = rnm_params::clk_step_ps(RX_CORNER);
    rail_ps       = rnm_params::rail_ps_per_mv(RX_CORNER);
    step_rail_ps  = rnm_params::step_ps_per_mv(RX_CORNER);
    corner_temp_c = rnm_params::temp_c(RX_CORNER);
    spread_ps     = rnm_params::clk_spread_ps(RX_CORNER);
  end

  function real receiver_ps(input logic [6:0] trim, input real temp, input real rail);
    real path;
    path = path0_ps - rail_ps * rail + (step_ps + step_rail_ps * rail) * trim;
    return delay0_ps - path0_ps + path * (1.0 + temp_per_c * (temp - corner_temp_c));
  endfunction

  // EDGES
  // A floating clock pad gives no edges, so rx_clk stops.
  initial begin
    rx_clk   = 1'b0;
    quiet_ps = 0.0;
  end

  // The path is longer than a clock period, so each edge waits in a forked process of its own.
  task automatic arrive(input logic level, input real delay, input real jitter);
    #(delay);
    quiet_ps = $realtime - jitter;
    rx_clk <= level;
  endtask

  always begin
    real delay;
    real jitter;
    @(clock_din);
    if (driven) begin
      if (up != pad_up) begin
        pad_up      = up;
        up_pad_ps   = rnm_params::clock_pad_ps(TX_CORNER, rnm_params::table_code(TX_CORNER, int'(up)));
      end
      if (down != pad_down) begin
        pad_down    = down;
        down_pad_ps = rnm_params::clock_pad_ps(TX_CORNER, rnm_params::table_code(TX_CORNER, int'(down)));
      end
      delay  = (up_pad_ps + down_pad_ps) / 2.0 + receiver_ps(setting, temp_c, rail_mv) + offset_ps;
      jitter = 0.0;
      if (jitter_ps != 0.0) begin
        seed   = draws;
        jitter = jitter_ps * $dist_normal(seed, 0, 1000000) / 1.0e6;
        draws  = seed;
      end
      if (!clock_din) delay += spread_ps;
      fork
        arrive(clock_din, delay + jitter, jitter);
      join_none
    end
  end

endmodule

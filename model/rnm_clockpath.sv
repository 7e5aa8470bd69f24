`timescale 1ps/1fs
`include "params.svh"

// Real-number model of the forwarded clock from the clock driver's din to rx_clk out of clkrx.
// verilator lint_off ZERODLY
module rnm_clockpath #(parameter int TX_CORNER = 0, parameter int RX_CORNER = 0, parameter int SEED = 1) (
  input  logic       clock_din,    // the clock driver's input
  input  logic       driven,
  input  logic [3:0] code,
  input  logic [6:0] setting,      // rx_skew
  input  real        temp_c,
  input  real        rail_mv,      // RX 1.2 V rail deviation
  input  real        offset_ps,
  input  real        jitter_ps,
  output logic       rx_clk
);

  // Each draw goes through seed and is kept in draws, because Verilator 5.046 takes the seed of $dist_normal
  // for an output only and drops a value that it was given before.
  int draws = SEED;
  int seed;

  // DELAY
  // Pad delay of the clock line at the code in force, then clkrx at the setting, scaled by temperature and
  // moved by the rail. The falling edge carries the even/odd spread.
  real        delay0_ps;
  real        step_ps;
  real        rail_ps;
  real        step_rail_ps;
  real        corner_temp_c;
  real        spread_ps;
  real        pad_ps;
  logic [3:0] pad_code = 4'd0;

  initial begin
    delay0_ps     = rnm_params::clk_delay0_ps(RX_CORNER);
    step_ps       = rnm_params::clk_step_ps(RX_CORNER);
    rail_ps       = rnm_params::rail_ps_per_mv(RX_CORNER);
    step_rail_ps  = rnm_params::step_ps_per_mv(RX_CORNER);
    corner_temp_c = rnm_params::temp_c(RX_CORNER);
    spread_ps     = rnm_params::clk_spread_ps(RX_CORNER);
  end

  function real receiver_ps(input logic [6:0] trim, input real temp, input real rail);
    return (delay0_ps - rail_ps * rail + (step_ps + step_rail_ps * rail) * trim)
           * (1.0 + rnm_params::CLOCK_TEMP_PER_C * (temp - corner_temp_c));
  endfunction

  // EDGES
  // A floating clock pad gives no edges, so rx_clk stops.
  initial rx_clk = 1'b0;

  // The path is longer than a clock period, so each edge waits in a forked process of its own.
  task automatic arrive(input logic level, input real delay);
    #(delay);
    rx_clk <= level;
  endtask

  always begin
    real delay;
    @(clock_din);
    if (driven) begin
      if (code != pad_code) begin
        pad_code = code;
        pad_ps   = rnm_params::clock_pad_ps(TX_CORNER, rnm_params::table_code(TX_CORNER, int'(code)));
      end
      delay = pad_ps + receiver_ps(setting, temp_c, rail_mv) + offset_ps;
      if (jitter_ps != 0.0) begin
        seed   = draws;
        delay += jitter_ps * $dist_normal(seed, 0, 1000000) / 1.0e6;
        draws  = seed;
      end
      if (!clock_din) delay += spread_ps;
      fork
        arrive(clock_din, delay);
      join_none
    end
  end

endmodule

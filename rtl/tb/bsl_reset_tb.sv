// Reset test: every output bit of bsl_ctrl must be known in reset and after it, and a lane reset must hold rx_skew.
`timescale 1ps/1fs
module bsl_reset_tb;

  localparam int OUTPUT_BITS = 399;
  localparam int LAST_ADDRESS = 8'h3C;     // TRACK

  // CLOCKS
  logic pclk   = 1'b0;
  logic tx_clk = 1'b0;
  logic rx_clk = 1'b0;
  bit   local_on = 1'b0;           // pclk and tx_clk, from this die
  bit   far_on = 1'b0;             // rx_clk, forwarded by the far die

  initial begin wait (local_on); forever #5000 pclk = ~pclk; end
  initial begin wait (local_on); #700; forever #2000 tx_clk = ~tx_clk; end
  initial begin wait (far_on); #130; forever #500 rx_clk = ~rx_clk; end

  // CONTROLLER
  logic                rst_n;
  logic                preset_n;
  logic                tx_wclk;
  logic                tx_enable = 1'b0;
  logic [7:0][15:0]    tx_data = '0;
  logic                tx_ready;
  logic                tx_go = 1'b0;
  logic [7:0][7:0]     ser_d;
  logic                det_start;
  logic [15:0]         det_therm = '0;
  logic                det_rail_high = 1'b1;
  logic [3:0]          up_code;
  logic [3:0]          down_code;
  logic                tx_en;
  logic                mux_en;
  logic [7:0][1:0]     rx_q = '0;
  logic [1:0]          rx_edge_q = '0;
  logic                rx_wclk;
  logic [7:0][15:0]    rx_data;
  logic                rx_valid;
  logic [15:0]         cal;
  logic [15:0][5:0]    trim;
  logic [1:0][5:0]     edge_trim;
  logic [6:0]          rx_skew;
  logic [24:0]         rx_skew_lines;
  logic                rx_ready;
  logic                link_fail;
  logic [7:0]          paddr = '0;
  logic                psel = 1'b0;
  logic                penable = 1'b0;
  logic                pwrite = 1'b0;
  logic [31:0]         pwdata = '0;
  logic [31:0]         prdata;
  logic                pready;
  logic                pslverr;

  bsl_ctrl dut (.*);

  // SLICERS
  // Quiet data, and in calibration each slicer decides 1 once its trim's correction exceeds an offset of
  // 5 LSB, so CAL passes and the scan walks rx_skew over settings that all fail.
  function automatic logic decision(input logic [5:0] code);
    return (code[5] ? int'(code[4:0]) : -int'(code[4:0])) > 5;
  endfunction

  always @(posedge rx_clk) begin
    logic [15:0] pairs;
    logic [95:0] trims;
    trims = trim;
    for (int s = 0; s < 16; s++) pairs[s] = (cal[s] === 1'b1) ? decision(trims[6 * s +: 6]) : 1'b0;
    #100 rx_q = pairs;
  end

  // OUTPUTS
  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {tx_wclk, tx_ready, ser_d, det_start, up_code, down_code, tx_en, mux_en, rx_wclk, rx_data, rx_valid,
                    cal, trim, edge_trim, rx_skew, rx_skew_lines, rx_ready, link_fail, prdata, pready, pslverr};

  logic [OUTPUT_BITS-1:0] unknown = '0;   // bits seen X or Z at any check

  // Port of each output bit, for the log
  function automatic string port_of(input int index);
    int    widths [21] = '{1, 1, 64, 1, 4, 4, 1, 1, 1, 128, 1, 16, 96, 12, 7, 25, 1, 1, 32, 1, 1};
    string names  [21] = '{"tx_wclk", "tx_ready", "ser_d", "det_start", "up_code", "down_code", "tx_en", "mux_en",
                           "rx_wclk", "rx_data", "rx_valid", "cal", "trim", "edge_trim", "rx_skew", "rx_skew_lines",
                           "rx_ready", "link_fail", "prdata", "pready", "pslverr"};
    int    top = OUTPUT_BITS;
    for (int k = 0; k < 21; k++) begin
      top -= widths[k];
      if (index >= top) return names[k];
    end
    return "?";
  endfunction

  // SKEW HOLD
  // rx_skew and its lines must not move while rst_n is low and for 1 us after, which ends before the
  // RX leaves SETTLE.
  logic [6:0] held = '0;
  bit         watching = 1'b0;
  int         skew_moves = 0;

  always @(rx_skew or rx_skew_lines)
    if (watching) begin
      skew_moves++;
      $display("lane reset: rx_skew %0d, lines %h", rx_skew, rx_skew_lines);
    end

  task automatic check(input string when);
    int    count;
    string ports;
    string last;
    count = 0;
    ports = "";
    last = "";
    for (int k = OUTPUT_BITS - 1; k >= 0; k--)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
        unknown[k] = 1'b1;
        count++;
        if (port_of(k) != last) begin
          last = port_of(k);
          ports = {ports, " ", last};
        end
      end
    $display("check %s unknown=%0d%s", when, count, ports);
  endtask

  task automatic read(input logic [7:0] address);
    @(posedge pclk);
    #1;
    paddr = address;
    psel = 1'b1;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    // prdata, pready and pslverr are the lowest 34 bits of outputs
    if ((^{prdata, pready, pslverr}) === 1'bx) begin
      $display("read %h unknown prdata %h", address, prdata);
      for (int k = 0; k < 32; k++) if (prdata[k] === 1'bx || prdata[k] === 1'bz) unknown[2 + k] = 1'b1;
      if (pready === 1'bx || pready === 1'bz) unknown[1] = 1'b1;
      if (pslverr === 1'bx || pslverr === 1'bz) unknown[0] = 1'b1;
    end
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    int total;
    #1;
    rst_n = 1'b0;
    preset_n = 1'b0;

    // In reset, before any clock edge
    #10_000;
    check("in reset, no clock");

    // In reset with this die's clocks
    local_on = 1'b1;
    #1_000_000;
    check("in reset, local clocks");

    // Released before the far die forwards its clock
    preset_n = 1'b1;
    rst_n = 1'b1;
    #2_000_000;
    check("released, no forwarded clock");
    for (int address = 0; address <= LAST_ADDRESS; address += 4) read(8'(address));

    // Forwarded clock running, slicers quiet
    far_on = 1'b1;
    #2_000_000;
    check("forwarded clock running");
    for (int address = 0; address <= LAST_ADDRESS; address += 4) read(8'(address));

    // Lane reset during the scan, every clock running
    begin
      int waited;
      waited = 0;
      while (!(rx_skew >= 7'd8) && waited < 10_000) begin
        @(posedge pclk);
        waited++;
      end
    end
    #20_000;                           // the lines follow a word later, the next step comes 8 words later
    held = rx_skew;
    watching = 1'b1;
    rst_n = 1'b0;
    #1_000_000;
    check("lane reset, clocks running");
    rst_n = 1'b1;
    #1_000_000;
    watching = 1'b0;
    check("after the lane reset");
    for (int address = 0; address <= LAST_ADDRESS; address += 4) read(8'(address));
    $display("reset skew_moves=%0d setting=%0d", skew_moves, held);

    total = 0;
    for (int k = 0; k < OUTPUT_BITS; k++) if (unknown[k]) total++;
    $display("reset unknown=%0d checked=%0d", total, OUTPUT_BITS);
    $finish;
  end

endmodule

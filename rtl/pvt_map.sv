// Maps the detector's stage count and the rail comparator to the driver's pull-up and pull-down codes.
module pvt_map (
  input  logic        clk,        // tx_clk
  input  logic        rst_n,
  input  logic        capture,    // therm and rail_high are held and read on this edge
  input  logic        direct,     // drivers off: take this read at once, with no OR cycle
  input  logic [15:0] therm,
  input  logic        rail_high,  // VDDQ above 0.3175 * VDD
  output logic [3:0]  up,
  output logic [3:0]  down,
  output logic [4:0]  last_count,
  output logic        last_rail
);

  localparam int HOLD_READS = 64;

  // COUNT
  // Counting the ones keeps a single bubble from moving the count by more than one.
  logic [4:0] count;

  always_comb begin
    count = '0;
    for (int k = 0; k < 16; k++) count = count + 5'(therm[k]);
  end

  // MAP
  // Codes from the far-end edge of txout in the lane's TX side at tt, ss and ff, each at -40 and 105 C with
  // VDD and VDDQ each at both ends of their ranges. The detector sees neither VDDQ nor temperature, so the
  // rail bit separates a low VDDQ against a high VDD at counts 8, 9, 11 and 13. With VDDQ low the fast die's
  // 13 stages take a weaker pull-up 5 against pull-down 6, and the slow die's 7 stages take pull-up 11 against
  // 9 at either rail bit. Halves stay equal elsewhere, because the clock pin takes the same pair and a pull-up
  // weaker than its pull-down moves the odd slicer clock early. Code 0 would leave a half floating.
  function automatic logic [7:0] codes(input logic [4:0] stages, input logic rail_high);
    case (stages)
      5'd0, 5'd1, 5'd2, 5'd3, 5'd4, 5'd5: codes = {4'd15, 4'd15};
      5'd6:  codes = {4'd11, 4'd11};
      5'd7:  codes = {4'd11, 4'd9};
      5'd8:  codes = rail_high ? {4'd9, 4'd8} : {4'd8, 4'd8};
      5'd9:  codes = rail_high ? {4'd8, 4'd8} : {4'd7, 4'd7};
      5'd10: codes = {4'd7, 4'd7};
      5'd11: codes = rail_high ? {4'd7, 4'd7} : {4'd6, 4'd6};
      5'd12: codes = {4'd6, 4'd6};
      default: codes = rail_high ? {4'd6, 4'd6} : {4'd5, 4'd6};   // 13 to 16
    endcase
  endfunction

  // HYSTERESIS
  // The band is on the read, the count with its rail bit, not on the codes. A count two or more stages from
  // the applied one is taken at once. A count one stage away or a change of the rail bit alone is taken only
  // on the HOLD_READS-th equal read in a row, so a count or a comparator that dithers never moves the codes.
  logic [5:0] key;                // {rail_high, count}
  logic [5:0] applied;
  logic [5:0] candidate;
  logic [5:0] held;               // reads of candidate in a row
  logic       near;
  logic       hold_done;
  logic       apply;
  logic [7:0] target;
  logic [3:0] up_applied;         // codes of the applied read
  logic [3:0] down_applied;
  logic       codes_valid;        // a read has been applied since reset

  assign key       = {rail_high, count};
  assign near      = (count == applied[4:0]) || (count == applied[4:0] + 5'd1) || (count + 5'd1 == applied[4:0]);
  assign hold_done = (key == candidate) && (held == 6'(HOLD_READS - 1));
  assign apply     = capture && (direct || !codes_valid || (key != applied && (!near || hold_done)));
  assign target    = codes(count, rail_high);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      codes_valid <= 1'b0;
      applied     <= '0;
      candidate   <= '0;
      held        <= '0;
      last_count  <= '0;
      last_rail   <= 1'b0;
    end else if (capture) begin
      last_count <= count;
      last_rail  <= rail_high;
      if (apply) begin
        codes_valid <= 1'b1;
        applied     <= key;
        candidate   <= key;
        held        <= '0;
      end else if (key == applied) begin
        candidate <= applied;
        held      <= '0;
      end else if (key == candidate) begin
        held <= held + 6'd1;
      end else begin
        candidate <= key;
        held      <= 6'd1;
      end
    end
  end

  // MAKE BEFORE BREAK
  // txout's segment enables do not switch together, and a gap floats every pad. A change therefore enables
  // the old and new code of each half together for one cycle, then the new codes alone. The first read after
  // reset leaves 15/15, which only turns units off, and a read with the drivers off can float nothing, so
  // both are applied directly.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up           <= 4'd15;
      down         <= 4'd15;
      up_applied   <= 4'd15;
      down_applied <= 4'd15;
    end else if (apply) begin
      up_applied   <= target[7:4];
      down_applied <= target[3:0];
      up           <= (direct || !codes_valid) ? target[7:4] : (up | target[7:4]);
      down         <= (direct || !codes_valid) ? target[3:0] : (down | target[3:0]);
    end else begin
      up   <= up_applied;
      down <= down_applied;
    end
  end

endmodule

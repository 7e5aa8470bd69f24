// Maps the detector's stage count to the number of driver units enabled.
module pvt_map (
  input  logic        clk,        // tx_clk
  input  logic        rst_n,
  input  logic        capture,    // therm is held and read on this edge
  input  logic        direct,     // drivers off: take this read at once, with no OR cycle
  input  logic [15:0] therm,
  output logic [3:0]  seg,
  output logic [4:0]  last_count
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
  // Codes from the far-end edge of txout in the lane's TX side at ff, ss and tt, each at -40 and 105 C
  // with both rails low and high. The detector does not see temperature or VDDQ, so each count must hold
  // the hot rise and the cold fall of every die that gives it. The ff die with high rails counts 13 at
  // both ends and takes code 6, and the ss die with low rails counts 7 at both ends and takes code 9.
  // Count 9 takes code 8, because code 7 would slow the tt die with low rails at 105 C to 167 ps. Code 0
  // would leave the pad floating, so it is never used.
  function automatic logic [3:0] units(input logic [4:0] stages);
    case (stages)
      5'd0, 5'd1, 5'd2, 5'd3, 5'd4, 5'd5: units = 4'd15;
      5'd6:  units = 4'd11;
      5'd7:  units = 4'd9;
      5'd8:  units = 4'd8;
      5'd9:  units = 4'd8;
      5'd10: units = 4'd7;
      5'd11: units = 4'd7;
      default: units = 4'd6;      // 12 to 16
    endcase
  endfunction

  // HYSTERESIS
  // The band is on the count, not the code. A read two or more stages from the applied count is
  // taken at once. A read one stage away is taken only when it is the HOLD_READS-th equal read in a
  // row, so a count that dithers between two values never moves the code.
  logic [4:0] applied;
  logic [4:0] candidate;
  logic [5:0] held;               // reads of candidate in a row
  logic       near;
  logic       hold_done;
  logic       apply;
  logic [3:0] code;               // code of the applied count
  logic       seg_valid;          // a read has been applied since reset

  assign near      = (count == applied + 5'd1) || (count + 5'd1 == applied);
  assign hold_done = (count == candidate) && (held == 6'(HOLD_READS - 1));
  assign apply     = capture && (direct || !seg_valid || (count != applied && (!near || hold_done)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seg_valid  <= 1'b0;
      applied    <= '0;
      candidate  <= '0;
      held       <= '0;
      last_count <= '0;
    end else if (capture) begin
      last_count <= count;
      if (apply) begin
        seg_valid <= 1'b1;
        applied   <= count;
        candidate <= count;
        held      <= '0;
      end else if (count == applied) begin
        candidate <= applied;
        held      <= '0;
      end else if (count == candidate) begin
        held <= held + 6'd1;
      end else begin
        candidate <= count;
        held      <= 6'd1;
      end
    end
  end

  // MAKE BEFORE BREAK
  // txout's segment enables do not switch together, and a gap floats every pad. A change therefore
  // enables the old and new codes together for one cycle, then the new code alone. The first read
  // after reset leaves code 15, which only turns units off, and a read with the drivers off can float
  // nothing, so both are applied directly.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seg  <= 4'd15;
      code <= 4'd15;
    end else if (apply) begin
      code <= units(count);
      seg  <= (direct || !seg_valid) ? units(count) : (seg | units(count));
    end else begin
      seg <= code;
    end
  end

endmodule

// Maps the detector's stage count to the number of driver units enabled.
module pvt_map (
  input  logic        clk,        // tx_clk
  input  logic        rst_n,
  input  logic        capture,    // therm is held and read on this edge
  input  logic [15:0] therm,
  output logic [3:0]  seg,
  output logic        seg_valid
);

  // COUNT
  // Counting the ones keeps a single bubble from moving the count by more than one.
  logic [4:0] count;

  always_comb begin
    count = '0;
    for (int k = 0; k < 16; k++) count = count + 5'(therm[k]);
  end

  // MAP
  // Codes from txout sweeps into the channel at each corner and at ss cold and ff hot with low rails.
  // The detector does not see temperature or VDDQ. Count 7 is set for the cold ss fall and the hot ss
  // rise together, and counts 10 and 11 share a code to hold the hot ff die with low rails inside the
  // edge window. Code 0 would leave the pad floating, so it is never used.
  function automatic logic [3:0] units(input logic [4:0] stages);
    case (stages)
      5'd0, 5'd1, 5'd2, 5'd3, 5'd4, 5'd5: units = 4'd15;
      5'd6:  units = 4'd11;
      5'd7:  units = 4'd9;
      5'd8:  units = 4'd8;
      5'd9:  units = 4'd8;
      5'd10: units = 4'd7;
      5'd11: units = 4'd7;
      5'd12: units = 4'd6;
      default: units = 4'd5;      // 13 to 16
    endcase
  endfunction

  // HYSTERESIS
  // A count moves the code at once when it differs from the applied count by two or more,
  // otherwise only after four equal reads in a row, so the code does not dither.
  logic [4:0] applied;
  logic [4:0] candidate;
  logic [1:0] repeats;            // reads of candidate so far, less one
  logic       far;

  assign far = (count > applied) ? (count - applied >= 5'd2) : (applied - count >= 5'd2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seg       <= 4'd15;
      seg_valid <= 1'b0;
      applied   <= '0;
      candidate <= '0;
      repeats   <= '0;
    end else if (capture) begin
      if (!seg_valid || far || (count == candidate && repeats == 2'd2)) begin
        seg       <= units(count);
        seg_valid <= 1'b1;
        applied   <= count;
        candidate <= count;
        repeats   <= '0;
      end else if (count == applied) begin
        candidate <= applied;
        repeats   <= '0;
      end else if (count == candidate) begin
        repeats <= repeats + 2'd1;
      end else begin
        candidate <= count;
        repeats   <= '0;
      end
    end
  end

endmodule

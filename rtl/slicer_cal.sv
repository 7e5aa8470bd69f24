// Trims the offsets of all sixteen slicers at once by successive approximation.
module slicer_cal #(
  parameter int SETTLE_WORDS = 4     // words after each trim change before decisions are taken
) (
  input  logic              clk,     // rx_wclk
  input  logic              rst_n,
  input  logic              run,
  input  logic [7:0][15:0]  raw,     // odd bits from the even slicer, even bits from the odd one
  output logic [15:0]       cal,
  output logic [15:0][5:0]  trim,
  output logic [15:0]       out_of_range,
  output logic              done,
  output logic              fail
);

  // STEPS
  // Step 0 reads the sign at zero trim, steps 1 to 5 set magnitude bits 4 to 0, and step 6 checks that
  // the decision has flipped at full trim. A decision still unflipped at full trim is out of range.
  typedef enum logic [2:0] {IDLE, SETTLE, FIRST, SECOND, FINISH, HOLD} phase_t;

  phase_t            phase;
  logic [2:0]        step;
  logic [3:0]        waited;
  logic [15:0]       sign;
  logic [15:0][4:0]  magnitude;
  logic [15:0][3:0]  counted;
  logic [15:0]       majority;
  logic [15:0]       unflipped;
  logic [4:0]        trial_bit;

  // DECISIONS
  // Slicer s = 2*pin + phase. Fifteen decisions a step: eight from one word and seven from the next.
  logic [15:0][3:0] seen_first;      // ones among a slicer's eight decisions in this word
  logic [15:0][3:0] seen_second;     // and among its first seven

  for (genvar s = 0; s < 16; s++) begin : slicer
    logic [7:0] bits;

    for (genvar k = 0; k < 8; k++) begin : decision
      assign bits[k] = raw[s / 2][2 * k + 1 - s % 2];
    end

    assign seen_second[s] = 4'(bits[0]) + 4'(bits[1]) + 4'(bits[2]) + 4'(bits[3]) + 4'(bits[4]) + 4'(bits[5])
                          + 4'(bits[6]);
    assign seen_first[s]  = seen_second[s] + 4'(bits[7]);
    assign majority[s]    = (counted[s] + seen_second[s]) >= 4'd8;
    assign unflipped[s]   = majority[s] ^ sign[s];
  end

  assign trial_bit = 5'b10000 >> (step - 3'd1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      step         <= '0;
      waited       <= '0;
      sign         <= '0;
      magnitude    <= '0;
      counted      <= '0;
      cal          <= '0;
      trim         <= '0;
      out_of_range <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else if (!run) begin
      phase <= IDLE;
      cal   <= '0;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          phase        <= SETTLE;
          step         <= '0;
          waited       <= '0;
          sign         <= '0;
          magnitude    <= '0;
          out_of_range <= '0;
          cal          <= '1;
          trim         <= '0;
        end

        SETTLE: begin
          waited <= waited + 4'd1;
          if (waited == 4'(SETTLE_WORDS - 1)) phase <= FIRST;
        end

        FIRST: begin
          counted <= seen_first;
          phase   <= SECOND;
        end

        SECOND: begin
          waited <= '0;
          phase  <= SETTLE;
          step   <= step + 3'd1;
          for (int s = 0; s < 16; s++) begin
            if (step == 3'd0) begin
              sign[s] <= !majority[s];
              trim[s] <= {!majority[s], 5'b10000};
            end else if (step <= 3'd5) begin
              if (unflipped[s]) magnitude[s] <= magnitude[s] | trial_bit;
              if (step == 3'd5) trim[s] <= {sign[s], 5'b11111};
              else              trim[s] <= {sign[s], (magnitude[s] | (unflipped[s] ? trial_bit : 5'd0))
                                                    | (trial_bit >> 1)};
            end else begin
              out_of_range[s] <= unflipped[s];
              trim[s]         <= {sign[s], magnitude[s]};
            end
          end
          if (step == 3'd6) phase <= FINISH;
        end

        // The fail flag leads done by two cycles, so pclk never takes done with a stale result.
        FINISH: begin
          cal    <= '0;
          fail   <= |out_of_range;
          waited <= '0;
          phase  <= HOLD;
        end

        default: begin
          if (!waited[1]) waited <= waited + 4'd1;
          done <= waited[1];
        end
      endcase
    end

endmodule

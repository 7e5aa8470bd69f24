// Self-synchronising PRBS7 check of each slicer's bits on one pin, with the alignment blocks masked.
module prbs7_check #(
  parameter int MASK_LONGEST = 72    // a periodic run longer than this is not an alignment block
) (
  input  logic        clk,           // rx_wclk
  input  logic        rst_n,
  input  logic [15:0] word,          // raw word, bit 0 received first, odd bits from the even slicer
  output logic [3:0]  errors_even,   // flagged bits decided by the even slicer
  output logic [3:0]  errors_odd,    // flagged bits decided by the odd slicer
  output logic        checked        // low while the word is masked
);

  // SYNDROME
  // A slicer's own bits, every other bit of the pin, are again PRBS7 with the same recurrence, so each
  // slicer is checked on its own and an error is charged to the slicer that made it. A bit is flagged
  // when c[k] differs from c[k-7] ^ c[k-6]. Eight zeros satisfy the recurrence but never occur in PRBS7,
  // so a slicer stuck low is flagged on every bit.
  logic [15:0] last_word;
  logic [7:0]  even_now;
  logic [7:0]  even_before;
  logic [7:0]  odd_now;
  logic [7:0]  odd_before;
  logic [14:0] even_extended;
  logic [14:0] odd_extended;
  logic [7:0]  even_flags;
  logic [7:0]  odd_flags;

  for (genvar k = 0; k < 8; k++) begin : split
    assign even_now[k]    = word[2 * k + 1];
    assign even_before[k] = last_word[2 * k + 1];
    assign odd_now[k]     = word[2 * k];
    assign odd_before[k]  = last_word[2 * k];
  end

  assign even_extended = {even_now, even_before[7:1]};
  assign odd_extended  = {odd_now, odd_before[7:1]};
  assign even_flags    = (even_now == '0) ? 8'hFF : even_extended[14:7] ^ even_extended[8:1] ^ even_extended[7:0];
  assign odd_flags     = (odd_now == '0) ? 8'hFF : odd_extended[14:7] ^ odd_extended[8:1] ^ odd_extended[7:0];

  // BLOCK MARKER
  // The alignment and READY words repeat every 16 bits, which PRBS7 never does over a word, so a raw
  // word equal to the one before marks a block at any bit slip.
  logic       periodic;
  logic [6:0] run;                   // periodic words in a row before this one
  logic       marker;

  assign periodic = (word == last_word);
  assign marker   = periodic && (run < 7'(MASK_LONGEST));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_word <= '0;
      run       <= '0;
    end else begin
      last_word <= word;
      if (!periodic)          run <= '0;
      else if (run != 7'h7F)  run <= run + 7'd1;
    end

  // MASK
  // Flags are held three words, so a word is masked when any marker lies within three words either
  // side. That covers the words that straddle a block edge, the first seven bits after a block, and a
  // two-word gap where the block changes from alignment to READY words.
  logic [47:0] flags_held;           // {even, odd} flags of the last three words, newest low
  logic [5:0]  markers_held;
  logic        masked;
  logic [15:0] judged;

  assign masked = marker || (|markers_held);
  assign judged = flags_held[47:32];

  logic [3:0] flagged_even;
  logic [3:0] flagged_odd;

  assign flagged_even = 4'(judged[8]) + 4'(judged[9]) + 4'(judged[10]) + 4'(judged[11])
                      + 4'(judged[12]) + 4'(judged[13]) + 4'(judged[14]) + 4'(judged[15]);
  assign flagged_odd  = 4'(judged[0]) + 4'(judged[1]) + 4'(judged[2]) + 4'(judged[3])
                      + 4'(judged[4]) + 4'(judged[5]) + 4'(judged[6]) + 4'(judged[7]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      flags_held   <= '0;
      markers_held <= '1;
      errors_even  <= '0;
      errors_odd   <= '0;
      checked      <= 1'b0;
    end else begin
      flags_held   <= {flags_held[31:0], even_flags, odd_flags};
      markers_held <= {markers_held[4:0], marker};
      errors_even  <= masked ? 4'd0 : flagged_even;
      errors_odd   <= masked ? 4'd0 : flagged_odd;
      checked      <= !masked;
    end

endmodule

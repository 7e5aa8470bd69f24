// Core of one die in the logic bench: sends words on its TX and checks the far core's words on its RX.
`timescale 1ps/1fs
module bsl_core #(
  parameter int DIE = 0,                  // 0 is die A, 1 die B
  parameter int FAR = 1
) (
  // TX
  input  logic                tx_clk,
  input  logic                tx_wclk,
  input  logic                tx_ready,
  output logic                tx_enable,
  output logic [7:0][15:0]    tx_data,

  // RX
  input  logic                rx_clk,
  input  logic                rx_wclk,
  input  logic                rx_valid,
  input  logic [7:0][15:0]    rx_data
);

  // A word after a gap in rx_valid is looked for this far ahead of the one due. Every word passed over
  // counts as skipped, and the case holds the count to its bound, so the search reaches well past the
  // 64-word loss window of a retrain.
  localparam int LOOKAHEAD = 16384;

  int pattern   = 0;                      // 0 hashed words, 1 counting words
  bit enable    = 1'b0;

  // WORDS
  function automatic logic [15:0] word_of(input int die, input int index, input int pin, input int kind);
    logic [31:0] x;
    logic [31:0] die_bits;
    logic [31:0] pin_bits;
    logic [31:0] index_bits;
    die_bits = die;
    pin_bits = pin;
    index_bits = index;
    if (kind == 1) return {die_bits[0], pin_bits[2:0], index_bits[11:0]};
    x = (index_bits * 32'd8 + pin_bits) ^ ((die_bits + 32'd1) * 32'h9E37_79B9);
    x = x ^ (x >> 16);
    x = x * 32'h7FEB_352D;
    x = x ^ (x >> 15);
    x = x * 32'h846C_A68B;
    x = x ^ (x >> 16);
    return x[15:0];
  endfunction

  function automatic bit is_word(input logic [7:0][15:0] data, input int index);
    for (int pin = 0; pin < 8; pin++)
      if (data[pin] !== word_of(FAR, index, pin, pattern)) return 1'b0;
    return 1'b1;
  endfunction

  // SENDER
  // tx_ready is sampled on the tx_clk falling edge before each tx_wclk rising edge, so the core sees the
  // value that the TX held through the edge, whichever flop the TX drives it from.
  int sent = 0;                           // words accepted by the TX
  int ready_edges = 0;
  logic ready_seen = 1'b0;

  always @(negedge tx_clk) ready_seen <= tx_ready;

  always @(posedge tx_wclk) begin
    tx_enable <= #1 enable;
    if (ready_seen === 1'b1) begin
      sent <= #1 sent + 1;
      ready_edges <= ready_edges + 1;
    end
  end

  initial tx_enable = 1'b0;

  for (genvar pin = 0; pin < 8; pin++) begin : gen_word
    assign tx_data[pin] = word_of(DIE, sent, pin, pattern);
  end

  // CHECKER
  int expected = 0;                       // index of the next word due from the far core
  int checked  = 0;
  longint bits = 0;
  int errors   = 0;
  int skipped  = 0;                       // words missing across gaps in rx_valid
  int gaps     = 0;                       // gaps with words missing
  int largest_gap = 0;
  int pin_errors [8] = '{0, 0, 0, 0, 0, 0, 0, 0};  // words wrong on each pin
  longint bit_errors = 0;
  int first_index = -1;
  int unknown  = 0;
  bit gap      = 1'b0;
  string first_error = "";

  logic              valid_seen = 1'b0;
  logic [7:0][15:0]  data_seen;

  // rx_wclk moves on the rx_clk falling edge, so the words are sampled on the rising edge before it.
  always @(posedge rx_clk) begin
    valid_seen <= rx_valid;
    data_seen  <= rx_data;
  end

  task automatic check_word(input logic [7:0][15:0] data);
    int found;
    if (is_word(data, expected)) begin
      if (first_index < 0) first_index = expected;
      expected++;
      checked++;
      bits += 128;
      gap = 1'b0;
      return;
    end

    found = -1;
    for (int step = 1; step <= LOOKAHEAD && found < 0; step++)
      if (is_word(data, expected + step)) found = step;

    if (gap && found > 0) begin
      skipped += found;
      gaps++;
      if (found > largest_gap) largest_gap = found;
      expected += found + 1;
      checked++;
      bits += 128;
      gap = 1'b0;
      return;
    end

    errors++;
    for (int pin = 0; pin < 8; pin++)
      if (data[pin] !== word_of(FAR, expected, pin, pattern)) begin
        pin_errors[pin]++;
        bit_errors += $countones(data[pin] ^ word_of(FAR, expected, pin, pattern));
      end
    if (first_error == "") begin
      $sformat(first_error, "word %0d at %0t ps:", expected, $time);
      for (int pin = 0; pin < 8; pin++)
        if (data[pin] !== word_of(FAR, expected, pin, pattern)) begin
          string note;
          $sformat(note, " pin %0d got %h want %h", pin, data[pin], word_of(FAR, expected, pin, pattern));
          first_error = {first_error, note};
        end
    end
    if (found > 0) expected += found + 1;
    else expected++;
    gap = 1'b0;
  endtask

  // Words wrong on each pin, comma-separated.
  function automatic string pin_text();
    string text;
    text = $sformatf("%0d", pin_errors[0]);
    for (int pin = 1; pin < 8; pin++) text = {text, $sformatf(",%0d", pin_errors[pin])};
    return text;
  endfunction

  always @(posedge rx_wclk) begin
    if (valid_seen === 1'b1) check_word(data_seen);
    else if (valid_seen !== 1'b0) unknown++;
    else if (checked > 0) gap = 1'b1;
  end

endmodule

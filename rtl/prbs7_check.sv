`timescale 1ns / 1ps
// PRBS7 checker for one bit's words.
// In self-synchronising mode each bit is predicted from the seven received before it, so the check
// passes at any alignment once seven bits have arrived. In absolute mode each word is compared with
// the sequence that starts from a known seed, which tells a right alignment from a wrong one. Bits
// set in ignore are not counted, for samples that may lie outside the burst.
module prbs7_check
  import rx_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                clear,
  input  logic                absolute,
  input  logic [6:0]          seed,
  input  logic                valid,
  input  logic                start,
  input  logic [WordBits-1:0] word,
  input  logic [WordBits-1:0] ignore,
  output logic                checked,
  output logic [4:0]          word_errors,
  output logic [15:0]         errors
);

  logic [6:0]  history_d, history_q;
  logic [2:0]  seen_d, seen_q;
  logic [6:0]  expect_d, expect_q;
  logic [4:0]  word_errors_d, word_errors_q;
  logic [15:0] errors_d, errors_q;
  logic        checked_d, checked_q;

  always_comb begin
    logic [6:0]            history;
    logic [2:0]            seen;
    logic [6:0]            reference;
    logic [WordBits+6:0]   stream;
    logic [WordBits-1:0]   wrong;
    logic [1:0]            pairs [8];
    logic [2:0]            quads [4];
    logic [3:0]            octets [2];
    logic [4:0]            count;

    history   = start ? 7'h00 : history_q;
    seen      = start ? 3'd0 : seen_q;
    reference = start ? seed : expect_q;

    // the seven bits before the word, oldest first, then the word; a word bit is checked once seven bits
    // precede it, against the bits seven and six before it
    for (int k = 0; k < 7; k++) stream[k] = history[6-k];
    stream[WordBits+6:7] = word;
    for (int i = 0; i < WordBits; i++) begin
      wrong[i] = absolute ? 1'b0
                          : !ignore[i] && 4'(i) >= 4'(3'd7 - seen) && word[i] != (stream[i] ^ stream[i+1]);
    end
    if (absolute) wrong = (word ^ prbs7_word(reference)) & ~ignore;

    // error count as an adder tree
    for (int i = 0; i < 8; i++) pairs[i] = 2'(wrong[2*i]) + 2'(wrong[2*i+1]);
    for (int i = 0; i < 4; i++) quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i+1]);
    for (int i = 0; i < 2; i++) octets[i] = 4'(quads[2*i]) + 4'(quads[2*i+1]);
    count = 5'(octets[0]) + 5'(octets[1]);

    history_d     = history_q;
    seen_d        = seen_q;
    expect_d      = expect_q;
    word_errors_d = word_errors_q;
    errors_d      = clear ? 16'd0 : errors_q;
    checked_d     = 1'b0;
    if (valid) begin
      for (int k = 0; k < 7; k++) history_d[k] = word[WordBits-1-k];
      seen_d        = 3'd7;
      expect_d      = prbs7_advance(reference);
      word_errors_d = count;
      checked_d     = 1'b1;
      if (errors_d > 16'hffff - 16'd16) begin
        errors_d = 16'hffff;
      end else begin
        errors_d = errors_d + {11'd0, count};
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q     <= '0;
      seen_q        <= '0;
      expect_q      <= 7'h7f;
      word_errors_q <= '0;
      errors_q      <= '0;
      checked_q     <= 1'b0;
    end else begin
      history_q     <= history_d;
      seen_q        <= seen_d;
      expect_q      <= expect_d;
      word_errors_q <= word_errors_d;
      errors_q      <= errors_d;
      checked_q     <= checked_d;
    end
  end

  assign checked     = checked_q;
  assign word_errors = word_errors_q;
  assign errors      = errors_q;

endmodule

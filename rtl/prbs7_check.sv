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
    logic [6:0] history;
    logic [2:0] seen;
    logic [6:0] reference;
    logic [4:0] count;

    history   = start ? 7'h00 : history_q;
    seen      = start ? 3'd0 : seen_q;
    reference = start ? seed : expect_q;
    count     = '0;

    // self-synchronising check
    for (int i = 0; i < WordBits; i++) begin
      if (!absolute && !ignore[i] && seen == 3'd7 && word[i] != (history[6] ^ history[5])) begin
        count = count + 5'd1;
      end
      history = {history[5:0], word[i]};
      if (seen != 3'd7) seen = seen + 3'd1;
    end

    // absolute check
    if (absolute) begin
      logic [WordBits-1:0] difference;
      difference = (word ^ prbs7_word(reference)) & ~ignore;
      for (int i = 0; i < WordBits; i++) count = count + {4'd0, difference[i]};
    end

    history_d     = history_q;
    seen_d        = seen_q;
    expect_d      = expect_q;
    word_errors_d = word_errors_q;
    errors_d      = clear ? 16'd0 : errors_q;
    checked_d     = 1'b0;
    if (valid) begin
      history_d     = history;
      seen_d        = seen;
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

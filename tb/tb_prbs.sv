`timescale 1ns / 1ps
// PRBS7 generator against the checker in both modes
module tb_prbs;
  import rx_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5.0 clk = ~clk;

  logic        load, next;
  logic [6:0]  seed;
  logic [15:0] word;
  logic        clear, absolute, valid, start, checked;
  logic [15:0] check_word, ignore;
  logic [4:0]  word_errors;
  logic [15:0] errors;

  prbs7_gen u_gen (.clk (clk), .rst_n (rst_n), .load (load), .seed (seed), .next (next), .word (word));

  prbs7_check u_check (
    .clk (clk), .rst_n (rst_n), .clear (clear), .absolute (absolute), .seed (seed), .valid (valid),
    .start (start), .word (check_word), .ignore (ignore), .checked (checked), .word_errors (word_errors),
    .errors (errors)
  );

  int failures = 0;

  task automatic expect_count(input string what, input int got, input int want);
    if (got != want) begin
      failures++;
      $display("FAIL: %s: %0d, expected %0d", what, got, want);
    end
  endtask

  // 20 words from the seed through the checker, with one bit flipped in word flip_word (-1 for none)
  // and the stream delayed by shift bits
  task automatic stream(input bit absolute_mode, input int flip_word, input int shift, output int counted);
    logic [15:0] words [21];
    logic [335:0] bits;
    @(negedge clk);
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    for (int w = 0; w < 21; w++) begin
      words[w] = word;
      next = 1'b1;
      @(negedge clk);
    end
    next = 1'b0;
    for (int w = 0; w < 21; w++) bits[16*w +: 16] = words[w];
    bits = bits >> shift;
    absolute = absolute_mode;
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    for (int w = 0; w < 20; w++) begin
      check_word = bits[16*w +: 16];
      if (w == flip_word) check_word[5] = ~check_word[5];
      valid = 1'b1;
      start = (w == 0);
      @(negedge clk);
    end
    valid = 1'b0;
    start = 1'b0;
    @(negedge clk);
    counted = errors;
  endtask

  initial begin
    int counted;
    load = 1'b0; next = 1'b0; clear = 1'b0; absolute = 1'b0; valid = 1'b0; start = 1'b0;
    check_word = '0; ignore = '0;
    seed = 7'h7f;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // first words from 7F, as the lane's own PRBS7 gives them (x^7 + x^6 + 1, first bit first)
    @(negedge clk);
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    expect_count("first word from 7F", word, 16'h3040);
    next = 1'b1;
    @(negedge clk);
    next = 1'b0;
    expect_count("second word from 7F", word, 16'h4f14);

    // a period is 127 bits, so 127 words bring the state back
    for (int w = 0; w < 126; w++) begin
      next = 1'b1;
      @(negedge clk);
    end
    next = 1'b0;
    expect_count("word after 127 words", word, 16'h3040);

    // self-synchronising: clean, one flipped bit (it and the two predictions it feeds), any alignment
    stream(1'b0, -1, 0, counted);
    expect_count("self-synchronising errors, clean", counted, 0);
    stream(1'b0, 5, 0, counted);
    expect_count("self-synchronising errors, one bit flipped", counted, 3);
    stream(1'b0, -1, 3, counted);
    expect_count("self-synchronising errors, three bits off", counted, 0);

    // absolute: clean, one flipped bit, and a stream one bit off fails
    stream(1'b1, -1, 0, counted);
    expect_count("absolute errors, clean", counted, 0);
    stream(1'b1, 5, 0, counted);
    expect_count("absolute errors, one bit flipped", counted, 1);
    stream(1'b1, -1, 1, counted);
    if (counted < 100) begin
      failures++;
      $display("FAIL: absolute check of a stream one bit off found only %0d errors", counted);
    end

    $display("prbs_failures = %0d", failures);
    $finish;
  end

endmodule

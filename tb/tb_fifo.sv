`timescale 1ns / 1ps
// Read FIFO with its own write clock: every slip, runs of one to three bursts, writes held in reset
module tb_fifo;
  import rx_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic wclk = 1'b1;
  logic wrst_n = 1'b0;
  logic [7:0] q = '0;
  logic flush = 1'b0;
  logic [3:0] slip = '0;
  logic req_valid, req_first, req_last;
  logic word_valid, word_take;
  logic [15:0] word;

  always #5.0 clk = ~clk;

  rx_read_fifo u_fifo (
    .wclk (wclk), .wrst_n (wrst_n), .q (q), .clk (clk), .rst_n (rst_n), .flush (flush), .slip (slip),
    .req_valid (req_valid), .req_last (req_last), .word_valid (word_valid),
    .word (word), .word_take (word_take), .left ()
  );

  // word requests, as the controller queues them
  bit request_first [$];
  bit request_last [$];
  always @(negedge clk) begin
    req_valid = request_first.size() > 0;
    req_first = req_valid && request_first[0];
    req_last  = req_valid && request_last[0];
  end
  assign word_take = word_valid && req_valid;

  logic [15:0] words [$];
  always @(posedge clk) begin
    if (word_take) begin
      words.push_back(word);
      void'(request_first.pop_front());
      void'(request_last.pop_front());
    end
  end

  int failures = 0;
  int checked = 0;
  int seed = 7;

  // one read: 2k + 1 groups on wclk, 200 MHz, starting at an offset to clk
  task automatic run(input int bursts, input int slip_value, input real offset);
    logic [63:0] stream;
    logic [15:0] want;
    int groups;
    groups = 2 * bursts + 1;
    for (int i = 0; i < 8 * groups; i++) stream[i] = $dist_uniform(seed, 0, 1);
    @(negedge clk);
    slip = 4'(slip_value);
    words.delete();
    for (int j = 0; j < bursts; j++) begin
      request_first.push_back(j == 0);
      request_last.push_back(j == bursts - 1);
    end
    #(offset);
    for (int g = 0; g < groups; g++) begin
      wclk = 1'b0;
      #2.5;
      q = stream[8*g +: 8];
      #0.3;
      wclk = 1'b1;
      #2.2;
    end
    repeat (20) @(posedge clk);
    if (words.size() != bursts) begin
      failures++;
      $display("FAIL: slip %0d, %0d bursts: %0d words out", slip_value, bursts, words.size());
    end else if (slip_value <= 8) begin
      for (int j = 0; j < bursts; j++) begin
        want = stream[slip_value + 16 * j +: 16];
        checked++;
        if (words[j] !== want) begin
          failures++;
          $display("FAIL: slip %0d, %0d bursts, word %0d: %h, expected %h", slip_value, bursts, j, words[j], want);
        end
      end
    end
  endtask

  initial begin
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // a write clock edge while the write side is held in reset is not taken
    #1.1 wclk = 1'b0;
    #2.0 wclk = 1'b1;
    #5.0 wrst_n = 1'b1;

    for (int s = 0; s < 16; s++) begin
      for (int k = 1; k <= 3; k++) begin
        run(k, s, 0.37 * (s * 3 + k));
      end
      // a whole read after the slips that frame no whole word
      if (s > 8) run(2, 0, 1.9);
    end

    $display("fifo_words_checked = %0d", checked);
    $display("fifo_failures = %0d", failures);
    $finish;
  end

endmodule

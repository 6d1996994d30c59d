`timescale 1ns / 1ps
// Read FIFO of one bit.
// Groups of eight samples are written on the bit's own wclk and cross to clk through Gray pointers with
// two-flop synchronisers. The read side joins the groups of one read into a sample stream, drops the
// first slip samples and hands out 16-bit words, one per request, with the earliest sample in bit 0.
// A read of k bursts brings 2k + 1 groups: the first word takes three and each later word two, and
// whatever is left of the read's groups after its last word is dropped.
module rx_read_fifo
  import rx_pkg::*;
#(
  parameter int unsigned Depth = 16
) (
  // write side
  input  logic                 wclk,
  input  logic                 wrst_n,
  input  logic [GroupBits-1:0] q,

  // read side
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 flush,
  input  logic [SlipBits-1:0]  slip,
  input  logic                 req_valid,
  input  logic                 req_first,
  input  logic                 req_last,
  output logic                 word_valid,
  output logic [WordBits-1:0]  word,
  input  logic                 word_take
);

  localparam int unsigned AddrBits   = $clog2(Depth);
  localparam int unsigned BufferBits = 48;

  function automatic logic [AddrBits:0] gray_to_binary(input logic [AddrBits:0] gray);
    logic [AddrBits:0] binary;
    binary[AddrBits] = gray[AddrBits];
    for (int i = int'(AddrBits) - 1; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  logic [GroupBits-1:0] memory [Depth];

  // Write side

  logic [AddrBits:0] wptr_binary_q, wptr_gray_q;
  logic [AddrBits:0] rptr_gray_meta_q, rptr_gray_sync_q;
  logic [AddrBits:0] rptr_gray_q;
  logic [AddrBits:0] wptr_binary_next;
  logic              full;

  assign full = wptr_gray_q == {~rptr_gray_sync_q[AddrBits:AddrBits-1], rptr_gray_sync_q[AddrBits-2:0]};
  assign wptr_binary_next = wptr_binary_q + {{AddrBits{1'b0}}, ~full};

  // wrst_n is released asynchronously to wclk; the controller does so only while the gate is closed
  always_ff @(posedge wclk or negedge wrst_n) begin
    if (!wrst_n) begin
      wptr_binary_q    <= '0;
      wptr_gray_q      <= '0;
      rptr_gray_meta_q <= '0;
      rptr_gray_sync_q <= '0;
    end else begin
      wptr_binary_q    <= wptr_binary_next;
      wptr_gray_q      <= wptr_binary_next ^ (wptr_binary_next >> 1);
      rptr_gray_meta_q <= rptr_gray_q;
      rptr_gray_sync_q <= rptr_gray_meta_q;
    end
  end

  always_ff @(posedge wclk) begin
    if (!full) memory[wptr_binary_q[AddrBits-1:0]] <= q;
  end

  // Read side

  logic [AddrBits:0] wptr_gray_meta_q, wptr_gray_sync_q;
  logic [AddrBits:0] rptr_binary_d, rptr_binary_q;
  logic [AddrBits:0] available;

  logic [BufferBits-1:0] buffer_d, buffer_q;
  logic [5:0]            fill_d, fill_q;
  logic [5:0]            budget_d, budget_q;
  logic [SlipBits-1:0]   skip_d, skip_q;
  logic                  skip_pending_d, skip_pending_q;
  logic                  loaded_d, loaded_q;
  logic                  last_d, last_q;
  logic                  out_valid_d, out_valid_q;
  logic [WordBits-1:0]   out_word_d, out_word_q;

  assign available = gray_to_binary(wptr_gray_sync_q) - rptr_binary_q;

  always_comb begin
    logic [1:0]            pull;
    logic [WordBits-1:0]   groups;
    logic [BufferBits-1:0] mask;

    buffer_d       = buffer_q;
    fill_d         = fill_q;
    budget_d       = budget_q;
    skip_d         = skip_q;
    skip_pending_d = skip_pending_q;
    loaded_d       = loaded_q;
    last_d         = last_q;
    out_valid_d    = out_valid_q;
    out_word_d     = out_word_q;
    rptr_binary_d  = rptr_binary_q;

    // word handed over
    if (word_take && out_valid_q) begin
      out_valid_d = 1'b0;
      loaded_d    = 1'b0;
    end

    // next request
    if (!loaded_q && req_valid) begin
      loaded_d       = 1'b1;
      last_d         = req_last;
      budget_d       = budget_d + (req_first ? 6'd3 : 6'd2);
      skip_d         = req_first ? slip : '0;
      skip_pending_d = req_first;
    end

    // drop the slip, or cut a word
    if (loaded_q && skip_pending_q) begin
      if (fill_q >= {2'b00, skip_q}) begin
        buffer_d       = buffer_q >> skip_q;
        fill_d         = fill_q - {2'b00, skip_q};
        skip_pending_d = 1'b0;
      end
    end else if (loaded_q && !out_valid_q &&
                 (last_q ? (budget_q == '0) : (fill_q >= 6'd16 || budget_q == '0))) begin
      mask = (fill_q >= 6'd16) ? {BufferBits{1'b1}} : ({{(BufferBits-1){1'b0}}, 1'b1} << fill_q) - 1'b1;
      out_word_d  = buffer_q[WordBits-1:0] & mask[WordBits-1:0];
      out_valid_d = 1'b1;
      if (last_q) begin
        buffer_d = '0;
        fill_d   = '0;
      end else begin
        buffer_d = buffer_q >> WordBits;
        fill_d   = (fill_q >= 6'd16) ? fill_q - 6'd16 : 6'd0;
      end
    end

    // pull up to two groups of the current reads
    pull = 2'd0;
    if (budget_q != '0 && available != '0 && fill_d <= 6'd40) begin
      pull = (budget_q >= 6'd2 && available >= 2 && fill_d <= 6'd32) ? 2'd2 : 2'd1;
    end
    groups = {memory[rptr_binary_q[AddrBits-1:0] + AddrBits'(1)], memory[rptr_binary_q[AddrBits-1:0]]};
    if (pull == 2'd1) groups[WordBits-1:GroupBits] = '0;
    if (pull != 2'd0) begin
      buffer_d      = buffer_d | ({{(BufferBits-WordBits){1'b0}}, groups} << fill_d);
      fill_d        = fill_d + {1'b0, pull, 3'b000};
      budget_d      = budget_d - {4'd0, pull};
      rptr_binary_d = rptr_binary_q + {{(AddrBits-1){1'b0}}, pull};
    end

    if (flush) begin
      buffer_d       = '0;
      fill_d         = '0;
      budget_d       = '0;
      skip_pending_d = 1'b0;
      loaded_d       = 1'b0;
      out_valid_d    = 1'b0;
      rptr_binary_d  = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wptr_gray_meta_q <= '0;
      wptr_gray_sync_q <= '0;
      rptr_binary_q    <= '0;
      rptr_gray_q      <= '0;
      buffer_q         <= '0;
      fill_q           <= '0;
      budget_q         <= '0;
      skip_q           <= '0;
      skip_pending_q   <= 1'b0;
      loaded_q         <= 1'b0;
      last_q           <= 1'b0;
      out_valid_q      <= 1'b0;
      out_word_q       <= '0;
    end else begin
      wptr_gray_meta_q <= flush ? '0 : wptr_gray_q;
      wptr_gray_sync_q <= flush ? '0 : wptr_gray_meta_q;
      rptr_binary_q    <= rptr_binary_d;
      rptr_gray_q      <= rptr_binary_d ^ (rptr_binary_d >> 1);
      buffer_q         <= buffer_d;
      fill_q           <= fill_d;
      budget_q         <= budget_d;
      skip_q           <= skip_d;
      skip_pending_q   <= skip_pending_d;
      loaded_q         <= loaded_d;
      last_q           <= last_d;
      out_valid_q      <= out_valid_d;
      out_word_q       <= out_word_d;
    end
  end

  assign word_valid = out_valid_q;
  assign word       = out_word_q;

endmodule

`timescale 1ns / 1ps
// Read FIFO of one bit.
// Groups of eight samples are written on the bit's own wclk and cross to clk through Gray pointers with
// two-flop synchronisers. A read of k bursts brings 2k + 1 groups, and word j of the read is taken from
// its groups 2j to 2j + 3 at bit offset slip, earliest sample in bit 0. Each word drops two groups from
// the front, and a read's last word drops three, which is all that is left of that read.
module rx_read_fifo
  import rx_pkg::*;
#(
  parameter int unsigned Depth = 8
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
  input  logic                 req_last,
  output logic                 word_valid,
  output logic [WordBits-1:0]  word,
  input  logic                 word_take,
  output logic                 left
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

  // window of up to four groups, the oldest in [7:0]
  logic [4*GroupBits-1:0] window_d, window_q;
  logic [2:0]             held_d, held_q;
  logic [2:0]             need;
  logic [4*GroupBits-1:0] present;

  assign available = gray_to_binary(wptr_gray_sync_q) - rptr_binary_q;

  // word j of a read is stream[slip + 16j +: 16], from groups 2j to 2j + 3; a slip above 8 needs the
  // fourth, which a read's last word does not have
  always_comb begin
    need    = (req_last || slip <= SlipBits'(8)) ? 3'd3 : 3'd4;
    present = '0;
    for (int g = 0; g < 4; g++) begin
      if (3'(g) < held_q && (g < 3 || !req_last)) present[g*GroupBits +: GroupBits] = window_q[g*GroupBits +: GroupBits];
    end
  end

  assign word_valid = req_valid && held_q >= need;
  assign left       = held_q != '0 || available != '0;
  assign word       = present[slip +: WordBits];

  always_comb begin
    logic [2:0] pull;

    window_d      = window_q;
    held_d        = held_q;
    rptr_binary_d = rptr_binary_q;
    pull          = '0;

    // a word taken drops two groups, or three at the end of a read
    if (word_take && word_valid) begin
      if (req_last) begin
        window_d = window_q >> (3 * GroupBits);
        held_d   = held_q - 3'd3;
      end else begin
        window_d = window_q >> (2 * GroupBits);
        held_d   = held_q - 3'd2;
      end
    end

    // refill from the memory, up to two groups a cycle
    if (available != '0 && held_d < 3'd4) pull = (available >= 2 && held_d <= 3'd2) ? 3'd2 : 3'd1;
    for (int g = 0; g < 2; g++) begin
      if (3'(g) < pull) begin
        window_d[(held_d + 3'(g)) * GroupBits +: GroupBits] = memory[rptr_binary_q[AddrBits-1:0] + AddrBits'(g)];
      end
    end
    held_d        = held_d + pull;
    rptr_binary_d = rptr_binary_q + (AddrBits+1)'(pull);

    if (flush) begin
      window_d      = '0;
      held_d        = '0;
      rptr_binary_d = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wptr_gray_meta_q <= '0;
      wptr_gray_sync_q <= '0;
      rptr_binary_q    <= '0;
      rptr_gray_q      <= '0;
      window_q         <= '0;
      held_q           <= '0;
    end else begin
      wptr_gray_meta_q <= flush ? '0 : wptr_gray_q;
      wptr_gray_sync_q <= flush ? '0 : wptr_gray_meta_q;
      rptr_binary_q    <= rptr_binary_d;
      rptr_gray_q      <= rptr_binary_d ^ (rptr_binary_d >> 1);
      window_q         <= window_d;
      held_q           <= held_d;
    end
  end

endmodule

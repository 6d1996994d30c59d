`timescale 1ns / 1ps
// PRBS7 (x^7 + x^6 + 1) words from a loaded state
module prbs7_gen
  import rx_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                load,
  input  logic [6:0]          seed,
  input  logic                next,
  output logic [WordBits-1:0] word
);

  logic [6:0] state_d, state_q;

  always_comb begin
    state_d = state_q;
    if (load) begin
      state_d = seed;
    end else if (next) begin
      state_d = prbs7_advance(state_q);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= 7'h7f;
    end else begin
      state_q <= state_d;
    end
  end

  assign word = prbs7_word(state_q);

endmodule

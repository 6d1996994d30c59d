`timescale 1ns / 1ps
// Unsigned restoring divider, one quotient bit a cycle
module rx_divide #(
  parameter int unsigned Width = 24
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [Width-1:0] numerator,
  input  logic [Width-1:0] denominator,
  output logic             done,
  output logic [Width-1:0] quotient
);

  localparam int unsigned CountBits = $clog2(Width + 1);

  logic [Width-1:0]     quotient_d, quotient_q;
  logic [Width-1:0]     divisor_d, divisor_q;
  logic [Width:0]       remainder_d, remainder_q;
  logic [CountBits-1:0] count_d, count_q;
  logic                 busy_d, busy_q;
  logic                 done_d, done_q;

  always_comb begin
    logic [Width:0] trial;

    quotient_d  = quotient_q;
    divisor_d   = divisor_q;
    remainder_d = remainder_q;
    count_d     = count_q;
    busy_d      = busy_q;
    done_d      = 1'b0;

    if (start) begin
      quotient_d  = numerator;
      divisor_d   = denominator;
      remainder_d = '0;
      count_d     = CountBits'(Width);
      busy_d      = 1'b1;
    end else if (busy_q) begin
      trial = {remainder_q[Width-1:0], quotient_q[Width-1]};
      if (trial >= {1'b0, divisor_q}) begin
        remainder_d = trial - {1'b0, divisor_q};
        quotient_d  = {quotient_q[Width-2:0], 1'b1};
      end else begin
        remainder_d = trial;
        quotient_d  = {quotient_q[Width-2:0], 1'b0};
      end
      count_d = count_q - 1'b1;
      if (count_q == CountBits'(1)) begin
        busy_d = 1'b0;
        done_d = 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quotient_q  <= '0;
      divisor_q   <= '0;
      remainder_q <= '0;
      count_q     <= '0;
      busy_q      <= 1'b0;
      done_q      <= 1'b0;
    end else begin
      quotient_q  <= quotient_d;
      divisor_q   <= divisor_d;
      remainder_q <= remainder_d;
      count_q     <= count_d;
      busy_q      <= busy_d;
      done_q      <= done_d;
    end
  end

  assign done     = done_q;
  assign quotient = quotient_q;

endmodule

`timescale 1ns / 1ps
// Bias hold timer, counted on ref_clk.
// The count starts again whenever the controller asks, and settled rises once HoldCycles ref_clk
// cycles have passed since then; a heartbeat toggles on every ref_clk cycle so that the controller
// can see the clock stop.
module rx_ref_timer #(
  parameter int unsigned HoldCycles = 100
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic restart,
  output logic settled,
  output logic heartbeat
);

  localparam int unsigned CountBits = $clog2(HoldCycles + 1);

  logic                 restart_meta_q, restart_sync_q;
  logic [CountBits-1:0] count_d, count_q;
  logic                 heartbeat_q;

  always_comb begin
    count_d = count_q;
    if (restart_sync_q) begin
      count_d = '0;
    end else if (count_q != CountBits'(HoldCycles)) begin
      count_d = count_q + 1'b1;
    end
  end

  // rst_n is released asynchronously to ref_clk; the count only starts over, so a late first edge is harmless
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      restart_meta_q <= 1'b1;
      restart_sync_q <= 1'b1;
      count_q        <= '0;
      heartbeat_q    <= 1'b0;
    end else begin
      restart_meta_q <= restart;
      restart_sync_q <= restart_meta_q;
      count_q        <= count_d;
      heartbeat_q    <= ~heartbeat_q;
    end
  end

  assign settled   = count_q == CountBits'(HoldCycles);
  assign heartbeat = heartbeat_q;

endmodule

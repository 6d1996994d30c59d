`timescale 1ns / 1ps
// DRAM read side for the testbenches.
// Every read accepted by rx_ctrl (rd_cmd and rd_ready high at a clk edge) is answered after
// latency_cycles clk cycles plus offset_ps: the strobe is driven low for half a tCK, toggles for a
// 2 tCK preamble, carries the BL16 burst edge-aligned with DQ and ends with a 1.5 tCK postamble
// before both strobe legs are released. A read in the clk cycle after another is seamless and
// continues the burst. Each run of seamless reads starts every bit's PRBS7 again from its seed
// (rx_pkg::PrbsSeeds), so a run of k reads carries bits 0 to 16k - 1 of the sequence. The model
// flags a run whose preamble would start before the previous run has released the strobe.
module dram_model
  import rx_pkg::*;
#(
  parameter real Unit = 0.625   // ns, one UI at 1.6 Gb/s
) (
  input  logic               clk,
  input  logic               accept,
  output logic [NumBits-1:0] dram_dq,
  output logic               dram_dqs,
  output logic               dram_dqs_drive
);

  int  latency_cycles = 4;
  real offset_ps      = 3000.0;
  int  overlaps       = 0;
  int  runs           = 0;
  int  bursts         = 0;

  // run queue: start time of bit 0 and the number of bursts
  real run_start [$];
  int  run_bursts [$];
  longint cycle = 0;
  longint last_accept = -10;
  real busy_until = 0.0;
  event run_added;

  always @(posedge clk) begin
    cycle = cycle + 1;
    if (accept) begin
      bursts = bursts + 1;
      if (last_accept == cycle - 1 && run_bursts.size() > 0) begin
        run_bursts[run_bursts.size() - 1] = run_bursts[run_bursts.size() - 1] + 1;
      end else begin
        run_start.push_back($realtime + latency_cycles * 10.0 + offset_ps / 1000.0);
        run_bursts.push_back(1);
        runs = runs + 1;
        -> run_added;
      end
      last_accept = cycle;
    end
  end

  initial begin
    dram_dq        = '0;
    dram_dqs       = 1'b0;
    dram_dqs_drive = 1'b0;
  end

  // driver
  initial begin : drive
    real start;
    int  index;
    int  count;
    logic [6:0] state [NumBits];
    forever begin
      while (run_start.size() == 0) @(run_added);
      start = run_start[0];
      if (start - 5.0 * Unit < busy_until) begin
        overlaps = overlaps + 1;
        $display("dram_model: run at %0.3f ns starts before the strobe of the last run is released", start);
      end
      if (start - 5.0 * Unit > $realtime) #(start - 5.0 * Unit - $realtime);
      dram_dqs_drive = 1'b1;
      dram_dqs       = 1'b0;
      for (int b = 0; b < NumBits; b++) state[b] = prbs_seed(b);

      // preamble
      for (int edge_index = -4; edge_index < 0; edge_index++) begin
        #(start + edge_index * Unit - $realtime);
        dram_dqs = (edge_index % 2 == 0);
      end

      // bursts, which may grow while they are sent
      index = 0;
      while (index < 16 * run_bursts[0]) begin
        #(start + index * Unit - $realtime);
        dram_dqs = (index % 2 == 0);
        for (int b = 0; b < NumBits; b++) begin
          state[b]   = prbs7_step(state[b]);
          dram_dq[b] = state[b][0];
        end
        index = index + 1;
      end

      // postamble
      count = run_bursts[0];
      #(start + 16 * count * Unit - $realtime);
      dram_dqs = 1'b1;
      dram_dq  = '0;
      #(Unit);
      dram_dqs = 1'b0;
      #(2.0 * Unit);
      dram_dqs_drive = 1'b0;
      busy_until = $realtime;
      void'(run_start.pop_front());
      void'(run_bursts.pop_front());
    end
  end

endmodule

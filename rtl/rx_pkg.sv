`timescale 1ns / 1ps
// Widths, codes and timing of the damrx read logic
package rx_pkg;

  // byte and word shape
  localparam int unsigned NumBits   = 8;
  localparam int unsigned WordBits  = 16;
  localparam int unsigned GroupBits = 8;

  // lane codes
  localparam int unsigned TermBits   = 5;
  localparam int unsigned VrefBits   = 6;
  localparam int unsigned DqsBits    = 6;
  localparam int unsigned DeskewBits = 5;
  localparam int unsigned SlipBits   = 4;
  localparam int unsigned GateBits   = 4;

  localparam logic [TermBits-1:0]   TermDefault   = 5'h1f;
  localparam logic [VrefBits-1:0]   VrefDefault   = 6'd32;
  localparam logic [DqsBits-1:0]    DqsDefault    = 6'd32;
  localparam logic [DeskewBits-1:0] DeskewDefault = 5'd16;
  localparam logic [SlipBits-1:0]   SlipDefault   = 4'd6;
  localparam logic [GateBits-1:0]   GateDefault   = 4'd4;

  // Gate timing in clk cycles. The arm rises GateDelay cycles after a read is accepted and falls
  // GateHold cycles after the last accepted read of a run, so two runs must be GateHold + 2 apart.
  localparam int unsigned GateHold = 5;
  localparam int unsigned ReadGap  = GateHold + 2;

  // A word not complete this many clk cycles after its read was accepted is given up
  localparam int unsigned ReadTimeout = 48;

  // Words accepted but not yet delivered
  localparam int unsigned MaxOutstanding = 15;

  // Reads wait this many clk cycles after a VREF change of one code, and after a larger one. The VREF
  // bench settles one code in 100 to 184 ns and the whole ladder in up to 1.8 us.
  localparam logic [7:0] VrefStepWaitDefault = 8'd20;
  localparam logic [7:0] VrefJumpWaitDefault = 8'd190;

  // PRBS7 seed of each bit (bit 7 last), the state before its first bit; bit 7 matches the lane's own data
  localparam logic [NumBits*7-1:0] PrbsSeeds = {7'h7f, 7'h0d, 7'h6b, 7'h59, 7'h47, 7'h35, 7'h23, 7'h11};

  function automatic logic [6:0] prbs_seed(input int unsigned bit_index);
    return PrbsSeeds[bit_index*7 +: 7];
  endfunction

  // x^7 + x^6 + 1, newest bit in [0]
  function automatic logic [6:0] prbs7_step(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  // The first WordBits bits from a state, first in time in [0]
  function automatic logic [WordBits-1:0] prbs7_word(input logic [6:0] state);
    logic [6:0] next_state;
    logic [WordBits-1:0] word;
    next_state = state;
    for (int i = 0; i < WordBits; i++) begin
      next_state = prbs7_step(next_state);
      word[i] = next_state[0];
    end
    return word;
  endfunction

  // The state after WordBits bits
  function automatic logic [6:0] prbs7_advance(input logic [6:0] state);
    logic [6:0] next_state;
    next_state = state;
    for (int i = 0; i < WordBits; i++) next_state = prbs7_step(next_state);
    return next_state;
  endfunction

  // training steps, also the index of each step's time-out flag
  typedef enum logic [2:0] {
    StepGate   = 3'd0,
    StepCoarse = 3'd1,
    StepVref   = 3'd2,
    StepFine   = 3'd3,
    StepSlip   = 3'd4,
    StepCheck  = 3'd5,
    StepIdle   = 3'd7
  } train_step_e;

  localparam int unsigned NumSteps = 6;

endpackage

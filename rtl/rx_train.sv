`timescale 1ns / 1ps
// Training sequencer of the eight bits.
// It runs gate training, coarse timing at VREF code 32, the VREF search, fine timing, the slip step and a
// last VREF check, asking the controller for reads and judging each bit's words with a PRBS7 checker.
// Timing sweeps the DQS line with every deskew at 16, and in coarse timing also at 0 and 31, which gives
// the deskew-to-DQS step ratio and the length of one UI in DQS codes before the bits are centred.
// A step that runs past twice its planned length, or finds no result, raises its flag and leaves the
// default codes; a channel in which no VREF opens a window raises the closed-channel flag.
module rx_train
  import rx_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          start,
  input  logic                          abort,
  input  logic [7:0]                    vref_jump_wait,

  // reads
  output logic                          read_req,
  output logic [2:0]                    read_words,
  input  logic                          read_done,
  input  logic                          read_timeout,
  input  logic                          word_valid,
  input  logic                          word_first,
  input  logic [NumBits*WordBits-1:0]   word,

  // codes
  output logic [VrefBits-1:0]           vref,
  output logic [DqsBits-1:0]            dqs,
  output logic [NumBits*DeskewBits-1:0] deskew,
  output logic [NumBits*SlipBits-1:0]   slip,
  output logic [GateBits-1:0]           gate,

  // state
  output logic                          busy,
  output logic                          done,
  output logic                          error,
  output logic                          closed_channel,
  output logic [NumSteps-1:0]           step_flags,
  output train_step_e                   step,
  output logic [15:0]                   cycles
);

  localparam int unsigned Edges      = 4;
  localparam int unsigned Sweeps     = 3;
  localparam int unsigned SweepWords = 7;
  localparam int unsigned ScanWords  = 3;    // the VREF scan only picks a code, and coarse timing reads it again
  localparam int unsigned Confirm    = 4;    // codes a new level must hold in a sweep
  localparam int unsigned Solid      = 6;    // passes in a row that the last sweep takes as part of a window
  localparam int unsigned EdgeBits   = 7;    // edge places in half DQS codes

  // window edges are searched for between these shifts, in DQS codes
  localparam int unsigned ShiftMin0  = 7;    // deskew 16 to 0: 16 steps at a ratio of 0.4 to 2
  localparam int unsigned ShiftMax0  = 32;
  localparam int unsigned ShiftMin31 = 6;    // deskew 16 to 31: 15 steps
  localparam int unsigned ShiftMax31 = 30;
  localparam int unsigned PeriodMin  = 28;   // one UI is 625 ps, and a DQS step is 5 to 22 ps
  localparam int unsigned PeriodMax  = 125;

  typedef enum logic [1:0] {
    MeasureSelf,
    MeasureAbsolute,
    MeasureDelivery
  } measure_mode_e;

  typedef enum logic [4:0] {
    TrainIdle,
    TrainMeasure,
    TrainMeasureEnd,
    TrainGateSet,
    TrainGateEval,
    TrainSweepSet,
    TrainSweepEval,
    TrainRatio,
    TrainRatioDivide,
    TrainPeriod,
    TrainPeriodDivide,
    TrainCentres,
    TrainCentring,
    TrainRefine,
    TrainNoWindow,
    TrainRescueSet,
    TrainRescueEval,
    TrainVrefSet,
    TrainVrefEval,
    TrainSlipSet,
    TrainSlipEval,
    TrainDone,
    TrainFail,
    TrainClosed
  } train_state_e;

  typedef enum logic [1:0] {
    VrefProbe,
    VrefDown,
    VrefUp,
    VrefScan
  } vref_phase_e;

  // Registers

  train_state_e  state_d, state_q;
  train_state_e  return_d, return_q;
  train_step_e   step_d, step_q;
  measure_mode_e mode_d, mode_q;
  vref_phase_e   vref_phase_d, vref_phase_q;

  logic [2:0]                    words_wanted_d, words_wanted_q;
  logic [2:0]                    words_seen_d, words_seen_q;
  logic                          timed_out_d, timed_out_q;
  logic [1:0]                    settle_d, settle_q;
  logic [NumBits-1:0]            pass_d, pass_q;
  logic                          read_req_d, read_req_q;
  logic                          check_clear;

  logic [VrefBits-1:0]           vref_d, vref_q;
  logic [DqsBits-1:0]            dqs_d, dqs_q;
  logic [NumBits*DeskewBits-1:0] deskew_d, deskew_q;
  logic [NumBits*SlipBits-1:0]   slip_d, slip_q;
  logic [GateBits-1:0]           gate_d, gate_q;

  logic                          fine_d, fine_q;
  logic                          refine_d, refine_q;
  logic [NumBits*DeskewBits-1:0] base_deskew_d, base_deskew_q;
  logic [DqsBits-1:0]            target_dqs_d, target_dqs_q;
  logic                          rescued_d, rescued_q;
  logic                          found_d, found_q;
  logic [GateBits-1:0]           gate_high_d, gate_high_q;
  logic [GateBits-1:0]           gate_low_d, gate_low_q;
  logic [1:0]                    sweep_d, sweep_q;
  logic [DqsBits-1:0]            code_d, code_q;

  // edge lists, flattened: sweep, then bit, then entry
  // Edge lists, one block a bit, and in it a list a sweep. The sequencer reads the lists of one bit at
  // a time, picked out once, which keeps the wide selects off every read.
  localparam int unsigned CodeBlock  = Sweeps * Edges * EdgeBits;
  localparam int unsigned RiseBlock  = Sweeps * Edges;
  localparam int unsigned CountBlock = Sweeps * 3;
  logic [NumBits*CodeBlock-1:0]   edge_code_d, edge_code_q;
  logic [NumBits*RiseBlock-1:0]   edge_rise_d, edge_rise_q;
  logic [NumBits*CountBlock-1:0]  edge_count_d, edge_count_q;
  logic [CodeBlock-1:0]           bit_codes;
  logic [RiseBlock-1:0]           bit_rises;
  logic [CountBlock-1:0]          bit_counts;
  logic [NumBits-1:0]                                     level_d, level_q;
  logic [2*NumBits-1:0]                                   change_d, change_q;
  logic [DqsBits*NumBits-1:0]                             last_old_d, last_old_q;
  logic [NumBits-1:0][2:0]                                run_d, run_q;
  logic [NumBits-1:0][DqsBits-1:0]                        solid_d, solid_q;

  logic [2:0]                    bit_d, bit_q;
  logic [3:0]                    entry_d, entry_q;
  logic [3:0]                    pair_d, pair_q;
  // deskew step over DQS step, 8 fraction bits, below code 16 (low) and above it (high)
  logic [15:0]                   low_sum_d, low_sum_q, low_steps_d, low_steps_q;
  logic [15:0]                   high_sum_d, high_sum_q, high_steps_d, high_steps_q;
  logic [15:0]                   ratio_low_d, ratio_low_q, ratio_high_d, ratio_high_q;
  logic [15:0]                   inverse_low_d, inverse_low_q, inverse_high_d, inverse_high_q;
  logic [1:0]                    division_d, division_q;
  logic [23:0]                   period_sum_d, period_sum_q;
  logic [15:0]                   period_count_d, period_count_q;
  logic [15:0]                   period_d, period_q;          // DQS codes in one UI, 4 fraction bits
  logic [NumBits-1:0][15:0]      coarse_centre_d, coarse_centre_q;
  logic                          stretch_d, stretch_q;
  logic                          best_have_d, best_have_q;
  logic signed [15:0]            best_width_d, best_width_q;
  logic signed [15:0]            best_centre_d, best_centre_q;
  logic [NumBits-1:0][15:0]      centre_d, centre_q;
  logic [NumBits-1:0][10:0]      width_d, width_q;
  logic [NumBits-1:0]            centre_valid_d, centre_valid_q;

  logic [NumBits-1:0]            seen_d, seen_q;
  logic [NumBits-1:0]            window_seen_d, window_seen_q;
  logic [1:0]                    phase_d, phase_q;
  logic [VrefBits-1:0]           vref_low_d, vref_low_q;
  logic [VrefBits-1:0]           vref_high_d, vref_high_q;
  logic [6:0]                    below_d, below_q;
  logic [6:0]                    above_d, above_q;
  logic                          in_run_d, in_run_q;
  logic [VrefBits-1:0]           run_start_d, run_start_q;
  logic [VrefBits:0]             best_length_d, best_length_q;
  logic [VrefBits-1:0]           best_low_d, best_low_q;

  logic [SlipBits-1:0]           candidate_d, candidate_q;
  logic [NumBits-1:0]            slip_found_d, slip_found_q;
  logic [NumBits-1:0]            slip_multiple_d, slip_multiple_q;
  logic                          retried_d, retried_q;
  logic [NumBits*SlipBits-1:0]   slip_kept_d, slip_kept_q;

  logic [NumSteps-1:0]           flags_d, flags_q;
  logic                          closed_d, closed_q;
  logic                          done_d, done_q;
  logic                          error_d, error_q;
  logic [16:0]                   step_cycles_d, step_cycles_q;
  logic [15:0]                   cycles_d, cycles_q;

  // Divider and centring

  logic        divide_start;
  logic [23:0] divide_numerator, divide_denominator;
  logic        divide_done;
  logic [23:0] divide_quotient;

  rx_divide #(.Width(24)) u_divide (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .done        (divide_done),
    .quotient    (divide_quotient)
  );

  logic                          centre_start;
  logic                          centre_done;
  logic [DqsBits-1:0]            centre_dqs;
  logic [NumBits*DeskewBits-1:0] centre_deskew;

  rx_centre u_centre (
    .clk           (clk),
    .rst_n         (rst_n),
    .start         (centre_start),
    .centre        (centre_q),
    .period        (period_q),
    .ratio_low     (ratio_low_q),
    .ratio_high    (ratio_high_q),
    .inverse_low   (inverse_low_q),
    .inverse_high  (inverse_high_q),
    .done          (centre_done),
    .dqs           (centre_dqs),
    .deskew        (centre_deskew)
  );

  // Checkers

  // At slip 8 the last eight samples of a run lie beyond the burst when the strobe is late, so they
  // are left out of the self-synchronising check.
  logic [WordBits-1:0] ignore;
  assign ignore = (mode_q == MeasureSelf && words_seen_q == words_wanted_q - 3'd1) ? 16'hff00 : 16'h0000;

  logic [NumBits-1:0]       check_done;
  logic [NumBits-1:0][15:0] check_errors;

  for (genvar n = 0; n < NumBits; n++) begin : g_check
    logic [4:0]  word_errors;
    logic        checked;
    logic [15:0] errors;
    logic [6:0]  seed;
    assign seed = PrbsSeeds[n*7 +: 7];
    prbs7_check u_check (
      .clk         (clk),
      .rst_n       (rst_n),
      .clear       (check_clear),
      .absolute    (mode_q == MeasureAbsolute),
      .seed        (seed),
      .valid       (word_valid && state_q == TrainMeasure),
      .start       (word_first),
      .word        (word[n*WordBits +: WordBits]),
      .ignore      (ignore),
      .checked     (checked),
      .word_errors (word_errors),
      .errors      (errors)
    );
    assign check_done[n]   = checked;
    assign check_errors[n] = errors;
  end

  function automatic logic [EdgeBits-1:0] code_at(input logic [CodeBlock-1:0] codes, input logic [1:0] sweep,
                                                  input logic [1:0] entry);
    return codes[(int'(sweep) * Edges + int'(entry)) * EdgeBits +: EdgeBits];
  endfunction

  function automatic logic rise_at(input logic [RiseBlock-1:0] rises, input logic [1:0] sweep, input logic [1:0] entry);
    return rises[int'(sweep) * Edges + int'(entry)];
  endfunction

  function automatic logic [2:0] count_at(input logic [CountBlock-1:0] counts, input logic [1:0] sweep);
    return counts[int'(sweep) * 3 +: 3];
  endfunction

  assign bit_codes  = edge_code_q[bit_q * CodeBlock +: CodeBlock];
  assign bit_rises  = edge_rise_q[bit_q * RiseBlock +: RiseBlock];
  assign bit_counts = edge_count_q[bit_q * CountBlock +: CountBlock];

  // Edge positions in DQS codes at deskew 16, 4 fraction bits

  function automatic logic signed [15:0] edge_position(input logic [1:0] sweep, input logic [EdgeBits-1:0] code,
                                                       input logic [15:0] ratio_low, input logic [15:0] ratio_high);
    logic signed [15:0] position;
    position = $signed({6'd0, code, 3'd0});
    if (sweep == 2'd1) position = position - $signed(ratio_low);
    else if (sweep == 2'd2) position = position + $signed(16'((20'(ratio_high) * 20'd15) >> 4));
    return position;
  endfunction

  logic [DqsBits-1:0] step_size;
  logic [2:0]         solid_run;
  // only the last sweep, with the deskews found, steps one code at a time
  assign step_size = refine_q ? 6'd1 : 6'd2;
  assign solid_run = refine_q ? 3'(Solid) : 3'(Confirm);

  // twice each step's planned length, in clk cycles
  logic [16:0] limit;
  always_comb begin
    unique case (step_q)
      StepGate:   limit = 17'd2048;
      StepCoarse: limit = 17'd8192;
      StepFine:   limit = 17'd16384;
      StepSlip:   limit = 17'd2048;
      // a VREF step may scan four DQS codes at every VREF code
      default:    limit = ({9'd0, vref_jump_wait} + 17'd128) << 7;
    endcase
  end

  function automatic logic signed [15:0] abs16(input logic signed [15:0] value);
    return (value < 0) ? -value : value;
  endfunction

  // Sequencer

  always_comb begin
    logic [NumBits-1:0] pass_now;
    logic signed [15:0] position_i, position_j, difference;
    logic [1:0]         sweep_i, sweep_j;
    logic [1:0]         entry_i, entry_j;
    logic               have;
    logic               finish;
    logic               settled;
    logic [DqsBits-1:0] last_code;
    logic signed [15:0] residual;
    logic signed [15:0] offset;
    logic signed [25:0] moved;
    logic [9:0]         magnitude;
    logic [21:0]        scaled;
    logic [EdgeBits-1:0] edge_value;
    logic [VrefBits-1:0] final_low, final_high;
    logic [10:0]        half_width;

    state_d          = state_q;
    return_d         = return_q;
    step_d           = step_q;
    mode_d           = mode_q;
    vref_phase_d     = vref_phase_q;
    words_wanted_d   = words_wanted_q;
    words_seen_d     = words_seen_q;
    timed_out_d      = timed_out_q;
    settle_d         = settle_q;
    pass_d           = pass_q;
    read_req_d       = 1'b0;
    check_clear      = 1'b0;
    vref_d           = vref_q;
    dqs_d            = dqs_q;
    deskew_d         = deskew_q;
    slip_d           = slip_q;
    gate_d           = gate_q;
    fine_d           = fine_q;
    refine_d         = refine_q;
    base_deskew_d    = base_deskew_q;
    target_dqs_d     = target_dqs_q;
    rescued_d        = rescued_q;
    found_d          = found_q;
    gate_high_d      = gate_high_q;
    gate_low_d       = gate_low_q;
    sweep_d          = sweep_q;
    code_d           = code_q;
    edge_code_d      = edge_code_q;
    edge_rise_d      = edge_rise_q;
    edge_count_d     = edge_count_q;
    level_d          = level_q;
    change_d         = change_q;
    last_old_d       = last_old_q;
    run_d            = run_q;
    solid_d          = solid_q;
    bit_d            = bit_q;
    entry_d          = entry_q;
    pair_d           = pair_q;
    low_sum_d        = low_sum_q;
    low_steps_d      = low_steps_q;
    high_sum_d       = high_sum_q;
    high_steps_d     = high_steps_q;
    ratio_low_d      = ratio_low_q;
    ratio_high_d     = ratio_high_q;
    inverse_low_d    = inverse_low_q;
    inverse_high_d   = inverse_high_q;
    division_d       = division_q;
    period_sum_d     = period_sum_q;
    period_count_d   = period_count_q;
    period_d         = period_q;
    coarse_centre_d  = coarse_centre_q;
    stretch_d        = stretch_q;
    best_have_d      = best_have_q;
    best_width_d     = best_width_q;
    best_centre_d    = best_centre_q;
    centre_d         = centre_q;
    width_d          = width_q;
    centre_valid_d   = centre_valid_q;
    seen_d           = seen_q;
    window_seen_d    = window_seen_q;
    phase_d          = phase_q;
    vref_low_d       = vref_low_q;
    vref_high_d      = vref_high_q;
    below_d          = below_q;
    above_d          = above_q;
    in_run_d         = in_run_q;
    run_start_d      = run_start_q;
    best_length_d    = best_length_q;
    best_low_d       = best_low_q;
    candidate_d      = candidate_q;
    slip_found_d     = slip_found_q;
    slip_multiple_d  = slip_multiple_q;
    retried_d        = retried_q;
    slip_kept_d      = slip_kept_q;
    flags_d          = flags_q;
    closed_d         = closed_q;
    done_d           = done_q;
    error_d          = error_q;
    step_cycles_d    = step_cycles_q + 17'd1;
    cycles_d         = (state_q != TrainIdle && cycles_q != 16'hffff) ? cycles_q + 16'd1 : cycles_q;
    divide_start       = 1'b0;
    divide_numerator   = '0;
    divide_denominator = 24'd1;
    centre_start     = 1'b0;
    pass_now         = '0;
    position_i       = '0;
    position_j       = '0;
    difference       = '0;
    sweep_i          = '0;
    sweep_j          = '0;
    entry_i          = '0;
    entry_j          = '0;
    have             = 1'b0;
    finish           = 1'b0;
    settled          = 1'b0;
    last_code        = '0;
    residual         = '0;
    offset           = '0;
    moved            = '0;
    magnitude        = '0;
    scaled           = '0;
    edge_value       = '0;
    final_low        = '0;
    final_high       = '0;
    half_width       = '0;

    unique case (state_q)
      TrainIdle: begin
        if (start) begin
          vref_d        = VrefDefault;
          dqs_d         = DqsDefault;
          deskew_d      = {NumBits{DeskewDefault}};
          slip_d        = {NumBits{4'd8}};
          gate_d        = {GateBits{1'b1}};
          flags_d       = '0;
          closed_d      = 1'b0;
          done_d        = 1'b0;
          error_d       = 1'b0;
          rescued_d     = 1'b0;
          found_d       = 1'b0;
          refine_d      = 1'b0;
          cycles_d      = '0;
          step_d        = StepGate;
          step_cycles_d = '0;
          state_d       = TrainGateSet;
        end
      end

      // One read and its verdict per bit
      TrainMeasure: begin
        if (word_valid) words_seen_d = words_seen_q + 3'd1;
        if (read_done) begin
          timed_out_d = read_timeout;
          settle_d    = 2'd0;
          state_d     = TrainMeasureEnd;
        end
      end

      TrainMeasureEnd: begin
        settle_d = settle_q - 2'd1;
        if (settle_q == 2'd0) begin
          for (int b = 0; b < NumBits; b++) begin
            pass_d[b] = !timed_out_q && words_seen_q == words_wanted_q &&
                        (mode_q == MeasureDelivery || check_errors[b] == 16'd0);
          end
          state_d = return_q;
        end
      end

      // Gate: arm one word clock earlier each read, then take the middle of the passing delays
      TrainGateSet: begin
        mode_d         = MeasureDelivery;
        words_wanted_d = 3'd1;
        return_d       = TrainGateEval;
        state_d        = TrainMeasure;
        words_seen_d   = '0;
        read_req_d     = 1'b1;
        check_clear    = 1'b1;
      end

      TrainGateEval: begin
        if (&pass_q) begin
          if (!found_q) gate_high_d = gate_q;
          found_d    = 1'b1;
          gate_low_d = gate_q;
        end
        if ((found_q && !(&pass_q)) || gate_q == GateBits'(1)) begin
          if (found_d) begin
            gate_d        = GateBits'(({1'b0, gate_high_d} + {1'b0, gate_low_d}) >> 1);
            step_d        = StepCoarse;
            step_cycles_d = '0;
            vref_d        = VrefDefault;
            fine_d        = 1'b0;
            sweep_d       = '0;
            code_d        = '0;
            edge_count_d  = '0;
            window_seen_d = '0;
            state_d       = TrainSweepSet;
          end else begin
            state_d = TrainFail;
          end
        end else begin
          gate_d  = gate_q - GateBits'(1);
          state_d = TrainGateSet;
        end
      end

      // Timing sweeps over the DQS line, every deskew at 16, 0 or 31
      TrainSweepSet: begin
        dqs_d = code_q;
        unique case (sweep_q)
          2'd1:    deskew_d = {NumBits{5'd0}};
          2'd2:    deskew_d = {NumBits{5'd31}};
          default: deskew_d = refine_q ? base_deskew_q : {NumBits{DeskewDefault}};
        endcase
        slip_d         = {NumBits{4'd8}};
        mode_d         = MeasureSelf;
        words_wanted_d = 3'(SweepWords);
        return_d       = TrainSweepEval;
        state_d        = TrainMeasure;
        words_seen_d   = '0;
        read_req_d     = 1'b1;
        check_clear    = 1'b1;
      end

      TrainSweepEval: begin
        window_seen_d = window_seen_q | pass_q;
        // A level change counts once it holds for four points. Both edges of a window are put at the outer
        // ends of its outermost solid runs of passes (six in a row in the last sweep, four in the others).
        // Short islands of passes lie 40 to 80 ps outside some windows, and where the gap to them is under
        // four points they would otherwise widen the window on one side only. An edge goes halfway
        // between the two points around it, in half codes.
        for (int b = 0; b < NumBits; b++) begin
          if (code_q == '0) begin
            level_d[b]             = pass_q[b];
            change_d[b*2 +: 2]     = '0;
            last_old_d[b*DqsBits +: DqsBits] = '0;
            run_d[b]               = {2'd0, pass_q[b]};
            solid_d[b]             = '0;
          end else begin
            if (!pass_q[b]) run_d[b] = '0;
            else if (run_q[b] != solid_run) run_d[b] = run_q[b] + 3'd1;
            if (run_d[b] == solid_run) solid_d[b] = code_q;

            if (pass_q[b] != level_q[b]) begin
              if (change_q[b*2 +: 2] == 2'(Confirm - 1)) begin
                // a level seen only at the first code of the sweep gives no edge: that first read comes
                // right after the largest code change and is not trusted
                if (!pass_q[b] && solid_q[b] != '0)
                  edge_value = {1'b0, solid_q[b]} + {1'b0, solid_q[b] + step_size};
                else
                  edge_value = {1'b0, last_old_q[b*DqsBits +: DqsBits]} + {1'b0, code_q - 6'(Confirm - 1) * step_size};
                if (last_old_q[b*DqsBits +: DqsBits] != '0) begin
                  for (int l = 0; l < Sweeps; l++) begin
                    for (int k = 0; k < Edges; k++) begin
                      if (sweep_q == 2'(l) && edge_count_q[b*CountBlock + l*3 +: 3] == 3'(k)) begin
                        edge_code_d[b*CodeBlock + (l*Edges + k)*EdgeBits +: EdgeBits] = edge_value;
                        edge_rise_d[b*RiseBlock + l*Edges + k] = pass_q[b];
                        edge_count_d[b*CountBlock + l*3 +: 3] = 3'(k + 1);
                      end
                    end
                  end
                end
                level_d[b]         = pass_q[b];
                change_d[b*2 +: 2] = '0;
                last_old_d[b*DqsBits +: DqsBits] = code_q;
              end else begin
                change_d[b*2 +: 2] = change_q[b*2 +: 2] + 2'd1;
              end
            end else begin
              change_d[b*2 +: 2] = '0;
              last_old_d[b*DqsBits +: DqsBits] = code_q;
            end
          end
        end

        // The last sweep stops once it is a quarter UI past the DQS code with every bit failing, because a
        // window that starts after that has its middle too far from the code to be taken.
        settled = refine_q && ({5'd0, code_q, 4'd0} > {5'd0, target_dqs_q, 4'd0} + {1'b0, period_q >> 2});
        for (int b = 0; b < NumBits; b++) begin
          if (level_d[b] || change_d[b*2 +: 2] != '0) settled = 1'b0;
        end

        // the next point is read at once
        last_code = refine_q ? 6'd63 : 6'd62;
        if (!settled && (code_q != last_code || (sweep_q != 2'd2 && !fine_q))) begin
          if (code_q != last_code) begin
            code_d = code_q + (refine_q ? 6'd1 : 6'd2);
          end else begin
            code_d  = '0;
            sweep_d = sweep_q + 2'd1;
          end
          dqs_d = code_d;
          unique case (sweep_d)
            2'd1:    deskew_d = {NumBits{5'd0}};
            2'd2:    deskew_d = {NumBits{5'd31}};
            default: deskew_d = refine_q ? base_deskew_q : {NumBits{DeskewDefault}};
          endcase
          return_d     = TrainSweepEval;
          state_d      = TrainMeasure;
          words_seen_d = '0;
          read_req_d   = 1'b1;
          check_clear  = 1'b1;
        end else if (refine_q) begin
          bit_d   = '0;
          state_d = TrainRefine;
        end else if (fine_q) begin
          bit_d   = '0;
          state_d = TrainCentres;
        end else if (!(&window_seen_d)) begin
          state_d = TrainNoWindow;
        end else begin
          bit_d         = '0;
          entry_d       = '0;
          low_sum_d     = '0;
          low_steps_d   = '0;
          high_sum_d    = '0;
          high_steps_d  = '0;
          state_d       = TrainRatio;
        end
      end

      // Deskew-to-DQS ratio from edges seen in two sweeps, one pair of list entries a cycle
      TrainRatio: begin
        entry_i = entry_q[3:2];
        entry_j = entry_q[1:0];
        if (3'(entry_i) < count_at(bit_counts, 2'(0)) && 3'(entry_j) < count_at(bit_counts, 2'(1)) &&
            rise_at(bit_rises, 2'(0), entry_i) == rise_at(bit_rises, 2'(1), entry_j) &&
            {1'b0, code_at(bit_codes, 2'(1), entry_j)} >= {1'b0, code_at(bit_codes, 2'(0), entry_i)} + 8'(2 * ShiftMin0) &&
            {1'b0, code_at(bit_codes, 2'(1), entry_j)} <= {1'b0, code_at(bit_codes, 2'(0), entry_i)} + 8'(2 * ShiftMax0)) begin
          low_sum_d   = low_sum_q + 16'(code_at(bit_codes, 2'(1), entry_j) - code_at(bit_codes, 2'(0), entry_i));
          low_steps_d = low_steps_q + 16'd32;
        end
        if (3'(entry_i) < count_at(bit_counts, 2'(0)) && 3'(entry_j) < count_at(bit_counts, 2'(2)) &&
            rise_at(bit_rises, 2'(0), entry_i) == rise_at(bit_rises, 2'(2), entry_j) &&
            {1'b0, code_at(bit_codes, 2'(0), entry_i)} >= {1'b0, code_at(bit_codes, 2'(2), entry_j)} + 8'(2 * ShiftMin31) &&
            {1'b0, code_at(bit_codes, 2'(0), entry_i)} <= {1'b0, code_at(bit_codes, 2'(2), entry_j)} + 8'(2 * ShiftMax31)) begin
          high_sum_d   = high_sum_q + 16'(code_at(bit_codes, 2'(0), entry_i) - code_at(bit_codes, 2'(2), entry_j));
          high_steps_d = high_steps_q + 16'd30;
        end
        entry_d = entry_q + 4'd1;
        if (entry_q == 4'(Edges * Edges - 1)) bit_d = bit_q + 3'd1;
        if (entry_q == 4'(Edges * Edges - 1) && bit_q == 3'(NumBits - 1)) begin
          // a side with no pair of edges borrows the other's ratio
          if (low_sum_d == '0) begin
            low_sum_d   = high_sum_d;
            low_steps_d = high_steps_d;
          end
          if (high_sum_d == '0) begin
            high_sum_d   = low_sum_d;
            high_steps_d = low_steps_d;
          end
          if (low_sum_d == '0) begin
            state_d = TrainFail;
          end else begin
            division_d         = '0;
            divide_start       = 1'b1;
            divide_numerator   = {low_sum_d, 8'd0};
            divide_denominator = {8'd0, low_steps_d};
            state_d            = TrainRatioDivide;
          end
        end
      end

      // ratios and their inverses, one division each
      TrainRatioDivide: begin
        if (divide_done) begin
          division_d   = division_q + 2'd1;
          divide_start = 1'b1;
          unique case (division_q)
            2'd0: begin
              ratio_low_d        = divide_quotient[15:0];
              divide_numerator   = {high_sum_q, 8'd0};
              divide_denominator = {8'd0, high_steps_q};
            end
            2'd1: begin
              ratio_high_d       = divide_quotient[15:0];
              divide_numerator   = {low_steps_q, 8'd0};
              divide_denominator = {8'd0, low_sum_q};
            end
            2'd2: begin
              inverse_low_d      = divide_quotient[15:0];
              divide_numerator   = {high_steps_q, 8'd0};
              divide_denominator = {8'd0, high_sum_q};
            end
            default: begin
              inverse_high_d = divide_quotient[15:0];
              divide_start   = 1'b0;
              bit_d          = '0;
              entry_d        = '0;
              period_sum_d   = '0;
              period_count_d = '0;
              pair_d         = '0;
              state_d        = TrainPeriod;
            end
          endcase
        end
      end

      // One UI in DQS codes from like edges of a bit a period apart, over all three sweeps, one pair of
      // edges a cycle
      TrainPeriod: begin
        sweep_i    = 2'(entry_q >> 2);
        entry_i    = entry_q[1:0];
        sweep_j    = 2'(pair_q >> 2);
        entry_j    = pair_q[1:0];
        position_i = edge_position(sweep_i, code_at(bit_codes, sweep_i, entry_i), ratio_low_q, ratio_high_q);
        position_j = edge_position(sweep_j, code_at(bit_codes, sweep_j, entry_j), ratio_low_q, ratio_high_q);
        difference = position_j - position_i;
        if (3'(entry_i) < count_at(bit_counts, sweep_i) && 3'(entry_j) < count_at(bit_counts, sweep_j) &&
            rise_at(bit_rises, sweep_i, entry_i) == rise_at(bit_rises, sweep_j, entry_j) &&
            difference >= $signed(16'(PeriodMin * 16)) && difference <= $signed(16'(PeriodMax * 16))) begin
          period_sum_d   = period_sum_q + 24'(difference);
          period_count_d = period_count_q + 16'd1;
        end
        pair_d = pair_q + 4'd1;
        if (pair_q == 4'(Sweeps * Edges - 1)) begin
          pair_d  = '0;
          entry_d = entry_q + 4'd1;
        end
        if (pair_q == 4'(Sweeps * Edges - 1) && entry_q == 4'(Sweeps * Edges - 1)) begin
          entry_d = '0;
          bit_d   = bit_q + 3'd1;
          if (bit_q == 3'(NumBits - 1)) begin
            if (period_count_d == '0) begin
              state_d = TrainFail;
            end else begin
              divide_start       = 1'b1;
              divide_numerator   = period_sum_d;
              divide_denominator = {8'd0, period_count_d};
              state_d            = TrainPeriodDivide;
            end
          end
        end
      end

      TrainPeriodDivide: begin
        if (divide_done) begin
          period_d = divide_quotient[15:0];
          bit_d    = '0;
          state_d  = TrainCentres;
        end
      end

      // Each bit's centre from its widest whole window, or failing that from its widest whole closed
      // stretch and half a period. One pair of neighbouring edges is looked at each cycle. Fine timing
      // reads the coarse lists at deskew 0 and 31 only for a bit with no whole window at 16.
      TrainCentres: begin
        sweep_i    = 2'(entry_q / 4'd3);
        entry_i    = 2'(entry_q % 4'd3);
        position_i = edge_position(sweep_i, code_at(bit_codes, sweep_i, entry_i), ratio_low_q, ratio_high_q);
        position_j = edge_position(sweep_i, code_at(bit_codes, sweep_i, entry_i + 2'd1), ratio_low_q, ratio_high_q);
        difference = position_j - position_i;
        if (3'(entry_i) + 3'd1 < count_at(bit_counts, sweep_i) &&
            rise_at(bit_rises, sweep_i, entry_i) != stretch_q && difference > best_width_q &&
            !(fine_q && sweep_i != 2'd0 && best_have_q)) begin
          best_have_d   = 1'b1;
          best_width_d  = difference;
          best_centre_d = ((position_i + position_j) >>> 1) + (stretch_q ? $signed(period_q >> 1) : 16'sd0);
        end

        entry_d = entry_q + 4'd1;
        if (entry_q == 4'(Sweeps * (Edges - 1) - 1)) begin
          entry_d = '0;
          if (!stretch_q && !best_have_d) begin
            stretch_d = 1'b1;
          end else begin
            // a fine centre more than an eighth of a UI from the coarse one, modulo a UI, came from a
            // piece of a window, and the coarse centre stands
            offset = best_centre_d - $signed(coarse_centre_q[bit_q]);
            for (int i = 0; i < 3; i++) begin
              if (offset > $signed(period_q >> 1)) offset = offset - $signed(period_q);
              else if (offset < -$signed(period_q >> 1)) offset = offset + $signed(period_q);
            end
            width_d[bit_q] = stretch_q ? '0 : best_width_d[10:0];
            if (fine_q) begin
              centre_d[bit_q] = (best_have_d && abs16(offset) <= $signed(period_q >> 3)) ? best_centre_d : coarse_centre_q[bit_q];
              if (abs16(offset) > $signed(period_q >> 3)) width_d[bit_q] = '0;
            end else begin
              coarse_centre_d[bit_q] = best_centre_d;
              centre_d[bit_q]        = best_centre_d;
              centre_valid_d[bit_q]  = best_have_d;
            end
            best_have_d           = 1'b0;
            best_width_d          = '0;
            best_centre_d         = '0;
            stretch_d             = 1'b0;
            bit_d                 = bit_q + 3'd1;
            if (bit_q == 3'(NumBits - 1)) begin
              if (!fine_q && !(&centre_valid_d)) begin
                state_d = TrainNoWindow;
              end else begin
                centre_start = 1'b1;
                state_d      = TrainCentring;
              end
            end
          end
        end
      end

      TrainCentring: begin
        if (centre_done) begin
          dqs_d    = centre_dqs;
          deskew_d = centre_deskew;
          if (!fine_q) begin
            step_d        = StepVref;
            step_cycles_d = '0;
            vref_d        = VrefDefault;
            vref_phase_d  = VrefProbe;
            state_d       = TrainVrefSet;
          end else begin
            // one more sweep with the deskews just found measures what is left of each bit's offset
            refine_d      = 1'b1;
            base_deskew_d = centre_deskew;
            target_dqs_d  = centre_dqs;
            sweep_d       = '0;
            code_d        = '0;
            edge_count_d  = '0;
            state_d       = TrainSweepSet;
          end
        end
      end

      // Each bit's deskew moves by what is left between the middle of its window nearest the DQS code and
      // that code, converted on the side it moves to
      TrainRefine: begin
        have     = 1'b0;
        residual = '0;
        for (int k = 0; k < Edges - 1; k++) begin
          position_i = edge_position(2'd0, code_at(bit_codes, 2'd0, 2'(k)), ratio_low_q, ratio_high_q);
          position_j = edge_position(2'd0, code_at(bit_codes, 2'd0, 2'(k + 1)), ratio_low_q, ratio_high_q);
          difference = ((position_i + position_j) >>> 1) - $signed({6'd0, target_dqs_q, 4'd0});
          if (3'(k + 1) < count_at(bit_counts, 2'd0) && rise_at(bit_rises, 2'd0, 2'(k)) &&
              abs16(difference) < $signed(period_q >> 2) && (!have || abs16(difference) < abs16(residual))) begin
            have     = 1'b1;
            residual = difference;
          end
        end
        // A window cut by an end of the line shows one edge, and its middle lies half the width that fine
        // timing measured away from it. The earliest wrap often puts the DQS code near code 0.
        half_width = width_q[bit_q] >> 1;
        if (!have && width_q[bit_q] != '0) begin
          for (int k = 0; k < Edges; k++) begin
            position_i = edge_position(2'd0, code_at(bit_codes, 2'd0, 2'(k)), ratio_low_q, ratio_high_q);
            if (rise_at(bit_rises, 2'd0, 2'(k))) position_i = position_i + $signed({5'd0, half_width});
            else position_i = position_i - $signed({5'd0, half_width});
            difference = position_i - $signed({6'd0, target_dqs_q, 4'd0});
            if (3'(k) < count_at(bit_counts, 2'd0) &&
                ((k == 0 && !rise_at(bit_rises, 2'd0, 2'(k))) ||
                 (3'(k + 1) == count_at(bit_counts, 2'd0) && rise_at(bit_rises, 2'd0, 2'(k)))) &&
                abs16(difference) < $signed(period_q >> 2) && (!have || abs16(difference) < abs16(residual))) begin
              have     = 1'b1;
              residual = difference;
            end
          end
        end
        if (have) begin
          // magnitude times inverse ratio, so the multiplier is 10 by 12 bits and not as wide as the sum
          magnitude = 10'(abs16(residual));
          scaled    = magnitude * ((residual < 0) ? inverse_low_q[11:0] : inverse_high_q[11:0]);
          moved     = (residual < 0) ? -26'($signed({4'd0, scaled})) : 26'($signed({4'd0, scaled}));
          moved = ((moved + 26'sd2048) >>> 12) + 26'($signed({1'b0, base_deskew_q[bit_q*DeskewBits +: DeskewBits]}));
          if (moved < 0) deskew_d[bit_q*DeskewBits +: DeskewBits] = '0;
          else if (moved > 26'sd31) deskew_d[bit_q*DeskewBits +: DeskewBits] = 5'd31;
          else deskew_d[bit_q*DeskewBits +: DeskewBits] = moved[DeskewBits-1:0];
        end else begin
          deskew_d[bit_q*DeskewBits +: DeskewBits] = base_deskew_q[bit_q*DeskewBits +: DeskewBits];
        end
        dqs_d = target_dqs_q;
        bit_d = bit_q + 3'd1;
        if (bit_q == 3'(NumBits - 1)) begin
          refine_d        = 1'b0;
          step_d          = StepSlip;
          step_cycles_d   = '0;
          candidate_d     = '0;
          slip_found_d    = '0;
          slip_multiple_d = '0;
          retried_d       = 1'b0;
          state_d         = TrainSlipSet;
        end
      end

      // Some bit has no window after coarse timing: look for a VREF code that opens it, once, or call the
      // channel closed
      TrainNoWindow: begin
        if (rescued_q) begin
          state_d = TrainClosed;
        end else begin
          state_d       = TrainRescueSet;
          step_d        = StepVref;
          step_cycles_d = '0;
          vref_d        = '0;
          phase_d       = '0;
          seen_d        = '0;
        end
      end

      // VREF scan at four DQS codes, for a code at which every bit passes at one of them
      TrainRescueSet: begin
        dqs_d          = {phase_q, 4'd0};
        deskew_d       = {NumBits{DeskewDefault}};
        mode_d         = MeasureSelf;
        words_wanted_d = 3'(ScanWords);
        return_d       = TrainRescueEval;
        state_d        = TrainMeasure;
        words_seen_d   = '0;
        read_req_d     = 1'b1;
        check_clear    = 1'b1;
      end

      TrainRescueEval: begin
        seen_d  = seen_q | pass_q;
        phase_d = phase_q + 2'd1;
        state_d = TrainRescueSet;
        if (phase_q == 2'd3) begin
          if (&seen_d) begin
            rescued_d     = 1'b1;
            step_d        = StepCoarse;
            step_cycles_d = '0;
            sweep_d       = '0;
            code_d        = '0;
            edge_count_d  = '0;
            window_seen_d = '0;
            state_d       = TrainSweepSet;
          end else if (vref_q == 6'd63) begin
            state_d = TrainClosed;
          end else begin
            seen_d = '0;
            vref_d = vref_q + 6'd1;
          end
        end
      end

      // VREF search: out from the current code until two codes in a row fail, or a whole scan
      TrainVrefSet: begin
        mode_d         = MeasureSelf;
        if (step_q == StepCheck) mode_d = MeasureAbsolute;
        words_wanted_d = 3'(SweepWords);
        return_d       = TrainVrefEval;
        state_d        = TrainMeasure;
        words_seen_d   = '0;
        read_req_d     = 1'b1;
        check_clear    = 1'b1;
      end

      TrainVrefEval: begin
        finish    = 1'b0;
        final_low = vref_low_q;
        final_high = vref_high_q;
        state_d   = TrainVrefSet;
        unique case (vref_phase_q)
          VrefProbe: begin
            if (&pass_q) begin
              vref_low_d   = vref_q;
              vref_high_d  = vref_q;
              below_d      = '0;
              above_d      = 7'd64;
              vref_phase_d = VrefDown;
            end else begin
              vref_phase_d  = VrefScan;
              vref_d        = '0;
              in_run_d      = 1'b0;
              best_length_d = '0;
            end
          end

          // the passing range's ends by bisection
          VrefDown: begin
            if (&pass_q) vref_low_d = vref_q;
            else below_d = {1'b0, vref_q} + 7'd1;
          end

          VrefUp: begin
            if (&pass_q) vref_high_d = vref_q;
            else above_d = {1'b0, vref_q};
          end

          VrefScan: begin
            if (&pass_q) begin
              if (!in_run_q) run_start_d = vref_q;
              in_run_d = 1'b1;
              if ({1'b0, vref_q} - {1'b0, run_start_d} + 7'd1 > best_length_q) begin
                best_length_d = {1'b0, vref_q} - {1'b0, run_start_d} + 7'd1;
                best_low_d    = run_start_d;
              end
            end else begin
              in_run_d = 1'b0;
            end
            if (vref_q == 6'd63) begin
              if (best_length_d == '0) begin
                if (step_q == StepCheck) state_d = TrainFail;
                else state_d = TrainClosed;
              end else begin
                finish     = 1'b1;
                final_low  = best_low_d;
                final_high = VrefBits'({1'b0, best_low_d} + best_length_d - 7'd1);
              end
            end else begin
              vref_d = vref_q + 6'd1;
            end
          end

          default: state_d = TrainFail;
        endcase

        if (vref_phase_d == VrefDown && state_d == TrainVrefSet) begin
          if ({1'b0, vref_low_d} <= below_d) vref_phase_d = VrefUp;
          else vref_d = VrefBits'(({1'b0, vref_low_d} + below_d - 7'd1) >> 1);
        end
        if (vref_phase_d == VrefUp && state_d == TrainVrefSet) begin
          if (above_d - {1'b0, vref_high_d} <= 7'd1) begin
            finish     = 1'b1;
            final_low  = vref_low_d;
            final_high = vref_high_d;
          end else begin
            vref_d = VrefBits'(({1'b0, vref_high_d} + above_d) >> 1);
          end
        end

        if (finish) begin
          vref_d = VrefBits'(({1'b0, final_low} + {1'b0, final_high}) >> 1);
          if (step_q == StepCheck) begin
            state_d = TrainDone;
          end else begin
            step_d          = StepFine;
            step_cycles_d   = '0;
            fine_d          = 1'b1;
            sweep_d         = '0;
            code_d          = '0;
            // the coarse edges at deskew 0 and 31 stay, for a bit with no whole window at 16
            for (int b = 0; b < NumBits; b++) edge_count_d[b*CountBlock +: 3] = '0;
            state_d         = TrainSweepSet;
          end
        end
      end

      // Slip: the candidate at which each bit's first word matches the sequence from its seed
      TrainSlipSet: begin
        slip_d         = {NumBits{candidate_q}};
        mode_d         = MeasureAbsolute;
        words_wanted_d = 3'd1;
        return_d       = TrainSlipEval;
        state_d        = TrainMeasure;
        words_seen_d   = '0;
        read_req_d     = 1'b1;
        check_clear    = 1'b1;
      end

      TrainSlipEval: begin
        for (int b = 0; b < NumBits; b++) begin
          if (pass_q[b]) begin
            if (slip_found_q[b]) slip_multiple_d[b] = 1'b1;
            slip_found_d[b] = 1'b1;
            slip_kept_d[b*SlipBits +: SlipBits] = candidate_q;
          end
        end
        candidate_d = candidate_q + SlipBits'(1);
        state_d     = TrainSlipSet;
        if (candidate_q == {SlipBits{1'b1}}) begin
          if (&slip_found_d && !(|slip_multiple_d)) begin
            slip_d        = slip_kept_d;
            step_d        = StepCheck;
            step_cycles_d = '0;
            vref_phase_d  = VrefProbe;
            state_d       = TrainVrefSet;
          end else if (!retried_q) begin
            retried_d       = 1'b1;
            candidate_d     = '0;
            slip_found_d    = '0;
            slip_multiple_d = '0;
          end else begin
            state_d = TrainFail;
          end
        end
      end

      TrainDone: begin
        done_d  = 1'b1;
        step_d  = StepIdle;
        state_d = TrainIdle;
      end

      TrainFail: begin
        flags_d[step_q] = 1'b1;
        error_d         = 1'b1;
        vref_d          = VrefDefault;
        dqs_d           = DqsDefault;
        deskew_d        = {NumBits{DeskewDefault}};
        slip_d          = {NumBits{SlipDefault}};
        gate_d          = GateDefault;
        step_d          = StepIdle;
        state_d         = TrainIdle;
      end

      TrainClosed: begin
        closed_d = 1'b1;
        error_d  = 1'b1;
        vref_d   = VrefDefault;
        dqs_d    = DqsDefault;
        deskew_d = {NumBits{DeskewDefault}};
        slip_d   = {NumBits{SlipDefault}};
        gate_d   = GateDefault;
        step_d   = StepIdle;
        state_d  = TrainIdle;
      end

      default: state_d = TrainFail;
    endcase

    // step time-out
    if (state_q != TrainIdle && state_q != TrainFail && state_q != TrainClosed && state_q != TrainDone &&
        step_cycles_q > limit) begin
      state_d = TrainFail;
    end

    if (abort) begin
      state_d = TrainIdle;
      step_d  = StepIdle;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q          <= TrainIdle;
      return_q         <= TrainIdle;
      step_q           <= StepIdle;
      mode_q           <= MeasureSelf;
      vref_phase_q     <= VrefProbe;
      words_wanted_q   <= '0;
      words_seen_q     <= '0;
      timed_out_q      <= 1'b0;
      settle_q         <= '0;
      pass_q           <= '0;
      read_req_q       <= 1'b0;
      vref_q           <= VrefDefault;
      dqs_q            <= DqsDefault;
      deskew_q         <= {NumBits{DeskewDefault}};
      slip_q           <= {NumBits{SlipDefault}};
      gate_q           <= GateDefault;
      fine_q           <= 1'b0;
      refine_q         <= 1'b0;
      base_deskew_q    <= {NumBits{DeskewDefault}};
      target_dqs_q     <= DqsDefault;
      rescued_q        <= 1'b0;
      found_q          <= 1'b0;
      gate_high_q      <= '0;
      gate_low_q       <= '0;
      sweep_q          <= '0;
      code_q           <= '0;
      edge_code_q      <= '0;
      edge_rise_q      <= '0;
      edge_count_q     <= '0;
      level_q          <= '0;
      change_q         <= '0;
      last_old_q       <= '0;
      run_q            <= '0;
      solid_q          <= '0;
      bit_q            <= '0;
      entry_q          <= '0;
      pair_q           <= '0;
      low_sum_q        <= '0;
      low_steps_q      <= '0;
      high_sum_q       <= '0;
      high_steps_q     <= '0;
      ratio_low_q      <= 16'd256;
      ratio_high_q     <= 16'd256;
      inverse_low_q    <= 16'd256;
      inverse_high_q   <= 16'd256;
      division_q       <= '0;
      period_sum_q     <= '0;
      period_count_q   <= '0;
      period_q         <= 16'd768;
      coarse_centre_q  <= '0;
      stretch_q        <= 1'b0;
      best_have_q      <= 1'b0;
      best_width_q     <= '0;
      best_centre_q    <= '0;
      centre_q         <= '0;
      width_q          <= '0;
      centre_valid_q   <= '0;
      seen_q           <= '0;
      window_seen_q    <= '0;
      phase_q          <= '0;
      vref_low_q       <= '0;
      vref_high_q      <= '0;
      below_q          <= '0;
      above_q          <= '0;
      in_run_q         <= 1'b0;
      run_start_q      <= '0;
      best_length_q    <= '0;
      best_low_q       <= '0;
      candidate_q      <= '0;
      slip_found_q     <= '0;
      slip_multiple_q  <= '0;
      retried_q        <= 1'b0;
      slip_kept_q      <= {NumBits{SlipDefault}};
      flags_q          <= '0;
      closed_q         <= 1'b0;
      done_q           <= 1'b0;
      error_q          <= 1'b0;
      step_cycles_q    <= '0;
      cycles_q         <= '0;
    end else begin
      state_q          <= state_d;
      return_q         <= return_d;
      step_q           <= step_d;
      mode_q           <= mode_d;
      vref_phase_q     <= vref_phase_d;
      words_wanted_q   <= words_wanted_d;
      words_seen_q     <= words_seen_d;
      timed_out_q      <= timed_out_d;
      settle_q         <= settle_d;
      pass_q           <= pass_d;
      read_req_q       <= read_req_d;
      vref_q           <= vref_d;
      dqs_q            <= dqs_d;
      deskew_q         <= deskew_d;
      slip_q           <= slip_d;
      gate_q           <= gate_d;
      fine_q           <= fine_d;
      refine_q         <= refine_d;
      base_deskew_q    <= base_deskew_d;
      target_dqs_q     <= target_dqs_d;
      rescued_q        <= rescued_d;
      found_q          <= found_d;
      gate_high_q      <= gate_high_d;
      gate_low_q       <= gate_low_d;
      sweep_q          <= sweep_d;
      code_q           <= code_d;
      edge_code_q      <= edge_code_d;
      edge_rise_q      <= edge_rise_d;
      edge_count_q     <= edge_count_d;
      level_q          <= level_d;
      change_q         <= change_d;
      last_old_q       <= last_old_d;
      run_q            <= run_d;
      solid_q          <= solid_d;
      bit_q            <= bit_d;
      entry_q          <= entry_d;
      pair_q           <= pair_d;
      low_sum_q        <= low_sum_d;
      low_steps_q      <= low_steps_d;
      high_sum_q       <= high_sum_d;
      high_steps_q     <= high_steps_d;
      ratio_low_q      <= ratio_low_d;
      ratio_high_q     <= ratio_high_d;
      inverse_low_q    <= inverse_low_d;
      inverse_high_q   <= inverse_high_d;
      division_q       <= division_d;
      period_sum_q     <= period_sum_d;
      period_count_q   <= period_count_d;
      period_q         <= period_d;
      coarse_centre_q  <= coarse_centre_d;
      stretch_q        <= stretch_d;
      best_have_q      <= best_have_d;
      best_width_q     <= best_width_d;
      best_centre_q    <= best_centre_d;
      centre_q         <= centre_d;
      width_q          <= width_d;
      centre_valid_q   <= centre_valid_d;
      seen_q           <= seen_d;
      window_seen_q    <= window_seen_d;
      phase_q          <= phase_d;
      vref_low_q       <= vref_low_d;
      vref_high_q      <= vref_high_d;
      below_q          <= below_d;
      above_q          <= above_d;
      in_run_q         <= in_run_d;
      run_start_q      <= run_start_d;
      best_length_q    <= best_length_d;
      best_low_q       <= best_low_d;
      candidate_q      <= candidate_d;
      slip_found_q     <= slip_found_d;
      slip_multiple_q  <= slip_multiple_d;
      retried_q        <= retried_d;
      slip_kept_q      <= slip_kept_d;
      flags_q          <= flags_d;
      closed_q         <= closed_d;
      done_q           <= done_d;
      error_q          <= error_d;
      step_cycles_q    <= (step_d != step_q) ? '0 : step_cycles_d;
      cycles_q         <= cycles_d;
    end
  end

  assign read_req       = read_req_q;
  assign read_words     = words_wanted_q;
  assign vref           = vref_q;
  assign dqs            = dqs_q;
  assign deskew         = deskew_q;
  assign slip           = slip_q;
  assign gate           = gate_q;
  assign busy           = state_q != TrainIdle;
  assign done           = done_q;
  assign error          = error_q;
  assign closed_channel = closed_q;
  assign step_flags     = flags_q;
  assign step           = step_q;
  assign cycles         = cycles_q;

endmodule

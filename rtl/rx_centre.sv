`timescale 1ns / 1ps
// Centring arithmetic of the timing steps.
// Bit centres come in DQS codes at deskew code 16 (4 fraction bits), known only modulo the period of
// one UI. They are unwrapped around bit 0's centre, and their midpoint is moved by whole periods to the
// earliest place on the DQS line from which the deskews still reach every bit, so the strobe keeps the
// smallest whole-UI offset. Each bit's remaining offset from that code becomes a deskew code through the
// measured deskew-to-DQS step ratio.
module rx_centre
  import rx_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          start,
  input  logic [NumBits-1:0][15:0]      centre,
  input  logic [15:0]                   period,
  input  logic [15:0]                   ratio_low,      // DQS shift of deskew 16 to 0, in sixteenths of a code
  input  logic [15:0]                   ratio_high,     // the same for 16 steps upward
  input  logic [15:0]                   inverse_low,
  input  logic [15:0]                   inverse_high,
  output logic                          done,
  output logic [DqsBits-1:0]            dqs,
  output logic [NumBits*DeskewBits-1:0] deskew
);

  localparam logic signed [15:0] LineMiddle = 16'sd504;  // code 31.5
  localparam logic signed [16:0] LineEnd    = 17'sd1008; // code 63
  // The reach ends at deskew codes 1 and 30, so that every bit keeps a step of room, and half a DQS code
  // more is kept off each end for the rounding of the DQS code.
  localparam logic signed [16:0] ReachMargin = 17'sd8;

  typedef enum logic [2:0] {
    CentreIdle,
    CentreUnwrap,
    CentreWrap,
    CentreReach,
    CentreDeskew,
    CentreMultiply
  } centre_state_e;

  centre_state_e            state_d, state_q;
  logic [2:0]               bit_d, bit_q;
  logic [1:0]               turn_d, turn_q;
  logic signed [16:0]       work_d, work_q;
  logic                     negative_d, negative_q;
  logic [11:0]              factor_d, factor_q;
  logic [22:0]              scaled_d, scaled_q;
  logic [3:0]               count_d, count_q;
  logic [NumBits-1:0][15:0] unwrapped_d, unwrapped_q;
  logic signed [15:0]       earliest_d, earliest_q;
  logic signed [15:0]       latest_d, latest_q;
  logic signed [15:0]       shift_d, shift_q;
  logic [DqsBits-1:0]       dqs_d, dqs_q;
  logic [NumBits*DeskewBits-1:0] deskew_d, deskew_q;
  logic                     done_d, done_q;

  logic signed [16:0] period_signed;
  logic signed [16:0] half_period;
  logic signed [16:0] reach_low, reach_high;
  logic signed [16:0] midpoint;
  assign period_signed = {1'b0, period};
  assign half_period   = period_signed >>> 1;
  assign reach_low     = $signed({1'b0, 16'((20'(ratio_low) * 20'd15) >> 4)}) - ReachMargin;
  assign reach_high    = $signed({1'b0, 16'((20'(ratio_high) * 20'd14) >> 4)}) - ReachMargin;
  assign midpoint      = (17'(earliest_q) + 17'(latest_q)) >>> 1;

  // One add or subtract of a period a cycle. The unwrap and the wrap each take at most four, as the
  // centres lie within a few UIs of each other and of the line.
  always_comb begin
    logic signed [16:0] target;
    logic signed [16:0] rounded;
    logic signed [16:0] offset;
    logic signed [25:0] code;
    logic signed [16:0] shift, lowest, highest;

    state_d     = state_q;
    bit_d       = bit_q;
    turn_d      = turn_q;
    work_d      = work_q;
    negative_d  = negative_q;
    factor_d    = factor_q;
    scaled_d    = scaled_q;
    count_d     = count_q;
    unwrapped_d = unwrapped_q;
    earliest_d  = earliest_q;
    latest_d    = latest_q;
    shift_d     = shift_q;
    dqs_d       = dqs_q;
    deskew_d    = deskew_q;
    done_d      = 1'b0;
    target      = '0;
    rounded     = '0;
    offset      = '0;
    code        = '0;
    shift       = '0;
    lowest      = '0;
    highest     = '0;

    unique case (state_q)
      CentreIdle: begin
        if (start) begin
          bit_d   = '0;
          turn_d  = '0;
          work_d  = '0;
          state_d = CentreUnwrap;
        end
      end

      // each centre within half a period of bit 0's
      CentreUnwrap: begin
        if (turn_q == '0) offset = 17'($signed(centre[bit_q])) - 17'($signed(centre[0]));
        else offset = work_q;
        if (offset > half_period) work_d = offset - period_signed;
        else if (offset < -half_period) work_d = offset + period_signed;
        else work_d = offset;
        turn_d = turn_q + 2'd1;
        if (turn_q == 2'd3 || work_d == offset) begin
          unwrapped_d[bit_q] = 16'(17'($signed(centre[0])) + work_d);
          if (bit_q == 3'd0 || $signed(unwrapped_d[bit_q]) < earliest_q) earliest_d = $signed(unwrapped_d[bit_q]);
          if (bit_q == 3'd0 || $signed(unwrapped_d[bit_q]) > latest_q) latest_d = $signed(unwrapped_d[bit_q]);
          turn_d = '0;
          bit_d  = bit_q + 3'd1;
          if (bit_q == 3'(NumBits - 1)) state_d = CentreWrap;
        end
      end

      // the midpoint moved by whole periods to the wrap nearest the middle of the line
      CentreWrap: begin
        offset = (turn_q == '0) ? midpoint : work_q;
        if (offset > 17'(LineMiddle) + half_period) work_d = offset - period_signed;
        else if (offset <= 17'(LineMiddle) - half_period) work_d = offset + period_signed;
        else work_d = offset;
        turn_d = turn_q + 2'd1;
        if (turn_q == 2'd3 || work_d == offset) begin
          // the first wrap tried is two periods below that one
          shift_d = 16'(work_d - midpoint - (period_signed <<< 1));
          turn_d  = '0;
          state_d = CentreReach;
        end
      end

      // The earliest of four wraps whose reach meets the line, and within its reach the code nearest
      // the midpoint. When none does, the wrap nearest the middle stands.
      CentreReach: begin
        shift   = 17'(shift_q);
        lowest  = 17'(latest_q) + shift - reach_high;
        highest = 17'(earliest_q) + shift + reach_low;
        if (lowest < 0) lowest = '0;
        if (highest > LineEnd) highest = LineEnd;
        if (lowest <= highest || turn_q == 2'd3) begin
          if (lowest > highest) shift = shift - period_signed;
          target = midpoint + shift;
          if (lowest <= highest) begin
            if (target < lowest) target = lowest;
            else if (target > highest) target = highest;
          end
          shift_d = 16'(shift);
          rounded = (target + 17'sd8) >>> 4;
          if (rounded < 0) dqs_d = '0;
          else if (rounded > 17'sd63) dqs_d = 6'd63;
          else dqs_d = rounded[DqsBits-1:0];
          bit_d   = '0;
          state_d = CentreDeskew;
        end else begin
          shift_d = 16'(shift + period_signed);
          turn_d  = turn_q + 2'd1;
        end
      end

      // deskew = 16 + (centre - DQS code) / ratio; an offset beyond 64 codes or a ratio beyond 16 sends
      // the code to an end anyway
      CentreDeskew: begin
        offset = 17'($signed(unwrapped_q[bit_q])) + 17'(shift_q) - 17'(signed'({1'b0, dqs_q, 4'b0000}));
        if (offset > 17'sd1023) offset = 17'sd1023;
        else if (offset < -17'sd1024) offset = -17'sd1024;
        negative_d = offset < 0;
        work_d     = (offset < 0) ? -offset : offset;
        factor_d   = (offset < 0) ? inverse_low[11:0] : inverse_high[11:0];
        scaled_d   = '0;
        count_d    = '0;
        state_d    = CentreMultiply;
      end

      // shift and add, one bit of the inverse ratio a cycle
      CentreMultiply: begin
        if (factor_q[count_q]) scaled_d = scaled_q + (23'(work_q[10:0]) << count_q);
        count_d = count_q + 4'd1;
        if (count_q == 4'd11) begin
          code = negative_q ? -26'($signed({3'd0, scaled_d})) : 26'($signed({3'd0, scaled_d}));
          code = ((code + 26'sd2048) >>> 12) + 26'sd16;
          if (code < 0) deskew_d[bit_q*DeskewBits +: DeskewBits] = '0;
          else if (code > 26'sd31) deskew_d[bit_q*DeskewBits +: DeskewBits] = 5'd31;
          else deskew_d[bit_q*DeskewBits +: DeskewBits] = code[DeskewBits-1:0];
          bit_d   = bit_q + 3'd1;
          state_d = CentreDeskew;
          if (bit_q == 3'(NumBits - 1)) begin
            done_d  = 1'b1;
            state_d = CentreIdle;
          end
        end
      end

      default: state_d = CentreIdle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= CentreIdle;
      bit_q       <= '0;
      turn_q      <= '0;
      work_q      <= '0;
      negative_q  <= 1'b0;
      factor_q    <= '0;
      scaled_q    <= '0;
      count_q     <= '0;
      unwrapped_q <= '0;
      earliest_q  <= '0;
      latest_q    <= '0;
      shift_q     <= '0;
      dqs_q       <= DqsDefault;
      deskew_q    <= {NumBits{DeskewDefault}};
      done_q      <= 1'b0;
    end else begin
      state_q     <= state_d;
      bit_q       <= bit_d;
      turn_q      <= turn_d;
      work_q      <= work_d;
      negative_q  <= negative_d;
      factor_q    <= factor_d;
      scaled_q    <= scaled_d;
      count_q     <= count_d;
      unwrapped_q <= unwrapped_d;
      earliest_q  <= earliest_d;
      latest_q    <= latest_d;
      shift_q     <= shift_d;
      dqs_q       <= dqs_d;
      deskew_q    <= deskew_d;
      done_q      <= done_d;
    end
  end

  assign done   = done_q;
  assign dqs    = dqs_q;
  assign deskew = deskew_q;

endmodule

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

  typedef enum logic [1:0] {
    CentreIdle,
    CentreUnwrap,
    CentreTarget,
    CentreDeskew
  } centre_state_e;

  centre_state_e            state_d, state_q;
  logic [2:0]               bit_d, bit_q;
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
  assign period_signed = {1'b0, period};
  assign half_period   = period_signed >>> 1;
  assign reach_low     = $signed({1'b0, 16'((20'(ratio_low) * 20'd15) >> 4)}) - ReachMargin;
  assign reach_high    = $signed({1'b0, 16'((20'(ratio_high) * 20'd14) >> 4)}) - ReachMargin;

  always_comb begin
    logic signed [16:0] offset;
    logic signed [16:0] target;
    logic signed [16:0] midpoint;
    logic signed [16:0] rounded;
    logic signed [25:0] product;
    logic signed [25:0] code;
    logic signed [16:0] wrap, shift, lowest, highest;
    logic               placed;

    state_d    = state_q;
    bit_d      = bit_q;
    unwrapped_d = unwrapped_q;
    earliest_d = earliest_q;
    latest_d   = latest_q;
    shift_d    = shift_q;
    dqs_d      = dqs_q;
    deskew_d   = deskew_q;
    done_d     = 1'b0;
    offset     = '0;
    target     = '0;
    midpoint   = '0;
    rounded    = '0;
    product    = '0;
    code       = '0;
    wrap       = '0;
    shift      = '0;
    lowest     = '0;
    highest    = '0;
    placed     = 1'b0;

    unique case (state_q)
      CentreIdle: begin
        if (start) begin
          bit_d   = '0;
          state_d = CentreUnwrap;
        end
      end

      // each centre within half a period of bit 0's
      CentreUnwrap: begin
        offset = 17'($signed(centre[bit_q])) - 17'($signed(centre[0]));
        for (int i = 0; i < 4; i++) begin
          if (offset > half_period) offset = offset - period_signed;
          else if (offset < -half_period) offset = offset + period_signed;
        end
        unwrapped_d[bit_q] = 16'(17'($signed(centre[0])) + offset);
        if (bit_q == 3'd0 || $signed(unwrapped_d[bit_q]) < earliest_q) earliest_d = $signed(unwrapped_d[bit_q]);
        if (bit_q == 3'd0 || $signed(unwrapped_d[bit_q]) > latest_q) latest_d = $signed(unwrapped_d[bit_q]);
        bit_d = bit_q + 3'd1;
        if (bit_q == 3'(NumBits - 1)) state_d = CentreTarget;
      end

      // Midpoint, moved by whole periods to the wrap nearest the middle of the line, then to the earliest
      // wrap whose reach meets the line. Within that reach the code stays as near the midpoint as it can.
      CentreTarget: begin
        midpoint = (17'(earliest_q) + 17'(latest_q)) >>> 1;
        wrap     = midpoint;
        for (int i = 0; i < 4; i++) begin
          if (wrap > 17'(LineMiddle) + half_period) wrap = wrap - period_signed;
          else if (wrap <= 17'(LineMiddle) - half_period) wrap = wrap + period_signed;
        end
        target  = wrap;
        shift_d = 16'(wrap - midpoint);
        for (int k = -2; k <= 1; k++) begin
          shift   = wrap - midpoint + 17'(k) * period_signed;
          lowest  = 17'(latest_q) + shift - reach_high;
          highest = 17'(earliest_q) + shift + reach_low;
          if (lowest < 0) lowest = '0;
          if (highest > LineEnd) highest = LineEnd;
          if (!placed && lowest <= highest) begin
            placed  = 1'b1;
            shift_d = 16'(shift);
            target  = midpoint + shift;
            if (target < lowest) target = lowest;
            else if (target > highest) target = highest;
          end
        end
        rounded = (target + 17'sd8) >>> 4;
        if (rounded < 0) dqs_d = '0;
        else if (rounded > 17'sd63) dqs_d = 6'd63;
        else dqs_d = rounded[DqsBits-1:0];
        bit_d   = '0;
        state_d = CentreDeskew;
      end

      // deskew = 16 + (centre - DQS code) / ratio
      CentreDeskew: begin
        offset  = 17'($signed(unwrapped_q[bit_q])) + 17'(shift_q) - 17'(signed'({1'b0, dqs_q, 4'b0000}));
        // an offset beyond 64 codes or a ratio beyond 16 sends the code to an end anyway
        if (offset > 17'sd1023) offset = 17'sd1023;
        else if (offset < -17'sd1024) offset = -17'sd1024;
        product = 26'(offset) * 26'(signed'({1'b0, (offset < 0) ? inverse_low[11:0] : inverse_high[11:0]}));
        code    = ((product + 26'sd2048) >>> 12) + 26'sd16;
        if (code < 0) deskew_d[bit_q*DeskewBits +: DeskewBits] = '0;
        else if (code > 26'sd31) deskew_d[bit_q*DeskewBits +: DeskewBits] = 5'd31;
        else deskew_d[bit_q*DeskewBits +: DeskewBits] = code[DeskewBits-1:0];
        bit_d = bit_q + 3'd1;
        if (bit_q == 3'(NumBits - 1)) begin
          done_d  = 1'b1;
          state_d = CentreIdle;
        end
      end

      default: state_d = CentreIdle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q    <= CentreIdle;
      bit_q      <= '0;
      unwrapped_q <= '0;
      earliest_q <= '0;
      latest_q   <= '0;
      shift_q    <= '0;
      dqs_q      <= DqsDefault;
      deskew_q   <= {NumBits{DeskewDefault}};
      done_q     <= 1'b0;
    end else begin
      state_q    <= state_d;
      bit_q      <= bit_d;
      unwrapped_q <= unwrapped_d;
      earliest_q <= earliest_d;
      latest_q   <= latest_d;
      shift_q    <= shift_d;
      dqs_q      <= dqs_d;
      deskew_q   <= deskew_d;
      done_q     <= done_d;
    end
  end

  assign done   = done_q;
  assign dqs    = dqs_q;
  assign deskew = deskew_q;

endmodule

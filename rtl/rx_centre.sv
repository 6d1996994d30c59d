`timescale 1ns / 1ps
// Centring arithmetic of fine timing.
// Bit centres come in DQS codes at deskew code 16 (4 fraction bits), known only modulo the period of
// one UI. They are unwrapped around bit 0's centre, the midpoint of the earliest and latest is moved by
// whole periods to the one nearest the middle of the DQS line, and each bit's remaining offset from that
// code is turned into a deskew code through the measured deskew-to-DQS step ratio.
module rx_centre
  import rx_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          start,
  input  logic [NumBits-1:0][15:0]      centre,
  input  logic [15:0]                   period,
  input  logic [15:0]                   inverse_low,
  input  logic [15:0]                   inverse_high,
  output logic                          done,
  output logic [DqsBits-1:0]            dqs,
  output logic [NumBits*DeskewBits-1:0] deskew
);

  localparam logic signed [15:0] LineMiddle = 16'sd504;  // code 31.5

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
  assign period_signed = {1'b0, period};
  assign half_period   = period_signed >>> 1;

  always_comb begin
    logic signed [16:0] offset;
    logic signed [16:0] target;
    logic signed [16:0] midpoint;
    logic signed [16:0] rounded;
    logic signed [25:0] product;
    logic signed [25:0] code;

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

      // midpoint, moved by whole periods toward the middle of the line
      CentreTarget: begin
        midpoint = (17'(earliest_q) + 17'(latest_q)) >>> 1;
        target   = midpoint;
        for (int i = 0; i < 4; i++) begin
          if (target > 17'(LineMiddle) + half_period) target = target - period_signed;
          else if (target <= 17'(LineMiddle) - half_period) target = target + period_signed;
        end
        shift_d = 16'(target - midpoint);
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

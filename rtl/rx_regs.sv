`timescale 1ns / 1ps
// APB register block of damrx.
// Software and the sequencer both write the code registers, the sequencer first while it trains. The
// codes reach the lane through a second, live copy that is loaded only when the controller says that
// the lane is between bursts, so that no code moves while the gate is open.
module rx_regs
  import rx_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,

  // APB
  input  logic                          psel,
  input  logic                          penable,
  input  logic                          pwrite,
  input  logic [7:0]                    paddr,
  input  logic [31:0]                   pwdata,
  output logic [31:0]                   prdata,
  output logic                          pready,
  output logic                          pslverr,

  // control
  output logic                          train_start,
  output logic                          auto_train,
  output logic                          bias_en,
  output logic                          sensor_from_reg,
  output logic signed [7:0]             sensor_temp,
  output logic [10:0]                   sensor_vdd,
  output logic [7:0]                    retrain_temp,
  output logic [10:0]                   retrain_vdd,
  output logic [7:0]                    vref_step_wait,
  output logic [7:0]                    vref_jump_wait,

  // sequencer writes
  input  logic                          train_write,
  input  logic [VrefBits-1:0]           train_vref,
  input  logic [DqsBits-1:0]            train_dqs,
  input  logic [NumBits*DeskewBits-1:0] train_deskew,
  input  logic [NumBits*SlipBits-1:0]   train_slip,
  input  logic [GateBits-1:0]           train_gate,

  // status
  input  logic                          train_done,
  input  logic                          train_busy,
  input  logic                          train_error,
  input  logic                          bias_ready,
  input  logic                          retrain_req,
  input  logic                          closed_channel,
  input  logic [NumSteps-1:0]           step_flags,
  input  logic                          read_timeout_set,
  input  logic                          ref_stop_set,
  input  logic [15:0]                   train_cycles,
  input  logic signed [7:0]             trained_temp,
  input  logic [10:0]                   trained_vdd,
  output logic                          read_timeout,
  output logic                          ref_stopped,

  // live codes
  input  logic                          apply,
  output logic                          pending,
  output logic                          vref_pending,
  output logic                          vref_jump,
  output logic [TermBits-1:0]           term_en,
  output logic [VrefBits-1:0]           vref_code,
  output logic [DqsBits-1:0]            dqs_code,
  output logic [NumBits*DeskewBits-1:0] deskew_code,
  output logic [NumBits*SlipBits-1:0]   slip_code,
  output logic [GateBits-1:0]           gate_delay
);

  localparam logic [7:0] AddrCtrl     = 8'h00;
  localparam logic [7:0] AddrStatus   = 8'h04;
  localparam logic [7:0] AddrCodes    = 8'h08;
  localparam logic [7:0] AddrDeskewLo = 8'h0c;
  localparam logic [7:0] AddrDeskewHi = 8'h10;
  localparam logic [7:0] AddrSlip     = 8'h14;
  localparam logic [7:0] AddrSensor   = 8'h18;
  localparam logic [7:0] AddrRetrain  = 8'h1c;
  localparam logic [7:0] AddrTrained  = 8'h20;
  localparam logic [7:0] AddrCycles   = 8'h24;
  localparam logic [7:0] AddrSettle   = 8'h28;

  localparam logic [NumBits*DeskewBits-1:0] DeskewReset = {NumBits{DeskewDefault}};
  localparam logic [NumBits*SlipBits-1:0]   SlipReset   = {NumBits{SlipDefault}};

  logic write, read;
  assign write = psel && penable && pwrite;
  assign read  = psel && !pwrite;

  // control and set-up registers
  logic                          train_start_d, train_start_q;
  logic                          auto_train_d, auto_train_q;
  logic                          bias_en_d, bias_en_q;
  logic                          sensor_from_reg_d, sensor_from_reg_q;
  logic [7:0]                    sensor_temp_d, sensor_temp_q;
  logic [10:0]                   sensor_vdd_d, sensor_vdd_q;
  logic [7:0]                    retrain_temp_d, retrain_temp_q;
  logic [10:0]                   retrain_vdd_d, retrain_vdd_q;
  logic [7:0]                    vref_step_wait_d, vref_step_wait_q;
  logic [7:0]                    vref_jump_wait_d, vref_jump_wait_q;
  logic                          read_timeout_d, read_timeout_q;
  logic                          ref_stopped_d, ref_stopped_q;

  // shadow codes
  logic [TermBits-1:0]           term_d, term_q;
  logic [VrefBits-1:0]           vref_d, vref_q;
  logic [DqsBits-1:0]            dqs_d, dqs_q;
  logic [NumBits*DeskewBits-1:0] deskew_d, deskew_q;
  logic [NumBits*SlipBits-1:0]   slip_d, slip_q;
  logic [GateBits-1:0]           gate_d, gate_q;

  // live codes
  logic [TermBits-1:0]           live_term_q;
  logic [VrefBits-1:0]           live_vref_q;
  logic [DqsBits-1:0]            live_dqs_q;
  logic [NumBits*DeskewBits-1:0] live_deskew_q;
  logic [NumBits*SlipBits-1:0]   live_slip_q;
  logic [GateBits-1:0]           live_gate_q;

  always_comb begin
    train_start_d     = 1'b0;
    auto_train_d      = auto_train_q;
    bias_en_d         = bias_en_q;
    sensor_from_reg_d = sensor_from_reg_q;
    sensor_temp_d     = sensor_temp_q;
    sensor_vdd_d      = sensor_vdd_q;
    retrain_temp_d    = retrain_temp_q;
    retrain_vdd_d     = retrain_vdd_q;
    vref_step_wait_d  = vref_step_wait_q;
    vref_jump_wait_d  = vref_jump_wait_q;
    read_timeout_d    = read_timeout_q | read_timeout_set;
    ref_stopped_d     = ref_stopped_q | ref_stop_set;
    term_d            = term_q;
    vref_d            = vref_q;
    dqs_d             = dqs_q;
    deskew_d          = deskew_q;
    slip_d            = slip_q;
    gate_d            = gate_q;

    if (write) begin
      unique case (paddr)
        AddrCtrl: begin
          train_start_d     = pwdata[0];
          auto_train_d      = pwdata[1];
          bias_en_d         = pwdata[2];
          sensor_from_reg_d = pwdata[3];
        end
        AddrStatus: begin
          if (pwdata[6]) read_timeout_d = read_timeout_set;
          if (pwdata[7]) ref_stopped_d  = ref_stop_set;
        end
        AddrCodes: begin
          term_d = pwdata[4:0];
          vref_d = pwdata[13:8];
          dqs_d  = pwdata[21:16];
          gate_d = pwdata[27:24];
        end
        AddrDeskewLo: begin
          for (int b = 0; b < 4; b++) deskew_d[b*DeskewBits +: DeskewBits] = pwdata[b*8 +: DeskewBits];
        end
        AddrDeskewHi: begin
          for (int b = 0; b < 4; b++) deskew_d[(b+4)*DeskewBits +: DeskewBits] = pwdata[b*8 +: DeskewBits];
        end
        AddrSlip: slip_d = pwdata;
        AddrSensor: begin
          sensor_temp_d = pwdata[7:0];
          sensor_vdd_d  = pwdata[18:8];
        end
        AddrRetrain: begin
          retrain_temp_d = pwdata[7:0];
          retrain_vdd_d  = pwdata[18:8];
        end
        AddrSettle: begin
          vref_step_wait_d = pwdata[7:0];
          vref_jump_wait_d = pwdata[15:8];
        end
        default: ;
      endcase
    end

    // the sequencer wins over software while it trains
    if (train_write) begin
      vref_d   = train_vref;
      dqs_d    = train_dqs;
      deskew_d = train_deskew;
      slip_d   = train_slip;
      gate_d   = train_gate;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train_start_q     <= 1'b0;
      auto_train_q      <= 1'b1;
      bias_en_q         <= 1'b1;
      sensor_from_reg_q <= 1'b0;
      sensor_temp_q     <= 8'd25;
      sensor_vdd_q      <= 11'd1800;
      retrain_temp_q    <= 8'd40;
      retrain_vdd_q     <= 11'd30;
      vref_step_wait_q  <= VrefStepWaitDefault;
      vref_jump_wait_q  <= VrefJumpWaitDefault;
      read_timeout_q    <= 1'b0;
      ref_stopped_q     <= 1'b0;
      term_q            <= TermDefault;
      vref_q            <= VrefDefault;
      dqs_q             <= DqsDefault;
      deskew_q          <= DeskewReset;
      slip_q            <= SlipReset;
      gate_q            <= GateDefault;
    end else begin
      train_start_q     <= train_start_d;
      auto_train_q      <= auto_train_d;
      bias_en_q         <= bias_en_d;
      sensor_from_reg_q <= sensor_from_reg_d;
      sensor_temp_q     <= sensor_temp_d;
      sensor_vdd_q      <= sensor_vdd_d;
      retrain_temp_q    <= retrain_temp_d;
      retrain_vdd_q     <= retrain_vdd_d;
      vref_step_wait_q  <= vref_step_wait_d;
      vref_jump_wait_q  <= vref_jump_wait_d;
      read_timeout_q    <= read_timeout_d;
      ref_stopped_q     <= ref_stopped_d;
      term_q            <= term_d;
      vref_q            <= vref_d;
      dqs_q             <= dqs_d;
      deskew_q          <= deskew_d;
      slip_q            <= slip_d;
      gate_q            <= gate_d;
    end
  end

  // live copy
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live_term_q   <= TermDefault;
      live_vref_q   <= VrefDefault;
      live_dqs_q    <= DqsDefault;
      live_deskew_q <= DeskewReset;
      live_slip_q   <= SlipReset;
      live_gate_q   <= GateDefault;
    end else if (apply) begin
      live_term_q   <= term_q;
      live_vref_q   <= vref_q;
      live_dqs_q    <= dqs_q;
      live_deskew_q <= deskew_q;
      live_slip_q   <= slip_q;
      live_gate_q   <= gate_q;
    end
  end

  assign pending = live_term_q != term_q || live_vref_q != vref_q || live_dqs_q != dqs_q ||
                   live_deskew_q != deskew_q || live_slip_q != slip_q || live_gate_q != gate_q;
  assign vref_pending = live_vref_q != vref_q;
  assign vref_jump    = {1'b0, live_vref_q} + 7'd1 != {1'b0, vref_q} && {1'b0, vref_q} + 7'd1 != {1'b0, live_vref_q};

  // read data
  always_comb begin
    prdata  = '0;
    pslverr = 1'b0;
    if (read) begin
      unique case (paddr)
        AddrCtrl:     prdata = {28'd0, sensor_from_reg_q, bias_en_q, auto_train_q, 1'b0};
        AddrStatus:   prdata = {18'd0, step_flags, ref_stopped_q, read_timeout_q, closed_channel, retrain_req,
                                bias_ready, train_error, train_busy, train_done};
        AddrCodes:    prdata = {4'd0, gate_q, 2'd0, dqs_q, 2'd0, vref_q, 3'd0, term_q};
        AddrDeskewLo: for (int b = 0; b < 4; b++) prdata[b*8 +: DeskewBits] = deskew_q[b*DeskewBits +: DeskewBits];
        AddrDeskewHi: for (int b = 0; b < 4; b++) prdata[b*8 +: DeskewBits] = deskew_q[(b+4)*DeskewBits +: DeskewBits];
        AddrSlip:     prdata = slip_q;
        AddrSensor:   prdata = {13'd0, sensor_vdd_q, sensor_temp_q};
        AddrRetrain:  prdata = {13'd0, retrain_vdd_q, retrain_temp_q};
        AddrTrained:  prdata = {13'd0, trained_vdd, trained_temp};
        AddrCycles:   prdata = {16'd0, train_cycles};
        AddrSettle:   prdata = {16'd0, vref_jump_wait_q, vref_step_wait_q};
        default:      pslverr = psel && penable;
      endcase
    end else if (write) begin
      unique case (paddr)
        AddrCtrl, AddrStatus, AddrCodes, AddrDeskewLo, AddrDeskewHi, AddrSlip, AddrSensor, AddrRetrain,
        AddrSettle: ;
        default: pslverr = 1'b1;
      endcase
    end
  end

  assign pready          = 1'b1;
  assign train_start     = train_start_q;
  assign auto_train      = auto_train_q;
  assign bias_en         = bias_en_q;
  assign sensor_from_reg = sensor_from_reg_q;
  assign sensor_temp     = sensor_temp_q;
  assign sensor_vdd      = sensor_vdd_q;
  assign retrain_temp    = retrain_temp_q;
  assign retrain_vdd     = retrain_vdd_q;
  assign vref_step_wait  = vref_step_wait_q;
  assign vref_jump_wait  = vref_jump_wait_q;
  assign read_timeout    = read_timeout_q;
  assign ref_stopped     = ref_stopped_q;
  assign term_en         = live_term_q;
  assign vref_code       = live_vref_q;
  assign dqs_code        = live_dqs_q;
  assign deskew_code     = live_deskew_q;
  assign slip_code       = live_slip_q;
  assign gate_delay      = live_gate_q;

endmodule

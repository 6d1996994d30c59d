`timescale 1ns / 1ps
// Register block over APB: reset values, read-back, live copies, sticky flags, bad addresses
module tb_regs;
  import rx_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5.0 clk = ~clk;

  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0, pready, pslverr;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        apply = 1'b0, pending, vref_pending, vref_jump;
  logic        train_write = 1'b0, read_timeout_set = 1'b0;
  logic [4:0]  term_en;
  logic [5:0]  vref_code, dqs_code;
  logic [39:0] deskew_code;
  logic [31:0] slip_code;
  logic [3:0]  gate_delay;
  logic        read_timeout;

  rx_regs u_regs (
    .clk (clk), .rst_n (rst_n), .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr),
    .pwdata (pwdata), .prdata (prdata), .pready (pready), .pslverr (pslverr),
    .train_start (), .auto_train (), .bias_en (), .sensor_from_reg (), .sensor_temp (), .sensor_vdd (),
    .retrain_temp (), .retrain_vdd (), .vref_step_wait (), .vref_jump_wait (),
    .train_write (train_write), .train_vref (6'd17), .train_dqs (6'd45), .train_deskew ({8{5'd9}}),
    .train_slip ({8{4'd7}}), .train_gate (4'd3),
    .train_done (1'b1), .train_busy (1'b0), .train_error (1'b0), .bias_ready (1'b1), .retrain_req (1'b0),
    .closed_channel (1'b0), .step_flags (6'b000100), .read_timeout_set (read_timeout_set), .ref_stop_set (1'b0),
    .train_cycles (16'd1234), .trained_temp (8'sd25), .trained_vdd (11'd1800), .read_timeout (read_timeout),
    .ref_stopped (), .apply (apply), .pending (pending), .vref_pending (vref_pending), .vref_jump (vref_jump),
    .term_en (term_en), .vref_code (vref_code), .dqs_code (dqs_code), .deskew_code (deskew_code),
    .slip_code (slip_code), .gate_delay (gate_delay)
  );

  int failures = 0;

  task automatic apb(input bit write, input logic [7:0] address, input logic [31:0] data, output logic [31:0] read,
                     output logic error);
    @(negedge clk);
    psel = 1'b1; pwrite = write; paddr = address; pwdata = data; penable = 1'b0;
    @(negedge clk);
    penable = 1'b1;
    #1;
    read = prdata;
    error = pslverr;
    if (!pready) begin
      failures++;
      $display("FAIL: pready low");
    end
    @(negedge clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic check_read(input logic [7:0] address, input logic [31:0] want, input string what);
    logic [31:0] read;
    logic error;
    apb(1'b0, address, '0, read, error);
    if (read !== want || error) begin
      failures++;
      $display("FAIL: %s at %h: read %h (error %b), expected %h", what, address, read, error, want);
    end
  endtask

  task automatic write(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] read;
    logic error;
    apb(1'b1, address, data, read, error);
    if (error) begin
      failures++;
      $display("FAIL: write to %h refused", address);
    end
  endtask

  initial begin
    logic [31:0] read;
    logic error;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // reset values
    check_read(8'h00, 32'h0000_0006, "CTRL reset");
    check_read(8'h08, 32'h0420_201f, "CODES reset");
    check_read(8'h0c, 32'h1010_1010, "DESKEW_LO reset");
    check_read(8'h10, 32'h1010_1010, "DESKEW_HI reset");
    check_read(8'h14, 32'h6666_6666, "SLIP reset");
    check_read(8'h1c, 32'h0000_1e28, "RETRAIN reset");
    check_read(8'h28, 32'h0000_be14, "VREF_WAIT reset");
    check_read(8'h24, 32'h0000_04d2, "TRAIN_CYCLES");
    check_read(8'h04, 32'h0000_0409, "STATUS");

    // read-back
    write(8'h08, 32'h0b2d_1107);
    check_read(8'h08, 32'h0b2d_1107, "CODES");
    write(8'h0c, 32'h0102_0304);
    check_read(8'h0c, 32'h0102_0304, "DESKEW_LO");
    write(8'h10, 32'h1f1e_1d1c);
    check_read(8'h10, 32'h1f1e_1d1c, "DESKEW_HI");
    write(8'h14, 32'h0123_4567);
    check_read(8'h14, 32'h0123_4567, "SLIP");
    write(8'h18, 32'h0006_f3e2);
    check_read(8'h18, 32'h0006_f3e2, "SENSOR");
    write(8'h28, 32'h0000_c863);
    check_read(8'h28, 32'h0000_c863, "VREF_WAIT");

    // codes reach the lane only when applied
    if (vref_code !== 6'd32 || !pending || !vref_pending) begin
      failures++;
      $display("FAIL: live VREF %0d moved before apply, or nothing pending", vref_code);
    end
    if (!vref_jump) begin
      failures++;
      $display("FAIL: VREF 32 to 17 not taken for a jump");
    end
    @(negedge clk);
    apply = 1'b1;
    @(negedge clk);
    apply = 1'b0;
    if (term_en !== 5'd7 || vref_code !== 6'd17 || dqs_code !== 6'd45 || gate_delay !== 4'd11 ||
        deskew_code !== {5'd31, 5'd30, 5'd29, 5'd28, 5'd1, 5'd2, 5'd3, 5'd4} || slip_code !== 32'h0123_4567 || pending) begin
      failures++;
      $display("FAIL: live codes after apply: %0d %0d %0d %0d %h %h", term_en, vref_code, dqs_code, gate_delay,
               deskew_code, slip_code);
    end

    // one code either way is a step, two codes a jump
    write(8'h08, 32'h0b2d_1007);
    if (!vref_pending || vref_jump) begin
      failures++;
      $display("FAIL: VREF 17 to 16 not taken for a step");
    end
    write(8'h08, 32'h0b2d_1207);
    if (vref_jump) begin
      failures++;
      $display("FAIL: VREF 17 to 18 not taken for a step");
    end
    write(8'h08, 32'h0b2d_1307);
    if (!vref_jump) begin
      failures++;
      $display("FAIL: VREF 17 to 19 not taken for a jump");
    end
    write(8'h08, 32'h0b2d_1107);

    // the sequencer's writes win
    @(negedge clk);
    train_write = 1'b1;
    @(negedge clk);
    train_write = 1'b0;
    check_read(8'h08, 32'h032d_1107, "CODES after the sequencer");
    check_read(8'h14, 32'h7777_7777, "SLIP after the sequencer");

    // sticky time-out flag, cleared by writing one
    @(negedge clk);
    read_timeout_set = 1'b1;
    @(negedge clk);
    read_timeout_set = 1'b0;
    check_read(8'h04, 32'h0000_0449, "STATUS with a read time-out");
    write(8'h04, 32'h0000_0040);
    check_read(8'h04, 32'h0000_0409, "STATUS after clearing");

    // unmapped addresses
    apb(1'b0, 8'h40, '0, read, error);
    if (!error) begin
      failures++;
      $display("FAIL: read of an unmapped address gave no error");
    end
    apb(1'b1, 8'h24, 32'hffff, read, error);
    if (!error) begin
      failures++;
      $display("FAIL: write to a read-only register gave no error");
    end

    $display("regs_failures = %0d", failures);
    $finish;
  end

endmodule

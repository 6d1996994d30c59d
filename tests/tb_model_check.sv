`timescale 1ns / 1ps

// One isolated BL16 read of bit 3 into rx_byte_model, printing the groups written, where the burst sits in
// the stream, the write clock edges before the strobe and the edges lost.
module tb_model_check;

  localparam real UnitNs = 0.625;

  logic ref_clk = 1'b0;
  logic stop_clock = 1'b0;
  logic [7:0] dram_dq = '0;
  logic dram_dqs = 1'b0, dram_dqs_drive = 1'b0;
  logic gate_arm = 1'b0, strobe_clr = 1'b0;
  logic [63:0] q;
  logic [7:0] wclk;
  logic [15:0] sent = 16'b1011_0010_0111_0001;
  logic [8 * 8 - 1:0] stream;
  int groups = 0, early_writes = 0;
  bit strobe_started = 1'b0;

  rx_byte_model dut (
    .dram_dq, .dram_dqs, .dram_dqs_drive, .bias_en(1'b1), .ref_clk, .term_en(5'h1f), .vref_code(6'd32),
    .dqs_code(6'd0), .deskew_code({8{5'd16}}), .gate_arm, .strobe_clr, .q, .wclk
  );

  always #5.0 if (!stop_clock) ref_clk = ~ref_clk;

  always @(posedge wclk[3]) begin
    if (!strobe_started) begin
      if ($realtime > 0) early_writes++;
    end else if (groups < 8) begin
      stream[8 * groups +: 8] = q[24 +: 8];
      groups++;
    end
  end

  initial begin
    string params_file;
    real offset;
    int divider_start, slip;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "tb_model_check: no +params");
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    if (!$value$plusargs("divider_start=%d", divider_start)) divider_start = 1;
    dut.load(params_file);
    dut.set_divider_start(divider_start[0]);
    dut.set_strobe_offset(offset);
    #(dut.bias_settle_ns + 50.0);
    if ($test$plusargs("stop_clock")) begin
      stop_clock = 1'b1;
      #100.0;
    end

    strobe_clr = 1'b1;
    #10.0 strobe_clr = 1'b0;
    #10.0 gate_arm = 1'b1;
    #10.0;
    strobe_started = 1'b1;
    dram_dqs_drive = 1'b1;
    #(UnitNs);
    for (int edge_index = -4; edge_index < 18; edge_index++) begin
      dram_dqs = edge_index % 2 == 0;
      if (edge_index >= 0 && edge_index < 16) dram_dq[3] = sent[edge_index];
      if (edge_index == 16) dram_dq[3] = 1'b0;
      #(UnitNs);
    end
    dram_dqs = 1'b0;
    #(2 * UnitNs) dram_dqs_drive = 1'b0;
    #10.0 gate_arm = 1'b0;
    #10.0;

    slip = -1;
    for (int index = 0; index <= 8 * groups - 16; index++)
      if (slip < 0 && stream[index +: 16] === sent) slip = index;
    $display("groups = %0d", groups);
    $display("slip = %0d", slip);
    $display("early_writes = %0d", early_writes);
    $display("edges_lost = %0d", dut.edges_lost);
    $finish;
  end

endmodule

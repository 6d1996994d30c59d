`timescale 1ns / 1ps
// Every output of rx_ctrl is known from the first clock edge after reset
module tb_reset;
  import rx_pkg::*;

  logic clk = 1'b0;
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  always #5.0 clk = ~clk;
  initial #2.1 forever #5.0 ref_clk = ~ref_clk;

  logic         rd_ready, train_rd_req, rvalid, bias_en, gate_arm, strobe_clr, pready, pslverr;
  logic [127:0] rdata;
  logic [4:0]   term_en;
  logic [5:0]   vref_code, dqs_code, train_flags;
  logic [39:0]  deskew_code;
  logic [31:0]  prdata;
  logic         train_done, train_error, closed_channel, read_timeout, retrain_req, bias_ready;

  rx_ctrl u_ctrl (
    .clk (clk), .rst_n (rst_n), .ref_clk (ref_clk),
    .rd_cmd (1'b0), .rd_ready (rd_ready), .train_rd_req (train_rd_req), .rdata (rdata), .rvalid (rvalid),
    .wclk (8'h00), .q0 (8'h00), .q1 (8'h00), .q2 (8'h00), .q3 (8'h00), .q4 (8'h00), .q5 (8'h00), .q6 (8'h00),
    .q7 (8'h00), .term_en (term_en), .vref_code (vref_code), .dqs_code (dqs_code), .deskew_code (deskew_code),
    .bias_en (bias_en), .gate_arm (gate_arm), .strobe_clr (strobe_clr),
    .psel (1'b0), .penable (1'b0), .pwrite (1'b0), .paddr (8'h00), .pwdata (32'h0), .prdata (prdata),
    .pready (pready), .pslverr (pslverr), .temp_c (8'sd25), .vdd_mv (11'd1800),
    .train_done (train_done), .train_error (train_error), .closed_channel (closed_channel),
    .train_flags (train_flags), .read_timeout (read_timeout), .retrain_req (retrain_req), .bias_ready (bias_ready)
  );

  localparam int Outputs = 21;
  bit unknown [Outputs];

  always @(posedge clk) begin
    if (rst_n) begin
      if ($isunknown(rd_ready))       unknown[0] = 1'b1;
      if ($isunknown(train_rd_req))   unknown[1] = 1'b1;
      if ($isunknown(rdata))          unknown[2] = 1'b1;
      if ($isunknown(rvalid))         unknown[3] = 1'b1;
      if ($isunknown(term_en))        unknown[4] = 1'b1;
      if ($isunknown(vref_code))      unknown[5] = 1'b1;
      if ($isunknown(dqs_code))       unknown[6] = 1'b1;
      if ($isunknown(deskew_code))    unknown[7] = 1'b1;
      if ($isunknown(bias_en))        unknown[8] = 1'b1;
      if ($isunknown(gate_arm))       unknown[9] = 1'b1;
      if ($isunknown(strobe_clr))     unknown[10] = 1'b1;
      if ($isunknown(prdata))         unknown[11] = 1'b1;
      if ($isunknown(pready))         unknown[12] = 1'b1;
      if ($isunknown(pslverr))        unknown[13] = 1'b1;
      if ($isunknown(train_done))     unknown[14] = 1'b1;
      if ($isunknown(train_error))    unknown[15] = 1'b1;
      if ($isunknown(closed_channel)) unknown[16] = 1'b1;
      if ($isunknown(train_flags))    unknown[17] = 1'b1;
      if ($isunknown(read_timeout))   unknown[18] = 1'b1;
      if ($isunknown(retrain_req))    unknown[19] = 1'b1;
      if ($isunknown(bias_ready))     unknown[20] = 1'b1;
    end
  end

  initial begin
    int count;
    repeat (4) @(posedge clk);
    #1 rst_n = 1'b1;
    // through the bias hold, the first training reads and a second reset
    repeat (400) @(posedge clk);
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (200) @(posedge clk);
    count = 0;
    for (int i = 0; i < Outputs; i++) count += unknown[i];
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule

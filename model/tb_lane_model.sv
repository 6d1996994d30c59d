`timescale 1ns / 1fs

// The model run on the transistor lane's own events: its CTLE output at the instants the eye is measured, its
// slicer clock edges and the groups it writes, for one bit.
module tb_lane_model;

  logic ref_clk = 1'b0;
  logic [7:0] dram_dq = '0;
  logic dram_dqs = 1'b0, dram_dqs_drive = 1'b0;
  logic gate_arm = 1'b0, strobe_clr = 1'b0;
  logic [5:0] vref_code, dqs_code;
  logic [39:0] deskew_code;
  logic [63:0] q;
  logic [7:0] wclk;
  int bit_index;

  rx_byte_model dut (
    .dram_dq, .dram_dqs, .dram_dqs_drive, .bias_en(1'b1), .ref_clk, .term_en(5'h1f), .vref_code, .dqs_code,
    .deskew_code, .gate_arm, .strobe_clr, .q, .wclk
  );

  always #5.0 ref_clk = ~ref_clk;

  int edges_file, groups_file;

  always @(dut.clk[bit_index]) $fwrite(edges_file, "%.6f %0d\n", $realtime, dut.clk[bit_index]);

  always @(posedge wclk[bit_index]) begin
    $fwrite(groups_file, "%.6f", $realtime);
    for (int index = 0; index < 8; index++) $fwrite(groups_file, " %0d", q[8 * bit_index + index]);
    $fwrite(groups_file, "\n");
  end

  initial begin
    string params_file, events_name, instants_name;
    int vref, dqs, deskew, events, instants, samples, status, signal, level;
    real stop, when, sample_at;

    if (!($value$plusargs("params=%s", params_file) && $value$plusargs("events=%s", events_name)
          && $value$plusargs("instants=%s", instants_name) && $value$plusargs("stop=%f", stop)
          && $value$plusargs("vref=%d", vref) && $value$plusargs("dqs=%d", dqs)
          && $value$plusargs("deskew=%d", deskew) && $value$plusargs("bit=%d", bit_index)))
      $fatal(1, "tb_lane_model: +params +events +instants +stop +vref +dqs +deskew +bit are all needed");
    vref_code = 6'(vref);
    dqs_code = 6'(dqs);
    deskew_code = {8{5'd16}};
    deskew_code[5 * bit_index +: 5] = 5'(deskew);
    dut.load(params_file);
    dut.set_seed(1);
    edges_file = $fopen("model_edges.txt", "w");
    groups_file = $fopen("model_groups.txt", "w");
    samples = $fopen("model_samples.txt", "w");
    events = $fopen(events_name, "r");
    if (events == 0) $fatal(1, "tb_lane_model: can't open %s", events_name);
    instants = $fopen(instants_name, "r");
    if (instants == 0) $fatal(1, "tb_lane_model: can't open %s", instants_name);

    fork
      begin
        while ($fscanf(instants, "%f", sample_at) == 1) begin
          if (sample_at < $realtime) $fatal(1, "tb_lane_model: %s is not in time order", instants_name);
          #(sample_at - $realtime);
          $fwrite(samples, "%.6f %.9e\n", $realtime, dut.ctle_out(bit_index));
        end
        if (!$feof(instants)) $fatal(1, "tb_lane_model: %s is garbled", instants_name);
        if ($realtime < stop) #(stop - $realtime);
      end
      begin
        while (!$feof(events)) begin
          status = $fscanf(events, "%f %d %d", when, signal, level);
          if (status == 3) begin
            if (when > $realtime) #(when - $realtime);
            case (signal)
              8: dram_dqs = level;
              9: dram_dqs_drive = level;
              10: gate_arm = level;
              11: strobe_clr = level;
              default: begin
                if (signal < 0 || signal > 7) $fatal(1, "tb_lane_model: no signal %0d", signal);
                dram_dq[signal] = level;
              end
            endcase
          end else if (!$feof(events)) $fatal(1, "tb_lane_model: %s is garbled", events_name);
        end
      end
    join
    $fclose(samples);
    $fclose(edges_file);
    $fclose(groups_file);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

// Stand-in for the logic's training bench, so that the corner script can train on the model before the
// sequencer exists. It drives isolated BL16 reads of PRBS7 into rx_byte_model, sweeps the DQS code, then
// VREF, then the DQS code again, centres every bit with its deskew and finds each bit's slip. It reads the
// model's delay tables directly, which the real sequencer must not do.
module tb_train;

  localparam real ClockNs = 10.0;
  localparam real UnitNs = 0.625;
  localparam int Bits = 8;
  localparam int MaxGroups = 8;

  logic clk = 1'b0;
  logic [7:0] dram_dq = '0;
  logic dram_dqs = 1'b0, dram_dqs_drive = 1'b0;
  logic bias_en = 1'b0;
  logic [5:0] vref_code = 6'd32, dqs_code = 6'd0;
  logic [39:0] deskew_code = {8{5'd16}};
  logic gate_arm = 1'b0, strobe_clr = 1'b0;
  logic [63:0] q;
  logic [7:0] wclk;

  rx_byte_model dut (
    .dram_dq, .dram_dqs, .dram_dqs_drive, .bias_en, .ref_clk(clk), .term_en(5'h1f), .vref_code, .dqs_code,
    .deskew_code, .gate_arm, .strobe_clr, .q, .wclk
  );

  always #(ClockNs / 2) clk = ~clk;

  int word_clocks = 0;
  always @(posedge clk) word_clocks++;

  // Capture of every group written during a read
  logic capturing = 1'b0;
  logic [7:0] groups [0:Bits-1][0:MaxGroups-1];
  int group_count [0:Bits-1];

  for (genvar bit_index = 0; bit_index < Bits; bit_index++) begin : capture
    always @(posedge wclk[bit_index])
      if (capturing && group_count[bit_index] < MaxGroups) begin
        groups[bit_index][group_count[bit_index]] = q[8 * bit_index +: 8];
        group_count[bit_index]++;
      end
  end

  // Each bit sends PRBS7 (x^7 + x^6 + 1) from its own seed in every read.
  logic [15:0] sent [0:Bits-1];

  function automatic logic [15:0] prbs_word(input logic [6:0] seed);
    logic [6:0] state;
    logic [15:0] word;
    state = seed;
    for (int index = 0; index < 16; index++) begin
      word[index] = state[6] ^ state[5];
      state = {state[5:0], word[index]};
    end
    return word;
  endfunction

  initial
    for (int bit_index = 0; bit_index < Bits; bit_index++) sent[bit_index] = prbs_word(7'(13 * bit_index + 5));

  // One isolated read: clear, arm, strobe driven low, 2 tCK preamble, BL16, postamble, release.
  task automatic read();
    real start;
    for (int bit_index = 0; bit_index < Bits; bit_index++) group_count[bit_index] = 0;
    @(posedge clk) strobe_clr = 1'b1;
    @(posedge clk) strobe_clr = 1'b0;
    @(posedge clk) gate_arm = 1'b1;
    capturing = 1'b1;
    @(posedge clk);
    start = $realtime + 5 * UnitNs;
    dram_dqs_drive = 1'b1;
    dram_dqs = 1'b0;
    #(UnitNs);
    for (int edge_index = -4; edge_index < 18; edge_index++) begin
      dram_dqs = edge_index % 2 == 0;
      if (edge_index >= 0 && edge_index < 16)
        for (int bit_index = 0; bit_index < Bits; bit_index++) dram_dq[bit_index] = sent[bit_index][edge_index];
      if (edge_index == 16) dram_dq = '0;
      #(UnitNs);
    end
    dram_dqs = 1'b0;
    #(2 * UnitNs);
    dram_dqs_drive = 1'b0;
    #(6.0);
    gate_arm = 1'b0;
    #(6.0);
    capturing = 1'b0;
  endtask

  // A bit passes a read when its 16 bits appear in its stream at some slip.
  function automatic int slip_of(input int bit_index);
    logic [8 * MaxGroups - 1:0] stream;
    for (int group = 0; group < MaxGroups; group++)
      stream[8 * group +: 8] = group < group_count[bit_index] ? groups[bit_index][group] : 8'hxx;
    for (int slip = 0; slip < 16; slip++)
      if (8 * group_count[bit_index] >= slip + 16 && stream[slip +: 16] === sent[bit_index]) return slip;
    return -1;
  endfunction

  // Sweeps and centring
  logic passes [0:Bits-1][0:63];
  real centre_ps [0:Bits-1];
  int trace_file;

  task automatic note(input string step);
    $fwrite(trace_file, "%0d %s %0d %0d", word_clocks, step, vref_code, dqs_code);
    for (int bit_index = 0; bit_index < Bits; bit_index++)
      $fwrite(trace_file, " %0d", deskew_code[5 * bit_index +: 5]);
    $fwrite(trace_file, "\n");
  endtask

  task automatic sweep_dqs(input string step);
    for (int code = 0; code < 64; code++) begin
      dqs_code = 6'(code);
      read();
      for (int bit_index = 0; bit_index < Bits; bit_index++) passes[bit_index][code] = slip_of(bit_index) >= 0;
      note(step);
    end
  endtask

  function automatic real dqs_ps(input int code);
    return dut.dqs_rise_ps[code];
  endfunction

  // Each bit's window centres, one for each UI that the line reaches; keep the one nearest reference.
  function automatic real nearest_centre(input int bit_index, input real reference);
    real best, centre;
    int first;
    best = 1.0e9;
    first = -1;
    for (int code = 0; code <= 64; code++) begin
      if (code < 64 && passes[bit_index][code]) begin
        if (first < 0) first = code;
      end else if (first >= 0) begin
        centre = 0.5 * (dqs_ps(first) + dqs_ps(code - 1));
        if ($abs(centre - reference) < $abs(best - reference)) best = centre;
        first = -1;
      end
    end
    return best;
  endfunction

  function automatic int nearest_code(input real ps);
    int best;
    best = 0;
    for (int code = 1; code < 64; code++) if ($abs(dqs_ps(code) - ps) < $abs(dqs_ps(best) - ps)) best = code;
    return best;
  endfunction

  function automatic int deskew_for(input real extra_ps);
    int best;
    best = 0;
    for (int code = 1; code < 32; code++)
      if ($abs(dut.deskew_rise_ps[code] - dut.deskew_rise_ps[16] - extra_ps)
          < $abs(dut.deskew_rise_ps[best] - dut.deskew_rise_ps[16] - extra_ps)) best = code;
    return best;
  endfunction

  task automatic centre(output bit found);
    real middle, earliest, latest, target, unit_ps;
    unit_ps = 1.0e3 * UnitNs;
    middle = 0.5 * (dqs_ps(0) + dqs_ps(63));
    centre_ps[0] = nearest_centre(0, middle);
    found = centre_ps[0] < 1.0e8;
    for (int bit_index = 1; bit_index < Bits; bit_index++) begin
      centre_ps[bit_index] = nearest_centre(bit_index, centre_ps[0]);
      found &= centre_ps[bit_index] < 1.0e8;
    end
    if (!found) return;
    earliest = centre_ps[0];
    latest = centre_ps[0];
    for (int bit_index = 1; bit_index < Bits; bit_index++) begin
      if (centre_ps[bit_index] < earliest) earliest = centre_ps[bit_index];
      if (centre_ps[bit_index] > latest) latest = centre_ps[bit_index];
    end
    target = 0.5 * (earliest + latest);
    while (target > dqs_ps(63)) target -= unit_ps;
    while (target < dqs_ps(0)) target += unit_ps;
    dqs_code = 6'(nearest_code(target));
    for (int bit_index = 0; bit_index < Bits; bit_index++) begin
      real extra;
      extra = centre_ps[bit_index] - dqs_ps(dqs_code);
      while (extra > unit_ps / 2) extra -= unit_ps;
      while (extra < -unit_ps / 2) extra += unit_ps;
      deskew_code[5 * bit_index +: 5] = 5'(deskew_for(extra));
    end
  endtask

  task automatic search_vref(output bit found);
    int low, high;
    bit all_pass;
    low = -1;
    high = -1;
    for (int code = 0; code < 64; code++) begin
      vref_code = 6'(code);
      #(1000.0);
      read();
      all_pass = 1'b1;
      for (int bit_index = 0; bit_index < Bits; bit_index++) all_pass &= slip_of(bit_index) >= 0;
      if (all_pass && low < 0) low = code;
      if (all_pass) high = code;
      note("vref");
    end
    found = low >= 0;
    vref_code = found ? 6'((low + high) / 2) : 6'd32;
    #(1000.0);
  endtask

  initial begin
    string text, part, params_file, trace_name;
    int seed, count, start_index, start_clocks, slips [0:Bits-1];
    real skews [0:Bits-1], offset;
    bit found, done;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "tb_train: no +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("strobe_offset=%f", offset)) offset = 0.0;
    if (!$value$plusargs("trace=%s", trace_name)) trace_name = "trace.txt";
    for (int bit_index = 0; bit_index < Bits; bit_index++) skews[bit_index] = 0.0;
    if ($value$plusargs("skew=%s", text)) begin
      count = 0;
      start_index = 0;
      for (int index = 0; index <= text.len(); index++)
        if (index == text.len() || text[index] == 8'h2c) begin
          part = text.substr(start_index, index - 1);
          if (count < Bits) skews[count] = part.atoreal();
          count++;
          start_index = index + 1;
        end
      if (count != Bits) $fatal(1, "tb_train: +skew holds %0d values, not %0d", count, Bits);
    end

    dut.load(params_file);
    dut.set_seed(seed);
    dut.set_strobe_offset(offset);
    for (int bit_index = 0; bit_index < Bits; bit_index++) dut.set_skew(bit_index, skews[bit_index]);
    trace_file = $fopen(trace_name, "w");
    $fwrite(trace_file, "word_clock step vref_code dqs_code deskew_0 deskew_1 deskew_2 deskew_3 deskew_4 deskew_5 deskew_6 deskew_7\n");

    // bias settles while ref_clk runs
    bias_en = 1'b1;
    #(dut.bias_settle_ns + 100.0);
    start_clocks = word_clocks;
    note("start");

    done = 1'b0;
    sweep_dqs("coarse");
    centre(found);
    if (found) begin
      search_vref(found);
      if (found) begin
        deskew_code = {8{5'd16}};
        sweep_dqs("fine");
        centre(found);
        note("centred");
        read();
        done = 1'b1;
        for (int bit_index = 0; bit_index < Bits; bit_index++) begin
          slips[bit_index] = slip_of(bit_index);
          done &= slips[bit_index] >= 0;
        end
        note("slip");
      end
    end

    $display("train_word_clocks = %0d", word_clocks - start_clocks);
    $display("train_done = %0d", done);
    $display("closed_channel_flag = %0d", !found);
    $display("vref_code = %0d", vref_code);
    $display("dqs_code = %0d", dqs_code);
    for (int bit_index = 0; bit_index < Bits; bit_index++) begin
      $display("deskew_code_%0d = %0d", bit_index, deskew_code[5 * bit_index +: 5]);
      $display("slip_%0d = %0d", bit_index, done ? slips[bit_index] : 0);
    end
    $display("edges_lost = %0d", dut.edges_lost);
    $fclose(trace_file);
    if (!done) $fatal(1, "tb_train: training did not complete");
    $finish;
  end

endmodule

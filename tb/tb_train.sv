`timescale 1ns / 1ps
// Trains eight bits on the byte model and reads them back
module tb_train;
  import rx_pkg::*;

  logic clk = 1'b0;
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  bit   ref_running = 1'b1;

  always #5.0 clk = ~clk;
  initial begin
    #1.3;
    forever #5.0 if (ref_running) ref_clk = ~ref_clk;
  end

  // DUT and lane
  logic                          rd_cmd, rd_ready, train_rd_req, rvalid;
  logic [NumBits*WordBits-1:0]   rdata;
  logic [7:0]                    wclk;
  logic [63:0]                   q;
  logic [4:0]                    term_en;
  logic [5:0]                    vref_code, dqs_code;
  logic [39:0]                   deskew_code;
  logic                          bias_en, gate_arm, strobe_clr;
  logic                          psel, penable, pwrite, pready, pslverr;
  logic [7:0]                    paddr;
  logic [31:0]                   pwdata, prdata;
  logic                          train_done, train_error, closed_channel, read_timeout, retrain_req, bias_ready;
  logic [NumSteps-1:0]           train_flags;
  logic [7:0]                    dram_dq;
  logic                          dram_dqs, dram_dqs_drive;
  logic signed [7:0]             temp_c = 8'sd25;
  logic [10:0]                   vdd_mv = 11'd1800;

  rx_ctrl u_ctrl (
    .clk (clk), .rst_n (rst_n), .ref_clk (ref_clk),
    .rd_cmd (rd_cmd), .rd_ready (rd_ready), .train_rd_req (train_rd_req), .rdata (rdata), .rvalid (rvalid),
    .wclk (wclk), .q0 (q[7:0]), .q1 (q[15:8]), .q2 (q[23:16]), .q3 (q[31:24]), .q4 (q[39:32]),
    .q5 (q[47:40]), .q6 (q[55:48]), .q7 (q[63:56]),
    .term_en (term_en), .vref_code (vref_code), .dqs_code (dqs_code), .deskew_code (deskew_code),
    .bias_en (bias_en), .gate_arm (gate_arm), .strobe_clr (strobe_clr),
    .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata), .prdata (prdata),
    .pready (pready), .pslverr (pslverr), .temp_c (temp_c), .vdd_mv (vdd_mv),
    .train_done (train_done), .train_error (train_error), .closed_channel (closed_channel),
    .train_flags (train_flags), .read_timeout (read_timeout), .retrain_req (retrain_req), .bias_ready (bias_ready)
  );

  rx_byte_model u_model (
    .dram_dq (dram_dq), .dram_dqs (dram_dqs), .dram_dqs_drive (dram_dqs_drive), .bias_en (bias_en),
    .ref_clk (ref_clk), .term_en (term_en), .vref_code (vref_code), .dqs_code (dqs_code),
    .deskew_code (deskew_code), .gate_arm (gate_arm), .strobe_clr (strobe_clr), .q (q), .wclk (wclk)
  );

  dram_model u_dram (
    .clk (clk), .accept (rd_cmd && rd_ready), .dram_dq (dram_dq), .dram_dqs (dram_dqs),
    .dram_dqs_drive (dram_dqs_drive)
  );

  // bench state
  string  params, trace_file, skews;
  int     seed = 1;
  real    strobe_offset = 0.0;
  real    skew_ps [8];
  int     divider_start = 1;
  int     reads = 0;
  int     reset_at = 0;
  int     ref_stop_at = 0;
  int     ref_stop_ns = 2000;
  int     centre_check = 0;
  bit     probing = 1'b0;
  bit     stopping = 1'b0;
  int     stop_read = 0;
  int     retrain_check = 0;
  int     trace_fd = 0;
  longint cycle = 0;
  longint train_start_cycle = -1;
  longint train_end_cycle = -1;
  int     train_bursts = 0;
  int     failures = 0;
  int     code_moves_in_burst = 0;
  int     early_activity = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %s", message);
  endtask

  // the memory controller issues a read whenever training asks for one, then the bench's own reads
  bit   mission = 1'b0;
  bit   mission_cmd = 1'b0;
  assign rd_cmd = train_rd_req || (mission && mission_cmd);

  // APB
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data; penable = 1'b0;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
    @(negedge clk);
    penable = 1'b1;
    #1 data = prdata;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0;
  endtask

  // codes may move only while the gate is closed
  logic [5:0]  last_vref, last_dqs;
  logic [39:0] last_deskew;
  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (gate_arm && (vref_code !== last_vref || dqs_code !== last_dqs || deskew_code !== last_deskew)) begin
      code_moves_in_burst++;
    end
    last_vref   <= vref_code;
    last_dqs    <= dqs_code;
    last_deskew <= deskew_code;
  end

  // training trace
  logic [2:0] last_step = 3'd7;
  always @(posedge clk) begin
    if (trace_fd != 0 && (u_ctrl.train_step != last_step || vref_code != last_vref || dqs_code != last_dqs ||
                          deskew_code != last_deskew)) begin
      $fwrite(trace_fd, "%0d %0d %0d %0d", cycle - train_start_cycle, u_ctrl.train_step, vref_code, dqs_code);
      for (int b = 0; b < 8; b++) $fwrite(trace_fd, " %0d", deskew_code[5*b +: 5]);
      $fwrite(trace_fd, "\n");
    end
    last_step <= u_ctrl.train_step;
  end

  always @(posedge clk) begin
    if (u_ctrl.train_start) train_start_cycle = cycle;
  end

  // nothing reads or trains until the delay reference has been held for 2 x 50 ref_clk cycles
  longint quiet_until = 0;
  int     hold_cycles = 95;
  always @(posedge rst_n) quiet_until = cycle + hold_cycles;
  always @(posedge clk) begin
    if (cycle < quiet_until && (rd_ready || train_rd_req || gate_arm)) begin
      early_activity++;
      if (early_activity == 1) fail("a read or training started inside the bias hold");
    end
  end

  // parse +skew=P0,...,P7
  function automatic void parse_skews(input string text);
    int index = 0;
    int from = 0;
    string part;
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || text[i] == 8'h2c) begin
        part = text.substr(from, i - 1);
        if (index < 8) skew_ps[index] = part.atoreal();
        index++;
        from = i + 1;
      end
    end
    if (index != 8) $fatal(1, "+skew needs eight values, got %0d", index);
  endfunction

  // Mission reads, checked word by word

  int words_expected = 0;
  int words_seen = 0;
  int word_errors = 0;
  logic [NumBits*WordBits-1:0] expected [$];

  always @(posedge clk) begin
    if (rvalid && mission && !probing) begin
      words_seen++;
      if (expected.size() == 0) begin
        fail("a word came that no read asked for");
      end else begin
        if (rdata !== expected[0]) begin
          word_errors++;
          if (word_errors <= 4) $display("word %0d: got %h expected %h", words_seen, rdata, expected[0]);
        end
        void'(expected.pop_front());
      end
    end
  end

  // the words a run of reads brings, bit b's word k at [16b + 15 : 16b]
  logic [6:0] run_state [8];
  task automatic expect_word(input bit first);
    logic [NumBits*WordBits-1:0] word;
    for (int b = 0; b < 8; b++) begin
      if (first) run_state[b] = prbs_seed(b);
      word[16*b +: 16] = prbs7_word(run_state[b]);
      run_state[b] = prbs7_advance(run_state[b]);
    end
    expected.push_back(word);
    words_expected++;
  endtask

  // a read that is not seamless comes no sooner than ReadGap cycles after the last one
  longint last_accept_cycle = -100;
  int gap_violations = 0;
  always @(posedge clk) begin
    if (rd_cmd && rd_ready) begin
      if (cycle - last_accept_cycle > 1 && cycle - last_accept_cycle < ReadGap) begin
        gap_violations++;
        fail($sformatf("a read accepted %0d cycles after the last one", cycle - last_accept_cycle));
      end
      last_accept_cycle = cycle;
    end
  end

  // every accepted read brings one word, and a read not in the cycle after another starts a run
  int accepts = 0;
  bit accepted_last = 1'b0;
  always @(posedge clk) begin
    if (rd_cmd && rd_ready && mission && !train_rd_req) begin
      if (!probing && !stopping) expect_word(!accepted_last);
      accepts++;
    end
    accepted_last <= rd_cmd && rd_ready;
  end

  // runs of one to three reads, asked for 1 to ReadGap + 2 cycles after the last
  task automatic mission_reads(input int count);
    int target;
    mission = 1'b1;
    for (int i = 0; i < count; i++) begin
      repeat (1 + (i % (ReadGap + 2))) @(negedge clk);
      target = accepts + 1 + (i % 3);
      mission_cmd = 1'b1;
      while (accepts < target) @(negedge clk);
      mission_cmd = 1'b0;
    end
    repeat (200) @(posedge clk);
  endtask

  // Each bit's window along its strobe delay, from self-synchronising checks of five-read runs at
  // DQS codes 0 to 63 with the trained deskews, then further out through the deskew at either end of
  // the DQS line. The delays come from the model's own tables. The window's middle must lie within one
  // DQS step and one deskew step of the trained delay, with half a DQS step more for the resolution.
  // A window is read the way the sequencer reads one: the walk ends at four failing delays in a row, and
  // the edges sit at the outer ends of the outermost runs of six passes.
  localparam int ProbeWords = 7;
  localparam int SolidRun = 6;
  logic [NumBits*WordBits-1:0] probe_words [ProbeWords];
  int probe_count = 0;

  function automatic bit self_check(input int b);
    logic [16*ProbeWords-1:0] stream;
    int errors = 0;
    for (int k = 0; k < ProbeWords; k++) stream[16*k +: 16] = probe_words[k][16*b +: 16];
    for (int i = 7; i < 16 * ProbeWords - 8; i++) if (stream[i] != (stream[i-7] ^ stream[i-6])) errors++;
    return errors == 0;
  endfunction

  always @(posedge clk) begin
    if (rvalid && probing) begin
      if (probe_count < ProbeWords) probe_words[probe_count] = rdata;
      probe_count++;
    end
  end

  logic [31:0] saved_codes, saved_low, saved_high;
  logic [39:0] trained_deskew;

  task automatic probe(input int dqs, input int shift, output logic [7:0] pass);
    logic [39:0] deskews;
    int target, wait_cycles, code;
    for (int b = 0; b < 8; b++) begin
      code = int'(trained_deskew[5*b +: 5]) + shift;
      if (code < 0) code = 0;
      if (code > 31) code = 31;
      deskews[5*b +: 5] = 5'(code);
    end
    apb_write(8'h0c, {3'd0, deskews[19:15], 3'd0, deskews[14:10], 3'd0, deskews[9:5], 3'd0, deskews[4:0]});
    apb_write(8'h10, {3'd0, deskews[39:35], 3'd0, deskews[34:30], 3'd0, deskews[29:25], 3'd0, deskews[24:20]});
    apb_write(8'h08, {saved_codes[31:22], 6'(dqs), saved_codes[15:0]});
    probe_count = 0;
    for (int k = 0; k < ProbeWords; k++) probe_words[k] = '0;
    repeat (10) @(negedge clk);
    target = accepts + ProbeWords;
    mission_cmd = 1'b1;
    while (accepts < target) @(negedge clk);
    mission_cmd = 1'b0;
    wait_cycles = 0;
    while (probe_count < ProbeWords && wait_cycles < 100) begin
      @(negedge clk);
      wait_cycles++;
    end
    for (int b = 0; b < 8; b++) pass[b] = probe_count >= ProbeWords && self_check(b);
  endtask

  function automatic real strobe_ps(input int dqs, input int deskew);
    return u_model.dqs_rise_ps[dqs] + u_model.deskew_rise_ps[deskew];
  endfunction

  logic [7:0] pass_line [64];
  logic [7:0] pass_up [32];
  logic [7:0] pass_down [32];
  bit         line_read [64];
  bit         up_read [32];
  bit         down_read [32];
  int         probes = 0;
  real        delay [160];
  logic [7:0] probe_pass;

  // Probes are made only where a window walk asks for them, and each once. The walk visits the bit's
  // delays in order: down the deskew at DQS code 0, the DQS line, up the deskew at 63.
  task automatic delay_passes(input int b, input int index, input int deskew, input bit need_down,
                              output bit pass);
    int below, line;
    below = need_down ? deskew : 0;
    if (index < below) begin
      if (!down_read[deskew - index]) begin
        probe(0, index - deskew, probe_pass);
        pass_down[deskew - index] = probe_pass;
        down_read[deskew - index] = 1'b1;
        probes++;
      end
      pass = pass_down[deskew - index][b];
    end else if (index < below + 64) begin
      line = index - below;
      if (!line_read[line]) begin
        probe(line, 0, probe_pass);
        pass_line[line] = probe_pass;
        line_read[line] = 1'b1;
        probes++;
      end
      pass = pass_line[line][b];
    end else begin
      if (!up_read[index - below - 63]) begin
        probe(63, index - below - 63, probe_pass);
        pass_up[index - below - 63] = probe_pass;
        up_read[index - below - 63] = 1'b1;
        probes++;
      end
      pass = pass_up[index - below - 63][b];
    end
  endtask

  task automatic check_centres();
    logic [5:0] trained;
    bit need_up, need_down, pass;
    int  low, high, first, last, run, deskew, position, count, off_centre, unmeasured;
    bit  walked [160];
    real error_ps, limit_ps, dqs_step, deskew_step, edge_low, edge_high;
    int  misses;

    trained = dqs_code;
    trained_deskew = deskew_code;
    apb_read(8'h08, saved_codes);
    apb_read(8'h0c, saved_low);
    apb_read(8'h10, saved_high);
    mission = 1'b1;
    probing = 1'b1;
    for (int x = 0; x < 64; x++) line_read[x] = 1'b0;
    for (int k = 0; k < 32; k++) begin
      up_read[k] = 1'b0;
      down_read[k] = 1'b0;
    end

    // the walk goes on through the deskew beyond either end of the line
    need_down = 1'b1;
    need_up = 1'b1;

    off_centre = 0;
    unmeasured = 0;
    for (int b = 0; b < 8; b++) begin
      deskew = trained_deskew[5*b +: 5];
      count = 0;
      for (int k = 31; k >= 1; k--) begin
        if (need_down && deskew - k >= 0) begin
          delay[count] = strobe_ps(0, deskew - k);
          count++;
        end
      end
      for (int x = 0; x < 64; x++) begin
        if (x == trained) position = count;
        delay[count] = strobe_ps(x, deskew);
        count++;
      end
      for (int k = 1; k < 32; k++) begin
        if (need_up && deskew + k <= 31) begin
          delay[count] = strobe_ps(63, deskew + k);
          count++;
        end
      end
      delay_passes(b, position, deskew, need_down, pass);
      if (!pass) begin
        fail($sformatf("bit %0d fails at its own trained codes", b));
        continue;
      end
      // The walk ends at four failing delays in a row. The window then runs from the first point of its
      // lowest run of six passes to the last point of its highest, the edge rule of the sequencer.
      walked[position] = 1'b1;
      misses = 0;
      first = position;
      for (int i = position - 1; i >= 0 && misses < 4; i--) begin
        delay_passes(b, i, deskew, need_down, pass);
        walked[i] = pass;
        first = i;
        misses = pass ? 0 : misses + 1;
      end
      misses = 0;
      last = position;
      for (int i = position + 1; i < count && misses < 4; i++) begin
        delay_passes(b, i, deskew, need_down, pass);
        walked[i] = pass;
        last = i;
        misses = pass ? 0 : misses + 1;
      end
      low = -1;
      high = -1;
      run = 0;
      for (int i = first; i <= last; i++) begin
        run = walked[i] ? run + 1 : 0;
        if (run >= SolidRun) begin
          if (low < 0) low = i - SolidRun + 1;
          high = i;
        end
      end
      if (low < 0) begin
        fail($sformatf("bit %0d: no run of six passing delays around its trained codes", b));
        continue;
      end
      dqs_step    = strobe_ps((trained < 63) ? trained + 1 : 63, deskew) - strobe_ps((trained < 63) ? trained : 62, deskew);
      deskew_step = strobe_ps(trained, (deskew < 31) ? deskew + 1 : 31) - strobe_ps(trained, (deskew < 31) ? deskew : 30);
      edge_low  = (low > 0) ? (delay[low] + delay[low-1]) / 2.0 : delay[low];
      edge_high = (high < count - 1) ? (delay[high] + delay[high+1]) / 2.0 : delay[high];
      error_ps = (edge_low + edge_high) / 2.0 - delay[position];
      limit_ps = 1.5 * dqs_step + deskew_step;
      if (low < 4 || high > count - 5) begin
        unmeasured++;
        $display("bit %0d: window reaches the end of the joint reach, its middle is not measured", b);
      end else begin
        $display("bit %0d: window %0.1f to %0.1f ps, trained at %0.1f ps", b, edge_low, edge_high, delay[position]);
        $display("centre_error_ps_%0d = %0.1f", b, error_ps);
        if (error_ps > limit_ps || error_ps < -limit_ps) begin
          off_centre++;
          fail($sformatf("bit %0d: window middle %0.1f ps from the trained delay, limit %0.1f ps", b, error_ps, limit_ps));
        end
      end
      if (deskew == 0 || deskew == 31) fail($sformatf("bit %0d: deskew code at the end of its range (%0d)", b, deskew));
    end
    probing = 1'b0;
    apb_write(8'h0c, saved_low);
    apb_write(8'h10, saved_high);
    apb_write(8'h08, saved_codes);
    repeat (40) @(negedge clk);
    $display("centre_probes = %0d", probes);
    $display("bits_off_centre = %0d", off_centre);
    $display("bits_not_measured = %0d", unmeasured);
  endtask

  // The strobe must sit at the earliest wrap the joint reach allows. With the model's own tables, look for
  // a DQS code from which every bit's trained delay less one UI lies at least one deskew step inside
  // the deskew's reach; if there is one, a smaller m was there to take.
  task automatic check_earliest_wrap();
    real want;
    bit  fits;
    int  earlier;
    earlier = -1;
    for (int code = 0; code < 64 && earlier < 0; code++) begin
      fits = 1'b1;
      for (int b = 0; b < 8; b++) begin
        want = strobe_ps(dqs_code, deskew_code[5*b +: 5]) - u_model.unit_ps - u_model.dqs_rise_ps[code];
        if (want < u_model.deskew_rise_ps[1] || want > u_model.deskew_rise_ps[30]) fits = 1'b0;
      end
      if (fits) earlier = code;
    end
    $display("earlier_wrap_code = %0d", earlier);
    if (earlier >= 0) fail($sformatf("DQS code %0d reaches every bit one UI earlier, so m is not the smallest", earlier));
  endtask

  // retraining is asked for at 40 C or 30 mV from the trained point, and not short of it
  task automatic check_retrain();
    bit fault = 1'b0;
    temp_c = 8'sd64;
    repeat (4) @(negedge clk);
    if (retrain_req) fault = 1'b1;
    temp_c = 8'sd65;
    repeat (4) @(negedge clk);
    if (!retrain_req) fault = 1'b1;
    temp_c = 8'sd25;
    vdd_mv = 11'd1771;
    repeat (4) @(negedge clk);
    if (retrain_req) fault = 1'b1;
    vdd_mv = 11'd1770;
    repeat (4) @(negedge clk);
    if (!retrain_req) fault = 1'b1;
    vdd_mv = 11'd1800;
    repeat (4) @(negedge clk);
    if (retrain_req) fault = 1'b1;
    $display("retrain_faults = %0d", fault);
    if (fault) fail("retraining request does not follow 40 C and 30 mV");
  endtask

  // a read with ref_clk stopped brings no write clock, and its time-out must raise the flag
  // The read is asked for once the controller would take it at once, so that it is accepted before the
  // controller sees the stop (8 clk cycles); a VREF wait can hold reads back for up to 190 cycles.
  task automatic read_without_ref_clk();
    int target, waited;
    mission = 1'b1;
    stopping = 1'b1;
    repeat (20) @(negedge clk);
    waited = 0;
    while (!rd_ready && waited < 400) begin
      @(negedge clk);
      waited++;
    end
    ref_running = 1'b0;
    target = accepts + 1;
    mission_cmd = 1'b1;
    waited = 0;
    while (accepts < target && waited < 40) begin
      @(negedge clk);
      waited++;
    end
    mission_cmd = 1'b0;
    if (accepts < target) fail("the read under a stopped ref_clk was never accepted");
    repeat (ReadTimeout + 40) @(negedge clk);
    $display("read_timeout_after_stop = %0d", read_timeout);
    if (!read_timeout) fail("a read with ref_clk stopped raised no time-out");
    ref_running = 1'b1;
    stopping = 1'b0;
  endtask

  initial begin
    logic [31:0] data;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    for (int b = 0; b < 8; b++) skew_ps[b] = 0.0;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "+params=FILE is required");
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("skew=%s", skews)) parse_skews(skews);
    void'($value$plusargs("strobe_offset=%f", strobe_offset));
    void'($value$plusargs("divider_start=%d", divider_start));
    void'($value$plusargs("reads=%d", reads));
    void'($value$plusargs("reset_at=%d", reset_at));
    void'($value$plusargs("ref_stop_at=%d", ref_stop_at));
    void'($value$plusargs("ref_stop_ns=%d", ref_stop_ns));
    void'($value$plusargs("centre_check=%d", centre_check));
    void'($value$plusargs("stop_read=%d", stop_read));
    void'($value$plusargs("retrain_check=%d", retrain_check));
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "can't write %s", trace_file);
      $fwrite(trace_fd, "# word_clock step vref_code dqs_code deskew_code_0..7\n");
    end

    u_model.load(params);
    u_model.set_seed(seed);
    for (int b = 0; b < 8; b++) u_model.set_skew(b, skew_ps[b]);
    u_model.set_strobe_offset(strobe_offset);
    u_model.set_divider_start(divider_start[0]);

    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // nothing may read before the bias hold
    fork
      begin
        repeat (100) @(posedge clk);
      end
    join

    // reset in the middle of training
    if (reset_at > 0) begin
      repeat (reset_at) @(posedge clk);
      rst_n = 1'b0;
      repeat (3) @(posedge clk);
      rst_n = 1'b1;
    end

    // ref_clk stopped for a while
    if (ref_stop_at > 0) begin
      repeat (ref_stop_at) @(posedge clk);
      ref_running = 1'b0;
      #(ref_stop_ns);
      ref_running = 1'b1;
      quiet_until = cycle + hold_cycles;
    end

    fork
      begin
        wait (train_done || train_error);
      end
      begin
        repeat (200000) @(posedge clk);
      end
    join_any
    disable fork;
    train_end_cycle = cycle;
    train_bursts = u_dram.bursts;

    // the trained codes reach the lane once it is between bursts
    repeat (40) @(posedge clk);

    $display("train_word_clocks = %0d", u_ctrl.train_cycles);
    $display("train_bursts = %0d", train_bursts);
    $display("train_done = %0d", train_done);
    $display("train_error = %0d", train_error);
    $display("closed_channel_flag = %0d", closed_channel);
    $display("flag_gate = %0d", train_flags[StepGate]);
    $display("flag_coarse = %0d", train_flags[StepCoarse]);
    $display("flag_vref = %0d", train_flags[StepVref]);
    $display("flag_fine = %0d", train_flags[StepFine]);
    $display("flag_slip = %0d", train_flags[StepSlip]);
    $display("flag_check = %0d", train_flags[StepCheck]);
    $display("read_timeout_flag = %0d", read_timeout);
    $display("vref_code = %0d", vref_code);
    $display("dqs_code = %0d", dqs_code);
    $display("gate_delay = %0d", u_ctrl.gate_delay);
    for (int b = 0; b < 8; b++) $display("deskew_code_%0d = %0d", b, deskew_code[5*b +: 5]);
    for (int b = 0; b < 8; b++) $display("slip_%0d = %0d", b, u_ctrl.slip_code[4*b +: 4]);

    if (train_done && reads > 0) begin
      mission_reads(reads);
      $display("read_words = %0d", words_seen);
      $display("read_word_errors = %0d", word_errors);
      if (words_seen != words_expected) fail($sformatf("%0d words asked for, %0d delivered", words_expected, words_seen));
      if (word_errors != 0) fail($sformatf("%0d words wrong", word_errors));
      if (u_dram.overlaps != 0) fail($sformatf("%0d runs started before the strobe was released", u_dram.overlaps));
    end

    if (train_done) check_earliest_wrap();
    if (train_done && centre_check) check_centres();
    if (train_done && retrain_check) check_retrain();
    if (train_done && stop_read) read_without_ref_clk();

    $display("code_moves_in_burst = %0d", code_moves_in_burst);
    if (code_moves_in_burst != 0) fail("codes moved while the gate was armed");
    $display("bursts = %0d", u_dram.bursts);
    $display("bench_failures = %0d", failures);
    if (trace_fd != 0) $fclose(trace_fd);
    if (!train_done) $fatal(1, "training did not complete");
    $finish;
  end

endmodule

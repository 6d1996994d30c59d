`timescale 1ns / 1fs

// Eight damrx bit slices and their channels as real-number equations, with every figure read from a parameter
// file that the block simulations of one corner wrote. Each bit's CTLE output is the sum of the step responses
// of its own transitions and its two neighbours', sampled at the instants that the strobe path sets, against
// the VREF of the code, a seeded noise term and each slicer's offset. Strobe edges pass the preamble gate,
// both delay lines and the divider one by one, so an edge that the lane would lose is lost here too.
module rx_byte_model (
  input  logic [7:0]  dram_dq,
  input  logic        dram_dqs,
  input  logic        dram_dqs_drive,
  input  logic        bias_en,
  input  logic        ref_clk,
  input  logic [4:0]  term_en,
  input  logic [5:0]  vref_code,
  input  logic [5:0]  dqs_code,
  input  logic [39:0] deskew_code,
  input  logic        gate_arm,
  input  logic        strobe_clr,
  output logic [63:0] q,
  output logic [7:0]  wclk
);

  localparam int Bits = 8;
  localparam int History = 16;   // a step response spans 8 UI, so 16 transitions a line is ample
  localparam int MaxSteps = 8192;
  localparam int MaxOwed = 16384;
  localparam real OwedPs = 1.0;
  localparam real OwedPerNs = 1.0e3 / OwedPs;
  localparam int OwedLead = 1024;   // entries before age 0, for transitions that the skew places after a sample
  localparam int OwedStride = OwedLead + MaxOwed;
  localparam int Kinds = 6;
  localparam real ClockGapNs = 25.0;
  localparam int NormalBits = 12;
  localparam real VrefSettledTaus = 20.0;

  // step response kinds: own, lower neighbour, upper neighbour, each rising and falling
  localparam int OwnRise = 0, OwnFall = 1, BelowRise = 2, BelowFall = 3, AboveRise = 4, AboveFall = 5;

  // parameters from the file
  real unit_ps, step_ps, out_low_v, vref_gain, vref_tau_ns, noise_mv, offset_sigma_mv, jitter_ps;
  real gate_rise_ps, gate_fall_ps, strobe_rise_ps, strobe_fall_ps, wclk_ps, bias_settle_ns;
  int  vref_char_code, step_count;
  real step_table [0:Kinds*MaxSteps-1];
  real step_final [0:Kinds-1];
  real owed [0:Kinds*OwedStride-1];
  real owed_span_ns, high_share [0:Kinds-1];
  real noise_v, jitter_ns, wclk_ns, vref_settled_ns, vref_char_v;
  real vref_table [0:63];
  real dqs_rise_ps [0:63];
  real dqs_fall_ps [0:63];
  real deskew_rise_ps [0:31];
  real deskew_fall_ps [0:31];
  bit  loaded = 0;

  // bench knobs
  real skew_ps [0:Bits-1];
  real strobe_offset_ps = 0.0;
  int unsigned random_state = 32'h1234_5678;
  real spare_gaussian;
  bit  spare_ready = 1'b0;
  int unsigned draw_state = 1;
  real normal_table [0:(1 << NormalBits)-1];
  real offset_a_v [0:Bits-1];
  real offset_b_v [0:Bits-1];

  // DQ transitions at the DRAM, skew included, newest first in each line's History entries
  real history_time [0:Bits*History-1];
  int  history_fall [0:Bits*History-1];
  bit  dq_level [0:Bits-1];

  // strobe path and framing state
  logic strobe_at_gate = 1'b0;
  logic armed = 1'b0;
  logic gated;
  logic [Bits-1:0] clk;
  logic [Bits-1:0] clk_wave;
  real  last_arrival_ns [0:Bits-1];
  logic [Bits-1:0] div2, div4, div_next;
  logic [Bits-1:0] d_even, d_odd;
  logic [7:0] slots [0:Bits-1];
  int   open_window [0:Bits-1];
  int   edges_lost = 0;
  int   clock_faults = 0;
  real  vref_from, vref_to, vref_changed_ns, vref_settled_term;
  bit   codes_unknown = 1'b1;
  real  last_ref_ns = -1.0e9;
  real  ref_run_start_ns = 0.0;

  // Random numbers
  //
  // Functions and tasks here are static because Icarus builds a frame for every call of an automatic
  // one. None of them waits or recurses.

  function real uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return (real'(random_state) + 0.5) / 4294967296.0;
  endfunction

  // Box-Muller gives two normal numbers a draw; the second is kept for the next call.
  function real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare_gaussian;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare_gaussian = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // Noise and jitter draw from a table of normal numbers made at each seed, picked by a linear
  // congruential step. The table costs a few statements a draw, where Box-Muller costs tens.
  function real normal();
    draw_state = draw_state * 32'd1664525 + 32'd1013904223;
    return normal_table[draw_state >> (32 - NormalBits)];
  endfunction

  task set_seed(input int seed);
    random_state = 32'h9E37_79B9 ^ seed;
    if (random_state == 0) random_state = 1;
    spare_ready = 1'b0;
    for (int index = 0; index < (1 << NormalBits); index++) normal_table[index] = gaussian();
    draw_state = random_state;
    for (int bit_index = 0; bit_index < Bits; bit_index++) begin
      offset_a_v[bit_index] = 1.0e-3 * offset_sigma_mv * gaussian();
      offset_b_v[bit_index] = 1.0e-3 * offset_sigma_mv * gaussian();
    end
  endtask

  task set_skew(input int bit_index, input real ps);
    if (bit_index < 0 || bit_index >= Bits) $fatal(1, "rx_byte_model: no bit %0d", bit_index);
    if (ps < -unit_ps || ps > unit_ps) $fatal(1, "rx_byte_model: skew %0.1f ps is more than a UI", ps);
    skew_ps[bit_index] = ps;
  endtask

  task set_strobe_offset(input real ps);
    strobe_offset_ps = ps;
    update_paths();
  endtask

  task set_divider_start(input bit high);
    for (int bit_index = 0; bit_index < Bits; bit_index++) begin
      div4[bit_index] = high;
      div2[bit_index] = 1'b1;
      wclk[bit_index] = high;
      open_window[bit_index] = window(bit_index);
    end
  endtask

  // Parameter file

  task store(input logic [8*40-1:0] name, input int index, input int count, input real value);
    if (name == "unit_ps") unit_ps = value;
    else if (name == "step_ps") step_ps = value;
    else if (name == "out_low_v") out_low_v = value;
    else if (name == "vref_char_code") vref_char_code = int'(value);
    else if (name == "vref_gain") vref_gain = value;
    else if (name == "vref_tau_ns") vref_tau_ns = value;
    else if (name == "noise_mv") noise_mv = value;
    else if (name == "offset_sigma_mv") offset_sigma_mv = value;
    else if (name == "jitter_ps") jitter_ps = value;
    else if (name == "gate_rise_ps") gate_rise_ps = value;
    else if (name == "gate_fall_ps") gate_fall_ps = value;
    else if (name == "strobe_rise_ps") strobe_rise_ps = value;
    else if (name == "strobe_fall_ps") strobe_fall_ps = value;
    else if (name == "wclk_ps") wclk_ps = value;
    else if (name == "bias_settle_ns") bias_settle_ns = value;
    else if (name == "vref_v") vref_table[index] = value;
    else if (name == "dqs_rise_ps") dqs_rise_ps[index] = value;
    else if (name == "dqs_fall_ps") dqs_fall_ps[index] = value;
    else if (name == "deskew_rise_ps") deskew_rise_ps[index] = value;
    else if (name == "deskew_fall_ps") deskew_fall_ps[index] = value;
    else if (name == "step_dq_rise") store_step(OwnRise, index, count, value);
    else if (name == "step_dq_fall") store_step(OwnFall, index, count, value);
    else if (name == "step_below_rise") store_step(BelowRise, index, count, value);
    else if (name == "step_below_fall") store_step(BelowFall, index, count, value);
    else if (name == "step_above_rise") store_step(AboveRise, index, count, value);
    else if (name == "step_above_fall") store_step(AboveFall, index, count, value);
  endtask

  task store_step(input int kind, input int index, input int count, input real value);
    if (count > MaxSteps) $fatal(1, "rx_byte_model: %0d points a step response, at most %0d", count, MaxSteps);
    if (index == 0 && kind != OwnRise && count != step_count)
      $fatal(1, "rx_byte_model: step responses of %0d and %0d points", step_count, count);
    if (kind == OwnRise) step_count = count;
    step_table[kind * MaxSteps + index] = value;
    if (index == count - 1) step_final[kind] = value;
  endtask

  function int expected_count(input logic [8*40-1:0] name);
    if (name == "vref_v" || name == "dqs_rise_ps" || name == "dqs_fall_ps") return 64;
    if (name == "deskew_rise_ps" || name == "deskew_fall_ps") return 32;
    if (name == "step_dq_rise" || name == "step_dq_fall" || name == "step_below_rise" || name == "step_below_fall"
        || name == "step_above_rise" || name == "step_above_fall") return -1;
    return 1;
  endfunction

  task load(input string file);
    int handle, count, status, found;
    logic [8*40-1:0] name;
    logic [8*400-1:0] line;
    real value;

    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "rx_byte_model: can't open %s", file);
    status = $fgets(line, handle);
    found = 0;
    step_count = 0;
    while (!$feof(handle)) begin
      status = $fscanf(handle, "%s %d", name, count);
      if (status != 2 && $feof(handle)) break;
      if (status != 2) $fatal(1, "rx_byte_model: %s is garbled after %0d entries", file, found);
      if (expected_count(name) > 0 && count != expected_count(name))
        $fatal(1, "rx_byte_model: %0s holds %0d values", name, count);
      for (int index = 0; index < count; index++) begin
        status = $fscanf(handle, "%f", value);
        if (status != 1) $fatal(1, "rx_byte_model: %s ends inside %0s", file, name);
        store(name, index, count, value);
      end
      found++;
    end
    $fclose(handle);
    check_parameters(file);
    prepare_steps();
    noise_v = 1.0e-3 * noise_mv;
    jitter_ns = 1.0e-3 * jitter_ps;
    wclk_ns = 1.0e-3 * wclk_ps;
    vref_settled_ns = VrefSettledTaus * vref_tau_ns;
    vref_char_v = vref_table[vref_char_code];
    vref_from = vref_table[vref_code];
    vref_to = vref_from;
    vref_changed_ns = $realtime;
    vref_settled_term = vref_gain * (vref_to - vref_char_v);
    loaded = 1;
    update_paths();
    set_seed(1);
  endtask

  // Input guards: the tables must be monotonic and every figure present.
  task check_parameters(input string file);
    if (!(unit_ps > 0.0 && step_ps > 0.0 && step_count >= 2 && vref_tau_ns > 0.0 && wclk_ps > 0.0))
      $fatal(1, "rx_byte_model: %s lacks a figure (unit, step, tau or write clock delay)", file);
    for (int code = 1; code < 64; code++) begin
      if (!(dqs_rise_ps[code] > dqs_rise_ps[code - 1] && dqs_fall_ps[code] > dqs_fall_ps[code - 1]))
        $fatal(1, "rx_byte_model: DQS delay table not monotonic at code %0d", code);
      if (!(vref_table[code] > vref_table[code - 1]))
        $fatal(1, "rx_byte_model: VREF table not monotonic at code %0d", code);
    end
    for (int code = 1; code < 32; code++)
      if (!(deskew_rise_ps[code] > deskew_rise_ps[code - 1] && deskew_fall_ps[code] > deskew_fall_ps[code - 1]))
        $fatal(1, "rx_byte_model: deskew table not monotonic at code %0d", code);
    if (unit_ps >= OwedPs * (OwedLead - 2))
      $fatal(1, "rx_byte_model: a UI of %0.1f ps is longer than the owed table's lead", unit_ps);
  endtask

  // What a transition still owes to its settled level, against its age on a 1 ps grid. A sample rounds
  // the age to that grid, so the CTLE output needs no interpolation at run time. The lead entries hold
  // the whole swing, which a transition owes until its own time has come.
  task prepare_steps();
    int count;
    count = $rtoi(step_ps * (step_count - 1) / OwedPs);
    if (count >= MaxOwed) $fatal(1, "rx_byte_model: step responses of %0.1f ns are too long", 1.0e-3 * step_ps * step_count);
    owed_span_ns = 1.0e-3 * OwedPs * count;
    for (int kind = 0; kind < Kinds; kind++) begin
      for (int index = 0; index < OwedLead; index++)
        owed[kind * OwedStride + index] = -step_final[kind];
      for (int index = 0; index <= count; index++)
        owed[kind * OwedStride + OwedLead + index] = step_at(kind, OwedPs * index) - step_final[kind];
      high_share[kind] = kind % 2 == 0 ? 0.5 * (step_final[kind] - step_final[kind + 1]) : 0.0;
    end
  endtask

  function real step_at(input int kind, input real ps);
    real position, fraction;
    int index;
    if (ps <= 0.0) return 0.0;
    position = ps / step_ps;
    index = $rtoi(position);
    if (index >= step_count - 1) return step_final[kind];
    fraction = position - index;
    return (1.0 - fraction) * step_table[kind * MaxSteps + index] + fraction * step_table[kind * MaxSteps + index + 1];
  endfunction

  // DQ transitions

  // An empty entry is old enough to end every sum.
  initial begin
    for (int slot = 0; slot < Bits * History; slot++) begin
      history_time[slot] = -1.0e9;
      history_fall[slot] = 0;
    end
    for (int bit_index = 0; bit_index < Bits; bit_index++) begin
      skew_ps[bit_index] = 0.0;
      dq_level[bit_index] = 1'b0;
      last_arrival_ns[bit_index] = -1.0;
      slots[bit_index] = 8'h00;
    end
    clk = '0;
    clk_wave = '0;
    d_even = '0;
    d_odd = '0;
    q = '0;
    div2 = '1;
    div4 = '1;
    wclk = '1;
  end

  // CTLE output: sum of step responses

  // One line's share is its settled level, plus what its recent transitions still owe to that level. A
  // transition that the skew places after the sample falls in the owed table's lead and owes its whole
  // swing. The age is rounded to the table's grid by taking off a half and rounding to nearest, which
  // gives the index that truncation gave at positive ages without a system call.
  //
  // Every index below is a constant, and the work values of each bit are elements of real arrays,
  // because Icarus looks up the type of a plain variable or of a variable index on every access. That
  // lookup cost more than the arithmetic.
  real sample_ns [0:Bits-1];
  real sample_age [0:Bits-1];
  real sample_share [0:Bits-1];
  real sample_level [0:Bits-1];

`define RX_TERM(bit_index, line, kind, entry, done) \
    sample_age[bit_index] = sample_ns[bit_index] - history_time[(line) * History + (entry)]; \
    if (sample_age[bit_index] >= owed_span_ns) disable done; \
    sample_share[bit_index] += owed[(kind) * OwedStride + OwedLead + history_fall[(line) * History + (entry)] \
                                    + int'(sample_age[bit_index] * OwedPerNs + 0.5 - 0.5)];

`define RX_LINE_SHARE(bit_index, line, kind, done) \
    sample_share[bit_index] = dq_level[line] ? high_share[kind] : 0.0; \
    begin : done \
      `RX_TERM(bit_index, line, kind, 0, done)  `RX_TERM(bit_index, line, kind, 1, done) \
      `RX_TERM(bit_index, line, kind, 2, done)  `RX_TERM(bit_index, line, kind, 3, done) \
      `RX_TERM(bit_index, line, kind, 4, done)  `RX_TERM(bit_index, line, kind, 5, done) \
      `RX_TERM(bit_index, line, kind, 6, done)  `RX_TERM(bit_index, line, kind, 7, done) \
      `RX_TERM(bit_index, line, kind, 8, done)  `RX_TERM(bit_index, line, kind, 9, done) \
      `RX_TERM(bit_index, line, kind, 10, done) `RX_TERM(bit_index, line, kind, 11, done) \
      `RX_TERM(bit_index, line, kind, 12, done) `RX_TERM(bit_index, line, kind, 13, done) \
      `RX_TERM(bit_index, line, kind, 14, done) `RX_TERM(bit_index, line, kind, 15, done) \
    end

`define RX_MOVE(line, entry) \
    history_time[(line) * History + (entry)] = history_time[(line) * History + (entry) - 1]; \
    history_fall[(line) * History + (entry)] = history_fall[(line) * History + (entry) - 1];

  // CTLE output of a bit now, for benches that probe it between samples. It adds the same terms in the same
  // order as a sample does.
  function real probe_share(input int line, input int kind, input real now_ns);
    real total, age_ns;
    int  entry;
    total = dq_level[line] ? high_share[kind] : 0.0;
    for (entry = 0; entry < History; entry++) begin
      age_ns = now_ns - history_time[line * History + entry];
      if (age_ns >= owed_span_ns) break;
      total += owed[kind * OwedStride + OwedLead + history_fall[line * History + entry]
                    + int'(age_ns * OwedPerNs + 0.5 - 0.5)];
    end
    return total;
  endfunction

  function real ctle_out(input int bit_index);
    real now_ns, total;
    now_ns = $realtime;
    total = out_low_v + probe_share(bit_index, OwnRise, now_ns);
    if (bit_index > 0) total += probe_share(bit_index - 1, BelowRise, now_ns);
    if (bit_index < Bits - 1) total += probe_share(bit_index + 1, AboveRise, now_ns);
    return total;
  endfunction

  // VREF of the code, through its filter

  function real vref_now(input real now_ns);
    if (now_ns - vref_changed_ns > vref_settled_ns) return vref_to;
    return vref_to + (vref_from - vref_to) * $exp(-(now_ns - vref_changed_ns) / vref_tau_ns);
  endfunction

  always @(vref_code) begin
    if (loaded) begin
      if ($isunknown(vref_code)) $error("rx_byte_model: vref_code is unknown at %0.3f ns", $realtime);
      else begin
        vref_from = vref_now($realtime);
        vref_to = vref_table[vref_code];
        vref_changed_ns = $realtime;
        vref_settled_term = vref_gain * (vref_to - vref_char_v);
      end
    end
  end

  // Bias: the lines pass edges only after ref_clk has run for the settling time

  always @(posedge ref_clk) begin
    if (!bias_en || $realtime - last_ref_ns > ClockGapNs) ref_run_start_ns = $realtime;
    last_ref_ns = $realtime;
  end

  always @(posedge bias_en) ref_run_start_ns = $realtime;

  function bit lines_alive(input real now_ns);
    return bias_en === 1'b1 && now_ns - last_ref_ns <= ClockGapNs && now_ns - ref_run_start_ns >= bias_settle_ns;
  endfunction

  // Strobe to the gate: DRAM launch to squarer output. An undriven strobe reads low.

  logic strobe_driven;
  assign strobe_driven = dram_dqs_drive === 1'b1 && dram_dqs === 1'b1;

  always @(strobe_driven)
    if (loaded) strobe_at_gate <= #(1.0e-3 * (strobe_driven ? gate_rise_ps : gate_fall_ps)) strobe_driven;

  // Preamble gate: arm is taken only while the strobe is low, clr closes it at once.
  always @(strobe_at_gate or gate_arm or strobe_clr) begin
    if (strobe_clr === 1'b1) armed = 1'b0;
    else if (strobe_at_gate === 1'b0) armed = gate_arm === 1'b1;
  end

  assign gated = strobe_at_gate & armed;

  // Lines and deskew, one copy of the strobe a bit

  // Path from the gate to each slicer clock at the codes held, jitter aside. It is worked out again
  // whenever a code or the strobe offset changes, so a strobe edge only adds the jitter.
  real path_rise_ns [0:Bits-1];
  real path_fall_ns [0:Bits-1];

  task update_paths();
    int deskew;
    codes_unknown = $isunknown(dqs_code) || $isunknown(deskew_code);
    if (!loaded || codes_unknown) return;
    for (int bit_index = 0; bit_index < Bits; bit_index++) begin
      deskew = deskew_code[5 * bit_index +: 5];
      path_rise_ns[bit_index] = 1.0e-3 * (strobe_rise_ps - gate_rise_ps + dqs_rise_ps[dqs_code]
                                          + deskew_rise_ps[deskew] + strobe_offset_ps);
      path_fall_ns[bit_index] = 1.0e-3 * (strobe_fall_ps - gate_fall_ps + dqs_fall_ps[dqs_code]
                                          + deskew_fall_ps[deskew] + strobe_offset_ps);
    end
  endtask

  // The step responses hold for the termination they were measured with, every leg on.
  bit term_reported = 1'b0;

  real edge_ns;
  real edge_delay_ns [0:Bits-1];

`define RX_EDGE(bit_index) \
    edge_delay_ns[bit_index] = (gated ? path_rise_ns[bit_index] : path_fall_ns[bit_index]) + jitter_ns * normal(); \
    if (edge_ns + edge_delay_ns[bit_index] <= last_arrival_ns[bit_index]) begin \
      clock_faults++; \
      $error("rx_byte_model: bit %0d strobe edge at %0.3f ns overtakes the one before it", bit_index, edge_ns); \
    end \
    last_arrival_ns[bit_index] = edge_ns + edge_delay_ns[bit_index]; \
    clk_wave[bit_index] <= #(edge_delay_ns[bit_index]) gated;

  always @(gated) begin
    if (loaded && term_en !== 5'h1f && !term_reported) begin
      term_reported = 1'b1;
      $display("rx_byte_model: term_en = %b at %0.3f ns, and the model holds only all five legs on", term_en, $realtime);
    end
    if (loaded && (gated === 1'b0 || gated === 1'b1)) begin
      edge_ns = $realtime;
      if (codes_unknown)
        $error("rx_byte_model: strobe edge with unknown codes at %0.3f ns", edge_ns);
      else if (!lines_alive(edge_ns)) begin
        edges_lost++;
        if (edges_lost <= 8)
          $display("rx_byte_model: strobe edge lost at %0.3f ns, the bias has not settled (%0d lost so far)",
                   edge_ns, edges_lost);
      end else begin
        `RX_EDGE(0) `RX_EDGE(1) `RX_EDGE(2) `RX_EDGE(3) `RX_EDGE(4) `RX_EDGE(5) `RX_EDGE(6) `RX_EDGE(7)
      end
    end
  end

`undef RX_EDGE

  always @(dqs_code or deskew_code) begin
    update_paths();
    for (int bit_index = 0; bit_index < Bits; bit_index++)
      if ($realtime < last_arrival_ns[bit_index])
        $display("rx_byte_model: codes changed at %0.3f ns with a strobe edge in bit %0d's lines",
                 $realtime, bit_index);
  end

  // Slicer clocks, divider and demultiplexer
  //
  // Window w of a group is open while clk is low after a rising edge that leaves (div4, div2) at
  // (1,0), (1,1), (0,0) or (0,1). It takes slicer A's sample of that edge and slicer B's of the
  // falling edge into slots 2w and 2w+1, and the output latches follow while window 3 is open.

  function int window(input int bit_index);
    case ({div4[bit_index], div2[bit_index]})
      2'b10: return 0;
      2'b11: return 1;
      2'b00: return 2;
      default: return 3;
    endcase
  endfunction

  // Each bit's DQ history and slicer input, with its own constant indices
  for (genvar b = 0; b < Bits; b++) begin : slice_clock
    localparam int Below = b > 0 ? b - 1 : b;
    localparam int Above = b < Bits - 1 ? b + 1 : b;

    always @(dram_dq[b]) begin
      if (dram_dq[b] !== 1'b0 && dram_dq[b] !== 1'b1) begin
        if (loaded) $error("rx_byte_model: dram_dq[%0d] is unknown at %0.3f ns", b, $realtime);
      end else if (dram_dq[b] != dq_level[b]) begin
        `RX_MOVE(b, 15) `RX_MOVE(b, 14) `RX_MOVE(b, 13) `RX_MOVE(b, 12) `RX_MOVE(b, 11)
        `RX_MOVE(b, 10) `RX_MOVE(b, 9) `RX_MOVE(b, 8) `RX_MOVE(b, 7) `RX_MOVE(b, 6)
        `RX_MOVE(b, 5) `RX_MOVE(b, 4) `RX_MOVE(b, 3) `RX_MOVE(b, 2) `RX_MOVE(b, 1)
        history_time[b * History] = $realtime + 1.0e-3 * skew_ps[b];
        history_fall[b * History] = dram_dq[b] ? 0 : OwedStride;
        dq_level[b] = dram_dq[b];
      end
    end

    // CTLE output, less the VREF change from the characterised code, plus noise, less the slicer's offset
    always @(clk_wave[b]) begin
      sample_ns[b] = $realtime;
      `RX_LINE_SHARE(b, b, OwnRise, own_terms)
      sample_level[b] = out_low_v + sample_share[b];
      if (b > 0) begin
        `RX_LINE_SHARE(b, Below, BelowRise, below_terms)
        sample_level[b] += sample_share[b];
      end
      if (b < Bits - 1) begin
        `RX_LINE_SHARE(b, Above, AboveRise, above_terms)
        sample_level[b] += sample_share[b];
      end
      sample_level[b] = sample_level[b]
                        - (sample_ns[b] - vref_changed_ns > vref_settled_ns
                           ? vref_settled_term : vref_gain * (vref_now(sample_ns[b]) - vref_char_v))
                        + noise_v * normal() - (clk_wave[b] ? offset_a_v[b] : offset_b_v[b]);

      clk[b] = clk_wave[b];
      if (clk_wave[b]) begin
        d_even[b] = sample_level[b] > 0.0;
        if (strobe_clr !== 1'b1) begin
          div_next[b] = div4[b] ^ div2[b];
          div2[b] = ~div2[b];
          if (div_next[b] !== div4[b]) wclk[b] <= #(wclk_ns) div_next[b];
          div4[b] = div_next[b];
        end
        open_window[b] = window(b);
        slots[b][2 * open_window[b]] = d_even[b];
      end else begin
        d_odd[b] = sample_level[b] > 0.0;
        slots[b][2 * open_window[b] + 1] = d_odd[b];
        if (open_window[b] == 3) q[8 * b +: 8] = slots[b];
      end
    end
  end

`undef RX_TERM
`undef RX_LINE_SHARE
`undef RX_MOVE

  // The clear sets (div4, div2) to (1, 1) at once, so a divider that powered up with div4 low makes one
  // write clock edge on the first clear.
  always @(posedge strobe_clr) begin
    for (int bit_index = 0; bit_index < Bits; bit_index++) begin
      if (div4[bit_index] !== 1'b1) wclk[bit_index] <= #(1.0e-3 * wclk_ps) 1'b1;
      div4[bit_index] = 1'b1;
      div2[bit_index] = 1'b1;
      open_window[bit_index] = window(bit_index);
    end
  end

endmodule

`timescale 1ns / 1ps
// Stand-in for the byte model in the unit benches: a linear strobe path, a square eye that narrows
// away from its best VREF code, and the lane's gate, divider and demultiplexer framing.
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

  localparam real Unit = 0.625;

  // parameters, in ns unless named otherwise
  real strobe_base   = 1.60;    // DQS pad to slicer clock, codes 0 and 0
  real data_delay    = 0.35;    // DQ pad to slicer input
  real dqs_step      = 0.0135;
  real deskew_step   = 0.0154;
  real eye_ui        = 0.70;    // eye width at the best VREF code
  real eye_slope_ui  = 0.015;   // width lost per VREF code away from the best
  int  vref_best     = 30;
  real jitter_ui     = 0.01;    // rms
  real settle_ns     = 500.0;

  // delay tables in the byte model's own names, for the bench's centring check
  real dqs_rise_ps [0:63];
  real deskew_rise_ps [0:31];

  real skew [8];
  real strobe_offset = 0.0;
  int  seed          = 1;
  bit  divider_start = 1'b1;

  initial for (int b = 0; b < 8; b++) skew[b] = 0.0;

  task automatic load(input string file);
    int fd, count;
    string name;
    real value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "stub model: can't open %s", file);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) begin
        if (name == "strobe_base") strobe_base = value;
        else if (name == "data_delay") data_delay = value;
        else if (name == "dqs_step") dqs_step = value;
        else if (name == "deskew_step") deskew_step = value;
        else if (name == "eye_ui") eye_ui = value;
        else if (name == "eye_slope_ui") eye_slope_ui = value;
        else if (name == "vref_best") vref_best = int'(value);
        else if (name == "jitter_ui") jitter_ui = value;
        else $fatal(1, "stub model: unknown parameter %s in %s", name, file);
      end
    end
    $fclose(fd);
    for (int i = 0; i < 64; i++) dqs_rise_ps[i] = 1000.0 * (strobe_base + i * dqs_step);
    for (int i = 0; i < 32; i++) deskew_rise_ps[i] = 1000.0 * i * deskew_step;
  endtask

  task automatic set_seed(input int value);
    seed = value;
  endtask

  task automatic set_skew(input int bit_index, input real ps);
    skew[bit_index] = ps / 1000.0;
  endtask

  task automatic set_strobe_offset(input real ps);
    strobe_offset = ps / 1000.0;
  endtask

  task automatic set_divider_start(input bit high);
    divider_start = high;
  endtask

  // delay reference: settled once ref_clk has run settle_ns with bias_en high
  real last_ref = -1.0e9;
  real running_since = 1.0e18;
  always @(posedge ref_clk) begin
    if (!bias_en || $realtime - last_ref > 30.0) running_since = $realtime;
    last_ref = $realtime;
  end
  function automatic bit settled();
    return bias_en && ($realtime - last_ref < 30.0) && ($realtime - running_since >= settle_ns);
  endfunction

  // gate: the latch takes arm only while the strobe is low
  logic strobe, gate_open, gated;
  assign strobe = dram_dqs && dram_dqs_drive;
  always @* begin
    if (strobe_clr) gate_open = 1'b0;
    else if (!strobe) gate_open = gate_arm;
  end
  assign gated = strobe && gate_open;

  // sampling, divider and demultiplexer of each bit
  initial begin
    q    = '0;
    wclk = '0;
  end

  for (genvar n = 0; n < 8; n++) begin : g_bit
    real change_time [$];
    bit  change_value [$];
    real event_time [$];
    real event_launch [$];
    int  edge_count = 0;
    event added;
    logic [7:0] group = '0;

    initial begin
      #0;
      wclk[n] = divider_start;
    end

    // DQ history at the DRAM
    always @(dram_dq[n]) begin
      change_time.push_back($realtime);
      change_value.push_back(dram_dq[n]);
      while (change_time.size() > 64) begin
        void'(change_time.pop_front());
        void'(change_value.pop_front());
      end
    end

    function automatic bit dq_at(input real when);
      bit value = 1'b0;
      for (int i = 0; i < change_time.size(); i++) begin
        if (change_time[i] <= when) value = change_value[i];
      end
      return value;
    endfunction

    always @(posedge strobe_clr) begin
      edge_count = 0;
      event_time.delete();
      event_launch.delete();
      if (!wclk[n]) begin
        // set high by the clear: one write edge with no strobe behind it
        wclk[n] = 1'b1;
      end
    end

    always @(gated) begin
      if (settled()) begin
        event_time.push_back($realtime + strobe_base + dqs_code * dqs_step + deskew_code[5*n +: 5] * deskew_step +
                             strobe_offset + 2.0 * Unit);
        event_launch.push_back($realtime);
        -> added;
      end
    end

    initial begin : sampler
      real launch, sample_at, phase, width, position;
      int  index;
      bit  value;
      forever begin
        while (event_time.size() == 0) @(added);
        if (event_time[0] > $realtime) #(event_time[0] - $realtime);
        if (event_time.size() == 0) continue;
        launch = event_launch[0];
        void'(event_time.pop_front());
        void'(event_launch.pop_front());

        // the bit at the slicer at the sampling instant
        sample_at = launch + strobe_base + dqs_code * dqs_step + deskew_code[5*n +: 5] * deskew_step +
                    strobe_offset - data_delay - skew[n];
        position  = (sample_at - launch) / Unit + jitter_ui * $dist_normal(seed, 0, 1000) / 1000.0;
        index     = $floor(position);
        phase     = position - index;
        width     = eye_ui - eye_slope_ui * ((vref_code > vref_best) ? vref_code - vref_best : vref_best - vref_code);
        value     = dq_at(launch + (index + 0.5) * Unit);
        // outside the eye the slicer decides at random whenever the neighbour differs
        if (width <= 0.0 || phase < 0.5 - width / 2.0) begin
          if (dq_at(launch + (index - 0.5) * Unit) != value && $dist_uniform(seed, 0, 1) == 1) value = !value;
        end else if (phase > 0.5 + width / 2.0) begin
          if (dq_at(launch + (index + 1.5) * Unit) != value && $dist_uniform(seed, 0, 1) == 1) value = !value;
        end

        // div4 falls on edge 0 of every eight and writes the finished group on edge 4
        if (edge_count % 8 == 0) wclk[n] = 1'b0;
        if (edge_count % 8 == 4) begin
          q[8*n +: 8] = group;
          #0.1;
          wclk[n] = 1'b1;
        end
        group[(edge_count + 4) % 8] = value;
        edge_count = edge_count + 1;
      end
    end
  end

endmodule

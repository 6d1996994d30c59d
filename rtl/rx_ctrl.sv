`timescale 1ns / 1ps
// Read controller of the eight bits, the top of the damrx logic.
// Reads enter through a ready handshake. A read in the cycle after another continues its burst, and a
// read that does not must wait until the gate has closed, been cleared and been armed again, so a run's
// gate is armed gate_delay cycles after its first read and dropped GateHold cycles after its last.
// Codes reach the lane only while no run is under way, the sequencer trains through the same reads,
// and nothing is read or trained until ref_clk has run for the hold after reset or a ref_clk stop.
// Raising bias_en starts no hold.
module rx_ctrl
  import rx_pkg::*;
#(
  // ref_clk cycles the delay reference takes to settle (0.5 us at 100 MHz); the hold is twice this
  parameter int unsigned BiasSettleCycles = 50
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          ref_clk,

  // memory controller
  input  logic                          rd_cmd,
  output logic                          rd_ready,
  output logic                          train_rd_req,
  output logic [NumBits*WordBits-1:0]   rdata,
  output logic                          rvalid,

  // lane
  input  logic [NumBits-1:0]            wclk,
  input  logic [GroupBits-1:0]          q0,
  input  logic [GroupBits-1:0]          q1,
  input  logic [GroupBits-1:0]          q2,
  input  logic [GroupBits-1:0]          q3,
  input  logic [GroupBits-1:0]          q4,
  input  logic [GroupBits-1:0]          q5,
  input  logic [GroupBits-1:0]          q6,
  input  logic [GroupBits-1:0]          q7,
  output logic [TermBits-1:0]           term_en,
  output logic [VrefBits-1:0]           vref_code,
  output logic [DqsBits-1:0]            dqs_code,
  output logic [NumBits*DeskewBits-1:0] deskew_code,
  output logic                          bias_en,
  output logic                          gate_arm,
  output logic                          strobe_clr,

  // APB
  input  logic                          psel,
  input  logic                          penable,
  input  logic                          pwrite,
  input  logic [7:0]                    paddr,
  input  logic [31:0]                   pwdata,
  output logic [31:0]                   prdata,
  output logic                          pready,
  output logic                          pslverr,

  // sensors
  input  logic signed [7:0]             temp_c,
  input  logic [10:0]                   vdd_mv,

  // state
  output logic                          train_done,
  output logic                          train_error,
  output logic                          closed_channel,
  output logic [NumSteps-1:0]           train_flags,
  output logic                          read_timeout,
  output logic                          retrain_req,
  output logic                          bias_ready
);

  localparam int unsigned QueueDepth = 16;
  localparam int unsigned RefStall   = 8;   // clk cycles without a ref_clk heartbeat that mean it stopped
  localparam int unsigned InitClear  = 2;
  localparam int unsigned InitDone   = 8;

  typedef enum logic [1:0] {
    FlushIdle,
    FlushActive,
    FlushDrain
  } flush_state_e;

  // Register block

  logic                          reg_train_start, auto_train, sensor_from_reg;
  logic signed [7:0]             sensor_temp, trained_temp_q;
  logic [10:0]                   sensor_vdd, trained_vdd_q;
  logic [7:0]                    retrain_temp, vref_step_wait, vref_jump_wait;
  logic [10:0]                   retrain_vdd;
  logic                          apply, pending, vref_pending, vref_jump;
  logic [NumBits*SlipBits-1:0]   slip_code;
  logic [GateBits-1:0]           gate_delay;
  logic                          read_timeout_set, ref_stop_set, ref_stopped;

  logic                          train_busy, train_ok, train_fail, train_closed;
  logic [NumSteps-1:0]           step_flags;
  train_step_e                   train_step;
  logic [15:0]                   train_cycles;
  logic [VrefBits-1:0]           train_vref;
  logic [DqsBits-1:0]            train_dqs;
  logic [NumBits*DeskewBits-1:0] train_deskew;
  logic [NumBits*SlipBits-1:0]   train_slip;
  logic [GateBits-1:0]           train_gate;
  logic                          train_read_req;
  logic [2:0]                    train_read_words;
  logic                          retrain_d, retrain_q;
  logic                          train_busy_q;

  rx_regs u_regs (
    .clk              (clk),
    .rst_n            (rst_n),
    .psel             (psel),
    .penable          (penable),
    .pwrite           (pwrite),
    .paddr            (paddr),
    .pwdata           (pwdata),
    .prdata           (prdata),
    .pready           (pready),
    .pslverr          (pslverr),
    .train_start      (reg_train_start),
    .auto_train       (auto_train),
    .bias_en          (bias_en),
    .sensor_from_reg  (sensor_from_reg),
    .sensor_temp      (sensor_temp),
    .sensor_vdd       (sensor_vdd),
    .retrain_temp     (retrain_temp),
    .retrain_vdd      (retrain_vdd),
    .vref_step_wait   (vref_step_wait),
    .vref_jump_wait   (vref_jump_wait),
    .train_write      (train_busy || train_busy_q),
    .train_vref       (train_vref),
    .train_dqs        (train_dqs),
    .train_deskew     (train_deskew),
    .train_slip       (train_slip),
    .train_gate       (train_gate),
    .train_done       (train_ok),
    .train_busy       (train_busy),
    .train_error      (train_fail),
    .bias_ready       (bias_ready),
    .retrain_req      (retrain_q),
    .closed_channel   (train_closed),
    .step_flags       (step_flags),
    .read_timeout_set (read_timeout_set),
    .ref_stop_set     (ref_stop_set),
    .train_cycles     (train_cycles),
    .trained_temp     (trained_temp_q),
    .trained_vdd      (trained_vdd_q),
    .read_timeout     (read_timeout),
    .ref_stopped      (ref_stopped),
    .apply            (apply),
    .pending          (pending),
    .vref_pending     (vref_pending),
    .vref_jump        (vref_jump),
    .term_en          (term_en),
    .vref_code        (vref_code),
    .dqs_code         (dqs_code),
    .deskew_code      (deskew_code),
    .slip_code        (slip_code),
    .gate_delay       (gate_delay)
  );

  // Power-up: clear the strobe path once, then let the FIFOs take writes

  logic [3:0] init_d, init_q;
  logic       init_done;

  assign init_d    = (init_q == 4'(InitDone)) ? init_q : init_q + 4'd1;
  assign init_done = init_q == 4'(InitDone);

  // Delay reference hold

  logic ref_restart_d, ref_restart_q;
  logic ref_settled, ref_heartbeat;
  logic settled_meta_q, settled_sync_q;
  logic heartbeat_meta_q, heartbeat_sync_q, heartbeat_last_q;
  logic [3:0] stall_d, stall_q;
  logic stalled, stalled_q;

  rx_ref_timer #(.HoldCycles(2 * BiasSettleCycles)) u_ref_timer (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .restart   (ref_restart_q),
    .settled   (ref_settled),
    .heartbeat (ref_heartbeat)
  );

  assign stalled = stall_q == 4'(RefStall);

  always_comb begin
    stall_d = stall_q;
    if (heartbeat_sync_q != heartbeat_last_q) stall_d = '0;
    else if (!stalled) stall_d = stall_q + 4'd1;

    // hold the timer at zero from a stop until it has seen the request
    ref_restart_d = ref_restart_q;
    if (stalled) ref_restart_d = 1'b1;
    else if (!settled_sync_q) ref_restart_d = 1'b0;
  end

  assign bias_ready   = settled_sync_q && !ref_restart_q && !stalled && init_done;
  assign ref_stop_set = stalled && !stalled_q;

  // Training control

  logic train_wanted_d, train_wanted_q;
  logic train_start;
  logic train_abort;
  logic engine_idle;

  assign train_abort = train_busy && !bias_ready;
  assign train_start = train_wanted_q && bias_ready && engine_idle && !train_busy;

  always_comb begin
    train_wanted_d = train_wanted_q;
    if (init_q == 4'(InitDone - 1) && auto_train) train_wanted_d = 1'b1;
    if (reg_train_start || train_abort) train_wanted_d = 1'b1;
    if (train_start) train_wanted_d = 1'b0;
  end

  // Read engine

  logic                        accept;
  logic                        accept_q;
  logic                        run_start;
  logic [4:0]                  since_d, since_q;
  logic [2:0]                  hold_d, hold_q;
  logic                        active_now;
  logic [15:0]                 active_line_q, start_line_q;
  logic [16:0]                 active_taps, start_taps;
  logic                        arm_d, arm_q;
  logic                        clear_d, clear_q;
  logic                        lane_idle;
  logic [7:0]                  settle_d, settle_q;
  logic [7:0]                  stamp_q;
  flush_state_e                flush_d, flush_q;
  logic [1:0]                  flush_count_d, flush_count_q;
  logic                        fifo_flush;
  logic                        fifo_wrst_n_d, fifo_wrst_n_q;
  logic                        timeout_event;
  logic                        timeout_train_d, timeout_train_q;

  // training read
  logic [2:0]                  train_left_d, train_left_q;
  logic [2:0]                  train_delivered_d, train_delivered_q;
  logic                        train_active_d, train_active_q;
  logic                        train_read_done_d, train_read_done_q;
  logic                        train_read_timeout_d, train_read_timeout_q;
  logic [2:0]                  train_read_words_q;

  // records of accepted reads: first of a run, last of a run, training read, time of acceptance
  typedef struct packed {
    logic       first;
    logic       last;
    logic       train;
    logic [7:0] stamp;
  } record_t;

  record_t                     queue_q [QueueDepth];
  logic [3:0]                  head_q, tail_q;
  logic [4:0]                  count_q;
  logic                        held_d, held_q;
  record_t                     held_record_d, held_record_q;
  logic                        push;
  record_t                     push_record;
  record_t                     head_record;
  logic [4:0]                  outstanding;

  assign accept      = rd_cmd && rd_ready;
  assign run_start   = accept && !accept_q;
  assign active_now  = accept || hold_q != '0;
  assign active_taps = {active_line_q, active_now};
  assign start_taps  = {start_line_q, run_start};
  // only the taps up to gate_delay can still raise the arm
  assign lane_idle   = (active_taps & ((17'd2 << gate_delay) - 17'd1)) == '0 && !arm_q;
  assign head_record = queue_q[head_q];
  assign outstanding = count_q + {4'd0, held_q};
  assign engine_idle = lane_idle && count_q == '0 && !held_q && flush_q == FlushIdle && !train_active_q;

  always_comb begin
    logic ready_new, ready_more, wanted;

    // run timing
    hold_d  = accept ? 3'(GateHold) : (hold_q != '0 ? hold_q - 3'd1 : hold_q);
    since_d = accept ? '0 : (since_q != 5'h1f ? since_q + 5'd1 : since_q);
    arm_d   = active_taps[gate_delay];
    clear_d = (gate_delay != '0 && start_taps[gate_delay - GateBits'(1)]) || init_q == 4'(InitClear);

    // codes move only between runs, and a new VREF needs its settling time
    apply    = pending && lane_idle && flush_q == FlushIdle;
    settle_d = settle_q != '0 ? settle_q - 8'd1 : settle_q;
    if (apply && vref_pending) settle_d = vref_jump ? vref_jump_wait : vref_step_wait;

    // who may read
    wanted = train_busy ? (train_active_q && train_left_q != '0) : 1'b1;

    ready_more = accept_q && wanted && outstanding < 5'(MaxOutstanding) && flush_q == FlushIdle &&
                 !timeout_event;
    ready_new  = !accept_q && wanted && since_q >= 5'(ReadGap - 1) && !pending && settle_q == '0 &&
                 outstanding < 5'(MaxOutstanding) && flush_q == FlushIdle && bias_ready && !timeout_event &&
                 !(train_busy && train_left_q != train_read_words_q);
    rd_ready = ready_more || ready_new;
  end

  // Record queue

  always_comb begin
    push          = held_q;
    push_record   = held_record_q;
    push_record.last = !(accept && accept_q);
    held_d        = accept;
    held_record_d = held_record_q;
    if (accept) begin
      held_record_d.first = run_start;
      held_record_d.last  = 1'b0;
      held_record_d.train = train_busy;
      held_record_d.stamp = stamp_q;
    end
  end

  // FIFOs

  logic [NumBits-1:0]                fifo_valid;
  logic [NumBits-1:0]                fifo_left;
  logic [NumBits-1:0][WordBits-1:0]  fifo_word;
  logic                              word_take;
  logic [GroupBits-1:0]              q_bit [NumBits];

  assign q_bit[0] = q0;
  assign q_bit[1] = q1;
  assign q_bit[2] = q2;
  assign q_bit[3] = q3;
  assign q_bit[4] = q4;
  assign q_bit[5] = q5;
  assign q_bit[6] = q6;
  assign q_bit[7] = q7;

  assign word_take = &fifo_valid && count_q != '0 && flush_q == FlushIdle;

  for (genvar n = 0; n < NumBits; n++) begin : g_fifo
    logic                valid;
    logic                left;
    logic [WordBits-1:0] data;
    rx_read_fifo u_fifo (
      .wclk       (wclk[n]),
      .wrst_n     (fifo_wrst_n_q),
      .q          (q_bit[n]),
      .clk        (clk),
      .rst_n      (rst_n),
      .flush      (fifo_flush),
      .slip       (slip_code[n*SlipBits +: SlipBits]),
      .req_valid  (count_q != '0 && flush_q == FlushIdle),
      .req_last   (head_record.last),
      .word_valid (valid),
      .word       (data),
      .word_take  (word_take),
      .left       (left)
    );
    assign fifo_left[n]  = left;
    assign fifo_valid[n] = valid;
    assign fifo_word[n]  = data;
  end

  // Deliveries, time-outs and flushes

  logic                        rvalid_d, rvalid_q;
  logic [NumBits*WordBits-1:0] rdata_d, rdata_q;
  logic                        train_word_valid_d, train_word_valid_q;
  logic                        train_word_first_d, train_word_first_q;
  logic                        clear_queue;

  assign timeout_event = count_q != '0 && flush_q == FlushIdle && !word_take &&
                         8'(stamp_q - head_record.stamp) >= 8'(ReadTimeout);
  assign fifo_flush    = flush_q == FlushActive;

  always_comb begin
    rvalid_d              = 1'b0;
    rdata_d               = rdata_q;
    train_word_valid_d    = 1'b0;
    train_word_first_d    = train_word_first_q;
    train_delivered_d     = train_delivered_q;
    train_left_d          = train_left_q;
    train_active_d        = train_active_q;
    train_read_done_d     = 1'b0;
    train_read_timeout_d  = 1'b0;
    timeout_train_d       = timeout_train_q;
    flush_d               = flush_q;
    flush_count_d         = flush_count_q;
    fifo_wrst_n_d         = fifo_wrst_n_q;
    clear_queue           = 1'b0;
    read_timeout_set      = 1'b0;

    // a training read starts
    if (train_read_req && !train_active_q) begin
      train_active_d    = 1'b1;
      train_left_d      = train_read_words;
      train_delivered_d = '0;
    end
    if (accept && train_busy && train_left_q != '0) train_left_d = train_left_q - 3'd1;

    // a word from all eight bits
    if (word_take) begin
      rdata_d = fifo_word;
      if (head_record.train) begin
        train_word_valid_d = train_active_q;
        train_word_first_d = head_record.first;
        train_delivered_d  = train_delivered_q + 3'd1;
        if (train_active_q && train_delivered_q + 3'd1 == train_read_words_q) begin
          train_active_d    = 1'b0;
          train_read_done_d = 1'b1;
        end
      end else begin
        rvalid_d = 1'b1;
      end
    end

    // a word that never came: drop every read in flight, then flush once the lane is quiet
    if (timeout_event) begin
      flush_d         = FlushDrain;
      timeout_train_d = head_record.train;
      if (!head_record.train) read_timeout_set = 1'b1;
    end

    unique case (flush_q)
      FlushIdle: begin
        if (init_q == 4'(InitDone - 1)) fifo_wrst_n_d = 1'b1;
        // groups left over when the lane is quiet with nothing outstanding are flushed
        if (|fifo_left && lane_idle && count_q == '0 && !held_q && init_done && !timeout_event) begin
          flush_d       = FlushActive;
          flush_count_d = '0;
          fifo_wrst_n_d = 1'b0;
        end
      end
      FlushDrain: begin
        clear_queue = 1'b1;
        if (lane_idle && !held_q) begin
          flush_d       = FlushActive;
          flush_count_d = '0;
          fifo_wrst_n_d = 1'b0;
        end
      end
      FlushActive: begin
        flush_count_d = flush_count_q + 2'd1;
        if (flush_count_q == 2'd2) begin
          flush_d       = FlushIdle;
          fifo_wrst_n_d = 1'b1;
          if (timeout_train_q && train_active_q) begin
            train_active_d       = 1'b0;
            train_read_done_d    = 1'b1;
            train_read_timeout_d = 1'b1;
          end
          timeout_train_d = 1'b0;
        end
      end
      default: flush_d = FlushIdle;
    endcase

    if (!train_busy) train_active_d = 1'b0;
  end

  // Queue bookkeeping

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      head_q <= '0;
      tail_q <= '0;
      count_q <= '0;
    end else if (clear_queue || timeout_event) begin
      head_q <= '0;
      tail_q <= '0;
      count_q <= '0;
    end else begin
      if (push) begin
        queue_q[tail_q] <= push_record;
        tail_q <= tail_q + 4'd1;
      end
      if (word_take) head_q <= head_q + 4'd1;
      count_q <= count_q + {4'd0, push} - {4'd0, word_take};
    end
  end

  // Retraining request

  always_comb begin
    logic signed [8:0]  temp_now, temp_change;
    logic signed [11:0] vdd_now, vdd_change;
    temp_now    = sensor_from_reg ? 9'(sensor_temp) : 9'(temp_c);
    vdd_now     = sensor_from_reg ? 12'({1'b0, sensor_vdd}) : 12'({1'b0, vdd_mv});
    temp_change = temp_now - 9'(trained_temp_q);
    vdd_change  = vdd_now - 12'({1'b0, trained_vdd_q});
    if (temp_change < 0) temp_change = -temp_change;
    if (vdd_change < 0) vdd_change = -vdd_change;
    retrain_d = train_ok && !train_busy &&
                (temp_change >= $signed({1'b0, retrain_temp}) || vdd_change >= $signed({1'b0, retrain_vdd}));
  end

  logic train_ok_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trained_temp_q <= '0;
      trained_vdd_q  <= '0;
      train_ok_q     <= 1'b0;
      train_busy_q   <= 1'b0;
    end else begin
      train_ok_q   <= train_ok;
      train_busy_q <= train_busy;
      if (train_ok && !train_ok_q) begin
        trained_temp_q <= sensor_from_reg ? sensor_temp : temp_c;
        trained_vdd_q  <= sensor_from_reg ? sensor_vdd : vdd_mv;
      end
    end
  end

  // Sequencer

  rx_train u_train (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (train_start),
    .abort          (train_abort),
    .vref_jump_wait (vref_jump_wait),
    .read_req       (train_read_req),
    .read_words     (train_read_words),
    .read_done      (train_read_done_q),
    .read_timeout   (train_read_timeout_q),
    .word_valid     (train_word_valid_q),
    .word_first     (train_word_first_q),
    .word           (rdata_q),
    .vref           (train_vref),
    .dqs            (train_dqs),
    .deskew         (train_deskew),
    .slip           (train_slip),
    .gate           (train_gate),
    .busy           (train_busy),
    .done           (train_ok),
    .error          (train_fail),
    .closed_channel (train_closed),
    .step_flags     (step_flags),
    .step           (train_step),
    .cycles         (train_cycles)
  );

  // Registers

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      init_q               <= '0;
      ref_restart_q        <= 1'b1;
      settled_meta_q       <= 1'b0;
      settled_sync_q       <= 1'b0;
      heartbeat_meta_q     <= 1'b0;
      heartbeat_sync_q     <= 1'b0;
      heartbeat_last_q     <= 1'b0;
      stall_q              <= '0;
      stalled_q            <= 1'b0;
      train_wanted_q       <= 1'b0;
      accept_q             <= 1'b0;
      since_q              <= 5'h1f;
      hold_q               <= '0;
      active_line_q        <= '0;
      start_line_q         <= '0;
      arm_q                <= 1'b0;
      clear_q              <= 1'b0;
      settle_q             <= '0;
      stamp_q              <= '0;
      flush_q              <= FlushIdle;
      flush_count_q        <= '0;
      fifo_wrst_n_q        <= 1'b0;
      timeout_train_q      <= 1'b0;
      train_left_q         <= '0;
      train_delivered_q    <= '0;
      train_active_q       <= 1'b0;
      train_read_done_q    <= 1'b0;
      train_read_timeout_q <= 1'b0;
      train_read_words_q   <= '0;
      held_q               <= 1'b0;
      held_record_q        <= '0;
      rvalid_q             <= 1'b0;
      rdata_q              <= '0;
      train_word_valid_q   <= 1'b0;
      train_word_first_q   <= 1'b0;
      retrain_q            <= 1'b0;
    end else begin
      init_q               <= init_d;
      ref_restart_q        <= ref_restart_d;
      settled_meta_q       <= ref_settled;
      settled_sync_q       <= settled_meta_q;
      heartbeat_meta_q     <= ref_heartbeat;
      heartbeat_sync_q     <= heartbeat_meta_q;
      heartbeat_last_q     <= heartbeat_sync_q;
      stall_q              <= stall_d;
      stalled_q            <= stalled;
      train_wanted_q       <= train_wanted_d;
      accept_q             <= accept;
      since_q              <= since_d;
      hold_q               <= hold_d;
      active_line_q        <= active_taps[15:0];
      start_line_q         <= start_taps[15:0];
      arm_q                <= arm_d;
      clear_q              <= clear_d;
      settle_q             <= settle_d;
      stamp_q              <= stamp_q + 8'd1;
      flush_q              <= flush_d;
      flush_count_q        <= flush_count_d;
      fifo_wrst_n_q        <= fifo_wrst_n_d;
      timeout_train_q      <= timeout_train_d;
      train_left_q         <= train_left_d;
      train_delivered_q    <= train_delivered_d;
      train_active_q       <= train_active_d;
      train_read_done_q    <= train_read_done_d;
      train_read_timeout_q <= train_read_timeout_d;
      if (train_read_req && !train_active_q) train_read_words_q <= train_read_words;
      held_q               <= (timeout_event || clear_queue) ? 1'b0 : held_d;
      held_record_q        <= held_record_d;
      rvalid_q             <= rvalid_d;
      rdata_q              <= rdata_d;
      train_word_valid_q   <= train_word_valid_d;
      train_word_first_q   <= train_word_first_d;
      retrain_q            <= retrain_d;
    end
  end

  assign gate_arm       = arm_q;
  assign strobe_clr     = clear_q;
  assign train_rd_req   = train_active_q && train_left_q != '0;
  assign rdata          = rdata_q;
  assign rvalid         = rvalid_q;
  assign train_done     = train_ok;
  assign train_error    = train_fail;
  assign closed_channel = train_closed;
  assign train_flags    = step_flags;
  assign retrain_req    = retrain_q;

endmodule

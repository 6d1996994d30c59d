Read logic
----------

The read logic is synthesisable SystemVerilog for eight bits at 100 MHz. Its top, ``rx_ctrl``, takes reads from
the memory controller, arms and clears the strobe gate, drives the lane's codes, collects each bit's groups in a
read FIFO and hands out one 128-bit word per read. The sequencer trains the codes through the same reads, and the
register block (see Registers) holds them.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - rx_ctrl
     - Read handshake, gate arm and clear, code updates between bursts, time-outs, delay reference hold, retraining
       request
   * - rx_read_fifo
     - One a bit: eight groups written on the bit's wclk, Gray pointers with two-flop synchronisers, words read at
       100 MHz with the bit slip
   * - rx_regs
     - APB register block, with the live copy of the codes
   * - rx_train
     - Training sequencer, with a PRBS7 checker a bit
   * - rx_centre
     - Centring arithmetic, at the earliest wrap the deskews reach
   * - prbs7_gen, prbs7_check
     - x^7 + x^6 + 1 generator, and a checker that self-synchronises or compares with a seed
   * - rx_ref_timer
     - Delay reference hold counted on ref_clk
   * - rx_divide
     - Serial divider of the sequencer

Ports of rx_ctrl
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - Word clock, 100 MHz, and its active-low reset
   * - ref_clk
     - in
     - Free-running 100 MHz reference of the lane's bias, watched by the logic
   * - rd_cmd, rd_ready
     - in, out
     - Read handshake: a read is accepted at a clk edge with both high
   * - train_rd_req
     - out
     - The sequencer asks the memory controller for reads
   * - rdata[127:0], rvalid
     - out
     - One word a read, bit b's 16 samples at [16b+15:16b], the earliest in 16b
   * - wclk[7:0], q0 to q7[7:0]
     - in
     - Each bit's write clock and group from the lane
   * - term_en[4:0], vref_code[5:0], dqs_code[5:0], deskew_code[39:0], bias_en
     - out
     - Lane codes, bit b's deskew at [5b+4:5b]
   * - gate_arm, strobe_clr
     - out
     - Strobe gate arm and the clear of gate and divider
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0], pready, pslverr
     - APB
     - Register block
   * - temp_c[7:0], vdd_mv[10:0]
     - in
     - Junction temperature in C and supply in mV from the SoC's sensors
   * - train_done, train_error, closed_channel, train_flags[5:0], read_timeout, retrain_req, bias_ready
     - out
     - State, as in STATUS

Reads
~~~~~

A read accepted in the clk cycle after another continues its burst (seamless). Any other read starts a run of its
own, and the gate must close, be cleared and be armed again in between. The controller raises gate_arm
``gate_delay`` cycles after the first read of a run, pulses strobe_clr in the cycle before, and drops gate_arm
5 cycles after the last read of the run (``GateHold``). A read that is not seamless is therefore accepted no
sooner than 7 clk cycles after the last read of the run before it, and rd_ready stays low until then. Codes
written through the registers, or by the sequencer, reach the lane only while no run is under way and gate_arm is
low, so a run that follows a code change waits until the gate of the run before has dropped. A new VREF code then
holds reads back while the reference settles: vref_step_wait cycles (20) after a change of one code, and
vref_jump_wait cycles (190) after any larger change (see Registers for the reasons).

A read that brings no complete word within 48 clk cycles sets ``read_timeout``. Every read in flight is then
dropped, and the FIFOs are flushed once the gate has closed. The controller also flushes the FIFOs whenever the
lane is quiet with no read outstanding, so a stray group cannot shift the reads that follow.

The FIFO's write side is held in reset from reset until after the first strobe_clr, because the first clear after
power-up can make one wclk rise with no strobe behind it (design review DR30).

Each FIFO holds eight groups. A group arrives every 5 ns, and a word of two groups leaves in every clk cycle once
all eight bits hold theirs, so the two clk cycles of the pointer crossing and the four groups of the read window
never need more.

The bit slip is the stream index of a burst's first bit, and word j of a read is stream[slip + 16j] to
stream[slip + 16j + 15]. Slips 0 to 8 frame every word of a read. A slip of 9 to 15 needs a group past the end
of the read for its last word, which then reads zeros there.

Delay reference hold
~~~~~~~~~~~~~~~~~~~~

The delay lines take their current from a switched-capacitor reference clocked by ref_clk, so ref_clk must run
freely at 100 MHz. After reset, and after ref_clk has stopped and started again, the controller accepts no read
and starts no training until ref_clk has run for ``2 * BiasSettleCycles`` cycles, counted on ref_clk. The
parameter BiasSettleCycles is the bias block's settling time in ref_clk cycles (50, for 0.5 us at 100 MHz). A stop
is seen after 8 clk cycles without a ref_clk edge. Training that was running starts again once the hold has passed.
Raising CTRL.bias_en starts no hold.

Training
~~~~~~~~

Training starts by itself after reset (CTRL.auto_train) or when software writes CTRL.train_start. Its steps, in
order:

1. Gate. With the gate delay at 15, one read a time, the arm comes one cycle earlier until a read delivers its word,
   and goes on until it no longer does. The gate delay is set to the middle of the delays that delivered.
2. Coarse timing at VREF code 32. The DQS line is swept over every other code with every deskew at 16, then at 0
   and at 31. Each point is a run of seven reads, judged per bit by the self-synchronising check over its first 104
   samples. Window edges seen in two sweeps give the ratio of deskew step to DQS step, on each side of deskew
   code 16, and like edges of a bit a period apart give the length of one UI in DQS codes. Each bit's centre is the
   middle of its widest whole window, or the middle of a whole failing stretch plus half a UI.
3. VREF search at that timing. From code 32 the ends of the passing range are found by bisection, and VREF goes
   to its middle.
4. Fine timing. The sweep at deskew 16 is repeated at the trained VREF, again on every other code, and each bit
   takes the middle of its widest whole window there. A bit with no whole window at deskew 16 takes its window from the
   coarse sweeps at deskew 0 and 31, which are not read again. The centres are unwrapped around bit 0's centre,
   and their midpoint becomes the DQS code at the earliest wrap from which the deskews still reach every bit
   (see Centring). Each deskew code moves its bit to its centre through the measured ratio. One more sweep with
   those deskews then finds the window of each bit whose middle lies within a quarter UI of the DQS code, and the
   bit's deskew moves by what is left. A window cut by an end of the line shows only one edge in that sweep, and
   its middle is then put half the width measured at deskew 16 away from that edge. This last sweep reads every
   code, because it alone sets the final deskews, and it stops once it is a quarter UI past the DQS code with
   every bit failing, since a window that starts later has its middle too far away to be taken.
5. Slip. Isolated reads at slips 0 to 15 are compared with the sequence from each bit's seed, and each bit takes
   the one slip at which its word matches.
6. Last VREF check. The VREF search is repeated at the final timing with the absolute comparison.

When a bit never passes at VREF code 32, the sequencer scans every VREF code at four DQS codes a quarter of the
line apart, with runs of three reads, and repeats coarse timing at the first code where every bit passes. When the
scan finds none, or the VREF search finds no code where every bit passes, ``closed_channel`` is raised. A step that runs past twice its
planned length, or finds no result, raises its flag in STATUS. In both cases the default codes (VREF 32, DQS 32,
deskew 16, slip 6, gate delay 4) are put back and ``train_error`` is set.

.. list-table:: Time-out of each step, clk cycles
   :header-rows: 1

   * - Step
     - Time-out
   * - Gate
     - 2,048
   * - Coarse timing
     - 8,192
   * - VREF search and last check
     - 128 x (vref_jump_wait + 128)
   * - Fine timing
     - 16,384
   * - Slip
     - 2,048

Window edges
~~~~~~~~~~~~

A sweep sees each bit pass or fail at every point, and near an eye's edge the two can mix. Some windows also have
a short island of three to five passing points 40 to 80 ps outside them. We therefore read windows by two rules:

* A level change counts once the new level holds for four points in a row.
* Both edges of a window sit at the outer ends of its outermost solid runs of passes. A solid run is six passing
  points in a row in the last sweep of fine timing, and four in the other sweeps, where the points are two codes
  apart.

An edge is placed halfway between the last point of the solid run and the point next to it, in half DQS codes.
For example, the pattern 0000 111 000 1111111...1111111 00 1 0000 along the line gives a window from the first
point of the long run to its last point, and leaves out both the island below it and the lone pass above it. A
rule that looks only for four points of the new level would put a rising edge at the first of four passes and a
falling edge after the last lucky pass, so on a mixed stretch the middle would lean towards the end of the sweep.

Centring
~~~~~~~~

The DQS line reaches about 740 ps and a UI is 625 ps, so a target near the start of the line often has a second
wrap one UI later on the same line. We always take the earliest one, because each UI of strobe delay is a UI of
read latency (m in the framing). The centring unit tries the wraps of the midpoint from two UIs below the one
nearest the middle of the line upward, and takes the first for which some DQS code from 0 to 63 leaves every bit's
centre within the deskew's reach. The reach is the measured shift from deskew 16 down to deskew 1 and up to
deskew 30, so that every bit keeps a step of room, less half a DQS code for rounding. Within that wrap the DQS code stays as near the midpoint as the reach allows, so a
midpoint just below code 0 gives DQS code 0 and deskews that move every bit earlier.

For example, centres between codes 40 and 43.5 with a UI of 36 codes and one DQS code a deskew step put the DQS code
at 6, and deskew codes 14 to 18 (case "earlier of two wraps" of the centring unit test).

Retraining
~~~~~~~~~~

The strobe path drifts with temperature and supply at fixed codes, so the controller raises ``retrain_req`` once
the temperature has moved by RETRAIN.retrain_temp (40 C) or the supply by RETRAIN.retrain_vdd (30 mV) since the
last training. The values come from ``temp_c`` and ``vdd_mv``, or from SENSOR when CTRL.sensor_from_reg is set.
The memory controller must then let the logic train again.

Data in the testbench
~~~~~~~~~~~~~~~~~~~~~

The DRAM model of the testbench (``tb/dram_model.sv``) starts every bit's PRBS7 again from its own seed at the
first read of each run, and a seamless read continues the sequence. The seeds, the state before the first bit, are
0x11, 0x23, 0x35, 0x47, 0x59, 0x6B, 0x0D and 0x7F for bits 0 to 7 (bit 7, the transistor lane's bit, as in the
lane). The sequencer's slip step and last check compare with the same seeds.

Verification
~~~~~~~~~~~~

The logic bench (``python3 tb/logic_bench.py``, the ``logic`` bench of the sign-off configuration) runs the unit
benches, training of eight bits on the byte model with the tt parameter file in tests/cases, and the reset test in
Icarus. It prints each case's verdict and CPU time, then ``failures``, ``closed_channel_flag``,
``reset_unknown_outputs``, ``cpu_seconds`` and ``wall_seconds``. Cases whose training is the same (phase_0 and the
m case with the trained m are spread_reads without its checks) are judged on one run, the one with the most
checks. Every training case also checks that no code moves while gate_arm is high, that no read, arm or training
request comes inside the delay reference hold, and that m is the smallest the reach allows. For the last check the bench looks, with the
model's own delay tables, for a DQS code from which every bit's trained delay less one UI lies at least one deskew
step inside the deskew's reach, and fails the case if it finds one (``earlier_wrap_code``).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - What it checks
   * - fifo
     - Every slip with runs of one to three bursts on an asynchronous 200 MHz write clock, and a wclk edge under
       reset
   * - prbs, regs, centre
     - Generator against checker in both modes (the first words from seed 0x7F as the lane's PRBS7 gives them),
       register reset values, read-back, live copies, VREF steps and jumps and errors, and the centring
       arithmetic with one bit against seven in both orders, centres on both sides of the wrap, and the earliest
       wrap taken when it is in reach and passed over when it is not
   * - spread_reads
     - Skews spread from -100 to +100 ps, then 30 runs of one to three reads asked for 1 to 9 cycles apart, the
       retraining request on both sides of 40 C and 30 mV, and each bit's window against its trained codes
   * - one_early, one_late
     - One bit at -100 ps and seven at +100 ps, and the mirror, with the window check
   * - phase_0 to phase_7
     - The strobe moved by eighths of a UI with the spread skews
   * - target_0 to target_7
     - Bits alternately at -100 and +100 ps with the strobe moved by eighths of a UI, with the window check
   * - m_1 to m_3
     - The strobe moved by whole UIs so that m is 1, 2 and 3, each checked through the slip found
   * - closed
     - A channel that no VREF opens (the tt file with each DQ step response spread over eight UIs)
   * - reset_in_training, ref_clk_stop
     - A reset 1,000 cycles into training, and ref_clk stopped for 2 us during training and again under a read
   * - divider_low
     - Power-up with every div4 low, so the first clear makes a wclk rise
   * - reset
     - Every output of rx_ctrl known from the first clock edge after reset

The window check finds each bit's window along its strobe delay with the model's delay tables and requires its
middle to lie within one DQS step and one deskew step of the trained delay, with half a DQS step more for the
resolution of the check's own sweep. It walks out from the trained codes along the DQS line and on through the
deskew at DQS code 0 and 63, reading a point only when its walk gets there, and stops at four failing points in a
row. The window's edges then follow the sequencer's rule (see Window edges), with solid runs of six points and runs
of seven reads a point. A window that reaches the end of the joint reach is reported and not judged. The check
reads about 50 points instead of up to 126, and each point is read once for all eight bits.

Results
~~~~~~~

The whole bench was run on the final RTL with the tt and closed parameter files in tests/cases
(``python3 tb/logic_bench.py --jobs 4``, 2026-12-21, on the shared machine). It gave failures = 0,
closed_channel_flag = 1 and reset_unknown_outputs = 0, and took 918 CPU seconds and 250 s of wall time. With
``--jobs 2`` it took 928 CPU seconds and 481 s. Every training completed in 9,759 to 10,629 word clocks and read
1,235 to 1,536 bursts, and no case found a smaller m than the one trained (earlier_wrap_code = -1 throughout).

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Case
     - Result
     - Figures
   * - fifo, prbs, regs, centre, reset
     - pass
     -
   * - spread_reads, one_early, one_late
     - pass
     - DQS codes 12, 11 and 11, m = 2, every measured bit within 16.5 ps of its window's middle
   * - phase_0 to phase_7
     - pass
     - DQS codes 12, 4 and 0 at m = 2, then 44, 37, 30, 24 and 17 at m = 3
   * - target_0 to target_7
     - pass
     - Every measured bit within 22.3 ps of its window's middle, bit 7 within 20.6 ps, and every bit measured in
       target_3 to target_6
   * - m_1, m_2, m_3
     - pass
     - slip 7, 6 and 5
   * - closed, reset_in_training, ref_clk_stop, divider_low
     - pass
     -

A training case costs 26 to 49 CPU s there, and the window check adds about 330 bursts to a case. Nearly all of
the bench's time goes into the byte model's burst reads (see the failure note on the bench's CPU time). With the
faster byte model it took 520 CPU s with four jobs in the CI run on commit be93280 (2026-12-21), within its budget of
10 minutes. Training reads 672 bursts in coarse timing, 224 in the fine sweep
at deskew 16 and up to 448 in the last sweep, plus about 190 in the gate, VREF and slip steps.

Training on the tt, ss and ff parameter files of the model bench (``signoff sim signoff/damrx.toml model``,
2026-12-21) completed in 9,906, 10,341 and 10,196 word clocks, against 11,313, 11,265 and 11,183 before the fine
sweep at deskew 16 went to every other code. The lane's codes (VREF, DQS, bit 7's deskew and slip) came out as
31, 8, 26, 6 at tt, 31, 30, 25, 5 at ss and 27, 23, 28, 6 at ff, the same as before except bit 7's deskew at ss,
which was 26. The transistor lane at ss with the new codes carried 128 bits with 0 errors, with an eye height of
210.6 mV (``signoff sim signoff/damrx.toml lane --corner ss``, 2026-12-21).
In the CI run on commit be93280, with the lines deck's shorter code slots in the characterisation as well,
training took 9,945, 10,341 and 10,196 word clocks with codes 31, 9, 25, 6 at tt, 31, 30, 25, 5 at ss and 27, 23,
27, 6 at ff, and the transistor lane carried 128 bits with 0 errors at each corner.

With the spread skews and the window check, training on tests/cases/model_ss.params ended at DQS code 33 and
m = 3 with every measured bit within 15.1 ps of its middle, and on tests/cases/model_ff.params at DQS code 27 and
m = 2 within 11.0 ps (``tb/tb_train.sv``, 2026-12-21).

Synthesis
~~~~~~~~~

``yosys -p "read_slang <rtl files in tb/tb_train.f order>; synth -top rx_ctrl"`` reads the RTL with no error or
warning and gives 33,594 generic cells, 4,245 of them flip-flops (2026-12-21). With the hierarchy kept
(``read_slang --keep-hierarchy``) the same flow split the cells by module as follows on 2026-12-20, three cells
fewer in all.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Module
     - Generic cells
   * - rx_train, without the units below
     - 16,746
   * - rx_centre
     - 4,513
   * - rx_read_fifo, eight
     - 6,848
   * - prbs7_check, eight
     - 2,840
   * - rx_regs
     - 1,036
   * - rx_ctrl, without its modules
     - 1,484
   * - rx_divide and rx_ref_timer
     - 362
   * - Total
     - 33,829

This is still nearly three times the 12,000 cells we aim for (see the failure note on the area of the read logic).
Every list of window edges sits in one block a bit, and the sequencer picks the block of the bit in hand once, so
no read of an entry needs a select over all the lists. The ratio, period and centre steps take one pair of edges
a cycle, and the centring unit works one period and one multiplier bit a cycle. The flow has not been run on it.

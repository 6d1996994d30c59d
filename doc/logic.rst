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
     - One a bit: groups written on the bit's wclk, Gray pointers with two-flop synchronisers, words read at 100 MHz
       with the bit slip
   * - rx_regs
     - APB register block, with the live copy of the codes
   * - rx_train
     - Training sequencer, with a PRBS7 checker a bit
   * - rx_centre
     - Centring arithmetic of fine timing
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
low, so a run that follows a code change waits until the gate of the run before has dropped, and a new VREF code
holds reads back for another VREF_SETTLE cycles.

A read that brings no complete word within 48 clk cycles sets ``read_timeout``. Every read in flight is then
dropped, and the FIFOs are flushed once the gate has closed. The controller also flushes the FIFOs whenever the
lane is quiet with no read outstanding, so a stray group cannot shift the reads that follow.

The FIFO's write side is held in reset from reset until after the first strobe_clr, because the first clear after
power-up can make one wclk rise with no strobe behind it (design review DR30).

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

Training
~~~~~~~~

Training starts by itself after reset (CTRL.auto_train) or when software writes CTRL.train_start. Its steps, in
order:

1. Gate. With the gate delay at 15, one read a time, the arm comes one cycle earlier until a read delivers its word,
   and goes on until it no longer does. The gate delay is set to the middle of the delays that delivered.
2. Coarse timing at VREF code 32. The DQS line is swept over every other code with every deskew at 16, then at 0
   and at 31. Each point is a run of seven reads, judged per bit by the self-synchronising check over its first 104
   samples, and a new level counts once it holds for four points, so that a read that passes by luck near an eye's
   edge makes no window. Window edges seen in two sweeps give the ratio of deskew step to DQS step, on each side
   of deskew code 16, and like edges of a bit a period apart give the length of one UI in DQS codes. Each bit's
   centre is the middle of its widest whole window, or the middle of a whole failing stretch plus half a UI.
3. VREF search at that timing. From code 32 the ends of the passing range are found by bisection, and VREF goes
   to its middle.
4. Fine timing. The three sweeps are repeated on every code at the trained VREF. The centres are unwrapped
   around bit 0's centre, the midpoint of the earliest and latest is moved by whole UIs to the one nearest the
   middle of the DQS line and becomes the DQS code, and each deskew code moves its bit to its centre through the
   measured ratio. One more sweep with those deskews then finds the window of each bit around the DQS code, and a
   bit whose whole window is seen there moves its deskew by what is left.
5. Slip. Isolated reads at slips 0 to 15 are compared with the sequence from each bit's seed, and each bit takes
   the one slip at which its word matches.
6. Last VREF check. The VREF search is repeated at the final timing with the absolute comparison.

When a bit never passes at VREF code 32, the sequencer scans every VREF code at four DQS codes a quarter of the
line apart, and repeats coarse timing at the first code where every bit passes. When the scan finds none, or the
VREF search finds no code where every bit passes, ``closed_channel`` is raised. A step that runs past twice its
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
     - 128 x (VREF_SETTLE + 128)
   * - Fine timing
     - 16,384
   * - Slip
     - 2,048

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

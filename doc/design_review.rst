Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and a second
reading of the plan and the specification added DR11 to DR15. The first transistor lane was then reviewed as at a
design review (DR16 to DR24), the plan's revision that followed was reviewed once more (DR25 to DR29), and a re-check
of that review's lane waveforms added DR30. Each finding was worked through as a concrete case and the plan was
changed as stated. No limit was eased.

The figures below name their runs. "Lane runs" are ``signoff sim signoff/damrx.toml lane`` at tt, ss and ff on
2026-12-20 with the codes that training found on the model at the same corner, made on the delay lines before their
last change (the DQS cells' faster refill at ss cold and the deskew's shorter source); the CI run of the merged
design gives the figures in the README. A finding whose cover is still missed stands in the pending list.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - DR1
     - A static preamble gives no strobe edge for bit 0. The strobe path is one to three UIs longer than
       the data path, so bit 0 is sampled by a strobe edge sent before it, and an isolated burst loses
       its first bits.
     - blocks the PRBS rows
     - The DRAM sends a toggling 2 tCK preamble, whose four edges sample the first bits. The strobe
       path keeps m, the whole-UI offset of the strobe, at 3 or less, and training takes the earliest wrap.
     - Lane bench, isolated BL16 burst from an undriven strobe with every bit compared (lane runs: 128 bits
       at each corner, none missing). Strobe bench figure ``m`` over the four code corners, row
       ``strobe_offset`` (``signoff sim signoff/damrx.toml strobe``, 2026-12-20): 3, 4 and 3 at tt, ss and
       ff. The row is missed at ss and pending, because the lines at code 0 are longer than the insertion
       budget (DR25).
   * - DR2
     - A tree of 1:2 demultiplexers needs three rising edges after the last bit, and the 1.5 tCK
       postamble gives one, so the last group of every burst stays behind.
     - blocks the PRBS rows
     - Bit positions are captured in parallel, each group is complete after the edge that samples its
       last bit and is written on the next rising edge. The postamble's rising edge writes the last group.
     - Lane bench compares every bit sent (figures ``bits`` and ``bits_missing``). Demultiplexer bench
       ``demux``: no bit missed at any sign-off or crossed corner (``make crossed``, 2026-12-20).
   * - DR3
     - An undriven strobe settles at the squarer's balanced point, and with a few mV of offset against
       its hysteresis some parts idle high and make an edge when the DRAM releases DQS.
     - blocks the PRBS rows on some parts
     - The squarer has a designed offset toward low beyond its hysteresis. The gate and the divider take
       a clear input, which the logic pulses at reset and before each arm.
     - Bench ``dqs_idle`` over 30 mismatch samples at every corner and at ss, -40 C, 1.71 V (CI run on commit
       be93280, 2026-12-21):
       least margin 72.4, 66.5 and 72.6 mV at tt, ss and ff, and 50.2 mV at ss cold. Strobe bench started with
       the strobe driven high, row ``strobe_start``: no shift of the first write edge at any corner.
   * - DR4
     - With the longest codes at ss about 2 ns of strobe edges are still in the delay lines when the
       gate closes, so resetting the divider when the gate closes loses the postamble's write edge.
     - blocks the ss PRBS row in some alignments
     - The retimed reset of the plan did not fix it. The divider is cleared only by the clear pulse in the
       idle gap, when the lines are empty, and the gate's closing no longer touches it.
     - Strobe bench with codes 63 and 31 and the gate closed 0 to 6 ns after the postamble, row
       ``strobe_write_edges``: no fault at tt, ss or ff (2026-12-20).
   * - DR5
     - At ff the DQS line spans 400 ps, less than the 575 ps that eight 0.6 UI eyes with 100 ps of skew
       either way need.
     - costs timing margin
     - Training sweeps the joint reach of the DQS line with the deskew at code 0 and at code 31. The DQS
       line now spans at least 640 ps at every corner.
     - dqs_delay bench range (2026-12-20): 744, 760 and 714 ps at tt, ss and ff. Strobe bench joint reach
       1012, 1052 and 976 ps, and ``skew_room_ps`` 138, 316 and 287 ps (signoff sim strobe, 2026-12-20).
   * - DR6
     - The DQS code set at the mean of the bit centres overruns the deskew when one bit is skewed against
       seven.
     - costs timing margin
     - The DQS code goes to the midpoint of the earliest and latest centres, the deskew reaches at least
       230 ps at ff, and codes are converted through the measured step ratio.
     - Deskew bench range at ff: 267 ps, and 237 ps at ff, 105 C, 1.71 V (row ``deskew_reach_hot``).
       Logic bench case ``centre`` (unequal values in both orders) and cases ``one_early`` and ``one_late``:
       no deskew code at 0 or 31.
   * - DR7
     - VREF searched before any timing is known finds no passing code for most strobe phases, so a good
       channel raises the closed-channel flag.
     - blocks training
     - Training order: gate, coarse timing at VREF code 32, VREF search, fine timing, slip, a last VREF
       check.
     - Logic bench cases ``phase_0`` to ``phase_7`` on the good channel and ``closed`` on a channel that no
       VREF opens: no flag on the good channel, the flag on the closed one (``closed_channel_flag = 1``).
   * - DR8
     - A model that takes the sampling instant from the line tables alone leaves out the amplifier,
       squarer and gate delay, so the lane samples near the edge of its eye.
     - blocks the PRBS rows
     - The model takes the whole strobe path delay less the data path delay from block runs. The lane
       prints where its slicer clocks fall and the model's prediction.
     - Lane runs: strobe path 3005 ps in the lane against 2991 ps in the model at tt, 3767 against 3754 at
       ss, 2854 against 2834 at ff. ``make dqs-sweep`` is written and was not run.
   * - DR9
     - Constant gm holds the peak boost but not the zero, which moves with RS times CS from 0.74 (ff) to
       1.33 (ss) of nominal.
     - blocks the boost row at ff
     - The zero is placed low enough that 800 MHz sits on the flat top at every corner.
     - Bench ``ctle_ac`` figure ``margin_db`` at every corner, and at the crossed corners (``make crossed``,
       2026-12-20): least margin 1.32 dB, at ff, 105 C, 1.71 V.
   * - DR10
     - The DQS amplifier carries a clock and the DQ CTLE carries PRBS, so their delays differ by the
       CTLE's phase against its broadband delay, and unequal loads add to it.
     - costs most of the tracking goal
     - Output pole kept high, and equal loads: the DQ CTLE also drives an idle squarer, and the DQS
       amplifier an idle slicer pair.
     - Bench ``tracking`` at every corner, rows ``dq_dqs_delay_*`` and the tracking goal: 58.8, 52.8 and
       57.6 ps at tt, ss and ff, a spread of 6.0 ps against 15 (``signoff sim``, 2026-12-20).
   * - DR11
     - The write edge of a group is also the edge at which slicer A takes the first bit of the next
       group. If the demultiplexer passed that bit straight to q0, the FIFO, clocked through a clock
       tree in the routed logic, could store it in place of the old one.
     - corrupts reads with every row met
     - Output latches in the demultiplexer hold q while wclk is high. The logic's flow must constrain the
       q inputs with the lane's measured delays from wclk.
     - Demultiplexer bench figure ``hold_ns``: 4.36 to 4.40 ns at the sign-off and crossed corners. The
       flow constraint is not built yet (pending).
   * - DR12
     - Two reads a short gap apart: the gate can't close, clear and re-arm between them, and a gate held
       open leaves the divider in the wrong phase for the second burst.
     - corrupts reads
     - The controller takes reads through a ready handshake that holds a non-seamless read until the
       gate has closed, been cleared and been re-armed.
     - The minimum gap is 7 clk cycles from the last read of a run (datasheet, Reads). Logic bench case
       ``spread_reads``: runs of one to three reads asked for 1 to 9 cycles apart, every word checked
       against the PRBS7 sent, and any read accepted sooner than the gap counted as a failure.
   * - DR13
     - Codes trained once at one temperature and supply drift with the long strobe path.
     - costs timing margin, may fail reads
     - The drift at fixed codes is measured, and the datasheet states the temperature and supply change
       after which training must be repeated. The controller raises a retraining request.
     - ``make drift`` on the first lane's lines: 149 ps from -40 C to 105 C and 296 ps from 1.89 V to
       1.71 V at codes 0 and 0 at ss. It was not run again on the one-shot lines. The controller raises
       retrain_req at 40 C or 30 mV from the trained point, checked on both sides of each limit in case
       ``spread_reads``.
   * - DR14
     - The training steps set no bit slip, and a self-synchronising PRBS checker passes at every slip,
       so reads can start at the wrong bit after training.
     - corrupts reads
     - A training step reads bursts from a known PRBS7 seed and chooses each bit's slip by comparing
       absolutely.
     - Every logic bench case that reads after training compares each word with the sequence from the
       bit's seed, and cases ``m_1`` to ``m_3`` move the strobe by whole UIs. The transistor lane takes
       bit 7's trained slip (6, 5 and 6 at tt, ss and ff in the lane runs) and compares every bit.
   * - DR15
     - Bit centres read modulo one UI straddle the wrap, so the midpoint of the earliest and latest centres
       lands half a UI away from the true centre.
     - blocks training at some parts
     - Centres are unwrapped around one bit's centre before the earliest and latest are taken.
     - Logic bench case ``centre`` with centres on both sides of the wrap, and cases ``target_0`` to
       ``target_7``.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR16
     - A bit that never reaches the FIFO was left out of both the errors and the bits compared, so a
       last group never written passed both PRBS rows.
     - false pass of the PRBS rows
     - Every bit sent is compared and a missing bit is an error. The lane prints ``bits_missing`` and the
       groups written, and the row ``prbs_bits_missing`` holds the missing bits at 0.
     - Test of the compare with a missing last group (8 errors). Lane runs: no bit missing at any corner.
   * - DR17
     - The strobe bench paired amplifier and clock edges by count, so a first pulse lost at ss put the
       pairing one tCK off (a joint reach of 2665 ps and m = 5), and its write-edge check passed a burst
       framed one strobe edge late.
     - false figures on the strobe rows
     - Pulses are counted in and out and paired from pulses known to belong together, and every write
       edge is traced to the sent strobe edge that made it. The lane does the same from each burst's end.
     - Strobe bench rows ``strobe_pulses_lost`` and ``strobe_write_edges``, and the lane's
       ``lane_pulses_lost`` and ``lane_write_edges``: 0 at tt, ss and ff. Tests of the pairing with the first
       pulse removed and with a burst framed one edge early and late, each of which must fail.
   * - DR18
     - The vdd/R reference made every step 2.2 times larger at ss than at ff, so the lines reached their ff
       ranges only with ramps that did not finish at ss, the first pulse after idle left 249 ps short, and
       the strobe path reached about 3.5 ns at ss.
     - blocks the strobe rows and framing at ss
     - A switched-capacitor reference clocked by ref_clk, and one-shot ramp cells that start every edge
       from a full ramp.
     - dqs_delay and deskew benches (2026-12-20): step ratio ss over ff 1.063 and 1.091, DQS line 714 to
       760 ps, first pulse within 12.2 ps at every code. The path at ss (1738 ps at codes 0 and 0) still
       gives m = 4 at the largest codes (DR25).
   * - DR19
     - The tracking bench timed both paths from the DRAM drivers' inputs, through unequal channels and with
       only the DQ side's slicers clocked, which hid the receiver's own tracking.
     - hides the receiver's tracking
     - Each path is timed from its own pad crossing, with the same channel model on both and the slicers on
       both amplifiers in the same states.
     - Tracking bench: spread 6.0 ps over tt, ss and ff against the goal of 15 ps (DR10).
   * - DR20
     - The lane drove its neighbours with 1.44 V behind 40 ohm, twice the swing of DQ at the pad.
     - costs eye height
     - The neighbours swing as DQ does, VDDQ behind 40 ohm.
     - Lane runs, eye height 266.5, 210.6 and 279.9 mV at tt, ss and ff.
   * - DR21
     - The deskew first-pulse bench measured the first clk edges of a pulse train, so a swallowed first
       pulse was measured on the second, and it checked clk only with a lighter load than the lane's.
     - false pass of deskew_first_pulse
     - One pulse after idle, with a check that its output falls in the expected window, clk and clkb both
       measured, and the lane's loads.
     - Deskew bench row ``deskew_first_pulse`` at every corner: -0.3, 1.5 and -0.8 ps at tt, ss and ff.
   * - DR22
     - The squarer's idle margin was run at tt only, and a drift run at ss, -40 C, 1.71 V showed the lines
       swallowing the strobe, a case on no list.
     - unchecked yield at an allowed corner
     - Idle margin at every corner and at ss cold. The DQS cells did not refill within a strobe period at ss
       cold (pulse delays swinging by 130 ps from pulse to pulse), and now do.
     - dqs_idle at every corner and ss cold (DR3), with the duty-cycle error at ss cold missed (48.6 ps
       against 10, pending). Rows ``dqs_delay_step_cold``, ``dqs_delay_monotonic_cold`` and
       ``deskew_clk_match_cold`` at ss, -40 C, 1.71 V, ``deskew_reach_hot`` at ff, 105 C, 1.71 V, and the
       crossed-corner table in the datasheet (``make crossed``).
   * - DR23
     - The lane script's own measurements had no tests, and the data delay accepted half its crossings
       missing.
     - a wrong timing can set codes unseen
     - The measurements sit in the measurement module, and every launch must have exactly one arrival.
     - Tests of the measurements, among them a clock trace with its first pulse removed, which fails.
   * - DR24
     - Eight CTLE inputs kicked the shared VREF node by 41 mV peak to peak at tt, about 14 steps, while the
       lane held one active CTLE and could not show it.
     - costs eye height in the byte
     - A res_high_po and MIM filter (5.9 kohm, 5 pF) at each bit's CTLE VREF input, and 70 fF neutralisation
       capacitors across the CTLE's input pair.
     - vref bench with eight driven CTLE inputs, row ``vref_kick`` (2026-12-20): 0.559, 0.456 and 0.678
       steps at tt, ss and ff.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR25
     - With the first lane's lines, whose fixed capacitance weighed as much as the switched units, the new
       reference shortened the ss ramps by only about 18%, so the path at the largest codes stayed near
       2.8 ns (m of 4 or more).
     - blocks m and the ss PRBS row
     - An insertion budget at ss and fixed capacitance on a ramp node at most half the switched capacitance
       (about 40 fF against 222 fF in the one-shot cells, from the device sizes).
     - Missed after three recorded designs: 822 and 524 ps of DQS line and deskew at code 0 at ss against
       550 ps for both, and m = 4 at ss (pending ``lines_insertion`` and ``strobe_offset``). Training takes
       the earliest wrap, so the lane ran at m of 3 or less.
   * - DR26
     - The midpoint of the bit centres can fall outside the DQS line, so the deskew from code 16 cannot
       reach the latest bit.
     - costs timing margin
     - The midpoint is moved by whole UIs to the earliest wrap from which every bit's centre lies within the
       deskews' reach, and the slip step takes up the change.
     - Logic bench cases ``target_0`` to ``target_7`` with bits at -100 and +100 ps: no deskew code at 0 or
       31, and every bit ends within its check of its window's middle. ``target_3`` and ``target_6`` first
       failed on short islands of passing points beside bit 7's window; window edges are now taken at the
       outer ends of the outermost runs of six passes, in the sequencer and the bench alike (logic bench,
       2026-12-20: failures 0).
   * - DR27
     - A per-bit VREF filter sized for the neighbours alone puts each bit's own kick on its small capacitor,
       in phase with the data.
     - costs eye height and the model's agreement
     - The kick that a bit sees at its sampling instants, its own included, stays under one step, and the
       model's pulse responses are taken through rx_dq_front with the filter in place.
     - vref bench (DR24). Lane runs, model against lane eye height 5.4, 4.9 and 1.5% at tt, ss and ff.
   * - DR28
     - A switched-capacitor reference gives no current before ref_clk runs or after it stops, so the lines
       swallow the strobe and the first reads after reset or a clock stop never complete.
     - corrupts reads
     - rx_ctrl holds training and reads until ref_clk has run for twice the bias settling time after reset
       and after a stop, counted on ref_clk, and a read that brings no word sets a flag. Raising bias_en
       starts no hold, so software waits 1 us after it.
     - Bias bench, settling 380 to 500 ns after a start from the operating point with the supply up or a
       restart at the sign-off corners. Logic bench cases ``reset_in_training`` and ``ref_clk_stop``.
   * - DR29
     - ngspice's operating point sees the switched capacitor as open, so every bench that uses the lines
       must first settle the reference, which would cost CI its time.
     - blocks CI time
     - Benches settle once and start later runs from the settled node voltages through rx_lane's bias
       parameters, checked against the long run within 0.5 ps.
     - dqs_delay and deskew ``start_error_ps``: 0.09, 0.12 and 0.03 ps and 0.03, 0.02 and 0.13 ps at tt,
       ss and ff, and 0.32 ps for the DQS line at ss cold, with its long and check runs at reltol=3e-5. Strobe
       bench ``start_error_ps`` 0.048, 0.081 and 0.009 ps, and 0.058 ps at ss cold, with the banks started and
       a 150 ns lead in the long run and its twin (signoff sim dqs_delay, deskew and strobe, 2026-12-20). CI time
       is given in the README.

Power-up clear
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR30
     - The first clear after power-up can make a wclk rise (at ss in the review run, 1.69 ns, from the
       divider's power-up state), which the FIFO would take as a write of a stale group, starting every
       later read one word off.
     - corrupts the first read after power-up
     - The FIFO's write side is held in reset until after the first clear.
     - Logic bench case ``divider_low`` (power-up with div4 low) next to the others (div4 high), and a wclk
       edge under reset in the FIFO bench.

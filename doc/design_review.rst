Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each
finding below was worked through as a concrete case, and the plan was changed as stated. A second reading
of the plan and the specification later added DR11 to DR15. Findings whose part is not built yet are
also listed in the pending list of the sign-off configuration, under the part that will cover them.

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
       path keeps m, the whole-UI offset of the strobe, at 3 or less.
     - Lane bench, isolated BL16 burst from an undriven strobe (all 16 bits compared). Strobe bench
       figure ``m`` at every corner, row ``strobe_offset``. In the signoff run of 2026-12-20: all 144
       bits right at tt, ss and ff; m = 3, 5 and 2 at mid-reach, so the row is missed at ss and listed as
       pending.
   * - DR2
     - A tree of 1:2 demultiplexers needs three rising edges after the last bit, and the 1.5 tCK
       postamble gives one, so the last group of every burst stays behind.
     - blocks the PRBS rows
     - Bit positions are captured in parallel, each group is complete after the edge that samples its
       last bit and is written on the next rising edge. The postamble's rising edge writes the last group.
     - Lane bench compares every bit sent (figure ``bits``). Demultiplexer bench ``demux``. In the
       signoff run of 2026-12-20: 144 bits at each corner, no bit missed at the demultiplexer.
   * - DR3
     - An undriven strobe settles at the squarer's balanced point, and with a few mV of offset against
       its hysteresis some parts idle high and make an edge when the DRAM releases DQS.
     - blocks the PRBS rows on some parts
     - The squarer has a designed offset toward low beyond its hysteresis. The gate and the divider take
       a clear input, which the logic pulses at reset and before each arm.
     - Bench ``dqs_idle`` over 30 mismatch samples, row ``dqs_idle_margin``. Strobe bench started with
       the strobe driven high and with it low, row ``strobe_start``. In the signoff run of 2026-12-20:
       least margin 20.9 mV, no shift of the first write edge at any corner.
   * - DR4
     - With the longest codes at ss about 2 ns of strobe edges are still in the delay lines when the
       gate closes, so resetting the divider when the gate closes loses the postamble's write edge.
     - blocks the ss PRBS row in some alignments
     - The retimed reset of the plan did not fix it (the strobe bench still lost the write edge with arm
       dropped at the end of the postamble). The divider is now cleared only by the clear pulse in the idle
       gap, when the lines are empty, and the gate's closing no longer touches it.
     - Strobe bench with codes 63 and 31, arm dropped 0 to 6 ns after the postamble, row
       ``strobe_write_edges``. In the signoff run of 2026-12-20: no fault at tt and ff, two at ss (the
       first pulse lost at DQS code 63, and the last write edge lost with arm dropped at the postamble),
       listed as pending.
   * - DR5
     - At ff the DQS line spans 400 ps, less than the 575 ps that eight 0.6 UI eyes with 100 ps of skew
       either way need.
     - costs timing margin
     - Training sweeps the joint reach of the DQS line with the deskew at code 0 and at code 31, and the
       target is placed in the middle of that reach at ff.
     - Strobe bench figures ``target_place`` and ``skew_room_ps`` at every corner. Training on the model
       is not built yet. In the signoff run of 2026-12-20: target at 0.60, 0.51 and 0.50 of the reach,
       with 299, 1201 and 220 ps of room at tt, ss and ff.
   * - DR6
     - The DQS code set at the mean of the bit centres overruns the deskew when one bit is skewed against
       seven.
     - costs timing margin
     - The DQS code goes to the midpoint of the earliest and latest centres, the deskew reaches at least
       230 ps at ff, and codes are converted through the measured step ratio.
     - Deskew bench range at ff. Unit test of the centring arithmetic in the logic bench (case ``centre``:
       one bit 100 ps early against seven late and the mirror, the odd bit first and last). Training cases
       ``one_early`` and ``one_late`` on the model, whose bench finds each bit's window afterwards. In the
       signoff run of 2026-12-20: 237 ps at ff. In the logic bench of 2026-12-20: no deskew code at 0 or 31,
       and every bit whose window the bench could bound within 5 ps of its middle.
   * - DR7
     - VREF searched before any timing is known finds no passing code for most strobe phases, so a good
       channel raises the closed-channel flag.
     - blocks training
     - Training order: gate, coarse timing at VREF code 32, VREF search, fine timing, a last VREF check.
     - Logic bench cases ``phase_0`` to ``phase_7``, the strobe placed at eight points across a UI on the
       good channel, and case ``closed`` on a channel that no VREF opens. In the logic bench of 2026-12-20:
       no flag on the good channel in any placement, the closed-channel flag on the closed one.
   * - DR8
     - A model that takes the sampling instant from the line tables alone leaves out the amplifier,
       squarer and gate delay, so the lane samples near the edge of its eye.
     - blocks the PRBS rows
     - The model takes the whole strobe path delay less the data path delay from block runs. The lane
       prints where its slicer clocks fall in its eye.
     - Lane figures ``clk_offset_ui`` and ``model_clk_offset_ui``, with the strobe path of both. In
       ``signoff sim signoff/damrx.toml lane --corner tt`` of 2026-12-20: clk at 0.058 UI from the lane's
       best phase, the model's at 0.044 UI; strobe path 3003.8 ps in the lane and 2994.9 ps in the model.
       ``make dqs-sweep`` (the DQS code three steps either way at tt) is written and not run yet.
   * - DR9
     - Constant gm holds the peak boost but not the zero, which moves with RS times CS from 0.74 (ff) to
       1.33 (ss) of nominal.
     - blocks the boost row at ff
     - The zero is placed low enough that 800 MHz sits on the flat top at every corner.
     - Bench ``ctle_ac`` figures ``boost_db`` and ``margin_db`` at every corner. In the signoff run of
       2026-12-20: margin 2.23, 2.35 and 1.87 dB at tt, ss and ff.
   * - DR10
     - The DQS amplifier carries a clock and the DQ CTLE carries PRBS, so their delays differ by the
       CTLE's phase against its broadband delay, and unequal loads add to it.
     - costs most of the tracking goal
     - Output pole kept high, and equal loads: the DQ CTLE also drives an idle squarer, and the DQS
       amplifier an idle slicer pair.
     - Bench ``tracking`` at every corner, rows ``dq_dqs_delay_*`` and the tracking goal. In the signoff
       run of 2026-12-20: spread 25.0 ps against the goal of 15, listed as pending.
   * - DR11
     - The write edge of a group is also the edge at which slicer A takes the first bit of the next
       group. If the demultiplexer passed that bit straight to q0, the FIFO, clocked through a clock
       tree in the routed logic, could store it in place of the old one.
     - corrupts reads with every row met
     - Output latches in the demultiplexer hold q while wclk is high. The logic's flow must constrain the
       q inputs with the lane's measured delays from wclk.
     - Demultiplexer bench figure ``hold_ns``, and the lane's count of unsteady q samples. The flow
       constraint is not built yet. In the signoff run of 2026-12-20: hold 4.37 to 4.38 ns, no unsteady q
       sample at any corner.
   * - DR12
     - Two reads a short gap apart: the gate can't close, clear and re-arm between them, and a gate held
       open leaves the divider in the wrong phase for the second burst.
     - corrupts reads
     - The controller takes reads through a ready handshake that holds a non-seamless read until the
       gate has closed, been cleared and been re-armed. The minimum gap follows from those steps.
     - The minimum gap is 7 clk cycles from the last read of a run (datasheet, Reads). Logic bench case
       ``spread_reads``: 30 runs of one to three reads asked for 1 to 9 cycles apart, every word checked
       against the PRBS7 sent, and any read accepted sooner than the gap counted as a failure. In the logic
       bench of 2026-12-20: 60 words, none lost, repeated or wrong.
   * - DR13
     - Codes trained once at one temperature and supply drift with the long strobe path.
     - costs timing margin, may fail reads
     - The drift at fixed codes is measured, and the datasheet states the temperature and supply change
       after which training must be repeated. A retraining request belongs in the controller.
     - Strobe bench at ss with temperature and supply swept (``make drift``): the strobe path at codes 0 and
       0 moved by 445 ps from -40 C and 1.89 V to 105 C and 1.71 V. The controller raises retrain_req at
       40 C or 30 mV from the trained point, checked on both sides of each limit in logic bench case
       ``spread_reads``.
   * - DR14
     - The training steps set no bit slip, and a self-synchronising PRBS checker passes at every slip,
       so reads can start at the wrong bit after training.
     - corrupts reads
     - A training step reads bursts from a known PRBS7 seed and chooses each bit's slip by comparing
       absolutely.
     - Slip step of the sequencer. Every logic bench case that reads after training compares each word
       absolutely with the sequence from the bit's seed, and cases ``m_1`` to ``m_3`` move the strobe by
       whole UIs and check the slip that training finds. The lane still computes its slip from its own
       code rule.
   * - DR15
     - Bit centres read modulo one UI straddle the wrap, so the midpoint of the earliest and latest centres
       lands half a UI away from the true centre.
     - blocks training at some parts
     - Centres are unwrapped around one bit's centre before the earliest and latest are taken.
     - Unit test of the centring arithmetic with centres on both sides of the wrap (logic bench case
       ``centre``), and cases ``target_0`` to ``target_7``, bits at -100 and +100 ps with the strobe stepped
       through a whole UI, each followed by the bench's check of every bit's window.
   * - DR16
     - A bit that never reaches the FIFO was left out of both the errors and the bits compared, so a
       last group never written passed both PRBS rows.
     - false pass of the PRBS rows
     - Every bit sent is compared and a missing bit is an error. The lane prints ``bits_missing`` and the
       groups written (3 and 17), and the project row ``prbs_bits_missing`` holds the missing bits at 0.
     - Test of the compare with a missing last group (8 errors). Lane at tt: 0 missing, 3 and 17 groups.
   * - DR20
     - The lane drove its neighbours with 1.44 V behind 40 ohm, twice the swing of DQ at the pad.
     - costs eye height
     - The neighbours swing as DQ does, VDDQ behind 40 ohm.
     - Lane eye rows. At tt the eye height is 277.6 mV with the neighbours at DQ's swing.
   * - DR23
     - The lane script's own measurements had no tests, and the data delay accepted half its crossings
       missing.
     - a wrong timing can set codes unseen
     - Data delay, strobe delay, group sampling and the choice of the lane's codes are in the measurement
       module. Every launch must have exactly one arrival.
     - Tests of the measurements, among them a clock trace with its first pulse removed, which fails.
   * - DR26
     - The midpoint of the bit centres can fall outside the DQS line, so the deskew from code 16 cannot
       reach the latest bit.
     - costs timing margin
     - The midpoint is moved by whole UIs to the one nearest the middle of the line, and the slip step
       takes up the change.
     - Logic bench cases ``target_0`` to ``target_7``: no deskew code at 0 or 31, and each bit within one
       DQS step and one deskew step of its window's middle, with half a DQS step for the resolution of
       the bench's own sweep.
   * - DR28
     - The switched-capacitor reference gives no current before ref_clk runs or after it stops, so the
       lines swallow the strobe and the first reads after reset or a clock stop never complete.
     - corrupts reads
     - The controller reads and trains only after ref_clk has run for twice the bias settling time,
       counted on ref_clk, after reset and after a stop, and a read that brings no word sets a flag.
     - Logic bench cases ``reset_in_training`` and ``ref_clk_stop``: no read, arm or training request
       inside the hold, training completed after it, and a read with ref_clk stopped raises read_timeout.
   * - DR30
     - The first clear after power-up can make a wclk rise, which the FIFO would take as a write.
     - corrupts the first read after power-up
     - The FIFO's write side is held in reset until after the first clear.
     - Logic bench case ``divider_low`` (power-up with div4 low) next to the others (div4 high), and a
       wclk edge under reset in the FIFO bench.

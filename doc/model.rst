damrx real-number model
=======================

The model (``model/rx_byte_model.sv``) is eight damrx bit slices and their channels written as equations in
SystemVerilog. It runs in Icarus, so the training sequencer can be closed around a whole byte in a minute or two,
and it takes every figure it uses from block simulations of the same netlists at the same corner. Nothing in it is
typed in from a datasheet or from another bench's printout.

How the model works
-------------------

Data
~~~~

The DRAM launches each DQ bit on the UI grid, and the model keeps the last 64 transitions of each bit with their
times, the bit's injected skew already added. The CTLE output of bit b at time t is the settled level of its own
line plus what each recent transition still owes to that level, taken from the measured step responses:

.. code-block:: none

   v_ctle(b, t) = v_low + sum over lines l in {b-1, b, b+1}
                            [ level_l * A_l + sum over recent transitions k of l ( s_l,kind(k)(t - t_k) - s_l,kind(k)(inf) ) ]

Here s is one of six step responses measured from the DRAM launch: the bit's own rising and falling step, and the
rising and falling crosstalk of the neighbour below and the neighbour above. A_l is half the difference between the
settled values of the rising and falling steps, so a long run of ones or zeros never drifts. The output is only
evaluated at the instants that a slicer samples, from the stored history, which is what keeps the model fast.

The slicer decides on

.. code-block:: none

   v_slicer = v_ctle(b, t) - G_vref * (VREF(code, t) - VREF(32)) + n - offset

where G_vref is the CTLE's gain from its VREF input (measured at DC around code 32), VREF(code, t) follows the
ladder's table through a first-order filter whose time constant was measured after a code step, n is a seeded
Gaussian noise term with the rms that ``.noise`` gave at the CTLE output, and each slicer of each bit has its own
seeded offset. Slicer A samples on the rising strobe edge and slicer B on the falling one.

Strobe
~~~~~~

A strobe edge launched by the DRAM reaches the preamble gate after the measured delay from the DQS launch to the
squarer's output (one figure for each edge). An undriven strobe reads low. The gate latch takes gate_arm only while
the strobe is low, and strobe_clr closes it at once. Each edge that passes the gate reaches bit b's slicer clock at

.. code-block:: none

   t_clk = t_launch + T_strobe(edge) + T_dqs(code, edge) + T_deskew(code_b, edge) + offset + j

where T_strobe is the whole path from the DQS launch to the slicer clock at codes 0 and 0, T_dqs and T_deskew are
the measured tables relative to code 0, offset is the bench's strobe offset and j is seeded Gaussian jitter. The
lines pass nothing until ref_clk has run for the bias settling time after bias_en rises or after ref_clk has stopped
for more than 25 ns. Each edge lost that way is counted and the first eight are reported. An edge that would
overtake the one before it is an error.

Framing
~~~~~~~

Each bit has its own divider and demultiplexer, and they follow the transistor netlists edge for edge. The clear
sets (div4, div2) to (1, 1). Every rising slicer clock steps the counter, and the state after the edge picks the
capture window: (1, 0) is window 0, (1, 1) window 1, (0, 0) window 2 and (0, 1) window 3. Window w takes slicer A's
sample into slot 2w and slicer B's sample of the following falling edge into slot 2w + 1. The output latches follow
the slots during window 3, and wclk (div4) rises on the next rising edge after the measured delay. An isolated BL16
burst therefore writes 3 groups and a run of k seamless bursts 2k + 1, and bit 0 of the burst lands at stream index
8 - m, where m is the strobe's whole-UI offset. A divider that powers up with div4 low makes one wclk edge on the
first clear, as the transistor divider does.

Interface
---------

The ports are the agreed ones (dram_dq, dram_dqs, dram_dqs_drive, bias_en, ref_clk, term_en, vref_code, dqs_code,
deskew_code, gate_arm, strobe_clr, q, wclk). A bench sets the model up through these tasks:

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Task
     - Effect
   * - ``load(file)``
     - Reads a parameter file and checks it. A missing or garbled figure, or a delay or VREF table that is not
       monotonic, stops the simulation with ``$fatal``.
   * - ``set_seed(seed)``
     - Restarts the noise and jitter sequences and draws new slicer offsets.
   * - ``set_skew(bit, ps)``
     - DQ skew of one bit at the DRAM, positive is later, within one UI either way.
   * - ``set_strobe_offset(ps)``
     - Added to every bit's strobe path.
   * - ``set_divider_start(high)``
     - Power-up state of every div4 (and wclk).

The function ``ctle_out(bit)`` returns the noiseless CTLE output of a bit at the current time, and ``edges_lost``
counts the strobe edges that a dead bias swallowed.

Parameter file
--------------

The file is plain text. Its first line names the generator and the run, and every other line holds a name, a count
and that many numbers. The model needs the names below and ignores the rest, which are kept for the record.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Name
     - Unit
     - Source
   * - step_dq_rise, step_dq_fall
     - V
     - CTLE output after one DQ transition, on a 5 ps grid from the launch (data deck)
   * - step_below_*, step_above_*
     - V
     - The same for a transition of each neighbour (data deck)
   * - out_low_v
     - V
     - CTLE output with every line low and VREF at code 32 (data deck)
   * - vref_v, vref_gain, vref_tau_ns
     - V, V/V, ns
     - VREF at every code, the CTLE's gain from VREF, the filter's time constant (vref deck)
   * - noise_mv
     - mV rms
     - ``.noise`` at the CTLE output, 1 MHz to 20 GHz (noise deck)
   * - gate_rise_ps, gate_fall_ps
     - ps
     - DQS launch to the squarer's output (strobe deck)
   * - strobe_rise_ps, strobe_fall_ps
     - ps
     - DQS launch to clk and to clkb at codes 0 and 0 (strobe deck)
   * - dqs_rise_ps, dqs_fall_ps, deskew_rise_ps, deskew_fall_ps
     - ps
     - Delay of each line at every code relative to code 0, both edges (lines deck)
   * - wclk_ps
     - ps
     - Rising clk to rising wclk (strobe deck)
   * - bias_settle_ns
     - ns
     - Settling of the bias block's outputs after bias_en, within 0.1% of vdd (bias deck)
   * - offset_sigma_mv, jitter_ps
     - mV, ps rms
     - Stated assumptions, not measured (see below)

``tests/cases/model_tt.params`` and ``tests/cases/model_ff.params`` are such files from runs at tt and ff, and
``tests/cases/model_closed.params`` is the tt file with its DQ step responses spread over eight UIs, a channel that
no VREF code can open (rx_train raises its closed-channel flag on it).

Characterisation
----------------

``model/characterise.py`` writes its decks into the run folder and runs them one after another, each in a single
ngspice process, through the header and netlist that signoff hands over. Every deck that uses the delay lines starts
its bias block from node voltages settled in one long run of the bias block alone (``.ic`` through ``.param``
values), and saves only the vectors that are read.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Deck
     - What it runs
   * - driver
     - The DRAM driver's own calibration bench, for the codes of the far end.
   * - bias
     - rx_bias alone for 2 us with ref_clk, switched on 10 ns in. Its last node voltages start the other decks.
   * - data
     - The lane without its strobe path: DQ through the driver and the coupled channel, both neighbours (VDDQ
       behind 40 ohm), termination, VREF ladder with the lane's load on it, and the DQ front with its slicers
       clocked at 800 MHz from CMOS buffers. One transition a window of four strobe periods, after a quiet window
       that gives the ripple of the clocked slicers, which is taken out.
   * - strobe
     - The whole lane at codes 0 and 0 with DQ idle and eight strobe periods. The first four edges after the
       idle strobe come late through the channel's tail and are left out of the figures.
   * - lines
     - The lane's strobe path from the squarer's output on (gate, DQS line with the seven dummy deskew loads,
       deskew), driven by a CMOS buffer, with both codes stepped together slot by slot.
   * - vref
     - The ladder at every code, the CTLE's output at codes 28 and 36 with DQ at the VREF of code 32, and a step
       from code 0 to 63.
   * - noise
     - ``.noise`` of the whole lane at its operating point with DQ low, Sparse solver.

The lines deck measures every binary pattern at the lowest and the highest thermometer segment and every segment,
and the table at the other codes takes each binary pattern's share as moving in a straight line between the two.
Extra codes check that rule, and the largest miss is printed as ``table_miss_ps``. Measuring all 96 codes would take
about four times as long. Code 0 is measured again at the end of the run, and the difference is printed as
``line_repeat_ps``. Most of both figures is the lines' memory of earlier codes: with both codes held at 0 for
130 ns the same deck moved by 0.2 ps (DQS line) and 0.6 ps (deskew) at tt, so the settled bias start holds, while
stepping through the codes and back to 0 moved it by 8.8 ps and 7.8 ps (scratch runs at tt).

Stated assumptions
~~~~~~~~~~~~~~~~~~

- The slicer offset sigma is the specification's limit of 7 mV, not a mismatch run.
- The random jitter is 3 ps rms, the plan's timing budget. The characterisation does not measure jitter.
- ``.noise`` covers the driver, channel, termination, VREF ladder and CTLE. The slicers' own noise is not in it.
- The first strobe edges after an idle strobe are not modelled. The strobe deck shows how far they differ
  (``first_rise_ps`` and ``first_fall_ps`` in the parameter file against the settled figures).

Budget
------

``model/budget.py`` builds a statistical eye from the same step responses. It takes one linear pulse from the mean
of the rising and negated falling steps, finds the distribution of the inter-symbol and crosstalk terms with every
other bit and both neighbours random, adds the noise as a Gaussian and puts the threshold in the middle of the eye at
its best phase. The part of the two slicers' offsets that VREF can't train out is taken as three sigma of their
difference, half to each side. In time, the error rate is averaged over slicer A and slicer B each off the centre
by half the duty-cycle error of the path at the trained codes, and convolved with the Gaussian jitter. The opening
at 1e-12, less half the largest DQS step and half the largest deskew step on each side, is the margin
(``margin_ui``). It is an estimate, and the bench prints the noise, jitter, offset, duty-cycle error and
quantisation that it assumed.

Benches
-------

``model/corner.py`` runs both benches at one corner.

As ``model`` it characterises the blocks, writes ``params.txt``, trains eight bits on the model with skews spread
from -100 ps (bit 0) to +100 ps (bit 7), and runs the budget. As ``lane`` it does the same, then runs the corner's
transistor lane with the trained codes of bit 7 and compares it with the model on the same pattern.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - train_word_clocks
     - Logic clock cycles from the start of training to train_done, on the model
   * - margin_ui
     - Timing margin at 1e-12 from the budget, an estimate
   * - errors, bits, bits_missing
     - Lane bits compared against those sent; a bit that never reaches a written group is missing and an error
   * - groups_isolated, groups_seamless
     - Groups written for the isolated burst (3) and for the eight seamless bursts (17)
   * - eye_model_error_pct
     - Model against transistor eye height at the CTLE output, same pattern, same bit centres
   * - clk_offset_ui, model_clk_offset_ui
     - Where the lane's slicer clock and the model's fall against the lane's best sampling phase
   * - lane_strobe_path_ps, model_strobe_path_ps
     - DQS launch to slicer clock over the seamless run, in the lane and in the model
   * - model_errors
     - The model's own bit compare on the lane's pattern and codes
   * - cpu_s_per_bit
     - ngspice CPU seconds of the lane deck over the bits simulated

Results
-------

All figures are from the schematic netlists with estimated wire loads, on 2026-12-20. Training ran on the model with
the logic's sequencer (rx_ctrl) and its training bench.

.. list-table:: Characterisation, training and budget. tt: ``signoff sim signoff/damrx.toml model --corner tt``;
   ss: ``signoff sim signoff/damrx.toml lane --corner ss``; ff: ``signoff sim signoff/damrx.toml model --corner ff``
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Strobe path, DQS launch to clk at codes 0 and 0, ps
     - 2836
     - 3439
     - 2370
   * - Data path, DQ launch to the CTLE output's mid crossing, ps
     - 1240
     - 1392
     - 1142
   * - DQS line range and largest step in the model's table, ps
     - 663, 19.5
     - 928, 36.1
     - 428, 12.1
   * - Deskew range and largest step in the model's table, ps
     - 346, 20.8
     - 462, 29.9
     - 235, 14.2
   * - Worst check code against the table; code 0 again after the sweep, ps
     - 14.6; 17.7
     - 19.5; 20.0
     - 8.8; 11.4
   * - Noise at the CTLE output, mV rms
     - 0.46
     - 0.52
     - 0.40
   * - Bias settling; VREF settling from code 0 to 63, ns
     - 360; 320
     - 410; 420
     - 310; 240
   * - Training: word clocks
     - 13404
     - 9959
     - closed-channel flag after 11972
   * - Training: VREF, DQS, bit 7 deskew and slip codes
     - 15, 15, 3, 6
     - 31, 41, 23, 4
     - none
   * - Margin at 1e-12, an estimate, UI
     - 0.47
     - 0.42
     - not reached
   * - Characterisation CPU, s
     - 543
     - 564
     - not printed

The ss column's tables were taken back to the middle of the run by a straight-line correction that was later
removed (see the failure notes). The margin assumes 3 ps rms of random jitter, the noise in the table, 14.8 mV of
untrained offset (three sigma of the difference of two 7 mV slicers) and the duty-cycle error and quantisation of
the trained codes (5.9 and 20.1 ps at tt). At tt the characterisation's decks took 25 s (driver), 2 s (bias), 88 s
(data), 132 s (strobe), 153 s (lines), 120 s (VREF) and 22 s (noise) of CPU time.

.. list-table:: Transistor lane against the model, ``signoff sim signoff/damrx.toml lane --corner tt`` and ``--corner ss``
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - tt
     - ss
   * - Codes (VREF, DQS, deskew, slip)
     - 16, 14, 4, 6
     - 31, 41, 23, 4
   * - Errors in bits compared; bits missing; groups written (isolated, seamless)
     - 0 in 144; 0; 3 and 17
     - 1 in 144; 0; 3 and 17
   * - Eye height at the CTLE output, lane and model, mV; model against lane
     - 277.6, 287.2; 3.4%
     - 231.1, 223.4; 3.3%
   * - Eye width at the CTLE output, lane, UI
     - 0.81
     - 0.70
   * - Slicer clock against the lane's best phase, lane and model, UI
     - 0.058, 0.044
     - 0.143, 0.104
   * - Strobe path over the seamless run, lane and model, ps
     - 3003.8, 2994.9
     - 4398.1, 4373.8
   * - Model's own errors on the lane's pattern
     - 0
     - 0
   * - Receive energy, pJ/bit
     - 7.80
     - 7.81
   * - Lane deck CPU, s a bit simulated
     - 8.9
     - 7.1

The lane benches took 33 minutes (tt) and about 35 minutes (ss) of wall time on a shared machine. The one error at
ss is bit 3 of the seamless run, sampled by the fourth preamble edge because the trained slip is 4 (see the failure
notes). At ff, rx_train raised the closed-channel flag on the model after 11972 word clocks in both benches, so the lane
bench stopped before the transistor lane and the model bench before the budget. The sequencer as merged later the
same day timed out in its coarse step instead (5301 word clocks, training bench on ``tests/cases/model_ff.params``), although the model reads every bit at VREF code 32 and DQS code 0 for any
strobe offset from -600 to +400 ps (``tests/tb_model_check.sv`` on the ff parameters).

The training trace and the bathtub at tt are ``doc/plots/training_tt.png`` and ``doc/plots/bathtub_tt.png``.
``make dqs-sweep`` (DR8) is written and was not run.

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

The DRAM launches each DQ bit on the UI grid, and the model keeps the last 16 transitions of each bit with their
times, the bit's injected skew already added. A step response spans eight UIs, so older transitions owe nothing.
The CTLE output of bit b at time t is the settled level of its own
line plus what each recent transition still owes to that level, taken from the measured step responses:

.. code-block:: none

   v_ctle(b, t) = v_low + sum over lines l in {b-1, b, b+1}
                            [ level_l * A_l + sum over recent transitions k of l ( s_l,kind(k)(t - t_k) - s_l,kind(k)(inf) ) ]

Here s is one of six step responses measured from the DRAM launch: the bit's own rising and falling step, and the
rising and falling crosstalk of the neighbour below and the neighbour above. A_l is half the difference between the
settled values of the rising and falling steps, so a long run of ones or zeros never drifts. The output is only
evaluated at the instants that a slicer samples, from the stored history, and nothing is scheduled while the lines
are idle.

Icarus spends about a microsecond on every statement, so the sum is written to cost one statement a transition. At
load, each step response is turned into a table of what a transition still owes to its settled value, on a 1 ps
grid, and a sample rounds each transition's age to that grid and adds the entry. Rounding to 1 ps moves a sample
on the steepest edge by well under 1 mV. The table has a lead of 1024 entries that hold the whole swing, for a
transition that the skew places after the sample. The functions are static, because Icarus builds a frame for
every call of an automatic one.

Most of Icarus's time went into looking up the type of a variable, which it does on every read or write of a plain
variable and on every variable array index, and into the system call behind ``$rtoi``. So each bit's sampling,
divider and demultiplexer run in a generate block of their own, every array index on that path is a constant, the
work values are elements of real arrays, and each line's history is kept newest first and read by an unrolled sum
that stops at the first transition older than the step response. The age is rounded by taking off a half and
converting to the nearest integer, which gives the index that truncation gave. The model's printout and trace are
the same as before these changes at tt, ss and ff, and a training takes about half the CPU time (tb_train on
tests/cases/model_tt.params, 2026-12-21: 41.4 against 22.6 s, with about 11 s of it in the logic and the DRAM
model).

The slicer decides on

.. code-block:: none

   v_slicer = v_ctle(b, t) - G_vref * (VREF(code, t) - VREF(32)) + n - offset

where G_vref is the CTLE's gain from its VREF input (measured at DC around code 32), VREF(code, t) follows the
ladder's table through a first-order filter whose time constant was measured after a code step, n is a seeded
Gaussian noise term with the rms that ``.noise`` gave at the CTLE output, and each slicer of each bit has its own
seeded offset. Noise and jitter are drawn from a table of 4096 normal numbers that each seed fills, picked by a
linear congruential step. Slicer A samples on the rising strobe edge and slicer B on the falling one.

Strobe
~~~~~~

A strobe edge launched by the DRAM reaches the preamble gate after the measured delay from the DQS launch to the
squarer's output (one figure for each edge). An undriven strobe reads low. The gate latch takes gate_arm only while
the strobe is low, and strobe_clr closes it at once. Each edge that passes the gate reaches bit b's slicer clock at

.. code-block:: none

   t_clk = t_launch + T_strobe(edge) + T_dqs(code, edge) + T_deskew(code_b, edge) + offset + j

where T_strobe is the whole path from the DQS launch to the slicer clock at codes 0 and 0, T_dqs and T_deskew are
the measured tables relative to code 0, offset is the bench's strobe offset and j is seeded Gaussian jitter. The
sum without j is worked out again whenever a code or the offset changes. The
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
     - Settling of the bias block's outputs after bias_en, with the supply up, within 0.1% of vdd (bias deck)
   * - offset_sigma_mv, jitter_ps
     - mV, ps rms
     - Stated assumptions, not measured (see below)

``tests/cases/model_tt.params``, ``model_ss.params`` and ``model_ff.params`` are such files from runs at each
corner (each names its run in its first line), and
``tests/cases/model_closed.params`` is the tt file with its DQ step responses spread over eight UIs, a channel that
no VREF code can open (rx_train raises its closed-channel flag on it).

Characterisation
----------------

``model/characterise.py`` writes its decks into the run folder and runs them through the header and netlist that
signoff hands over, two single-threaded ngspice processes at a time, so that three corners in CI stay within eight
cores. The VREF, driver and bias decks go first, because the others need the driver's code and the settled bias.
The transient decks use the KLU solver, which takes the same steps as the default one in a third of the factoring
time. Where the strobe deck's operating point doesn't converge by Newton's own iterations, it goes straight to
source stepping, because gmin stepping took five times as long there at ff. Every deck that uses the delay lines starts
its bias block from node voltages settled in one long run of the bias block alone (``.ic`` through ``.param``
values), and saves only the vectors that are read. A deck that places the whole rx_lane passes those settled values
onto the Xlane line as rx_lane's own bias parameters, so that every node starts from one value. A deck that cuts a
smaller subcircuit out of rx_lane keeps only the ``.ic`` entries of what it still holds, and drops any capacitor or
gate load left on a net with no DC path, which would make the operating point singular.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Deck
     - What it runs
   * - driver
     - The DRAM driver's own calibration bench, for the codes of the far end, cut after it prints them.
   * - bias
     - rx_bias alone for 1 us with ref_clk, switched on 10 ns in. Its last node voltages start the other decks.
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
       deskew), driven by a CMOS buffer, with both codes stepped together in slots of three strobe periods. A
       slot times the falling edge of its first period and the rising edge of its second.
   * - vref_levels
     - The ladder alone with the lane's load on it, in one dc sweep over the 64 codes. Nothing draws DC current
       from VREF, so this is the level at every CTLE.
   * - vref
     - The CTLE's output at codes 28 and 36 with DQ at the VREF of code 32, and a step from code 0 to 63 run for 1.2 us.
   * - noise
     - ``.noise`` of the lane without its strobe path at its operating point with DQ low and clk held low,
       Sparse solver.

The lines deck measures every binary pattern at the lowest and the highest thermometer segment and every segment,
and the table at the other codes takes each binary pattern's share as moving in a straight line between the two.
Extra codes check that rule, and the largest miss is printed as ``table_miss_ps``. Measuring all 96 codes would take
about four times as long. Code 0 is measured again at the end of the run, and the difference is printed as
``line_repeat_ps``. Most of both figures is the lines' memory of earlier codes: with both codes held at 0 for
130 ns the same deck moved by 0.2 ps (DQS line) and 0.6 ps (deskew) at tt, so the settled bias start holds, while
stepping through the codes and back to 0 moved it by 8.8 ps and 7.8 ps (scratch runs at tt).

The lane and every read hold their codes, so the delay that matters is the one of a code held long. The deck
can't give that for every code at an affordable cost, because a load unit that was on keeps charge on its plate for
longer than a slot. The tables therefore keep the stepped delays, and what remains shows in two places. The lines
deck prints it as line_repeat_ps and table_miss_ps, and the lane, which holds the trained codes from its start,
prints its strobe path next to the model's at the same codes (lane_strobe_path_ps and model_strobe_path_ps). A
segment seam can come out falling when the memory there is larger than the step across it. Since a line's delay
can't fall with its code, the table is then made monotonic by pooling the codes that fall about their mean, and the
largest move is printed as ``table_pooled_ps``. At ff the fall was 0.6 ps with a 10 ps longest step in the lines
deck and 6.0 ps with 25 ps. The deck now takes 15 ps, which moved no entry of the tables at tt by more than 1.4 ps
against 10 ps (4.1 ps with 20 ps) and saved a quarter of its time.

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
transistor lane with the trained codes of bit 7 and compares it with the model on the same pattern. The pattern is
an isolated BL16 burst and, after an idle gap, seven seamless BL16 bursts, 128 bits in all.

The lane pairs its strobe pulses by count (design review DR17). The pulses sent in each burst and the pulses at the
slicer clock are counted and paired from the end of the burst, where the lines run steadily, so a first pulse
lost after the idle strobe shows as ``pulses_lost`` instead of moving every pair by one tCK. Each write edge is
traced to the last paired clock rise before it and from there to the pulse sent, which must be the 3rd, 7th, 11th
and so on. The strobe path is the median over the steady pulses of the seamless run. The model's clock edges are
paired the same way, and its CTLE output is sampled only at the instants where the eye is measured.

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
     - Groups written for the isolated burst (3) and for the seven seamless bursts (15)
   * - eye_model_error_pct
     - Model against transistor eye height at the CTLE output, same pattern, same bit centres
   * - clk_offset_ui, model_clk_offset_ui
     - Where the lane's slicer clock and the model's fall against the lane's best sampling phase
   * - lane_strobe_path_ps, model_strobe_path_ps
     - DQS launch to slicer clock over the steady pulses of the seamless run, in the lane and in the model
   * - pulses_lost, pulses_extra, write_faults
     - Strobe pulses sent that never reach the lane's slicer clock, pulses there that nothing sent, and write
       edges missing, extra or made by the wrong sent edge (model_pulses_lost and model_write_faults for the
       model)
   * - model_errors
     - The model's own bit compare on the lane's pattern and codes
   * - cpu_s_per_bit
     - ngspice CPU seconds of the lane deck over the bits simulated
   * - characterise_cpu_s, icarus_cpu_s
     - CPU seconds of the characterisation's decks (each also as cpu_DECK_s) and of the Icarus builds and runs
       (cpu_train_s, cpu_model_lane_s and their _build parts)
   * - cpu_budget_s, python_cpu_s, total_cpu_s, wall_s
     - CPU seconds of the budget and of the script itself (which includes the budget), the bench's whole CPU time,
       and its wall time

Results
-------

All figures are from the schematic netlists with estimated wire loads, from lane benches run one after another on
2026-12-20 as ``signoff sim signoff/damrx.toml lane --corner CORNER --out build/signoff/lane_CORNER2`` with the decks
as committed. Training ran on the model with the logic's sequencer (rx_ctrl) and its training bench as merged on
main.

.. list-table:: Characterisation, training and budget
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Strobe path, DQS launch to clk at codes 0 and 0, ps
     - 2693
     - 3175
     - 2336
   * - Data path, DQ launch to the CTLE output's mid crossing, ps
     - 1256
     - 1411
     - 1155
   * - DQS line range and largest step in the model's table, ps
     - 747, 21.0
     - 760, 28.4
     - 728, 17.9
   * - Deskew range and largest step in the model's table, ps
     - 273, 21.4
     - 290, 24.4
     - 264, 17.5
   * - Worst check code against the table; code 0 again after the sweep; largest pooling move, ps
     - 20.5; 15.1; 0.0
     - 22.8; 14.4; 0.0
     - 20.7; 19.0; 0.6
   * - Noise at the CTLE output, mV rms
     - 0.39
     - 0.43
     - 0.35
   * - Bias settling with the supply up; VREF settling from code 0 to 63, ns
     - 370; 350
     - 410; 460
     - 310; 260
   * - Training: word clocks
     - 9763
     - 9763
     - 9681
   * - Training: VREF, DQS, bit 7 deskew and slip codes
     - 31, 10, 23, 6
     - 31, 30, 26, 5
     - 27, 24, 25, 6
   * - Margin at 1e-12, an estimate, UI
     - 0.44
     - 0.38
     - 0.70

These runs trained with the sequencer before its window-edge rule changed. In the CI run on commit f78d980
(2026-12-20) the same benches trained in 11,313, 11,265 and 11,183 word clocks at tt, ss and ff, with codes 31, 8,
26, 6 / 31, 30, 26, 5 / 27, 23, 28, 6. In the CI run on commit be93280 (2026-12-21), after the fine sweep's change, the faster
byte model and the shorter code slots of the lines deck, they trained in 9,945, 10,341 and 10,196 word clocks with
codes 31, 9, 25, 6 / 31, 30, 25, 5 / 27, 23, 27, 6.

.. list-table:: Transistor lane against the model
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Errors in bits compared; bits missing; groups written (isolated, seamless)
     - 0 in 128; 0; 3 and 15
     - 0 in 128; 0; 3 and 15
     - 0 in 128; 0; 3 and 15
   * - Strobe pulses lost; write edges at fault (lane, model)
     - 0, 0 (model 0, 0)
     - 0, 0 (model 0, 0)
     - 0, 0 (model 0, 0)
   * - Eye height at the CTLE output, lane and model, mV; model against lane
     - 266.5, 280.8; 5.4%
     - 210.8, 220.8; 4.8%
     - 273.6, 275.8; 0.8%
   * - Eye width at the CTLE output, lane, UI, as the span of phases where the inner eye is open with the
       threshold free at each phase
     - 0.78
     - 0.69
     - 0.83
   * - Slicer clock against the lane's best phase, lane and model, UI
     - 0.046, 0.019
     - 0.128, 0.098
     - 0.004, -0.021
   * - Strobe path over the steady pulses of the seamless run, lane and model, ps
     - 3010.8, 2994.2
     - 3781.9, 3763.3
     - 2844.3, 2827.7
   * - Model's own errors on the lane's pattern
     - 0
     - 0
     - 0
   * - Receive energy, pJ/bit
     - 9.32
     - 9.36
     - 10.22

At the slicers' 0 V threshold the eye at ss is narrower than 0.6 UI, so the stretch row is missed.

CPU time
--------

The lane bench's model stage runs what the model bench runs, so its CPU time (characterisation, training, budget
and the script) is the model bench's too. The figures were taken while other simulations shared the machine, and
two runs of the same deck or training can differ by 20% or more. The lines deck, for example, took 148 CPU s in the
tt run and 86 s in the ss run, although it takes more steps at ss.

.. list-table:: CPU and wall time of the lane bench
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Characterisation, s (driver, bias, vref, vref_levels, lines, strobe, data, noise)
     - 403 (27, 15, 27, 12, 148, 104, 64, 5)
     - 269 (16, 14, 18, 6, 86, 70, 55, 4)
     - 581 (39, 13, 30, 44, 146, 232, 70, 7)
   * - Training in Icarus, s
     - 47.4
     - 30.2
     - 40.9
   * - Budget and the script itself, s
     - 2.0
     - 1.8
     - 2.1
   * - Model stage (what the model bench runs), CPU minutes
     - 7.5
     - 5.0
     - 10.4
   * - Transistor lane deck, s; s a bit simulated
     - 609; 4.76
     - 585; 4.57
     - 594; 4.64
   * - Model on the lane's pattern in Icarus, s
     - 1.2
     - 2.0
     - 2.1
   * - Whole lane bench, CPU minutes; wall minutes
     - 17.7; 14.7
     - 14.8; 13.0
     - 20.3; 16.2


Every deck that places the whole lane or its front costs about 40 ms a time point, three quarters of it device
evaluation. The lane's 10 ps longest step sets most of its steps, so the transistor lane costs about 5 CPU s a
simulated nanosecond, and its 128 bits take 108 ns with the idle gap, the lead and the tail. Its operating point
needs gmin stepping and costs about 25 s.

Four changes made this round's cut. The transient decks use KLU, which takes the same steps as the default solver
(2401 in the lane's first 20 ns at tt, clock edges within 0.01 ps) with a quarter of its factoring and solving
time. The lines deck takes a 15 ps longest step (22% fewer Newton iterations at tt, tables within 1.4 ps). The 64
VREF levels come from one dc sweep of the ladder alone, in place of 64 operating points of the whole front. The
decks run two at a time, which shortens the wall time only. Before this round the lane bench took 28.7 CPU minutes
at tt and the model bench 9.4 (runs of the same day). Settings that moved the figures or saved nothing (a 15 or
20 ps longest step in the lane, reltol=2e-3, bypass, a 40 ps step in the data deck) are recorded with their figures
in the failure note on the model and lane bench costs.

The lane bench took 13.0 to 16.2 minutes of wall time and 14.8 to 20.3 CPU minutes in those runs. A later run at
tt (``--out build/signoff/lane_tt3``, after the change below) gave every figure of the tt column unchanged on a
quieter machine and took 12.9 CPU minutes and 11.0 minutes of wall time, with 3.8 CPU s a bit in the lane deck,
254 s of characterisation and 30 s of training. So the lane bench meets its budgets at tt and ss when the machine
is not crowded. At ff it took 20.3 CPU minutes, and the operating points cost most of the difference. The strobe
deck's needed gmin
stepping there (232 CPU s against 70 to 104 at the other corners), and so did every code of the ladder's sweep
(44 s against 6 to 12). Since those runs the strobe deck goes to source stepping where Newton's own iterations
fail. At ff that took the deck from 232 to 104 CPU s with the same strobe path to 0.01 ps and the same training
(``signoff sim signoff/damrx.toml model --corner ff``, 2026-12-20), and at tt and ss its operating point needs
neither. The model stage takes 5.0 to 10.4 CPU minutes in the table against the model bench's budget of 4
(characterisation at most 3), and the lines, strobe and data decks alone take 3.5 to 7.5 minutes of it. Run on
their own, the model bench took 5.8 CPU minutes and 3.5 minutes of wall time at tt (313 s of characterisation, 34 s
of training) and 7.0 CPU minutes and 4.4 minutes of wall time at ff (386 s and 31 s), both on 2026-12-20 with
``signoff sim signoff/damrx.toml model --corner CORNER``. The ff run came after the change of the strobe deck.

A later round cut the training and four of the decks (the driver deck now stops after its codes, the bias and
VREF runs are shorter, and the lines deck steps its codes every three strobe periods). The lane bench then gave
the figures below (``signoff sim -j 1 signoff/damrx.toml lane --corner CORNER``, 2026-12-21, one corner at a time
on a shared machine that ran the unchanged strobe and data decks 25% and 28% slower than the CI run on commit
f78d980 at tt and ss, and 9% faster at ff).
Every lane row was met with 0 errors in 128 bits at each corner.

.. list-table:: CPU seconds of the lane bench after the second round
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Characterisation (driver, bias, vref, vref_levels, lines, strobe, data, noise)
     - 317 (4.7, 6.6, 23.5, 12.4, 105, 100, 60.5, 4.1)
     - 294 (3.4, 6.9, 20.1, 10.2, 92.3, 93.1, 64.4, 3.8)
     - 284 (19.8, 5.4, 17.6, 4.9, 75.8, 98.1, 55.0, 7.6)
   * - Training in Icarus
     - 26.1
     - 20.4
     - 19.6
   * - Transistor lane deck; a bit simulated
     - 628; 4.91
     - 719; 5.61
     - 517; 4.04
   * - Whole lane bench; wall time
     - 976; 875
     - 1037; 924
     - 825; 698

The model stage (characterisation, training and the script) took 5.8, 5.3 and 5.1 CPU minutes at tt, ss and ff,
against a budget of 4, and the unchanged strobe and data decks alone took 153 to 161 s of it. Against the CI run
the lane's bit trained to DQS code 9 and deskew code 25 at tt (8 and 26 before), the same codes at ss, and deskew
code 27 at ff (28 before). The lane's strobe path stayed within 0.02 ps at tt and ss and came 8.7 ps shorter at ff,
its eye height at ff went from 276.3 to 273.2 mV, and the margin moved by 0.003 UI at most.

The training trace and the bathtub at tt are ``doc/plots/training_tt.png`` and ``doc/plots/bathtub_tt.png``,
drawn from the lane bench at tt in the CI run on commit be93280 (2026-12-21), which trained in 9,945 word clocks.
``make dqs-sweep`` (DR8) is written and was not run.

Read logic five times the cells the flow can take
=================================================

``yosys -p "read_slang <rtl files>; synth -top rx_ctrl"`` gave 60,409 generic cells with 4,650 flip-flops
(2026-12-20), against about 12,000 cells that the flow of the logic must place and route.

Most of it was in the sequencer. The edge lists were one flat vector with a list for each sweep and bit, and
every read of a list entry for the bit in hand made its own wide shifter over all 672 bits. The arithmetic that
reads the lists (ratio, period, centres and refining) looked at every pair of entries in the same cycle, and the
centring unit and the refining step held multipliers as wide as their sums.

Four attempts so far, each checked with the unit benches and trainings on the byte model:

1. The lists sit in one block a bit, that bit's block is picked out once, and entries are written at fixed places.
   The centres take one pair of edges a cycle, and the multipliers are 10 by 12 and 11 by 12 bits. This gave
   40,384 cells, and one_late and target_6 still passed at seed 1.
2. The centring unit adds or subtracts one period a cycle and multiplies by shift and add (8,979 cells down to
   4,539), and the ratio and period sums take one pair of edges a cycle. This gave 37,217 cells and training took
   11,219 word clocks against 10,043, with the same codes in target_3.
3. Each read FIFO holds eight groups instead of sixteen (1,243 cells down to 846). With the hierarchy kept
   (``read_slang --keep-hierarchy``) the design gave 34,733 cells: the sequencer 16,746, the centring unit
   4,513, the eight FIFOs 6,854, the eight PRBS7 checkers 3,736, the registers 1,036 and the controller 1,486,
   with 4,318 flip-flops in all. The flat flow gives 34,267 cells with 4,247 flip-flops.
4. The PRBS7 checker finds a word's checked bits in closed form and counts its errors with an adder tree (459
   cells down to 353). The flat flow then gives 33,591 cells with 4,247 flip-flops, and spread_reads and
   target_6 train to the same codes.

A trial that dropped the fine sweep at deskew 16 and refined from the coarse centres saved 448 bursts a training
but left one_late with bit 0 at deskew code 31, so the fine sweep stays.

The limit is still missed. What is left in the sequencer is mostly the next-state logic of its 1,920 flip-flops
across 23 states and the per-bit edge detection of the sweeps, which runs for the eight bits at once. Getting
under 12,000 needs the sequencer rebuilt around one shared window unit that serves the bits in turn, with the
edge lists in a small memory.

VREF dc sweep fell back to gmin stepping at ff
==============================================

The VREF bench's dc sweep of the 64 codes needed dynamic gmin stepping at every code at ff, while tt and ss
swept cleanly. The first 8 codes took 88.7 s of the whole deck at ff, so the sweep alone would have cost about
12 minutes a run (scratch deck ``d0s_ff.sp`` in build/scratch/cost, 2026-12-20). Raising itl2 to 200, KLU,
gmin up to 1e-9, rshunt, abstol and vntol all left it the same.

rx_vref alone did it, even with the code held still. Single devices at ff and -40 C narrowed it down. An NMOS
finger of 0.84 um or wider (L=0.15) that is fully on and carries no current never converges, which is the state
of every selected mux switch and of the three NMOS of each selected NAND3. Fingers of 0.42, 0.64 and 0.74 um
converge, and so does a 4 um switch in six fingers. The same devices converge at 25 C.

The decoder NMOS now take their 0.84 um in two fingers. Four micrometres of switch in six fingers measured
260 ohm at tt against 216 ohm in one, and the full-scale settling at tt grew from 1361 to 1380 ns, so the switches
are now 4.8 um in seven fingers (214 ohm with the source at 180 mV). rx_vref then sweeps cleanly at ff on its own.
With these switches the bench reads 1360, 1808 and 1010 ns of full-scale settling at tt, ss and ff against
1361, 1800 and 1008 ns before, and 137, 185 and 99 ns for one step against 137, 184 and 100 ns (``signoff sim
signoff/damrx.toml vref``, 2026-12-20). The dnl at ss went from 1.2e-4 to 8.5e-5 steps, with the levels within 0.01 mV.

The powered byte still sent every code to gmin stepping, so the bench now keeps the byte unpowered during the dc
sweep, since its fronts draw no dc current from vref. Three codes at ff then took 2.7 s against 28.1 s with the
byte powered.

Start from the settled bias off by more than 0.5 ps
===================================================

The check of the settled-bias start against the long run read 0.63 to 0.79 ps in the dqs_delay bench and 0.17 to 1.62 ps in the deskew bench over tt, ss and ff, and 2.76 ps in the dqs_delay bench at ss, -40 C and 1.71 V (``signoff sim signoff/damrx.toml dqs_delay`` and ``deskew`` at each corner, 2026-12-20), against 0.5 ps. A settled long run of 1.19 us instead of 790 ns gave the same 0.64 ps at ss, and five bursts at code 63 from 50 to 250 ns after the start agreed with each other within 0.3 ps, so neither run was still settling. Between repeated runs of the unchanged deskew bench the figure moved from 0.51 to 0.89 ps at ss and from 1.62 to 0.17 ps at ff.

There were two causes. The short run started ref_top, amp_out, vbn_raw and vbn_dly from the long run but left the two capacitor banks to the operating point. The long run is sampled with ref_clk low, when bank_a is passing its charge to ref_top from 7 mV above it (17 mV at ss), and the operating point starts bank_a at ref_top, which loses about 0.05% of a period's charge. In scratch copies of the bench at tt with a 1 ns step bound, the figure was 0.47 ps with the four nodes started (``dqs_t1n.sp`` in build/work/lines) and 0.11 ps with the two banks started as well (``startchk6.sp``). The rest is integration error. At ss, -40 C and 1.71 V a start-check deck with both banks started gave 1.75 ps at the default reltol and 0.37 ps with reltol=1e-4 in both runs, and the long run's falling-edge delay alone moved by 3.3 ps between the two tolerances (``startchk_rt.sp`` in build/work/mem).

Both benches now start the banks from the long run, and time the long run and the check run at reltol=1e-4, which adds about 10 s to a run. rx_lane takes the bank voltages as two more start parameters.

With both fixes the dqs_delay check reads 0.15, 0.04 and 0.01 ps at tt, ss and ff hot and 0.41 ps at ss cold, and the deskew check 0.02 to 0.12 ps at every corner, but the dqs_delay check reads 1.87 ps at ff, where the short run is 1.8 ps slower than the long run on both edges (``signoff sim signoff/damrx.toml dqs_delay --corner ff``, 2026-12-20). That is not the long run still settling, since a long run of 1.49 us gives the same code-63 delay within 0.05 ps (``stff`` in build/work/mem). Nor is it rx_bias, since starting nine more of its nodes from the long run (the amplifier, level shift, divider and core nodes, vbp_dly and vbp_ctle) gave the same 1.9 ps (``stff2``). Some node in the line or its load still moves 50 ns after the start at -40 C and 1.89 V. The same start at ff with the burst at 50, 150 and 250 ns gave 1305.1, 1303.3 and 1303.3 ps on the rising edge against 1303.2 ps in the long run (``stff3``), so the dqs_delay bench now lets ref_clk run for 150 ns before its check run and its sweep. The ff check then reads 0.04 ps (``signoff sim signoff/damrx.toml dqs_delay --corner ff``, 2026-12-20). The other decks that start from the settled bias still wait 50 ns. With the 150 ns lead the check at ss, -40 C and 1.71 V reads 0.73 ps instead of 0.41 ps, so the short run still moves by about 0.3 ps between 50 and 150 ns there, and that case stays open.

Two more attempts went at the ss, -40 C and 1.71 V case. First, the long run's nodes were read at 690 ns instead
of 790 ns, 150 ns before its burst, so that the check run's burst came exactly as long after its start as the long
run's after the read. The check still read 0.728 ps (``signoff sim signoff/damrx.toml dqs_delay --corner ss --at
temp=-40 --at vdd=1.71``, 2026-12-20). Second, a copy of the bench's run deck with only the long and check runs
was run at reltol=3e-5 in both. Its long run held vbn_dly within 0.5 uV from 690 to 840 ns, so the reference is
settled and it is the short run that moves. The check run's vbn_dly was 21 uV below the long run's 10 ns after the
start, 15 uV above at 50 ns and 45 uV above at 150 ns, and the check read 0.325 ps. The drift shrinks with the
tolerance, so we take it for integration error in the switched-capacitor loop rather than a node left unstarted.

The long run and the check run now use reltol=3e-5, and the read stays at 790 ns.

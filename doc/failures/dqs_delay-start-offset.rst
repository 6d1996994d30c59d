Start from the settled bias off by more than 0.5 ps
===================================================

The check of the settled-bias start against the long run reads 0.63 to 0.79 ps in the dqs_delay bench and 0.17 to 1.62 ps in the deskew bench over tt, ss and ff (``signoff sim signoff/damrx.toml dqs_delay`` and ``deskew`` at each corner, 2026-12-20), against 0.5 ps. A settled long run of 1.19 us instead of 790 ns gave the same 0.64 ps at ss, and five bursts at code 63 from 50 to 250 ns after the start agreed with each other within 0.3 ps, so neither the long run nor the short run is still settling. A tighter truncation bound (trtol=1) moved the ss figure to 0.88 ps, and between repeated runs of the unchanged deskew bench the figure moved from 0.51 to 0.89 ps at ss and from 1.62 to 0.17 ps at ff. The difference is therefore mostly the integration history of the two runs, about 0.05% of a 1.5 ns line, and not a state that the four start values miss. It stays open.

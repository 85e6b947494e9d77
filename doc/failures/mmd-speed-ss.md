# mmd: the divider is too slow at ss and does not divide at ss_cold

- Seen: the divider divides by 29 correctly up to 5.0 GHz at tt (5.5 GHz wrong), but at ss only up to 3.5875 GHz (3.8 GHz wrong), with or without the first cell's flop R (mmd bench, schematic, 2026-12-20 03:26-03:46 UTC); at ss_cold it does not divide at 3.5875 GHz at all: the divider buffer's output swings only 0.12-0.97 V (0.12-1.04 V without flop R; mmd_ratio bench, 2026-12-20 03:21-03:26 UTC). The specification's range needs it correct up to 15 % above band 15's top, 4.39-4.40 GHz at ss and ss_cold. ff and ff_hot were not run on the mmd bench.
- Cause: the one-sided, self-biased divider buffer (its swing at ss_cold) and the first cell's flag flops (they glitch at ss above 4.25 GHz); at ss_cold the static second cell also stops near 2.3 GHz of its input.
- Attempt 2, the second pass's divider (commit 8427b23): 5.625 GHz at tt, 4.0 at ss, 3.5875 at ss_cold, 6.0 or more at ff and ff_hot; its blocks start right from the operating point at ss_cold, tt, ff and ff_hot (its mmd_start bench, 2026-12-19 14:33-14:52 UTC), but no operating point is found at ss; not in the loop.
- Attempt 3 (commit f33ba90, not merged and not in this repository: three buffers, a TSPC second cell, resized flag flops, a DC offset on the clock): no faster: at ss_cold the buffer's clock and the static second cell limit it, at ss and 4.25 GHz the first cell's flag flops glitch.
- Fix: open (signoff/pending, mmd_speed_ss): a differential buffer from both tank nodes and a faster first cell.

# mmd: the divider is too slow at ss and does not divide at ss_cold

- Seen: the divider divides by 29 correctly up to 5.0 GHz at tt (5.5 GHz wrong), but at ss only up to 3.5875 GHz (3.8 GHz wrong), with or without the first cell's flop R (mmd bench, schematic, 2026-12-20 03:26-03:46 UTC); at ss_cold it does not divide at 3.5875 GHz at all: the divider buffer's output swings only 0.12-0.97 V (0.12-1.04 V without flop R; mmd_ratio bench, 2026-12-20 03:21-03:26 UTC). The specification's range needs it correct up to 15 % above band 15's top, 4.39-4.40 GHz at ss and ss_cold. ff and ff_hot were not run on the mmd bench.
- Cause: the one-sided, self-biased divider buffer (its swing at ss_cold) and the first cell's flag flops (they glitch at ss above 4.25 GHz); at ss_cold the static second cell also stops near 2.3 GHz of its input.
- Attempt 2, the second pass's divider (commit 8427b23): 5.625 GHz at tt, 4.0 at ss, 3.5875 at ss_cold, 6.0 or more at ff and ff_hot; its blocks start right from the operating point at ss_cold, tt, ff and ff_hot (its mmd_start bench, 2026-12-19 14:33-14:52 UTC), but no operating point is found at ss; not in the loop.
- Attempt 3 (commit f33ba90, not merged and not in this repository: three buffers, a TSPC second cell, resized flag flops, a DC offset on the clock): no faster: at ss_cold the buffer's clock and the static second cell limit it, at ss and 4.25 GHz the first cell's flag flops glitch.
- Attempt 4 (this tree): a differential buffer DC-coupled to both tank nodes (a CML pair, a five-transistor amplifier, two inverters; see the failure note on the divider buffer's second stage), a first cell with larger release and flag paths and its own retiming flop (flop R), and a TSPC second cell in place of the static one (see the failure note on the static second cell). A first form of the buffer (its second stage's tail an NMOS with its gate on vdd) with the former cells already divided right at ss cold up to 4.0 GHz (4.4 wrong; mmd bench, 2026-12-20 17:20-17:23 UTC, 172 s), where nothing divided before. With the whole change (mmd bench, signoff sim, schematic): 5.5 GHz at tt (6.0 wrong, 18:14-18:21 UTC, 387 s), 4.0 GHz at ss (4.4 wrong: 29 came out 31, 17:59-18:03 UTC, 203 s), 4.0 GHz at ss cold (4.4 wrong, 18:07-18:11 UTC, 247 s), 6.0 GHz or more at ff (18:24-18:28 UTC, 205 s) and at ff hot (18:31-18:34 UTC, 199 s). Buffer and divider together draw 2.16 mW at ss, 2.12 at ss cold, 2.71 at tt, 3.35 at ff and 3.48 at ff hot (1.9-2.8 mA) (mmd bench's power_uw, 3.5875 GHz, ratio 28), against 0.56-0.73 mW before. The vco bench at tt with the new buffer (18:03-18:06 UTC, schematic): fmin 3.3047 GHz (3.3026 in CI run CI10), fmax 3.9198 (3.9171), overlap 113.1 % (117.4), Kvco 136-180 MHz/V (140-184), band 8 at 0.606 V for 3.5875 GHz (0.622), tank swing 1.530 Vpp (1.483), both buffers' current 3.02 mA (1.55).
- Left at 4.4 GHz, ss and ss cold (sandbox runs with node probes, schematic, 2026-12-20 17:44-17:50 UTC): the first cell's release after a swallow. M falls one edge after its own, x1 charges through three PMOS in the low half period that follows, and at 4.4 GHz it is still rising at the next edge, so stage 2 evaluates only partly, a rises to 0.8 V and the next toggle is lost (29 comes out 31). Wider stage-1 PMOS and a stronger stage 3 (see the failure note on the flag flop) moved the failure between ratios without removing it. Next: a release that does not pass through stage 1 (the swallow gate in stage 2's stack, as the second pass's cell had it), or a CML first cell on the buffer's differential stage.
- Figures checked on the netlists and benches (2026-12-21, schematic): the mmd bench at ss again gives 4.0 GHz (4.4 wrong: 29 came out 31) and 2.156 mW (06:23-06:26 UTC), at tt 5.5 GHz (6.0 wrong: 30 came out 32) and 2.712 mW (06:28-06:35 UTC), both at 3.5875 GHz and ratio 28. Of that current the buffer takes 1.81 mA at tt and 1.49 mA at ss, the divider 0.45 and 0.40 mA (a copy of the bench's ratio-28 deck with the buffer on a supply of its own, mean over 20-40 ns, 06:40-06:42 UTC); with the supply at 1.26 V instead of 1.20 V at tt the buffer takes 1.96 mA (+8 % for +5 %, 06:52-06:53 UTC): its two tails are rppd resistors. The buffer's last inverter drives cell 0's 15.9 um of clocked gates, as it was sized for; cell 0's fout inverter (3.0 / 1.5 um) was sized for 7.2 um of cell 1's clocked gates, and cell 1 now has 11.0 um.
- Attempt 5: cell 0's fout inverter scaled by 11.0 / 7.2 to 4.6 / 2.3 um (the cell's header gives the size in use). mmd bench: 4.0 GHz at ss (4.4 wrong: 29 came out 30, one lost toggle fewer; 06:28-06:31 UTC, 185 s), 5.5 GHz at tt (6.0 wrong: 29 came out 31; 06:36-06:40 UTC, 239 s); 2.170 mW at ss and 2.731 mW at tt (+0.7 %); mmd_ratio bench at ss: no wrong interval of 26, no runt, out's edge spread 0.057 ps against the tank (06:33-06:37 UTC; 0.072 ps without the change, 06:51-06:55 UTC). Cell 1's clock edge is part of the shortfall at 4.4 GHz, not all of it: the first cell's release (above) is still left.
- Fix: open (signoff/pending, mmd_speed_ss): 4.0 GHz at ss and ss cold against 4.39-4.40 GHz.

# mmd: the output edge moved with the ratio at ss

- Seen: in the closed loop at ss (N = 28.7, 3.5875 GHz, schematic) the divider's output edge came 6.9 ps early, after the LO edge, at every edge that starts a 28-interval (the end of the last 29-interval before it); tt 0.2 ps, ff 0.1 ps. The error follows the fractional residue and pulled the LMS and the loop's own optimum of the DTC gain 3 % off. The ratio bench at ss (mmd_ratio, schematic, 3.5875 GHz, every change between 28, 29 and 30 and the N = 28.7 pattern; 2026-12-20 02:58-03:06 UTC) shows it on the block: every edge that starts a 29-interval (p0 = 1) came 9.5-11.4 ps after those that start 28 or 30 (spread 12.3 ps against the tank's phase, 10.9 ps against fin), so 15 of its 26 intervals missed the bench's 0.02-period interval check, though none had a wrong count.
- Cause: out was set by m0, the first cell's flag, which was both the timed signal and the gate of that cell's swallow logic: m0 drove flop A's AOI21 (in the pull-up in parallel with p0, in the pull-down in series with p0), a load that depends on p0. At ss the flag's edge is slow, because the cell works near its speed limit there, so that load moved the edge by about 10 ps; at tt it moved it by up to 1.9 ps. The p reload's gates, driven from z and out, put a channel charge that changes with the held bit on the timed nodes (0.6 ps at tt).
- Fix: out is now launched by a flop of its own in the first cell (flop R). It has the function of flop M and samples at the same fin edge, and its output drives only the set NMOS. The reload gates are driven from z by two inverters of their own. Ratio bench, schematic, 3.5875 GHz, 2026-12-20 02:58-03:27 UTC: spread against the tank 0.054 ps at tt, 0.49 ps at ss, 0.033 ps at ff, 0.054 ps at ff_hot, with no wrong interval; 0.091 ps at tt, 4.1 GHz. The highest correct input frequency did not change (tt 5.0 GHz, ss 3.5875 GHz; mmd bench, 2026-12-20 03:26-03:46 UTC). At ss_cold the divider does not divide at 3.5875 GHz either before or after the change (the buffer's output swings 0.12-1.04 V before, 0.12-0.97 V after). The 0.41 ps left at ss against fin (29-intervals later) comes from p0 still reaching flop R: the first cell's state a, flop R's data, falls 2.5 ps earlier at 29 two gate delays after the launching edge, while flop R's stage 3 is still switching, and fin's upper half rises 0.1 ps later. Two other orders of flop A's stage-1 pull-up gave 0.29 and 0.46 ps, and a 1.2 um stage-3 stack in flop R gave 0.72 ps (fixed-ratio runs at ss, schematic), so none of them was kept. This is not yet within 0.2 ps at ss. The loop bench's operating point converges with this divider at tt, ss and ff, but the mmd bench's deck started from its own operating point instead of a power-up converges at tt and ff only, not at ss.
- In the closed loop (loop bench with the whole logic, the presets from its own VCO run, commit 83253e4, 2026-12-20, schematic): at tt (signoff sim signoff/rafin.toml loop --corner tt, 03:49-04:14 UTC, stopped in its closed run) it divided right. At ss the transient's operating point fails with flop R: "timestep too small" at the initial time point after singular-matrix warnings at the filter's R3, in the first open-loop run, where the same deck with the cells before flop R starts (the loop bench's own operating point, with ngspice's Sparse solver, converges; the transient's, with KLU and that state as its .nodeset, does not): seen twice, 03:49-03:53 UTC and, in a run folder of the bench's functions outside the tree, 05:15-05:19 UTC. At ff the first run (03:49-04:14 UTC) divided by 16 in all three open-loop runs, but that was the run's own fault, not the divider's: its folder (--out build/signoff/L_ff) had capital letters, ngspice lowercases the d_cosim model's sim_args, so Icarus did not find the logic ("Unable to open input file") and the ratio code p stayed at the bridge's 0; the loop bench does not yet stop on that message (open). Rerun at ff in a lowercase folder (the bench's functions with 0.4 us of settling and a 0.1 us window, outside the tree, 05:15-06:12 UTC, schematic): it divides right and locks (lock_flag 1, set 0.040 us after the steady start; edge error 5.72 ps over that window), and the LMS ends 2.23 % below the DTC run's optimum where the loop's own optimum is 0.15 % below it (with the cells before flop R, run CI7: +1.18 % and +0.12 %). So the tree keeps the cells before flop R (commit 5fe7e64's) until the loop's start at ss converges with it, and the ratio-dependent edge stays open (signoff/pending, mmd_edge_ratio); the ratio bench keeps its N = 28.7 pattern and its 0.2 ps check, which the divider in the tree fails at ss.
- Attempt 3 (this tree): flop R again, now sharing flop M's stage 1 (its data node x2, settled a fin period before the edge and held by its NMOS at the launching edge), with its own stage 2 and 3 and an inverter into the 1 um set NMOS only, the p reload's gates behind two inverters (tp, tn), the new differential buffer and faster cells (see the failure note on the divider's speed at ss). mmd_ratio bench (signoff sim, schematic, 3.5875 GHz, every change between 28, 29 and 30 and the N = 28.7 pattern, no wrong interval and no runt): spread against the tank 0.072 ps at ss (2026-12-20 17:59-18:03 UTC, 221 s), 0.060 ps at ss cold (18:11-18:14, 199 s), 0.030 ps at tt (18:21-18:24, 200 s), 0.020 ps at ff (18:28-18:31, 194 s), 0.027 ps at ff hot (18:34-18:38, 210 s). The loop bench's operating point at ss converges with it (Sparse, dynamic gmin stepping completed; the divider clock at 0 V, the new buffer's defined DC state), and so does its first open-loop run's initial transient point with KLU and those node sets; the divider divides 28, 29, 29, 28, ... there (open_a and open_b both ran, 2026-12-20 18:03-18:12 UTC, schematic).
- In the closed loop at ss (loop bench, signoff sim signoff/rafin.toml loop --corner ss, 2026-12-20 18:03-18:46 UTC, schematic, the whole logic): the loop's own optimum of the DTC gain now sits 0.08 % from the DTC run's (CI run CI10 of 3ab94e1: 3.12 % below it, from the early 28-interval edges), and the LMS from 10 % off ends -1.34 % against it (CI10: -2.75 %); it locks (2.816 ppm, qnc 12.20 ps, lock_flag 1, ref_spur -72.0 dBc), power 5.620 mW (CI10 4.038 mW). step_match reads 20.9 % against at most 20 (CI10 19.9 %; its span now starts at edge 6, 0.048 us, where CI10's started at edge 19): missed by 0.9 points with this divider; not analysed. ngspice 2503 s (closed loop 2143 s, 101.9 points a ns) against 2396 s (2008 s) in CI10: the loop's 341 MOS become 357.
- Fix: out launched by flop R with no p-dependent load on its path; within 0.2 ps at every corner run.

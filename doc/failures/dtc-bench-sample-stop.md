# dtc: four mismatch samples stop with "timestep too small"

- Seen: in the CI run of 95359e4 on a clean clone (2026-12-19 23:07 UTC, schematic), the dtc bench's mismatch samples 2, 8, 10 and 15 at tt stopped in the main run with "Timestep too small ... trouble with node vdtc" (the DTC's supply node, fed through 1 ohm) at 349, 881, 697 and 1025 ns; the other 12 samples and the five corners ran. In the CI run of 3467cb5, before commit 4fa0dbb (the reference 10 ps after each predicted edge, rshunt 1 Tohm), those four samples ran and samples 5 and 6 stopped; after it, samples 5 and 6 and the corners tt and ss_cold were run and passed, the other samples were not run before this CI. The CI decks of samples 2 and 10, rerun unchanged with plain ngspice (2026-12-20 02:54-02:57 UTC), stopped at the same times (349.063 ns, 697.23 ns): the stop is deterministic.
- Where: all four stops lie in a code's period long after its code change (2.5 ns earlier) and its input edge, 71-87 ps after its output edge and 60-75 ps after the reference's 50 % point (codes 85, 218, 172 and 254), 40-55 ps after the end of that period's step window. The window ended WIN_AFTER (30 ps) after the predicted edge, which with the 10 ps lag is where the reference's ramp ends: two breakpoints at one time. From there the step restarted at 0.015-0.023 ps and doubled at every step, to 20-24 ps in the last accepted step. Over that step the arbiter flop's edge catchers rose (sample 2: xsaff.ua from 0.20 to 0.79 V, xsaff.ub from 0.41 to 0.91 V; sample 10: 0.09 to 0.64 V and 0.27 to 0.78 V), and no smaller step converged after it, down to 1e-22 s. It was not a tie: in sample 2 the reference came 10.3-10.8 ps after the output edge in every period, and ub crossed vdd/2 6.3-8.2 ps before ua (codes 46-85). The supply node only carries the report; the DTC's output stage feeds the catchers' input.
- Cause: the step window stopped just before the loads answered the reference edge. The catchers cross vdd/2 57-63 ps after their inputs (ua after the reference, ub after out) and are near vdd about 110 ps after the reference; they rose under whatever step the doubling had reached. In a few periods out of thousands (4 of 16 x 258 here), a 20-24 ps step fell across their rise and Newton failed from there. Which periods fail depends on where the doubling lands, so any change to the step history moves the stop: before 4fa0dbb the window also ended 10 ps after the reference's ramp, and samples 5 and 6 stopped at the same node. The tie given for those in the flop-tie note was not checked on the flop's nodes; the mechanism here fits them too. rshunt was not varied: it stays at 1 Tohm.
- Fix: the main run's window runs on to LOAD_AFTER = 120 ps after the reference's 50 % point (max(edge + 30 ps, reference + 120 ps)), so the catchers rise under the paced 5.6 ps step, and the first run gets a window around its far reference edge too (benches/dtc_tb_inl.py, main_windows and pre_windows, with tests). Check: the CI decks of samples 2 and 10 with only their windows changed ran to the end (2026-12-20 03:02-03:10 UTC). Over the codes that both runs of a deck measured (0-85 and 0-172), the delays agree within 0.014 ps, except code 73 of sample 10 at -0.067 ps. There the input's crossing read 0.064 ps later: the time points fell differently across the input edge after a 27 fs step onto the source's corner. That is the bench's linear interpolation on 5.6 ps steps; node a and out agree within 0.003 ps. The whole bench (commit ac35433, signoff sim signoff/rafin.toml dtc --samples 16 -j 3, 2026-12-20 03:11-04:00 UTC, schematic) ran to the end at the five corners and on all 16 samples. The 17 runs that also ran in the CI of 95359e4 read the same figures within: range 0.013 ps (sample 13; the corners within 0.0011 ps), INL 0.013 ps (samples 13 and 14; the corners within 0.0016 ps), DNL and smallest step 0.026 ps (sample 14, one step), delay of code 0 0.013 ps (sample 13), monotonic unchanged. Samples 2, 8, 10 and 15 now read a range of 576.08, 571.31, 547.07 and 597.42 ps, an INL of 1.472, 1.121, 1.483 and 1.862 ps, and a smallest step of -0.126, +1.236, -0.171 and -1.541 ps: 2, 10 and 15 are not monotonic, as in the CI of 3467cb5. Cost: 4.8 % more Newton iterations at tt (240116 against 229227) and 7.5 % more time points.

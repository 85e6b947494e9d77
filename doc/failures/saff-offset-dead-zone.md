# saff: the flop's zero off the loop's leaves the LMS a dead zone

- Seen: the saff bench put the arbiter flop's zero -6.41 ps (ss_cold) to +0.97 ps (ff_hot) from the point where the PFD and the pump deliver no net charge, with a sigma of 3.38 ps over 16 mismatch samples at tt (schematic, 2026-12-19 14:11-15:10 UTC), while the flop itself resolved 0.014-0.030 ps. In the logic bench (the RTL against the phase-domain plant, model) a flop whose zero sits 6.4 ps before the loop's leaves the LMS 6.50 % above its optimum from a 10 % start at N = 29.25, tt (`test_trim_offset`, the trim held at code 32; 2026-12-20 17:18 UTC).
- Cause: the loop locks where the pump's net charge is zero, so the phase error's mean sits there; a sign-error LMS stops moving once |gain error x residue| is below the detector's offset for every residue, so the gain rests about offset / (Tvco x the largest centred residue) from its optimum. The offset is mostly the PFD's and the pump's own (their zero-charge point), which an edge detector beside them cannot see; no symmetric sizing of the flop removes it.
- Fix: a background trim (the approach of the detector-sharing designs of "Digital Enhancement Techniques for Fractional-N Frequency Synthesizers", section 5.3.2, by other means): rafin_saff takes a 6-bit offset-binary trim (switched MOS capacitors on the edge catchers' timed nodes, sign and magnitude decoded so that code 32 leaves both sides alike; see its header), and rafin_trim (rtl/rafin_lms.sv) counts the sign on the LMS's update ticks and moves the code one step each time the count reaches +-T (T = 4 in the LMS's acquisition gear, 32 in its tracking gear), in the direction that makes the majority sign rarer. Since the loop holds the mean phase error at the pump's zero, the sign's mean is zero only when the flop's zero sits there.
- Runs (schematic; `signoff sim signoff/rafin.toml saff --corner C --out build/runs/saff_C`, 2026-12-20): the step is 0.540 ps a code at tt (17:21-17:28 UTC), 0.679 at ss (17:28-17:37), 0.463 at ff (17:37-17:45), 0.607 at ss_cold (17:45-17:54), 0.498 at ff_hot (17:54-18:02), bent by 0.6-1.6 % between the codes below and above 32; the range +17.3 / -16.7 ps at tt, +19.5 / -18.7 at ss_cold, +16.0 / -15.4 at ff_hot. The offset at code 32 reads -0.84 (tt), -1.83 (ss), +0.30 (ff), -6.37 (ss_cold), +1.01 ps (ff_hot), and over 16 mismatch samples at tt mean -0.88, sigma 4.17 ps (worst -7.28): 3 sigma on the corners asks -18.9 ps at ss_cold and +13.5 ps at ff_hot, inside the range. The logic bench then trims -6.4 ps to code 20 and +4 ps to code 40 (0.16 ps left, under the half step) and the LMS ends 1.10 % and 1.04 % from its optimum (limit: 2 %), against 6.50 % with the trim held (2026-12-20 17:18 UTC, model). The 1 % left in that noiseless plant is the DTC's 2.28 ps quantization at N = 29.25's four residues, which decides the sign once the gain error is small.
- Cost: the 32 off units a side add about 15 ps to each request: clk-q 364 -> 380 ps at tt, power 30.8 -> 33.3 uW; the flop's own zero moved from +0.007 to +0.055 ps off its pins' coincidence at tt (+0.022 -> +0.148 at ss), which the trim takes out with the rest; the flip bracket stays 0.016 ps wide.
- In the transistor loop (`signoff sim signoff/rafin.toml loop --corner tt --out build/runs/loop_tt`, 2026-12-20 18:03-19:00 UTC, schematic, the whole logic with the trim): the trim went 32 -> 29 in the LMS's acquisition gear (the loop's settling signs), back to 31 and 32 in its tracking gear, and ended at 32 (the flop's offset at tt, -0.84 ps, is under two steps; the 1.3 us run is short for T = 32); the LMS ended 121.15 codes from 134.61 (+10 %), -1.00 % against the DTC run's optimum and -0.94 % against the loop's own (122.30); 3374 s of ngspice, 2.20 s a closed-loop nanosecond on a loaded machine (CI10: 1.31-1.45 s).

# model: the fractional spur where the silicon shows it

- Seen: the model bench's frac_spur swept N = 28.4-29.6 in steps of 0.02 and six points within 2^-10 of 29, so the spur's offset from the carrier (frac(N) x 125 MHz) was 2.5 MHz or more, or 122 kHz or less; the closed loop's peak (0.8 MHz at tt, 1.4 MHz at ss, |H| +1.6 and +1.9 dB) was never visited. Its gain came from an LMS event model started at the optimum with the flop's offset at 0, inside any dead zone; the divider's ratio-dependent edge was left out. CI run CI10 (2026-12-20 15:09-16:04 UTC, model on schematic blocks) read -36.13 dBc at tt, -36.03 at ss, -42.33 at ff, -35.82 at ss_cold, -37.41 at ff_hot, ss_cold although its divider does not divide there.
- Cause: the grid was coarse where the in-band spur is largest (method "Fractional spur from the DTC": near-integer N puts the offset inside the bandwidth, where nothing filters it), and the gain was not the one that the LMS reaches from its start with the flop's real zero.
- Fix (benches/model_tb.py, spur_points, spur_grid, divider_at_corner, flop_offset; rafin.model worst_spur with a bound of |H|, carries, divider_edge_errors, lms_run with the flop's trim and the LMS's two gears): 538 N, the 0.02 grid and, about each p/q with q = 1..4 inside the range, the N whose q-th line walks from 20 kHz to 20 MHz (24 points a decade near integer N: neighbours within 1.10x, 1.20x at the lowest offsets where the word grid is 1.9 kHz), each N's word a multiple of 16; the bench prints the spacing against |H| (at tt |H| moves at most 2.2 dB between neighbours, and no geometric middle of two neighbours exceeds both by more than 0.0000 dB: no peak of |H| falls between points). Each N takes the DTC's delays that the bench measured at the corner with the integer code that the logic sets, the divider's edge by carry history from a short run of the mmd ratio bench at the corner (the N = 28.7 pattern, 12 writes), and, at the 4 worst N of a first pass with the LMS's gains at N = 29.25 and of one with the optimum gain, the gain that the event model of the LMS (the register block's reset gears: step 4 for 8192 updates, then 8, the IIR of shift 3) reaches at that N from +30 % and -30 %, with the flop's offset measured at the corner by the saff bench's functions (flip point to 0.125 ps, the PFD-and-pump zero) and the trim of the flop's interface (6 bits, 0.4 ps a code ASSUMED, the sign counted to +-4 in the LMS's acquisition gear and +-32 in its tracking gear). Beside it: the same with the worst of the 16 mismatch samples' INL of CI10 (sample 12, 2.51 ps; its INL less the nominal's put on the corner's curve) and with the offset 3 sigma (3.38 ps) away on either side.
- Seen with it (model bench, schematic, `signoff sim signoff/rafin.toml model --corner C --out build/runs/model_C`, 2026-12-20): see the table in the report of this change's runs below. At tt the LMS with the trim does not converge near integer N: at N = 29.0056 (0.70 MHz, the loop's peak) it ends 42 % below the optimum from -30 % and 41 % above it from +30 %, and frac_spur reads -5.9 dBc. Cause: there the DTC's error pattern lies inside the loop's band, so the loop tracks it and the flop's sign carries little of the gain error; the trim, counting that sign to +-4 in the acquisition gear, moves the flop's zero with the pattern (codes 16 and 44 at the end) and takes away what the LMS needs. Without the trim the LMS stops in the offset's dead zone, -7.1 % (-21.4 dBc); with the trim held through the acquisition gear -8.9 % (-19.4 dBc) at tt and -1.4 % (-32.8 dBc) at ss. The RTL-faithful model of the LMS (rafin.model.LmsRtl in loop_step_dtc, no offset) converges there to -0.3 %, and the LMS logic against the plant (Icarus, offset -0.82 ps, no trim) to -2.4 % from +30 % and -7.1 % from -30 %: the dead zone is the same in both models; the run-away is the trim's.
- Still open: frac_spur is unmet at every corner where the divider divides. What would meet it is named in the pending list: the trim counted only once the LMS has converged (or far more slowly than the residue's pattern near integer N), the flop's offset made small in itself, and the DTC's range trim and straighter curve.

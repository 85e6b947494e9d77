# model: the fractional spur where the silicon shows it

- Seen: the model bench's frac_spur swept N = 28.4-29.6 in steps of 0.02 and six points within 2^-10 of 29, so the spur's offset from the carrier (frac(N) x 125 MHz) was 2.5 MHz or more, or 122 kHz or less; the closed loop's peak (0.8 MHz at tt, 1.4 MHz at ss, |H| +1.6 and +1.9 dB) was never visited. Its gain came from an LMS event model started at the optimum with the flop's offset at 0, inside any dead zone; the divider's ratio-dependent edge was left out. CI run CI10 (2026-12-20 15:09-16:04 UTC, model on schematic blocks) read -36.13 dBc at tt, -36.03 at ss, -42.33 at ff, -35.82 at ss_cold, -37.41 at ff_hot, ss_cold although its divider does not divide there.
- Cause: the grid was coarse where the in-band spur is largest (method "Fractional spur from the DTC": near-integer N puts the offset inside the bandwidth, where nothing filters it), and the gain was not the one that the LMS reaches from its start with the flop's real zero.
- Fix (benches/model_tb.py, spur_points, spur_grid, divider_at_corner, flop_offset; rafin.model worst_spur with a bound of |H|, carries, divider_edge_errors, lms_run with the flop's trim and the LMS's two gears): 538 N, the 0.02 grid and, about each p/q with q = 1..4 inside the range, the N whose q-th line walks from 20 kHz to 20 MHz (24 points a decade near integer N: neighbours within 1.10x, 1.20x at the lowest offsets where the word grid is 1.9 kHz), each N's word a multiple of 16; the bench prints the spacing against |H| (at tt |H| moves at most 2.2 dB between neighbours, and no geometric middle of two neighbours exceeds both by more than 0.0000 dB: no peak of |H| falls between points). Each N takes the DTC's delays that the bench measured at the corner with the integer code that the logic sets, the divider's edge by carry history from a short run of the mmd ratio bench at the corner (the N = 28.7 pattern, 12 writes), and, at the 4 worst N of a first pass with the LMS's gains at N = 29.25 and of one with the optimum gain, the gain that the event model of the LMS (the register block's reset gears: step 4 for 8192 updates, then 8, the IIR of shift 3) reaches at that N from +30 % and -30 %, with the flop's offset measured at the corner by the saff bench's functions (flip point to 0.125 ps, the PFD-and-pump zero) and the trim of the flop's interface (6 bits, 0.4 ps a code ASSUMED, the sign counted to +-4 in the LMS's acquisition gear and +-32 in its tracking gear). Beside it: the same with the worst of the 16 mismatch samples' INL of CI10 (sample 12, 2.51 ps; its INL less the nominal's put on the corner's curve) and with the offset 3 sigma (3.38 ps) away on either side.
- Seen with it (model bench, schematic, `signoff sim signoff/rafin.toml model --corner C --out build/runs/model_C`, commit b288e1c, and 5b816cd at ff_hot: tt and ss 2026-12-20 18:12-18:22 UTC, ff 18:22-18:31, ff_hot and ss_cold 18:33-18:43, two corners at a time on 8 cores; before: CI run CI10):

  | figure | tt | ss | ff | ss_cold | ff_hot |
  | --- | --- | --- | --- | --- | --- |
  | frac_spur_dbc, CI10 | -36.13 | -36.03 | -42.33 | -35.82 | -37.41 |
  | frac_spur_dbc | -5.88 | -22.12 | -6.85 | not measured (no division) | -6.49 |
  | at N (offset) | 29.005569 (0.70 MHz) | 29.009903 (1.24 MHz) | 28.994934 (0.63 MHz) | | 29.007431 (0.93 MHz) |
  | frac_spur_inl_worst_dbc | -6.10 | -37.90 | -6.88 | | -6.46 |
  | frac_spur_3sigma_dbc | -6.79 | -35.32 | -6.72 | | -7.31 |
  | trim held through the acquisition gear | -19.41 | -32.92 | -17.51 | | -14.15 |
  | no trim (dead zone) | -21.36 | -23.04 | -20.48 | | -15.69 |
  | every N with the LMS's gains at N = 29.25 | -34.80 | -33.55 | -40.76 | | -35.87 |
  | every N at the optimum gain | -40.45 | -37.05 | -43.63 | | -36.21 |
  | flop offset (ps) | -0.82 | -1.91 | +0.34 | -6.37 | +1.02 |
  | divider edge spread, N = 28.7 pattern (ps) | 1.22 | 11.54 | 0.40 | does not divide | 0.39 |

- Still open: frac_spur is unmet at every corner where the divider divides. What would meet it is named in the pending list: the trim counted only once the LMS has converged (or far more slowly than the residue's pattern near integer N), the flop's offset made small in itself, and the DTC's range trim and straighter curve.
- Closed (2026-12-21): frac_spur met at every corner with the first-difference LMS (failure note on the trim rule and frac_spur); beside it, the worst mismatch sample's INL reads -33.8 dBc at tt and -34.8 at ff (the sample's back-step at the carry into bit 7, where the mid code C0 sits: signoff/pending, dtc_monotonic_mismatch).

# model: no count rule of the flop's trim meets frac_spur near integer N

- Seen: with the flop's background trim in the model's LMS (the logic's rule: the sign counted to +-T, T = 2^2 in the LMS's acquisition gear and 2^5 after), frac_spur reads about -7 dBc at tt, ss and ff at the worst N near integer N (28.995819 at tt and ss, 29.004593 at ff: the spur on the closed loop's peak), the LMS's gain some 36 % off its optimum there; the same LMS at N = 29.25 ends 1.26 % (tt), 1.23 % (ss), 0.54 % (ff) from its optimum, and at N = 28.7 0.13-0.52 % for every rule below. Model bench with the per-gear hold (`RAFIN_TRIM_SHIFTS=none,7 signoff sim signoff/rafin.toml model --corner C`, a copy of this tree at b58af9c with the DTC noise deck's flop wired at code 32, 2026-12-20 19:12-19:39 UTC, model on schematic blocks), every other rule replayed on each run's own inputs by the same LMS and spur functions (seed 2; the replay matches the bench within 0.01 dB).

  | rule (T's exponent: acquisition, tracking) | tt | ss | ff | with the offset 3 sigma away, tt / ss / ff |
  | --- | --- | --- | --- | --- |
  | (2, 5), the logic's reset | -6.95 (+36.1 %) | -7.03 (+36.2 %) | -6.86 (+36.9 %) | -6.5 / -6.5 / -6.8 |
  | (0, 0), the best pair of counts | -8.67 (+29.5 %) | -9.64 (+26.8 %) | -8.36 (+31.0 %) | -11.7 / -13.3 / -9.6 |
  | (7, 7) | -8.32 | -8.90 | -7.53 | -4.7 / -4.1 / -5.6 |
  | held in acquisition, 2^7 after (not a register setting) | -15.36 (+13.6 %) | -15.85 (+13.1 %) | -17.54 (+10.6 %) | -3.5 / -2.3 / -4.7 |
  | hold bit set (no trim) | -16.94 (+11.3 %) | -16.80 (+11.7 %) | -21.00 (+7.1 %) | -3.2 / -2.0 / -4.5; the LMS at 29.25 then 11.5 / 12.5 / 9.6 % off with the 3-sigma offset |
  | trim counted in integer mode (residue 0), then held (a sequencer change, not built) | -38.15 / -31.73 (the two codes of its +-1 limit cycle) | -36.51 / -33.71 | -21.00 / -21.62 | tt -36.0 / -37.8, ss -36.7 / -36.2 |

  (0, 7), (5, 7), (3, 6) and (7, 3) read -8.37, -6.93, -6.22 and -8.15 dBc at tt.
- Cause: near integer N the loop tracks the DTC's residual sawtooth, and a large gain error skews the phase error's distribution: its mean sits at the pump's zero (the loop's integrator holds it there) but its median does not, and a sign-mean trim puts the flop's zero at the median. Any count taken while the LMS is still far off drags the trim to a stable wrong state (even at T = 2^7: codes 20 and 42, the gain 35 % off); holding the trim leaves the offset's dead zone, which the tracking step (2^-8 codes) does not leave within 150 us. With the residue at 0 (integer mode) the sign carries no gain error and the trim lands within one code of balance. At ff even a perfect zero leaves the LMS near integer N at -26.4 dBc at best (the flop's zero swept from -0.4 to +1.0 ps): there the LMS itself is the limit.
- Fix: open (signoff/pending, frac_spur). The logic keeps the count rule (2, 5): no reset value meets the row, and (2, 5) keeps the LMS at N = 29.25 and 28.7 within 1.3 % with a 3-sigma offset where the hold bit does not. What would meet it: the trim counted in integer mode before the LMS starts and then held (a sequencer change; tt and ss then meet -35 in the model), and, for ff, the LMS near integer N (its tracking step or its run length).
- Closed (2026-12-21): the cause was the LMS's regressor, not the trim's rule (failure note on the regressor near integer N). With the residue's first difference, the acquisition step of mu = 2 codes and the trim as built, the model bench read frac_spur -40.85 (tt), -36.93 (ss), -43.45 (ff), -37.49 (ss_cold), -36.11 dBc (ff_hot) against at most -35 (2026-12-21 07:57-08:14 UTC, model on schematic blocks).

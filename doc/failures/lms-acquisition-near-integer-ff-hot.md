# LMS: mu = 1 code in acquisition is too slow near integer N at the fast corners

- Seen: with the first-difference regressor and the acquisition step at mu = 1 code (field 0) for 8192 updates, the model bench at ff_hot read frac_spur -21.16 dBc at N = 29.004593, the LMS's gain +6.9 % off its optimum there (model bench, 2026-12-21 07:41-07:47 UTC, model on schematic blocks), where tt read -40.89 dBc. The event model (rafin.model.lms_run) on the same corner's DTC from +30 % and -30 % ended +6.9 % and -6.8 % after 300 us, and the same with a straight DTC (+6.9 %, -6.8 %): not the INL.
- Cause: near integer N the first difference is alpha - 1 once a residue period and alpha on every other tick, so the gain moves about mu a period (217 ticks at N = 29.0046): some 38 codes in the 8192 acquisition updates, short of the 57 codes of a 30 % start at ff_hot's 190 codes a period; the tracking step (1/16 code) then takes milliseconds. At tt (119 codes, 36 to go) the acquisition just finished.
- Fix: the acquisition step at reset is field 15 (mu = 2 codes; rafin_regs). The event model (an ideal DTC of 3.35, 2.28 and 1.45 ps, the flop 2 ps and -10 ps off with its trim, 150 us from +-30 %) then ended within 1.28 % at N = 28.4, 28.5001, 28.7, 28.9958, 29.0046, 29.0056, 29.25, 29.5 and 29.6; the model bench read frac_spur -36.11 dBc at ff_hot (2026-12-21 07:57-08:14 UTC). The logic bench's trim test with the -6.4 ps flop then ended 0.92 % off (0.02 % with mu = 1), and its bound is 1.5 % both ways.

# The model's LMS was not the logic's rule; with the logic's rule and the LMS run at every near-integer N, frac_spur at ff_hot reads -33.09 dBc

- Seen: rafin.model.lms_run, which sets every gain of the model bench's frac_spur and lms_event figures, differed from rafin_lms in four ways: a tick's update reached the code set at the same tick (in the logic the code of the next edge takes the gain from before the tick, and through the smoother the update reaches a code two ticks later); the whole gain was rounded to the nearest even multiple of 2^-16 code, where the logic rounds only the update, half up; the gain was not clamped; and r[-1] was r[0], where the logic's res_prev is 0 after reset. The trim's gear also came from a tick count of its own, where rafin_trim takes the LMS's gear.
- Cause: the event model was written from the LMS's equations before the logic fixed its pipeline and its integers, and it was never compared with a trace of the logic. (rafin.model.LmsRtl is exact, but it has no smoother and the bench did not use it.)
- Fix: lms_run now computes as rafin_accum, rafin_lms (with its Q8.23 smoother) and rafin_trim do, in their integers and in the logic's tick order. tests/test_model.py runs the three modules in Icarus on lms_run's own signs (four cases of 3000 ticks each: both gears, smoothers of shift 3, 1 and 0, the floor and ceiling clamps, exact halves in both gears). At every tick the gain, the smoothed gain, the code and the trim code are equal, and lms_run's edges are those of LoopSim with the logic's codes. lms_run takes 0.05 s for a run of 37500 ticks, against 0.10 s before (one after the other on the same host, 2026-12-22 01:33 UTC). At N = 29.25 lms_event_error_pct reads 0.140 % at tt (0.115 % before). Runs: model bench, model on schematic blocks, tt 2026-12-22 01:31-01:34 UTC (before) and 01:38-01:42 UTC (after).

- Seen: frac_spur ran the LMS only at the four worst N of each first pass, and the first pass set every N's gain from the LMS's converged ratio at N = 29.25. The model bench now also runs the LMS at every one of the sweep's 96 N within 2 MHz of 29, all of them NEAR channels (calibration for 16384 updates at 1/8 from the integer, then the scaled gain in the tracking gear for 2 x 150 us, as in the design note on the LMS's calibration channel; the loop restarts at rest at the switch). With that, frac_spur at ff_hot reads -33.09 dBc at N = 29.000153 (+19.1 kHz), with the gain -1.864 % from Tvco / LSB; the limit is -35 dBc, and CI14 read -36.1. ff reads -42.17 dBc at the same N (-0.726 %), where CI14 read -43.5. tt, ss and ss_cold did not move (-40.89, -36.97, -37.49 dBc; none of them at a near-integer N). Runs: model bench, model on schematic blocks, 2026-12-22: tt and ss 01:38-01:42, ff and ss_cold 01:45-01:50, ff_hot 01:50-01:54 UTC.
- Cause: the calibration on the + side, at f_cal = 2^17 (N_cal = 29.125). A replay on the ff_hot run's parameters gives the following. Its LMS (from +-30 %, the measured flop offset, its trim, noise) ends at -1.97 % of Tvco / LSB on ff_hot's measured DTC, and at +0.12 % on a straight DTC of the same LSB. At 1/8 the regressor is +1/8 on seven ticks and -7/8 at the wrap, so most of the sign's weight falls on the wrap's edge: residue 0, code C0 - K/2 = 33 at ff_hot. ff_hot's DTC curve bows there: its INL about the line through C0 with the fit's LSB is -2.80 ps at code 33, -1.53 ps at 56 and -1.40 ps at 199, and the LMS learns the chord to that code. The scaled gain carries the error to the target. At 19 kHz the tracking gear (1/16 code) moves the gain by about mu (1 - alpha) per residue period (52 us), some 0.2 % in 300 us. The spur at 29.000153 against the gain: -38.07 dBc at Tvco / LSB, -36.04 at -1 %, -34.31 at -1.5 %, -32.65 at -2 %. The - side (f_cal = 7 x 2^17, N_cal = 28.875) has its wrap at the top code and ends at +0.34 % at ff_hot. At ff the + side's calibration ends at -0.81 % (on a straight DTC, +0.23 %). Without any calibration (the LMS from +-30 % at the target itself, 300 us) the gain stays +28.8 % off at 29.000153 (-10.75 dBc), as that design note says.
- Fix: open. The rule is the logic's as well as the model's, so it is not changed here. A replay that calibrated the + side's channels below the integer as well (at 28.875, the gain scaled by D = 7 x 2^17 - 2^20 - f) read gains of +0.15 / +0.19 % and -37.93 dBc at 29.000153 at ff_hot. The worst of five + side points there was -36.52 dBc at 29.008008, where the optimum gain itself gives -36.55.

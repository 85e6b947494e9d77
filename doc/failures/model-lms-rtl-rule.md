# The model's LMS was not the logic's rule; with the logic's rule and the LMS run at every near-integer N, frac_spur at ff_hot reads -33.39 dBc

- Seen: rafin.model.lms_run, which sets every gain of the model bench's frac_spur and lms_event figures, differed from rafin_lms in four ways: a tick's update reached the code set at the same tick (in the logic the code of the next edge takes the gain from before the tick, and through the smoother the update reaches a code two ticks later); the whole gain was rounded to the nearest even multiple of 2^-16 code, where the logic rounds only the update, half up; the gain was not clamped; and r[-1] was r[0], where the logic's res_prev is 0 after reset. The trim's gear also came from a tick count of its own, where rafin_trim takes the LMS's gear.
- Cause: the event model was written from the LMS's equations before the logic fixed its pipeline and its integers, and it was never compared with a trace of the logic. (rafin.model.LmsRtl is exact, but it has no smoother and the bench did not use it.)
- Fix: lms_run now computes as rafin_accum, rafin_lms (with its Q8.23 smoother) and rafin_trim do, in their integers and in the logic's tick order. tests/test_model.py runs the three modules in Icarus on lms_run's own signs (four cases of 3000 ticks each: both gears, smoothers of shift 3, 1 and 0, the floor and ceiling clamps, exact halves in both gears). At every tick the gain, the smoothed gain, the code and the trim code are equal, and lms_run's edges are those of LoopSim with the logic's codes. lms_run takes 0.05 s for a run of 37500 ticks, against 0.10 s before (one after the other on the same host, 2026-12-22 01:33 UTC). At N = 29.25 lms_event_error_pct reads 0.140 % at tt, against 0.115 % before (model bench, model on schematic blocks, tt 2026-12-22 01:31-01:34 UTC before, 02:02-02:06 UTC after).

- Seen: frac_spur ran the LMS only at the four worst N of each first pass, and the first pass set every N's gain from the LMS's converged ratio at N = 29.25. The bench now also runs the LMS at every one of the sweep's 96 N within 2 MHz of 29. All 96 are NEAR channels, so each follows the calibration rule of the design note on the LMS's calibration channel, in the logic's ticks: N's word at the first tick, 16384 updates at 1/8 from the integer, the LMS and the trim held 24 ticks, the last of them loading the scaled gain, then 2 x 150 us at N in the tracking gear. The loop restarts at rest at the switch. With that, frac_spur at ff_hot reads -33.39 dBc at N = 29.000153 (+19.1 kHz), with the gain -1.772 % from Tvco / LSB. The limit is -35 dBc, and CI14 read -36.1. ff reads -42.65 dBc at 29.003448 (+0.281 %), where CI14 read -43.5. tt, ss and ss_cold did not move: -40.89, -36.97 and -37.49 dBc, none of them at a near-integer N. Runs: model bench, model on schematic blocks, 2026-12-22: tt and ss 02:02-02:06, ff and ss_cold 02:06-02:11, ff_hot 02:11-02:15 UTC.
- Cause (ff_hot): the calibration on the + side, at f_cal = 2^17 (N_cal = 29.125). A replay on the ff_hot run's parameters gives the following. Its LMS (from +-30 %, the measured flop offset, its trim, noise) ends at -1.97 % of Tvco / LSB on ff_hot's measured DTC, and at +0.12 % on a straight DTC of the same LSB. At 1/8 the regressor is +1/8 on seven ticks and -7/8 at the wrap, so most of the sign's weight falls on the edge of the wrap's residue. That residue is near 0, at code C0 - K/2 = 33 at ff_hot, where ff_hot's DTC curve bows: its INL about the line through C0 with the fit's LSB is -2.80 ps at code 33, -1.53 ps at 56 and -1.40 ps at 199. So the LMS learns the chord to that code. The scaled gain carries the error to the target. At 19 kHz the tracking gear (1/16 code) moves the gain by about mu (1 - alpha) per residue period (52 us), some 0.2 % in 300 us. The spur at 29.000153 against the gain: -38.07 dBc at Tvco / LSB, -36.04 at -1 %, -34.31 at -1.5 %, -32.65 at -2 %. Without any calibration (the LMS from +-30 % at the target itself, 300 us) the gain stays +28.8 % off there (-10.75 dBc), as that design note says.
- The calibration's 8 residues sit wherever the accumulator stands when the LMS starts. That phase depends on how long the start-up took. The model starts the accumulator at 0. On the ff_hot run's parameters, K_c over eight phases (0 to 7/64) ranges from -1.05 to -1.97 % at 29.125 and from +0.42 to +1.57 % at 28.875. At tt the ranges are -0.59 to +0.38 % and -0.25 to +1.02 %. So frac_spur at ff_hot near the integer lies between about -36.0 and -32.7 dBc by that phase alone.
- Fix: open. The rule is the logic's as well as the model's, so it is not changed here. A replay that calibrated the + side's channels below the integer as well (at 28.875, the gain scaled by D = 7 x 2^17 - 2^20 - f, the same ticks) read gains of +0.61 / +0.43 % and -37.03 dBc at 29.000153 at ff_hot. The worst of five + side points there was -36.40 dBc at 29.008008, where the optimum gain itself gives -36.55. A calibration word whose residues move through every code (or the two sides averaged) would make K_c independent of the start phase; none was tried.

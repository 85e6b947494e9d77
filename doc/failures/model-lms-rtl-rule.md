# The model's LMS was not the logic's rule; with the logic's rule and the LMS run at every near-integer N, frac_spur at ff_hot reads -34.87 dBc

- Seen: rafin.model.lms_run, which sets every gain of the model bench's frac_spur and lms_event figures, differed from rafin_lms in four ways: a tick's update reached the code set at the same tick (in the logic the code of the next edge takes the gain from before the tick, and through the smoother the update reaches a code two ticks later); the whole gain was rounded to the nearest even multiple of 2^-16 code, where the logic rounds only the update, half up; the gain was not clamped; and r[-1] was r[0], where the logic's res_prev is 0 after reset. The trim's gear also came from a tick count of its own, where rafin_trim takes the LMS's gear.
- Cause: the event model was written from the LMS's equations before the logic fixed its pipeline and its integers, and it was never compared with a trace of the logic. (rafin.model.LmsRtl is exact, but it has no smoother and the bench did not use it.)
- Fix: lms_run now computes as rafin_accum, rafin_lms (with its Q8.23 smoother) and rafin_trim do, in their integers and in the logic's tick order. tests/test_model.py runs the three modules in Icarus on lms_run's own signs (four cases of 3000 ticks each: both gears, smoothers of shift 3, 1 and 0, the floor and ceiling clamps, exact halves in both gears). At every tick the gain, the smoothed gain, the code and the trim code are equal, and lms_run's edges are those of LoopSim with the logic's codes. lms_run takes 0.05 s for a run of 37500 ticks, against 0.10 s before (one after the other on the same host, 2026-12-22 01:33 UTC). At N = 29.25 lms_event_error_pct reads 0.140 % at tt, against 0.115 % before (model bench, model on schematic blocks, tt 2026-12-22 01:31-01:34 UTC before, 02:02-02:06 UTC after).

- Seen: frac_spur ran the LMS only at the four worst N of each first pass, and the first pass set every N's gain from the LMS's converged ratio at N = 29.25. The bench now also runs the LMS at every one of the sweep's 96 N within 2 MHz of 29. All 96 are NEAR channels, so each follows the logic's calibration channel (rafin_cal), in the logic's ticks: N's word at the first tick, 16384 updates at the calibration word, the LMS and the trim held 24 ticks, the last of them loading the scaled gain, then 2 x 150 us at N in the tracking gear. The loop restarts at rest at the switch. With the calibration 1/8 from the integer on the channel's own side (the first rule), frac_spur at ff_hot read -33.39 dBc at N = 29.000153 (+19.1 kHz), with the gain -1.772 % from Tvco / LSB. The limit is -35 dBc, and CI14 read -36.1 (model bench, model on schematic blocks, ff_hot 2026-12-22 02:11-02:15 UTC).
- Cause: the calibration at f_cal = 2^17 (N_cal = 29.125). A replay on the ff_hot run's parameters gives the following. Its LMS (from +-30 %, the measured flop offset, its trim, noise) ends at -1.97 % of Tvco / LSB on ff_hot's measured DTC, and at +0.12 % on a straight DTC of the same LSB. At 1/8 the regressor is +1/8 on seven ticks and -7/8 at the wrap, so most of the sign's weight falls on the edge of the wrap's residue. That residue is near 0, at code C0 - K/2 = 33 at ff_hot, where ff_hot's DTC curve bows: its INL about the line through C0 with the fit's LSB is -2.80 ps at code 33, -1.53 ps at 56 and -1.40 ps at 199. So the LMS learns the chord to that code. The scaled gain carries the error to the target. At 19 kHz the tracking gear (1/16 code) moves the gain by about mu (1 - alpha) per residue period (52 us), some 0.2 % in 300 us. The spur at 29.000153 against the gain: -38.07 dBc at Tvco / LSB, -36.04 at -1 %, -34.31 at -1.5 %, -32.65 at -2 %; +0.5 % gives -37.32 and +1 % gives -35.77. Without any calibration (the LMS from +-30 % at the target itself, 300 us) the gain stays +28.8 % off there (-10.75 dBc), as rafin_cal's header says.
- Fix, in part: the logic's rule now calibrates 1/8 below the integer on both sides (N_cal = M - 1/8, the word 7 x 2^17). For the + side's channels the wrap's edge then sits near residue 7/8, at code C0 + 3K/8, and their gains at ff_hot end at +0.40 to +0.58 % from 20 to 100 kHz. With that rule frac_spur reads -34.87 dBc at ff_hot, at N = 28.999847 (-19.1 kHz), with the gain +1.259 %: still 0.13 dB above the limit. ff reads -41.98 dBc at 29.000214 (CI14 -43.5). tt, ss and ss_cold did not move (-40.89, -36.97, -37.49 dBc, none at a near-integer N). Runs: model bench, model on schematic blocks, 2026-12-22: tt and ss 02:19-02:23, ff and ss_cold 02:23-02:28, ff_hot 02:28-02:33 UTC.
- Cause of what is left: the calibration's 8 residues sit wherever the accumulator stands when the LMS starts, moved by N's own word at the first tick. The model starts the accumulator at 0, so a - side channel's step of f = 2^20 - 160 leaves the calibration's residues 320 / 2^20 below k / 8. The wrap's edge then falls at residue 1 - 320 / 2^20, at the top code C0 + K/2 (222 at ff_hot), not at 7/8. A replay over eight start phases (0 to 7/64 of the 1/8 pattern), on each corner's run parameters, gives the following K_c at 28.875, from Tvco / LSB:
  - ff_hot: +0.42 to +1.57 % (f = 2^20 - 160) and +0.67 to +1.49 % (f = 160);
  - ff: -0.06 to +0.52 % and -0.18 to +0.34 %;
  - tt: -0.25 to +1.02 % and -0.16 to +1.06 %.

  So at ff_hot near the integer the spur lies between about -37.5 and -34 dBc by that phase alone. In the logic, that phase is whatever the start-up left.
- Open: a calibration whose residues move through every code, or one that does not depend on the start phase, was not tried. Neither the rule nor the limit is changed here.
- Since: the LMS's regressor in CAL is the centred residue res - 2^19. frac_spur at ff_hot reads -35.93 dBc at N = 29.005066 (model bench, 2026-12-22 02:58-03:02 UTC). The failure note on the LMS's calibration regressor has the runs.

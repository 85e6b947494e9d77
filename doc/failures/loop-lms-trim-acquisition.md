# loop: the flop's trim, counted in the LMS's acquisition gear, pulls the LMS off

- Seen: in the clean-clone CI run CI11 (commit 7da53fa, 2026-12-20 from 19:57 UTC, schematic, the whole logic co-simulated, N = 28.7) the LMS from 10 % off ended -3.73 % (tt), -1.83 % (ss) and +3.55 % (ff) against the loop's own optimum (dtc_gain_loop_opt 122.46, 83.28, 188.44 codes), where CI10 (3ab94e1, no trim) read -1.10, -2.75 and +2.38 % against the DTC run's optimum. The trim code, logged each tick, went from 32 to 27 at tt within the acquisition gear (4 ticks a step) and then back up to 29 by the run's end, and from 32 to 27 and back to 28-29 at ss; the flop's offset at code 32 is -0.83 ps at tt (model bench, CI11), about 1.5 codes. At tt the gain fell from 134.6 to 116.7 codes within 0.35 us and climbed back at the tracking gear's pace to 117.9 by the end; at ff it went 207.4, 192.3, 196.7, then 195.1 at the end. The same logic with the trim's interface (counted to +-4 in acquisition) had ended -0.94 % at tt in the loop bench with the pump at code 7 (2026-12-20 18:03-19:00 UTC, schematic, before the pump table's reset moved to 5 and 6).
- Cause: while the gain is far off, the phase error's distribution is skewed by the DTC's residual, so the sign's mean is not zero at the pump's zero and the trim, counting every tick, follows the gain error rather than the flop's offset; the LMS then correlates against a shifted zero and overshoots. The model's study of the trim rule (see the failure note on the trim rule and frac_spur) found the same near integer N.
- Fix: open (signoff/pending, lms_loop): hold the trim through the LMS's acquisition gear (the model's study: the LMS at N = 28.7 ends 0.13-0.52 % off for every rule, and the near-integer spur is 8-10 dB better held than counted), or count it in integer mode before the LMS starts; neither is built or run in the loop yet.
- Since (2026-12-21): with the residue's first difference as the regressor and the code centred on C0, the trim as built (counted to 4 and 32) no longer pulls the LMS off: the loop bench read -0.30 % (tt), -2.29 % (ss), -0.73 % (ff) against the loop's own optimum (commit 6b0932b, 07:39-08:25 UTC, schematic); ss stays open in signoff/pending (lms_loop), the gain settled in the window 2.3 % below the loop's own optimum.

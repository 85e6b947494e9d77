# loop: at ss the LMS settles 2.3 % below the loop's own optimum

- Seen: with the first-difference regressor, the code centred on C0 and 40 acquisition updates (mu = 4, then 1/4), the LMS from 10 % off ended -0.30 % (tt), -2.29 % (ss), -0.73 % (ff) against the loop's own optimum (loop bench, commit 6b0932b, 2026-12-21 07:39-08:25 UTC, schematic) and -0.25, -2.27, -0.88 % in CI run CI14 (3fd0944); with 24 acquisition updates +2.12, -1.64, +1.10 % (15b9a0c, 06:27-07:44 UTC). At ss the gain held at 79.6-80.2 codes over the whole window (settled, not slewing) against the loop's own optimum of 81.3-81.7 codes. Earlier attempts: rafin_cosim (CI7) -0.97, -5.95, -1.27 % on the DTC run; rafin_core (CI10) -1.10, -2.75, +2.38 %; the trim counted in acquisition (CI11) -3.73, -1.83, +3.55 %.
- Cause (an estimate, not checked by a run): the run is noiseless and N = 28.7 has ten residues, so the sign-error LMS rests where the sign's correlation with the regressor balances over those ten edges, not where the edge errors' least-squares fit (the loop's own optimum) says; the DTC's truncation at ss's 3.35 ps LSB and the flop's zero (-1.37 ps) decide the sign of the small errors, a dead zone of about LSB / (Tvco / 2) = 2.4 % there (1.6 % at tt, 1.1 % at ff). The step_match model of the same runs (rafin.model.loop_step_dtc, with truncation but no flop offset) ended within 0.3 % of the loop's optimum at ss; a replay with the flop's offset and trim (held or counted in acquisition) moved its end by 0.1-0.3 %, not enough to tell.
- Fix: open (signoff/pending, lms_loop): the DTC's range control, an LSB near 1.5 ps at every corner, shrinks the dead zone to about 1 %.

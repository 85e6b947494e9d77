# loop: the LMS's convergence and the preset's error show in the frequency over the window

- Seen: with the DTC gain started 10 % off its optimum, the loop bench read 9.08 ppm at tt and 15.4 ppm at ff over the last 1 us (schematic, `signoff sim signoff/rafin.toml loop`, 2026-12-19, 13:46-15:43 UTC), where the same bench at tt with the gain started at its optimum read 1.27 ppm. The edge error was met in every run (9.78, 12.44 and 2.89 ps).
- Cause: two terms. (1) The LMS moves about 0.1 code a tick in its acquisition gear (1 code a tick at most, a quarter on average while the gain error dominates the sign), so it is still moving when the window opens 0.4 us after the start: the feedback's mean delay is the gain times the LSB times the residue's mean (0.45), so at tt the gain's 4.7 codes inside the window move it by 4.8 ps, 4.8 ppm over 1 us, and at ff about 8 codes, 5.3 ppm. (2) The open-loop run at the preset read 35 ppm (tt) and 33 ppm (ff) off, against -1.2 ppm in the run with the gain at its optimum: a 12 ns frequency window right after the start-up is that noisy, and that step decays with the filter zero's time constant (R1 C1, about 0.64 us), about a quarter of it still in the window's mean.
- Fix: open (signoff/pending, rafin:spec:lock and lms_loop). The candidates: a faster acquisition gear (a step above 1 code, so the LMS crosses 10 % within some 20 ticks of its start), the LMS started once the starting phase error has settled, and a preset from a longer open-loop window or a second open-loop correction.
- Attempt 2: rafin_lms's step fields now reach mu = 16 codes (fields 12..15 are steps -4..-1), and the loop bench runs mu = 8 codes for 24 updates, then 1/16, the LMS starting some 6 ticks after the reference's steady start (gears chosen with benches/loop_lms_gears.py, a phase-domain model). With rtl/rafin_cosim.sv (schematic, `signoff sim signoff/rafin.toml loop`, commit 854d7fa, 2026-12-19 20:54-22:41 UTC) the gain was within 2 % of the optimum 0.19 us (tt) and 0.14 us (ff) after the steady start and moved 0.34, 0.74 and 0.50 codes inside the window (tt, ss, ff); the loop read 3.66 ppm and 5.04 ps at tt, 1.36 ppm and 8.99 ps at ss, 1.03 ppm and 4.44 ps at ff. With the whole logic (rafin_core_cosim, commit 61ff61c, same times): 2.35 ppm and 6.78 ps at tt, 7.65 ppm and 13.48 ps at ss, 4.78 ppm and 5.14 ps at ff, lock_flag = 1 at all three. The open-loop preset's error is still there (6.4 to 36.4 ppm in these runs) and still shows in the window (ss with the whole logic: the gain flat over the window, 7.65 ppm).

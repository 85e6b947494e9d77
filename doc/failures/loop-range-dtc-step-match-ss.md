# loop: with the DTC's range inputs the LMS met 2 % at ss, but step_match at ss read 114 %

- Seen: a DTC with four range inputs (binary PMOS legs on its timed node, 1 / LSB growing as (10 + r); bits 4-7 as instances of 8 units; 90 MOS), the logic's range calibration and the loop deck's range wiring (commit dc38608, not in this tree), in the loop bench at tt, ss and ff (`signoff sim signoff/rafin.toml loop --corner tt,ss,ff -j 3`, 2026-12-21 13:40-14:49 UTC, schematic). The range picked was 7 / 15 / 1, 184.7 / 189.4 / 185.0 codes a VCO period (170-195 asked; 123 / 86 / 190 at one drive before). The LMS from 10 % off ended +0.63 / -0.15 / -0.24 % from the loop's own optimum (lms_loop met at the three corners; -0.25 / -2.27 / -0.88 % in CI run CI14). lock 4.79 / 0.77 / 5.39 ppm and qnc 13.6 / 12.7 / 12.1 ps were met, but step_match read 18.6 / **114.1** / 7.8 % (CI14: 8.6 / 12.6 / 3.6 %): a row met before, missed.
- Cause (read from the bench's log, not checked by a run): at ss the start error was 9.8 ps against 25.7 (tt) and 31.6 ps (ff), because the 8 edges before the start sat at -36 to -40 ps (tt -26, ff -20) and the start's step is about 50 ps at each corner; step_match is the responses' largest difference as a share of the start error, so the same few ps of model-against-transistors difference read 11 times larger. The model's phase response at ss rose from 3.3 to 8 ps while the transistors' fell from 4.3 to -4.7 ps, with the model's DTC error at the start put at +4.6 ps; the 10 % low gain start (170.4 codes against 189.4) and the range 15 drive make a sawtooth of up to about 14 ps a residue, which the means of 10 edges average.
- Second attempt: the reference moved onto the closed loop's feedback before the start (a run of the closed deck up to 2 ns before the steady start; the median of its edge errors there, -26.7 / -38.2 / -20.3 ps at tt / ss / ff, shifted every reference edge; commit 08ea1c3, `signoff sim signoff/rafin.toml loop --corner tt,ss,ff -j 3`, 2026-12-21 17:47-19:00 UTC, schematic). The start error became 47.4 / 42.8 / 47.2 ps and the rows read worse: step_match 8.7 / 25.4 / 5.4 %, qnc 23.86 / 20.44 / 16.31 ps, lock 9.92 / 7.42 / 10.38 ppm, the LMS +2.44 / -0.11 / -0.05 % from the loop's own optimum. With the whole 50 ps step and no charge before it, the undershoot that returns the filter's charge still sits in the window (at ss the means of 10 edges reach -19.7 ps at 0.4 us and are -12.2 ps at 1.2 us); the edges before the start, which pumped the other way, had cancelled part of it. Reverted (2fc55f4, d13f7b0).
- Replays of step_match (the bench's own function on each run's saved edges, gain log and DTC run, with the model's block figures as the run printed them): with the model's PFD-and-pump gain scaled by 1.2 and 1.4, the second attempt's ss reads 15.2 and 8.0 % (23.7 % unscaled) and CI15's ss, on the DTC with one drive, 7.0 and 9.3 % (11.4 % unscaled), while tt and ff read best unscaled (9.9 and 8.0 %; 14.1 and 11.5 % at 1.4). So at ss the transistor loop settles as if its gain were 20-40 % above the model's, with either DTC. Run and not the cause: the pump's gain from +-40 ps offsets is within 2 % of the +-5 ps figure (model_tb.cp_gain at code 5: ss 149.1 against 151.6 uA, tt 164.5 against 170.1 uA), and the closed run's own Kvco (the LO frequency over 10 ns blocks regressed on vctrl from 70 ns) reads 146.8 MHz/V at ss against the open-loop secant's 146.66 (tt 165.6 against 163.9). Left to check: the filter as measured against the loop's, a delay of the DTC or the divider that depends on the previous edge's timing, and the step bound: at 12 ps in place of 10 the one-drive loop's response fell faster at tt, ss and ff alike (step_match 24.5 / 25.7 / 55.7 %; failure note loop-step-bound-12ps), so the transistors' response is not converged in the step and ss at 10 ps may be the first corner where that shows.
- At an 8 ps step bound (ss alone, 2026-12-21 19:57-21:10 UTC, schematic; failure note loop-step-bound-12ps) the one-drive loop's step_match at ss fell to 6.7 %, but the range-code loop's stayed at 104.5 %: start 9.41 ps, the edges before it 14.1 and then -36.5 to -40.4 ps (the one-drive loop's: -22.7 to -23.6), the transistors' means 3.9 to -3.5 ps over the span against the model's 2.7 to 6.4 ps. The model answers the charge of the edges before the start with a rise that the transistors do not show. A fixed offset of the loop's zero added to the model (its edges' charge taken about c, its response read about c) does not fit both loops: at c = 0, -4 and -8 ps the range-code run reads 105.6, 60.6 and 25.6 %, the one-drive run 4.2, 11.1 and 25.6 %. Left: what the first edge before the start (+14.1 ps, against -22.7 on the one-drive DTC) and the 15 ps more of open-against-closed offset do in the range-code loop.
- Fix: open: the model's loop at ss, then the start as it was (the reference on the open-loop feedback) at tt, ss and ff. Until then the tree keeps the DTC with one drive.
- 2026-12-22, the drawn DTC with its range legs and the logic's range pick in the loop (extracted, the 6 ps bound, the reference's edges jittered): first 24.5 % at ss (08:25-09:20 UTC), from the bench's DTC run at a 4 ns period, which left charge on the DTC at ss and bent the model's delays (failure note loop-dtc-run-low-time); with the run at one code a reference period, CI run CI19 read step_match 13.8 / 13.7 / 12.9 % at tt / ss / ff (ranges 6 / 13 / 0), every loop row met.

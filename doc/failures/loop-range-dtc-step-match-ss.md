# loop: with the DTC's range inputs the LMS met 2 % at ss, but step_match at ss read 114 %

- Seen: a DTC with four range inputs (binary PMOS legs on its timed node, 1 / LSB growing as (10 + r); bits 4-7 as instances of 8 units; 90 MOS), the logic's range calibration and the loop deck's range wiring (commit dc38608, not in this tree), in the loop bench at tt, ss and ff (`signoff sim signoff/rafin.toml loop --corner tt,ss,ff -j 3`, 2026-12-21 13:40-14:49 UTC, schematic). The range picked was 7 / 15 / 1, 184.7 / 189.4 / 185.0 codes a VCO period (170-195 asked; 123 / 86 / 190 at one drive before). The LMS from 10 % off ended +0.63 / -0.15 / -0.24 % from the loop's own optimum (lms_loop met at the three corners; -0.25 / -2.27 / -0.88 % in CI run CI14). lock 4.79 / 0.77 / 5.39 ppm and qnc 13.6 / 12.7 / 12.1 ps were met, but step_match read 18.6 / **114.1** / 7.8 % (CI14: 8.6 / 12.6 / 3.6 %): a row met before, missed.
- Cause (read from the bench's log, not checked by a run): at ss the start error was 9.8 ps against 25.7 (tt) and 31.6 ps (ff), because the 8 edges before the start sat at -36 to -40 ps (tt -26, ff -20) and the start's step is about 50 ps at each corner; step_match is the responses' largest difference as a share of the start error, so the same few ps of model-against-transistors difference read 11 times larger. The model's phase response at ss rose from 3.3 to 8 ps while the transistors' fell from 4.3 to -4.7 ps, with the model's DTC error at the start put at +4.6 ps; the 10 % low gain start (170.4 codes against 189.4) and the range 15 drive make a sawtooth of up to about 14 ps a residue, which the means of 10 edges average.
- Fix: open. The preset's phase at ss (the offset before the start) put back near the other corners', and the model's start DTC error checked against the transistors' at range 15, then the three corners again. Until then the tree keeps the DTC with one drive.

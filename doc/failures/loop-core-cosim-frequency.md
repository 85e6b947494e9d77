# loop: with the whole logic co-simulated, lock_tt is missed

- Seen: the loop bench co-simulating rafin_core through rtl/rafin_core_cosim.sv (its lock detector bridged out; the first steady feedback edge taken after 56 ns, once the logic has switched the DTC on) read lock_flag = 1, an edge error of 16.40 ps and the LMS from +10 % to -0.03 %, but 18.2 ppm of frequency error over the last 1 us at tt (schematic, `signoff sim signoff/rafin.toml loop --corner tt`, 2026-12-19, 13:52-15:55 UTC), against 9.08 ppm with rtl/rafin_cosim.sv and the same presets and gears.
- Cause: in rafin_core the LMS starts later (the DTC and the LMS enables cross to clk_div through two flops each, and the LMS delay counts from DTC on), 11 ticks after rafin_cosim's, and its 96 acquisition updates end at 124 codes; in the tracking gear (1/8 code a step) it then moves 7.4 codes through the window, 7.6 ps of mean feedback delay, 7.6 ppm (see the note on the LMS's frequency ramp); the open-loop preset was 36.4 ppm off.
- Fix: open. The configuration keeps rtl/rafin_cosim.sv in the loop bench (lock_flag stays pending) until the LMS converges before the window; the bench changes for the whole logic are in the history (commit 59209f7).
- Attempt 2: with the LMS's new gears (mu = 8 codes for 24 updates, then 1/16; see the note on the LMS's frequency ramp) and rafin_core's LMS delay set so that it starts 0.04-0.05 us after the steady start, as rafin_cosim's, the bench with the whole logic (commit 61ff61c, schematic, 2026-12-19 20:54-22:51 UTC) read lock_flag = 1 at tt, ss and ff (lock set 0.040-0.048 us after the steady start), 2.35, 7.65 and 4.78 ppm, 6.78, 13.48 and 5.14 ps, the LMS ending 1.08 %, 2.62 % and 0.92 % below the DTC run's optimum.

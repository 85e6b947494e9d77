# LMS: no convergence within 150 us at fractional offsets of 20-150 kHz from an integer N

- Seen: the logic of commit 6409f14 (the first-difference LMS at its reset gears, field 15, mu = 2 codes, for 8192 updates, then step 4; iir_shift 3) in the logic bench's cocotb harness against the plant (model: the RTL in Icarus, tt's tuning curves, a 2.28 ps DTC, the flop -6.4 ps off with its trim running), preset mode, from a DTC gain 30 % above and below its optimum Tvco / LSB: at N = 29.0006 (75 kHz above 29 x 125 MHz) the gain was +23.1 % and -23.0 % off 150 us after the LMS's start, +22.5 % and -22.4 % after 300 us; at N = 28.99984 (20 kHz below) +28.2 % and -28.3 % after 150 us, +28.1 % and -28.1 % after 300 us (a scratch copy of that commit's rtl/ and benches/logic_tests.py with one job added, 2026-12-22 01:44-01:45 UTC).
- Cause: near integer N the LMS's regressor, the residue's first difference d = alpha - carry, carries nearly all of its correlation in the tick after each wrap of the residue, once a residue period (13 us at 75 kHz, 50 us at 20 kHz). The gain then moves about mu (1 - alpha) codes a wrap: 5 wraps (75 kHz) or 1.3 (20 kHz) in the 65 us of the acquisition gear against the 36 codes of a 30 % start, and the tracking gear (1/16 code) takes milliseconds. The rate of the LMS's convergence scales with the regressor's power ("Digital Enhancement Techniques for Fractional-N Frequency Synthesizers", section 2.3, equation 2.8), which near integer N is almost none; no rule that learns from the wraps alone crosses 30 % within 150 us at 20 kHz.
- Fix: a calibration channel (rtl/rafin_core.sv, rafin_cal; the sequencer's CAL and SWITCH states). A channel whose fraction f lies within 2^14 of an integer (and is not 0, not integer mode) runs the accumulator at f_cal = 2^17 (f < 2^19) or 7 x 2^17 and the LMS for 16384 updates (131 us), then on one tick takes the target word and loads K_t = clamp(K_c + ((K_c D 2260) >>> 36)), D = f_cal - f (K N does not depend on the channel: the gain is scaled by N_cal / N_t), and stays in the tracking gear; the lock detector rests while the word steps, and counts again from RUN. In the logic bench (`signoff sim signoff/rafin.toml logic`, model, test_lms_cal_near_integer, the same plant, flop and starts; commit 7c062a9, 2026-12-22 01:44-01:46 UTC, 80 s of Icarus) the gain 150 us after the switch (281.27 us after the LMS's start, the switch at 131.27 us) read -0.078 % (from +30 %) and +0.027 % (from -30 %) off the optimum at N = 29.0006, +0.509 % and +0.469 % at 28.99984, lock set and no lol in any cycle; at N = 28.9958 (test_lms_near_integer, now NEAR) the last quarter's mean read 0.17 % and 0.12 % off; channels that are not near integer run as before, bit for bit (rafin_core_cosim against the previous commit's, N = 28.7 and 29.25, 30000 divider ticks each: no output differed).

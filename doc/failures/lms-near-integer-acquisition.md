# LMS: no convergence within 150 us at fractional offsets of 20-150 kHz from an integer N

- Seen: the logic of commit 6409f14 (the first-difference LMS at its reset gears, field 15, mu = 2 codes, for 8192 updates, then step 4; iir_shift 3) in the logic bench's cocotb harness against the plant (model: the RTL in Icarus, tt's tuning curves, a 2.28 ps DTC, the flop -6.4 ps off with its trim running), preset mode, from a DTC gain 30 % above and below its optimum Tvco / LSB: at N = 29.0006 (75 kHz above 29 x 125 MHz) the gain was +23.1 % and -23.0 % off 150 us after the LMS's start, +22.5 % and -22.4 % after 300 us; at N = 28.99984 (20 kHz below) +28.2 % and -28.3 % after 150 us, +28.1 % and -28.1 % after 300 us (a scratch copy of that commit's rtl/ and benches/logic_tests.py with one job added, 2026-12-22 01:44-01:45 UTC).
- Cause: near integer N the LMS's regressor, the residue's first difference d = alpha - carry, carries nearly all of its correlation in the tick after each wrap of the residue, once a residue period (13 us at 75 kHz, 50 us at 20 kHz). The gain then moves about mu (1 - alpha) codes a wrap: 5 wraps (75 kHz) or 1.3 (20 kHz) in the 65 us of the acquisition gear against the 36 codes of a 30 % start, and the tracking gear (1/16 code) takes milliseconds. The rate of the LMS's convergence scales with the regressor's power ("Digital Enhancement Techniques for Fractional-N Frequency Synthesizers", section 2.3, equation 2.8), which near integer N is almost none; no rule that learns from the wraps alone crosses 30 % within 150 us at 20 kHz.
- Fix: a calibration channel (rtl/rafin_core.sv, rafin_cal; the sequencer's CAL and SWITCH states). A channel whose fraction f lies within 2^14 of an integer (and is not 0, not integer mode) runs the accumulator at f_cal = 2^17 (f < 2^19) or 7 x 2^17 and the LMS for 16384 updates (131 us), then on one tick takes the target word and loads K_t = clamp(K_c + ((K_c D 2260) >>> 36)), D = f_cal - f (K N does not depend on the channel: the gain is scaled by N_cal / N_t), and stays in the tracking gear; the lock detector rests while the word steps, and counts again from RUN. In the logic bench (`signoff sim signoff/rafin.toml logic`, model, test_lms_cal_near_integer, the same plant, flop and starts; commit 7c062a9, 2026-12-22 01:44-01:46 UTC, 80 s of Icarus) the gain 150 us after the switch (281.27 us after the LMS's start, the switch at 131.27 us) read -0.078 % (from +30 %) and +0.027 % (from -30 %) off the optimum at N = 29.0006, +0.509 % and +0.469 % at 28.99984, lock set and no lol in any cycle; at N = 28.9958 (test_lms_near_integer, now NEAR) the last quarter's mean read 0.17 % and 0.12 % off; channels that are not near integer run as before, bit for bit (rafin_core_cosim against the previous commit's, N = 28.7 and 29.25, 30000 divider ticks each: no output differed).
- Seen (the calibration word 1/8): the model bench's ff_hot run (model, 2026-12-22, ended 01:54 UTC), with the LMS and the calibration rule of the fix above at every near-integer N, read frac_spur -33.09 dBc at N = 29.000153 (19.1 kHz above 29 x 125 MHz) against the -35 dBc limit: the channels above 29 calibrated at the word 1/8 (N_cal = 29.125) and ended their gain down to -1.864 % from the optimum (at 29.000153; -1.24 % at 76 kHz, -0.39 % at 200 kHz), those below 29 (the word 7/8) within -0.26..+0.76 %.
- Cause: with the residue's first difference as the regressor, the LMS takes most of its sign's weight on the one tick in 8 with |d| = 7/8, the wrap edge, so at the calibration word it learns the chord of the DTC's curve to the code that edge sits at. At 1/8 the wrap edge sits at residue 0, the DTC's bottom code C0 - K/2, where the fast corners' DTC bows most: the LMS learnt the chord to that code (ff_hot: -1.97 % of Tvco / LSB). At 7/8 the wrap edge sits at residue 7/8, code C0 + 3K/8, nearer the middle and on the straighter side (ff_hot +0.15..+0.34 %, -37.93 dBc at the same N in a replay of the LMS on that run's parameters with the 7/8 word, model, 2026-12-22 02:02-02:15 UTC).
- Fix: one calibration channel per integer, always below it (rtl/rafin_core.sv, rafin_cal). With M the integer nearest N (M = nint + 1 when f >= 2^19, else M = nint), the calibration runs at N_cal = M - 1/8: the accumulator takes f_cal = 7 x 2^17 on both sides, and for a channel above the integer (f < 2^19) also the integer nint - 1, in the same ticks (CAL and the product's); for f >= 2^19 nint is unchanged. So D = (N_cal - N_t) x 2^20 = 7 x 2^17 - f - (f < 2^19 ? 2^20 : 0), i.e. 7 x 2^17 - f for f >= 2^19 (as before) and -(2^17 + f) for f < 2^19 (|D| <= 2^17 + 2^14); K_t = clamp(K_c + ((K_c D 2260) >>> 36)) unchanged in form. Both sides of an integer then share one calibration channel. The logic bench (`signoff sim signoff/rafin.toml logic`, model, the same plant, flop and starts; 2026-12-22 02:20-02:21 UTC, 75 s of Icarus, 11 of 11 cases passed, rows logic_bench 0, offplan_flag 1, logic_reset 0, met): test_lms_cal_near_integer, 150 us after the switch (281.27 us after the LMS's start, the switch at 131.27 us), -0.127 % (from +30 %) and -0.127 % (from -30 %) off the optimum at N = 29.0006 (the last quarter's mean -0.138 % both; with the 1/8 word -0.078 % and +0.027 %), +0.509 % and +0.469 % at 28.99984 (its calibration unchanged), lock set and no lol in any cycle; test_lms_near_integer at 28.9958 (unchanged side) 0.17 % and 0.12 % (the last quarter's mean). Channels that are not near integer run as before, bit for bit, and so does N = 28.9958 (rafin_core_cosim's output signature over 30000 divider ticks, tb_core_sig, Icarus 13.0, 2026-12-22 02:22-02:23 UTC: the previous logic's at N = 28.7 in three settings, 29.25 and 28.9958).

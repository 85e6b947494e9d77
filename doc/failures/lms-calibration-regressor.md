# LMS calibration: with the first difference at the 7/8 word the gain learnt the chord to the DTC's top code

- Seen: with the calibration 1/8 below the integer (N_cal = M - 1/8, the word 7 x 2^17), frac_spur at ff_hot read -34.87 dBc at N = 28.999847 (-19.1 kHz), with the gain +1.259 % from Tvco / LSB. The limit is -35 dBc, and CI14 read -36.1 (model bench, model on schematic blocks, ff_hot 2026-12-22 02:28-02:33 UTC, on 6621135; failure note on the model's LMS against the logic's rule). The calibrated gain depended on the accumulator's phase at the LMS's start. The calibration's 16384 updates were replayed on that run's parameters, over 8 start phases x 2 starts (+-30 %) x both sides (f = 160 and 2^20 - 160), and K_c at 28.875 was read against Tvco / LSB (model, 2026-12-22 02:42 UTC). With the first difference it read +0.41..+1.57 % at ff_hot, -0.31..+1.06 at tt, -0.78..+1.29 at ss, -0.18..+0.52 at ff and -1.40..+0.67 at ss_cold. On this branch's blocks (the merged VCO tail reference), the same LMS replayed on the ff_hot parameters of the run below read -34.90 dBc at N = 28.999847, gain +1.25 % (model, 03:05-03:06 UTC).
- Cause: the regressor d = res - res_prev puts most of its weight on the one tick in 8 after each wrap (|d| = 7/8, against 1/8 on the other seven). That tick's code sits at residue 7/8..1, the DTC's top. So the LMS learnt the chord to that code, and the fast corners' DTC bows there. At 7/8 the residue's fundamental is fref / 8 = 15.6 MHz, far above the loop's 2 MHz bandwidth, where 1/(1+G) is about 1: there the error is in phase with the centred residue itself, and d's phase lead buys nothing.
- Fix: during the calibration the LMS's regressor is the centred residue x = res - 2^19, the DTC code's own centring, with the same shift, add-half rounding and clamp (rafin_lms's input centred, driven by rafin_core's cal_word: CAL and the product's hold MUL, where the LMS holds anyway; the model's lms_run centred ticks, lms_cal_run from the second update). This is the classic LMS of "Digital Enhancement Techniques for Fractional-N Frequency Synthesizers", section 2.3.2, equations 2.5-2.8. Its equilibrium, sum x e = 0 over the eight residues, is the least-squares line through the codes used. The entry tick (the first update), TRACK and every channel that is not near integer keep d: at the target, near integer N, the loop's phase makes d the right one. res_prev runs through. The same replay with x in CAL gives +0.09..+0.42 % at ff_hot, -0.25..+0.79 at tt, -0.72..+0.84 at ss, -0.24..+0.48 at ff and -0.56..+0.62 at ss_cold.
- The cost: over the eight residues r0 + j/8 the mean of x is (r0 - 1/16) 2^20, not zero. So a constant sign, such as the flop's offset, moves the gain by mu (r0 - 1/16) a tick (tb_lms's centred check: -819200 LSB over 100 periods at r0 = 0, none at 1/16). The flop's trim nulls that bias in the background. In the model no drift was seen. On the run's ff_hot and tt parameters (both sides, +-30 %), K_c's mean moved by at most 0.03 % between the two 16 us windows of CAL's last 32 us in 7 of 8 runs, with the trim within two codes. One run (ff_hot, f = 160, from +30 %) was still converging, -0.47 to -0.01 % over the tracking part (model, 03:07 UTC).
- Runs, model bench (`signoff sim signoff/rafin.toml model --corner tt,ss,ff,ss_cold,ff_hot -j 5`, model on schematic blocks, 2026-12-22 02:58:08-03:02:43 UTC, 4 min 35 s for the five at once on 8 cores):
  - frac_spur: tt -40.86 dBc at N = 28.499924, ss -36.84 at 28.753006, ff -43.24 at 28.996552, ff_hot -35.93 at 29.005066 (0.633 MHz, gain -0.338 %). The first pass with the optimum gain reads -36.16 dBc at ff_hot, so the DTC's own INL now sets that corner, not the LMS.
  - worst sample's INL: -33.57, -36.25, -34.88, -35.14 dBc. With 3 sigma of flop offset: -40.85, -36.79, -43.04, -35.95 dBc.
  - Every other row is met at those four: bw 1.70-2.17 MHz, phase margin >= 52.4 deg, lock 10.3-11.0 us, lms_settle <= 0.19 %, rj_frac 0.83 ps at ss, rj_int <= 0.80 ps.
  - The convergence table at ff_hot, +-20..100 kHz: final -0.25..+0.22 % from the optimum (the first difference in CAL: +0.41..+1.23 %).
  - ss_cold gave no figures. The bench stopped at its VCO noise deck, "Transient op failed, timestep too small", the same on a second run alone (03:05-03:09 UTC). That deck comes from analog/ and the bench's VCO part, which this change does not touch (since 0e4743c only the bench's near-integer text lines changed). Replayed on the ss_cold parameters of the run of 02:23-02:28 UTC (6621135's blocks), the spur part reads -37.49 dBc at N = 29.333282, and -38.70 at the near-integer N (model, 02:50 UTC).
- The logic bench (`signoff sim signoff/rafin.toml logic`, model, 02:45:06-02:46:17 UTC, 71 s) passes all 11 tests. test_lms_near_integer ends 0.13 / 0.16 % from the optimum (+-30 %). test_lms_cal_near_integer reads, 150 us after the switch (131.27 us from the LMS's start): -0.15 / -0.15 % at 28.99984 and -0.20 / -0.19 % at 29.0006. With the first difference in CAL the same bench read +0.51 / +0.47, -0.13 / -0.13 and 0.17 / 0.12 % (02:20-02:21 UTC). offplan_flag 1 and logic_reset 0 are met too. The logic bench's fault patch (the update -sgn * d) was applied to a scratch copy of this commit and run there with the bench's own command (02:48-02:49 UTC). It gave failures = 4 (test_lms_plus30, test_lms_minus30, test_trim_offset, test_lms_near_integer), as before.
- Open: ss_cold's model figures on this branch's blocks (the VCO noise deck's operating point).

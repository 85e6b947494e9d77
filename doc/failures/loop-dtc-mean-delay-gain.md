# loop: every move of the LMS's gain stepped the loop's phase

- Seen: the lock row at ss was met in CI run CI10 (1.80 ppm) and read 11.08 ppm against 10 in CI11 and CI13, and qnc at tt read 19.41 ps against 20 (schematic, the whole logic co-simulated, N = 28.7). The loop bench's edges and LMS log showed the gain fall at tt from 134.6 to 116.6 codes in steps of about 4 codes between 0.05 and 0.25 us after the steady start, and the mean edge error of the next five edges go from +22.9 ps at 0.10 us to -16.5 ps at 0.25 us (the window's start), back to -4.0 ps by 0.50 us; at ss the gain dipped to 68.9 and climbed to 81.4 by 0.25 us, and the edge error swung from +14 ps to -6.3 ps at 0.50 us and was still -4.9 ps at the window's end.
- Cause: the DTC code was floor(r K) (rafin_accum), so its mean delay was about K mean(r) LSB: one code of gain moved the mean feedback delay by 0.45 LSB at N = 28.7, and every step of the LMS's acquisition gear, and the DTC's switching on (about half a VCO period), was a phase step for the loop to track, whose slow tail ran into the 1 us window (methods, "Fractional spur from the DTC").
- Fix: the code is centred on a fixed mid code, C0 + floor(K (r - 1/2)) with C0 = 128 (rtl/rafin_accum.sv; rafin.model's dtc_codes, dtc_code_q16, lms_run and loop_step_dtc; the loop bench's operating point), and the DTC holds C0 while it is off and in integer mode: the mean code moves by K (mean(r) - 1/2), -0.05 K at N = 28.7, so a code of gain moves the mean delay by 0.05 LSB, and the DTC's switching on moves nothing. The DTC then spans codes C0 - K / 2 .. C0 + K / 2 (a gain 30 % high at ff, 246 codes, uses codes 5..250); the dtc bench and the model bench read the INL over the 282 ps about C0 (rafin.measure.inl_centred). Figures of the loop with the fix: see the README's runs.

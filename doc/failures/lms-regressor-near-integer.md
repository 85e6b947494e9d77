# LMS: the residue as the regressor walks the gain away near integer N

- Seen: the model bench's frac_spur read -6.95 dBc at tt, -7.03 ss, -6.86 ff, -6.90 ss_cold and -7.45 ff_hot (CI run CI11 of 7da53fa, 2026-12-20, model on schematic blocks) at N = 28.995-28.996, the LMS's gain some 36 % off its optimum there after 150 us from +-30 %, while the same LMS at N = 28.7 and 29.25 ended within 0.2-1.3 %. An event model of the loop with the logic's rules (a type-II loop at 2.03 MHz and 54 deg stepped per reference edge, the 20-bit accumulator, an ideal 8-bit DTC of 2.28 ps, the flop with offset and 0.5 ps of noise, rafin_lms and rafin_trim as written, seeds fixed, from +-30 %) ended +36 % off at N = 28.9958 and 29.0056 after 150 us and +54 % after 2 ms; with the trim held, 9-24 % off at the nominal offsets and 59 % at 3 sigma. No count rule of the trim met the row (failure note on the trim rule and frac_spur).
- Cause: the regressor (r - m), the residue less its running mean, is in phase with the DTC's residual, but the flop sees the loop's answer to it, the residual through the error transfer 1/(1+G). Near integer N the residue's fundamental frac(N) fref sits near the closed loop's peak, where 1/(1+G) is about -0.12 + 0.46j (2 MHz, 54 deg), and below the bandwidth 1/(1+G) tends to -(f / fc)^2: the correlation of the sign with (r - m) then has a small or negative in-phase part, and once the sign carries a bias (the flop's offset, or the trim's median) it points away from the optimum ("Digital Enhancement Techniques for Fractional-N Frequency Synthesizers", section 2.3.2, on the regressor and the error being correlated).
- Fix: the regressor is the residue's first difference d = r[k] - r[k-1] = alpha - carry (rtl/rafin_lms.sv, rafin.model's LmsRtl and lms_run), which leads the residue by 90 - 180 f / fref degrees, close to the phase of 1/(1+G) near and below the bandwidth; d sums to zero over the residue's period, so no running mean is needed (one 20-bit register). Near integer N nearly all of the correlation comes once a residue period, so the register block's reset steps are 16 times larger (fields 0 and 4 in place of 4 and 8). The event model of rafin.model.lms_run (a 2.28 ps DTC, the flop 2 ps and +-10 ps off with 0.5 ps of noise, the trim at 0.5 ps a code counted to 4 and 32, 150 us from +-30 %; model, 2026-12-21 06:25 UTC) ended within 0.85 % of the optimum at N = 28.4, 28.7, 28.9958, 29.0056, 29.25, 29.5 and 29.6 with fields 0 and 4, against 28 % off at 28.9958 and 29.0056 with the old steps 4 and 8. A filtered-x LMS (the residue through a small digital model of 1/(1+G)) was the other rule that met the 2 % there; it costs a second multiplier and a loop-gain model.

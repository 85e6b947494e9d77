# loop: a 12 ps step bound saves a fifth of the loop's time but moves its step response

- Seen: where the loop's time goes, on CI run CI15's deck at tt cut to 60 ns (ngspice 45 by hand, one thread, `rusage all`, 2026-12-21 17:40-17:50 UTC, schematic): alone on the machine 114 s, 6153 time points (102.5 a ns), 24973 Newton iterations (4.06 a point), 98.6 s of it loading the matrix; `perf record` of 25 ns: 57 % in psp103.osdi (49.5 % its eval), 16 % in libm's pow, log and exp that it calls, 0.6 % in r3_cmc.osdi. The deck holds 381 PSP transistors (divider 135, flop 74, DTC 48, PFD 38, bias 35, pump 31, VCO 18, divider buffer 14, output buffer 10, filter 4) and 24 kit resistors. The same deck six at once: 139 s at the 10 ps bound; 116 s at 12 ps (5189 points, 21499 iterations, 8 rejected); 116 s at 14 ps (344 points rejected: the truncation error control starts to bind); vntol 1e-5 136 s and reltol 2e-3 132 s (the iterations barely move).
- Then the whole loop bench at a 12 ps bound (`signoff sim signoff/rafin.toml loop --corner tt,ss,ff -j 3`, this tree with T_MAXSTEP = 12e-12, 2026-12-21 19:02-19:56 UTC, schematic, 3 of the machine's 8 cores and 2 more busy): 1.82 / 1.76 / 2.10 s a closed-loop ns (CI15: 2.24 / 2.38 / 2.08 at 10 ps), 2672 / 2596 / 3078 s of ngspice at tt / ss / ff; lock 7.62 / 1.91 / 5.56 ppm, qnc 13.60 / 13.09 / 13.81 ps, the LMS -0.64 / -1.22 / +0.77 % from the loop's own optimum (lms_loop within 2 % at all three), but step_match 24.5 / 25.7 / 55.7 % against 20 (CI15 at 10 ps: 8.6 / 12.6 / 3.6 %). The transistors' phase response fell faster than at 10 ps (tt: the means of 10 edges 30.0 to -0.6 ps over the span against the model's 32.8 to 6.6).
- Cause: the transistor loop's step response is not converged in the step bound: at 12 ps the loop settles as if its gain were higher, while the model's figures (measured by its own benches at 2-4 ps steps) do not move. At 10 ps the same shows at ss (see the failure note on the range-code DTC's step_match at ss: the model matches there with its PFD-and-pump gain 1.2 times higher). Which part of the deck carries it (the feedback edges, which set no breakpoint, or the logic's events) is not known.
- At 8 ps, ss alone (the same command with T_MAXSTEP = 8e-12 and `--corner ss`, 2026-12-21 19:57-21:10 UTC, schematic, beside CI run CI16): on this tree's DTC step_match 6.7 % (12.6 at 10 ps, 25.7 at 12 ps), the LMS -1.73 % from the loop's own optimum (-2.27 at 10 ps), lock 1.47 ppm, qnc 14.21 ps, 2.40 s a closed-loop ns; on the DTC with range inputs (range code 15, the start as at 10 ps) step_match 104.5 % (start 9.41 ps; 114.1 % at 10 ps), the LMS +0.03 %, lock 2.22 ppm, qnc 11.27 ps. So the smaller bound brings the one-drive loop towards the model, but not the range-code loop's start (see its failure note).
- At 8 ps, tt and ff (`signoff sim signoff/rafin.toml loop --corner tt,ff -j 2` on 4af3f81 with T_MAXSTEP = 8e-12, 2026-12-21 21:19-22:13 UTC, schematic, nothing else running): lock 4.38 / 5.66 ppm, qnc 10.52 / 7.86 ps, step_match 3.3 / 9.5 %, the LMS -0.38 / -0.95 % from the loop's own optimum, lock_flag 1, 2.10 / 2.11 s a closed-loop ns. With ss's run above, every loop row is met at tt, ss and ff at 8 ps, and the LMS ends within 2 % of the loop's own optimum at all three (lms_loop).
- Fix: the 8 ps bound, not yet in the bench: it costs about a quarter more time a corner, and it lands with a whole CI run of its own. A cheaper loop has to come from fewer transistors, not a larger step.

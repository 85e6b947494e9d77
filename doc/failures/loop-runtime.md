# loop: the loop bench takes more than its 45 minutes a corner

- Seen: the loop bench (1.40 us of the closed loop after the steady start, three open-loop runs of 32-76 ns, a DTC run of 35 periods) took 6202 s (tt), 6246 s (ss) and 5990 s (ff) of ngspice with rtl/rafin_cosim.sv and 6654, 6581 and 6420 s with the whole logic, the closed run 5456-5813 s of it (schematic, `signoff sim signoff/rafin.toml loop`, 2026-12-19 20:54-22:51 UTC, six loop runs and other benches sharing the 8 cores, the two open-loop runs of each one after the other), against 45 minutes a corner.
- Cause: the closed run: 1.4 us of the whole transistor loop at about 4 s of ngspice a nanosecond, the 0.4 us of settling (T_SETTLE) and the 1 us window that the specification fixes.
- Fix: open. The runs re-windowed to shorter settling times (benches/loop_rewindow.py: the window of a shorter run is the same causal waveform's earlier window) read, with rafin_cosim, at 0.30 us 2.11, 3.05 and 3.99 ppm and 5.04, 9.86 and 7.40 ps (tt, ss, ff), at 0.25 us 0.76, 5.35 and 5.84 ppm and 5.04, 10.64 and 7.40 ps; with the whole logic at 0.30 us 5.68, 5.86 and 8.07 ppm and 11.78, 13.48 and 8.93 ps, at 0.25 us 10.05 ppm at ff (above 10). A shorter settling saves at most 0.1-0.15 us of the 1.4 (7-11 %), so it does not bring the bench to 45 minutes by itself. The bench now settles 0.25 us with rafin_cosim (the figures above at 0.25 us; CI runs it); the step bound and the tolerances were tried too and not taken (see the note on the loop's tolerances).
- Fix (2026-12-20): where the time went (the closed deck at tt, 40 ns of its open-loop part, `rusage`, schematic, 8 cores at load 4-8, 11:55-12:05 UTC): the varactors' RF model (rfmode=1: a non-quasi-static channel of five collocation nodes and gate and bulk networks) set most of the time points, 213 a ns with 13 % of the steps rejected, 3.8 s a ns; with the kit's quasi-static model (rfmode=0) every step sat at the 8 ps bound (125 a ns), none rejected, 1.8-2.0 s a ns; an RC between the filter and the varactors' source/drain changed nothing with either model; the arbiter flop's 62 devices cost 17 % (the deck without it, a diagnostic); vntol 1e-5 and abstol 1e-10 cut the Newton iterations by 2-3 % only. So:
  - the VCO's varactors use the quasi-static model with the cells' gate access resistance put back as a resistor, 16 cells where the RF model had 11 (the same bands, Kvco within 2 %: see the VCO's header and the note on the varactor model);
  - the step bound is 10 ps (the comparison with 8 ps at tt, ss and ff is in the loop bench's T_MAXSTEP comment): 28 points a VCO period, every one at the bound;
  - the bench's VCO run takes the band by bisection (seven runs of the vco bench's deck, 21-30 s, where 17 runs took about 100 s) at the loop's own step bound, so the first open-loop run starts within 21-273 ppm of the target, and the second, a Newton step from it, within 1.8-8.7 ppm; the reference follows that run's start-up edges, and the third open-loop run is made only when it is more than 40 ppm off (it was not needed at tt, ss or ff);
  - 0.25 us of settling: at 0.15 and 0.20 us the LMS is still in its acquisition gear (the gain moves 7.8 and 5.5 codes over the window) and tt reads 8.7 and 7.4 ppm (benches/loop_rewindow.py on the tt run).
- Result: the whole logic (rafin_core) with the presets derived at the corner, 10 ps: 2595 s (tt), 2074 s (ss), 2644 s (ff) of ngspice, 1.35-1.71 s a closed-loop ns (`signoff sim signoff/rafin.toml loop`, 2026-12-20 12:15-13:17 UTC, schematic, 8 cores at load 7-9), against 6534-6739 s for the same logic and 0.4 us in the CI run of b3800e1.


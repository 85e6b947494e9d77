# loop: the loop bench takes more than its 45 minutes a corner

- Seen: the loop bench (1.40 us of the closed loop after the steady start, three open-loop runs of 32-76 ns, a DTC run of 35 periods) took 6202 s (tt), 6246 s (ss) and 5990 s (ff) of ngspice with rtl/rafin_cosim.sv and 6654, 6581 and 6420 s with the whole logic, the closed run 5456-5813 s of it (schematic, `signoff sim signoff/rafin.toml loop`, 2026-12-19 20:54-22:51 UTC, six loop runs and other benches sharing the 8 cores, the two open-loop runs of each one after the other), against 45 minutes a corner.
- Cause: the closed run: 1.4 us of the whole transistor loop at about 4 s of ngspice a nanosecond, the 0.4 us of settling (T_SETTLE) and the 1 us window that the specification fixes.
- Fix: open. The runs re-windowed to shorter settling times (benches/loop_rewindow.py: the window of a shorter run is the same causal waveform's earlier window) read, with rafin_cosim, at 0.30 us 2.11, 3.05 and 3.99 ppm and 5.04, 9.86 and 7.40 ps (tt, ss, ff), at 0.25 us 0.76, 5.35 and 5.84 ppm and 5.04, 10.64 and 7.40 ps; with the whole logic at 0.30 us 5.68, 5.86 and 8.07 ppm and 11.78, 13.48 and 8.93 ps, at 0.25 us 10.05 ppm at ff (above 10). A shorter settling saves at most 0.1-0.15 us of the 1.4 (7-11 %), so it does not bring the bench to 45 minutes by itself. The bench now settles 0.25 us with rafin_cosim (the figures above at 0.25 us; CI runs it); the step bound and the tolerances were tried too and not taken (see the note on the loop's tolerances).

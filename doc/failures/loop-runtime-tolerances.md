# loop: a looser step bound or tolerance cuts the loop's time but moves its trajectory

- Seen: the first 124 ns of the closed loop at tt (the loop bench's deck of 2026-12-19 20:40 UTC, the same netlist, logic and presets; schematic; four runs side by side on 8 cores at load 8-9) took 31122 time points and 596 s (4.8 s a nanosecond) as committed (8 ps step bound, reltol 1e-3, xtrtol 7). With the bound at 16 ps the run stopped at 4.8 ns ("timestep too small", node vctrl). With reltol 2e-3 it took 26600 points and 515 s (-14 %), with xtrtol 10 27692 points and 535 s (-10 %); but by 124 ns their LO edges had moved 13.3 ps and 10.9 ps from the committed run's, and the feedback edges 13.0 and 10.7 ps.
- Cause: the trapezoidal rule runs the 3.6 GHz tank slow by about (w h)^2 / 12, some 900 ppm at the 4.5 ps mean step; a looser tolerance lengthens the steps (5.0-5.3 ps) and moves that error by a few hundred ppm, which the loop takes up through its control voltage, so the whole trajectory, and the figures read over the last 1 us, move with it. The loop's margins (10 ppm, 20 ps) are smaller than what a tolerance change moves before the loop has settled, so a cut must be shown on whole runs at every loop corner, against the committed tolerances, before it is taken.
- Fix: open (signoff/pending, loop_runtime). Not taken in this tree: no whole-run comparison was made. A busy machine slows each run too (4.8 s a nanosecond here at load 8-9), so the vco and divider benches now run one ngspice at a time (signoff gives each run one core), and the settling before the window is 0.25 us (see the note on the loop bench's run time).

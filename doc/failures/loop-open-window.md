# loop: the open-loop runs read over two windows

- Seen: the loop bench at tt (1.2 V, 27 C, schematic; CI's run of 95359e4) read an open-loop error of 35.0 ppm at the preset control voltage (0.65280 V), although its two open-loop runs (0.64 and 0.66 V) bracket that voltage, so the secant interpolates; ss read 22.6 ppm and ff 6.4 ppm.
- Cause: the two runs that set the preset were read over 20-40 ns, the run at the preset over 20-32 ns, and the LO's frequency moves over the first tens of ns of every run: in the same runs open_a read -558 ppm over 20-32 ns and -579 ppm over 20-40 ns, open_b +350 and +326 ppm. The secant over 20-32 ns puts the preset at 0.65230 V, 0.5 mV (about 22 ppm) lower. The rest is numerical: the same deck at 0.65228 V read -15.8 ppm, 51 ppm from the 0.65280 V run where Kvco gives 24 ppm, since the runs take different time steps (6686 against 6748 points).
- Fix: every open-loop run is 32 ns long and read over the same 20-32 ns, and the runs start from a control voltage that the bench's own VCO run derives. The preset part alone (2026-12-20 02:56-03:18 UTC, schematic) then read -15.8 ppm at tt, -6.8 ppm at ss and +1.4 ppm at ff (against 35.0, 22.6 and 6.4). The 10-20 ppm scatter between runs remains.
- In the tree: not yet. With this preset part, the whole logic and 0.4 us of settling, the loop (CI run of b3800e1 on a clean clone, 2026-12-20 04:17 UTC, schematic) locked at tt, ss and ff (2.267, 6.135, 5.221 ppm, lock_flag 1, open-loop error -33.0, -20.3, +11.0 ppm at the preset), but took 6534-6739 s of ngspice a corner, and CI 6704 s for its spec group alone, beyond what CI can take; so the tree keeps the constant presets and rafin_cosim with 0.25 us (the bench of 95359e4, whose CI figures are known), and this preset part stays on commit 0dfe267 until the loop is cheaper.

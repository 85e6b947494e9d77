# loop: the transistor loop's figures move with its step bound down to about 6 ps, and a noiseless LMS rests anywhere in its dead zone

- Seen: the loop bench's figures against its step bound T_MAXSTEP, the same tree with only the bound changed (Known facts about the tools and the kit, section "Learned on the loop's step and the hosts (2026-12-22)": lock ppm / qnc ps / step_match % / reference spur dBc / the LMS's end against the loop's own optimum %): tt 10 ps 5.63 / 11.41 / 8.6 / -79.6 / -0.25, 8 ps 4.38 / 10.52 / 3.3 / -75.9 / -0.38, 6 ps 3.80 / 12.29 / 4.9 / -74.0 / +0.57, 5 ps 3.58 / 11.88 / 6.0 / -73.8 / +0.54; ss 10 ps 1.93 / 12.57 / 12.6 / -86.1 / -2.27, 6 ps 3.07 / 8.78 / 2.1 / -77.0 / -0.03, 5 ps 2.52 / 10.15 / 1.4 / -75.8 / -1.43; ff 10 ps 6.60 / 10.67 / 3.6 / -73.1 / -0.88, 6 ps 5.37 / 5.53 / 11.5 / -80.0 / -1.16, 5 ps 5.74 / 5.20 / 12.0 / -78.9 / -1.39. Lock, step_match and the spur settle by 6 ps (within 0.6 ppm, 1.1 points and 1.2 dB of 5 ps); at 10 ps step_match is off by up to 11 points and the spur by up to 10 dB. Run here again at tt on the tree of 6409f14 with T_MAXSTEP = 6e-12 (`signoff sim signoff/rafin.toml loop --corner tt`, 2026-12-22 01:26-01:53 UTC, schematic, 8 cores at load 7-8): 3.802 ppm, 12.29 ps, 4.9 %, -74.0 dBc, +0.57 %, the same to the printed digit, in 1615 s of ngspice, 1.081 s a closed-loop ns (168.4 points a ns). At 4 ps the same deck stopped: "Timestep too small; time = 1.06204e-06, timestep = 5e-24: trouble with node vdd#branch" (01:27-02:00 UTC).
- Seen: the LMS's resting gain at ss scatters with the bound (-2.27, -1.73, -0.03, -1.43 % at 10, 8, 6, 5 ps), and so does qnc. Cause: at N = 28.7 the residue takes ten values and the DTC code floor(K (r - 1/2)) moves with K in steps, so in a noiseless run the flop's signs, and the LMS's drift, are the same over a band of gains about LSB / (Tvco / 2) wide (2.4 % at ss): the gain stops wherever it enters that band. Fix: the reference's steady edges take a seeded Gaussian jitter of the model's random-jitter estimate at the corner (0.55 / 0.60 / 0.45 ps rms at tt / ss / ff, model, CI run CI14), which dithers the sign as the loop's own noise does in silicon; the model of step_match takes the same draws (loop bench, REF_JITTER_S).
- Seen: with the jitter, runs at 6 ps stopped at tt and ss ("Timestep too small" at vdd#branch, time 1.23804 and 1.07198 us, timestep 7.5e-24; 4 ps at ss at 1.06398 us), and ff ran to its end (2026-12-22 02:13-02:44 UTC, tree b978131). Cause: XSPICE sets a temporary breakpoint at each event of the logic's bridges and at each ramp's end and steps to it however small the step, with no floor at delmin as ngspice's permanent breakpoints have. The logic's events fall on Icarus's 1 ps grid plus the 10 ps answer, the output ramps end 20 ps later, and the reference's PWL corners were printed with 7 digits, on a 1 ps grid too: two breakpoints on the same time reached by two roundings sit a few units in the last place apart (2.1e-22 s above 0.95 us, where a double's unit doubles), and on that step Newton cannot converge (the capacitors' currents are rounding noise over 1e-22 s). The 7-digit corners had also rounded the jitter to whole picoseconds. Fix: the reference's corners with 13 digits, the logic's answer 10.3 ps and the bridges' edges 19.7 ps (off the grid and off each other's sums).
- Seen: wrdata's 8 digits resolve 0.1 ps at 1 us; a jittered run wrote seven points at one time (854.0415 ns, tt, 01:38-02:05 UTC) and the edge reader stopped on a time axis that did not rise. Fix: `set numdgt=12` before wrdata (1e-18 s), and points at one printed time merged.
- Result: the bench at 6 ps with the jitter and the off-grid timing ran to its end at tt, ss and ff (2026-12-22 02:47-03:16 UTC, tree 4f96cc2, schematic, the three beside three loop runs at 4 ps and the model bench, 8 cores at load 7-8): lock 4.14 / 1.59 / 3.93 ppm, qnc 9.75 / 11.77 / 5.17 ps, step_match 4.6 / 4.6 / 12.7 %, reference spur -74.7 / -74.0 / -79.0 dBc, lock_flag 1, power 6.58 mW at tt, the LMS's end -1.45 / -1.25 / -1.11 % from the loop's own optimum (lms_loop, within 2 %), 1594 / 1517 / 1699 s of ngspice, 1.053 / 1.003 / 1.126 s a closed-loop ns.
- Then at 4 ps (RAFIN_LOOP_MAXSTEP = 4e-12, the same tree, 2026-12-22 03:06-03:43 UTC, schematic): it ran to its end at tt, ss and ff, lock 3.82 / 0.67 / 4.19 ppm, qnc 10.74 / 11.42 / 6.73 ps, step_match 7.0 / 2.2 / 13.5 %, spur -74.4 / -73.3 / -76.3 dBc, the LMS -1.61 / -1.31 / -1.17 %, 2063 / 1946 / 2128 s of ngspice, 1.340 / 1.263 / 1.394 s a closed-loop ns. Against it 6 ps keeps lock within 0.9 ppm at all three, but step_match moves 2.4 points at tt and ss and the spur 2.7 dB at ff, so with the jitter in the deck the 2-point and 2-dB criterion is missed by 0.4 points and 0.7 dB; every row is met at both. Open: a run at 5 ps at the three corners (signoff/pending, loop_step).

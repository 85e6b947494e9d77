# dtc: the bench still takes over 5 minutes with the grouped DTC

- Seen: with the step windows (see dtc-bench-step) the bench ran the previous DTC (48 MOS) in 5.6 minutes of CPU at tt, but the DTC with its units in 58 groups (98 MOS) took 13 to 18 minutes of CPU a run (ss, tt; 268,000 Newton iterations and 64,000 time points at tt, 327,000 and 85,000 at ss), and 16 to 21 minutes of wall clock, against the 5 minutes aimed at (schematic; a machine running about 20 simulations on 8 cores, so the figures are high).
- Cause: a time step costs the evaluation of every MOS, and the groups that make mismatch average (see dtc-inl-mismatch) add 50 devices to the 146 of the DTC, its driver and its loads (rafin_saff 58, rafin_pfd 36); the iteration count barely moved (279,000 for the previous DTC).
- Fix: open. Candidates: groups of 8 for bits 6 and 7 (74 MOS; a back-step at code 128 then becomes likelier), a 3 ns bench period (the 1.5 ns of low time would have to be shown to empty the plates), a slower step pacing (20 GHz: delays within 0.13 ps of a 2 ps-step run on the 11-period test).

# dtc: four mismatch samples stop with "timestep too small"

- Seen: in the CI run of 95359e4 on a clean clone (2026-12-19 23:07 UTC, schematic), the dtc bench's mismatch samples 2, 8, 10 and 15 at tt stopped in the main run with "Timestep too small ... trouble with node vdtc" (the DTC's supply node, fed through 1 ohm) at 349, 881, 697 and 1025 ns; the other 12 samples and the five corners ran. In the CI run of 3467cb5, before commit 4fa0dbb (the reference 10 ps after each predicted edge, rshunt 1 Tohm), those four samples ran and samples 5 and 6 stopped at a tie of the arbiter flop; after it, samples 5 and 6 and the corners tt and ss_cold were run and passed, the other samples were not run before this CI.
- Cause: not isolated. Three of the four (2, 10, 15) were the non-monotonic samples of the earlier CI run, where one code's edge comes earlier than the previous code's, so the reference placed 10 ps after the predicted edge may fall within the flop's metastable window there; the larger rshunt (1 Tohm against 10 Gohm) also leaves the dynamic nodes less damped. Neither was checked on these samples.
- Fix: open (signoff/pending, rafin:spec:dtc_inl). The bench has to place the reference so that no code's edge ties with it in any sample (for example from the measured edge of the previous code rather than the prediction), and each of the 16 samples and the five corners has to be rerun before it is taken.

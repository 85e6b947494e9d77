# dtc bench: the arbiter flop as the DTC's load stopped two samples and the cold corner

- Seen: in the CI run of 3467cb5 (clean clone, 2026-12-19, started 16:24 UTC), the first with the arbiter flop loading the DTC, the dtc bench stopped at ss_cold in its first run's operating point (gmin and source stepping failed, then "timestep too small" in the transient operating point), and in its main run on mismatch samples 5 and 6 at tt with "timestep too small" (at 597.2 ns and 685.3 ns, "trouble with node vdtc"); the other corners and samples 1-4 ran. Its earlier runs had the StrongARM flop as the load.
- Cause: (1) the arbiter's held nodes (the edge catchers' dynamic nodes, the latch) have no DC path at the cold slow corner; (2) the main run put each code's reference edge on the output edge predicted from nine codes, and for some codes of some samples the two edges met within femtoseconds: the arbiter then regenerates from a tie, and the step fell to 1e-22 s. 10 pF on the DTC's supply node and rshunt alone did not move the stop (sample 5 still stopped at 597.197 ns).
- Fix: rshunt = 1 Tohm in the bench's decks (1 pA at most against the DTC's microamperes); the main run's reference edge 10 ps after the predicted output edge (REF_LAG), so the flop always sees a clear lead, within the loop's own residual edge error. Checked on samples 5 and 6, ss_cold and tt (see signoff/pending, dtc runs of 2026-12-19 17:15 UTC).
- Later: with the reference 10 ps late, four other samples stopped at the same node (see the failure note on the dtc bench's stopped samples). The stops lay under the arbiter flop's edge catchers just after the step window, with no tie (the catchers 6-8 ps apart). That fits samples 5 and 6 here too; their flop nodes were not rechecked.

# loop: the sign-off run over its 60 minutes

- Seen: the clean-clone CI run CI11 (7da53fa, 2026-12-20 19:57-21:03 UTC) took 3917 s: the spec part 3165 s, set by the loop bench's 2933-3140 s of ngspice a corner (1.97-2.10 s a closed-loop ns, 101.9-102.7 points a ns), against 2396-2593 s and 1.63 s a ns in CI10 (3ab94e1), and the faults 687 s (the model bench, now 683-840 s a corner, in the circuit fault's run).
- Cause: not isolated. The first 100 ns of CI11's closed deck at tt took 187 s and CI10's 186 s, run one after the other beside CI11's three loop runs (2026-12-20 20:32-20:41 UTC); the same deck with the former bias, the former divider, or the flop's trim capacitors taken out took 193, 190 and 199 s against 197 s for the unchanged deck in the same batch (20:32-20:36 UTC). So the new blocks' device count does not explain it; the time points a ns are the same, so what is left is the iterations a point later in the run (the trim's and the gain's moves, the bandgap's nodes) or the machine's load, neither measured.
- Fix: open (signoff/pending, ci_runtime).

# saff bench: a mismatch sample's operating point with a request pending

- Seen: the saff bench's mismatch run (`signoff sim signoff/rafin.toml saff --corner tt --at saff_samples=16`, 2026-12-20 17:21-17:37 UTC, schematic, the cell with its offset trim) stopped in sample 6 at its second sign run: "the first edge pair (-100 ps) read 0". Its waveform shows the flop's grant ga already high at t = 0, before any edge: the reference's side held a request from the operating point on, so the feedback's first edge (100 ps ahead) only completed a pair and the reset cleared it; the decision that the pair should set was never made. Samples 1-5 had run right.
- Cause: the edge catchers' timed nodes ya and yb are dynamic while both inputs are low (their NAND stack and their set PMOS both off), held high only by a keeper that their own request turns off; so the flop has a second DC state with ya low and its request up, and the operating point chose between the two from a first guess (.nodeset of the idle state) and the sample's leakage. The trim's capacitors, on ya and yb, changed that balance in this sample.
- Fix: the sign runs now hold the flop's idle state in their operating point (.ic of the same nodes; the operating-point decks that seed the pfd runs keep the .nodeset), which is the state the cell is in after any reset, since a reset pulls both timed nodes high. Sample 6's failing deck run by hand with .ic read the first pair right (q = 1 by 1.3 ns) and the second as expected; the tt corner's first sign run (sign00) with .ic gives the same q edge to 0.0001 ps (9401.2481 ps, run by hand 2026-12-20 18:00 UTC), so the corners' figures stand. The set was restarted from seed 6 (`--at saff_first=6`).

# saff: the pfd runs' operating point with the latch half-way, and none at ss_cold

- Seen: with the PFD, pump and bias of this tree, the saff bench's pfd operating point (the flop, the PFD, the pump and the bias in one deck, the flop's idle state as .nodeset) failed gmin stepping at tt, ss, ff and ff_hot and was found by source stepping with the flop's output latch half-way (la = lb = 0.58-0.64 V, q = qb = 0.54-0.91 V); at ss_cold source stepping failed as well, and the transient op stopped at "timestep too small" (saff bench, schematic, 2026-12-19 13:42-14:07 UTC). A .nodeset of the PFD's rest as well still gave "singular matrix: check node n.xbias.xr2.nr1#i2" at ss_cold, and rshunt = 10 Gohm (both at ss_cold) converged straight to the half-way latch and a PFD caught in its reset loop (rst at 0.52 V).
- Cause: the deck has several solutions (the flop's latch, the PFD's reset loop, the bias's zero-current state), and the bias's start-up makes the matrix near-singular while Newton wanders among them. The pump and the bias alone converge (by gmin stepping), the flop and the PFD alone converge directly from the flop's idle guess; only together did they not.
- Fix: the bench solves the flop and the PFD (the sign runs' deck) and the pump and the bias (up, dn, upb, dnb held at rest) apart, then the whole deck from the union of the two as .nodeset, which converges directly at ss_cold; the result must be a rest state (up, dn low, upb, dnb high, q and qb at opposite rails: rafin.sign.at_rest) or the bench fails.

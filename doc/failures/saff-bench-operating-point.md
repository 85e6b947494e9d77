# saff: the bench's operating point fails on a bistable flop

- Seen: a pfd run of the saff bench (the flop, the PFD, the pump and the bias in one deck, schematic, tt) stopped: gmin stepping failed, and source stepping finished with "singular matrix: check node n.xbias.xr2.nr1#i2", which voids the run. The same deck with the arbiter's first cut had converged.
- Cause: at rest the flop has more than one solution (the edge catchers' keepers hold y high or leave it low, the output latch holds either state, and the NAND pair sits half-way when both requests are up), so Newton wanders between them, and the bias's start-up loop makes the matrix near-singular on the way.
- Fix: the bench gives the flop's nodes a .nodeset of its idle state (edge catchers armed, no request, no grant, q = 0) as Newton's first guess; every run since converged directly, with the PFD, pump and bias of that design pass. With the PFD, pump and bias kept beside this flop it did not: see the note "the pfd runs' operating point with the latch half-way, and none at ss_cold".

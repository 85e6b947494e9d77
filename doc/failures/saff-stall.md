# saff: the sense stage stalls close to the flip point

- Seen: with complementary inputs, within a few ps of the flip point q kept the state of the previous cycle instead of deciding (non-monotonic scans: q = 1, 1, 0, 0, 1, 1, 1, 1, 0 for d lagging by -4 .. +4 ps), one output stopped at ~0.5 V and the SR latch did not flip; in the cell with its junctions the saff bench read q = 1 for every step from -6 to +6 ps and qb rose only 1.86 ns after the edge (schematic, tt).
- Cause: the inputs swap while the stage regenerates: the side that started winning loses its input device (its gate falls to 0 V), so its output has no path to ground left, while the other side's cross-coupled NMOS is barely on; the stage sits half-way. A flop clocked by the reference also puts its zero at its own setup time, not at coincidence.
- Fix: the StrongARM stage was replaced by a symmetric arbiter (see rafin_saff's header): each input sets an edge catcher (the PFD's dynamic flop) whose request then holds until a common reset, so the inputs of the mutual-exclusion pair cannot swap while it decides, and the reset waits for a grant, so a near-tie resolves however long it takes. The saff bench (schematic) now resolves a few hundredths of a ps either way at every corner; see the header for the figures.

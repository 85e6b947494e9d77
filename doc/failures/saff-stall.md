# saff: the sense stage stalls close to the flip point

- Seen: with complementary inputs, within a few ps of the flip point q kept the state of the previous cycle instead of deciding (non-monotonic scans: q = 1, 1, 0, 0, 1, 1, 1, 1, 0 for d lagging by -4 .. +4 ps), one output stopped at ~0.5 V and the SR latch did not flip; in the cell with its junctions the saff bench read q = 1 for every step from -6 to +6 ps and qb rose only 1.86 ns after the edge (schematic, tt).
- Cause: the inputs swap while the stage regenerates: the side that started winning loses its input device (its gate falls to 0 V), so its output has no path to ground left, while the other side's cross-coupled NMOS is barely on; the stage sits half-way.
- Fix: none yet. A regeneration path that does not go through the input devices (an NMOS from each internal node to the tail, gated by the opposite output) removed the stall in two scratch runs but moved the flip point by tens of ps, and was not finished.

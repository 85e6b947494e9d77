# saff: the arbiter's zero 0.3 ps off coincidence from one-sided stacks

- Seen: the first cut of the arbiter flipped with the feedback leading by 0.32 ps (tt), 0.38 (ss), 0.24 (ff), 0.41 ps (ss_cold), with the loop's wire loads on the pins (15 fF on the reference, 5 fF on the feedback) and also with equal 10 fF loads (-0.31 ps, tt): so not the loads but the cell (saff bench, schematic).
- Cause: two gates of the reset had the two sides in series in one fixed order: m = NAND(ua, ub) with ua's device on top, and nd = NOR(ga, gb) with ga's PMOS on top. The top device sees the stack's middle node swing (Miller coupling and more junction load), so request ua and grant ga were loaded more than ub and gb, and the mirror symmetry that puts the zero at coincidence was broken.
- Fix: each of the two gates is built of two half stacks in parallel with the order swapped (ua on top in one, ub in the other; likewise ga and gb), as the PFD's reset NOR is; the flip point moved to +0.06 ps at tt (the saff bench's decks run by a scratch script, 4 bisections), and the saff bench then read +0.023 (tt), +0.038 (ss), +0.025 (ff), +0.022 (ss_cold), +0.010 ps (ff_hot) (schematic).

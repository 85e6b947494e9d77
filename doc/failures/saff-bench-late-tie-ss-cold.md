# saff bench: a near tie at ss_cold decides after the bench's 1.5 ns

- Seen: the saff bench at ss_cold (`signoff sim signoff/rafin.toml saff --corner ss_cold`, schematic, 2026-12-21 06:51-06:55 UTC) stopped at its eleventh sign run, the seventh bisection midpoint of the flip point at trim code 32 (source offset +0.543 ps, a bracket 0.016 ps wide): "no held decision in [10.52, 16.9] ns". The same run in the bench's rerun (the same deck) gave its grant 1289 ps and q's crossing of vdd/2 1480 ps after the later edge, so q was not at its rail 1.5 ns after it, where the bench reads a decision (the logic reads q at the divider's falling edge, 1.4 ns or more after the feedback edge). The same bench on the cell with its decode inside had read ss_cold through, its slowest grant of the final bracket 1356 ps.
- Cause: an arbiter's decision time grows as the log of how near the two edges are; a bisection that halves its bracket seven times lands within 0.016 ps of the tie, and at the slowest corner the arbiter there takes longer than the bench's 1.5 ns. The bench treated that run as a stall; its earlier runs at ss_cold had not landed as near.
- Fix: the bench (commit 5bb334f) reads a bisection midpoint (never a bracket's end, the 1 and 5 ps runs or the mirror run) whose decision is not held from 1.5 ns over the cycle's last nanosecond instead, requires q to have moved to it and to be held there, and prints the count of such late decisions with the slowest one's clk-q, grant and offset. A late decision is a figure of the flop, not hidden: near a tie at ss_cold the logic, which reads q 1.4 ns or more after the feedback edge, can read it before it has decided; the datasheet's flop row gives it. Its rerun at ss_cold (2026-12-21 06:57-07:08 UTC) read through with two late decisions, the slowest the run above; the other at code 16 (+9.761 ps): grant 1134 ps, q 1325 ps, not at its rail by 1.5 ns. The other four corners had none. The bench with that read moved into rafin.sign.late_decision (commit a0e7b10) read ss_cold and tt again with the same figures to the last digit (2026-12-21 07:22-07:35 UTC, 751 and 674 s of ngspice beside other work).

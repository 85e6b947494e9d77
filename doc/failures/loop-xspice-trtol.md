# loop: the loop deck took twice the time points of the same deck without the logic

- Seen: 12 ns of the whole loop (tt, schematic) took 4854 time points with the logic's bridges in the deck and 2658 without them (rusage); `.options trtol=20` changed nothing in the first and cut the second; the steps sat near 1.2 ps around every peak of the tank's swing.
- Cause: ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE part ("Reducing trtol to 1 for xspice 'A' devices"), overriding `.options`; a deck with one pull-up and one inverter of XSPICE gave the same 4880 points as trtol=1 without them.
- Fix: the loop deck's control block sets `xtrtol=7`, ngspice's own override, which restores the default that the block benches use: the same 12 ns then took 2634 points with the bridges (2658 without).

# mmd: the differential divider buffer's second stage did not switch at ss

- Seen: the first differential divider buffer (a CML pair on both tank nodes, then a five-transistor amplifier whose NMOS tail had its gate on vdd, then two inverters), loaded by the first 2/3 cell, gave a divider clock of only -0.07-0.45 V at ss cold and -0.04-0.26 V at ss, 4.4 GHz, from a 0.3 V tank signal (sandbox runs of the buffer with the cell, schematic, 2026-12-20 17:10-17:14 UTC); at 3.5875 GHz it divided right at ss cold. Wider stages (pair 6-10 um, mirror 8-16 um, tail 6-8 um) did not help: the second stage's output s stayed at 0.10-0.85 V at ss and the clock's duty cycle at 0-0.3.
- Cause: the tail with its gate on vdd sat in triode with only 0.1-0.18 V across it, so the second stage's common source stayed low and its NMOS whose gate was at the first stage's low level (0.7 V) still conducted: the pair never switched on the first stage's 0.4 V of swing, and s could not rise to vdd. The mirror's slow rise also skews the duty cycle.
- Fix: an rppd tail (4.5 x 4 um) that sits near 0.4 V, where the common source follows the higher input and the other half turns off; a first stage with 25 % more swing (tail 1 x 3 um, loads 1 x 4.5 / 4.7 um); a third stage with a trip point below mid-rail (7.5 / 9 um) against the mirror's skew. Loaded by the final first cell (about 30 fF of clock): -0.05-1.19 V at ss and -0.09-1.22 V at ss cold at 4.4 GHz, duty cycle 0.45-0.58 over the five corners (sandbox runs, schematic, 2026-12-20 17:30-17:34 UTC).

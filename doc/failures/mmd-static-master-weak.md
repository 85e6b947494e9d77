# mmd: the static cell's master did not settle in its half period

- Seen: at ss, 3.92 GHz, the second cell's master nodes (clocked AOI21 and NAND2) rose only to 0.45-0.7 V during their low half period, the slave passed a mid level, and the second cell's modout sagged from 1.3 V to 0.45 V over 0.5 ns (scratch decks in build/mmd, schematic).
- Cause: three 0.8 um PMOS in series (a logic input, the M-or-p pair, the clock) charging the slave's gates, and a clock from the first cell whose low phase was short and only reached 0.17 V (its 0.5 / 1.0 um inverter into about 10 fF).
- Fix: master PMOS 1.4 um (AOI21) and 1.0 / 1.2 um (NAND2), the first cell's fout inverter 1.0 / 2.0 um.

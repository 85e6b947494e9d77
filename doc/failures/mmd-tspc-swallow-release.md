# mmd: the first cell added a fin period after each swallow

- Seen: at ss, 3.5875 GHz, ratio 29 (p0 = 1) divided by 30 and then 31 as the first cell's flag flop was resized: after the swallow the flag m0 fell about 100 ps after the fin edge, x1 reached only 0.75-0.9 V by the next edge, the state rose only to 0.3-0.9 V and the cell swallowed again (scratch decks in build/mmd, schematic).
- Cause: the release path is three gates (y2 falls, mb rises, the inverter drops m0) and then a three-PMOS stage-1 pull-up that can only work while fin is low; a 1.6 / 1.0 um inverter on mb, a 1 um set NMOS in rafin_mmd on m0 and a 0.6 um stage-2 stack made it miss the edge. A variant whose flag flop gave m0 directly (stage 1 a NOR of fout and the inverted modin) released faster but missed its own set-up window at tt, 4.5 GHz, and was dropped.
- Fix: stage-2 stacks 1.4 / 1.2 um, mb's PMOS 1.4 um into a 1.2 / 1.0 um inverter, the set NMOS 0.5 um: ratio 29 right at ss at 3.5875 GHz. The first cell's fout is also the inverse of its state, which gives the second cell's flag two fin periods, not one, to come back.

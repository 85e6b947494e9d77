# mmd: the first cell's flag flop at 4.4 GHz at ss: two designs that failed

- Seen (1): flop M's stage 2 and stage 3 at 2.0 um each (from 1.2 and 0.5 um) to bring M up sooner: M glitched high every one or two fin periods at ss and ss cold, 4.4 GHz (a chain of the first two cells, ratio 4 + p0 + 2 p1, periods of 1.9-2.1 fin periods instead of 5-7; sandbox runs, schematic, 2026-12-20 17:29 UTC). Cause: at every edge where M stays 0, stage 2 discharges and, until it has fallen, stage 3's NMOS stack pulls the held-high mb down; with a stronger stack the dip crossed the M inverter's threshold. Kept: stage 2 at 2.0 um, stage 3's NMOS stack at 1.5 um (no glitch at any corner in the mmd and mmd_ratio benches).
- Seen (2): flop M rewritten so that its stage 3 gives M directly (stage 1 a clocked NOR2 of NOT A and NOT modin, no inverter after stage 3, flop R its second stage 2 and 3): right at tt up to 3.6 GHz, but at ss and ss cold, 4.4 GHz, M never rose (sandbox runs, schematic, 2026-12-20 17:35-17:37 UTC). Cause: NOT A comes an inverter after A, and stage 1 can charge only while fin is low: at 4.4 GHz at ss the window between A's rise and the next edge left x2 below 0.2 V. Not kept.
- The cell in the tree divides right up to 4.0 GHz at ss and ss cold; at 4.4 GHz the swallow's release is late and a rises to only 0.8 V after it (see the failure note on the divider's speed at ss).

# mmd: TSPC stage 3 shares charge with its middle node

- Seen: at ss the first cell's state node, held high while fin was low, sagged from 1.1 V to 0.4-0.6 V every low half period; a divide-by-2 test of the cell (divider buffer, the TSPC cell, a static cell as its load) divided by 3 at 4.0 and 4.2 GHz (schematic).
- Cause: stage 3's pull-down was node - NMOS(y) - middle - NMOS(fin) - ground; while fin is low, y is precharged high, so the NMOS on y joined the held node to the middle node, which the previous evaluation had left at ground.
- Fix: the clock NMOS sits next to the output in both flops (node - NMOS(fin) - middle - NMOS(y) - ground): while fin is low it isolates the node and the middle node stays at ground; the same test then divided by 2 at 4.0 GHz at ss.

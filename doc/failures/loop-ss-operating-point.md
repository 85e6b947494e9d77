# loop: no operating point of the whole loop at the slow corner

- Seen: benches/loop_tb_lock.py at ss (1.14 V, 105 C, slow passives, schematic) stopped at its first step: the operating point of the whole loop failed after dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point (singular matrix at the filter's R3 and at the divider buffer's output xpll.divclk). The same deck converges at tt and ff.
- Cause: not isolated yet. The divider's dynamic (TSPC and clocked-CMOS) nodes and the self-biased, AC-coupled buffers give Newton no well-defined DC solution from the default start; the divider's own bench met the same at ss and starts from a power-up (uic) instead.
- Fix: open (signoff/pending, corners_loop). The candidates are a power-up start of the loop deck, as the divider bench does, with the filter's preset held by initial conditions, or node sets for the divider's state.

# loop: no operating point of the whole loop at the slow corner

- Seen: benches/loop_tb_lock.py at ss (1.14 V, 105 C, slow passives, schematic) stopped at its first step: the operating point of the whole loop failed after dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point (singular matrix at the filter's R3 and at the divider buffer's output xpll.divclk, every node voltage NaN in the last iteration). The same deck converges at tt and ff.
- Cause: the KLU solver. The same op deck at ss (2026-12-19, 13:42 UTC, copied out of the bench's run folder and run with its OSDI setup) fails with KLU in every stepping method, also with itl1 = 500 and 50 gmin and source steps, and also without rshunt; with ngspice's default Sparse solver its gmin steps still fail but source stepping converges (vctrl 0.286 V with the filter open, the divider's nodes at their reset state).
- Fix: the bench's operating-point deck runs with Sparse (its transients keep KLU, which is twice as fast there and starts from that state through node sets). The loop bench at ss then passes its operating point and its open-loop runs (2026-12-19, 13:44-13:50 UTC).
- Seen again (2026-12-20, the varactors on the kit's quasi-static model, schematic): at ss the operating-point deck failed with Sparse too (every gmin step and source stepping), and so did the open-loop transient's own first point with KLU and node sets ("Transient op failed, timestep too small"); at tt and ff both converged. The same decks with 1 Gohm of rshunt in place of 10 Gohm converged by source stepping, with KLU and with Sparse; gmin 1e-11 and more source or gmin steps did not (decks copied out of the bench's ss run folder, 12:24-12:37 UTC).
- Fix: the loop bench's decks take 1 Gohm of rshunt at every corner (1.2 nA a node at 1.2 V: the pump holds the filter's drift with 48 fs of offset, see the bench's deck comment).

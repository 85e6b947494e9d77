# mmd: the bench's operating point did not converge at ss

- Seen: every deck of benches/mmd_tb_fmax.py stopped at ss with "Transient op failed, timestep too small; trouble with node inp" (later "xbuf.gp"), gmin and source stepping failed; with rshunt = 1e10 one deck (4.2 GHz) still failed.
- Cause: the divider's dynamic nodes and the buffer's self-biased, AC-coupled input give Newton no well-defined DC solution from the default start at the slow corner.
- Fix: the benches start with uic (every node at 0 V, the supply on: a power-up) and measure only after two output periods, by which time the buffer's bias (30 kohm, about 50 fF: 1.5 ns) and the chain have settled.

# loop: no operating point of the whole loop at the slow corner

- Seen: benches/loop_tb_lock.py at ss (1.14 V, 105 C, slow passives, schematic) stopped at its first step: the operating point of the whole loop failed after dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point (singular matrix at the filter's R3 and at the divider buffer's output xpll.divclk). The same deck converged at tt and ff; with the blocks of 2026-12-19 (the flop's new latch, the VCO's varactor node behind 2 kohm) it converged at tt only through source stepping, with singular-matrix warnings at nodes of the flop, the PFD, the output buffer and the varactors.
- Cause: the dynamic (TSPC, clocked-CMOS, StrongARM) nodes of the divider, the PFD and the flop, and the self-biased AC-coupled buffers, give Newton no well-defined DC solution, and the filter's nodes have no DC path at all (the pump is off and the varactors' source/drain conduct nothing). A plain power-up (uic from 0 V) does not serve either: the bias's output gate filter (141 kohm, 4 pF) settles in microseconds, and in the first power-up runs the pump's reference was still rising 60 ns after the start while the control voltage drifted by 50 mV.
- Fix: the loop bench solves the operating point of the analog core alone (bias, pump, filter, VCO and coil, the two supplies and their decoupling), with the other blocks replaced by stand-ins of the same ports in that deck only and the filter held at its preset through 1 Mohm; every transient then starts with uic from that state (every other node at 0 V, where those blocks settle within nanoseconds). The core's operating point converges at tt, ss and ff in 3-4 s.

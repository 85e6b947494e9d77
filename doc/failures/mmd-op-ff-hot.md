# mmd: no operating point of the divider at ff hot

- Seen: the operating point of the divider buffer and rafin_mmd with the tank at rest (inp = inn = vdd through 50 ohm, p for 29, 1 Gohm of rshunt, as in the loop bench's operating point) converges at tt, ss, ss cold and ff with KLU and with Sparse, the divider clock at 0 V, but not at ff hot (every node NaN after gmin and source stepping; op decks outside the tree, schematic, 2026-12-20 17:55 UTC). Bisected: the buffer with cells 0-2 converges; adding the static cell 3 does not. The former divider converged there with its clock at mid-rail (0.58 V).
- Cause: not isolated. Likely the static cells' C2MOS latches with their clocks at DC levels and ff hot's leakage: with the first cell's clock at a rail the chain's static stages form loops whose only DC path is leakage and rshunt.
- Fix: open. No bench needs it now: the mmd benches start from a power-up (uic) and the loop bench runs at tt, ss and ff, where the operating point converges (at ss in the loop bench itself, 2026-12-20 18:04 UTC).

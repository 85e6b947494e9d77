# saff bench: the pump-and-bias operating point stopped on a singular matrix under the circuit fault

- Seen: in the fault run of CI run CI11 (7da53fa, 2026-12-20, the pump's reference diode with twice its fingers), the model bench's flop-offset part (the saff bench's pump_deck) stopped at ss and ff_hot: "singular matrix: check node n.xbias.xr2.nr1#i2" (the bandgap's R2), then gmin stepping converged, but the bench reads any singular-matrix line as a void run, so bw_min had no value at two corners and the fault was not judged caught, although bw_min fell from 1.82 to 0.99 MHz at tt, 1.83 to 1.02 at ff and 1.77 to 0.93 at ss_cold.
- Cause: the pump-and-bias deck had no DC path for the bias's internal nodes while Newton starts; the model bench's own pump decks carry rshunt = 1 Tohm for the same reason (a singular matrix in the bias block at code 15).
- Fix: the same 1 Tohm rshunt in pump_deck. Runs (schematic, model): the faulty copy at ss and ff_hot (`signoff sim signoff/rafin.toml model --corner ss,ff_hot`, 2026-12-20 21:04-21:14 UTC) now gives bw_min 0.94 and 0.99 MHz, below 1.4; the tree's model bench at the five corners (21:02-21:14 UTC) prints every figure of CI11's model runs unchanged.

# rafin_cp: one-sided pulses moved the source current

- Seen: in the first pump (Miller capacitor 1 pF straight from the amplifier's output vbp to the dummy node, no other capacitor on vbp), a 2 ns up-only pulse raised Iup from 197 uA to 310 uA by the pulse's end, and the both-on net current read -25 uA (12 %) 16 ns later (rafin_cp at code 7, 0.6 V, tt, transient with 50 ohm / 30 ps drives).
- Cause: the pump's own PMOS source is the amplifier's output stage. While up steers it into out, the dummy node keeps only the sink current and falls (200 uA / 2.7 pF); the Miller capacitor carried 0.67 of that fall onto the source's gate. The error grows as the loop's second pole times the pulse length.
- Fix: a 4 pF capacitor from vbp to vdd and a 3 pF dummy capacitor, keeping Cc = 1 pF: only 0.18 of a dummy excursion reaches the gate, and the loop's unity gain drops to ~1-2 MHz. The same 2 ns pulse now moves Iup by ~8 % at its end and the both-on net current reads 0.04 %. Pulses near lock last picoseconds, where the error is well under 1 %.

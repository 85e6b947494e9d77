# dtc: big bits heavier than binary with the switch gates on the code lines

- Seen: with each switch's gate driven straight from its code line through 500 ohm (a logic gate's output resistance), the delay stepped up at the carries into bits 5, 6 and 7 by 1.3, 3.3 and 3 ps more than binary (LSB 1.9 ps; a scratch run of the chain, schematic, tt); with the code lines driven through 1 ohm the steps were gone.
- Cause: as node a rises, an on-switch's channel pulls its gate up through the gate capacitance; the gate then relaxes through the line's resistance. A bigger bit has a bigger gate behind the same 500 ohm, so its gate stays bootstrapped longer during the edge, its switch conducts better and its capacitors count for more.
- Fix: a two-inverter buffer per bit whose output inverter is scaled with the bit (0.15 / 0.3 um, m = 2^k), so every unit switch has the same gate resistance and capacitance; the carry steps are now within the smooth curve (DNL 0.09 ps over the 282 ps span at tt).

# mmd: the divider buffer's gain at the slow corners

- Seen: at ss, 4.5 GHz, from a 0.3 V tank signal, the former buffer (self-biased 2/4 um, then 2/4 and 3/6 um inverters) gave fin 0.23-0.96 V, and the first cell alone failed to divide by 2; each stage had a gain of only 1.1 (0.45 Vpp at the first gate, 0.5 at the second, 0.57 at the third). Adding the first cell's retiming flop (2.6 um more clocked gates on fin) made 29 come out 31 at ss, 3.5875 GHz. At ss cold (-40 C) fin reached only 0.15-0.95 V at 3.5875 GHz, and the divider did not divide (no output edge) even with the former cells (sandbox decks, schematic).
- Cause: a self-biased CMOS inverter sits at mid-rail with both devices at Vgs = vdd / 2 = 0.57 V, near threshold at the slow corners (at -40 C the threshold is highest), so its current into its own and the next stage's capacitance bounds its swing at 4 GHz; a fourth stage shifted the duty cycle (the DC-coupled stages after the first do not restore it) and stuck the first cell.
- Fix (part): stages 3/6, 3/6 and 5/10 um: fin 0.02-1.15 V at ss, 3.8 GHz, from a 0.3 V tank. The benches had also driven the buffer with 0.3 V a side where the vco bench gives 0.40-0.45 V in the top bands (band 13, every corner that reached it); at 0.38 V a side through 515 ohm (the benches' figures now) the divider divides 28, 29 and 30 right at ss cold up to 3.5875 GHz (3.69 GHz wrong: below the band's top) and at ss up to 4.0 GHz (4.125 GHz wrong; mmd bench, schematic), short of the 4.39 GHz asked at ss (15 % above band 15's top). What is left to try: a larger share of the tank's swing at the first gate (coupling capacitor), the buffer's first stage from both tank sides, or a current-mode first stage.

# saff: the sense stage decides long after the clock's edge

- Seen: with d against a vdd/2 reference from two equal resistors (input pair 2 um, tail 4 um), q came out 1 (feedback leads) until d lagged the clock by 150-200 ps (a scan of the saff deck, schematic, tt); against INV(d) it flipped at +20..+30 ps.
- Cause: the tail conducts fully only once clk nears vdd, and with one input at 0.6 V that device has ~0.15 V of overdrive against ~0.8 V on the other, so a d that rises anywhere in a window of some 100 ps wins; with complementary inputs the window is shorter but still starts 20-30 ps after the clock's vdd/2 crossing.
- Fix: inputs dd = INV(INV(d)) and its complement d1 = INV(d), which cross 15-20 ps after d does, and a faster stage (pair 4 um, tail 8 um, cross-coupled 2 um); this moves the flip point near zero in scratch runs but leaves the stall of the saff-stall note.

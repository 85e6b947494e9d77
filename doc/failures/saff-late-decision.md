# saff: the sense stage decides long after the clock's edge

- Seen: with d against a vdd/2 reference from two equal resistors (input pair 2 um, tail 4 um), q came out 1 (feedback leads) until d lagged the clock by 150-200 ps (a scan of the saff deck, schematic, tt); against INV(d) it flipped at +20..+30 ps.
- Cause: the tail conducts fully only once clk nears vdd, and with one input at 0.6 V that device has ~0.15 V of overdrive against ~0.8 V on the other, so a d that rises anywhere in a window of some 100 ps wins; with complementary inputs the window is shorter but still starts 20-30 ps after the clock's vdd/2 crossing.
- Fix: first inputs dd = INV(INV(d)) and d1 = INV(d) with a faster stage, which moved the flip point near zero but left the stall of the saff-stall note; then the clocked stage was given up for a symmetric arbiter, whose two inputs (reference and feedback) go through identical edge catchers, so its zero sits at coincidence by symmetry (saff-stall note, rafin_saff's header).

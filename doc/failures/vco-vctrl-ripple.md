# rafin_vco: the tank's second harmonic rode on the control voltage

- Seen: the transistor loop (benches/loop_tb_lock.py, schematic, tt) read 38 mV peak to peak on vctrl over its last microsecond; the vco bench with the same circuit read 37.7 mV on vctrl (tt, band 8 at 0.612 V, the filter's R3 and C3 at the input), at twice the tank's frequency.
- Cause: the two varactors, gates on outp and outn and source/drain tied together on vctrl, draw their channel charge's second harmonic in phase: a common-mode current at 7.2 GHz into vctrl, which returned through the filter's C3 (28 ohm there) and rode on the filter's output.
- Fix: the varactors' source/drain moved to a node of their own, vvar, reached from vctrl through Rv = 2.0 kohm (rppd) and held by Cv = 0.60 pF (cap_cmim, 37 ohm at 7.2 GHz); 0.6 pF of the filter's C3 moved into Cv (C3 0.8 -> 0.2 pF), so the loop's third pole stays where it was (lf bench, which now loads vctrl with Rv and Cv: 1.233 MHz, 58.1 deg, 2.06 MHz at tt, 55.1 deg at ss, against 1.234 MHz, 58.1 and 55.0 deg before). vco bench, tt, band 8 at its preset: 3.5 mV peak to peak on vctrl, 45 mV left on vvar; the capacitance into vctrl is 888 fF (285 fF before), the filter's C3 600 fF less.

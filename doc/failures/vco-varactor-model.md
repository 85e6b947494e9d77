# vco: the varactors' RF model set the whole loop's run time

- Seen: on the loop's open-loop deck at tt (40 ns, the whole logic, schematic, 2026-12-20 11:55-12:05 UTC, 8 cores at load 4-8) the transient took 213 time points a ns with 13 % of its steps rejected, 3.8 s of ngspice a ns; 41 of the 63 points of a VCO period fell in two ~40 ps windows after the tank's zero crossings. The same deck with the varactors on the kit's quasi-static model (rfmode=0) took 125 points a ns, every step at the 8 ps bound, none rejected: 1.8-2.0 s a ns. An RC (2 kohm, 0.6 pF) between vctrl and the varactors' source/drain changed neither (3.9 and 2.1 s a ns).
- Cause: the kit's RF model of sg13_lv_nmos (rfmode=1) gives every instance a non-quasi-static channel of five collocation nodes (swnqs = 5) and gate and bulk resistance networks, whose fast internal nodes the truncation-error control follows at every tank crossing. With it the tank also stopped with "timestep too small" at vctrl when the VCO's supply was 50 mV low (the vco bench's deck, band 8).
- Fix: the varactors use the quasi-static model, with the cells' gate access resistance (the RF model's rgo plus its sheet term, 72 ohm a cell) put back as a series resistor, 4.5 ohm for 16 cells, which gives the RF model's Q at the window's middle (53 at vctrl 0.6 V, ac, tt). The quasi-static C-V spans less (11 cells gave Kvco 100-116 MHz/V in band 8 at tt against 156-167), so 16 cells replace 11 and the fixed capacitor goes from 13.57 to 13.07 um square. The numbers are in the VCO's header.
- Check against the RF model's 11 cells (the vco bench's deck, band 8, tt, 4 ps, 2026-12-20 12:11-12:14 UTC): 3.5838 against 3.5841 GHz at 0.6 V, Kvco 155 / 164 against 156 / 167 MHz/V either side of 0.6 V, band 0 at 0.3 V 3.3024 against 3.3054 GHz, band 15 at 0.9 V 3.9176 against 3.9208 GHz, swing 1.465 against 1.496 Vpp; supply pushing (the core's supply 1.20 to 1.25 V, band 8 at 0.6 V, 12:19-12:20 UTC) -119.9 against -128.8 MHz/V.
- The vco bench (16 bands x 4 voltages) at the five corners (`signoff sim signoff/rafin.toml vco --corner tt,ss,ff,ss_cold,ff_hot`, 2026-12-20 13:20-13:24 UTC, schematic), quasi-static against the RF model (the same bench, 12:54-13:08 UTC): fmin 3.3026 / 3.1996 / 3.4141 / 3.1972 / 3.4163 GHz against 3.3056 / 3.1997 / 3.4221 / 3.1976 / 3.4254 (at most 3.55); fmax 3.9171 / 3.8224 / 4.0041 / 3.8291 / 3.9998 against 3.9202 / 3.8149 / 4.0227 / 3.8209 / 4.0167 (at least 3.70); overlap 117.5 / 90.9 / 137.4 / 98.9 / 121.4 % against 116.0 / 99.9 / 138.0 / 107.2 / 118.0 (at least 30); Kvco of band 8 159.2 / 153.9 / 161.7 / 166.9 / 147.4 MHz/V against 160.6 / 165.2 / 156.8 at tt, ss, ff, over every band 140-184 MHz/V at tt against 156-183; band 8's swing 1.483 / 1.350 / 1.629 Vpp against 1.514 / 1.401 / 1.643 at tt, ss, ff, the highest tank peak 1.583 V against 1.590 at tt; the capacitance into vctrl 407 against 285 fF at tt (it adds to the filter's C3: the model takes it from the VCO's own ac run).
- Left: the divider buffer's least swing at ss_cold fell from 0.786 to 0.645 V (the divider does not divide at ss_cold with either model: see mmd_speed_ss).

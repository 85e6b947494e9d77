# model bench: 15 minutes a corner

- Seen: the model bench on this tree's blocks took 880 s at tt, 801 s of it ngspice, one run at a time (`signoff sim signoff/rafin.toml model --corner tt`, 2026-12-19 20:42-20:57 UTC, schematic, on 8 cores at load 9-11); an earlier run of the same bench took 10.5 to 17 minutes a corner. The fault check runs it again at the five corners after the loop has finished, so its time adds straight to CI's. Its ngspice seconds by part: VCO tuning 180 (16 transients of 10.5 ns, six control voltages each), the pump's gain 194 (seven transients of 19 ns at 2 ps steps, 28 s each, for codes 0, 1, 2, 4, 7, 8 and 15), the DTC 307 (the dtc bench's two runs, codes 0 to 175), the VCO's impulse sensitivity 75, the VCO's noise 20 (24 phases), the rest 14; the logic against the model 63 s more.
- Cause: the bench measured more than its rows use. No row uses a pump code other than the register table's (code 7 in every band after reset); the converged DTC gain sets codes up to one VCO period (125 codes at tt), not the 175 measured for an LMS start at +30 %; 12 noise phases give the VCO's L(f) within 0.05 dB of 24; the 0.75 V tuning point lies within 0.9 MHz of the chord through its neighbours.
- Fix: the pump measured at the table's codes only (the plant's other codes scaled by the legs' design ratio, within 1.7 % of the measured codes 4 to 15 and 3.7 to 8.6 % low for codes 0 to 2 on the run above; no row uses them); the DTC's codes sized from the dtc bench's first run (one VCO period at 3.55 GHz plus 10 % and 2 codes; the codes above are extended along the LSB for the LMS's start); 12 noise phases; five tuning points (0.3, 0.45, 0.55, 0.65, 0.9 V). Same bench at tt, 2026-12-19 20:58-21:08 UTC (and 4 ps steps in the impulse-sensitivity run, since reverted): 596 s, 513 s of ngspice (tuning 123, ISF 58, noise 12, pump 33, DTC 267, the rest 20), with bw_min, bw_max, pm_min, lock_time and frac_spur unchanged to the printed digits. Tried and taken back: 4 ps steps in the impulse-sensitivity run (17 s less) moved the free-running VCO's L(f) by 3.4 dB at 100 kHz, 1.8 dB at 1 MHz and 1.0 dB at 10 MHz and rj_frac by 3 %.
- Runs of the bench as committed (the pump's operating point seeded as in the failure note on it, 2 op runs more), 2026-12-19, schematic, one corner at a time on 8 cores at load 7-9: tt 476 s (411 s of ngspice, 22:10-22:18 UTC), ss 423 s (351), ff 560 s (480), ss_cold 435 s (357, 21:56-22:03), ff_hot 561 s (485, 22:35-22:44); the figures of tt, ss and ff the same as before the fix to the printed digits.
- Still open: the DTC is the largest part, 152-271 s (the dtc bench's own procedure: a first run of 11 periods, then about 1.2-1.6 s a code, and at ff it measures 218 codes for its 1.48 ps LSB); then the tuning of 16 bands, 95-113 s, and the logic, 50-65 s. ff and ff_hot stay above the 8 minutes aimed at.

# VCO tail reference: the beta multiplier's PTAT current left the tank too small at ss_cold

- Seen: the vco bench fed the VCO tail's reference `itail` from an ideal 50 uA source, while the chip feeds it from rafin_bias's ivco_ref, then a 5x copy of its beta multiplier (PTAT/R): 49.8 / 53.7 / 46.9 / 32.4 / 76.6 uA at tt / ss / ff / ss_cold / ff_hot (bias bench, 2026-12-20 17:23-17:25 UTC, schematic), and the tail mirrors it 28x. With the bench taking the reference from rafin_bias as rafin_pll wires it (`signoff sim signoff/rafin.toml vco --corner C`, schematic, 2026-12-22):
  - ss_cold (01:32-01:34 UTC): the bench stopped at band 0, vctrl 0.3 V: "no steady oscillation (swing 0.774 V, -7.78 % from the first half of the window)". The tank, started from the bench's kick, was still decaying at 3.5 ns, 0.18-0.23 V a side and falling, against the 0.26-0.3 V that the divider and output buffers were sized with. The range rows were not measured there.
  - ff_hot (01:33-01:35 UTC, 79 s of ngspice): every row met (fmin 3.4115, fmax 3.9741 GHz, overlap 91.6 %), 76.3 uA into the tail, differential peak 1.03-1.07 V, the tank 0.65-1.78 V; the largest voltages over a cycle: varactor Vgs 1.48 V, band switch Vgs 1.34 V, pair Vds 1.17 V, divider buffer input Vgs 1.30 V, all below the kit's ratings (SG13G2 Process Specification Rev. 1.2, section 2.1: VGS <= 1,65 V; the sg13_lv model library's 1.5 V drain-source range).
- Cause: the amplitude goes with the tail current (about 7 mV a side for each uA of reference, 0.244-0.385 V over 40-60 uA at ss_cold, band 0 at 0.3 V; 6 ns trial decks of the bench's deck with an ideal source, 01:36-01:38 UTC) and moves little with temperature at a fixed current (at 50 uA: 0.315 V at ss_cold, 0.300 at ss, 0.334 at tt). A PTAT reference, low at -40 C, was the wrong shape: the slow, cold corner got 32.4 uA.
- First fix, not kept: ivco_ref as a 5.5x copy of the bandgap's branch current (the current that feeds the pump's reference): 54.83 / 50.29 / 60.33 / 49.15 / 62.58 uA (bias bench, 01:39 UTC). The vco bench met every row at the five corners with a least amplitude of 0.308 V a side (ss; 01:39-01:45 UTC), but the tank's frequency falls faster with its amplitude at large swing (band 10 at 0.6 V, tt, ideal source, 10 ns trials, 01:48-01:49 UTC: 0.00 / -0.25 / -0.44 / -0.55 MHz/uA over 40-45 / 45-50 / 50-55 / 55-60 uA), and the model bench puts that pushing on the reference's noise (about 20 pA/rtHz at 1 MHz): -0.46 / -0.08 / -0.62 MHz/uA at tt / ss / ff, fractional jitter 0.775 / 0.599 / 0.848 ps, of which 0.63 / 0.12 / 0.80 ps from the reference (`signoff sim signoff/rafin.toml model --corner C`, 01:43-01:47 and 01:50-01:55 UTC): the ff figure above the 0.8 ps target that 0.45 ps had met.
- A filter on the copy's gate was tried and not kept: 40 kohm and 4 pF from vg to the copy's gate halved the reference's noise at 1 MHz (10.9 against 21.7 pA/rtHz, tt), but the bandgap's amplifier had to charge the 4 pF through the resistor: after en the reference stayed under 26 % of its value for 1 us (tt; a trial deck, 01:50 UTC), against the sequencer's 512 ns of bias wait. A filter fast enough for 512 ns (a corner above 1.5 MHz) leaves the noise near the loop's bandwidth almost as it is.
- Fix: ivco_ref is a 5x copy (Mpv, 10 fingers of 2 um / 2 um on the bandgap's gate vg): 49.86 / 45.73 / 54.85 / 44.69 / 56.90 uA (bias bench, 01:56-01:57 UTC), x 1.27 over the corners instead of x 2.36, tt where it was. The vco bench (01:57-02:06 UTC, 78-107 s of ngspice a corner) meets every row at the five corners and reads the least amplitude 0.282 V a side (ss, band 0 at 0.3 V; ss_cold 0.290, tt 0.337, ff 0.399, ff_hot 0.399); the largest voltage against a rating is the varactor's Vgs, 1.43 V at ff (1.65 V). The model bench: pushing -0.28 / -0.51 / -0.54 MHz/uA at tt / ff / ff_hot, fractional jitter 0.566 / 0.657 / 0.841 ps (0.34 / 0.59 / 0.73 ps of it from the reference), every row met (01:59-02:08 UTC); the stretch target of 0.8 ps is missed at ff_hot (0.63 ps with the ideal 50 uA, a current the chip never gave there). No share of the beta multiplier helps: any mix that holds ss and ff within +-10 % of their old currents leaves ss_cold at 40 uA or less (0.245 V).
- Cost: against their old currents ss runs 15 % below, ss_cold 38 % above, ff 17 % above and ff_hot 26 % below (the bandgap copy's spread is rppd's: least at wcs); ss's least amplitude, 0.282 V, sits at the divider buffer's design figure. The bandgap's amplifier loop, broken at the PMOS gates with their load kept, went from 4.5-8.7 MHz / 62-74 deg to 3.2-6.0 MHz / 71-80 deg of unity gain / phase margin (trial decks, 02:05-02:06 UTC), and its start-up from en from 25-87 to 38-115 ns to the first 99 % crossing, within 2.5 % 200 ns after en and 0.00 % at 500 ns, inside the sequencer's 512 ns (bias bench).
- Open: the tank's amplitude still spreads 0.28-0.50 V a side over the bands and corners with a reference that does not know it; an amplitude control would hold it, and with it the pushing and the reference's share of the jitter. At ss and ss_cold the swing of band 0 still moves 2.5 % and 2.9 % between the halves of the bench's read window (settle_swing_pct; the bench's limit is 3 %). The bank fault (circuit_vco_bank_bit0) still fails band_overlap at ss, 29.1 % against 30 % (a patched copy, 02:09-02:11 UTC; ss_cold 34.5 %), less clearly than the 25.6 % that its description gives.

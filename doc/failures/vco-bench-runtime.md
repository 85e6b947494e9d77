# vco bench: 10 to 13 minutes a corner

- Seen: the vco bench took 780 s of ngspice at tt, 649 s at ss and 617 s at ff (`signoff sim signoff/rafin.toml vco --corner C`, the bench of commit 327331e, 2026-12-20 12:04-12:17, 12:22-12:33 and 12:41-12:51 UTC, schematic, one corner at a time on 8 cores, load averages 7-10), against 5 minutes aimed at; CI runs it at the five corners beside the loop.
- Cause: it ran 16 bands x 7 control voltages, 112 transients of 8 ns at 4 ps steps, and read each over 4.5-8 ns. The rows read only the window's ends (0.3 and 0.9 V of every band; the overlap's step at 0.6 V), Kvco the pair 0.55 / 0.65 V. The 8 ns came from the start: the tank held 0.05 V either side of vdd at the operating point makes the coil carry 12 mA, 0.30 pJ in its 4 nH, twice the settled tank's energy, so the swing overshot by 25 % (band 8 at 0.6 V, tt) and took about 4 ns to settle.
- Fix: four control voltages a band (0.3, 0.55, 0.65, 0.9 V; the frequency at 0.6 V from the cubic through them), a start from 0.03 V (7.3 mA, 0.107 pJ, against 0.10-0.17 pJ settled over the bands at ss, tt and ff) and a read window of 1.5-3.5 ns: 64 transients of 3.5 ns, still at 4 ps steps. Each point must hold its swing within 3 % and its frequency within 300 ppm between the window's halves, or the bench fails; it prints the largest of each (settle_swing_pct, settle_freq_ppm) and the offset of vctrl from its point over the window (dvctrl_min_mv, dvctrl_max_mv). Tried first: a 0.02 V start (0.047 pJ) with 100 ppm; at ff band 0 at 0.3 V was still growing (101 ppm between the halves, 12:36 UTC).
- Check, old / new bench, schematic, same netlists; the new one `signoff sim signoff/rafin.toml vco --corner C` started 12:54 (tt), 12:57 (ss) and 13:00 UTC (ff), load averages 8.1-8.4 at their starts:

  | figure | tt | ss | ff |
  | --- | --- | --- | --- |
  | fmin_ghz | 3.30540 / 3.30555 | 3.19934 / 3.19969 | 3.42212 / 3.42212 |
  | fmax_ghz | 3.92076 / 3.92022 | 3.81523 / 3.81488 | 4.02320 / 4.02274 |
  | overlap_pct | 116.84 / 116.00 | 100.39 / 99.85 | 138.32 / 137.96 |
  | kvco_min / max_mhz_v | 156.2 / 155.7, 183.4 / 183.1 | 154.2 / 152.4, 174.8 / 173.3 | 136.2 / 136.6, 191.3 / 191.7 |
  | kvco_b8_mhz_v | 161.4 / 160.6 | 166.3 / 165.2 | 156.3 / 156.8 |
  | fmid_b8_ghz | 3.58407 / 3.58431 | 3.48556 / 3.48578 | 3.69182 / 3.69192 |
  | band_3p5875, vctrl_3p5875_v | 8, 0.6206 / 8, 0.6196 | 11, 0.5365 / 11, 0.5360 | 5, 0.5393 / 5, 0.5396 |
  | ivco_ma, ibuf_ma | 1.460, 1.567 / 1.456, 1.568 | 1.421, 1.237 / 1.406, 1.242 | 1.544, 1.901 / 1.554, 1.909 |
  | pwr_mw | 3.693 / 3.689 | 3.087 / 3.075 | 4.404 / 4.426 |
  | swing_vpp, swing_min_vpp | 1.496, 1.291 / 1.514, 1.309 | 1.391, 1.130 / 1.401, 1.156 | 1.628, 1.435 / 1.643, 1.451 |
  | vpeak_v | 1.590 / 1.590 | 1.542 / 1.544 | 1.675 / 1.678 |
  | cvctrl_ff | 284.9 / 284.9 | 251.8 / 251.8 | 311.4 / 311.4 |
  | divbuf_trise / tfall_ps | 28.57, 24.44 / 28.44, 24.36 | 40.48, 33.76 / 40.39, 33.70 | 20.20, 18.21 / 20.42, 18.36 |
  | divbuf_vhi / vlo_v, swing_min_v | 1.251, -0.028, 1.266 / 1.249, -0.028, 1.266 | 1.180, -0.007, 1.176 / 1.181, -0.008, 1.178 | 1.290, -0.020, 1.308 / 1.295, -0.023, 1.304 |
  | obuf_vpp | 1.267 / 1.268 | 1.186 / 1.188 | 1.325 / 1.325 |
  | ngspice s | 780 / 161 | 649 / 127 | 617 / 147 |

  Over the 16 bands Kvco moved by -0.46 to -0.14 % (tt), -1.16 to -0.39 % (ss) and -0.09 to +0.34 % (ff), the 0.6 V frequencies by +0.03 to +0.35 MHz. The swings read 0.7-2.3 % higher (the tank's swing still falls by up to 1.3 % across the new window; band 8's swing and currents are now the mean of its 0.55 and 0.65 V runs, not a 0.6 V run). The new bench at ss_cold and ff_hot (13:02 and 13:05 UTC): fmin 3.19762 and 3.42538 GHz, fmax 3.8209 and 4.01671 GHz, overlap 107.18 and 117.99 %, 156 and 144 s. The largest settling figures over the five corners: the swing -1.30 % (ss, band 0 at 0.3 V) and the frequency +101 ppm (ff, band 13 at 0.9 V) between the window's halves, against 3 % and 300 ppm.
- Neither bench reads the settled tank. The varactors' mean charge moves with the tank's swing, so once the tank swings vctrl sits 0.03-9.4 mV above its point, and it returns only through R3 (15 kohm) with C3 and the varactors, about 15.6 ns. In 50 ns runs of the new deck at tt (13:09-13:11 UTC), 45-50 ns after the start (vctrl within 0.4 mV), band 0 at 0.3 V ran 0.19 MHz, band 8 at 0.55 / 0.65 V 0.83 / 1.02 MHz below the new bench's figures, band 15 at 0.9 V 0.23 MHz above; band 8's Kvco was 158.7 MHz/V there, 160.6 in the new bench and 161.4 in the old.
- Still open: the bench writes four points a band to vco_tuning.csv; the logic bench's plant interpolates linearly, which on four points lies up to 0.41 MHz off at 0.6 V and 3.7 MHz at 0.45 / 0.75 V (on the old runs' curves). The curves in tests/cases come from the 7-voltage bench and are unchanged.
- Also seen, not from this change: at ss_cold the divider clock's high level stays near 0.75 V in bands 0 and 1 at 0.55-0.65 V (divbuf_swing_min_v 0.786 V in the new run, 13:02 UTC; a 16 ns run of band 0 at 0.55 V from the old 0.05 V start read 0.75 V from 5 ns on, schematic), against 1.18-1.31 V at the other four corners.

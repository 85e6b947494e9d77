# model bench: 15 minutes a corner

- Seen: the model bench on this tree's blocks took 880 s at tt, 801 s of it ngspice, one run at a time (`signoff sim signoff/rafin.toml model --corner tt`, 2026-12-19 20:42-20:57 UTC, schematic, on 8 cores at load 9-11); an earlier run of the same bench took 10.5 to 17 minutes a corner. The fault check runs it again at the five corners after the loop has finished, so its time adds straight to CI's. Its ngspice seconds by part: VCO tuning 180 (16 transients of 10.5 ns, six control voltages each), the pump's gain 194 (seven transients of 19 ns at 2 ps steps, 28 s each, for codes 0, 1, 2, 4, 7, 8 and 15), the DTC 307 (the dtc bench's two runs, codes 0 to 175), the VCO's impulse sensitivity 75, the VCO's noise 20 (24 phases), the rest 14; the logic against the model 63 s more.
- Cause: the bench measured more than its rows use. No row uses a pump code other than the register table's (code 7 in every band after reset); the converged DTC gain sets codes up to one VCO period (125 codes at tt), not the 175 measured for an LMS start at +30 %; 12 noise phases give the VCO's L(f) within 0.05 dB of 24; the 0.75 V tuning point lies within 0.9 MHz of the chord through its neighbours.
- Fix: the pump measured at the table's codes only (the plant's other codes scaled by the legs' design ratio, within 1.7 % of the measured codes 4 to 15 and 3.7 to 8.6 % low for codes 0 to 2 on the run above; no row uses them); the DTC's codes sized from the dtc bench's first run (one VCO period at 3.55 GHz plus 10 % and 2 codes; the codes above are extended along the LSB for the LMS's start); 12 noise phases; five tuning points (0.3, 0.45, 0.55, 0.65, 0.9 V). Same bench at tt, 2026-12-19 20:58-21:08 UTC (and 4 ps steps in the impulse-sensitivity run, since reverted): 596 s, 513 s of ngspice (tuning 123, ISF 58, noise 12, pump 33, DTC 267, the rest 20), with bw_min, bw_max, pm_min, lock_time and frac_spur unchanged to the printed digits. Tried and taken back: 4 ps steps in the impulse-sensitivity run (17 s less) moved the free-running VCO's L(f) by 3.4 dB at 100 kHz, 1.8 dB at 1 MHz and 1.0 dB at 10 MHz and rj_frac by 3 %.
- Runs of the bench as committed (the pump's operating point seeded as in the failure note on it, 2 op runs more), 2026-12-19, schematic, one corner at a time on 8 cores at load 7-9: tt 476 s (411 s of ngspice, 22:10-22:18 UTC), ss 423 s (351), ff 560 s (480), ss_cold 435 s (357, 21:56-22:03), ff_hot 561 s (485, 22:35-22:44); the figures of tt, ss and ff the same as before the fix to the printed digits.
- Still open: the DTC is the largest part, 152-271 s (the dtc bench's own procedure: a first run of 11 periods, then about 1.2-1.6 s a code, and at ff it measures 218 codes for its 1.48 ps LSB); then the tuning of 16 bands, 95-113 s, and the logic, 50-65 s. ff and ff_hot stay above the 8 minutes aimed at.
- Later (2026-12-20, schematic): the committed bench took 491.5 s at tt (407.1 s of ngspice; 11:55-12:03 UTC), 327.6 s at ss (280.0; 12:53-12:59) and 448.9 s at ff (382.0; 12:59-13:07), one corner at a time (`signoff sim signoff/rafin.toml model --corner C -j 1`) on 8 cores at load 5-9. Its DTC part was the largest: 189.8, 123.5 and 238.6 s (132.5k, 96.3k and 190.0k Newton iterations; codes 0..141, 0..95 and 0..217, every one measured), then the tuning of 16 bands (109.3, 81.5, 78.7 s), the logic against the model (67.3, 36.2, 52.4 s) and the impulse sensitivity (59.1, 41.6, 33.7 s).
- Cause: the nominal DTC's delay curve is smooth between the carries of its big bits (its units alike, their switches driven by buffers scaled with the bit), so most of its codes add nothing to the figures that the rows read. On the committed runs' delays of every code, a curve through a few codes gave the rows' figures back: a cubic spline through every 8th code read every delay within 0.018 ps at tt but missed the step at ss's carry into bit 6 (+0.15 ps above its neighbours) by 0.13 ps (frac_spur within 0.01 dB); in segments of 16 codes, 16k to 16k + 15, measured at their first, middle and last code, the parabola through the three read every delay within 0.013 ps (tt), 0.042 ps (ss) and 0.027 ps (ff), the INL within 0.0005, 0.010 and 0.007 ps and frac_spur within 0.001, 0.001 and 0.008 dB (the rest of the model evaluated offline on those delays). The pump's noise was run at every code though the jitter reads only the register table's (code 7).
- Fix: the DTC's codes 0..last (as before: one VCO period at 3.55 GHz plus 2 %, with 10 % and 2 codes to spare) are measured only at each 16-code segment's first, middle and last code and the last code (27, 18 and 42 codes at tt, ss and ff), one a 4 ns period with the dtc bench's own procedure (its first run, the reference placed after each code's predicted edge, its paced windows), and each other code's delay is read off the parabola through its segment's three (benches/model_tb.py, DTC_SEGMENT, dtc_codes_needed, dtc_segments, dtc_fill, with tests). The pump's noise is run at the table's codes only. Not cut: the tuning point at 0.9 V (the last segment of each band's transient, about 20 s): the logic locks ss at 0.786 V and ff at 0.740 V, on the chord from 0.65 to 0.9 V; without it (the plant's curve extrapolated from 0.55-0.65 V, the logic run offline on the committed runs' plants) lock_time read the same at tt and ss (10.884, 10.268 us) but ss locked at 0.773 V.
- Check, committed / new bench, the same netlists (schematic; the new runs `signoff sim signoff/rafin.toml model --corner C -j 1` at tt 13:21:58-13:28:43, ss 13:28:45-13:32:54, ff 13:32:56-13:38:41 UTC, 8 cores at load 2-7):

  | figure | tt | ss | ff |
  | --- | --- | --- | --- |
  | bw_min_mhz | 2.3551 / 2.3551 | 2.67562 / 2.67562 | 1.85379 / 1.85379 |
  | bw_max_mhz | 2.7871 / 2.7871 | 2.96874 / 2.96874 | 2.59552 / 2.59552 |
  | pm_min_deg | 52.3276 / 52.3276 | 47.6923 / 47.6923 | 55.182 / 55.182 |
  | lock_time_us | 10.884 / 10.884 | 10.268 / 10.268 | 10.924 / 10.924 |
  | lms_error_pct | 0.00040665 / 0.00024636 | 0.129286 / 0.129286 | 0.000266727 / 0.000114204 |
  | frac_spur_dbc | -36.1335 / -36.1297 | -36.0331 / -36.0406 | -42.3129 / -42.3191 |
  | rj_frac_ps | 0.364649 / 0.364649 | 0.413454 / 0.413454 | 0.332824 / 0.332824 |
  | rj_int_ps | 0.36121 / 0.36121 | 0.409755 / 0.409755 | 0.327781 / 0.327781 |
  | lms_event_error_pct | 0.00300676 / 0.00254714 | 0.848094 / 0.818963 | 0.000426504 / 0.000573405 |
  | dtc_lsb_ps | 2.28244 / 2.28246 | 3.34898 / 3.34898 | 1.48371 / 1.48371 |
  | dtc_inl_ps | 1.37771 / 1.37795 | 1.58066 / 1.56997 | 0.572911 / 0.579501 |
  | DTC part, Newton iterations | 132511 / 38211 | 96317 / 31100 | 189992 / 49773 |
  | DTC part, ngspice s | 189.8 / 84.9 | 123.5 / 36.5 | 238.6 / 78.2 |
  | ngspice s | 407.1 / 330.5 | 280.0 / 190.7 | 382.0 / 274.2 |
  | run s | 491.5 / 404.8 | 327.6 / 248.4 | 448.9 / 344.7 |

  bw_min, bw_max, phase margin, lock_time, rj_frac and rj_int read the same to the printed digits; frac_spur moved by at most 0.008 dB; lms_error by at most 0.00016 percentage points (at tt and ff the LMS's gain 150 us on lies within 1e-5 of its final value either way; at ss unchanged); the DTC's INL by at most 0.011 ps. The delays measured at the segments' codes read within 0.009 ps of the committed run's at tt (code 128, whose predecessor two periods back is now 120, not 126). The DTC part costs 71-74 % fewer Newton iterations. The machine ran slower during the new runs: the fixed-step tuning transients took 120.8 s (tt) against 109.3 s, the impulse sensitivity 74.0 against 59.1 s.
- Still open: the bench takes 4.1 to 6.7 minutes a corner (248-405 s here), above the 5 minutes aimed at on a busy machine. What is left is fixed by the rows' methods: the tuning of 16 bands (92-121 s: Kvco at 0.55 and 0.65 V after a start-up of 2.5 ns and two points; a shorter start-up or one point fewer below 0.55 V moves the frequencies at 0.55 and 0.65 V, which are still settling, and bw_max at ff reads 2.5955 MHz against at most 2.6), the logic against the model (45-59 s: two LMS runs of 300 us each in Icarus), the impulse sensitivity (36-74 s, 3 ps steps; 4 ps moved L(f) by up to 3.4 dB) and the DTC's first run (its 11 periods of paced windows, 14.7k iterations, now 38 % of the DTC part at tt).

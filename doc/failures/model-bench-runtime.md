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

## 2026-12-20: 11 to 14 minutes a corner in CI11, the divider's and the flop's runs added

- Seen: in the clean-clone CI run CI11 (7da53fa, 2026-12-20 19:57-21:03 UTC, schematic) the model bench took 683-840 s a corner (`signoff sim signoff/rafin.toml model --corner C`; run_s 765.5 tt, 683.2 ss, 770.9 ff, 840.0 ss_cold, 753.1 ff_hot), 551-677 s of it ngspice. By part at ss: the divider's short ratio run 135 s, the flop's offset 144 s (191.6 s at ss_cold), the VCO's tuning 79 s, the DTC 68 s, the pump's gain 46 s, the impulse sensitivity 39 s; then 66 s of frac_spur's Python (16 s its first pass, the rest the event-model LMS at its worst N) and 57 s of the logic's Icarus runs after it. The bench as committed, rerun on this tree (`signoff sim signoff/rafin.toml model --corner C --out build/runs/old_C`, tt 23:12:03-23:25:06 UTC, ss 23:12:06-23:24:19 UTC, two corners at a time, 8 cores at load 9-14): tt 781.1 s (596.2 of ngspice), ss 731.4 s (553.3), every figure the same as CI11's to the printed digits.
- Cause: work that gave no figure. (1) The divider's run wrote the N = 28.7 pattern's first 12 ratios (13 intervals, 122.9 ns at ss) for an edge table whose four carry histories all appear in the pattern's first four intervals; at every corner of CI11 each history's later edges read within 0.003 ps of its first. (2) The flop's flip point took 7 sign runs (12-13 s each: the first, which sets the source-to-pin shift, the +-1 ps bracket's ends and 4 bisections) to find one cell of 0.125 ps that lay at +0.059 to +0.063 ps at four corners and +0.185 ps at ss. (3) The event-model LMS ran its loop with 4 x 4 numpy products and numpy scalars a tick, 25 us a tick: 0.9 s a run of 37500 ticks, about 80 runs a corner. (4) The logic's three Icarus runs (lock and two LMS starts, 57-75 s) waited for every ngspice run and the model's Python, though the plant that they run against is known once the VCO's tuning, the filter, the pump's gain, the bias, the DTC and the flop are measured. (5) frac_spur's first pass computed the spur of each of the LMS's two gains even when both starts had converged to the same gain.
- Fix (benches/model_tb.py, rafin/model.py): (1) the divider's run writes 29, 29, 28 after the power-up's 28 (MMD_SEQUENCE: the pattern's first four intervals, 28, 29, 29, 28, whose edges hold (28, 28), (28, 29), (29, 29), (29, 28)), and ends 0.3 ns after the last interval's edge as before; the divider's contract over the whole pattern and every change of 28, 29 and 30 stays the mmd ratio bench's. (2) The flip cell by a walk on the bisection's own grid (bisection_grid, walk_cell, flip_walk): the first run as before, then the two ends of the cell 0 to +0.125 ps, one run more a cell towards the flip when they do not read 1 and 0; the flop's decision is monotonic, so the walk ends in the cell that the bisection ends in, with the same runs at its ends (the walk leaving the +-1 ps bracket falls back to the saff bench's bisection): 3 sign runs, 4 at ss. (3) lms_run's loop in plain Python floats (the same equations; the gains bit for bit the same, the edges within 1e-25 s, tested against the loop through LoopSim's hook): 0.15 s a run. (4) The measurements the plant takes come first, then the logic's runs go in the background (one at a time, LOGIC_WORKERS) beside the remaining ngspice parts (the impulse sensitivity and noise, the coil, the pump's, filter's, DTC's and PFD's noise, the divider; still one ngspice at a time) and the model's Python; the lock run starts once the divider is known to divide. (5) Each gain ratio's spur once. Not changed: every deck, stimulus, load, time step and tolerance, the rows' methods (frac_spur's 538-N sweep and its LMS at the worst N, the logic's runs of 300 us), the saff, mmd ratio and dtc benches' own procedures.
- Check, the same netlists (schematic), figures as printed (`signoff sim signoff/rafin.toml model --corner C --out build/runs/NAME`; old: tt and ss the runs above, the other corners CI11's; new: tt and ss on the walk, the 4-write divider run, the LMS loop and the duplicate ratio (2026-12-20 23:22:34-23:33:40 UTC, two at a time), every corner on the whole fix (ss_cold and ff_hot 23:35:38-23:47:30, tt and ff 23:47:41-00:00:05, ss 00:00:42-00:10:45 UTC (2026-12-21, alone), two at a time, 8 cores at load 7-14, the other work's ngspice runs beside)):

  Figures, old / new:

  | figure | tt | ss | ff | ss_cold | ff_hot |
  | --- | --- | --- | --- | --- | --- |
  | bw_min_mhz | 1.81533 / 1.81533 | 1.75714 / 1.75714 | 1.83044 / 1.83044 | 1.77076 / 1.77076 | 1.78551 / 1.78551 |
  | bw_max_mhz | 2.10178 / 2.10178 | 2.03644 / 2.03644 | 2.1981 / 2.1981 | 2.0635 / 2.0635 | 2.24846 / 2.24846 |
  | pm_min_deg | 54.6311 / 54.6311 | 53.3104 / 53.3104 | 55.2808 / 55.2808 | 53.7139 / 53.7139 | 55.0402 / 55.0402 |
  | lock_time_us | 10.9 / 10.9 | 10.868 / 10.868 | 10.94 / 10.94 | 10.836 / 10.836 | 11.188 / 11.188 |
  | lms_error_pct | 0.090253 / 0.090253 | 9.47122e-05 / 9.47122e-05 | 0.000138707 / 0.000138707 | 9.09156e-05 / 9.09156e-05 | 4.27894e-05 / 4.27894e-05 |
  | lms_opt_error_pct | 1.74858 / 1.74858 | 1.08179 / 1.08179 | 0.446187 / 0.446187 | 10.2751 / 10.2751 | 3.12291 / 3.12291 |
  | lms_event_error_pct | 0.00152554 / 0.00152554 | 0.00186464 / 0.00186464 | 0.00133313 / 0.00133313 | 0.0213834 / 0.0213834 | 0.00201028 / 0.00201028 |
  | lms_event_opt_error_pct | 1.2594 / 1.2594 | 1.22597 / 1.22597 | 0.541987 / 0.541987 | 1.30322 / 1.30322 | 0.623194 / 0.623194 |
  | frac_spur_dbc | -6.94621 / -6.94621 | -7.02973 / -7.02973 | -6.86037 / -6.86037 | -6.89889 / -6.89889 | -7.44893 / -7.44893 |
  | frac_spur_inl_worst_dbc | -6.75685 / -6.75685 | -6.81496 / -6.81496 | -6.99565 / -6.99565 | -7.06619 / -7.06619 | -7.31084 / -7.31084 |
  | frac_spur_3sigma_dbc | -6.48029 / -6.48029 | -6.54054 / -6.54054 | -6.81949 / -6.81949 | -2.18768 / -2.18768 | -7.025 / -7.025 |
  | rj_frac_ps | 0.585994 / 0.585994 | 0.54469 / 0.54469 | 0.436163 / 0.436163 | 0.70055 / 0.70055 | 0.594167 / 0.594167 |
  | rj_int_ps | 0.45735 / 0.45735 | 0.449312 / 0.449312 | 0.412145 / 0.412145 | 0.662683 / 0.662683 | 0.568147 / 0.568147 |
  | saff_offset_ps | -0.830677 / -0.830677 | -1.36801 / -1.36801 | 0.0966767 / 0.0966767 | -8.25494 / -8.25494 | 1.83003 / 1.83003 |
  | mmd_edge_spread_ps | 0.0301322 / 0.0301322 | 0.0716855 / 0.0716852 | 0.0203416 / 0.0203391 | 0.0596514 / 0.0596513 | 0.0265689 / 0.0265689 |
  | dtc_lsb_ps | 2.28249 / 2.28249 | 3.34902 / 3.34902 | 1.48373 / 1.48373 | 2.94679 / 2.94679 | 1.46655 / 1.46655 |
  | dtc_inl_ps | 1.37761 / 1.37761 | 1.5699 / 1.5699 | 0.57929 / 0.57929 | 1.39573 / 1.39573 | 1.85654 / 1.85654 |

  Every figure that the bench prints (bw_min, bw_max, pm_min, lms_error, lms_opt_error, lms_event_error, lms_event_opt_error, lock_time, frac_spur and its two beside, rj_frac, rj_int, gamma_rms, kvco, c_vco, dtc_lsb, dtc_inl, ieff_code7, l_coil, dtc_jitter, pfd_jitter, saff_offset) read the same to the printed digits at every corner, and every comment line but the two that name the divider's writes and the flop's cell, but mmd_edge_spread_ps (the spread over fewer edges): it moved by at most 2.5e-6 ps (ff 0.0203416 / 0.0203391); the divider's edge table by carry history read the same to its printed 0.001 ps at every corner. The tolerance taken: the printed digits for every figure, 1e-5 ps for the edge spread (a row reads none of it; frac_spur takes the edge table).

  Run time (s), CI11 / the bench as committed on this tree (tt, ss) / new; the VCO's tuning (16 fixed-step transients, unchanged) and the impulse sensitivity (unchanged) gauge the machine's load:

  | run (s) | tt | ss | ff | ss_cold | ff_hot |
  | --- | --- | --- | --- | --- | --- |
  | run_s | 765.5 / 781.1 / 716.5 | 683.2 / 731.4 / 601.7 | 770.9 / 741.4 | 840.0 / 653.1 | 753.1 / 592.7 |
  | ngspice_s | 600.9 / 596.2 / 677.0 | 550.8 / 553.3 / 565.4 | 601.0 / 700.5 | 677.0 / 613.0 | 623.6 / 558.9 |
  | divider | 146.0 / 147.1 / 62.3 | 135.4 / 133.7 / 55.7 | 161.1 / 64.6 | 147.0 / 64.1 | 118.5 / 68.8 |
  | flop offset | 141.9 / 138.3 / 107.5 | 143.8 / 151.2 / 109.6 | 118.6 / 122.8 | 191.6 / 149.9 | 140.8 / 89.8 |
  | VCO tuning (unchanged: the load) | 79.9 / 111.8 / 127.9 | 79.4 / 100.6 / 139.1 | 80.4 / 132.4 | 87.9 / 113.4 | 95.0 / 112.4 |
  | impulse sensitivity (unchanged) | 52.2 / 36.4 / 125.9 | 39.4 / 38.2 / 61.5 | 45.1 / 127.0 | 49.2 / 85.8 | 58.8 / 74.3 |

  The flop's part took 3 sign runs (4 at ss) against 7; the frac_spur part's LMS runs 7-14 s against 38-73 s, the event-model LMS 1.2-1.8 s against 4.0-8.4 s; run_s less ngspice_s (the Python and the logic after the last ngspice run) 34-41 s against 130-185 s. The new runs met a busier machine (the VCO's tuning 112-139 s against 80-95 s in CI11 and 101-112 s in the old runs above): at that load they took 593-741 s, 4-22 % below CI11's 683-840 s and 8-18 % below the same tree's old runs at tt and ss. At CI11's load the same cuts give an estimated 480-590 s a corner (CI11's run_s less 55 % of its divider's part, 3 or 4 sign runs of about 12 s, and its 130-170 s after the last ngspice run down to 34-41 s; an estimate, not a run).

- Still open: 593-741 s a corner on this machine at load 7-14, above the 400 s aimed at. What is left is fixed by the rows' methods and the block benches' procedures: the VCO's tuning of 16 bands (80-139 s), the DTC (58-133 s, the dtc bench's two runs), the flop's PFD zero (2 runs of 25 ns with the pump, 4 at ss_cold where the zero lies at +8.3 ps, 26-30 s each), the impulse sensitivity (36-127 s), the divider's start-up and four intervals (56-69 s) and the pump's gain (39-73 s). With the logic beside them the ngspice parts after its start ran slower on the loaded machine (the impulse sensitivity 62-127 s against 36-59 s), so on a machine with no core to spare the overlap gives back part of the logic's 57-75 s; on one with a core to spare it saves them whole.

## 2026-12-21: the logic's runs one after the other again

- Seen: with the logic's Icarus runs in a background thread beside the remaining ngspice parts (the fix above, item 4), the bench kept two processes busy for 57-75 s of its run, while signoff gives each run one core; the ngspice parts beside the logic ran slower on the loaded machine (the impulse sensitivity 62-127 s against 36-59 s), and on a machine with fewer cores than runs the overlap would only move time from one run to another.
- Cause: the overlap saved the bench's wall-clock time by taking a second core that the sign-off run had given to another run.
- Fix: the logic's runs are made where they can first start (the two LMS runs once the plant's parameters are measured, the lock once the divider divides), one after the other, never beside an ngspice run (benches/model_tb.py, LogicRuns). The other cuts stay. Run: `signoff sim signoff/rafin.toml model --corner tt --out build/runs/mser`, 2026-12-21 00:16-00:28 UTC, schematic, 8 cores at load 8-9: run_s 669.7 s (ngspice 556.8 s, the logic 71.8 s), every figure of the rows (bw_min 1.81533, bw_max 2.10178, pm_min 54.6311, lock_time 10.9, lms_error 0.090253, frac_spur -6.94621, rj_frac 0.585994, rj_int 0.45735) the same as CI11's and the runs above to the printed digits.

## 2026-12-21: the flop's sign runs, one linearity kick, the plant's edge prediction

- Seen: on this tree the bench took 452.5 s at tt (376.0 s of ngspice, the logic 51.7 s) and 465.9 s at ss (397.9, 47.1), `signoff sim signoff/rafin.toml model --corner C --out build/runs/NAME`, 2026-12-21 06:24-06:32 UTC, schematic, two corners at once on 8 cores as the load rose from 2 to 10. ngspice by part, tt / ss: VCO tuning 89.2 / 91.0, the flop 60.7 / 77.4 (its PFD zero's two runs 37 / 45 of it), the DTC 59.8 / 55.8, the impulse sensitivity 44.0 / 48.9, the divider 42.7 / 44.2, the pump's gain 36.1 / 42.7, the pushing 20.3 / 14.9; the model's Python 21-25 s, 15-20 of it frac_spur.
- Cause: runs that went on past what they give. The flop's sign runs (17 ns) went on 7.9 ns after the decision that is read, to check that q holds through the feedback's fall and the clock's low half (the saff bench's own check), and the first of them served only the source-to-pin shift; three of the impulse sensitivity's four double-charge kicks (7.5 of its 64 ns) gave only a printed check; each of the logic's LMS runs spent about half its time in the plant's Python, mostly in the three filter updates of each divider-edge prediction, which reads only their mean.
- Fix (benches/model_tb.py, rafin/plant.py, benches/logic_tests.py): the sign runs end 2.4 ns after their last edge (SAFF_SIGN_HOLD) and the shift's run 0.3 ns after its second pair (SAFF_SHIFT_TAIL), their records up to there the saff bench's own; one double-charge kick, by the ISF's peak (ISF_LIN_KICKS); the edge prediction through the filter's mean alone (_Filter.mean3, the update's own operations) and no simulator stop at the plant's feedback edge, which the logic does not see.
- Check (the same netlists, schematic; before 06:24-06:32, after 06:59-07:08 UTC): every printed figure the same to its digits at tt and ss but those that read the impulse sensitivity: gamma_rms 0.407456 / 0.407377 (tt), 0.407567 / 0.407183 (ss), rj_frac 0.585994 / 0.586006 and 0.54469 / 0.544588 ps, rj_int 0.45735 / 0.457367 and 0.449312 / 0.449182 ps, the free-running L(0.1 MHz) -94.78 / -94.76 and -95.23 / -95.28 dBc/Hz, and at ss frac_spur_inl_worst -6.81496 / -6.79342 dBc (the event-model LMS's dither scales with rj); the same record refitted with knots 4 to 6.25 ns apart moves L(0.1 MHz) over 0.17 dB (tt) and 0.38 dB (ss), so the change lies within the fit's own resolution (details at ISF_LIN_KICKS). The flip, the PFD's zero and saff_offset read the same to their printed digits, and the logic's LMS figures file (from +30 % and -30 % at tt) the same byte for byte.
- Run time: the machine's load moved more than the cuts save, so the bench as committed (a2fc88a) and the new one ran side by side on the same netlists, at the same time: tt 07:10:47-07:19:36 UTC, 525.5 s old (431.8 of ngspice, the logic 60.8 s) against 492.9 s new (416.5, 43.8); ss 07:19:54-07:28:44 UTC, 526.6 s (420.3, 73.1) against 526.1 s (423.7, 68.0), load 7-10. The parts cut: the flop 74.3 / 63.1 s (tt) and 93.5 / 76.5 s (ss), the impulse sensitivity 50.1 / 46.9 and 54.6 / 49.9 s, the logic as above; the parts not changed moved by as much either way (at ss the DTC 48.8 / 61.6 s, the divider 45.2 / 57.8 s). Newton iterations, which the load does not move: the sign runs at tt 23.2k to 14.9k, the impulse sensitivity 65.3k to 57.7k.
- Not cut: the VCO's tuning of 16 bands (every band's Kvco enters bw_min, bw_max and the phase margin; the bank's bits do not add closely enough to derive bands: 1/f^2 fitted as a sum of the bits' parts over bands 0, 1, 2, 4, 8 and 15 missed the other bands' Kvco by up to 1.0 % at tt and 3.1 % at ss, and over all 16 still by 0.5 and 1.2 %); the PFD zero's runs (the pump's current after 1.5 ns into the last cycle still adds 0.002-0.004 fC, about 0.01 ps of the zero); the pump's gain (cp_gain, whose results the loop bench reads); 12 kicks at the noise's own 12 phases (L(0.1 MHz) moved 0.6 dB, beyond the fit's resolution) and a 2 ns kick gap (the fit failed: gamma_rms 1.54); the DTC and the divider (the dtc and mmd ratio benches' procedures); frac_spur's Python (its method, outside this change).
- Still open: 450-530 s a corner on this machine at load 7-11, against 300 s: the cuts take 27-31 s a corner off the parts they touch (side by side above).

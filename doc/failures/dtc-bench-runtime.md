# dtc: the bench took 12 to 14 minutes a run

- Seen: the dtc bench, with a uniform 5 ps bound on the time step, took 758 s of ngspice at tt, 777 s on mismatch sample 12 at tt and 835 s at ss (2026-12-19, runs started 13:41, 14:06 and 14:44 UTC, schematic, on 8 cores loaded to 8 or 9), against 5 minutes aimed at; CI runs it 21 times (five corners, 16 samples). It took 830 time points a period, most of them in the flat part of each 4 ns period.
- Cause: the bound that the timed edge needs (the loaded node's slow ramp feeds a threshold that moves ~1 ps per mV) held for the whole period, where nothing needs it.
- Fix: the step is held near 5 ps only in a window around each timed edge, from 40 ps before the input edge to 30 ps after the code's predicted output edge, by isolated 1 pF capacitors driven by 22 GHz sines gated to the windows (connected to nothing of the circuit; the trapezoidal rule's own error control then keeps steps of about 5.6 ps there), and by 80 ps elsewhere; a run whose output edge falls outside its window fails. Eight sines, their phases pi/8 apart, keep the error estimate even over the phase. On a 23-code run of the same deck at tt against a uniform 1 ps bound, the steps between adjacent codes scattered by 0.012 ps rms with a sine and a cosine only (one step rejected for five accepted; windows from 100 ps before to 50 ps after, 40 ps elsewhere), 0.006 ps with eight sines and those windows, 0.002 ps with eight and the windows above.
- Check, old / new bench, same netlists (schematic; runs of 2026-12-19, the new ones started 15:02 (tt), 15:07 (sample 12) and 15:14 UTC (ss)):

  | figure | tt | tt, sample 12 | ss |
  | --- | --- | --- | --- |
  | range_ps | 583.4515 / 583.4611 | 562.3678 / 562.3845 | 869.4110 / 869.4333 |
  | inl_ps | 1.4198 / 1.4257 | 2.5106 / 2.5118 | 1.6010 / 1.6042 |
  | lsb_ps | 2.2880 / 2.2882 | 2.2112 / 2.2113 | 3.3553 / 3.3555 |
  | codes_282 | 125 / 125 | 131 / 131 | 86 / 86 |
  | dnl_ps | 0.0948 / 0.0995 | 3.7390 / 3.7195 | 0.1844 / 0.1900 |
  | inl_all_ps | 1.8956 / 1.8945 | 2.0410 / 2.0396 | 4.9185 / 4.9144 |
  | delay0_ps | 232.9585 / 232.9464 | 226.2956 / 226.2903 | 336.0619 / 336.0047 |
  | min_step_ps | 2.1933 / 2.1887 | -1.5278 / -1.5082 | 3.2092 / 3.2088 |
  | monotonic | 1 / 1 | 0 / 0 | 1 / 1 |
  | power_uw | 82.870 / 82.887 | 82.850 / 82.870 | 74.372 / 74.372 |
  | ngspice s | 758 / 274 | 777 / 300 | 835 / 343 |

  The figures moved by at most 0.01 ps but for: the range at sample 12 (+0.017 ps) and at ss (+0.022 ps), the DNL and smallest step of sample 12 (-0.020 / +0.020 ps, both the back-step at code 128), the delay of code 0 at tt (-0.012 ps) and at ss (-0.057 ps: every delay at ss reads 0.04 ps lower, the input edge's crossing read 0.038 ps later). Single delays moved by -0.003 ps on average (tt; -0.032 to +0.008 ps), adjacent steps by 0.005 ps rms (0.033 ps at most). The old bench is no reference at that level: on a 23-code run of its deck at tt against a uniform 1 ps bound, the 5 ps bound read the delays +0.07 ps high at code 0 falling to -0.06 ps at code 255 (the range 0.13 ps short), the new windows -0.12 ps; both kept adjacent steps within 0.007 ps.
- Still open: at ss the run takes 343 s, over the 5 minutes. Further cuts, not run on the whole bench: 160 ps outside the windows (3 % fewer iterations on the 23-code test; the second design pass's bench stopped at ss with "timestep too small" at 160 ps), five codes in the first run instead of nine (about 2 %; it places the reference less close to each edge). The windows' starts (the gate's ramp and the input source's corner) cost about 18 of the 233 points a period.
- Later (2026-12-20, schematic): the window over the arbiter flop's answer (see the failure note on the dtc bench's stopped samples) costs 4.8 % more Newton iterations. The whole bench took 299-503 s a run (03:11-04:00 UTC, 21 runs three at a time at load about 6), 214k-264k iterations. On sample 2 at tt, 156 of a period's 247 time points lie in the paced windows: input edge 38, node a's ramp 80, output edge 14, the flop's answer 24. Outside them lie 91. A first run without pacing (only its far reference window) together with MAX_STEP 160 ps cut the iterations by 5.6 %, but moved the figures: INL at tt +0.028 ps, range +0.041 ps; sample 1 INL -0.025 ps, range +0.051 ps (runs 04:05-04:12 UTC, tt and samples 1-2, not kept). The reference's placement and the settling outside the windows matter at that level.
- Later still (2026-12-20, schematic): the bench as committed took 432.7 s at tt, 448.4 s on sample 1 and 441.8 s on sample 2 (`signoff sim signoff/rafin.toml dtc --corner tt --samples 2 -j 1`, 12:07-12:29 UTC), 372.9 s at ss (12:36-12:42) and 284.0 s at ff (`--corner ff --samples 0`, 12:49-12:54), 223k-263k Newton iterations, at 1.27-1.85 ms an iteration on 8 cores at load 8-9. At the slowest of those rates the 5 minutes hold about 160k iterations.
- Cause: every run measured all 256 codes, while the rows read less. dtc_inl (and its 3-sigma stretch row) reads the INL over the codes that span 282 ps on the 16 mismatch samples at tt only (codes 0 to 124-125 at tt), and dtc_range reads delay(255) - delay(0) at the five corners only; no row reads a corner's INL or a sample's range.
- Fix: a sample's run measures codes 0..last, last the first code whose delay, interpolated from the first run's nine codes, lies past delay(0) + 282 ps x 1.1 (codes 0..135 and 0..139 on samples 1 and 2; the interpolation came within 2.3 ps of the measured delays over the span on the five runs above); a corner's run measures code 0, then 254 and 255, 255 after 254 as before; `--at dtc_every=1` still measures every code, for the datasheet (benches/dtc_tb_inl.py, RUN_CODES, run_codes, dtc_figures, codes_kind, with tests). The first run, the reference's placement, the pacing windows and the driver and loads are unchanged. A sample prints the INL, LSB, codes_282, DNL, smallest step and monotonic over its codes 0..last, and the DTC's power over their periods (lower than over all 256 codes: a period's energy rises with the code); a corner prints the range and the delay of code 0. A first try that measured the span and 254, 255 at the corners too read the same INL, LSB and DNL there and the range within 0.003 ps (13:09-13:22 UTC), but took 303.3 s at ff (186.6k iterations for its 214 codes, 13:16-13:22 UTC): the ff corner's 1.48 ps LSB puts 192 codes in the span.
- Check, committed / new bench, the same netlists (schematic; new runs 2026-12-20, `signoff sim signoff/rafin.toml dtc --corner tt --samples 2 -j 1` 13:38:45-13:44:45 UTC, then `--corner ss --samples 0` 13:44:46-13:45:16 and `--corner ff --samples 0` 13:45:17-13:45:49, load 2-3):

  | figure | tt | tt, sample 1 | tt, sample 2 | ss | ff |
  | --- | --- | --- | --- | --- | --- |
  | range_ps | 581.6235 / 581.6203 | 585.6315 / - | 576.0809 / - | 867.1375 / 867.1340 | 375.2258 / 375.2203 |
  | inl_ps | 1.3777 / - | 1.3841 / 1.3841 | 1.4717 / 1.4717 | 1.5807 / - | 0.5729 / - |
  | lsb_ps | 2.2824 / - | 2.2984 / 2.2984 | 2.2699 / 2.2699 | 3.3490 / - | 1.4837 / - |
  | codes_282 | 125 / - | 125 / 125 | 126 / 126 | 86 / - | 192 / - |
  | dnl_ps | 0.1007 / - | 0.4487 / 0.4487 | 0.2560 / 0.2560 | 0.1833 / - | 0.1275 / - |
  | delay0_ps | 230.2063 / 230.2063 | 232.1105 / 232.1105 | 228.7965 / 228.7965 | 332.3849 / 332.3849 | 158.7055 / 158.7055 |
  | min_step_ps | 2.1818 / - | 1.8618 / 1.8618 | -0.1255 / -0.1255 | 3.2094 / - | 1.3563 / - |
  | monotonic | 1 / - | 1 / 1 | 0 / 0 | 1 / - | 1 / - |
  | power_uw | 81.436 / - | 81.187 / 60.904 (codes 0..135) | 81.366 / 61.778 (0..139) | 73.147 / - | 89.558 / - |
  | codes measured | 256 / 3 | 256 / 136 | 256 / 140 | 256 / 3 | 256 / 3 |
  | Newton iterations | 240116 / 18821 | 242147 / 128434 | 241107 / 131260 | 262750 / 19096 | 223253 / 18683 |
  | ngspice s | 432.7 / 27.0 | 448.4 / 178.9 | 441.8 / 153.5 | 372.9 / 29.1 | 284.0 / 31.6 |

  On the samples every delay of codes 0..last is the committed run's to the printed 0.00001 ps (the same deck up to the last code measured), so the INL, LSB, codes_282, DNL, smallest step and monotonic read the same; sample 2's back-step lies at code 127 to 128, inside its codes (the samples with back-steps in the committed bench show them at the carry into bit 7, within every sample's codes at tt; not rerun here). At the corners the range moved by -0.0032 (tt), -0.0035 (ss) and -0.0055 ps (ff): code 255 after the jump through 254 reads within 0.006 ps of its delay after 253 and 254, while 254 itself, right after the jump from 0, read 0.001 to 0.073 ps off (ss the most), so the jump's settling stays on 254. A sample's run costs 128k-131k iterations (46-47 % fewer), 238-243 s at 1.85 ms an iteration; a corner's 19k.
- Every code, for the datasheet's figures over all codes: `signoff sim signoff/rafin.toml dtc --corner tt --samples 0 --at dtc_every=1` (2026-12-20 13:46:42-13:53:04 UTC, schematic, load 2) read every figure of the committed bench at tt to the last printed digit (range 581.6235 ps, INL 1.3777 ps, inl_all 1.7444 ps, power 81.436 uW over the 256 codes) in the same 240116 iterations, 381.7 s; `make dtc` runs it so.

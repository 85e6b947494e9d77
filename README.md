# Rafin

Rafin is a 3.55-3.70 GHz fractional-N charge-pump PLL IP for the transceiver
of a low-power IoT system on chip, at transistor level on IHP SG13G2 with
sg13_lv devices, at 1.2 V +-5 % and -40 to 105 C. A 125 MHz reference, a
tri-state PFD and a current-steering pump drive a third-order passive filter
and an NMOS cross-coupled LC VCO with a MOS varactor and a 4-bit switched MIM
bank; a differential divider buffer and a four-cell 2/3 multi-modulus divider
(TSPC first and second cells, the output retimed on the input clock) divides by 28,
29 or 30 under a 20-bit first-order error-feedback accumulator, so N runs from
28.4 to 29.6. What sets it apart: a digital-to-time converter (DTC) in the
divider path delays each divider edge by the accumulator's residue, which
cancels the fractional divider's quantization error in time, and a
sign-error LMS, fed by an arbiter that tells whether the feedback's edge or
the reference's came first (its offset trimmed in the background), holds
the DTC's gain; the DTC's coarse range, four binary drive legs, is set by
the logic from that gain so that one VCO period spans 180-188 codes at
every corner. Near integer N, where the residue wraps too rarely to
teach it, the LMS first calibrates on a channel 1/8 below the integer and
carries the gain over, scaled by N_cal / N. The pump's reference is a
bandgap over the filter's own resistor type, so the loop gain holds over
the corners, and the VCO tail's reference is a copy of the same bandgap
current, so the tank's swing holds at the cold, slow corner.

```
ref ──► rafin_pfd ──up,dn──► rafin_cp ──► rafin_lf ──vctrl──► rafin_vco ──outp,outn──► rafin_obuf ──► lo_p, lo_n
 │          ▲ fb               ▲ icp        ▲ hold              ▲ band       │
 │          │                  │            │                   │            ▼
 │       rafin_dtc ◄── dtc ── logic (rtl/, SystemVerilog) ───────┘      rafin_divbuf
 │          ▲ div              ▲ sign   ▲ clk_div  │ p                       │
 │          │                  │        │          ▼                         ▼
 │          └──────────────────┼────────┴─────── rafin_mmd (/28, /29, /30) ◄─┘
 └──► rafin_saff (clk = ref, d = fb) ──sign──┘
rafin_bias feeds the pump and the VCO tail, and gives vmid to the filter's hold.
```

## Results

`doc/datasheet.md` has the Pins, Modes, Start-up sequence and timing, Block figures and Plots.
The specification's rows at its corners, tt (1.2 V, 27 C), ss (1.14 V,
105 C), ff (1.26 V, -40 C), ss_cold (1.14 V, -40 C) and ff_hot (1.26 V,
105 C); the closed loop's rows are judged at tt, ss and ff. The DTC is drawn
(layout/rafin_dtc.py): both configurations simulate its extraction (E),
signoff/rafin_dtc.toml with the DTC alone (its DRC, LVS and range), and the
other blocks are simulated from their schematics (S); the model's figures
(M) are the phase-domain model run on the blocks' figures that its bench
measures at the corner. Bold: not met (see `signoff/pending`). Runs:

- **CI19**: `.ci/run` on a clean clone of commit 2b393c3 with an empty
  HOME, 2026-12-22 09:30-10:37 UTC, 4047 s (the unit tests, then both
  configurations side by side, 6 and 2 runs at once on the host's 8 cores,
  nothing else on the machine), exit 0: signoff/rafin_dtc.toml `SIGNOFF PASS`,
  signoff/rafin.toml `SIGNOFF OPEN` (spec 22 of 27 rows met, the misses the five flow rows, all in `signoff/pending`; faults 3 of 3 caught; spec 2963 s, faults 1007 s). The host's speed: the loop
  bench's closed run took 1.777 / 1.650 / 1.886 s a closed-loop ns at tt /
  ss / ff at its 6 ps bound. The DTC is the drawn block's extraction in
  every bench that holds it, with the range that the logic picks (6 / 13 /
  0 at tt / ss / ff in the loop).
- **CI17**: `.ci/run` on a clean clone of commit 294c074 with an empty
  HOME, 2026-12-22 03:43-04:38 UTC, 3291 s (the unit tests, then both
  configurations side by side, 6 and 2 runs at once on the host's 8 cores,
  nothing else on the machine), exit 0: signoff/rafin_dtc.toml `SIGNOFF PASS`,
  signoff/rafin.toml `SIGNOFF OPEN` (spec 21 of 27 rows met, the misses dtc_inl and the five flow rows, all in `signoff/pending`; faults 3 of 3 caught; spec 2148 s, faults 1088 s).
  The host's speed: the loop bench's closed run took 1.363 / 1.262 /
  1.432 s a closed-loop ns at tt / ss / ff at its 6 ps bound. The
  logic is the LMS on the residue's first difference with the DTC's code
  centred on C0 = 128, and near integer N the calibration channel (the
  datasheet's start-up sequence); the loop bench runs every analog block as
  transistors with the whole logic (`rafin_core`) co-simulated, fractional
  mode at N = 28.7, presets derived at the corner, the reference's edges
  with a seeded jitter of the model's random jitter at the corner.
- **CI18**: the same on commit 8ce419c (records only after 294c074),
  2026-12-22 04:41-05:43 UTC, 3710 s, exit 0, the same verdicts and every
  figure equal to CI17's; the host ran the loop at 1.672 / 1.512 / 1.646 s
  a closed-loop ns, some 17 % slower than in CI17.
- **CI14-CI16**: the same on commits 3fd0944, 5c3ba6d and 8256dfd
  (2026-12-21), at the former 10 ps bound, noiseless, with the VCO's tail
  on the beta multiplier and the model's LMS not yet the logic's rule: 21
  of 27 rows met, the same figures to the printed digit in all three
  (doc/datasheet.md keeps their block figures where they did not change).
- **G**: the logic's cocotb bench, in CI17 (and CI14-CI16).
- **F1**: the logic's OpenROAD flow, `flow/run_flow.py` (`make flow`), on
  the logic of commit 6b3fd11, 2026-12-21 12:51-13:31 UTC (the flow), its
  timing, DRC and LVS read again on its results until 14:20 UTC: not a bench
  of the sign-off run yet, as one run takes some 100 minutes
  (doc/datasheet.md, the logic's layout).

| row | limit | tt | ss | ff | ss_cold | ff_hot | S/M, run |
|---|---|---|---|---|---|---|---|
| lock_tt, lock: mean LO frequency over the last 1 us against 28.7 x 125 MHz | at most 10 ppm | 3.12 | 2.48 | 3.41 | | | S and E, CI19 |
| qnc: largest feedback-to-reference edge error over the last 1 us | at most 20 ps | 12.44 | 10.45 | 3.59 | | | S and E, CI19 |
| lock_flag: the logic's lock detector set over the last 1 us | 1 | 1 | 1 | 1 | | | S and E, CI19 |
| step_match: the model against the transistors on the start error's settling | at most 20 % | 13.8 | 13.7 | 12.9 | | | S and E, and M, CI19 |
| ref_spur: 125 MHz sideband of the LO (the reference's edges jittered, seeded) | at most -42 dBc at ss, DTC extracted | (-74.1) | -76.5 | (-79.1) | | | S and E, CI19 |
| power: every analog block | at most 32 mW | 6.64 | (5.33) | (8.13) | | | S and E, CI19 |
| vco_fmin: band 0 at 0.3 V | at most 3.55 GHz | 3.305 | 3.201 | 3.416 | 3.197 | 3.418 | S, CI19 |
| vco_fmax: band 15 at 0.9 V | at least 3.70 GHz | 3.920 | 3.828 | 4.001 | 3.834 | 3.997 | S, CI19 |
| band_overlap: least overlap of adjacent bands | at least 30 % | 114 | 93 | 127 | 101 | 111 | S, CI19 |
| dtc_range: code 0 to 255 at range 0, the most range | at least 300 ps | 611.4 | 928.2 | 393.3 | 832.0 | 399.7 | E, CI19 (the same in signoff/rafin_dtc.toml) |
| dtc_inl: over the 282 ps about the mid code C0 at the range picked, 16 mismatch samples at tt | at most 2 ps every sample | 0.41 to 1.03 (every sample monotonic) | | | | | E, CI19 |
| bw_min, bw_max: closed-loop bandwidth over the 16 bands, the reset pump table | 1.4 to 2.6 MHz | 1.82-2.11 | 1.87-2.17 | 1.74-2.09 | 1.94-2.25 | 1.70-2.15 | M, CI19 |
| phase_margin: least over the bands | at least 50 deg | 54.6 | 52.5 | 55.5 | 52.5 | 55.3 | M, CI19 |
| lock_time: reset to lock, the logic against the model | at most 15 us | 10.74 | 10.79 | 10.27 | 10.76 | 10.90 | M, CI19 |
| lms_settle: LMS at N = 29.25 from +-30 %, 150 us after it starts, against its end | at most 2 % | 0.032 | 0.028 | 0.032 | 0.120 | 0.015 | M, CI19 |
| frac_spur: worst over N = 28.4-29.6 (fine near integer N), the LMS run at each near-integer N with its calibration channel | at most -35 dBc | -43.8 | -42.7 | -44.1 | -41.1 | -43.4 | M on the extracted DTC, CI19 |
| rj_frac, rj_int: random jitter, 10 kHz-30 MHz (an estimate) | at most 2.5 ps at ss; 1.8 ps | 0.51, 0.47 | 0.75, 0.73 | 0.69, 0.63 | 0.72, 0.69 | 0.84, 0.81 | M, CI19 |
| logic_bench, offplan_flag, logic_reset | 0; 1; 0 | 0; 1; 0 | | | | | M (RTL against the plant), G |
| dtc_area (reported) | | 6293.0 um^2 | | | | | drawn, signoff/rafin_dtc.toml, CI19 |
| flow_route, flow_setup, flow_hold: the logic routed, slow and fast Liberty, 5 % derate, 7.5 ns | 0; at least 0 ns; at least 0 ns | 0 violations; **-6.109** ns (slow), **-1.738** (fast); +0.086 (slow), +0.058 (fast) | | | | | routed, F1 |
| flow_drc, flow_lvs: the kit's KLayout DRC and LVS of the logic's GDS | 0; 0 | **no figure** (37 of 38 tables clean, the sg13g2_maximal table unfinished after 48 min); 0 (match) | | | | | routed, F1 |
| logic_area (reported) | | 141026 um^2 of cells, 11899 cells | | | | | routed, F1 |

Beside the rows (CI19): the LMS in the transistor loop from 10 % off ends
+0.17 % (tt), -0.69 % (ss), -0.78 % (ff) from the loop's own optimum
(lms_loop, within 2 %); frac_spur with the worst mismatch sample's INL
reads -35.0 (tt), -34.4 (ss), -34.9 (ff), -34.7 (ss_cold), -35.2 dBc
(ff_hot), with the flop's offset 3 sigma off -43.8 / -42.6 / -44.2 / -41.1 /
-43.2 dBc; rj_frac_target (0.8 ps, a target) reads 0.84 ps at ff_hot. The
DTC's range pick gives one VCO period (282 ps) 187.6 / 182.3 / 182.8 /
185.7 / 180.3 codes at tt / ss / ff / ss_cold / ff_hot (extracted; 170-195
asked), its nominal INL there 0.42 / 1.05 / 0.52 / 1.12 / 0.72 ps
(`signoff/pending`, dtc_straight).

Figures in brackets are printed where the row does not judge them. The
block figures are in `doc/datasheet.md`.

## Two commands

    make loop     # the main job: the whole transistor loop at tt, printing its figures
    make test     # what CI runs (.ci/run): the unit tests, then signoff run on both configurations (the synthesizer's and the drawn DTC's), side by side

Both install the Python packages first (`make setup`); `make help` lists the
other targets (one block bench at a corner: `make vco CORNER=ss`, the logic's
bench: `make logic`, the logic's OpenROAD flow: `make flow`, ...).

## What it needs

- ngspice 45 (with XSPICE and d_cosim), Icarus Verilog 13, the IHP SG13G2 kit
  under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with the packages of
  `requirements.txt` (NumPy, SciPy, Matplotlib, pytest, cocotb), GNU make,
  and KLayout 0.30 (`klayout -zz`, with the kit's PCells: `make layout` draws
  the DTC's GDS, `make signoff-dtc` signs off the drawn DTC), and for `make
  flow` OpenROAD-flow-scripts with its ihp-sg13g2 platform in `$FLOW_HOME`.
- `signoff`, the sign-off command installed on this machine: it supplies
  every bench with the corner's models and the cells, runs the benches at
  the specification's corners and judges every row of
  `signoff/rafin.limits.toml`. The project does not build or change it. Its
  last line is the verdict, and only `SIGNOFF PASS` is signed off; the
  project is not signed off (see `signoff/pending`).

## More

- `doc/datasheet.md`: the block figures, the logic's registers and start-up
  sequence, the tree's layout and the design passes.
- `doc/failures/`: a note for each design failure met (what was seen, its
  cause, its fix).
- `signoff/pending`: every row not met and every part not built yet, with
  its best figure and attempts; CI prints it.

# Rafin

Rafin is a 3.55-3.70 GHz fractional-N charge-pump PLL IP for the transceiver
of a low-power IoT system on chip, at transistor level on IHP SG13G2 with
sg13_lv devices, at 1.2 V +-5 % and -40 to 105 C. A 125 MHz reference, a
tri-state PFD and a current-steering pump drive a third-order passive filter
and an NMOS cross-coupled LC VCO with a MOS varactor and a 4-bit switched MIM
bank; a four-cell 2/3 multi-modulus divider (TSPC first cell) divides by 28,
29 or 30 under a 20-bit first-order error-feedback accumulator, so N runs from
28.4 to 29.6. What sets it apart: a digital-to-time converter (DTC) in the
divider path delays each divider edge by the accumulator's residue, which
cancels the fractional divider's quantization error in time, and a
sign-error LMS, fed by an arbiter that tells whether the feedback's edge or
the reference's came first, holds the DTC's gain.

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

Every transistor-level figure is a figure of the schematic (no block is drawn
yet, so none is extracted); the model's figures are the phase-domain model
run on the blocks' figures that its bench measures at the corner (model); the
logic's figures are the RTL run against the phase-domain plant (model). Each
names the run that made it:

- **L** (the loop): `signoff sim signoff/rafin.toml loop --corner C` of the
  loop bench of commit 854d7fa (this tree's circuits and logic, 0.4 us of
  settling before the 1 us window), one run a corner, 2026-12-19 20:54-22:41
  UTC (schematic); the figures at this tree's 0.25 us of settling are those
  runs' waveforms re-windowed (`benches/loop_rewindow.py`: the transient is
  causal, so a shorter run is the same waveform up to its end). CI runs the
  bench as committed.
- **L-core**: the same bench with the whole logic co-simulated (`LOGIC =
  "core"`, commit 61ff61c), 2026-12-19 20:54-22:51 UTC (schematic).
- **M** (the model): `signoff sim signoff/rafin.toml model --corner C`, one
  run a corner, 2026-12-19 21:56-22:45 UTC (model on schematic blocks); CI
  runs it, and its planted fault (the pump's mirror, bw_min at ss_cold
  0.91 MHz).
- **V** (the VCO): the vco bench (4 ps steps) at the five corners,
  `signoff sim signoff/rafin.toml vco --corner tt,ss,ff,ss_cold,ff_hot`,
  2026-12-19 22:55-23:06 UTC (schematic); **D** (the DTC): the dtc bench with its step window over the flop's
  answer (commit ac35433), `signoff sim signoff/rafin.toml dtc --samples 16`,
  2026-12-20 03:11-04:00 UTC (schematic, the arbiter flop as the DTC's
  load), the five corners and all 16 mismatch samples at tt (the same
  figures in run CI7);
  **G** (the logic): `signoff sim signoff/rafin.toml logic`, 2026-12-19.
- **CI7**: `.ci/run` on a clean clone of commit b3800e1 (2026-12-20 04:17
  UTC, schematic): the loop bench there co-simulated the whole logic, derived
  its presets from its own VCO run and settled 0.4 us; its loop figures are
  records of that configuration, which this tree does not hold (see
  "What it needs").
- "CI" is `.ci/run` on a clean clone (its last step `signoff run
  signoff/rafin.toml`); the last one's verdict is under "What it needs".

The specification's corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C), ff
(1.26 V, -40 C), ss_cold (1.14 V, -40 C) and ff_hot (1.26 V, 105 C); the
closed loop's rows are judged at tt, ss and ff, every block and model row at
all five. `signoff/pending` lists every row that is not met or not built.

### The specification's rows

| row | limit | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| lock_tt, lock: mean LO frequency over the last 1 us against 28.7 x 125 MHz | at most 10 ppm | 0.76 | 5.35 | 5.84 | | | L |
| qnc: largest feedback-to-reference edge error at the PFD over the last 1 us | at most 20 ps | 5.04 | 10.64 | 7.40 | | | L |
| lock_flag: the logic's lock detector set over the last 1 us | 1 | no figure: the loop co-simulates the accumulator and the LMS (rafin_cosim); with the whole logic 1 at tt, ss and ff (CI7: 2.267, 6.135, 5.221 ppm with 0.4 us of settling; L-core: 10.05 ppm at ff with 0.25 us) (see pending) | | | | | L, CI7 |
| step_match: model against transistors, settling of the start error (10-edge means over the first 0.25 us, over the first edge's error) | at most 20 % | **46.6** | 15.0 | **22.2** | | | L (the loop bench's step_match on the CI run of 95359e4's waveforms; CI7, the whole logic: 11.1, 15.3, 18.0) |
| ref_spur: 125 MHz sideband of the LO (a noiseless run: deterministic) | at most -42 dBc at ss, DTC extracted | (-72.6) | -81.4, DTC schematic | (-73.8) | | | L |
| power: every analog block | at most 32 mW (target 16) | 4.607 | (4.067) | (5.273) | | | L |
| vco_fmin: band 0 at 0.3 V | at most 3.55 GHz | 3.305 | 3.199 | 3.422 | 3.197 | 3.425 | V |
| vco_fmax: band 15 at 0.9 V | at least 3.70 GHz | 3.921 | 3.815 | 4.023 | 3.821 | 4.017 | V |
| band_overlap: least overlap of adjacent bands | at least 30 % | 117 | 100 | 138 | 109 | 118 | V |
| dtc_range: code 0 to 255 | at least 300 ps | 581.6 | 867.1 | 375.2 | 769.3 | 369.8 | D |
| dtc_inl: INL over the codes spanning 282 ps, 16 mismatch samples at tt | at most 2 ps every sample | 1.12 to **2.51** (3 of 16 above 2: samples 7, 9, 12) | | | | | D |
| bw_min, bw_max: closed-loop bandwidth over the 16 bands, pump code 7 | 1.4 to 2.6 MHz | 2.36-**2.79** | 2.68-**2.97** | 1.85-2.60 | 1.71-2.00 | 2.74-**3.82** | M |
| phase_margin: least over the bands | at least 50 deg | 52.3 | **47.7** | 55.2 | 55.1 | **49.5** | M |
| lock_time: reset to lock, the logic's sequence against the model | at most 15 us | 10.88 | 10.27 | 10.92 | 10.77 | 11.01 | M |
| lms_settle: LMS at N = 29.25 from +-30 %, 150 us after it starts | at most 2 % | 0.0004 | 0.13 | 0.0001 | 0.0001 | 0.06 | M |
| frac_spur: worst over N = 28.4-29.6, with the measured INL | at most -35 dBc (target -45) | -36.1 | -36.0 | -42.3 | -35.8 | -37.4 | M |
| rj_frac, rj_int: random jitter, 10 kHz-30 MHz (an estimate) | at most 2.5 ps at ss; 1.8 ps (target 0.8) | 0.36, 0.36 | 0.41, 0.41 | 0.33, 0.33 | 0.44, 0.44 | 0.31, 0.31 | M |
| logic_bench, offplan_flag, logic_reset: failed cases; reference outside the plan flagged; unknown outputs after reset | 0; 1; 0 | 0; 1; 0 | | | | | G |
| flow_*, logic_area, dtc_area | | not built (the logic's flow, the DTC's layout) | | | | | |

Figures in brackets are printed at a corner where the row does not judge
them. The LMS in the loop (the gain started 10 % off its optimum, Tvco over
the LSB of the same script's DTC run; 8 codes a step for 24 updates, then
1/16): tt from 134.53 to 121.11 codes a VCO period against 122.30 (-0.97 %),
ff from 207.24 to 186.00 against 188.40 (-1.27 %), both within 2 % after
0.19 and 0.14 us; ss from 74.92 to 78.28 against 83.24 (-5.95 %: not met), at
the end of the configuration's run (run L read 1.25 us after its steady
start). The loop's own optimum, the gain at which the window's edge errors
no longer follow the residue, is 122.41, 80.33 and 188.26 codes at tt, ss and
ff. The DTC's own step in the loop is the DTC run's (3.350 ps a code at ss,
fitted on the loop's edges); at ss the divider's edges that start a
28-period come 6.9 ps early, an error that follows the residue and pulls
both the LMS and the loop's own optimum (82.91 codes with each edge's
divider latency taken out; see the failure note on the LMS at ss).

### Block figures

| block, figure | specification | result (schematic, tt) | run |
|---|---|---|---|
| VCO: Kvco at vctrl 0.6 V, band 0 to band 15 | (loop design: 150 MHz/V) | 156 to 183 MHz/V; band 8 161 MHz/V | V, tt |
| VCO: band 8 at vctrl 0.6 V; the vctrl that gives 3.5875 GHz | | 3.5841 GHz; 0.621 V | V, tt |
| VCO: core and buffers' current; power with the 50 uA reference | | 1.46 mA + 1.57 mA; 3.69 mW | V, tt |
| VCO: differential swing, band 8 at 0.6 V; highest tank peak | (design: tank below vdd + 0.45 V) | 1.50 Vpp; 1.59 V | V, tt |
| Divider: highest input frequency dividing by 29 correctly | (design: above band 15's 3.92 GHz) | 5.0 GHz (5.5 GHz fails); ss: 3.5875 GHz right, 3.8 GHz wrong | `make mmd` (`signoff sim signoff/rafin.toml mmd --corner tt`, `--corner ss`) |
| Divider: ratio switching 28, 29, 30 from cycle to cycle; the output edge's spread over ratio histories | (design: no glitch; the ratio written at tick k sets interval k+1; the issue's 0.2 ps) | 0 wrong intervals of 14 (the bench before the N = 28.7 pattern); with that pattern this tree's divider moves its edge by 12.3 ps at ss (2026-12-20 02:58-03:06 UTC); with the first cell's flop R (commit 4c9df2a, not in this tree: the loop has no start at ss with it) 0.054 ps at tt, 0.49 ps at ss | `make mmd_ratio` |
| Divider: output high time at 28; buffer and divider power | (design: at least 1.5 ns, so the DTC's edge leaves first) | 2.64 ns; 0.73 mW | `make mmd` |
| Bias: pump and VCO references; vmid; power | | 9.93 uA, 49.8 uA; 0.600 V; 0.25 mW | `make bias` |
| PFD: shortest up / dn pulse; charge at zero phase; gain | (design: no dead zone) | 255 / 226 ps; -0.02 fC; 0.229 fC/ps | `make pfd` |
| Flop (rafin_saff, an arbiter): smallest offset read right both ways; its zero against the PFD-and-pump zero-charge point; clock to q; power | (design: read 1 ps right either way at every corner) | 0.0146 ps (ss 0.0299, ff 0.0170, ss_cold 0.0141, ff_hot 0.0166); -0.89 ps (ss -1.95, ff +0.29, ss_cold -6.41, ff_hot +0.97), sigma 3.38 ps over 16 samples at tt; 364 ps; 30.8 uW | `make saff` (`signoff sim signoff/rafin.toml saff --corner C`, 2026-12-19 14:11-14:36 UTC; samples `--at saff_samples=16`, 14:37-15:10) |
| Pump: current at code 7; up/down mismatch at 0.6 V and worst over 0.3-0.9 V | | 200.4 uA; 0.08 %, 0.30 % | `make cp` |
| Filter: loop gain crossing, phase margin, closed-loop bandwidth (200 uA, 150 MHz/V, N = 28.7) | 2 MHz +-30 %, at least 50 deg (model rows, on every band) | 1.23 MHz, 58.1 deg, 2.07 MHz | `make lf` |
| DTC: INL about the best-fit line over the codes spanning 282 ps, no mismatch | (with mismatch, 16 samples: at most 2 ps) | 1.38 ps over 125 codes (ss 1.58 over 86, ff 0.57 over 192; ss_cold 1.40 over 97, ff_hot 1.86 over 194) | D |
| DTC: LSB; DNL; delay of code 0; power at 125 MHz | | 2.28 ps; 0.10 ps; 230 ps; 81 uW | D |
| Logic against the plant: failed cases of the cocotb bench (reset, band search, lock at five corners, loss of lock and re-acquisition, the LMS from +30 % and -30 %, integer mode, a reference outside the plan) | 0 | 0 of 8 (model) | 2026-12-19, `make logic` (`signoff sim signoff/rafin.toml logic`) |
| Logic: a reference outside the plan (150 and 100 MHz) ends in band_fail | 1 = yes | 1 (model) | same |
| Logic: outputs unknown (x or z) after reset, whole logic in Icarus | 0 | 0 | same |
| Logic: reset to lock, through bias, band search, close, DTC on, LMS on | (model row lock_time: at most 15 us) | 10.27 us at tt (ss 10.68, ff 10.77, ss_cold 10.54, ff_hot 11.42), frequency within 2.6 ppm (model: the logic against the plant with each corner's tuning curves) | same |
| Logic: LMS at N = 29.25 from +30 % and -30 %, error 150 us after it starts | (model row lms_settle: at most 2 %) | 0.038 % and 0.038 % against the optimum (model, tt curves) | same |
| Logic: loss of lock after a 3 ns reference step; re-acquisition | | lock lost and lol set within 3 cycles; locked again after 1.40 us (model) | same |
| Loop: control voltage, mean and ripple (peak to peak) over the last 1 us | inside the pump's window, 0.3-0.9 V | 0.6488 V, 37.0 mV (ss 0.5764 V, 37.2 mV; ff 0.5682 V, 29.2 mV) | L |
| Loop: Kvco of the band at the preset; the preset control voltage; the open-loop error there | | 162.3 MHz/V; 0.6528 V; 35.0 ppm (ss band 11: 157.9, 0.5804, 22.6; ff band 5: 155.3, 0.5715, 6.4) | L |
| Loop: DTC LSB of the script's DTC run (every 8th code up to the first past Tvco); the gain's optimum, Tvco / LSB | | 2.2791 ps, 122.30 codes (ss 3.3487, 83.24; ff 1.4796, 188.40) | L |
| Loop: ngspice run time (the closed loop 1.40 us after its steady start in run L, 1.25 us as committed; three open-loop runs of 32-40 ns, the DTC run) | 45 minutes a corner | 6202 s (ss 6246, ff 5990), the closed run 5456-5687 s (not met; six loop runs and other benches shared the 8 cores) | L |

## What it needs

- ngspice 45 (with XSPICE and d_cosim), Icarus Verilog 13, the IHP SG13G2 kit
  under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with the packages of
  `requirements.txt` (NumPy, SciPy, Matplotlib, pytest, cocotb), and GNU make.
- `signoff`, the sign-off command installed on this machine: it supplies
  every bench with the corner's models and the cells, runs the benches at
  the specification's corners and judges every row of
  `signoff/rafin.limits.toml`. The project does not build or change it. Its
  last line is the verdict, and only `SIGNOFF PASS` is signed off. The
  project is not signed off. The last CI run, `.ci/run` on a clean clone
  of commit b3800e1 with an empty HOME (run CI7, 2026-12-20 04:17 UTC),
  ran the loop with the whole logic, presets from its own VCO run and
  0.4 us of settling: lock, qnc, lock_flag and step_match were met at tt,
  ss and ff, but its spec group alone took 6704 s (the loop 6534-6739 s of
  ngspice a corner), beyond what CI can take, and it ended `SIGNOFF FAIL`
  for one stale row of `signoff/pending` (step_match, met there). So this
  tree's loop bench is again the one of commit 95359e4 (rafin_cosim,
  constant presets, 0.25 us), whose clean-clone CI (2026-12-19 23:07 UTC,
  5451 s) ended `SIGNOFF OPEN` with the loop figures of the table, and
  whose transient this tree does not change; on top of it the bench prints
  step_error_pct, whose figures in the table come from the bench's own
  step_match run on that CI run's waveforms (2026-12-20 06:18 UTC). Every
  other bench ran in run CI7 as it stands in this tree (the dtc bench with
  all 16 samples, the model, vco and logic benches, the two faults). No
  whole CI run of this tree was made.

## Two commands

    make loop     # the main job: the whole transistor loop at tt, printing its figures
    make test     # what CI runs (.ci/run): the unit tests, then signoff run on the whole configuration

Both install the Python packages first (`make setup`); `make help` lists the
other targets (one block bench at a corner: `make vco CORNER=ss`, the logic's
bench: `make logic`, ...).

## Layout of the tree

| folder | what is in it |
|---|---|
| `analog/` | one SPICE subcircuit a block, its header giving the topology and every size's reason; `rafin_mmd` and `rafin_pll` are the levels above the leaves |
| `rtl/` | the logic in SystemVerilog: `rafin_core` and its modules, the two d_cosim wrappers; `rtl/tb/` their Icarus benches |
| `benches/` | one bench a block and analysis (`<block>_tb_<analysis>`), the logic's cocotb bench (`logic_tb_cocotb.py` runs `logic_tests.py`), and the plot scripts |
| `rafin/` | product code in Python: `measure` (edges, frequency, phase error, spur), `bench` (the benches' ngspice runner and reader), `plant` (the phase-domain plant the logic closes its loops around), `logic_run` (the logic in Icarus against the plant), `model` (the phase-domain noise and lock model); their tests are in `tests/` |
| `tests/` | the pytest tests; `tests/cases/` the tuning curves the logic bench uses, with their generator; `tests/faults/` the planted faults, each a patch whose first lines say it is a deliberate test bug |
| `signoff/` | `rafin.limits.toml` and `rafin_dtc.limits.toml` (the specification's rows, locked), `rafin.toml` (cells, benches, faults), `pending` |
| `doc/` | the plots and `doc/failures/`, a note for each design failure met |

## The logic

`rafin_core` (rtl/rafin_core.sv) is the top: the register block
`rafin_regs`, the start-up sequencer `rafin_seq` and the lock detector
`rafin_lockdet` run on the reference's rising edge; the accumulator
`rafin_accum` and the LMS `rafin_lms` (sign-error, with an acquisition and a
tracking gear and an IIR smoother of the gain before the DTC) run on the
divider output's falling edge. Each clock domain has its own reset
synchroniser; the crossings are listed in the core's header.

Registers (4-bit word address, 32-bit data, written on the reference clock):

| address | register | fields |
|---|---|---|
| 0x0 | CTRL | restart (pulse), preset mode, integer mode, LMS fine gear, LMS freeze, LMS off, clear loss of lock (pulse), gain snapshot (pulse) |
| 0x1 | FREQ | N's integer part [24:20], its 20-bit fraction [19:0] |
| 0x2, 0x3 | ICP_LO, ICP_HI | the pump code of each band, 4 bits a band (reset: code 7 in every band) |
| 0x4 | LMS | step [3:0], tracking step [7:4] (each read as -4..11: mu = 2^-step codes, so 12-15 give 16, 8, 4, 2 codes), IIR shift [10:8], updates before the tracking gear [31:16] |
| 0x5 | GAIN_PRE | the DTC gain's preset, codes per VCO period in Q8.16 |
| 0x6 | PRESET | band [3:0], pump code [7:4] (preset mode) |
| 0x7 | SEQ0 | bias wait, settling, count window (log2), count tolerance |
| 0x8 | SEQ1 | close wait, LMS delay |
| 0x9 | LOCK | clean cycles to lock, unclean cycles to loss of lock |
| 0xA | STATUS (read) | state, band, lock, loss of lock, band_fail, LMS gear, snapshot valid, last count |
| 0xB | GAIN (read) | the LMS gain's snapshot |

The sequence from reset, in reference cycles of 8 ns: bias on for 64; a
binary band search of four trials, each 8 cycles of settling and a count of
the divider's cycles over 256 reference cycles with the filter held at vmid
(one count is about 14 MHz); a check count when the search ends on band 0 or
15, and band_fail when that band misses the window by more than 4 counts;
the loop closed for 128, the DTC on for 32, then the LMS on. Lock is 64
clean cycles in a row (a clean cycle has the divider high at the reference
edge and one divider count in the cycle); two unclean cycles in a row drop
it and set the sticky loss-of-lock flag. In preset mode, as the transistor
loop starts, the search is skipped and the DTC is on one cycle after
release. Integer mode gives the accumulator fraction 0: p = N - 16 and DTC
code 0 on every cycle, the LMS held.

In ngspice the logic runs through d_cosim with Icarus Verilog
(`simulation="ivlng"`): Icarus keeps a wrapper's ports in the order written,
needs no build step beyond `iverilog`, and runs the same sources as the unit
benches, where Verilator's `vlnggen` reorders ports and needs a C++ build.
Each wrapper has one input vector and one output vector. The loop bench
co-simulates `rtl/rafin_cosim.sv` (the accumulator and the LMS), so its band,
pump code, hold and bias enable are constant logic levels of the bench (each
through 500 ohm), set from the presets that the wrapper is compiled with.
`rtl/rafin_core_cosim.sv` wraps the whole `rafin_core` for the loop deck
(din = {sign, rst_n, clk_ref, clk_div}, dout = {p[3:0], dtc[7:0], band[3:0],
icp[3:0], hold, bias_en, lock, lol, band_fail}, most significant bit first).
The loop bench's constant `LOGIC` chooses the wrapper; run with the whole
logic (run L-core, 0.4 us of settling) it read lock_flag = 1 at tt, ss and ff
and 2.35, 7.65 and 4.78 ppm, but with the configuration's 0.25 us of settling
10.05 ppm at ff (its LMS starts 40 ns later), so the configuration keeps
`rafin_cosim.sv` (`doc/failures/loop-core-cosim-frequency.md`). Both wrappers write the LMS's gain
at every divider tick to a file when compiled with `RAFIN_GAIN_LOG` (the loop
bench's probe: it prints the gain at the LMS's start and end).

The logic's bench `logic` (cocotb on Icarus) runs `rafin_core` against the
plant of `rafin/plant.py` with each corner's tuning curves from
`tests/cases/` (the vco bench's runs, named in each file's first lines), and
an Icarus reset test of the whole logic; a planted fault (the LMS's sign
flipped, `tests/faults/logic_lms_sign.patch`) must make it fail.

## The second design pass

Commit 8427b23 holds a second pass over the blocks and benches, measured on
their own benches on 2026-12-19 (schematic): a symmetric arbiter for the
flop, a DTC with 1 um switches and its units in 58 instances (nominal INL
0.21 ps at tt), a divider that retimes its output on the input clock (0.01 ps
between ratios), a shorter PFD reset path, filtered bias mirrors, an RC in
front of the varactors, the coil's temperature coefficient, a loop bench that
starts from the analog core's operating point, and the model bench. Its loop
did not lock in shortened runs, and its divider divided by 16 from the whole
loop's operating point. This tree takes from it the arbiter flop with its
bench (in the loop since run L) and the model bench; the other blocks are
those that lock in the loop. A third attempt at the divider's speed (commit
f33ba90, not merged and not in this repository) was no faster at ss and ss_cold; see
`signoff/pending`.

## Limitations

What is not met or not built is listed, row by row, in `signoff/pending`,
which CI prints. In short:

- At ss the LMS rests 6 % below the DTC run's optimum (3 % below the loop's
  own), pulled by the divider's ratio-dependent edge (6.9 ps at ss); the
  loop locks at tt, ss and ff (0.76, 5.35, 5.84 ppm), but the open-loop
  preset's error (6-35 ppm) still decays through the filter zero inside the
  window. The presets derived from the bench's own VCO run, with the whole
  logic, lock at 2.27, 6.14, 5.22 ppm (run CI7) but cost too much CI time.
- The loop bench co-simulates the accumulator and the LMS, not the whole
  logic, so it prints no lock flag; its band, pump code, hold and bias
  enable are constant levels of the bench.
- The loop bench takes about 6000 s of ngspice a corner on a loaded machine,
  against 45 minutes, and CI is over its 75-minute aim.
- The model's bandwidth and phase margin miss at ss and ff_hot (and the
  bandwidth at tt) with pump code 7 in every band.
- No single pump-current table keeps the bandwidth within 2 MHz +-30 % at
  every corner: the pump's reference is PTAT.
- The divider is too slow at ss and ss_cold for 15 % above band 15, and its
  output edge moves with the ratio history (12.3 ps at ss); a flop of its
  own on the output (flop R) holds it within 0.49 ps on its bench, but the
  loop has no operating point at ss with it.
- The DTC's INL with mismatch is not met (three of the 16 samples above
  2 ps, five not monotonic), and the dtc bench takes 5-8 minutes a run.
- The PFD's reset pulse (226-354 ps) and the unfiltered bias set the pump's
  noise; the VCO pushes on its supply at about the rate it tunes on vctrl;
  the tank's second harmonic puts 37 mV on vctrl.
- No block is drawn: every transistor figure is of the schematic, with
  junction areas and estimated wire loads; the DTC's layout, the logic's
  flow and the datasheet are not built.
- The rafin_div23 cells' latches are clocked CMOS with dynamic storage (no
  keepers); their leakage at 105 C has not been characterised.

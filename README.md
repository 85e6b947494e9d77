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
sign-error LMS, fed by a sense-amplifier flop that compares the feedback with
the reference, holds the DTC's gain.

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

Every transistor-level figure below is a figure of the schematic (no block is
drawn yet, so none is extracted), at the typical corner (tt: 1.2 V, 27 C)
unless the row says otherwise; the logic's figures are the RTL run against
the phase-domain plant (model). Each names the command that made it. "CI" is
`.ci/run` (`make test`, whose last step is `signoff run
signoff/rafin.toml`) on a clean clone of commit 45ac08d, run on 2026-12-18,
whose circuits and benches are those of this tree; its report was
`build/signoff/rafin/report.json`. "2026-12-19" marks a `signoff sim` run of
this tree's circuits made on that day. The block benches that no row names
(pfd, cp, bias, lf, mmd, mmd_ratio, saff) are not run by CI; their figures
come from `signoff sim` runs of the same cells. `signoff/pending` lists every
row of the specification that is not met or not built yet.

The specification's corners are tt, ss (1.14 V, 105 C), ff (1.26 V, -40 C),
ss_cold (1.14 V, -40 C) and ff_hot (1.26 V, 105 C); the closed loop's rows
are judged at tt, ss and ff, every block row at all five.

| block, figure | specification | result (schematic, tt) | run |
|---|---|---|---|
| VCO: lowest frequency (band 0, vctrl 0.3 V) | at most 3.55 GHz at every corner | 3.307 GHz (ss 3.201, ff 3.424; ss_cold 3.199, ff_hot 3.427 on 2026-12-19) | CI; also `make vco` (`signoff sim signoff/rafin.toml vco --corner tt`); ss_cold and ff_hot: 2026-12-19, `signoff sim signoff/rafin.toml vco --corner tt,ss,ff,ss_cold,ff_hot`, which gave the same tt, ss and ff figures |
| VCO: highest frequency (band 15, vctrl 0.9 V) | at least 3.70 GHz at every corner | 3.922 GHz (ss 3.817, ff 4.025; ss_cold 3.823, ff_hot 4.019) | same |
| VCO: least overlap of adjacent bands | at least 30 % of a step at every corner | 115 % (ss 99.7, ff 136; ss_cold 108, ff_hot 116) | same |
| VCO: Kvco at vctrl 0.6 V, band 0 to band 15 | (loop design: 150 MHz/V) | 155 to 183 MHz/V; band 8 160 MHz/V | same, tt |
| VCO: band 8 at vctrl 0.6 V; the vctrl that gives 3.5875 GHz | | 3.5855 GHz; 0.612 V | same, tt |
| VCO: core and buffers' current; power with the 50 uA reference | | 1.46 mA + 1.57 mA; 3.69 mW | same, tt |
| VCO: differential swing, band 8 at 0.6 V; highest tank peak | (design: tank below vdd + 0.45 V) | 1.50 Vpp; 1.59 V | same, tt |
| Divider: highest input frequency dividing by 29 correctly | (design: above band 15's 3.92 GHz) | 5.0 GHz (5.5 GHz fails); ss: 3.5875 GHz right, 3.8 GHz wrong | `make mmd` (`signoff sim signoff/rafin.toml mmd --corner tt`, `--corner ss`) |
| Divider: ratio switching 28, 29, 30 from cycle to cycle | (design: no glitch; the ratio written at tick k sets interval k+1) | 0 wrong intervals of 14 | `make mmd_ratio` |
| Divider: output high time at 28; buffer and divider power | (design: at least 1.5 ns, so the DTC's edge leaves first) | 2.64 ns; 0.73 mW | `make mmd` |
| Bias: pump and VCO references; vmid; power | | 9.93 uA, 49.8 uA; 0.600 V; 0.25 mW | `make bias` |
| PFD: shortest up / dn pulse; charge at zero phase; gain | (design: no dead zone) | 255 / 226 ps; -0.02 fC; 0.229 fC/ps | `make pfd` |
| Pump: current at code 7; up/down mismatch at 0.6 V and worst over 0.3-0.9 V | | 200.4 uA; 0.08 %, 0.30 % | `make cp` |
| Filter: loop gain crossing, phase margin, closed-loop bandwidth (200 uA, 150 MHz/V, N = 28.7) | 2 MHz +-30 %, at least 50 deg (model rows, on every band) | 1.23 MHz, 58.1 deg, 2.07 MHz | `make lf` |
| DTC: range, code 0 to 255 | at least 300 ps at ff | 583.5 ps (ss 869.4, ff 376.6; ss_cold 769.7, ff_hot 371.7 on 2026-12-19) | CI, row dtc_range; ss_cold and ff_hot: 2026-12-19, `signoff sim signoff/rafin.toml dtc --corner ss_cold,ff_hot --samples 0` |
| DTC: INL about the best-fit line over the codes spanning 282 ps, no mismatch | (with mismatch, 16 samples: at most 2 ps) | 1.42 ps (ss 1.60 over 86 codes, ff 0.66 over 192; ss_cold 1.40 over 97, ff_hot 1.89 over 193) | CI; ss_cold and ff_hot as above |
| DTC: INL with mismatch, 16 samples | at most 2 ps in every sample | 1.15 to 2.51 ps: three samples above 2 ps (not met); four not monotonic | CI (`make test`), row dtc_inl |
| DTC: LSB; DNL; delay of code 0; power at 125 MHz | | 2.28 ps; 0.09 ps; 229 ps; 82 uW | `make dtc` (`signoff sim signoff/rafin.toml dtc --corner tt --samples 0`) |
| Loop: mean LO frequency over the last 1 us against 28.7 x 125 MHz | at most 10 ppm | 3.90 ppm (3.587514 GHz) | CI, row lock_tt; also `make loop` (`signoff sim signoff/rafin.toml loop --corner tt`) |
| Loop: largest feedback-to-reference edge error at the PFD over the last 1 us | at most 20 ps | 7.13 ps (31 ps at the start, within 20 ps after 0.12 us) | CI |
| Loop: supply power, every analog block | at most 32 mW | 4.60 mW | CI, row power |
| Loop: 125 MHz reference spur of the LO (a noiseless run: deterministic) | at most -42 dBc at ss, DTC extracted | -73.9 dBc (schematic, tt) | CI |
| Loop: control voltage, mean and ripple (peak to peak) over the last 1 us | inside the pump's window, 0.3-0.9 V | 0.649 V, 38 mV | CI |
| Loop: Kvco of band 8 at the preset; the preset control voltage | | 170 MHz/V; 0.653 V | CI |
| Loop: ngspice run time (1.22 us of the closed loop, plus three open-loop runs of 32-40 ns) | 20 minutes a corner | 3720 s, of which the closed run 3477 s (not met) | CI |
| Loop at ff (1.26 V, -40 C): frequency error; edge error; power | at most 10 ppm; 20 ps; (power at tt) | 14.5 ppm (not met); 14.0 ps; 5.26 mW | CI |
| Loop at ss (1.14 V, 105 C) | | no figure: the operating point of the whole loop does not converge | CI |
| Logic against the plant: failed cases of the cocotb bench (reset, band search, lock at five corners, loss of lock and re-acquisition, the LMS from +30 % and -30 %, integer mode, a reference outside the plan) | 0 | 0 of 8 (model) | 2026-12-19, `make logic` (`signoff sim signoff/rafin.toml logic`) |
| Logic: a reference outside the plan (150 and 100 MHz) ends in band_fail | 1 = yes | 1 (model) | same |
| Logic: outputs unknown (x or z) after reset, whole logic in Icarus | 0 | 0 | same |
| Logic: reset to lock, through bias, band search, close, DTC on, LMS on | (model row lock_time: at most 15 us) | 10.27 us at tt (ss 10.68, ff 10.77, ss_cold 10.54, ff_hot 11.42), frequency within 2.6 ppm (model: the logic against the plant with each corner's tuning curves) | same |
| Logic: LMS at N = 29.25 from +30 % and -30 %, error 150 us after it starts | (model row lms_settle: at most 2 %) | 0.038 % and 0.038 % against the optimum (model, tt curves) | same |
| Logic: loss of lock after a 3 ns reference step; re-acquisition | | lock lost and lol set within 3 cycles; locked again after 1.40 us (model) | same |

## What it needs

- ngspice 45 (with XSPICE and d_cosim), Icarus Verilog 13, the IHP SG13G2 kit
  under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with the packages of
  `requirements.txt` (NumPy, SciPy, Matplotlib, pytest, cocotb), and GNU make.
- `signoff`, the sign-off command installed on this machine: it supplies
  every bench with the corner's models and the cells, runs the benches at
  the specification's corners and judges every row of
  `signoff/rafin.limits.toml`. The project does not build or change it. Its
  last line is the verdict, and only `SIGNOFF PASS` is signed off. The
  project is not signed off. The last CI run, `.ci/run` on a clean clone of
  commit 5a4c1f5 with an empty HOME (2026-12-19, 5693 s), exited 0 with
  `SIGNOFF OPEN`: every failed item on `signoff/pending`; lock_tt 3.899 ppm,
  power 4.598 mW, the logic bench's three rows and its planted fault passed;
  the loop bench took 5580 s of ngspice at tt there. The commits after it
  change only text.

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
| 0x4 | LMS | step [3:0], tracking step [7:4], IIR shift [10:8], updates before the tracking gear [31:16] |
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
icp[3:0], hold, bias_en, lock, lol, band_fail}, most significant bit first);
the loop bench does not use it yet.

The logic's bench `logic` (cocotb on Icarus) runs `rafin_core` against the
plant of `rafin/plant.py` with each corner's tuning curves from
`tests/cases/` (the vco bench's runs, named in each file's first lines), and
an Icarus reset test of the whole logic; a planted fault (the LMS's sign
flipped, `tests/faults/logic_lms_sign.patch`) must make it fail.

## The second design pass

Commit 8427b23 holds a second pass over the blocks and benches, measured on
their own benches on 2026-12-19 (schematic): a symmetric arbiter for the
flop (it resolves 0.02-0.05 ps either way at every corner, where this tree's
flop does not resolve 6 ps), a DTC with 1 um switches and its units in 58
instances (nominal INL 0.21 ps at tt), a divider that retimes its output on
the input clock (0.01 ps between ratios), a shorter PFD reset path, filtered
bias mirrors, an RC in front of the varactors, the coil's temperature
coefficient, a loop bench that starts from the analog core's operating point
and measures its presets at the corner, and the model bench. In shortened
runs of its loop bench that loop did not lock (see `signoff/pending` and the
loop's failure notes in that commit); run with this tree's loop bench
(whole-loop operating point, its DTC gain preset set to that DTC's 2.231 ps
LSB), its divider divided by 16 from the operating point, a feedback edge
every 4.47 ns at tt, so that bench stopped before its closed run
(2026-12-19, `signoff sim signoff/rafin.toml loop --corner tt` on a copy of
8427b23 with this tree's loop bench and rafin_pll). So this tree keeps the blocks and
benches that lock in the closed loop (the loop of 45ac08d), and none of the
second pass is simulated by this configuration. The model (`rafin/model.py`)
and the logic come from that pass and stand on their own tests.

## Limitations

What is not met or not built is listed, row by row, in `signoff/pending`,
which CI prints. In short:

- The phase-domain model is built and unit-tested, but no bench of this
  configuration runs it on this tree's blocks, so every row judged on the
  model (bandwidth, phase margin, lock time, LMS settling, fractional spur,
  random jitter, the model's match to the transistor loop) has no figure in
  CI. The logic's own bench gives lock within 11.2 us and the LMS within
  0.04 % against the plant (model).
- No single pump-current table keeps the bandwidth within 2 MHz +-30 % at
  every corner: the pump's reference is PTAT, so the slow-hot loop is about
  2.2 times as wide as the slow-cold one at one code (second pass's model
  bench).
- The transistor loop is run and met at tt only. At ss its operating point
  does not converge (gmin and source stepping both fail); at ff it settles to
  14.5 ppm with presets set from the block benches alone. The loop bench
  co-simulates the accumulator and the LMS, not `rafin_core`, so it prints no
  lock flag.
- The loop bench takes far longer than the 45 minutes a corner it should
  (3720 s of ngspice at tt in CI), so CI takes well over its aim.
- The sense-amplifier flop does not resolve the feedback's lead or lag
  within +-6 ps (q reads 1 throughout, schematic, tt), so the LMS gets no
  usable sign near lock: in the loop the DTC gain rests on its preset, set
  from the dtc bench's LSB at the corner.
- The divider is too slow at ss for the top bands (right at 3.5875 GHz,
  wrong at 3.8 GHz) and its output edge moves by 0.6 to 1.9 ps with the
  ratio.
- The DTC's INL with mismatch is not met: three of the row's 16 samples at
  tt read 2.16 to 2.51 ps against 2 ps, and four samples are not monotonic.
- The PFD's reset pulse (226-354 ps) and the unfiltered bias set the pump's
  noise; the VCO pushes on its supply at about the rate it tunes on vctrl.
- No block is drawn: every figure is of the schematic, with junction areas
  and estimated wire loads; the DTC's layout, and the reference-spur row that
  asks for it, are open. The logic's flow and the datasheet are not built.
- The rafin_div23 cells' latches are clocked CMOS with dynamic storage (no
  keepers); their leakage at 105 C has not been characterised.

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

Every figure below is a transistor-level figure of the schematic (no block is
drawn yet, so none is extracted; the phase-domain model is not built yet, so
none is a model figure), at the typical corner (tt: 1.2 V, 27 C) unless the
row says otherwise. Each names the command that made it; every run was made on
2026-12-18. "CI" is `.ci/run` (`make test`, whose last step is `signoff run
signoff/rafin.toml`) on a clean clone of commit 45ac08d, whose circuits,
benches and logic are those of this tree; its report is
`build/signoff/rafin/report.json`. The block benches that no row names (pfd,
cp, bias, lf, mmd, mmd_ratio, saff) are not run by CI; their figures come
from `signoff sim` runs of the same cells. `signoff/pending` lists every row
of the specification that is not met or not built yet.

| block, figure | specification | result (schematic, tt) | run |
|---|---|---|---|
| VCO: lowest frequency (band 0, vctrl 0.3 V) | at most 3.55 GHz at every corner | 3.307 GHz (ss 3.201, ff 3.424) | CI; also `make vco` (`signoff sim signoff/rafin.toml vco --corner tt`) |
| VCO: highest frequency (band 15, vctrl 0.9 V) | at least 3.70 GHz at every corner | 3.922 GHz (ss 3.817, ff 4.025) | same |
| VCO: least overlap of adjacent bands | at least 30 % of a step at every corner | 115 % (ss 99.7, ff 136) | same |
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
| DTC: range, code 0 to 255 | at least 300 ps at ff | 583.5 ps (ss 869.4, ff 376.6) | CI, row dtc_range |
| DTC: INL about the best-fit line over the codes spanning 282 ps, no mismatch | (with mismatch, 16 samples: at most 2 ps) | 1.42 ps (ss 1.60 over 86 codes, ff 0.66 over 192) | CI |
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

## What it needs

- ngspice 45 (with XSPICE and d_cosim), Icarus Verilog 13, the IHP SG13G2 kit
  under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with the packages of
  `requirements.txt`, and GNU make.
- `signoff`, the sign-off command installed on this machine: it supplies
  every bench with the corner's models and the cells, runs the benches at
  the specification's corners and judges every row of
  `signoff/rafin.limits.toml`. The project does not build or change it. Its
  last line is the verdict, and only `SIGNOFF PASS` is signed off. The
  project is not signed off. The last CI run (commit 45ac08d) ended `SIGNOFF
  FAIL`, and one failure in it was not on `signoff/pending`: dtc_inl. That
  row is now on the list, so the next run should end `SIGNOFF OPEN`, with
  every failed item pending. That run has not been made.

## Two commands

    make loop     # the main job: the whole transistor loop at tt, printing its figures
    make test     # what CI runs (.ci/run): the unit tests, then signoff run on the whole configuration

Both install the Python packages first (`make setup`); `make help` lists the
other targets (one block bench at a corner: `make vco CORNER=ss`, ...).

## Layout of the tree

| folder | what is in it |
|---|---|
| `analog/` | one SPICE subcircuit a block, its header giving the topology and every size's reason; `rafin_mmd` and `rafin_pll` are the levels above the leaves |
| `rtl/` | the logic in SystemVerilog: accumulator, LMS, the d_cosim wrapper; `rtl/tb/` their Icarus benches |
| `benches/` | one bench a block and analysis (`<block>_tb_<analysis>`), and the plot scripts |
| `rafin/` | the measurement code of the benches (edges, frequency, phase error, spur), with its tests in `tests/` |
| `signoff/` | `rafin.limits.toml` (the specification's rows, locked), `rafin.toml` (cells, benches), `pending` |
| `doc/` | the plots and `doc/failures/`, a note for each design failure met |

## The logic in ngspice

The accumulator and the LMS run in the loop bench through ngspice's d_cosim
with Icarus Verilog (`simulation="ivlng"`): Icarus keeps the wrapper's ports
in the order written, needs no build step beyond `iverilog`, and runs the same
sources as the unit benches, where Verilator's `vlnggen` reorders ports and
needs a C++ build. The wrapper `rtl/rafin_cosim.sv` has one input vector and
one output vector. The register block and the sequencer are not built yet, so
the band, pump code, hold and bias enable are the bench's constant logic levels
(each through 500 ohm), set from the same presets that the wrapper is compiled
with.

## Limitations

What is not met or not built is listed, row by row, in `signoff/pending`,
which CI prints. In short:

- The phase-domain model, its bench and every row judged on it (bandwidth,
  phase margin, lock time, LMS settling, fractional spur, random jitter,
  the model's match to the transistor loop) are not built yet.
- The logic is a first cut: the accumulator, a sign-error LMS with no IIR
  smoother, and the d_cosim wrapper. The sequencer, lock detector, register
  block, the logic's top `rafin_core`, its cocotb bench and its flow are not
  built yet, so the band, pump code, hold and bias enable are constant levels
  of the bench.
- The transistor loop is run and met at tt only. At ss its operating point
  does not converge (gmin and source stepping both fail); at ff it runs with
  presets set from the block benches alone. Corners of the loop are the next
  step.
- The loop bench takes far longer than the 20 minutes a corner it should
  (3720 s of ngspice at tt in CI, about 62 minutes), so CI takes well over
  its aim of 30 minutes (87 minutes on a clean clone).
- The divider is too slow at ss for the top bands: right at 3.5875 GHz,
  wrong at 3.8 GHz, while band 15 reaches 3.82 GHz at ss.
- The sense-amplifier flop does not resolve the feedback's lead or lag
  within +-6 ps (q reads 1 throughout, schematic, tt), so the LMS gets no
  usable sign near lock: in the loop the DTC gain rests on its preset, set
  from the dtc bench's LSB at the corner.
- The DTC's INL with mismatch is not met: three of the row's 16 samples at
  tt read 2.16 to 2.51 ps against 2 ps, and four samples are not monotonic
  (most likely because each bit's units are one instance, which the kit's
  mismatch would move as one; not isolated yet).
- No block is drawn: every figure is of the schematic, with junction areas
  and estimated wire loads; the DTC's layout, and the reference-spur row that
  asks for it, are open.
- The rafin_div23 cells' latches are clocked CMOS with dynamic storage (no
  keepers); their leakage at 105 C has not been characterised.

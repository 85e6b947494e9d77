# Rafin: datasheet

Rafin is a 3.55-3.70 GHz fractional-N charge-pump PLL IP for the transceiver
of a low-power IoT system on chip, on IHP SG13G2 with sg13_lv devices, at
1.2 V +-5 % and -40 to 105 C (the README has the block diagram and the
specification's rows). This page holds the block figures, the logic's
registers and start-up sequence, and the history of the design passes. It
is not finished: the pin table, the modes' register settings and the
plots of every block are still to come (see `signoff/pending`, datasheet).

Each figure names the run that made it and says whether it is of the model,
the schematic or an extracted layout (the DTC is drawn, and its section
below gives its extracted figures; every other transistor figure, and every
figure of the block table, is of the schematic). Run keys: **CI11** (`.ci/run` on a
clean clone of commit 7da53fa, 2026-12-20 from 19:57 UTC, the README's run),
**D** (the dtc bench measuring every code at the five corners and
16 mismatch samples at tt, 2026-12-20 03:11-04:00 UTC; the DTC is the same
since, and the rows' runs now measure fewer codes), and the `make` target
with its run named in the row.

## Block figures

| block, figure | specification | result (schematic, tt) | run |
|---|---|---|---|
| VCO: Kvco at vctrl 0.6 V (0.55-0.65 V), band 0 to band 15 | (loop design: 150 MHz/V) | 136 to 180 MHz/V; band 8 154 MHz/V | CI11, tt |
| VCO: band 8 at vctrl 0.6 V; the vctrl that gives 3.5875 GHz | | 3.5866 GHz; 0.606 V | CI11, tt |
| VCO: core and buffers' current (the divider's differential buffer and the LO buffer); power with the 50 uA reference | | 1.48 mA + 3.02 mA; 5.46 mW | CI11, tt |
| VCO: differential swing, band 8 (mean of 0.55 and 0.65 V); highest tank peak | (design: tank below vdd + 0.45 V) | 1.53 Vpp; 1.59 V | CI11, tt |
| VCO: supply pushing, band 8 at 0.6 V, the core's supply 1.20 to 1.25 V | | -120 MHz/V (the vco bench's deck at 4 ps, 2026-12-20 12:19-12:20 UTC) | schematic |
| VCO: capacitance into vctrl (band 8, 0.6 V, 1 MHz) | (the filter's C3 takes it) | 407 fF | CI11, tt |
| Divider: highest input frequency dividing by 29 correctly | (15 % above band 15's top: 4.39-4.40 GHz at ss and ss_cold) | 5.5 GHz at tt (6.0 GHz fails); ss and ss_cold 4.0 GHz right, 4.4 GHz divides 29 by 31 (not met: signoff/pending, mmd_speed_ss); ff and ff_hot right at 6.0 GHz | `make mmd` (`signoff sim signoff/rafin.toml mmd --corner C`, 2026-12-20 17:59-18:34 UTC) |
| Divider: ratio switching 28, 29, 30 from cycle to cycle; the output edge's spread over ratio histories (against the tank) | (design: no glitch; the ratio written at tick k sets interval k+1; at most 0.2 ps) | 0 wrong intervals of 26; spread 0.030 ps (ss 0.072, ff 0.020, ss_cold 0.060, ff_hot 0.027) | `make mmd_ratio` (2026-12-20 17:59-18:38 UTC) |
| Divider: output high time at 28; buffer and divider current at 3.5875 GHz | (design: at least 1.5 ns, so the DTC's edge leaves first) | 2.75 ns; 2.26 mA (ss 1.89, ff 2.66, ss_cold 1.86, ff_hot 2.76) | `make mmd` (same run) |
| Bias: pump reference (a current-mode bandgap over rppd) and its product with the filter's R1 over the corners; VCO reference (beta multiplier); vmid; power | (Icp x R1 flat: the loop gain) | 9.94 uA (ss 9.11, ff 10.94, ss_cold 8.91, ff_hot 11.34; x R1 within +-3.4 %), 49.8 uA; 0.600 V; 0.28 mW | `make bias` (`signoff sim signoff/rafin.toml bias --corner C`, 2026-12-20 17:23-17:25 UTC) |
| PFD: shortest up / dn pulse; charge at zero phase; gain | (design: no dead zone) | 255 / 226 ps; -0.02 fC; 0.229 fC/ps | `make pfd` |
| Flop (rafin_saff, an arbiter with a 6-bit offset trim): smallest offset read right both ways; its zero against the PFD-and-pump zero-charge point at trim code 32; the trim's step and reach; clock to q; power | (design: read 1 ps right either way at every corner; the trim covers the corners' offsets plus 3 sigma) | 0.063 ps (ss 0.156, ff 0.033, ss_cold 0.061, ff_hot 0.064); -0.84 ps (ss -1.83, ff +0.30, ss_cold -6.37, ff_hot +1.01), sigma 4.17 ps over 16 samples at tt; 0.540 ps a code (ss 0.679, ff 0.463, ss_cold 0.607, ff_hot 0.498), reach +17.3 / -16.7 ps at tt; 380 ps; 33.3 uW | `make saff` (`signoff sim signoff/rafin.toml saff --corner C`, 2026-12-20 17:21-18:02 UTC; samples `--at saff_samples=16`, 17:21-18:30) |
| Pump: current at code 7; up/down mismatch at 0.6 V and worst over 0.3-0.9 V | | 200.6 uA (ss 179.5, ff 226.6); 0.08 %, 0.30 % | `make cp` (2026-12-20 18:00-18:05 UTC) |
| Filter: loop gain crossing, phase margin, closed-loop bandwidth (200 uA, 150 MHz/V, N = 28.7) | 2 MHz +-30 %, at least 50 deg (model rows, on every band) | 1.23 MHz, 58.1 deg, 2.07 MHz | `make lf` |
| DTC: INL about the best-fit line over the codes spanning 282 ps, no mismatch | (with mismatch, 16 samples: at most 2 ps) | 1.38 ps over 125 codes (ss 1.58 over 86, ff 0.57 over 192; ss_cold 1.40 over 97, ff_hot 1.86 over 194) | D |
| DTC: LSB; DNL; delay of code 0; power at 125 MHz | | 2.28 ps; 0.10 ps; 230 ps; 81 uW | D |
| DTC and PFD: time noise at their switching points (.noise, the model bench's measured inputs) | (model input) | DTC 314 fs (ss 422, ff 246, ss_cold 300, ff_hot 363); PFD 293 fs (ss 453, ff 205, ss_cold 339, ff_hot 295) | model bench, `signoff sim signoff/rafin.toml model --corner C`, 2026-12-20 18:12-18:43 UTC |
| Coil: differential inductance and series resistance (AC at 100 MHz of its cell) | | 3.999 nH, 8.2 ohm | same |
| Loop: closed-loop bandwidth and phase margin over the 16 bands at the reset pump table (model) | 1.4-2.6 MHz, at least 50 deg | 1.88-2.15 MHz, 54.4 deg (ss 1.81-2.09, 53.0; ff 1.89-2.25, 55.1; ss_cold 1.82-2.11, 53.4; ff_hot 1.82-2.28, 54.9) | model bench, 2026-12-20 17:29-17:59 UTC |
| Logic against the plant: failed cases of the cocotb bench (reset, band search, lock at five corners, loss of lock and re-acquisition, the LMS from +30 % and -30 %, integer mode, a reference outside the plan) | 0 | 0 of 8 (model) | 2026-12-19, `make logic` (`signoff sim signoff/rafin.toml logic`) |
| Logic: a reference outside the plan (150 and 100 MHz) ends in band_fail | 1 = yes | 1 (model) | same |
| Logic: outputs unknown (x or z) after reset, whole logic in Icarus | 0 | 0 | same |
| Logic: reset to lock, through bias, band search, close, DTC on, LMS on | (model row lock_time: at most 15 us) | 10.27 us at tt (ss 10.68, ff 10.77, ss_cold 10.54, ff_hot 11.42), frequency within 2.6 ppm (model: the logic against the plant with each corner's tuning curves) | same |
| Logic: LMS at N = 29.25 from +30 % and -30 %, error 150 us after it starts | (model row lms_settle: at most 2 %) | 0.038 % and 0.038 % against the optimum (model, tt curves) | same |
| Logic: loss of lock after a 3 ns reference step; re-acquisition | | lock lost and lol set within 3 cycles; locked again after 1.40 us (model) | same |
| Loop: control voltage, mean and ripple (peak to peak) over the last 1 us | inside the pump's window, 0.3-0.9 V | 0.6777 V, 34.0 mV (ss 0.5632 V, 33.3 mV; ff 0.6517 V, 29.2 mV) | CI11 |
| Loop: the band and its reset pump code; Kvco at the preset (the open-loop runs' secant); the preset control voltage; the open-loop run that the reference follows, off 28.7 x 125 MHz | | band 8, code 5, 168.5 MHz/V, 0.6772 V, 4.9 ppm (ss band 11, code 5: 146.8, 0.5622, -8.4; ff band 5, code 6: 167.9, 0.6517, 4.0) | CI11 |
| Loop: DTC LSB of the script's DTC run (every 8th code up to the first past Tvco); the gain's optimum, Tvco / LSB | | 2.2779 ps, 122.37 codes (ss 3.3459, 83.31; ff 1.4787, 188.51) | CI11 |
| Loop: the LMS from 10 % off (the flop's trim running), its end against the loop's own optimum (the gain that the loop's own edge errors say cancels the quantization error) | (lms_loop: within 2 %) | -3.73 % of 122.46 codes (ss -1.83 % of 83.28; ff +3.55 % of 188.44): not met, signoff/pending | CI11 |
| Loop: ngspice run time (every run of the bench; the closed run of 1.31 us alone) | (the whole sign-off run within 60 minutes) | 3096 s, 2729 s (ss 2933, 2582; ff 3140, 2753), 1.97-2.10 s a closed-loop ns | CI11 |


## The drawn DTC (extracted)

`layout/rafin_dtc.py` draws rafin_dtc with the kit's SG13_dev PCells: 846
MOS fingers (each schematic instance one PCell of m x ng fingers) and 8
MIMs, in one row of columns, the chain at the left and then one column a
bit (its two gate-buffer inverters, its switch above them, its MIM in the
cap band above); the script's header gives the floorplan and the rules it
leans on. `make layout` writes `build/layout/rafin_dtc.gds` and
`doc/dtc_layout.png`; `signoff/rafin_dtc.toml` (kind analog) holds the GDS
to the kit's DRC and to LVS against `analog/rafin_dtc_drawn.spice` (the
devices of `analog/rafin_dtc.spice` without its estimated wire loads),
extracts it (capacitance only) and runs the dtc bench on the extracted
block, with rafin_saff and rafin_pfd as loads from their schematics. A
planted cut in node a's Metal2 line (`tests/faults/layout_dtc_cut_strap.patch`)
must fail LVS, and does. Run **L2**: `signoff run signoff/rafin_dtc.toml
-j 2` (`make signoff-dtc` without `make layout`), 2026-12-21 07:35-07:46 UTC,
658 s, `SIGNOFF PASS` (drc, lvs, pex, spec, faults and lock passed); run
**L3**, `make signoff-dtc JOBS=2` on commit d9ff995 with the Makefile's JOBS (commit 1826bf9), build/layout and
build/signoff/rafin_dtc removed first (the GDS drawn anew), 2026-12-21
07:53-08:03 UTC, 572 s, `SIGNOFF PASS`, read every figure below to the
printed digit (ngspice 168-227 s a corner).

![DTC layout](dtc_layout.png)

| figure (extracted layout) | result | run |
|---|---|---|
| area (bounding box) | 5768.5 um^2, 207.9 x 27.75 um | L2 (lvs) |
| DRC; LVS | no violation; 56 devices (the fingers merged in parallel) and 12 ports match | L2 |
| wiring capacitance, all nets | 388.1 fF | L2 (pex) |
| node a | 64.5 fF (schematic estimate: 3 fF): 42.5 fF to the plates p0..p7, where the switches' source strips run beside their drain strips; 10.7 fF to the gate lines, 7.2 to vss, 3.0 to vdd | L2 (pex netlist) |
| chain nets x1, x3, out | 3.0, 2.8, 2.1 fF | L2 (pex netlist) |
| bit 7's gate line g7, its buffer's e7, its plate p7 | 77.2, 57.2, 35.7 fF (the other bits' about 2^k / 128 of these) | L2 (pex netlist) |
| range, code 255 less code 0 (dtc_range: at least 300 ps at every corner) | tt 513.18 ps, ss 771.93, ff 327.43, ss_cold 681.34, ff_hot 323.05: met | L2 (dtc bench) |
| delay of code 0 | tt 241.99 ps, ss 348.81, ff 166.13, ss_cold 349.81, ff_hot 169.22 | L2 (dtc bench) |
| ngspice time a corner | 169-293 s, two corners at a time (the schematic: 26-35 s) | L2 |

Against the schematic at tt (581.67 ps of range, 230.24 ps at code 0:
`signoff sim signoff/rafin.toml dtc --corner tt --samples 0`, 2026-12-21
07:09-07:10 UTC) the extracted range is 11.8 % shorter and code 0 is
11.8 ps later. By estimate (not a separate run), the plates lose junction
(Magic gives each finger half of a shared diffusion: 0.095 um^2 of source
area a switch finger, against the schematic's single-finger 0.17 um^2), and
the 42.5 fF from node a to the plates loads node a through every unit
that is off, so a unit switched in adds less than on the schematic. A
first drawing with the a-bus 0.35 um farther from the switches read 508.55
ps at tt and 324.34 ps at ff (51 fF from node a to the plates; `signoff sim
signoff/rafin_dtc.toml dtc`, 2026-12-21 07:10-07:19 UTC).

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
| 0x2, 0x3 | ICP_LO, ICP_HI | the pump code of each band, 4 bits a band (reset: code 6 in bands 0-7, code 5 in bands 8-15, from the measured Kvco) |
| 0x4 | LMS | step [3:0], tracking step [7:4] (each read as -4..11: mu = 2^-step codes, so 12-15 give 16, 8, 4, 2 codes), IIR shift [10:8], updates before the tracking gear [31:16] |
| 0x5 | GAIN_PRE | the DTC gain's preset, codes per VCO period in Q8.16 |
| 0x6 | PRESET | band [3:0], pump code [7:4] (preset mode) |
| 0x7 | SEQ0 | bias wait, settling, count window (log2), count tolerance |
| 0x8 | SEQ1 | close wait, LMS delay |
| 0x9 | LOCK | clean cycles to lock, unclean cycles to loss of lock |
| 0xA | STATUS (read) | state, band, lock, loss of lock, band_fail, LMS gear, snapshot valid, last count |
| 0xB | GAIN (read) | the LMS gain's snapshot |
| 0xC | TRIM | the sign flop's offset trim: preset [5:0] (reset 32, balanced), hold [6], load [7], T = 2^x in the acquisition [10:8] and tracking [14:12] gears; the live code [21:16] (read) |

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
code C0 = 128 (the mid code, the DTC's code while off) on every cycle, the
LMS held.

In ngspice the logic runs through d_cosim with Icarus Verilog
(`simulation="ivlng"`): Icarus keeps a wrapper's ports in the order written,
needs no build step beyond `iverilog`, and runs the same sources as the unit
benches, where Verilator's `vlnggen` reorders ports and needs a C++ build.
Each wrapper has one input vector and one output vector. The loop bench
co-simulates the whole logic through `rtl/rafin_core_cosim.sv`, which wraps
`rafin_core` (din = {sign, rst_n, clk_ref, clk_div}, dout = {p[3:0],
dtc[7:0], band[3:0], icp[3:0], hold, bias_en, lock, lol, band_fail}, most
significant bit first) with its register port tied off and the presets
(band, pump code, DTC gain, LMS gears) as its reset values in preset mode;
its lock detector is bridged, so the loop prints lock_flag. The dynamic
outputs (p, dtc, lock) go through dac bridges; the static ones (band, pump
code, hold, bias enable) are constant logic levels of the bench (each
through 500 ohm), since d_cosim gives no output in the operating point.
`rtl/rafin_cosim.sv` (the accumulator and the LMS alone) is the loop
bench's other choice of its constant `LOGIC`, for exploratory runs.
Both wrappers write the LMS's gain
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

## Layout of the tree

| folder | what is in it |
|---|---|
| `analog/` | one SPICE subcircuit a block, its header giving the topology and every size's reason; `rafin_mmd` and `rafin_pll` are the levels above the leaves |
| `rtl/` | the logic in SystemVerilog: `rafin_core` and its modules, the two d_cosim wrappers; `rtl/tb/` their Icarus benches |
| `benches/` | one bench a block and analysis (`<block>_tb_<analysis>`), the logic's cocotb bench (`logic_tb_cocotb.py` runs `logic_tests.py`), and the plot scripts |
| `rafin/` | product code in Python: `measure` (edges, frequency, phase error, spur), `bench` (the benches' ngspice runner and reader), `plant` (the phase-domain plant the logic closes its loops around), `logic_run` (the logic in Icarus against the plant), `model` (the phase-domain noise and lock model); their tests are in `tests/` |
| `tests/` | the pytest tests; `tests/cases/` the tuning curves the logic bench uses, with their generator; `tests/faults/` the planted faults, each a patch whose first lines say it is a deliberate test bug |
| `layout/` | `rafin_dtc.py`, the DTC's layout script (klayout.db with the kit's PCells; `make layout`) |
| `signoff/` | `rafin.limits.toml` and `rafin_dtc.limits.toml` (the specification's rows, locked), `rafin.toml` (cells, benches, faults), `rafin_dtc.toml` (the drawn DTC: kind analog), `pending` |
| `doc/` | the plots and `doc/failures/`, a note for each design failure met |

#!/usr/bin/env python3
"""loop bench (loop_tb_lock): Rafin's whole transistor loop, locking in fractional mode.

What it runs: every analog block as transistors (analog/rafin_pll.spice
wires them; the cells come from $SIGNOFF_NETLIST, the corner's models from
$SIGNOFF_HEADER) with the logic (rtl/, compiled by Icarus) co-simulated
through d_cosim, in fractional mode at N = 28.7 (125 MHz reference,
3.5875 GHz), started from preset band, pump code, DTC gain and filter
voltage with the reference edge offset from the feedback edge (the phase
error), and run until that error has settled; the figures are taken over the
last 1 us. The logic's bridges are the only XSPICE parts.

Start: the analog core's operating point, then uic. The operating point of
the whole loop is not solved (at ss Newton finds none, and elsewhere only
source stepping finds one, through singular matrices at the dynamic nodes:
doc/failures/loop-ss-operating-point.md). It is solved for the analog core
alone (bias, pump, filter, VCO with its coil, the two supplies and their
decoupling), the slow part of the loop (the bias's output gate filter alone
settles in microseconds), with the other blocks replaced by stand-ins in
that deck only and the filter held at the preset (see CORE_STUBS). Every
transient starts with uic from that state: the filter's capacitors at the
preset control voltage (initial conditions of the capacitors, no source),
the rest of the core at its operating point, and every other node (divider,
PFD, DTC, flop, tank buffers) at 0 V, from where those blocks settle within
nanoseconds. The tank is started by a small charge kick (a transient has no
device noise to start it), the logic's reset is released at T_RSTN, and the
reference port follows the feedback (a bench source that copies v(fb),
through 50 ohm) until T_SW, so the pump sees no start-up charge: up to T_SW
every loop run of this script is the same open-loop run.

Presets, all found here at the corner (nothing is tabulated):
  1. DTC gain: a short run of rafin_dtc with the divider's output stage as
     driver and the PFD and the flop as its load (codes DTC_CODES) gives the
     LSB, the least-squares slope over the codes that span one VCO period;
     the gain is Tvco / LSB codes per VCO period (Tvco = 1 / (28.7 x 125 MHz)).
  2. Band: short runs of the VCO with its loads (divider buffer and first
     divider cell, output buffer with the LO load, the filter's output
     impedance at vctrl, the loop's supplies, and as its tail reference the
     current that rafin_bias's operating point gives at this corner; each
     run from the VCO's operating point, uic): bands 0, 5, 10, 15 at 0.6 V
     give the band nearest 28.7 x 125 MHz; it and its two neighbours at
     0.6 V, and it at 0.65 V for its Kvco, give each one's control voltage
     for 28.7 x 125 MHz, and the band whose voltage is nearest the window's
     middle (0.6 V) is chosen.
  3. Control voltage: open-loop runs of the whole loop deck (the start
     above, the reference following the feedback) at that band: the first
     with the filter started at the band runs' voltage; while the last
     run's LO frequency over T_F0..T_OPEN is off by more than VCTRL_TOL_PPM
     (up to OPEN_RUNS runs), another started where the band runs' Kvco (the
     first step) or the secant of the last two runs puts 28.7 x 125 MHz. The
     secant of the last two runs' frequencies on their mean control voltage
     over that window gives the locked control voltage (vctrl_lock_v). The
     filter's start in the closed run is that voltage less the shift of its
     charge that the open-loop runs show at the switch-over (the pump's
     imbalance while its reference settles after the start), so that the
     closed run switches over with the filter's charge of the locked state
     and no slow tail of the filter's zero (0.6 us) is left to settle.
     open_a's LO edges over its window also give the reference-spur
     extraction on an open-loop LO (ref_spur_open_dbc).
Every preset is printed with how it was found.

The closed run: the same start at the preset, the reference copying the
feedback until T_SW, then a 125 MHz clock (50 ps edges, 50 ohm) whose first
edge leads the feedback edge that the open-loop runs predict by PHASE0. The
LMS starts with the 125 MHz reference (LMS_DELAY).

Figures printed (name = number), each from the transistor simulation
(schematic), over the last 1 us of the closed run unless said:
  freq_error_ppm   |mean LO frequency - 28.7 x 125 MHz|, ppm
  phase_error_ps   largest |feedback - reference| edge error at the PFD
  power_mw         supply power of every analog block: both supplies, the
                   voltage at the blocks times the regulator's current
  ref_spur_dbc     125 MHz sideband of the LO from its edges' phase (a
                   noiseless run: a deterministic spur)
and, for the datasheet and the diagnosis: every preset, the open-loop
errors, Kvco, the starting phase error, the settling time (to within
20 ps), the control voltage's mean, raw ripple and reference-rate ripple
(peak to peak of its mean over each reference period), the reference spur
that the control voltage's 125 MHz line predicts through Kvco, the
extraction's floor (off-tone fits, and the open-loop LO), the DTC gain that
the logic's codes show at the start and end of the window, the supplies'
voltages, and the ngspice run time of each run and in all (wall clock and
processor seconds).

It exits non-zero when ngspice fails, a figure cannot be measured, or the
control voltage leaves the pump's window. `run_loop()` is the importable
entry (figures plus the reference edge times and edge errors); main() calls
it with signoff's environment.
"""
from __future__ import annotations

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import measure  # noqa: E402
from rafin.bench import env, fail, read_wrdata, run_ngspice  # noqa: E402

FREF = 125e6
N_INT, N_FRAC = 28, 0.7
N = N_INT + N_FRAC
FRAC_WORD = round(N_FRAC * 2**20)
F_TARGET = N * FREF
T_VCO = 1 / F_TARGET  # 278.7 ps
# The pump's control window (the pump bench's low-mismatch range) and its middle.
VCTRL_WINDOW = (0.3, 0.9)
V_MID = 0.6
PUMP_CODE = 7  # 200 uA, the filter's design current

# ---- supplies ----------------------------------------------------------------
# Two regulators of the SoC, one for the VCO core (port vdd_vco) and one for
# every other block (vdd), each an ideal source at the corner's supply behind
# R_REG of output resistance (a low-dropout regulator's closed-loop output
# resistance at these frequencies), with on-chip decoupling of the kit's
# cap_cmim on the IP's side: DEC_VCO units on vdd_vco, DEC_REST on vdd, each a
# 70 um square (7.36 pF). R_REG with the decoupling is a pole at 2.7 GHz
# (vdd_vco) and 1.35 GHz (vdd): the reference-rate pulses see R_REG, the
# tank-rate current the capacitors. The VCO core's 1.5 mA drops 3 mV in R_REG,
# the rest's 2 mA about 4 mV (printed: vdd_vco_v, vdd_v).
R_REG = 2.0
DEC_VCO = 4  # 29.4 pF
DEC_REST = 8  # 58.9 pF

# ---- start and the open-loop runs --------------------------------------------
# From the core's operating point the tank is kicked at T_KICK (a 20 fC pulse
# into outp) and its amplitude settles within about 5 ns; the logic's reset
# is released at T_RSTN. What settles slowly after a uic start is the pump's
# reference: the devices' charges start empty under uic (a kit MOS's gate
# charge is not set by .ic), so icp_ref falls to about 0.1 V and the pump's
# 10 uA reference charges its mirror's gates back with a time constant of
# about 22 ns (tt and ss); meanwhile the pump's up and down currents differ by
# a few uA, which moves cp by some 40 mV and C1 by a few mV. So the open-loop
# runs measure the LO over T_F0..T_OPEN (30 ns: three reference periods for
# the spur fit, 100 LO cycles), and the closed run switches over near T_OPEN.
T_KICK = 0.1e-9
T_RSTN = 3e-9
T_F0 = 30e-9
T_OPEN = 60e-9
# The open-loop frequency error above which a second open-loop run refines
# the control voltage: the band runs' Kvco is within about 10 % of the whole
# loop's, so from within 100 ppm (0.2 mV) the extrapolation misses the locked
# control voltage by under 10 ppm (0.02 mV); from the band runs' voltage the
# first run is typically 1000-2000 ppm off (their ideal tail reference and
# supply), and the second run is made.
VCTRL_TOL_PPM = 100.0
# At most this many open-loop runs that set the control voltage (a third
# when the second is still off by more than VCTRL_TOL_PPM: at ff the first two
# were 6200 and 4000 ppm off, Kvco falling from 305 to 113 MHz/V towards the
# window's top), then one more from the closed run's own start (open_p).
OPEN_RUNS = 3
# The filter's capacitors (design values, rafin_lf: C1, C2, C3 with the VCO's
# bypass), the weights of its charge: the locked loop holds every node at the
# locked control voltage, so the closed run starts with the charge that this
# state holds (see run_loop).
C_FILTER = {"c1t": 75e-12, "cp": 3.6e-12, "vctrl": 0.8e-12}
# The reference's first steady edge leads the predicted feedback edge by this
# much: the starting phase error (feedback late), two and a half times the qnc
# limit. The reference copies the feedback until T_SW, 2 ns before that edge,
# when both are low (the feedback is high for at most 3.3 ns of its 8 ns).
PHASE0 = 50e-12
T_SW_LEAD = 2e-9
# Closed-loop run: at 2 MHz of bandwidth and 58 degrees of margin the starting
# error falls by e every 80 ns or so, from 50 ps to below 20 ps within about
# 0.12 us; 0.2 us of settling, then the figures are read over the last 1 us.
T_SETTLE = 0.2e-6
T_WINDOW = 1.0e-6
# Largest time step, in every deck of this script (the open-loop frequencies
# that set the presets carry the trapezoidal rule's frequency error of the
# same steps as the closed run): 8 ps, about 35 steps a VCO period where no
# edge forces smaller ones. 10 ps moved the open-loop frequency by 0.56 %
# (30 ns at tt), 12 ps stopped with "timestep too small".
T_MAXSTEP_DEFAULT = 8e-12
T_MAXSTEP = T_MAXSTEP_DEFAULT  # the corner's, set by run_loop
# At ff, 8 ps steps stop the loop deck with "timestep too small" at the VCO's
# varactor node vvar (8.2 ns into an open-loop run, right after T_FINE); 6 ps
# ran through the same run.
T_MAXSTEP_CORNER = {"ff": 6e-12}
# The oscillator's start: while the tank's amplitude grows, 8 ps steps stopped
# a power-up run at ff with "timestep too small" at vctrl (4 ps steps ran
# through), and 12 ps stopped an operating-point start of the first loop runs
# in the same way, 1 ns after its kick. A bench source outside the circuit (a
# 1 mV triangle into 1 kohm on a node of its own) puts a breakpoint every
# FINE_STEP over T_FINE, which holds the steps to 4 ps there.
T_FINE = (0.05e-9, 8e-9)
FINE_STEP = 4e-12
# The LMS's gears: 2^-LMS_SHIFT codes per update for the first LMS_GEAR
# updates (acquisition: about 2^-LMS_SHIFT / 4 codes a tick while the gain
# error dominates, so 96 updates cover the 10 % start error, 19 codes at ff),
# then 2^-LMS_SHIFT_FINE (tracking); no IIR smoothing of the gain (shift 0).
LMS_SHIFT = 0
LMS_SHIFT_FINE = 3
LMS_GEAR = 96
IIR_SHIFT = 0
# The DTC gain's start against its optimum when the LMS is tried (+10 % at tt
# and ff, -10 % at ss; LOOP_LMS_START_PCT, see design_knobs). By default the
# gain starts at its optimum, and the LMS runs from there: a start error has
# not been run through the whole loop yet.
LMS_START = {"tt": 0.10, "ss": -0.10, "ff": 0.10}
LMS_TRY = False

# ---- the DTC run --------------------------------------------------------------
# Codes measured, one each DTC_PER, after two warm-up periods at code 0: the
# line is fitted over code 0 up to the first code past one VCO period.
DTC_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
DTC_PER = 4e-9
DTC_HIGH = 2.6e-9  # the divider output's high time at 28 (mmd bench, tt)

# ---- the band runs -------------------------------------------------------------
# The VCO alone with its loads (see band_search): the coarse bands at V_MID,
# then the nearest band's neighbours at V_MID and it at BAND_V_HI; each
# transient starts (uic) from the VCO's operating point with the tank held
# 0.1 V apart and is measured over BAND_T_SETTLE..BAND_T_STOP (the frequency
# moves by about 30 ppm after 3 ns there).
BAND_COARSE = [0, 5, 10, 15]
BAND_V_HI = 0.65
BAND_T_SETTLE = 3e-9
BAND_T_STOP = 6e-9
# The VCO's tail reference in the band runs: rafin_bias's ivco_ref at this
# corner, from its own operating point into 0.5 V (the VCO's diode sits at
# 0.44-0.52 V over the corners). The first band runs fed an ideal 50 uA and
# then read 1400-6200 ppm off the whole loop (ss +, ff -: the bias gives
# 53.7 and 46.9 uA there, and the tank's frequency moves with its swing).
BIAS_LOAD_V = 0.5

RUNS = []  # (name, wall seconds, processor seconds, time points) of every ngspice run


# ================================================================ helpers
def ngspice(folder: Path, name: str, text: str) -> None:
    """Runs one deck through rafin.bench.run_ngspice; keeps its run time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = run_ngspice(folder / f"{name}.sp", text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    RUNS.append([name, wall, cpu, 0])
    print(f"ngspice_{name}_s = {wall:.0f}", flush=True)


def compile_logic(folder, preset, lms_en, name, lms_delay=0):
    """The logic as Icarus's vvp file, with the run's presets as defines."""
    vvp = folder / f"{name}.vvp"
    sources = [ROOT / "rtl" / f for f in ("rafin_accum.sv", "rafin_lms.sv", "rafin_cosim.sv")]
    for source in sources:
        if not source.exists():
            fail(f"{source} is missing")
    defines = {
        "RAFIN_NINT": N_INT, "RAFIN_FRAC": FRAC_WORD, "RAFIN_BAND": preset["band"],
        "RAFIN_ICP": preset["icp"], "RAFIN_GAIN": round(preset["gain"] * 65536),  # Q8.16
        "RAFIN_LMS_SHIFT": LMS_SHIFT, "RAFIN_LMS_EN": int(lms_en), "RAFIN_LMS_DELAY": lms_delay,
        "RAFIN_LMS_SHIFT_FINE": LMS_SHIFT_FINE, "RAFIN_LMS_GEAR": LMS_GEAR, "RAFIN_IIR_SHIFT": IIR_SHIFT,
    }
    argv = ["iverilog", "-g2012", "-o", str(vvp), "-s", "rafin_cosim"]
    argv += [f"-D{k}={v}" for k, v in defines.items()] + [str(s) for s in sources]
    result = subprocess.run(argv, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"iverilog failed: {result.stdout}{result.stderr}")
    return vvp


def supplies(vdd):
    """The two regulators with their on-chip decoupling (see R_REG)."""
    return [
        "* supplies: two regulators (R_REG of output resistance) with on-chip",
        "* decoupling of cap_cmim, 70 um squares",
        f"vreg_vco vrv 0 {vdd}",
        f"rreg_vco vrv vdd_vco {R_REG}",
        f"xdec_vco vdd_vco 0 cap_cmim w=70u l=70u m={DEC_VCO}",
        f"vreg vrr 0 {vdd}",
        f"rreg vrr vdd {R_REG}",
        f"xdec vdd 0 cap_cmim w=70u l=70u m={DEC_REST}",
    ]


def cosim_lines(vvp, vdd):
    """d_cosim with Icarus, its input and output bridges (delays set).

    d_cosim maps a Verilog vector most significant bit first, so the node
    lists follow rafin_cosim's din = {sign, rst_n, clk_ref, clk_div} and
    dout = {p[3:0], dtc[7:0], band[3:0], icp[3:0], hold, bias_en}. The input
    bridge has one threshold (no edge passes through x, which Verilog would
    take as a clock edge) and 1 ps of delay; the logic answers 10 ps after its
    clock; the output bridge gives 20 ps edges. The wrapper's static outputs
    (band, pump code, hold, bias enable: the register block's, not built yet)
    are not bridged: static_levels() sets them from the same presets.
    """
    ins = ["sign", "rst_a", "ref", "clk_div"]
    dynamic = ["p3", "p2", "p1", "p0"] + [f"dtc{i}" for i in range(7, -1, -1)]
    static = ["band3", "band2", "band1", "band0", "icp3", "icp2", "icp1", "icp0", "hold", "bias_en"]
    return [
        f"aadc [{' '.join(ins)}] [{' '.join('d_' + n for n in ins)}] adc_rafin",
        f".model adc_rafin adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)",
        f"acore [{' '.join('d_' + n for n in ins)}] [{' '.join('d_' + n for n in dynamic + static)}] core_rafin",
        f'.model core_rafin d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=10p)',
        f"adac [{' '.join('d_' + n for n in dynamic)}] [{' '.join(dynamic)}] dac_rafin",
        f".model dac_rafin dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=20p t_fall=20p)",
    ]


def static_levels(preset, vdd):
    """The register block's static outputs at the preset, as logic levels,
    each through 500 ohm (a logic gate's output resistance)."""
    levels = {f"band{k}": (preset["band"] >> k) & 1 for k in range(4)}
    levels |= {f"icp{k}": (preset["icp"] >> k) & 1 for k in range(4)}
    levels |= {"hold": 0, "bias_en": 1}
    lines = []
    for name, level in levels.items():
        lines += [f"vl_{name} {name}_s 0 {level * vdd}", f"rl_{name} {name}_s {name} 500"]
    return lines


# The filter's capacitor nodes: C1's top plate, cp (C2), vctrl (C3), and the
# node inside each cap_cmim behind its series resistance.
FILTER_NODES = ["xpll.xlf.c1t", "xpll.xlf.xc1.1", "xpll.cp", "xpll.xlf.xc2.1", "vctrl", "xpll.xlf.xc3.1"]

LOOP_VECTORS = ["v(ref)", "v(fb)", "v(lo_p)", "v(lo_n)", "v(vctrl)", "v(clk_div)", "code",
                "pblk", "pvco", "v(vdd)", "v(vdd_vco)", "v(xpll.xlf.c1t)", "v(xpll.cp)"]


def loop_deck(header, netlist, vvp, vdd, preset, vctrl, data, t_stop, state, clock=None):
    """The whole loop's transient from its operating point (`state`, every
    node's voltage, as the first guess), the filter at `vctrl`.

    clock None: the open-loop run (the reference port copies the feedback to
    the end); else (t_sw, edges): the reference copies the feedback until
    t_sw, then is a clock rising at `edges` (50 % points)."""
    if clock is None:
        reference = ["* open loop: the reference copies the feedback, through 50 ohm",
                     "bref refs 0 v = v(fb)"]
    else:
        t_sw, edges = clock
        points = ["0 0"]
        for edge in edges:
            high = 0.5 / FREF
            points += [f"{edge - 25e-12:.6e} 0", f"{edge + 25e-12:.6e} {vdd}",
                       f"{edge + high - 25e-12:.6e} {vdd}", f"{edge + high + 25e-12:.6e} 0"]
        reference = [
            "* the reference: a copy of the feedback until the switch-over (both",
            "* low then), then the 125 MHz clock, 50 ps edges; through 50 ohm",
            "vclk clk 0 pwl(" + " ".join(points) + ")",
            f"bref refs 0 v = time < {t_sw:.6e} ? v(fb) : v(clk)",
        ]
    bits = " + ".join(f"{1 << k}*v(dtc{k})" for k in range(8))
    lines = [
        "* Rafin loop: the whole transistor loop in fractional mode, N = 28.7",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog" / "rafin_mmd.spice"}"',
        f'.include "{ROOT / "analog" / "rafin_pll.spice"}"',
        *supplies(vdd),
        *reference,
        "rref refs ref 50",
        # The transceiver's LO load, 50 fF a side (the datasheet's).
        "clop lo_p 0 50f",
        "clon lo_n 0 50f",
        "xpll ref band0 band1 band2 band3 icp0 icp1 icp2 icp3 p0 p1 p2 p3",
        "+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 hold bias_en",
        "+ lo_p lo_n clk_div sign vctrl fb outp outn vdd_vco vdd 0 rafin_pll",
        # The tank is started by a 20 fC kick, standing in for the device
        # noise that starts a real oscillator (a transient has none).
        f"ikick 0 outp pulse(0 200u {T_KICK:.6e} 20p 20p 60p 1)",
        *fine_steps(),
        # Reset of the logic: low, then high once the supply is up.
        f"vrst rst_a 0 pwl(0 0 {T_RSTN:.6e} 0 {T_RSTN + 50e-12:.6e} {vdd})",
        *cosim_lines(vvp, vdd),
        *static_levels(preset, vdd),
        # The start (uic): the analog core at its operating point (the
        # filter's capacitors at the preset, their plates and the kit
        # model's node behind its 55 mohm), every other node at 0 V.
        *ic_lines(state),
        # KLU: twice as fast as Sparse on this deck of some 300 devices (a
        # transient only; KLU is never used for .noise here).
        ".options method=trap klu",
        ".control",
        # ngspice lowers the truncation-error tolerance trtol from 7 to 1 in
        # any deck with an XSPICE part (here the logic's bridges), which took
        # 1.8 times the time points of the same deck without them (12 ns of
        # this loop, rusage: 4854 against 2658 points); xtrtol keeps the
        # kit's and the block benches' default of 7.
        "set xtrtol=7",
        f"tran 2p {t_stop:.6e} 0 {T_MAXSTEP:.3e} uic",
        f"let code = ({bits}) / {vdd}",
        "let pblk = -v(vdd) * i(vreg)",
        "let pvco = -v(vdd_vco) * i(vreg_vco)",
        f"wrdata {data} {' '.join(LOOP_VECTORS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The operating point of the analog core. The whole loop has none that Newton
# finds at ss (doc/failures/loop-ss-operating-point.md), and at tt and ff it
# now converges only through source stepping, with singular-matrix warnings at
# the dynamic nodes of the divider, the PFD and the flop. Those blocks, and
# the self-biased tank buffers, settle within a few ns from any start; what
# settles slowly is the analog core: the bias (its output gate filter, about
# 0.56 us), the pump's bias and decoupling capacitors, the filter, the VCO's
# bank plates (6 ns) and the supplies' decoupling. So the operating point is
# solved for the core alone: in that deck the blocks below are stand-ins
# with the same ports (defined before the cells, so ngspice keeps them and
# ignores the cells' own), their outputs held at their idle levels; the
# transient then starts (uic) from the core's operating point with every other
# node at 0 V.
CORE_STUBS = {
    "rafin_pfd": ("ref fb up upb dn dnb vdd vss",
                  ["r1 up vss 1k", "r2 upb vdd 1k", "r3 dn vss 1k", "r4 dnb vdd 1k", "r5 ref vss 1meg",
                   "r6 fb vss 1meg"]),
    "rafin_mmd": ("fin p0 p1 p2 p3 out vdd vss", ["r1 out vss 1meg", "r2 fin vss 1meg"]),
    "rafin_dtc": ("in out d0 d1 d2 d3 d4 d5 d6 d7 vdd vss", ["r1 out vss 1meg", "r2 in vss 1meg"]),
    "rafin_saff": ("clk d q qb vdd vss", ["r1 q vss 1meg", "r2 qb vss 1meg", "r3 clk vss 1meg", "r4 d vss 1meg"]),
    "rafin_divbuf": ("inp inn out vdd vss", ["r1 out vss 1meg"]),
    "rafin_obuf": ("inp inn outp outn vdd vss", ["r1 outp vss 1meg", "r2 outn vss 1meg"]),
}
# The nodes that the operating point seeds: the core's blocks and the nets
# between them, the supplies and their decoupling.
CORE_PREFIXES = ("xpll.xbias.", "xpll.xcp.", "xpll.xlf.", "xpll.xvco.", "xdec")
CORE_NETS = {"vdd", "vdd_vco", "vctrl", "outp", "outn", "xpll.cp", "xpll.icp_ref", "xpll.ivco_ref",
             "xpll.vmid"}


def operating_point(folder, header, netlist, vdd, preset, vctrl, name="op"):
    """The analog core's operating point (see CORE_STUBS): node -> volts."""
    text = loop_deck(header, netlist, None, vdd, preset, vctrl, None, 1e-9, {})
    stubs = []
    for cell, (ports, body) in CORE_STUBS.items():
        stubs += [f".subckt {cell} {ports}", *body, f".ends {cell}"]
    body = [line for line in text.split("\n")
            if not line.startswith(("aadc", "acore", "adac", ".model", ".ic"))]
    first = body.index(f'.include "{netlist}"')
    body[first:first] = ["* stand-ins of the blocks outside the core (see CORE_STUBS)", *stubs]
    control = body.index(".control")
    body[control:] = [
        # The filter's nodes (cp, C1's plate, vctrl, the VCO's varactor node)
        # have no DC path but rshunt's: in the operating point they are held
        # at the preset through 1 Mohm (no current flows in it at DC).
        f"vop_hold op_hold 0 {vctrl}",
        "rop_hold op_hold vctrl 1meg",
        # noopiter: the first plain Newton iteration meets a singular matrix
        # at the varactors' gate node (ff) before gmin stepping solves it;
        # this goes to gmin stepping at once.
        ".options noopiter",
        ".control", "op", "print all", ".endc", ".end"]
    ngspice(folder, name, "\n".join(body) + "\n")
    text = (folder / f"{name}.log").read_text(errors="replace")
    state = {}
    for node, value in re.findall(r"^([\w.#]+) = ([-+0-9.eE]+)$", text, re.M):
        if node in CORE_NETS or node.startswith(CORE_PREFIXES):
            state[node] = float(value)
    if len(state) < 50:
        fail(f"the operating point printed {len(state)} node voltages of the core; see {folder / (name + '.log')}")
    for node in FILTER_NODES:
        state[node] = vctrl
    return state


def ic_lines(state):
    """.ic lines for the nodes of `state`, a few to a line."""
    items = [f"v({node})={volts:.9g}" for node, volts in state.items()]
    return [".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6)]


def fine_steps():
    """The breakpoint source that holds the steps to FINE_STEP over T_FINE."""
    n = int(round((T_FINE[1] - T_FINE[0]) / FINE_STEP))
    points = ["0 0"] + [f"{T_FINE[0] + k * FINE_STEP:.6e} {(k % 2) * 1e-3:g}" for k in range(n + 1)]
    lines, row = ["* breakpoints every FINE_STEP over T_FINE (the oscillator's start)"], "vfine fine 0 pwl("
    for point in points:
        if len(row) > 200:
            lines.append(row)
            row = "+ "
        row += point + " "
    return lines + [row + ")", "rfine fine 0 1k"]


def read_loop(path):
    t, vectors = read_wrdata(path, len(LOOP_VECTORS), min_points=1000)
    names = ["ref", "fb", "lo_p", "lo_n", "vctrl", "clk_div", "code", "pblk", "pvco", "vdd", "vdd_vco",
             "c1t", "cp"]
    return t, dict(zip(names, vectors))


# ================================================================ DTC gain
def dtc_deck(header, netlist, vdd, data):
    """rafin_dtc stepping through DTC_CODES, driven and loaded as in the loop."""
    codes = [0, 0] + DTC_CODES
    e = 40e-12
    t_first = 0.5e-9
    t_stop = t_first + len(codes) * DTC_PER - 0.3e-9
    lines = [
        "* Rafin loop bench: the DTC's LSB at this corner, driven and loaded as in the loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *supplies(vdd),
        # The divider's output stage as the driver: a 40 ps pulse through 50 ohm
        # into two inverters sized like rafin_mmd's output inverter (W n/p
        # 1u/2u, L 0.13u).
        f"vin src 0 pulse(0 {vdd} {t_first - e / 2:.6e} {e:.3e} {e:.3e} {DTC_HIGH - e:.6e} {DTC_PER:.6e})",
        "rin src inp 50",
        "xd1n inb inp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xd1p inb inp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xd2n div inb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xd2p div inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "cwinb inb 0 1f",
        "cwdiv div 0 5f",
        "xdtc div fb d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 rafin_dtc",
        # Its load: the PFD and the flop, clocked by a reference (50 ohm, 50 ps
        # edges) 3.5 ns after each timed edge, far from it; 5 fF of wire on fb.
        f"vr rs 0 pulse(0 {vdd} {t_first + 3.5e-9:.6e} 50p 50p 0.2n {DTC_PER:.6e})",
        "rr rs ref 50",
        "xpfd ref fb up upb dn dnb vdd 0 rafin_pfd",
        "cup up 0 20f",
        "cupb upb 0 20f",
        "cdn dn 0 20f",
        "cdnb dnb 0 20f",
        "xsaff ref fb q qb vdd 0 rafin_saff",
        "cq q 0 5f",
        "cqb qb 0 1f",
        "cwfb fb 0 5f",
    ]
    # The code bits: the logic's levels (20 ps edges through 500 ohm), each
    # changed 30 ps after the input's fall, as the logic does.
    for bit in range(8):
        level = 0
        points = ["0 0"]
        for j, code in enumerate(codes):
            new = (code >> bit) & 1
            if new != level:
                t0 = t_first + (j - 1) * DTC_PER + DTC_HIGH + 30e-12
                points += [f"{t0:.6e} {level * vdd}", f"{t0 + 20e-12:.6e} {new * vdd}"]
                level = new
        lines += [f"vd{bit} ds{bit} 0 pwl({' '.join(points)})", f"rd{bit} ds{bit} d{bit} 500"]
    lines += [
        ".options method=trap klu",
        ".control",
        f"tran 1p {t_stop:.6e} 0 {T_MAXSTEP:.3e}",
        f"wrdata {data} v(div) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", codes, t_first


def dtc_gain(folder, header, netlist, vdd):
    """Tvco / LSB from a short run of the DTC; prints the delays and the fit."""
    text, codes, t_first = dtc_deck(header, netlist, vdd, folder / "dtc.data")
    ngspice(folder, "dtc", text)
    t, (vin, vout) = read_wrdata(folder / "dtc.data", 2, min_points=500)
    t_in = measure.crossings(t, vin, 0.5 * vdd, "rise")
    t_out = measure.crossings(t, vout, 0.5 * vdd, "rise")
    delays = []
    for j in range(2, len(codes)):
        lo, hi = t_first + j * DTC_PER - 0.3e-9, t_first + j * DTC_PER + DTC_HIGH
        ti, to = t_in[(t_in > lo) & (t_in < hi)], t_out[(t_out > lo) & (t_out < hi)]
        if ti.size != 1 or to.size != 1:
            fail(f"dtc run: code {codes[j]}: {ti.size} input and {to.size} output edges in its period")
        delays.append(to[0] - ti[0])
    delays = np.array(delays)
    x = np.array(DTC_CODES, dtype=float)
    beyond = np.nonzero(delays - delays[0] > T_VCO)[0]
    if beyond.size == 0:
        fail(f"dtc run: the codes span {(delays[-1] - delays[0]) * 1e12:.1f} ps, less than one VCO period")
    last = int(beyond[0])
    if last < 3:
        fail("dtc run: fewer than four codes span one VCO period")
    lsb = np.polyfit(x[: last + 1], delays[: last + 1], 1)[0]
    if not lsb > 0:
        fail("dtc run: the delay does not rise with the code")
    print("dtc_delays_ps = " + " ".join(f"{c}:{d * 1e12:.2f}" for c, d in zip(DTC_CODES, delays)))
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}   # slope of the least-squares line over codes 0..{DTC_CODES[last]}")
    return T_VCO / lsb, lsb


# ================================================================ band
BAND_STUBS = {name: CORE_STUBS[name] for name in ("rafin_divbuf", "rafin_obuf")} | {
    "rafin_div23_tspc": ("fin p modin fout modout vdd vss", ["r1 fout vss 1meg", "r2 modout vss 1meg"])}


def bias_current(folder, header, netlist, vdd):
    """rafin_bias's VCO reference current at this corner (its operating point)."""
    text = "\n".join([
        "* Rafin loop bench: the bias block's VCO reference current",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *supplies(vdd),
        f"ven en 0 {vdd}",
        "xbias en vmid icp_ref ivco_ref vdd 0 rafin_bias",
        f"vicp icp_ref 0 {BIAS_LOAD_V}",
        f"vivco ivco_ref 0 {BIAS_LOAD_V}",
        "cvmid vmid 0 10f",
        ".options method=trap klu",
        ".control", "op", "print i(vivco) i(vicp)", ".endc", ".end"]) + "\n"
    ngspice(folder, "bias_op", text)
    log = (folder / "bias_op.log").read_text(errors="replace")
    found = re.search(r"^i\(vivco\) = ([-+0-9.eE]+)$", log, re.M)
    if not found:
        fail(f"the bias's operating point printed no ivco_ref current; see {folder / 'bias_op.log'}")
    current = float(found.group(1))
    if not 10e-6 < current < 200e-6:
        fail(f"the bias's VCO reference is {current * 1e6:.1f} uA")
    print(f"itail_ref_ua = {current * 1e6:.2f}   # rafin_bias's ivco_ref into {BIAS_LOAD_V} V, its operating point")
    return current


def band_deck(header, netlist, vdd, band, v, data, state=None, itail=50e-6):
    """The VCO in `band` with its loads, vctrl at `v`: its operating point
    (state None: the loads replaced by stand-ins, as in the core's operating
    point), or a transient with uic from that state, the tank held apart."""
    lines = [
        f"* Rafin loop bench: the VCO in band {band} with its loads, vctrl {v} V",
        f'.include "{header}"',
    ]
    if state is None:
        for cell, (ports, body) in BAND_STUBS.items():
            lines += [f".subckt {cell} {ports}", *body, f".ends {cell}"]
    lines += [
        f'.include "{netlist}"',
        *supplies(vdd),
        # The band bits: logic levels through 500 ohm, as in the loop deck.
        *[f"vb{k} b{k}s 0 {((band >> k) & 1) * vdd}" for k in range(4)],
        *[f"rb{k} b{k}s b{k} 500" for k in range(4)],
        # vctrl through the filter's output impedance (R3 and C3 at the VCO).
        f"vctl cps 0 {v}",
        "r3 cps vctrl 15k",
        "c3 vctrl 0 0.5p",
        # The bias block's VCO reference.
        f"iref vdd itail {itail:.6e}",
        "xvco vctrl b0 b1 b2 b3 outp outn itail vdd_vco 0 rafin_vco",
        # The loads of the loop: the divider buffer into the first divider cell
        # (its outputs loaded by the next cell and wire), the output buffer
        # into the LO load.
        "xdb outp outn dclk vdd 0 rafin_divbuf",
        "xd0 dclk 0 0 f0 m0 vdd 0 rafin_div23_tspc",
        "cf0 f0 0 10f",
        "cm0 m0 0 2f",
        "xob outp outn lo_p lo_n vdd 0 rafin_obuf",
        "clp lo_p 0 50f",
        "cln lo_n 0 50f",
        ".options method=trap klu",
    ]
    if state is None:
        # noopiter: the first plain Newton iteration meets a singular matrix
        # at the varactors' gate node before gmin stepping solves it.
        lines += [".options noopiter", ".control", "op", "print all", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    split = dict(state)
    split["outp"] = state["outp"] + 0.05
    split["outn"] = state["outn"] - 0.05
    lines += [
        *fine_steps(),
        # The start (uic): the VCO and the supplies at their operating point,
        # the tank 0.1 V apart; the loads' nodes at 0 V settle within 1-2 ns.
        *ic_lines(split),
        ".control",
        f"tran 2p {BAND_T_STOP:.6e} 0 {T_MAXSTEP:.3e} uic",
        f"wrdata {data} v(outp)-v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def band_frequencies(folder, header, netlist, vdd, points, name, itail):
    """The LO frequency of each (band, vctrl) of `points`: for each, the
    VCO's operating point, then a transient from it."""
    f = []
    for i, (band, v) in enumerate(points):
        tag = f"{name}_{i}"
        ngspice(folder, f"{tag}_op", band_deck(header, netlist, vdd, band, v, None, itail))
        text = (folder / f"{tag}_op.log").read_text(errors="replace")
        state = {node: float(value) for node, value in re.findall(r"^([\w.]+) = ([-+0-9.eE]+)$", text, re.M)
                 if node.startswith(("xvco.", "xdec")) or node in ("vdd", "vdd_vco", "vctrl", "outp", "outn",
                                                                   "itail")}
        if len(state) < 20:
            fail(f"the VCO's operating point printed {len(state)} node voltages; see {folder / (tag + '_op.log')}")
        ngspice(folder, tag, band_deck(header, netlist, vdd, band, v, folder / f"{tag}.data", state, itail))
        t, (vd,) = read_wrdata(folder / f"{tag}.data", 1, min_points=500)
        edges = measure.crossings(t, vd, 0.0, "rise")
        f.append(measure.mean_frequency(measure.window(edges, BAND_T_SETTLE, t[-1])))
    return np.array(f)


def band_search(folder, header, netlist, vdd):
    """The band whose control voltage for F_TARGET is nearest V_MID.

    Bands BAND_COARSE at V_MID give the band nearest F_TARGET there (their
    frequencies interpolated over the code); it and its two neighbours at
    V_MID, and it at BAND_V_HI for its Kvco, give each one's control voltage
    for F_TARGET (the neighbours with the same Kvco); the one nearest V_MID
    is chosen."""
    itail = bias_current(folder, header, netlist, vdd)
    coarse = band_frequencies(folder, header, netlist, vdd, [(b, V_MID) for b in BAND_COARSE], "band_coarse",
                              itail)
    if not np.all(np.diff(coarse) > 0):
        fail(f"band run: the frequency does not rise with the band code: {coarse / 1e9} GHz")
    if not coarse[0] <= F_TARGET <= coarse[-1]:
        fail(f"band run: {F_TARGET / 1e9:.4f} GHz is outside bands {BAND_COARSE[0]}-{BAND_COARSE[-1]} "
             f"at {V_MID} V ({coarse[0] / 1e9:.4f}-{coarse[-1] / 1e9:.4f} GHz)")
    guess = int(round(np.interp(F_TARGET, coarse, BAND_COARSE)))
    bands = [b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 15]
    known = dict(zip(BAND_COARSE, coarse))
    todo = [(b, V_MID) for b in bands if b not in known] + [(guess, BAND_V_HI)]
    got = band_frequencies(folder, header, netlist, vdd, todo, "band_fine", itail)
    known |= {b: x for (b, _), x in zip(todo[:-1], got[:-1])}
    kvco = (got[-1] - known[guess]) / (BAND_V_HI - V_MID)
    if kvco <= 0:
        fail(f"band run: band {guess}'s Kvco is not positive: {kvco / 1e6:.1f} MHz/V")
    v_band = {b: V_MID + (F_TARGET - known[b]) / kvco for b in bands}
    band = min(bands, key=lambda b: abs(v_band[b] - V_MID))
    print("band_coarse = " + " ".join(f"{b}:{x / 1e9:.4f}GHz" for b, x in zip(BAND_COARSE, coarse))
          + f"   # at {V_MID} V")
    print("band_fine = " + " ".join(f"{b}:{known[b] / 1e9:.4f}GHz,{v_band[b]:.3f}V" for b in bands)
          + f"   # at {V_MID} V, and the voltage for {F_TARGET / 1e9:.4f} GHz")
    print(f"band = {band}   # the band whose control voltage for {F_TARGET / 1e9:.4f} GHz "
          f"({v_band[band]:.4f} V; Kvco of band {guess} {kvco / 1e6:.1f} MHz/V over {V_MID}-{BAND_V_HI} V)"
          f" is nearest {V_MID} V")
    return band, v_band[band], kvco


# ================================================================ loop runs
def filter_voltage(t, w, at):
    """The filter's charge over its capacitance (C_FILTER) at time `at`."""
    total = sum(C_FILTER.values())
    return sum(c * np.interp(at, t, w[node]) for node, c in C_FILTER.items()) / total


def open_loop(folder, header, netlist, vvp, vdd, preset, vctrl, name):
    """One open-loop run with the filter started at `vctrl`: a dict of the LO
    frequency and the mean control voltage over T_F0..T_OPEN, the feedback's
    rising edges, the LO edges of that window, and the run's waveforms."""
    state = operating_point(folder, header, netlist, vdd, preset, vctrl, name=f"{name}_op")
    ngspice(folder, name, loop_deck(header, netlist, vvp, vdd, preset, vctrl, folder / f"{name}.data",
                                    T_OPEN, state))
    t, w = read_loop(folder / f"{name}.data")
    lo = measure.window(measure.crossings(t, w["lo_p"] - w["lo_n"], 0.0, "rise"), T_F0, t[-1])
    fb = measure.crossings(t, w["fb"], 0.5 * vdd, "rise")
    v_w = period_means(t, w["vctrl"], np.array([T_F0, t[-1]]))[0]
    return dict(ic=vctrl, f=measure.mean_frequency(lo), v_w=v_w, fb=fb, lo=lo, t=t, w=w)


def closed_start(runs, ic):
    """The feedback edge that the closed run's first steady reference edge
    leads by PHASE0: the first after T_OPEN - 9 ns in the open-loop runs, at
    the closed run's start `ic` by linear interpolation between the last two
    runs (one: its own)."""
    last = runs[-1]
    k = int(np.nonzero(last["fb"] > T_OPEN - 9e-9)[0][0])
    if len(runs) == 1:
        return last["fb"][k]
    other = runs[-2]
    j = int(np.argmin(np.abs(other["fb"] - last["fb"][k])))
    if abs(other["fb"][j] - last["fb"][k]) > 1e-9:
        fail("the two open-loop runs' feedback edges do not pair up")
    slope = (other["fb"][j] - last["fb"][k]) / (other["ic"] - last["ic"])
    return last["fb"][k] + (ic - last["ic"]) * slope


def period_means(t, v, edges):
    """The time average of v over each interval between successive edges
    (trapezoidal rule on the simulator's time points)."""
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    area = np.interp(edges, t, cum)
    return np.diff(area) / np.diff(edges)


def line_at(t, v, edges, f):
    """Amplitude of v's line at frequency f over the whole periods between the
    first and last of `edges`."""
    m = (t >= edges[0]) & (t <= edges[-1])
    tt, vv = t[m], v[m] - np.mean(v[m])
    z = vv * np.exp(-2j * math.pi * f * tt)
    integral = np.sum(0.5 * (z[1:] + z[:-1]) * np.diff(tt))
    return 2 * abs(integral) / (tt[-1] - tt[0])


def gain_from_codes(t, code, clk_div, vdd, t0, t1):
    """The DTC gain (codes per VCO period) that the logic's codes show over
    [t0, t1]. Each code is floor(residue x gain), the residue running through
    the multiples of 0.7 (mod 1) from one divider tick to the next; each code
    is read 4 ns after the falling edge of clk_div that set it. For each of
    the ten alignments of the residues the least-squares gain of
    code + 1/2 = residue x gain is fitted; the alignment with the smallest
    residual is kept. Returns the gain and that residual's rms (codes): an
    rms near 0.3 codes is the code's own rounding, a few codes a gain that
    moved within the interval."""
    falls = measure.window(measure.crossings(t, clk_div, 0.5 * vdd, "fall"), t0, t1)
    if falls.size < 12:
        raise ValueError(f"{falls.size} divider ticks in {t0 * 1e9:.0f}-{t1 * 1e9:.0f} ns")
    samples = np.round(np.interp(falls[:-1] + 4e-9, t, code))
    best = None
    for shift in range(10, 20):
        # The tick count from reset is at least 10 here: the 20-bit word of
        # 0.7 is 2 LSB short, so from the tenth tick on the residue that
        # would be 0 is 1 - 2^-19 (its code is the largest, not 0).
        r = ((np.arange(samples.size) + shift) * FRAC_WORD % 2**20) / 2**20
        gain = np.dot(r, samples + 0.5) / np.dot(r, r)
        rms = math.sqrt(np.mean((samples + 0.5 - r * gain) ** 2))
        if best is None or rms < best[1]:
            best = (gain, rms)
    return best


def run_loop(header, netlist, folder, vdd, corner, presets=None):
    """The whole flow at one corner: presets (those not given), open-loop runs,
    the closed run; prints every figure, returns them as a dict with the
    arrays ref_edges (s) and edge_errors (s, feedback - reference).

    presets (each optional): gain (DTC codes per VCO period, the optimum; the
    DTC run is then skipped), band (the band runs are then skipped; give
    kvco, Hz/V, with it), vctrl (the first open-loop run's filter start),
    icp (the pump code)."""
    global T_MAXSTEP
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    presets = dict(presets or {})
    RUNS.clear()
    out = {}
    T_MAXSTEP = T_MAXSTEP_CORNER.get(corner, T_MAXSTEP_DEFAULT)
    print(f"max_step_ps = {T_MAXSTEP * 1e12:.0f}   # every transient's largest step at this corner")

    # ---- DTC gain: Tvco over the LSB that a short DTC run measures
    if "gain" in presets:
        gain_opt = presets["gain"]
        print(f"dtc_gain_opt = {gain_opt:.2f}   # given")
    else:
        gain_opt, lsb = dtc_gain(folder, header, netlist, vdd)
        out["dtc_lsb_ps"] = lsb * 1e12
        print(f"dtc_gain_opt = {gain_opt:.2f}   # Tvco {T_VCO * 1e12:.2f} ps / LSB {lsb * 1e12:.4f} ps")
    start = LMS_START.get(corner, 0.0) if LMS_TRY else 0.0
    gain0 = gain_opt * (1 + start)
    print(f"dtc_gain_start = {gain0:.2f}   # {100 * start:+.0f} % from the optimum"
          + ("" if LMS_TRY else " (no start error: LOOP_LMS_START_PCT not set)"))

    # ---- band: from the sixteen-band VCO run
    if "band" in presets:
        band, v_first, kvco_band = presets["band"], presets.get("vctrl", V_MID), presets.get("kvco")
        print(f"band = {band}   # given")
    else:
        band, v_first, kvco_band = band_search(folder, header, netlist, vdd)
    preset = dict(band=band, icp=presets.get("icp", PUMP_CODE), gain=gain0)
    print(f"icp_code = {preset['icp']}   # 200 uA, the filter's design current")

    # ---- control voltage: open-loop runs of the whole deck at that band
    vvp_open = compile_logic(folder, preset, False, "logic_open")
    v = presets.get("vctrl", v_first)
    if not VCTRL_WINDOW[0] <= v <= VCTRL_WINDOW[1]:
        fail(f"band {band} needs {v:.3f} V, outside the pump's window")
    runs = [open_loop(folder, header, netlist, vvp_open, vdd, preset, v, "open_a")]
    a = runs[0]
    err = measure.ppm_error(a["f"], F_TARGET)
    print(f"open_a_start_v = {v:.5f}   # the filter's start; mean vctrl {a['v_w']:.5f} V "
          f"over {T_F0 * 1e9:.0f}-{T_OPEN * 1e9:.0f} ns")
    print(f"open_a_error_ppm = {err:.1f}")
    out["ref_spur_open_dbc"] = measure.spur_dbc(a["lo"], FREF)
    print(f"ref_spur_open_dbc = {out['ref_spur_open_dbc']:.1f}   # the same extraction on the open-loop LO, "
          f"{T_F0 * 1e9:.0f}-{T_OPEN * 1e9:.0f} ns of open_a")
    # The next run starts where the last one's mean control voltage would have
    # to move by to reach the lock (the start-up lifts every run's mean by
    # about the same 40-50 mV); Kvco: the band runs' for the first step, then
    # the secant of the last two runs on their mean control voltage.
    kvco, how = kvco_band, "open_a's mean control voltage and the band runs' Kvco"
    if not kvco:
        fail("no Kvco: give it with the band (presets['kvco'])")
    v_lock = a["v_w"] + (F_TARGET - a["f"]) / kvco
    while abs(measure.ppm_error(runs[-1]["f"], F_TARGET)) > VCTRL_TOL_PPM and len(runs) < OPEN_RUNS:
        last = runs[-1]
        v_next = last["ic"] + (v_lock - last["v_w"])
        if not VCTRL_WINDOW[0] <= v_next <= VCTRL_WINDOW[1]:
            fail(f"band {band} needs {v_next:.3f} V, outside the pump's window")
        name = f"open_{'abc'[len(runs)]}"
        runs.append(open_loop(folder, header, netlist, vvp_open, vdd, preset, v_next, name))
        new, old = runs[-1], runs[-2]
        kvco = (new["f"] - old["f"]) / (new["v_w"] - old["v_w"])
        if kvco <= 0:
            fail(f"the VCO's gain between the open-loop runs is not positive: {kvco / 1e6:.1f} MHz/V")
        v_lock = new["v_w"] + (F_TARGET - new["f"]) / kvco
        how = "the secant of the last two open-loop runs on their mean control voltage"
        print(f"{name}_start_v = {v_next:.5f}   # mean vctrl {new['v_w']:.5f} V")
        print(f"{name}_error_ppm = {measure.ppm_error(new['f'], F_TARGET):.1f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}   # {'the band runs' if len(runs) == 1 else 'the last two open-loop runs'}")
    print(f"vctrl_lock_v = {v_lock:.5f}   # the control voltage for {F_TARGET / 1e9:.4f} GHz, from {how}")
    # The closed run starts where the filter holds, at the switch-over, the
    # charge of the locked state: every open-loop run's filter voltage at the
    # switch-over (charge over capacitance, C_FILTER) sits `shift` above its
    # start (the pump's imbalance while its reference settles), the same in
    # each run to a fraction of a mV.
    t_start = closed_start(runs, v_lock) - PHASE0
    t_sw = t_start - T_SW_LEAD
    shifts = [filter_voltage(r["t"], r["w"], t_sw) - r["ic"] for r in runs]
    v_preset = v_lock - shifts[-1]
    print(f"filter_shift_mv = {1e3 * shifts[-1]:.3f}   # the open-loop runs' filter voltage at the switch-over "
          f"({t_sw * 1e9:.2f} ns) less their start: " + ", ".join(f"{1e3 * x:.3f}" for x in shifts))
    if not VCTRL_WINDOW[0] <= v_preset <= VCTRL_WINDOW[1]:
        fail(f"band {band} needs {v_preset:.3f} V, outside the pump's window")
    print(f"vctrl_preset_v = {v_preset:.5f}   # the filter's start in the closed run: vctrl_lock - filter_shift")
    # A last open-loop run from that very start: up to the switch-over it is
    # the closed run itself (the same deck and start), so its feedback edges
    # place the reference's first steady edge. Interpolating the edges between
    # runs at other starts missed by 255 ps at tt (the divider's start counts
    # a VCO period more or less as the frequency moves).
    runs.append(open_loop(folder, header, netlist, vvp_open, vdd, preset, v_preset, "open_p"))
    last = runs[-1]
    t_start = closed_start([last], v_preset) - PHASE0
    t_sw = t_start - T_SW_LEAD
    print(f"open_p_error_ppm = {measure.ppm_error(last['f'], F_TARGET):.1f}   # from the closed run's start; "
          f"mean vctrl {last['v_w']:.5f} V")
    print(f"filter_error_mv = {1e3 * (filter_voltage(last['t'], last['w'], t_sw) - v_lock):.3f}   "
          f"# open_p's filter voltage at the switch-over ({t_sw * 1e9:.2f} ns) less vctrl_lock")
    out.update(band=band, vctrl_preset_v=v_preset, vctrl_lock_v=v_lock, dtc_gain_opt=gain_opt,
               dtc_gain_start=gain0)

    # ---- the closed loop
    t_stop = t_start + T_SETTLE + T_WINDOW
    edges = t_start + np.arange(int((t_stop - t_start) * FREF) + 2) / FREF
    # The LMS starts once the reference runs at 125 MHz.
    vvp = compile_logic(folder, preset, True, "logic", lms_delay=int((t_start - T_RSTN) * FREF) + 2)
    state = operating_point(folder, header, netlist, vdd, preset, v_preset, name="loop_op")
    ngspice(folder, "loop", loop_deck(header, netlist, vvp, vdd, preset, v_preset, folder / "loop.data",
                                      t_stop, state, (t_sw, edges)))
    wall = sum(r[1] for r in RUNS)
    cpu = sum(r[2] for r in RUNS)
    print(f"ngspice_s = {wall:.0f}   # every run: " + ", ".join(f"{r[0]} {r[1]:.0f} s" for r in RUNS))
    print(f"ngspice_cpu_s = {cpu:.0f}")
    out.update(ngspice_s=wall, ngspice_cpu_s=cpu)
    np.savetxt(folder / "loop_setup.csv", [[t_start, t_sw, t_stop, v_lock, kvco or 0.0, gain_opt]],
               header="t_start, t_sw, t_stop (s), vctrl_lock (V), kvco (Hz/V), dtc gain optimum", delimiter=",")
    return closed_figures(folder, vdd, t_start, t_sw, t_stop, v_lock, kvco, gain_opt, out)


def closed_figures(folder, vdd, t_start, t_sw, t_stop, v_lock, kvco, gain_opt, out):
    """Every figure of the closed run, from its data in `folder`."""
    t, w = read_loop(folder / "loop.data")
    print(f"closed_points = {t.size}   # time points of the closed run ({t_stop * 1e9:.0f} ns)")
    ref = measure.crossings(t, w["ref"], 0.5 * vdd, "rise")
    fb = measure.crossings(t, w["fb"], 0.5 * vdd, "rise")
    lo = measure.crossings(t, w["lo_p"] - w["lo_n"], 0.0, "rise")
    t1 = t[-1]
    if t1 < t_stop - 1e-12:
        fail(f"the transient ended at {t1 * 1e9:.3f} ns, before {t_stop * 1e9:.3f} ns")
    t0 = t1 - T_WINDOW
    # The open-loop part of the closed run: its error at the preset.
    f_pre = measure.mean_frequency(measure.window(lo, T_F0, t_sw))
    print(f"open_loop_error_ppm = {measure.ppm_error(f_pre, F_TARGET):.1f}   "
          f"# the closed run before the switch-over, {T_F0 * 1e9:.0f}-{t_sw * 1e9:.1f} ns")
    print(f"filter_error_closed_mv = {1e3 * (filter_voltage(t, w, t_sw) - v_lock):.3f}   "
          f"# the closed run's filter voltage at the switch-over less vctrl_lock")

    lo_w = measure.window(lo, t0, t1)
    f = measure.mean_frequency(lo_w)
    out["freq_error_ppm"] = abs(measure.ppm_error(f, F_TARGET))
    print(f"freq_error_ppm = {out['freq_error_ppm']:.3f}")
    print(f"f_lo_ghz = {f / 1e9:.6f}")
    out["phase_error_ps"] = measure.phase_error_max(ref, fb, t0, t1, max_gap=2e-9) * 1e12
    print(f"phase_error_ps = {out['phase_error_ps']:.2f}")
    p_blk = measure.mean_power(t, w["pblk"], 1.0, t0, t1)
    p_vco = measure.mean_power(t, w["pvco"], 1.0, t0, t1)
    out["power_mw"] = (p_blk + p_vco) * 1e3
    print(f"power_mw = {out['power_mw']:.3f}")
    print(f"power_vco_mw = {p_vco * 1e3:.3f}   # of which the VCO core, on vdd_vco")
    m = (t >= t0) & (t <= t1)
    print(f"vdd_v = {w['vdd'][m].mean():.4f}")
    print(f"vdd_vco_v = {w['vdd_vco'][m].mean():.4f}")
    out["ref_spur_dbc"] = measure.spur_dbc(lo_w, FREF)
    print(f"ref_spur_dbc = {out['ref_spur_dbc']:.1f}")
    # The extraction's floor: the same fit at frequencies where the loop has no
    # line (half-way between multiples of the fractional pattern's 12.5 MHz).
    floor = max(measure.spur_dbc(lo_w, f_off) for f_off in (118.75e6, 131.25e6))
    print(f"ref_spur_floor_dbc = {floor:.1f}   # the same fit at 118.75 and 131.25 MHz (no line there)")

    # The settling of the phase error, for the datasheet and the plot.
    ref = ref[ref > t_start - 1e-10]
    errors = measure.edge_errors(ref, fb, max_gap=0.5 / FREF)
    print(f"phase_error_start_ps = {errors[0] * 1e12:.1f}")
    print(f"settle_us = {(measure.settling_time(ref, errors, 20e-12) - t_start) * 1e6:.3f}")
    out.update(ref_edges=ref, edge_errors=errors)

    # The control voltage: mean, raw ripple, the reference-rate ripple (its
    # mean over each reference period), and its 125 MHz line through Kvco.
    vc = w["vctrl"][m]
    ref_w = measure.window(ref, t0, t1)
    means = period_means(t, w["vctrl"], ref_w)
    print(f"vctrl_mean_v = {vc.mean():.4f}")
    print(f"vctrl_ripple_mv = {(vc.max() - vc.min()) * 1e3:.3f}   # raw, peak to peak")
    print(f"vctrl_ripple_ref_mv = {(means.max() - means.min()) * 1e3:.4f}   "
          f"# peak to peak of its mean over each reference period")
    line = line_at(t, w["vctrl"], ref_w, FREF)
    if kvco:
        beta = kvco * line / FREF
        print(f"vctrl_line_125_uv = {line * 1e6:.2f}")
        print(f"ref_spur_vctrl_dbc = {20 * math.log10(beta / 2):.1f}   # that line through Kvco, narrow-band FM")

    # The DTC gain that the codes show, at the start and the end of the window.
    try:
        g0, d0 = gain_from_codes(t, w["code"], w["clk_div"], vdd, t_start, t_start + 0.1e-6)
        g1, d1 = gain_from_codes(t, w["code"], w["clk_div"], vdd, t1 - 0.1e-6, t1)
        print(f"dtc_gain_first = {g0:.2f}   # the codes of the first 0.1 us (fit rms {d0:.2f} codes); "
              f"optimum {gain_opt:.2f}")
        print(f"dtc_gain_last = {g1:.2f}   # the codes of the last 0.1 us (fit rms {d1:.2f} codes)")
        out.update(dtc_gain_first=g0, dtc_gain_last=g1)
    except ValueError as error:
        fail(f"the DTC gain could not be read from the codes: {error}")

    np.savetxt(folder / "loop_edges.csv", np.column_stack([ref, errors]),
               header="reference edge time (s), feedback - reference (s)", delimiter=",")
    centres = 0.5 * (ref[1:] + ref[:-1])
    np.savetxt(folder / "loop_vctrl.csv", np.column_stack([centres, period_means(t, w["vctrl"], ref)]),
               header="time (s), vctrl averaged over each reference period (V)", delimiter=",")
    step = max(1, t.size // 20000)
    np.savetxt(folder / "loop_vctrl_raw.csv", np.column_stack([t[::step], w["vctrl"][::step]]),
               header="time (s), vctrl (V), every few time points", delimiter=",")
    if not (VCTRL_WINDOW[0] <= vc.min() and vc.max() <= VCTRL_WINDOW[1]):
        fail(f"the control voltage left the pump's window {VCTRL_WINDOW}: {vc.min():.3f}..{vc.max():.3f} V")
    return out


def design_knobs():
    """Shortened design runs (never set in CI): LOOP_SETTLE_US and
    LOOP_WINDOW_US replace the settling time and the window (the rows ask
    0.2 us and 1 us), LOOP_LMS_START_PCT starts the DTC gain that many per
    cent off its optimum (+ at tt and ff, - at ss)."""
    global T_SETTLE, T_WINDOW, LMS_TRY
    if os.environ.get("LOOP_SETTLE_US"):
        T_SETTLE = float(os.environ["LOOP_SETTLE_US"]) * 1e-6
    if os.environ.get("LOOP_WINDOW_US"):
        T_WINDOW = float(os.environ["LOOP_WINDOW_US"]) * 1e-6
    if os.environ.get("LOOP_LMS_START_PCT"):
        size = abs(float(os.environ["LOOP_LMS_START_PCT"])) / 100
        LMS_START.update(tt=size, ss=-size, ff=size)
        LMS_TRY = True
    if T_SETTLE != 0.2e-6 or T_WINDOW != 1.0e-6:
        print(f"design_run = 1   # a shortened run: settling {T_SETTLE * 1e6:.2f} us, window "
              f"{T_WINDOW * 1e6:.2f} us (the rows ask 0.2 and 1 us)")


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    design_knobs()
    # Every preset from this corner's own runs: the DTC run, the band run, and
    # one or two open-loop runs of the whole deck (see the module's text).
    run_loop(header, netlist, folder, vdd, corner)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        fail(f"a figure could not be measured: {error}")

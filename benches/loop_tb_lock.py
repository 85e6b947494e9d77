#!/usr/bin/env python3
"""loop bench: Rafin's whole transistor loop, locking in fractional mode.

What it runs: one ngspice transient of every analog block as transistors
(analog/rafin_pll.spice wires them; the cells come from $SIGNOFF_NETLIST, the
corner's models from $SIGNOFF_HEADER; the DTC is the drawn block's
extraction, its parallel fingers folded into m= instances, which is exact
without mismatch: rafin.bench.cells_for_run prints dtc_extracted = 1 and the
instance count) with the logic (rtl/, compiled by
Icarus) co-simulated through d_cosim. The logic's bridges are the only XSPICE
parts. Fractional mode at N = 28.7 (125 MHz reference, 3.5875 GHz), started
from preset band, pump code, DTC gain and filter voltages (the band, the
voltages and the DTC gain derived by this script at the corner), with the reference
edge offset from the feedback edge (the phase error), and run until that
error has settled; the figures are taken over the last 1 us.

The logic is the whole of rafin_core (LOGIC = "core", rtl/rafin_core_cosim.sv:
the register port tied off, the presets as its reset values, preset mode: no
band search, its lock detector bridged) or, with LOGIC = "cosim",
rtl/rafin_cosim.sv (the accumulator and the LMS).

Flow: a short run of the DTC alone at the corner (its LSB gives the DTC
gain's optimum, Tvco / LSB; the gain starts LMS_START off it), short runs of
the VCO alone with its loads (the vco bench's deck at the loop's step bound:
the band by bisection at 0.6 V, then the chosen band once more: a first
control voltage for 28.7 x 125 MHz and the VCO's Kvco), the operating point
(the logic's reset outputs as constant levels), then two open-loop runs of
the whole loop with the reference tied to the feedback (the first at the
VCO run's voltage, the second a Newton step from it with the VCO run's
Kvco; their secant gives Kvco and the preset control voltage; a third run at
the preset only when neither is within OPEN_FOLLOW_PPM of the target), then
the closed run: the reference follows the start-up edges of the open-loop
run nearest the preset and then runs at 125 MHz, its first steady edge
PHASE0 ahead of the feedback. After it, the model's blocks at the corner
(the pump at the preset code, the filter's devices, the VCO's input
capacitance: some 30 s of ngspice) and the model's response from the same
start (step_error_pct).

Figures printed (name = number), each from the transistor simulation:
  freq_error_ppm   |mean LO frequency over the last 1 us - 28.7 x 125 MHz|, ppm
  phase_error_ps   largest |feedback - reference| edge error at the PFD over
                   the last 1 us (the DTC cancels the quantization error)
  power_mw         supply power of every analog block over the last 1 us
  ref_spur_dbc     125 MHz sideband of the LO, from the LO's edge phase over
                   the last 1 us (a noiseless run: a deterministic spur)
  lock_flag        (LOGIC = "core") 1 when the logic's lock detector is set
                   over the whole last 1 us
  dtc_gain_*       the DTC gain: its optimum (Tvco over the LSB of this
                   script's DTC run), the preset (LMS_START off it), the LMS's
                   register at its start and at the end, their errors, its
                   mean and span over the window, and dtc_gain_loop_opt, the
                   gain that the loop itself says cancels the quantization
                   error (the window's edge errors regressed on the residue
                   that set each edge's code), with its error against the
                   optimum, and dtc_gain_end_vs_loop_opt_pct, the LMS's end
                   against the loop's own optimum (lms_within_2pct_loop_opt
                   is 1 when within 2 %)
  step_error_pct   the phase-domain model (rafin.model) against this run on
                   the settling of the starting phase error: the model from
                   the same start (the first steady edge's error, the
                   charges of the edges before it, the open-loop frequency
                   error, the preset DTC gain, the LMS's gears and start
                   tick, the residues), with this script's DTC delays and
                   Kvco and the PFD-and-pump gain and the filter measured at
                   this corner by the model bench's functions; the largest
                   difference of the two edge errors averaged over 10 edges
                   (the residue's period at N = 28.7) over the settling (T_SETTLE),
                   over the first edge's error, % (see step_match); with
                   comment lines of the same comparison with the transistors'
                   logged gain in the model's DTC and without the averaging
  ngspice_step_model_s  the ngspice seconds of those block measurements
and, for the datasheet: the band and the VCO run's control voltage and
Kvco (vco_*), the open-loop runs' errors (open_a_ppm, open_b_ppm, and
open_follow_ppm for the run that the reference follows), Kvco at the preset
(their secant), the preset control voltage, the starting phase error, the
settling time (to within 20 ps), the control voltage's mean and ripple, and
the run time: ngspice_s (every run), ngspice_closed_s, closed_points_per_ns
and closed_s_per_ns (the closed run alone).

It exits non-zero when ngspice fails, a figure cannot be measured, no band
reaches 28.7 x 125 MHz inside the pump's window, or the control voltage
leaves that window.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rafin import dtc_range, logic_run, measure, model, sign  # noqa: E402
from rafin.bench import cells_for_run, read_wrdata, run_ngspice  # noqa: E402
import model_tb  # noqa: E402  (the model bench's block measurements, for step_error_pct)
import vco_tb_tune  # noqa: E402


FREF = 125e6
N_INT, N_FRAC = 28, 0.7
N = N_INT + N_FRAC
FRAC_WORD = round(N_FRAC * 2**20)
F_TARGET = N * FREF

# Start-up: from the operating point with the filter at its preset, the
# tank is kicked at 0.1 ns and the VCO and the divider come up within a few
# ns. The logic's reset is released at 3 ns.
T_RSTN = 3.0e-9
# The logic co-simulated: "core", the whole of rafin_core through
# rtl/rafin_core_cosim.sv (the register port tied off, the presets as its
# reset values, preset mode: no band search; its lock detector bridged, so
# the bench prints lock_flag), the specification's loop "with the real
# logic"; or "cosim", rtl/rafin_cosim.sv (the accumulator and the LMS alone,
# their settings as compile-time constants). The variable RAFIN_LOOP_LOGIC
# overrides it for an exploratory run outside sign-off.
LOGIC = "core"
if os.environ.get("RAFIN_LOOP_LOGIC"):
    LOGIC = os.environ["RAFIN_LOOP_LOGIC"]
if LOGIC not in ("cosim", "core"):
    print(f"loop bench failed: LOGIC {LOGIC!r} is neither 'cosim' nor 'core'", file=sys.stderr)
    sys.exit(1)
# Open-loop runs: the reference port tied to the feedback (the PFD sees equal
# edges, so the pump stays balanced and the VCO runs at the preset control
# voltage). Each gives the LO frequency over [T_F0, T_OPEN] and the feedback's
# edges. Two of them set the preset control voltage for 28.7 x 125 MHz; the
# closed run's reference follows the start-up edges of one of them. All are
# read over the same window: the control voltage falls by some 0.1 mV a ns
# in every open-loop run (the pump's net charge with equal edges), so the LO
# frequency moves by some 2 ppm a ns (tt, 8-40 ns, schematic, 2026-12-20
# 11:57 UTC), and the window is the one where the closed run starts. With
# the RF varactor model the runs' frequencies scattered by 10-20 ppm about a
# smooth curve with the time steps that ngspice took (tt, open_c at 0.65280
# V +35.0 ppm, at 0.65228 V -15.8 ppm; 2026-12-20 03:00-03:13 UTC); with the
# quasi-static model every step sits at T_MAXSTEP and that scatter is gone.
# With rafin_core the logic switches the DTC on some 45 ns after its reset's
# release (the reset synchroniser's 2 reference cycles, 1 for the
# sequencer's DTC on, then 2 divider ticks to cross to clk_div; 43 ns in a
# d_cosim check of rafin_core_cosim with 125 MHz clocks), so the first steady
# feedback edge is taken after T_F0 = 56 ns, when the DTC is on.
OPEN_TIMES = {"cosim": (32e-9, 20e-9), "core": (68e-9, 56e-9)}
# rafin_core's LMS starts CORE_LMS_LAG reference cycles later than
# rafin_cosim's for the same LMS delay (the reset synchroniser, DTC on and
# the enable's two-flop crossing to clk_div): 40 ns in Icarus runs of both
# wrappers with 125 MHz clocks (the first LMS update at 44.6 + 8 d ns in
# rafin_core_cosim, 4.6 + 8 d ns in rafin_cosim, reset released at 3 ns).
CORE_LMS_LAG = 5
# T_OPEN and T_F0 for each LOGIC: 12 ns (43 LO periods) of frequency, and
# the first steady reference period after T_F0 for the closed run's start.
T_OPEN, T_F0 = OPEN_TIMES[LOGIC]
# The reference's first edge leads the first feedback edge by this much: the
# starting phase error (feedback late), two and a half times the qnc limit.
PHASE0 = 50e-12
# The reference falls from its starting level here, before the divider's
# first edge (about 2 ns).
T_REF_FALL = 0.3e-9
# Closed-loop run: at 2 MHz of bandwidth and 58 degrees of margin the
# starting error falls by e every 80 ns or so, from 50 ps to below 20 ps
# within about 0.1 us. The LMS starts some 6 ticks after the reference's
# steady start, 10 % off its optimum (LMS_START), crosses most of that error
# in its acquisition gear within 0.25 us and then tracks slowly (see the
# gears below), so that its gain moves little inside the window. 0.25 us of
# settling, then the figures are read over the last 1 us. The whole logic
# with the presets that this script derives, in the CI run of b3800e1
# (2026-12-20 04:17 UTC, schematic, varactors on the RF model), read 2.89,
# 0.05 and 9.24 ppm and 10.11, 12.56 and 8.61 ps at tt, ss and ff with 0.25
# us (its 0.4 us runs re-windowed by benches/loop_rewindow.py: the transient
# is causal, so a shorter run's window is the longer run's waveform over
# [start + settle, start + settle + 1 us]), 2.27, 6.14 and 5.22 ppm with 0.4
# us. 0.15 us less of the closed run is about a tenth of the bench's time.
T_SETTLE = 0.25e-6
T_WINDOW = 1.0e-6
# Largest step: 6 ps. With the varactors' quasi-static model ngspice's
# truncation-error control never binds on this deck, so the bound sets the
# time points (168 a ns at 6 ps, 46 a VCO period). The trapezoidal rule runs
# the tank slow by about (w h)^2 / 12, 0.15 % at 6 ps, which the loop takes up
# on its control voltage and which the VCO run above shares by using the same
# bound. The bound is the coarsest at which the rows' figures have stopped
# moving: against the step the transistor loop's lock, step_match and
# reference spur settle by 6 ps, within 0.6 ppm, 1.1 points and 1.2 dB of
# 5 ps at tt, ss and ff, where 10 ps was off by up to 11 points of step_match
# and 10 dB of spur, and 8 ps by 5.3 points at ss (noiseless runs, only the
# bound changed; the study and its runs are in the failure note on the step
# study and the datasheet's loop section). It costs about 1.4 times the
# closed run of 10 ps: 1.00-1.13 s a closed-loop ns here at 6 ps (tt, ss, ff
# at once beside other runs, 8 cores at load 7-8, 2026-12-22 02:47-03:16
# UTC), 1594 / 1517 / 1699 s of ngspice for the whole bench.
T_MAXSTEP = 6e-12
# The variable RAFIN_LOOP_MAXSTEP (seconds) overrides it for the step study
# (a run at the finer bound) outside sign-off.
if os.environ.get("RAFIN_LOOP_MAXSTEP"):
    T_MAXSTEP = float(os.environ["RAFIN_LOOP_MAXSTEP"])
    if not 1e-12 <= T_MAXSTEP <= 20e-12:
        print(f"loop bench failed: RAFIN_LOOP_MAXSTEP {T_MAXSTEP!r} is outside 1-20 ps", file=sys.stderr)
        sys.exit(1)
# The reference's edge jitter (REF_JITTER_S, rms a corner): a transient has
# no device noise, so a noiseless loop leaves the sign-error LMS wherever it
# happened to stop inside its dead zone: at N = 28.7 the residue takes ten
# values and the DTC's code floor(K (r - 1/2)) changes with K only in steps,
# so the flop's signs, and with them the LMS's drift, stay the same over a
# band of gains about LSB / (Tvco / 2) wide, 2.4 % at ss (the LMS's end at
# ss read -2.27, -1.73, -0.03 and -1.43 % from the loop's own optimum at
# 10, 8, 6 and 5 ps, noiseless: see the failure note on the step study).
# Silicon dithers the sign with the loop's own noise; the bench gives it
# the same: every steady reference edge moves by a seeded Gaussian draw of
# rms REF_JITTER_S, the model bench's random jitter estimate at the corner
# (10 kHz-30 MHz, from the blocks' .noise and the VCO's impulse sensitivity;
# CI run CI14, model: 0.55 / 0.60 / 0.45 ps at tt / ss / ff), white from
# edge to edge, which the phase detector, the pump and the flop all see
# (the part above the loop's bandwidth, most of it, reaches the flop as it
# is). It stands for every source that the transient leaves out, referred
# to the phase detector's input, not for the crystal alone. The draws are
# saved (loop_ref_jitter.csv) and the model of step_match takes the same
# sequence. The variable RAFIN_LOOP_REF_JITTER (seconds, 0 for none)
# overrides it outside sign-off.
REF_JITTER_S = {"tt": 0.55e-12, "ss": 0.60e-12, "ff": 0.45e-12}
REF_JITTER_SEED = 1
# The pump's control window (the pump bench's low-mismatch range).
VCTRL_WINDOW = (0.3, 0.9)

# Presets: the band and the first open-loop run's control voltage come from
# this script's VCO run at the corner (vco_run below), the DTC gain from its
# DTC run, the pump code the register table's for that band.
# The VCO run: the vco bench's deck (benches/vco_tb_tune.py: rafin_vco with
# rafin_coil, rafin_divbuf driving the divider's first cell, rafin_obuf with
# the 50 fF LO load, vctrl through the filter's R3 and C3), VCO_TSTOP long,
# the frequency over VCO_SETTLE..VCO_TSTOP (the vco bench's 8 ns and 4.5 ns),
# with the closed loop's step bound T_MAXSTEP: the trapezoidal rule runs a
# tank slow by about (w h)^2 / 12, 0.27 % at 8 ps and 0.07 % at the vco
# bench's 4 ps, and with the varactors' quasi-static model both decks take
# every step at their bound, so the same bound gives the same error. The
# band is the one whose frequency at VCO_MID is nearest 28.7 x 125 MHz,
# found by bisection (measure.bisect_band: five or six bands run, not 16);
# the bands are 0.2-0.25 V of control voltage apart (30-40 MHz at 140-170
# MHz/V, the vco bench's run of 2026-12-19 10:08-10:25 UTC, tests/cases), so
# that band reaches the target within about 0.12 V of the window's middle.
# One more run of that band VCO_DV towards the target gives the VCO's Kvco
# and, on their secant, the first control voltage. The whole loop needs
# some 0.03-0.05 V more than the VCO deck for the same frequency (CI run of
# b3800e1, 2026-12-20 04:17 UTC, schematic), which the open-loop runs
# measure and correct.
VCO_MID = (VCTRL_WINDOW[0] + VCTRL_WINDOW[1]) / 2
VCO_DV = 0.1
VCO_TSTOP = 8e-9
VCO_SETTLE = 4.5e-9
# The closed run's reference follows the feedback edges of the open-loop
# run nearest the preset while the divider starts (see reference_edges);
# that run must be within OPEN_FOLLOW_PPM of 28.7 x 125 MHz, or a third run
# at the preset is made: 40 ppm over the 56 ns before the steady start moves
# the feedback by 2.2 ps against the run it follows, under a twentieth of
# the starting phase error PHASE0.
OPEN_FOLLOW_PPM = 40
# The pump code: the register table's reset value for the band that the VCO
# run picks (rafin_regs' pump-code table, read through the logic's register
# port by rafin.logic_run.read_icp_table, as the model bench reads it), so
# that the loop locks with the table at reset; a code tuned per corner would
# be a register setting that the chip does not start with.
# The DTC gain starts this far off its optimum (Tvco over the LSB that this
# script's DTC run measures): +10 % at tt and ff, -10 % at ss, so that the
# LMS must bring it back. The variable RAFIN_LOOP_LMS_START (a fraction)
# overrides it for an exploratory run outside sign-off.
LMS_START = {"tt": 0.10, "ss": -0.10, "ff": 0.10}
# The LMS's gears (rafin_lms's 4-bit step fields: 0..11 are steps 0..11,
# 12..15 steps -4..-1; mu = 2^-step codes per unit of residue). The earlier
# gears (mu = 1 code for 96 updates, then 1/8; the LMS on 2 ticks after the
# reference's steady start) moved the gain about 0.2 code a tick (134.7 to
# 122 codes in some 60 ticks at tt) and left it moving inside the window:
# 4.7 codes at tt and 8 at ff; 1 code moves the mean feedback delay by 0.45
# LSB (the residue's mean), 1.0 ppm over 1 us at tt (2.28 ps), 1.5 at ss,
# 0.7 at ff (schematic, loop bench 2026-12-19 13:46-15:43 UTC; see the
# failure note on the LMS's frequency ramp). The LMS's speed is limited by
# the loop itself: a gain that moves shifts the mean feedback delay, the
# loop follows that ramp with a lag, and the lag's phase error takes the
# sign away from the gain's error, so a larger mu buys less than in
# proportion. Now:
# - LMS_WAIT = 4 ticks more than before: the LMS starts some 6 ticks (48 ns)
#   after the reference's steady start, when the starting phase error (50
#   ps, feedback late), which holds the sign at one value, has fallen to
#   about 43 ps in the model (a start at 3 or 8 ticks read 1.2 and 1.3 ppm of
#   median ramp, 3.2 and 4.8 % of gain error, against 0.96 and 2.5 at 6).
# - The regressor is the residue's first difference and the code is centred
#   on C0 (rtl/rafin_lms.sv, rtl/rafin_accum.sv): a move of the gain no
#   longer moves the mean feedback delay by 0.45 LSB a code, only by
#   mean(r) - 1/2 = -0.05 LSB a code at N = 28.7, so the gain's ramp inside
#   the window costs a ninth of what it did, and the acquisition's steps are
#   no phase steps for the loop.
# - Acquisition: field 14 (step -2, mu = 4 codes) for LMS_GEAR = 40 updates
#   (to 0.35 us after the steady start): while the starting phase error
#   decays (0.18 us, feedback late) it holds the sign at one value, which
#   the first difference averages out, so the gain moves only once the
#   residual pattern decides the sign; its limit cycle is up to mu / 2 = 2
#   codes a tick wide.
# - Tracking: step 2 (mu = 1/4 code). Its slew, about mu / 4 = 1/16 code a
#   tick, brings the gain the rest of the way inside the window, at 0.05
#   LSB of mean delay a code.
# The choice: with 24 updates in acquisition (the first run of these rules:
# loop bench at tt, ss and ff, commit 1196b72, 2026-12-21 06:27-07:44 UTC,
# schematic) the gain was still 6.8 % above the loop's own optimum at the
# window's start at tt and ended +2.12 % (tt), -1.64 % (ss), +1.10 % (ff)
# from it, the tracking gear still slewing at tt. rafin.model's
# loop_step_dtc (the step_match model of the same runs: their starts, edges
# before the start, residues and DTC runs, the corner's measured loop) then
# read for these gears (14, 40, 2) the gain at the window's start +4.4 %
# (tt), -6.2 % (ss), +6.2 % (ff) and at the end -0.38 %, -1.63 %, +0.78 %
# from Tvco / LSB, against +8.4 %, -8.9 %, +5.4 % and +0.07 %, -3.07 %,
# +0.84 % for (14, 24, 2); its largest edge error over the window 9.1 /
# 5.0 / 11.2 ps against 16.9 / 10.9 / 13.2 ps (the transistors read 17.56 /
# 15.50 / 13.21 ps with 24). Mu = 8 (field 13) for 32-48 updates came
# within 2.3 % by the window's start but its limit cycle at ss (4 codes of
# 83) read 13.8 ps there. The earlier gear model (benches/loop_lms_gears.py,
# its 81 cases) reads this set at the end within 0.36 % (median), 0.87 %
# (90th percentile), 1.74 % (worst).
# No IIR smoothing of the gain.
LMS_SHIFT = 14
LMS_SHIFT_FINE = 2
LMS_GEAR = 40
LMS_WAIT = 4
IIR_SHIFT = 0
T_VCO = 1 / F_TARGET
# The DTC run: the codes measured, one each DTC_PER, after two warm-up
# periods at code 0; the LSB is the least-squares slope over code 0 up to
# the first code past one VCO period. Every 8th code, so that the fit spans
# the codes the loop uses (0 to Tvco / LSB: 0-83 at ss, where codes 0-96
# had been fitted from steps of 32) to within 8 codes.
DTC_CODES = list(range(0, 256, 8)) + [255]
# One code a reference period, as in the loop: the divider's output is high
# DTC_HIGH and low for the rest of the 8 ns, during which node a and the
# switched-in plates empty. With a 4 ns period (1.4 ns of low time) the
# drawn DTC with its range legs kept charge from one edge to the next at ss
# (range 0: the steps of 8 codes fell from 28.4 ps at code 0 to 16.2 ps at
# the top; range 13: 11.8 to 6.7 ps), so this run's LSB read 1.444 ps
# against the dtc bench's 1.547 ps about C0, the LMS's preset sat off the
# loop's own optimum by 6.6 % more than asked, and step_match at ss read
# 24.5 % (2026-12-22 08:25-09:20 UTC, extracted; the failure note on the
# loop's DTC run).
DTC_PER = 8e-9
DTC_HIGH = 2.6e-9  # the divider output's high time at ratio 28 (mmd bench, tt)
# step_error_pct (see step_match): the model against the transistors over
# the first STEP_SPAN of the steady reference, both edge-error sequences
# averaged over STEP_PERIOD edges, the period of the residue's pattern at
# N = 28.7 (7/10: ten reference cycles).
STEP_SPAN = T_SETTLE
STEP_PERIOD = 10


def vco_deck(header, netlist, band, vctrl, data):
    """The vco bench's deck of one band (vco_tb_tune.common_deck: rafin_vco
    with rafin_coil, rafin_divbuf driving the divider's first cell,
    rafin_obuf with the 50 fF LO load, vctrl through the filter's R3 and
    C3) at one control voltage, run with the closed loop's step bound
    T_MAXSTEP so that the trapezoidal rule's frequency error is the loop's
    (see VCO_TSTOP)."""
    text = vco_tb_tune.common_deck(header, netlist, band, True)
    text = text.replace("Vctl vcs 0 0.6", f"Vctl vcs 0 {vctrl}")
    text += ".ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}\n"
    text += (".control\n"
             f"tran {T_MAXSTEP:g} {VCO_TSTOP:g}\n"
             f"wrdata {data} v(outp) v(outn)\nquit\n.endc\n.end\n")
    return text


def vco_run(folder, header, netlist):
    """The band and the first control voltage for 28.7 x 125 MHz at this
    corner, from the vco bench's deck: the band by bisection over the bands
    at VCO_MID (measure.bisect_band: five or six runs), then that band VCO_DV
    towards the target; their secant gives the VCO's Kvco and the voltage.
    Prints the figures; returns (band, voltage, Kvco, seconds of ngspice)."""
    if not vco_tb_tune.has_tspc(Path(netlist)):
        die("vco run: the netlist holds no rafin_div23_tspc, the divider buffer's load")
    out = folder / "vco_run"
    out.mkdir(exist_ok=True)
    seconds = [0.0]

    def freq(band, vctrl):
        name = f"b{band:02d}_{vctrl * 1e3:.0f}mv"
        data = out / f"{name}.data"
        seconds[0] += run_ngspice(out / f"{name}.sp", vco_deck(header, netlist, band, vctrl, data))
        t, (vp, vn) = read_wrdata(data, 2, min_points=500)
        edges = measure.window(measure.crossings(t, vp - vn, 0.0, "rise"), VCO_SETTLE, VCO_TSTOP)
        if edges.size < 10:
            die(f"vco run: band {band} at {vctrl} V: no steady oscillation ({edges.size} edges)")
        return measure.mean_frequency(edges)

    try:
        band, f_mid = measure.bisect_band(lambda b: freq(b, VCO_MID), 16, F_TARGET)
    except ValueError as error:
        die(f"vco run: {error}")
    print("vco_fmid_ghz = " + " ".join(f"{b}:{f / 1e9:.5f}" for b, f in f_mid.items()))
    v2 = VCO_MID + (VCO_DV if f_mid[band] < F_TARGET else -VCO_DV)
    f2 = freq(band, v2)
    vctrl, kvco = measure.secant_voltage(VCO_MID, f_mid[band], v2, f2, F_TARGET)
    if not VCTRL_WINDOW[0] <= vctrl <= VCTRL_WINDOW[1]:
        die(f"vco run: band {band} needs {vctrl:.3f} V for {F_TARGET / 1e9:.4f} GHz, outside the pump's window")
    print(f"band = {band}")
    print(f"vco_f2_ghz = {f2 / 1e9:.5f}   # band {band} at {v2:.2f} V")
    print(f"vco_kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vco_vctrl_v = {vctrl:.5f}")
    print(f"vco_ngspice_s = {seconds[0]:.0f}   # {len(f_mid) + 1} runs")
    return band, vctrl, kvco, seconds[0]


def die(message):
    print(f"loop bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        die(f"${name} is not set (run through signoff)")
    return value


# The logic's sources and top module for each LOGIC.
LOGIC_SOURCES = {
    "cosim": ("rafin_accum.sv", "rafin_lms.sv", "rafin_cosim.sv"),
    "core": ("rafin_accum.sv", "rafin_lms.sv", "rafin_regs.sv", "rafin_seq.sv",
             "rafin_lockdet.sv", "rafin_core.sv", "rafin_core_cosim.sv"),
}
LOGIC_TOP = {"cosim": "rafin_cosim", "core": "rafin_core_cosim"}
# rafin_core's lock detector: the count of clean reference cycles (the LOCK
# register) is 8 (64 ns), so that a loop that settles within T_SETTLE shows
# lock over the whole last 1 us; the register's reset value, 64 (0.51 us),
# would set lock only some 0.1 us into that window.
LOCK_COUNT = 8


def compile_logic(folder, preset, lms_en, name, lms_delay=0, gain_log=None):
    """The logic as Icarus's vvp file, with the run's presets as defines;
    gain_log: the file where the wrapper logs the LMS's gain each tick."""
    vvp = folder / f"{name}.vvp"
    sources = [ROOT / "rtl" / f for f in LOGIC_SOURCES[LOGIC]]
    for source in sources:
        if not source.exists():
            die(f"{source} is missing")
    defines = {
        "RAFIN_NINT": N_INT, "RAFIN_FRAC": FRAC_WORD, "RAFIN_BAND": preset["band"],
        "RAFIN_ICP": preset["icp"], "RAFIN_GAIN": round(preset["gain"] * 65536),  # Q8.16
        "RAFIN_LMS_SHIFT": LMS_SHIFT, "RAFIN_LMS_EN": int(lms_en), "RAFIN_LMS_DELAY": lms_delay,
        "RAFIN_LMS_SHIFT_FINE": LMS_SHIFT_FINE, "RAFIN_LMS_GEAR": LMS_GEAR, "RAFIN_IIR_SHIFT": IIR_SHIFT,
    }
    if LOGIC == "core":
        defines["RAFIN_LOCK_COUNT"] = LOCK_COUNT
        # the DTC's range: the code this script picks as the logic would
        # (dtc_gain), held (no range calibration in the run)
        defines["RAFIN_RANGE"] = preset["range"]
        defines["RAFIN_RANGE_HOLD"] = 1
    if gain_log is not None:
        defines["RAFIN_GAIN_LOG"] = f'"{gain_log}"'

    argv = ["iverilog", "-g2012", "-o", str(vvp), "-s", LOGIC_TOP[LOGIC]]
    argv += [f"-D{k}={v}" for k, v in defines.items()] + [str(s) for s in sources]
    result = subprocess.run(argv, capture_output=True, text=True)
    if result.returncode != 0:
        die(f"iverilog failed: {result.stdout}{result.stderr}")
    return vvp


def deck(header, netlist, vvp, vdd, preset, vctrl, data, t_stop, state, ref_edges=None):
    """The transient deck of the whole loop from its operating point (`state`
    as the first guess) with the filter at `vctrl`; ref_edges None: the
    open-loop run, else the reference's rising edges."""
    if ref_edges is None:
        reference = ["* open loop: the PFD's reference is the feedback itself", "rref fb ref 1"]
    else:
        # The reference: 50 ps edges through 50 ohm, rising at ref_edges,
        # high for half a period, or for half the gap to the next edge while
        # the divider starts (its first edges come 3 ns apart). It starts
        # high, as in the open-loop runs, where it is the feedback itself:
        # the operating point then has the PFD reset (up = dn = 0), where a
        # low reference against a high feedback left up set for the 2 ns
        # until the first feedback edge, 0.4 V on the pump's output.
        # Times with 13 digits (1e-18 s at 1 us): with 7 the corners fell on
        # a 1 ps grid, which rounded the edge jitter to whole picoseconds and
        # put every corner on the grid of the logic's own events.
        points = ["0 {vdd}".format(vdd=vdd), f"{T_REF_FALL:.12e} {vdd}", f"{T_REF_FALL + 50e-12:.12e} 0"]
        gaps = np.diff(np.append(ref_edges, np.inf))
        for edge, gap in zip(ref_edges, gaps):
            high = min(0.5 / FREF, 0.5 * gap)
            points += [f"{edge - 25e-12:.12e} 0", f"{edge + 25e-12:.12e} {vdd}",
                       f"{edge + high - 25e-12:.12e} {vdd}", f"{edge + high + 25e-12:.12e} 0"]
        reference = [
            "* the reference",
            "vrefs refs 0 pwl(" + " ".join(points) + ")",
            "rref refs ref 50",
        ]
    lines = [
        "* Rafin loop: the whole transistor loop in fractional mode, N = 28.7",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog" / "rafin_mmd.spice"}"',
        f'.include "{ROOT / "analog" / "rafin_pll.spice"}"',
        f"vdd vdd 0 {vdd}",
        *reference,
        # The transceiver's LO load, 50 fF a side (the datasheet's).
        "clop lo_p 0 50f",
        "clon lo_n 0 50f",
        "xpll ref band0 band1 band2 band3 icp0 icp1 icp2 icp3 p0 p1 p2 p3",
        "+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtcr0 dtcr1 dtcr2 dtcr3 " + " ".join(sign.TRIM_NETS) + " hold bias_en",
        "+ lo_p lo_n clk_div sign vctrl fb outp outn vdd 0 rafin_pll",
        # The tank is started by a 20 fC kick at 0.1 ns, standing in for the
        # device noise that starts a real oscillator (a transient has none).
        "ikick 0 outp pulse(0 200u 0.1n 20p 20p 60p 1)",
        # Reset of the logic: low, then high once the supply is up.
        f"vrst rst_a 0 pwl(0 0 {T_RSTN} 0 {T_RSTN + 50e-12} {vdd})",
        *cosim_lines(vvp, vdd),
        *static_levels(preset, vdd),
        *trim_lines(vdd),
        # The operating point of the logic's reset state as the first guess of
        # every node (without it Newton does not find the closed loop's
        # operating point), and the preset filter voltages, held in the
        # operating point and then free.
        *[f".nodeset v({node})={volts:.9g}" for node, volts in state.items()],
        f".ic v(xpll.xlf.c1t)={vctrl} v(xpll.cp)={vctrl} v(vctrl)={vctrl}",
        # KLU for the transient (KLU is never used for .noise here). rshunt:
        # 1 Gohm from every node to ground gives the dynamic nodes of the
        # divider and the PFD a DC path, without which the operating point of
        # the whole loop does not converge (1.2 nA at 1.2 V: the filter's 80
        # pF drifts 15 mV/ms, which the pump holds with 48 fs of offset at
        # 200 uA: 1.2 nA x 8 ns / 200 uA). 10 Gohm served with the varactors'
        # RF model; with their quasi-static model the transient's first
        # operating point at ss failed at 10 Gohm in every gmin and source
        # step and in ngspice's transient op ("timestep too small"), and
        # converged by source stepping at 1 Gohm, with KLU or Sparse (the
        # open-loop deck at ss, 2026-12-20 12:37 UTC, schematic).
        ".options method=trap klu rshunt=1e9",
        ".control",
        # ngspice lowers the truncation-error tolerance trtol from 7 to 1 in
        # any deck with an XSPICE part (here the logic's bridges), which took
        # 1.8 times the time points of the same deck without them (12 ns of
        # this loop, rusage: 4854 against 2658 points); xtrtol keeps the
        # kit's and the block benches' default of 7.
        "set xtrtol=7",
        f"tran 2p {t_stop} 0 {T_MAXSTEP}",
        # wrdata's default of 8 digits resolves 0.1 ps at 1 us: a run with
        # the reference's jitter took steps of less than that there (seven
        # points written at one time, 854.0415 ns, tt at 6 ps, 2026-12-22
        # 01:38-02:05 UTC), and it rounds every edge time by up to 0.05 ps.
        # 13 digits resolve 1e-18 s.
        "set numdgt=12",
        f"wrdata {data} " + " ".join(f"v({n})" if n != "i_vdd" else "i(vdd)" for n in names()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The logic's answer and its output edges: 10.3 ps after its clock, 19.7 ps
# edges. XSPICE sets a temporary breakpoint at every event and at the end of
# every bridge ramp, and, unlike ngspice's permanent breakpoints, takes the
# step to it however small; two of them that fall on the same time by two
# roundings (the logic's events on Icarus's 1 ps grid plus 10 ps, ramp ends
# 20 ps later, the reference's corners then also on a 1 ps grid) leave a
# step of a few units in the last place of the time (2.1e-22 s above
# 0.95 us), on which Newton cannot converge: "timestep too small" at
# vdd#branch, at 1.06-1.24 us, in runs at the 4 and 6 ps bounds (loop bench,
# tt and ss, 2026-12-22 02:19-02:44 UTC, schematic). Off-grid values keep
# the events and the ramps' ends apart.
COSIM_DELAY = "10.3p"
DAC_EDGE = "19.7p"


def cosim_lines(vvp, vdd):
    """d_cosim with Icarus, its input and output bridges (delays set).

    d_cosim maps a Verilog vector most significant bit first, so the node
    lists follow rafin_cosim's din = {sign, rst_n, clk_ref, clk_div} and
    dout = {p[3:0], dtc[7:0], band[3:0], icp[3:0], hold, bias_en}. The input
    bridge has one threshold (no edge passes through x, which Verilog would
    take as a clock edge) and 1 ps of delay; the logic answers COSIM_DELAY
    (10.3 ps) after its clock; the output bridge gives DAC_EDGE (19.7 ps)
    edges. The wrapper's static outputs
    (band, pump code, hold, bias enable: the register block's, not built yet)
    are not bridged: d_cosim gives no output in the operating point, where
    the bias would then be off, so static_levels() sets them.

    The logic is named by its bare file name: ngspice lowercases the path
    given to d_cosim, so a run folder with capitals loads no logic (and
    Icarus's thread then leaves the run waiting for ever), while ngspice
    runs in the run folder that holds the vvp file (simulate()). A name
    with capitals of its own fails here. vvp None: the operating point's
    deck, whose d_cosim lines operating_point() strips.
    """
    name = "" if vvp is None else Path(vvp).name
    if name != name.lower():
        die(f"the logic's file name {name} has capitals, which ngspice lowercases for d_cosim")
    ins = ["sign", "rst_a", "ref", "clk_div"]
    dynamic = ["p3", "p2", "p1", "p0"] + [f"dtc{i}" for i in range(7, -1, -1)]
    # rafin_core_cosim's dout starts with the DTC's range code dtc_r[3:0]
    # (dout[28:25]); rafin_cosim has none (static_levels() sets it)
    if LOGIC == "core":
        dynamic = [f"dtcr{i}" for i in range(3, -1, -1)] + dynamic
    static = ["band3", "band2", "band1", "band0", "icp3", "icp2", "icp1", "icp0", "hold", "bias_en"]
    # rafin_core_cosim adds {lock, lol, band_fail} after rafin_cosim's 22
    # bits; lock is bridged (for lock_flag), lol and band_fail end on digital
    # nodes.
    status = ["lock", "lol", "band_fail"] if LOGIC == "core" else []
    # then the sign flop's trim, decoded and registered in the logic: the
    # wrapper's second output port, dtrim = {sa[4:0], sax, sb[4:0]}
    # (rafin_saff's 11 trim nets; trim_lines() puts each through 500 ohm to
    # rafin_pll's port)
    trim = ([f"sa{k}" for k in range(4, -1, -1)] + ["sax"] + [f"sb{k}" for k in range(4, -1, -1)]
            if LOGIC == "core" else [])
    status += [f"{n}_l" for n in trim]
    bridged = dynamic + (["lock"] if LOGIC == "core" else []) + [f"{n}_l" for n in trim]
    return [
        f"aadc [{' '.join(ins)}] [{' '.join('d_' + n for n in ins)}] adc_rafin",
        f".model adc_rafin adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)",
        f"acore [{' '.join('d_' + n for n in ins)}] [{' '.join('d_' + n for n in dynamic + static + status)}] core_rafin",
        f'.model core_rafin d_cosim(simulation="ivlng" sim_args=["{name}"] delay={COSIM_DELAY})',
        f"adac [{' '.join('d_' + n for n in bridged)}] [{' '.join(bridged)}] dac_rafin",
        f".model dac_rafin dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise={DAC_EDGE} t_fall={DAC_EDGE})",
    ]


def static_levels(preset, vdd):
    """The register block's static outputs at the preset, as logic levels."""
    levels = {f"band{k}": (preset["band"] >> k) & 1 for k in range(4)}
    levels |= {f"icp{k}": (preset["icp"] >> k) & 1 for k in range(4)}
    levels |= {"hold": 0, "bias_en": 1}
    if LOGIC != "core":  # rafin_cosim has no range output: the preset range
        levels |= {f"dtcr{k}": (preset["range"] >> k) & 1 for k in range(4)}
    # Each level through 500 ohm, a logic gate's output resistance.
    lines = []
    for name, level in levels.items():
        lines += [f"vl_{name} {name}_s 0 {level * vdd}", f"rl_{name} {name}_s {name} 500"]
    return lines


def trim_lines(vdd):
    """The flop's 11 trim nets: with LOGIC = "core" each of the logic's
    bridged outputs (node NET_l) through 500 ohm, a logic gate's output
    resistance, to rafin_pll's port NET; with LOGIC = "cosim" (no trim in
    that logic) each net at code 32 (all high) from a source through the
    same 500 ohm."""
    if LOGIC == "core":
        return [f"rt_{n} {n}_l {n} 500" for n in sign.TRIM_NETS]
    lines = []
    for n, level in sign.trim_nets(32).items():
        lines += [f"vt_{n} {n}_l 0 {level * vdd}", f"rt_{n} {n}_l {n} 500"]
    return lines


def names():
    """The vectors that wrdata writes (lock: rafin_core's lock detector)."""
    base = ["ref", "fb", "lo_p", "lo_n", "i_vdd", "vctrl", "clk_div"]
    return base + (["lock"] if LOGIC == "core" else [])


def read_data(path):
    """wrdata writes a time column before each vector."""
    try:
        raw = np.loadtxt(path)
    except (OSError, ValueError) as error:
        die(f"cannot read {path}: {error}")
    vectors = names()
    if raw.ndim != 2 or raw.shape[1] != 2 * len(vectors) or len(raw) < 1000:
        die(f"{path} has {raw.shape} values, not {len(vectors)} vectors of a transient")
    t = raw[:, 0]
    step = np.diff(t)
    if not np.all(np.isfinite(raw)) or np.any(step < 0):
        die(f"{path}: the time axis falls somewhere or a value is not finite")
    # Points at one printed time (steps below the printed resolution): the
    # last stands for that time, as the waveform leaves it.
    keep = np.append(step > 0, True)
    raw = raw[keep]
    return raw[:, 0], {name: raw[:, 2 * k + 1] for k, name in enumerate(vectors)}


def simulate(folder, name, text):
    """Runs one deck; returns the time axis, the waveforms and the seconds."""
    (folder / f"{name}.sp").write_text(text)
    start = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    log = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b|aborted|Timestep too small|no simulations run", log, re.M | re.I):
        die(f"ngspice failed in {name} (exit {result.returncode}); see {folder / (name + '.log')}")
    t, w = read_data(folder / f"{name}.data")
    return t, w, seconds


def operating_point(folder, header, netlist, vdd, preset):
    """Every node's voltage at the operating point, with the logic's reset
    outputs as constant levels (d_cosim has no DC state of its own)."""
    text = deck(header, netlist, None, vdd, preset, preset["vctrl"], None, None, {})
    ratio = N_INT - 16
    levels = {f"p{k}": (ratio >> k) & 1 for k in range(4)}
    # the DTC's code in reset: rafin_accum's mid code C0 (model.DTC_MID)
    levels |= {f"dtc{k}": (model.DTC_MID >> k) & 1 for k in range(8)}
    # the DTC's range at the preset (the logic's RAFIN_RANGE, held)
    if LOGIC == "core":
        levels |= {f"dtcr{k}": (preset["range"] >> k) & 1 for k in range(4)}
    # the flop's trim at its reset code, 32 (all 11 nets high), at the bridge's
    # side of each net's 500 ohm
    # (LOGIC = "cosim": trim_lines() holds them already)
    if LOGIC == "core":
        levels |= {f"{n}_l": level for n, level in sign.trim_nets(32).items()}
    body = [line for line in text.split("\n") if not line.startswith(("aadc", "acore", "adac", ".model", ".ic"))]
    control = body.index(".control")
    body[control:] = [f"vl_{name} {name} 0 {level * vdd}" for name, level in levels.items()] + [
        ".control", "op", "print all", ".endc", ".end"]
    # The operating point with ngspice's Sparse solver, not KLU: at ss KLU
    # met a singular matrix at the filter's R3 in every gmin step and in
    # source stepping, where Sparse's source stepping converges (2026-12-19,
    # this deck at ss). The transient keeps KLU: it starts from this state.
    body = [line.replace(" klu ", " ") if line.startswith(".options") else line for line in body]
    (folder / "op.sp").write_text("\n".join(body) + "\n")
    start = time.monotonic()
    with open(folder / "op.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = (folder / "op.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"could not be simulated|^\s*Error\b", text, re.M):
        die(f"the operating point failed; see {folder / 'op.log'}")
    state = {}
    for name, value in re.findall(r"^([\w.#]+) = ([-+0-9.eE]+)$", text, re.M):
        if "#" not in name and not name.startswith("vl_"):
            state[name] = float(value)
    if len(state) < 50:
        die(f"the operating point printed {len(state)} node voltages")
    return state, seconds


def dtc_deck(header, netlist, vdd, data, rng=0):
    """rafin_dtc at range code `rng` stepping through DTC_CODES, driven and loaded as in the loop:
    the divider's output stage (a 40 ps pulse through 50 ohm into two
    inverters sized like rafin_mmd's output inverter) drives it, the PFD and
    the flop load it (their reference 3.5 ns after each timed edge, far from
    it), with the loop's 5 fF of wire on fb; the code bits are logic levels
    (20 ps edges through 500 ohm) changed 30 ps after the input's fall, as
    the logic does."""
    codes = [0, 0] + DTC_CODES
    e = 40e-12
    t_first = 0.5e-9
    t_stop = t_first + len(codes) * DTC_PER - 0.3e-9
    lines = [
        "* Rafin loop bench: the DTC's LSB at this corner, driven and loaded as in the loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vdd vdd 0 {vdd}",
        f"vin src 0 pulse(0 {vdd} {t_first - e / 2:.6e} {e:.3e} {e:.3e} {DTC_HIGH - e:.6e} {DTC_PER:.6e})",
        "rin src inp 50",
        "xd1n inb inp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xd1p inb inp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xd2n div inb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xd2p div inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "cwinb inb 0 1f",
        "cwdiv div 0 5f",
        "xdtc div fb d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 vdd 0 rafin_dtc",
        "* the range code, static logic levels through 500 ohm",
        *[f"vr{k} rs{k} 0 {vdd * ((rng >> k) & 1)}" for k in range(4)],
        *[f"rr{k} rs{k} r{k} 500" for k in range(4)],
        f"vr rs 0 pulse(0 {vdd} {t_first + 3.5e-9:.6e} 50p 50p 0.2n {DTC_PER:.6e})",
        "rr rs ref 50",
        "xpfd ref fb up upb dn dnb vdd 0 rafin_pfd",
        "cup up 0 20f",
        "cupb upb 0 20f",
        "cdn dn 0 20f",
        "cdnb dnb 0 20f",
        f"xsaff ref fb {' '.join(sign.TRIM_NETS)} q qb vdd 0 rafin_saff",
        "* the flop's trim at code 32 (its 11 decoded nets all high), each net",
        "* through 500 ohm (a logic gate's output)",
        *[f"vt_{n} {n}_s 0 {vdd * level}" for n, level in sign.trim_nets(32).items()],
        *[f"rt_{n} {n}_s {n} 500" for n in sign.TRIM_NETS],
        "cq q 0 5f",
        "cqb qb 0 1f",
        "cwfb fb 0 5f",
    ]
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
    """The DTC's range code and its gain's optimum, as the logic would set
    them: a short run of the DTC at range 0 (the logic's reset range) gives
    the gain there, Tvco / LSB; the range code is the one that the logic's
    range calibration picks from that gain (rafin.dtc_range.range_pick, the
    logic's integer rule), and a second run at that code gives the optimum
    that the LMS is preset near. Prints both runs' LSB, the code and the
    codes a VCO period at it. Returns (optimum, LSB, range code, seconds)."""
    opt0, lsb0, s0 = dtc_gain_at(folder, header, netlist, vdd, 0, "dtc_r0")
    rng = dtc_range.range_pick(opt0, 0)
    print(f"dtc_range_code = {rng}   # the logic's pick from {opt0:.2f} codes a VCO period at range 0")
    # the run at the picked range is dtc.data, which step_match reads
    if rng == 0:
        opt, lsb, s1 = opt0, lsb0, 0.0
        shutil.copyfile(folder / "dtc_r0.data", folder / "dtc.data")
        print(f"dtc_lsb_ps = {lsb * 1e12:.4f}   # range 0's run")
    else:
        opt, lsb, s1 = dtc_gain_at(folder, header, netlist, vdd, rng, "dtc")
    print(f"dtc_codes_per_period = {opt:.2f}   # Tvco / LSB at range {rng} (170-195 asked)")
    return opt, lsb, rng, s0 + s1


def dtc_gain_at(folder, header, netlist, vdd, rng, name):
    """The DTC gain's optimum, Tvco / LSB, from a short run of the DTC at range
    code `rng` at this corner; prints the delays and the LSB. Returns
    (optimum, LSB, seconds)."""
    text, codes, t_first = dtc_deck(header, netlist, vdd, folder / f"{name}.data", rng)
    seconds = run_ngspice(folder / f"{name}.sp", text)
    t, (vin, vout) = read_wrdata(folder / f"{name}.data", 2, min_points=500)
    t_in = measure.crossings(t, vin, 0.5 * vdd, "rise")
    t_out = measure.crossings(t, vout, 0.5 * vdd, "rise")
    delays = []
    for j in range(2, len(codes)):
        lo, hi = t_first + j * DTC_PER - 0.3e-9, t_first + j * DTC_PER + DTC_HIGH
        ti, to = t_in[(t_in > lo) & (t_in < hi)], t_out[(t_out > lo) & (t_out < hi)]
        if ti.size != 1 or to.size != 1:
            die(f"dtc run: code {codes[j]}: {ti.size} input and {to.size} output edges in its period")
        delays.append(to[0] - ti[0])
    delays = np.array(delays)
    x = np.array(DTC_CODES, dtype=float)
    beyond = np.nonzero(delays - delays[0] > T_VCO)[0]
    if beyond.size == 0:
        die(f"dtc run: the codes span {(delays[-1] - delays[0]) * 1e12:.1f} ps, less than one VCO period")
    last = int(beyond[0])
    if last < 3:
        die("dtc run: fewer than four codes span one VCO period")
    lsb = np.polyfit(x[: last + 1], delays[: last + 1], 1)[0]
    if not lsb > 0:
        die("dtc run: the delay does not rise with the code")
    tag = "_r0" if name == "dtc_r0" else ""  # range 0's run, or the picked range's
    print(f"dtc{tag}_delays_ps = " + " ".join(f"{c}:{d * 1e12:.2f}" for c, d in zip(DTC_CODES, delays)))
    print(f"dtc{tag}_lsb_ps = {lsb * 1e12:.4f}")
    return T_VCO / lsb, lsb, seconds


def open_loop(folder, header, netlist, vvp, vdd, preset, vctrl, state, name):
    """LO frequency at a preset control voltage, and the feedback's edges."""
    t, w, seconds = simulate(folder, name, deck(header, netlist, vvp, vdd, preset, vctrl, folder / f"{name}.data", T_OPEN, state))
    lo = measure.window(measure.crossings(t, w["lo_p"] - w["lo_n"], 0.0, "rise"), T_F0, t[-1])
    fb = measure.crossings(t, w["fb"], 0.5 * vdd, "rise")
    return measure.mean_frequency(lo), fb, seconds


def reference_edges(fb, t_stop):
    """The reference's rising edges: on the open-loop feedback edges while the
    divider starts (so the pump sees no start-up charge), then, from the first
    edge after T_F0 that follows a full reference period, a 125 MHz clock
    whose first edge leads that feedback edge by PHASE0."""
    period = 1 / FREF
    for k in range(1, len(fb)):
        if fb[k] > T_F0 and abs(fb[k] - fb[k - 1] - period) < 0.05 * period:
            break
    else:
        die(f"the divider gave no full reference period after {T_F0 * 1e9:.0f} ns in the open-loop runs")
    start = fb[k] - PHASE0
    steady = start + period * np.arange(int((t_stop - start) / period) + 1)
    return np.concatenate([fb[:k], steady]), start


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = Path(env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = str(cells_for_run(netlist, folder, mismatch=bool(os.environ.get("SIGNOFF_SEED"))))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    if corner not in LMS_START:
        die(f"no DTC gain start for corner {corner}")
    # The DTC gain: its optimum from this corner's DTC run, and the start
    # LMS_START off it.
    gain_opt, lsb, rng, s_dtc = dtc_gain(folder, header, netlist, vdd)
    start = LMS_START[corner]
    if os.environ.get("RAFIN_LOOP_LMS_START"):
        start = float(os.environ["RAFIN_LOOP_LMS_START"])
    print(f"dtc_gain_opt = {gain_opt:.3f}")

    # The band and the first control voltage from this corner's VCO run.
    band, v_vco, kvco_vco, s_vco = vco_run(folder, header, netlist)
    try:
        table = [int(c) for c in logic_run.read_icp_table(folder / "logic_icp")]
    except Exception as exc:  # a table that cannot be read is a failed run
        die(f"the logic's pump table could not be read ({type(exc).__name__}: {str(exc)[:300]})")
    if len(table) != 16 or not all(0 <= c <= 15 for c in table):
        die(f"the pump table read from the logic is not 16 codes of 0..15: {table}")
    preset = dict(band=band, icp=table[band], vctrl=v_vco, gain=gain_opt * (1 + start), range=rng)
    print(f"icp_preset = {table[band]}   # the register table's reset code for band {band}")
    print(f"dtc_gain_preset = {preset['gain']:.3f}")

    # The preset control voltage and the reference's phase, from open-loop
    # runs of the whole loop (LMS off; it would only see the feedback against
    # itself): the first at the VCO run's voltage, the second a Newton step
    # from it with the VCO run's Kvco; their secant gives the preset and the
    # loop's own Kvco. The closed run's reference follows the start-up edges
    # of the run nearer the preset (a third run at the preset when that one
    # is more than OPEN_FOLLOW_PPM off).
    state, s_op = operating_point(folder, header, netlist, vdd, preset)
    vvp_open = compile_logic(folder, preset, False, "logic_open")
    v_a = v_vco
    f_a, fb_a, s_a = open_loop(folder, header, netlist, vvp_open, vdd, preset, v_a, state, "open_a")
    v_b = v_a + (F_TARGET - f_a) / kvco_vco
    f_b, fb_b, s_b = open_loop(folder, header, netlist, vvp_open, vdd, preset, v_b, state, "open_b")
    try:
        v_preset, kvco = measure.secant_voltage(v_a, f_a, v_b, f_b, F_TARGET)
    except ValueError as error:
        die(f"open-loop runs: {error}")
    print(f"open_a_ppm = {measure.ppm_error(f_a, F_TARGET):.1f}   # at {v_a:.5f} V")
    print(f"open_b_ppm = {measure.ppm_error(f_b, F_TARGET):.1f}   # at {v_b:.5f} V")
    if not VCTRL_WINDOW[0] <= v_preset <= VCTRL_WINDOW[1]:
        die(f"band {preset['band']} needs {v_preset:.3f} V for {F_TARGET / 1e9:.4f} GHz, outside the pump's window")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vctrl_preset_v = {v_preset:.5f}")
    f_c, fb_c, v_c = (f_a, fb_a, v_a) if abs(v_a - v_preset) < abs(v_b - v_preset) else (f_b, fb_b, v_b)
    s_o = 0.0
    if abs(measure.ppm_error(f_c, F_TARGET)) > OPEN_FOLLOW_PPM:
        f_c, fb_c, s_o = open_loop(folder, header, netlist, vvp_open, vdd, preset, v_preset, state, "open_c")
        v_c = v_preset
        print(f"open_loop_error_ppm = {measure.ppm_error(f_c, F_TARGET):.1f}   # open_c, at the preset")
    print(f"open_follow_ppm = {measure.ppm_error(f_c, F_TARGET):.1f}   # the run the reference follows, at {v_c:.5f} V")
    # The closed run's own open-loop error at the preset, for the model's
    # start (step_match): the third run's where it was made, else the
    # secant's, zero by its construction.
    freq_error = (f_c - F_TARGET) / F_TARGET if v_c == v_preset else 0.0

    # The closed loop.
    t_start = reference_edges(fb_c, 0)[1]
    # The LMS starts 2 + LMS_WAIT ticks after the reference runs at 125 MHz
    # (before, the reference follows the feedback and the flop's sign says
    # nothing). rafin_cosim counts divider ticks from reset; rafin_core counts
    # reference cycles from DTC on, and its LMS enable then crosses to clk_div
    # through two flops: CORE_LMS_LAG cycles more for the same count.
    lms_delay = int(t_start * FREF) + 2 + LMS_WAIT
    if LOGIC == "core":
        lms_delay = max(0, lms_delay - CORE_LMS_LAG)
    print(f"lms_delay = {lms_delay}   # {'divider ticks from reset' if LOGIC == 'cosim' else 'reference cycles from DTC on'}")
    gain_log = folder / "lms_gain.txt"
    vvp = compile_logic(folder, preset, True, "logic", lms_delay=lms_delay, gain_log=gain_log)
    t_stop = t_start + T_SETTLE + T_WINDOW
    edges, _ = reference_edges(fb_c, t_stop)
    # The steady reference's edges take the seeded jitter (REF_JITTER_S).
    jitter_s = REF_JITTER_S[corner]
    if os.environ.get("RAFIN_LOOP_REF_JITTER"):
        jitter_s = float(os.environ["RAFIN_LOOP_REF_JITTER"])
    steady = edges > t_start - 1e-12
    ref_jitter = (np.random.default_rng(REF_JITTER_SEED).normal(0.0, jitter_s, int(steady.sum()))
                  if jitter_s > 0 else np.zeros(int(steady.sum())))
    edges = edges.copy()
    edges[steady] += ref_jitter
    print(f"ref_jitter_ps = {jitter_s * 1e12:.3f}   # rms asked; drawn: {np.std(ref_jitter) * 1e12:.3f} rms over "
          f"{ref_jitter.size} edges, seed {REF_JITTER_SEED}")
    np.savetxt(folder / "loop_ref_jitter.csv", ref_jitter,
               header="the steady reference's edge jitter (s), one an edge from the first steady edge")
    t, w, s_c = simulate(folder, "loop", deck(header, netlist, vvp, vdd, preset, v_preset, folder / "loop.data", t_stop, state, edges))
    print(f"ngspice_s = {s_dtc + s_vco + s_op + s_a + s_b + s_o + s_c:.0f}   # every run of this bench")
    print(f"ngspice_closed_s = {s_c:.0f}")
    print(f"closed_points_per_ns = {len(t) / t[-1] / 1e9:.1f}   # time points that ngspice wrote")
    print(f"closed_s_per_ns = {s_c / (t[-1] * 1e9):.3f}")
    print(f"t_maxstep_ps = {T_MAXSTEP * 1e12:g}   # the transient's step bound (the host's speed: closed_s_per_ns at it)")

    ref = measure.crossings(t, w["ref"], 0.5 * vdd, "rise")
    fb = measure.crossings(t, w["fb"], 0.5 * vdd, "rise")
    lo = measure.crossings(t, w["lo_p"] - w["lo_n"], 0.0, "rise")
    # The window ends at the last point that ngspice wrote (t_stop within rounding).
    t1 = t[-1]
    if t1 < t_stop - 1e-12:
        die(f"the transient ended at {t1 * 1e9:.3f} ns, before {t_stop * 1e9:.3f} ns")
    t0 = t1 - T_WINDOW
    lo_w = measure.window(lo, t0, t1)
    f = measure.mean_frequency(lo_w)
    print(f"freq_error_ppm = {abs(measure.ppm_error(f, F_TARGET)):.3f}")
    print(f"f_lo_ghz = {f / 1e9:.6f}")
    qnc = measure.phase_error_max(ref, fb, t0, t1, max_gap=2e-9)
    print(f"phase_error_ps = {qnc * 1e12:.2f}")
    p = measure.mean_power(t, -w["i_vdd"], vdd, t0, t1)
    print(f"power_mw = {p * 1e3:.3f}")
    print(f"ref_spur_dbc = {measure.spur_dbc(lo_w, FREF):.1f}")

    # The LMS: the gain register at its first update and at the run's end,
    # against the optimum of this script's DTC run.
    t_log, gain, running, res_log = measure.read_gain_log(gain_log, with_res=True)
    if not running.any() or not running[-1]:
        die(f"the LMS did not run to the end (log {gain_log})")
    first = int(np.argmax(running))
    print(f"lms_start_us = {(t_log[first] - t_start) * 1e6:.3f}   # from the reference's steady start")
    print(f"dtc_gain_start = {gain[first]:.3f}")
    print(f"dtc_gain_end = {gain[-1]:.3f}")
    print(f"dtc_gain_start_err_pct = {100 * (gain[first] / gain_opt - 1):.2f}")
    print(f"dtc_gain_end_err_pct = {100 * (gain[-1] / gain_opt - 1):.2f}")
    # Settled: the first tick from which the gain stays within 2 % of the
    # optimum to the end.
    outside = np.abs(gain[first:] / gain_opt - 1) > 0.02
    print(f"lms_within_2pct = {int(not outside[-1])}")
    if not outside[-1]:
        k = np.nonzero(outside)[0]
        settled = first + (int(k[-1]) + 1 if k.size else 0)
        print(f"lms_settle_us = {(t_log[settled] - t_log[first]) * 1e6:.3f}")
    np.savetxt(folder / "loop_lms.csv", np.column_stack([t_log, gain]),
               header="divider tick time (s), LMS gain (codes per VCO period)", delimiter=",")

    # The settling of the phase error, for the datasheet and the plot.
    ref = ref[ref > t_start - 1e-10]
    errors = measure.edge_errors(ref, fb, max_gap=0.5 / FREF)
    print(f"phase_error_start_ps = {errors[0] * 1e12:.1f}")
    print(f"settle_us = {(measure.settling_time(ref, errors, 20e-12) - t_start) * 1e6:.3f}")
    mask = (t >= t0) & (t <= t1)
    if LOGIC == "core":
        # The logic's lock detector: set, and held over the whole last 1 us.
        print(f"lock_flag = {int(np.all(w['lock'][mask] > 0.5 * vdd))}")
        rises = measure.crossings(t, w["lock"], 0.5 * vdd, "rise")
        if rises.size:
            print(f"lock_set_us = {(rises[0] - t_start) * 1e6:.3f}   # from the reference's steady start")
    vc = w["vctrl"][mask]
    print(f"vctrl_mean_v = {vc.mean():.4f}")
    print(f"vctrl_ripple_mv = {(vc.max() - vc.min()) * 1e3:.3f}")
    np.savetxt(folder / "loop_edges.csv", np.column_stack([ref, errors]),
               header="reference edge time (s), feedback - reference (s)", delimiter=",")
    step = max(1, len(t) // 4000)
    np.savetxt(folder / "loop_vctrl.csv", np.column_stack([t[::step], w["vctrl"][::step]]),
               header="time (s), vctrl (V)", delimiter=",")
    if not (VCTRL_WINDOW[0] <= vc.min() and vc.max() <= VCTRL_WINDOW[1]):
        die(f"the control voltage left the pump's window {VCTRL_WINDOW}: {vc.min():.3f}..{vc.max():.3f} V")

    # Diagnostic: the gain that the loop itself says cancels the quantization
    # error, from the window's edge errors regressed on the residue that set
    # each edge's code (the gain log's residue at the first tick after the
    # edge), against this script's optimum from the DTC run.
    # (edges with a tick after them: the run may end between the last edge
    # and its tick)
    inside = (ref >= t0) & (ref <= t1) & (ref + errors < t_log[-1])
    r_edges = measure.edge_residues(ref[inside] + errors[inside], t_log, res_log)
    in_log = (t_log >= t0) & (t_log <= t1)
    k_loop, slope, r2 = measure.loop_gain_opt(errors[inside], r_edges, float(gain[in_log].mean()), T_VCO)
    print(f"dtc_gain_window_mean = {gain[in_log].mean():.3f}")
    print(f"dtc_gain_window_span = {gain[in_log].max() - gain[in_log].min():.3f}   # codes, max - min over the window")
    print(f"dtc_gain_loop_opt = {k_loop:.3f}")
    print(f"dtc_gain_loop_opt_err_pct = {100 * (k_loop / gain_opt - 1):.2f}   # against dtc_gain_opt")
    print(f"loop_residue_slope_ps = {slope * 1e12:.3f}   # edge error per unit of residue, r2 {r2:.3f}")
    # The LMS judged against the loop's own optimum (the gain that cancels
    # the quantization error that this loop sees, divider and flop included).
    print(f"dtc_gain_end_vs_loop_opt_pct = {100 * (gain[-1] / k_loop - 1):.2f}")
    print(f"lms_within_2pct_loop_opt = {int(abs(gain[-1] / k_loop - 1) <= 0.02)}")

    # The model against the transistors on the settling of the starting
    # phase error (step_match).
    ref_all = measure.crossings(t, w["ref"], 0.5 * vdd, "rise")
    pre = pre_start_errors(ref_all, fb, t_start)
    step_match(folder, folder, header, netlist, vdd, preset["icp"], kvco, freq_error,
               round(preset["gain"] * 65536), lms_delay if LOGIC == "cosim" else None, pre,
               ref_jitter=ref_jitter)


def pre_start_errors(ref_all, fb, t_start):
    """The edge errors (s) of the reference edges before the steady start
    (where the reference follows the open-loop run's feedback edges): their
    charges are in the filter at the start."""
    pre = np.asarray(ref_all, dtype=float)
    pre = pre[pre < t_start - 1e-10]
    if pre.size == 0:
        return np.zeros(0)
    return measure.edge_errors(pre, fb, max_gap=0.5 / FREF)


def dtc_run_delays(folder, vdd):
    """The delay (s) of every code 0..255 from this script's DTC run
    (dtc.data in `folder`, read as dtc_gain reads it), linear between the
    codes measured (DTC_CODES, every 8th)."""
    _, codes, t_first = dtc_deck("", "", vdd, folder / "dtc.data")
    t, (vin, vout) = read_wrdata(folder / "dtc.data", 2, min_points=500)
    t_in = measure.crossings(t, vin, 0.5 * vdd, "rise")
    t_out = measure.crossings(t, vout, 0.5 * vdd, "rise")
    delays = []
    for j in range(2, len(codes)):
        lo, hi = t_first + j * DTC_PER - 0.3e-9, t_first + j * DTC_PER + DTC_HIGH
        ti, to = t_in[(t_in > lo) & (t_in < hi)], t_out[(t_out > lo) & (t_out < hi)]
        if ti.size != 1 or to.size != 1:
            raise ValueError(f"dtc run: code {codes[j]}: {ti.size} input and {to.size} output edges in its period")
        delays.append(to[0] - ti[0])
    return np.interp(np.arange(256), DTC_CODES, delays)


def accum_lag(res):
    """The ticks by which the gain log's accumulator starts late: rafin_accum's
    residue read at tick i is acc(i - lag) = (i - lag) FRAC mod 2^20, 0 up to
    tick lag (lag = 1 in rafin_cosim, whose accumulator runs from the reset's
    release; 3 in rafin_core, whose reset synchroniser holds it two ticks
    more). Raises ValueError when the residues are not that sequence for any
    lag >= 1, or never leave 0."""
    res = np.asarray(res, dtype=np.int64)
    nonzero = np.nonzero(res)[0]
    if nonzero.size == 0:
        raise ValueError("the gain log's residues never leave 0: not rafin_accum's sequence")
    lag = int(nonzero[0]) - 1
    expect = np.maximum(np.arange(res.size) - lag, 0) * FRAC_WORD % 2 ** 20
    if lag < 1 or not np.array_equal(res, expect):
        raise ValueError("the gain log's residues are not rafin_accum's sequence")
    return lag


def step_match(folder, rundir, header, netlist, vdd, icp, kvco, freq_error, gain_q16, lms_delay, pre_errors,
               ref_jitter=None):
    """step_error_pct: the phase-domain model (rafin.model.loop_step_dtc)
    against the transistor loop of `folder` (loop_edges.csv, lms_gain.txt,
    dtc.data) from the same start, and prints the figures.

    The model's parameters: the PFD-and-pump gain at the preset pump code
    `icp` and the filter as built (each kit device alone, the wire
    capacitors, the VCO's input capacitance), measured at this corner by the
    model bench's own functions (benches/model_tb.py: cp_gain, vco_cin,
    measure_filter; their ngspice runs in `rundir`); Kvco (Hz/V) and the
    open-loop frequency error (relative, positive fast) from this script's
    open-loop runs; the DTC's delays from its DTC run (dtc_run_delays); the
    DTC gain's preset (gain_q16, Q8.16) and the LMS as rafin_cosim runs it
    (rafin.model.LmsRtl: LMS_SHIFT for LMS_GEAR updates, then
    LMS_SHIFT_FINE, the first-difference regressor, from tick lms_delay); the
    residues and the tick of each edge from the gain log (the same
    accumulator; the log's residues are checked against rafin_accum's
    sequence). The start: the filter holds the charges of the edges before
    the steady start (pre_errors), and the first steady edge's error is the
    transistors' (the open-loop runs' feedback, loaded by the reference's
    inputs through the 1 ohm tie, comes some 10-20 ps later than the closed
    run's, so that edge is not PHASE0 late).

    The comparison: the edge errors carry the DTC's residual pattern (the
    gain 10 % off: up to 28-30 ps from edge to edge), which the model has
    only as far as its LMS takes the transistors' path, so both sequences
    are averaged over STEP_PERIOD edges (the residue's period: the pattern
    goes, its mean, which the LMS moves, stays) and compared over the first
    STEP_SPAN after the steady start (the bench's settling span: the
    starting error decays to a few ps and the LMS leaves its acquisition
    gear, LMS_GEAR updates from lms_delay, within it; after it the edge
    errors are the window's figures). step_error_pct is the largest
    difference of those means over the first edge's error.

    Diagnostics (comment lines): the same comparison with the model's DTC
    driven by the transistors' logged gain in place of its own LMS (what is
    left is the loop's own response), and without the averaging."""
    try:
        edges = np.loadtxt(folder / "loop_edges.csv", delimiter=",", ndmin=2)
        raw = np.loadtxt(folder / "lms_gain.txt", dtype=np.int64, ndmin=2)
    except OSError as error:
        raise ValueError(f"step_match: {error}") from error
    if edges.ndim != 2 or edges.shape[1] != 2 or edges.shape[0] < 2 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{folder / 'loop_edges.csv'}: not two finite columns of edges")
    ref, errors = edges[:, 0], edges[:, 1]
    t_log, gain, running, _ = measure.read_gain_log(folder / "lms_gain.txt", with_res=True)
    res, gain_log = raw[:, 3], raw[:, 1]
    accum_lag(res)
    if int(gain_log[0]) != int(gain_q16):
        raise ValueError(f"the gain log starts at {gain_log[0]}, not at the preset {gain_q16}")
    if not running.any() or not np.all(running[int(np.argmax(running)):]):
        raise ValueError("the gain log's LMS does not run from one tick to the end")
    lms_start = int(np.argmax(running))
    if lms_delay is not None and lms_start != lms_delay:
        raise ValueError(f"the gain log's LMS starts at tick {lms_start}, not at lms_delay {lms_delay}")
    tick = np.searchsorted(t_log, ref + errors, side="right")
    tick0 = int(tick[0])
    n_edges = int(np.sum(tick < res.size))
    if not np.array_equal(tick[:n_edges], tick0 + np.arange(n_edges)):
        raise ValueError("the edges are not one a divider tick")
    n_span = int(np.sum(ref[:n_edges] - ref[0] < STEP_SPAN - 1e-12))

    start = time.monotonic()
    ng0 = model_tb.NG_SECONDS[0]
    ieff = model_tb.cp_gain(header, netlist, rundir, icp, vdd)["ieff"]
    c_vco = model_tb.vco_cin(header, netlist, rundir, vco_tb_tune.has_tspc(Path(netlist)))
    flt = model_tb.measure_filter(header, netlist, rundir, c_vco)
    ng_s = model_tb.NG_SECONDS[0] - ng0
    wall = time.monotonic() - start
    p = model.LoopParams(fref=FREF, n=N, ieff=ieff, kvco=kvco, r1=flt["r1"], c1=flt["c1"], c2=flt["c2"],
                         r3=flt["r3"], c3=flt["c3"])
    figs = model.loop_figures(p)
    delays = dtc_run_delays(folder, vdd)

    # the reference's edge jitter of the run (None: a noiseless run), one
    # value an edge from the first steady edge
    jit = None
    if ref_jitter is not None:
        jit = np.asarray(ref_jitter, dtype=float)
        if jit.ndim != 1 or jit.size < n_edges or not np.all(np.isfinite(jit)):
            raise ValueError(f"step_match: {jit.size} reference jitter values for {n_edges} edges")
        jit = jit[:n_edges]

    def run(x0, lms=True, freq=freq_error):
        if lms:
            rtl = model.LmsRtl(int(gain_q16), LMS_SHIFT, LMS_SHIFT_FINE, LMS_GEAR)
            return model.loop_step_dtc(p, delays, res, tick0, n_edges, x0, T_VCO, lms=rtl, lms_delay=lms_start,
                                       freq_error=freq, pre_eps=pre_errors, ref_jitter_s=jit)
        return model.loop_step_dtc(p, delays, res, tick0, n_edges, x0, T_VCO, gain_ticks=gain_log,
                                   freq_error=freq, pre_eps=pre_errors, ref_jitter_s=jit)

    # x0: the first edge's error less the model's DTC error there (the code
    # of edge 0 is set by the preset gain in both)
    rtl0 = model.LmsRtl(int(gain_q16), LMS_SHIFT, LMS_SHIFT_FINE, LMS_GEAR)
    e_dtc0 = model.loop_step_dtc(p, delays, res, tick0, 1, 0.0, T_VCO, lms=rtl0, lms_delay=lms_start,
                                 ref_jitter_s=None if jit is None else jit[:1])[0][0]
    x0 = errors[0] - e_dtc0
    eps, g_model = run(x0)
    pct, k = model.step_match_pct(errors, eps, errors[0], STEP_PERIOD, n_span)
    eps_log, _ = run(x0, lms=False)
    pct_log, k_log = model.step_match_pct(errors, eps_log, errors[0], STEP_PERIOD, n_span)
    pct_raw, _ = model.step_match_pct(errors, eps, errors[0], 1, n_span)
    i_end = tick0 + n_span - 1
    print(f"# step_match: model loop at the corner: Ieff {ieff * 1e6:.1f} uA (pump code {icp}), Kvco "
          f"{kvco / 1e6:.2f} MHz/V, R1 {flt['r1'] / 1e3:.3f} kohm, C1 {flt['c1'] * 1e12:.3f} pF, C2 "
          f"{flt['c2'] * 1e12:.3f} pF, R3 {flt['r3'] / 1e3:.3f} kohm, C3 {flt['c3'] * 1e12:.3f} pF (VCO "
          f"{c_vco * 1e12:.3f} pF): fc {figs['fc_hz'] / 1e6:.3f} MHz, PM {figs['pm_deg']:.1f} deg, bw "
          f"{figs['bw_hz'] / 1e6:.3f} MHz")
    print(f"# step_match: start {errors[0] * 1e12:.2f} ps (the model's DTC error there "
          f"{e_dtc0 * 1e12:.2f} ps), {len(pre_errors)} edges before it "
          f"({' '.join(f'{e * 1e12:.1f}' for e in pre_errors)} ps), open-loop error {freq_error * 1e6:.1f} ppm; "
          f"span {n_span} edges, means of {STEP_PERIOD}")
    print(f"# step_match: gain at the span's end: model {g_model[n_span - 1] / 65536:.2f}, transistors "
          f"{gain_log[i_end] / 65536:.2f} codes")
    print("# step_match: means (ps), transistors / model / model on the logged gain: " + " ".join(
        f"{a * 1e12:.1f}/{b * 1e12:.1f}/{c * 1e12:.1f}" for a, b, c in zip(
            model.period_mean(errors[:n_span], STEP_PERIOD), model.period_mean(eps[:n_span], STEP_PERIOD),
            model.period_mean(eps_log[:n_span], STEP_PERIOD))))
    print(f"# step_match: with the transistors' logged gain in the model's DTC: {pct_log:.1f} % "
          f"(means from edge {k_log}); edge by edge, not averaged: {pct_raw:.1f} %")
    print(f"step_error_pct = {pct:.1f}   # means of {STEP_PERIOD} edges from edge {k} "
          f"({(ref[k] - ref[0]) * 1e6:.3f} us), model against transistors")
    print(f"ngspice_step_model_s = {ng_s:.1f}   # the model's block runs (pump code {icp}, filter, VCO input)"
          f", {wall:.1f} s in all")
    return {"step_error_pct": pct, "step_error_log_pct": pct_log, "step_error_raw_pct": pct_raw,
            "ngspice_s": ng_s}


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        die(f"a figure could not be measured: {error}")

#!/usr/bin/env python3
"""dtc bench (dtc_tb_inl): the delay of rafin_dtc's codes, its range and INL.

A short gain run first reads the LSB about the mid code C0 = 128 at range
code r = 0 and applies the logic's range rule to it (rafin.dtc_range; see
R_GAIN below); the range code r0..r3 is then held at the code picked, and
one transient steps the code through the codes that the rows judge (see
RUN_CODES below: on a mismatch sample code 0, then the codes about the mid
code C0 = 128 that a little more than one VCO period spans, for the INL (the
logic centres its code there: rafin_accum, C0 + floor(K (r - 1/2))); at a
corner 0, the span about C0 every INL_STRIDE-th code for the figures at
the pick, then 254 and 255 for the range; every code 0..255 when asked),
one code per bench period of 4 ns, after two warm-up periods at code 0. In each period the DTC input
rises once (the timed edge) and falls 1.5 ns later (the divider output's
shortest high time), which leaves 2.5 ns for the chain to settle before the
next rising edge: less than the loop's 8 ns period leaves, so a code that
settles here settles there. The code changes as the logic changes it in
the loop: just after the falling edge of the DTC input (the logic acts on
that edge; d_cosim answers 11 ps after it), here 30 ps after the falling
edge of the source, with 20 ps edges (the loop's output bridge) through
500 ohm (a logic gate's output resistance). So the code moves while the
falling edge is still in the line, as it does in the loop.

Driver: a pulse source (40 ps edges) through 50 ohm into two CMOS inverters
sized like the divider's output stage (rafin_mmd's output inverter,
W n/p 1u/2u, L 0.13u, twice), with 1 fF and 3 fF of wire.
Load: rafin_saff (d = out; its trim at code 32, the 11 trim nets high,
each through 500 ohm) and rafin_pfd (fb = out), both clocked by one
reference source through 50 ohm with 40 ps edges, whose rising edge is put
on the output edge of each code as in the locked loop: a short first run
(codes 0, 32, ..., 224, 255, clock far from the edge) measures the delay,
and the main run places each code's reference edge REF_LAG (10 ps) after
the delay interpolated from it (the interpolation is within a few ps of the
real edge, so the reference comes 5-15 ps after it, like the loop's residual
edge error). Why the lag: with the edge on the prediction, some codes of
some mismatch samples met the reference within femtoseconds, the arbiter
flop regenerated from a tie, and ngspice stopped with "timestep too small"
(samples 5 and 6 at tt; see the failure note dtc-bench-flop-tie, and
LOAD_AFTER below for the stops that the lag left). The PFD's outputs carry 20 fF each (the pump's switches);
out carries 5 fF of wire. The DTC has its own supply source, so its power
is its own; driver and loads have another.

The delay of code k is the time from the DTC input's rising vdd/2 crossing
to the output's rising vdd/2 crossing, both linearly interpolated between
time points (rafin.measure.crossings). The time step is held at about
5.6 ps in a window around each timed edge, from just before the input edge to
just after the code's output edge and on through the loads' answer to the
reference edge (LOAD_AFTER), and left to the error control elsewhere (see
MAX_STEP below); a run whose output edge falls outside its window fails.
Printed, each figure for the codes that the run measured:
  ngspice_s    wall-clock seconds of the three ngspice runs
  ngspice_iterations, ngspice_points  their Newton iterations and accepted
               time points (from `rusage`): the run's cost on any machine
  codes_measured  how many codes the main run measured
  gain_lsb_ps  the gain run's LSB at r = R_GAIN (slope over GAIN_CODES)
  gain_codes   282 ps over it: the gain K, codes a VCO period, at R_GAIN
  range_code   the range code that the logic's rule picks from it; every
               figure below is read at that range
  codes_per_period  282 ps over the LSB about C0 at the pick (pick_lsb_ps
               at a corner, lsb_ps on a sample)
  delay0_ps    delay of code 0
  range_ps     delay(255) - delay(0) at r = 0 (the gain run), the most
               range: the dtc_range row
  range_pick_ps  delay(255) - delay(0) at the pick: a corner's run, and
               every code
  pick_lsb_ps, pick_inl_ps, pick_codes_282  a corner's run: the LSB, the
               nominal INL and the codes of the span about C0, read over
               the codes measured in it (rafin.measure.inl_centred_sampled)
  codes_first, codes_last  the run's span codes codes_first..codes_last
               about C0 (a sample's run; every code: 0..255), and over them:
  inl_ps       max |residual| about the least-squares line over the codes
               that span 282 ps about C0 (from the last code at or below
               delay(C0) - 141 ps to the first code past 282 ps above it:
               the codes that one VCO period at 3.55 GHz uses with the code
               centred on C0; rafin.measure.inl_centred)
  inl_first, inl_last  that span's first and last code
  lsb_ps       slope of that line
  codes_282    how many codes that span holds
  dnl_ps       max |step - lsb| over that span
  min_step_ps  smallest step between adjacent codes of codes_first..codes_last
  monotonic    1 when each of those steps is positive
  power_uw     the DTC's mean supply power over the periods of codes
               codes_first..codes_last, as energy per period times the 125
               MHz reference rate (the energy of a period rises with the
               code)
  inl_all_ps   max |residual| about the least-squares line over all 256
               codes: every code only
Exits non-zero if ngspice fails, if any code's delay or the INL cannot be
measured, or if a sample's codes do not reach the 282 ps span about C0.

Environment (set by signoff): SIGNOFF_HEADER (models, temperature, vdd),
SIGNOFF_NETLIST (the cells), SIGNOFF_DIR (run folder), SIGNOFF_VDD,
SIGNOFF_CORNER, SIGNOFF_SEED (mismatch samples; the header then holds the
mismatch sections, and the run measures the INL's codes). SIGNOFF_DTC_EVERY
= 1 (signoff sim ... dtc --at dtc_every=1; no row asks it) measures every
code 0..255 at a corner or a sample, as this bench did before RUN_CODES:
the datasheet's figures over all codes, 5 to 8 minutes a run.
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import measure, sign  # noqa: E402
from rafin.dtc_range import range_pick  # noqa: E402  (the logic's range rule)
from rafin.model import DTC_MID  # noqa: E402  (rafin_accum's mid code C0)
from rafin.bench import cells_for_run, env, fail, read_wrdata, run_ngspice  # noqa: E402

N_CODES = 256
RANGE_BITS = 4  # the range code r0..r3
N_WARM = 2  # warm-up periods at code 0 before the first measured edge
T_PER = 4.0e-9  # bench period, one code each
T_FIRST = 0.5e-9  # first timed input edge (source's 50 % point)
T_HIGH = 1.5e-9  # input high time (the divider's shortest)
T_CODE = T_HIGH + 30e-12  # code change after the timed edge: just after the fall
T_CLK_FAR = 2.4e-9  # first run: the reference edge far from every output edge
T_REF_HIGH = 2.0e-9  # reference high time (half the bench period)
T_EDGE_IN = 40e-12  # input and reference source edges
REF_LAG = 10e-12  # the main run's reference edge after the predicted output edge
T_EDGE_CODE = 20e-12  # code edges (the loop's output bridge)
SPAN = 282e-12  # one VCO period at 3.55 GHz
F_REF = 125e6
PRE_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
# The codes of the main run (RUN_CODES). The rows read the INL over the codes
# that span 282 ps on every mismatch sample at tt (dtc_inl, dtc_inl_3sigma)
# and the range from code 0 to 255 at the five corners (dtc_range); nothing
# judges a corner's INL or a sample's range. So a sample's run measures
# codes 0..last, last the first code whose delay, interpolated from the
# first run's nine codes, exceeds delay(0) + SPAN x (1 + SPAN_MARGIN): one
# VCO period at 3.55 GHz plus 10 % (28 ps; the interpolation came within
# 2.3 ps of the measured delays over the span on the runs of the failure
# note on the run time, and the INL's span ends at the first code past
# 282 ps, so it lies inside with 8 to 20 codes to spare). A corner's run
# measures RANGE_CODES: 0, then 254 and 255, so that 255 follows 254 as when
# the bench stepped through every code (254, right after the jump from 0,
# read up to 0.073 ps (ss) off its delay after 253; 255 after it within
# 0.006 ps of its delay after 254). Measuring all 256 codes took 284-448 s
# of ngspice a run on a loaded machine, against 5 minutes (see the failure
# note on the dtc bench's run time); the figures that the rows read are
# unchanged: a sample's delays are those of every code's run to the last
# printed digit over its codes, a corner's range within 0.006 ps.
SPAN_MARGIN = 0.10
LEAD_IN = 1
RANGE_CODES = [0, 254, 255]
# The range code r0..r3 (rafin.dtc_range: 1/LSB grows as RANGE_C + r). Every
# run first measures the gain at R_GAIN = 0 (the weakest drive, the longest
# LSB: the range the DTC starts from) in a short run of GAIN_CODES (the
# reference far from the edges, as in the first run): the least-squares
# slope over the codes C0 - 64 .. C0 + 32 is the LSB about C0, 282 ps over
# it the gain K in codes a VCO period, and the logic's rule
# (rafin.dtc_range.range_pick) turns K into the range code r it would set.
# Everything else is measured at that r: a sample's span (its INL), and at
# a corner the range at the pick (range_pick_ps) and the span's codes at a
# stride of INL_STRIDE, with the last code before each carry into bit 5 and
# up (31, 63, ... 223) among them, for the LSB, the codes a period and the
# nominal INL at the range picked (no row reads these;
# rafin.measure.inl_centred_sampled). The range row (range_ps) is read at r
# = 0, the most range, from the gain run's codes 254 and 255: on the drawn
# block's extraction code 255 at r = 0 ends 1.21 ns after the DTC's input
# edge at ss (928 ps of range after 285 ps at code 0), inside the input's
# 1.5 ns high time (the divider's shortest); on the schematic of the first
# range sizes it came some 1.52 ns after the source's edge, after the fall,
# and a run whose edge misses its period fails. The gain's fit stops at C0
# + 32 (code 160).
R_GAIN = 0
GAIN_CODES = [0, DTC_MID - 64, DTC_MID - 32, DTC_MID, DTC_MID + 32]
# The gain run goes on to codes 254 and 255 (255 after 254, as in
# RANGE_CODES): the range at R_GAIN = 0, the setting with the weakest drive
# and so the most range, which the dtc_range row judges (range_ps).
GAIN_RANGE_CODES = [254, 255]
INL_STRIDE = 4
# Time steps. Inside a window around each timed edge, from WIN_BEFORE
# before the source's rising 50 % point to WIN_AFTER after the code's
# predicted output edge or LOAD_AFTER after the reference's 50 % point,
# whichever is later (in the first run, to the input's fall: the delays
# are not known yet; and a window around its far reference edge), the
# step is held at about 5.6 ps: PACE_PHASES
# isolated 1 pF capacitors are driven by PACE_HZ sines, their phases
# pi/PACE_PHASES apart, gated by that window (nodes of their own, connected to nothing of
# the circuit), and the trapezoidal rule's own error control keeps about 8
# steps a sine period there. Eight phases keep the largest error estimate
# among them within 2 % over the sine's phase (cos(pi/16)), so the step is
# even and few steps are rejected; a sine and a cosine alone (within 29 %)
# had one step rejected for five accepted and scattered the steps between
# adjacent codes by 0.012 ps rms (0.022 ps at most) in the check below.
# Outside the windows (the falling edge, the code change, the settling and
# the flat rest of each period) only the error control and MAX_STEP bound
# the step. A uniform 5 ps bound everywhere (this bench before the windows)
# took 830 steps a period and 758 s of ngspice at tt (2026-12-19 13:41 UTC).
# The loaded node's slow ramp feeds a threshold that moves ~1 ps per mV, so
# the whole ramp stays inside the window.
# Numerics check, this bench's deck on 23 codes (0 to 255, reference
# placed from a tt run's first run), schematic, tt, 2026-12-19 14:20-14:45
# UTC, against a uniform 1 ps bound: the uniform 5 ps bound read every
# delay within +0.07 / -0.06 ps (a smooth tilt, steps between adjacent
# codes within 0.002 ps); these windows within +0.06 / -0.06 ps, steps
# within 0.007 ps of it, and within 0.018 ps of the 5 ps bound's delays
# (steps within 0.006 ps), with 2.8 times fewer Newton iterations.
# MAX_STEP 160 ps read the same there with 3 % fewer iterations; it stays
# at 80 ps, as a 160 ps bound stopped the second design pass's bench at ss
# with "timestep too small" at the DTC's supply node.
MAX_STEP = 80e-12
PACE_HZ = 22e9
PACE_PHASES = 8
WIN_BEFORE = 40e-12
WIN_AFTER = 30e-12
# The window also holds the loads' answer to the reference edge: the
# arbiter flop's edge catchers (xsaff.ub from out, xsaff.ua from the
# reference) cross vdd/2 57-63 ps after their inputs and are near vdd
# ~110 ps after the reference; with the reference 10-11 ps behind out
# (tt), ub leads ua by 6-8 ps, and the flop's mutual-exclusion latch
# resolves from that lead. A window that ended WIN_AFTER after the
# predicted edge, 20 ps after the reference's 50 % point where its ramp
# ends (two breakpoints at one time), left the catchers to a step that
# restarted at 0.02 ps and doubled to 20-24 ps just as they rose;
# mismatch samples 2, 8, 10 and 15 stopped there with "timestep too
# small" 60-75 ps after the reference's 50 % point (see the failure note
# dtc-bench-sample-stop). So the window runs on to LOAD_AFTER after the
# reference's 50 % point: about 5 % more Newton iterations a run.
LOAD_AFTER = 120e-12
# Every measured output edge must lie inside its window with this much of
# the window left (two paced steps), else the run fails: the window is
# placed on the predicted edge, off by the first run's interpolation.
WIN_MARGIN = 10e-12


def fmt(x):
    return f"{x:.6e}"


def edge_time(j):
    """The source's rising 50 % point of period j."""
    return T_FIRST + j * T_PER


def power_window(n_codes, t_end, skip=0):
    """The window (t0, t1) over the periods of n_codes measured codes after
    the first `skip` of them, from 0.3 ns before the first of them (as the
    run's own stop time is set); t1 is held to the record's end t_end where
    it lies past it by rounding alone (under 1 fs: the run ends at that same
    instant, computed the other way round). Raises ValueError for a window
    that ends later than that."""
    t0 = edge_time(N_WARM + skip) - 0.3e-9
    t1 = t0 + n_codes * T_PER
    if t1 > t_end:
        if t1 - t_end > 1e-15:
            raise ValueError(f"power window: {n_codes} codes end at {t1:.6e} s, after the run ({t_end:.6e} s)")
        t1 = t_end
    return t0, t1


def code_pwl(codes, bit, vdd):
    """PWL of code bit `bit`: period j uses codes[j]; it is set just after
    the falling edge of period j-1 (and codes[0] from the start)."""
    level = (codes[0] >> bit) & 1
    pts = [(0.0, level * vdd)]
    for j in range(1, len(codes)):
        new = (codes[j] >> bit) & 1
        if new != level:
            t0 = edge_time(j - 1) + T_CODE
            pts.append((t0, level * vdd))
            pts.append((t0 + T_EDGE_CODE, new * vdd))
            level = new
    return " ".join(f"{fmt(t)} {v:.4f}" for t, v in pts)


def pulse_pwl(centres, high, vdd):
    """PWL of a clock with rising 50 % points at `centres`, each high for
    `high`, with T_EDGE_IN edges."""
    e = T_EDGE_IN
    pts = [(0.0, 0.0)]
    for c in centres:
        pts += [(c - e / 2, 0.0), (c + e / 2, vdd), (c + high - e / 2, vdd), (c + high + e / 2, 0.0)]
    return " ".join(f"{fmt(t)} {v:.4f}" for t, v in pts)


def window_pwl(windows):
    """PWL of a 0 / 1 gate that is 1 inside each (start, end) window, with
    10 ps ramps; the windows must be in order and apart."""
    pts = [(0.0, 0.0)]
    for a, b in windows:
        if a <= pts[-1][0] + 10e-12 or b <= a + 20e-12:
            fail(f"step windows out of order or too short near {a:.4e} s")
        pts += [(a, 0.0), (a + 10e-12, 1.0), (b - 10e-12, 1.0), (b, 0.0)]
    return " ".join(f"{fmt(t)} {v:g}" for t, v in pts)


def deck(header, netlist, vdd, codes, ref_centres, datafile, windows, rng=0):
    """The bench's deck: codes[j] in period j, reference edges at
    ref_centres, the step paced in `windows`, the range code `rng` (0..15)
    held on r0..r3."""
    if isinstance(rng, bool) or int(rng) != rng or not 0 <= rng < 1 << RANGE_BITS:
        fail(f"range code {rng!r} is not in 0..{(1 << RANGE_BITS) - 1}")
    n_per = len(codes)
    tstop = edge_time(n_per) - 0.3e-9
    lines = [
        "* dtc_tb_inl: delay of every code of rafin_dtc, with its real driver and load",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies: one for the DTC alone (its power), one for driver and loads;",
        "* each through 1 ohm of supply wiring (an ideal source straight on the",
        "* loads' supply stopped the run with 'timestep too small' on its branch",
        "* when the PFD's reset and the flop fired together; 1 ohm drops < 1 mV)",
        "Vdtc vdtcs 0 {vdd}",
        "Rdtc vdtcs vdtc 1",
        "Vsup vsups 0 {vdd}",
        "Rsup vsups vsup 1",
        "",
        "* timed input: pulse source through 50 ohm, then the divider's output stage",
        f"Vin src 0 PULSE(0 {vdd:.4f} {fmt(T_FIRST - T_EDGE_IN / 2)} {fmt(T_EDGE_IN)} "
        f"{fmt(T_EDGE_IN)} {fmt(T_HIGH - T_EDGE_IN)} {fmt(T_PER)})",
        "Rin src inp 50",
        "* two inverters of rafin_mmd's output stage, W n/p 1u/2u (junctions: one",
        "* finger, as=ad=w*0.34u, ps=pd=2*(w+0.34u))",
        "XD1n inb inp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "XD1p inb inp vsup vsup sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "XD2n div inb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "XD2p div inb vsup vsup sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "Cwinb inb 0 1f",
        "Cwdiv div 0 3f",
        "",
        "XDUT div out d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 vdtc 0 rafin_dtc",
        "",
        "* loads: the sense-amplifier flop and the PFD, clocked by the reference",
        "* (through 50 ohm) at the output edge as in the loop; 5 fF of wire on out",
        f"Vref rsrc 0 PWL({pulse_pwl(ref_centres, T_REF_HIGH, vdd)})",
        "Rref rsrc ref 50",
        f"XSAFF ref out {' '.join(sign.TRIM_NETS)} q qb vsup 0 rafin_saff",
        "* the flop's trim at code 32 (its 11 decoded nets all high), each net",
        "* through 500 ohm (a logic gate's output)",
        *[f"Vt_{n} {n}s 0 {vdd * level:.4f}" for n, level in sign.trim_nets(32).items()],
        *[f"Rt_{n} {n}s {n} 500" for n in sign.TRIM_NETS],
        "Cq q 0 5f",
        "Cqb qb 0 5f",
        "XPFD ref out up upb dn dnb vsup 0 rafin_pfd",
        "Cup up 0 20f",
        "Cupb upb 0 20f",
        "Cdn dn 0 20f",
        "Cdnb dnb 0 20f",
        "Cwout out 0 5f",
        "",
        "* code lines: PWL with 20 ps edges through 500 ohm",
    ]
    for b in range(8):
        lines.append(f"Vd{b} dsrc{b} 0 PWL({code_pwl(codes, b, vdd)})")
        lines.append(f"Rd{b} dsrc{b} d{b} 500")
    lines.append(f"* range code r = {rng}: static levels through 500 ohm, as the code lines")
    for b in range(RANGE_BITS):
        lines.append(f"Vr{b} rngsrc{b} 0 {((rng >> b) & 1) * vdd:.4f}")
        lines.append(f"Rr{b} rngsrc{b} r{b} 500")
    lines += [
        "",
        "* step pacing (numerics only, connected to nothing): sines of",
        f"* {PACE_PHASES} phases gated to the window of each timed edge hold",
        "* the step at about 5.6 ps there",
        f"Vwin win 0 PWL({window_pwl(windows)})",
    ]
    for k in range(PACE_PHASES):
        lines.append(f"Bpace{k} pace{k} 0 V=v(win)*sin({2 * np.pi * PACE_HZ:.6e}*time"
                     f"+{np.pi * k / PACE_PHASES:.6f})")
        lines.append(f"Cpace{k} pace{k} 0 1p")
    lines += [
        "",
        "* trapezoidal integration, as every deck of the project; rshunt (1 Tohm",
        "* from every node to ground) gives the arbiter flop's held nodes a DC",
        "* path: without it the operating point failed at ss_cold (gmin and",
        "* source stepping); 1 pA at most against the DTC's microamperes",
        ".options method=trap rshunt=1e12",
        f".tran 1p {fmt(tstop)} 0 {fmt(MAX_STEP)}",
        ".control",
        "run",
        "rusage all",
        f"wrdata {datafile} v(div) v(out) i(Vdtc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_cost(log_text):
    """Newton iterations and accepted time points of a transient, from the
    `rusage all` lines of its ngspice log; a log without them fails."""
    it = re.search(r"^Transient iterations = (\d+)", log_text, re.M)
    pts = re.search(r"^Accepted timepoints = (\d+)", log_text, re.M)
    if not it or not pts:
        fail("the ngspice log holds no transient iteration count (rusage)")
    return int(it.group(1)), int(pts.group(1))


def simulate(rundir, name, text):
    """Runs one deck through rafin.bench; returns (its ngspice seconds,
    Newton iterations, accepted time points) and time, v(div), v(out),
    i(Vdtc) with repeated time points dropped."""
    deckfile = rundir / f"{name}.sp"
    datafile = rundir / f"{name}.data"
    datafile.unlink(missing_ok=True)
    seconds = run_ngspice(deckfile, text)
    cost = run_cost(deckfile.with_suffix(".log").read_text(errors="replace"))
    t, (vin, vout, idtc) = read_wrdata(datafile, 3)
    keep = np.concatenate(([True], np.diff(t) > 0))  # drop repeated time points
    return (seconds, *cost), t[keep], vin[keep], vout[keep], idtc[keep]


def delays_of(t, vin, vout, vdd, n_codes, first):
    """Delay of each measured period first .. first+n_codes-1, and the time
    of each period's output edge."""
    half = vdd / 2
    t_in = measure.crossings(t, vin, half, "rise")
    t_out = measure.crossings(t, vout, half, "rise")
    d = np.empty(n_codes)
    t_edge = np.empty(n_codes)
    for i in range(n_codes):
        lo = edge_time(first + i) - 0.3e-9
        hi = edge_time(first + i) + T_HIGH
        ti = t_in[(t_in > lo) & (t_in < hi)]
        to = t_out[(t_out > lo) & (t_out < hi)]
        if ti.size != 1 or to.size != 1:
            fail(
                f"period {first + i}: {ti.size} input and {to.size} output "
                "rising edges in its window (want one each)"
            )
        d[i] = to[0] - ti[0]
        t_edge[i] = to[0]
    return d, t_edge


def pre_windows(n_per):
    """The first run's step windows: in each period, from WIN_BEFORE before
    the source's rising 50 % point to the input's fall (the delays are not
    known yet), and around the far reference edge, from WIN_BEFORE before
    its 50 % point to LOAD_AFTER after it (the loads' answer)."""
    win = []
    for j in range(n_per):
        win.append((edge_time(j) - WIN_BEFORE, edge_time(j) + T_HIGH))
        win.append((edge_time(j) + T_CLK_FAR - WIN_BEFORE, edge_time(j) + T_CLK_FAR + LOAD_AFTER))
    return win


def main_windows(edges, centres):
    """The main run's step windows, one a period j: from WIN_BEFORE before
    the source's rising 50 % point to WIN_AFTER after the predicted output
    edge edges[j] or LOAD_AFTER after the reference's 50 % point
    centres[j], whichever is later, and never past the input's fall."""
    return [(edge_time(j) - WIN_BEFORE,
             min(max(e + WIN_AFTER, c + LOAD_AFTER), edge_time(j) + T_HIGH))
            for j, (e, c) in enumerate(zip(edges, centres))]


def check_paced(t_edges, windows, margin=WIN_MARGIN):
    """Fails unless each output edge t_edges[i] lies inside windows[i] (the
    paced window of its period) with `margin` to spare before its end."""
    if len(t_edges) != len(windows):
        fail(f"{len(t_edges)} output edges for {len(windows)} step windows")
    for i, (te, (a, b)) in enumerate(zip(t_edges, windows)):
        if not a < te < b - margin:
            fail(f"output edge {i} at {te:.6e} s is not inside its step window "
                 f"({a:.6e} to {b:.6e} s, less {margin:.1e} s)")


def run_codes(pre_codes, pre_delays, kind):
    """The main run's codes (RUN_CODES above) from the first run's codes and
    delays (s): kind "span" (a sample), code 0, then first - LEAD_IN ..
    last about C0 = DTC_MID (first the last code whose interpolated delay is
    at or below delay(C0) - SPAN x (1 + SPAN_MARGIN) / 2, last the first
    past delay(C0) + SPAN x (1 + SPAN_MARGIN) / 2; 0 and 255 when none
    is); "range" (a corner), code 0, sampled_codes over that same span
    (without the lead-in; below code 254), then 254 and 255 (RANGE_CODES);
    "every", 0..255. A first run that
    does not run from code 0 to 255 with rising delays, or another kind,
    fails."""
    c = np.asarray(pre_codes, dtype=float)
    d = np.asarray(pre_delays, dtype=float)
    if c.size < 2 or d.shape != c.shape or not np.all(np.isfinite(d)) or not np.all(np.diff(c) > 0):
        fail("the first run gave no delays to pick the main run's codes from")
    if c[0] != 0 or c[-1] != N_CODES - 1 or not d[-1] > d[0]:
        fail("the first run's delays do not rise from code 0 to full scale")
    if kind == "every":
        return list(range(N_CODES))
    if kind not in ("span", "range"):
        fail(f"no such set of codes: {kind!r}")
    pred = np.interp(np.arange(N_CODES), c, d)
    half = SPAN * (1 + SPAN_MARGIN) / 2
    below = np.nonzero(pred <= pred[DTC_MID] - half)[0]
    first = int(below[-1]) if below.size else 0
    beyond = np.nonzero(pred > pred[DTC_MID] + half)[0]
    last = int(beyond[0]) if beyond.size else N_CODES - 1
    if kind == "range":
        return [0] + sampled_codes(max(first, 1), min(last, RANGE_CODES[1] - 1)) + RANGE_CODES[1:]
    lead = max(first - LEAD_IN, 1)
    return [0] + list(range(lead, last + 1))


def sampled_codes(first, last):
    """The codes first..last that a corner's run measures for its nominal
    INL: both ends, every INL_STRIDE-th code, and the last code before each
    carry into bit 5 and up (codes 31, 63, ..., 223), in rising order."""
    if not 0 <= first < last < N_CODES:
        fail(f"no sampled span over codes {first}..{last}")
    return [c for c in range(first, last + 1)
            if c in (first, last) or c % INL_STRIDE == 0 or c % 32 == 31]


def span_codes(codes):
    """The span part of a run's codes: (its first code, its delays' slice)
    for the codes after code 0 (and after the lead-in code of a "span"
    run), which must run on one by one, four or more; None when the run has no span part
    (a corner's range run, 0, 254, 255)."""
    codes = [int(c) for c in codes]
    if codes == list(range(N_CODES)):
        return 0, slice(0, N_CODES)
    if len(codes) < 1 + LEAD_IN + 4:  # at least four span codes
        return None
    rest = codes[1 + LEAD_IN:]
    if rest != list(range(rest[0], rest[0] + len(rest))) or codes[1] != rest[0] - LEAD_IN:
        return None
    return rest[0], slice(1 + LEAD_IN, len(codes))


def _checked_codes(codes):
    codes = [int(c) for c in codes]
    if not codes or min(codes) < 0 or max(codes) >= N_CODES:
        fail(f"codes to measure must lie in 0..{N_CODES - 1}")
    return codes


def measure_codes(header, netlist, vdd, rundir, codes_measured, tag="dtc_tb_inl", rng=0):
    """The bench's two runs for the codes `codes_measured` (in that order,
    after N_WARM periods at code 0; every code 0..N_CODES-1 for the dtc
    bench itself, a shorter list for a bench that needs fewer, such as the
    model bench). The first run always takes PRE_CODES with the reference
    far away; the main run places each code's reference edge REF_LAG after
    its delay interpolated from the first run. Returns a dict: delays (s,
    one per code measured), t, idtc (the main run's time axis and DTC
    supply current), seconds, iterations, points (both runs' ngspice
    wall-clock seconds, Newton iterations and accepted time points), codes
    (the codes measured, in order). The decks and files are named after
    `tag`. `codes_measured` may instead be a function of the first run's
    codes and delays (PRE_CODES, seconds) that returns the codes: a bench
    that needs the codes up to some delay picks them from the first run.
    Both runs hold the range code `rng` on r0..r3."""
    if not callable(codes_measured):
        codes_measured = _checked_codes(codes_measured)
    # First run: a few codes, the reference far from the output edges; its
    # delays (source edge to output edge) place the reference in the main run.
    pre = [0] * N_WARM + PRE_CODES
    far = [edge_time(j) + T_CLK_FAR for j in range(len(pre))]
    win = pre_windows(len(pre))
    c_pre, t, vin, vout, _ = simulate(
        rundir, f"{tag}_pre", deck(header, netlist, vdd, pre, far, f"{tag}_pre.data", win, rng))
    t_src = measure.crossings(t, vout, vdd / 2, "rise")
    src_delay = []
    for i in range(len(PRE_CODES)):
        j = N_WARM + i
        to = t_src[(t_src > edge_time(j)) & (t_src < edge_time(j) + T_HIGH)]
        if to.size != 1:
            fail(f"first run, code {PRE_CODES[i]}: {to.size} output edges")
        src_delay.append(to[0] - edge_time(j))
    pred = np.interp(np.arange(N_CODES), PRE_CODES, src_delay)
    if callable(codes_measured):
        codes_measured = _checked_codes(codes_measured(list(PRE_CODES), np.array(src_delay)))

    # Main run: the codes, the reference edge REF_LAG after the predicted
    # output edge (the warm-up periods at code 0 on code 0's).
    codes = [0] * N_WARM + codes_measured
    edges = [edge_time(j) + pred[c] for j, c in enumerate(codes)]
    centres = [e + REF_LAG for e in edges]
    win = main_windows(edges, centres)
    c_main, t, vin, vout, idtc = simulate(
        rundir, tag, deck(header, netlist, vdd, codes, centres, f"{tag}.data", win, rng))
    delays, t_edges = delays_of(t, vin, vout, vdd, len(codes_measured), N_WARM)
    check_paced(t_edges, win[N_WARM:])
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        fail("a delay is not a positive number")
    return {"delays": delays, "codes": list(codes_measured), "t": t, "idtc": idtc,
            "seconds": c_pre[0] + c_main[0],
            "iterations": c_pre[1] + c_main[1], "points": c_pre[2] + c_main[2]}


def gain_pick(codes, delays, rng=R_GAIN):
    """The gain and the range pick from a gain run's codes and delays (s):
    the least-squares slope over its codes after code 0 (lsb_s), SPAN over
    it (codes_per_period, K) and the range code that the logic's rule sets
    from K read at range rng (pick). Fails on fewer than 3 such codes, codes
    out of order, non-finite delays or a slope that is not a rise: one that
    moves the delays over the fitted codes by no more than 1e-9 of their
    size (a flat line fits to a slope of rounding noise, whose sign the
    floating-point library decides; a real LSB moves them by over 100 ps)."""
    c = np.asarray(codes, dtype=float)[1:]
    d = np.asarray(delays, dtype=float)[1:]
    if c.size < 3 or d.shape != c.shape or not np.all(np.isfinite(d)) or not np.all(np.diff(c) > 0):
        fail("the gain run gave no delays to read the LSB about the mid code from")
    lsb = float(np.polyfit(c, d, 1)[0])
    if not lsb * (c[-1] - c[0]) > 1e-9 * float(np.max(np.abs(d))):
        fail(f"the gain run's delays do not rise with the code (slope {lsb:.3e} s)")
    return {"lsb_s": lsb, "codes_per_period": SPAN / lsb, "pick": range_pick(SPAN / lsb, rng)}


def gain_run(header, netlist, vdd, rundir, rng=R_GAIN, tag="dtc_tb_gain"):
    """The short run that the range pick reads: GAIN_CODES after N_WARM
    periods at code 0, at range code rng, the reference far from the
    output edges (as in the first run). Returns gain_pick's dict with the
    delays (s) and the run's seconds, iterations and points."""
    codes = [0] * N_WARM + GAIN_CODES + GAIN_RANGE_CODES
    far = [edge_time(j) + T_CLK_FAR for j in range(len(codes))]
    win = pre_windows(len(codes))
    cost, t, vin, vout, _ = simulate(
        rundir, tag, deck(header, netlist, vdd, codes, far, f"{tag}.data", win, rng))
    n = len(GAIN_CODES)
    delays, _ = delays_of(t, vin, vout, vdd, n + len(GAIN_RANGE_CODES), N_WARM)
    out = gain_pick(GAIN_CODES, delays[:n], rng)
    # the range at this range code: code 255 (after 254) less code 0
    out.update({"delays": delays[:n], "range_s": float(delays[-1] - delays[0]),
                "seconds": cost[0], "iterations": cost[1], "points": cost[2]})
    return out


def sampled_figures(codes, delays):
    """A corner's figures at the range picked from its run's codes (code 0,
    sampled_codes, 254, 255) and delays (s): rafin.measure
    .inl_centred_sampled about DTC_MID over the codes after code 0 (its
    inl_s, lsb_s, first, last, n_codes, n_measured). Fails when the span is
    not there."""
    c = [int(x) for x in codes][1:]
    try:
        return measure.inl_centred_sampled(c, np.asarray(delays, dtype=float)[1:], DTC_MID, SPAN)
    except ValueError as error:
        fail(f"the corner's INL at the range picked is not measurable: {error}")


def dtc_figures(codes, delays, span):
    """The figures of a run from its codes (in the order measured) and their
    delays (s): delay0_s; range_s (delay(255) - delay(0)) when 255 was
    measured; with `span` (the run's span codes, span_codes, must hold the
    282 ps about C0): codes_first, codes_last, inl_s, inl_first, inl_last,
    lsb_s, codes_282, dnl_s (rafin.measure.inl_centred about DTC_MID),
    min_step_s and monotonic over the steps between adjacent span codes,
    and inl_all_s when every code was measured. Fails when code 0 is not
    the first, a code is measured twice, or the span is asked and not
    there."""
    codes = [int(c) for c in codes]
    d = np.asarray(delays, dtype=float)
    if d.ndim != 1 or d.size != len(codes) or len(set(codes)) != len(codes):
        fail("a run's codes and delays differ in number, or a code was measured twice")
    if not codes or codes[0] != 0:
        fail("a run's first code is not code 0")
    at = dict(zip(codes, d))
    fig = {"delay0_s": float(d[0])}
    if N_CODES - 1 in at:
        fig["range_s"] = float(at[N_CODES - 1] - at[0])
    if not span:
        return fig
    sc = span_codes(codes)
    if sc is None:
        fail("the run's codes hold no span of consecutive codes about the mid code")
    first, part = sc
    ds = d[part]
    try:
        fit = measure.inl_centred(ds, first, DTC_MID, SPAN)
    except ValueError as error:
        fail(f"INL not measurable over codes {first}..{first + ds.size - 1}: {error}")
    steps = np.diff(ds)
    fig.update({"codes_first": first, "codes_last": first + ds.size - 1, "inl_s": fit["inl_s"],
                "inl_first": fit["first"], "inl_last": fit["last"], "lsb_s": fit["lsb_s"],
                "codes_282": fit["n_codes"], "dnl_s": fit["dnl_s"],
                "min_step_s": float(steps.min()), "monotonic": int(np.all(steps > 0))})
    if codes == list(range(N_CODES)):
        x = np.arange(N_CODES, dtype=float)
        fig["inl_all_s"] = float(np.max(np.abs(d - np.polyval(np.polyfit(x, d, 1), x))))
    return fig


def codes_kind(seed, every):
    """Which codes a run measures (run_codes): "every" when SIGNOFF_DTC_EVERY
    is 1 (signoff passes it as 1.0), else "span" on a mismatch sample (a
    seed) and "range" at a corner. Another value of SIGNOFF_DTC_EVERY fails."""
    try:
        value = float(every) if every else 0.0
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        fail(f"SIGNOFF_DTC_EVERY={every!r}: 1 measures every code, 0 or nothing the rows' codes")
    if value == 1.0:
        return "every"
    return "span" if seed else "range"


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    kind = codes_kind(seed, os.environ.get("SIGNOFF_DTC_EVERY", "").strip())
    rundir.mkdir(parents=True, exist_ok=True)
    netlist = str(cells_for_run(netlist, rundir, mismatch=bool(seed)))

    gain = gain_run(header, netlist, vdd, rundir)
    pick = gain["pick"]
    run = measure_codes(header, netlist, vdd, rundir, lambda c, d: run_codes(c, d, kind), rng=pick)
    delays, codes, t, idtc = run["delays"], run["codes"], run["t"], run["idtc"]
    fig = dtc_figures(codes, delays, span=kind != "range")
    at_pick = sampled_figures(codes, delays) if kind == "range" else None
    lsb_pick = at_pick["lsb_s"] if at_pick else fig["lsb_s"]

    np.savetxt(rundir / "dtc_tb_inl.delays", np.column_stack([codes, delays * 1e12]), fmt=["%d", "%.5f"],
               header=f"code, delay (ps), corner {corner} seed {seed}")
    print(f"# dtc_tb_inl: corner {corner} seed {seed or '-'} (transistors), codes: {kind}, "
          f"at the range code picked from the gain at r = {R_GAIN}")
    print(f"ngspice_s = {run['seconds'] + gain['seconds']:.1f}")
    print(f"ngspice_iterations = {run['iterations'] + gain['iterations']}")
    print(f"ngspice_points = {run['points'] + gain['points']}")
    print(f"codes_measured = {len(codes)}")
    print(f"gain_lsb_ps = {gain['lsb_s'] * 1e12:.4f}   # LSB about C0 at r = {R_GAIN}, codes {GAIN_CODES[1]}..{GAIN_CODES[-1]}")
    print(f"gain_codes = {gain['codes_per_period']:.2f}   # 282 ps over it: K at r = {R_GAIN}")
    print(f"range_code = {pick}   # the logic's pick from K (rafin.dtc_range)")
    print(f"codes_per_period = {SPAN / lsb_pick:.2f}   # 282 ps over the LSB about C0 at the pick")
    print(f"delay0_ps = {fig['delay0_s'] * 1e12:.4f}")
    print(f"range_ps = {gain['range_s'] * 1e12:.4f}   # code 255 less code 0 at r = {R_GAIN}, the most range")
    if "range_s" in fig:
        print(f"range_pick_ps = {fig['range_s'] * 1e12:.4f}   # at the pick")
    if at_pick:
        print(f"pick_lsb_ps = {at_pick['lsb_s'] * 1e12:.4f}   # codes {at_pick['first']}..{at_pick['last']}, "
              f"{at_pick['n_measured']} of them measured")
        print(f"pick_inl_ps = {at_pick['inl_s'] * 1e12:.4f}   # nominal, over the measured codes of that span")
        print(f"pick_codes_282 = {at_pick['n_codes']}")
    if "codes_last" in fig:
        n_span = fig["codes_last"] - fig["codes_first"] + 1
        t0, t1 = power_window(n_span, t[-1], skip=codes.index(fig["codes_first"]))
        power = measure.mean_power(t, -idtc, vdd, t0, t1) * T_PER * F_REF  # energy a period at fref
        print(f"codes_first = {fig['codes_first']}")
        print(f"codes_last = {fig['codes_last']}")
        print(f"inl_ps = {fig['inl_s'] * 1e12:.4f}")
        print(f"inl_first = {fig['inl_first']}   # the span's codes about C0 = {DTC_MID}")
        print(f"inl_last = {fig['inl_last']}")
        print(f"lsb_ps = {fig['lsb_s'] * 1e12:.4f}")
        print(f"codes_282 = {fig['codes_282']}")
        print(f"dnl_ps = {fig['dnl_s'] * 1e12:.4f}")
        print(f"min_step_ps = {fig['min_step_s'] * 1e12:.4f}")
        print(f"monotonic = {fig['monotonic']}")
        print(f"power_uw = {power * 1e6:.3f}   # over the periods of codes {fig['codes_first']}..{fig['codes_last']}")
    if "inl_all_s" in fig:
        print(f"inl_all_ps = {fig['inl_all_s'] * 1e12:.4f}")


if __name__ == "__main__":
    main()

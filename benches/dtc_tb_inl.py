#!/usr/bin/env python3
"""dtc bench (dtc_tb_inl): the delay of every code of rafin_dtc, its range and INL.

One transient steps the code through 0..255, one code per bench period of
4 ns, after two warm-up periods at code 0. In each period the DTC input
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
Load: rafin_saff (d = out) and rafin_pfd (fb = out), both clocked by one
reference source through 50 ohm with 40 ps edges, whose rising edge is put
on the output edge of each code as in the locked loop: a short first run
(codes 0, 64, 128, 192, 255, clock far from the edge) measures the delay,
and the main run places each code's reference edge at the delay
interpolated from it (within a few ps of the real edge, like the loop's
residual error). The PFD's outputs carry 20 fF each (the pump's switches);
out carries 5 fF of wire. The DTC has its own supply source, so its power
is its own; driver and loads have another.

The delay of code k is the time from the DTC input's rising vdd/2 crossing
to the output's rising vdd/2 crossing, both linearly interpolated between
time points (rafin.measure.crossings). The time step is held near 5 ps
in a window around each timed edge and left to the error control elsewhere
(see MAX_STEP below). Printed:
  ngspice_s    wall-clock seconds of the two ngspice runs
  ngspice_iterations, ngspice_points  their Newton iterations and accepted
               time points (from `rusage`): the run's cost on any machine
  range_ps     delay(255) - delay(0)
  inl_ps       max |residual| about the least-squares line over the codes
               that span 282 ps (code 0 up to the first code whose delay
               exceeds delay(0) + 282 ps; rafin.measure.inl_best_fit)
  lsb_ps       slope of that line
  codes_282    how many codes that span holds
  dnl_ps       max |step - lsb| over that span
  inl_all_ps   max |residual| about the least-squares line over all 256 codes
  delay0_ps    delay of code 0
  min_step_ps  smallest step between adjacent codes (all 255 steps)
  monotonic    1 when every step is positive, else 0
  back_steps   how many of the 255 steps do not rise (rafin.dtc_curve)
  power_uw     the DTC's mean supply power over the 256 codes, as energy
               per period times the 125 MHz reference rate
Writes dtc_tb_inl.csv in $SIGNOFF_DIR: the delay (ps) of every code, one
row a code (rafin.dtc_curve reads it back). Exits non-zero if ngspice
fails or any code's delay, or the INL, cannot be measured.

Environment (set by signoff): SIGNOFF_HEADER (models, temperature, vdd),
SIGNOFF_NETLIST (the cells), SIGNOFF_DIR (run folder), SIGNOFF_VDD,
SIGNOFF_CORNER, SIGNOFF_SEED (mismatch samples; the header then holds the
mismatch sections, nothing else changes here).
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import dtc_curve, measure  # noqa: E402
from rafin.bench import env, fail, read_wrdata, run_ngspice  # noqa: E402

N_CODES = 256
N_WARM = 2  # warm-up periods at code 0 before the first measured edge
T_PER = 4.0e-9  # bench period, one code each
T_FIRST = 0.5e-9  # first timed input edge (source's 50 % point)
T_HIGH = 1.5e-9  # input high time (the divider's shortest)
T_CODE = T_HIGH + 30e-12  # code change after the timed edge: just after the fall
T_CLK_FAR = 2.4e-9  # first run: the reference edge far from every output edge
T_REF_HIGH = 2.0e-9  # reference high time (half the bench period)
T_EDGE_IN = 40e-12  # input and reference source edges
T_EDGE_CODE = 20e-12  # code edges (the loop's output bridge)
SPAN = 282e-12  # one VCO period at 3.55 GHz
F_REF = 125e6
PRE_CODES = [0, 64, 128, 192, 255]
# Time steps. Inside a window around each timed edge, from WIN_BEFORE
# before the source's rising 50 % point to WIN_AFTER after the code's
# output edge, the step is held near 5 ps: two isolated 1 pF capacitors
# are driven by a PACE_HZ sine and cosine gated by that window, and the
# trapezoidal rule's own error control keeps about 9 steps a sine period
# there (nodes of their own, connected to nothing of the circuit; the
# pair keeps the error estimate even over the sine's phase). Outside the
# windows (the falling edge, the code change, the settling and the flat
# rest of each period) only the error control and MAX_STEP bound the step;
# with a 160 ps bound the ss run stopped with "timestep too small" at the
# DTC's supply node 0.3 ns after a falling edge (code 162), so it is 40 ps.
# A uniform 5 ps bound everywhere took 830 steps a period and one run of
# 258 periods about 12 minutes; 20 ps everywhere moved single delays by up
# to 1.3 ps (the slow loaded node feeds a threshold that moves ~1 ps per
# mV), and so did the error control alone with 50 ps steps and trtol=1 or
# chgtol=1e-16. With these windows the delays of a test run of 11 periods
# (codes 0 to 255) sat 0.06 to 0.09 ps below those of a 2 ps-step run, a
# spread of 0.03 ps (the uniform 5 ps bound: 0.08 ps), with 2.4 times
# fewer Newton iterations (schematic, tt).
MAX_STEP = 40e-12
PACE_HZ = 22e9
WIN_BEFORE = 100e-12
WIN_AFTER = 50e-12


def fmt(x):
    return f"{x:.6e}"


def edge_time(j):
    """The source's rising 50 % point of period j."""
    return T_FIRST + j * T_PER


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


def deck(header, netlist, vdd, codes, ref_centres, datafile, windows):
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
        "XDUT div out d0 d1 d2 d3 d4 d5 d6 d7 vdtc 0 rafin_dtc",
        "",
        "* loads: the sense-amplifier flop and the PFD, clocked by the reference",
        "* (through 50 ohm) at the output edge as in the loop; 5 fF of wire on out",
        f"Vref rsrc 0 PWL({pulse_pwl(ref_centres, T_REF_HIGH, vdd)})",
        "Rref rsrc ref 50",
        "XSAFF ref out q qb vsup 0 rafin_saff",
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
    lines += [
        "",
        "* step pacing (numerics only, connected to nothing): a sine and a",
        "* cosine gated to the window of each timed edge hold the step near",
        "* 5 ps there",
        f"Vwin win 0 PWL({window_pwl(windows)})",
        f"Bpace pace 0 V=v(win)*sin({2 * np.pi * PACE_HZ:.6e}*time)",
        "Cpace pace 0 1p",
        f"Bpaceq paceq 0 V=v(win)*cos({2 * np.pi * PACE_HZ:.6e}*time)",
        "Cpaceq paceq 0 1p",
        "",
        "* trapezoidal integration, as every deck of the project",
        ".options method=trap",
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
    """Runs one deck through rafin.bench; returns its ngspice seconds, its
    Newton iterations and accepted time points, and time, v(div), v(out),
    i(Vdtc) with repeated time points dropped."""
    deckfile = rundir / f"{name}.sp"
    seconds = run_ngspice(deckfile, text)
    cost = run_cost(deckfile.with_suffix(".log").read_text(errors="replace"))
    t, (vin, vout, idtc) = read_wrdata(rundir / f"{name}.data", 3)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return (seconds, *cost), t[keep], vin[keep], vout[keep], idtc[keep]


def delays_of(t, vin, vout, vdd, n_codes, first):
    """Delay of each measured period first .. first+n_codes-1."""
    half = vdd / 2
    t_in = measure.crossings(t, vin, half, "rise")
    t_out = measure.crossings(t, vout, half, "rise")
    d = np.empty(n_codes)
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
    return d


def measure_codes(header, netlist, vdd, rundir, codes_measured, tag="dtc_tb_inl", cost=None):
    """The two runs for the codes `codes_measured` (in that order, after
    N_WARM periods at code 0): returns delays (s), the main run's DTC power
    (W at the reference rate) and the ngspice seconds of both runs. A dict
    given as `cost` gets both runs' Newton iterations and accepted time
    points added under "iterations" and "points"."""
    pre = [0] * N_WARM + PRE_CODES
    far = [edge_time(j) + T_CLK_FAR for j in range(len(pre))]
    # the delays are not known yet: each window runs to the input's fall
    win = [(edge_time(j) - WIN_BEFORE, edge_time(j) + T_HIGH) for j in range(len(pre))]
    s_pre, t, vin, vout, _ = simulate(
        rundir, f"{tag}_pre", deck(header, netlist, vdd, pre, far, f"{tag}_pre.data", win))
    t_src = measure.crossings(t, vout, vdd / 2, "rise")
    src_delay = []
    for i in range(len(PRE_CODES)):
        j = N_WARM + i
        to = t_src[(t_src > edge_time(j)) & (t_src < edge_time(j) + T_HIGH)]
        if to.size != 1:
            fail(f"first run, code {PRE_CODES[i]}: {to.size} output edges")
        src_delay.append(to[0] - edge_time(j))
    pred = np.interp(np.arange(N_CODES), PRE_CODES, src_delay)

    # Main run: the reference edge on each code's predicted output edge.
    codes = [0] * N_WARM + list(codes_measured)
    centres = [edge_time(j) + pred[codes[j]] for j in range(len(codes))]
    win = [(edge_time(j) - WIN_BEFORE, min(c + WIN_AFTER, edge_time(j) + T_HIGH))
           for j, c in enumerate(centres)]
    s_main, t, vin, vout, idtc = simulate(
        rundir, tag, deck(header, netlist, vdd, codes, centres, f"{tag}.data", win))
    n = len(codes_measured)
    delays = delays_of(t, vin, vout, vdd, n, N_WARM)
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        fail("a delay is not a positive number")
    t0 = edge_time(N_WARM) - 0.3e-9
    t1 = min(t0 + n * T_PER, t[-1])  # the run's end (rounding)
    p_bench = measure.mean_power(t, -idtc, vdd, t0, t1)
    power = p_bench * T_PER * F_REF  # energy per period at the reference rate
    if cost is not None:
        cost["iterations"] = cost.get("iterations", 0) + s_pre[1] + s_main[1]
        cost["points"] = cost.get("points", 0) + s_pre[2] + s_main[2]
    return delays, power, s_pre[0] + s_main[0]


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    rundir.mkdir(parents=True, exist_ok=True)

    cost = {}
    delays, power, seconds = measure_codes(header, netlist, vdd, rundir, range(N_CODES), cost=cost)
    try:
        fit = measure.inl_best_fit(delays, SPAN)
    except ValueError as error:
        fail(f"INL not measurable: {error}")
    x = np.arange(N_CODES, dtype=float)
    resid_all = delays - np.polyval(np.polyfit(x, delays, 1), x)
    steps = np.diff(delays)
    back = dtc_curve.back_steps(delays)

    csv = rundir / "dtc_tb_inl.csv"
    dtc_curve.write_delays_csv(csv, delays, f"rafin_dtc delay of every code, dtc_tb_inl, "
                               f"schematic, corner {corner} seed {seed or '-'}")
    print(f"# dtc_tb_inl: corner {corner} seed {seed or '-'} (schematic transistors); "
          f"delays of every code in {csv}")
    print(f"ngspice_s = {seconds:.1f}")
    print(f"ngspice_iterations = {cost['iterations']}")
    print(f"ngspice_points = {cost['points']}")
    print(f"range_ps = {(delays[-1] - delays[0]) * 1e12:.4f}")
    print(f"inl_ps = {fit['inl_s'] * 1e12:.4f}")
    print(f"lsb_ps = {fit['lsb_s'] * 1e12:.4f}")
    print(f"codes_282 = {fit['n_codes']}")
    print(f"dnl_ps = {fit['dnl_s'] * 1e12:.4f}")
    print(f"inl_all_ps = {np.max(np.abs(resid_all)) * 1e12:.4f}")
    print(f"delay0_ps = {delays[0] * 1e12:.4f}")
    print(f"min_step_ps = {steps.min() * 1e12:.4f}")
    print(f"monotonic = {int(back == 0)}")
    print(f"back_steps = {back}")
    print(f"power_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    main()

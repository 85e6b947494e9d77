#!/usr/bin/env python3
"""mmd bench: the multi-modulus divider's ratio, highest input frequency, output edge and power.

What it runs: the divider buffer rafin_divbuf driven from the tank's signal,
feeding rafin_mmd (four 2/3 cells: rafin_div23_tspc and three rafin_div23,
with the output stage and the p reload), at the corner that signoff gives it.
rafin_mmd is the level above the leaf cells, so this script includes
analog/rafin_mmd.spice itself after the cells of $SIGNOFF_NETLIST.

Stimulus and loads (stand-ins for the neighbouring blocks):
  - the tank: a differential sine of 0.3 V amplitude on each side around vdd
    (rafin_vco's single-ended swing is 0.28-0.42 V over the bands and
    corners), each side through 50 ohm into the buffer's AC-coupled input;
  - p0..p3: DC levels through 500 ohm (a logic gate's output resistance);
  - out: 5 fF for the DTC's input (an inverter chain, rafin_dtc, not used
    here: the block is being written elsewhere) and 5 fF of wire, estimates.
One supply feeds the buffer and the divider; its mean current gives the power.

Runs (one ngspice deck each, one at a time):
  - ratios 28 (p3..p0 = 1100), 29 (1101) and 30 (1110) at 3.5875 GHz
    (28.7 x 125 MHz, the loop bench's VCO frequency);
  - a bisection for the highest input frequency on the grid GRID_GHZ
    (3.5875 to 6 GHz, finest near the band's top and band 15's): ratio 29
    at the grid's middle (4.40 GHz), then at the middle of the half where
    the answer lies, three runs for the grid's eight points; then 28 and
    30 at the highest point where 29 was right (when either is wrong there,
    the bisection goes on below it with all three ratios). The bisection
    takes the divider to divide right below its first wrong frequency; it
    does not run every lower point of the grid.
Each run starts from a power-up (uic). Its measured rising edges of out (at
vdd/2) are the first MEAS_PERIODS + 1 after SKIP_PERIODS output periods
from fin's first rising edge (the first output period after the power-up is
not settled: at ss it is 0.16 input periods long, at tt 0.003; the second
is still 1e-4 long at ss, 4 ppm in ratio_28 there). The run's control
script follows out edge by edge (stop / resume at each vdd/2 crossing) and
ends the run at its last measured edge, or as soon as an edge comes more
than LATE input periods after one output period from the edge before it
(the divider is then wrong). A run is right when it has MEAS_PERIODS
measured periods, each equal to the ratio in input periods within
RATIO_TOL, and out swings rail to rail (below 10 % and above 90 % of vdd)
after those periods' start.

Figures printed (name = number), all schematic (transistor) figures at the
corner of the run:
  fmax_ghz     highest frequency of the grid at which ratios 28, 29 and 30 are
               all right (29 right at every lower grid point that the
               bisection ran)
  fnext_ghz    the next frequency of the grid, where a ratio is wrong (0 when
               none is: fmax_ghz is then only a lower bound)
  ratio_28, ratio_29, ratio_30   at 3.5875 GHz: the mean output period (least-
               squares over the measured rising edges, measure.mean_frequency)
               times the input frequency
  ratio_err_max  the largest |period x fin - ratio| of any single measured
               period in those three runs
  high_ns, low_ns   out's high and low time (vdd/2 crossings) at 3.5875 GHz,
               ratio 28; high_29_ns and high_30_ns the high time at 29 and 30
  trise_ps, tfall_ps   out's 20-80 % rising and 80-20 % falling edges there
  delay_ps     from fin's rising edge at vdd/2 that out is retimed to (the
               edge that sets the first cell's M flop, m0) to out's rising
               edge at vdd/2, there
  power_uw     mean supply power of buffer + divider over the measured periods
               there
  runs         ngspice runs
  ngspice_s    the bench's wall-clock seconds (its ngspice runs, one at a time)

Environment (set by signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD, SPICE_USERINIT_DIR. Exits non-zero when an ngspice
run fails or a figure cannot be measured.
"""

from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import measure  # noqa: E402
from rafin.bench import NGSPICE_FAILED, env, fail  # noqa: E402

F_OP = 3.5875e9  # 28.7 x 125 MHz, the loop bench's VCO frequency
# The grid of the bisection, from the operating frequency (known right from
# the three runs there) up, finest where the band's figures lie: the band's
# top (3.70 GHz), band 15's top at ss (3.82 GHz; 3.92 GHz at tt), 4.0 GHz,
# 15 % above band 15's top at ss (4.40 GHz), then 5.0, 5.5 and 6 GHz. Eight
# points: three bisection runs, the first at 4.40 GHz.
GRID_GHZ = [3.5875, 3.70, 3.82, 4.0, 4.4, 5.0, 5.5, 6.0]
P_OF_RATIO = {28: (0, 0, 1, 1), 29: (1, 0, 1, 1), 30: (0, 1, 1, 1)}  # p0 p1 p2 p3
AMP = 0.3  # tank amplitude on each side, V
# fin's first rising edge comes 1.0-1.7 ns (tt) and 1.7-2.9 ns (ss, 6 GHz)
# after the power-up; the run's bound leaves FIN0_MAX for it (a right
# divider's run ends at its last measured edge, long before)
FIN0_MAX = 10e-9
# output periods from fin's first edge that are not measured: the first
# after the power-up is not settled (at ss 0.16 input periods long; the
# second 1e-4)
SKIP_PERIODS = 1.0
MEAS_PERIODS = 2  # measured output periods: a wrong ratio is wrong in each period seen
LATE = 4  # input periods: a measured edge later than this past its period ends the run (wrong)
RATIO_TOL = 0.02  # input periods: a wrong ratio is off by a whole period
# 50 time steps per input period: the project's rule for frequency (trap)
STEPS_PER_CYCLE = 50


def window_start(fin0: float, f: float, ratio: int, skip: float = SKIP_PERIODS) -> float:
    """Start of the measured edges: `skip` output periods after fin's first
    rising edge fin0."""
    return fin0 + skip * ratio / f


def run_tstop(f: float, ratio: int, skip: float = SKIP_PERIODS) -> float:
    """The run's bound: fin's start, the skipped periods, the measured ones
    and their lateness (the run's control script ends it earlier)."""
    return FIN0_MAX + (skip + MEAS_PERIODS + 1) * ratio / f + (MEAS_PERIODS + 1) * LATE / f


def wait_edge(sign: str, vh: str) -> list[str]:
    """Control-script lines that resume the run until out crosses vh
    (sign "<" falling, ">" rising) after time g, and leave the loop when
    that edge is later than dl or the run has reached tlim."""
    return [
        "    delete all",
        f"    stop when v(out) {sign} {vh} when time > $&g",
        "    stop when time > $&dl",
        "    resume",
        "    let n = length(time)",
        "    if time[n-1] > dl",
        "      break",
        "    end",
        "    if time[n-1] >= tlim",
        "      break",
        "    end",
    ]


def control(f: float, ratio: int, vdd: float, data: Path, tstop: float,
            skip: float = SKIP_PERIODS) -> list[str]:
    """The control script: run until fin's first rising edge, then rising
    edge by rising edge of out (stop / resume at each vdd/2 crossing) until
    the MEAS_PERIODS + 1 after the window's start, and stop there; stop as
    soon as an edge is more than LATE input periods later than one output
    period after the one before it (for the first: after the window's
    start), or at tstop."""
    vh = f"{vdd / 2:.6g}"
    tstep = 1.0 / f / STEPS_PER_CYCLE
    t_out = ratio / f
    late = t_out + LATE / f
    return [
        "set wr_singlescale",
        "set numdgt=12",
        "* uic: the run starts from every node at 0 V with the supply on, a power-up;",
        "* the operating point of the dynamic divider with the buffer's input",
        "* biased at its trip point failed to converge at ss (even with rshunt),",
        "* and the first output period after fin starts is not measured anyway",
        f"stop when v(fin) > {vh}",
        f"tran {tstep:.10g} {tstop:.10g} 0 {tstep:.10g} uic",
        f"let tlim = {tstop * (1 - 1e-9):.10g}",
        "let n = length(time)",
        "if time[n-1] < tlim",
        f"  meas tran fin0 when v(fin)={vh} rise=1",
        f"  let g = fin0 + {skip * t_out:.10g}",
        f"  let dl = g + {late:.10g}",
        "  let k = 0",
        f"  while k < {MEAS_PERIODS + 1}",
        *wait_edge("<", vh),
        "    let g = time[n-1]",
        *wait_edge(">", vh),
        f"    meas tran rk when v(out)={vh} rise=last",
        "    let g = rk",
        f"    let dl = rk + {late:.10g}",
        "    let k = k + 1",
        "  end",
        "end",
        f"wrdata {data} v(fin) v(out) i(Vdd) v(xmmd.m0)",
        "quit",
    ]


def deck(header: str, netlist: str, f: float, ratio: int, vdd: float, data: Path,
         tstop: float, skip: float = SKIP_PERIODS) -> str:
    p = P_OF_RATIO[ratio]
    lines = [
        f"* mmd_tb_fmax: rafin_divbuf + rafin_mmd, fin {f / 1e9:.4f} GHz, ratio {ratio}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog" / "rafin_mmd.spice"}"',
        "* buffer and divider on one supply (their power); the p levels apart",
        "Vdd vdd 0 {vdd}",
        "Vlog vlog 0 {vdd}",
        "* the tank: 0.3 V a side around vdd, through 50 ohm",
        f"Vsp sp 0 sin({{vdd}} {AMP} {f:.6g})",
        f"Vsn sn 0 sin({{vdd}} {-AMP} {f:.6g})",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "Xbuf inp inn fin vdd 0 rafin_divbuf",
        "Xmmd fin p0 p1 p2 p3 out vdd 0 rafin_mmd",
    ]
    for k, bit in enumerate(p):
        lines.append(f"Vp{k} p{k}s 0 {'{vdd}' if bit else '0'}")
        lines.append(f"Rp{k} p{k}s p{k} 500")
    lines += [
        "* out's load: the DTC's input (estimate) and its wire (estimate)",
        "Cdtc out 0 5f",
        "Cwire out 0 5f",
        "* trapezoidal integration, as every deck of the project (no numerical",
        "* damping of the edges)",
        ".options method=trap",
        ".control",
    ]
    lines += control(f, ratio, vdd, data, tstop, skip)
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_one(header, netlist, outdir: Path, f: float, ratio: int, vdd: float,
            skip: float = SKIP_PERIODS) -> dict:
    tag = f"f{f / 1e9:.4f}_r{ratio}".replace(".", "p")
    data = outdir / f"{tag}.dat"
    cir = outdir / f"{tag}.cir"
    log = outdir / f"{tag}.log"
    tstop = run_tstop(f, ratio, skip)
    cir.write_text(deck(header, netlist, f, ratio, vdd, data, tstop, skip))
    if data.exists():
        data.unlink()
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", cir.name], cwd=outdir, stdout=fh,
                              stderr=subprocess.STDOUT)
    found = NGSPICE_FAILED.search(log.read_text(errors="replace"))
    if proc.returncode != 0 or found or not data.exists():
        raise RuntimeError(f"ngspice failed on {cir} (see {log})")
    d = np.loadtxt(data, ndmin=2)
    if d.shape[1] != 5 or d.shape[0] < 100:
        raise RuntimeError(f"{data}: no waveform")
    return {"f": f, "ratio": ratio, "t": d[:, 0], "fin": d[:, 1], "out": d[:, 2],
            "idd": -d[:, 3], "m0": d[:, 4], "tstop": tstop, "skip": skip}


def judge(r: dict, vdd: float) -> dict:
    """Whether the run divides right; its measured rising edges. A run that
    reached its bound (fin started after FIN0_MAX) cannot be judged: the
    bench fails."""
    t, out, f, ratio = r["t"], r["out"], r["f"], r["ratio"]
    res = {"ok": False, "why": ""}
    fin_rise = measure.crossings(t, r["fin"], 0.5 * vdd, "rise")
    if fin_rise.size == 0:
        res["why"] = "fin never rises through vdd/2"
        return res
    fin0 = float(fin_rise[0])
    t_skip = window_start(fin0, f, ratio, r["skip"])
    if t[-1] >= r["tstop"] * (1 - 1e-6):
        # with fin0 <= FIN0_MAX the run ends at its last measured edge or at
        # a late one, before its bound
        fail(f"fin {f / 1e9:.4f} GHz ratio {ratio}: the run reached its bound of "
             f"{r['tstop'] * 1e9:.1f} ns (fin starts at {fin0 * 1e9:.2f} ns)")
    tail = t > t_skip
    if np.count_nonzero(tail) < 2:
        res["why"] = "the run ends before the measured periods start"
        return res
    if out[tail].min() > 0.1 * vdd or out[tail].max() < 0.9 * vdd:
        res["why"] = f"out swings {out[tail].min():.2f}-{out[tail].max():.2f} V"
        return res
    rise = measure.crossings(t, out, 0.5 * vdd, "rise")
    rise = rise[rise > t_skip]
    if rise.size < MEAS_PERIODS + 1:
        res["why"] = f"{rise.size} rising edges after settling"
        return res
    rise = rise[: MEAS_PERIODS + 1]
    per = np.diff(rise) * f
    err = np.abs(per - ratio)
    res.update(rise=rise, periods=per, err=float(err.max()))
    if err.max() > RATIO_TOL:
        res["why"] = "periods x fin = " + ", ".join(f"{x:.3f}" for x in per)
        return res
    res["ok"] = True
    return res


def bisect(n: int, right) -> tuple[int, int]:
    """Highest index of an n-point grid at which right(index) holds, by
    bisection: index 0 is taken as right (not asked), the answer is assumed
    to turn from right to wrong once. Returns (lo, hi): right at lo, wrong at
    hi, or hi == n when right at the top."""
    if n < 1:
        raise ValueError("bisect: an empty grid")
    lo, hi = 0, n
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if right(mid):
            lo = mid
        else:
            hi = mid
    return lo, hi


def search(n: int, right29, right_all) -> tuple[int, int]:
    """The grid's highest index where ratios 28, 29 and 30 are all right:
    bisection on 29 (right29), then right_all at that index (28 and 30 there);
    when that fails, the bisection goes on below it with right_all. Index 0
    is taken as right for all three. Returns (lo, hi) as bisect."""
    lo, hi = bisect(n, right29)
    while lo > 0 and not right_all(lo):
        sub_lo, sub_hi = bisect(lo, right_all)
        lo, hi = sub_lo, sub_hi
    return lo, hi


def main() -> None:
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    outdir = Path(env("SIGNOFF_DIR")) / "mmd_tb_fmax"
    outdir.mkdir(parents=True, exist_ok=True)
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    env("SPICE_USERINIT_DIR")

    results = {}
    start = time.monotonic()
    runs = 0

    def get(f: float, k: int):
        """The run of ratio k at f (once), judged."""
        nonlocal runs
        key = (f, k)
        if key not in results:
            try:
                r = run_one(header, netlist, outdir, f, k, vdd)
            except RuntimeError as exc:
                fail(str(exc))
            runs += 1
            j = judge(r, vdd)
            results[key] = (r, j)
            print(f"mmd_tb_fmax: {corner} fin {f / 1e9:.4f} GHz ratio {k}: "
                  f"{'right' if j['ok'] else 'WRONG: ' + j['why']}", file=sys.stderr)
        return results[key]

    for k in (28, 29, 30):
        r, j = get(F_OP, k)
        if not j["ok"]:
            fail(f"ratio {k} is wrong at 3.5875 GHz: {j['why']}")

    grid = [g * 1e9 for g in GRID_GHZ]
    if grid[0] != F_OP:
        fail("the grid must start at the operating frequency")
    lo, hi = search(len(grid),
                    lambda i: get(grid[i], 29)[1]["ok"],
                    lambda i: all(get(grid[i], k)[1]["ok"] for k in (29, 28, 30)))
    fmax = grid[lo]
    fnext = grid[hi] if hi < len(grid) else 0.0

    figs = {"fmax_ghz": fmax / 1e9, "fnext_ghz": fnext / 1e9}
    errs = []
    for k in (28, 29, 30):
        r, j = results[(F_OP, k)]
        figs[f"ratio_{k}"] = F_OP / measure.mean_frequency(j["rise"])
        errs.append(j["err"])
    figs["ratio_err_max"] = max(errs)

    # out's edges, high and low time, delay and power at 3.5875 GHz
    for k in (28, 29, 30):
        r, j = results[(F_OP, k)]
        t, out, fin = r["t"], r["out"], r["fin"]
        rise = j["rise"]
        fall = measure.crossings(t, out, 0.5 * vdd, "fall")
        highs, lows = [], []
        for a, b in zip(rise[:-1], rise[1:]):
            fl = fall[(fall > a) & (fall < b)]
            if fl.size != 1:
                fail(f"ratio {k}: {fl.size} falling edges in one period")
            highs.append(fl[0] - a)
            lows.append(b - fl[0])
        if k == 28:
            figs["high_ns"] = float(np.min(highs)) * 1e9
            figs["low_ns"] = float(np.min(lows)) * 1e9
            t0, t1 = rise[0], rise[-1]
            w = (t > t0 - 0.2e-9) & (t < t1)
            r20 = measure.crossings(t[w], out[w], 0.2 * vdd, "rise")
            r80 = measure.crossings(t[w], out[w], 0.8 * vdd, "rise")
            f80 = measure.crossings(t[w], out[w], 0.8 * vdd, "fall")
            f20 = measure.crossings(t[w], out[w], 0.2 * vdd, "fall")
            n = min(r20.size, r80.size)
            m = min(f20.size, f80.size)
            if n < MEAS_PERIODS or m < MEAS_PERIODS - 1 or m < 1:
                fail("out's 20 % / 80 % crossings are missing")
            figs["trise_ps"] = float(np.mean(r80[:n] - r20[:n])) * 1e12
            figs["tfall_ps"] = float(np.mean(f20[:m] - f80[:m])) * 1e12
            # the fin edge that times out's rising edge is the one that
            # clocks the first cell's M flop high (its modout, m0, rises
            # within one fin period of that edge)
            fr = measure.crossings(t, fin, 0.5 * vdd, "rise")
            mr = measure.crossings(t, r["m0"], 0.5 * vdd, "rise")
            dl = []
            for a in rise:
                m0 = mr[mr < a]
                if m0.size == 0:
                    fail("no rising edge of m0 before out's rising edge")
                before = fr[fr < m0[-1]]
                if before.size == 0:
                    fail("no fin edge before m0's rising edge")
                dl.append(a - before[-1])
            figs["delay_ps"] = float(np.mean(dl)) * 1e12
            figs["power_uw"] = measure.mean_power(t, r["idd"], vdd, t0, t1) * 1e6
        else:
            figs[f"high_{k}_ns"] = float(np.min(highs)) * 1e9
    figs["runs"] = runs

    for name, val in figs.items():
        if not np.isfinite(val):
            fail(f"{name} is not finite")
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")
    print(f"ngspice_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""mmd ratio bench: rafin_mmd switching its ratio from one cycle to the next.

What it runs: the divider buffer rafin_divbuf, driven from the tank's signal
(a differential sine of 0.3 V a side around vdd through 50 ohm, as in the mmd
bench), feeding rafin_mmd at 3.5875 GHz (28.7 x 125 MHz; another input frequency
with --at mmd_fin_ghz=F), at the corner that signoff gives it. rafin_mmd is the level above the leaf cells, so this script
includes analog/rafin_mmd.spice after the cells of $SIGNOFF_NETLIST. out is
loaded by 5 fF for the DTC's input and 5 fF of wire (estimates; the DTC is
not used here).

The stimulus acts as the logic does (rtl/rafin_accum.sv): p0..p3 come from
PWL sources through 500 ohm (a logic gate's output resistance) with 50 ps
edges, each change centred 100 ps after a falling edge of out (a tick). The
ratio written at tick k must set the interval from rising edge k+1 to rising
edge k+2 (the timing contract). After SETTLE_PERIODS periods at 28 the
sequence SEQUENCE is written, one ratio a tick; it holds every change
between 28, 29 and 30 and a repeat of each, then the ratio pattern of
N = 28.7 (28, 29, 29, 28, 29, 29, 29, ...).

The tick times are not known before a run, so the script iterates: run 1
holds the ratio at 28 for a few periods and gives the first edges and the
high time; each later run writes the sequence at ticks predicted from the
previous run's edges, and the run is accepted when every write is centred
within WRITE_TOL of 100 ps after the falling edge it follows (at most
MAX_RUNS runs in all).

Checks on the accepted run: every interval from the rising edge after the
first write onward equals, in input periods, the ratio that the contract
gives (the ratio written at the tick before the interval's first rising
edge; 28 before the first write) within RATIO_TOL; out crosses 20 % and 80 %
of vdd the same number of times in each direction (no runt pulse: a glitch
would cross one level and not the other), and has exactly one falling edge
between two rising edges; the rising edges checked (the first of each checked
interval and the last one's end) have the same phase against the tank's sine
within EDGE_TOL (a spread over ratio histories is a fractional spur that the
DTC cannot remove).

Figures printed (name = number), schematic (transistor) figures at the corner
of the run:
  ratio_errors      intervals whose ratio is not the one the contract gives
                    (0 when the divider keeps the contract)
  intervals         intervals checked
  interval_err_max  largest |interval x fin - ratio| over them
  runts             20 % / 80 % crossing-count mismatches and periods with
                    other than one falling edge (0: no glitch)
  edge_spread_ps    spread of out's rising edges (vdd/2) modulo the input
                    period, over those edges: their phase against the tank's
                    sine, the loop's view (measure.circular_spread)
  edge_spread_fin_ps  the same against fin (rafin_divbuf's output, vdd/2):
                    the divider's own part
  delay_fin_ps      mean time from the latest rising edge of fin to out's
                    rising edge (less than a fin period: the launching edge's
                    delay minus whole fin periods)
  write_delay_ps    mean delay from out's falling edge to the middle of the
                    p change that follows it (100 ps by construction)
  runs              ngspice runs used
Exits non-zero when ngspice fails, a figure cannot be measured, or any
interval is wrong or any glitch is seen.

Environment (set by signoff or by hand): SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SPICE_USERINIT_DIR.
"""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import measure  # noqa: E402
from rafin.bench import env, fail  # noqa: E402

F_IN = 3.5875e9  # 28.7 x 125 MHz; --at mmd_fin_ghz=F runs at F GHz instead
AMP = 0.3
# every change between 28, 29 and 30 and a repeat of each, then the pattern
# of N = 28.7 (28.7 x 125 MHz = 3.5875 GHz, the loop bench's), as the logic's
# accumulator gives it: 28, 29, 29, 28, 29, 29, 29, ...
SEQUENCE = [29, 30, 29, 28, 30, 28, 30, 30, 29, 29, 28, 28, 29,
            28, 29, 29, 28, 29, 29, 29, 28, 29, 29, 28, 29]
EDGE_TOL = 0.2e-12  # the rising edge's phase, the same for every ratio history
SETTLE_PERIODS = 3  # power-up and a few periods at 28 before the first write
RATIO_TOL = 0.02
WRITE_DELAY = 100e-12  # p changes this long after a falling edge of out ...
WRITE_EDGE = 50e-12  # ... with edges this long (its middle at WRITE_DELAY)
WRITE_TOL = 5e-12
MAX_RUNS = 4
STEPS_PER_CYCLE = 50  # the project's rule for frequency (trap)



def bits(ratio: int) -> list[int]:
    p = ratio - 16
    return [(p >> k) & 1 for k in range(4)]


def pwl(vdd: float, writes: list[tuple[float, int]], bit: int) -> str:
    """PWL of one p bit: 28 first, then each (time, ratio) write centred at time."""
    level = bits(28)[bit]
    pts = [(0.0, level * vdd)]
    for t, ratio in writes:
        new = bits(ratio)[bit]
        if new != level:
            pts.append((t - WRITE_EDGE / 2, level * vdd))
            pts.append((t + WRITE_EDGE / 2, new * vdd))
            level = new
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def deck(header, netlist, vdd, writes, tstop, data) -> str:
    tstep = 1.0 / F_IN / STEPS_PER_CYCLE
    lines = [
        f"* mmd_tb_ratio: rafin_divbuf + rafin_mmd at {F_IN / 1e9:.4f} GHz, ratio switched each cycle",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog" / "rafin_mmd.spice"}"',
        "Vdd vdd 0 {vdd}",
        f"Vsp sp 0 sin({{vdd}} {AMP} {F_IN:.6g})",
        f"Vsn sn 0 sin({{vdd}} {-AMP} {F_IN:.6g})",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "Xbuf inp inn fin vdd 0 rafin_divbuf",
        "Xmmd fin p0 p1 p2 p3 out vdd 0 rafin_mmd",
        "* p from the logic: PWL levels through a gate's 500 ohm",
    ]
    for k in range(4):
        lines.append(f"Vp{k} p{k}s 0 pwl({pwl(vdd, writes, k)})")
        lines.append(f"Rp{k} p{k}s p{k} 500")
    lines += [
        "* out's load: the DTC's input (estimate) and its wire (estimate)",
        "Cdtc out 0 5f",
        "Cwire out 0 5f",
        "* trapezoidal integration, as every deck of the project",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "* uic: a power-up from 0 V (the operating point of the dynamic divider",
        "* with the buffer biased at its trip point does not always converge)",
        f"tran {tstep:.4g} {tstop:.6g} 0 {tstep:.4g} uic",
        f"wrdata {data} v(fin) v(out) v(p0) v(p1)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(outdir: Path, n: int, text: str) -> np.ndarray:
    cir = outdir / f"ratio_run{n}.cir"
    log = outdir / f"ratio_run{n}.log"
    data = outdir / f"ratio_run{n}.dat"
    cir.write_text(text.replace("@DATA@", str(data)))
    if data.exists():
        data.unlink()
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", cir.name], cwd=outdir, stdout=fh,
                              stderr=subprocess.STDOUT)
    if proc.returncode != 0 or not data.exists():
        fail(f"ngspice failed on {cir} (see {log})")
    d = np.loadtxt(data)
    if d.ndim != 2 or d.shape[0] < 100:
        fail(f"{data}: no waveform")
    return d


def edges(d: np.ndarray, vdd: float):
    t, out = d[:, 0], d[:, 2]
    rise = measure.crossings(t, out, 0.5 * vdd, "rise")
    fall = measure.crossings(t, out, 0.5 * vdd, "fall")
    return rise, fall


def main() -> None:
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    outdir = Path(env("SIGNOFF_DIR")) / "mmd_tb_ratio"
    outdir.mkdir(parents=True, exist_ok=True)
    vdd = float(env("SIGNOFF_VDD"))
    env("SPICE_USERINIT_DIR")
    global F_IN
    fin_ghz = os.environ.get("SIGNOFF_MMD_FIN_GHZ", "")
    if fin_ghz:
        try:
            F_IN = float(fin_ghz) * 1e9
        except ValueError:
            fail(f"mmd_fin_ghz: not a number: {fin_ghz!r}")
        if not 1.0e9 <= F_IN <= 8.0e9:
            fail(f"mmd_fin_ghz: {fin_ghz} GHz is outside 1-8 GHz")
        print(f"mmd_tb_ratio: input at {F_IN / 1e9:.4f} GHz", file=sys.stderr)
    T = 1.0 / F_IN

    # run 1: ratio 28 only, for the first edges and the high time
    tstop1 = (SETTLE_PERIODS + 1.6) * 28 * T
    d = run(outdir, 1, deck(header, netlist, vdd, [], tstop1, "@DATA@"))
    rise, fall = edges(d, vdd)
    rise = rise[rise > (SETTLE_PERIODS - 1) * 28 * T]
    if rise.size < 2:
        fail("run 1: fewer than two rising edges of out after settling")
    fl = fall[fall > rise[0]]
    if fl.size == 0:
        fail("run 1: no falling edge of out")
    high28 = fl[0] - rise[0]
    # the high time grows by one input period a unit of ratio (it ends a
    # fixed number of input periods after the last read of p)
    r0 = rise[0]

    def predict(r_first):
        """Rising and falling edges predicted from r_first (a rising edge
        before the first write) with the contract's intervals."""
        intervals = [28, 28] + SEQUENCE  # interval k starts at rising edge k
        r = [r_first]
        for n_k in intervals:
            r.append(r[-1] + n_k * T)
        f = [r[k] + high28 + (intervals[k] - 28) * T for k in range(len(intervals))]
        return np.array(r), np.array(f)

    # writes at ticks 1, 2, ...: the tick after rising edge k is fall[k];
    # the first write goes at the tick after the second rising edge measured
    _, f_pred = predict(r0)
    ticks = f_pred[1:1 + len(SEQUENCE)]
    n_periods = 2 + len(SEQUENCE) + 1
    tstop = r0 + n_periods * 30 * T
    runs = 1
    accepted = None
    for n in range(2, MAX_RUNS + 1):
        writes = [(tk + WRITE_DELAY, ratio) for tk, ratio in zip(ticks, SEQUENCE)]
        d = run(outdir, n, deck(header, netlist, vdd, writes, tstop, "@DATA@"))
        runs = n
        rise, fall = edges(d, vdd)
        # the measured tick before each write: the last falling edge before it
        measured = []
        for tw, _ in writes:
            before = fall[fall < tw]
            if before.size == 0:
                fail(f"run {n}: no falling edge of out before the write at {tw:.4e} s")
            measured.append(before[-1])
        measured = np.array(measured)
        off = np.array([tw for tw, _ in writes]) - measured
        if np.all(np.abs(off - WRITE_DELAY) < WRITE_TOL):
            accepted = (d, rise, fall, writes, off)
            break
        ticks = measured  # the next run writes at this run's ticks
    if accepted is None:
        fail(f"the writes did not settle within {WRITE_TOL * 1e12:.0f} ps of "
             f"{WRITE_DELAY * 1e12:.0f} ps after the ticks in {MAX_RUNS} runs")
    d, rise, fall, writes, off = accepted
    t, out = d[:, 0], d[:, 2]

    # the contract: the write at tick k (the fall after rising edge k) sets the
    # interval from rising edge k+1 to k+2
    t_first_write = writes[0][0]
    errors = 0
    checked = 0
    err_max = 0.0
    expected_next = {}
    for tw, ratio in writes:
        before = fall[fall < tw][-1]
        k = int(np.searchsorted(rise, before)) - 1  # rising edge k precedes tick k
        expected_next[k + 1] = ratio
    # from the interval before the first write's (set at the tick before it:
    # 28) to the one that the last write sets
    k_first = int(np.searchsorted(rise, t_first_write)) - 1
    k_last = max(expected_next)
    for k in range(k_first, k_last + 1):
        if k + 1 >= rise.size:
            fail(f"the run ends before rising edge {k + 1}")
        want = expected_next.get(k, 28)
        got = (rise[k + 1] - rise[k]) * F_IN
        checked += 1
        err = abs(got - want)
        err_max = max(err_max, err)
        if err > RATIO_TOL:
            errors += 1
            print(f"mmd_tb_ratio: interval from rising edge {k} ({rise[k] * 1e9:.3f} ns): "
                  f"{got:.3f} input periods, the contract gives {want}", file=sys.stderr)

    # glitches: 20 % and 80 % crossings pair up, one fall per period
    w = (t > rise[k_first] - 0.5 * T) & (t < rise[k_last + 1] + 0.5 * T)
    runts = 0
    for edge in ("rise", "fall"):
        lo = measure.crossings(t[w], out[w], 0.2 * vdd, edge).size
        hi = measure.crossings(t[w], out[w], 0.8 * vdd, edge).size
        runts += abs(lo - hi)
    for a, b in zip(rise[k_first:k_last + 1], rise[k_first + 1:k_last + 2]):
        if np.count_nonzero((fall > a) & (fall < b)) != 1:
            runts += 1

    # the rising edges' phase: against the tank (the source's sine, phase 0 at
    # t = 0) and against fin's rising edges
    fin_rise = measure.crossings(t, d[:, 1], 0.5 * vdd, "rise")
    checked_rise = rise[k_first:k_last + 2]
    spread, phase = measure.circular_spread(checked_rise, T)
    lat = measure.latency_after(checked_rise, fin_rise)
    spread_fin, _ = measure.circular_spread(lat, T)
    for j, k in enumerate(range(k_first, k_last + 2)):
        # after the last write p stays: the last edge starts its ratio again
        starts = expected_next.get(min(k, k_last), 28)
        before = expected_next.get(k - 1, 28)
        print(f"mmd_tb_ratio: rising edge {k} at {rise[k] * 1e9:.4f} ns, interval before "
              f"{before}, after {starts}: phase {phase[j] * 1e12:.3f} ps, "
              f"{lat[j] * 1e12:.3f} ps after fin", file=sys.stderr)
    if spread > EDGE_TOL:
        print(f"mmd_tb_ratio: the rising edges spread by {spread * 1e12:.3f} ps over the "
              f"ratio histories (limit {EDGE_TOL * 1e12:.1f} ps)", file=sys.stderr)

    figs = {
        "ratio_errors": errors,
        "intervals": checked,
        "interval_err_max": err_max,
        "runts": runts,
        "edge_spread_ps": spread * 1e12,
        "edge_spread_fin_ps": spread_fin * 1e12,
        "delay_fin_ps": float(np.mean(lat)) * 1e12,
        "write_delay_ps": float(np.mean(off)) * 1e12,
        "runs": runs,
    }
    for name, val in figs.items():
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")
    if errors or runts or spread > EDGE_TOL:
        sys.exit(1)


if __name__ == "__main__":
    main()

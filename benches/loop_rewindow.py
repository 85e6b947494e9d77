#!/usr/bin/env python3
"""Re-windows one run of the loop bench to shorter settling times (offline).

The loop bench (benches/loop_tb_lock.py) settles T_SETTLE after the
reference's steady start and reads its figures over the last T_WINDOW = 1 us.
The transient is causal: the run's waveform up to a time t does not depend on
how long the run goes on after t, so the window of a run with a shorter
settling time S is the same waveform's window [t_start + S, t_start + S +
T_WINDOW] of the longer run. This script reads a run folder of the loop bench
(its loop.data, the wrdata of the closed run, its deck loop.sp for the
supply, and loop_edges.csv, whose first
reference edge is the steady start) and prints, for each settling time S,
the frequency error (the mean LO frequency over the window, a least-squares
fit over the LO's rising crossings, as the bench) and the largest edge error
(fb - ref over the reference edges in the window), plus the DTC gain's span
over the window from loop_lms.csv.

    python3 benches/loop_rewindow.py RUN_FOLDER [S_us ...]

(default S: 0.10 0.15 0.20 0.25 0.30 0.35 0.40 us). It runs no simulation;
it exits non-zero when a file is missing or garbled or a window does not fit
in the run.
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import measure  # noqa: E402

FREF = 125e6
F_TARGET = 28.7 * FREF
T_WINDOW = 1.0e-6
# wrdata's vectors in the loop bench's order: rafin_cosim's run writes the
# first 7, rafin_core_cosim's also lock.
NAMES = ["ref", "fb", "lo_p", "lo_n", "i_vdd", "vctrl", "clk_div", "lock"]
SETTLES_US = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40]


def read_loop_data(path):
    """(t, {name: vector}) from the bench's loop.data (7 or 8 vectors, a time
    column before each). Raises ValueError on a missing or garbled file."""
    try:
        raw = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if raw.ndim != 2 or raw.shape[1] not in (14, 16) or len(raw) < 1000:
        raise ValueError(f"{path}: {raw.shape} values, not 7 or 8 vectors of a transient")
    return raw[:, 0], {name: raw[:, 2 * k + 1] for k, name in enumerate(NAMES[: raw.shape[1] // 2])}


def deck_vdd(path):
    """The supply of the bench's closed-loop deck (its `vdd vdd 0 V` line):
    the bench's edges are its crossings of vdd / 2. Raises ValueError when
    the deck or the line is missing."""
    try:
        found = re.search(r"^vdd vdd 0 ([-+0-9.eE]+)\s*$", Path(path).read_text(), re.M)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not found:
        raise ValueError(f"{path}: no 'vdd vdd 0 V' line")
    return float(found.group(1))


def rewindow(t, w, vdd, t_start, settles, window=T_WINDOW, f_target=F_TARGET):
    """For each settling time S (s) in `settles`: the window [t_start + S,
    t_start + S + window] of the run (t, w: the time axis and the vectors
    ref, fb, lo_p, lo_n), its |frequency error| (ppm) and its largest edge
    error |fb - ref| (s). Returns a list of dicts (settle_s, t0, t1,
    freq_error_ppm, phase_error_s). Raises ValueError for a negative
    settling time or a window that ends after the run."""
    ref = measure.crossings(t, w["ref"], 0.5 * vdd, "rise")
    fb = measure.crossings(t, w["fb"], 0.5 * vdd, "rise")
    lo = measure.crossings(t, w["lo_p"] - w["lo_n"], 0.0, "rise")
    out = []
    for s in settles:
        if not (np.isfinite(s) and s >= 0):
            raise ValueError(f"rewindow: settling time {s} is not a finite time >= 0")
        t0 = t_start + s
        t1 = t0 + window
        if t[-1] < t1 <= t[-1] + 5e-12:
            # the bench's own window: ngspice ends at its stop time within
            # rounding, and the bench's window ends at the last point
            t1 = t[-1]
            t0 = t1 - window
        if t1 > t[-1]:
            raise ValueError(f"rewindow: the window of {s * 1e6:.3f} us ends at {t1 * 1e9:.3f} ns, "
                             f"after the run's {t[-1] * 1e9:.3f} ns")
        f = measure.mean_frequency(measure.window(lo, t0, t1))
        qnc = measure.phase_error_max(ref, fb, t0, t1, max_gap=2e-9)
        out.append({"settle_s": float(s), "t0": t0, "t1": t1,
                    "freq_error_ppm": abs(measure.ppm_error(f, f_target)), "phase_error_s": qnc})
    return out


def gain_span(t_log, gain, t0, t1):
    """max - min of the logged gain (codes) over the ticks in [t0, t1]."""
    inside = (t_log >= t0) & (t_log <= t1)
    if not inside.any():
        raise ValueError(f"gain_span: no logged tick in [{t0 * 1e9:.1f}, {t1 * 1e9:.1f}] ns")
    return float(gain[inside].max() - gain[inside].min())


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1])
    settles = [float(x) * 1e-6 for x in argv[2:]] or [s * 1e-6 for s in SETTLES_US]
    try:
        t, w = read_loop_data(folder / "loop.data")
        edges = np.loadtxt(folder / "loop_edges.csv", delimiter=",", ndmin=2)
        lms = np.loadtxt(folder / "loop_lms.csv", delimiter=",", ndmin=2)
        if edges.shape[1] != 2 or lms.shape[1] != 2:
            raise ValueError("loop_edges.csv and loop_lms.csv must have two columns")
        vdd = deck_vdd(folder / "loop.sp")
        t_start = float(edges[0, 0])
        rows = rewindow(t, w, vdd, t_start, settles)
        print(f"# run {folder}: steady start {t_start * 1e9:.3f} ns, run ends {t[-1] * 1e9:.3f} ns")
        print("settle_us  window_ns            freq_error_ppm  phase_error_ps  gain_span_codes")
        for r in rows:
            span = gain_span(lms[:, 0], lms[:, 1], r["t0"], r["t1"])
            print(f"{r['settle_s'] * 1e6:9.3f}  {r['t0'] * 1e9:7.1f}-{r['t1'] * 1e9:7.1f}  "
                  f"{r['freq_error_ppm']:14.3f}  {r['phase_error_s'] * 1e12:14.2f}  {span:15.3f}")
    except (OSError, ValueError) as error:
        print(f"loop_rewindow failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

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
  - ratio 29 (p3..p0 = 1101) at each input frequency of FREQS_GHZ;
  - ratios 28 (1100) and 30 (1110) at 3.5875 GHz (28.7 x 125 MHz) and at the
    highest frequency where 29 was right (stepping down the sweep if 28 or 30
    is wrong there).
Each run lasts SETTLE_PERIODS + MEAS_PERIODS output periods; the rising edges
of out (at vdd/2) after the first SETTLE_PERIODS periods are measured. A run is
right when it has MEAS_PERIODS measured periods, each equal to the ratio in
input periods within RATIO_TOL, and out swings rail to rail (below 10 % and
above 90 % of vdd).

Figures printed (name = number), all schematic (transistor) figures at the
corner of the run:
  fmax_ghz     highest frequency of the sweep at which ratios 28, 29 and 30 are
               all right, and 29 is right at every lower frequency of the sweep
  fnext_ghz    the next frequency of the sweep, where a ratio is wrong (0 when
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

Environment (set by signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD, SPICE_USERINIT_DIR. Exits non-zero when an ngspice
run fails or a figure cannot be measured.
"""

from __future__ import annotations

import concurrent.futures
import subprocess
import time
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import measure  # noqa: E402
from rafin.bench import env, fail  # noqa: E402

F_OP = 3.5875e9  # 28.7 x 125 MHz, the loop bench's VCO frequency
# The sweep: below, at and above the band (3.55-3.70 GHz; band 15's top is
# 3.82 GHz at ss and 3.92 GHz at tt), up to 6 GHz.
FREQS_GHZ = [3.0, 3.5875, 3.8, 4.0, 4.5, 5.0, 5.5, 6.0]
P_OF_RATIO = {28: (0, 0, 1, 1), 29: (1, 0, 1, 1), 30: (0, 1, 1, 1)}  # p0 p1 p2 p3
AMP = 0.3  # tank amplitude on each side, V
SETTLE_PERIODS = 2.0  # power-up: the buffer's bias settles in a few ns, the chain falls into step within a period
MEAS_PERIODS = 4
RATIO_TOL = 0.02  # input periods: a wrong ratio is off by a whole period
# 50 time steps per input period: the project's rule for frequency (trap)
STEPS_PER_CYCLE = 50
# One ngspice process at a time: signoff hands each run of a bench one core.
JOBS = 1



def deck(header: str, netlist: str, f: float, ratio: int, data: Path) -> str:
    p = P_OF_RATIO[ratio]
    tstep = 1.0 / f / STEPS_PER_CYCLE
    tstop = (SETTLE_PERIODS + MEAS_PERIODS + 0.5) * ratio / f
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
        "set wr_singlescale",
        "* uic: the run starts from every node at 0 V with the supply on, a power-up;",
        "* the operating point of the dynamic divider with the buffer's input",
        "* biased at its trip point failed to converge at ss (even with rshunt),",
        "* and the first SETTLE_PERIODS periods are not measured anyway",
        f"tran {tstep:.4g} {tstop:.6g} 0 {tstep:.4g} uic",
        f"wrdata {data} v(fin) v(out) i(Vdd) v(xmmd.m0)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_one(header, netlist, outdir: Path, f: float, ratio: int):
    tag = f"f{f / 1e9:.4f}_r{ratio}".replace(".", "p")
    data = outdir / f"{tag}.dat"
    cir = outdir / f"{tag}.cir"
    log = outdir / f"{tag}.log"
    cir.write_text(deck(header, netlist, f, ratio, data))
    if data.exists():
        data.unlink()
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", cir.name], cwd=outdir, stdout=fh,
                              stderr=subprocess.STDOUT)
    if proc.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed on {cir} (see {log})")
    d = np.loadtxt(data)
    if d.ndim != 2 or d.shape[0] < 100:
        raise RuntimeError(f"{data}: no waveform")
    return {"f": f, "ratio": ratio, "t": d[:, 0], "fin": d[:, 1], "out": d[:, 2],
            "idd": -d[:, 3], "m0": d[:, 4]}


def judge(r: dict, vdd: float) -> dict:
    """Whether the run divides right; its measured rising edges."""
    t, out, f, ratio = r["t"], r["out"], r["f"], r["ratio"]
    t_settle = SETTLE_PERIODS * ratio / f
    res = {"ok": False, "why": ""}
    tail = t > t_settle
    if out[tail].min() > 0.1 * vdd or out[tail].max() < 0.9 * vdd:
        res["why"] = f"out swings {out[tail].min():.2f}-{out[tail].max():.2f} V"
        return res
    rise = measure.crossings(t, out, 0.5 * vdd, "rise")
    rise = rise[rise > t_settle - 0.5 * ratio / f]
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

    def batch(jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as ex:
            futs = {ex.submit(run_one, header, netlist, outdir, f, k): (f, k) for f, k in jobs}
            for fut in concurrent.futures.as_completed(futs):
                key = futs[fut]
                try:
                    r = fut.result()
                except RuntimeError as exc:
                    fail(str(exc))
                results[key] = (r, judge(r, vdd))
                j = results[key][1]
                print(f"mmd_tb_fmax: {corner} fin {key[0] / 1e9:.4f} GHz ratio {key[1]}: "
                      f"{'right' if j['ok'] else 'WRONG: ' + j['why']}", file=sys.stderr)

    freqs = [g * 1e9 for g in FREQS_GHZ]
    batch([(f, 29) for f in freqs] + [(F_OP, 28), (F_OP, 30)])

    # highest frequency with 29 right there and at every lower frequency
    top = -1
    for i, f in enumerate(freqs):
        if not results[(f, 29)][1]["ok"]:
            break
        top = i
    # 28 and 30 at that frequency too; step down while either is wrong
    while top >= 0:
        f = freqs[top]
        need = [(f, k) for k in (28, 30) if (f, k) not in results]
        if need:
            batch(need)
        if all(results[(f, k)][1]["ok"] for k in (28, 30)):
            break
        top -= 1
    if top < 0:
        fail("no frequency of the sweep divides right")
    fmax = freqs[top]
    fnext = freqs[top + 1] if top + 1 < len(freqs) else 0.0

    figs = {"fmax_ghz": fmax / 1e9, "fnext_ghz": fnext / 1e9}
    errs = []
    for k in (28, 29, 30):
        r, j = results[(F_OP, k)]
        if not j["ok"]:
            fail(f"ratio {k} is wrong at 3.5875 GHz: {j['why']}")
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
            if n < MEAS_PERIODS or m < MEAS_PERIODS - 1:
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

    for name, val in figs.items():
        if not np.isfinite(val):
            fail(f"{name} is not finite")
        print(f"{name} = {val:.6g}")
    print(f"ngspice_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""mmd bench: the multi-modulus divider's highest input frequency, its output
edge against the input clock for each ratio, its high time against the DTC's
delay, its dynamic nodes, and its power.

What it runs: the divider buffer rafin_divbuf, driven from the tank's signal,
feeding rafin_mmd (four 2/3 cells, rafin_div23_tspc and three rafin_div23,
with the output stage and the p reload; the first cell's flag comes from a
retiming flop clocked by fin), whose output drives the DTC (rafin_dtc), at
the corner that signoff gives it. rafin_mmd is the level above the leaf
cells, so this script includes analog/rafin_mmd.spice itself after the cells
of $SIGNOFF_NETLIST.

Stimulus and loads:
  - the tank: a differential sine of TANK_AMP a side around vdd, each side
    through R_TANK, the loaded tank's resistance seen from one side at
    resonance (rafin_vco's header: Rp 670 ohm to 1.03 kohm differential, so
    335-515 ohm a side; the largest is taken). TANK_AMP is 5 % below the
    least single-ended amplitude that the vco bench gave in the top bands
    reached so far (band 13 at vctrl 0.3 V: 0.398 V at ss, 0.41 V at ss
    cold, tt and ff hot; schematic, a vco run of 2026-12-19 whose bands 14
    and 15 had not finished);
  - p0..p3: DC levels through 500 ohm (a logic gate's output resistance);
  - out: the DTC itself (rafin_dtc on its own supply, code DTC_CODE, the
    longest delay), its output loaded by 10 fF for the PFD, the sense flop
    and wire (rafin_pll's estimate), and 5 fF of wire on out.
One supply feeds the buffer and the divider; its mean current gives the power.

Runs (one ngspice deck each, at most JOBS at once, each SETTLE_PERIODS +
MEAS_PERIODS output periods, 50 time steps an input period):
  - 3.5875 GHz (28.7 x 125 MHz, the loop's frequency), ratios 28, 29, 30:
    the edge, high-time and power figures, and the first point of the
    search;
  - F_LOW (3.0 GHz, below the lowest frequency in use, 3.2-3.4 GHz for
    band 0 at the slow corners), ratio 30: the longest hold of the dynamic
    nodes, for the hold figures;
  - the search for the highest frequency: at each frequency of GRID_GHZ
    upward, ratios 29 and 28 (30 too when both are right) until one is
    wrong, then BISECT_STEPS halvings between the last right and the first
    wrong frequency (a limit by count: 0.5 GHz / 2^BISECT_STEPS = 125 MHz).
A run is right when it has MEAS_PERIODS measured periods, each equal to the
ratio in input periods within RATIO_TOL, and out swings rail to rail.

Figures printed (name = number), schematic (transistor) figures at the
corner of the run:
  fmax_ghz       highest frequency found at which 28, 29 and 30 are all
                 right, with every searched frequency below it right
  fnext_ghz      the lowest frequency found wrong above it (0 when none)
  edge_28_ps, edge_29_ps, edge_30_ps   at 3.5875 GHz, out's rising edge
                 (vdd/2) after the fin edge (vdd/2) that launches it: the edge
                 that clocks the first cell's retiming flop high (its output,
                 cell 0's modout m0, rises within half an input period of it), mean over the measured edges
  edge_diff_ps   the largest difference between those three
  edge_src_diff_ps  the same difference with each edge taken against the
                 tank source's own zero crossing before the launching fin
                 edge (so a ratio-dependent delay of the buffer counts too)
  edge_spread_ps the largest max - min of one ratio's measured edges
  high_28_ns, high_29_ns, high_30_ns, low_ns   out's high time at each ratio
                 and the least low time (at 28), at 3.5875 GHz
  high_fmax_ns   the least high time at fmax (ratio 28)
  dtc_lead_ns    at 3.5875 GHz, ratio 28, DTC code 255: from the DTC's output
                 rising edge to out's falling edge (the logic changes the code
                 and p after out falls, so this must be positive), least
  trise_ps, tfall_ps   out's 20-80 % edges at 3.5875 GHz, ratio 28
  z_hold_low_v, z_hold_high_v  at F_LOW, ratio 30: the held output node z's
                 highest level while held low and lowest while held high,
                 away from its edges (its dynamic hold)
  power_uw       mean supply power of buffer + divider at 3.5875 GHz, ratio 28
  ngspice_s      the ngspice run time of all the runs, summed
Environment (set by signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD, SPICE_USERINIT_DIR. Exits non-zero when an ngspice
run fails or a figure cannot be measured.
"""

from __future__ import annotations

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import launch, measure  # noqa: E402
from rafin.bench import env, fail, read_wrdata, run_ngspice  # noqa: E402

F_OP = 3.5875e9  # 28.7 x 125 MHz, the loop bench's VCO frequency
F_LOW = 3.0e9
# band 15's top is 3.82 (ss) to 4.03 GHz (ff); 15 % above is 4.4-4.6 GHz
GRID_GHZ = [4.0, 4.5, 5.0, 5.5, 6.0]
BISECT_STEPS = 2
P_OF_RATIO = {28: (0, 0, 1, 1), 29: (1, 0, 1, 1), 30: (0, 1, 1, 1)}  # p0 p1 p2 p3
TANK_AMP = 0.38  # V a side (see above)
R_TANK = 515.0  # ohm a side
DTC_CODE = 255
SETTLE_PERIODS = 2.0  # power-up: the buffer's bias settles in a few ns, the chain falls into step within a period
MEAS_PERIODS = 4
RATIO_TOL = 0.02  # input periods: a wrong ratio is off by a whole period
STEPS_PER_CYCLE = 50  # the project's rule for frequency (trap)
JOBS = 2  # at most two ngspice processes at once


def deck(header: str, netlist: str, f: float, ratio: int, data: Path) -> str:
    p = P_OF_RATIO[ratio]
    tstep = 1.0 / f / STEPS_PER_CYCLE
    tstop = (SETTLE_PERIODS + MEAS_PERIODS + 0.5) * ratio / f
    lines = [
        f"* mmd_tb_fmax: rafin_divbuf + rafin_mmd + rafin_dtc, fin {f / 1e9:.4f} GHz, ratio {ratio}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog" / "rafin_mmd.spice"}"',
        "* buffer and divider on one supply (their power); the DTC on its own",
        "Vdd vdd 0 {vdd}",
        "Vdtc vddt 0 {vdd}",
        f"* the tank: {TANK_AMP} V a side around vdd, through {R_TANK:g} ohm a side",
        f"Vsp sp 0 sin({{vdd}} {TANK_AMP} {f:.6g})",
        f"Vsn sn 0 sin({{vdd}} {-TANK_AMP} {f:.6g})",
        f"Rsp sp inp {R_TANK:g}",
        f"Rsn sn inn {R_TANK:g}",
        "Xbuf inp inn fin vdd 0 rafin_divbuf",
        "Xmmd fin p0 p1 p2 p3 out vdd 0 rafin_mmd",
    ]
    for k, bit in enumerate(p):
        lines.append(f"Vp{k} p{k}s 0 {'{vdd}' if bit else '0'}")
        lines.append(f"Rp{k} p{k}s p{k} 500")
    dbits = " ".join(f"d{k}" for k in range(8))
    for k in range(8):
        lines.append(f"Vd{k} d{k} 0 {'{vdd}' if (DTC_CODE >> k) & 1 else '0'}")
    lines += [
        "* out's load: the DTC (code held), its output's load and out's wire",
        f"Xdtc out fb {dbits} vddt 0 rafin_dtc",
        "Cfb fb 0 10f",
        "Cwire out 0 5f",
        "* trapezoidal integration, as every deck of the project (no numerical",
        "* damping of the edges)",
        ".options method=trap",
        ".control",
        "* uic: the run starts from every node at 0 V with the supply on, a power-up;",
        "* the operating point of the dynamic divider with the buffer's input",
        "* biased at its trip point failed to converge at ss (even with rshunt),",
        "* and the first SETTLE_PERIODS periods are not measured anyway",
        f"tran {tstep:.4g} {tstop:.6g} 0 {tstep:.4g} uic",
        f"wrdata {data} v(fin) v(out) i(Vdd) v(xmmd.m0) v(fb) v(xmmd.z)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_one(header, netlist, outdir: Path, f: float, ratio: int):
    tag = f"f{f / 1e9:.4f}_r{ratio}".replace(".", "p")
    data = outdir / f"{tag}.dat"
    cir = outdir / f"{tag}.cir"
    if data.exists():
        data.unlink()
    seconds = run_ngspice(cir, deck(header, netlist, f, ratio, data))
    t, (fin, out, i_dd, m0, fb, z) = read_wrdata(data, 6)
    return {"f": f, "ratio": ratio, "t": t, "fin": fin, "out": out, "idd": -i_dd,
            "m0": m0, "fb": fb, "z": z, "seconds": seconds}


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


def highs_lows(r, rise, vdd):
    fall = measure.crossings(r["t"], r["out"], 0.5 * vdd, "fall")
    highs, lows, falls = [], [], []
    for a, b in zip(rise[:-1], rise[1:]):
        fl = fall[(fall > a) & (fall < b)]
        if fl.size != 1:
            fail(f"f {r['f'] / 1e9:.4f} GHz ratio {r['ratio']}: {fl.size} falling edges in one period")
        highs.append(fl[0] - a)
        lows.append(b - fl[0])
        falls.append(fl[0])
    return np.array(highs), np.array(lows), np.array(falls)


def main() -> None:
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    outdir = Path(env("SIGNOFF_DIR")) / "mmd_tb_fmax"
    outdir.mkdir(parents=True, exist_ok=True)
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    env("SPICE_USERINIT_DIR")

    results = {}

    def batch(jobs):
        jobs = [j for j in jobs if j not in results]
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as ex:
            futs = {ex.submit(run_one, header, netlist, outdir, f, k): (f, k) for f, k in jobs}
            for fut in concurrent.futures.as_completed(futs):
                key = futs[fut]
                r = fut.result()
                results[key] = (r, judge(r, vdd))
                j = results[key][1]
                print(f"mmd_tb_fmax: {corner} fin {key[0] / 1e9:.4f} GHz ratio {key[1]}: "
                      f"{'right' if j['ok'] else 'WRONG: ' + j['why']} ({r['seconds']:.0f} s)",
                      file=sys.stderr)

    def right(f):
        # 29 and 28 first (the ratio with cell 0's swallow and the one
        # without), 30 only when both are right
        batch([(f, 29), (f, 28)])
        if not (results[(f, 29)][1]["ok"] and results[(f, 28)][1]["ok"]):
            return False
        batch([(f, 30)])
        return results[(f, 30)][1]["ok"]

    # the loop's frequency and the hold run first: their figures are needed
    batch([(F_OP, 28), (F_OP, 29), (F_OP, 30), (F_LOW, 30)])
    if not all(results[(F_OP, k)][1]["ok"] for k in (28, 29, 30)):
        fail("ratio 28, 29 or 30 is wrong at 3.5875 GHz")
    lo, hi = F_OP, None
    for g in GRID_GHZ:
        f = g * 1e9
        if f <= F_OP:
            continue
        if right(f):
            lo = f
        else:
            hi = f
            break
    if hi is not None:
        for _ in range(BISECT_STEPS):
            mid = 0.5 * (lo + hi)
            if right(mid):
                lo = mid
            else:
                hi = mid
    figs = {"fmax_ghz": lo / 1e9, "fnext_ghz": (hi or 0.0) / 1e9}

    # edges against their launching fin edge, per ratio, at 3.5875 GHz
    T = 1.0 / F_OP
    means, src_means, spreads = [], [], []
    for k in (28, 29, 30):
        r, j = results[(F_OP, k)]
        rise = j["rise"]
        fr = measure.crossings(r["t"], r["fin"], 0.5 * vdd, "rise")
        m0 = measure.crossings(r["t"], r["m0"], 0.5 * vdd, "rise")
        try:
            d = launch.launch_delays(rise, fr, m0, 0.5 * T)
        except ValueError as exc:
            fail(f"ratio {k}: {exc}")
        # the tank source's falling zero crossing (vsp = vdd + A sin(2 pi f t)
        # falls through vdd at (n + 1/2) T) before each launching fin edge:
        # fin rises as inp falls (three inversions in the buffer)
        t_launch = rise - d
        t_src = (np.floor(t_launch / T - 0.5) + 0.5) * T
        means.append(float(np.mean(d)))
        src_means.append(float(np.mean(rise - t_src)))
        spreads.append(float(np.ptp(d)))
        figs[f"edge_{k}_ps"] = means[-1] * 1e12
    figs["edge_diff_ps"] = launch.largest_difference(means) * 1e12
    figs["edge_src_diff_ps"] = launch.largest_difference(src_means) * 1e12
    figs["edge_spread_ps"] = max(spreads) * 1e12

    # high and low times, the DTC's lead, edges and power at 3.5875 GHz
    low_min = []
    for k in (28, 29, 30):
        r, j = results[(F_OP, k)]
        highs, lows, falls = highs_lows(r, j["rise"], vdd)
        figs[f"high_{k}_ns"] = float(highs.min()) * 1e9
        low_min.append(lows.min())
        if k == 28:
            t, out = r["t"], r["out"]
            fb_rise = measure.crossings(t, r["fb"], 0.5 * vdd, "rise")
            lead = []
            for a, fl in zip(j["rise"][:-1], falls):
                e = fb_rise[(fb_rise > a) & (fb_rise < fl)]
                if e.size != 1:
                    fail(f"{e.size} DTC output edges within one high time of out")
                lead.append(fl - e[0])
            figs["dtc_lead_ns"] = float(min(lead)) * 1e9
            t0, t1 = j["rise"][0], j["rise"][-1]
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
            figs["power_uw"] = measure.mean_power(t, r["idd"], vdd, t0, t1) * 1e6
    figs["low_ns"] = float(min(low_min)) * 1e9
    r, j = results[(lo, 28)]
    figs["high_fmax_ns"] = float(highs_lows(r, j["rise"], vdd)[0].min()) * 1e9

    # the held node z at F_LOW, ratio 30, away from its edges (0.3 ns)
    if (F_LOW, 30) not in results or not results[(F_LOW, 30)][1]["ok"]:
        fail("ratio 30 is wrong at F_LOW")
    r, j = results[(F_LOW, 30)]
    t, z = r["t"], r["z"]
    rise = j["rise"]
    _, _, falls = highs_lows(r, rise, vdd)
    held_low, held_high = [], []
    for a, fl, b in zip(rise[:-1], falls, rise[1:]):
        w = (t > a + 0.3e-9) & (t < fl - 0.3e-9)
        held_low.append(z[w].max())
        w = (t > fl + 0.3e-9) & (t < b - 0.3e-9)
        held_high.append(z[w].min())
    figs["z_hold_low_v"] = float(max(held_low))
    figs["z_hold_high_v"] = float(min(held_high))
    figs["ngspice_s"] = sum(v[0]["seconds"] for v in results.values())

    for name, val in figs.items():
        if not np.isfinite(val):
            fail(f"{name} is not finite")
        print(f"{name} = {val:.6g}")


if __name__ == "__main__":
    main()

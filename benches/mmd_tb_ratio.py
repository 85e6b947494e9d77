#!/usr/bin/env python3
"""mmd ratio bench: rafin_mmd switching its ratio from one cycle to the next.

What it runs: the divider buffer rafin_divbuf, driven from the tank's signal
(a differential sine of 0.3 V a side around vdd through 50 ohm, as in the mmd
bench), feeding rafin_mmd at 3.5875 GHz (28.7 x 125 MHz; another input
frequency with --at mmd_fin_ghz=F), at the corner that signoff gives it.
rafin_mmd is the level above the leaf cells, so this script includes
analog/rafin_mmd.spice after the cells of $SIGNOFF_NETLIST. out is loaded by
5 fF for the DTC's input and 5 fF of wire (estimates; the DTC is not used
here).

The stimulus acts as the logic does (rtl/rafin_accum.sv): p0..p3 come from
PWL sources through 500 ohm (a logic gate's output resistance) with 50 ps
edges, each change centred 100 ps after a falling edge of out (a tick). The
ratio written at tick k must set the interval from rising edge k+1 to rising
edge k+2 (the timing contract). After a power-up at 28 the sequence SEQUENCE
is written, one ratio a tick; it holds every change between 28, 29 and 30
and a repeat of each, then the ratio pattern of N = 28.7 (28, 29, 29, 28,
29, 29, 29, ...).

One ngspice run places the writes on the run's own ticks: its control
script pauses the transient (stop / resume) just after each edge of out,
reads the edge's vdd/2 crossing (meas, linear between time points, as
measure.crossings), and before the write's ramp begins sets the p sources'
PWL points (alter) for a write centred 100 ps after the tick. The pauses
wait on v(out) alone (a pause on a time sets a time point there), so the
time points stay on the grid of 50 a period; a ramp's corners fall between
time points (a 50 ps ramp holds nine). The first rising edge used, edge 1,
is the first after two output periods (at 28) from fin's first rising edge:
the first output period after the power-up is not settled (at ss its edge
comes 45 ps early), and the next edge still sits 0.008 ps from its later
twins (ss; 0.002 ps at the edge after it). The first write goes at the tick
after edge 1. The run stops 0.3 ns after the rising edge that ends the
interval the last write sets; when out stops switching, at its bound. Every
write is checked afterwards against the ticks of the run's waveform:
centred within WRITE_TOL of 100 ps after the falling edge it follows, one
write a tick.

Checks on the run: every interval from rising edge 1 (its interval at 28 is
set before the first write) onward equals, in input periods, the ratio that
the contract gives within RATIO_TOL; out crosses 20 % and 80 % of vdd the
same number of times in each direction (no runt pulse: a glitch would cross
one level and not the other), and has exactly one falling edge between two
rising edges; the rising edges checked (the first of each checked interval
and the last one's end) have the same phase against the tank's sine within
EDGE_TOL (a spread over ratio histories is a fractional spur that the DTC
cannot remove).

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
  ngspice_s         the bench's wall-clock seconds (its ngspice run)
Exits non-zero when ngspice fails, a figure cannot be measured, or any
interval is wrong or any glitch is seen.

Environment (set by signoff or by hand): SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SPICE_USERINIT_DIR.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import measure  # noqa: E402
from rafin.bench import NGSPICE_FAILED, env, fail  # noqa: E402

F_IN = 3.5875e9  # 28.7 x 125 MHz; --at mmd_fin_ghz=F runs at F GHz instead
AMP = 0.3
# every change between 28, 29 and 30 and a repeat of each, then the pattern
# of N = 28.7 (28.7 x 125 MHz = 3.5875 GHz, the loop bench's), as the logic's
# accumulator gives it: 28, 29, 29, 28, 29, 29, 29, ...
SEQUENCE = [29, 30, 29, 28, 30, 28, 30, 30, 29, 29, 28, 28, 29,
            28, 29, 29, 28, 29, 29, 29, 28, 29, 29, 28, 29]
EDGE_TOL = 0.2e-12  # the rising edge's phase, the same for every ratio history
SKIP_PERIODS = 2  # output periods (at 28) from fin's first edge before edge 1
RATIO_TOL = 0.02
WRITE_DELAY = 100e-12  # p changes this long after a falling edge of out ...
WRITE_EDGE = 50e-12  # ... with edges this long (its middle at WRITE_DELAY)
WRITE_TOL = 5e-12
FIN0_MAX = 3.0e-9  # fin's first edge: 1.0-1.7 ns at tt, up to 2.9 ns at ss
END_MARGIN = 0.3e-9  # the run goes on this long after its last rising edge
STEPS_PER_CYCLE = 50  # the project's rule for frequency (trap)
BIT_OF_P = (0, 1)  # 28, 29, 30 differ in p0 and p1 only (p2 = p3 = 1)


def bits(ratio: int) -> list[int]:
    p = ratio - 16
    return [(p >> k) & 1 for k in range(4)]


def intervals() -> list[int]:
    """The contract's intervals from rising edge 1: 28 (set before the first
    write), then one a write."""
    return [28] + list(SEQUENCE)


def changes(bit: int) -> list[tuple[int, int, int]]:
    """(write index, level before, level after) of each change of one p bit
    over SEQUENCE, from 28."""
    level = bits(28)[bit]
    out = []
    for j, ratio in enumerate(SEQUENCE):
        new = bits(ratio)[bit]
        if new != level:
            out.append((j, level, new))
            level = new
    return out


def pwl_points(vdd: float, bit: int, placeholder: float) -> list[float]:
    """A p bit's PWL points (t0 v0 t1 v1 ...): 28's level at 0, then two
    points a change (its ramp's start and end); the times of the changes
    are placeholders after the run (placeholder + 1 ns, + 2 ns, ...), which
    the run's control script replaces as it places each write."""
    pts = [0.0, bits(28)[bit] * vdd]
    for i, (_, old, new) in enumerate(changes(bit)):
        t = placeholder + (i + 1) * 1e-9
        pts += [t, old * vdd, t + WRITE_EDGE, new * vdd]
    return pts


def tstop_bound(T: float) -> float:
    """The run's bound: fin's start, up to SKIP_PERIODS + 1 output periods to edge 1,
    every interval at its ratio, margins; the run ends before it (its last
    stop) unless out stops switching."""
    return FIN0_MAX + (SKIP_PERIODS + 1) * 28 * T + sum(intervals()) * T + 2e-9


def resume(what: str, data: Path) -> list[str]:
    """Resume the transient to its next pause; when it reached its bound
    instead (out stopped switching), write what it has and say so."""
    return [
        "resume",
        "let n = length(time)",
        "if time[n-1] >= tlim",
        f"  echo mmd_ended waiting for {what}",
        f"  wrdata {data} v(fin) v(out) v(p0) v(p1)",
        "  quit",
        "end",
    ]


def control(vdd: float, T: float, data: Path) -> list[str]:
    """The control script: the writes placed on the run's own ticks."""
    vh = f"{vdd / 2:.6g}"
    tstep = T / STEPS_PER_CYCLE
    tstop = tstop_bound(T)
    seq = intervals()
    index_of_write = {}  # write index -> [(bit, change index)]
    for bit in BIT_OF_P:
        for i, (j, _, _) in enumerate(changes(bit)):
            index_of_write.setdefault(j, []).append((bit, i))
    lines = [
        "set wr_singlescale",
        "set numdgt=12",
        "* the power-up's end: fin's first rising edge",
        f"stop when v(fin) > {vh}",
        f"tran {tstep:.10g} {tstop:.10g} 0 {tstep:.10g} uic",
        f"let tlim = {tstop * (1 - 1e-9):.10g}",
        "let n = length(time)",
        "if time[n-1] >= tlim",
        "  echo mmd_ended waiting for fin",
        "  quit",
        "end",
        f"meas tran fin0 when v(fin)={vh} rise=1",
        "echo mmd_fin0 $&fin0",
    ]
    for bit in BIT_OF_P:
        pts = " ".join(f"{x:.6g}" for x in pwl_points(vdd, bit, tstop))
        lines.append(f"compose pw{bit} values {pts}")
    lines += [
        f"* edge 1: the first rising edge of out {SKIP_PERIODS} output periods after fin0",
        f"let g = fin0 + {SKIP_PERIODS * 28 * T:.6g}",
        "delete all",
        f"stop when v(out) < {vh} when time > $&g",
        *resume("out low before edge 1", data),
        "delete all",
        f"stop when v(out) > {vh}",
        *resume("rising edge 1", data),
        f"meas tran r1 when v(out)={vh} rise=last",
        "echo mmd_rise 1 $&r1",
    ]
    n_periods = len(seq)  # edges 1 .. n_periods + 1
    for k in range(1, n_periods + 1):
        lines += [
            f"* period {k}: interval {seq[k - 1]}; its tick (out is high: the next",
            "* point below vh is the fall's)",
            "delete all",
            f"stop when v(out) < {vh}",
            *resume(f"falling edge {k}", data),
            f"meas tran f{k} when v(out)={vh} fall=last",
        ]
        j = k - 1  # write j goes at tick k (k = 1 .. len(SEQUENCE))
        if j < len(SEQUENCE):
            lines += [
                f"* write {j}: ratio {SEQUENCE[j]}",
                f"let tw{j} = f{k} + {WRITE_DELAY:.6g}",
                f"print tw{j}",
            ]
            for bit, i in index_of_write.get(j, []):
                lines += [
                    f"let pw{bit}[{2 * (1 + 2 * i)}] = tw{j} - {WRITE_EDGE / 2:.6g}",
                    f"let pw{bit}[{2 * (2 + 2 * i)}] = tw{j} + {WRITE_EDGE / 2:.6g}",
                    f"alter @vp{bit}[pwl] = pw{bit}",
                ]
        lines += [
            "delete all",
            f"stop when v(out) > {vh}",
            *resume(f"rising edge {k + 1}", data),
            f"meas tran r{k + 1} when v(out)={vh} rise=last",
            f"echo mmd_rise {k + 1} $&r{k + 1}",
        ]
    lines += [
        f"let g = r{n_periods + 1} + {END_MARGIN:.6g}",
        "delete all",
        "stop when time > $&g",
        "resume",
        f"wrdata {data} v(fin) v(out) v(p0) v(p1)",
        "echo mmd_done",
        "quit",
    ]
    return lines


def deck(header, netlist, vdd, T, data) -> str:
    tstop = tstop_bound(T)
    lines = [
        f"* mmd_tb_ratio: rafin_divbuf + rafin_mmd at {1 / T / 1e9:.4f} GHz, ratio switched each cycle",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog" / "rafin_mmd.spice"}"',
        "Vdd vdd 0 {vdd}",
        f"Vsp sp 0 sin({{vdd}} {AMP} {1 / T:.6g})",
        f"Vsn sn 0 sin({{vdd}} {-AMP} {1 / T:.6g})",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "Xbuf inp inn fin vdd 0 rafin_divbuf",
        "Xmmd fin p0 p1 p2 p3 out vdd 0 rafin_mmd",
        "* p from the logic: PWL levels through a gate's 500 ohm; the changes'",
        "* times are set during the run (see the control script)",
    ]
    for k in range(4):
        if k in BIT_OF_P:
            pts = " ".join(f"{x:.6g}" for x in pwl_points(vdd, k, tstop))
        else:
            pts = f"0 {bits(28)[k] * vdd:.4g}"
        lines.append(f"Vp{k} p{k}s 0 pwl({pts})")
        lines.append(f"Rp{k} p{k}s p{k} 500")
    lines += [
        "* out's load: the DTC's input (estimate) and its wire (estimate)",
        "Cdtc out 0 5f",
        "Cwire out 0 5f",
        "* trapezoidal integration, as every deck of the project",
        ".options method=trap",
        ".control",
        "* uic: a power-up from 0 V (the operating point of the dynamic divider",
        "* with the buffer biased at its trip point does not always converge)",
    ]
    lines += control(vdd, T, data)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(text: str) -> tuple[list[tuple[int, float]], bool]:
    """The writes (index, centre time) that the run's control script echoed,
    and whether it reached its end."""
    writes = [(int(m.group(1)), float(m.group(2)))
              for m in re.finditer(r"^tw(\d+) = (\S+)\s*$", text, re.M)]
    return writes, bool(re.search(r"^mmd_done\s*$", text, re.M))


def check_writes(writes: list[tuple[int, float]], fall: np.ndarray) -> np.ndarray:
    """Each write's delay after the last falling edge before it; every write
    must be there, in order, centred WRITE_DELAY after its tick within
    WRITE_TOL. Returns the delays (s)."""
    if [j for j, _ in writes] != list(range(len(SEQUENCE))):
        fail(f"the run placed writes {[j for j, _ in writes]}, not 0..{len(SEQUENCE) - 1}")
    off = []
    last_tick = -1.0
    for j, tw in writes:
        before = fall[fall < tw]
        if before.size == 0:
            fail(f"no falling edge of out before write {j} at {tw:.4e} s")
        if before[-1] <= last_tick:
            fail(f"write {j} follows the same falling edge as the write before it")
        last_tick = before[-1]
        off.append(tw - before[-1])
    off = np.array(off)
    bad = np.abs(off - WRITE_DELAY) >= WRITE_TOL
    if np.any(bad):
        j = int(np.argmax(bad))
        fail(f"write {j} is {off[j] * 1e12:.2f} ps after its tick, not "
             f"{WRITE_DELAY * 1e12:.0f} +- {WRITE_TOL * 1e12:.0f} ps")
    return off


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
    start = time.monotonic()

    cir = outdir / "ratio_run.cir"
    log = outdir / "ratio_run.log"
    data = outdir / "ratio_run.dat"
    cir.write_text(deck(header, netlist, vdd, T, data))
    if data.exists():
        data.unlink()
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", cir.name], cwd=outdir, stdout=fh,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = NGSPICE_FAILED.search(text)
    writes, done = read_log(text)
    if proc.returncode != 0 or found or not data.exists():
        fail(f"ngspice failed on {cir} (see {log})")
    ended = re.search(r"^mmd_ended (.*)$", text, re.M)
    if ended:
        fail(f"out stopped switching: the run reached its bound {ended.group(1)} (see {log})")
    if not done:
        fail(f"the run ended before its last edge (see {log})")
    d = np.loadtxt(data, ndmin=2)
    if d.shape[1] != 5 or d.shape[0] < 100:
        fail(f"{data}: no waveform")
    t, out = d[:, 0], d[:, 2]
    rise = measure.crossings(t, out, 0.5 * vdd, "rise")
    fall = measure.crossings(t, out, 0.5 * vdd, "fall")
    off = check_writes(writes, fall)
    writes = [(tw, SEQUENCE[j]) for j, tw in writes]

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
        "runs": 1,
    }
    for name, val in figs.items():
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")
    print(f"ngspice_s = {time.monotonic() - start:.0f}")
    if errors or runts or spread > EDGE_TOL:
        sys.exit(1)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""vco bench: the tuning curves of rafin_vco, every band over the control window.

What it runs: the transistor VCO (rafin_vco with its coil, rafin_coil) with its
real loads on the tank -- the divider buffer rafin_divbuf (loaded by the TSPC
2/3 cell rafin_div23_tspc when the netlist holds it, else by a 10 fF estimate
of that cell's clock input) and the output buffer rafin_obuf (50 fF on each
output, the transceiver's LO load) -- at the corner that signoff gives it.

For each band code 0..15 one ngspice deck runs a short transient at each
control voltage of VCTRL_POINTS: the oscillation starts from an initial
condition (the tank held 0.1 V apart at the operating point, then released),
its amplitude settles within about 4 ns, and the mean frequency is the
least-squares slope of the rising zero crossings of v(outp) - v(outn) over the
last SETTLE..STOP window (measure.crossings / measure.mean_frequency).

Stimulus (stand-ins for the neighbouring blocks):
  - vctrl from a DC source through the loop filter's R3 = 15 kohm with its
    C3 = 0.8 pF at vctrl (the filter's output impedance at the VCO);
  - band bits as 0 / vdd levels through 1 kohm (a logic output);
  - 50 uA into itail from a current source (the bias block's VCO reference);
  - separate supplies for the VCO core, the two buffers and the reference,
    so that each current is read on its own.

Figures printed (name = number), all schematic (transistor) figures:
  fmin_ghz            band 0 at vctrl 0.3 V
  fmax_ghz            band 15 at vctrl 0.9 V
  overlap_pct         least overlap of adjacent bands over the window, as a
                      share of the step between their frequencies at 0.6 V
  kvco_bN_mhz_v       Kvco of band N at the window's middle (0.55..0.65 V)
  fmid_bN_ghz         band N at vctrl 0.6 V
  kvco_min_mhz_v, kvco_max_mhz_v   the least and greatest of those
  ivco_ma             VCO core supply current (band 8, 0.6 V)
  ibuf_ma             both buffers' supply current (band 8, 0.6 V)
  pwr_mw              core + buffers + the 50 uA reference, at vdd
  swing_vpp           differential peak-to-peak at the tank (band 8, 0.6 V)
  swing_min_vpp       the least differential peak-to-peak over every point
  vpeak_v             the highest single-ended tank voltage over every point
  cvctrl_ff           small-signal capacitance into vctrl at the DC operating
                      point (band 8, vctrl 0.6 V, 1 MHz)
  divbuf_trise_ps, divbuf_tfall_ps   20-80 % edges of the divider clock,
                      band 15 at 0.9 V (the highest frequency)
  divbuf_vhi_v, divbuf_vlo_v         its high and low levels there (95th and
                      5th percentiles of the waveform)
  divbuf_swing_min_v  the least of that swing (95th - 5th percentile) over
                      every band and control voltage
  obuf_vpp            single-ended swing of the LO output there
  band_3p5875, vctrl_3p5875_v        the band whose 0.6 V frequency is nearest
                      3.5875 GHz (28.7 x 125 MHz) and the control voltage that
                      gives 3.5875 GHz in it (interpolated on its curve)
  div_load_tspc       1 when the TSPC cell loads the divider buffer, 0 when
                      the 10 fF estimate does
It writes vco_tuning.csv (band, vctrl, frequency, swing) for benches/vco_plot.py.

Environment (set by signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SPICE_USERINIT_DIR. Exits non-zero
when an ngspice run fails or any figure cannot be measured.
"""

from __future__ import annotations

import concurrent.futures
import os
import re
import subprocess
import time
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import measure  # noqa: E402
from rafin.bench import env, fail  # noqa: E402

BANDS = list(range(16))
# Control voltages: the window's ends (0.3, 0.9 V), its middle with two
# points 50 mV either side for Kvco, and two more for the curves' shape.
VCTRL_POINTS = [0.3, 0.45, 0.55, 0.6, 0.65, 0.75, 0.9]
V_LO, V_MID, V_HI = 0.3, 0.6, 0.9
K_LO, K_HI = 0.55, 0.65
MID_BAND = 8
F_TARGET = 28.7 * 125e6
# Transient: 4 ps steps (63 in the fastest 252 ps cycle); the trapezoidal
# rule runs the tank slow by about (w h)^2 / 12, 0.07 % (2.5 MHz) at 4 ps
# and 3.6 GHz. Against 2 ps steps (this bench's runs of 2026-12-19 20:39
# UTC at tt, schematic) the 4 ps runs of 22:55 UTC read fmin and fmax 1.5
# and 1.4 MHz lower, Kvco 0.9 % higher (band 8: 161.4 against 160.0 MHz/V)
# and the overlap 1.6 points higher, in half the time (652 s against 1361 s
# of ngspice): far inside the rows' margins (over 100 MHz, and 70 points of
# overlap). 8 ns, of which the last 3.5 ns (11 cycles or more) are measured
# once the amplitude has settled (the frequency moves by less than 0.2 MHz
# after 4.5 ns).
TSTEP = 4e-12
TSTOP = 8e-9
SETTLE = 4.5e-9
# One ngspice process at a time: signoff hands each run of a bench one of
# the machine's cores, and a second process here would share it with
# another bench's run (in CI, five vco runs of two processes each put 13
# processes on 8 cores and slowed the loop, the critical path).
JOBS = 1



def has_tspc(netlist: Path) -> bool:
    text = netlist.read_text()
    return re.search(r"^\s*\.subckt\s+rafin_div23_tspc\b", text, re.I | re.M) is not None


def common_deck(header: str, netlist: str, band: int, tspc: bool) -> str:
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [
        f"* vco_tb_tune: rafin_vco band {band} with its loads",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "* trapezoidal integration: the project's method for oscillators (no",
        "* numerical damping of the tank, unlike gear)",
        ".options method=trap",
        "Vvco vddv 0 {vdd}",
        "Vbuf vddb 0 {vdd}",
        "Vref vddr 0 {vdd}",
        "* the bias block's 50 uA VCO reference",
        "Iref vddr itail 50u",
        "* control voltage through the loop filter's R3 with its C3",
        "Vctl vcs 0 0.6",
        "R3 vcs vctrl 15k",
        "C3 vctrl 0 0.8p",
    ]
    for k, b in enumerate(bits):
        lines.append(f"Vb{k} b{k}s 0 {{{b}*vdd}}")
        lines.append(f"Rb{k} b{k}s b{k} 1k")
    lines += [
        "Xvco vctrl b0 b1 b2 b3 outp outn itail vddv 0 rafin_vco",
        "Xdb outp outn dclk vddb 0 rafin_divbuf",
    ]
    if tspc:
        lines += [
            "* the divider's first 2/3 cell as the divider buffer's load (divide by 2)",
            "Vdiv vddd 0 {vdd}",
            "Xd23 dclk 0 0 dfo dmo vddd 0 rafin_div23_tspc",
            "* its outputs' loads: the next 2/3 cell's clock input and wire",
            "Cdfo dfo 0 10f",
            "Cdmo dmo 0 2f",
        ]
    else:
        lines += [
            "* the TSPC 2/3 cell's clock input, estimated (the cell is not in the netlist)",
            "Cdl dclk 0 10f",
        ]
    lines += [
        "Xob outp outn lop lon vddb 0 rafin_obuf",
        "* the transceiver's LO load: 50 fF a side (mixer switch gates and wire)",
        "Clp lop 0 50f",
        "Cln lon 0 50f",
    ]
    return "\n".join(lines) + "\n"


def tran_deck(header: str, netlist: str, band: int, tspc: bool, outdir: Path) -> str:
    deck = common_deck(header, netlist, band, tspc)
    deck += ".ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    for i, vc in enumerate(VCTRL_POINTS):
        out = outdir / f"b{band:02d}_v{i}.dat"
        deck += (
            f"alter Vctl dc = {vc}\n"
            f"tran {TSTEP:g} {TSTOP:g}\n"
            "let vd = v(outp) - v(outn)\n"
            "let ivco = -i(Vvco)\n"
            "let ibuf = -i(Vbuf)\n"
            f"wrdata {out} vd v(outp) v(outn) ivco ibuf v(dclk) v(lop)\n"
            "destroy all\n"
        )
    deck += "quit\n.endc\n.end\n"
    return deck


def ac_deck(header: str, netlist: str, tspc: bool, outfile: Path) -> str:
    deck = common_deck(header, netlist, MID_BAND, tspc)
    # vctrl driven straight from the source for the input capacitance
    deck = deck.replace("R3 vcs vctrl 15k", "R3 vcs vctrl 1m").replace(
        "Vctl vcs 0 0.6", "Vctl vcs 0 dc 0.6 ac 1"
    ).replace("C3 vctrl 0 0.8p\n", "")
    deck += (
        ".control\n"
        "ac lin 1 1e6 1e6\n"
        "let cin = imag(-i(Vctl)) / (2*pi*1e6)\n"
        f"print cin > {outfile}\n"
        "quit\n.endc\n.end\n"
    )
    return deck


def run(deck_path: Path, workdir: Path) -> None:
    log = deck_path.with_suffix(".log")
    with open(log, "w") as fh:
        proc = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=workdir, stdout=fh,
            stderr=subprocess.STDOUT,
        )
    text = log.read_text(errors="replace")
    bad = re.search(r"(?im)^.*(error|aborted|timestep too small|singular matrix).*$", text)
    if proc.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit code {proc.returncode}"
        raise RuntimeError(f"ngspice failed on {deck_path.name}: {why} (see {log})")


def load(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise RuntimeError(f"missing output {path}")
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise RuntimeError(f"garbled output {path}")
    return {n: data[:, k] for k, n in enumerate(names)}


def edges_20_80(t, v, vlo, vhi):
    """Mean 20-80 % rise and fall times of a clock over its record."""
    lo = vlo + 0.2 * (vhi - vlo)
    hi = vlo + 0.8 * (vhi - vlo)
    r_lo = measure.crossings(t, v, lo, "rise")
    r_hi = measure.crossings(t, v, hi, "rise")
    f_hi = measure.crossings(t, v, hi, "fall")
    f_lo = measure.crossings(t, v, lo, "fall")
    rise = [h - l for l in r_lo for h in r_hi[r_hi > l][:1]]
    fall = [l - h for h in f_hi for l in f_lo[f_lo > h][:1]]
    if len(rise) < 3 or len(fall) < 3:
        raise ValueError("divider clock: too few full edges")
    return float(np.mean(rise)), float(np.mean(fall))


def main() -> None:
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    outdir = Path(env("SIGNOFF_DIR")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(env("SIGNOFF_VDD"))
    outdir.mkdir(parents=True, exist_ok=True)
    for p in (header, netlist):
        if not Path(p).is_file():
            fail(f"{p} does not exist")
    tspc = has_tspc(Path(netlist))

    decks = []
    for b in BANDS:
        d = outdir / f"vco_tune_b{b:02d}.sp"
        d.write_text(tran_deck(header, netlist, b, tspc, outdir))
        decks.append(d)
    acd = outdir / "vco_cvctrl.sp"
    acout = outdir / "vco_cvctrl.txt"
    acd.write_text(ac_deck(header, netlist, tspc, acout))
    decks.append(acd)

    start = time.monotonic()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=JOBS)
    futures = [pool.submit(run, d, outdir) for d in decks]
    for fu in concurrent.futures.as_completed(futures):
        try:
            fu.result()
        except RuntimeError as exc:
            # stop at the first failed run: drop the decks not yet started
            pool.shutdown(wait=True, cancel_futures=True)
            fail(str(exc))
    pool.shutdown(wait=True)
    print(f"ngspice_s = {time.monotonic() - start:.0f}")

    freq = np.zeros((len(BANDS), len(VCTRL_POINTS)))
    vpp = np.zeros_like(freq)
    dswing = np.zeros_like(freq)
    vpeak = 0.0
    for b in BANDS:
        for i, vc in enumerate(VCTRL_POINTS):
            w = load(outdir / f"b{b:02d}_v{i}.dat")
            t, vd = w["time"], w["vd"]
            keep = t >= SETTLE
            edges = measure.window(measure.crossings(t, vd, 0.0, "rise"), SETTLE, TSTOP)
            if edges.size < 10:
                fail(f"band {b}, vctrl {vc} V: no steady oscillation ({edges.size} edges)")
            freq[b, i] = measure.mean_frequency(edges)
            vpp[b, i] = vd[keep].max() - vd[keep].min()
            # steady, not a decaying ring: the swing of the last half of the
            # window within 2 % of the first half's, and above 0.2 V
            half = 0.5 * (SETTLE + TSTOP)
            a1 = np.ptp(vd[keep & (t < half)])
            a2 = np.ptp(vd[t >= half])
            if a2 < 0.2 or a2 < 0.98 * a1:
                fail(f"band {b}, vctrl {vc} V: no steady oscillation "
                     f"(swing {a1:.3f} V then {a2:.3f} V)")
            vpeak = max(vpeak, float(w["v(outp)"][keep].max()), float(w["v(outn)"][keep].max()))
            dk = w["v(dclk)"][keep]
            dswing[b, i] = float(np.percentile(dk, 95) - np.percentile(dk, 5))

    ilo, imid, ihi = (VCTRL_POINTS.index(v) for v in (V_LO, V_MID, V_HI))
    klo, khi = VCTRL_POINTS.index(K_LO), VCTRL_POINTS.index(K_HI)
    fmin_b, fmid_b, fmax_b = freq[:, ilo], freq[:, imid], freq[:, ihi]
    try:
        overlap = measure.band_overlap_pct(fmin_b, fmax_b, fmid_b)
        kv = [measure.kvco(freq[b, klo], freq[b, khi], K_LO, K_HI) for b in BANDS]
    except ValueError as exc:
        fail(str(exc))

    # currents and swing in the middle band at the window's middle
    w = load(outdir / f"b{MID_BAND:02d}_v{imid}.dat")
    t = w["time"]
    ivco = measure.mean_power(t, w["ivco"], 1.0, SETTLE, TSTOP)
    ibuf = measure.mean_power(t, w["ibuf"], 1.0, SETTLE, TSTOP)
    if not (ivco > 0 and ibuf > 0):
        fail("supply currents are not positive")

    # divider clock and LO output at the highest frequency
    w = load(outdir / f"b{BANDS[-1]:02d}_v{ihi}.dat")
    t = w["time"]
    keep = t >= SETTLE
    dclk = w["v(dclk)"]
    vhi = float(np.percentile(dclk[keep], 95))
    vlo = float(np.percentile(dclk[keep], 5))
    try:
        trise, tfall = edges_20_80(t[keep], dclk[keep], vlo, vhi)
    except ValueError as exc:
        fail(str(exc))
    lop = w["v(lop)"][keep]
    obuf_vpp = float(lop.max() - lop.min())

    # input capacitance at vctrl
    text = acout.read_text() if acout.is_file() else ""
    m = re.search(r"cin\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        fail("cvctrl: no result in the ac run")
    cin = float(m.group(1))

    # preset of the loop: band nearest 3.5875 GHz at mid-window, its vctrl
    best = int(np.argmin(np.abs(fmid_b - F_TARGET)))
    fb = freq[best]
    if not (fb[0] <= F_TARGET <= fb[-1]) or np.any(np.diff(fb) <= 0):
        fail(f"band {best} does not reach {F_TARGET/1e9:.4f} GHz monotonically")
    vc_target = float(np.interp(F_TARGET, fb, VCTRL_POINTS))

    with open(outdir / "vco_tuning.csv", "w") as fh:
        fh.write(f"# vco_tb_tune, corner {corner}, vdd {vdd} V, schematic\n")
        fh.write("band,vctrl_v,freq_ghz,vdiff_pp_v\n")
        for b in BANDS:
            for i, vc in enumerate(VCTRL_POINTS):
                fh.write(f"{b},{vc:.3f},{freq[b, i]/1e9:.6f},{vpp[b, i]:.4f}\n")

    out = [
        ("fmin_ghz", fmin_b[0] / 1e9),
        ("fmax_ghz", fmax_b[-1] / 1e9),
        ("overlap_pct", overlap),
    ]
    out += [(f"kvco_b{b}_mhz_v", kv[b] / 1e6) for b in BANDS]
    out += [(f"fmid_b{b}_ghz", fmid_b[b] / 1e9) for b in BANDS]
    out += [
        ("kvco_min_mhz_v", min(kv) / 1e6),
        ("kvco_max_mhz_v", max(kv) / 1e6),
        ("ivco_ma", ivco * 1e3),
        ("ibuf_ma", ibuf * 1e3),
        ("pwr_mw", vdd * (ivco + ibuf + 50e-6) * 1e3),
        ("swing_vpp", vpp[MID_BAND, imid]),
        ("swing_min_vpp", vpp.min()),
        ("vpeak_v", vpeak),
        ("cvctrl_ff", cin * 1e15),
        ("divbuf_trise_ps", trise * 1e12),
        ("divbuf_tfall_ps", tfall * 1e12),
        ("divbuf_vhi_v", vhi),
        ("divbuf_vlo_v", vlo),
        ("divbuf_swing_min_v", dswing.min()),
        ("obuf_vpp", obuf_vpp),
        ("band_3p5875", best),
        ("vctrl_3p5875_v", vc_target),
        ("div_load_tspc", 1 if tspc else 0),
    ]
    for name, val in out:
        if not np.isfinite(val):
            fail(f"{name} is not finite")
        print(f"{name} = {val:.6g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""model bench: every block measured at the corner, then Rafin's phase-domain
model (rafin.model) built from those figures and run.

Measurements (all transistor-level, schematic, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; ngspice, trapezoidal integration as every deck of the
project; .noise with the default Sparse solver, never KLU):
  filter    each of rafin_lf's resistors and capacitors alone in an AC run
            (100 kHz) at the corner, plus the plain wire capacitors of
            rafin_lf and rafin_pll on its nodes: R1, C1, C2, R3, C3
  vco       every band's tuning curve: one transient a band with vctrl
            stepped through VCTRL_POINTS from a 100 ohm source (the
            frequency settles within 0.5 ns of a step), the VCO loaded as in
            the vco bench (divider buffer and its TSPC cell, output buffer
            with 50 fF); Kvco of each band at 0.6 V (0.55..0.65 V)
            vctrl's input capacitance (AC at the operating point, band 8,
            0.6 V: the vco bench's deck), added to C3
            pushing: df/dItail (the 50 uA reference +-10 %) and df/dVdd
            (the core's supply +-2 %), in the noise band
            impulse sensitivity: N_KICK kicks of 3 fC on outp in one
            transient, at phases k / N_KICK of the cycle, each 1.5 ns or more
            after the previous one (the amplitude settles in about 1 ns);
            every kick's phase step from one fit of all the zero crossings
            (a slow drift plus a step a kick, see isf_parse); four kicks of
            twice the charge check that the shift doubles (printed)
            noise: .noise of the short-circuit current into outp with both
            tank nodes held at their values at N_PHASE phases of one cycle
  pfd/pump  the PFD driving the pump (fed by rafin_bias) into 0.6 V: net
            charge per cycle at edge offsets of +-5 ps in alternate cycles,
            so the gain Ieff = dQ/dt (A) as measured, and the reset pulse
            width at zero offset; measured at every code of the register
            table (code 7 after reset); the other codes, which no row's
            figure uses, scaled from it by the legs' design ratio (see
            the note on the pump's codes below)
            .noise of the pump's output current with both switches on, its
            PMOS gate held at the value that its amplifier trims in the idle
            state (the amplifier's own noise is left out), at the codes of
            the register table (the jitter's only codes);
            duty cycle = reset pulse width / reference period
  bias      .noise of the VCO reference current (ivco_ref held at the
            VCO's diode voltage)
  filter    .noise at vctrl of the filter alone (the pump's output seen as
            an open circuit)
  dtc       the delay of the codes that the converged gain sets at the
            corner (one VCO period at 3.55 GHz, sized from the dtc bench's
            first run: dtc_codes_needed), with the dtc bench's own decks
            and procedure (benches/dtc_tb_inl.py, measure_codes: driver,
            arbiter flop and PFD loads): in each segment of DTC_SEGMENT
            codes between the carries of bits 4 to 7, its first, middle and
            last code, the codes between from the parabola through those
            three (dtc_fill; see DTC_SEGMENT); the INL about the best line
            over 282 ps
  not measured: the time noise of the DTC and of the PFD (an assumption,
            DTC_JITTER_S and PFD_JITTER_S), the flop's offset (0 is used),
            the supply's noise (the pushing gain is printed, no supply noise
            is given)

Model (rafin.model), every figure printed as model.<name> by signoff:
  bw_min_mhz, bw_max_mhz, pm_min_deg   every band at its Kvco at 0.6 V with
            the pump code of the register table, N = 29; the table is the
            register block's reset value read through the logic's register
            port (rafin.logic_run.read_icp_table)
  frac_spur_dbc   worst over N = 28.4..29.6 (steps of 0.02, and N within
            2^-10 of 29), with the INL just measured and the LMS converged
            (the gain from the event model below)
  lms_error_pct   the LMS logic (rtl/, Icarus under cocotb: rafin.logic_run.
            run_lms) against the plant built from these measurements, worst
            of a +30 % and a -30 % start; this bench's own event model of
            the LMS (rafin.model.lms_run) is printed beside it as
            lms_event_error_pct
  lock_time_us    reset to the lock flag, the logic against the plant
            (rafin.logic_run.run_lock)
The logic is part of the bench: where it cannot be built or run, or sets
no lock flag, the bench fails (no constant table and no event model stands
in for it).
  rj_frac_ps, rj_int_ps   random jitter estimates, 10 kHz-30 MHz
The reference's phase noise is an assumption stated below (REF_L_*).
Files: model_vco_tuning.csv (every band's curve), model_noise.csv (the
phase noise by source at the jitter's worst N, for benches/model_plot.py),
model_plant.json (the plant's parameters that the logic ran against),
model_params.npz (every measured figure the model used).

Run time: ngspice_s (the ngspice runs' wall-clock seconds, one at a time)
and run_s (the whole bench), with the ngspice seconds of each part and the
logic's seconds printed before them.

Environment (set by signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP. Exits non-zero when an ngspice run
fails or a figure cannot be measured.
"""

from __future__ import annotations

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rafin import measure, model  # noqa: E402
from rafin.bench import env, fail, read_op_print, run_ngspice  # noqa: E402
from rafin.plant import PlantParams  # noqa: E402
from rafin import logic_run  # noqa: E402
import vco_tb_tune  # noqa: E402
import dtc_tb_inl  # noqa: E402

FREF = 125e6
N_MID = 29.0
BANDS = list(range(16))

# ---- VCO tuning: one transient a band; the first point 2.5 ns (the
# oscillation starts from 0.1 V on the tank and its amplitude settles), then
# 1.6 ns a point; the frequency is the mean over the last 1.1 ns of each
# point (the frequency settles to 0.1 MHz within 0.5 ns of a step, tt, band
# 8). The frequency at 0.6 V is the middle of the 0.55 and 0.65 V points.
# Points: the window's ends, the two of Kvco, and 0.45 V for the curve's
# bend below the middle. 0.75 V is left out (a point costs 1.6 ns of 16
# transients): on this bench's run with it (tt, schematic, 2026-12-19 20:42
# UTC) the chord from 0.65 to 0.9 V missed it by 0.9 MHz at most (band 0;
# 0.1 MHz at most from band 8 up), where the chord from 0.3 to 0.55 V missed
# the 0.45 V point by 2.3-3.5 MHz; the plant that the logic locks takes the
# curve between the points as straight lines.
VCTRL_POINTS = [0.3, 0.45, 0.55, 0.65, 0.9]
T_FIRST = 2.5e-9
T_POINT = 1.6e-9
T_MEAS = 1.1e-9
# 4 ps steps: trapezoidal integration runs the oscillator slow by
# (w h)^2 / 12 = 0.07 % (2.4 MHz), which cancels in Kvco to 0.2 %; 2 ps
# steps take twice the time (band 8, tt: Kvco 157.5 MHz/V at 2 ps).
TUNE_STEP = 4e-12
K_LO, K_HI = 0.55, 0.65
# ---- impulse sensitivity: kicks every T_GAP from T_ISF0; each kick's phase
# step from one fit of every zero crossing after ISF_FIT0 (see isf_parse),
# leaving out ISF_EXCL after each kick (the amplitude's time constant is
# about 0.8 ns; the phase settles within 1.2 ns, tt)
N_KICK = 20
T_GAP = 2.5e-9
T_ISF0 = 4.0e-9
ISF_FIT0 = 2.5e-9
ISF_EXCL = 1.5e-9
KICK_W = 6e-12  # triangular kick, 6 ps at its base
KICK_Q = 3e-15  # 3 fC: about 1 % of qmax (1 pF x 0.3 V)
# 3 ps steps: with 4 ps (tt, schematic, 2026-12-19 20:58 UTC, against 3 ps
# at 20:42) the free-running VCO's L(f) moved by 3.4 dB at 100 kHz, 1.8 dB
# at 1 MHz and 1.0 dB at 10 MHz (the ISF's mean, which upconverts the
# flicker noise, is a small difference of large parts), rj_frac by 3 %
ISF_STEP = 3e-12
# 12 phases of the cycle for the .noise runs: against 24 (tt, schematic,
# 2026-12-19 20:42 UTC) the free-running VCO's L(f) reads within 0.05 dB at
# 100 kHz, 1 MHz and 10 MHz, either half of the 24 phases.
N_PHASE = 12
NOISE_GRID = "dec 4 1k 10g"
# ---- PFD and pump
# Reference cycles of CP_PERIOD (the loop's 8 ns only adds idle time: the
# charge of a cycle is made within its first 0.5 ns, and alternate offsets
# of +-5 ps leave the pump's dummy node where it was); the first cycle
# starts from the operating point, the second (zero offset) gives the
# charge at zero offset and the reset pulse width, the pairs the gain
CP_OFFSETS = [0.0, 0.0, 5e-12, -5e-12, 5e-12, -5e-12]  # fb edge minus ref edge, per cycle
CP_PERIOD = 3e-9
CP_HIGH = 1.5e-9
# 2 ps steps, as pfd_tb_deadzone: the charge of a cycle moves with the step
# (code 7, tt: 224 uA at 5 ps, 194 uA at 20 ps; see the failure note on the
# pump's charge and the time step)
CP_STEP = 2e-12
# rafin_pfd at rest (ref and fb low, both flops armed, no reset), as shares
# of vdd: the operating point's first guess (cp_gain_deck)
PFD_REST = {"xpfd.xu": 1, "xpfd.xd": 1, "xpfd.yu": 1, "xpfd.yd": 1, "xpfd.yut": 1, "xpfd.ydt": 1,
            "xpfd.yub": 0, "xpfd.ydb": 0, "xpfd.rn": 0, "xpfd.rnb": 1, "xpfd.rst": 0,
            "up": 0, "upb": 1, "dn": 0, "dnb": 1}
# a pump run whose two +-5 ps pairs differ by more than this share, or
# whose PFD is not at rest at the start (up or dn above a tenth of vdd),
# fails: the pump was not at rest (its trim settles in microseconds)
CP_PAIR_TOL = 0.02
VOUT_CP = 0.6
# The pump's codes measured: those of the register table only (code 7 in
# every band after reset), the only codes that a row's figure uses. The
# plant's other codes (which neither the logic's lock nor its LMS sets with
# that table) and the "codes nearest 2 MHz" note take the nearest measured
# code's gain scaled by the legs' design ratio (1 + code). On this bench's
# run that measured codes 0, 1, 2, 4, 7, 8 and 15 (tt, schematic,
# 2026-12-19 20:42 UTC: 30.7, 59.3, 87.4, 142.5, 224.5, 251.4, 441.5 uA),
# the ratio from code 7 reads codes 0, 1 and 2 8.6, 5.4 and 3.7 % low and
# codes 4, 8 and 15 within 1.7 %; those seven transients took 194 s of the
# bench's 880 s.
# ---- reference: an assumption of a typical 125 MHz crystal oscillator:
# white floor -150 dBc/Hz (the measured floor of the 106.25 MHz reference of
# "Digital Enhancement Techniques for Fractional-N Frequency Synthesizers",
# section 5.5, -150 dBc/Hz with 0.36 ps rms over 10 kHz-40 MHz) and a
# flicker-phase rise of 10 dB a decade below 100 kHz (-140 dBc/Hz at 10 kHz)
REF_L_FLOOR = -150.0
REF_L_CORNER_HZ = 100e3
# ---- DTC and PFD time noise: not measured by .noise yet; an assumption,
# stated with the figures, of 200 fs rms a reference edge for the DTC and
# 100 fs for the PFD (white, sampled at fref). A ramp estimate for the DTC's
# loaded node (the driver's channel noise, about 8e-23 A^2/Hz at 0.5 mA,
# over a 300 ps rise: sqrt(S/2 t) / I) gives about 200 fs.
DTC_JITTER_S = 200e-15
PFD_JITTER_S = 100e-15
# ---- DTC: the codes measured (the dtc bench's own procedure) span one
# VCO period at 3.55 GHz, the most that the converged gain sets (the
# fractional spur's codes), plus 10 % of the first run's LSB estimate and 2
# codes to spare; main() fails when the measured LSB asks more. Codes above
# (set only while the LMS pulls a gain from 30 % above its optimum, in the
# first few microseconds of its 150 us) are extended along the LSB in the
# plant: the gain that the LMS converges to, and its error 150 us on, are
# set by the codes within one period and by the LMS's step, not by the INL
# of codes that it leaves in its first microseconds (tenths of a ps).
DTC_SPAN_S = 1.02 / 3.55e9
DTC_CODE_MARGIN = 0.10
# Not every code of 0..last is measured: the codes 0..last fall into
# segments of DTC_SEGMENT codes, 16k to 16k + 15, whose ends lie on either
# side of the carries of bits 4 to 7, and in each segment its first, middle
# (16k + 8) and last code are measured (and code last), one code a 4 ns
# period as the dtc bench does it; each other code's delay is read off the
# parabola through its segment's three (dtc_fill). The model bench runs the
# nominal DTC (no mismatch), whose curve is smooth within a segment: its
# units are alike and switched by buffers scaled with the bit, so the
# carries leave small steps (DNL 0.10 ps at tt, 0.18 ps at ss over the
# 282 ps span, the dtc bench), the largest at the carries of the big bits,
# which the segments' ends hold as measured. On this bench's delays of every
# code (model bench, schematic, tt 2026-12-20 11:55 UTC, ss 12:53 UTC) the
# segments read every delay within 0.013 ps (tt) and 0.042 ps (ss), the INL
# within 0.0005 and 0.010 ps, frac_spur within 0.001 dB (ff, 12:59 UTC:
# 0.027 ps, 0.007 ps, 0.008 dB); a cubic spline through every 8th code
# missed the step at ss's carry into bit 6 (0.15 ps above its neighbours)
# by 0.13 ps. The whole bench with it: see the failure note on the model
# bench's run time.
DTC_SEGMENT = 16
# ---- N for the spur and the jitter
N_SWEEP = np.round(np.arange(28.4, 29.6 + 1e-9, 0.02), 6)
N_NEAR = [29 - 2 ** -10, 29 - 2 ** -11, 29 + 2 ** -11, 29 + 2 ** -10, 29 + 2 ** -12, 29 - 2 ** -12]
N_RJ = np.round(np.arange(28.4, 29.6 + 1e-9, 0.1), 6)
# ---- LMS (rafin_lms: mu = 2^-step codes per tick per unit of residue)
LMS_STEP = 6
LMS_N = 29.25
LMS_T_US = 150.0

START = time.monotonic()
NG_SECONDS = [0.0]
# ngspice seconds by part of the bench (printed at the end: where the time goes)
PART = ["setup"]
PART_SECONDS: dict[str, float] = {}


def part(name: str) -> None:
    """The ngspice runs from here on count toward part `name`."""
    PART[0] = name


def add_seconds(seconds: float) -> None:
    NG_SECONDS[0] += seconds
    PART_SECONDS[PART[0]] = PART_SECONDS.get(PART[0], 0.0) + seconds


def ng(deck: Path, text: str) -> None:
    add_seconds(run_ngspice(deck, text))


def read_cols(path: Path, ncols: int, min_rows: int = 1) -> np.ndarray:
    """wrdata output (with wr_singlescale and wr_vecnames: one header line,
    time first) as an array; a missing or short file ends the bench."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        fail(f"cannot read {path}: {exc}")
    if data.shape[1] != ncols or data.shape[0] < min_rows or not np.all(np.isfinite(data)):
        fail(f"{path}: {data.shape} is not {ncols} finite columns of {min_rows}+ rows")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return data[keep]


# ================================================================ filter
def subckt_text(netlist: str, name: str) -> str:
    text = Path(netlist).read_text()
    m = re.search(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends", text, re.I | re.M | re.S)
    if not m:
        fail(f"{name} is not in {netlist}")
    return m.group(0)


def si(value: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg]?)", value.strip().lower())
    if not m:
        fail(f"cannot read the value {value!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}[m.group(2)]
    return float(m.group(1)) * scale


def lf_devices(body):
    """The kit resistors (rppd) and capacitors (cap_cmim) of a subcircuit's
    text: (name, [node, node], model, [key=value ...]) each."""
    devs = []
    for line in body.splitlines():
        w = line.split()
        if len(w) > 3 and w[0].lower().startswith(("xr", "xc")):
            mname = next((x for x in w if x.lower() in ("rppd", "cap_cmim")), None)
            if mname:
                devs.append((w[0], w[1:3], mname.lower(), [x for x in w if "=" in x]))
    return devs


def wire_caps(texts, nodes=("c1t", "cp", "vctrl")):
    """The plain capacitors (C name node vss value) of the texts on each of
    `nodes`, summed a node (F)."""
    wire = {n: 0.0 for n in nodes}
    for text in texts:
        for line in text.splitlines():
            w_ = line.split()
            if len(w_) == 4 and w_[0].lower().startswith("c") and w_[2].lower() == "vss" and w_[1].lower() in wire:
                wire[w_[1].lower()] += si(w_[3])
    return wire


def measure_filter(header, netlist, rundir, c_vco):
    """R1, C1, C2, R3, C3 of rafin_lf at the corner: each kit device alone in
    an AC run at 100 kHz; the plain capacitors (wire loads) of rafin_lf and
    of rafin_pll on the filter's nodes added to the node's capacitor; the
    VCO's vctrl input capacitance added to C3."""
    body = subckt_text(netlist, "rafin_lf")
    devs = lf_devices(body)
    if len(devs) != 5:
        fail(f"rafin_lf: expected 5 kit resistors and capacitors, found {len(devs)}")
    lines = ["* model_tb: rafin_lf's devices alone, AC at 100 kHz", f'.include "{header}"',
             f'.include "{netlist}"']
    for i, (name, nodes, mname, params) in enumerate(devs):
        lines.append(f"V{i} a{i} 0 dc 0 ac 1")
        if mname == "rppd":
            lines.append(f"{name} a{i} 0 0 rppd {' '.join(params)}")
        else:
            lines.append(f"{name} a{i} 0 cap_cmim {' '.join(params)}")
    out = rundir / "model_lf_devices.txt"
    lines += [".control", "ac lin 1 100k 100k"]
    for i in range(len(devs)):
        lines += [f"let yr{i} = real(-i(V{i}))", f"let yi{i} = imag(-i(V{i}))",
                  f"print yr{i} yi{i} >> {out}"]
    lines += ["quit", ".endc", ".end"]
    out.unlink(missing_ok=True)
    ng(rundir / "model_lf_devices.sp", "\n".join(lines) + "\n")
    txt = out.read_text()
    vals = {}
    w = 2 * math.pi * 100e3
    for i, (name, nodes, mname, _) in enumerate(devs):
        re_ = re.search(rf"\byr{i}\s*=\s*([-+0-9.eE]+)", txt)
        im_ = re.search(rf"\byi{i}\s*=\s*([-+0-9.eE]+)", txt)
        if not (re_ and im_):
            fail(f"filter device {name}: no admittance in {out}")
        y = complex(float(re_.group(1)), float(im_.group(1)))
        key = tuple(sorted(n.lower() for n in nodes))
        if mname == "rppd":
            vals[("R",) + key] = (1 / y).real
        else:
            vals[("C",) + key] = y.imag / w
    try:
        r1 = vals[("R", "c1t", "cp")]
        r3 = vals[("R", "cp", "vctrl")]
        c1 = vals[("C", "c1t", "vss")]
        c2 = vals[("C", "cp", "vss")]
        c3 = vals[("C", "vctrl", "vss")]
    except KeyError as exc:
        fail(f"rafin_lf's devices are not wired as R1 cp-c1t, C1, C2, R3 cp-vctrl, C3: {exc}")
    wire = wire_caps([body, (ROOT / "analog" / "rafin_pll.spice").read_text()])
    return {"r1": r1, "c1": c1 + wire["c1t"], "c2": c2 + wire["cp"], "r3": r3,
            "c3_lf": c3 + wire["vctrl"], "c3": c3 + wire["vctrl"] + c_vco,
            "c_wire_pf": sum(wire.values()) * 1e12}


# ================================================================ VCO
def vco_base(header, netlist, band, tspc):
    return vco_tb_tune.common_deck(header, netlist, band, tspc)


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def stepped(levels, t_first, t_point, edge=20e-12):
    pts = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        ts = t_first + (i - 1) * t_point
        pts += [(ts, levels[i - 1]), (ts + edge, levels[i])]
    return pts


def seg_freqs(t, vd, n, t_first, t_point, t_meas):
    """Mean frequency over the last t_meas of each of n segments."""
    c = measure.crossings(t, vd, 0.0, "rise")
    out = []
    for i in range(n):
        end = t_first + i * t_point
        e = measure.window(c, end - t_meas, end) if c.size else c
        if e.size < 3:
            fail(f"vco: no steady oscillation in segment {i} ({e.size} edges)")
        out.append(measure.mean_frequency(e))
    return np.array(out)


def tune_band(header, netlist, rundir, band, tspc):
    base = vco_base(header, netlist, band, tspc)
    tstop = T_FIRST + (len(VCTRL_POINTS) - 1) * T_POINT
    text = base.replace("Vctl vcs 0 0.6", f"Vctl vcs 0 pwl({pwl(stepped(VCTRL_POINTS, T_FIRST, T_POINT))})")
    text = text.replace("R3 vcs vctrl 15k", "* vctrl stepped from 100 ohm (0.1 ns with C3)\nR3 vcs vctrl 100")
    if text == base:
        fail("vco_tb_tune.common_deck no longer has the lines this bench edits")
    data = rundir / f"model_tune_b{band:02d}.dat"
    text += (".ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}\n.control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran {TUNE_STEP:g} {tstop:.6e} 0 {TUNE_STEP:g}\nlet vd = v(outp)-v(outn)\n"
             f"wrdata {data} vd\nquit\n.endc\n.end\n")
    ng(rundir / f"model_tune_b{band:02d}.sp", text)
    d = read_cols(data, 2, 100)
    return seg_freqs(d[:, 0], d[:, 1], len(VCTRL_POINTS), T_FIRST, T_POINT, T_MEAS)


def vco_cin(header, netlist, rundir, tspc):
    out = rundir / "model_vco_cin.txt"
    out.unlink(missing_ok=True)
    ng(rundir / "model_vco_cin.sp", vco_tb_tune.ac_deck(header, netlist, tspc, out))
    m = re.search(r"cin\s*=\s*([-+0-9.eE]+)", out.read_text() if out.is_file() else "")
    if not m:
        fail("vco: no input capacitance from the AC run")
    return float(m.group(1))


def pushing(header, netlist, rundir, band, vctrl, tspc, vdd):
    """df/dItail (Hz/A of the 50 uA reference) and df/dVdd (Hz/V of the
    core's supply): segments nominal, I -10 %, I +10 %, V -2 %, V +2 %."""
    base = vco_base(header, netlist, band, tspc)
    i_lv = [50e-6, 45e-6, 55e-6, 50e-6, 50e-6]
    v_lv = [vdd, vdd, vdd, 0.98 * vdd, 1.02 * vdd]
    text = base.replace("Iref vddr itail 50u", f"Iref vddr itail pwl({pwl(stepped(i_lv, T_FIRST, T_POINT))})")
    text = text.replace("Vvco vddv 0 {vdd}", f"Vvco vddv 0 pwl({pwl(stepped(v_lv, T_FIRST, T_POINT))})")
    text = text.replace("Vctl vcs 0 0.6", f"Vctl vcs 0 {vctrl:.4f}")
    data = rundir / "model_push.dat"
    tstop = T_FIRST + 4 * T_POINT
    text += (".ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}\n.control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran {TUNE_STEP:g} {tstop:.6e} 0 {TUNE_STEP:g}\nlet vd = v(outp)-v(outn)\n"
             f"wrdata {data} vd v(itail)\nquit\n.endc\n.end\n")
    ng(rundir / "model_push.sp", text)
    d = read_cols(data, 3, 100)
    f = seg_freqs(d[:, 0], d[:, 1], 5, T_FIRST, T_POINT, T_MEAS)
    v_diode = float(np.interp(T_FIRST - 0.1e-9, d[:, 0], d[:, 2]))
    return (f[2] - f[1]) / 10e-6, (f[4] - f[3]) / (0.04 * vdd), v_diode


def isf(header, netlist, rundir, band, vctrl, tspc, f_est):
    """Phase shift per charge h(x) (rad/C) of a kick into outp at phase x of
    the cycle (x in [0, 1) from the rising zero crossing of outp - outn);
    and the tank voltages over one steady cycle at N_PHASE phases."""
    base = vco_base(header, netlist, band, tspc)
    base = base.replace("Vctl vcs 0 0.6", f"Vctl vcs 0 {vctrl:.4f}")
    t_est = 1 / f_est
    gap = round(T_GAP / t_est) * t_est  # whole periods, so kick k lands at phase k / N_KICK
    kicks = []  # (time of the kick's peak, charge)
    for k in range(N_KICK):
        kicks.append((T_ISF0 + k * gap + (k / N_KICK) * t_est, KICK_Q))
    for j, k in enumerate(range(0, N_KICK, N_KICK // 4)):  # linearity: twice the charge
        kicks.append((T_ISF0 + (N_KICK + j) * gap + (k / N_KICK + 0.5 / N_KICK) * t_est, 2 * KICK_Q))
    pts = [(0.0, 0.0)]
    for tk, q in kicks:
        ipk = 2 * q / KICK_W
        pts += [(tk - KICK_W / 2, 0.0), (tk, ipk), (tk + KICK_W / 2, 0.0)]
    tstop = T_ISF0 + len(kicks) * gap + 1.5 * t_est
    data = rundir / "model_isf.dat"
    text = base + (f"* the kicks: triangular current pulses into outp\nIkick 0 outp pwl({pwl(pts)})\n"
                   ".ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}\n.control\nset wr_singlescale\nset wr_vecnames\n"
                   f"tran {ISF_STEP:g} {tstop:.6e} 0 {ISF_STEP:g}\nlet vd = v(outp)-v(outn)\n"
                   f"wrdata {data} vd v(outp) v(outn)\nquit\n.endc\n.end\n")
    ng(rundir / "model_isf.sp", text)
    return isf_parse(data, kicks, tstop, t_est)


def drift_basis(c, knot_gap):
    """Columns of a cubic spline over the times c with knots about every
    knot_gap (s): 1, x, x^2, x^3 and (x - k)^3 for x > k at each inner knot,
    x the time scaled to 0..1 (the truncated-power basis: the same space of
    curves as cubic B-splines on those knots)."""
    c = np.asarray(c, dtype=float)
    n_knots = max(int((c[-1] - c[0]) / knot_gap), 1)
    x = (c - c[0]) / (c[-1] - c[0])
    cols = [x ** k for k in range(4)]
    cols += [np.where(x > k, (x - k) ** 3, 0.0) for k in np.linspace(0, 1, n_knots + 1)[1:-1]]
    return np.column_stack(cols)


def isf_parse(data, kicks, tstop, t_est):
    """Each kick's phase shift from one least-squares fit of the record's
    zero crossings: a smooth drift (cubic spline, knots every 5 ns: the
    oscillator's slow settling from its start, through the bottom plates'
    30 kohm and vctrl's R3-C3) plus a step at each kick; the crossings of
    the ISF_EXCL after each kick (its amplitude transient) are left out."""
    d = read_cols(data, 4, 1000)
    t, vd, vp, vn = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    c_all = measure.crossings(t, vd, 0.0, "rise")
    c = c_all[c_all > ISF_FIT0]
    if c.size < 50:
        fail("isf: too few zero crossings")
    n = np.arange(c.size)
    period, t0 = np.polyfit(n, c, 1)
    dev = c - (t0 + n * period)
    keep = np.ones(c.size, bool)
    for tk, _ in kicks:
        keep &= ~((c > tk - KICK_W) & (c < tk + ISF_EXCL))
    basis = drift_basis(c, 5e-9)
    nb = basis.shape[1]
    steps = np.column_stack([(c > tk).astype(float) for tk, _ in kicks])
    a = np.hstack([basis, steps])[keep]
    sol, *_ = np.linalg.lstsq(a, dev[keep], rcond=None)
    resid = float(np.std(dev[keep] - a @ sol))
    res = []
    for (tk, q), shift in zip(kicks, sol[nb:]):
        before = c_all[c_all < tk]
        x = ((tk - before[-1]) / period) % 1.0
        res.append((x, -2 * math.pi * shift / period / q, period))
    x1 = np.array([r[0] for r in res[:N_KICK]])
    h1 = np.array([r[1] for r in res[:N_KICK]])
    order = np.argsort(x1)
    x1, h1 = x1[order], h1[order]
    hmax = np.max(np.abs(h1))
    lin = []
    for x2, h2, _ in res[N_KICK:]:
        h_at = np.interp(x2, x1, h1, period=1.0)
        lin.append(abs(h2 - h_at) / hmax)
    c = c_all
    # one steady cycle at the end: the tank at N_PHASE phases
    c_end = c[c > tstop - 1.5 * t_est]
    if c_end.size < 1:
        fail("isf: no crossing in the last cycle")
    t_a = c_end[0]
    xs = np.arange(N_PHASE) / N_PHASE
    tp = t_a + xs * period
    if tp[-1] > t[-1]:
        tp = tp - period
    v_p = np.interp(tp, t, vp)
    v_n = np.interp(tp, t, vn)
    amp = 0.5 * (np.max(vp[t > tstop - 2 * t_est]) - np.min(vp[t > tstop - 2 * t_est]))
    return {"x": x1, "h": h1, "lin_dev": max(lin), "xs": xs, "vp": v_p, "vn": v_n,
            "period": period, "amp": amp, "f": 1 / period, "fit_resid_s": resid}


def vco_noise(header, netlist, rundir, band, vctrl, tspc, vp, vn):
    """.noise of the short-circuit current into outp with outp and outn held
    at (vp[i], vn[i]): one spectrum a phase, A^2/Hz."""
    base = vco_base(header, netlist, band, tspc).replace("Vctl vcs 0 0.6", f"Vctl vcs 0 {vctrl:.4f}")
    lines = [base,
             "* tank nodes held at the cycle's values; the current into outp read",
             "Vhp outp 0 dc 0.6", "Vhn outn 0 dc 0.6", "Hn nout 0 Vhp 1",
             "Iin 0 nin dc 0 ac 1", "Rin nin 0 1 noisy=0", ".control"]
    files = []
    for i, (a, b) in enumerate(zip(vp, vn)):
        f = rundir / f"model_vco_noise_{i:02d}.dat"
        f.unlink(missing_ok=True)
        files.append(f)
        lines += [f"alter Vhp dc = {a:.6f}", f"alter Vhn dc = {b:.6f}",
                  f"noise v(nout) Iin {NOISE_GRID}", f"setplot noise{2 * i + 1}",
                  f"wrdata {f} onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    ng(rundir / "model_vco_noise.sp", "\n".join(lines) + "\n")
    spec = []
    for f in files:
        d = np.loadtxt(f, ndmin=2) if f.is_file() else np.zeros((0, 2))
        if d.shape[0] < 10 or d.shape[1] != 2:
            fail(f"vco noise: {f} is missing or short")
        spec.append(d[:, 1] ** 2)
    return d[:, 0], np.array(spec)


# ================================================================ PFD / pump
def pump_lines(code, vdd):
    """The pump at `code`, its bias block and the VCO tail's diode on
    ivco_ref, the output held at VOUT_CP through 1 ohm (the pump's and the
    bias's part of every pump deck)."""
    bits = [(code >> k) & 1 for k in range(4)]
    return [
        "Xcp up upb dn dnb out ic0 ic1 ic2 ic3 icp_ref vddc 0 rafin_cp",
        "Xbias vdd vmid icp_ref ivco_ref vdd 0 rafin_bias",
        "* the VCO's tail input diode loads ivco_ref",
        "XMlv ivco_ref ivco_ref 0 0 sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u",
        "Cvm vmid 0 10f",
        *[f"Vc{k} ic{k} 0 {{{b}*vdd}}" for k, b in enumerate(bits)],
        "* the held output through 1 ohm (pfd_tb_deadzone: timestep too small without it)",
        f"Vout outx 0 {VOUT_CP}", "Rout out outx 1",
    ]


def cp_op_decks(header, netlist, code, vdd, data_pfd, data_pump):
    """The two operating-point decks that seed the pump run's operating
    point: the PFD alone with ref and fb low from a .nodeset of its rest,
    and the pump and bias alone with up, upb, dn, dnb held at that rest by
    sources; each prints every node (`print all`)."""
    rest = " ".join(f"v({n})={v * vdd:.4f}" for n, v in PFD_REST.items())
    common = [f'.include "{header}"', f'.include "{netlist}"']
    tail = [".options method=trap rshunt=1e12", ".control", "op"]
    pfd = ["* model_tb: rafin_pfd alone at rest, operating point", *common,
           "Vddp vddps 0 {vdd}", "Rddp vddps vddp 1",
           "Vrefs refs 0 0", "Rref refs ref 50", "Vfbs fbs 0 0", "Rfb fbs fb 50",
           "Xpfd ref fb up upb dn dnb vddp 0 rafin_pfd", f".nodeset {rest}",
           *tail, f"print all > {data_pfd}", "quit", ".endc", ".end"]
    pump = [f"* model_tb: rafin_cp at code {code} and rafin_bias, the PFD's outputs held at rest", *common,
            "Vdd vdds 0 {vdd}", "Rdd vdds vdd 1", "Vddc vddcs 0 {vdd}", "Rddc vddcs vddc 1",
            "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
            *pump_lines(code, vdd), *tail, f"print all > {data_pump}", "quit", ".endc", ".end"]
    return "\n".join(pfd) + "\n", "\n".join(pump) + "\n"


def op_state(path):
    """The node voltages (node: volts) that `print all` wrote after an op
    (rafin.bench.read_op_print); fewer than 5 nodes end the bench."""
    return read_op_print(path, 5)


def check_rest(state, vdd, margin=0.1):
    """Fails unless the PFD's outputs in an operating point are at rest: up
    and dn below margin x vdd, upb and dnb above (1 - margin) x vdd."""
    off = [n for n in ("up", "dn") if not state.get(n, vdd) < margin * vdd]
    off += [n for n in ("upb", "dnb") if not state.get(n, 0.0) > (1 - margin) * vdd]
    if off:
        fail("the PFD's operating point is not at rest: " + ", ".join(f"{n} {state.get(n)}" for n in off))


def cp_gain_deck(header, netlist, code, vdd, data, state):
    ref_edges = [1e-9 + CP_PERIOD * k for k in range(len(CP_OFFSETS))]
    fb = [(0.0, 0.0)]
    for te, off in zip(ref_edges, CP_OFFSETS):
        s = te + off - 15e-12  # the 50 % point of a 30 ps edge at te + off
        fb += [(s, 0.0), (s + 30e-12, vdd), (s + 30e-12 + CP_HIGH, vdd), (s + 60e-12 + CP_HIGH, 0.0)]
    tstop = ref_edges[-1] + CP_PERIOD
    lines = [
        f"* model_tb: rafin_pfd driving rafin_cp at code {code} into {VOUT_CP} V",
        f'.include "{header}"', f'.include "{netlist}"',
        "* supplies through 1 ohm of wiring, one a block, as in pfd_tb_deadzone",
        "Vdd vdds 0 {vdd}", "Rdd vdds vdd 1",
        "Vddp vddps 0 {vdd}", "Rddp vddps vddp 1",
        "Vddc vddcs 0 {vdd}", "Rddc vddcs vddc 1",
        f"Vrefs refs 0 pulse(0 {{vdd}} {1e-9 - 15e-12:.6e} 30p 30p {CP_HIGH:.4e} {CP_PERIOD:.4e})",
        "Rref refs ref 50",
        f"Vfbs fbs 0 pwl({pwl(fb)})", "Rfb fbs fb 50",
        "Xpfd ref fb up upb dn dnb vddp 0 rafin_pfd",
        *pump_lines(code, vdd),
        "* Newton's first guess: the PFD at rest and the pump trimmed there, from",
        "* the two operating-point decks (cp_op_decks); from the whole deck alone",
        "* the operating point at ss_cold went through gmin stepping to up and dn",
        "* both half on (the PFD's reset loop at DC), which left the pump trimmed",
        "* off its rest (see the failure note on the pump's operating point)",
        ".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in sorted(state.items())),
        "* rshunt: 1 Tohm from every node to ground gives the PFD's dynamic nodes a",
        "* DC path; without it the operating point at code 15 (tt) stopped on a",
        "* singular matrix in the bias block. 1 pA moves a cycle's charge by 3e-9 fC.",
        ".options method=trap rshunt=1e12",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {tstop:.6e} 0 {CP_STEP:g}",
        f"wrdata {data} i(Vout) v(up) v(dn)", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", ref_edges, tstop


def cp_gain(header, netlist, rundir, code, vdd):
    data = rundir / f"model_cp_c{code:02d}.dat"
    op_pfd, op_pump = rundir / f"model_cp_op_pfd_c{code:02d}.txt", rundir / f"model_cp_op_pump_c{code:02d}.txt"
    for f in (op_pfd, op_pump):
        f.unlink(missing_ok=True)
    d_pfd, d_pump = cp_op_decks(header, netlist, code, vdd, op_pfd, op_pump)
    ng(rundir / f"model_cp_op_pfd_c{code:02d}.sp", d_pfd)
    ng(rundir / f"model_cp_op_pump_c{code:02d}.sp", d_pump)
    pfd_state = op_state(op_pfd)
    check_rest(pfd_state, vdd)
    state = {**op_state(op_pump), **{k: v for k, v in pfd_state.items() if k.startswith("xpfd.")}}
    state.update({k: pfd_state[k] for k in ("ref", "fb")})
    text, ref_edges, tstop = cp_gain_deck(header, netlist, code, vdd, data, state)
    ng(rundir / f"model_cp_c{code:02d}.sp", text)
    d = read_cols(data, 4, 100)
    return cp_parse(d[:, 0], d[:, 1], d[:, 2], ref_edges, vdd, code, dn=d[:, 3])


def cp_parse(t, i, up, ref_edges, vdd, code, dn=None):
    """The pump's figures from one cp_gain run: the charge of each cycle
    (i(Vout), the current out of the pump's output into the held node,
    integrated from 0.5 ns before each reference edge to 0.5 ns before the
    next), the gain Ieff = dQ/dt of each +-5 ps pair of cycles (their mean,
    and how far the pairs differ), the charge at zero offset (cycle 1) and
    the up pulse's width there (the reset pulse). A run whose pairs differ
    by more than CP_PAIR_TOL, or whose PFD is not at rest at the start,
    fails."""
    q = []
    for k, te in enumerate(ref_edges):
        a, b = te - 0.5e-9, min(te + CP_PERIOD - 0.5e-9, t[-1])
        q.append(measure.mean_power(t, i, 1.0, a, b) * (b - a))
    q = np.array(q)
    pairs = [(a, a + 1) for a in range(2, len(CP_OFFSETS) - 1, 2)]
    g = [(q[a] - q[b]) / (CP_OFFSETS[a] - CP_OFFSETS[b]) for a, b in pairs]
    spread = float(abs(g[0] - g[1]) / abs(np.mean(g)))
    if spread > CP_PAIR_TOL:
        fail(f"pump code {code}: its two +-5 ps pairs differ by {100 * spread:.1f} %: the pump is not at rest")
    if up[0] > 0.1 * vdd or (dn is not None and dn[0] > 0.1 * vdd):
        fail(f"pump code {code}: the PFD is not at rest at the start (up {up[0]:.3f} V"
             + (f", dn {dn[0]:.3f} V)" if dn is not None else ")"))
    half = vdd / 2
    r = measure.crossings(t, up, half, "rise")
    f = measure.crossings(t, up, half, "fall")
    te = ref_edges[1]
    r1 = r[(r > te - 0.2e-9) & (r < te + 0.5 * CP_PERIOD)]
    f1 = f[f > (r1[0] if r1.size else 1)]
    if r1.size < 1 or f1.size < 1:
        fail(f"pump code {code}: no up pulse at zero offset")
    return {"ieff": float(np.mean(g)), "ieff_spread": spread,
            "q0": float(q[1]), "t_on": float(f1[0] - r1[0])}


def pump_gains(cp):
    """Ieff of every code: the measured figure for the codes in cp, the
    nearest measured code's scaled by the legs' design ratio (1 + code) for
    the others (see the note on the pump's codes after VOUT_CP)."""
    if not cp:
        fail("pump: no code measured")
    out = []
    for c in range(16):
        if c in cp:
            out.append(cp[c]["ieff"])
        else:
            m = min(cp, key=lambda k: (abs(k - c), k))
            out.append(cp[m]["ieff"] * (1 + c) / (1 + m))
    return np.array(out)


def cp_noise(header, netlist, rundir, vdd, codes):
    """.noise of the pump's output current with up and dn both on at each of
    `codes` (A^2/Hz; the frequencies and {code: spectrum}): the idle
    operating point first gives the PMOS gate that the amplifier trims,
    which is then held. The jitter reads the register table's codes only,
    so only those are run (every code took 16 .noise runs)."""
    lines = [
        "* model_tb: rafin_cp output current noise, both switches on",
        f'.include "{header}"', f'.include "{netlist}"',
        "Vdd vdd 0 {vdd}",
        "Xbias vdd vmid icp_ref ivco_ref vdd 0 rafin_bias",
        "XMlv ivco_ref ivco_ref 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u",
        "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
        "Vc0 ic0 0 0", "Vc1 ic1 0 0", "Vc2 ic2 0 0", "Vc3 ic3 0 0",
        "Xcp up upb dn dnb out ic0 ic1 ic2 ic3 icp_ref vdd 0 rafin_cp",
        f"Vout out 0 {VOUT_CP}", "Hn nout 0 Vout 1",
        "* the PMOS gate held (through Rvbp, open in the idle operating point)",
        "Vvbp vbh 0 0.5", "Rvbp vbh xcp.vbp 1e12 noisy=0",
        "* the dummy node's DC path while both switches are on",
        "Rdum xcp.dum out 1e9 noisy=0",
        "Iin 0 nin dc 0 ac 1", "Rin nin 0 1 noisy=0",
        ".control",
    ]
    codes = sorted(set(int(c) for c in codes))
    if not codes or min(codes) < 0 or max(codes) > 15:
        fail(f"pump noise: codes {codes} are not of 0..15")
    files = []
    for i, c in enumerate(codes):
        f = rundir / f"model_cp_noise_{c:02d}.dat"
        f.unlink(missing_ok=True)
        files.append(f)
        bits = [(c >> k) & 1 for k in range(4)]
        lines += [f"alter Vc{k} dc = {b * vdd}" for k, b in enumerate(bits)]
        lines += ["alter Vup dc = 0", f"alter Vupb dc = {vdd}", "alter Vdn dc = 0", f"alter Vdnb dc = {vdd}",
                  "alter Rvbp resistance = 1e12", "op", "let vb = v(xcp.vbp)", "alter Vvbp dc = $&vb",
                  "alter Rvbp resistance = 1e-3",
                  f"alter Vup dc = {vdd}", "alter Vupb dc = 0", f"alter Vdn dc = {vdd}", "alter Vdnb dc = 0",
                  f"noise v(nout) Iin {NOISE_GRID}", f"setplot noise{2 * i + 1}",
                  f"wrdata {f} onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    ng(rundir / "model_cp_noise.sp", "\n".join(lines) + "\n")
    spec = {}
    for c, f in zip(codes, files):
        d = np.loadtxt(f, ndmin=2) if f.is_file() else np.zeros((0, 2))
        if d.shape[0] < 10 or d.shape[1] != 2:
            fail(f"pump noise: {f} is missing or short")
        spec[c] = d[:, 1] ** 2
    return d[:, 0], spec


def bias_noise(header, netlist, rundir, v_diode):
    f = rundir / "model_bias_noise.dat"
    f.unlink(missing_ok=True)
    lines = [
        "* model_tb: rafin_bias, noise of the VCO reference current",
        f'.include "{header}"', f'.include "{netlist}"',
        "Vdd vdd 0 {vdd}",
        "Xbias vdd vmid icp_ref ivco_ref vdd 0 rafin_bias",
        "XMl1 icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u",
        f"Vh ivco_ref 0 {v_diode:.4f}", "Hn nout 0 Vh 1", "Cvm vmid 0 10f",
        "Iin 0 nin dc 0 ac 1", "Rin nin 0 1 noisy=0",
        ".control", "op", f"print v(vmid) > {f}.op", f"noise v(nout) Iin {NOISE_GRID}", "setplot noise1",
        f"wrdata {f} onoise_spectrum", "quit", ".endc", ".end",
    ]
    ng(rundir / "model_bias_noise.sp", "\n".join(lines) + "\n")
    d = np.loadtxt(f, ndmin=2)
    m = re.search(r"v\(vmid\)\s*=\s*([-+0-9.eE]+)", Path(f"{f}.op").read_text())
    if not m or d.shape[0] < 10:
        fail("bias: no vmid or no noise spectrum")
    return d[:, 0], d[:, 1] ** 2, float(m.group(1))


def lf_noise(header, netlist, rundir, c_vco):
    f = rundir / "model_lf_noise.dat"
    f.unlink(missing_ok=True)
    lines = [
        "* model_tb: rafin_lf alone, noise at vctrl (the pump an open circuit)",
        f'.include "{header}"', f'.include "{netlist}"',
        "Vhold hold 0 0", "Vmid vmid 0 0.6",
        "Xlf cp vctrl hold vmid 0 rafin_lf",
        f"Cvco vctrl 0 {c_vco:.6e}", "Cwcp cp 0 4f", "Cwv vctrl 0 4f",
        "* 1 Gohm, noiseless, sets the DC level of the floating filter",
        "Vdc vb 0 0.6", "Rdc vb cp 1G noisy=0",
        "Iin 0 nin dc 0 ac 1", "Rin nin 0 1 noisy=0",
        ".control", f"noise v(vctrl) Iin {NOISE_GRID}", "setplot noise1",
        f"wrdata {f} onoise_spectrum", "quit", ".endc", ".end",
    ]
    ng(rundir / "model_lf_noise.sp", "\n".join(lines) + "\n")
    d = np.loadtxt(f, ndmin=2)
    return d[:, 0], d[:, 1] ** 2


# ================================================================ DTC
def dtc_codes_needed(pre_codes, pre_delays):
    """The codes to measure, from the dtc bench's first run (its delays at
    PRE_CODES): the model sets codes 0..last at this corner, the converged
    gain spanning one VCO period at most, 281.7 ps at 3.55 GHz (code =
    floor(gain x residue), residue < 1), so last is DTC_SPAN_S above code 0
    at the first run's mean LSB, with DTC_CODE_MARGIN to spare for the LSB's
    local spread (at most code 255); of those, each segment's first, middle
    and last code (dtc_segments; dtc_fill gives the codes between)."""
    c = np.asarray(pre_codes, dtype=float)
    d = np.asarray(pre_delays, dtype=float)
    if c.size < 2 or d.shape != c.shape or not np.all(np.isfinite(d)):
        fail("dtc: the first run gave no delays to size the main run from")
    lsb = np.polyfit(c, d, 1)[0]
    if not lsb > 0:
        fail(f"dtc: the first run's delays do not rise with the code (LSB {lsb:.3e} s)")
    last = min(int(math.ceil(DTC_SPAN_S / lsb * (1 + DTC_CODE_MARGIN))) + 2, dtc_tb_inl.N_CODES - 1)
    return sorted({code for seg in dtc_segments(last) for code in seg[1]})


def dtc_segments(last):
    """The segments of codes 0..last: ((first, last code of the segment),
    the codes measured in it), a segment 16k to 16k + DTC_SEGMENT - 1 (cut
    at last), measured at its first, middle and last code."""
    if last < 0:
        fail("dtc: no codes to measure")
    out = []
    for a in range(0, last + 1, DTC_SEGMENT):
        b = min(a + DTC_SEGMENT - 1, last)
        out.append(((a, b), sorted({a, min(a + DTC_SEGMENT // 2, b), b})))
    return out


def dtc_fill(codes, delays):
    """The delay of every code 0..codes[-1] (s) from the delays measured at
    `codes` (those of dtc_codes_needed, rising from 0): in each segment
    (dtc_segments) the parabola through its three measured codes (the line
    through two, the code itself for one), the measured codes kept as
    measured. Codes that are not those of the segments, or delays that are
    not positive and finite, end the bench."""
    c = [int(x) for x in codes]
    d = np.asarray(delays, dtype=float)
    if d.ndim != 1 or d.size != len(c) or not c:
        fail("dtc: the codes measured and their delays differ in number")
    if not np.all(np.isfinite(d)) or np.any(d <= 0):
        fail("dtc: a delay is not a positive number")
    segs = dtc_segments(c[-1])
    if c != sorted({code for _, m in segs for code in m}):
        fail("dtc: the codes measured are not each segment's first, middle and last code")
    at = dict(zip(c, d))
    filled = np.empty(c[-1] + 1)
    for (a, b), m in segs:
        x = np.arange(a, b + 1)
        y = np.array([at[k] for k in m])
        # the parabola in the segment's own codes (x - a): well conditioned
        filled[a:b + 1] = np.polyval(np.polyfit(np.array(m) - a, y, len(m) - 1), x - a) if len(m) > 1 else y[0]
        filled[m] = y
    return filled


def dtc_delays(header, netlist, rundir, vdd):
    """The delay of codes 0..last with the dtc bench's own decks and
    procedure (benches/dtc_tb_inl.py, measure_codes: its driver, its
    arbiter flop and PFD loads clocked just after the output edge, the code
    changed after the falling edge, its paced time step) at the segments'
    first, middle and last codes (dtc_codes_needed, from its first run),
    the codes between from dtc_fill. Returns (the delays of codes 0..last, the
    codes measured, their delays). main() fails when the measured LSB asks
    more codes than 0..last."""
    run = dtc_tb_inl.measure_codes(header, netlist, vdd, rundir, dtc_codes_needed, tag="model_dtc")
    add_seconds(run["seconds"])
    codes = list(run["codes"])
    d = np.asarray(run["delays"], dtype=float)
    if d.ndim != 1 or d.size != len(codes):
        fail("dtc: the run gave no delay for each code measured")
    return dtc_fill(codes, d), codes, d


# ================================================================ model
def ref_l(f):
    """The reference's L(f) (1/Hz), the stated assumption."""
    floor = 10 ** (REF_L_FLOOR / 10)
    return floor * (1 + REF_L_CORNER_HZ / f)


def interp_log(fq, f, s):
    return np.exp(np.interp(np.log(fq), np.log(f), np.log(np.maximum(s, 1e-300))))


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(env("SIGNOFF_VDD"))
    rundir.mkdir(parents=True, exist_ok=True)
    tspc = vco_tb_tune.has_tspc(Path(netlist))
    figs = {}
    print(f"# model_tb: corner {corner}; blocks measured as schematic transistors; every model.* figure is a model figure")

    # ---- VCO: tuning of every band
    part("vco_tuning")
    freq = np.array([tune_band(header, netlist, rundir, b, tspc) for b in BANDS])
    klo, khi = VCTRL_POINTS.index(K_LO), VCTRL_POINTS.index(K_HI)
    kvco = (freq[:, khi] - freq[:, klo]) / (K_HI - K_LO)
    if np.any(kvco <= 0) or np.any(np.diff(freq, axis=1) <= 0):
        fail("vco: a tuning curve does not rise with vctrl")
    with open(rundir / "model_vco_tuning.csv", "w") as fh:
        fh.write(f"# model_tb, corner {corner}, schematic, {TUNE_STEP*1e12:.0f} ps steps (trapezoidal: about 0.07 % slow)\n")
        fh.write("band," + ",".join(f"f_{v:.2f}V_ghz" for v in VCTRL_POINTS) + ",kvco_mhz_v\n")
        for b in BANDS:
            fh.write(f"{b}," + ",".join(f"{x/1e9:.6f}" for x in freq[b]) + f",{kvco[b]/1e6:.3f}\n")
    fmid = 0.5 * (freq[:, klo] + freq[:, khi])  # 0.6 V
    part("vco_cin_filter")
    c_vco = vco_cin(header, netlist, rundir, tspc)
    flt = measure_filter(header, netlist, rundir, c_vco)
    # the noise band: nearest N_MID x fref at 0.6 V
    f_mid = N_MID * FREF
    bn = int(np.argmin(np.abs(fmid - f_mid)))
    vc_n = float(np.interp(f_mid, freq[bn], VCTRL_POINTS)) if freq[bn, 0] <= f_mid <= freq[bn, -1] else 0.6
    part("vco_pushing")
    dfdi, dfdv, v_diode = pushing(header, netlist, rundir, bn, vc_n, tspc, vdd)
    part("vco_isf")
    kv = isf(header, netlist, rundir, bn, vc_n, tspc, float(np.interp(vc_n, VCTRL_POINTS, freq[bn])))
    part("vco_noise")
    fno, s_vco = vco_noise(header, netlist, rundir, bn, vc_n, tspc, kv["vp"], kv["vn"])

    # ---- PFD and pump
    # the pump table: the register block's reset value, read through the
    # logic's register port (a logic that cannot be run ends the bench: the
    # rows lock_time and lms_settle need it, and no constant stands in)
    try:
        table = [int(c) for c in logic_run.read_icp_table(rundir / "logic_icp")]
    except Exception as exc:  # noqa: BLE001 - the logic's runner raises its own errors
        fail(f"the logic's register table could not be read ({type(exc).__name__}: {str(exc)[:300]})")
    if len(table) != 16 or not all(0 <= c <= 15 for c in table):
        fail(f"the pump table read from the logic is not 16 codes of 0..15: {table}")
    table_src = "the register block's reset value, read through the logic's register port (rafin_regs)"
    # the pump: each bit alone, code 15 (which checks that the legs add),
    # and every code of the table; the rest from the bits' sum
    part("pump_gain")
    cp = {c: cp_gain(header, netlist, rundir, c, vdd) for c in sorted(set(table))}
    ieff = pump_gains(cp)
    if np.any(ieff <= 0):
        fail("pump: a code's gain is not positive")
    t_on = float(np.mean([cp[c]["t_on"] for c in cp]))
    part("pump_noise")
    fcp, s_cp_on = cp_noise(header, netlist, rundir, vdd, table)
    part("bias_noise")
    fb_, s_bias, vmid = bias_noise(header, netlist, rundir, v_diode)
    part("filter_noise")
    flf, s_lf = lf_noise(header, netlist, rundir, c_vco)

    # ---- DTC
    part("dtc")
    delays, dtc_codes, dtc_measured = dtc_delays(header, netlist, rundir, vdd)
    fit = measure.inl_best_fit(delays, 282e-12)
    # the codes the model sets: the converged gain at the longest period
    # (3.55 GHz) with 2 % to spare, and the LMS's +30 % start at N = 29.25
    need = int(math.ceil(DTC_SPAN_S / fit["lsb_s"])) + 1
    if need >= delays.size:
        fail(f"dtc: the LSB {fit['lsb_s']*1e12:.3f} ps asks codes up to {need}, beyond the {delays.size} measured"
             + (" (raise DTC_CODE_MARGIN)" if delays.size < 256 else " (beyond the DTC's 256 codes)"))
    # every code for the LMS runs: the codes above those measured extended
    # along the LSB (see DTC_SPAN_S)
    d256 = np.concatenate([delays, delays[-1] + fit["lsb_s"] * np.arange(1, 256 - delays.size + 1)])

    # ================================================================ model
    def params(band, n, code=None):
        code = table[band] if code is None else code
        return model.LoopParams(fref=FREF, n=n, ieff=ieff[code], kvco=kvco[band], r1=flt["r1"],
                                c1=flt["c1"], c2=flt["c2"], r3=flt["r3"], c3=flt["c3"])

    # loop figures per band
    lf_rows = []
    for b in BANDS:
        lf_rows.append(model.loop_figures(params(b, N_MID)))
    bws = np.array([r["bw_hz"] for r in lf_rows])
    pms = np.array([r["pm_deg"] for r in lf_rows])

    # the table this corner would ask: per band the code whose bandwidth is
    # nearest 2 MHz (for the report; the figures use the register table)
    best_codes = []
    for b in BANDS:
        bw_c = [model.loop_figures(params(b, N_MID, c))["bw_hz"] for c in range(16)]
        best_codes.append(int(np.argmin(np.abs(np.array(bw_c) - 2e6))))

    # ---- noise sources, output phase noise per source and N
    fgrid = np.logspace(np.log10(10e3), np.log10(30e6), 200)
    t_vco = kv["period"]
    # VCO, free-running, from the ISF and the cycle's noise (2 tank nodes)
    h_at = np.interp(kv["xs"], kv["x"], kv["h"], period=1.0)
    # near the carrier: each phase's PSD at f0 (the coil's series resistance
    # seen through its reactance there, the pair's channel noise); at the
    # offset: the PSD at the offset frequency itself (flicker), through the
    # ISF's mean
    s_rf = np.array([interp_log(np.array([kv["f"]]), fno, s_vco[i])[0] for i in range(N_PHASE)])
    s_vlf = np.array([interp_log(fgrid, fno, s_vco[i]) for i in range(N_PHASE)])
    l_vco_free = model.vco_phase_noise(fgrid, h_at, s_rf, s_vlf)
    node_c = 2.0 / ((2 * math.pi * kv["f"]) ** 2 * 4e-9)  # per tank node, 4 nH differential coil
    qmax = node_c * kv["amp"]
    gamma_rms = math.sqrt(np.mean((h_at * qmax) ** 2))
    # pushing: the VCO reference's noise (A^2/Hz) -> frequency noise
    s_iref = interp_log(fgrid, fb_, s_bias)

    def phase_noise(band, n, frac_mode):
        p = params(band, n)
        tf = model.noise_transfer(fgrid, p)
        code = table[band]
        duty = t_on * FREF
        s_on = interp_log(fgrid, fcp, s_cp_on[code])
        s_on_w = interp_log(np.array([100e6]), fcp, s_cp_on[code])[0]
        s_cp = duty * np.minimum(s_on, s_on_w) + duty ** 2 * np.maximum(s_on - s_on_w, 0)
        s_t_dtc = (DTC_JITTER_S ** 2) / (FREF / 2) if frac_mode else (DTC_JITTER_S ** 2) / (FREF / 2)
        s_t_pfd = (PFD_JITTER_S ** 2) / (FREF / 2)
        src = {
            "vco": l_vco_free * tf["vco"],
            "pump": 0.5 * s_cp * tf["pump"],
            "filter": 0.5 * interp_log(fgrid, flf, s_lf) * tf["vctrl"],
            "reference": ref_l(fgrid) * tf["ref"],
            "bias_pushing": 0.5 * dfdi ** 2 * s_iref * tf["ifreq"],
            "dtc": 0.5 * s_t_dtc * tf["time"],
            "pfd": 0.5 * s_t_pfd * tf["time"],
        }
        return p, src

    rj = []
    for n in N_RJ:
        band = int(np.argmin(np.abs(fmid - n * FREF)))
        p, src = phase_noise(band, n, True)
        tot = sum(src.values())
        rj.append(model.jitter_rms(fgrid, tot, p.f0))
    rj_frac, n_rj = model.worst_of(rj, list(N_RJ))
    band_rj = int(np.argmin(np.abs(fmid - n_rj * FREF)))
    p_rj, src_rj = phase_noise(band_rj, n_rj, True)
    p_int, src_int = phase_noise(int(np.argmin(np.abs(fmid - 29 * FREF))), 29.0, False)
    rj_int = model.jitter_rms(fgrid, sum(src_int.values()), p_int.f0)
    with open(rundir / "model_noise.csv", "w") as fh:
        fh.write(f"# model_tb, corner {corner}: output phase noise by source (model, sources from schematic"
                 f" .noise and ISF), fractional mode N = {n_rj:.4f}, band {band_rj}, pump code {table[band_rj]},"
                 f" {p_rj.f0/1e9:.5f} GHz\n")
        keys = list(src_rj)
        fh.write("f_hz," + ",".join(f"L_{k}_dbc_hz" for k in keys) + ",L_total_dbc_hz\n")
        tot = sum(src_rj.values())
        for i, f in enumerate(fgrid):
            fh.write(f"{f:.6e}," + ",".join(f"{10*np.log10(src_rj[k][i]):.3f}" for k in keys)
                     + f",{10*np.log10(tot[i]):.3f}\n")
    rj_by_src = {k: model.jitter_rms(fgrid, v, p_rj.f0) for k, v in src_rj.items()}

    # ---- LMS: at N = 29.25, from +30 % and -30 %
    band_l = int(np.argmin(np.abs(fmid - LMS_N * FREF)))
    p_l = params(band_l, LMS_N)
    t_vco_l = 1 / (LMS_N * FREF)
    k_ideal = t_vco_l / fit["lsb_s"]
    frac_l = round((LMS_N % 1) * 2 ** 20)
    n_ticks = int(LMS_T_US * 1e-6 * FREF)
    mu = 2.0 ** -LMS_STEP
    k_long, _ = model.lms_run(p_l, d256, frac_l, k_ideal, mu, 4 * n_ticks, t_vco_l,
                              noise_s=rj_frac, seed=1)
    k_final = float(np.mean(k_long[n_ticks:]))
    errs = []
    for sgn in (+1, -1):
        k_tr, _ = model.lms_run(p_l, d256, frac_l, k_final * (1 + 0.3 * sgn), mu, n_ticks, t_vco_l,
                                noise_s=rj_frac, seed=2)
        errs.append(model.lms_error_pct(k_tr, k_final, n_ticks - 1))
    lms_event = max(errs)

    # ---- the plant's parameters, for the logic run against the model
    plant = PlantParams(fref=FREF, vctrl=np.array(VCTRL_POINTS), f_band=freq, icp_a=ieff, r1=flt["r1"],
                        c1=flt["c1"], c2=flt["c2"], r3=flt["r3"], c3=flt["c3"], vmid=vmid, dtc_delay_s=d256,
                        saff_offset_s=0.0, corner=corner,
                        source=f"model_tb at {corner}, schematic block benches; DTC: {len(dtc_codes)} codes of "
                               f"0..{delays.size - 1} measured, the codes between from a parabola a {DTC_SEGMENT}-code "
                               "segment, the codes above "
                               "extended along the LSB (set only early in an LMS start from +30 %); flop offset 0 (not measured here)")
    plant.to_json(rundir / "model_plant.json")
    part("logic")  # no ngspice: Icarus and Python
    t_logic = time.monotonic()
    try:
        lk = logic_run.run_lock(plant, rundir / "logic_lock")
    except Exception as exc:  # noqa: BLE001 - the logic's runner raises its own errors
        fail(f"the logic's lock run failed ({type(exc).__name__}: {str(exc)[:300]})")
    lock_us = lk.get("lock_time_us")
    print(f"# logic against the model, lock: {lk}")
    e_l = []
    for sgn in (+1, -1):
        try:
            r_ = logic_run.run_lms(plant, n=LMS_N, start_error=0.3 * sgn, t_us=LMS_T_US,
                                   workdir=rundir / f"logic_lms_{'p' if sgn > 0 else 'm'}")
        except Exception as exc:  # noqa: BLE001
            fail(f"the logic's LMS run from {30 * sgn:+d} % failed ({type(exc).__name__}: {str(exc)[:300]})")
        e_l.append(float(r_["error_pct"]))
        print(f"# logic LMS from {30*sgn:+d} %: error {r_['error_pct']:.3f} % after {LMS_T_US:.0f} us, "
              f"final {r_.get('gain_final')}, optimum {r_.get('gain_opt')}")
    lms_logic = max(e_l)
    logic_s = time.monotonic() - t_logic
    np.savez(rundir / "model_params.npz", freq=freq, vctrl=np.array(VCTRL_POINTS), kvco=kvco, ieff=ieff,
             delays=delays, dtc_codes=np.array(dtc_codes), dtc_measured=dtc_measured, c_vco=c_vco, **{k: v for k, v in flt.items()}, h_x=kv["x"], h=kv["h"],
             s_vco=s_vco, f_noise=fno, s_cp_on=np.array([s_cp_on[c] for c in sorted(s_cp_on)]),
             cp_noise_codes=np.array(sorted(s_cp_on)), f_cp=fcp, s_bias=s_bias, f_bias=fb_, s_lf=s_lf,
             f_lf=flf, dfdi=dfdi, dfdv=dfdv, t_on=t_on, vp=kv["vp"], vn=kv["vn"], xs=kv["xs"],
             f_vco=kv["f"], amp=kv["amp"], table=np.array(table))

    # ---- fractional spur, worst over N, with the LMS converged
    spur = []
    ns = sorted(set(list(N_SWEEP) + N_NEAR))
    ns = [n for n in ns if abs(n - round(n)) > 1e-9]
    for n in ns:
        band = int(np.argmin(np.abs(fmid - n * FREF)))
        p = params(band, n)
        tv = 1 / (n * FREF)
        fw = round((n % 1) * 2 ** 20)
        period = 2 ** 20 // math.gcd(fw, 2 ** 20)
        k_conv = tv / fit["lsb_s"] * (k_final / k_ideal)
        r = model.residues(fw, period)
        e = model.dtc_edge_errors(delays, k_conv, r, tv)
        spur.append(model.worst_spur(e, p, period)[0])
    frac_spur, n_spur = model.worst_of(spur, ns)

    # ================================================================ print
    def out(name, value, note=""):
        if not np.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.6g}" + (f"   # {note}" if note else ""))

    print(f"# filter as built at the corner (AC of each kit device): R1 {flt['r1']/1e3:.3f} kohm, "
          f"C1 {flt['c1']*1e12:.3f} pF, C2 {flt['c2']*1e12:.3f} pF, R3 {flt['r3']/1e3:.3f} kohm, "
          f"C3 {flt['c3_lf']*1e12:.3f} pF + VCO {c_vco*1e12:.3f} pF")
    print(f"# pump table: {table} from {table_src}")
    print(f"# codes nearest 2 MHz at this corner, N = 29: {best_codes} (codes other than the table's "
          "scaled by the design ratio, not measured)")
    for b in BANDS:
        print(f"# band {b:2d}: Kvco {kvco[b]/1e6:6.1f} MHz/V, f(0.6 V) {fmid[b]/1e9:.4f} GHz, code "
              f"{table[b]:2d} (Ieff {ieff[table[b]]*1e6:.1f} uA): fc {lf_rows[b]['fc_hz']/1e6:.3f} MHz, "
              f"PM {pms[b]:.1f} deg, bw {bws[b]/1e6:.3f} MHz")
    for c in range(16):
        if c in cp:
            print(f"# pump code {c:2d}: Ieff {ieff[c]*1e6:7.1f} uA ({ieff[c]*1e3:.4f} fC/ps) measured, pairs differ "
                  f"{100*cp[c]['ieff_spread']:.2f} %, charge at zero offset {cp[c]['q0']*1e15:+.3f} fC, "
                  f"reset pulse {cp[c]['t_on']*1e12:.0f} ps")
        else:
            print(f"# pump code {c:2d}: Ieff {ieff[c]*1e6:7.1f} uA, scaled from a measured code by the design "
                  "ratio (not measured)")
    print(f"# DTC: LSB {fit['lsb_s']*1e12:.4f} ps, INL {fit['inl_s']*1e12:.3f} ps over {fit['n_codes']} codes; "
          f"{len(dtc_codes)} of codes 0..{delays.size - 1} measured (each {DTC_SEGMENT}-code segment's first, "
          "middle and last), the codes between from the parabola through its segment's three")
    print(f"# VCO noise band {bn} at vctrl {vc_n:.3f} V, {kv['f']/1e9:.4f} GHz; ISF from {N_KICK} kicks of "
          f"{KICK_Q*1e15:.1f} fC, linearity (2x charge) within {100*kv['lin_dev']:.1f} % of the peak; "
          f"Gamma_rms {gamma_rms:.3f} (qmax {qmax*1e15:.0f} fC), amplitude {kv['amp']:.3f} V")
    print(f"# VCO pushing: {dfdi/1e6*1e-6:.3f} MHz/uA of the tail reference, {dfdv/1e6:.1f} MHz/V of the core's "
          "supply (supply noise not in the jitter: no supply noise figure is given)")
    print(f"# reference: an assumption, white {REF_L_FLOOR:.0f} dBc/Hz, flicker corner "
          f"{REF_L_CORNER_HZ/1e3:.0f} kHz (a typical 125 MHz crystal oscillator; see REF_L_*)")
    print(f"# DTC and PFD time noise: ASSUMED {DTC_JITTER_S*1e15:.0f} fs and {PFD_JITTER_S*1e15:.0f} fs rms a "
          "reference edge (not from .noise yet)")
    for k, v in rj_by_src.items():
        print(f"# jitter from {k}: {v*1e12:.4f} ps rms at N = {n_rj:.3f} (model estimate)")
    for f_ in (1e5, 1e6, 1e7):
        i = int(np.argmin(np.abs(fgrid - f_)))
        print(f"# L({f_/1e6:g} MHz) = {10*np.log10(sum(src_rj.values())[i]):.1f} dBc/Hz closed loop, "
              f"VCO free-running {10*np.log10(l_vco_free[i]):.1f} dBc/Hz")
    out("bw_min_mhz", bws.min() / 1e6, "model: least closed-loop bandwidth over the 16 bands")
    out("bw_max_mhz", bws.max() / 1e6, "model: greatest")
    out("pm_min_deg", pms.min(), "model: least phase margin over the bands")
    out("lms_error_pct", lms_logic, f"model: the LMS logic (RTL in Icarus) against the model, N = {LMS_N}, "
        f"{LMS_T_US:.0f} us, worst of +-30 %")
    out("lms_event_error_pct", lms_event, "model: this bench's own event model of the LMS, for comparison")
    if lock_us is not None:
        out("lock_time_us", lock_us, "model: the logic (RTL in Icarus) against the model, reset to lock flag")
    out("frac_spur_dbc", frac_spur, f"model: worst at N = {n_spur:.6f}, LMS converged, this corner's INL")
    out("rj_frac_ps", rj_frac * 1e12, f"model estimate, random jitter 10 kHz-30 MHz, worst at N = {n_rj:.2f}")
    out("rj_int_ps", rj_int * 1e12, "model estimate, integer mode N = 29")
    out("gamma_rms", gamma_rms)
    out("kvco_min_mhz_v", kvco.min() / 1e6)
    out("kvco_max_mhz_v", kvco.max() / 1e6)
    out("c_vco_ff", c_vco * 1e15)
    out("dtc_lsb_ps", fit["lsb_s"] * 1e12)
    out("dtc_inl_ps", fit["inl_s"] * 1e12)
    out("ieff_code7_ua", ieff[7] * 1e6)
    for name, sec in PART_SECONDS.items():
        print(f"# ngspice seconds, {name}: {sec:.1f}")
    print(f"# logic against the model (Icarus and Python): {logic_s:.1f} s")
    out("ngspice_s", NG_SECONDS[0])
    out("run_s", time.monotonic() - START)
    if lock_us is None:
        fail("lock_time_us cannot be measured: the logic against the model set no lock flag within its run")


if __name__ == "__main__":
    main()

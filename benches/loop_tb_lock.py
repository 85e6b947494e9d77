#!/usr/bin/env python3
"""loop bench: Rafin's whole transistor loop, locking in fractional mode.

What it runs: one ngspice transient of every analog block as transistors
(analog/rafin_pll.spice wires them; the cells come from $SIGNOFF_NETLIST, the
corner's models from $SIGNOFF_HEADER) with the logic (rtl/, compiled by
Icarus) co-simulated through d_cosim. The logic's bridges are the only XSPICE
parts. Fractional mode at N = 28.7 (125 MHz reference, 3.5875 GHz), started
from preset band, pump code, DTC gain and filter voltages, with the reference
edge offset from the feedback edge (the phase error), and run until that
error has settled; the figures are taken over the last 1 us.

Flow: the operating point (the logic's reset outputs as constant levels),
then three open-loop runs with the reference tied to the feedback (two at
the preset control voltage and 20 mV above it give Kvco and the control
voltage for 28.7 x 125 MHz, the third at that voltage gives the feedback's
start-up edges), then the closed run: the reference follows those start-up
edges and then runs at 125 MHz, its first steady edge PHASE0 ahead of the
feedback.

Figures printed (name = number), each from the transistor simulation:
  freq_error_ppm   |mean LO frequency over the last 1 us - 28.7 x 125 MHz|, ppm
  phase_error_ps   largest |feedback - reference| edge error at the PFD over
                   the last 1 us (the DTC cancels the quantization error)
  power_mw         supply power of every analog block over the last 1 us
  ref_spur_dbc     125 MHz sideband of the LO, from the LO's edge phase over
                   the last 1 us (a noiseless run: a deterministic spur)
and, for the datasheet: Kvco at the preset, the preset control voltage, the
open-loop frequency error there, the starting phase error, the settling time
(to within 20 ps), the control voltage's mean and ripple, and the ngspice run
time (all runs, and the closed run alone).

It exits non-zero when ngspice fails, a figure cannot be measured, or the
control voltage leaves the pump's window.
"""
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from rafin import measure  # noqa: E402
from rafin.bench import read_wrdata, run_ngspice  # noqa: E402

FREF = 125e6
N_INT, N_FRAC = 28, 0.7
N = N_INT + N_FRAC
FRAC_WORD = round(N_FRAC * 2**20)
F_TARGET = N * FREF

# Start-up: from the operating point with the filter at its preset, the
# tank is kicked at 0.1 ns and the VCO and the divider come up within a few
# ns. The logic's reset is released at 3 ns.
T_RSTN = 3.0e-9
# Open-loop runs: the reference port tied to the feedback (the PFD sees equal
# edges, so the pump stays balanced and the VCO runs at the preset control
# voltage). Each gives the LO frequency over [T_F0, T_OPEN] and the first
# feedback edge. Two of them, 20 mV apart, set the preset control voltage for
# 28.7 x 125 MHz and the reference's phase.
T_OPEN = 40e-9
T_F0 = 20e-9
# The third run, at the preset, only has to reach the first steady period
# after T_F0.
T_OPEN_C = 32e-9
DV_OPEN = 0.02
# The reference's first edge leads the first feedback edge by this much: the
# starting phase error (feedback late), two and a half times the qnc limit.
PHASE0 = 50e-12
# The reference falls from its starting level here, before the divider's
# first edge (about 2 ns).
T_REF_FALL = 0.3e-9
# Closed-loop run: at 2 MHz of bandwidth and 58 degrees of margin the
# starting error falls by e every 80 ns or so, from 50 ps to below 20 ps
# within about 0.1 us. The LMS starts 10 % off its optimum (LMS_START) and
# moves about 1/4 code a tick in its acquisition gear, so it crosses the
# 12-19 codes of that error in 50-80 ticks (0.4-0.6 us) and the edge error
# is inside 20 ps once the gain is within some 6 %, after 20-30 ticks; its
# ramp moves the feedback's mean delay by some 0.03 ps a ns (a -30 ppm
# frequency offset while it lasts). So 0.4 us of settling, then the figures
# are read over the last 1 us.
T_SETTLE = 0.4e-6
T_WINDOW = 1.0e-6
# Largest step: a tenth of an LO half-period keeps the edge interpolation
# error below 1 ps (edges of 20-30 ps are sampled at 3 or more points).
T_MAXSTEP = 8e-12
# The pump's control window (the pump bench's low-mismatch range).
VCTRL_WINDOW = (0.3, 0.9)

# Presets per corner: band, pump code, and the control voltage that the
# first open-loop run starts from. The band is the one whose tuning curve
# (the vco bench's run of 2026-12-19 10:08-10:25 UTC, tests/cases) passes
# 3.5875 GHz nearest the window's middle: band 8 at tt (0.612 V there),
# band 11 at ss (0.526 V), band 5 at ff (0.527 V). The whole loop runs some
# 0.04 V above the vco bench at tt and ff (0.649 and 0.568 V in CI's runs of
# a043738), so the first open-loop run starts there and the second 20 mV
# above: Kvco is then read at the voltage the loop needs, not extrapolated
# (at ff, from 0.64 V, the preset came out 144 ppm off: see the failure
# notes).
PRESETS = {
    "tt": dict(band=8, icp=7, vctrl=0.64),
    "ss": dict(band=11, icp=7, vctrl=0.57),
    "ff": dict(band=5, icp=7, vctrl=0.57),
}
# The DTC gain starts this far off its optimum (Tvco over the LSB that this
# script's DTC run measures): +10 % at tt and ff, -10 % at ss, so that the
# LMS must bring it back. The variable RAFIN_LOOP_LMS_START (a fraction)
# overrides it for an exploratory run outside sign-off.
LMS_START = {"tt": 0.10, "ss": -0.10, "ff": 0.10}
# The LMS's gears: 2^-LMS_SHIFT codes per update for the first LMS_GEAR
# updates (acquisition: about 2^-LMS_SHIFT / 4 codes a tick while the gain
# error dominates the sign, so 96 updates cover a 10 % start, 12 codes at tt,
# 19 at ff), then 2^-LMS_SHIFT_FINE (tracking); no IIR smoothing of the gain.
LMS_SHIFT = 0
LMS_SHIFT_FINE = 3
LMS_GEAR = 96
IIR_SHIFT = 0
T_VCO = 1 / F_TARGET
# The DTC run: the codes measured, one each DTC_PER, after two warm-up
# periods at code 0; the LSB is the least-squares slope over code 0 up to
# the first code past one VCO period.
DTC_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
DTC_PER = 4e-9
DTC_HIGH = 2.6e-9  # the divider output's high time at ratio 28 (mmd bench, tt)


def die(message):
    print(f"loop bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        die(f"${name} is not set (run through signoff)")
    return value


def compile_logic(folder, preset, lms_en, name, lms_delay=0, gain_log=None):
    """The logic as Icarus's vvp file, with the run's presets as defines;
    gain_log: the file where the wrapper logs the LMS's gain each tick."""
    vvp = folder / f"{name}.vvp"
    sources = [ROOT / "rtl" / f for f in ("rafin_accum.sv", "rafin_lms.sv", "rafin_cosim.sv")]
    for source in sources:
        if not source.exists():
            die(f"{source} is missing")
    defines = {
        "RAFIN_NINT": N_INT, "RAFIN_FRAC": FRAC_WORD, "RAFIN_BAND": preset["band"],
        "RAFIN_ICP": preset["icp"], "RAFIN_GAIN": round(preset["gain"] * 65536),  # Q8.16
        "RAFIN_LMS_SHIFT": LMS_SHIFT, "RAFIN_LMS_EN": int(lms_en), "RAFIN_LMS_DELAY": lms_delay,
        "RAFIN_LMS_SHIFT_FINE": LMS_SHIFT_FINE, "RAFIN_LMS_GEAR": LMS_GEAR, "RAFIN_IIR_SHIFT": IIR_SHIFT,
    }
    if gain_log is not None:
        defines["RAFIN_GAIN_LOG"] = f'"{gain_log}"'

    argv = ["iverilog", "-g2012", "-o", str(vvp), "-s", "rafin_cosim"]
    argv += [f"-D{k}={v}" for k, v in defines.items()] + [str(s) for s in sources]
    result = subprocess.run(argv, capture_output=True, text=True)
    if result.returncode != 0:
        die(f"iverilog failed: {result.stdout}{result.stderr}")
    return vvp


def deck(header, netlist, vvp, vdd, preset, vctrl, data, t_stop, state, ref_edges=None):
    """The transient deck of the whole loop from its operating point (`state`
    as the first guess) with the filter at `vctrl`; ref_edges None: the
    open-loop run, else the reference's rising edges."""
    if ref_edges is None:
        reference = ["* open loop: the PFD's reference is the feedback itself", "rref fb ref 1"]
    else:
        # The reference: 50 ps edges through 50 ohm, rising at ref_edges,
        # high for half a period, or for half the gap to the next edge while
        # the divider starts (its first edges come 3 ns apart). It starts
        # high, as in the open-loop runs, where it is the feedback itself:
        # the operating point then has the PFD reset (up = dn = 0), where a
        # low reference against a high feedback left up set for the 2 ns
        # until the first feedback edge, 0.4 V on the pump's output.
        points = ["0 {vdd}".format(vdd=vdd), f"{T_REF_FALL:.6e} {vdd}", f"{T_REF_FALL + 50e-12:.6e} 0"]
        gaps = np.diff(np.append(ref_edges, np.inf))
        for edge, gap in zip(ref_edges, gaps):
            high = min(0.5 / FREF, 0.5 * gap)
            points += [f"{edge - 25e-12:.6e} 0", f"{edge + 25e-12:.6e} {vdd}",
                       f"{edge + high - 25e-12:.6e} {vdd}", f"{edge + high + 25e-12:.6e} 0"]
        reference = [
            "* the reference",
            "vrefs refs 0 pwl(" + " ".join(points) + ")",
            "rref refs ref 50",
        ]
    lines = [
        "* Rafin loop: the whole transistor loop in fractional mode, N = 28.7",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog" / "rafin_mmd.spice"}"',
        f'.include "{ROOT / "analog" / "rafin_pll.spice"}"',
        f"vdd vdd 0 {vdd}",
        *reference,
        # The transceiver's LO load, 50 fF a side (the datasheet's).
        "clop lo_p 0 50f",
        "clon lo_n 0 50f",
        "xpll ref band0 band1 band2 band3 icp0 icp1 icp2 icp3 p0 p1 p2 p3",
        "+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 hold bias_en",
        "+ lo_p lo_n clk_div sign vctrl fb outp outn vdd 0 rafin_pll",
        # The tank is started by a 20 fC kick at 0.1 ns, standing in for the
        # device noise that starts a real oscillator (a transient has none).
        "ikick 0 outp pulse(0 200u 0.1n 20p 20p 60p 1)",
        # Reset of the logic: low, then high once the supply is up.
        f"vrst rst_a 0 pwl(0 0 {T_RSTN} 0 {T_RSTN + 50e-12} {vdd})",
        *cosim_lines(vvp, vdd),
        *static_levels(preset, vdd),
        # The operating point of the logic's reset state as the first guess of
        # every node (without it Newton does not find the closed loop's
        # operating point), and the preset filter voltages, held in the
        # operating point and then free.
        *[f".nodeset v({node})={volts:.9g}" for node, volts in state.items()],
        f".ic v(xpll.xlf.c1t)={vctrl} v(xpll.cp)={vctrl} v(vctrl)={vctrl}",
        # KLU: twice as fast as Sparse on this deck of some 300 devices (a
        # transient only; KLU is never used for .noise here). rshunt: 10 Gohm
        # from every node to ground gives the dynamic nodes of the divider
        # and the PFD a DC path, without which the operating point of the
        # whole loop does not converge (0.12 nA at 1.2 V: the filter's 80 pF
        # drifts 1.5 mV/ms, which the pump holds with 4.8 fs of offset at
        # 200 uA: 0.12 nA x 8 ns / 200 uA).
        ".options method=trap klu rshunt=1e10",
        ".control",
        # ngspice lowers the truncation-error tolerance trtol from 7 to 1 in
        # any deck with an XSPICE part (here the logic's bridges), which took
        # 1.8 times the time points of the same deck without them (12 ns of
        # this loop, rusage: 4854 against 2658 points); xtrtol keeps the
        # kit's and the block benches' default of 7.
        "set xtrtol=7",
        f"tran 2p {t_stop} 0 {T_MAXSTEP}",
        f"wrdata {data} v(ref) v(fb) v(lo_p) v(lo_n) i(vdd) v(vctrl) v(clk_div)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cosim_lines(vvp, vdd):
    """d_cosim with Icarus, its input and output bridges (delays set).

    d_cosim maps a Verilog vector most significant bit first, so the node
    lists follow rafin_cosim's din = {sign, rst_n, clk_ref, clk_div} and
    dout = {p[3:0], dtc[7:0], band[3:0], icp[3:0], hold, bias_en}. The input
    bridge has one threshold (no edge passes through x, which Verilog would
    take as a clock edge) and 1 ps of delay; the logic answers 10 ps after its
    clock; the output bridge gives 20 ps edges. The wrapper's static outputs
    (band, pump code, hold, bias enable: the register block's, not built yet)
    are not bridged: d_cosim gives no output in the operating point, where
    the bias would then be off, so static_levels() sets them.
    """
    ins = ["sign", "rst_a", "ref", "clk_div"]
    dynamic = ["p3", "p2", "p1", "p0"] + [f"dtc{i}" for i in range(7, -1, -1)]
    static = ["band3", "band2", "band1", "band0", "icp3", "icp2", "icp1", "icp0", "hold", "bias_en"]
    return [
        f"aadc [{' '.join(ins)}] [{' '.join('d_' + n for n in ins)}] adc_rafin",
        f".model adc_rafin adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)",
        f"acore [{' '.join('d_' + n for n in ins)}] [{' '.join('d_' + n for n in dynamic + static)}] core_rafin",
        f'.model core_rafin d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=10p)',
        f"adac [{' '.join('d_' + n for n in dynamic)}] [{' '.join(dynamic)}] dac_rafin",
        f".model dac_rafin dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=20p t_fall=20p)",
    ]


def static_levels(preset, vdd):
    """The register block's static outputs at the preset, as logic levels."""
    levels = {f"band{k}": (preset["band"] >> k) & 1 for k in range(4)}
    levels |= {f"icp{k}": (preset["icp"] >> k) & 1 for k in range(4)}
    levels |= {"hold": 0, "bias_en": 1}
    # Each level through 500 ohm, a logic gate's output resistance.
    lines = []
    for name, level in levels.items():
        lines += [f"vl_{name} {name}_s 0 {level * vdd}", f"rl_{name} {name}_s {name} 500"]
    return lines


NAMES = ["ref", "fb", "lo_p", "lo_n", "i_vdd", "vctrl", "clk_div"]


def read_data(path):
    """wrdata writes a time column before each vector."""
    try:
        raw = np.loadtxt(path)
    except (OSError, ValueError) as error:
        die(f"cannot read {path}: {error}")
    if raw.ndim != 2 or raw.shape[1] != 2 * len(NAMES) or len(raw) < 1000:
        die(f"{path} has {raw.shape} values, not {len(NAMES)} vectors of a transient")
    return raw[:, 0], {name: raw[:, 2 * k + 1] for k, name in enumerate(NAMES)}


def simulate(folder, name, text):
    """Runs one deck; returns the time axis, the waveforms and the seconds."""
    (folder / f"{name}.sp").write_text(text)
    start = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    log = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b|aborted|Timestep too small|no simulations run", log, re.M | re.I):
        die(f"ngspice failed in {name} (exit {result.returncode}); see {folder / (name + '.log')}")
    t, w = read_data(folder / f"{name}.data")
    return t, w, seconds


def operating_point(folder, header, netlist, vdd, preset):
    """Every node's voltage at the operating point, with the logic's reset
    outputs as constant levels (d_cosim has no DC state of its own)."""
    text = deck(header, netlist, None, vdd, preset, preset["vctrl"], None, None, {})
    ratio = N_INT - 16
    levels = {f"p{k}": (ratio >> k) & 1 for k in range(4)}
    levels |= {f"dtc{k}": 0 for k in range(8)}
    body = [line for line in text.split("\n") if not line.startswith(("aadc", "acore", "adac", ".model", ".ic"))]
    control = body.index(".control")
    body[control:] = [f"vl_{name} {name} 0 {level * vdd}" for name, level in levels.items()] + [
        ".control", "op", "print all", ".endc", ".end"]
    # The operating point with ngspice's Sparse solver, not KLU: at ss KLU
    # met a singular matrix at the filter's R3 in every gmin step and in
    # source stepping, where Sparse's source stepping converges (2026-12-19,
    # this deck at ss). The transient keeps KLU: it starts from this state.
    body = [line.replace(" klu ", " ") if line.startswith(".options") else line for line in body]
    (folder / "op.sp").write_text("\n".join(body) + "\n")
    with open(folder / "op.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "op.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"could not be simulated|^\s*Error\b", text, re.M):
        die(f"the operating point failed; see {folder / 'op.log'}")
    state = {}
    for name, value in re.findall(r"^([\w.#]+) = ([-+0-9.eE]+)$", text, re.M):
        if "#" not in name and not name.startswith("vl_"):
            state[name] = float(value)
    if len(state) < 50:
        die(f"the operating point printed {len(state)} node voltages")
    return state


def dtc_deck(header, netlist, vdd, data):
    """rafin_dtc stepping through DTC_CODES, driven and loaded as in the loop:
    the divider's output stage (a 40 ps pulse through 50 ohm into two
    inverters sized like rafin_mmd's output inverter) drives it, the PFD and
    the flop load it (their reference 3.5 ns after each timed edge, far from
    it), with the loop's 5 fF of wire on fb; the code bits are logic levels
    (20 ps edges through 500 ohm) changed 30 ps after the input's fall, as
    the logic does."""
    codes = [0, 0] + DTC_CODES
    e = 40e-12
    t_first = 0.5e-9
    t_stop = t_first + len(codes) * DTC_PER - 0.3e-9
    lines = [
        "* Rafin loop bench: the DTC's LSB at this corner, driven and loaded as in the loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vdd vdd 0 {vdd}",
        f"vin src 0 pulse(0 {vdd} {t_first - e / 2:.6e} {e:.3e} {e:.3e} {DTC_HIGH - e:.6e} {DTC_PER:.6e})",
        "rin src inp 50",
        "xd1n inb inp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xd1p inb inp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xd2n div inb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xd2p div inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "cwinb inb 0 1f",
        "cwdiv div 0 5f",
        "xdtc div fb d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 rafin_dtc",
        f"vr rs 0 pulse(0 {vdd} {t_first + 3.5e-9:.6e} 50p 50p 0.2n {DTC_PER:.6e})",
        "rr rs ref 50",
        "xpfd ref fb up upb dn dnb vdd 0 rafin_pfd",
        "cup up 0 20f",
        "cupb upb 0 20f",
        "cdn dn 0 20f",
        "cdnb dnb 0 20f",
        "xsaff ref fb q qb vdd 0 rafin_saff",
        "cq q 0 5f",
        "cqb qb 0 1f",
        "cwfb fb 0 5f",
    ]
    for bit in range(8):
        level = 0
        points = ["0 0"]
        for j, code in enumerate(codes):
            new = (code >> bit) & 1
            if new != level:
                t0 = t_first + (j - 1) * DTC_PER + DTC_HIGH + 30e-12
                points += [f"{t0:.6e} {level * vdd}", f"{t0 + 20e-12:.6e} {new * vdd}"]
                level = new
        lines += [f"vd{bit} ds{bit} 0 pwl({' '.join(points)})", f"rd{bit} ds{bit} d{bit} 500"]
    lines += [
        ".options method=trap klu",
        ".control",
        f"tran 1p {t_stop:.6e} 0 {T_MAXSTEP:.3e}",
        f"wrdata {data} v(div) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", codes, t_first


def dtc_gain(folder, header, netlist, vdd):
    """The DTC gain's optimum, Tvco / LSB, from a short run of the DTC at this
    corner; prints the delays and the LSB. Returns (optimum, LSB, seconds)."""
    text, codes, t_first = dtc_deck(header, netlist, vdd, folder / "dtc.data")
    seconds = run_ngspice(folder / "dtc.sp", text)
    t, (vin, vout) = read_wrdata(folder / "dtc.data", 2, min_points=500)
    t_in = measure.crossings(t, vin, 0.5 * vdd, "rise")
    t_out = measure.crossings(t, vout, 0.5 * vdd, "rise")
    delays = []
    for j in range(2, len(codes)):
        lo, hi = t_first + j * DTC_PER - 0.3e-9, t_first + j * DTC_PER + DTC_HIGH
        ti, to = t_in[(t_in > lo) & (t_in < hi)], t_out[(t_out > lo) & (t_out < hi)]
        if ti.size != 1 or to.size != 1:
            die(f"dtc run: code {codes[j]}: {ti.size} input and {to.size} output edges in its period")
        delays.append(to[0] - ti[0])
    delays = np.array(delays)
    x = np.array(DTC_CODES, dtype=float)
    beyond = np.nonzero(delays - delays[0] > T_VCO)[0]
    if beyond.size == 0:
        die(f"dtc run: the codes span {(delays[-1] - delays[0]) * 1e12:.1f} ps, less than one VCO period")
    last = int(beyond[0])
    if last < 3:
        die("dtc run: fewer than four codes span one VCO period")
    lsb = np.polyfit(x[: last + 1], delays[: last + 1], 1)[0]
    if not lsb > 0:
        die("dtc run: the delay does not rise with the code")
    print("dtc_delays_ps = " + " ".join(f"{c}:{d * 1e12:.2f}" for c, d in zip(DTC_CODES, delays)))
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}")
    return T_VCO / lsb, lsb, seconds


def open_loop(folder, header, netlist, vvp, vdd, preset, vctrl, state, name, t_open=None):
    """LO frequency at a preset control voltage, and the feedback's edges."""
    t_open = t_open or T_OPEN
    t, w, seconds = simulate(folder, name, deck(header, netlist, vvp, vdd, preset, vctrl, folder / f"{name}.data", t_open, state))
    lo = measure.window(measure.crossings(t, w["lo_p"] - w["lo_n"], 0.0, "rise"), T_F0, t[-1])
    fb = measure.crossings(t, w["fb"], 0.5 * vdd, "rise")
    return measure.mean_frequency(lo), fb, seconds


def reference_edges(fb, t_stop):
    """The reference's rising edges: on the open-loop feedback edges while the
    divider starts (so the pump sees no start-up charge), then, from the first
    edge after T_F0 that follows a full reference period, a 125 MHz clock
    whose first edge leads that feedback edge by PHASE0."""
    period = 1 / FREF
    for k in range(1, len(fb)):
        if fb[k] > T_F0 and abs(fb[k] - fb[k - 1] - period) < 0.05 * period:
            break
    else:
        die(f"the divider gave no full reference period after {T_F0 * 1e9:.0f} ns in the open-loop runs")
    start = fb[k] - PHASE0
    steady = start + period * np.arange(int((t_stop - start) / period) + 1)
    return np.concatenate([fb[:k], steady]), start


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    if corner not in PRESETS:
        die(f"no preset for corner {corner}")
    preset = dict(PRESETS[corner])

    # The DTC gain: its optimum from this corner's DTC run, and the start
    # LMS_START off it.
    gain_opt, lsb, s_dtc = dtc_gain(folder, header, netlist, vdd)
    start = LMS_START[corner]
    if os.environ.get("RAFIN_LOOP_LMS_START"):
        start = float(os.environ["RAFIN_LOOP_LMS_START"])
    preset["gain"] = gain_opt * (1 + start)
    print(f"dtc_gain_opt = {gain_opt:.3f}")
    print(f"dtc_gain_preset = {preset['gain']:.3f}")

    # The preset control voltage and the reference's phase, from two
    # open-loop runs (LMS off; it would only see the feedback against itself).
    state = operating_point(folder, header, netlist, vdd, preset)
    vvp_open = compile_logic(folder, preset, False, "logic_open")
    v0 = preset["vctrl"]
    # The two open-loop runs side by side (two ngspice processes of one
    # thread each).
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(open_loop, folder, header, netlist, vvp_open, vdd, preset, v, state, name)
                for v, name in ((v0, "open_a"), (v0 + DV_OPEN, "open_b"))]
        (f_a, fb_a, s_a), (f_b, fb_b, s_b) = [run.result() for run in runs]
    kvco = (f_b - f_a) / DV_OPEN
    if kvco <= 0:
        die(f"the VCO's gain at the preset is not positive: {kvco / 1e6:.1f} MHz/V")
    v_preset = v0 + (F_TARGET - f_a) / kvco
    if not VCTRL_WINDOW[0] <= v_preset <= VCTRL_WINDOW[1]:
        die(f"band {preset['band']} needs {v_preset:.3f} V for {F_TARGET / 1e9:.4f} GHz, outside the pump's window")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vctrl_preset_v = {v_preset:.5f}")
    # A third open-loop run at the preset gives the feedback's edges while
    # the divider starts: the closed run's reference follows them there, so
    # the pump sees no start-up charge and the closed run starts on the same
    # trajectory (the start-up edges do not interpolate between two runs).
    f_c, fb_c, s_o = open_loop(folder, header, netlist, vvp_open, vdd, preset, v_preset, state, "open_c", T_OPEN_C)
    print(f"open_loop_error_ppm = {measure.ppm_error(f_c, F_TARGET):.1f}")

    # The closed loop.
    t_start = reference_edges(fb_c, 0)[1]
    # The LMS starts once the reference runs at 125 MHz (before, the
    # reference follows the feedback and the flop's sign says nothing).
    lms_delay = int(t_start * FREF) + 2
    gain_log = folder / "lms_gain.txt"
    vvp = compile_logic(folder, preset, True, "logic", lms_delay=lms_delay, gain_log=gain_log)
    t_stop = t_start + T_SETTLE + T_WINDOW
    edges, _ = reference_edges(fb_c, t_stop)
    t, w, s_c = simulate(folder, "loop", deck(header, netlist, vvp, vdd, preset, v_preset, folder / "loop.data", t_stop, state, edges))
    print(f"ngspice_s = {s_dtc + max(s_a, s_b) + s_o + s_c:.0f}")
    print(f"ngspice_closed_s = {s_c:.0f}")

    ref = measure.crossings(t, w["ref"], 0.5 * vdd, "rise")
    fb = measure.crossings(t, w["fb"], 0.5 * vdd, "rise")
    lo = measure.crossings(t, w["lo_p"] - w["lo_n"], 0.0, "rise")
    # The window ends at the last point that ngspice wrote (t_stop within rounding).
    t1 = t[-1]
    if t1 < t_stop - 1e-12:
        die(f"the transient ended at {t1 * 1e9:.3f} ns, before {t_stop * 1e9:.3f} ns")
    t0 = t1 - T_WINDOW
    lo_w = measure.window(lo, t0, t1)
    f = measure.mean_frequency(lo_w)
    print(f"freq_error_ppm = {abs(measure.ppm_error(f, F_TARGET)):.3f}")
    print(f"f_lo_ghz = {f / 1e9:.6f}")
    qnc = measure.phase_error_max(ref, fb, t0, t1, max_gap=2e-9)
    print(f"phase_error_ps = {qnc * 1e12:.2f}")
    p = measure.mean_power(t, -w["i_vdd"], vdd, t0, t1)
    print(f"power_mw = {p * 1e3:.3f}")
    print(f"ref_spur_dbc = {measure.spur_dbc(lo_w, FREF):.1f}")

    # The LMS: the gain register at its first update and at the run's end,
    # against the optimum of this script's DTC run.
    t_log, gain, running = measure.read_gain_log(gain_log)
    if not running.any() or not running[-1]:
        die(f"the LMS did not run to the end (log {gain_log})")
    first = int(np.argmax(running))
    print(f"dtc_gain_start = {gain[first]:.3f}")
    print(f"dtc_gain_end = {gain[-1]:.3f}")
    print(f"dtc_gain_start_err_pct = {100 * (gain[first] / gain_opt - 1):.2f}")
    print(f"dtc_gain_end_err_pct = {100 * (gain[-1] / gain_opt - 1):.2f}")
    # Settled: the first tick from which the gain stays within 2 % of the
    # optimum to the end.
    outside = np.abs(gain[first:] / gain_opt - 1) > 0.02
    print(f"lms_within_2pct = {int(not outside[-1])}")
    if not outside[-1]:
        k = np.nonzero(outside)[0]
        settled = first + (int(k[-1]) + 1 if k.size else 0)
        print(f"lms_settle_us = {(t_log[settled] - t_log[first]) * 1e6:.3f}")
    np.savetxt(folder / "loop_lms.csv", np.column_stack([t_log, gain]),
               header="divider tick time (s), LMS gain (codes per VCO period)", delimiter=",")

    # The settling of the phase error, for the datasheet and the plot.
    ref = ref[ref > t_start - 1e-10]
    errors = measure.edge_errors(ref, fb, max_gap=0.5 / FREF)
    print(f"phase_error_start_ps = {errors[0] * 1e12:.1f}")
    print(f"settle_us = {(measure.settling_time(ref, errors, 20e-12) - t_start) * 1e6:.3f}")
    mask = (t >= t0) & (t <= t1)
    vc = w["vctrl"][mask]
    print(f"vctrl_mean_v = {vc.mean():.4f}")
    print(f"vctrl_ripple_mv = {(vc.max() - vc.min()) * 1e3:.3f}")
    np.savetxt(folder / "loop_edges.csv", np.column_stack([ref, errors]),
               header="reference edge time (s), feedback - reference (s)", delimiter=",")
    step = max(1, len(t) // 4000)
    np.savetxt(folder / "loop_vctrl.csv", np.column_stack([t[::step], w["vctrl"][::step]]),
               header="time (s), vctrl (V)", delimiter=",")
    if not (VCTRL_WINDOW[0] <= vc.min() and vc.max() <= VCTRL_WINDOW[1]):
        die(f"the control voltage left the pump's window {VCTRL_WINDOW}: {vc.min():.3f}..{vc.max():.3f} V")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        die(f"a figure could not be measured: {error}")

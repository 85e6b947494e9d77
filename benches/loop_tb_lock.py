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

Figures printed (name = number), each from the transistor simulation:
  freq_error_ppm   |mean LO frequency over the last 1 us - 28.7 x 125 MHz|, ppm
  phase_error_ps   largest |feedback - reference| edge error at the PFD over
                   the last 1 us (the DTC cancels the quantization error)
  power_mw         supply power of every analog block over the last 1 us
  ref_spur_dbc     125 MHz sideband of the LO, from the LO's edge phase over
                   the last 1 us (a noiseless run: a deterministic spur)
and, for the datasheet: the starting phase error, the settling time, the
control voltage, the DTC code span and the ngspice run time.

It exits non-zero when ngspice fails, a figure cannot be measured, or the
control voltage leaves the pump's window.
"""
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

FREF = 125e6
N_INT, N_FRAC = 28, 0.7
N = N_INT + N_FRAC
FRAC_WORD = round(N_FRAC * 2**20)
F_TARGET = N * FREF

# Run length: the phase error settles within about 1 us at 2 MHz of
# bandwidth (58 degrees of margin); the figures are read over the last 1 us.
T_STOP = 2.2e-6
T_WINDOW = 1.0e-6
# Largest step: a tenth of an LO half-period keeps the edge interpolation
# error below 1 ps (edges of 20-30 ps are sampled at 3 or more points).
T_MAXSTEP = 8e-12
# The reference's first rising edge; the divider's first edge comes from the
# preset state, so the starting phase error is what the two give (printed).
T_REF0 = 4.0e-9
# Reset of the logic released after the bias and the VCO have started.
T_RSTN = 3.0e-9
# The pump's control window (the pump bench's low-mismatch range).
VCTRL_WINDOW = (0.3, 0.9)

# Presets per corner: band, pump code, DTC gain and the filter's voltage.
# The band and the control voltage that gives 3.5875 GHz come from the vco
# bench at that corner; the pump code holds Icp x Kvco near 200 uA x 150
# MHz/V; the DTC gain is the VCO period over the dtc bench's LSB at that
# corner, in codes per VCO period (the LMS moves it from there).
PRESETS = {
    "tt": dict(band=8, icp=7, gain=159.3, vctrl=0.60),
    "ss": dict(band=8, icp=7, gain=130.0, vctrl=0.60),
    "ff": dict(band=8, icp=7, gain=195.0, vctrl=0.60),
}
LMS_SHIFT = 2


def die(message):
    print(f"loop bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        die(f"${name} is not set (run through signoff)")
    return value


def compile_logic(folder, preset):
    """The logic as Icarus's vvp file, with the run's presets as defines."""
    vvp = folder / "rafin_cosim.vvp"
    sources = [ROOT / "rtl" / f for f in ("rafin_accum.sv", "rafin_lms.sv", "rafin_cosim.sv")]
    for source in sources:
        if not source.exists():
            die(f"{source} is missing")
    gain_q = round(preset["gain"] * 256)
    defines = {
        "RAFIN_NINT": N_INT, "RAFIN_FRAC": FRAC_WORD, "RAFIN_BAND": preset["band"],
        "RAFIN_ICP": preset["icp"], "RAFIN_GAIN": gain_q, "RAFIN_LMS_SHIFT": LMS_SHIFT,
        "RAFIN_LMS_EN": 1,
    }
    argv = ["iverilog", "-g2012", "-o", str(vvp), "-s", "rafin_cosim"]
    argv += [f"-D{k}={v}" for k, v in defines.items()] + [str(s) for s in sources]
    result = subprocess.run(argv, capture_output=True, text=True)
    if result.returncode != 0:
        die(f"iverilog failed: {result.stdout}{result.stderr}")
    return vvp


def deck(header, netlist, vvp, vdd, preset, data):
    """The transient deck of the whole loop."""
    v = preset["vctrl"]
    lines = [
        "* Rafin loop: the whole transistor loop in fractional mode, N = 28.7",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog" / "rafin_mmd.spice"}"',
        f'.include "{ROOT / "analog" / "rafin_pll.spice"}"',
        f"vdd vdd 0 {vdd}",
        # The reference: a 125 MHz clock with 50 ps edges through 50 ohm.
        f"vrefs refs 0 pulse(0 {vdd} {T_REF0} 50p 50p {0.5 / FREF - 50e-12} {1 / FREF})",
        "rref refs ref 50",
        # The transceiver's LO load, 50 fF a side (the datasheet's).
        "clop lo_p 0 50f",
        "clon lo_n 0 50f",
        "xpll ref band0 band1 band2 band3 icp0 icp1 icp2 icp3 p0 p1 p2 p3",
        "+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 hold bias_en",
        "+ lo_p lo_n clk_div sign vctrl fb vdd 0 rafin_pll",
        # Reset of the logic: low, then high once the VCO runs.
        f"vrst rst_a 0 pwl(0 0 {T_RSTN} 0 {T_RSTN + 50e-12} {vdd})",
    ]
    lines += cosim_lines(vvp, vdd)
    # Preset filter voltages (held during the operating point, then free) and
    # a kick that starts the tank on one side.
    lines += [
        f".ic v(xpll.xlf.c1top)={v} v(xpll.cp)={v} v(vctrl)={v}",
        f".ic v(xpll.outp)={vdd + 0.1} v(xpll.outn)={vdd - 0.1}",
        ".options method=trap",
        ".control",
        f"tran 2p {T_STOP} 0 {T_MAXSTEP}",
        f"wrdata {data} v(ref) v(fb) v(lo_p) v(lo_n) i(vdd) v(vctrl) v(clk_div)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cosim_lines(vvp, vdd):
    """d_cosim with Icarus, its input and output bridges (delays set)."""
    ins = ["clk_div", "ref", "rst_a", "sign"]
    outs = (["p0", "p1", "p2", "p3"] + [f"dtc{i}" for i in range(8)]
            + ["band0", "band1", "band2", "band3", "icp0", "icp1", "icp2", "icp3", "hold", "bias_en"])
    return [
        f"aadc [{' '.join(ins)}] [{' '.join('d_' + n for n in ins)}] adc_rafin",
        f".model adc_rafin adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)",
        f"acore [{' '.join('d_' + n for n in ins)}] [{' '.join('d_' + n for n in outs)}] core_rafin",
        f'.model core_rafin d_cosim(simulation="ivlng" sim_args=["{vvp}"])',
        f"adac [{' '.join('d_' + n for n in outs)}] [{' '.join(outs)}] dac_rafin",
        f".model dac_rafin dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
    ]


def read_data(path):
    """wrdata writes a time column before each vector."""
    try:
        raw = np.loadtxt(path)
    except (OSError, ValueError) as error:
        die(f"cannot read {path}: {error}")
    if raw.ndim != 2 or raw.shape[1] != 14 or len(raw) < 1000:
        die(f"{path} has {raw.shape} values, not 7 vectors of a transient")
    t = raw[:, 0]
    names = ["ref", "fb", "lo_p", "lo_n", "i_vdd", "vctrl", "clk_div"]
    return t, {name: raw[:, 2 * k + 1] for k, name in enumerate(names)}


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    if corner not in PRESETS:
        die(f"no preset for corner {corner}")
    preset = PRESETS[corner]
    vvp = compile_logic(folder, preset)
    data = folder / "loop.data"
    (folder / "loop.sp").write_text(deck(header, netlist, vvp, vdd, preset, data))
    start = time.monotonic()
    with open(folder / "loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = (folder / "loop.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b|aborted|Timestep too small", text, re.M | re.I):
        die(f"ngspice failed (exit {result.returncode}); see {folder / 'loop.log'}")
    t, w = read_data(data)
    print(f"ngspice_s = {seconds:.0f}")

    ref = measure.crossings(t, w["ref"], 0.5 * vdd, "rise")
    fb = measure.crossings(t, w["fb"], 0.5 * vdd, "rise")
    lo = measure.crossings(t, w["lo_p"] - w["lo_n"], 0.0, "rise")
    t0, t1 = T_STOP - T_WINDOW, T_STOP
    lo_w = measure.window(lo, t0, t1)
    f = measure.mean_frequency(lo_w)
    print(f"freq_error_ppm = {abs(measure.ppm_error(f, F_TARGET)):.3f}")
    print(f"f_lo_ghz = {f / 1e9:.6f}")
    qnc = measure.phase_error_max(ref, fb, t0, t1, max_gap=2e-9)
    print(f"phase_error_ps = {qnc * 1e12:.2f}")
    p = measure.mean_power(t, -w["i_vdd"], vdd, t0, t1)
    print(f"power_mw = {p * 1e3:.3f}")
    print(f"ref_spur_dbc = {measure.spur_dbc(lo_w, FREF):.1f}")

    # The settling of the phase error, for the datasheet and the plot.
    ref_run = ref[ref > T_RSTN + 2 / FREF]
    errors = measure.edge_errors(ref_run, fb, max_gap=0.5 / FREF)
    print(f"phase_error_start_ps = {errors[0] * 1e12:.1f}")
    print(f"settle_us = {measure.settling_time(ref_run, errors, 20e-12) * 1e6:.3f}")
    mask = (t >= t0) & (t <= t1)
    vc = w["vctrl"][mask]
    print(f"vctrl_mean_v = {vc.mean():.4f}")
    print(f"vctrl_ripple_mv = {(vc.max() - vc.min()) * 1e3:.3f}")
    np.savetxt(folder / "loop_edges.csv", np.column_stack([ref_run, errors]),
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

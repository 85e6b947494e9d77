#!/usr/bin/env python3
"""Runner of the behavioural loop (tests/cases/loop_behavioural.spice).

What it runs: for each case, Icarus compiles the logic (rtl/rafin_accum.sv,
rtl/rafin_lms.sv, rtl/rafin_cosim.sv) with the scratch top
tests/cases/loop_behavioural_top.sv into build/rtl/loop_behavioural/<case>/
loop_behavioural.vvp, with the case's settings as -P parameters, and ngspice
runs the deck there (one core a run, at most two runs at once). Behavioural
stand-ins at the typical corner, so every figure is a behavioural-model
figure, noiseless: the phase error is deterministic, not jitter.

Cases:
  dtc       DTC on, gain preset 159.3 codes per VCO period (278.7 ps / 1.75 ps), LMS on
  dtc_low   DTC on, gain preset 10 % low (143.37), LMS on: the LMS must move it
  no_dtc    DTC off, LMS off: the divider's quantization error is left in

Printed: the deck's figures (name = number) for each case, the LMS's gain
at the end and the time it came within 1 % of the optimum (159.28 codes),
and each run's ngspice time. Exits non-zero when a run fails or a figure is
missing. Usage: python3 tests/cases/loop_behavioural.py [case ...]
"""
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "loop_behavioural.spice"
TOP = ROOT / "tests" / "cases" / "loop_behavioural_top.sv"
RTL = [ROOT / "rtl" / f for f in ("rafin_accum.sv", "rafin_lms.sv", "rafin_cosim.sv")]
RUNS = ROOT / "build" / "rtl" / "loop_behavioural"

FREF = 125e6
N = 28.7
FRAC = round(0.7 * 2**20)  # 734003
TVCO_PS = 1e12 / (N * FREF)  # 278.75 ps
LSB_PS = 1.75
K_OPT = TVCO_PS / LSB_PS  # 159.28 codes per VCO period
LMS_SHIFT = 1  # mu = 1/2 code: settles 10 % within the 3 us run


def q816(codes):
    return round(codes * 65536)


CASES = {
    "dtc": dict(GAIN=q816(159.3), LMS_EN=1, DTC_EN=1),
    "dtc_low": dict(GAIN=q816(0.9 * 159.3), LMS_EN=1, DTC_EN=1),
    "no_dtc": dict(GAIN=q816(159.3), LMS_EN=0, DTC_EN=0),
}
FIGURES = ["phase_error_ps", "phase_error_pp_ps", "phase_error_start_ps", "freq_error_ppm",
           "lock_time_ns", "vctrl_end_v"]


def compile_case(name, settings):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(NINT=28, FRAC=FRAC, LMS_SHIFT=LMS_SHIFT, **settings)
    argv = ["iverilog", "-g2012", "-s", "loop_behavioural_top", "-o", str(folder / "loop_behavioural.vvp")]
    argv += [f"-Ploop_behavioural_top.{k}={v}" for k, v in params.items()]
    argv += [str(s) for s in RTL + [TOP]]
    result = subprocess.run(argv, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"iverilog failed for {name}:\n{result.stdout}{result.stderr}")
    return folder, " ".join(argv)


def parse(name, text):
    figures = {}
    for key in FIGURES:
        found = re.findall(rf"^{key} = (\S+)\s*$", text, re.M)
        if not found:
            sys.exit(f"{name}: figure {key} missing (see the log)")
        figures[key] = float(found[-1])
    if "measurement failed" in text:
        sys.exit(f"{name}: an edge measurement failed (see the log)")
    gains = [(float(t), float(g)) for t, g in
             re.findall(r"^lms tick = \d+ t_ns = (\S+) gain_codes = (\S+)", text, re.M)]
    if not gains:
        sys.exit(f"{name}: the logic printed no gain")
    figures["gain_end_codes"] = gains[-1][1]
    # last time the gain was more than 1 % off the optimum
    off = [t for t, g in gains if abs(g - K_OPT) > 0.01 * K_OPT]
    figures["gain_settle_ns"] = off[-1] if off else 0.0
    errors = [(float(t), float(e)) for t, e in
              re.findall(r"^edge k = \d+ t_ref_ns = (\S+) err_ps = (\S+)", text, re.M)]
    return figures, gains, errors


def main(names):
    for name in names:
        if name not in CASES:
            sys.exit(f"no case {name}; cases: {', '.join(CASES)}")
    jobs = []
    pending = list(names)
    running = []
    results = {}
    while pending or running:
        while pending and len(running) < 2:  # two cores at most
            name = pending.pop(0)
            folder, cmd = compile_case(name, CASES[name])
            log = open(folder / "ngspice.log", "w")
            proc = subprocess.Popen(["ngspice", "-b", str(DECK)], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
            running.append((name, folder, proc, log, time.monotonic(), cmd))
        time.sleep(1.0)
        for job in list(running):
            name, folder, proc, log, start, cmd = job
            if proc.poll() is None:
                continue
            log.close()
            running.remove(job)
            seconds = time.monotonic() - start
            # ngspice's progress lines end in a carriage return
            text = (folder / "ngspice.log").read_text(errors="replace").replace("\r", "\n")
            if proc.returncode != 0:
                sys.exit(f"{name}: ngspice exited {proc.returncode}; see {folder / 'ngspice.log'}")
            figures, gains, errors = parse(name, text)
            figures["ngspice_s"] = seconds
            results[name] = figures
            (folder / "edges.txt").write_text(
                "t_ref_ns err_ps\n" + "".join(f"{t:.4f} {e:.3f}\n" for t, e in errors))
            (folder / "gain.txt").write_text(
                "t_ns gain_codes\n" + "".join(f"{t:.3f} {g:.5f}\n" for t, g in gains))
            jobs.append((name, cmd))
    for name in names:
        print(f"# case {name} (behavioural loop, tt, noiseless; {DECK.relative_to(ROOT)})")
        for key, value in results[name].items():
            print(f"{name}.{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or list(CASES)))

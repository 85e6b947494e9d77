#!/usr/bin/env python3
"""The LMS's gears for the loop bench, from the phase-domain event model
(offline: a model, not a transistor simulation).

What it models: rafin.model's LoopSim (the loop's filter as built, Kvco
160 MHz/V, a PFD-and-pump gain of 224.8 uA, N = 28.7, 125 MHz), stepped per
reference edge, with the DTC's residual quantization error as each edge's
disturbance (code = C0 + floor((r - 1/2) K) as rafin_accum sets it, a DTC of
LSB per code), the starting phase
error x0 (feedback late) and an open-loop frequency error ppm0 (the filter's
capacitors started off by ppm0 f0 / Kvco), and the sign-error LMS of
rtl/rafin_lms.sv: K <= K + mu s (r[k] - r[k-1]), s = +1 when the edge error
is negative (feedback early), the regressor the residue's first difference
(its previous value from the tick before, as the logic's reset comes
first), mu from
the 4-bit step fields (rafin.model.lms_mu), LMS_GEAR updates in the
acquisition gear, the LMS starting `delay` ticks after the steady start,
the gain rounded to Q8.16 and clamped to 32..256 codes.

For each gear set it runs the three corners' starts (tt +10 %, ss -10 %, ff
+10 %, with the loop bench's DTC LSBs 2.28, 3.36, 1.49 ps) over LSB x 0.97,
1, 1.03, ppm0 of +35, 0, -35 and x0 of 0, 25, 50 ps (81 cases), and prints
the median, 90th percentile and worst of (a) the gain's change between the
window's ends (ticks 50 and 175, T_SETTLE = 0.4 us) as mean feedback delay,
0.45 LSB a code, in ppm over the 1 us window, and (b) the gain's largest
error over the window against Tvco / LSB, in %.

    python3 benches/loop_lms_gears.py            # the sets the bench compares
    python3 benches/loop_lms_gears.py 13,24,4,6  # field, gear, fine field, delay

The model's start transient is slower than the transistor loop's (it reads
7.7 ppm over the window with the gain at its optimum and a 50 ps start where
the transistor loop read 1.27), so it compares gears; it does not predict the
loop bench's figures.
"""
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin.model import DTC_MID, LoopParams, LoopSim, lms_mu, residues  # noqa: E402

FREF = 125e6
N = 28.7
F0 = N * FREF
T_VCO = 1 / F0
FRAC_WORD = round(0.7 * 2**20)
LSB = {"tt": 2.28e-12, "ss": 3.36e-12, "ff": 1.49e-12}
START = {"tt": 0.10, "ss": -0.10, "ff": 0.10}
# the gear sets that the loop bench's comment compares: (acquisition field,
# gear count, tracking field, delay in ticks after the steady start)
SETS = [(14, 40, 2, 6), (14, 24, 2, 6), (13, 24, 4, 6), (14, 24, 3, 6), (14, 24, 4, 6), (14, 24, 2, 8), (14, 24, 2, 4)]


def loop_params(corner):
    """The loop at a corner: the filter as built, C3 with the corner's varactor
    (tests/cases' vco_tuning_<corner>.csv, its cvctrl_ff line)."""
    path = ROOT / "tests" / "cases" / f"vco_tuning_{corner}.csv"
    found = re.search(r"^# cvctrl_ff = ([-+0-9.eE]+)", path.read_text(), re.M)
    if not found:
        raise ValueError(f"{path}: no cvctrl_ff line")
    return LoopParams(fref=FREF, n=N, ieff=224.8e-6, kvco=160e6, r1=8e3, c1=75.09e-12, c2=3.602e-12,
                      r3=15e3, c3=0.8e-12 + float(found.group(1)) * 1e-15)


def run(params, lsb, start, field, gear, fine, delay, x0=50e-12, ppm0=0.0, n_ticks=176, pre_ticks=4):
    """The gain (codes, per tick after the steady start) and the edge errors
    (s) of one start. Raises ValueError on a bad field or a negative count."""
    mu_a, mu_f = lms_mu(field), lms_mu(fine)
    if gear < 0 or delay < 0 or n_ticks < 1:
        raise ValueError("run: gear, delay and n_ticks must be >= 0 (n_ticks >= 1)")
    r = residues(FRAC_WORD, n_ticks + pre_ticks)
    r_prev = r[pre_ticks - 1] if pre_ticks > 0 else r[0]
    r = r[pre_ticks:]
    sim = LoopSim(params)
    dv = ppm0 * 1e-6 * F0 / params.kvco
    st = np.array([dv, dv, dv, x0])
    k_opt = T_VCO / lsb
    gain = k_opt * (1 + start)
    ks, eps = np.empty(n_ticks), np.empty(n_ticks)
    updates = 0
    for k in range(n_ticks):
        code = min(max(DTC_MID + int(math.floor((r[k] - 0.5) * gain)), 0), 255)
        e = st[3] + (code - DTC_MID) * lsb - (r[k] - 0.5) * T_VCO
        eps[k] = e
        st = sim.phi @ (st + sim.b * e)
        if k >= delay:
            s = 1.0 if e < 0 else -1.0
            mu = mu_a if updates < gear else mu_f
            gain = min(max(round((gain + mu * s * (r[k] - r_prev)) * 65536) / 65536, 32.0), 255.99998)
            updates += 1
        r_prev = r[k]
        ks[k] = gain
    return ks, eps


def figures(gear_set, i0=50, i1=175):
    """(drift ppm: median, p90, worst; gain error %: median, p90) over the 81 cases."""
    drift, err = [], []
    for corner in ("tt", "ss", "ff"):
        params = loop_params(corner)
        for lsbf, ppm0, x0 in itertools.product((0.97, 1.0, 1.03), (35.0, 0.0, -35.0), (0.0, 25e-12, 50e-12)):
            lsb = LSB[corner] * lsbf
            ks, _ = run(params, lsb, START[corner], *gear_set, x0=x0, ppm0=ppm0)
            # the gain's change as mean feedback delay: with the centred code
            # (rafin_accum) a code of gain moves the mean delay by mean(r) - 1/2
            # = -0.05 LSB at N = 28.7 (0.45 LSB with the former floor(r K))
            drift.append(abs(ks[i1] - ks[i0]) * 0.05 * lsb * 1e12)  # ps over 1 us = ppm
            err.append(100 * np.abs(ks[i0:i1 + 1] * lsb / T_VCO - 1).max())
    drift, err = np.array(drift), np.array(err)
    return (float(np.median(drift)), float(np.percentile(drift, 90)), float(drift.max()),
            float(np.median(err)), float(np.percentile(err, 90)))


def main(argv):
    try:
        sets = [tuple(int(x) for x in a.split(",")) for a in argv[1:]] or SETS
        if any(len(s) != 4 for s in sets):
            raise ValueError("a gear set is field,gear,fine,delay")
        print("field gear fine delay | ramp ppm median p90 worst | gain error % median p90")
        for s in sets:
            f = figures(s)
            print(f"{s[0]:5d} {s[1]:4d} {s[2]:4d} {s[3]:5d} | {f[0]:10.2f} {f[1]:5.2f} {f[2]:5.2f} | "
                  f"{f[3]:15.2f} {f[4]:5.2f}")
    except ValueError as error:
        print(f"loop_lms_gears failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""logic bench: the self-checking cocotb bench of Rafin's logic, its loops
closed around the plant (rafin/plant.py, a model), in Icarus Verilog.

What it runs: rtl/rafin_core built by Icarus under cocotb, and every test of
benches/logic_tests.py that BENCH_TESTS lists, in one simulation (each test
resets the logic and starts a new plant):
  test_reset         no x or z on any output in or after reset
  test_band_search   the band search at each corner's measured tuning curves
  test_lock          reset to lock through the whole sequence, each corner
  test_loss_of_lock  a phase step: loss of lock, lol, re-acquisition
  test_lms_plus30    the LMS from +30 % of the DTC gain's optimum (N = 29.25)
  test_lms_minus30   the LMS from -30 %
  test_trim_offset   the flop's offset (-6.4 ps, +4 ps) trimmed out in the
                     background and the LMS within 1.5 % of its optimum; the
                     -6.4 ps flop with the trim held, for the dead zone
  test_lms_near_integer  the LMS at N = 28.9958 from +30 % and -30 %, the
                     -6.4 ps flop trimmed, within 2 % of its optimum 150 us
                     after the calibration channel's switch to the target word
  test_lms_cal_near_integer  the calibration channel at N = 29.0006 (+75 kHz
                     from 29 fref) and 28.99984 (-20 kHz), from +-30 %, the
                     -6.4 ps flop trimmed: within 2 % 150 us after the switch
  test_range_cal     the DTC's range calibration from range 0 at each corner
                     (N = 28.7): the pick at the acquisition gear's end, the
                     gain within 170-195 codes and 1 % of the optimum at the
                     new range; and at N = 29.0006 through the calibration
                     channel, within 2 %
  test_integer_mode  integer mode: p constant, DTC code C0 = 128, N x fref
  test_offplan       references outside the plan end in band_fail
Every figure is a model figure (the RTL against the phase-domain plant).

Figures printed (name = number):
  failures           tests of the list that failed (a test that did not run
                     counts as failed); each miss is listed above the figures
  offplan_flagged    1 when both off-plan references ended in band_fail
                     (test_offplan's record; 0 when it did not record)
  reset_unknowns     x or z output bits in test_reset (not printed, and the
                     bench fails, when the test did not record it)
and for the datasheet: the lock time at each corner, the LMS's final error
from +-30 %, the re-acquisition time; the trim's final code and the LMS's
final error with the flop's offset (trim_m6p4ps_*, trim_p4p0ps_*, and
trim_m6p4ps_held_* with the trim held at 32); the LMS's final error near
integer N (lms_near_int_plus30_error_pct, lms_near_int_minus30_error_pct)
and the flop's trim code there; for the calibration channel's runs
(lms_cal_<N>_<start>_*): the gain's error 150 us after the switch (at_pct,
signed) and as the last quarter's mean (error_pct), the switch's time from
the LMS's start (switch_us) and the whole time to the reading (total_us);
for the range's calibration (range_<corner>_*, range_near_tt_*): the range
code picked, the gain in codes a VCO period at the reading (gain_codes, the
last quarter's mean), its error against the optimum at the new range
(error_pct), and the pick's time from the LMS's start (pick_us).

Environment: SIGNOFF_DIR (the run's folder; without it build/logic). Exits
non-zero when the logic does not build, the simulation does not run, or a
figure cannot be read; a failing test is a figure (failures), not an exit.
"""

from __future__ import annotations

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rafin import logic_run  # noqa: E402

BENCH_TESTS = [
    "test_reset",
    "test_band_search",
    "test_lock",
    "test_loss_of_lock",
    "test_lms_plus30",
    "test_lms_minus30",
    "test_trim_offset",
    "test_lms_near_integer",
    "test_lms_cal_near_integer",
    "test_range_cal",
    "test_integer_mode",
    "test_offplan",
]


def fail(message):
    sys.exit(f"logic_tb_cocotb: {message}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        passed, figures = logic_run.run_cocotb(folder, BENCH_TESTS)
    except RuntimeError as error:
        fail(str(error))
    seconds = time.monotonic() - start

    misses = [name for name in BENCH_TESTS if not passed.get(name, False)]
    for name in BENCH_TESTS:
        state = "pass" if passed.get(name) else ("FAIL" if name in passed else "FAIL (did not run)")
        print(f"# {name}: {state}")
    for name in misses:
        print(f"miss: {name} (see {folder / 'sim.log'})")

    for corner, row in sorted(figures.get("lock", {}).items()):
        if row.get("lock_time_us") is not None:
            print(f"lock_time_{corner}_us = {row['lock_time_us']:.3f}")
        print(f"lock_ppm_{corner} = {row['ppm']:.3f}")
    for key in ("lms_plus30", "lms_minus30"):
        if key in figures:
            print(f"{key}_error_pct = {figures[key]['error_pct_vs_opt']:.4f}")
    for key, row in sorted(figures.get("trim_offset", {}).items()):
        tag = key.replace("-", "m").replace("+", "p").replace(".", "p")
        print(f"trim_{tag}_code = {row['trim_code']}")
        print(f"trim_{tag}_residual_ps = {row['residual_ps']:.3f}")
        print(f"trim_{tag}_lms_error_pct = {row['error_pct_vs_opt']:.4f}")
    for key, row in sorted(figures.get("lms_near_integer", {}).items()):
        tag = "plus" + key[1:] if key.startswith("+") else "minus" + key[1:]
        print(f"lms_near_int_{tag}_error_pct = {row['error_pct_vs_opt']:.4f}")
        print(f"lms_near_int_{tag}_trim_code = {row['trim_code']}")
    for key, row in sorted(figures.get("lms_near_integer", {}).items()):
        if "t_switch_us" in row:
            tag = "plus" + key[1:] if key.startswith("+") else "minus" + key[1:]
            print(f"lms_near_int_{tag}_switch_us = {row['t_switch_us']:.2f}")
    for key, row in sorted(figures.get("lms_cal_near_integer", {}).items()):
        n_text, start = key.split("_")
        tag = n_text.replace(".", "p") + ("_plus" if start.startswith("+") else "_minus") + start[1:]
        print(f"lms_cal_{tag}_at_pct = {100 * (row['gain_at'] / row['gain_opt'] - 1):+.4f}")
        print(f"lms_cal_{tag}_error_pct = {row['error_pct_vs_opt']:.4f}")
        print(f"lms_cal_{tag}_switch_us = {row['t_switch_us']:.2f}")
        print(f"lms_cal_{tag}_total_us = {row['t_total_us']:.2f}")
        print(f"lms_cal_{tag}_trim_code = {row['trim_code']}")
    for key, row in sorted(figures.get("range_cal", {}).items()):
        print(f"range_{key}_code = {row['range']}")
        print(f"range_{key}_gain_codes = {row['gain_final']:.3f}")
        print(f"range_{key}_error_pct = {row['error_pct_vs_opt']:.4f}")
        print(f"range_{key}_pick_us = {row['pick_us']:.2f}")
    lol = figures.get("loss_of_lock", {})
    if lol.get("relock_after_cycles") is not None:
        print(f"relock_us = {lol['relock_after_cycles'] / 125.0:.3f}")
    print(f"icarus_s = {seconds:.0f}")

    print(f"failures = {len(misses)}")
    offplan = figures.get("offplan", {})
    print(f"offplan_flagged = {int(offplan.get('flagged', 0))}")
    reset = figures.get("reset")
    if reset is None or "unknowns" not in reset:
        fail("the reset test recorded no count of unknown outputs")
    print(f"reset_unknowns = {reset['unknowns']}")


if __name__ == "__main__":
    main()

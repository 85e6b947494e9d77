"""Tests of the loop bench's step_match inputs (benches/loop_tb_lock.py): the
edges before the steady start, and the files it refuses before any ngspice
run (a gain log whose residues are not the accumulator's, whose start is not
the preset or the LMS's start tick, garbled or missing files)."""

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
os.chdir(ROOT)
spec = importlib.util.spec_from_file_location("loop_tb_lock", ROOT / "benches" / "loop_tb_lock.py")
lb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lb)

PRESET = 8816774
T = 8e-9


def write_run(folder, n_ticks=60, tick_t0=4.6e-9, lms_delay=8, preset=PRESET, res=None):
    """A gain log of rafin_cosim (tick i at tick_t0 + i T) and edges, one
    before each tick from tick 3 on, 20 ps late."""
    i = np.arange(n_ticks)
    if res is None:
        res = np.maximum(i - 1, 0) * lb.FRAC_WORD % 2 ** 20
    times = np.rint((tick_t0 + i * T) * 1e12).astype(np.int64)
    with open(folder / "lms_gain.txt", "w") as f:
        for t, r, k in zip(times, res, i):
            f.write(f"{t} {preset} {int(k >= lms_delay)} {int(r)}\n")
    ref = tick_t0 + np.arange(3, n_ticks) * T - 4e-9
    np.savetxt(folder / "loop_edges.csv", np.column_stack([ref, np.full(ref.size, 20e-12)]), delimiter=",")


def call(folder, lms_delay=8, preset=PRESET):
    return lb.step_match(folder, folder, "h", "n", 1.2, 7, 160e6, 0.0, preset, lms_delay, np.zeros(0))


def test_pre_start_errors():
    ref = np.array([8e-9, 16e-9, 23.95e-9, 31.95e-9])
    fb = np.array([7.99e-9, 16.015e-9, 24e-9, 32e-9])
    e = lb.pre_start_errors(ref, fb, 23.95e-9)
    assert np.allclose(e, [-10e-12, 15e-12], atol=1e-16)
    assert lb.pre_start_errors(ref, fb, 5e-9).size == 0


def test_step_match_refuses_a_residue_off_the_accumulator(tmp_path):
    res = np.maximum(np.arange(60) - 1, 0) * lb.FRAC_WORD % 2 ** 20
    res[20] = (res[20] + 1) % 2 ** 20
    write_run(tmp_path, res=res)
    with pytest.raises(ValueError, match="rafin_accum"):
        call(tmp_path)


def test_step_match_refuses_another_preset_or_start_tick(tmp_path):
    write_run(tmp_path)
    with pytest.raises(ValueError, match="preset"):
        call(tmp_path, preset=PRESET + 1)
    with pytest.raises(ValueError, match="lms_delay"):
        call(tmp_path, lms_delay=9)


def test_step_match_refuses_garbled_or_missing_files(tmp_path):
    write_run(tmp_path)
    (tmp_path / "loop_edges.csv").write_text("1e-8,abc\n")
    with pytest.raises(ValueError):
        call(tmp_path)
    (tmp_path / "loop_edges.csv").unlink()
    with pytest.raises(ValueError):
        call(tmp_path)


def test_accum_lag_of_both_wrappers():
    i = np.arange(40)
    # rafin_cosim: the accumulator runs from the reset's release; rafin_core's
    # reset synchroniser starts it two ticks later
    assert lb.accum_lag(np.maximum(i - 1, 0) * lb.FRAC_WORD % 2 ** 20) == 1
    assert lb.accum_lag(np.maximum(i - 3, 0) * lb.FRAC_WORD % 2 ** 20) == 3
    with pytest.raises(ValueError, match="rafin_accum"):
        lb.accum_lag(np.zeros(40, dtype=int))
    with pytest.raises(ValueError, match="rafin_accum"):
        lb.accum_lag(i * lb.FRAC_WORD % 2 ** 20)  # nonzero at tick 1: lag 0
    bad = np.maximum(i - 3, 0) * lb.FRAC_WORD % 2 ** 20
    bad[30] += 1
    with pytest.raises(ValueError, match="rafin_accum"):
        lb.accum_lag(bad)

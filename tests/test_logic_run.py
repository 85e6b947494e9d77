"""Tests of rafin.logic_run: the logic (rtl/rafin_core in Icarus, under
cocotb) against the plant, as the model bench calls it. Known answers: the
pump table's reset values, a lock within the specification's 15 us on
straight synthetic tuning curves, the LMS moving from +30 % toward its
optimum; a garbled plant or a failing job raises, never a figure.
"""

import ast
from pathlib import Path

import numpy as np
import pytest

from rafin import logic_run as lr
from rafin.plant import PlantParams

ROOT = Path(__file__).resolve().parents[1]
VCTRL = np.array([0.3, 0.45, 0.55, 0.6, 0.65, 0.75, 0.9])


def params():
    """Straight curves, band 8 at 0.6 V = 3.5750 GHz: the search must end on
    band 8 (3.5750 <= 3.5875 < 3.6080 GHz)."""
    f = np.array([[3.575e9 + (b - 8) * 33e6 + 160e6 * (v - 0.6) for v in VCTRL] for b in range(16)])
    return PlantParams(fref=125e6, vctrl=VCTRL, f_band=f, icp_a=25e-6 * (1 + np.arange(16)), r1=8e3, c1=75e-12,
                       c2=3.6e-12, r3=15e3, c3=1.0e-12, vmid=0.6, dtc_delay_s=229e-12 + 2.28e-12 * np.arange(256))


def test_read_icp_table(tmp_path):
    """rafin_core's reset table: code 6 (175 uA) in bands 0-7, code 5 (150 uA) in bands 8-15."""
    assert lr.read_icp_table(tmp_path) == [6] * 8 + [5] * 8


def test_run_lock(tmp_path):
    """The whole sequence locks on band 8 in about 10.3 us (1280 reference
    cycles of sequence plus the lock count), with no band failure, near N fref."""
    out = lr.run_lock(params(), tmp_path)
    assert out["band"] == 8 and out["band_fail"] == 0, out
    assert 10.0 < out["lock_time_us"] < 15.0, out
    assert abs(out["freq_error_ppm"]) < 10, out
    # the sequence releases hold after 1121 cycles, plus the 2 of the reset synchroniser
    assert 8.95 < out["hold_release_us"] < 9.05, out
    assert out["vctrl_v"] == pytest.approx(0.6 + 12.5e6 / 160e6, abs=2e-3), out


def test_run_lms_moves_toward_optimum(tmp_path):
    """t_us = 30 from +30 % (a 60 us run): the gain falls from 1.3 x optimum
    by at least 20 % of the optimum (the acquisition gear moves about
    mu / 4 = 1/64 code a tick), never undershoots the optimum by more than
    1 %, and the error 30 us after the LMS started is reported."""
    out = lr.run_lms(params(), n=29.25, start_error=0.3, t_us=30, workdir=tmp_path)
    k = out["gain_opt"]
    assert k == pytest.approx(1 / (29.25 * 125e6) / 2.28e-12, rel=1e-6)
    assert out["gain_start"] > 1.25 * k
    assert out["gain_final"] < out["gain_start"] - 0.2 * k
    assert min(g for _, g in out["trace"]) > 0.99 * k
    assert out["error_pct"] == out["error_pct_vs_final"] >= 0
    assert 29 < out["t_at_us"] < 31, out["t_at_us"]


def test_garbled_params_raise(tmp_path):
    p = params()
    p.icp_a = np.zeros(16)
    with pytest.raises(ValueError):
        lr.run_lock(p, tmp_path)
    with pytest.raises(ValueError):
        lr.run_lms(params(), workdir=None)


def test_failing_job_raises(tmp_path):
    """A plant file the job cannot read makes the job fail: RuntimeError."""
    bad = tmp_path / "bad.json"
    bad.write_text('{"fref": 1}')
    with pytest.raises(RuntimeError):
        lr._job(tmp_path / "w", "lock", env={"RAFIN_PLANT": str(bad)})


def test_bench_lists_every_test():
    """The logic bench runs every test of benches/logic_tests.py (each job_
    is for logic_run), so no test is left out of logic.failures."""
    tree = ast.parse((ROOT / "benches" / "logic_tests.py").read_text())
    tests = [n.name for n in tree.body if isinstance(n, ast.AsyncFunctionDef) and n.name.startswith("test_")]
    bench = ast.parse((ROOT / "benches" / "logic_tb_cocotb.py").read_text())
    listed = next(ast.literal_eval(n.value) for n in bench.body
                  if isinstance(n, ast.Assign) and getattr(n.targets[0], "id", "") == "BENCH_TESTS")
    assert sorted(tests) == sorted(listed)

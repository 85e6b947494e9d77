"""Tests of the dtc bench's own helpers (benches/dtc_tb_inl.py): the gate of
its step-pacing windows and the run cost it reads from the ngspice log."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_SPEC = importlib.util.spec_from_file_location("dtc_tb_inl", ROOT / "benches" / "dtc_tb_inl.py")
dtc = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(dtc)


def _points(text):
    v = [float(x) for x in text.split()]
    return list(zip(v[0::2], v[1::2]))


def test_window_gate_is_one_inside_each_window_only():
    pts = _points(dtc.window_pwl([(1e-9, 2e-9), (5e-9, 5.5e-9)]))
    assert pts[0] == (0.0, 0.0)
    times = [t for t, _ in pts]
    assert times == sorted(times)
    # the gate at a time: linear between points
    t, v = np.array(times), np.array([x for _, x in pts])
    assert np.interp(1.5e-9, t, v) == pytest.approx(1.0)
    assert np.interp(5.25e-9, t, v) == pytest.approx(1.0)
    assert np.interp(0.5e-9, t, v) == pytest.approx(0.0)
    assert np.interp(3e-9, t, v) == pytest.approx(0.0)  # between the windows
    assert np.interp(6e-9, t, v) == pytest.approx(0.0)  # after the last
    # 10 ps ramps at each end, not a factor of 10 off
    assert np.interp(1e-9 + 5e-12, t, v) == pytest.approx(0.5)
    assert np.interp(2e-9 - 5e-12, t, v) == pytest.approx(0.5)


def test_window_gate_refuses_bad_windows():
    for bad in ([(2e-9, 3e-9), (1e-9, 1.5e-9)],  # out of order
                [(1e-9, 2e-9), (1.5e-9, 3e-9)],  # overlapping
                [(1e-9, 1.01e-9)]):  # shorter than its two ramps
        with pytest.raises(SystemExit) as stop:
            dtc.window_pwl(bad)
        assert stop.value.code != 0


LOG = """Total analysis time (seconds) = 12.3
Transient iterations = 74123
Transient timepoints = 20000
Accepted timepoints = 18345
Rejected timepoints = 1655
"""


def test_run_cost_reads_iterations_and_accepted_points():
    assert dtc.run_cost(LOG) == (74123, 18345)


def test_run_cost_refuses_a_log_without_rusage():
    for bad in ("", "Transient iterations = 12\n", LOG.replace("Accepted", "Taken")):
        with pytest.raises(SystemExit) as stop:
            dtc.run_cost(bad)
        assert stop.value.code != 0


def test_check_paced_passes_edges_well_inside_their_windows():
    wins = [(1e-9, 1.5e-9), (5e-9, 5.8e-9)]
    dtc.check_paced([1.2e-9, 5.7e-9], wins, margin=10e-12)


def test_check_paced_fails_an_edge_near_or_past_its_window_end():
    wins = [(1e-9, 1.5e-9), (5e-9, 5.8e-9)]
    for edges in ([1.2e-9, 5.795e-9],  # inside, but within the margin of the end
                  [1.2e-9, 5.9e-9],  # past the end
                  [0.9e-9, 5.5e-9],  # before the start
                  [5.5e-9, 1.2e-9],  # swapped: each outside the other's window
                  [1.2e-9]):  # one edge missing
        with pytest.raises(SystemExit) as stop:
            dtc.check_paced(edges, wins, margin=10e-12)
        assert stop.value.code != 0

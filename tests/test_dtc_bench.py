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


def _fake_simulate(delay_of, decks):
    """A stand-in for dtc.simulate: records each deck's text and returns
    input and output edges with delay_of(code) for the codes the deck's name
    implies (the first run: PRE_CODES; the main run: decks["codes"])."""
    def simulate(rundir, name, text):
        decks[name] = text
        codes = [0] * dtc.N_WARM + (dtc.PRE_CODES if name.endswith("_pre") else decks["codes"])
        t = np.arange(0, dtc.edge_time(len(codes)), 1e-12)
        vin = np.zeros_like(t)
        vout = np.zeros_like(t)
        def pulse(start):  # 20 ps linear edges, 50 % points at start and start + T_HIGH
            return 1.2 * (np.clip((t - start) / 20e-12 + 0.5, 0, 1)
                          - np.clip((t - start - dtc.T_HIGH) / 20e-12 + 0.5, 0, 1))
        for j, c in enumerate(codes):
            e = dtc.edge_time(j)
            vin += pulse(e)
            vout += pulse(e + delay_of(c))
        return (1.5, 10, 20), t, vin, vout, np.full_like(t, -1e-4)
    return simulate


def test_measure_codes_returns_each_codes_delay_and_names_its_decks(monkeypatch, tmp_path):
    def delay_of(c):
        return 200e-12 + 1.3e-12 * c + 0.2e-12 * np.sin(c)

    codes = list(range(0, 120))
    decks = {"codes": codes}
    monkeypatch.setattr(dtc, "simulate", _fake_simulate(delay_of, decks))
    run = dtc.measure_codes("h.inc", "n.spice", 1.2, tmp_path, codes, tag="model_dtc")
    assert run["delays"].shape == (len(codes),)
    np.testing.assert_allclose(run["delays"], [delay_of(c) for c in codes], atol=2e-15)
    assert run["seconds"] == pytest.approx(3.0)  # both runs
    assert (run["iterations"], run["points"]) == (20, 40)
    assert set(decks) == {"codes", "model_dtc_pre", "model_dtc"}
    assert "model_dtc.data" in decks["model_dtc"] and "model_dtc_pre.data" in decks["model_dtc_pre"]
    # the main run's code bit 7 never rises for codes below 128
    assert "Vd7 dsrc7 0 PWL(0.000000e+00 0.0000)" in decks["model_dtc"]


def test_measure_codes_refuses_codes_outside_the_dtc(tmp_path):
    for bad in ([], [0, 256], [-1, 3]):
        with pytest.raises(SystemExit) as stop:
            dtc.measure_codes("h.inc", "n.spice", 1.2, tmp_path, bad)
        assert stop.value.code != 0


def test_measure_codes_can_pick_its_codes_from_the_first_run(monkeypatch, tmp_path):
    def delay_of(c):
        return 200e-12 + 2.0e-12 * c

    seen = {}

    def choose(pre_codes, pre_delays):
        seen["pre"] = (list(pre_codes), np.array(pre_delays))
        lsb = (pre_delays[-1] - pre_delays[0]) / (pre_codes[-1] - pre_codes[0])
        return range(int(round(100e-12 / lsb)) + 1)  # the codes up to 100 ps above code 0

    decks = {"codes": list(range(51))}
    monkeypatch.setattr(dtc, "simulate", _fake_simulate(delay_of, decks))
    run = dtc.measure_codes("h.inc", "n.spice", 1.2, tmp_path, choose, tag="pick")
    assert seen["pre"][0] == dtc.PRE_CODES
    np.testing.assert_allclose(seen["pre"][1], [delay_of(c) for c in dtc.PRE_CODES], atol=2e-15)
    assert run["delays"].shape == (51,)  # 2 ps a code: codes 0..50
    assert run["delays"][-1] == pytest.approx(delay_of(50), abs=2e-15)


def test_main_windows_hold_the_loads_answer_after_the_reference():
    # period 0: reference 10 ps after the edge, so the reference's
    # LOAD_AFTER ends the window; period 1: an edge later than the
    # reference by more than LOAD_AFTER - WIN_AFTER, so the edge's
    # WIN_AFTER does (the later of the two, in both orders)
    e0 = dtc.edge_time(0) + 300e-12
    e1 = dtc.edge_time(1) + 500e-12
    edges = [e0, e1]
    centres = [e0 + 10e-12, e1 - 200e-12]
    win = dtc.main_windows(edges, centres)
    assert win[0][0] == pytest.approx(dtc.edge_time(0) - dtc.WIN_BEFORE, abs=1e-18)
    assert win[0][1] == pytest.approx(e0 + 10e-12 + dtc.LOAD_AFTER, abs=1e-18)
    assert win[1][0] == pytest.approx(dtc.edge_time(1) - dtc.WIN_BEFORE, abs=1e-18)
    assert win[1][1] == pytest.approx(e1 + dtc.WIN_AFTER, abs=1e-18)
    assert dtc.LOAD_AFTER == pytest.approx(120e-12)  # covers the flop's catchers (50-110 ps)


def test_main_windows_stop_at_the_inputs_fall():
    e = dtc.edge_time(0) + dtc.T_HIGH - 50e-12  # an edge just before the fall
    win = dtc.main_windows([e], [e + 10e-12])
    assert win[0][1] == pytest.approx(dtc.edge_time(0) + dtc.T_HIGH, abs=1e-18)


def test_pre_windows_cover_the_timed_edge_and_the_far_reference():
    win = dtc.pre_windows(3)
    assert len(win) == 6
    for j in range(3):
        a, b = win[2 * j]
        assert a == pytest.approx(dtc.edge_time(j) - dtc.WIN_BEFORE, abs=1e-18)
        assert b == pytest.approx(dtc.edge_time(j) + dtc.T_HIGH, abs=1e-18)
        c = dtc.edge_time(j) + dtc.T_CLK_FAR
        a, b = win[2 * j + 1]
        assert a < c - 20e-12 and b == pytest.approx(c + dtc.LOAD_AFTER, abs=1e-18)
    dtc.window_pwl(win)  # in order and apart: the gate accepts them

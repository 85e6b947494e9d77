"""Tests of benches/loop_rewindow.py: the windows of one synthetic run with a
known frequency step and a known decaying edge error; a window past the run's
end, a negative settling time and garbled files fail."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_rewindow", ROOT / "benches" / "loop_rewindow.py")
rw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rw)

F = rw.F_TARGET
VDD = 1.2
T_STEP = 0.25e-6  # the LO steps from +8 ppm to -2 ppm here
T_START = 10e-9


def _square(t, edges, high=4e-9, tr=50e-12):
    """A clock rising at `edges` (s), high for `high`, 50 ps ramps."""
    k = np.clip(np.searchsorted(edges, t + tr, side="right") - 1, 0, edges.size - 1)
    u = t - edges[k]
    up = np.clip(u / tr + 0.5, 0, 1)
    down = np.clip((u - high) / tr + 0.5, 0, 1)
    return VDD * np.where(u < -tr, 0.0, up - down)


def _run():
    t = np.arange(0, 0.62e-6, 13e-12)
    f = np.where(t < T_STEP, F * (1 + 8e-6), F * (1 - 2e-6))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    ref_edges = T_START + 8e-9 * np.arange(80)
    err = 30e-12 * 0.8 ** np.arange(80)  # feedback late, decaying
    w = {"ref": _square(t, ref_edges), "fb": _square(t, ref_edges + err),
         "lo_p": 0.3 * np.sin(phase), "lo_n": -0.3 * np.sin(phase)}
    return t, w, ref_edges, err


def test_windows_read_the_known_frequency_and_edge_error():
    t, w, ref_edges, err = _run()
    rows = rw.rewindow(t, w, VDD, T_START, [0.0, 0.3e-6], window=0.2e-6)
    # [10, 210] ns: +8 ppm; [310, 510] ns: -2 ppm, read as 2 (|error|)
    assert rows[0]["freq_error_ppm"] == pytest.approx(8.0, abs=0.1)
    assert rows[1]["freq_error_ppm"] == pytest.approx(2.0, abs=0.1)
    # the largest edge error is the window's first: edge 0 and edge 38 (310 ns)
    assert rows[0]["phase_error_s"] == pytest.approx(err[0], abs=0.2e-12)
    k = int(np.ceil((T_START + 0.3e-6 - ref_edges[0]) / 8e-9))
    assert rows[1]["phase_error_s"] == pytest.approx(err[k], abs=0.2e-12)
    assert rows[1]["t0"] == pytest.approx(T_START + 0.3e-6)


def test_a_window_past_the_run_or_a_negative_settle_fails():
    t, w, _, _ = _run()
    with pytest.raises(ValueError):
        rw.rewindow(t, w, VDD, T_START, [0.45e-6], window=0.2e-6)
    with pytest.raises(ValueError):
        rw.rewindow(t, w, VDD, T_START, [-0.1e-6], window=0.2e-6)


def test_gain_span_and_its_refusal():
    t_log = np.array([1e-9, 2e-9, 3e-9, 4e-9])
    gain = np.array([120.0, 121.5, 119.0, 130.0])
    assert rw.gain_span(t_log, gain, 1.5e-9, 3.5e-9) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        rw.gain_span(t_log, gain, 5e-9, 6e-9)


def test_garbled_or_missing_loop_data_fails(tmp_path):
    with pytest.raises(ValueError):
        rw.read_loop_data(tmp_path / "none.data")
    bad = tmp_path / "loop.data"
    bad.write_text("0 1 0 2\n" * 2000)  # two vectors, not 7 or 8
    with pytest.raises(ValueError):
        rw.read_loop_data(bad)
    assert rw.main(["loop_rewindow.py", str(tmp_path)]) == 1


def test_deck_vdd_reads_the_supply_line_or_fails(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text("* loop\nvdd vdd 0 1.14\nrref refs ref 50\n")
    assert rw.deck_vdd(deck) == pytest.approx(1.14)
    deck.write_text("* loop\nvdd2 vdd 0 1.14\n")
    with pytest.raises(ValueError):
        rw.deck_vdd(deck)
    with pytest.raises(ValueError):
        rw.deck_vdd(tmp_path / "none.sp")

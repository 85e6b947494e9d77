"""Tests of the mmd bench's own helpers (benches/mmd_tb_fmax.py): the
bisection for the highest right frequency, the judge of one run on a
waveform with a known answer, and the run's measured window and length."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_SPEC = importlib.util.spec_from_file_location("mmd_tb_fmax", ROOT / "benches" / "mmd_tb_fmax.py")
mmd = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(mmd)

VDD = 1.2


def _counted(truth):
    asked = []

    def right(i):
        asked.append(i)
        return truth(i)
    return right, asked


@pytest.mark.parametrize("first_wrong", range(1, 9))
def test_bisect_finds_the_edge_in_three_asks_on_eight_points(first_wrong):
    right, asked = _counted(lambda i: i < first_wrong)
    lo, hi = mmd.bisect(8, right)
    assert (lo, hi) == (first_wrong - 1, first_wrong)  # hi == 8: right at the top
    assert len(asked) == 3 and 0 not in asked
    assert asked[0] == 4


def test_bisect_on_sixteen_points_asks_four_times():
    right, asked = _counted(lambda i: i < 11)
    assert mmd.bisect(16, right) == (10, 11)
    assert len(asked) == 4


def test_the_grid_starts_at_the_operating_point_and_rises():
    g = mmd.GRID_GHZ
    assert g[0] * 1e9 == mmd.F_OP and len(g) == 8
    assert all(b > a for a, b in zip(g, g[1:]))
    assert g[4] == pytest.approx(4.4, abs=1e-9)  # the bisection's first point
    assert g[1] == pytest.approx(3.70, abs=1e-9)  # the band's top


def test_search_steps_below_when_28_or_30_is_wrong_at_the_edge():
    # 29 right up to index 5; 28 or 30 wrong from index 3 on
    r29, asked29 = _counted(lambda i: i <= 5)
    rall, asked_all = _counted(lambda i: i <= 2)
    lo, hi = mmd.search(8, r29, rall)
    assert (lo, hi) == (2, 3)
    assert asked_all[0] == 5  # the edge of 29 first


def test_search_keeps_the_edge_when_all_three_are_right_there():
    r29, _ = _counted(lambda i: i <= 4)
    rall, asked_all = _counted(lambda i: i <= 4)
    assert mmd.search(8, r29, rall) == (4, 5)
    assert asked_all == [4]


def test_search_asks_nothing_more_at_the_operating_point():
    # 29 already wrong at the grid's second point: the answer is index 0,
    # whose three ratios the bench ran before the search
    r29, _ = _counted(lambda i: False)
    rall, asked_all = _counted(lambda i: True)
    assert mmd.search(8, r29, rall) == (0, 1)
    assert asked_all == []


def _waveform(f, ratio, fin0, periods, first_edge_after=1.0, step=None):
    """fin: a square wave from fin0 on; out: rising every `periods[i]` input
    periods, the first edge first_edge_after input periods after fin0,
    high for 10 input periods; 20 ps linear edges. The run ends just after
    the last edge, as the bench's control script ends a right run."""
    T = 1.0 / f
    step = step or T / 50
    edges = [fin0 + first_edge_after * T]
    for n in periods:
        edges.append(edges[-1] + n * T)
    t = np.arange(0.0, edges[-1] + 30e-12, step)
    fin = np.where((t > fin0) & (((t - fin0) / T) % 1.0 < 0.5), VDD, 0.0)
    out = np.zeros_like(t)
    for e in edges:
        up = np.clip((t - e) / 20e-12 + 0.5, 0.0, 1.0)
        down = np.clip((t - e - 10 * T) / 20e-12 + 0.5, 0.0, 1.0)
        out = np.maximum(out, (up - down) * VDD)
    return {"f": f, "ratio": ratio, "t": t, "fin": fin, "out": out, "m0": out,
            "idd": np.zeros_like(t), "tstop": mmd.run_tstop(f, ratio),
            "skip": mmd.SKIP_PERIODS}, np.array(edges)


def test_judge_right_when_each_measured_period_is_the_ratio():
    f = 4.5e9
    r, edges = _waveform(f, 29, 1.3e-9, [12.4, 29, 29, 29])
    j = mmd.judge(r, VDD)
    assert j["ok"], j["why"]
    # the first edges (before fin0 + one output period) are not measured
    t_skip = 1.3e-9 + 29 / f
    assert j["rise"][0] > t_skip
    assert j["rise"][0] == pytest.approx(edges[2], abs=0.1e-12)
    assert j["rise"].size == mmd.MEAS_PERIODS + 1
    assert np.diff(j["rise"]) * f == pytest.approx(29.0, abs=1e-3)


def test_judge_skips_as_many_periods_as_the_run():
    f = 3.5875e9
    r, edges = _waveform(f, 28, 1.3e-9, [12.4, 28, 28, 28, 28])
    r["skip"] = 2.0
    j = mmd.judge(r, VDD)
    assert j["ok"], j["why"]
    assert j["rise"][0] == pytest.approx(edges[3], abs=0.1e-12)


def test_judge_wrong_on_a_period_one_input_period_long():
    f = 4.0e9
    r, _ = _waveform(f, 29, 1.3e-9, [29, 30, 29])
    j = mmd.judge(r, VDD)
    assert not j["ok"]
    assert "30.000" in j["why"]


def test_judge_wrong_on_a_skipped_edge_and_on_a_dead_output():
    f = 5.0e9
    r, _ = _waveform(f, 29, 1.3e-9, [29, 58])
    assert not mmd.judge(r, VDD)["ok"]
    r["out"] = np.zeros_like(r["t"])
    j = mmd.judge(r, VDD)
    assert not j["ok"] and "swings" in j["why"]


def test_judge_fails_on_a_run_that_reached_its_bound():
    f = 5.0e9
    r, _ = _waveform(f, 29, 1.3e-9, [29, 29, 29])
    r["tstop"] = r["t"][-1]
    with pytest.raises(SystemExit) as stop:
        mmd.judge(r, VDD)
    assert stop.value.code != 0


def test_run_bound_holds_a_late_fin_start_and_every_measured_edge():
    f, ratio = 3.5875e9, 28
    T_out = ratio / f
    tstop = mmd.run_tstop(f, ratio)
    # a right divider's last measured edge comes at most (SKIP + 1 + MEAS)
    # output periods after fin0; a late one ends the run LATE input
    # periods after its period
    need = mmd.FIN0_MAX + (mmd.SKIP_PERIODS + 1 + mmd.MEAS_PERIODS) * T_out
    assert tstop > need
    assert tstop - need < 2 * T_out


def _deck(ratio=30, vdd=1.14):
    return mmd.deck("h.spice", "n.spice", 4.0e9, ratio, vdd, Path("x.dat"), 40e-9)


def test_deck_follows_out_edge_by_edge_to_the_last_measured_one():
    text = _deck()
    lines = text.splitlines()
    tran = [x for x in lines if x.startswith("tran ")]
    assert len(tran) == 1 and tran[0].endswith(" uic")
    step = float(tran[0].split()[1])
    assert step == pytest.approx(1 / 4.0e9 / 50, rel=1e-9)  # 50 steps an input period
    assert f"while k < {mmd.MEAS_PERIODS + 1}" in text
    assert "stop when v(out) > 0.57 when time > $&g" in text
    assert "stop when v(out) < 0.57 when time > $&g" in text
    # the window starts one output period (30 / 4 GHz = 7.5 ns) after fin0
    assert "let g = fin0 + 7.5e-09" in text
    # a late edge: one output period and LATE input periods after the last
    late = [x for x in lines if x.strip().startswith("let dl = rk + ")]
    assert len(late) == 1
    assert float(late[0].split("+")[1]) == pytest.approx(7.5e-9 + mmd.LATE / 4.0e9, rel=1e-9)
    assert text.index("wrdata") > text.index("while k")


def test_a_run_skipping_two_periods_starts_its_window_two_periods_after_fin0():
    text = mmd.deck("h.spice", "n.spice", 3.5875e9, 28, 1.2, Path("x.dat"), 60e-9, 2.0)
    assert f"let g = fin0 + {2 * 28 / 3.5875e9:.10g}" in text
    assert mmd.run_tstop(3.5875e9, 28, 2.0) - mmd.run_tstop(3.5875e9, 28, 1.0) == pytest.approx(
        28 / 3.5875e9, abs=1e-15)


def test_deck_drives_p_for_the_ratio_through_500_ohm():
    text = _deck(30)
    # p3..p0 = 1110 for 30
    assert "Vp0 p0s 0 0" in text and "Vp1 p1s 0 {vdd}" in text
    assert "Vp2 p2s 0 {vdd}" in text and "Vp3 p3s 0 {vdd}" in text
    assert text.count(" 500\n") == 4
    assert "Vp0 p0s 0 {vdd}" in _deck(29)

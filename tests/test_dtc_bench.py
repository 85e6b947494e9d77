"""Tests of the dtc bench's own helpers (benches/dtc_tb_inl.py): the gate of
its step-pacing windows, the run cost it reads from the ngspice log, the
codes a run measures and the figures it reads from them."""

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
    assert run["codes"] == codes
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


# ---- the codes a run measures and its figures --------------------------------
def test_run_codes_of_a_sample_reach_the_span_about_the_mid_code():
    # 2 ps a code from 200 ps: delay(128) = 456 ps; 282 ps x 1.1 / 2 = 155.1
    # ps: the last code at or below 300.9 ps is 50, the first past 611.1 ps
    # is 206; code 0 first, then the lead-in code 49
    pre = np.array(dtc.PRE_CODES)
    d = 200e-12 + 2e-12 * pre
    assert dtc.run_codes(pre, d, "span") == [0] + list(range(49, 207))
    # a margin of 10 %, not 0 or 100 %: the span codes scale with it
    assert dtc.SPAN * (1 + dtc.SPAN_MARGIN) == pytest.approx(310.2e-12, abs=1e-16)
    assert dtc.DTC_MID == 128
    # 1 ps a code: 255 ps from code 0 to 255, the span is never passed:
    # every code from 1 (the lead-in stops at code 1) up
    assert dtc.run_codes(pre, 200e-12 + 1.0e-12 * pre, "span") == [0] + list(range(1, 256))


def test_run_codes_of_a_corner_are_code_0_the_sampled_span_then_254_and_255():
    # 2 ps a code: the span about C0 is codes 50..206 (as a sample's, without
    # the lead-in), measured every 4th code with 63, 95, ... 191 and both ends
    pre = np.array(dtc.PRE_CODES)
    d = 200e-12 + 2e-12 * pre
    codes = dtc.run_codes(pre, d, "range")
    assert codes[0] == 0 and codes[-2:] == [254, 255]
    mid = codes[1:-2]
    assert mid[0] == 50 and mid[-1] == 206
    assert mid == [50] + [c for c in range(51, 206) if c % 4 == 0 or c % 32 == 31] + [206]
    assert {63, 95, 127, 159, 191} <= set(mid) and 129 not in mid and dtc.DTC_MID in mid
    assert dtc.run_codes(pre, d, "every") == list(range(256))
    # 1 ps a code: the span runs to full scale; the sampled part stops below 254
    codes = dtc.run_codes(pre, 200e-12 + 1.0e-12 * pre, "range")
    assert codes[-3] == 253 and codes[-2:] == [254, 255] and codes[1] == 1


def test_sampled_codes_refuse_an_empty_span():
    for first, last in ((10, 10), (20, 5), (-1, 40), (0, 256)):
        with pytest.raises(SystemExit) as stop:
            dtc.sampled_codes(first, last)
        assert stop.value.code != 0


def test_gain_pick_reads_the_lsb_and_applies_the_logic_rule():
    # 2.75 ps a code at r = 0 (tt's weakest range): K = 282 / 2.75 = 102.5
    # codes; K (10 + r') nearest 1820: 10 + r' = 17.75 -> r' = 8 (1845, err
    # 25; r' = 7: 1742.5, err 77.5)
    codes = dtc.GAIN_CODES
    assert codes[0] == 0 and dtc.DTC_MID in codes and dtc.R_GAIN == 0
    d = 330e-12 + 2.75e-12 * np.asarray(codes, dtype=float)
    d[0] += 7e-12  # code 0 is not in the fit
    g = dtc.gain_pick(codes, d)
    assert g["lsb_s"] == pytest.approx(2.75e-12, abs=1e-16)
    assert g["codes_per_period"] == pytest.approx(102.545, abs=0.01)
    assert g["pick"] == 8
    # 4.14 ps (ss): K = 68.1 -> 1820 / 68.1 = 26.7 -> the strongest, 15
    assert dtc.gain_pick(codes, 480e-12 + 4.14e-12 * np.asarray(codes, dtype=float))["pick"] == 15
    # 1.72 ps (ff_hot): K = 164 -> 1820 / 164 = 11.1 -> 1
    assert dtc.gain_pick(codes, 250e-12 + 1.72e-12 * np.asarray(codes, dtype=float))["pick"] == 1
    # the same gain read at r = 8: K (10 + r') nearest 182 x 18 = 3276 wants
    # 10 + r' = 32: past full drive, so 15
    assert dtc.gain_pick(codes, d, rng=8)["pick"] == 15
    # flat (its fitted slope is rounding noise, whose sign the library
    # decides), falling, a NaN, too few codes
    for bad in (np.full(len(codes), 300e-12), d[::-1], np.r_[d[:-1], np.nan], d[:3]):
        with pytest.raises(SystemExit) as stop:
            dtc.gain_pick(codes[:len(bad)], bad)
        assert stop.value.code != 0


def test_deck_holds_the_range_code_on_r0_to_r3():
    win = dtc.pre_windows(3)
    far = [dtc.edge_time(j) + dtc.T_CLK_FAR for j in range(3)]
    text = dtc.deck("h.inc", "n.spice", 1.2, [0, 0, 5], far, "x.data", win, rng=6)
    assert "XDUT div out d0 d1 d2 d3 d4 d5 d6 d7 r0 r1 r2 r3 vdtc 0 rafin_dtc" in text
    levels = {b: float(next(l.split()[3] for l in text.splitlines() if l.startswith(f"Vr{b} ")))
              for b in range(4)}
    assert levels == {0: 0.0, 1: 1.2, 2: 1.2, 3: 0.0}  # 6 = 0110
    assert all(f"Rr{b} rngsrc{b} r{b} 500" in text for b in range(4))
    for bad in (-1, 16, 2.5, True):
        with pytest.raises(SystemExit) as stop:
            dtc.deck("h.inc", "n.spice", 1.2, [0, 0, 5], far, "x.data", win, rng=bad)
        assert stop.value.code != 0


def test_sampled_figures_read_the_span_at_the_pick():
    pre = np.array(dtc.PRE_CODES)
    codes = dtc.run_codes(pre, 240e-12 + 1.55e-12 * pre, "range")
    d = 240e-12 + 1.55e-12 * np.asarray(codes, dtype=float)
    f = dtc.sampled_figures(codes, d)
    assert f["lsb_s"] == pytest.approx(1.55e-12, rel=1e-9, abs=0)
    assert f["inl_s"] == pytest.approx(0.0, abs=1e-18)
    assert f["first"] <= 128 - 141 / 1.55 and f["last"] >= 128 + 141 / 1.55
    with pytest.raises(SystemExit) as stop:
        dtc.sampled_figures([0, 254, 255], [240e-12, 634e-12, 635e-12])
    assert stop.value.code != 0


def test_run_codes_follow_a_bowed_curve_not_its_mean_slope():
    # delays that rise fast up to code 128 and slowly above (3.1 ps a code,
    # then 1.0 ps): the span reaches further up than down, as the curve says
    pre = np.array(dtc.PRE_CODES, dtype=float)
    d = 200e-12 + np.where(pre <= 128, 3.1e-12 * pre, 3.1e-12 * 128 + 1.0e-12 * (pre - 128))
    codes = dtc.run_codes(pre, d, "span")
    # down: 155.1 / 3.1 = 50.03 codes: code 77 (3.1 x 51 = 158.1 ps below);
    # up: 155.1 ps at 1 ps a code: code 284 is past 255, so 255
    assert codes[1] == 77 - dtc.LEAD_IN and codes[-1] == 255


def test_run_codes_refuse_a_first_run_that_does_not_rise_or_is_garbled():
    pre = np.array(dtc.PRE_CODES, dtype=float)
    good = 200e-12 + 2e-12 * pre
    for codes, d, kind in ((pre, np.full(pre.size, 200e-12), "span"),  # flat
                           (pre, 400e-12 - 1e-12 * pre, "range"),  # falling
                           (pre, np.r_[good[:-1], np.nan], "span"),  # a missing delay
                           (pre[:-1], good[:-1], "range"),  # no full-scale code
                           (pre[1:], good[1:], "span"),  # no code 0
                           (pre, good, "all")):  # no such set
        with pytest.raises(SystemExit) as stop:
            dtc.run_codes(codes, d, kind)
        assert stop.value.code != 0


def test_codes_kind_follows_the_seed_and_the_every_switch():
    assert dtc.codes_kind("", "") == "range"
    assert dtc.codes_kind("7", "") == "span"
    assert dtc.codes_kind("7", "0") == "span"
    assert dtc.codes_kind("", "1") == "every"
    assert dtc.codes_kind("3", "1") == "every"
    assert dtc.codes_kind("", "1.0") == "every"  # as signoff's --at passes it
    assert dtc.codes_kind("", "0.0") == "range"
    for bad in ("2", "yes", "0.5", "-1"):
        with pytest.raises(SystemExit) as stop:
            dtc.codes_kind("", bad)
        assert stop.value.code != 0


def test_span_codes_find_the_consecutive_part_after_code_0_and_the_lead_in():
    assert dtc.span_codes([0, 49, 50, 51, 52, 53]) == (50, slice(2, 6))
    assert dtc.span_codes([0, 49, 50, 51, 52]) is None  # three span codes: too few
    assert dtc.span_codes(list(range(256))) == (0, slice(0, 256))
    assert dtc.span_codes([0, 254, 255]) is None
    assert dtc.span_codes([0, 49, 50, 52, 53, 54]) is None  # a code missing
    assert dtc.span_codes([0, 47, 50, 51, 52, 53]) is None  # the lead-in not next to the span


def _bowed(codes):
    """2.3 ps a code plus a 1 ps bow over codes 0..120, in s."""
    c = np.asarray(codes, dtype=float)
    return 230e-12 + 2.3e-12 * c + 1e-12 * np.sin(np.pi * np.minimum(c, 120) / 120)


def test_dtc_figures_of_a_corner_read_the_range_and_nothing_of_a_span():
    fig = dtc.dtc_figures([0, 254, 255], [230e-12, 827.7e-12, 830e-12], span=False)
    assert fig["range_s"] == pytest.approx(600e-12, abs=1e-16)
    assert fig["delay0_s"] == pytest.approx(230e-12, abs=1e-16)
    assert set(fig) == {"range_s", "delay0_s"}


def _sample_codes(first, last):
    return [0, first - 1] + list(range(first, last + 1))


def test_dtc_figures_of_a_sample_read_the_span_and_see_a_back_step():
    codes = _sample_codes(50, 206)
    d = _bowed(codes)
    fig = dtc.dtc_figures(codes, d, span=True)
    assert "range_s" not in fig and "inl_all_s" not in fig
    assert (fig["codes_first"], fig["codes_last"]) == (50, 206)
    # the span about C0 = 128: from the last code at or below delay(128) -
    # 141 ps, then to the first code past 282 ps above it (inl_centred)
    x = np.arange(50, 207)
    y = _bowed(x)
    ref = dtc.measure.inl_centred(y, 50, 128)
    assert (fig["inl_first"], fig["inl_last"]) == (ref["first"], ref["last"])
    assert 60 <= fig["inl_first"] <= 68 and 188 <= fig["inl_last"] <= 192
    assert fig["codes_282"] == ref["last"] - ref["first"] + 1
    xs = np.arange(ref["first"], ref["last"] + 1.0)
    ys = _bowed(xs)
    assert fig["inl_s"] == pytest.approx(np.max(np.abs(ys - np.polyval(np.polyfit(xs, ys, 1), xs))), abs=1e-16)
    assert 0.2e-12 < fig["inl_s"] < 0.7e-12  # part of a 1 ps bow about its best line
    assert fig["lsb_s"] == pytest.approx(np.polyfit(xs, ys, 1)[0], abs=1e-17)
    assert fig["min_step_s"] == pytest.approx(np.diff(y).min(), abs=1e-17)
    assert fig["monotonic"] == 1
    d[codes.index(100):] -= 3.0e-12  # code 100 comes 0.7 ps before code 99
    fig = dtc.dtc_figures(codes, d, span=True)
    assert fig["min_step_s"] == pytest.approx(-0.7e-12, abs=0.05e-12)
    assert fig["monotonic"] == 0
    # a back-step at the lead-in (after the jump from code 0) is not the span's
    d = _bowed(codes)
    d[1] += 5e-12
    assert dtc.dtc_figures(codes, d, span=True)["monotonic"] == 1


def test_dtc_figures_of_every_code_give_the_range_and_the_inl_over_all():
    codes = list(range(256))
    d = _bowed(codes)
    fig = dtc.dtc_figures(codes, d, span=True)
    x = np.arange(256.0)
    assert fig["inl_all_s"] == pytest.approx(np.max(np.abs(d - np.polyval(np.polyfit(x, d, 1), x))), abs=1e-16)
    assert fig["range_s"] == pytest.approx(d[255] - d[0], abs=1e-16)
    assert (fig["codes_first"], fig["codes_last"]) == (0, 255)
    ref = dtc.measure.inl_centred(d, 0, 128)
    assert fig["codes_282"] == ref["n_codes"] and fig["inl_first"] == ref["first"]


def test_dtc_figures_refuse_codes_short_of_the_span_or_garbled():
    for codes, d, span in ((_sample_codes(90, 170), _bowed(_sample_codes(90, 170)), True),  # short of 282 ps
                           ([0, 254, 255], _bowed([0, 254, 255]), True),  # no span where one is asked
                           ([1, 2, 3, 4, 5], _bowed([1, 2, 3, 4, 5]), False),  # not from code 0
                           (_sample_codes(50, 206), _bowed(_sample_codes(50, 205)), True),  # a delay missing
                           (_sample_codes(50, 206) + [60], _bowed(_sample_codes(50, 206) + [60]), True)):  # twice
        with pytest.raises(SystemExit) as stop:
            dtc.dtc_figures(codes, d, span=span)
        assert stop.value.code != 0


def test_power_window_rounding():
    """The power window over the codes measured: its start 0.3 ns before the
    first measured period, one period a code; a window that ends at the
    run's end by another rounding is held to it (samples 11, 12 and 14
    stopped there: 5.602000000000001e-07 against 5.602e-07), one that ends
    a picosecond later is refused."""
    t0, t1 = dtc.power_window(3, 1.0)
    assert t0 == pytest.approx(dtc.edge_time(dtc.N_WARM) - 0.3e-9, abs=1e-18)
    assert t1 - t0 == pytest.approx(3 * dtc.T_PER, abs=1e-18)
    # after the first two codes measured (code 0 and the lead-in): two periods later
    s0, s1 = dtc.power_window(3, 1.0, skip=2)
    assert s0 - t0 == pytest.approx(2 * dtc.T_PER, abs=1e-18) and s1 - s0 == pytest.approx(3 * dtc.T_PER, abs=1e-18)
    n = 70
    end = dtc.edge_time(dtc.N_WARM) - 0.3e-9 + n * dtc.T_PER
    assert dtc.power_window(n, end * (1 - 1e-16))[1] == end * (1 - 1e-16)
    with pytest.raises(ValueError):
        dtc.power_window(n, end - 1e-12)

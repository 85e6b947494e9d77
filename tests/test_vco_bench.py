"""Tests of the vco bench's own measuring helpers (benches/vco_tb_tune.py):
the steady frequency of one run, the tuning curve through its points and
its inverse, the mean over whole cycles, the deck and the reading of its
output."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_SPEC = importlib.util.spec_from_file_location("vco_tb_tune", ROOT / "benches" / "vco_tb_tune.py")
vco = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(vco)

F0 = 3.6e9


def _run(f=F0, amp=0.7, env=None, chirp=0.0):
    """A run's waveforms on the bench's own grid: vd = amp(t) sin(phase),
    the frequency f (Hz) rising by chirp (a fraction) from t = 0 to TSTOP."""
    t = np.arange(0.0, vco.TSTOP + vco.TSTEP / 2, vco.TSTEP)
    inst = f * (1 + chirp * t / vco.TSTOP)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (inst[1:] + inst[:-1]) * np.diff(t))])
    a = amp * (env(t) if env else np.ones_like(t))
    return {"time": t, "vd": a * np.sin(phase + 0.3)}


def test_the_points_hold_what_the_rows_and_kvco_read():
    for v in (vco.V_LO, vco.V_HI, vco.K_LO, vco.K_HI):
        assert v in vco.VCTRL_POINTS
    assert vco.VCTRL_POINTS == sorted(vco.VCTRL_POINTS)
    assert vco.K_LO < vco.V_MID < vco.K_HI
    assert 0 < vco.SETTLE < vco.TSTOP


def _chirp(times_tol):
    """A chirp whose frequency moves by times_tol x F_TOL_PPM between the
    centres of the read window's halves (half the window apart)."""
    sep = 0.5 * (vco.TSTOP - vco.SETTLE)
    return times_tol * vco.F_TOL_PPM * 1e-6 * vco.TSTOP / sep


def test_steady_frequency_of_a_known_sine():
    assert vco.steady_frequency(_run(), "sine") == pytest.approx(F0, rel=1e-6)
    # 3.2 GHz, the slowest band at the slow corner, still has its edges
    assert vco.steady_frequency(_run(f=3.2e9), "sine") == pytest.approx(3.2e9, rel=1e-6)
    # a drift inside the tolerance passes and reads the window's mean
    c = _chirp(0.3)
    t_mid = 0.5 * (vco.SETTLE + vco.TSTOP)
    got = vco.steady_frequency(_run(chirp=c), "drift")
    assert got == pytest.approx(F0 * (1 + c * t_mid / vco.TSTOP), rel=2e-6)
    f, dswing, dfreq = vco.settling(_run(chirp=c), "drift")
    # (the halves of the edges lie a little closer than the window's halves)
    assert dfreq == pytest.approx(0.3 * vco.F_TOL_PPM * 1e-6, rel=0.3)
    assert dswing == pytest.approx(0.0, abs=1e-3)


def test_steady_frequency_refuses_an_unsettled_run():
    # the swing still falling (a ring) or still growing: 1.5 times the
    # tolerance from the window's first half to its second
    sep = 0.5 * (vco.TSTOP - vco.SETTLE)
    k = 1.5 * vco.SWING_TOL / sep
    with pytest.raises(ValueError, match="swing"):
        vco.steady_frequency(_run(env=lambda t: np.exp(-t / 2e-9)), "ring")
    with pytest.raises(ValueError, match="swing"):
        vco.steady_frequency(_run(env=lambda t: 1 + k * t), "growing")
    with pytest.raises(ValueError, match="swing"):
        vco.steady_frequency(_run(env=lambda t: 1 - k * t), "falling")
    # half the tolerance passes, and settling() reads it
    k = 0.5 * vco.SWING_TOL / sep
    assert vco.steady_frequency(_run(env=lambda t: 1 + k * t), "growing") == pytest.approx(F0, rel=1e-5)
    _, dswing, _ = vco.settling(_run(env=lambda t: 1 + k * t), "growing")
    assert dswing == pytest.approx(0.5 * vco.SWING_TOL, rel=0.2)
    # too small to be the oscillation
    with pytest.raises(ValueError, match="swing"):
        vco.steady_frequency(_run(amp=0.05), "small")
    # the frequency still moving: three times the tolerance, either way
    for sign in (1, -1):
        with pytest.raises(ValueError, match="not settled"):
            vco.steady_frequency(_run(chirp=sign * _chirp(3.0)), "chirp")
    # too few edges in the window
    with pytest.raises(ValueError, match="edges"):
        vco.steady_frequency(_run(f=1e9), "slow")


def test_steady_frequency_refuses_missing_or_short_input():
    w = _run()
    with pytest.raises(ValueError, match="vd"):
        vco.steady_frequency({"time": w["time"]}, "no vd")
    short = {k: v[: v.size // 2] for k, v in w.items()}
    with pytest.raises(ValueError, match="ends before"):
        vco.steady_frequency(short, "short")


def test_curve_at_is_the_cubic_through_the_points():
    v = np.array(vco.VCTRL_POINTS)

    def cubic(x):
        return 3.4e9 + 150e6 * x - 40e6 * x**2 + 60e6 * x**3

    f = cubic(v)
    for x in (0.3, 0.45, 0.6, 0.77, 0.9):
        assert vco.curve_at(v, f, x) == pytest.approx(cubic(x), rel=1e-12)
    # a straight line stays straight
    line = 3.5e9 + 160e6 * v
    assert vco.curve_at(v, line, 0.6) == pytest.approx(3.5e9 + 96e6, rel=1e-12)
    # the mid-window value is not the chord of 0.55 / 0.65 when the curve bends
    assert vco.curve_at(v, f, 0.6) != pytest.approx(0.5 * (f[1] + f[2]), abs=1e3)


def test_curve_at_refuses_bad_input():
    v = vco.VCTRL_POINTS
    f = [3.30e9, 3.33e9, 3.34e9, 3.38e9]
    with pytest.raises(ValueError):
        vco.curve_at(v, f, 0.95)  # outside the points
    with pytest.raises(ValueError):
        vco.curve_at(v, f[:3], 0.6)  # lengths differ
    with pytest.raises(ValueError):
        vco.curve_at([0.3, 0.65, 0.55, 0.9], f, 0.6)  # not increasing
    with pytest.raises(ValueError):
        vco.curve_at(v, [3.3e9, np.nan, 3.34e9, 3.38e9], 0.6)


def test_voltage_for_inverts_the_curve():
    v = np.array(vco.VCTRL_POINTS)
    f = 3.5e9 + 150e6 * v + 40e6 * (v - 0.6) ** 2
    target = 3.5e9 + 150e6 * 0.621 + 40e6 * 0.021**2
    assert vco.voltage_for(v, f, target) == pytest.approx(0.621, abs=1e-5)
    with pytest.raises(ValueError, match="outside"):
        vco.voltage_for(v, f, 3.4e9)
    # a curve that turns back inside the span has no single answer
    bent = 3.5e9 + 150e6 * v - 400e6 * (v - 0.3) ** 2
    with pytest.raises(ValueError, match="monoton"):
        vco.voltage_for(v, bent, 3.56e9)


def test_window_mean_over_whole_cycles():
    t = np.arange(0.0, 3e-9, 1e-12)
    v = 0.6 + 0.004 + 0.01 * np.sin(2 * np.pi * 7.2e9 * t)  # ripple at 2 f
    edges = np.arange(1, 8) / 3.6e9  # whole cycles of 3.6 GHz
    assert vco.window_mean(t, v, edges) == pytest.approx(0.604, abs=2e-6)
    with pytest.raises(ValueError):
        vco.window_mean(t, v, edges[:1])


def test_tran_deck_runs_every_point_from_the_kick(tmp_path):
    deck = vco.tran_deck("h.spice", "n.spice", 5, True, tmp_path)
    assert deck.count("tran ") == len(vco.VCTRL_POINTS)
    assert f"tran {vco.TSTEP:g} {vco.TSTOP:g}" in deck
    for i, v in enumerate(vco.VCTRL_POINTS):
        assert f"alter Vctl dc = {v}\n" in deck
        assert str(tmp_path / f"b05_v{i}.dat") in deck
    assert f"v(outp)={{vdd+{vco.IC_KICK:g}}}" in deck
    assert f"v(outn)={{vdd-{vco.IC_KICK:g}}}" in deck
    # band 5 = bits 1, 0, 1, 0
    assert "Vb0 b0s 0 {1*vdd}" in deck and "Vb1 b1s 0 {0*vdd}" in deck
    one = vco.tran_deck("h.spice", "n.spice", 5, True, tmp_path, points=[0.62])
    assert one.count("tran ") == 1 and "alter Vctl dc = 0.62\n" in one


def test_load_refuses_missing_and_garbled_output(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        vco.load(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("time vd\n" + "\n".join(f"{k} {k}" for k in range(50)) + "\n")
    with pytest.raises(RuntimeError, match="garbled"):
        vco.load(bad)
    good = tmp_path / "good.dat"
    good.write_text("time vd\n" + "\n".join(f"{k * 1e-12} {np.sin(k / 10)}" for k in range(200)) + "\n")
    w = vco.load(good)
    assert w["time"][-1] == pytest.approx(199e-12, rel=1e-12)
    assert w["vd"].size == 200


def _tank(t, a=0.3, f=F0, vdd=1.2, vt=0.45, vc=0.6, vsw=1.0, rip=0.0):
    """A tank record with known extremes: outp/outn = vdd +- a sin, the
    tail node vt - rip cos(2 w t) (its ripple at twice the frequency, low
    where the tank crosses vdd and high at the tank's peaks),
    vctrl flat at vc, the varactor gates on the tank, the bank's plates
    at vsw + a/2 sin (a switch that is off), the divider buffer's drains
    0.9 V and its common source 0.35 V."""
    s = np.sin(2 * np.pi * f * t)
    w = {"time": t, "v(outp)": vdd + a * s, "v(outn)": vdd - a * s, "vd": 2 * a * s,
         "v(xvco.tail)": vt - rip * np.cos(4 * np.pi * f * t), "v(itail)": np.full_like(t, 0.5),
         "v(vctrl)": np.full_like(t, vc), "v(xvco.gp)": vdd + a * s, "v(xvco.gn)": vdd - a * s,
         "v(vddv)": np.full_like(t, vdd), "v(xdb.on)": np.full_like(t, 0.9), "v(xdb.op)": np.full_like(t, 0.9),
         "v(xdb.cs)": np.full_like(t, 0.35)}
    for k in range(4):
        w[f"v(xvco.a{k}p)"] = vsw + 0.5 * a * s
        w[f"v(xvco.a{k}n)"] = vsw - 0.5 * a * s
    return w


def test_peak_voltages_of_a_known_tank():
    t = np.arange(0.0, 3e-9, 1e-12)
    w = _tank(t)
    pk = vco.peak_voltages(w, vco.PEAK_DEVICES, 1e-9, 2e-9)
    # the pair: Vgs and Vds up to vdd + a - vt = 1.05 V; Vgd = 2a = 0.6 V
    assert pk[("pair", "XM1")] == pytest.approx((1.05, 0.6, 1.05), abs=1e-4)
    assert pk[("pair", "XM2")] == pytest.approx((1.05, 0.6, 1.05), abs=1e-4)
    # the tail: gate 0.5 V, drain 0.45 V, source 0
    assert pk[("tail", "XMt")] == pytest.approx((0.5, 0.05, 0.45), abs=1e-4)
    # with the tail node's ripple at 2f (vt + rip at the tank's peaks, vt -
    # rip at its crossings): Vgs = 1.5 - 0.5 = 1.0 V at the peak, not 1.1
    rp = vco.peak_voltages(_tank(t, rip=0.05), vco.PEAK_DEVICES, 1e-9, 2e-9)
    assert rp[("pair", "XM1")][0] == pytest.approx(1.0, abs=1e-4)
    assert rp[("tail", "XMt")] == pytest.approx((0.5, 0.1, 0.5), abs=1e-4)
    # the varactor: Vgs = vdd + a - vc = 0.9 V, Vds = 0
    assert pk[("varactor", "XMvp")] == pytest.approx((0.9, 0.9, 0.0), abs=1e-4)
    # the switch: gate at vdd, plates at vsw +- a/2: |Vgs| = |Vgd| up to
    # vdd - vsw + a/2 = 0.35 V, Vds up to a = 0.3 V
    assert pk[("switch", "XMs3")] == pytest.approx((0.35, 0.35, 0.3), abs=1e-4)
    # the buffer's pair: Vgs up to 1.5 - 0.35 = 1.15 V, Vgd 1.5 - 0.9 = 0.6 V
    assert pk[("divbuf_in", "XM2")] == pytest.approx((1.15, 0.6, 0.55), abs=1e-4)
    # a larger tank reads larger (not a constant)
    big = vco.peak_voltages(_tank(t, a=0.6), vco.PEAK_DEVICES, 1e-9, 2e-9)
    assert big[("pair", "XM1")][1] == pytest.approx(1.2, abs=1e-4)


def test_peak_voltages_refuses_missing_and_garbled_input():
    t = np.arange(0.0, 3e-9, 1e-12)
    w = _tank(t)
    del w["v(xvco.tail)"]
    with pytest.raises(ValueError, match="no column v\\(xvco.tail\\)"):
        vco.peak_voltages(w, vco.PEAK_DEVICES, 1e-9, 2e-9)
    w = _tank(t)
    w["v(outp)"][1500] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        vco.peak_voltages(w, vco.PEAK_DEVICES, 1e-9, 2e-9)
    w = _tank(t)
    w["v(outn)"] = w["v(outn)"][:-5]
    with pytest.raises(ValueError, match="samples"):
        vco.peak_voltages(w, vco.PEAK_DEVICES, 1e-9, 2e-9)
    with pytest.raises(ValueError, match="outside"):
        vco.peak_voltages(_tank(t), vco.PEAK_DEVICES, 1e-9, 4e-9)
    with pytest.raises(ValueError, match="samples in the window"):
        vco.peak_voltages(_tank(t), vco.PEAK_DEVICES, 1e-9, 1.005e-9)


def test_tank_swing_of_a_known_tank():
    t = np.arange(0.0, 3e-9, 1e-12)
    w = _tank(t, a=0.27)
    # outn a little smaller: the least amplitude is the smaller node's
    w["v(outn)"] = 1.2 - 0.25 * np.sin(2 * np.pi * F0 * t)
    w["vd"] = w["v(outp)"] - w["v(outn)"]
    sw = vco.tank_swing(w, 1e-9, 2e-9)
    assert sw["dpk"] == pytest.approx(0.52, abs=1e-4)
    assert sw["amp"] == pytest.approx(0.25, abs=1e-4)
    assert sw["outp_max"] == pytest.approx(1.47, abs=1e-4)
    assert sw["outp_min"] == pytest.approx(0.93, abs=1e-4)
    assert sw["outn_min"] == pytest.approx(0.95, abs=1e-4)
    del w["vd"]
    with pytest.raises(ValueError, match="no column vd"):
        vco.tank_swing(w, 1e-9, 2e-9)


def test_the_deck_takes_the_tail_reference_from_rafin_bias(tmp_path):
    deck = vco.tran_deck("h.spice", "n.spice", 8, True, tmp_path)
    assert "Xbias vddr vmid icp_ref ivco_ref vddr 0 rafin_bias" in deck
    assert "Vmi ivco_ref itail 0" in deck
    assert "Iref" not in deck
    # every column that the peak reader needs is written
    for c in vco.PEAK_COLUMNS:
        assert c in deck
    ideal = vco.ideal_reference(deck, 47.5e-6)
    assert "Xbias" not in ideal and "Iref vddr itail 4.750000e-05\n" in ideal
    assert ideal.count("\n") < deck.count("\n")
    with pytest.raises(ValueError):
        vco.ideal_reference("no block here", 50e-6)
    with pytest.raises(ValueError):
        vco.ideal_reference(deck, float("nan"))

"""Tests of rafin.plant: known answers for the filter, the pump's charge,
the divider, the DTC and the flop; a closed integer-N loop that must settle
to N x fref at the control voltage that the tuning curve asks; and refusal
of missing or garbled parameters. Every input is synthetic and made here.
"""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from rafin import plant as pl

FREF = 125e6
VCTRL = np.array([0.3, 0.45, 0.55, 0.6, 0.65, 0.75, 0.9])
KVCO = 160e6  # Hz/V, the synthetic curves' slope
STEP = 33e6  # Hz between bands


def curves(f8_mid=3.5e9):
    """Straight tuning curves: band b at v is f8_mid + (b - 8) STEP + KVCO (v - 0.6)."""
    return np.array([[f8_mid + (b - 8) * STEP + KVCO * (v - 0.6) for v in VCTRL] for b in range(16)])


def params(**kw):
    base = dict(fref=FREF, vctrl=VCTRL, f_band=curves(), icp_a=25e-6 * (1 + np.arange(16)), r1=8e3,
                c1=75e-12, c2=3.6e-12, r3=15e3, c3=1.0e-12, vmid=0.6,
                dtc_delay_s=229e-12 + 2.28e-12 * np.arange(256), saff_offset_s=0.0)
    base.update(kw)
    return pl.PlantParams(**base)


# ---------------------------------------------------------------- the filter
def test_filter_step_against_ode_and_asymptote():
    """A 100 uA step into the filter from rest: the exact update matches an
    independent ODE solution at several times, conserves charge exactly, and
    reaches the analytic ramp asymptote (every node at slope I / Ctot, cp
    above C1 by R1 C1 s, vctrl below cp by R3 C3 s)."""
    p = params()
    flt = pl._Filter(p)
    a, b = pl.filter_matrices(p)
    i = 100e-6
    ctot = p.c1 + p.c2 + p.c3
    for t in (5e-9, 50e-9, 1e-6):
        x, _ = flt.step([0.0, 0.0, 0.0], i, t)
        ref = solve_ivp(lambda _t, y: a @ y + b * i, (0, t), [0.0, 0.0, 0.0], rtol=1e-11, atol=1e-15,
                        method="LSODA").y[:, -1]
        assert np.allclose(x, ref, rtol=1e-6, atol=1e-9), (t, x, ref)
        charge = p.c1 * x[0] + p.c2 * x[1] + p.c3 * x[2]
        assert charge == pytest.approx(i * t, rel=1e-9, abs=0)
    # long after: the ramp asymptote, v1 = s t + a0
    t = 20e-6
    x, mean3 = flt.step([0.0, 0.0, 0.0], i, t)
    s = i / ctot
    a0 = -s * (p.c2 * p.r1 * p.c1 + p.c3 * p.r1 * p.c1 - p.c3 * p.r3 * p.c3) / ctot
    v1 = s * t + a0
    assert x[0] == pytest.approx(v1, rel=1e-9, abs=0)
    assert x[1] - x[0] == pytest.approx(p.r1 * p.c1 * s, rel=1e-6, abs=0)
    assert x[1] - x[2] == pytest.approx(p.r3 * p.c3 * s, rel=1e-6, abs=0)
    # the mean of vctrl over the ramp is about its value at t / 2
    assert mean3 == pytest.approx(s * t / 2 + a0 + p.r1 * p.c1 * s - p.r3 * p.c3 * s, rel=1e-3, abs=0)


def test_filter_no_current_holds_charge_and_equalises():
    """No current: the charge stays, and the three voltages settle to its
    mean (the network has no DC path)."""
    p = params()
    flt = pl._Filter(p)
    x0 = [0.5, 0.8, 0.2]
    x, _ = flt.step(x0, 0.0, 50e-6)
    q = p.c1 * 0.5 + p.c2 * 0.8 + p.c3 * 0.2
    v = q / (p.c1 + p.c2 + p.c3)
    assert np.allclose(x, [v, v, v], atol=1e-9)


def _step_by_formula(flt, x, i, dt):
    """The filter's update written with _phi1 and _phi2 as the plant had it
    before its update was written out: the reference for bit equality."""
    vi = flt.vinv
    z0 = [vi[r][0] * x[0] + vi[r][1] * x[1] + vi[r][2] * x[2] for r in range(3)]
    z1, zi = [0.0] * 3, [0.0] * 3
    for r in range(3):
        q = flt.lam[r] * dt
        p1 = pl._phi1(q)
        z1[r] = math.exp(q) * z0[r] + dt * p1 * flt.vinv_b[r] * i
        zi[r] = dt * p1 * z0[r] + dt * dt * pl._phi2(q) * flt.vinv_b[r] * i
    v = flt.v
    xn = [v[r][0] * z1[0] + v[r][1] * z1[1] + v[r][2] * z1[2] for r in range(3)]
    mean3 = (v[2][0] * zi[0] + v[2][1] * zi[1] + v[2][2] * zi[2]) / dt if dt > 0 else x[2]
    return xn, mean3


def test_filter_step_and_mean3_are_the_formulas_bit_for_bit():
    """step() and mean3() give the formulas' numbers exactly (==, no
    tolerance), over steps whose eigenvalue products fall in each branch of
    _phi1 and _phi2 (below 1e-6, 1e-6..1e-4, above), both current signs and
    a zero step; mean3 is step()'s mean."""
    p = params()
    flt = pl._Filter(p)
    rng = np.random.default_rng(7)
    lam_max = max(abs(x) for x in flt.lam)
    for dt in (0.0, 1e-7 / lam_max, 3e-5 / lam_max, 1e-3 / lam_max, 8e-9, 4e-9, 1e-6):
        for i in (0.0, 170e-6, -198e-6):
            x = [float(v) for v in rng.uniform(0.2, 1.0, 3)]
            ref_x, ref_m = _step_by_formula(flt, x, i, dt)
            got_x, got_m = flt.step(x, i, dt)
            assert got_x == [float(v) for v in ref_x] and got_m == ref_m, (dt, i)
            assert flt.mean3(x, i, dt) == ref_m, (dt, i)


def test_divider_prediction_is_the_evolve_iteration_bit_for_bit():
    """_div_time (the next divider edge, through mean3) gives the same
    number as three rounds of _evolve's mean, pump on, off and held."""
    for hold, pfd in ((0, 1), (0, -1), (0, 0), (1, 1)):
        plant = pl.Plant(params(), band=8, icp=7, vctrl0=0.61, hold=hold, p_code=13)
        plant.advance(3.1e-9)
        plant.pfd = pfd
        plant.x = [0.605, 0.62, 0.61]
        need = plant.ratio - plant.phi
        dt = need / plant.f_vco(plant.x[2])
        for _ in range(3):
            _, mean_v = plant._evolve(dt)
            dt = need / plant.f_vco(mean_v)
        assert plant._div_time() == plant.t + dt, (hold, pfd)
        assert plant._div_time() > plant.t


# ---------------------------------------------------------------- edges
def test_pump_charge_is_gain_times_edge_difference_and_sign():
    """Reference 100 ps before the feedback: UP for 100 ps, so the filter
    gains icp_a[7] x 100 ps of charge; the feedback first: the same charge
    taken away."""
    for lead, sign in ((100e-12, 1), (-100e-12, -1)):
        p = params()
        plant = pl.Plant(p, band=8, icp=7, hold=0, bias_en=0)  # no VCO: edges by hand
        plant.bias_en = 1  # the pump on, the VCO still off
        q0 = p.c1 * plant.x[0] + p.c2 * plant.x[1] + p.c3 * plant.x[2]
        t_ref, t_fb = 1e-9, 1e-9 + lead
        for t, kind in sorted([(t_ref, "ref_rise"), (t_fb, "fb_rise")]):
            plant.fire(kind, t)
        plant.advance(5e-9)
        q1 = p.c1 * plant.x[0] + p.c2 * plant.x[1] + p.c3 * plant.x[2]
        assert plant.pfd == 0
        assert q1 - q0 == pytest.approx(sign * 200e-6 * 100e-12, rel=1e-9, abs=0)


def test_flop_reads_lead_and_lag_and_offset():
    """q = 1 when the feedback leads the reference by more than the offset."""
    for offset, lead, want in ((0.0, 10e-12, 1), (0.0, -10e-12, 0), (20e-12, 10e-12, 0), (-20e-12, -10e-12, 1)):
        plant = pl.Plant(params(saff_offset_s=offset), bias_en=0)
        t_ref = 2e-9
        events = sorted([(t_ref - lead, "fb_rise"), (t_ref, "ref_rise")])
        q = None
        for t, kind in events:
            if kind == "ref_rise" and lead < 0 and offset < 0:
                # the feedback lands inside the offset after the reference
                plant.fb_next = t_ref - lead
            r = plant.fire(kind, t)
            if kind == "ref_rise":
                q = r
        assert q == want, (offset, lead, q)


def test_divider_interval_and_dtc_delay():
    """Held at vmid (band 8, 3.5 GHz): the divider's interval is (16 + p) /
    f exactly for p = 12 and 13, and the feedback is the divider's edge
    delayed by dtc_delay_s[code]."""
    p = params()
    plant = pl.Plant(p, band=8, hold=1, p_code=12)
    divs, fbs = [], []
    codes = [0, 100, 255, 7]
    while len(divs) < 4:
        t, kind = plant.next_event()
        plant.fire(kind, t)
        if kind == "div_rise":
            divs.append(t)
            plant.set_divider(13 if len(divs) >= 2 else 12, codes[len(divs) - 1])
        elif kind == "fb_rise":
            fbs.append(t)
    f = 3.5e9
    assert divs[0] == pytest.approx(28 / f, rel=1e-12, abs=0)
    assert divs[1] - divs[0] == pytest.approx(28 / f, rel=1e-12, abs=0)
    assert divs[2] - divs[1] == pytest.approx(29 / f, rel=1e-12, abs=0)
    for d, fb, c in zip(divs, fbs, codes):
        assert fb - d == pytest.approx(229e-12 + 2.28e-12 * c, rel=1e-12, abs=0)


def test_dtc_range_scales_the_lsb():
    """The DTC's range: at the reference range the delays are dtc_delay_s
    bit for bit; at range r the part above code 0's scales by (10 + ref) /
    (10 + r): from ref 0 to r = 5 the 2.28 ps LSB is 1.52 ps, code 0 stays
    229 ps, code 100 is 229 + 152 ps; from ref 4 to r = 0 it is 2.28 x 14 /
    10 = 3.192 ps. The feedback edge takes the range given with the code."""
    p = params()
    assert p.dtc_range_ref == 0
    assert p.dtc_delay(100) == p.dtc_delay_s[100] and p.dtc_delay(100, 0) == p.dtc_delay_s[100]
    assert p.dtc_delay(0, 5) == pytest.approx(229e-12, rel=1e-12, abs=0)
    assert p.dtc_delay(100, 5) == pytest.approx(229e-12 + 100 * 2.28e-12 * 10 / 15, rel=1e-12, abs=0)
    assert p.dtc_lsb(5) == pytest.approx(1.52e-12, rel=1e-9, abs=0)
    assert p.dtc_lsb(15) == pytest.approx(2.28e-12 * 10 / 25, rel=1e-9, abs=0)
    q = params(dtc_range_ref=4)
    assert q.dtc_lsb(0) == pytest.approx(3.192e-12, rel=1e-9, abs=0)
    assert q.dtc_lsb(4) == pytest.approx(2.28e-12, rel=1e-9, abs=0)
    # the plant's feedback edge at range 5
    plant = pl.Plant(p, band=8, hold=1, p_code=12)
    got = []
    while len(got) < 2:
        t, kind = plant.next_event()
        plant.fire(kind, t)
        if kind == "div_rise":
            d = t
            plant.set_divider(12, 200, 5 if not got else None)
        elif kind == "fb_rise":
            got.append(t - d)
    assert got[0] == pytest.approx(229e-12 + 200 * 2.28e-12 * 10 / 15, rel=1e-12, abs=0)
    assert got[1] == pytest.approx(229e-12 + 200 * 2.28e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("bad", [16, -1, 2.0, True])
def test_dtc_range_garbled_fails(bad):
    with pytest.raises(ValueError):
        params().dtc_delay(10, bad)
    with pytest.raises(ValueError):
        params(dtc_range_ref=bad)


def test_vco_off_without_bias():
    """bias_en = 0: no divider edge; once on, the first edge comes (16 + p) / f later."""
    plant = pl.Plant(params(), band=8, hold=1, bias_en=0)
    for _ in range(10):
        t, kind = plant.next_event()
        assert kind != "div_rise"
        plant.fire(kind, t)
    t_on = plant.t
    plant.set_controls(t_on, bias_en=1)
    while True:
        t, kind = plant.next_event()
        plant.fire(kind, t)
        if kind == "div_rise":
            break
    assert t - t_on == pytest.approx(28 / 3.5e9, rel=1e-12, abs=0)


# ---------------------------------------------------------------- closed loop
@pytest.mark.parametrize("p_code,band,v_lock", [(12, 8, 0.6), (13, 12, 0.6 - 7e6 / KVCO)])
def test_integer_loop_settles_to_n_fref(p_code, band, v_lock):
    """A closed integer-N loop (no logic: fixed p, DTC code 0) from 0.1 V
    away settles to N x fref within 0.1 ppm, at the control voltage where
    the band's curve gives N x fref, with the feedback on the reference."""
    n = 16 + p_code
    r = pl.run_fixed(params(), p_code, 0, cycles=4000, band=band, vctrl0=v_lock - 0.1)
    div = r["div"]
    f = n * (len(div[-400:]) - 1) / (div[-1] - div[-400])
    assert abs(f / (n * FREF) - 1) < 1e-7, f
    assert r["vctrl"][-1] == pytest.approx(v_lock, abs=1e-4)
    # the edge error settles within 1 ps of zero
    k = len(r["fb"]) - 10
    errors = [r["fb"][j] - r["ref"][np.argmin(np.abs(r["ref"] - r["fb"][j]))] for j in range(k, k + 10)]
    assert max(abs(e) for e in errors) < 1e-12, errors
    # and the start was far from it (the test is not trivially settled)
    assert abs(r["vctrl"][0] - v_lock) > 0.09


def test_loop_gain_sets_settling_speed():
    """Twice the pump gain settles the same start faster: the pump current
    reaches the loop (a plant that dropped it would settle the same)."""
    err = []
    for icp in (3, 7):
        r = pl.run_fixed(params(), 12, 0, cycles=150, band=8, icp=icp, vctrl0=0.58)
        err.append(abs(r["vctrl"][-1] - 0.6))
    assert err[1] < 0.7 * err[0], err


# ---------------------------------------------------------------- refusal
@pytest.mark.parametrize("change", [
    dict(vctrl=VCTRL[:-1]),
    dict(f_band=curves()[:15]),
    dict(f_band=curves() / 1e9),
    dict(f_band=curves()[:, ::-1]),
    dict(vctrl=VCTRL[::-1]),
    dict(icp_a=np.zeros(16)),
    dict(icp_a=np.ones(15)),
    dict(dtc_delay_s=np.ones(255)),
    dict(dtc_delay_s=np.full(256, np.nan)),
    dict(r1=-8e3),
    dict(c3=float("nan")),
    dict(fref=125),
    dict(vmid=0.0),
])
def test_garbled_params_fail(change):
    with pytest.raises(ValueError):
        params(**change)


def write_csv(path, rows, header="band,vctrl_v,freq_ghz,vdiff_pp_v"):
    path.write_text("# a test file\n" + header + "\n" + "\n".join(rows) + "\n")


def test_from_tuning_csv(tmp_path):
    """The builder reads the vco bench's csv (GHz) into Hz on the grid."""
    rows = [f"{b},{v:.3f},{f / 1e9:.6f},1.5" for b in range(16) for v, f in zip(VCTRL, curves()[b])]
    write_csv(tmp_path / "t.csv", rows)
    p = pl.PlantParams.from_tuning_csv(tmp_path / "t.csv", corner="x")
    assert np.allclose(p.vctrl, VCTRL, atol=0)
    assert np.allclose(p.f_band, curves(), rtol=1e-9, atol=0)
    assert p.f_vco(8, 0.6) == pytest.approx(3.5e9, rel=1e-6, abs=0)
    assert p.icp_a[7] == pytest.approx(200e-6, rel=1e-6, abs=0)
    assert p.dtc_delay_s[1] - p.dtc_delay_s[0] == pytest.approx(2.28e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("bad", ["missing", "column", "hole", "text", "bands"])
def test_garbled_csv_fails(tmp_path, bad):
    rows = [f"{b},{v:.3f},{f / 1e9:.6f},1.5" for b in range(16) for v, f in zip(VCTRL, curves()[b])]
    path = tmp_path / "t.csv"
    if bad == "missing":
        path = tmp_path / "none.csv"
    elif bad == "column":
        write_csv(path, rows, header="band,vctrl_v,f,vdiff_pp_v")
    elif bad == "hole":
        write_csv(path, rows[:-1])
    elif bad == "text":
        write_csv(path, rows[:-1] + ["15,0.900,abc,1.5"])
    else:
        write_csv(path, [r for r in rows if not r.startswith("15,")])
    with pytest.raises(ValueError):
        pl.read_tuning_csv(path)


def test_json_round_trip(tmp_path):
    """to_json / from_json give the same parameters; a garbled file fails."""
    p = params(saff_offset_s=3e-12, corner="tt")
    p.to_json(tmp_path / "p.json")
    q = pl.PlantParams.from_json(tmp_path / "p.json")
    assert np.array_equal(q.f_band, p.f_band) and q.saff_offset_s == 3e-12 and q.corner == "tt"
    r = params(dtc_range_ref=7)
    r.to_json(tmp_path / "r.json")
    assert pl.PlantParams.from_json(tmp_path / "r.json").dtc_range_ref == 7
    (tmp_path / "bad.json").write_text('{"fref": 1.25e8}')
    with pytest.raises(ValueError):
        pl.PlantParams.from_json(tmp_path / "bad.json")
    with pytest.raises(ValueError):
        pl.PlantParams.from_json(tmp_path / "none.json")

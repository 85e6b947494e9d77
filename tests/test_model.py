"""Tests of rafin.model: known answers for the loop, the noise and jitter,
the DTC spur and the LMS; the worst picked in both orders; bad input fails.
"""

import math

import numpy as np
import pytest
from scipy import signal

from rafin import model

# The filter's design point (analog/rafin_lf.spice header): 200 uA,
# 150 MHz/V, N = 28.7 give 1.24 MHz, 58.2 deg, 2.07 MHz (exact Z(s)).
DESIGN = dict(fref=125e6, n=28.7, ieff=200e-6, kvco=150e6, r1=8e3, c1=75e-12,
              c2=3.6e-12, r3=15e3, c3=0.8e-12)


def design(**kw):
    d = dict(DESIGN)
    d.update(kw)
    return model.LoopParams(**d)


# ---------------------------------------------------------------- loop
def test_loop_figures_known_design():
    r = model.loop_figures(design())
    assert r["fc_hz"] == pytest.approx(1.234e6, rel=0.01, abs=0)
    assert r["pm_deg"] == pytest.approx(58.2, abs=0.3)
    assert r["bw_hz"] == pytest.approx(2.07e6, rel=0.01, abs=0)


def test_loop_gain_scales_with_current():
    # doubling Ieff doubles |G| at every frequency
    f = np.array([1e5, 1e6, 1e7])
    g1 = model.open_loop(f, design())
    g2 = model.open_loop(f, design(ieff=400e-6))
    assert np.allclose(np.abs(g2), 2 * np.abs(g1), atol=0)
    # and moves the bandwidth up
    assert model.loop_figures(design(ieff=400e-6))["bw_hz"] > 1.3 * model.loop_figures(design())["bw_hz"]


def test_filter_z_low_frequency_is_total_capacitance():
    f = np.array([10.0])
    z = model.filter_z(f, design())
    c = 75e-12 + 3.6e-12 + 0.8e-12
    assert abs(z[0]) == pytest.approx(1 / (2 * math.pi * 10 * c), rel=1e-3, abs=0)


def test_bad_params_fail():
    with pytest.raises(ValueError):
        design(ieff=-1)
    with pytest.raises(ValueError):
        design(c3=float("nan"))


# ---------------------------------------------------------------- step response
def test_step_response_matches_continuous_loop():
    p = design()
    T = 1 / p.fref
    k = np.arange(0, 400)
    eps = model.step_response(p, 50e-12, k * T)
    assert eps[0] == pytest.approx(50e-12, rel=1e-6, abs=0)
    # continuous-time: error = x0 * 1 / (1 + G) step response
    # G = Ieff Kvco Z / (N s), Z = num/den
    s1 = 1 / (p.r1 * p.c1)
    num_z = np.polymul([p.r1 * p.c1, 1], [1])  # (1 + s R1 C1)
    # Y(cp) = s C1/(1+s R1 C1) + s C2 + s C3/(1 + s R3 C3); Z = vctrl / i
    a = np.polymul([p.c1, 0], [p.r3 * p.c3, 1])
    b = np.polymul([p.c2, 0], np.polymul([p.r1 * p.c1, 1], [p.r3 * p.c3, 1]))
    c = np.polymul([p.c3, 0], [p.r1 * p.c1, 1])
    y_den = np.polyadd(np.polyadd(a, b), c)  # Y = y_den / ((1+sR1C1)(1+sR3C3))
    # vctrl/i = (1/Y) / (1 + s R3 C3) = (1 + s R1 C1) / y_den
    k_g = p.ieff * p.kvco / p.n
    g_num = k_g * num_z
    g_den = np.polymul(y_den, [1, 0])
    e_sys = signal.TransferFunction(g_den, np.polyadd(g_den, g_num))
    _, y = signal.step(e_sys, T=k * T)
    assert s1 > 0
    assert np.max(np.abs(eps - 50e-12 * y)) < 0.06 * 50e-12
    # it settles, and it overshoots through zero (a type-II loop)
    assert abs(eps[-1]) < 0.02 * 50e-12
    assert eps.min() < 0


def test_step_response_sign_and_bad_times():
    p = design()
    T = 1 / p.fref
    e = model.step_response(p, -20e-12, np.array([0, 10 * T]))
    assert e[0] == pytest.approx(-20e-12, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        model.step_response(p, 20e-12, np.array([0.5 * T]))
    with pytest.raises(ValueError):
        model.step_response(p, 0.0, np.array([0.0]))


def test_step_error_pct():
    t = np.arange(10) * 8e-9
    ref = 50e-12 * np.exp(-t / 80e-9)
    meas = ref.copy()
    meas[3] += 5e-12  # 10 % of the starting error
    assert model.step_error_pct(t, meas, t, ref, 50e-12) == pytest.approx(10.0, rel=1e-6, abs=0)
    assert model.step_error_pct(t, ref, t, meas, -50e-12) == pytest.approx(10.0, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        model.step_error_pct(t, meas[:-1], t, ref, 50e-12)
    with pytest.raises(ValueError):
        model.step_error_pct(t + 1e-6, meas, t, ref, 50e-12)
    bad = meas.copy()
    bad[2] = np.nan
    with pytest.raises(ValueError):
        model.step_error_pct(t, bad, t, ref, 50e-12)


# ---------------------------------------------------------------- jitter
def test_jitter_of_white_l():
    f = np.logspace(3, 9, 300)
    l = np.full_like(f, 1e-12)  # -120 dBc/Hz
    f0 = 3.6e9
    sig = model.jitter_rms(f, l, f0)
    want = math.sqrt(2 * 1e-12 * (30e6 - 10e3)) / (2 * math.pi * f0)
    assert sig == pytest.approx(want, rel=1e-6, abs=0)
    # 6 dB more noise: twice the jitter
    assert model.jitter_rms(f, 4 * l, f0) == pytest.approx(2 * want, rel=1e-6, abs=0)


def test_jitter_of_power_law():
    f = np.logspace(3, 9, 61)
    l = 1e-4 / f ** 2  # -20 dB/decade: integral = 1e-4 (1/f1 - 1/f2)
    want = math.sqrt(2 * 1e-4 * (1 / 10e3 - 1 / 30e6)) / (2 * math.pi * 3.6e9)
    assert model.jitter_rms(f, l, 3.6e9) == pytest.approx(want, rel=1e-6, abs=0)


def test_jitter_bad_input():
    f = np.logspace(5, 9, 50)  # does not reach 10 kHz
    with pytest.raises(ValueError):
        model.jitter_rms(f, np.ones_like(f), 3.6e9)
    f = np.logspace(3, 9, 50)
    l = np.ones_like(f)
    l[3] = np.nan
    with pytest.raises(ValueError):
        model.jitter_rms(f, l, 3.6e9)
    with pytest.raises(ValueError):
        model.jitter_rms(f[::-1], np.ones_like(f), 3.6e9)


def test_noise_transfer_limits():
    p = design()
    f = np.array([1e3, 100e6])
    tf = model.noise_transfer(f, p)
    # in band the reference is multiplied by N^2 and the VCO suppressed
    assert tf["ref"][0] == pytest.approx(p.n ** 2, rel=1e-3, abs=0)
    assert tf["vco"][0] < 1e-3
    # far out the VCO passes and the reference is filtered
    assert tf["vco"][1] == pytest.approx(1, rel=0.01, abs=0)
    assert tf["ref"][1] < 1e-3 * p.n ** 2
    # a time noise at the PFD is the reference's phase times (2 pi fref)^2
    assert tf["time"][0] == pytest.approx(tf["ref"][0] * (2 * math.pi * p.fref) ** 2, rel=1e-9, abs=0)
    # the pump's current referred to the input: 2 pi / Ieff per ampere
    assert tf["pump"][0] == pytest.approx(tf["ref"][0] * (2 * math.pi / p.ieff) ** 2, rel=1e-9, abs=0)


def test_vco_phase_noise_white_known():
    f = np.array([1e6])
    h = np.full(24, 2e12)  # rad/C
    s = np.full(24, 1e-22)  # A^2/Hz
    l = model.vco_phase_noise(f, h, s, nodes=2)
    assert l[0] == pytest.approx(2 * 4e24 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-6, abs=0)
    # a sine ISF with a constant slow noise: nothing upconverted
    x = np.arange(24) / 24
    hs = 2e12 * np.sin(2 * np.pi * x)
    lf = model.vco_phase_noise(f, hs, s, s_lf=np.full((24, 1), 1e-18))
    lw = model.vco_phase_noise(f, hs, s)
    assert lf[0] == pytest.approx(lw[0], rel=1e-9, abs=0)
    # an ISF of mean 1e11 rad/C with a slow noise of 1e-18 A^2/Hz
    lf = model.vco_phase_noise(f, hs + 1e11, np.zeros(24), s_lf=np.full((24, 1), 1e-18))
    assert lf[0] == pytest.approx(2 * 1e22 * 1e-18 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        model.vco_phase_noise(f, h, s[:10])
    with pytest.raises(ValueError):
        model.vco_phase_noise(f, h, s, s_lf=np.full((24, 2), 1e-18))


# ---------------------------------------------------------------- spur
def test_spur_of_known_tone():
    p = design(n=29.0)
    P, m = 1000, 5
    k = np.arange(P)
    a = 1e-12
    e = a * np.sin(2 * np.pi * m * k / P + 0.3)
    lvl, fm = model.worst_spur(e, p)
    assert fm == pytest.approx(m * p.fref / P, rel=1e-6, abs=0)
    h = abs(model.closed_loop(np.array([fm]), p)[0])
    want = 20 * math.log10(2 * math.pi * p.f0 * a * h / 2)
    assert lvl == pytest.approx(want, abs=0.1)
    # twice the tone: +6.02 dB
    assert model.worst_spur(2 * e, p)[0] == pytest.approx(want + 20 * math.log10(2), abs=0.01)


def test_worst_spur_either_order():
    p = design(n=29.0)
    P = 1000
    k = np.arange(P)
    big, small = 2e-12, 0.5e-12
    e1 = big * np.cos(2 * np.pi * 3 * k / P) + small * np.cos(2 * np.pi * 7 * k / P)
    e2 = small * np.cos(2 * np.pi * 3 * k / P) + big * np.cos(2 * np.pi * 7 * k / P)
    assert model.worst_spur(e1, p)[1] == pytest.approx(3 * p.fref / P, rel=1e-6, abs=0)
    assert model.worst_spur(e2, p)[1] == pytest.approx(7 * p.fref / P, rel=1e-6, abs=0)
    assert model.worst_of([-40.0, -30.0, -50.0], ["a", "b", "c"]) == (-30.0, "b")
    assert model.worst_of([-30.0, -40.0, -50.0], ["a", "b", "c"]) == (-30.0, "a")
    with pytest.raises(ValueError):
        model.worst_of([1.0, np.nan], ["a", "b"])


def test_spur_bad_input():
    p = design()
    with pytest.raises(ValueError):
        model.spur_levels(np.ones(10), p, period=3)
    e = np.ones(10)
    e[2] = np.inf
    with pytest.raises(ValueError):
        model.spur_levels(e, p)


def test_dtc_edge_errors_gain_error():
    lsb = 2e-12
    t_vco = 1 / (29.25 * 125e6)
    d = np.arange(256) * lsb + 200e-12
    k_ideal = t_vco / lsb
    r = model.residues(round(0.25 * 2 ** 20), 4)
    assert np.allclose(r, [0, 0.25, 0.5, 0.75], atol=0)
    # a 2 % gain error: e = (K LSB - Tvco) (r - 1/2) + truncation, the code
    # centred on C0 = 128 (rafin_accum): 128 + floor(K (r - 1/2))
    k = 1.02 * k_ideal
    e = model.dtc_edge_errors(d, k, r, t_vco)
    code = 128 + np.floor((r - 0.5) * k)
    assert np.array_equal(model.dtc_codes(k, r), code.astype(int))
    assert list(code) == [128 + math.floor(-0.5 * k), 128 + math.floor(-0.25 * k), 128, 128 + math.floor(0.25 * k)]
    assert np.allclose(e, (code - 128) * lsb - (r - 0.5) * t_vco, rtol=0, atol=1e-18)
    # the mid code's residue (1/2) has no error; the error's spread is about
    # 2 % of Tvco over r = 0..0.75, less the truncation's LSB
    assert e[2] == 0.0
    assert np.ptp(e) == pytest.approx(0.02 * 0.75 * t_vco, abs=lsb)
    # the mean delay of the codes does not move with the gain (a uniform
    # residue over a long period): two gains 20 % apart within 0.02 code
    rr = model.residues(round(0.3183 * 2 ** 20), 2 ** 12)
    assert abs(model.dtc_codes(100.0, rr).mean() - model.dtc_codes(120.0, rr).mean()) < 0.6
    assert abs(model.dtc_codes(100.0, rr).mean() - 127.5) < 0.1
    with pytest.raises(ValueError):
        model.dtc_edge_errors(d, 300.0, np.array([0.99]), t_vco)  # code 275
    with pytest.raises(ValueError):
        model.dtc_edge_errors(d, 300.0, np.array([0.01]), t_vco)  # code -19
    with pytest.raises(ValueError):
        model.dtc_codes(100.0, np.array([1.0]))
    with pytest.raises(ValueError):
        model.dtc_edge_errors(d[:2], 100.0, r, t_vco)


def test_inl_curve():
    d = np.arange(200) * 2e-12
    d[50] += 1e-12
    inl, lsb = model.inl_curve(d, 150)
    assert lsb == pytest.approx(2e-12, rel=1e-3, abs=0)
    assert np.argmax(np.abs(inl)) == 50
    with pytest.raises(ValueError):
        model.inl_curve(d, 500)


# ---------------------------------------------------------------- LMS
def _lms_reference(p, d, frac, gain0, mu, n_ticks, t_vco, offset_s, noise_s, seed, trim_step_s,
                   trim_shifts, mu_fine, gear_ticks, iir_shift, trim_gear_ticks=8192):
    """lms_run's equations tick by tick through LoopSim.run and its hook
    (as lms_run was written before its loop was unrolled)."""
    rng = np.random.default_rng(seed)
    r = model.residues(frac, n_ticks)
    noise = rng.normal(0.0, noise_s, n_ticks)
    st = {"K": gain0, "Kd": gain0, "prev": r[0], "code": 32, "count": 0, "zero": offset_s}
    ks = np.empty(n_ticks)

    def dtc(k):
        code = min(max(128 + int(math.floor((r[k] - 0.5) * st["Kd"])), 0), d.size - 1)
        return d[code] - d[128] - (r[k] - 0.5) * t_vco

    def hook(k, eps):
        s = 1.0 if eps - st["zero"] + noise[k] < 0 else -1.0
        shift = trim_shifts[0] if k < trim_gear_ticks else trim_shifts[1]
        if trim_step_s > 0 and shift is not None:
            st["count"] += int(s)
            if abs(st["count"]) >= 2 ** shift:
                st["code"] = min(max(st["code"] + (1 if st["count"] > 0 else -1), 0), 63)
                st["count"] = 0
                st["zero"] = model.trim_offset(offset_s, st["code"], trim_step_s)
        mu_k = mu if k < gear_ticks else mu_fine
        st["K"] = round((st["K"] + mu_k * s * (r[k] - st["prev"])) / 2 ** -16) * 2 ** -16
        st["prev"] = r[k]
        st["Kd"] += 2 ** -iir_shift * (st["K"] - st["Kd"])
        ks[k] = st["K"]
        return dtc(k + 1) if k + 1 < n_ticks else 0.0

    dist = np.zeros(n_ticks)
    dist[0] = dtc(0)
    eps = model.LoopSim(p).run(n_ticks, dist=dist, hook=hook)
    return ks, eps, st["code"]


def test_lms_run_gives_the_reference_loops_gains_and_edges():
    p = design(n=28.75)
    lsb = 2.3e-12
    t_vco = 1 / (28.75 * 125e6)
    d = np.arange(256) * lsb + 0.4e-12 * np.sin(np.arange(256) / 5.0) + 200e-12
    k_ideal = t_vco / lsb
    frac = round(0.75 * 2 ** 20)
    for offset, trim, shifts in ((-1.4e-12, 0.4e-12, (2, 5)), (8.8e-12, 0.4e-12, (None, 5)), (-1.4e-12, 0.0, (2, 5))):
        for sgn in (+1, -1):
            # from 3 % off, so that the flop's offset, not the gain error,
            # decides the sign soon and the trim moves
            ref_k, ref_e, ref_code = _lms_reference(p, d, frac, k_ideal * (1 + 0.03 * sgn), 2 ** -4, 3000, t_vco,
                                                    offset, 0.4e-12, 2, trim, shifts, 2 ** -8, 1000, 3,
                                                    trim_gear_ticks=1500)
            log = []
            k, e = model.lms_run(p, d, frac, k_ideal * (1 + 0.03 * sgn), 2 ** -4, 3000, t_vco, offset_s=offset,
                                 noise_s=0.4e-12, seed=2, trim_step_s=trim, trim_shifts=shifts,
                                 trim_gear_ticks=1500, trim_log=log, mu_fine=2 ** -8, gear_ticks=1000, iir_shift=3)
            # the gains bit for bit; the edges within the last bits of the
            # 4 x 4 product's sums (1e-20 s against edges of ps)
            assert np.array_equal(k, ref_k)
            assert np.max(np.abs(e - ref_e)) < 1e-20
            assert np.max(np.abs(ref_e)) > 1e-12
            assert (log[-1] if log else 32) == ref_code
            if trim > 0 and shifts[0] is not None:
                assert ref_code != 32   # the trim moved: the test exercises it


def test_lms_converges_both_ways_and_sign_matters():
    p = design(n=29.25)
    lsb = 2e-12
    t_vco = 1 / (29.25 * 125e6)
    d = np.arange(256) * lsb + 200e-12
    k_ideal = t_vco / lsb
    frac = round(0.25 * 2 ** 20)
    for sgn in (+1, -1):
        k, _ = model.lms_run(p, d, frac, k_ideal * (1 + 0.3 * sgn), 2 ** -4, 8000, t_vco)
        assert abs(k[-1] - k_ideal) / k_ideal < 0.01
        assert abs(k[0] - k_ideal) / k_ideal > 0.25
    # a DTC whose delay falls with the code drives the gain away
    k, _ = model.lms_run(p, -d, frac, k_ideal * 1.1, 2 ** -4, 4000, t_vco)
    assert abs(k[-1] - k_ideal) / k_ideal > 0.1
    assert model.lms_error_pct(np.array([100.0, 101.0]), 100.0, 1) == pytest.approx(1.0, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        model.lms_error_pct(np.array([100.0]), 100.0, 5)

"""Tests of the model's noise sum, the VCO's two-node correlation, the
DTC's residual in the jitter, the divider's ratio-dependent edge, the
flop's trim in the LMS, and the pruned spur search: known answers, each
with an explicit tolerance tight enough to catch a factor of 2, and bad
input fails.

Tried on a copy of the code (a copy of the worktree in /tmp, each change
alone, `python3 -m pytest -q tests/...`), and the named tests then failed:
- doubled jitter: rafin.model.jitter_rms returning twice sigma ->
  test_jitter_of_white_l, test_jitter_of_power_law (tests/test_model.py)
  and test_doubled_jitter_is_caught below failed; NOISE_KINDS's "time"
  factor 0.5 -> 2.0 (a time noise's jitter doubled) ->
  test_phase_noise_sum_known_answer failed. With the tolerances as they
  were before (pytest.approx's default abs of 1e-12, which for seconds is
  no test), test_jitter_of_white_l and test_jitter_of_power_law passed
  with the doubled jitter.
- a reversed frequency ramp: loop_step_dtc's ramp +freq_error / fref ->
  test_loop_step_frequency_error_and_pre_charge_signs
  (tests/test_model_step.py) and test_reversed_frequency_ramp_is_caught
  below failed; the former passed with its tolerance as it was (the
  default abs). Its explicit tolerance also showed that its expectation
  for the pre-charge was wrong (0.24 against the model's 0.16 ps: it had
  left the first period's phase in; now as loop_step_dtc defines it).
- a pump of the wrong sign: LoopSim's pump charge -Ieff / C2 ->
  test_pump_of_the_wrong_sign_is_caught below,
  test_step_response_matches_continuous_loop and
  test_lms_converges_both_ways_and_sign_matters (tests/test_model.py)
  failed; the plant's pump current negated (rafin/plant.py,
  Plant.current) ->
  test_pump_charge_is_gain_times_edge_difference_and_sign
  (tests/test_plant.py) failed, which passed with its tolerance as it was
  (rel=1e-9 and the default abs of 1e-12 C against a charge of 2e-14 C).
"""

import math

import numpy as np
import pytest

from rafin import model

from test_model import design  # the filter's design point, as in the model's own tests


# ---------------------------------------------------------------- the noise sum
def test_phase_noise_sum_known_answer():
    p = design()
    f = np.array([1e4, 1e5, 1e6, 1e7, 3e7])
    s_t = np.full(f.size, 2e-29)  # s^2/Hz: (0.5 ps)^2 over fref / 2... any level
    l_vco = 1e-12 * (1e6 / f) ** 2
    src, tot = model.phase_noise_sum(f, p, {"dtc": ("time", s_t), "vco": ("phase", l_vco)})
    h2 = np.abs(model.closed_loop(f, p)) ** 2
    e2 = np.abs(1 / (1 + model.open_loop(f, p))) ** 2
    # a time noise at the PFD: L = S_t / 2 (2 pi f0)^2 |H|^2
    assert np.allclose(src["dtc"], 0.5 * s_t * (2 * math.pi * p.f0) ** 2 * h2, rtol=1e-9, atol=0)
    # in band |H| ~ 1: the time noise's own level, not twice it
    assert src["dtc"][0] == pytest.approx(0.5 * 2e-29 * (2 * math.pi * p.f0) ** 2, rel=0.02, abs=0)
    # the VCO through 1 / (1 + G): untouched far out of band
    assert np.allclose(src["vco"], l_vco * e2, rtol=1e-9, atol=0)
    assert src["vco"][-1] == pytest.approx(l_vco[-1], rel=0.05, abs=0)
    assert np.allclose(tot, src["dtc"] + src["vco"], rtol=1e-12, atol=0)


def test_phase_noise_sum_each_kind_and_bad_input():
    p = design()
    f = np.array([1e5, 1e6])
    tf = model.noise_transfer(f, p)
    one = np.ones(2)
    for kind, (_, key, factor) in model.NOISE_KINDS.items():
        src, _ = model.phase_noise_sum(f, p, {"x": (kind, one)})
        assert np.allclose(src["x"], factor * tf[key], rtol=1e-12, atol=0), kind
    with pytest.raises(ValueError):
        model.phase_noise_sum(f, p, {"x": ("volts", one)})
    with pytest.raises(ValueError):
        model.phase_noise_sum(f, p, {"x": ("time", np.ones(3))})
    with pytest.raises(ValueError):
        model.phase_noise_sum(f, p, {"x": ("time", -one)})
    with pytest.raises(ValueError):
        model.phase_noise_sum(f, p, {})


def test_doubled_jitter_is_caught():
    # -100 dBc/Hz flat from 10 kHz to 30 MHz at 3.6 GHz: sqrt(2 L df) / (2 pi f0)
    f = np.logspace(3, 8, 51)
    l = np.full(f.size, 1e-10)
    want = math.sqrt(2 * 1e-10 * (30e6 - 10e3)) / (2 * math.pi * 3.6e9)
    assert model.jitter_rms(f, l, 3.6e9) == pytest.approx(want, rel=1e-6, abs=0)
    assert not model.jitter_rms(f, l, 3.6e9) == pytest.approx(2 * want, rel=0.1, abs=0)


# ---------------------------------------------------------------- the VCO's two nodes
def isf_case(m=12):
    x = np.arange(m) / m
    h = 1e13 * np.sin(2 * np.pi * x) + 2e12  # rad/C, a mean for the flicker
    s_p = 1e-22 * (1.5 + np.cos(2 * np.pi * x))
    return x, h, s_p


def test_vco_two_nodes_independent_reads_as_before():
    f = np.array([1e5, 1e6, 1e7])
    _, h, s_p = isf_case()
    s_n = np.roll(s_p, -6)
    lf = np.outer(s_p, 1e6 / f)  # flicker at each phase
    old = model.vco_phase_noise(f, h, s_p, lf)
    new = model.vco_phase_noise(f, h, s_p, lf, s_rf_sum=s_p + s_n, s_lf_sum=lf + np.roll(lf, -6, axis=0))
    # white part exact; flat modulation gives the same flicker too
    assert np.allclose(model.vco_phase_noise(f, h, s_p), model.vco_phase_noise(f, h, s_p, s_rf_sum=s_p + s_n),
                       rtol=1e-12, atol=0)
    assert np.all(new > 0.5 * old) and np.all(new < 2 * old)


def test_vco_common_noise_is_3_db_above_independent():
    # one source wholly common to both nodes with a flat PSD: S_sum = 4 S
    f = np.array([1e5, 1e6])
    m = 12
    x = np.arange(m) / m
    h = 1e13 * np.sin(2 * np.pi * x) + 2e12
    s = np.full(m, 1e-22)
    lf = np.full((m, f.size), 1e-20)
    indep = model.vco_phase_noise(f, h, s, lf)
    common = model.vco_phase_noise(f, h, s, lf, s_rf_sum=4 * s, s_lf_sum=4 * lf)
    # the flicker through the ISF's mean: twice the independent sum (3 dB)
    dc_i = 2 * np.mean(h * 1e-10) ** 2 / (2 * (2 * np.pi * f) ** 2)
    assert np.allclose(common - model.vco_phase_noise(f, h, s, s_rf_sum=4 * s), 2 * dc_i, rtol=1e-9, atol=0)
    assert np.allclose(indep - model.vco_phase_noise(f, h, s), dc_i, rtol=1e-9, atol=0)
    # the white part: h_p^2 + h_n^2 + 2 h_p h_n over the cycle
    hn = np.roll(h, -6)
    want = np.mean(1e-22 * (h + hn) ** 2) / (2 * (2 * np.pi * f) ** 2)
    assert np.allclose(model.vco_phase_noise(f, h, s, s_rf_sum=4 * s), want, rtol=1e-9, atol=0)
    with pytest.raises(ValueError):
        model.vco_phase_noise(f, h[:11], s[:11], s_rf_sum=4 * s[:11])  # odd phases
    with pytest.raises(ValueError):
        model.vco_phase_noise(f, h, s, lf, s_rf_sum=4 * s)  # s_lf without its sum


# ---------------------------------------------------------------- the DTC's residual in the jitter
def test_spur_jitter_of_a_known_tone():
    p = design()
    P = 1000
    k = np.arange(P)
    a = 1e-12
    e = a * np.sin(2 * np.pi * 3 * k / P)  # one line at 3 fref / P = 375 kHz
    fm = 3 * p.fref / P
    h = abs(model.closed_loop(np.array([fm]), p)[0])
    # sigma_t = A |H| / sqrt 2
    assert model.spur_jitter_rms(e, p, P) == pytest.approx(a * h / math.sqrt(2), rel=1e-6, abs=0)
    # outside the band: nothing
    assert model.spur_jitter_rms(e, p, P, f_lo=400e3) < 1e-6 * a
    # twice the tone, twice the jitter
    assert model.spur_jitter_rms(2 * e, p, P) == pytest.approx(2 * a * h / math.sqrt(2), rel=1e-6, abs=0)


# ---------------------------------------------------------------- the divider's edge
def test_carries_and_divider_edges():
    r = model.residues(2 ** 18, 4)  # frac 1/4: 0, .25, .5, .75
    assert list(model.carries(r)) == [1, 0, 0, 0]
    tab = {(0, 0): 0.0, (0, 1): 2e-12, (1, 0): -1e-12, (1, 1): 5e-12}
    e = model.divider_edge_errors(r, tab)
    # edge 0 ends a carried interval and starts one without; edge 3 starts the carried one
    assert np.allclose(e, [-1e-12, 0.0, 0.0, 2e-12], rtol=0, atol=1e-18)
    r3 = model.residues(3 * 2 ** 18, 4)  # frac 3/4: 0, .75, .5, .25: carries 1, 0, 1, 1
    assert list(model.carries(r3)) == [1, 0, 1, 1]
    with pytest.raises(ValueError):
        model.divider_edge_errors(r, {(0, 0): 0.0})
    with pytest.raises(ValueError):
        model.carries(np.array([0.5, 1.2]))


def test_divider_edge_makes_a_spur_of_its_size():
    # frac 1/8 near-integer pattern: the carried edge 10 ps late gives a
    # line at fref / 8 of amplitude 2 x 10 ps / 8 x |sinc| -> about -36 dBc
    p = design()
    P = 64
    r = model.residues(2 ** 20 // P, P)
    e = model.divider_edge_errors(r, {(0, 0): 0.0, (0, 1): 0.0, (1, 0): 10e-12, (1, 1): 10e-12})
    x = np.fft.rfft(e)
    amp = 2 * abs(x[1]) / P
    fm = p.fref / P
    want = 20 * math.log10(2 * math.pi * p.f0 * amp * abs(model.closed_loop(np.array([fm]), p)[0]) / 2)
    lvl, f = model.worst_spur(e, p, P)
    assert f == pytest.approx(fm, rel=1e-9, abs=0)
    assert lvl == pytest.approx(want, abs=0.01)
    assert amp == pytest.approx(2 * 10e-12 / P, rel=0.01, abs=0)


# ---------------------------------------------------------------- the pruned spur search
def test_worst_spur_pruned_is_the_same():
    p = design()
    rng = np.random.default_rng(3)
    for P in (16, 257, 4096):
        e = rng.normal(0, 1e-12, P) + 3e-12 * np.sin(2 * np.pi * np.arange(P) / P)
        full = model.worst_spur(e, p, P)
        fast = model.worst_spur(e, p, P, h_max=model.closed_loop_peak(p))
        assert fast[0] == pytest.approx(full[0], rel=0, abs=1e-9)
        assert fast[1] == pytest.approx(full[1], rel=1e-12, abs=0)
    peak = model.closed_loop_peak(p)
    assert 1.0 < peak < 1.5
    assert peak >= np.max(np.abs(model.closed_loop(np.logspace(3, math.log10(62.5e6), 999), p)))


# ---------------------------------------------------------------- the flop's trim in the LMS
def line_delays(lsb):
    return 230e-12 + lsb * np.arange(256)


def test_trim_offset_direction():
    assert model.trim_offset(3e-12, 32, 0.4e-12) == pytest.approx(3e-12, rel=1e-12, abs=0)
    # a code above the middle moves the zero earlier
    assert model.trim_offset(3e-12, 40, 0.4e-12) == pytest.approx(-0.2e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("offset", [4e-12, -4e-12])
def test_trim_removes_the_dead_zone(offset):
    p = design(n=29.25)
    t_vco = 1 / (29.25 * 125e6)
    lsb = 2.2e-12
    d = line_delays(lsb)
    k_opt = t_vco / lsb
    fw = round(0.25 * 2 ** 20)
    n = 20000
    log = []
    k_tr, _ = model.lms_run(p, d, fw, k_opt * 1.1, 2 ** -6, n, t_vco, offset_s=offset, trim_step_s=0.4e-12,
                            trim_log=log, seed=4)
    k_un, _ = model.lms_run(p, d, fw, k_opt * 1.1, 2 ** -6, n, t_vco, offset_s=offset, seed=4)
    k_0, _ = model.lms_run(p, d, fw, k_opt * 1.1, 2 ** -6, n, t_vco, offset_s=0.0, seed=4)
    g_tr, g_un, g_0 = (np.mean(k[-2000:]) / k_opt - 1 for k in (k_tr, k_un, k_0))
    # (with no offset the gain rests 1.3 % above Tvco / LSB here: the codes'
    # truncation at the four residues of N = 29.25, not the flop)
    # untrimmed: the dead zone moves the gain by about offset / Tvco more
    assert abs(g_un - g_0) > 0.5 * abs(offset) / t_vco
    # trimmed: the code walks to about 32 + offset / step, the gain back to
    # where it rests without the offset
    assert abs(g_tr - g_0) < 0.25 * abs(g_un - g_0)  # (the LMS wanders about 0.5 % between runs)
    want_code = 32 + offset / 0.4e-12
    assert abs(np.mean(log[-2000:]) - want_code) < 2.5
    assert len(log) == n


# ---------------------------------------------------------------- signs
def test_reversed_frequency_ramp_is_caught():
    # a loop of negligible gain: the feedback's lateness falls by
    # freq_error / fref a reference period when the VCO runs fast
    p = design(ieff=1e-12)
    res = np.full(20, 2 ** 19, dtype=np.int64)  # residue 1/2: the mid code, no DTC error
    g = np.full(20, 120 * 65536, dtype=np.int64)
    eps, _ = model.loop_step_dtc(p, line_delays(2.3e-12), res, 1, 8, 5e-12, 1 / 3.6e9, gain_ticks=g,
                                 freq_error=20e-6)
    want = 5e-12 - np.arange(8) * 20e-6 / 125e6
    assert np.allclose(eps, want, rtol=1e-4, atol=0)


def test_pump_of_the_wrong_sign_is_caught():
    # the feedback 50 ps late: the pump's charge raises vctrl, the VCO
    # speeds up, the next edges come earlier and the error settles
    p = design()
    eps = model.LoopSim(p).run(600, x0=50e-12)
    assert eps[1] < eps[0] and eps[2] < eps[1]
    assert np.max(np.abs(eps[450:])) < 0.02 * 50e-12

"""Tests of the model's step with the DTC and the LMS in it
(rafin.model.LmsRtl, loop_step_dtc, period_mean, step_match_pct): known
answers tight enough to catch a factor 2, a swapped sign or an edge off by
one; bad input fails."""

import numpy as np
import pytest

from rafin import model

P = dict(fref=125e6, n=28.7, ieff=220e-6, kvco=160e6, r1=8e3, c1=75e-12,
         c2=3.6e-12, r3=15e3, c3=1.1e-12)
T_VCO = 1 / (28.7 * 125e6)
FRAC = 734003


def params(**kw):
    d = dict(P)
    d.update(kw)
    return model.LoopParams(**d)


def res_seq(n):
    """rafin_accum's residue as the gain log gives it: acc(i - 1), 0 at ticks 0 and 1."""
    return (np.maximum(np.arange(n) - 1, 0) * FRAC % 2 ** 20).astype(np.int64)


def line_delays(lsb):
    return 200e-12 + lsb * np.arange(256)


# ---------------------------------------------------------------- LmsRtl
def test_lms_rtl_steps_of_both_gears_and_sign():
    g0 = 100 * 65536
    lms = model.LmsRtl(g0, 13, 4, gear_count=2)
    # the regressor is res - res_prev (0 after reset): a first tick at 1/4
    # while disabled sets res_prev; then 3/4: d = +1/2
    assert lms.tick(True, 262144, False) == g0
    # field 13: step -3, mu = 8 codes: 8 / 2 = 4 codes up when the feedback led
    assert lms.tick(True, 786432, True) == g0 + 4 * 65536
    # back to 1/4 (d = -1/2) with the other sign: -(-1/2) x 8 = 4 codes up again
    assert lms.tick(False, 262144, True) == g0 + 8 * 65536
    # gear 2 (field 4, mu = 1/16): d = +1/2, feedback lagging: 1/32 code down
    assert lms.tick(False, 786432, True) == g0 + 8 * 65536 - 2048
    # en = 0 holds the gain and the gear
    assert lms.tick(True, 262144, False) == g0 + 8 * 65536 - 2048
    assert lms.updates == 2
    # a constant residue gives d = 0: no update whatever the sign
    assert lms.tick(True, 262144, True) == g0 + 8 * 65536 - 2048


def test_lms_rtl_rounds_to_nearest_and_clamps():
    lms = model.LmsRtl(100 * 65536, 4, 4, 0)
    lms.tick(True, 524288, False)
    # d = 129 LSB of 2^-20, shift 8: (129 + 128) >> 8 = 1; d = -129: (-129 + 128) >> 8 = -1
    assert lms.tick(True, 524288 + 129, True) == 100 * 65536 + 1
    assert lms.tick(True, 524288, True) == 100 * 65536
    top = model.LmsRtl(2 ** 24 - 10, 12, 12, 0)  # mu 16 codes
    assert top.tick(True, 2 ** 20 - 1, True) == 2 ** 24 - 1
    bottom = model.LmsRtl(2097152 + 10, 12, 12, 0)
    bottom.tick(True, 2 ** 20 - 1, False)
    assert bottom.tick(True, 0, True) == 2097152


def test_lms_rtl_constant_sign_over_a_period_leaves_the_gain():
    # N = 28.7: the residue's period is 10 ticks and d sums to zero over it,
    # so a sign that never changes moves the gain by rounding alone
    lms = model.LmsRtl(120 * 65536, 4, 4, 0)
    res = (np.arange(1, 402) * FRAC % 2 ** 20).astype(np.int64)
    lms.tick(True, int(res[0]), False)
    g = [lms.tick(True, int(x), True) for x in res[1:]]
    # 40 periods, at most half an LSB of rounding a tick (200 LSB, 0.003
    # code); a regressor with a mean, r - 1/2 (mean -0.05 at N = 28.7),
    # would move it 0.05 / 16 code a tick, some 82000 LSB here
    assert abs(g[-1] - 120 * 65536) <= 200
    assert max(g) - min(g) > 500  # within a period it does move (0.7 / 16 code = 2867 LSB)


def test_lms_rtl_bad_input():
    with pytest.raises(ValueError):
        model.LmsRtl(100 * 65536, 16, 4, 0)
    with pytest.raises(ValueError):
        model.LmsRtl(2 ** 24, 4, 4, 0)
    with pytest.raises(ValueError):
        model.LmsRtl(100 * 65536, 4, 4, 0).tick(True, 2 ** 20, True)


# ---------------------------------------------------------------- loop_step_dtc
def test_loop_step_without_residue_is_the_loop_alone():
    # residues 1/2: the mid code C0 every edge, no DTC error: the plain
    # LoopSim response
    p = params()
    res = np.full(80, 2 ** 19, dtype=np.int64)
    g = np.full(80, 120 * 65536, dtype=np.int64)
    eps, _ = model.loop_step_dtc(p, line_delays(2.3e-12), res, 3, 70, 40e-12, T_VCO, gain_ticks=g)
    ref = model.LoopSim(p).run(70, x0=40e-12)
    assert np.allclose(eps, ref, rtol=0, atol=1e-18)
    # a factor 2 on the pump moves the response well beyond that
    assert np.max(np.abs(model.LoopSim(params(ieff=440e-6)).run(70, x0=40e-12) - eps)) > 5e-12


def test_loop_step_dtc_error_uses_the_residue_of_its_tick():
    # a constant gain 10 % high: eps = loop response + the DTC's error of
    # the residue read at tick tick0 + j, with the code C0 + floor((res -
    # 2^19) gain / 2^36)
    p = params()
    lsb = T_VCO / 120
    n = 60
    res = res_seq(n + 10)
    gq = round(132 * 65536)
    g = np.full(res.size, gq, dtype=np.int64)
    d = line_delays(lsb)
    eps, gains = model.loop_step_dtc(p, d, res, 3, n, 30e-12, T_VCO, gain_ticks=g)
    assert np.all(gains == gq)
    r = res[3:3 + n]
    code = 128 + (((r - 2 ** 19) * gq) >> 36)
    assert code.min() >= 128 - 66 and code.max() <= 128 + 66
    e_dtc = (code - 128) * lsb - (r / 2 ** 20 - 0.5) * T_VCO
    # edge 0 carries the start and its own DTC error
    assert eps[0] == pytest.approx(30e-12 + e_dtc[0], abs=1e-18)
    # the rest: LoopSim with the DTC's errors as the disturbance
    ref = model.LoopSim(p).run(n, x0=30e-12, dist=e_dtc)
    assert np.allclose(eps, ref, rtol=0, atol=1e-18)
    # the residue one tick off gives errors tens of ps away
    e_shift = (((res[2:2 + n] - 2 ** 19) * gq) >> 36) * lsb - (res[2:2 + n] / 2 ** 20 - 0.5) * T_VCO
    assert np.max(np.abs(model.LoopSim(p).run(n, x0=30e-12, dist=e_shift) - eps)) > 10e-12


def test_loop_step_frequency_error_and_pre_charge_signs():
    p = params()
    res = np.full(40, 2 ** 19, dtype=np.int64)
    g = np.full(40, 120 * 65536, dtype=np.int64)
    d = line_delays(2.3e-12)
    # a VCO 10 ppm fast: the second edge comes 10e-6 / fref early
    eps, _ = model.loop_step_dtc(p, d, res, 1, 30, 0.0, T_VCO, gain_ticks=g, freq_error=10e-6)
    assert eps[0] == 0.0
    assert eps[1] == pytest.approx(-10e-6 / 125e6, rel=1e-9, abs=0)
    # an up pulse before the start (feedback late) speeds the VCO: later edges earlier
    e_pre, _ = model.loop_step_dtc(p, d, res, 1, 30, 0.0, T_VCO, gain_ticks=g, pre_eps=[20e-12])
    sim = model.LoopSim(p)
    # the charge a period before edge 0 moves the filter; the phase at edge 0
    # is x0 = 0 all the same (loop_step_dtc), so edge 1 holds one period of
    # the filter's drive (this expectation had left x's first period in; the
    # default abs of 1e-12 hid the difference, 0.16 against 0.24 ps)
    st = sim.phi @ (sim.b * 20e-12)
    st[3] = 0.0
    want = (sim.phi @ st)[3]
    assert e_pre[0] == 0.0 and e_pre[1] == pytest.approx(want, rel=1e-12, abs=0)
    assert np.all(e_pre[1:10] < -0.1e-12)


def test_loop_step_reference_jitter_enters_the_edge_error_and_the_loop():
    """A reference edge 1 ps late (jitter +1 ps) makes that edge's error 1 ps
    smaller (feedback less late), and the pump acts on that error: the next
    edges follow the loop's response to a -1 ps kick. A jitter of the wrong
    sign or left out of the loop's charge fails here; a sequence shorter
    than the edges must fail."""
    p = params()
    res = np.full(40, 2 ** 19, dtype=np.int64)
    g = np.full(40, 120 * 65536, dtype=np.int64)
    d = line_delays(2.3e-12)
    jit = np.zeros(30)
    jit[0] = 1e-12
    eps, _ = model.loop_step_dtc(p, d, res, 1, 30, 0.0, T_VCO, gain_ticks=g, ref_jitter_s=jit)
    assert eps[0] == pytest.approx(-1e-12, rel=1e-12, abs=0)
    sim = model.LoopSim(p)
    want = sim.run(30, x0=0.0, dist=-jit)
    assert np.max(np.abs(eps - want)) < 1e-18
    assert eps[1] != 0.0
    with pytest.raises(ValueError):
        model.loop_step_dtc(p, d, res, 1, 30, 0.0, T_VCO, gain_ticks=g, ref_jitter_s=jit[:29])
    with pytest.raises(ValueError):
        model.loop_step_dtc(p, d, res, 1, 30, 0.0, T_VCO, gain_ticks=g, ref_jitter_s=np.full(30, np.nan))


def test_loop_step_lms_moves_the_gain_toward_the_optimum_both_ways():
    p = params()
    lsb = T_VCO / 120
    res = res_seq(400)
    for start, sense in ((1.10, -1), (0.90, +1)):
        lms = model.LmsRtl(round(120 * start * 65536), 13, 4, 24)
        eps, gains = model.loop_step_dtc(p, line_delays(lsb), res, 3, 390, 0.0, T_VCO, lms=lms, lms_delay=5)
        assert gains[0] == round(120 * start * 65536)
        assert sense * (gains[-1] - gains[0]) > 0.05 * 120 * 65536
        assert abs(gains[-1] / 65536 / 120 - 1) < 0.04


def test_loop_step_bad_input():
    p = params()
    d = line_delays(2.3e-12)
    res = res_seq(50)
    g = np.full(50, 120 * 65536, dtype=np.int64)
    lms = model.LmsRtl(120 * 65536, 13, 4, 24)
    with pytest.raises(ValueError):  # both gain sources
        model.loop_step_dtc(p, d, res, 3, 40, 0.0, T_VCO, lms=lms, gain_ticks=g)
    with pytest.raises(ValueError):  # neither
        model.loop_step_dtc(p, d, res, 3, 40, 0.0, T_VCO)
    with pytest.raises(ValueError):  # more edges than ticks
        model.loop_step_dtc(p, d, res, 3, 48, 0.0, T_VCO, gain_ticks=g)
    with pytest.raises(ValueError):  # residues not integers
        model.loop_step_dtc(p, d, res / 2 ** 20, 3, 40, 0.0, T_VCO, gain_ticks=g)
    with pytest.raises(ValueError):  # the LMS before edge 0
        model.loop_step_dtc(p, d, res, 3, 40, 0.0, T_VCO, lms=lms, lms_delay=2)
    with pytest.raises(ValueError):
        model.loop_step_dtc(p, d, res, 3, 40, float("nan"), T_VCO, gain_ticks=g)
    with pytest.raises(ValueError):  # a code beyond the delays given
        model.loop_step_dtc(p, d[:20], res, 3, 40, 0.0, T_VCO, gain_ticks=g)


# ---------------------------------------------------------------- comparison
def test_period_mean_known_answer_and_bad_input():
    x = np.arange(20.0)
    assert np.allclose(model.period_mean(x, 10), 4.5 + np.arange(11), atol=0)
    pattern = np.tile(np.array([3, -1, 4, -1, -5, 9, -2, -6, 5, -6], dtype=float), 4)
    assert np.allclose(model.period_mean(pattern, 10), 0.0, atol=0)
    with pytest.raises(ValueError):
        model.period_mean(x, 21)
    with pytest.raises(ValueError):
        model.period_mean([1.0, float("nan")], 1)


def settling(k, scale=1.0, shift=0, sign=1.0):
    return sign * scale * 40e-12 * np.exp(-(k - shift).clip(0) / 12.0)


def test_step_match_known_answer():
    k = np.arange(40)
    pat_a = np.tile(np.linspace(-15e-12, 15e-12, 10), 4)
    pat_b = np.tile(np.linspace(12e-12, -12e-12, 10), 4)  # another zero-mean pattern
    meas = settling(k) + pat_a
    mod = settling(k, 0.9) + pat_b
    pct, i = model.step_match_pct(meas, mod, 40e-12, 10, 32)
    # the patterns average out; what is left is 10 % of the mean of the first window
    want = 0.1 * np.mean(settling(k[:10])) / 40e-12 * 100
    assert pct == pytest.approx(want, rel=1e-9, abs=0) and i == 0
    # a factor 2, a swapped sign or an edge off by one are seen
    assert model.step_match_pct(meas, settling(k, 2.0) + pat_b, 40e-12, 10, 32)[0] > 60
    assert model.step_match_pct(meas, settling(k, sign=-1) + pat_b, 40e-12, 10, 32)[0] > 120
    assert model.step_match_pct(meas, settling(k, shift=1) + pat_a, 40e-12, 10, 32)[0] > 2.5
    # the starting error's sign does not matter, its size does
    assert model.step_match_pct(meas, mod, -40e-12, 10, 32)[0] == pytest.approx(pct, rel=1e-6, abs=0)
    assert model.step_match_pct(meas, mod, 20e-12, 10, 32)[0] == pytest.approx(2 * pct, rel=1e-6, abs=0)


def test_step_match_worst_window_either_order():
    base = np.zeros(30)
    a = base.copy(); a[3] = 10e-12   # noqa: E702
    b = base.copy(); b[20] = 20e-12  # noqa: E702
    # a difference of 20 ps at edge 20 beats 10 ps at edge 3, whichever side has it
    p1, i1 = model.step_match_pct(a, b, 10e-12, 1, 30)
    p2, i2 = model.step_match_pct(b, a, 10e-12, 1, 30)
    assert p1 == p2 == pytest.approx(200.0, rel=1e-6, abs=0) and i1 == i2 == 20


def test_step_match_bad_input():
    x = np.zeros(40)
    with pytest.raises(ValueError):  # span shorter than a period
        model.step_match_pct(x, x, 1e-12, 10, 9)
    with pytest.raises(ValueError):  # too few measured edges
        model.step_match_pct(x[:20], x, 1e-12, 10, 32)
    with pytest.raises(ValueError):
        model.step_match_pct(x, x, 0.0, 10, 32)
    y = x.copy(); y[5] = np.nan  # noqa: E702
    with pytest.raises(ValueError):
        model.step_match_pct(y, x, 1e-12, 10, 32)
    with pytest.raises(ValueError):
        model.step_match_pct([], x, 1e-12, 10, 32)


def test_lms_rtl_matches_the_logic_in_the_transistor_loop():
    # The gain log of the loop bench at tt (tests/cases): at every tick
    # where the edge error is clearly signed (|eps| > 3 ps, beyond the flop's
    # own offset), one LmsRtl tick from the logged gain gives the next
    # logged gain exactly; with the sign swapped it does not.
    import copy
    from pathlib import Path
    here = Path(__file__).resolve().parent / "cases" / "loop_15b9a0c_tt"
    raw = np.loadtxt(here / "lms_gain.txt", dtype=np.int64)
    res, gain, run = raw[:, 3], raw[:, 1], raw[:, 2]
    edges = np.loadtxt(here / "loop_edges.csv", delimiter=",")
    eps = edges[:, 1]
    # the first tick after the first steady edge (as the loop bench's
    # step_match finds it: 8 in this rafin_core run)
    tick0 = int(np.searchsorted(raw[:, 0] * 1e-12, edges[0, 0] + edges[0, 1], side="right"))
    assert tick0 == 8
    lms = model.LmsRtl(int(gain[0]), 14, 2, 24)
    checked = 0
    for i in range(res.size - 1):
        j = i - tick0
        sign = bool(eps[j] < 0) if 0 <= j < eps.size else False
        other = copy.deepcopy(lms)
        lms.tick(sign, res[i], bool(run[i]))
        other.tick(not sign, res[i], bool(run[i]))
        if run[i] and abs(eps[j]) > 3e-12:
            assert lms.gain == gain[i + 1]
            assert other.gain != gain[i + 1]
            checked += 1
        lms.gain = int(gain[i + 1])  # the flop's own decision where |eps| is small
    assert checked >= 30

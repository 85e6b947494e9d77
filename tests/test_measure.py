"""Tests of rafin.measure: known answers, worst-case picks in both orders,
and refusal of missing or garbled input.

Every signal is synthetic and made here, with the answer known in closed
form; tolerances are tight enough that a factor of 2, a swapped edge or a
swapped sign fails.
"""

import math

import numpy as np
import pytest

from rafin import measure as m

FREF = 125e6  # reference clock (Hz)
FVCO = 28.7 * FREF  # first closed loop: 3.5875 GHz
TVCO = 1.0 / FVCO


def clock_edges(f, n, t0=0.0):
    """n ideal edges of a clock of frequency f (Hz) starting at t0 (s)."""
    return t0 + np.arange(n) / f


def pm_edges(f0, n, amp, fm, phase=0.0, t0=1e-9):
    """Edges of a clock of frequency f0 whose phase carries a tone.

    The clock's total phase is 2*pi*f0*t + amp*sin(2*pi*fm*t + phase);
    edge k is where it equals 2*pi*k. Solved by fixed-point iteration,
    which contracts by amp*fm/f0 per step.
    """
    k = np.arange(n, dtype=float) + math.ceil(t0 * f0)
    t = k / f0
    for _ in range(30):
        t = (k - amp / (2 * math.pi) * np.sin(2 * math.pi * fm * t + phase)) / f0
    return t


# ---------------------------------------------------------------- crossings
def test_crossings_sine_rise_and_fall_levels():
    """Rising and falling crossings of a sine at 0.5 land at its known phases."""
    f, phi = 125e6, 0.7
    t = np.linspace(0, 40 / f, 40 * 200 + 1)
    v = np.sin(2 * math.pi * f * t + phi)
    per = 1 / f
    rise = m.crossings(t, v, 0.5, "rise")
    fall = m.crossings(t, v, 0.5, edge="fall")
    # sin(x) = 0.5 rising at x = pi/6, falling at x = 5*pi/6 (mod 2*pi).
    k = np.arange(rise.size)
    t_rise = ((math.pi / 6 - phi) % (2 * math.pi)) / (2 * math.pi * f) + k * per
    k = np.arange(fall.size)
    t_fall = ((5 * math.pi / 6 - phi) % (2 * math.pi)) / (2 * math.pi * f) + k * per
    assert rise.size in (39, 40) and fall.size in (39, 40)
    assert np.max(np.abs(rise - t_rise)) < 1e-4 * per
    assert np.max(np.abs(fall - t_fall)) < 1e-4 * per


def test_crossings_default_edge_is_rise_and_nonuniform_time():
    """Default edge is rise; linear interpolation on non-uniform samples is exact for a ramp."""
    t = np.array([0.0, 1.0, 1.5, 4.0, 5.0])
    v = np.array([0.0, 2.0, 3.0, -2.0, 0.0])
    assert np.allclose(m.crossings(t, v, 1.0), [0.5], atol=0)
    assert np.allclose(m.crossings(t, v, 1.0, "fall"), [1.5 + 2.5 * 2 / 5], atol=0)


def test_crossings_sample_on_level_counted_once():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert np.allclose(m.crossings(t, v, 1.0, "rise"), [1.0], atol=0)
    assert np.allclose(m.crossings(t, v, 1.0, "fall"), [3.0], atol=0)


def test_crossings_none_is_empty():
    t = np.arange(10.0)
    out = m.crossings(t, np.zeros(10), 0.5)
    assert isinstance(out, np.ndarray) and out.size == 0


@pytest.mark.parametrize(
    "t,v,level,edge",
    [
        ([], [], 0.5, "rise"),  # empty
        ([0, 1, 2], [0, 1], 0.5, "rise"),  # unequal lengths
        ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),  # NaN in v
        ([0, np.inf, 2], [0, 1, 1], 0.5, "rise"),  # inf in t
        ([0, 2, 1], [0, 1, 1], 0.5, "rise"),  # decreasing time
        ([0, 1, 1], [0, 1, 1], 0.5, "rise"),  # repeated time
        ([0, 1, 2], [0, 1, 1], 0.5, "up"),  # unknown edge word
        ([0, 1, 2], [0, 1, 1], float("nan"), "rise"),  # NaN level
    ],
)
def test_crossings_refuses(t, v, level, edge):
    with pytest.raises(ValueError):
        m.crossings(t, v, level, edge)


# ---------------------------------------------------------------- frequency
def test_mean_frequency_and_ppm_known_offset():
    """A clock 12.5 ppm fast is measured at 12.5 ppm to 0.1 ppm."""
    f = FVCO * (1 + 12.5e-6)
    e = clock_edges(f, 3000, t0=3.3e-9)
    fm = m.mean_frequency(e)
    assert m.ppm_error(fm, FVCO) == pytest.approx(12.5, abs=0.1)
    slow = clock_edges(FVCO * (1 - 7e-6), 3000)
    assert m.ppm_error(m.mean_frequency(slow), FVCO) == pytest.approx(-7.0, abs=0.1)


def test_mean_frequency_uses_all_edges():
    """A late last edge moves a first/last estimate far more than the fit."""
    e = clock_edges(FREF, 101)
    e[-1] += 0.5e-9  # 0.5 ns late last edge
    first_last = (e.size - 1) / (e[-1] - e[0])
    ppm_fl = m.ppm_error(first_last, FREF)
    ppm_fit = m.ppm_error(m.mean_frequency(e), FREF)
    # First/last: -0.5 ns / 800 ns = -625 ppm. The fit: the late edge
    # (50 codes from the centre) tilts the period by 0.5 ns * 50 / 85850
    # (sum of squared centred indices of 101 edges), i.e. -36.4 ppm.
    assert ppm_fl == pytest.approx(-625, rel=0.01, abs=0)
    assert ppm_fit == pytest.approx(-1e6 * 0.5e-9 * 50 / 85850 / 8e-9, abs=0.5)


def test_ppm_error_sign_and_scale():
    assert m.ppm_error(1.000002e9, 1e9) == pytest.approx(2.0, abs=1e-6)
    assert m.ppm_error(0.999998e9, 1e9) == pytest.approx(-2.0, abs=1e-6)


@pytest.mark.parametrize(
    "edges",
    [[], [0.0, 1.0], [0.0, 1.0, 1.0], [0.0, 2.0, 1.0], [0.0, np.nan, 2.0]],
)
def test_mean_frequency_refuses(edges):
    with pytest.raises(ValueError):
        m.mean_frequency(edges)


@pytest.mark.parametrize("f,ft", [(1.0, 0.0), (1.0, -1.0), (np.nan, 1.0), (1.0, np.inf)])
def test_ppm_error_refuses(f, ft):
    with pytest.raises(ValueError):
        m.ppm_error(f, ft)


# ---------------------------------------------------------------- window
def test_window_inclusive():
    e = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert np.array_equal(m.window(e, 2.0, 4.0), [2.0, 3.0, 4.0])
    assert np.array_equal(m.window(e, 2.5, 3.5), [3.0])
    assert m.window(e, 5.5, 6.0).size == 0


@pytest.mark.parametrize(
    "edges,a,b",
    [([], 0, 1), ([1.0, np.nan], 0, 1), ([2.0, 1.0], 0, 3), ([1.0, 2.0], 3, 2), ([1.0], np.nan, 2)],
)
def test_window_refuses(edges, a, b):
    with pytest.raises(ValueError):
        m.window(edges, a, b)


# ---------------------------------------------------------------- edge errors
def test_edge_errors_sign_plus_7ps():
    """Feedback 7 ps after the reference reads +7 ps, not -7 ps."""
    ref = clock_edges(FREF, 50, t0=2e-9)
    fb = ref + 7e-12
    err = m.edge_errors(ref, fb, max_gap=1e-9)
    assert np.allclose(err, 7e-12, rtol=0, atol=1e-16)
    err = m.edge_errors(ref, ref - 7e-12, max_gap=1e-9)
    assert np.allclose(err, -7e-12, rtol=0, atol=1e-16)


def test_edge_errors_nearest_of_two_neighbours():
    ref = np.array([10.0, 20.0])
    fb = np.array([9.0, 10.5, 19.0, 25.0])
    assert np.allclose(m.edge_errors(ref, fb, 2.0), [0.5, -1.0], atol=0)


def test_edge_errors_refuses_slip_and_missing_edge():
    ref = clock_edges(FREF, 20)
    fb = ref + 5e-12
    fb_missing = np.delete(fb, 10)  # a missing edge: nearest is 8 ns away
    with pytest.raises(ValueError):
        m.edge_errors(ref, fb_missing, max_gap=1e-9)
    fb_slip = fb.copy()
    fb_slip[12:] += 2e-9  # a slip of 2 ns from edge 12 on
    with pytest.raises(ValueError):
        m.edge_errors(ref, fb_slip, max_gap=1e-9)


@pytest.mark.parametrize(
    "ref,fb,gap",
    [
        ([], [1.0], 1.0),
        ([1.0], [], 1.0),
        ([1.0, np.nan], [1.0, 2.0], 1.0),
        ([2.0, 1.0], [1.0, 2.0], 1.0),
        ([1.0, 2.0], [2.0, 1.0], 1.0),
        ([1.0, 2.0], [1.0, 2.0], 0.0),
    ],
)
def test_edge_errors_refuses(ref, fb, gap):
    with pytest.raises(ValueError):
        m.edge_errors(ref, fb, gap)


@pytest.mark.parametrize("order", [0, 1])
def test_phase_error_max_picks_worst_in_both_orders(order):
    """The worst |error| in the window is found wherever it sits, of either sign;
    a larger error outside the window is ignored."""
    ref = clock_edges(FREF, 40)
    off = np.full(ref.size, 1e-12)
    a, b = (10, 25) if order == 0 else (25, 10)
    off[a] = 4e-12
    off[b] = -9e-12
    off[2] = 50e-12  # outside the window below
    off[38] = 60e-12  # outside the window below
    fb = ref + off
    t0, t1 = ref[5], ref[35]
    assert m.phase_error_max(ref, fb, t0, t1, 1e-9) == pytest.approx(9e-12, rel=1e-6, abs=0)
    # The window edges are inclusive: widening to edge 38 picks it up.
    assert m.phase_error_max(ref, fb, t0, ref[38], 1e-9) == pytest.approx(60e-12, rel=1e-6, abs=0)


def test_phase_error_max_refuses_empty_window_and_slip():
    ref = clock_edges(FREF, 20)
    with pytest.raises(ValueError):
        m.phase_error_max(ref, ref, 1.0, 2.0, 1e-9)  # no edge in window
    fb = ref.copy()
    fb[8] += 3e-9
    with pytest.raises(ValueError):
        m.phase_error_max(ref, fb, ref[2], ref[15], 1e-9)


# ---------------------------------------------------------------- phase
def test_phase_deviation_known_pattern_and_sign():
    """Edges alternately 1 ps late and early read +-2*pi*f0*1ps, late positive."""
    n, d = 400, 1e-12
    pattern = np.tile([1.0, -1.0, -1.0, 1.0], n // 4)  # orthogonal to 1 and k
    e = clock_edges(FVCO, n, t0=5e-9) + d * pattern
    want = 2 * math.pi * FVCO * d * pattern
    assert np.allclose(m.phase_deviation(e), want, rtol=0, atol=1e-9)
    assert np.allclose(m.phase_deviation(e, f0=FVCO), want, rtol=0, atol=1e-9)


def test_phase_deviation_ramp_against_given_f0():
    """A clock 10 ppm fast against f0: phase falls by 2*pi*(1 - f0/f) per edge."""
    f = FVCO * (1 + 10e-6)
    e = clock_edges(f, 1000)
    phi = m.phase_deviation(e, f0=FVCO)
    slope = np.polyfit(np.arange(e.size), phi, 1)[0]
    assert slope == pytest.approx(-2 * math.pi * (1 - FVCO / f), rel=1e-6, abs=0)
    assert abs(phi.mean()) < 1e-9


@pytest.mark.parametrize(
    "edges,f0", [([0.0, 1.0], None), ([0.0, 2.0, 1.0], None), ([0.0, 1.0, 2.0], 0.0), ([0, np.nan, 2], None)]
)
def test_phase_deviation_refuses(edges, f0):
    with pytest.raises(ValueError):
        m.phase_deviation(edges, f0)


# ---------------------------------------------------------------- spurs
def test_spur_dbc_known_tone_and_rejection():
    """A 10 mrad phase tone at 12.5 MHz is -46.02 dBc; at 40 MHz it reads < -66 dBc."""
    amp, fm = 0.01, 12.5e6
    e = pm_edges(FVCO, 4000, amp, fm, phase=0.4)
    want = 20 * math.log10(amp / 2)
    assert m.spur_dbc(e, fm) == pytest.approx(want, abs=0.2)
    assert m.spur_dbc(e, 40e6) < want - 20


def test_spur_dbc_non_integer_periods_and_frequency_offset():
    """Tone amplitude holds on a record of non-integer periods with a frequency error."""
    amp, fm = 3e-3, 0.7 * FREF  # fractional spur of N = 28.7
    f = FVCO * (1 + 20e-6)
    e = pm_edges(f, 3333, amp, fm, phase=1.1)
    assert m.spur_dbc(e, fm) == pytest.approx(20 * math.log10(amp / 2), abs=0.2)


def test_spur_dbc_two_tones_each_found():
    """Two tones of unequal size: each frequency reads its own level, in both orders."""
    for a1, a2 in ((0.02, 0.002), (0.002, 0.02)):
        k = np.arange(5000) + 10
        f1, f2 = 12.5e6, 62.5e6
        t = k / FVCO
        for _ in range(30):
            ph = a1 * np.sin(2 * math.pi * f1 * t) + a2 * np.sin(2 * math.pi * f2 * t + 0.3)
            t = (k - ph / (2 * math.pi)) / FVCO
        assert m.spur_dbc(t, f1) == pytest.approx(20 * math.log10(a1 / 2), abs=0.2)
        assert m.spur_dbc(t, f2) == pytest.approx(20 * math.log10(a2 / 2), abs=0.2)


def test_spur_dbc_refuses():
    e = pm_edges(FVCO, 4000, 0.01, 12.5e6)
    with pytest.raises(ValueError):
        m.spur_dbc(e[:19], 1e9)  # fewer than 20 edges
    with pytest.raises(ValueError):
        m.spur_dbc(e[:200], 12.5e6)  # 56 ns record: under 3 periods of 12.5 MHz
    with pytest.raises(ValueError):
        m.spur_dbc(e, 0.0)
    with pytest.raises(ValueError):
        m.spur_dbc(e, 0.6 * FVCO)  # above half the edge rate
    bad = e.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        m.spur_dbc(bad, 12.5e6)
    with pytest.raises(ValueError):
        m.spur_dbc(e[::-1], 12.5e6)


# ---------------------------------------------------------------- INL
LSB = 36e-12


def test_inl_best_fit_known_bow():
    """A parabolic bow B*(k-4)^2 over codes 0..8: INL = 28/3*B at the ends,
    LSB unchanged, DNL = 7*B; codes past the span (with a glitch) are unused."""
    bow = 0.5e-12
    k = np.arange(16)
    d = 40e-12 + LSB * k + bow * (k - 4.0) ** 2
    d[9:] = 40e-12 + LSB * k[9:]  # beyond the span: not part of the fit
    d[12] += 100e-12  # a glitch that must not be seen
    r = m.inl_best_fit(d)
    # Code 8 is the first whose delay exceeds d[0] + 282 ps (288 ps > 282 ps).
    assert (r["first"], r["last"], r["n_codes"]) == (0, 8, 9)
    assert r["lsb_s"] == pytest.approx(LSB, rel=1e-9, abs=0)
    assert r["inl_s"] == pytest.approx(28 / 3 * bow, rel=1e-9, abs=0)
    assert r["dnl_s"] == pytest.approx(7 * bow, rel=1e-9, abs=0)
    r = m.inl_best_fit(40e-12 + LSB * k - bow * (k - 4.0) ** 2 * (k <= 8))
    assert r["inl_s"] == pytest.approx(28 / 3 * bow, rel=1e-9, abs=0)


@pytest.mark.parametrize("reverse", [False, True])
def test_inl_best_fit_worst_in_both_orders(reverse):
    """Residuals orthogonal to the line, largest (6 units) at code 1 or code 7."""
    unit = 1e-12
    u = np.array([5.0, -6.0, 0, 0, 0, 0, 0, 2.0, -1.0])
    if reverse:
        u = u[::-1]
    k = np.arange(9)
    d = 37e-12 * k + unit * u
    r = m.inl_best_fit(d)
    assert r["last"] == 8
    assert r["lsb_s"] == pytest.approx(37e-12, rel=1e-9, abs=0)
    assert r["inl_s"] == pytest.approx(6 * unit, rel=1e-9, abs=0)
    assert r["dnl_s"] == pytest.approx(11 * unit, rel=1e-9, abs=0)


def test_inl_best_fit_span_argument():
    d = 10e-12 * np.arange(64)
    r = m.inl_best_fit(d, span_s=100e-12)
    assert r["last"] == 11  # 110 ps is the first delay above 100 ps
    assert r["inl_s"] == pytest.approx(0.0, abs=1e-20)


@pytest.mark.parametrize(
    "d",
    [
        [0.0, 10e-12, 20e-12],  # fewer than 4 codes
        list(10e-12 * np.arange(20)),  # spans only 190 ps < 282 ps
        list(10e-12 * np.arange(40)[::-1]),  # falling
        [0.0, 100e-12, np.nan, 300e-12, 400e-12],  # NaN
        [0.0, 150e-12, 300e-12, 450e-12],  # only 3 codes reach the span
        [],
    ],
)
def test_inl_best_fit_refuses(d):
    with pytest.raises(ValueError):
        m.inl_best_fit(d)


def test_inl_centred_known_bow_about_the_mid_code():
    """Codes 100..140 given, centre 120, LSB 20 ps, span 282 ps: the span
    starts at the last code at or below delay(120) - 141 ps (code 112, 160
    ps below) and ends at the first code past 282 ps above it (code 127);
    a bow centred there reads 28/3 of its size as inl_best_fit does, a
    glitch outside the span is not seen."""
    lsb = 20e-12
    k = np.arange(100, 141)
    d = 300e-12 + lsb * (k - 100)
    span = (k >= 112) & (k <= 127)
    bow = 0.3e-12
    d = d + bow * ((k - 119.5) ** 2 - 56.25) * span
    d[k == 135] += 50e-12
    r = m.inl_centred(d, 100, 120)
    assert (r["first"], r["last"], r["n_codes"], r["centre"]) == (112, 127, 16, 120)
    ref = m.inl_best_fit(d[12:])
    assert r["inl_s"] == pytest.approx(ref["inl_s"], rel=1e-12, abs=0)
    assert r["inl_s"] > 10 * bow
    assert r["lsb_s"] == pytest.approx(lsb, rel=0.02, abs=0)
    # the same curve given from code 90 (ten codes more below): the same span
    d2 = np.concatenate([300e-12 + lsb * (np.arange(90, 100) - 100), d])
    r2 = m.inl_centred(d2, 90, 120)
    assert (r2["first"], r2["last"]) == (112, 127) and r2["inl_s"] == r["inl_s"]
    # a centre 4 codes higher moves the span by 4 codes
    assert m.inl_centred(300e-12 + lsb * np.arange(41), 100, 124)["first"] == 116


@pytest.mark.parametrize(
    "args",
    [
        (list(20e-12 * np.arange(41)), 100, 150),  # centre outside the codes
        (list(20e-12 * np.arange(41)), 100, 103),  # nothing 141 ps below code 103
        (list(20e-12 * np.arange(41)), 100, 135),  # the span runs past the last code
        (list(20e-12 * np.arange(41)), 100.5, 120),  # not an integer code
        ([0.0, np.nan, 1e-12, 2e-12], 0, 1),  # NaN
    ],
)
def test_inl_centred_refuses(args):
    with pytest.raises(ValueError):
        m.inl_centred(*args)


def test_inl_centred_sampled_matches_every_code_on_a_line_and_sees_a_bow():
    """A line measured every 4th code: the span's ends are measured codes
    (the last at or below delay(C0) - 141 ps, the first past 282 ps above
    it), the slope is the line's, the INL of a line 0; a parabolic bow over
    the span reads what a fit through the measured codes reads, a glitch on
    an unmeasured code is not seen."""
    lsb = 1.5e-12
    every = np.arange(256)
    d_all = 300e-12 + lsb * every
    codes = every[every % 4 == 0]
    r = m.inl_centred_sampled(codes, d_all[codes], 128)
    # 141 ps / 1.5 ps = 94 codes: code 34 is at delay(128) - 141 ps, the
    # last multiple of 4 at or below it is 32; 282 ps / 1.5 = 188 codes
    # above 32 is code 220 (not past), so 224
    assert (r["first"], r["last"], r["n_codes"], r["n_measured"]) == (32, 224, 193, 49)
    assert r["lsb_s"] == pytest.approx(lsb, rel=1e-9, abs=0)
    assert r["inl_s"] == pytest.approx(0.0, abs=1e-18)
    bow = 1e-12 * (1 - ((every - 128) / 96.0) ** 2)
    d = d_all + bow
    d[130] += 20e-12  # not measured
    r = m.inl_centred_sampled(codes, d[codes], 128)
    x = codes[(codes >= r["first"]) & (codes <= r["last"])].astype(float)
    y = d[x.astype(int)]
    ref = np.max(np.abs(y - np.polyval(np.polyfit(x, y, 1), x)))
    assert r["inl_s"] == pytest.approx(ref, rel=1e-9, abs=0)
    assert 0.4e-12 < r["inl_s"] < 0.8e-12  # part of a 1 ps bow about its line
    # every code given: the same span and INL as inl_centred
    full = m.inl_centred(d_all + bow, 0, 128)
    r = m.inl_centred_sampled(every, d_all + bow, 128)
    assert (r["first"], r["last"]) == (full["first"], full["last"])
    assert r["inl_s"] == pytest.approx(full["inl_s"], rel=1e-9, abs=0)


@pytest.mark.parametrize(
    "args",
    [
        ([0, 4, 8, 12, 16], [0.0, 6e-12, 12e-12, 18e-12], 8),  # lengths differ
        ([0, 8, 4, 12, 16], list(6e-12 * np.arange(5)), 8),  # codes not rising
        ([0, 4.5, 8, 12, 16], list(6e-12 * np.arange(5)), 8),  # not integers
        (list(range(0, 256, 4)), list(6e-12 * np.arange(64)), 130),  # centre not measured
        (list(range(100, 256, 4)), list(6e-12 * np.arange(39)), 128),  # nothing 141 ps below
        (list(range(0, 160, 4)), list(6e-12 * np.arange(40)), 128),  # span not reached above
        (list(range(0, 256, 4)), [np.nan] + list(6e-12 * np.arange(1, 64)), 128),  # NaN
    ],
)
def test_inl_centred_sampled_refuses(args):
    with pytest.raises(ValueError):
        m.inl_centred_sampled(*args)


# ---------------------------------------------------------------- bands
def test_band_overlap_known_and_both_orders():
    """Pairs of 20 % and 10 % overlap: the least (10 %) wins in either order."""
    mid = np.array([3.50e9, 3.55e9, 3.60e9])
    half = 30e6
    lo, hi = mid - half, mid + half  # overlap 10 MHz of a 50 MHz step = 20 %
    hi_a = hi.copy()
    hi_a[1] -= 5e6  # pair (1, 2) overlaps 5 MHz = 10 %
    assert m.band_overlap_pct(lo, hi_a, mid) == pytest.approx(10.0, rel=1e-9, abs=0)
    hi_b = hi.copy()
    hi_b[0] -= 5e6  # pair (0, 1) overlaps 5 MHz = 10 %
    assert m.band_overlap_pct(lo, hi_b, mid) == pytest.approx(10.0, rel=1e-9, abs=0)
    assert m.band_overlap_pct(lo, hi, mid) == pytest.approx(20.0, rel=1e-9, abs=0)


def test_band_overlap_gap_is_negative():
    mid = np.array([3.50e9, 3.55e9])
    lo, hi = mid - 20e6, mid + 20e6  # 10 MHz gap of a 50 MHz step
    assert m.band_overlap_pct(lo, hi, mid) == pytest.approx(-20.0, rel=1e-9, abs=0)


@pytest.mark.parametrize(
    "lo,hi,mid",
    [
        ([1.0, 2.0], [2.0, 3.0], [1.5]),  # lengths differ
        ([1.0], [2.0], [1.5]),  # one band
        ([1.0, 2.0], [2.0, 3.0], [2.5, 1.5]),  # fmid falling
        ([1.0, 2.0], [2.0, 3.0], [1.5, 1.5]),  # fmid repeated
        ([1.0, np.nan], [2.0, 3.0], [1.5, 2.5]),  # NaN
        ([1.0, 2.0], [0.5, 3.0], [1.5, 2.5]),  # fmax < fmin
        ([], [], []),
    ],
)
def test_band_overlap_refuses(lo, hi, mid):
    with pytest.raises(ValueError):
        m.band_overlap_pct(lo, hi, mid)


# ---------------------------------------------------------------- band choice
# The vco bench's tt run (tests/cases/vco_tuning_tt.csv), every band at
# 0.6 V, GHz: band 8 (3.5855) is nearest 3.5875 GHz, band 7 next.
FMID_TT = [3.3387, 3.3681, 3.3963, 3.4273, 3.4558, 3.4886, 3.5201, 3.5552,
           3.5855, 3.6227, 3.6585, 3.6985, 3.7347, 3.7775, 3.8184, 3.8641]


def test_nearest_band_known():
    f = np.array(FMID_TT) * 1e9
    assert m.nearest_band(f, FVCO) == 8
    # just past the midpoint between bands 8 and 9: band 9
    assert m.nearest_band(f, 0.5 * (f[8] + f[9]) + 1e3) == 9
    assert m.nearest_band(f, 0.5 * (f[8] + f[9]) - 1e3) == 8
    # the end bands themselves
    assert m.nearest_band(f, f[0]) == 0
    assert m.nearest_band(f, f[-1]) == 15


def test_bisect_band_known():
    """Bisection finds the band that the whole table's nearest_band finds,
    asking about log2(16) + 2 bands, on the tt table and on targets just
    either side of the midpoints between neighbours."""
    f = np.array(FMID_TT) * 1e9
    calls = []

    def freq_of(b):
        calls.append(b)
        return f[b]

    band, asked = m.bisect_band(freq_of, 16, FVCO)
    assert band == 8 and band == m.nearest_band(f, FVCO)
    assert len(calls) <= 6 and len(set(calls)) == len(calls)
    assert set(asked) == set(calls) and all(asked[b] == f[b] for b in asked)
    for k in range(15):
        mid = 0.5 * (f[k] + f[k + 1])
        assert m.bisect_band(lambda b: f[b], 16, mid - 1e3)[0] == k
        assert m.bisect_band(lambda b: f[b], 16, mid + 1e3)[0] == k + 1
    assert m.bisect_band(lambda b: f[b], 16, f[0])[0] == 0
    assert m.bisect_band(lambda b: f[b], 16, f[-1])[0] == 15


def test_bisect_band_refuses():
    f = np.array(FMID_TT) * 1e9
    with pytest.raises(ValueError):
        m.bisect_band(lambda b: f[b], 16, f[-1] + 1e6)  # above the top band
    with pytest.raises(ValueError):
        m.bisect_band(lambda b: f[b], 16, f[0] - 1e6)  # below the bottom band
    with pytest.raises(ValueError):
        m.bisect_band(lambda b: f[::-1][b], 16, FVCO)  # falling with the code
    with pytest.raises(ValueError):
        m.bisect_band(lambda b: float("nan") if b == 7 else f[b], 16, FVCO)
    with pytest.raises(ValueError):
        m.bisect_band(lambda b: f[b], 1, FVCO)
    bumped = f.copy()
    bumped[7] = f[0] - 1e6  # the first middle band asked falls below band 0
    with pytest.raises(ValueError):
        m.bisect_band(lambda b: bumped[b], 16, FVCO)


def test_nearest_band_both_orders():
    """A table falling with the code gives the mirrored index; the nearer of
    two unequal neighbours wins on either side of the target."""
    f = np.array(FMID_TT) * 1e9
    assert m.nearest_band(f[::-1], FVCO) == 15 - 8
    lo_near = [3.50e9, 3.58e9, 3.60e9]  # 7.5 MHz below, 12.5 above: band 1
    hi_near = [3.50e9, 3.57e9, 3.59e9]  # 17.5 below, 2.5 above: band 2
    assert m.nearest_band(lo_near, FVCO) == 1
    assert m.nearest_band(hi_near, FVCO) == 2
    assert m.nearest_band(lo_near[::-1], FVCO) == 1
    assert m.nearest_band(hi_near[::-1], FVCO) == 0


@pytest.mark.parametrize(
    "freqs,target",
    [
        ([3.5e9], 3.5e9),  # one band
        ([], 3.5e9),  # none
        ([3.5e9, 3.6e9, 3.55e9], 3.58e9),  # not monotonic
        ([3.5e9, 3.5e9, 3.6e9], 3.58e9),  # repeated
        ([3.5e9, np.nan, 3.6e9], 3.58e9),  # a failed run
        ([-3.6e9, 0.0, 3.6e9], 3.58e9),  # not positive
        ([3.5e9, 3.55e9, 3.57e9], FVCO),  # target above every band
        ([3.6e9, 3.65e9, 3.7e9], FVCO),  # target below every band
        ([[3.5e9, 3.6e9]], FVCO),  # 2-D
        ([3.5e9, 3.6e9], "garbled"),  # target not a number
    ],
)
def test_nearest_band_refuses(freqs, target):
    with pytest.raises(ValueError):
        m.nearest_band(freqs, target)


def test_secant_voltage_known_both_orders():
    # 160 MHz/V through 3.5855 GHz at 0.6 V: 3.5875 GHz at 0.6125 V
    v, k = m.secant_voltage(0.6, 3.5855e9, 0.7, 3.6015e9, FVCO)
    assert k == pytest.approx(160e6, rel=1e-9, abs=0)
    assert v == pytest.approx(0.6125, abs=1e-9)
    v2, k2 = m.secant_voltage(0.7, 3.6015e9, 0.6, 3.5855e9, FVCO)
    assert (v2, k2) == pytest.approx((v, k), rel=1e-12, abs=0)
    # outside the two points: the line extended (below 0.6 V here)
    v3, _ = m.secant_voltage(0.6, 3.5955e9, 0.7, 3.6115e9, FVCO)
    assert v3 == pytest.approx(0.55, abs=1e-9)


@pytest.mark.parametrize(
    "args",
    [
        (0.6, 3.59e9, 0.6, 3.60e9, FVCO),  # equal voltages
        (0.6, 3.60e9, 0.7, 3.59e9, FVCO),  # falling: negative gain
        (0.6, 3.60e9, 0.7, 3.60e9, FVCO),  # flat: zero gain
        (0.6, np.nan, 0.7, 3.60e9, FVCO),  # a failed run
        (0.6, 3.59e9, 0.7, 3.60e9, None),  # no target
    ],
)
def test_secant_voltage_refuses(args):
    with pytest.raises(ValueError):
        m.secant_voltage(*args)


# ---------------------------------------------------------------- kvco
def test_kvco_known():
    assert m.kvco(3.55e9, 3.64e9, 0.3, 0.9) == pytest.approx(150e6, rel=1e-12, abs=0)
    assert m.kvco(3.64e9, 3.55e9, 0.3, 0.9) == pytest.approx(-150e6, rel=1e-12, abs=0)


@pytest.mark.parametrize("args", [(1.0, 2.0, 0.9, 0.3), (1.0, 2.0, 0.5, 0.5), (np.nan, 2.0, 0.3, 0.9)])
def test_kvco_refuses(args):
    with pytest.raises(ValueError):
        m.kvco(*args)


# ---------------------------------------------------------------- power
def test_mean_power_ramp_nonuniform_window_off_samples():
    """i = a*t on random time points: mean over [t1, t2] is v*a*(t1+t2)/2 exactly."""
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate(([0.0, 10e-9], rng.uniform(0, 10e-9, 500))))
    a = 1e-3 / 10e-9  # 1 mA at 10 ns
    i = a * t
    p = m.mean_power(t, i, 1.2, 2.345e-9, 7.891e-9)
    assert p == pytest.approx(1.2 * a * (2.345e-9 + 7.891e-9) / 2, rel=1e-9, abs=0)
    # v as an array, a current drawn (positive) and one fed back (negative).
    v = np.full_like(t, 1.14)
    assert m.mean_power(t, np.full_like(t, 2e-3), v, 1e-9, 9e-9) == pytest.approx(2.28e-3, rel=1e-12, abs=0)
    assert m.mean_power(t, np.full_like(t, -2e-3), v, 1e-9, 9e-9) == pytest.approx(-2.28e-3, rel=1e-12, abs=0)


def test_mean_power_coarse_samples_hand_computed():
    """p = 2,0,4,4,0 W at t = 0..4 s, window [0.5, 3.5]: 7.75 J / 3 s."""
    t = np.arange(5.0)
    i = np.array([2.0, 0.0, 4.0, 4.0, 0.0])
    # 0.25 (0.5..1) + 2 (1..2) + 4 (2..3) + 1.5 (3..3.5) = 7.75 J
    assert m.mean_power(t, i, 1.0, 0.5, 3.5) == pytest.approx(7.75 / 3, rel=1e-12, abs=0)
    # Whole record at 2 V: 2 * (1 + 2 + 4 + 2) J / 4 s.
    assert m.mean_power(t, i, 2.0, 0.0, 4.0) == pytest.approx(2 * 9.0 / 4, rel=1e-12, abs=0)


def test_mean_power_sine_ripple_averages_out():
    f = FREF
    t = np.linspace(0, 20 / f, 20 * 400 + 1)
    i = 1e-3 + 0.5e-3 * np.sin(2 * math.pi * f * t)
    assert m.mean_power(t, i, 1.2, 2 / f, 12 / f) == pytest.approx(1.2e-3, rel=1e-6, abs=0)


@pytest.mark.parametrize(
    "t,i,v,a,b",
    [
        ([], [], 1.2, 0, 1),
        ([0.0, 1.0, 2.0], [1.0, 1.0], 1.2, 0, 1),  # length
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], [1.2, 1.2], 0, 1),  # v length
        ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 1.2, 0, 1),  # NaN
        ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 1.2, 0, 1),  # decreasing time
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.2, 1, 1),  # empty window
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.2, 0, 3),  # window past the record
        ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], np.nan, 0, 1),  # NaN supply
    ],
)
def test_mean_power_refuses(t, i, v, a, b):
    with pytest.raises(ValueError):
        m.mean_power(t, i, v, a, b)


# ---------------------------------------------------------------- settling
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_time_exponential_either_sign(sign):
    """10*exp(-t/tau) enters |e| <= 1 at tau*ln(10), from above or below."""
    tau = 100e-9
    t = np.linspace(0, 1e-6, 20001)
    e = sign * 10 * np.exp(-t / tau)
    assert m.settling_time(t, e, 1.0) == pytest.approx(tau * math.log(10), rel=1e-4, abs=0)


def test_settling_time_late_excursion_and_already_settled():
    t = np.arange(10.0)
    e = np.array([5.0, 2.0, 0.5, 0.2, 0.1, -3.0, 0.5, 0.1, 0.0, 0.0])
    # Last excursion is at t = 5 (-3); the line to 0.5 crosses -1 at 5 + 2/3.5.
    assert m.settling_time(t, e, 1.0) == pytest.approx(5 + 2 / 3.5, rel=1e-12, abs=0)
    assert m.settling_time(t, np.full(10, 0.5), 1.0) == 0.0


@pytest.mark.parametrize(
    "t,e,bound",
    [
        ([0.0, 1.0, 2.0], [3.0, 2.0, 2.0], 1.0),  # never settles
        ([], [], 1.0),
        ([0.0, 1.0], [0.0], 1.0),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 1.0),
        ([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], 1.0),
        ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.0),
    ],
)
def test_settling_time_refuses(t, e, bound):
    with pytest.raises(ValueError):
        m.settling_time(t, e, bound)


# ---- read_gain_log: the loop's LMS gain log -----------------------------------
def test_gain_log_known_values(tmp_path):
    log = tmp_path / "g.txt"
    # 122.5 codes = 8028160 in Q8.16; 61.25 codes = 4014080
    log.write_text("1000 8028160 0\n9000 4014080 1\n17000 8028160 1\n")
    t, gain, running = m.read_gain_log(log)
    assert t == pytest.approx([1e-9, 9e-9, 17e-9], rel=1e-6, abs=0)
    assert gain == pytest.approx([122.5, 61.25, 122.5], rel=1e-6, abs=0)
    assert list(running) == [False, True, True]


@pytest.mark.parametrize("text", [
    "",                          # empty
    "1000 8028160\n",            # two fields
    "1000 80x8160 1\n",          # not an integer
    "1000 8028160 2\n",          # a running flag that is not 0/1
    "9000 1 1\n1000 1 1\n",      # times fall
])
def test_gain_log_garbled_fails(tmp_path, text):
    log = tmp_path / "g.txt"
    log.write_text(text)
    with pytest.raises(ValueError):
        m.read_gain_log(log)


def test_gain_log_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        m.read_gain_log(tmp_path / "none.txt")


def test_gain_log_with_residues(tmp_path):
    log = tmp_path / "g.txt"
    # residue 0.5 = 524288, 0.75 = 786432 (units of 2^-20)
    log.write_text("1000 8028160 0 0\n9000 4014080 1 524288\n17000 8028160 1 786432\n")
    t, gain, running, res = m.read_gain_log(log, with_res=True)
    assert gain == pytest.approx([122.5, 61.25, 122.5], rel=1e-6, abs=0)
    assert res == pytest.approx([0.0, 0.5, 0.75], rel=1e-6, abs=0)
    # the three-value reader takes the four-field log too
    assert m.read_gain_log(log)[1] == pytest.approx([122.5, 61.25, 122.5], rel=1e-6, abs=0)


@pytest.mark.parametrize("text", [
    "1000 8028160 0\n",                       # no residue where it is asked for
    "1000 8028160 0 1048576\n",               # a residue of 1 (outside 0..2^20 - 1)
    "1000 8028160 0 -1\n",                    # a negative residue
    "1000 8028160 0 5\n9000 8028160 1\n",     # lines of unequal length
])
def test_gain_log_with_residues_garbled_fails(tmp_path, text):
    log = tmp_path / "g.txt"
    log.write_text(text)
    with pytest.raises(ValueError):
        m.read_gain_log(log, with_res=True)


# ---- edge_residues and loop_gain_opt: the loop's own DTC gain --------------------
def test_edge_residues_takes_the_first_tick_after_each_edge():
    ticks = np.array([10e-9, 18e-9, 26e-9, 34e-9])
    res = np.array([0.1, 0.2, 0.3, 0.4])
    # an edge at 16 ns is judged at the tick of 18 ns; one at 26.5 ns at 34 ns;
    # an edge exactly on a tick belongs to the next one
    r = m.edge_residues([10e-9, 16e-9, 26.5e-9], ticks, res)
    assert r == pytest.approx([0.2, 0.2, 0.4], rel=1e-6, abs=0)


@pytest.mark.parametrize("edges,ticks,res", [
    ([40e-9], [10e-9, 18e-9], [0.1, 0.2]),          # no tick after the edge
    ([12e-9], [10e-9, 18e-9], [0.1]),               # unequal tick arrays
    ([12e-9], [18e-9, 10e-9], [0.1, 0.2]),          # falling tick times
    ([14e-9, 12e-9], [10e-9, 18e-9, 26e-9], [0.1, 0.2, 0.3]),  # falling edge times
])
def test_edge_residues_refuses(edges, ticks, res):
    with pytest.raises(ValueError):
        m.edge_residues(edges, ticks, res)


def _loop_errors(k_used, lsb, n=200, offset=7e-12):
    """Edge errors c + code LSB - r Tvco of a DTC of `lsb` driven with the gain
    k_used at N = 28.7 (code = floor(r K), as rafin_accum)."""
    r = (np.arange(n) * 734003 % 2**20) / 2.0**20
    code = np.floor(r * k_used)
    return offset + code * lsb - r * TVCO, r


@pytest.mark.parametrize("k_used", [134.7, 110.2, 122.26])
def test_loop_gain_opt_known_answer_and_sign(k_used):
    lsb = 2.28e-12
    k_opt = TVCO / lsb  # 122.26
    e, r = _loop_errors(k_used, lsb)
    k, slope, r2 = m.loop_gain_opt(e, r, k_used, TVCO)
    # the floor's quantization leaves well under 0.2 % (a factor 2 in the
    # gain's error, or a swapped sign, is tens of %)
    assert k == pytest.approx(k_opt, rel=2e-3, abs=0)
    # the slope is K LSB - Tvco: positive (feedback late on large residues)
    # when the gain is too large. It is read against that only where it is
    # large (+28.4 ps at 134.7, -27.5 ps at 110.2): at 122.26 it is 0.007 ps,
    # and any tolerance there passes a doubled or a negated slope (the exact
    # line is test_loop_gain_opt_slope_known_answer). The floor's sawtooth
    # moves the fit 1.1 % (134.7) and 1.7 % (110.2) off K LSB - Tvco.
    expected = k_used * lsb - TVCO
    if abs(expected) > 10e-12:
        assert slope == pytest.approx(expected, rel=0.03, abs=0)
    if k_used > k_opt * 1.01:
        assert slope > 0 and r2 > 0.99
    elif k_used < k_opt * 0.99:
        assert slope < 0 and r2 > 0.99


@pytest.mark.parametrize("s_true", [40e-12, -40e-12])
def test_loop_gain_opt_slope_known_answer(s_true):
    """Edge errors on an exact line c + s r (no code quantization), s = +-40
    ps a unit of residue: the slope is s and the gain K Tvco / (Tvco + s)
    (104.94 and 140.10 codes from K = 120), to 1e-9.

    Tried on a copy of rafin/measure.py in a temporary folder with
    loop_gain_opt patched four ways, each failing this test at both signs
    (2026-12-22): the slope doubled (returned and used in the gain), its
    sign swapped (-s returned, K Tvco / (Tvco - s)), the errors' edges
    swapped (reference minus feedback: e negated before the fit), and the
    fit's arguments swapped (errors as x, residues as y). The former check
    (slope within 1 ps of K LSB - Tvco, also at K = 122.26, where the
    slope is 0.007 ps and the fit reads 0.34 ps) let the doubled and the
    swapped-sign slopes through at 122.26; the swapped-sign and swapped-edge
    copies passed that case whole."""
    r = (np.arange(200) * 734003 % 2**20) / 2.0**20
    e = 7e-12 + s_true * r
    k, slope, r2 = m.loop_gain_opt(e, r, 120.0, TVCO)
    assert slope == pytest.approx(s_true, rel=1e-9, abs=0)
    assert k == pytest.approx(120.0 * TVCO / (TVCO + s_true), rel=1e-9, abs=0)
    assert r2 == pytest.approx(1.0, rel=0, abs=1e-9)


def test_loop_gain_opt_uses_the_mean_of_a_gain_per_edge():
    lsb = 3.36e-12
    e, r = _loop_errors(90.0, lsb)
    k, _, _ = m.loop_gain_opt(e, r, np.full(r.size, 90.0), TVCO)
    assert k == pytest.approx(TVCO / lsb, rel=2e-3, abs=0)


@pytest.mark.parametrize("case", ["short", "unequal", "nan", "narrow", "gain_len", "slope", "neg_gain"])
def test_loop_gain_opt_refuses(case):
    e, r = _loop_errors(130.0, 2.28e-12)
    g = 130.0
    if case == "short":
        e, r = e[:5], r[:5]
    elif case == "unequal":
        r = r[:-1]
    elif case == "nan":
        e = e.copy()
        e[3] = np.nan
    elif case == "narrow":
        r = 0.4 + 0.1 * r  # residues spanning 0.1 only
    elif case == "gain_len":
        g = np.full(7, 130.0)
    elif case == "slope":
        e = -2 * TVCO * r  # slope -2 Tvco: no positive LSB
    elif case == "neg_gain":
        g = -130.0
    with pytest.raises(ValueError):
        m.loop_gain_opt(e, r, g, TVCO)


def test_circular_spread_known_answer_and_wrap():
    T = 278.7e-12
    base = 1e-9 + np.arange(6) * 29 * T
    # phases 10 ps and 10 ps + 0.3 ps, and the same set across the wrap
    t = base + np.array([10, 10.3, 10, 10.1, 10, 10.2]) * 1e-12
    s, ph = m.circular_spread(t, T)
    assert s == pytest.approx(0.3e-12, abs=1e-16)
    assert np.max(ph) - np.min(ph) == pytest.approx(s, abs=1e-16)
    w = base + np.array([-0.1, 0.2, 0.0, 0.1, -0.1, 0.0]) * 1e-12 - 1e-9  # straddles 0
    s2, _ = m.circular_spread(w, T)
    assert s2 == pytest.approx(0.3e-12, abs=1e-16)
    # a factor 2 is seen
    s3, _ = m.circular_spread(base + np.array([0, 0.6, 0, 0, 0, 0]) * 1e-12, T)
    assert s3 == pytest.approx(0.6e-12, abs=1e-16)


@pytest.mark.parametrize("case", ["short", "nan", "period"])
def test_circular_spread_refuses(case):
    t, T = np.array([1e-9, 2e-9, 3e-9]), 1e-10
    if case == "short":
        t = t[:1]
    elif case == "nan":
        t[1] = np.nan
    else:
        T = 0.0
    with pytest.raises(ValueError):
        m.circular_spread(t, T)


def test_latency_after_picks_the_latest_clock_edge():
    clk = np.arange(10) * 100e-12
    lat = m.latency_after([150e-12, 420e-12, 899e-12], clk)
    assert np.allclose(lat, [50e-12, 20e-12, 99e-12], atol=1e-18)
    with pytest.raises(ValueError):
        m.latency_after([-1e-12], clk)
    with pytest.raises(ValueError):
        m.latency_after([], clk)

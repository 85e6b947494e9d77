"""Tests of rafin.sign (the saff bench's measurements): known answers, both
signs, and refusal of missing or garbled input. Every waveform is made here
with its answer known."""

import math

import numpy as np
import pytest

from rafin import sign

VDD = 1.2


def outputs(t, t_switch, to_q):
    """q and qb that swap at t_switch: q rises (to_q = 1) or falls."""
    q = np.where(t < t_switch, 0.0, VDD) if to_q else np.where(t < t_switch, VDD, 0.0)
    return q, VDD - q


# ---------------------------------------------------------------- decision
def test_decision_reads_both_states():
    t = np.linspace(0, 17e-9, 1701)
    q, qb = outputs(t, 9.3e-9, 1)
    assert sign.decision(t, q, qb, VDD, 10.5e-9, 16.9e-9) == 1
    assert sign.decision(t, q, qb, VDD, 1.5e-9, 8.9e-9) == 0
    q, qb = outputs(t, 9.3e-9, 0)
    assert sign.decision(t, q, qb, VDD, 10.5e-9, 16.9e-9) == 0
    assert sign.decision(t, q, qb, VDD, 1.5e-9, 8.9e-9) == 1


def test_decision_refuses_a_stall_and_a_late_switch():
    t = np.linspace(0, 17e-9, 1701)
    q = np.full_like(t, 0.55)  # stalled half-way
    with pytest.raises(ValueError):
        sign.decision(t, q, VDD - q, VDD, 10.5e-9, 16.9e-9)
    q, qb = outputs(t, 12e-9, 1)  # decides after the window opens
    with pytest.raises(ValueError):
        sign.decision(t, q, qb, VDD, 10.5e-9, 16.9e-9)
    q, qb = outputs(t, 9.3e-9, 1)  # q right but qb stuck high
    with pytest.raises(ValueError):
        sign.decision(t, q, np.full_like(t, VDD), VDD, 10.5e-9, 16.9e-9)


def test_decision_refuses_garbled_input():
    t = np.linspace(0, 17e-9, 1701)
    q, qb = outputs(t, 9.3e-9, 1)
    bad = q.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError):
        sign.decision(t, bad, qb, VDD, 10.5e-9, 16.9e-9)
    with pytest.raises(ValueError):
        sign.decision(t[:-1], q, qb, VDD, 10.5e-9, 16.9e-9)
    with pytest.raises(ValueError):
        sign.decision(t, q, qb, VDD, 20e-9, 21e-9)  # empty window
    with pytest.raises(ValueError):
        sign.decision([], [], [], VDD, 0, 1)


# ------------------------------------------------------------ late_decision
def test_late_decision_reads_on_time_late_and_refuses_a_stall():
    """q settling 0.5 ns after the edge: on time; 1.62 ns (the window opens
    at 1.5 ns): late, with its value, both ways; never settled: refused."""
    t = np.linspace(0, 17e-9, 17001)   # 1 ps samples
    edge, end = 9.02e-9, 16.9e-9
    for to_q in (1, 0):
        q, qb = outputs(t, edge + 0.5e-9, to_q)
        assert sign.late_decision(t, q, qb, VDD, edge + 1.5e-9, end, end - 1e-9) == (to_q, False)
        q, qb = outputs(t, edge + 1.62e-9, to_q)
        assert sign.late_decision(t, q, qb, VDD, edge + 1.5e-9, end, end - 1e-9) == (to_q, True)
        with pytest.raises(ValueError):
            sign.decision(t, q, qb, VDD, edge + 1.5e-9, end)
    q = np.full_like(t, 0.55)
    with pytest.raises(ValueError):
        sign.late_decision(t, q, VDD - q, VDD, edge + 1.5e-9, end, end - 1e-9)
    q, qb = outputs(t, 16.5e-9, 1)   # settles inside the later window: refused
    with pytest.raises(ValueError):
        sign.late_decision(t, q, qb, VDD, edge + 1.5e-9, end, end - 1e-9)


def test_late_decision_refuses_garbled_input():
    t = np.linspace(0, 17e-9, 1701)
    q, qb = outputs(t, 10.7e-9, 1)
    for late_from in (10e-9, 17e-9, float("nan"), None):   # outside the window, not a number
        with pytest.raises(ValueError):
            sign.late_decision(t, q, qb, VDD, 10.52e-9, 16.9e-9, late_from)
    bad = q.copy()
    bad[1600] = np.nan
    with pytest.raises(ValueError):
        sign.late_decision(t, bad, qb, VDD, 10.52e-9, 16.9e-9, 15.9e-9)


# ------------------------------------------------------------ decision_time
def test_decision_time_interpolates_both_directions():
    t = np.linspace(0, 1e-9, 101)  # 10 ps samples
    ramp_up = np.clip((t - 0.3e-9) / 0.1e-9, 0, 1) * VDD
    assert sign.decision_time(t, ramp_up, VDD / 2, 0.0) == pytest.approx(0.35e-9, abs=1e-15)
    ramp_dn = VDD - ramp_up
    assert sign.decision_time(t, ramp_dn, VDD / 2, 0.0) == pytest.approx(0.35e-9, abs=1e-15)
    with pytest.raises(ValueError):
        sign.decision_time(t, ramp_up, VDD / 2, 0.5e-9)  # no crossing after


# ------------------------------------------------------------- bisect_flip
@pytest.mark.parametrize("flip", [-3.37, -0.42, 0.0001, 0.61, 4.9])
def test_bisect_flip_finds_known_flip_on_both_sides(flip):
    calls = []

    def read(x):
        calls.append(x)
        return 1 if x < flip else 0

    a, b = sign.bisect_flip(read, -5.0, 5.0, 12)
    assert a < flip <= b
    assert b - a == pytest.approx(10.0 / 2 ** 12)
    assert len(calls) == 14  # the two ends and one call per bisection


def test_bisect_flip_refuses_a_bracket_that_reads_the_same_or_swapped():
    with pytest.raises(ValueError):
        sign.bisect_flip(lambda x: 1, -5.0, 5.0, 4)
    with pytest.raises(ValueError):  # a sign detector of the wrong polarity
        sign.bisect_flip(lambda x: 1 if x > 0 else 0, -5.0, 5.0, 4)
    with pytest.raises(ValueError):
        sign.bisect_flip(lambda x: 1 if x < 0 else 0, 5.0, -5.0, 4)
    with pytest.raises(ValueError):
        sign.bisect_flip(lambda x: 1 if x < 0 else 0, -5.0, 5.0, 0)


def test_bisect_flip_refuses_a_garbled_reader():
    with pytest.raises(ValueError):
        sign.bisect_flip(lambda x: None, -5.0, 5.0, 4)
    with pytest.raises(ValueError):
        sign.bisect_flip(lambda x: 0.5, -5.0, 5.0, 4)
    with pytest.raises(ValueError):
        sign.bisect_flip(lambda x: 1 if x < 0 else 0, float("nan"), 5.0, 4)


# -------------------------------------------------------------- resolution
def test_resolution_both_signs_and_both_orders():
    assert sign.resolution(-0.05, 0.10) == pytest.approx(0.10)   # straddles 0
    assert sign.resolution(-0.30, 0.02) == pytest.approx(0.30)
    assert sign.resolution(0.49, 0.52) == pytest.approx(0.52)    # late flip
    assert sign.resolution(-0.81, -0.78) == pytest.approx(0.81)  # early flip
    with pytest.raises(ValueError):
        sign.resolution(0.5, 0.4)
    with pytest.raises(ValueError):
        sign.resolution(float("inf"), 1.0)


# --------------------------------------------------------------- line_zero
def test_line_zero_known_answer_both_signs_of_slope():
    x = np.array([-4.0, 0.0, 4.0])
    z, s = sign.line_zero(x, 0.229 * (x - 0.37))
    assert z == pytest.approx(0.37, abs=1e-12) and s == pytest.approx(0.229)
    z, s = sign.line_zero(x, -0.229 * (x + 1.2))
    assert z == pytest.approx(-1.2, abs=1e-12) and s == pytest.approx(-0.229)
    # unordered points give the same answer
    z2, _ = sign.line_zero(x[::-1], (-0.229 * (x + 1.2))[::-1])
    assert z2 == pytest.approx(z)


def test_line_zero_refuses_extrapolation_and_garbled_input():
    with pytest.raises(ValueError):  # no sign change: would extrapolate
        sign.line_zero([-4.0, 0.0, 4.0], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        sign.line_zero([1.0, 1.0], [-1.0, 1.0])
    with pytest.raises(ValueError):
        sign.line_zero([1.0, 2.0, 3.0], [-1.0, math.nan, 1.0])
    with pytest.raises(ValueError):
        sign.line_zero([1.0, 2.0], [-1.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        sign.line_zero([], [])


# ----------------------------------------------------------------- at_rest
def rest(**changes):
    state = {"up": 0.0, "upb": VDD, "dn": 1e-6, "dnb": VDD, "q": 0.0, "qb": VDD, "xs.la": 0.0}
    state.update(changes)
    return state


def test_at_rest_reads_both_flop_states():
    assert sign.at_rest(rest(), VDD) == 0
    assert sign.at_rest(rest(q=VDD, qb=0.0), VDD) == 1


def test_at_rest_refuses_a_half_way_latch_and_a_pfd_in_reset():
    with pytest.raises(ValueError, match="q = 0.6"):   # the latch half-way
        sign.at_rest(rest(q=0.6, qb=0.6), VDD)
    with pytest.raises(ValueError):                    # q and qb both high
        sign.at_rest(rest(q=VDD, qb=VDD), VDD)
    with pytest.raises(ValueError, match="dn"):        # the PFD caught half-way
        sign.at_rest(rest(dn=0.7, dnb=0.0), VDD)
    with pytest.raises(ValueError, match="upb"):
        sign.at_rest(rest(upb=0.5), VDD)


def test_at_rest_refuses_missing_or_garbled_input():
    state = rest()
    del state["dnb"]
    with pytest.raises(ValueError):
        sign.at_rest(state, VDD)
    with pytest.raises(ValueError):
        sign.at_rest(rest(up=math.nan), VDD)
    with pytest.raises(ValueError):
        sign.at_rest(rest(), 0.0)


# ---------------------------------------------------------------- trim_fit
def test_trim_fit_known_answer():
    """A flop whose zero moves 0.52 ps earlier a code, -0.9 ps at code 32:
    step 0.52, up 32 x 0.52 = 16.64, down 31 x 0.52 = 16.12; a bend (0.5 ps a
    code below 32, 0.55 above) shows in step_lo and step_hi."""
    flips = {c: -0.9 - 0.52 * (c - 32) for c in (0, 32, 63)}
    fit = sign.trim_fit(flips)
    assert fit["step"] == pytest.approx(0.52, abs=1e-9)
    assert fit["up"] == pytest.approx(16.64, abs=1e-9)
    assert fit["down"] == pytest.approx(16.12, abs=1e-9)
    assert fit["step_lo"] == pytest.approx(0.52, abs=1e-9)
    assert fit["step_hi"] == pytest.approx(0.52, abs=1e-9)
    bent = {0: 16.0, 32: 0.0, 63: -31 * 0.55}
    fit = sign.trim_fit(bent)
    assert fit["step_lo"] == pytest.approx(0.5, abs=1e-9)
    assert fit["step_hi"] == pytest.approx(0.55, abs=1e-9)
    # a factor of 2 in the step shows
    double = sign.trim_fit({c: -1.04 * (c - 32) for c in (0, 32, 63)})
    assert double["step"] == pytest.approx(1.04, abs=1e-9)


def test_trim_fit_refuses_a_swapped_sign_and_a_dead_trim():
    """A trim whose higher codes move the zero later (the polarity that the
    logic's rule would run away with), or that does not move it, fails."""
    with pytest.raises(ValueError, match="does not fall"):
        sign.trim_fit({c: 0.52 * (c - 32) for c in (0, 32, 63)})
    with pytest.raises(ValueError, match="does not fall"):
        sign.trim_fit({0: 1.0, 32: 1.0, 63: 1.0})
    with pytest.raises(ValueError, match="does not fall"):
        sign.trim_fit({0: 16.0, 32: 0.0, 63: 0.5})   # the upper half reversed


def test_trim_fit_refuses_garbled_input():
    good = {0: 16.0, 32: 0.0, 63: -16.0}
    sign.trim_fit(good)
    for bad in ({0: 16.0, 32: 0.0},                      # two codes
                {0: 16.0, 10: 11.0, 20: 6.0},            # no code 32
                {32: 0.0, 40: -4.0, 63: -16.0},          # nothing below 32
                {0: 16.0, 32: float("nan"), 63: -16.0},  # not finite
                {0: 16.0, 32: None, 63: -16.0},          # missing
                {0.5: 16.0, 32: 0.0, 63: -16.0},         # a code that is not an integer
                [(0, 16.0), (32, 0.0), (63, -16.0)]):    # not a dict
        with pytest.raises(ValueError):
            sign.trim_fit(bad)


def carry_flips(step=0.5, c15=0.8, c47=-0.1):
    """Flip points at the saff bench's seven codes (0, 15, 16, 32, 47, 48,
    63) of a trim of `step` a code whose carries 15 to 16 and 47 to 48 step
    by c15 and c47 (flip at c minus flip at c + 1); flip 0 at code 32."""
    f = {32: 0.0}
    f[16] = 16 * step
    f[15] = f[16] + c15
    f[0] = f[15] + 15 * step
    f[47] = -15 * step
    f[48] = f[47] - c47
    f[63] = f[48] - 15 * step
    return f


def test_trim_fit_steps_across_the_carries():
    """Known answer: each carry's step is flip(c) - flip(c + 1), with its
    sign (a back-step at 47 to 48 reads negative and does not fail); the
    fit's step runs over all seven codes."""
    flips = carry_flips()
    fit = sign.trim_fit(flips)
    assert set(fit["carries"]) == {15, 47}
    assert fit["carries"][15] == pytest.approx(0.8, abs=1e-9)
    assert fit["carries"][47] == pytest.approx(-0.1, abs=1e-9)
    assert fit["up"] == pytest.approx(31 * 0.5 + 0.8, abs=1e-9)
    assert fit["down"] == pytest.approx(30 * 0.5 - 0.1, abs=1e-9)
    x = np.array(sorted(flips), dtype=float)
    want = -np.polyfit(x, [flips[c] for c in sorted(flips)], 1)[0]
    assert fit["step"] == pytest.approx(want, abs=1e-12)
    assert 0.45 < fit["step"] < 0.55
    # a factor of 2 in a carry's step shows, and the carries are told apart
    double = sign.trim_fit(carry_flips(c15=1.6, c47=0.2))
    assert double["carries"][15] == pytest.approx(1.6, abs=1e-9)
    assert double["carries"][47] == pytest.approx(0.2, abs=1e-9)
    # no adjacent codes: no carries
    assert sign.trim_fit({0: 16.0, 32: 0.0, 63: -16.0})["carries"] == {}


def test_trim_fit_carries_in_both_orders_and_swapped():
    """The codes' order in the dict does not matter; flip points swapped
    across a carry give its step the other sign."""
    flips = carry_flips(c15=0.7, c47=0.3)
    backwards = dict(reversed(list(flips.items())))
    a, b = sign.trim_fit(flips), sign.trim_fit(backwards)
    assert a["carries"] == pytest.approx(b["carries"], abs=1e-12)
    assert a["step"] == pytest.approx(b["step"], abs=1e-12)
    swapped = {**flips, 15: flips[16], 16: flips[15], 47: flips[48], 48: flips[47]}
    fit = sign.trim_fit(swapped)
    assert fit["carries"][15] == pytest.approx(-0.7, abs=1e-9)
    assert fit["carries"][47] == pytest.approx(-0.3, abs=1e-9)


def test_trim_fit_carries_refuse_garbled_input():
    flips = carry_flips()
    for code, bad in ((15, float("nan")), (48, None), (16, "x"), (47, float("inf"))):
        with pytest.raises(ValueError):
            sign.trim_fit({**flips, code: bad})
    with pytest.raises(ValueError):
        sign.trim_fit({**flips, 15.5: flips[15]})        # a code that is not an integer
    with pytest.raises(ValueError, match="does not fall"):
        sign.trim_fit({**flips, 16: flips[0] + 1.0})     # 16 above 0: wrong way over 16 codes


# ---------------------------------------------------------------- trim_nets
def test_trim_nets_known_codes():
    """The decode of rafin_trim: code 32 every net high; 0 every ya group
    and sax low (32 units on ya); 63 every yb group low (31 on yb); 45 =
    32 + 13: sb0, sb2, sb3 low (13 on yb); 19 = 32 - 13: sa2, sa3 and sax
    low (4 + 8 + 1 = 13 on ya)."""
    assert sign.trim_nets(32) == {n: 1 for n in sign.TRIM_NETS}
    assert sign.trim_units(sign.trim_nets(0)) == (32, 0)
    assert sign.trim_units(sign.trim_nets(63)) == (0, 31)
    n45 = sign.trim_nets(45)
    assert [n for n in sign.TRIM_NETS if n45[n] == 0] == ["sb0", "sb2", "sb3"]
    n19 = sign.trim_nets(19)
    assert [n for n in sign.TRIM_NETS if n19[n] == 0] == ["sa2", "sa3", "sax"]
    assert list(sign.trim_nets(7)) == list(sign.TRIM_NETS)


def test_trim_nets_units_every_code_and_a_swapped_side_fails():
    """Every code: 32 - code units on ya below 32, code - 32 on yb above,
    never both sides; the same nets read with the sides swapped are wrong
    at every code but 32."""
    for code in range(64):
        levels = sign.trim_nets(code)
        want = (32 - code, 0) if code < 32 else (0, code - 32)
        assert sign.trim_units(levels) == want, code
        swapped = {**{f"sa{k}": levels[f"sb{k}"] for k in range(5)}, "sax": 1,
                   **{f"sb{k}": levels[f"sa{k}"] for k in range(5)}}
        assert (sign.trim_units(swapped) == want) == (code == 32), code


def test_trim_nets_refuses_bad_input():
    for bad in (-1, 64, 3.0, True, None, "32"):
        with pytest.raises(ValueError):
            sign.trim_nets(bad)
    levels = sign.trim_nets(32)
    del levels["sax"]
    with pytest.raises(ValueError):
        sign.trim_units(levels)
    with pytest.raises(ValueError):
        sign.trim_units({**sign.trim_nets(32), "sb4": 0.5})

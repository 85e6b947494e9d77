"""What the saff bench measures of the sign detector (rafin_saff) and of the
PFD's zero: a flop's decision read from its outputs, the search of its flip
point by bisection, the resolution that a flip bracket gives, and the zero
of a charge-versus-offset line.

Offsets are feedback edge minus reference edge (s or ps, the caller's unit,
the same throughout): negative when the feedback leads, where the flop must
read q = 1. Every function refuses (ValueError) what it cannot judge: a
missing or non-finite value, an output that is not at a rail, a bracket
that does not hold both answers.
"""

from __future__ import annotations

import math

import numpy as np

__all__ = ["decision", "late_decision", "decision_time", "bisect_flip", "resolution", "line_zero", "at_rest", "trim_fit",
           "TRIM_NETS", "trim_nets", "trim_units"]


def _finite(name, x):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"{name}: not finite: {x}")
    return x


def _series(name, x):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise ValueError(f"{name}: expected a vector of at least 2 values")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name}: holds a value that is not finite")
    return x


def decision(t, q, qb, vdd, t_from, t_to, margin=0.1):
    """The flop's decision held over [t_from, t_to] (s): 1 when q is high and
    qb low at every sample of that window, 0 when q is low and qb high.

    "High" is above (1 - margin) * vdd, "low" below margin * vdd. Refuses
    (ValueError) an output that leaves its rail inside the window (a stall,
    a late decision or a decision that does not hold), q and qb alike, a
    window with no sample, and garbled input.
    """
    t = _series("t", t)
    q = _series("q", q)
    qb = _series("qb", qb)
    if not (t.size == q.size == qb.size):
        raise ValueError("t, q and qb differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t does not rise")
    vdd = _finite("vdd", vdd)
    t_from, t_to = _finite("t_from", t_from), _finite("t_to", t_to)
    if vdd <= 0 or not 0 < margin < 0.5 or t_to <= t_from:
        raise ValueError("vdd, margin or window out of range")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples in [{t_from:g}, {t_to:g}]")
    qi, qbi = q[inside], qb[inside]
    hi, lo = (1 - margin) * vdd, margin * vdd
    if np.all(qi > hi) and np.all(qbi < lo):
        return 1
    if np.all(qi < lo) and np.all(qbi > hi):
        return 0
    raise ValueError(
        f"no held decision in [{t_from:g}, {t_to:g}]: q {qi.min():.3f}..{qi.max():.3f} V, "
        f"qb {qbi.min():.3f}..{qbi.max():.3f} V")


def late_decision(t, q, qb, vdd, t_from, t_to, late_from, margin=0.1):
    """The decision held over [t_from, t_to] (decision), else, when that
    refuses, the one held over [late_from, t_to], a late one (t_from <
    late_from < t_to). Returns (decision, late): late is True when only the
    later window holds. Refuses (ValueError) what the later window cannot
    read either (a stall to the end), a late_from outside the window, and
    garbled input."""
    late_from = _finite("late_from", late_from)
    if not _finite("t_from", t_from) < late_from < _finite("t_to", t_to):
        raise ValueError(f"late_from {late_from:g} is not inside ({t_from:g}, {t_to:g})")
    try:
        return decision(t, q, qb, vdd, t_from, t_to, margin), False
    except ValueError:
        return decision(t, q, qb, vdd, late_from, t_to, margin), True


def decision_time(t, v, level, t_from):
    """The first time after t_from (s) at which v crosses `level` in either
    direction, linearly interpolated; refuses a waveform that does not
    cross after t_from."""
    t = _series("t", t)
    v = _series("v", v)
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t does not rise")
    level, t_from = _finite("level", level), _finite("t_from", t_from)
    s = v - level
    idx = np.nonzero((t[:-1] >= t_from) & (s[:-1] * s[1:] < 0))[0]
    if idx.size == 0:
        raise ValueError(f"no crossing of {level:g} after {t_from:g}")
    i = idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def bisect_flip(read, lo, hi, count):
    """The flip point of a decision that reads 1 at offset `lo` and 0 at
    `hi` (lo < hi; feedback leading reads 1): `count` bisections, each one
    call of read(offset) -> 0 or 1. Returns (a, b), the final bracket, with
    read(a) = 1 and read(b) = 0. Refuses a bracket whose ends do not read
    1 and 0, a count below 1, and a reader that returns anything but 0 or 1.
    """
    lo, hi = _finite("lo", lo), _finite("hi", hi)
    if not lo < hi:
        raise ValueError(f"bracket [{lo}, {hi}] is empty")
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")

    def checked(x):
        r = read(x)
        if r not in (0, 1):
            raise ValueError(f"read({x}) returned {r!r}, not 0 or 1")
        return r

    if checked(lo) != 1 or checked(hi) != 0:
        raise ValueError(f"bracket [{lo}, {hi}] does not read 1 then 0")
    for _ in range(count):
        mid = 0.5 * (lo + hi)
        if checked(mid) == 1:
            lo = mid
        else:
            hi = mid
    return lo, hi


def resolution(a, b):
    """The smallest |offset| at which a flop whose flip bracket is (a, b)
    (reads 1 at a, 0 at b, a < b, monotonic outside) is right both ways:
    leading by X must read 1 (X >= -a when the flip is early) and lagging by
    X must read 0 (X >= b when the flip is late), so max(|a|, |b|) when the
    bracket holds 0, else the end farther from 0."""
    a, b = _finite("a", a), _finite("b", b)
    if not a < b:
        raise ValueError(f"bracket ({a}, {b}) is empty")
    return max(abs(a), abs(b))


def line_zero(x, y):
    """Where the least-squares line through (x, y) crosses y = 0, in x's unit.

    Needs at least two distinct x, values of y on both sides of 0 (the zero
    is interpolated, never extrapolated), and a fit whose slope is not zero.
    Returns (zero, slope)."""
    x = _series("x", x)
    y = _series("y", y)
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    if np.unique(x).size < 2:
        raise ValueError("x needs two distinct values")
    if not (np.any(y < 0) and np.any(y > 0)):
        raise ValueError("y does not change sign: the zero would be extrapolated")
    slope, icpt = np.polyfit(x, y, 1)
    if slope == 0:
        raise ValueError("flat line: no zero")
    zero = -icpt / slope
    if not x.min() <= zero <= x.max():
        raise ValueError(f"zero {zero:g} lies outside the points' span")
    return zero, slope


def at_rest(state, vdd, margin=0.1):
    """Whether an operating point (node: volts) of the saff bench's pfd
    decks is a rest state: the PFD reset (up and dn below margin * vdd, upb
    and dnb above (1 - margin) * vdd) and the flop holding a decision (q and
    qb at opposite rails, either way). Returns the flop's state (1: q high);
    refuses (ValueError) a missing or non-finite node and any of these six
    nodes off its rail, naming them (a half-way latch or a PFD caught in
    its reset loop)."""
    vdd = _finite("vdd", vdd)
    if vdd <= 0 or not 0 < margin < 0.5:
        raise ValueError("vdd or margin out of range")
    v = {}
    for node in ("up", "upb", "dn", "dnb", "q", "qb"):
        if node not in state:
            raise ValueError(f"no node {node} in the operating point")
        v[node] = _finite(node, state[node])
    lo, hi = margin * vdd, (1 - margin) * vdd
    off = [n for n in ("up", "dn") if not v[n] < lo] + [n for n in ("upb", "dnb") if not v[n] > hi]
    if v["q"] > hi and v["qb"] < lo:
        flop = 1
    elif v["q"] < lo and v["qb"] > hi:
        flop = 0
    else:
        flop = None
        off += ["q", "qb"]
    if off:
        raise ValueError("not at rest: " + ", ".join(f"{n} = {v[n]:.3f} V" for n in off))
    return flop


def trim_fit(flips, mid=32):
    """The flop's offset trim from its flip point at several codes.

    `flips` maps trim code (an integer) to the flip point at that code (any
    time unit, the same throughout). A higher code delays the feedback's
    side, so the flip point must fall as the code rises (the feedback must
    lead by more to win): the step is the least-squares slope of the flip
    point against the code over every code given, negated, positive for a
    trim of the right polarity. Returns a dict: step (a code), up (flip at
    the lowest code minus flip at `mid`: how far the trim moves the zero
    later), down (flip at `mid` minus flip at the highest code: how far
    earlier), step_lo and step_hi (up and down over their codes: the step
    below and above `mid`), and carries: for each code c given together
    with c + 1, the step across c to c + 1 (flip at c minus flip at c + 1,
    positive when the zero moves earlier as the code rises; zero or
    negative at a carry that does not move the zero or moves it back).

    Refuses (ValueError) fewer than three codes, no code below or above
    `mid` or no `mid`, a code that is not an integer, a flip that is not
    finite, and flip points that do not fall strictly between any two codes
    two or more apart (a trim of the wrong polarity, or one that does not
    move); a step between adjacent codes is measured, not judged."""
    if not isinstance(flips, dict) or len(flips) < 3:
        raise ValueError("need the flip point at three codes or more")
    for code in flips:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise ValueError(f"code {code!r} is not an integer")
    codes = sorted(int(c) for c in flips)
    if mid not in codes or codes[0] >= mid or codes[-1] <= mid:
        raise ValueError(f"need code {mid} and codes on both sides of it, got {codes}")
    y = np.array([_finite(f"flip at code {c}", flips[c]) for c in codes])
    n = len(codes)
    if any(y[j] >= y[i] for i in range(n) for j in range(i + 1, n) if codes[j] - codes[i] >= 2):
        raise ValueError("the flip point does not fall as the code rises: "
                         + ", ".join(f"{c}: {v:g}" for c, v in zip(codes, y)))
    slope = np.polyfit(np.array(codes, dtype=float), y, 1)[0]
    if not slope < 0:
        raise ValueError(f"the fitted flip point does not fall as the code rises (slope {slope:g})")
    at = dict(zip(codes, (float(v) for v in y)))
    up = at[codes[0]] - at[mid]
    down = at[mid] - at[codes[-1]]
    carries = {c: at[c] - at[c + 1] for c in codes if c + 1 in at}
    return {"step": -float(slope), "up": up, "down": down,
            "step_lo": up / (mid - codes[0]), "step_hi": down / (codes[-1] - mid), "carries": carries}


# The flop's trim nets in rafin_saff's port order: sa_k loads ya (the
# reference's side) with 2^k units when low, sax ya's extra unit, sb_k loads
# yb (the feedback's side) with 2^k units when low.
TRIM_NETS = ("sa0", "sa1", "sa2", "sa3", "sa4", "sax", "sb0", "sb1", "sb2", "sb3", "sb4")


def trim_nets(code):
    """The logic levels (1 high, 0 low) of the flop's 11 trim nets at trim
    `code` (0..63, offset binary), the decode of rafin_trim (rtl): sb_k =
    NOT(c5 AND ck), sa_k = NOT(NOT c5 AND NOT ck), sax = c5. Codes 33..63 put
    code - 32 units on yb, codes 0..31 put 32 - code units on ya, code 32
    none (every net high). Refuses a code that is not an integer 0..63."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= int(code) < 64:
        raise ValueError(f"trim code {code!r} is not an integer 0..63")
    code = int(code)
    c5 = (code >> 5) & 1
    levels = {}
    for k in range(5):
        ck = (code >> k) & 1
        levels[f"sa{k}"] = int(not (not c5 and not ck))
    levels["sax"] = c5
    for k in range(5):
        ck = (code >> k) & 1
        levels[f"sb{k}"] = int(not (c5 and ck))
    return levels


def trim_units(levels):
    """The units that the trim nets `levels` (net: 0 or 1) switch on: (on ya,
    on yb). Refuses a missing net or a level that is not 0 or 1."""
    for net in TRIM_NETS:
        if net not in levels or levels[net] not in (0, 1):
            raise ValueError(f"trim net {net}: {levels.get(net)!r} is not a logic level 0 or 1")
    on_a = sum(2 ** k for k in range(5) if levels[f"sa{k}"] == 0) + (1 if levels["sax"] == 0 else 0)
    on_b = sum(2 ** k for k in range(5) if levels[f"sb{k}"] == 0)
    return on_a, on_b

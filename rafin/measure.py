"""Measurements that turn ngspice waveforms into Rafin's specification figures.

Every function works in SI units (seconds, hertz, volts, amperes, watts,
radians) and refuses input it cannot measure honestly: it raises
`ValueError` rather than return a number that looks valid. A function that
finds nothing to report where "nothing" is a legal answer (no crossing, no
edge in a window) returns an empty array, and the caller decides.

Conventions used throughout:

- Edge times are 1-D arrays of finite values, strictly increasing.
- The excess phase of a clock is positive when its edges come late against
  the ideal clock (the phase lags): phase_k = 2*pi*f0*(t_k - t_ideal_k).
- A phase tone of amplitude A (rad) is a pair of sidebands of
  20*log10(A/2) dBc each (narrow-band FM, J1(A) ~ A/2 for A << 1).
- Supply current is positive into the circuit, so a circuit that draws
  power gives a positive power. An ngspice voltage source reports its
  current positive from its + node through the source, so a supply source
  `Vdd vdd 0` gives i(Vdd) < 0 for a circuit that draws current: pass
  -i(Vdd).
"""

from __future__ import annotations

import math

import numpy as np

__all__ = [
    "crossings",
    "mean_frequency",
    "ppm_error",
    "window",
    "edge_errors",
    "phase_error_max",
    "phase_deviation",
    "spur_dbc",
    "inl_best_fit",
    "band_overlap_pct",
    "kvco",
    "nearest_band",
    "secant_voltage",
    "mean_power",
    "settling_time",
]


# ---------------------------------------------------------------- helpers
def _vector(name, x, min_len=1):
    """Return x as a finite 1-D float array of at least min_len values."""
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name}: needs at least {min_len} values, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains non-finite values")
    return a


def _increasing(name, t, min_len=1):
    """Return t as a finite, strictly increasing 1-D float array."""
    a = _vector(name, t, min_len)
    if a.size > 1 and not np.all(np.diff(a) > 0):
        raise ValueError(f"{name}: times are not strictly increasing")
    return a


def _scalar(name, x):
    """Return x as a finite float."""
    try:
        v = float(x)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not a number: {x!r}") from exc
    if not math.isfinite(v):
        raise ValueError(f"{name}: not finite: {v}")
    return v


def _positive(name, x):
    v = _scalar(name, x)
    if v <= 0:
        raise ValueError(f"{name}: must be > 0, got {v}")
    return v


# ---------------------------------------------------------------- edges
def crossings(t, v, level, edge="rise"):
    """Times (s) where the waveform v(t) crosses `level` in one direction.

    A rising crossing lies between samples i and i+1 with
    v[i] < level <= v[i+1]; a falling one with v[i] > level >= v[i+1]. The
    time is found by linear interpolation between the two samples, so a
    sample that lands exactly on the level gives that sample's time, once.

    Parameters: t (s) and v (any unit) of equal length; level in v's unit;
    edge "rise" or "fall".

    Returns a numpy array of crossing times, increasing; empty when the
    waveform never crosses (the caller decides what that means).

    Refuses (ValueError): empty input, unequal lengths, non-finite values
    (in t, v or level), t not strictly increasing, an unknown edge word.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge: expected 'rise' or 'fall', got {edge!r}")
    t = _increasing("t", t)
    v = _vector("v", v)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length: {t.size} vs {v.size}")
    level = _scalar("level", level)
    v0, v1 = v[:-1], v[1:]
    if edge == "rise":
        idx = np.nonzero((v0 < level) & (v1 >= level))[0]
    else:
        idx = np.nonzero((v0 > level) & (v1 <= level))[0]
    t0, t1 = t[idx], t[idx + 1]
    a, b = v[idx], v[idx + 1]
    # b != a is guaranteed by the strict inequality on one side.
    return t0 + (level - a) * (t1 - t0) / (b - a)


def mean_frequency(edge_times):
    """Mean frequency (Hz) of an edge train, from a least-squares fit.

    Fits edge index k = a + f * t_k over all edges by least squares and
    returns the slope f, so every edge counts (not only the first and the
    last one).

    Refuses (ValueError): fewer than 3 edges, non-finite or not strictly
    increasing times.
    """
    t = _increasing("edge_times", edge_times, min_len=3)
    k = np.arange(t.size, dtype=float)
    tc = t - t.mean()
    kc = k - k.mean()
    return float(np.dot(tc, kc) / np.dot(tc, tc))


def ppm_error(f, f_target):
    """Frequency error in ppm: 1e6 * (f - f_target) / f_target.

    f and f_target in Hz (scalars). Refuses (ValueError) non-finite values
    and f_target <= 0.
    """
    f = _scalar("f", f)
    f_target = _positive("f_target", f_target)
    return 1e6 * (f - f_target) / f_target


def window(edge_times, t_start, t_stop):
    """The edges (s) that lie within [t_start, t_stop], both ends included.

    Returns a numpy array, empty when no edge falls in the window.

    Refuses (ValueError): empty, non-finite or not strictly increasing edge
    times; non-finite bounds; t_stop < t_start.
    """
    t = _increasing("edge_times", edge_times)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop < t_start:
        raise ValueError(f"window: t_stop {t_stop} < t_start {t_start}")
    return t[(t >= t_start) & (t <= t_stop)].copy()


def edge_errors(ref_edges, fb_edges, max_gap):
    """Signed edge error fb - ref (s) for every reference edge.

    For each reference edge the nearest feedback edge is taken (on a tie,
    the earlier one) and the error fb - ref returned: positive when the
    feedback edge comes after the reference edge.

    Refuses (ValueError): either array empty, non-finite or not strictly
    increasing; max_gap <= 0; a reference edge whose nearest feedback edge
    is farther than max_gap (a cycle slip or a missing edge).
    """
    ref = _increasing("ref_edges", ref_edges)
    fb = _increasing("fb_edges", fb_edges)
    max_gap = _positive("max_gap", max_gap)
    j = np.searchsorted(fb, ref)  # fb[j-1] < ref <= fb[j]
    after = fb[np.minimum(j, fb.size - 1)]
    before = fb[np.maximum(j - 1, 0)]
    err_after = after - ref
    err_before = before - ref
    # Where one neighbour does not exist, clamping made it the other one.
    use_after = np.abs(err_after) < np.abs(err_before)
    err = np.where(use_after, err_after, err_before)
    bad = np.nonzero(np.abs(err) > max_gap)[0]
    if bad.size:
        i = bad[0]
        raise ValueError(
            f"edge_errors: reference edge {i} at {ref[i]:.6e} s has no feedback "
            f"edge within {max_gap:.3e} s (nearest error {err[i]:.3e} s): "
            f"a cycle slip or a missing edge"
        )
    return err


def phase_error_max(ref_edges, fb_edges, t_start, t_stop, max_gap):
    """Largest |fb - ref| (s) over the reference edges in [t_start, t_stop].

    The feedback edge paired with each reference edge is its nearest one
    (see edge_errors); it may lie just outside the window.

    Refuses (ValueError): no reference edge in the window, and everything
    edge_errors and window refuse.
    """
    ref = window(ref_edges, t_start, t_stop)
    if ref.size == 0:
        raise ValueError("phase_error_max: no reference edge in the window")
    err = edge_errors(ref, fb_edges, max_gap)
    return float(np.max(np.abs(err)))


# ---------------------------------------------------------------- phase
def phase_deviation(edge_times, f0=None):
    """Excess phase (rad) of a clock at each of its edges.

    phase_k = 2*pi*f0*(t_k - t_ideal_k), where t_ideal_k = t0 + k/f0 is the
    ideal clock of frequency f0 whose offset t0 is the least-squares fit
    (the mean of t_k - k/f0). Positive phase means a late edge (a phase
    lag; note the sign is the opposite of a phase lead theta(t)).

    Without f0, the ideal clock is the least-squares line t = t0 + k/f0
    fitted to the edges (slope and offset), so the phase has neither mean
    nor slope left. This f0 equals the mean_frequency fit up to the
    squared correlation of k and t: about 1e-9 relative for a 3.6 GHz
    clock with picosecond edge wander over a few hundred edges.

    Given an f0 below the clock's own frequency f, the edges come ever
    earlier and the phase ramps down by 2*pi*(1 - f0/f) rad per edge
    (about -2*pi*(f - f0) rad/s).

    Refuses (ValueError): fewer than 3 edges, non-finite or not strictly
    increasing times, f0 <= 0 or non-finite.
    """
    t = _increasing("edge_times", edge_times, min_len=3)
    k = np.arange(t.size, dtype=float)
    if f0 is None:
        # Least-squares line of t on k: slope = period of the ideal clock.
        kc = k - k.mean()
        tc = t - t.mean()
        period = float(np.dot(kc, tc) / np.dot(kc, kc))
        if not period > 0:
            raise ValueError("phase_deviation: edge train has no positive period")
        f0 = 1.0 / period
    else:
        f0 = _positive("f0", f0)
    # Subtract the k/f0 ramp first and its mean second, so that the
    # residual keeps full precision on a long record.
    r = t - t[0] - k / f0
    r -= r.mean()
    return 2.0 * math.pi * f0 * r


def spur_dbc(edge_times, f_spur):
    """Level (dBc) of the sideband at offset f_spur (Hz) from the carrier.

    The clock's excess phase is sampled at its edges (phase_deviation) and
    a model c0 + c1*t + a*cos(w t) + b*sin(w t), w = 2*pi*f_spur, is fitted
    to those non-uniform samples by least squares (the constant and the
    slope absorb any offset and frequency error left in the record). The
    phase tone's amplitude A = hypot(a, b) rad gives a sideband of
    20*log10(A/2) dBc (narrow-band FM). Returns -inf for a tone of exactly
    zero.

    Refuses (ValueError): fewer than 20 edges; a record shorter than 3
    periods of f_spur; f_spur <= 0; f_spur at or above half the mean edge
    rate (the phase samples would alias); and what phase_deviation
    refuses.
    """
    t = _increasing("edge_times", edge_times)
    if t.size < 20:
        raise ValueError(f"spur_dbc: needs at least 20 edges, got {t.size}")
    f_spur = _positive("f_spur", f_spur)
    span = t[-1] - t[0]
    if span * f_spur < 3.0:
        raise ValueError(
            f"spur_dbc: record of {span:.3e} s is shorter than 3 periods of "
            f"{f_spur:.4e} Hz"
        )
    f_edge = mean_frequency(t)
    if f_spur >= 0.5 * f_edge:
        raise ValueError(
            f"spur_dbc: f_spur {f_spur:.4e} Hz is not below half the edge rate "
            f"{f_edge:.4e} Hz"
        )
    phi = phase_deviation(t)
    tc = t - 0.5 * (t[0] + t[-1])  # centred time keeps the fit well conditioned
    w = 2.0 * math.pi * f_spur
    basis = np.column_stack(
        [np.ones_like(tc), tc / span, np.cos(w * tc), np.sin(w * tc)]
    )
    coef, *_ = np.linalg.lstsq(basis, phi, rcond=None)
    amp = math.hypot(coef[2], coef[3])
    if amp == 0.0:
        return float("-inf")
    return 20.0 * math.log10(amp / 2.0)


# ---------------------------------------------------------------- DTC
def inl_best_fit(delays_s, span_s=282e-12):
    """Best-fit-line INL and DNL (s) of a delay line over one span.

    delays_s[k] is the delay (s) of code k. The codes used run from code 0
    up to the first code whose delay exceeds delays_s[0] + span_s, that
    code included (one VCO period, 282 ps at 3.55 GHz, by default). A
    straight line is fitted to those codes by least squares.

    Returns a dict:
      inl_s   max |delay - line| over the codes used (s)
      lsb_s   the line's slope (s per code)
      first   0, the first code used
      last    the last code used
      n_codes the number of codes used (last - first + 1)
      dnl_s   max |step - lsb_s| over the steps between the codes used (s)

    Refuses (ValueError): non-finite delays; fewer than 4 codes given, or
    fewer than 4 codes needed to reach the span (a fit through 3 points or
    fewer says nothing); delays not rising on average (least-squares slope
    over all codes <= 0); delays that never exceed delays_s[0] + span_s;
    span_s <= 0.
    """
    d = _vector("delays_s", delays_s, min_len=4)
    span_s = _positive("span_s", span_s)
    codes = np.arange(d.size, dtype=float)
    slope_all = np.polyfit(codes, d, 1)[0]
    if not slope_all > 0:
        raise ValueError("inl_best_fit: delays are not rising on average")
    beyond = np.nonzero(d > d[0] + span_s)[0]
    if beyond.size == 0:
        raise ValueError(
            f"inl_best_fit: delays span {d.max() - d[0]:.4e} s, "
            f"not the {span_s:.4e} s asked"
        )
    last = int(beyond[0])
    if last + 1 < 4:
        raise ValueError(
            f"inl_best_fit: only {last + 1} codes reach the span; need at least 4"
        )
    x = codes[: last + 1]
    y = d[: last + 1]
    xc = x - x.mean()
    lsb = float(np.dot(xc, y - y.mean()) / np.dot(xc, xc))
    resid = (y - y.mean()) - lsb * xc
    steps = np.diff(y)
    return {
        "inl_s": float(np.max(np.abs(resid))),
        "lsb_s": lsb,
        "first": 0,
        "last": last,
        "n_codes": last + 1,
        "dnl_s": float(np.max(np.abs(steps - lsb))),
    }


def inl_centred(delays_s, first_code, centre_code, span_s=282e-12):
    """Best-fit-line INL and DNL (s) over the span that a DTC centred on a
    mid code uses (rafin_accum: code = C0 + floor(K (r - 1/2)), so one VCO
    period spans the codes about C0 whose delays lie within span_s / 2 of
    delay(C0)).

    delays_s[i] is the delay (s) of code first_code + i (consecutive
    codes). The codes used run from the last code whose delay is at most
    delay(centre_code) - span_s / 2 to the first code whose delay exceeds
    that code's delay + span_s (inl_best_fit on the codes from there), so
    the span covers delay(C0) +- span_s / 2.

    Returns inl_best_fit's dict with first and last as codes (first_code
    counted in) and centre, the mid code.

    Refuses (ValueError): what inl_best_fit refuses; a centre code outside
    the codes given; no code at or below delay(C0) - span_s / 2 (the span
    does not reach down far enough).
    """
    d = _vector("delays_s", delays_s, min_len=4)
    span_s = _positive("span_s", span_s)
    if isinstance(first_code, bool) or int(first_code) != first_code or isinstance(centre_code, bool) \
            or int(centre_code) != centre_code:
        raise ValueError("inl_centred: first_code and centre_code must be integers")
    first_code, centre_code = int(first_code), int(centre_code)
    i_c = centre_code - first_code
    if not 0 <= i_c < d.size:
        raise ValueError(f"inl_centred: centre code {centre_code} outside codes "
                         f"{first_code}..{first_code + d.size - 1}")
    below = np.nonzero(d[: i_c + 1] <= d[i_c] - span_s / 2)[0]
    if below.size == 0:
        raise ValueError(f"inl_centred: no code at or below {span_s / 2:.4e} s under the centre's delay")
    i0 = int(below[-1])
    fit = inl_best_fit(d[i0:], span_s)
    fit.update({"first": first_code + i0, "last": first_code + i0 + fit["last"], "centre": centre_code})
    return fit


def inl_centred_sampled(codes, delays_s, centre_code, span_s=282e-12):
    """inl_centred for a DTC measured at some codes only (ascending, not
    necessarily consecutive; the centre code among them): the same span,
    from the last measured code whose delay is at most delay(centre_code) -
    span_s / 2 to the first measured code whose delay exceeds that code's
    delay + span_s, and the same least-squares line, fitted to the measured
    codes of that span (code as abscissa). With a stride of s codes the span
    ends up to s - 1 codes wider than inl_centred's on every code, and the
    INL is that of the measured codes only.

    Returns a dict: inl_s (max |delay - line| over the measured codes of
    the span), lsb_s (the line's slope, s a code), first, last (the span's
    end codes), n_codes (last - first + 1), n_measured (the measured codes
    in it), centre.

    Refuses (ValueError): lengths differ, codes not integers or not rising,
    non-finite delays, the centre code not measured, no measured code at or
    below delay(centre) - span_s / 2, no measured code past the span, fewer
    than 4 measured codes in the span, a slope <= 0, span_s <= 0.
    """
    c = _vector("codes", codes, min_len=4)
    d = _vector("delays_s", delays_s, min_len=4)
    span_s = _positive("span_s", span_s)
    if c.size != d.size:
        raise ValueError(f"inl_centred_sampled: {c.size} codes for {d.size} delays")
    if not np.all(c == np.round(c)) or not np.all(np.diff(c) > 0):
        raise ValueError("inl_centred_sampled: codes must be integers in rising order")
    if isinstance(centre_code, bool) or int(centre_code) != centre_code:
        raise ValueError("inl_centred_sampled: centre_code must be an integer")
    at = np.nonzero(c == int(centre_code))[0]
    if at.size != 1:
        raise ValueError(f"inl_centred_sampled: centre code {centre_code} not measured")
    i_c = int(at[0])
    below = np.nonzero(d[: i_c + 1] <= d[i_c] - span_s / 2)[0]
    if below.size == 0:
        raise ValueError(f"inl_centred_sampled: no measured code at or below {span_s / 2:.4e} s "
                         "under the centre's delay")
    i0 = int(below[-1])
    beyond = np.nonzero(d[i0:] > d[i0] + span_s)[0]
    if beyond.size == 0:
        raise ValueError(f"inl_centred_sampled: the measured codes do not reach {span_s:.4e} s "
                         "above the span's first code")
    i1 = i0 + int(beyond[0])
    if i1 - i0 + 1 < 4:
        raise ValueError("inl_centred_sampled: fewer than 4 measured codes in the span")
    x = c[i0:i1 + 1]
    y = d[i0:i1 + 1]
    xc = x - x.mean()
    lsb = float(np.dot(xc, y - y.mean()) / np.dot(xc, xc))
    if not lsb > 0:
        raise ValueError("inl_centred_sampled: delays are not rising over the span")
    resid = (y - y.mean()) - lsb * xc
    return {"inl_s": float(np.max(np.abs(resid))), "lsb_s": lsb, "first": int(x[0]), "last": int(x[-1]),
            "n_codes": int(x[-1] - x[0] + 1), "n_measured": int(x.size), "centre": int(centre_code)}


# ---------------------------------------------------------------- VCO
def band_overlap_pct(fmin, fmax, fmid):
    """Least overlap (%) between adjacent bands of a band-switched VCO.

    fmin, fmax, fmid (Hz) are per-band arrays in band order (band 0 the
    lowest). For each adjacent pair i, i+1 the overlap is
    100 * (fmax[i] - fmin[i+1]) / (fmid[i+1] - fmid[i]), in percent of the
    band step; the least over the pairs is returned. A negative value is a
    gap between two bands.

    Refuses (ValueError): lengths differ, fewer than 2 bands, non-finite
    values, fmid not strictly increasing, a band with fmax < fmin.
    """
    lo = _vector("fmin", fmin, min_len=2)
    hi = _vector("fmax", fmax, min_len=2)
    mid = _vector("fmid", fmid, min_len=2)
    if not (lo.size == hi.size == mid.size):
        raise ValueError(
            f"band_overlap_pct: lengths differ: {lo.size}, {hi.size}, {mid.size}"
        )
    if not np.all(np.diff(mid) > 0):
        raise ValueError("band_overlap_pct: fmid is not strictly increasing")
    if np.any(hi < lo):
        raise ValueError("band_overlap_pct: a band has fmax < fmin")
    pct = 100.0 * (hi[:-1] - lo[1:]) / np.diff(mid)
    return float(np.min(pct))


def kvco(f_lo, f_hi, v_lo, v_hi):
    """Oscillator gain (Hz/V): (f_hi - f_lo) / (v_hi - v_lo).

    Frequencies in Hz at control voltages v_lo, v_hi in V. Positive for a
    VCO whose frequency rises with its control voltage.

    Refuses (ValueError): non-finite values, v_hi <= v_lo.
    """
    f_lo = _scalar("f_lo", f_lo)
    f_hi = _scalar("f_hi", f_hi)
    v_lo = _scalar("v_lo", v_lo)
    v_hi = _scalar("v_hi", v_hi)
    if v_hi <= v_lo:
        raise ValueError(f"kvco: v_hi {v_hi} <= v_lo {v_lo}")
    return (f_hi - f_lo) / (v_hi - v_lo)


def nearest_band(freqs, target):
    """The band (index into `freqs`) whose frequency is nearest `target`.

    `freqs`: one frequency (Hz) a band code, 0, 1, ..., at one control
    voltage; at least two, finite, positive and strictly monotonic (rising or
    falling with the code). `target` must lie within their range: a target
    beyond the end bands has no band that is known to reach it.

    Refuses (ValueError): fewer than two bands, non-finite or non-positive
    values, a table that is not strictly monotonic, a target outside it.
    """
    f = _vector("freqs", freqs, min_len=2)
    target = _scalar("target", target)
    if np.any(f <= 0):
        raise ValueError("nearest_band: non-positive frequency")
    step = np.diff(f)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ValueError("nearest_band: the frequencies are not strictly monotonic in the band code")
    if not f.min() <= target <= f.max():
        raise ValueError(f"nearest_band: {target:.6g} Hz is outside the bands' {f.min():.6g}..{f.max():.6g} Hz")
    return int(np.argmin(np.abs(f - target)))


def bisect_band(freq_of, n_bands, target):
    """The band nearest `target` by bisection, for a table too costly to
    measure whole: `freq_of(band)` returns the frequency (Hz) of band code
    0..n_bands-1 at one control voltage, rising with the code. It is asked
    for the two end bands, then for the middle of the bracket that holds
    the target, until two adjacent bands bracket it; the nearer of those
    two is the answer (ties: the lower band). Returns (band, {band: Hz}
    of every band asked), about log2(n_bands) + 2 calls.

    Refuses (ValueError): fewer than two bands, a frequency that is not
    finite and positive, two bands asked whose frequencies do not rise with
    the code, a target outside the end bands.
    """
    if int(n_bands) != n_bands or n_bands < 2:
        raise ValueError(f"bisect_band: {n_bands} bands")
    target = _scalar("target", target)
    asked = {}

    def ask(band):
        if band not in asked:
            f = _scalar(f"band {band}", freq_of(band))
            if not f > 0:
                raise ValueError(f"bisect_band: band {band} gave {f} Hz")
            asked[band] = f
            codes = sorted(asked)
            if np.any(np.diff([asked[c] for c in codes]) <= 0):
                raise ValueError("bisect_band: the frequencies do not rise with the band code")
        return asked[band]

    lo, hi = 0, int(n_bands) - 1
    f_lo, f_hi = ask(lo), ask(hi)
    if not f_lo <= target <= f_hi:
        raise ValueError(f"bisect_band: {target:.6g} Hz is outside the bands' {asked[lo]:.6g}..{asked[hi]:.6g} Hz")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ask(mid) <= target:
            lo = mid
        else:
            hi = mid
    band = lo if target - asked[lo] <= asked[hi] - target else hi
    return band, dict(sorted(asked.items()))


def secant_voltage(v1, f1, v2, f2, target):
    """The control voltage for `target` on the line through (v1, f1) and
    (v2, f2), and that line's slope, the oscillator's gain: returns
    (v, kvco) in V and Hz/V. The points may come in either order.

    Refuses (ValueError): non-finite values, v1 == v2, a gain that is not
    positive (a VCO whose frequency rises with its control voltage).
    """
    v1, f1, v2, f2 = (_scalar(n, x) for n, x in (("v1", v1), ("f1", f1), ("v2", v2), ("f2", f2)))
    target = _scalar("target", target)
    if v1 == v2:
        raise ValueError("secant_voltage: the two voltages are equal")
    k = (f2 - f1) / (v2 - v1)
    if not k > 0:
        raise ValueError(f"secant_voltage: the gain {k:.6g} Hz/V is not positive")
    return v1 + (target - f1) / k, k


# ---------------------------------------------------------------- power
def mean_power(t, i_supply, v_supply, t_start, t_stop):
    """Time-averaged power (W) drawn from a supply over [t_start, t_stop].

    Power p = v_supply * i_supply at each sample; its integral over the
    window (trapezoidal rule on the non-uniform time points, with p
    interpolated linearly at the window's ends) divided by the window's
    length. i_supply (A) is positive into the circuit, so a circuit that
    draws power gives a positive result (for an ngspice source
    `Vdd vdd 0`, pass -i(Vdd)). v_supply (V) is an array like t or a
    scalar.

    Refuses (ValueError): empty, non-finite or unequal-length arrays; t not
    strictly increasing; t_stop <= t_start; a window not inside
    [t[0], t[-1]].
    """
    t = _increasing("t", t, min_len=2)
    i = _vector("i_supply", i_supply)
    if i.size != t.size:
        raise ValueError(f"t and i_supply differ in length: {t.size} vs {i.size}")
    v = np.asarray(v_supply, dtype=float)
    if v.ndim == 0:
        v = np.full_like(t, _scalar("v_supply", v))
    else:
        v = _vector("v_supply", v)
        if v.size != t.size:
            raise ValueError(
                f"t and v_supply differ in length: {t.size} vs {v.size}"
            )
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError(f"mean_power: t_stop {t_stop} <= t_start {t_start}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"mean_power: window [{t_start}, {t_stop}] is not inside the record "
            f"[{t[0]}, {t[-1]}]"
        )
    p = v * i
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    pw = np.concatenate(
        ([np.interp(t_start, t, p)], p[inside], [np.interp(t_stop, t, p)])
    )
    energy = float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw)))
    return energy / (t_stop - t_start)


# ---------------------------------------------------------------- settling
def settling_time(times, errors, bound):
    """First time (s) after which |error| stays within `bound` to the end.

    errors (any unit, e.g. Hz or s) are samples at `times` (s), linearly
    interpolated between samples. If the last sample outside the bound is
    j, the answer is where the line from sample j to sample j+1 crosses
    the bound on sample j's side; if no sample is ever outside, it is
    times[0]. A record that only enters the bound at its last sample
    settles at that crossing: the caller judges whether enough record
    remains after it.

    Refuses (ValueError): empty, non-finite or unequal-length arrays; times
    not strictly increasing; bound <= 0; a record whose last sample is
    outside the bound (it never settles).
    """
    t = _increasing("times", times)
    e = _vector("errors", errors)
    if e.size != t.size:
        raise ValueError(f"times and errors differ in length: {t.size} vs {e.size}")
    bound = _positive("bound", bound)
    out = np.nonzero(np.abs(e) > bound)[0]
    if out.size == 0:
        return float(t[0])
    j = int(out[-1])
    if j == t.size - 1:
        raise ValueError(
            f"settling_time: |error| {abs(e[j]):.4e} at the last sample "
            f"{t[j]:.6e} s is outside the bound {bound:.4e}: never settles"
        )
    level = math.copysign(bound, e[j])
    frac = (level - e[j]) / (e[j + 1] - e[j])
    return float(t[j] + frac * (t[j + 1] - t[j]))


def read_gain_log(path, with_res=False):
    """Reads the LMS gain log that the loop's logic wrapper writes (one line a
    divider tick: time in ps, the gain register in Q8.16, 1 while the LMS
    runs, and the residue the LMS reads at that tick in units of 2^-20).
    Returns the times (s), the gains (codes per VCO period) and the running
    flags (bool), and with with_res the residues (in [0, 1)) too. A missing
    or empty file, a line that is not three or four integers (four for
    with_res), lines of unequal length, a running flag other than 0 or 1, a
    residue outside 0..2^20 - 1 or times that fall raise ValueError."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"no gain log {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) not in ((4,) if with_res else (3, 4)) or not all(f.lstrip("-").isdigit() for f in fields):
            raise ValueError(f"{path}:{number}: not a gain log line: {line!r}")
        if rows and len(fields) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(fields)} fields after lines of {len(rows[0])}")
        rows.append([int(f) for f in fields])
    if not rows:
        raise ValueError(f"{path} is empty")
    data = np.array(rows, dtype=np.int64)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: the times fall")
    if not np.all((data[:, 2] == 0) | (data[:, 2] == 1)):
        raise ValueError(f"{path}: a running flag is not 0 or 1")
    out = (data[:, 0] * 1e-12, data[:, 1] / 65536.0, data[:, 2].astype(bool))
    if not with_res:
        return out
    if np.any(data[:, 3] < 0) or np.any(data[:, 3] >= 2 ** 20):
        raise ValueError(f"{path}: a residue is outside 0..2^20 - 1")
    return out + (data[:, 3] / float(2 ** 20),)


def edge_residues(t_edges, t_ticks, res_ticks):
    """The residue that set each feedback edge's DTC code: the residue that the
    LMS reads at the first divider tick after the edge (rafin_lms: at tick j
    `res` still holds the residue of edge j's code). t_edges, t_ticks (s,
    rising) and res_ticks (the gain log's residues, one a tick). Raises
    ValueError on unequal tick arrays, falling times or an edge with no tick
    after it."""
    t_edges = np.asarray(t_edges, dtype=float)
    t_ticks = np.asarray(t_ticks, dtype=float)
    res_ticks = np.asarray(res_ticks, dtype=float)
    if t_ticks.shape != res_ticks.shape or t_ticks.ndim != 1 or t_ticks.size < 2:
        raise ValueError("edge_residues: tick times and residues differ in shape or are too few")
    if np.any(np.diff(t_ticks) <= 0) or np.any(np.diff(t_edges) <= 0):
        raise ValueError("edge_residues: times must rise")
    k = np.searchsorted(t_ticks, t_edges, side="right")
    if np.any(k >= t_ticks.size):
        raise ValueError("edge_residues: an edge has no divider tick after it")
    return res_ticks[k]


def loop_gain_opt(errors, residues, gain, t_vco):
    """The DTC gain that the loop itself says cancels the quantization error.

    The edge error of feedback edge j is c + r(j) (K LSB - Tvco) (rafin_lms's
    header), r(j) the residue that set its code, K the gain it used: the
    least-squares slope s of the errors on the residues is K LSB - Tvco, so
    the loop's own LSB is (Tvco + s) / K and the gain that cancels it is
    K Tvco / (Tvco + s). errors (s) and residues over the same edges, gain the
    gain over them (codes per VCO period, a number or one per edge: the mean
    is used), t_vco (s). Returns (gain_opt, slope_s, r2). Raises ValueError on
    unequal lengths, fewer than 8 edges, non-finite values, residues that
    span less than 0.5, or a slope at or below -Tvco."""
    e = np.asarray(errors, dtype=float)
    r = np.asarray(residues, dtype=float)
    g = np.asarray(gain, dtype=float)
    if e.ndim != 1 or e.shape != r.shape or e.size < 8:
        raise ValueError(f"loop_gain_opt: {e.size} errors and {r.size} residues (need 8 or more, equal)")
    if g.size not in (1, e.size):
        raise ValueError("loop_gain_opt: the gain is neither one number nor one per edge")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(r)) and np.all(np.isfinite(g))):
        raise ValueError("loop_gain_opt: a value is not finite")
    if not (np.all(g > 0) and t_vco > 0):
        raise ValueError("loop_gain_opt: gain and Tvco must be positive")
    if r.max() - r.min() < 0.5:
        raise ValueError(f"loop_gain_opt: the residues span only {r.max() - r.min():.3f}")
    slope, c = np.polyfit(r, e, 1)
    if not slope > -t_vco:
        raise ValueError(f"loop_gain_opt: slope {slope:.3e} s at or below -Tvco")
    fit = c + slope * r
    ss = float(np.sum((e - e.mean()) ** 2))
    r2 = 1.0 - float(np.sum((e - fit) ** 2)) / ss if ss > 0 else 1.0
    k = float(np.mean(g))
    return k * t_vco / (t_vco + slope), float(slope), r2


def circular_spread(times, period):
    """Spread (s) of times taken modulo period: the shortest arc that holds
    them all.

    For edges of a clock that is retimed to a periodic input, times modulo
    the input period are the edges' phases; their spread is the largest
    difference of phase between any two edges, whatever the edges' number of
    periods. The arc is found on the circle (period minus the largest gap
    between neighbouring phases), so phases near 0 and near period count as
    close.

    Returns (spread, phases): spread in s (0 <= spread < period), phases the
    times modulo period, in input order, unwrapped to lie within one arc
    starting at the arc's first phase (so max - min of them is spread).

    Refuses (ValueError): fewer than 2 times, non-finite values, a period
    that is not positive.
    """
    t = _vector("times", times, min_len=2)
    period = _positive("period", period)
    ph = np.mod(t, period)
    s = np.sort(ph)
    gaps = np.diff(np.concatenate([s, [s[0] + period]]))
    i = int(np.argmax(gaps))
    start = s[(i + 1) % s.size]  # the arc begins after the largest gap
    unwrapped = start + np.mod(ph - start, period)
    return float(period - gaps[i]), unwrapped


def latency_after(edges, clock_edges):
    """Time (s) from the latest clock edge at or before each edge to it.

    Returns an array of len(edges). Refuses (ValueError): empty or unordered
    input, or an edge with no clock edge at or before it.
    """
    e = _increasing("edges", edges)
    c = _increasing("clock_edges", clock_edges)
    k = np.searchsorted(c, e, side="right") - 1
    if np.any(k < 0):
        raise ValueError("latency_after: an edge comes before every clock edge")
    return e - c[k]

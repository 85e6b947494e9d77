"""Rafin's phase-domain model: loop gain, noise transfer, jitter, the DTC's
fractional spur, the LMS as an event model, and the phase-step response.

The equations are the standard ones of a third-order type-II charge-pump
PLL (the noise transfer functions of "Injection Locked Clock Multiplier
Modelling", section 2.2; the DTC-based fractional divider and its LMS gain
loop of "Digital Enhancement Techniques for Fractional-N Frequency
Synthesizers", sections 2.3.1, 2.3.2 and 2.4.3; the oscillator's phase
noise from its impulse sensitivity, "A General Theory of Phase Noise in
Electrical Oscillators", Hajimiri and Lee, 1998, section III). Every
parameter comes from a block bench at the corner (benches/model_tb.py).

Units are SI throughout (s, Hz, V, A, ohm, F, rad). Conventions:

- The edge error at the phase detector is eps = t_fb - t_ref (s): positive
  when the feedback edge comes late, as in rafin.measure.edge_errors. A
  late feedback edge makes an up pulse, whose charge Ieff * eps raises the
  control voltage and the VCO frequency, so the next feedback edges come
  earlier.
- Ieff is the PFD-and-pump gain as measured: net charge per cycle over the
  edge difference (C/s = A), not the pump's nominal current.
- Open loop G(s) = (Ieff / 2 pi) Z(s) (2 pi Kvco) / (s N), Z the filter's
  transimpedance from the pump current to vctrl (C3 includes the VCO's
  vctrl input capacitance).
- L(f) is the single-sideband phase noise (1/Hz) of single-sided phase
  PSD S_phi: L = S_phi / 2. Jitter sigma_t = sqrt(2 int L df) / (2 pi f0).
- A phase tone of amplitude A (rad) is a pair of sidebands of
  20 log10(A / 2) dBc each.

Functions raise ValueError on input they cannot use (non-finite, empty,
wrong shape, non-positive where a positive value is needed).
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

__all__ = [
    "LoopParams",
    "filter_z",
    "open_loop",
    "closed_loop",
    "loop_figures",
    "noise_transfer",
    "NOISE_KINDS",
    "phase_noise_sum",
    "jitter_rms",
    "integrate_l",
    "vco_phase_noise",
    "dtc_edge_errors",
    "residues",
    "spur_levels",
    "worst_spur",
    "closed_loop_peak",
    "spur_jitter_rms",
    "carries",
    "divider_edge_errors",
    "trim_offset",
    "inl_curve",
    "LoopSim",
    "step_response",
    "step_error_pct",
    "LmsRtl",
    "loop_step_dtc",
    "period_mean",
    "step_match_pct",
    "lms_run",
    "lms_cal_run",
    "lms_shift",
    "near_integer",
    "cal_word",
    "cal_nint_step",
    "cal_delta",
    "cal_scaled_gain",
    "cal_hold",
    "cal_handover",
    "settle_time",
    "lms_mu",
    "lms_error_pct",
    "worst_of",
]

K_BOLTZ = 1.380649e-23


# ---------------------------------------------------------------- checks
def _finite(name, x, min_len=1):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < min_len:
        raise ValueError(f"{name}: expected a 1-D array of at least {min_len} values, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains non-finite values")
    return a


def _pos(name, x):
    try:
        v = float(x)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not a number: {x!r}") from exc
    if not (math.isfinite(v) and v > 0):
        raise ValueError(f"{name}: must be finite and > 0, got {v}")
    return v


# ---------------------------------------------------------------- loop
@dataclass
class LoopParams:
    """One band's loop: reference, ratio, measured PFD-and-pump gain Ieff (A),
    measured Kvco (Hz/V) and the filter as built (ohm, F; c3 with the VCO's
    input capacitance)."""

    fref: float
    n: float
    ieff: float
    kvco: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        for k in ("fref", "n", "ieff", "kvco", "r1", "c1", "c2", "r3", "c3"):
            setattr(self, k, _pos(k, getattr(self, k)))

    @property
    def f0(self):
        return self.n * self.fref


def filter_z(f, p: LoopParams):
    """Transimpedance vctrl / i_cp (ohm, complex) of the filter: R1-C1 and C2
    from cp to ground, R3 from cp to vctrl, C3 from vctrl to ground."""
    f = _finite("f", f)
    s = 2j * np.pi * f
    y_cp = 1.0 / (p.r1 + 1.0 / (s * p.c1)) + s * p.c2 + 1.0 / (p.r3 + 1.0 / (s * p.c3))
    return (1.0 / y_cp) / (1.0 + s * p.r3 * p.c3)


def open_loop(f, p: LoopParams):
    """G(j 2 pi f) = (Ieff / 2 pi) Z (2 pi Kvco) / (s N)."""
    f = _finite("f", f)
    s = 2j * np.pi * f
    return p.ieff / (2 * np.pi) * filter_z(f, p) * 2 * np.pi * p.kvco / (s * p.n)


def closed_loop(f, p: LoopParams):
    """H = G / (1 + G): the reference's phase (divided by N) to the output."""
    g = open_loop(f, p)
    return g / (1.0 + g)


def loop_figures(p: LoopParams):
    """Unity-gain frequency fc (Hz), phase margin (deg), closed-loop -3 dB
    bandwidth (Hz: the highest frequency where |H| falls through 1/sqrt 2)
    and the peaking of |H| (dB)."""
    lg = lambda x: math.log10(abs(open_loop(np.array([10 ** x]), p)[0]))  # noqa: E731
    lo, hi = 2.0, math.log10(p.fref / 2)
    if not (lg(lo) > 0 > lg(hi)):
        raise ValueError("loop_figures: |G| does not cross 1 between 100 Hz and fref/2")
    fc = 10 ** optimize.brentq(lg, lo, hi, xtol=1e-10)
    pm = 180.0 + math.degrees(np.angle(open_loop(np.array([fc]), p)[0]))
    f = np.logspace(lo, hi, 4000)
    h = np.abs(closed_loop(f, p))
    below = np.nonzero(h >= 1 / math.sqrt(2))[0]
    i = int(below[-1])
    if i >= f.size - 1:
        raise ValueError("loop_figures: |H| does not fall below -3 dB before fref/2")
    hb = lambda x: abs(closed_loop(np.array([10 ** x]), p)[0]) - 1 / math.sqrt(2)  # noqa: E731
    bw = 10 ** optimize.brentq(hb, math.log10(f[i]), math.log10(f[i + 1]), xtol=1e-12)
    return {"fc_hz": fc, "pm_deg": pm, "bw_hz": bw, "peak_db": 20 * math.log10(h.max())}


# ---------------------------------------------------------------- noise
def noise_transfer(f, p: LoopParams):
    """|transfer|^2 of each kind of source to the output phase (rad^2 per
    unit^2 of the source), as in "Injection Locked Clock Multiplier
    Modelling", section 2.2:
      time    a time noise at the PFD's inputs (reference, PFD, DTC; s):
              (2 pi f0)^2 |H|^2
      ref     the reference's phase (rad at fref): N^2 |H|^2
      pump    a current noise at the pump's output (A):
              (2 pi N / Ieff)^2 |H|^2
      vctrl   a voltage noise at vctrl (the filter's resistors, open loop;
              V): (Kvco / f)^2 |1 / (1 + G)|^2
      vco     the free-running VCO's phase: |1 / (1 + G)|^2
      ifreq   a frequency noise of the VCO per unit of a pushing input, with
              the pushing gain folded in by the caller (Hz): (1 / f)^2
              |1 / (1 + G)|^2
    """
    f = _finite("f", f)
    if np.any(f <= 0):
        raise ValueError("noise_transfer: frequencies must be > 0")
    g = open_loop(f, p)
    h2 = np.abs(g / (1 + g)) ** 2
    e2 = np.abs(1 / (1 + g)) ** 2
    return {
        "time": (2 * np.pi * p.f0) ** 2 * h2,
        "ref": p.n ** 2 * h2,
        "pump": (2 * np.pi * p.n / p.ieff) ** 2 * h2,
        "vctrl": (p.kvco / f) ** 2 * e2,
        "vco": e2,
        "ifreq": (1 / f) ** 2 * e2,
    }


# the kinds of source that phase_noise_sum takes: (the unit of the PSD
# given, the noise_transfer entry, the factor from the single-sided PSD of
# the source to L = S_phi / 2)
NOISE_KINDS = {
    "phase": ("L (1/Hz) of the free-running VCO", "vco", 1.0),
    "ref_phase": ("L (1/Hz) of the reference at fref", "ref", 1.0),
    "current": ("A^2/Hz at the pump's output", "pump", 0.5),
    "vctrl": ("V^2/Hz at vctrl, open loop", "vctrl", 0.5),
    "freq": ("Hz^2/Hz of the VCO's frequency (a pushing input times its gain)", "ifreq", 0.5),
    "time": ("s^2/Hz of an edge's time at the PFD's inputs", "time", 0.5),
}


def phase_noise_sum(f, p: LoopParams, sources):
    """The loop's output phase noise, source by source, and their sum.

    sources: {name: (kind, psd)}, kind one of NOISE_KINDS and psd on the
    grid f: an L (1/Hz) for "phase" (the free-running VCO) and "ref_phase"
    (the reference), else a single-sided PSD of the source's own unit. Each
    source's L(f) (1/Hz) is its PSD through its noise_transfer entry, halved
    for the single-sided PSDs (L = S_phi / 2); the sources are independent,
    so the total is the sum of the L's. Returns ({name: L}, total L)."""
    f = _finite("f", f)
    if not isinstance(sources, dict) or not sources:
        raise ValueError("phase_noise_sum: no sources")
    tf = noise_transfer(f, p)
    out = {}
    for name, item in sources.items():
        try:
            kind, psd = item
        except (TypeError, ValueError) as exc:
            raise ValueError(f"phase_noise_sum: source {name!r} is not (kind, psd)") from exc
        if kind not in NOISE_KINDS:
            raise ValueError(f"phase_noise_sum: source {name!r} has unknown kind {kind!r}")
        s = _finite(f"psd of {name}", psd)
        if s.size != f.size or np.any(s < 0):
            raise ValueError(f"phase_noise_sum: the PSD of {name!r} must be >= 0, one value a frequency")
        _, key, factor = NOISE_KINDS[kind]
        out[name] = factor * s * tf[key]
    return out, sum(out.values())


def integrate_l(f, l_1hz):
    """2 * integral of L(f) df (rad^2) over the grid f, trapezoidal in log f
    on log L (exact for piecewise power laws)."""
    f = _finite("f", f, 2)
    l_1hz = _finite("L", l_1hz, 2)
    if f.size != l_1hz.size:
        raise ValueError("integrate_l: f and L differ in length")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("integrate_l: f must be positive and rising")
    if np.any(l_1hz < 0):
        raise ValueError("integrate_l: L must not be negative")
    total = 0.0
    for a, b, la, lb in zip(f[:-1], f[1:], l_1hz[:-1], l_1hz[1:]):
        if la <= 0 or lb <= 0:
            total += 0.5 * (la + lb) * (b - a)
            continue
        k = math.log(lb / la) / math.log(b / a)  # L ~ f^k on the segment
        if abs(k + 1) < 1e-9:
            total += la * a * math.log(b / a)
        else:
            total += la * a / (k + 1) * ((b / a) ** (k + 1) - 1)
    return 2.0 * total


def jitter_rms(f, l_1hz, f0, f_lo=10e3, f_hi=30e6):
    """sigma_t = sqrt(2 int_{f_lo}^{f_hi} L df) / (2 pi f0) (s). L is given on
    the grid f (1/Hz, single sideband); the grid must cover [f_lo, f_hi]."""
    f = _finite("f", f, 2)
    l_1hz = _finite("L", l_1hz, 2)
    f0 = _pos("f0", f0)
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise ValueError(f"jitter_rms: grid {f[0]:.3g}-{f[-1]:.3g} Hz does not cover {f_lo:.3g}-{f_hi:.3g} Hz")
    inside = (f > f_lo) & (f < f_hi)
    lf = np.interp(np.log([f_lo, f_hi]), np.log(f), np.log(np.maximum(l_1hz, 1e-300)))
    ff = np.concatenate(([f_lo], f[inside], [f_hi]))
    ll = np.concatenate(([math.exp(lf[0])], l_1hz[inside], [math.exp(lf[1])]))
    return math.sqrt(integrate_l(ff, ll)) / (2 * np.pi * f0)


def vco_phase_noise(f, h_rad_per_c, s_rf, s_lf=None, nodes=2, s_rf_sum=None, s_lf_sum=None):
    """Free-running phase noise L(f) (1/Hz) of an oscillator from its
    impulse sensitivity and its cyclostationary noise currents.

    h_rad_per_c[x]: phase shift per injected charge (rad/C) at phase x of the
    cycle (M equally spaced phases, one tank node); s_rf[x]: the noise
    current PSD into that node at phase x near the carrier (A^2/Hz,
    single-sided), which the ISF's harmonics fold to the offset f;
    s_lf[x, j]: the PSD at phase x at the offset f[j] itself (flicker and
    any low-frequency noise), which reaches the phase through the ISF's
    mean (shape (M, len(f))). nodes: how many equal nodes (a differential
    tank: 2, the second the first half a cycle later).
      near the carrier: L = nodes mean(h^2 S_rf) / (2 (2 pi f)^2)
      low frequency:    L = nodes mean(h sqrt(S_lf))^2 / (2 (2 pi f)^2)
    (Hajimiri and Lee, section III: Gamma_rms for the white noise, Gamma's
    mean for the upconverted slow noise, with Gamma_eff = Gamma alpha.)

    The two nodes' noise is not independent where one device feeds both
    (the tail's current splits between outp and outn). With s_rf_sum (and
    s_lf_sum for s_lf), the PSD of the sum of the short-circuit currents
    into outp and outn at each phase (nodes must be 2 and M even; outn's
    own PSD and sensitivity at phase x are outp's at x + 1/2), the two
    nodes are summed with their correlation:
      near the carrier: L = mean(h_p^2 S_p + h_n^2 S_n + 2 h_p h_n R)
                            / (2 (2 pi f)^2),  R = (S_sum - S_p - S_n) / 2
                        the real cross-spectrum of the two currents;
      low frequency:    the common part (i_p + i_n) / 2 through
                        (h_p + h_n), the differential part (i_p - i_n) / 2
                        through (h_p - h_n), each by its mean as above:
                        L = [mean((h_p + h_n) sqrt(S_sum) / 2)^2
                             + mean((h_p - h_n) sqrt(S_diff) / 2)^2]
                            / (2 (2 pi f)^2),  S_diff = 2 S_p + 2 S_n - S_sum.
    A source wholly common to both nodes (S_sum = 4 S_p, h_n = h_p
    shifted) then reads 3 dB above the independent sum; independent nodes
    (S_sum = S_p + S_n) read as without s_rf_sum.
    """
    f = _finite("f", f)
    h = _finite("h", h_rad_per_c, 4)
    sw = _finite("s_rf", s_rf, 4)
    if sw.size != h.size or np.any(sw < 0):
        raise ValueError("vco_phase_noise: s_rf must match h and be >= 0")
    w2 = (2 * np.pi * f) ** 2
    if s_rf_sum is not None:
        return _vco_phase_noise_corr(f, h, sw, s_lf, nodes, s_rf_sum, s_lf_sum, w2)
    white = nodes * np.mean(h ** 2 * sw) / (2 * w2)
    if s_lf is None:
        return white
    sl = np.asarray(s_lf, dtype=float)
    if sl.shape != (h.size, f.size) or not np.all(np.isfinite(sl)) or np.any(sl < 0):
        raise ValueError(f"vco_phase_noise: s_lf must be finite, >= 0, of shape {(h.size, f.size)}")
    dc = np.mean(h[:, None] * np.sqrt(sl), axis=0) ** 2
    return white + nodes * dc / (2 * w2)


def _vco_phase_noise_corr(f, h, sw, s_lf, nodes, s_rf_sum, s_lf_sum, w2):
    """vco_phase_noise with the two nodes' correlation (see there)."""
    m = h.size
    if nodes != 2 or m % 2:
        raise ValueError("vco_phase_noise: the sum-current spectra need nodes = 2 and an even number of phases")
    ss = _finite("s_rf_sum", s_rf_sum, 4)
    if ss.size != m or np.any(ss < 0):
        raise ValueError("vco_phase_noise: s_rf_sum must match h and be >= 0")
    hn = np.roll(h, -m // 2)  # outn at phase x: outp's at x + 1/2
    sn = np.roll(sw, -m // 2)
    # the sum's own PSD at phase x is symmetric in the two nodes
    cross = 0.5 * (ss - sw - sn)
    var = h ** 2 * sw + hn ** 2 * sn + 2 * h * hn * cross
    white = np.mean(var) / (2 * w2)
    if s_lf is None:
        return white
    sl = np.asarray(s_lf, dtype=float)
    if sl.shape != (m, f.size) or not np.all(np.isfinite(sl)) or np.any(sl < 0):
        raise ValueError(f"vco_phase_noise: s_lf must be finite, >= 0, of shape {(m, f.size)}")
    if s_lf_sum is None:
        raise ValueError("vco_phase_noise: s_lf_sum must come with s_lf and s_rf_sum")
    sls = np.asarray(s_lf_sum, dtype=float)
    if sls.shape != sl.shape or not np.all(np.isfinite(sls)) or np.any(sls < 0):
        raise ValueError(f"vco_phase_noise: s_lf_sum must be finite, >= 0, of shape {sl.shape}")
    sln = np.roll(sl, -m // 2, axis=0)
    sdiff = np.maximum(2 * sl + 2 * sln - sls, 0.0)
    common = np.mean((h + hn)[:, None] * np.sqrt(sls) / 2, axis=0) ** 2
    diff = np.mean((h - hn)[:, None] * np.sqrt(sdiff) / 2, axis=0) ** 2
    return white + (common + diff) / (2 * w2)


# ---------------------------------------------------------------- DTC spur
def residues(frac_word, n_ticks, bits=20, start=0):
    """The accumulator's residue r[k] in [0, 1) and its carry, tick by tick:
    acc <= acc + frac (mod 2^bits), r[k] the residue that set code k
    (before the update), as rafin_accum does it."""
    if not (0 <= int(frac_word) < 2 ** bits):
        raise ValueError(f"residues: frac_word {frac_word} is not a {bits}-bit word")
    n_ticks = int(n_ticks)
    if n_ticks < 1:
        raise ValueError("residues: n_ticks must be >= 1")
    k = np.arange(n_ticks, dtype=np.int64)
    acc = (int(start) + k * int(frac_word)) % (2 ** bits)
    return acc / float(2 ** bits)


# rafin_accum's mid code C0: the DTC's code while off, and its centre while on
DTC_MID = 128


def dtc_codes(gain_codes, r):
    """The DTC code of each residue as rafin_accum sets it: C0 + floor((r -
    1/2) K), centred on the mid code C0 = DTC_MID, so that its mean does not
    move with the gain K (methods: "Fractional spur from the DTC")."""
    r = _finite("r", r)
    gain_codes = _pos("gain_codes", gain_codes)
    if np.any(r < 0) or np.any(r >= 1):
        raise ValueError("dtc_codes: residues must lie in [0, 1)")
    return DTC_MID + np.floor((r - 0.5) * gain_codes).astype(int)


def dtc_edge_errors(delays_s, gain_codes, r, t_vco):
    """Edge error e[k] (s) of the DTC-corrected feedback against the ideal
    edge, per methods: the divider edge is early by r[k] Tvco and the DTC
    delays it by d(code) - d(C0), code = C0 + floor(K (r[k] - 1/2))
    (dtc_codes, as rafin_accum). So e[k] = d(code) - d(C0) - (r[k] - 1/2)
    Tvco (the constant Tvco / 2 and d(C0) drop out of any spur), which is
    INL(code) + (K LSB - Tvco) (r[k] - 1/2) + q[k] for a line d0 + LSB code
    + INL."""
    d = _finite("delays_s", delays_s, 4)
    t_vco = _pos("t_vco", t_vco)
    code = dtc_codes(gain_codes, r)
    if code.max() >= d.size or code.min() < 0:
        raise ValueError(f"dtc_edge_errors: gain {gain_codes:.2f} asks codes {code.min()}..{code.max()}, "
                         f"beyond the {d.size} codes")
    if d.size <= DTC_MID:
        raise ValueError(f"dtc_edge_errors: {d.size} delays do not reach the mid code {DTC_MID}")
    return d[code] - d[DTC_MID] - (np.asarray(r, dtype=float) - 0.5) * t_vco


def inl_curve(delays_s, last_code):
    """INL (s) of codes 0..last_code about their least-squares line, and the
    line's slope (s per code)."""
    d = _finite("delays_s", delays_s, 4)
    last_code = int(last_code)
    if not 3 <= last_code < d.size:
        raise ValueError(f"inl_curve: last_code {last_code} outside 3..{d.size - 1}")
    x = np.arange(last_code + 1, dtype=float)
    slope, icpt = np.polyfit(x, d[: last_code + 1], 1)
    return d[: last_code + 1] - (icpt + slope * x), float(slope)


def spur_levels(e_s, p: LoopParams, period=None):
    """Output spurs (dBc) of a periodic edge-error sequence e[k] (s, one
    value per reference edge), filtered by the closed loop:
    Phi(fm) = 2 pi f0 |E(fm)| |H(fm)|, level 20 log10(Phi / 2), for every
    line fm = m fref / P, m = 1 .. P/2 (the folded band 0..fref/2), P the
    period (len(e) when not given; the sequence must hold whole periods).
    Returns (frequencies, levels)."""
    e = _finite("e_s", e_s, 2)
    P = e.size if period is None else int(period)
    if P < 2 or e.size % P:
        raise ValueError(f"spur_levels: {e.size} samples are not whole periods of {P}")
    x = np.fft.rfft(e.reshape(-1, P).mean(axis=0))
    m = np.arange(1, x.size)
    if P % 2 == 0:
        amp = np.abs(x[1:]) * 2 / P
        amp[-1] /= 2  # the Nyquist line has no pair
    else:
        amp = np.abs(x[1:]) * 2 / P
    fm = m * p.fref / P
    phi = 2 * np.pi * p.f0 * amp * np.abs(closed_loop(fm, p))
    with np.errstate(divide="ignore"):
        lvl = 20 * np.log10(phi / 2)
    return fm, lvl


def worst_spur(e_s, p: LoopParams, period=None, h_max=None):
    """The largest spur (dBc) and its offset (Hz); see spur_levels. With
    h_max (an upper bound of |H| over 0..fref/2, e.g. closed_loop_peak), the
    closed loop is evaluated only at the lines whose unfiltered amplitude
    times h_max can still beat the largest level found: the same answer
    for a true bound, in far less time for long patterns."""
    if h_max is None:
        fm, lvl = spur_levels(e_s, p, period)
        i = int(np.argmax(lvl))
        return float(lvl[i]), float(fm[i])
    h_max = _pos("h_max", h_max)
    e = _finite("e_s", e_s, 2)
    P = e.size if period is None else int(period)
    if P < 2 or e.size % P:
        raise ValueError(f"worst_spur: {e.size} samples are not whole periods of {P}")
    x = np.fft.rfft(e.reshape(-1, P).mean(axis=0))
    amp = np.abs(x[1:]) * 2 / P
    if P % 2 == 0:
        amp[-1] /= 2
    scale = 2 * np.pi * p.f0
    # the 64 largest lines first, then every line that could still beat them
    top = np.argpartition(amp, -min(64, amp.size))[-min(64, amp.size):]
    best, best_f = -np.inf, float("nan")
    for idx in (top, None):
        if idx is None:
            floor = 10 ** (best / 20) * 2 / (scale * h_max) if np.isfinite(best) else 0.0
            idx = np.nonzero(amp > floor)[0]
            if idx.size == 0:
                break
        fm = (idx + 1) * p.fref / P
        with np.errstate(divide="ignore"):
            lvl = 20 * np.log10(scale * amp[idx] * np.abs(closed_loop(fm, p)) / 2)
        k = int(np.argmax(lvl))
        if lvl[k] > best:
            best, best_f = float(lvl[k]), float(fm[k])
    return best, best_f


def closed_loop_peak(p: LoopParams, n_grid=4000):
    """An upper bound of |H| over 1 kHz..fref/2: the largest |H| on a fine
    log grid, with 1 % to spare (|H| is smooth on that grid's scale)."""
    f = np.logspace(3, math.log10(p.fref / 2), int(n_grid))
    return float(np.max(np.abs(closed_loop(f, p))) * 1.01)


def spur_jitter_rms(e_s, p: LoopParams, period=None, f_lo=10e3, f_hi=30e6):
    """The rms time jitter (s) that the spur lines of a periodic edge-error
    sequence (spur_levels) put into the band f_lo..f_hi: a phase tone of
    amplitude Phi (rad) holds Phi^2 / 2 of phase variance (its two sidebands
    of (Phi / 2)^2 each, 2 int L df), so sigma_t = sqrt(sum Phi^2 / 2) /
    (2 pi f0) over the lines inside the band."""
    fm, lvl = spur_levels(e_s, p, period)
    inside = (fm >= f_lo) & (fm <= f_hi) & np.isfinite(lvl)
    phi = 2 * 10 ** (lvl[inside] / 20)
    return float(math.sqrt(np.sum(phi ** 2 / 2)) / (2 * np.pi * p.f0))


def carries(r):
    """The carry c[k] (0 or 1) of the accumulator into the divider interval
    that ends at edge k, from one whole period of residues r (r[k] =
    r[k-1] + frac - c[k]: the residue falls where the carry came; c[0]
    from the period's last residue)."""
    r = _finite("r", r, 2)
    if np.any(r < 0) or np.any(r >= 1):
        raise ValueError("carries: residues must lie in [0, 1)")
    return (r < np.roll(r, 1)).astype(int)


def divider_edge_errors(r, edge_s):
    """The divider's ratio-dependent edge (s) at each edge k of one whole
    period of residues r: edge_s[(c_before, c_after)], the delay of the
    divider's output edge after an interval of carry c_before (the ratio
    N_int + c_before) that starts an interval of carry c_after, as the
    divider bench measures it (its mean over the table need not be 0: the
    spur reads only its variation)."""
    c = carries(r)
    ca = np.roll(c, -1)
    try:
        tab = {(int(a), int(b)): float(edge_s[(a, b)]) for a in (0, 1) for b in (0, 1)}
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError("divider_edge_errors: edge_s must give (0|1, 0|1) -> s for all four") from exc
    if not all(math.isfinite(v) for v in tab.values()):
        raise ValueError("divider_edge_errors: an edge is not finite")
    out = np.empty(r.size)
    for (a, b), v in tab.items():
        out[(c == a) & (ca == b)] = v
    return out


def trim_offset(offset_s, code, trim_step_s, code_mid=32):
    """The flop's zero (s, against the pump's zero) with its trim at `code`:
    the untrimmed offset less (code - code_mid) steps (a code above the
    middle moves the zero earlier, so the flop reads the feedback led less
    often)."""
    return float(offset_s) - (int(code) - int(code_mid)) * float(trim_step_s)


def worst_of(values, labels):
    """The largest value and its label, whatever the order given."""
    v = _finite("values", values)
    if len(labels) != v.size:
        raise ValueError("worst_of: values and labels differ in length")
    i = int(np.argmax(v))
    return float(v[i]), labels[i]


# ---------------------------------------------------------------- time domain
class LoopSim:
    """The loop as a discrete-time system at the reference edges: between
    edges the filter (states vC1, vcp, vctrl) and the feedback's time
    deviation x (s) evolve by the exact matrix exponential of the
    continuous system; at edge k the PFD sees eps[k] = x[k] + d[k] (d a
    disturbance of the feedback edge, e.g. the DTC's residual) and the pump
    puts the charge Ieff eps[k] on cp. dx/dt = -(Kvco / f0) vctrl: a VCO
    running fast brings the feedback edges earlier."""

    def __init__(self, p: LoopParams):
        self.p = p
        T = 1.0 / p.fref
        a = np.zeros((4, 4))
        # states: v1 (C1 top), vcp, vc (vctrl), x
        a[0, 0], a[0, 1] = -1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1)
        a[1, 0] = 1 / (p.r1 * p.c2)
        a[1, 1] = -1 / (p.r1 * p.c2) - 1 / (p.r3 * p.c2)
        a[1, 2] = 1 / (p.r3 * p.c2)
        a[2, 1], a[2, 2] = 1 / (p.r3 * p.c3), -1 / (p.r3 * p.c3)
        a[3, 2] = -p.kvco / p.f0
        self.phi = linalg.expm(a * T)
        self.b = np.array([0.0, p.ieff / p.c2, 0.0, 0.0])  # charge per second of eps into cp

    def run(self, n_edges, x0=0.0, dist=None, hook=None):
        """Edge errors eps[0..n_edges-1] (s) from a start with the feedback
        late by x0 and the filter at rest. dist[k] adds to edge k; hook(k,
        eps) may return a new disturbance for the next edge (the LMS)."""
        n_edges = int(n_edges)
        st = np.array([0.0, 0.0, 0.0, float(x0)])
        eps = np.empty(n_edges)
        d_next = 0.0
        for k in range(n_edges):
            d = (dist[k] if dist is not None else 0.0) + d_next
            e = st[3] + d
            eps[k] = e
            st = st + self.b * e  # the charge arrives at the edge (pulse << T)
            st = self.phi @ st
            if hook is not None:
                d_next = hook(k, e)
        return eps


def step_response(params: LoopParams, phase0_s, t):
    """Reference-to-feedback edge error (s) at the times t (s, measured from
    the first reference edge; each within a quarter period of an edge)
    after a start with the feedback late by phase0_s and the filter at
    rest."""
    t = _finite("t", t)
    phase0_s = float(phase0_s)
    if not math.isfinite(phase0_s) or phase0_s == 0:
        raise ValueError("step_response: phase0_s must be finite and non-zero")
    T = 1.0 / params.fref
    k = np.rint(t / T).astype(int)
    if np.any(k < 0) or np.any(np.abs(t - k * T) > T / 4):
        raise ValueError("step_response: times must sit on reference edges (k / fref, k >= 0)")
    eps = LoopSim(params).run(int(k.max()) + 1, x0=phase0_s)
    return eps[k]


def step_error_pct(t_meas, err_meas, t_model, err_model, phase0_s):
    """Largest |measured - model| edge error over the measured edges, as a
    share (%) of the starting error phase0_s; the model's response is
    interpolated linearly at the measured times (which must lie inside the
    model's)."""
    tm = _finite("t_meas", t_meas, 2)
    em = _finite("err_meas", err_meas, 2)
    tr = _finite("t_model", t_model, 2)
    er = _finite("err_model", err_model, 2)
    phase0_s = float(phase0_s)
    if tm.size != em.size or tr.size != er.size:
        raise ValueError("step_error_pct: times and errors differ in length")
    if np.any(np.diff(tr) <= 0) or np.any(np.diff(tm) <= 0):
        raise ValueError("step_error_pct: times must rise")
    if tm[0] < tr[0] or tm[-1] > tr[-1]:
        raise ValueError("step_error_pct: measured times outside the model's")
    if not math.isfinite(phase0_s) or phase0_s == 0:
        raise ValueError("step_error_pct: phase0_s must be finite and non-zero")
    diff = em - np.interp(tm, tr, er)
    return float(100 * np.max(np.abs(diff)) / abs(phase0_s))


# ---------------------------------------------------------------- step with the DTC and the LMS
class LmsRtl:
    """rafin_lms (rtl/rafin_lms.sv) tick by tick, in its own integers: the
    gain in Q8.16, the residue in units of 2^-20, the regressor d = res -
    res_prev (the residue's first difference; res_prev the previous tick's
    residue, 0 after reset), the step fields (0..11 steps 0..11, 12..15
    steps -4..-1; shift = field + 4 mod 16, rounding to nearest by adding
    half and shifting right), gear_count updates in the acquisition gear,
    then the tracking gear; the gain clamped to gain_min..gain_max; no IIR
    smoothing (iir_shift 0: the DTC uses the gain itself); rafin_lms's
    centred input at 0 (the first difference on every tick: the loop bench's
    channels are not near integer). tick(sign, res, en) is one falling clock
    edge: sign True when the feedback led (the flop's q = 1)."""

    def __init__(self, gain_q16, step, step_fine, gear_count,
                 gain_min=2097152, gain_max=16777215):
        for name, v in (("step", step), ("step_fine", step_fine)):
            if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not 0 <= int(v) <= 15:
                raise ValueError(f"LmsRtl: {name} {v!r} is not a 4-bit step field")
        if not 0 <= int(gain_q16) < 2 ** 24 or int(gear_count) < 0:
            raise ValueError("LmsRtl: gain must be 24 bits, gear_count >= 0")
        self.gain = int(gain_q16)
        self.step, self.step_fine = int(step), int(step_fine)
        self.gear_count = int(gear_count)
        self.gain_min, self.gain_max = int(gain_min), int(gain_max)
        self.updates = 0
        self.res_prev = 0

    def tick(self, sign, res, en):
        res = int(res)
        if not 0 <= res < 2 ** 20:
            raise ValueError(f"LmsRtl: residue {res} is not 20 bits")
        err = res - self.res_prev
        err_s = err if sign else -err
        field = self.step_fine if self.updates >= self.gear_count else self.step
        shift = (field + 4) % 16
        delta = err_s if shift == 0 else (err_s + (1 << (shift - 1))) >> shift
        if en:
            self.gain = min(max(self.gain + delta, self.gain_min), self.gain_max)
            if self.updates < self.gear_count:
                self.updates += 1
        self.res_prev = res
        return self.gain


def dtc_code_q16(res, gain_q16):
    """rafin_accum's code from the integer residue (units of 2^-20) and the
    Q8.16 gain: C0 + floor((res - 2^19) gain / 2^36)."""
    return DTC_MID + (((int(res) - 2 ** 19) * int(gain_q16)) >> 36)


def loop_step_dtc(p: LoopParams, delays_s, res_ticks, tick0, n_edges, x0_s, t_vco,
                  lms=None, lms_delay=0, gain_ticks=None, freq_error=0.0, pre_eps=None,
                  ref_jitter_s=None):
    """The loop's settling from a start with the DTC and its gain in it, at
    the reference edges (LoopSim), tick by tick as rafin_accum and rafin_lms
    do it.

    Tick i is the divider's falling edge after its rising edge i (counted
    from the logic's reset: the gain log's line i); res_ticks[i] is the
    residue (integer, units of 2^-20) that rafin_lms reads at tick i, the
    one that set the code of the feedback edge just before it; edge j
    (j = 0 .. n_edges-1) is the one before tick tick0 + j, edge 0 the first
    against the steady reference. At tick i the code of the next edge is set,
    code = C0 + ((res_ticks[i + 1] - 2^19) gain) >> 36 (dtc_code_q16) with
    the gain before that tick's update, and the LMS updates with the sign of edge i - tick0 (feedback
    led: eps < 0) and res_ticks[i], when i >= lms_delay. The edge error is
    eps[j] = x[j] + d(code) - d(C0) - (r[j] - 1/2) t_vco (r = res / 2^20;
    delays_s one a code, 0..255), x the loop's state, x[0] = x0_s (the feedback's
    lateness at edge 0 without the DTC's error). The gain comes from `lms`
    (an LmsRtl at the preset; it also ticks through ticks 0..tick0-1, where
    it must not be enabled: the model has no sign there) or, with
    gain_ticks (one Q8.16 gain a tick, as logged), from the log.
    freq_error: the VCO's open-loop relative frequency error (positive:
    fast), a ramp of -freq_error / fref a reference period on x.
    pre_eps: edge errors (s) of edges before edge 0, one a reference
    period, whose charges the filter holds at edge 0 (the reference
    followed the feedback there); the phase at edge 0 is x0_s all the same.
    ref_jitter_s: the reference's edge jitter (s), one value an edge from
    edge 0 (positive: the reference edge late), which the phase detector, the
    pump and the flop all see: eps[j] takes -ref_jitter_s[j].
    Returns (eps (s) per edge, the gain (Q8.16) that set each edge's code)."""
    d = _finite("delays_s", delays_s, 4)
    res = np.asarray(res_ticks)
    n_edges, tick0, lms_delay = int(n_edges), int(tick0), int(lms_delay)
    t_vco = _pos("t_vco", t_vco)
    if res.ndim != 1 or not np.issubdtype(res.dtype, np.integer) or np.any(res < 0) or np.any(res >= 2 ** 20):
        raise ValueError("loop_step_dtc: res_ticks must be 20-bit integers, one a tick")
    if n_edges < 1 or tick0 < 1 or tick0 + n_edges > res.size:
        raise ValueError(f"loop_step_dtc: edges {tick0}..{tick0 + n_edges - 1} need ticks beyond the {res.size} given")
    if (lms is None) == (gain_ticks is None):
        raise ValueError("loop_step_dtc: give either lms or gain_ticks")
    if lms is not None and lms_delay < tick0:
        raise ValueError("loop_step_dtc: the LMS would run before edge 0, where the model has no sign")
    if gain_ticks is not None:
        g_log = np.asarray(gain_ticks)
        if g_log.shape != res.shape or not np.issubdtype(g_log.dtype, np.integer):
            raise ValueError("loop_step_dtc: gain_ticks must be integers, one a tick")
    x0_s = float(x0_s)
    freq_error = float(freq_error)
    if not (math.isfinite(x0_s) and math.isfinite(freq_error)):
        raise ValueError("loop_step_dtc: x0_s and freq_error must be finite")
    pre = np.zeros(0) if pre_eps is None else _finite("pre_eps", pre_eps)
    jit = np.zeros(n_edges) if ref_jitter_s is None else _finite("ref_jitter_s", ref_jitter_s)
    if jit.size < n_edges:
        raise ValueError(f"loop_step_dtc: {jit.size} reference jitter values for {n_edges} edges")
    sim = LoopSim(p)
    st = np.zeros(4)
    for e in pre:  # the filter's charge before the steady start
        st = sim.phi @ (st + sim.b * e)
    st[3] = x0_s
    # ticks before edge 0: the regressor's previous residue runs, the gain holds (the code of edge 0 is set at tick0 - 1)
    gain = None
    for i in range(tick0):
        if lms is not None:
            gain = lms.gain
            lms.tick(False, res[i], False)
        else:
            gain = int(g_log[i])
    eps = np.empty(n_edges)
    gains = np.empty(n_edges, dtype=np.int64)
    ramp = -freq_error / p.fref
    for j in range(n_edges):
        i = tick0 + j
        code = dtc_code_q16(res[i], gain)
        if not 0 <= code < d.size:
            raise ValueError(f"loop_step_dtc: code {code} beyond the {d.size} delays")
        e = st[3] + d[code] - d[DTC_MID] - (res[i] / 2.0 ** 20 - 0.5) * t_vco - jit[j]
        eps[j], gains[j] = e, gain
        st = st + sim.b * e
        st = sim.phi @ st
        st[3] += ramp
        if i + 1 < res.size:  # tick i sets the code of edge j + 1 with the gain before its update
            if lms is not None:
                gain = lms.gain
                lms.tick(e < 0, res[i], i >= lms_delay)
            else:
                gain = int(g_log[i])
    return eps, gains


def period_mean(x, period):
    """Sliding mean of x over `period` consecutive values (len(x) - period
    + 1 values, the k-th the mean of x[k .. k + period - 1])."""
    x = _finite("x", x)
    period = int(period)
    if not 1 <= period <= x.size:
        raise ValueError(f"period_mean: period {period} outside 1..{x.size}")
    c = np.concatenate(([0.0], np.cumsum(x)))
    return (c[period:] - c[:-period]) / period


def step_match_pct(err_meas, err_model, start_error, period, n_span):
    """The model against the measurement on the settling of the starting
    phase error: both edge-error sequences (one value a reference edge, edge
    0 the first against the steady reference) averaged over `period`
    consecutive edges (the fractional pattern's period, which takes out the
    DTC's pattern but keeps its mean), over the first n_span edges; the
    largest |measured - model| of those means as a share (%) of
    |start_error|. Returns (pct, the first edge of the worst mean)."""
    em = _finite("err_meas", err_meas)
    er = _finite("err_model", err_model)
    n_span, period = int(n_span), int(period)
    if period < 1 or n_span < period or em.size < n_span or er.size < n_span:
        raise ValueError(f"step_match_pct: a span of {n_span} edges needs {n_span} of both "
                         f"(given {em.size} and {er.size}) and at least one period of {period}")
    start_error = float(start_error)
    if not math.isfinite(start_error) or start_error == 0:
        raise ValueError("step_match_pct: start_error must be finite and non-zero")
    diff = np.abs(period_mean(em[:n_span], period) - period_mean(er[:n_span], period))
    k = int(np.argmax(diff))
    return float(100 * diff[k] / abs(start_error)), k


# ---------------------------------------------------------------- LMS
# rafin_lms's gain register limits (GAIN_MIN, GAIN_MAX), Q8.16
GAIN_MIN_Q16 = 2097152
GAIN_MAX_Q16 = 2 ** 24 - 1
# the near-integer calibration channel (the logic's calibration
# channel, rafin_cal): NEAR when 0 < f < W_NEAR or f > 2^20 - W_NEAR;
# calibration below the nearest integer M on both sides, at N_cal = M - 1/8
# (the word F_CAL, and nint - 1 for a channel above its integer), for
# CAL_TICKS updates; the LMS and the trim held CAL_HOLD_TICKS ticks (the
# product's shift-add), the last of them loading the gain scaled by N_cal /
# N_t with R29 = round(2^16 / 29)
W_NEAR = 2 ** 14
F_CAL = 7 * 2 ** 17
CAL_TICKS = 16384
CAL_HOLD_TICKS = 24
R29 = 2260


def lms_shift(mu):
    """rafin_lms's shift (4 + step, 0..15) of mu = 2^-step codes per unit of
    the residue's difference (step -4..11). Raises ValueError for any other
    mu (the logic has no other)."""
    mu = float(mu)
    if not math.isfinite(mu) or mu <= 0:
        raise ValueError(f"lms_shift: mu {mu!r} is not a power of two")
    m, e = math.frexp(mu)  # mu = m 2^e, m in [0.5, 1)
    step = 1 - e
    if m != 0.5 or not -4 <= step <= 11:
        raise ValueError(f"lms_shift: mu {mu!r} is not 2^-step with step -4..11")
    return 4 + step


def near_integer(frac_word, int_mode=False):
    """The calibration rule's NEAR: fractional mode and the 20-bit fraction
    within W_NEAR of an integer, f = 0 (integer N) excluded."""
    f = int(frac_word)
    if not 0 <= f < 2 ** 20:
        raise ValueError(f"near_integer: {frac_word!r} is not a 20-bit fraction")
    return (not int_mode) and (0 < f < W_NEAR or f > 2 ** 20 - W_NEAR)


def _frac20(name, frac_word):
    f = int(frac_word)
    if not 0 <= f < 2 ** 20:
        raise ValueError(f"{name}: {frac_word!r} is not a 20-bit fraction")
    return f


def cal_word(frac_word):
    """The calibration word of a channel: 7 x 2^17 (7/8) on both sides of
    its integer M, so that N_cal = M - 1/8 (cal_nint_step gives nint's
    change)."""
    _frac20("cal_word", frac_word)
    return F_CAL


def cal_nint_step(frac_word):
    """The calibration's change of nint: -1 for a channel above its integer
    (f < 2^19: M = nint, N_cal = nint - 1 + 7/8), 0 below it (M = nint + 1)."""
    return -1 if _frac20("cal_nint_step", frac_word) < 2 ** 19 else 0


def cal_delta(frac_word):
    """D = (N_cal - N_t) x 2^20 = 7 x 2^17 - f, less 2^20 when f < 2^19."""
    f = _frac20("cal_delta", frac_word)
    return F_CAL - f - (2 ** 20 if f < 2 ** 19 else 0)


def cal_scaled_gain(k_c, frac_word, gain_min=GAIN_MIN_Q16, gain_max=GAIN_MAX_Q16):
    """The gain that the LMS loads at the end of the calibration for the
    target fraction f: clamp(K_c + ((K_c D R29) >> 36)), D = cal_delta(f)
    (signed), every value a Q8.16 integer, >> an arithmetic shift (floor)."""
    k_c = int(k_c)
    if not 0 <= k_c < 2 ** 24:
        raise ValueError("cal_scaled_gain: K_c must be 24 bits")
    return min(max(k_c + ((k_c * cal_delta(frac_word) * R29) >> 36), int(gain_min)), int(gain_max))


def cal_hold(state, f_cal, hold_ticks=CAL_HOLD_TICKS):
    """The calibration's end as the logic makes it: after the CAL_TICKS
    updates (lms_run's end state `state`) the LMS and the trim hold for
    hold_ticks ticks while the accumulator keeps adding f_cal (the last of
    those ticks, the load tick, too); the regressor's previous residue runs.
    Returns the state after the hold (the gain register still K_c)."""
    out = dict(state)
    acc, acc_next, r_prev = int(state["acc"]), int(state["acc_next"]), int(state["res_prev"])
    for _ in range(int(hold_ticks)):
        r_prev, acc, acc_next = acc, acc_next, (acc_next + int(f_cal)) % 2 ** 20
    out.update(res_prev=r_prev, acc=acc, acc_next=acc_next)
    return out


def cal_handover(state, f):
    """The load at the hold's last tick (`state`: cal_hold's): the gain and
    the smoother set to cal_scaled_gain of the gain register K_c, the gear
    counter restarted (the run at the target must be made with fine=True,
    the tracking gear forced), the trim's code and count and the residues
    carried; the accumulator adds f from the next tick (lms_run's frac_word)."""
    k_t = cal_scaled_gain(state["gain"], f)
    out = dict(state)
    out.update(gain=k_t, smooth=k_t << 7, updates=0)
    return out


def lms_run(p: LoopParams, delays_s, frac_word, gain0, mu, n_ticks, t_vco,
            offset_s=0.0, noise_s=0.0, seed=1, iir_shift=0, trim_step_s=0.0, trim_shifts=(2, 5),
            trim_bits=6, trim_log=None, mu_fine=None, gear_ticks=0, fine=False, start=None,
            end=None, log=None, gain_min=GAIN_MIN_Q16, gain_max=GAIN_MAX_Q16, words=(), pre_word=None,
            centred=None):
    """The sign-error LMS of the DTC gain as rafin_lms, rafin_trim and
    rafin_accum do it, tick by tick in their integers, with the loop's own
    response (LoopSim) and the sign flop in it ("Digital Enhancement
    Techniques for Fractional-N Frequency Synthesizers", sections
    2.3.1-2.3.2). Edge k's residue is r[k] (units of 2^-20): r[0] = 0 and
    r[1] = pre_word (default frac_word: the word the accumulator added at
    the tick before the run), or start["acc"] and start["acc_next"]; then
    r[k + 2] = r[k + 1] + w(k) mod 2^20, w(k) the word the accumulator adds
    at tick k: words[k] for the first len(words) ticks, then frac_word. Its
    code is C0 + ((r[k] - 2^19) Kd) >> 36
    (dtc_code_q16), its error
      eps[k] = loop state + d(code) - d(C0) - (r[k] / 2^20 - 1/2) Tvco   (LoopSim)
    and its sign s[k] = (eps[k] - zero + noise[k] < 0) (the flop: feedback
    led). Tick k (the falling edge after edge k), in rafin_lms's order:
      - the code of edge k + 1 from the DTC's gain Kd as it was before the
        tick: Kd = K (iir_shift 0) or the smoother's S >> 7;
      - the smoother (Q8.23): S <= S + ((K << 7) - S) >>> iir_shift, from
        the gain before the tick (iir_shift 0: S <= K << 7);
      - the gain (Q8.16): K <= clamp(K + (e_s + 2^(sh-1)) >>> sh), e_s =
        +-(r[k] - r[k-1]) by the sign, sh = 4 + step of the gear in use
        (lms_shift: mu = 2^-step), rounding half up, clamped to
        gain_min..gain_max; r[-1] = start["res_prev"] or 0 (res_prev after
        reset); on the ticks c0 <= k < c1 of centred = (c0, c1) (rafin_lms's
        centred = 1: the calibration's ticks at its word) e_s = +-(r[k] -
        2^19), the centred residue, with the same shift, rounding and
        clamp; r[k-1] still runs as the next tick's previous residue;
      - the gear: the acquisition gear (mu) while fewer than gear_ticks
        updates have been made and fine is False, then the tracking gear
        (mu_fine; mu_fine None: mu in both);
      - the trim (rafin_trim, when trim_step_s > 0): an up/down count of
        s[k] (+1: the feedback led), to T = 2^trim_shifts[0] while the LMS
        is in its acquisition gear, 2^trim_shifts[1] in its tracking gear
        (a shift None: the trim holds in that gear, its hold bit set); at
        +-T the code (trim_bits, offset binary from 2^(trim_bits-1)) moves
        one step (+T: up, the flop's zero earlier by trim_step_s,
        trim_offset) and the count clears; the code stops at its ends.
    gain0: the start gain (codes per VCO period), rounded to Q8.16; or
    start, an end state of an earlier run (`end`; cal_hold, cal_handover),
    which sets the gain, the smoother, the gear counter, the residues and
    the trim (gain0 then None). The loop starts at rest each run. end (a dict)
    receives the state after the last tick; log (a dict) receives per tick
    "sign", "res" (r[k]), "gain" and "gain_dtc" (after the tick, Q8.16
    integers), "code" (the code of edge k + 1 set at the tick) and "trim";
    trim_log (a list) gets the trim code of each tick (with the trim on).
    Returns (K per tick after its update, codes per VCO period; eps per
    tick, s)."""
    rng = np.random.default_rng(seed)
    n_ticks = int(n_ticks)
    if n_ticks < 1:
        raise ValueError("lms_run: n_ticks must be >= 1")
    fw = int(frac_word)
    if not 0 <= fw < 2 ** 20:
        raise ValueError(f"lms_run: frac_word {frac_word!r} is not a 20-bit word")
    d = _finite("delays_s", delays_s, 4)
    t_vco = _pos("t_vco", t_vco)
    if d.size < 256:
        raise ValueError(f"lms_run: {d.size} delays do not hold the 256 codes that the gain can ask")
    trim_step_s = float(trim_step_s)
    if not math.isfinite(trim_step_s) or trim_step_s < 0:
        raise ValueError("lms_run: trim_step_s must be finite and >= 0")
    iir_shift = int(iir_shift)
    if not 0 <= iir_shift <= 7:
        raise ValueError("lms_run: iir_shift must be 0..7")
    sh_acq = lms_shift(mu)
    sh_fine = sh_acq if mu_fine is None else lms_shift(mu_fine)
    gear = int(gear_ticks)
    if not 0 <= gear < 2 ** 16:
        raise ValueError("lms_run: gear_ticks must be a 16-bit count")
    g_min, g_max = int(gain_min), int(gain_max)
    code_mid = 2 ** (int(trim_bits) - 1)
    code_max = 2 ** int(trim_bits) - 1
    if start is None:
        if gain0 is None:
            raise ValueError("lms_run: give gain0 or start")
        G = int(round(float(gain0) * 2 ** 16))
        if not 0 <= G < 2 ** 24:
            raise ValueError(f"lms_run: gain {gain0!r} does not fit the 24-bit register")
        S, upd, r_prev, acc0, tcode, tcount = G << 7, 0, 0, 0, code_mid, 0
        acc1 = int(fw if pre_word is None else pre_word) % 2 ** 20
    else:
        if gain0 is not None:
            raise ValueError("lms_run: give gain0 or start, not both")
        try:
            G, S, upd = int(start["gain"]), int(start["smooth"]), int(start["updates"])
            r_prev, acc0, acc1 = int(start["res_prev"]), int(start["acc"]), int(start["acc_next"])
            tcode, tcount = int(start["trim_code"]), int(start["trim_count"])
        except (KeyError, TypeError, ValueError) as exc:
            raise ValueError("lms_run: start must be an end state of lms_run") from exc
    sim = LoopSim(p)
    noise = rng.normal(0.0, noise_s, n_ticks) if noise_s > 0 else np.zeros(n_ticks)
    # The loop of LoopSim.run, tick by tick in plain Python floats and ints
    # (the matrix exponential's 16 entries and the state's 4 as scalars, no
    # small numpy arrays in the loop; the same arithmetic but for the order
    # of the sums in the 4 x 4 product, which moves eps in its last bits)
    (p00, p01, p02, p03), (p10, p11, p12, p13), (p20, p21, p22, p23), (p30, p31, p32, p33) = sim.phi.tolist()
    b1 = float(sim.b[1])  # the pump's charge goes to vcp only
    words = [int(w) for w in words]
    if any(not 0 <= w < 2 ** 20 for w in words) or len(words) > n_ticks:
        raise ValueError("lms_run: words must be 20-bit words, at most one a tick")
    if centred is None:
        c0 = c1 = 0
    else:
        try:
            c0, c1 = (int(c) for c in centred)
        except (TypeError, ValueError) as exc:
            raise ValueError("lms_run: centred must be a pair of ticks (c0, c1)") from exc
        if not 0 <= c0 <= c1 <= n_ticks:
            raise ValueError(f"lms_run: centred ticks {centred!r} outside 0..{n_ticks}")
    steps = np.full(n_ticks + 1, fw, dtype=np.int64)
    steps[0] = (acc1 - acc0) % 2 ** 20
    steps[1:1 + len(words)] = words
    r_all = (acc0 + np.cumsum(np.concatenate(([0], steps)))) % (2 ** 20)  # r[0] .. r[n_ticks + 1]
    r_int = r_all[:n_ticks + 1]
    rl = r_int.tolist()
    rcl = (r_int - 2 ** 19).tolist()
    rtl = ((r_int / 2.0 ** 20 - 0.5) * t_vco).tolist()
    nl = noise.tolist()
    dl = d.tolist()
    d0 = dl[DTC_MID]
    mid = DTC_MID
    ks = np.empty(n_ticks)
    eps = np.empty(n_ticks)
    zero = trim_offset(offset_s, tcode, trim_step_s, code_mid)
    do_trim = trim_step_s > 0
    t_acq = None if trim_shifts[0] is None else 2 ** int(trim_shifts[0])
    t_fine = None if trim_shifts[1] is None else 2 ** int(trim_shifts[1])
    h_acq = 1 << (sh_acq - 1) if sh_acq > 0 else 0
    h_fine = 1 << (sh_fine - 1) if sh_fine > 0 else 0
    fine = bool(fine)
    keep = log is not None
    sl, gl, gdl, cl, tl = [], [], [], [], []
    s0 = s1 = s2 = s3 = 0.0
    gd = G if iir_shift == 0 else S >> 7
    code = mid + ((rcl[0] * gd) >> 36)
    dnext = dl[code] - d0 - rtl[0]
    for k in range(n_ticks):
        e = s3 + dnext
        eps[k] = e
        s1 = s1 + b1 * e
        s0, s1, s2, s3 = (p00 * s0 + p01 * s1 + p02 * s2 + p03 * s3,
                          p10 * s0 + p11 * s1 + p12 * s2 + p13 * s3,
                          p20 * s0 + p21 * s1 + p22 * s2 + p23 * s3,
                          p30 * s0 + p31 * s1 + p32 * s2 + p33 * s3)
        led = (e - zero + nl[k]) < 0
        # the code of edge k + 1, from the DTC's gain before this tick
        code = mid + ((rcl[k + 1] * gd) >> 36)
        dnext = dl[code] - d0 - rtl[k + 1]
        in_fine = fine or upd >= gear
        # the smoother from the gain before the update
        S = S + (((G << 7) - S) >> iir_shift) if iir_shift else G << 7
        rk = rl[k]
        if c0 <= k < c1:  # the calibration's regressor: the centred residue
            err = rcl[k] if led else -rcl[k]
        else:
            err = rk - r_prev if led else r_prev - rk
        if in_fine:
            delta = (err + h_fine) >> sh_fine
        else:
            delta = (err + h_acq) >> sh_acq
        G += delta
        if G < g_min:
            G = g_min
        elif G > g_max:
            G = g_max
        if upd < gear:
            upd += 1
        r_prev = rk
        if do_trim:
            lim = t_fine if in_fine else t_acq
            if lim is not None:
                tcount += 1 if led else -1
                if tcount >= lim:
                    tcount = 0
                    if tcode < code_max:
                        tcode += 1
                        zero = trim_offset(offset_s, tcode, trim_step_s, code_mid)
                elif tcount <= -lim:
                    tcount = 0
                    if tcode > 0:
                        tcode -= 1
                        zero = trim_offset(offset_s, tcode, trim_step_s, code_mid)
            if trim_log is not None:
                trim_log.append(tcode)
        ks[k] = G
        gd = G if iir_shift == 0 else S >> 7
        if keep:
            sl.append(led)
            gl.append(G)
            gdl.append(gd)
            cl.append(code)
            tl.append(tcode)
    ks /= 2.0 ** 16
    if end is not None:
        end.update(gain=G, smooth=S, updates=upd, res_prev=r_prev, acc=rl[n_ticks], acc_next=int(r_all[n_ticks + 1]),
                   trim_code=tcode, trim_count=tcount, in_fine=fine or upd >= gear)
    if keep:
        log.update(sign=np.array(sl, dtype=bool), res=r_int[:n_ticks].copy(), gain=np.array(gl, dtype=np.int64),
                   gain_dtc=np.array(gdl, dtype=np.int64), code=np.array(cl, dtype=np.int64),
                   trim=np.array(tl, dtype=np.int64))
    return ks, eps


def lms_cal_run(p_cal: LoopParams, p: LoopParams, delays_s, frac_word, gain0, mu, n_ticks, t_vco,
                cal_ticks=CAL_TICKS, hold_ticks=CAL_HOLD_TICKS, cal_seed=None, cal=None, **kw):
    """lms_run with the calibration rule for a NEAR channel (near_integer),
    in the logic's ticks (the logic's calibration channel, rafin_cal):
    the accumulator adds the target word f at the LMS's first update tick
    and f_cal (cal_word) from the next; the LMS runs from gain0 in its
    ordinary gears for cal_ticks updates (the loop p_cal at N_cal = M - 1/8,
    M the integer nearest N, and its VCO period), its regressor the
    residue's first difference at the first update (the tick that enters
    CAL, cal_word still 0) and the centred residue r - 2^19 at the other
    cal_ticks - 1 (rafin_lms's centred = cal_word: lms_run's centred = (1,
    cal_ticks)); the LMS and the trim hold hold_ticks ticks (cal_hold), the
    accumulator still at f_cal, and the last of them loads the scaled gain
    into the gain and the smoother (cal_handover); from the next tick the
    accumulator adds f and the LMS runs n_ticks in the tracking gear, the
    trim's state carried. The loop's state restarts at rest at the switch
    (the model does not follow the loop's re-settling from the 1/8 word,
    which takes about 1-2 us). kw go to both runs (offset, noise, trim,
    gears); the calibration's noise uses cal_seed (default seed + 1). cal:
    the calibration (K trace, state after the hold, the target word) of an
    earlier call with the same arguments, to reuse; the calibration depends
    on the target word (its step of f at the first tick shifts every later
    residue by f), so a calibration of another word is refused. Returns (K
    of the calibration's ticks, K of the hold's ticks (the last one the
    loaded K_t), K of the target's ticks, eps of the target's ticks, the
    calibration)."""
    fw = int(frac_word)
    if not near_integer(fw):
        raise ValueError(f"lms_cal_run: the word {fw} is not NEAR")
    if "centred" in kw:
        raise ValueError("lms_cal_run: the calibration's ticks set the centred regressor; centred is not an argument")
    f_cal = cal_word(fw)
    if cal is None:
        seed = kw.get("seed", 1)
        kc = dict(kw)
        kc["seed"] = seed + 1 if cal_seed is None else cal_seed
        for key in ("fine", "trim_log", "end", "log", "words", "pre_word"):
            kc.pop(key, None)
        state = {}
        k_cal, _ = lms_run(p_cal, delays_s, f_cal, gain0, mu, cal_ticks, 1 / (p_cal.n * p_cal.fref), end=state,
                           words=(fw,), pre_word=fw, centred=(1, cal_ticks), **kc)
        cal = (k_cal, cal_hold(state, f_cal, hold_ticks), fw)
    k_cal, held, cal_fw = cal
    if cal_fw != fw:
        raise ValueError(f"lms_cal_run: the calibration given was made for the word {cal_fw}, not {fw}")
    start = cal_handover(held, fw)
    k_hold = np.full(int(hold_ticks), held["gain"] / 2.0 ** 16)
    if k_hold.size:
        k_hold[-1] = start["gain"] / 2.0 ** 16  # the load tick
    kt = dict(kw)
    kt["fine"] = True
    k_t, eps = lms_run(p, delays_s, fw, None, mu, n_ticks, t_vco, start=start, **kt)
    return k_cal, k_hold, k_t, eps, cal


def settle_time(k_trace, target, rel, tick_s):
    """The time (s) from the trace's start (its first value at time 0, one
    value a tick of tick_s) after which |k / target - 1| <= rel at every
    later value through the trace's end; None when its last value is
    outside (never within the bound for good)."""
    k = _finite("k_trace", k_trace)
    target = _pos("target", target)
    rel = _pos("rel", rel)
    tick_s = _pos("tick_s", tick_s)
    out = np.abs(k / target - 1) > rel
    if out[-1]:
        return None
    bad = np.flatnonzero(out)
    return 0.0 if bad.size == 0 else float((bad[-1] + 1) * tick_s)


def lms_mu(field):
    """mu (codes per unit of residue) of rafin_lms's 4-bit step field: the
    field is a step of -4..11, 0..11 being steps 0..11 (mu = 1 .. 2^-11) and
    12..15 steps -4..-1 (mu = 16, 8, 4, 2). Raises ValueError outside 0..15."""
    if isinstance(field, bool) or not isinstance(field, (int, np.integer)) or not 0 <= int(field) <= 15:
        raise ValueError(f"lms_mu: {field!r} is not a 4-bit step field")
    step = int(field) if int(field) < 12 else int(field) - 16
    return 2.0 ** -step


def lms_error_pct(k_trace, final, tick):
    """|K[tick] - final| / final in %."""
    k_trace = _finite("k_trace", k_trace)
    final = _pos("final", final)
    tick = int(tick)
    if not 0 <= tick < k_trace.size:
        raise ValueError(f"lms_error_pct: tick {tick} outside the trace of {k_trace.size}")
    return float(100 * abs(k_trace[tick] - final) / final)

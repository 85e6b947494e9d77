"""Tests of rafin.model: known answers for the loop, the noise and jitter,
the DTC spur and the LMS; the worst picked in both orders; bad input fails.
"""

import math
import shutil
import subprocess
from pathlib import Path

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
TRACE_TB = Path(__file__).resolve().parent / "cases" / "lms_trace_tb.sv"
RTL = Path(__file__).resolve().parents[1] / "rtl"


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed: the RTL trace cannot be made"
    return path


def _rtl_trace(tmp_path, signs, **par):
    """rafin_accum, rafin_lms and rafin_trim in Icarus (tests/cases/
    lms_trace_tb.sv) driven by the sign sequence: one row a tick (tick,
    residue read, gain, gain_dtc, code set, trim code after it)."""
    (tmp_path / "signs.txt").write_text("".join("1\n" if x else "0\n" for x in signs))
    argv = [_tool("iverilog"), "-g2012", "-s", "lms_trace_tb", "-o", str(tmp_path / "t.vvp")]
    argv += [f"-Plms_trace_tb.{k}={v}" for k, v in dict(par, N=len(signs)).items()]
    argv += [str(RTL / "rafin_accum.sv"), str(RTL / "rafin_lms.sv"), str(TRACE_TB)]
    built = subprocess.run(argv, capture_output=True, text=True)
    assert built.returncode == 0, f"iverilog failed:\n{built.stdout}{built.stderr}"
    ran = subprocess.run([_tool("vvp"), "-n", str(tmp_path / "t.vvp")], capture_output=True, text=True,
                         cwd=tmp_path)
    assert ran.returncode == 0, f"vvp failed:\n{ran.stdout}{ran.stderr}"
    rows = np.loadtxt(tmp_path / "trace.txt", dtype=np.int64, ndmin=2)
    assert rows.shape == (len(signs) + 1, 6) and np.array_equal(rows[:, 0], np.arange(len(signs) + 1))
    return rows


# (start, iir_shift, frac word, nint, gain_min / gain_max in codes (None: the register's), gear,
#  the centred regressor's ticks (c0, c1) or None, the run's ticks)
LMS_TRACE_CASES = [
    # N = 29.7000 (the word 4 mod 8: exact halves at the acquisition's shift 3), both gears, smoother
    (0.7, 3, 734004, 29, None, None, 300, None, 3000),
    # N = 28.99622 (473 kHz from 29; the word 128 mod 256: exact halves at the tracking's shift 8)
    (1.3, 3, 2 ** 20 - 3968, 28, None, None, 300, None, 3000),
    # no smoother (the gain itself to the DTC), the floor clamp from +30 %
    (1.3, 0, 734004, 29, (-4.0, None), None, 2000, None, 3000),
    # the ceiling clamp from -30 %, smoother of shift 1
    (0.7, 1, 262144, 29, None, 5.0, 2000, None, 3000),
    # the calibration's regressor: N = 28.875 (the word 7 x 2^17), the centred residue res - 2^19 on
    # ticks 1..3499 (both gears in it), the first difference on tick 0 and from tick 3500 on (the
    # switch back, res_prev running through), 5000 ticks. A copy of rafin/model.py centring at 2^18
    # in place of 2^19 fails this case at the gain (2026-12-22, Icarus 13.0), and so does a copy of
    # rafin_lms.sv with the same slip (21'sd262144); a copy of this bench whose centred input is one
    # tick late (CEN_FROM + 2) fails at the gain too.
    (1.3, 3, 7 * 2 ** 17, 28, None, None, 300, (1, 3500), 5000),
]


@pytest.mark.parametrize("start,iir,frac,nint,lo,hi,gear,cen,n_ticks", LMS_TRACE_CASES)
def test_lms_run_is_the_rtl_tick_by_tick(tmp_path, start, iir, frac, nint, lo, hi, gear, cen, n_ticks):
    """lms_run in its loop; its signs and residues through the RTL
    (rafin_accum, rafin_lms with its smoother, rafin_trim in Icarus): the
    gain, the smoothed gain, every code and the trim code equal tick by
    tick, and the edges those of LoopSim with the RTL's codes; with the
    centred regressor (rafin_lms's centred, lms_run's centred) on a span of
    ticks too."""
    n = nint + frac / 2 ** 20
    p = design(n=n)
    t_vco = 1 / (n * 125e6)
    lsb = 2.3e-12
    d = np.arange(256) * lsb + 0.4e-12 * np.sin(np.arange(256) / 5.0) + 200e-12
    k0 = t_vco / lsb * start
    g0 = round(k0 * 2 ** 16)
    g_min = model.GAIN_MIN_Q16 if lo is None else g0 + round(lo[0] * 2 ** 16)
    g_max = model.GAIN_MAX_Q16 if hi is None else g0 + round(hi * 2 ** 16)
    log, tl = {}, []
    k, e = model.lms_run(p, d, frac, k0, 2.0, n_ticks, t_vco, offset_s=-1.4e-12, noise_s=0.4e-12, seed=2,
                         trim_step_s=0.4e-12, trim_shifts=(2, 5), trim_log=tl, mu_fine=2 ** -4, gear_ticks=gear,
                         iir_shift=iir, log=log, gain_min=g_min, gain_max=g_max, centred=cen)
    c0, c1 = cen if cen is not None else (0, 0)
    rows = _rtl_trace(tmp_path, log["sign"], GAIN0=g0, GMIN=g_min, GMAX=g_max, NINT=nint, FRAC=frac, STEP=15,
                      STEP_FINE=4, GEAR=gear, IIR=iir, CEN_FROM=c0, CEN_TO=c1)
    # RTL tick i + 1 is the model's tick i (the RTL's tick 0 runs with en = 0)
    assert np.array_equal(rows[1:, 1], log["res"])
    assert np.array_equal(rows[1:, 2], log["gain"])
    assert np.array_equal(rows[1:, 3], log["gain_dtc"])
    assert np.array_equal(rows[1:, 4], log["code"])
    assert np.array_equal(rows[1:, 5], log["trim"]) and list(log["trim"]) == tl
    assert np.array_equal(np.round(k * 2 ** 16).astype(np.int64), log["gain"])
    # the edges: LoopSim with the RTL's codes (edge 0's set at its tick 0)
    codes = rows[:-1, 4]
    r = log["res"] / 2 ** 20
    ref = model.LoopSim(p).run(n_ticks, dist=d[codes] - d[128] - (r - 0.5) * t_vco)
    assert np.max(np.abs(e - ref)) < 1e-20 and np.max(np.abs(ref)) > 1e-12
    # the case exercises what it is there for
    if iir:
        assert np.any(log["gain"] != log["gain_dtc"])
    else:
        assert np.array_equal(log["gain"], log["gain_dtc"])
    if lo is not None:
        assert np.sum(log["gain"] == g_min) > 50
    if hi is not None:
        assert np.sum(log["gain"] == g_max) > 50
    if lo is None and hi is None:
        assert len(set(tl)) > 2  # the trim moved (a clamped gain keeps the sign balanced)
    # the gain moved toward the optimum by more than a code
    assert abs(log["gain"][-1] - g0) > 2 ** 16
    if cen is not None:
        # the centred span decides: the first difference on those ticks gives other gains
        k_d, _ = model.lms_run(p, d, frac, k0, 2.0, n_ticks, t_vco, offset_s=-1.4e-12, noise_s=0.4e-12, seed=2,
                               trim_step_s=0.4e-12, trim_shifts=(2, 5), mu_fine=2 ** -4, gear_ticks=gear,
                               iir_shift=iir, gain_min=g_min, gain_max=g_max)
        assert not np.array_equal(np.round(k_d * 2 ** 16).astype(np.int64), log["gain"])
        assert c0 < gear < c1 < n_ticks  # both gears in the span, and the switch back inside the run


def test_lms_run_update_reaches_the_code_two_ticks_later():
    # a single update: one tick with d != 0 (the residue steps from 0 to
    # 1/2 at tick 1, then stays); with the smoother it reaches the code of
    # the edge two ticks on, without it one tick on
    p = design(n=29.0)
    t_vco = 1 / (29 * 125e6)
    d = np.arange(256) * 2e-12 + 200e-12
    for iir, lag in ((0, 1), (1, 2)):
        st = {"gain": 100 << 16, "smooth": 100 << 23, "updates": 0, "res_prev": 0, "acc": 0,
              "acc_next": 2 ** 19, "trim_code": 32, "trim_count": 0}
        log = {}
        # frac 2^19: residues 0, 1/2, 0, 1/2, ...
        model.lms_run(p, d, 2 ** 19, None, 16.0, 6, t_vco, start=st, iir_shift=iir, log=log)
        g = log["gain"]
        # tick 0: d = 0 - 0: no update; tick 1: d = +1/2 x 16 codes = 8 codes by the sign
        assert g[0] == 100 << 16 and abs(g[1] - (100 << 16)) == 8 << 16
        gd = log["gain_dtc"]
        assert gd[0] == 100 << 16
        # the code set at tick i uses the DTC's gain before tick i
        first = int(np.flatnonzero(gd != 100 << 16)[0])
        assert first == (1 if iir == 0 else 2) and lag == first
        # code of edge 1 (set at tick 0, residue 1/2): C0 whatever the gain
        assert log["code"][0] == 128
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


# ---------------------------------------------------------------- the near-integer calibration rule
def test_near_integer_and_cal_word_edges():
    w = model.W_NEAR
    assert w == 2 ** 14
    assert model.near_integer(1) and model.near_integer(w - 1) and not model.near_integer(w)
    assert model.near_integer(2 ** 20 - w + 1) and not model.near_integer(2 ** 20 - w)
    assert not model.near_integer(0)  # integer N
    assert not model.near_integer(5, int_mode=True)
    # one calibration channel, 1/8 below the integer, on both sides
    assert model.cal_word(100) == model.cal_word(2 ** 20 - 100) == 7 * 2 ** 17
    assert model.cal_nint_step(100) == -1 and model.cal_nint_step(2 ** 19 - 1) == -1
    assert model.cal_nint_step(2 ** 19) == 0 and model.cal_nint_step(2 ** 20 - 100) == 0
    # D = (N_cal - N_t) 2^20: 29 - 1/8 against 29 + 100 / 2^20 and 29 - 100 / 2^20
    assert model.cal_delta(100) == -(2 ** 17 + 100) and model.cal_delta(2 ** 20 - 100) == -(2 ** 17 - 100)
    with pytest.raises(ValueError):
        model.near_integer(2 ** 20)
    with pytest.raises(ValueError):
        model.cal_word(-1)


def test_cal_scaled_gain_known_answers():
    # K_c = 120 codes at N_cal = 28.875; the target 29 + 100 / 2^20: D = -(2^17 + 100) = -131172,
    # 7864320 x -131172 x 2260 = -2 331 367 597 670 400, >> 36 (floor): -33926
    k_c = 120 * 2 ** 16
    assert model.cal_scaled_gain(k_c, 100) == 7864320 - 33926
    # about K_c D / (2^20 x 29): -0.43 % (the calibration 1/8 below a target above the integer, its optimum
    # Tref / (N LSB) higher: the gain scales down)
    assert (model.cal_scaled_gain(k_c, 100) / k_c - 1) == pytest.approx(-131172 / 2 ** 20 / 29, rel=3e-4, abs=0)
    # below the integer: D = 7 x 2^17 - (2^20 - 100) = -(2^17 - 100)
    d = -(2 ** 17 - 100)
    got = model.cal_scaled_gain(k_c, 2 ** 20 - 100)
    assert got == k_c + math.floor(k_c * d * 2260 / 2 ** 36) and got < k_c
    # the floor of a negative product (not truncation toward zero): 2^16 x -(2^17 + 1) x 2260 / 2^36 = -282.5...
    assert model.cal_scaled_gain(2 ** 16, 1, gain_min=0) == 2 ** 16 - 283
    # clamped to the register's limits
    assert model.cal_scaled_gain(model.GAIN_MIN_Q16 + 10, 1) == model.GAIN_MIN_Q16
    with pytest.raises(ValueError):
        model.cal_scaled_gain(2 ** 24, 1)
    with pytest.raises(ValueError):
        model.cal_scaled_gain(k_c, 2 ** 20)


def test_cal_run_in_the_logics_ticks():
    """The calibration's sequence: the target word f at the LMS's first
    tick, f_cal from the next for the calibration's updates, the LMS and
    the trim held 24 ticks (the accumulator still at f_cal), the last of
    them loading the scaled gain; then f, in the tracking gear, the trim's
    state carried. The regressor: the first difference at the first update
    (rafin_cal's entry tick, cal_word 0), the centred residue r - 2^19 at
    the other calibration updates (cal_word 1), the first difference at the
    target."""
    p_cal = design(n=28.875)
    p = design(n=29.0 + 2000 / 2 ** 20)
    lsb = 2.3e-12
    t_vco = 1 / (p.n * 125e6)
    d = np.arange(256) * lsb + 200e-12
    kw = dict(offset_s=-2e-12, noise_s=0.3e-12, seed=3, trim_step_s=0.5e-12, trim_shifts=(2, 5),
              mu_fine=2 ** -4, gear_ticks=600, iir_shift=3)
    f, fc = 2000, 7 * 2 ** 17
    # the calibration alone, as lms_cal_run makes it: its residues 0, f, 2f, 2f + f_cal, ...
    log_c, st = {}, {}
    k_c_tr, _ = model.lms_run(p_cal, d, fc, t_vco / lsb * 1.3, 2.0, 1500, 1 / (28.875 * 125e6), end=st,
                              words=(f,), pre_word=f, log=log_c, centred=(1, 1500), **dict(kw, seed=4))
    assert list(log_c["res"][:5]) == [0, f, 2 * f, 2 * f + fc, (2 * f + 2 * fc) % 2 ** 20]
    # tick 0: d = r[0] - 0 = 0, no update (the centred residue would move the gain 2^16 LSB); tick 1:
    # x = f - 2^19 by the sign at shift 3 (mu = 2 codes), rounded half up
    g0 = round(t_vco / lsb * 1.3 * 2 ** 16)
    x1 = f - 2 ** 19 if log_c["sign"][1] else 2 ** 19 - f
    assert log_c["gain"][0] == g0 and log_c["gain"][1] == g0 + ((x1 + 4) >> 3)
    k_fd, _ = model.lms_run(p_cal, d, fc, t_vco / lsb * 1.3, 2.0, 1500, 1 / (28.875 * 125e6), words=(f,), pre_word=f,
                            **dict(kw, seed=4))
    assert not np.array_equal(k_fd, k_c_tr)
    assert st["acc"] == (2 * f + 1498 * fc) % 2 ** 20 and st["acc_next"] == (st["acc"] + fc) % 2 ** 20
    held = model.cal_hold(st, fc)
    # 24 ticks: the residue read at the last of them, and the two after it, all stepped by f_cal
    assert held["res_prev"] == (st["acc"] + 23 * fc) % 2 ** 20
    assert held["acc"] == (st["acc"] + 24 * fc) % 2 ** 20 and held["acc_next"] == (st["acc"] + 25 * fc) % 2 ** 20
    assert held["gain"] == st["gain"] and held["trim_code"] == st["trim_code"] and held["updates"] == 600
    log = {}
    k_cal, k_hold, k_t, eps, cal = model.lms_cal_run(p_cal, p, d, f, t_vco / lsb * 1.3, 2.0, 3000, t_vco,
                                                     cal_ticks=1500, log=log, **kw)
    assert np.array_equal(k_cal, k_c_tr) and cal[1] == held
    assert k_cal.size == 1500 and k_hold.size == 24 and k_t.size == 3000 and eps.size == 3000
    k_t0 = model.cal_scaled_gain(st["gain"], f)
    assert k_t0 < st["gain"]  # N_cal = 28.875 below the target, its optimum Tref / (N LSB) higher: the gain scales down
    assert np.all(k_hold[:-1] == st["gain"] / 2 ** 16) and k_hold[-1] == k_t0 / 2 ** 16
    # the target: its residues the hold's, then the load tick's f_cal step, then f
    assert list(log["res"][:3]) == [held["acc"], held["acc_next"], (held["acc_next"] + f) % 2 ** 20]
    # the first tick's update from K_t in the tracking gear (shift 8, at most
    # 2^12 LSB), the DTC's gain starting at K_t, the trim's code carried
    assert log["gain_dtc"][0] == k_t0 and abs(log["gain"][0] - k_t0) <= 2 ** 12
    assert st["trim_code"] != 32 and abs(int(log["trim"][0]) - st["trim_code"]) <= 1
    # a calibration is reused only for its own word; a target that is not NEAR is refused
    _, _, k_t2, _, _ = model.lms_cal_run(p_cal, p, d, f, t_vco / lsb * 1.3, 2.0, 3000, t_vco, cal=cal, **kw)
    assert np.array_equal(k_t, k_t2)
    with pytest.raises(ValueError):
        model.lms_cal_run(p_cal, p, d, f + 16, t_vco / lsb * 1.3, 2.0, 3000, t_vco, cal=cal, **kw)
    with pytest.raises(ValueError):
        model.lms_cal_run(p_cal, p, d, 2 ** 18, t_vco / lsb * 1.3, 2.0, 3000, t_vco, **kw)
    with pytest.raises(ValueError):  # the calibration sets its regressor's ticks itself
        model.lms_cal_run(p_cal, p, d, f, t_vco / lsb * 1.3, 2.0, 3000, t_vco, centred=(0, 10), **kw)
    for bad in ((5, 2), (0, 1501), (-1, 3), "ab", 7):
        with pytest.raises(ValueError):
            model.lms_run(p_cal, d, fc, 120.0, 2.0, 1500, 1 / (28.875 * 125e6), centred=bad)


def test_lms_shift_of_each_mu():
    assert model.lms_shift(2.0) == 3 and model.lms_shift(16.0) == 0 and model.lms_shift(2 ** -4) == 8
    assert model.lms_shift(2 ** -11) == 15
    assert [model.lms_shift(model.lms_mu(f)) for f in range(16)] == [(f + 4) % 16 for f in range(16)]
    for bad in (3.0, 32.0, 2 ** -12, 0.0, float("nan")):
        with pytest.raises(ValueError):
            model.lms_shift(bad)


def test_settle_time_known_answers():
    # 100 (1 + 0.3 exp(-t / tau)), tau = 1000 ticks of 8 ns: within 2 % from
    # t = tau ln(15), within 0.5 % from tau ln(60)
    tick = 8e-9
    k = np.arange(20000)
    trace = 100 * (1 + 0.3 * np.exp(-k / 1000.0))
    t2 = model.settle_time(trace, 100.0, 0.02, tick)
    assert t2 == pytest.approx(1000 * math.log(15) * tick, abs=1.01 * tick)
    t05 = model.settle_time(trace, 100.0, 0.005, tick)
    assert t05 == pytest.approx(1000 * math.log(60) * tick, abs=1.01 * tick)
    # from below the same (the bound is on |k / target - 1|)
    assert model.settle_time(200 - trace, 100.0, 0.02, tick) == pytest.approx(t2, abs=1.01 * tick)
    # a trace that leaves the band again counts from its last entry
    bumped = trace.copy()
    bumped[15000] = 103.0
    assert model.settle_time(bumped, 100.0, 0.02, tick) == pytest.approx(15001 * tick, rel=1e-12, abs=0)
    # never within at the end: None; within from the start: 0
    assert model.settle_time(trace[:5000], 100.0, 0.001, tick) is None  # 0.2 % off at its end
    assert model.settle_time(np.full(10, 100.5), 100.0, 0.01, tick) == 0.0
    with pytest.raises(ValueError):
        model.settle_time(trace, 0.0, 0.02, tick)
    with pytest.raises(ValueError):
        model.settle_time([], 100.0, 0.02, tick)


def test_lms_run_bad_input():
    p = design(n=29.25)
    t_vco = 1 / (29.25 * 125e6)
    d = np.arange(256) * 2.3e-12 + 200e-12
    ok = dict(gain0=120.0, mu=2.0, n_ticks=10, t_vco=t_vco)
    model.lms_run(p, d, 2 ** 18, **ok)
    st = {"gain": 120 << 16, "smooth": 120 << 23, "updates": 0, "res_prev": 0, "acc": 0, "acc_next": 2 ** 18,
          "trim_code": 32, "trim_count": 0}
    for bad in (dict(ok, mu=3.0), dict(ok, gain0=300.0), dict(ok, gain0=None), dict(ok, iir_shift=8),
                dict(ok, gear_ticks=2 ** 16), dict(ok, n_ticks=0)):
        with pytest.raises(ValueError):
            model.lms_run(p, d, 2 ** 18, **bad)
    with pytest.raises(ValueError):  # fewer than the 256 codes the gain can ask
        model.lms_run(p, d[:200], 2 ** 18, **ok)
    with pytest.raises(ValueError):  # a start state and a start gain
        model.lms_run(p, d, 2 ** 18, start=st, **ok)
    with pytest.raises(ValueError):  # a start state without its trim
        model.lms_run(p, d, 2 ** 18, None, 2.0, 10, t_vco, start={k: v for k, v in st.items() if k != "trim_code"})
    with pytest.raises(ValueError):
        model.lms_run(p, d, 2 ** 20, **ok)

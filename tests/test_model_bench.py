"""Tests of the model bench's own measurement helpers (benches/model_tb.py):
values with units, the tuning segments' frequencies, the pump's gain from
its cycle charges, the filter's devices read from the netlist, and each
kick's phase step in the impulse-sensitivity record. Known-answer signals,
tight enough to catch a factor of 2 or a swapped sign; garbled or missing
input must end the bench (SystemExit, non-zero)."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
_SPEC = importlib.util.spec_from_file_location("model_tb", ROOT / "benches" / "model_tb.py")
mtb = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(mtb)


def _fails(fn, *args, **kw):
    with pytest.raises(SystemExit) as stop:
        fn(*args, **kw)
    assert stop.value.code != 0


# ---- values with units --------------------------------------------------
def test_si_reads_the_units_the_netlists_use():
    assert mtb.si("5f") == pytest.approx(5e-15, rel=1e-6, abs=0)
    assert mtb.si("0.5f") == pytest.approx(0.5e-15, rel=1e-6, abs=0)
    assert mtb.si("10") == pytest.approx(10.0, rel=1e-6, abs=0)
    assert mtb.si("1meg") == pytest.approx(1e6, rel=1e-6, abs=0)  # not milli
    assert mtb.si("2m") == pytest.approx(2e-3, rel=1e-6, abs=0)
    assert mtb.si("3p") == pytest.approx(3e-12, rel=1e-6, abs=0)


def test_si_refuses_garbled_values():
    for bad in ("", "f5", "5x", "abc"):
        _fails(mtb.si, bad)


# ---- filter devices and wire loads from the netlist ---------------------
LF_TEXT = """* a header line
.subckt rafin_lf cp vctrl hold vmid vss
XR1 cp c1t vss rppd w=2u l=61.64u
XC1 c1t vss cap_cmim w=70.7u l=70.7u m=10
XC2 cp vss cap_cmim w=48.95u l=48.95u
XR3 cp vctrl vss rppd w=1u l=58.11u
XC3 vctrl vss cap_cmim w=23.05u l=23.05u
XMh1 c1t hold vmid vss sg13_lv_nmos w=8u l=0.13u ng=4
Cw_c1t c1t vss 20f
Cw_cp cp vss 5f
Cw_vctrl vctrl vss 5f
.ends rafin_lf
.subckt other a b
Cw_cp cp vss 1p
.ends other
"""


def test_subckt_text_takes_only_the_named_subcircuit(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(LF_TEXT)
    body = mtb.subckt_text(str(net), "rafin_lf")
    assert body.startswith(".subckt rafin_lf")
    assert "XC3" in body and "other" not in body and "1p" not in body
    _fails(mtb.subckt_text, str(net), "rafin_none")


def test_filter_devices_and_wire_loads_are_read_by_node():
    body = LF_TEXT.split(".subckt other")[0]
    devs = mtb.lf_devices(body)
    assert [d[0] for d in devs] == ["XR1", "XC1", "XC2", "XR3", "XC3"]
    assert devs[0][1] == ["cp", "c1t"] and devs[0][2] == "rppd"
    assert "m=10" in devs[1][3]
    wire = mtb.wire_caps([body, "Cw_cp cp vss 2f\nCx vctrl vss 1f\nCy vctrl cp 9f\n"])
    assert wire["c1t"] == pytest.approx(20e-15, rel=1e-6, abs=0)
    assert wire["cp"] == pytest.approx(7e-15, rel=1e-6, abs=0)  # 5 fF + 2 fF from the second text
    assert wire["vctrl"] == pytest.approx(6e-15, rel=1e-6, abs=0)  # the 9 fF between two nodes is not a load to vss


# ---- the VCO's tuning segments --------------------------------------------
def test_seg_freqs_reads_each_segment_late_in_it():
    # 3.5 GHz, then 3.6 GHz from 2.5 ns (after a first segment of 2.5 ns)
    t = np.arange(0, 4.1e-9, 2e-12)
    f = np.where(t < 2.5e-9, 3.5e9, 3.6e9)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    got = mtb.seg_freqs(t, np.sin(phase), 2, 2.5e-9, 1.6e-9, 1.1e-9)
    assert got[0] == pytest.approx(3.5e9, rel=2e-4, abs=0)
    assert got[1] == pytest.approx(3.6e9, rel=2e-4, abs=0)


def test_seg_freqs_fails_without_oscillation():
    t = np.arange(0, 4.1e-9, 2e-12)
    _fails(mtb.seg_freqs, t, np.full_like(t, 0.1), 2, 2.5e-9, 1.6e-9, 1.1e-9)


def test_stepped_levels_change_at_each_segment_end():
    pts = mtb.stepped([0.3, 0.5, 0.7], 2e-9, 1e-9, edge=20e-12)
    want = [(0.0, 0.3), (2e-9, 0.3), (2e-9 + 20e-12, 0.5), (3e-9, 0.5), (3e-9 + 20e-12, 0.7)]
    assert len(pts) == len(want)
    for (t, v), (tw, vw) in zip(pts, want):
        assert t == pytest.approx(tw, abs=1e-18) and v == vw


# ---- the pump's gain from its cycles' charges ------------------------------
def _pump_record(ieff, q_zero, t_on, vdd=1.2):
    """i(Vout) as a 100 ps triangle in each cycle holding q_zero plus
    ieff x offset, and up pulses of width t_on + max(offset, 0)."""
    edges = [1e-9 + mtb.CP_PERIOD * k for k in range(len(mtb.CP_OFFSETS))]
    t = np.arange(0, edges[-1] + mtb.CP_PERIOD, 1e-12)
    i = np.zeros_like(t)
    up = np.zeros_like(t)
    for te, off in zip(edges, mtb.CP_OFFSETS):
        q = q_zero + ieff * off
        tri = np.clip(1 - np.abs(t - (te + 100e-12)) / 50e-12, 0, None)  # area 50 ps
        i += q / 50e-12 * tri
        up += vdd * ((t > te) & (t < te + t_on + max(off, 0.0)))
    return t, i, up, edges


def test_cp_parse_gain_charge_and_reset_pulse():
    t, i, up, edges = _pump_record(ieff=224e-6, q_zero=0.02e-15, t_on=110e-12)
    fig = mtb.cp_parse(t, i, up, edges, 1.2, 7)
    assert fig["ieff"] == pytest.approx(224e-6, rel=1e-3, abs=0)
    assert fig["ieff_spread"] < 1e-3
    assert fig["q0"] == pytest.approx(0.02e-15, rel=1e-2, abs=0)
    assert fig["t_on"] == pytest.approx(110e-12, abs=2e-12)


def test_cp_parse_gain_keeps_its_sign():
    # a pump that sinks when the feedback is late: the gain comes out negative
    t, i, up, edges = _pump_record(ieff=-100e-6, q_zero=0.0, t_on=100e-12)
    assert mtb.cp_parse(t, i, up, edges, 1.2, 7)["ieff"] == pytest.approx(-100e-6, rel=1e-3, abs=0)


def test_cp_parse_fails_a_pump_not_at_rest():
    # the second pair's charges 20 % off the first's: the trim still moving
    t, i, up, edges = _pump_record(ieff=224e-6, q_zero=0.0, t_on=100e-12)
    late = t > edges[4] - 0.5e-9
    _fails(mtb.cp_parse, t, np.where(late, 1.2 * i, i), up, edges, 1.2, 7)
    # the PFD's up or dn half on at the start (an operating point off its rest)
    up2 = up.copy()
    up2[0] = 0.6
    _fails(mtb.cp_parse, t, i, up2, edges, 1.2, 7)
    dn = np.zeros_like(up)
    dn[0] = 0.6
    _fails(mtb.cp_parse, t, i, up, edges, 1.2, 7, dn=dn)
    assert mtb.cp_parse(t, i, up, edges, 1.2, 7, dn=np.zeros_like(up))["ieff"] == pytest.approx(224e-6, rel=1e-3, abs=0)


def test_cp_parse_fails_without_an_up_pulse():
    t, i, up, edges = _pump_record(ieff=224e-6, q_zero=0.0, t_on=100e-12)
    _fails(mtb.cp_parse, t, i, np.zeros_like(up), edges, 1.2, 7)


# ---- impulse sensitivity: each kick's phase step ---------------------------
def test_isf_parse_recovers_each_kicks_phase_step(tmp_path):
    f0 = 3.6e9
    t_est = 1 / f0
    gap = round(mtb.T_GAP / t_est) * t_est
    kicks = [(mtb.T_ISF0 + k * gap + (k / mtb.N_KICK) * t_est, mtb.KICK_Q) for k in range(mtb.N_KICK)]
    for j, k in enumerate(range(0, mtb.N_KICK, mtb.N_KICK // 4)):
        kicks.append((mtb.T_ISF0 + (mtb.N_KICK + j) * gap + (k / mtb.N_KICK + 0.5 / mtb.N_KICK) * t_est,
                      2 * mtb.KICK_Q))
    tstop = mtb.T_ISF0 + len(kicks) * gap + 1.5 * t_est
    h_peak = 2e12  # rad/C: 3 fC gives a 6 mrad step

    def h_true(x):
        return h_peak * np.sin(2 * np.pi * x + 0.4)

    t = np.arange(0, tstop, 1e-12)
    phi = 2 * np.pi * f0 * t + 2e-3 * np.sin(2 * np.pi * t / 40e-9)  # a slow drift
    for tk, q in sorted(kicks):
        x = (np.interp(tk, t, phi) / (2 * np.pi)) % 1.0  # the cycle's phase at the kick
        phi += h_true(x) * q * (t > tk)
    vd = np.sin(phi)
    data = tmp_path / "isf.dat"
    np.savetxt(data, np.column_stack([t, vd, 0.6 + vd / 2, 0.6 - vd / 2]), header="time vd vp vn", comments="")
    r = mtb.isf_parse(data, kicks, tstop, t_est)
    assert r["f"] == pytest.approx(f0, rel=1e-4, abs=0)
    assert np.all(np.diff(r["x"]) > 0)
    np.testing.assert_allclose(r["h"], h_true(r["x"]), atol=0.03 * h_peak)
    assert r["lin_dev"] < 0.05  # the doubled kicks give the same h
    assert r["amp"] == pytest.approx(0.5, rel=1e-2, abs=0)


def test_isf_parse_fails_on_a_missing_or_short_record(tmp_path):
    _fails(mtb.isf_parse, tmp_path / "none.dat", [], 1e-9, 2.8e-10)
    short = tmp_path / "short.dat"
    short.write_text("time vd vp vn\n0 0 0 0\n1e-12 0 0 0\n")
    _fails(mtb.isf_parse, short, [], 1e-9, 2.8e-10)


def test_drift_basis_spans_a_cubic_and_its_knots():
    c = np.linspace(0, 20e-9, 400)
    b = mtb.drift_basis(c, 5e-9)
    assert b.shape == (400, 4 + 3)  # 1, x, x^2, x^3 and 3 inner knots of 4 spans
    y = 1 + 3 * (c / 20e-9) ** 3
    sol, *_ = np.linalg.lstsq(b, y, rcond=None)
    assert np.max(np.abs(b @ sol - y)) < 1e-9


# ---- the reference's assumed phase noise -----------------------------------
def test_ref_l_floor_and_flicker_corner():
    assert 10 * math.log10(mtb.ref_l(np.array([1e8]))[0]) == pytest.approx(mtb.REF_L_FLOOR, abs=0.01)
    # 10 dB a decade below the corner: at a tenth of it, +10.4 dB (1 + 10)
    assert 10 * math.log10(mtb.ref_l(np.array([mtb.REF_L_CORNER_HZ / 10]))[0] / 10 ** (mtb.REF_L_FLOOR / 10)) \
        == pytest.approx(10 * math.log10(11), abs=0.01)


# ---- the pump run's operating point ----------------------------------------
PRINT_ALL = """up = 1.000000e-03
upb = 1.139000e+00
xpfd.yu = 1.140000e+00
xcp.vbp = 6.123400e-01
dn = 2.000000e-03
dnb = 1.138000e+00
vdd#branch = -2.046630e-04
v(1) = 3.0
"""


def test_op_state_reads_node_voltages_only(tmp_path):
    f = tmp_path / "op.txt"
    f.write_text(PRINT_ALL)
    st = mtb.op_state(f)
    assert st["xcp.vbp"] == pytest.approx(0.61234, rel=1e-6, abs=0)
    assert st["upb"] == pytest.approx(1.139, rel=1e-6, abs=0)
    assert "vdd#branch" not in st and "v(1)" not in st
    assert len(st) == 6


def test_op_state_refuses_missing_or_garbled_files(tmp_path):
    _fails(mtb.op_state, tmp_path / "none.txt")
    f = tmp_path / "bad.txt"
    f.write_text(PRINT_ALL.replace("6.123400e-01", "nan-ish"))
    _fails(mtb.op_state, f)
    f.write_text("up = 0\n")
    _fails(mtb.op_state, f)


def test_check_rest_passes_a_pfd_at_rest_and_fails_one_caught_in_its_reset():
    vdd = 1.14
    rest = {"up": 0.001, "upb": 1.139, "dn": 0.002, "dnb": 1.138}
    mtb.check_rest(rest, vdd)
    # the state that the whole deck's operating point found at ss_cold
    _fails(mtb.check_rest, {**rest, "up": 1.128, "dn": 0.789}, vdd)
    _fails(mtb.check_rest, {**rest, "dnb": 0.5}, vdd)
    _fails(mtb.check_rest, {"up": 0.0, "dn": 0.0, "upb": 1.14}, vdd)  # dnb missing


# ---- the DTC's codes and the segments between them ------------------------
def test_dtc_codes_needed_each_segments_ends_and_middle_about_the_mid_code():
    pre = np.array([0, 32, 64, 96, 128, 160, 192, 224, 255], dtype=float)
    d = 230e-12 + 2.0e-12 * pre  # 2 ps a code
    codes = mtb.dtc_codes_needed(pre, d)
    # 1.02 x 281.69 ps / 2 ps x 1.1 / 2 = 79.02 -> 80, + 2 = 82 codes each
    # side of C0 = 128: codes 46..210
    half = math.ceil(1.02 / 3.55e9 / 2.0e-12 * 1.1 / 2) + 2
    assert half == 82 and mtb.dtc_window(2.0e-12) == (46, 210)
    want = [46, 47, 48, 56, 63] + [c for k in range(64, 208, 16) for c in (k, k + 8, k + 15)] + [208, 209, 210]
    assert codes == want
    assert mtb.DTC_SEGMENT == 16
    # twice the LSB: half the codes (the window scales with 1 / LSB)
    lo, hi = mtb.dtc_window(4.0e-12)
    assert (lo, hi) == (128 - 42, 128 + 42)
    # an LSB that asks past either end stops at codes 0 and 255
    codes = mtb.dtc_codes_needed(pre, 230e-12 + 0.5e-12 * pre)
    assert codes[0] == 0 and codes[-3:] == [240, 248, 255] and len(codes) == 48


def test_dtc_codes_needed_refuses_a_first_run_that_does_not_rise():
    pre = np.array([0, 32, 64, 96, 128, 160, 192, 224, 255], dtype=float)
    _fails(mtb.dtc_codes_needed, pre, np.full(pre.size, 230e-12))
    _fails(mtb.dtc_codes_needed, pre, np.r_[230e-12 + 2e-12 * pre[:-1], np.nan])


def _segmented(c):
    """A delay curve that is a parabola in each 16-code segment, with a step
    of 0.2 ps at each segment's start (the carries of bits 4 to 7), in s."""
    c = np.asarray(c, dtype=float)
    k, u = np.floor(c / 16), c % 16
    return 230e-12 + 2.3e-12 * c + 0.2e-12 * k + 0.004e-12 * u * (15 - u) * (1 + 0.1 * k)


def test_dtc_fill_reads_each_segments_parabola_and_keeps_the_carries_steps():
    first, last = 0, 141
    codes = [c for (_, _), m in mtb.dtc_segments(first, last) for c in m]
    assert codes == sorted(set(codes)) and codes[-1] == last
    f0, full = mtb.dtc_fill(codes, _segmented(codes))
    assert f0 == 0 and full.shape == (last + 1,)
    np.testing.assert_allclose(full, _segmented(range(last + 1)), rtol=0, atol=1e-18)
    steps = np.diff(full)
    assert steps[15] == pytest.approx(2.5e-12, abs=1e-17)  # the carry into bit 4: 2.3 + 0.2 ps
    # a single code past a segment's start (last = 128) is taken as measured
    codes = [c for (_, _), m in mtb.dtc_segments(0, 128) for c in m]
    assert codes[-1] == 128 and codes[-2] == 127
    f0, full = mtb.dtc_fill(codes, _segmented(codes))
    assert full[128] == pytest.approx(_segmented([128])[0], abs=1e-18)
    # a window from code 46: its first, cut segment (46, 47) is a line, the
    # rest as before; the delays are those of codes 46..210
    codes = [c for (_, _), m in mtb.dtc_segments(46, 210) for c in m]
    assert codes[:5] == [46, 47, 48, 56, 63]
    f0, full = mtb.dtc_fill(codes, _segmented(codes))
    assert f0 == 46 and full.size == 165
    np.testing.assert_allclose(full, _segmented(range(46, 211)), rtol=0, atol=1e-18)


def test_dtc_extend_runs_along_the_lsb_outside_the_codes_measured():
    d = 300e-12 + 2e-12 * np.arange(100)  # codes 46..145
    out = mtb.dtc_extend(46, d, 2.1e-12)
    assert out.shape == (256,)
    assert out[46] == d[0] and out[145] == d[-1]
    assert out[45] == pytest.approx(d[0] - 2.1e-12, abs=1e-18)
    assert out[0] == pytest.approx(d[0] - 46 * 2.1e-12, abs=1e-18)
    assert out[255] == pytest.approx(d[-1] + 110 * 2.1e-12, abs=1e-18)
    _fails(mtb.dtc_extend, 200, d, 2e-12)  # past code 255


def test_dtc_fill_refuses_codes_not_of_the_segments_or_bad_delays():
    codes = [c for (_, _), m in mtb.dtc_segments(0, 47) for c in m]
    d = _segmented(codes)
    _fails(mtb.dtc_fill, [7 if c == 8 else c for c in codes], d)  # not the segments' codes
    _fails(mtb.dtc_fill, list(reversed(codes)), d[::-1])  # not rising
    _fails(mtb.dtc_fill, codes, d[:-1])  # a delay missing
    bad = d.copy()
    bad[3] = -1.0
    _fails(mtb.dtc_fill, codes, bad)  # a delay not positive
    bad[3] = np.nan
    _fails(mtb.dtc_fill, codes, bad)


# ---- frac_spur's sweep, the mismatch samples, the time noise -----------
def test_spur_points_resolve_the_loop_peak():
    ns, fm = mtb.spur_points()
    ns = np.array(ns)
    assert ns.min() >= 28.4 and ns.max() <= 29.6
    assert not np.any(np.abs(ns - np.round(ns)) < 1e-12)  # no integer N
    # each N on the word grid (its pattern at most 2^20 / 16 ticks)
    words = np.round((ns % 1) * 2 ** 20)
    assert np.all(words % mtb.SPUR_WORD_STEP == 0)
    # both sides of 29, offsets 20 kHz .. 20 MHz with neighbours within 1.2x
    fm = np.array(fm)
    assert fm[0] < 25e3 and fm[-1] > 19e6
    assert np.max(fm[1:] / fm[:-1]) <= 1.21
    for side in (+1, -1):
        near = ns[(side * (ns - 29) > 0) & (np.abs(ns - 29) < 0.02)]
        assert near.size > 50
    # the 0.02 grid is there too
    assert np.min(np.abs(ns - 28.7)) < 1e-5


def test_spur_grid_reports_the_peak_between_points():
    from rafin import model
    p = model.LoopParams(fref=125e6, n=29, ieff=224e-6, kvco=160e6, r1=8e3, c1=75e-12, c2=3.6e-12, r3=15e3,
                         c3=1.2e-12)
    _, info = mtb.spur_grid(p)
    assert "no peak of |H| falls between points" in info
    m = __import__("re").search(r"exceeds both its neighbours by more than ([0-9.]+) dB", info)
    assert m and float(m.group(1)) < 0.01


def test_read_inl_samples_and_garbled_files(tmp_path):
    (n_first, nominal), samples = mtb.read_inl_samples()
    assert len(samples) == 16 and nominal.size >= 128
    # delays in seconds, rising about 2.2 ps a code, each curve about C0
    lsb = np.polyfit(np.arange(nominal.size), nominal, 1)[0]
    assert 1.5e-12 < lsb < 3e-12
    assert all(s.size >= 128 and f <= 128 - 60 and f + s.size - 1 >= 128 + 60 for f, s in samples)
    assert n_first <= 128 - 60 <= 128 + 60 <= n_first + nominal.size - 1
    bad = tmp_path / "bad.csv"
    text = mtb.INL_SAMPLES.read_text().splitlines()
    bad.write_text("\n".join(text[:-50] + ["7,1,2"]) + "\n")
    _fails(mtb.read_inl_samples, bad)
    # a gap in a curve
    rows = [r for r in text if r and not r.startswith("#")]
    i = next(k for k, r in enumerate(text) if r.startswith("130,"))
    w = text[i].split(",")
    w[5] = ""
    gap = tmp_path / "gap.csv"
    gap.write_text("\n".join(text[:i] + [",".join(w)] + text[i + 1:]) + "\n")
    _fails(mtb.read_inl_samples, gap)
    assert rows[0].startswith("code,nominal_ps")
    _fails(mtb.read_inl_samples, tmp_path / "missing.csv")


def test_inl_worst_adds_only_the_mismatch_part():
    d = 230e-12 + 2.28e-12 * np.arange(256)
    out, note = mtb.inl_worst_delays(d, 60, 196)
    # the worst sample's part added is its INL less the nominal's, a few ps
    # at most, nothing outside the codes measured
    assert "sample" in note
    add = out - d
    assert 0.3e-12 < np.max(np.abs(add)) < 4e-12
    assert np.all(add[:60] == 0.0) and np.all(add[197:] == 0.0)
    # picked in either order: the samples' INLs are computed the same way
    (n_first, nominal), samples = mtb.read_inl_samples()
    inls = [mtb.measure.inl_centred(s_, f_, 128, 282e-12)["inl_s"] for f_, s_ in samples]
    assert f"sample {int(np.argmax(inls)) + 1} " in note


def test_time_noise_psd_sums_the_stages():
    a = np.array([1e-30, 2e-30])
    b = np.array([3e-30, 1e-30])
    assert np.allclose(mtb.time_noise_psd({"x": a, "y": b}), [4e-30, 3e-30], rtol=1e-12, atol=0)


# ---- the flop's flip point: the walk on the bisection's grid --------------
def test_bisection_grid_holds_the_points_that_bisect_flip_reaches():
    from rafin import sign
    lo, hi = -1.3e-12, 0.7e-12
    pts = mtb.bisection_grid(lo, hi, 4)
    assert sorted(pts) == list(range(17))
    assert pts[0] == lo and pts[16] == hi and pts[8] == 0.5 * (lo + hi)
    for flip in (-1.21e-12, -0.33e-12, 0.03e-12, 0.66e-12):
        a, c = sign.bisect_flip(lambda x: int(x < flip), lo, hi, 4)
        # bisect_flip's ends are grid points, bit for bit
        ja = [j for j, v in pts.items() if v == a]
        jc = [j for j, v in pts.items() if v == c]
        assert len(ja) == 1 and jc == [ja[0] + 1]


def test_walk_cell_finds_the_bisections_cell_from_any_guess():
    from rafin import sign
    lo, hi = -1.0e-12, 1.0e-12
    pts = mtb.bisection_grid(lo, hi, 4)
    for flip in (-0.95e-12, -0.4e-12, 0.061e-12, 0.185e-12, 0.99e-12):
        a, c = sign.bisect_flip(lambda x: int(x < flip), lo, hi, 4)
        for guess in (0, 3, 8, 9, 15):
            calls = []

            def read(x):
                calls.append(x)
                return int(x < flip)
            j = mtb.walk_cell(read, pts, guess)
            assert (pts[j], pts[j + 1]) == (a, c)
            # from the right cell: its two ends only
            if (pts[guess], pts[guess + 1]) == (a, c):
                assert len(calls) == 2


def test_walk_cell_says_when_the_grid_is_no_bracket():
    pts = mtb.bisection_grid(-1e-12, 1e-12, 4)
    assert mtb.walk_cell(lambda x: 1, pts, 8) is None   # reads 1 at +1 ps: flip above
    assert mtb.walk_cell(lambda x: 0, pts, 8) is None   # reads 0 at -1 ps: flip below
    # a swapped sign (0 below, 1 above) is no bracket either
    assert mtb.walk_cell(lambda x: int(x > 0.1e-12), pts, 8) is None


def test_divider_sequence_holds_every_carry_history_in_the_patterns_order():
    # the interval before the first write is 28, as the power-up's before it
    # (so the edge at the first write's tick is (28, 28)); each edge between
    # two intervals is one carry history (before, after)
    iv = [28] + list(mtb.MMD_SEQUENCE)
    hist = {(a - 28, b - 28) for a, b in zip(iv, iv[1:])}
    assert hist | {(0, 0)} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    # the intervals are the start of the N = 28.7 pattern (28, 29, 29, 28, ...)
    acc, pattern = 0.0, []
    for _ in range(len(iv)):
        acc += 0.7
        pattern.append(29 if acc >= 1 else 28)
        acc -= 1 if acc >= 1 else 0
    assert iv == pattern and len(iv) >= 4


# ---- the flop's sign runs, ended after their decision ---------------------
def test_saff_short_bench_ends_only_the_sign_runs_after_their_decision():
    """The sign runs (no pump) end SAFF_SIGN_HOLD after the later edge of
    their last pair, whichever of reference and feedback it is; the pump's
    runs keep the saff bench's stop; a stop already earlier stays."""
    calls = []

    class FakeBench:
        def simulate(self, name, ref_edges, fb_edges, t_stop, with_pump=False):
            calls.append((name, t_stop, with_pump))
            return name

    class FakeSf:
        Bench = FakeBench

    b = mtb.saff_short_bench(FakeSf)()
    hold = mtb.SAFF_SIGN_HOLD
    assert 1.5e-9 < hold < 2.5e-9  # after the read's start, before the feedback falls
    b.simulate("lag", [1e-9, 9e-9], [0.9e-9, 9.004e-9], 17e-9)
    b.simulate("lead", [1e-9, 9e-9], [1.1e-9, 8.996e-9], 17e-9)
    b.simulate("pfd", [1e-9, 9e-9, 17e-9], [1e-9, 9e-9, 17e-9], 25e-9, with_pump=True)
    b.simulate("early", [1e-9], [1e-9], 2e-9)
    got = {name: (t, pump) for name, t, pump in calls}
    assert got["lag"][0] == pytest.approx(9.004e-9 + hold, rel=0, abs=1e-18)
    assert got["lead"][0] == pytest.approx(9e-9 + hold, rel=0, abs=1e-18)
    assert got["pfd"] == (25e-9, True)
    assert got["early"][0] == pytest.approx(2e-9, rel=0, abs=1e-18)


def test_saff_shift_reads_the_second_pairs_pin_offset_of_a_short_run():
    """The shift run is the saff bench's first sign run (an opposite pair,
    then the pair at the source offset) ended SAFF_SHIFT_TAIL after its
    last source edge; the shift is that pair's pin offset less the source
    offset, both signs of the offset."""
    import saff_tb_resolve as sf

    class FakeBench:
        runs, shift = 0, None

        def __init__(self, pin_shift):
            self.pin_shift, self.calls = pin_shift, []

        def simulate(self, name, ref, fb, t_stop, with_pump=False):
            self.calls.append((name, list(ref), list(fb), t_stop, with_pump))
            self.runs += 1
            return np.array([0.0, t_stop]), {"ref": ref, "fb": fb}

        def pin_offset(self, t, w, k):
            assert k == 1
            return (w["fb"][k] - w["ref"][k]) + self.pin_shift, max(w["fb"][k], w["ref"][k])

    for toff, pin_shift in ((-1e-12, -0.5e-12), (2e-12, 0.3e-12)):
        b = FakeBench(pin_shift)
        got = mtb.saff_shift(b, sf, toff)
        assert got == pytest.approx(pin_shift, rel=0, abs=1e-18) and b.shift == got
        name, ref, fb, t_stop, pump = b.calls[0]
        assert name == "shift00" and not pump and len(b.calls) == 1
        assert ref == [sf.T_FIRST, sf.T_FIRST + sf.T_PER]
        # the first pair opposite to the second: the feedback late before a lead
        assert fb[0] - ref[0] == pytest.approx(sf.OPPOSITE if toff < 0 else -sf.OPPOSITE, rel=0, abs=1e-18)
        assert fb[1] - ref[1] == pytest.approx(toff, rel=0, abs=1e-18)
        assert t_stop == pytest.approx(max(ref[1], fb[1]) + mtb.SAFF_SHIFT_TAIL, rel=0, abs=1e-18)
        assert mtb.SAFF_SHIFT_TAIL < mtb.SAFF_SIGN_HOLD


# ---- the LMS at the near-integer points and its convergence time ----------
def test_near_points_are_the_sweeps_n_within_2_mhz_both_sides():
    ns, _ = mtb.spur_points()
    near = mtb.near_points(ns)
    off = (np.array(near) - 29.0) * 125e6
    assert np.all(np.abs(off) < 2e6) and np.sum(off > 0) > 40 and np.sum(off < 0) > 40
    # every other N of the sweep is at least 2 MHz from its integer
    rest = np.array([n for n in ns if n not in set(near)])
    assert np.min(np.abs(rest - np.round(rest))) * 125e6 >= 2e6
    assert mtb.near_points([29.0, 29.0 + 1e6 / 125e6, 28.9, 28.4 + 1e5 / 125e6]) == [29.0 + 1e6 / 125e6]
    assert mtb.frac_word(29.0 + 1e6 / 125e6) == 8389 and mtb.frac_word(29.0 - 1e6 / 125e6) == 2 ** 20 - 8389


def test_lms_spur_convergence_table(tmp_path, monkeypatch):
    from rafin import model
    monkeypatch.setattr(mtb, "LMS_T_US", 10.0)          # 1250 ticks a half run
    monkeypatch.setattr(mtb, "TRIM_STEP_S", 0.5e-12)
    monkeypatch.setattr(mtb, "CONV_OFFSETS_HZ", [100e3, 5e6])
    lsb = 2.3e-12

    def params(band, n):
        return model.LoopParams(fref=125e6, n=n, ieff=224e-6, kvco=160e6, r1=8e3, c1=75e-12, c2=3.6e-12,
                                r3=15e3, c3=1.2e-12)

    d = 200e-12 + lsb * np.arange(256)
    fmid = np.linspace(3.55e9, 3.70e9, 16)
    R = mtb.lms_spur(params, fmid, d, d, lsb, 0.0, 0.0, None, tmp_path, "tt")
    assert not R["spur_ok"]
    lines = [x for x in (tmp_path / "model_lms_convergence.csv").read_text().splitlines() if not x.startswith("#")]
    assert lines[0].startswith("offset_hz,n,frac_word,near,run_us,t_2pct_us,t_0p5pct_us")
    rows = [x.split(",") for x in lines[1:]]
    assert [int(float(r[0])) for r in rows] == [100000, -100000, 5000000, -5000000]
    assert [int(r[3]) for r in rows] == [1, 1, 0, 0]  # NEAR below 1.953 MHz
    # a NEAR run is the calibration (16384 updates, 24 ticks of hold) and the 2 x 10 us at the target
    assert [float(r[4]) for r in rows] == pytest.approx([151.26, 151.26, 20.0, 20.0], abs=0.006)
    assert int(rows[0][2]) == 839 and int(rows[1][2]) == 2 ** 20 - 839
    for r in rows:
        # from +-30 % with an ideal DTC line, no offset, no noise: within 2 %
        # well inside each run, and the 0.5 % time not before the 2 % one
        t2 = float(r[5])
        assert 0 < t2 < float(r[4])
        assert r[6] == "" or float(r[6]) >= t2
    # the NEAR rows' gain settles during the calibration at N_cal (1/8 away,
    # an optimum 0.43 % from the target's): within 2 % before the switch
    assert float(rows[0][5]) < model.CAL_TICKS / 125e6 * 1e6
    # the printed lines say when a run never gets within a bound
    R["conv"][0]["t05_us"] = None
    text = "\n".join(mtb.lms_spur_lines(R, "x"))
    assert "0.5 %: not within 151 us" in text and "NEAR: calibration first" in text

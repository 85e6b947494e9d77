"""Tests of the mmd ratio bench's own helpers (benches/mmd_tb_ratio.py): the
p bits' PWL points and changes, the control script that places each write
on the run's own tick, and the reading and checking of the writes."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_SPEC = importlib.util.spec_from_file_location("mmd_tb_ratio", ROOT / "benches" / "mmd_tb_ratio.py")
ratio = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(ratio)

VDD = 1.14
T = 1 / 3.5875e9


def test_bits_of_the_three_ratios():
    assert ratio.bits(28) == [0, 0, 1, 1]
    assert ratio.bits(29) == [1, 0, 1, 1]
    assert ratio.bits(30) == [0, 1, 1, 1]
    # only p0 and p1 ever change, so only their sources are altered
    assert ratio.BIT_OF_P == (0, 1)


def test_changes_follow_the_sequence_from_28():
    seq = ratio.SEQUENCE
    for bit in (0, 1):
        level = ratio.bits(28)[bit]
        got = ratio.changes(bit)
        want = []
        for j, r in enumerate(seq):
            new = ratio.bits(r)[bit]
            if new != level:
                want.append((j, level, new))
                level = new
        assert got == want
    # 29 -> 30 (write 1) flips both bits at one write
    assert (1, 1, 0) in ratio.changes(0) and (1, 0, 1) in ratio.changes(1)


def test_pwl_points_hold_each_level_until_its_change():
    tstop = 300e-9
    pts = ratio.pwl_points(VDD, 0, tstop)
    t, v = np.array(pts[0::2]), np.array(pts[1::2])
    assert t[0] == 0.0 and v[0] == 0.0  # p0 = 0 for 28
    assert np.all(np.diff(t) > 0)
    assert np.all(t[1:] > tstop)  # every change a placeholder after the run
    n = len(ratio.changes(0))
    assert len(pts) == 2 + 4 * n
    # each change: its ramp is WRITE_EDGE long, from the old level to the new
    for i, (_, old, new) in enumerate(ratio.changes(0)):
        ta, va, tb, vb = pts[2 + 4 * i: 6 + 4 * i]
        assert tb - ta == pytest.approx(ratio.WRITE_EDGE, abs=1e-15)
        assert (va, vb) == (old * VDD, new * VDD)


def _control():
    return ratio.control(VDD, T, Path("run.dat"))


def test_control_writes_each_ratio_at_its_own_tick():
    lines = _control()
    text = "\n".join(lines)
    n = len(ratio.SEQUENCE)
    for j in range(n):
        # write j: 100 ps after the fall that follows rising edge j + 1
        assert f"let tw{j} = f{j + 1} + 1e-10" in text
        assert f"print tw{j}" in text
    # the ramp of a change sits WRITE_EDGE / 2 either side of the write
    i = ratio.changes(0)[0][0]
    assert f"let pw0[2] = tw{i} - 2.5e-11" in text
    assert f"let pw0[4] = tw{i} + 2.5e-11" in text
    assert text.count("alter @vp0[pwl] = pw0") == len(ratio.changes(0))
    assert text.count("alter @vp1[pwl] = pw1") == len(ratio.changes(1))
    # every tick follows a rise and each rise a fall: two pauses a period,
    # on v(out) alone (a pause on a time would set a time point)
    vh = f"{VDD / 2:.6g}"
    assert lines.count(f"stop when v(out) < {vh}") == len(ratio.intervals())
    assert lines.count(f"stop when v(out) > {vh}") == len(ratio.intervals()) + 1
    assert [x for x in lines if "when time" in x] == [
        f"stop when v(out) < {vh} when time > $&g", "stop when time > $&g"]
    # edge 1 comes two output periods at 28 after fin's first rising edge
    assert f"let g = fin0 + {2 * 28 * T:.6g}" in text
    # the run ends after the rising edge that closes the last write's interval
    assert f"let g = r{len(ratio.intervals()) + 1} + 3e-10" in text
    assert lines.index(f"wrdata run.dat v(fin) v(out) v(p0) v(p1)") > lines.index("stop when time > $&g")


def test_control_runs_at_fifty_steps_an_input_period():
    tran = [x for x in _control() if x.startswith("tran ")]
    assert len(tran) == 1 and tran[0].endswith(" uic")
    assert float(tran[0].split()[1]) == pytest.approx(T / 50, rel=1e-9)
    assert float(tran[0].split()[2]) == pytest.approx(ratio.tstop_bound(T), rel=1e-5)


def test_tstop_bound_holds_the_whole_sequence():
    need = ratio.FIN0_MAX + (ratio.SKIP_PERIODS + 1) * 28 * T + sum(ratio.intervals()) * T
    assert ratio.tstop_bound(T) > need
    assert ratio.tstop_bound(T) - need < 28 * T


LOG = """Doing analysis at TEMP = 27.000000
tw0 = 2.97026998870e-08
noise
tw1 = 3.77864000000e-08
mmd_done
"""


def test_read_log_finds_the_writes_and_the_end():
    writes, done = ratio.read_log(LOG)
    assert writes == [(0, pytest.approx(2.97026998870e-08, abs=1e-20)),
                      (1, pytest.approx(3.77864e-08, abs=1e-20))]
    assert done
    assert ratio.read_log(LOG.replace("mmd_done", "x"))[1] is False


def test_check_writes_measures_each_delay_after_its_tick():
    n = len(ratio.SEQUENCE)
    fall = 30e-9 + np.arange(n + 2) * 8e-9
    writes = [(j, fall[j] + 100e-12 + (0.4e-12 if j % 2 else -0.3e-12)) for j in range(n)]
    off = ratio.check_writes(writes, fall)
    assert off.size == n
    assert off[0] == pytest.approx(99.7e-12, abs=1e-15)
    assert off[1] == pytest.approx(100.4e-12, abs=1e-15)


def test_check_writes_refuses_a_missing_or_misplaced_write():
    n = len(ratio.SEQUENCE)
    fall = 30e-9 + np.arange(n + 2) * 8e-9
    good = [(j, fall[j] + 100e-12) for j in range(n)]
    for bad in (good[:-1],  # one missing
                good[:3] + [(3, fall[3] + 106e-12)] + good[4:],  # 6 ps late
                good[:3] + [(3, fall[3] + 94e-12)] + good[4:]):  # 6 ps early
        with pytest.raises(SystemExit) as stop:
            ratio.check_writes(bad, fall)
        assert stop.value.code != 0


def test_control_ends_the_run_when_out_stops_switching():
    lines = _control()
    # after every resume: the bound reached means out stopped switching
    resumes = [i for i, x in enumerate(lines) if x == "resume"]
    assert len(resumes) == 2 * len(ratio.intervals()) + 3
    for i in resumes[:-1]:
        assert lines[i + 2] == "if time[n-1] >= tlim"
        assert lines[i + 3].startswith("  echo mmd_ended waiting for ")
        assert lines[i + 5] == "  quit"


def test_check_writes_refuses_two_writes_on_one_tick():
    # a run whose pauses stopped firing repeats its last tick
    n = len(ratio.SEQUENCE)
    fall = 30e-9 + np.arange(n + 2) * 8e-9
    writes = [(j, fall[min(j, 3)] + 100e-12) for j in range(n)]
    with pytest.raises(SystemExit) as stop:
        ratio.check_writes(writes, fall)
    assert stop.value.code != 0

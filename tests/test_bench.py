"""Tests of rafin.bench: the shared ngspice runner and reader of the benches.

A run that ngspice voids must end the bench (exit status non-zero), and so
must a missing or garbled data file; a good run is read back with its known
answer (an RC step at one time constant)."""

import math

import numpy as np
import pytest

from rafin import bench

RC_DECK = """* RC step: 1 kohm, 1 nF, tau = 1 us
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
tran 10n 5u
wrdata {data} v(out) v(in)
.endc
.end
"""


def test_good_run_is_read_back(tmp_path):
    data = tmp_path / "rc.data"
    seconds = bench.run_ngspice(tmp_path / "rc.sp", RC_DECK.format(data=data))
    assert seconds > 0
    t, (out, vin) = bench.read_wrdata(data, 2)
    # One time constant after the step: 1 - 1/e of the final value.
    assert np.interp(1e-6 + 1e-9, t, out) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert vin[-1] == pytest.approx(1.0)


def test_a_voided_run_fails(tmp_path):
    bad = RC_DECK.format(data=tmp_path / "x.data").replace("c1 out 0 1n", "m1 out in 0 0 nosuchmodel")
    with pytest.raises(SystemExit) as stop:
        bench.run_ngspice(tmp_path / "bad.sp", bad)
    assert stop.value.code != 0


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench.run_ngspice(tmp_path / "none.sp")


def test_missing_and_garbled_data_fail(tmp_path):
    with pytest.raises(SystemExit):
        bench.read_wrdata(tmp_path / "absent.data", 1)
    garbled = tmp_path / "garbled.data"
    garbled.write_text("0 1\n1e-9 nope\n")
    with pytest.raises(SystemExit):
        bench.read_wrdata(garbled, 1, min_points=1)
    wrong = tmp_path / "wrong.data"
    np.savetxt(wrong, np.column_stack([np.arange(200.0)] * 3))
    with pytest.raises(SystemExit):
        bench.read_wrdata(wrong, 2)
    falling = tmp_path / "falling.data"
    np.savetxt(falling, np.column_stack([np.arange(200.0)[::-1], np.zeros(200)]))
    with pytest.raises(SystemExit):
        bench.read_wrdata(falling, 1)


OP_PRINT = """vdd = 1.200000e+00
x1.n1 = 6.000000e-01
n.x1.m1.dint = 3.0e-01
vdd#branch = -1.0e-03
v(out) = 5.0e-01
out = 4.500000e-01
"""


def test_op_print_known_answer_and_skips(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(OP_PRINT)
    state = bench.read_op_print(path, 3)
    assert state == {"vdd": 1.2, "x1.n1": 0.6, "n.x1.m1.dint": 0.3, "out": 0.45}
    state = bench.read_op_print(path, 3, skip_prefixes=("n.",))
    assert state == {"vdd": 1.2, "x1.n1": 0.6, "out": 0.45}


def test_op_print_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench.read_op_print(tmp_path / "none.txt", 1)
    path = tmp_path / "op.txt"
    path.write_text(OP_PRINT + "x2.n = nan-ish\n")
    with pytest.raises(SystemExit):
        bench.read_op_print(path, 1)
    path.write_text(OP_PRINT)
    with pytest.raises(SystemExit):
        bench.read_op_print(path, 5, skip_prefixes=("n.",))

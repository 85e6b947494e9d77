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

"""Tests of rafin.dtc_curve: the DTC bench's back-step count and its CSV of
every code's delay (written by the bench, read by the model)."""

import numpy as np
import pytest

from rafin import dtc_curve


def test_back_steps_counts_each_step_that_does_not_rise():
    assert dtc_curve.back_steps([1.0, 2.0, 3.0, 4.0]) == 0
    # one step back (3 -> 2.5) and one flat step (4 -> 4)
    assert dtc_curve.back_steps([1.0, 3.0, 2.5, 4.0, 4.0, 5.0]) == 2
    # a falling curve: every step is a back-step, in either order of values
    assert dtc_curve.back_steps([4.0, 3.0, 2.0, 1.0]) == 3


def test_back_steps_refuses_garbage():
    for bad in ([], [1.0], [1.0, float("nan"), 2.0], [[1.0, 2.0], [3.0, 4.0]]):
        with pytest.raises(ValueError):
            dtc_curve.back_steps(bad)


def test_csv_round_trip(tmp_path):
    delays = 229e-12 + 2.28e-12 * np.arange(256) + 0.3e-12 * np.sin(np.arange(256))
    path = tmp_path / "d.csv"
    dtc_curve.write_delays_csv(path, delays, "test curve")
    text = path.read_text().splitlines()
    assert text[0] == "# test curve" and text[1] == "code,delay_ps"
    assert text[2].startswith("0,229.")  # ps, not s: a factor of 1e12 is caught
    back = dtc_curve.read_delays_csv(path)
    assert back == pytest.approx(delays, abs=1e-17)


def test_csv_reader_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        dtc_curve.read_delays_csv(tmp_path / "absent.csv")
    good = tmp_path / "g.csv"
    dtc_curve.write_delays_csv(good, np.linspace(1e-10, 7e-10, 256), "x")
    lines = good.read_text().splitlines()
    cases = {
        "short": lines[:-1],
        "swapped": lines[:2] + [lines[3], lines[2]] + lines[4:],
        "text": lines[:5] + ["3,abc"] + lines[6:],
        "header": ["# x", "code,delay_s"] + lines[2:],
        "nan": lines[:5] + ["3,nan"] + lines[6:],
    }
    for name, rows in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text("\n".join(rows) + "\n")
        with pytest.raises(ValueError):
            dtc_curve.read_delays_csv(path)

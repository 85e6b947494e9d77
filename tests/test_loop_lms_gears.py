"""Tests of rafin.model.lms_mu (rafin_lms's step fields) and of the gear
model benches/loop_lms_gears.py: known mu values, the gain moving toward the
optimum from either side, bad fields and garbled arguments failing."""

import importlib.util
from pathlib import Path

import pytest

from rafin.model import lms_mu

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_lms_gears", ROOT / "benches" / "loop_lms_gears.py")
lg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lg)


@pytest.mark.parametrize("field,mu", [(0, 1.0), (4, 1 / 16), (11, 2.0 ** -11), (12, 16.0), (13, 8.0),
                                      (14, 4.0), (15, 2.0)])
def test_lms_mu_known_values(field, mu):
    assert lms_mu(field) == mu


@pytest.mark.parametrize("field", [-1, 16, 1.5, True, "4"])
def test_lms_mu_refuses(field):
    with pytest.raises(ValueError):
        lms_mu(field)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_gain_moves_to_the_optimum_from_its_start(corner):
    lsb = lg.LSB[corner]
    k_opt = lg.T_VCO / lsb
    start = lg.START[corner]
    ks, eps = lg.run(lg.loop_params(corner), lsb, start, 14, 40, 2, 6, x0=0.0, ppm0=0.0)
    # from 10 % off to within 3 % by the end of the window (tick 175); a
    # swapped sign would run away past the start's 10 %
    assert abs(ks[-1] / k_opt - 1) < 0.03
    assert ks.size == eps.size == 176


def test_run_and_main_refuse_bad_input():
    p = lg.loop_params("tt")
    with pytest.raises(ValueError):
        lg.run(p, 2.28e-12, 0.1, 16, 24, 4, 6)
    with pytest.raises(ValueError):
        lg.run(p, 2.28e-12, 0.1, 13, -1, 4, 6)
    assert lg.main(["loop_lms_gears.py", "13,24,4"]) == 1
    assert lg.main(["loop_lms_gears.py", "13,24,x,6"]) == 1

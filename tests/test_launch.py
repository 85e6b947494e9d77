"""Tests of rafin.launch: output edges against their launching clock edges."""

import numpy as np
import pytest

from rafin import launch

T = 280e-12  # a 3.57 GHz input clock


def _case(delay=210e-12, marker_lag=60e-12, ratio=29, n=4):
    clk = np.arange(200) * T
    launch_idx = 10 + ratio * np.arange(n)
    mrk = clk[launch_idx] + marker_lag
    out = clk[launch_idx] + delay
    return out, clk, mrk


def test_known_delay_longer_than_a_period():
    # 310 ps: more than one input period after the launching edge; the
    # marker picks the right edge, not the last clock edge before out
    out, clk, mrk = _case(delay=310e-12)
    d = launch.launch_delays(out, clk, mrk, 0.5 * T)
    assert np.allclose(d, 310e-12, atol=1e-16)


def test_unequal_delays_keep_their_order():
    out, clk, mrk = _case()
    out = out + np.array([0.0, 1e-12, 0.0, 2e-12])
    d = launch.launch_delays(out, clk, mrk, 0.5 * T)
    assert np.allclose(d - 210e-12, [0.0, 1e-12, 0.0, 2e-12], atol=1e-16)


def test_largest_difference_both_orders():
    assert launch.largest_difference([1.0, 1.5, 1.2]) == pytest.approx(0.5)
    assert launch.largest_difference([1.5, 1.0, 1.2]) == pytest.approx(0.5)
    assert launch.largest_difference([-0.2, 0.1]) == pytest.approx(0.3)


def test_largest_difference_refuses():
    with pytest.raises(ValueError):
        launch.largest_difference([1.0])
    with pytest.raises(ValueError):
        launch.largest_difference([1.0, float("nan")])


def test_marker_too_late_is_refused():
    # a marker 0.8 of a period after its clock edge, against a limit of 0.5
    out, clk, mrk = _case(marker_lag=0.8 * T, delay=2 * T)
    with pytest.raises(ValueError):
        launch.launch_delays(out, clk, mrk, 0.5 * T)


def test_missing_or_garbled_input_is_refused():
    out, clk, mrk = _case()
    with pytest.raises(ValueError):
        launch.launch_delays(out, clk, [], 0.5 * T)
    with pytest.raises(ValueError):
        launch.launch_delays(out, clk, mrk[::-1], 0.5 * T)
    with pytest.raises(ValueError):
        launch.launch_delays(out, clk, mrk + 1.0, 0.5 * T)  # no marker before out
    with pytest.raises(ValueError):
        launch.launch_delays(out, clk, mrk, 0.0)
    with pytest.raises(ValueError):
        launch.launch_delays([np.nan], clk, mrk, 0.5 * T)

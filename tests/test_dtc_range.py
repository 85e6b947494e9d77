"""The range pick's rule (rafin.dtc_range) on gains with known answers."""
import pytest

from rafin.dtc_range import RANGE_C, RANGE_TARGET, range_pick, range_pick_q16


def test_known_answers_at_the_default():
    # RANGE_C = 10. tt's K = 123.7 codes at r = 0: K (10 + r') nearest 182 x
    # 10 = 1820 -> 10 + r' = 14.71 -> r' = 5 (15 x 123.7 = 1855.5, err 35.5;
    # r' = 4: 1731.8, err 88.2)
    assert range_pick(123.7, 0) == 5
    # ss: 75 codes at r = 0: 1820 / 75 = 24.27 -> r' = 14 (1800, err 20;
    # r' = 15: 1875, err 55)
    assert range_pick(75.0, 0) == 14


def test_known_answers():
    # the same rule with c = 12 given
    # K = 123.7 codes at r = 0 (tt's 2.28 ps LSB, 282 ps): K (12 + r') nearest
    # 182 x 12 = 2184 -> 12 + r' = 17.66 -> r' = 6 (18 x 123.7 = 2226.6, err
    # 42.6; r' = 5: 2102.9, err 81.1)
    assert range_pick(123.7, 0, c=12) == 6
    # ss: 3.35 ps -> 84.1 codes at r = 0: 2184 / 84.1 = 25.97 -> r' = 14
    assert range_pick(84.1, 0, c=12) == 14
    # ff: 1.48 ps -> 190.5 codes at r = 0 stays at r = 0 (r' = 1 gives 206)
    assert range_pick(190.5, 0, c=12) == 0
    # on target already: stays
    assert range_pick(182.0, 7, c=12) == 7


def test_scales_with_the_current_range():
    # the same gain read at a higher range means a shorter LSB per step
    # already: K = 150 at r = 8: 182 x 20 / 150 = 24.27 -> r' = 12
    assert range_pick(150.0, 8, c=12) == 12
    # and a gain above the target moves the range down: K = 220 at r = 10:
    # 182 x 22 / 220 = 18.2 -> r' = 6
    assert range_pick(220.0, 10, c=12) == 6


def test_clamps_at_the_ends():
    assert range_pick(40.0, 0) == 15      # too slow even at full drive
    # 250 codes at r = 0: 250 x 12 = 3000 > 182 x 12 = 2184 at every r' >= 0
    assert range_pick(250.0, 0) == 0      # too fast even at no extra drive


def test_tie_goes_to_the_smaller_code():
    # K (12 + r') = 182 x 12 exactly between r' = 5 and 6: K = 2184 / 17.5
    k_q16 = 2184 * 65536 * 2 // 35
    assert abs(k_q16 * 35 - 2184 * 65536 * 2) < 35
    r = range_pick_q16(k_q16, 0)
    assert r in (5, 6)
    # an exact tie in integers: c = 1, target 3, r_now = 0, K = 2 -> K (1 + r')
    # against 3: r' = 0 gives 2 (err 1), r' = 1 gives 4 (err 1): tie -> 0
    assert range_pick_q16(2 << 16, 0, c=1, target=3) == 0


def test_defaults():
    assert RANGE_C == 10 and RANGE_TARGET == 182


@pytest.mark.parametrize("bad", [0, -5, 1 << 24, 1.5, None])
def test_garbled_gain_raises(bad):
    with pytest.raises((ValueError, TypeError)):
        range_pick_q16(bad, 0)


def test_garbled_range_raises():
    with pytest.raises(ValueError):
        range_pick(120.0, 16)
    with pytest.raises(ValueError):
        range_pick(120.0, -1)
    with pytest.raises(ValueError):
        range_pick(float("nan"), 0)

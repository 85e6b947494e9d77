"""The range calibration's rescale (rafin.range_cal) on gains with known answers."""
import pytest

from rafin.range_cal import GAIN_MAX, GAIN_MIN, range_cal_q16, range_rescale_q16


def test_rescale_known_answers():
    # 122.3 codes (8015053) from range 0 to 5: x 15 / 10 = 12022579.5, the
    # half up -> 12022580 (a truncating division would give 12022579)
    assert range_rescale_q16(8015053, 0, 5) == 12022580
    # an odd divisor: 11000005 at range 1 to range 0: 110000050 / 11 =
    # 10000004.545 -> 10000005 (floor 10000004)
    assert range_rescale_q16(11000005, 1, 0) == 10000005
    # 11000004 x 10 / 11 = 10000003.6 -> 10000004
    assert range_rescale_q16(11000004, 1, 0) == 10000004
    # the same range leaves the gain
    assert range_rescale_q16(9000000, 7, 7) == 9000000
    # a swap of the two ranges would scale the other way
    assert range_rescale_q16(8015053, 5, 0) == (8015053 * 10 + 7) // 15


def test_rescale_clamps():
    assert range_rescale_q16(16777215, 0, 15) == GAIN_MAX
    assert range_rescale_q16(2097152, 15, 0) == GAIN_MIN


def test_cal_at_the_corners():
    # the logic bench's plant at range 0, N = 28.7 (278.75 ps): tt 2.28 ps
    # (122.3 codes) -> r' 5, 183.45 codes; ss 3.36 ps (83.0) -> 12, 182.6;
    # ff 1.49 ps (187.1) -> stays at 0
    assert range_cal_q16(8015053, 0) == (5, 12022580)
    r, k = range_cal_q16(5439488, 0)
    assert r == 12 and k / 65536 == pytest.approx(182.6, abs=0.01)
    assert range_cal_q16(12261990, 0) == (0, 12261990)
    # every in-window landing: 170-195 codes for gains 75-190 codes at range 0
    for codes in range(75, 191):
        r, k = range_cal_q16(codes * 65536, 0)
        assert 170 <= k / 65536 <= 195, (codes, r, k / 65536)


@pytest.mark.parametrize("args", [(0, 0, 1), (1 << 24, 0, 1), (5.0, 0, 1), (100, -1, 0), (100, 0, 16), (100, True, 0)])
def test_garbled_raises(args):
    with pytest.raises(ValueError):
        range_rescale_q16(*args)

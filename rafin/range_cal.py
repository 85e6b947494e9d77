"""The DTC's range calibration as the logic computes it (rafin_core's
rafin_range): the range pick of rafin.dtc_range and the rescale of the LMS's
gain to the picked range, in the logic's integers.

At the end of the LMS's acquisition gear at range r, with the gain K
(unsigned Q8.16 codes per VCO period, the LMS's register), the logic picks

    r' = range_pick_q16(K, r)     (K (10 + r') nearest 182 (10 + r) codes,
                                   a tie to the smaller r')

and loads the LMS with the gain that the DTC's design ratio (1/LSB
proportional to 10 + r) predicts at r', rounded to nearest:

    K' = clamp(floor((K (10 + r') + floor((10 + r) / 2)) / (10 + r)))

to GAIN_MIN..GAIN_MAX, rafin_lms's clamps (a half, which only an even
10 + r can give, goes up). tests/test_rtl.py checks both against the RTL's
loads (tb_range).
"""

from rafin.dtc_range import RANGE_C, RANGE_STEPS, range_pick_q16

GAIN_MIN = 2097152    # rafin_lms's clamps: 32 codes
GAIN_MAX = 16777215   # 255.99998 codes

__all__ = ["GAIN_MIN", "GAIN_MAX", "range_rescale_q16", "range_cal_q16"]


def range_rescale_q16(gain_q16: int, r_now: int, r_new: int, c: int = RANGE_C) -> int:
    """K (c + r_new) / (c + r_now) rounded to nearest (a half up), clamped to
    GAIN_MIN..GAIN_MAX: the gain at range r_new of a gain gain_q16 (Q8.16)
    learnt at range r_now."""
    if isinstance(gain_q16, bool) or not isinstance(gain_q16, int) or not 0 < gain_q16 < 1 << 24:
        raise ValueError(f"gain_q16 must be an integer in 1..2^24-1, got {gain_q16!r}")
    for name, r in (("r_now", r_now), ("r_new", r_new)):
        if isinstance(r, bool) or not isinstance(r, int) or not 0 <= r < RANGE_STEPS:
            raise ValueError(f"{name} must be 0..{RANGE_STEPS - 1}, got {r!r}")
    d = c + r_now
    q = (gain_q16 * (c + r_new) + d // 2) // d
    return min(max(q, GAIN_MIN), GAIN_MAX)


def range_cal_q16(gain_q16: int, r_now: int) -> tuple[int, int]:
    """(r', K'): the range that the logic picks from the gain gain_q16 settled
    at range r_now, and the gain it loads into the LMS."""
    r_new = range_pick_q16(gain_q16, r_now)
    return r_new, range_rescale_q16(gain_q16, r_now, r_new)

"""The DTC's coarse range: which of its 16 drive settings the logic picks.

The DTC's delay per code (its LSB) moves about 2.3 times over the corners
(1.47 ps at ff_hot to 3.35 ps at ss with one fixed drive), while the LMS and
the fractional spur want one VCO period to span about the same number of
codes everywhere: 170-195 codes (an LSB near 1.5 ps, and a gain started 30 %
high still inside the 255 codes). The DTC therefore has a range code r =
0..15 that adds drive to its timed node in binary-weighted legs; by design
its LSB falls as

    1 / LSB(r)  proportional to  (RANGE_C + r)

with RANGE_C = 10, so full drive (r = 15) is 25 / 10 = 2.5 times r = 0's. The
ratio covers both the schematic and the drawn block: the extracted DTC's LSB
came out some 12 % shorter than the schematic's with its estimated wire
loads (range 513 against 582 ps at tt), so r = 0's drive is set about 12 %
weaker than ff needs on the schematic (about 170 codes a period there, some
190 extracted), and ss then needs about 2.4 times r = 0's drive.

The gain that the LMS converges to, K (codes per VCO period = Tvco /
LSB), scales as (RANGE_C + r) too. Once the LMS's acquisition gear has
settled at range r with gain K, the logic picks the range r' whose
predicted gain K (RANGE_C + r') / (RANGE_C + r) lies nearest the target
RANGE_TARGET codes:

    r' = argmin over r' of | K (RANGE_C + r') - RANGE_TARGET (RANGE_C + r) |

ties to the smaller r' (the longer range). This module is that rule in the
logic's own integer arithmetic (the gain as the register block's unsigned
Q8.16 word, rafin_regs GAIN_PRE), so that the benches that preset the range
pick what the logic would pick.
"""

RANGE_STEPS = 16          # range codes 0..15 (four bits, r0..r3)
RANGE_C = 10              # 1/LSB grows as (RANGE_C + r): the legs' design ratio
RANGE_TARGET = 182        # codes per VCO period aimed at (170-195 asked)
GAIN_FRAC_BITS = 16       # the LMS gain's fraction bits (Q8.16)


def range_pick_q16(gain_q16: int, r_now: int, c: int = RANGE_C,
                   target: int = RANGE_TARGET) -> int:
    """The range code the logic picks from the LMS gain gain_q16 (codes per
    VCO period, unsigned Q8.16) settled at range r_now."""
    if not isinstance(gain_q16, int) or gain_q16 <= 0 or gain_q16 >= 1 << 24:
        raise ValueError(f"gain_q16 must be an integer in 1..2^24-1, got {gain_q16!r}")
    if not 0 <= r_now < RANGE_STEPS:
        raise ValueError(f"r_now must be 0..{RANGE_STEPS - 1}, got {r_now!r}")
    if c <= 0 or target <= 0:
        raise ValueError("c and target must be positive")
    want = (target << GAIN_FRAC_BITS) * (c + r_now)
    best, best_err = 0, None
    for r in range(RANGE_STEPS):
        err = abs(gain_q16 * (c + r) - want)
        if best_err is None or err < best_err:
            best, best_err = r, err
    return best


def range_pick(codes_per_period: float, r_now: int, c: int = RANGE_C,
               target: int = RANGE_TARGET) -> int:
    """range_pick_q16 for a gain given in codes per VCO period (a float),
    rounded to the register's Q8.16 as the logic holds it."""
    if not codes_per_period > 0:
        raise ValueError(f"codes_per_period must be positive, got {codes_per_period!r}")
    return range_pick_q16(int(round(codes_per_period * (1 << GAIN_FRAC_BITS))),
                          r_now, c, target)

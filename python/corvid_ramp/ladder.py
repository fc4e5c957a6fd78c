# ==============================================================================
# ladder.py : designed slope ratios of the ramp trim DAC
# ==============================================================================
"""Relative ramp slopes of the 16 trim codes of ramp_gen.

The DAC is three current mirrors in cascade, and each trim bit adds units to
one of them, so the slope of code b3 b2 b1 b0 is proportional to

    (26 + b0 + 2 b1) / 26  x  (19 + 3 b2) / 19  x  (3 + b3) / 3
"""
from fractions import Fraction

FINE_BASE = 26
COARSE_BASE = 19
COARSE_STEP = 3
TOP_BASE = 3
TOP_STEP = 1


def designed_ratio(code):
    """Slope of one code relative to code 0, as an exact fraction."""
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} outside 0 to 15")
    bits = [(code >> index) & 1 for index in range(4)]
    fine = Fraction(FINE_BASE + bits[0] + 2 * bits[1], FINE_BASE)
    coarse = Fraction(COARSE_BASE + COARSE_STEP * bits[2], COARSE_BASE)
    top = Fraction(TOP_BASE + TOP_STEP * bits[3], TOP_BASE)
    return fine * coarse * top


def designed_ratios():
    """The 16 relative slopes, code 0 first."""
    return [float(designed_ratio(code)) for code in range(16)]

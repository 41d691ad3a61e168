# ----------------------------------------------------------------------------
#  trim.py    gain trim rule shared by controller and benches
# ----------------------------------------------------------------------------

import math

# ----------------------------------------------------------------------------
#  Constants
# ----------------------------------------------------------------------------

FREF         = 1e8
WINDOW       = 512
COUNT_TARGET = 4096     # 3.2 GHz over WINDOW, in Johnson steps
TARGET_Q     = 1638     # 80 MHz over WINDOW, 1/16 steps
UNIT_Q       = 54       # one unit at 3.2 GHz over V_lo..V_hi, 1/16 steps
UNIT_SHIFT   = 36       # COUNT_TARGET ** 3 == 2 ** 36
CODE_NOMINAL = 8
CODE_MIN     = 0
CODE_MAX     = 15
BAND_MIN     = 0
BAND_MAX     = 15


class CalibrationFailure(Exception):
    pass


# ----------------------------------------------------------------------------
#  Rule
# ----------------------------------------------------------------------------

def count(freq, window=WINDOW, fref=FREF):
    """Johnson steps of div8 (four VCO cycles each) over window reference cycles."""
    value = float(freq)
    if not math.isfinite(value) or value < 0:
        raise ValueError("frequency must be finite and not negative, got %r" % (freq,))
    return int(math.floor(value * window / (4.0 * fref)))


def _difference(n_lo, n_hi):
    for name, value in (("n_lo", n_lo), ("n_hi", n_hi)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError("%s must be a count, got %r" % (name, value))
    difference = n_hi - n_lo
    if difference <= 0:
        raise CalibrationFailure("V_hi count %d is not above V_lo count %d" % (n_hi, n_lo))
    return difference


def span_move(n_lo, n_hi):
    """Band move that puts 3.2 GHz inside the span with a quarter to spare.

    +1 is one band up in code (lower frequency), -1 one band down.
    """
    difference = _difference(n_lo, n_hi)
    if 4 * (COUNT_TARGET - n_lo) < difference:
        return +1
    if 4 * (n_hi - COUNT_TARGET) < difference:
        return -1
    return 0


def code(n_lo, n_hi, c0=CODE_NOMINAL):
    """Trim code from the V_lo and V_hi counts measured at code c0."""
    difference = _difference(n_lo, n_hi)
    middle = (n_lo + n_hi) >> 1
    unit = (UNIT_Q * middle ** 3) >> UNIT_SHIFT
    if unit < 1:
        raise CalibrationFailure("unit scaled to count %d rounds to zero" % middle)

    # Python's // floors negatives too, which the rounding needs
    result = c0 + (2 * (TARGET_Q - 16 * difference) + unit) // (2 * unit)
    if not CODE_MIN <= result <= CODE_MAX:
        raise CalibrationFailure("trim code %d outside %d..%d" % (result, CODE_MIN, CODE_MAX))
    return result


# ----------------------------------------------------------------------------
#  Sequence
# ----------------------------------------------------------------------------

def calibrate(measure, band):
    """Band and trim code after the span check and at most one band move.

    measure(band, code, level) returns the count at level "lo" or "hi".
    """
    if not BAND_MIN <= band <= BAND_MAX:
        raise CalibrationFailure("band %d outside %d..%d" % (band, BAND_MIN, BAND_MAX))

    n_lo = measure(band, CODE_NOMINAL, "lo")
    n_hi = measure(band, CODE_NOMINAL, "hi")
    move = span_move(n_lo, n_hi)
    if move:
        band += move
        if not BAND_MIN <= band <= BAND_MAX:
            raise CalibrationFailure("span miss moves the band outside %d..%d" % (BAND_MIN, BAND_MAX))
        n_lo = measure(band, CODE_NOMINAL, "lo")
        n_hi = measure(band, CODE_NOMINAL, "hi")
        if span_move(n_lo, n_hi):
            raise CalibrationFailure("second span miss at band %d" % band)

    return band, code(n_lo, n_hi)

# ----------------------------------------------------------------------------
#  trim.py    gain trim rule shared by controller and benches
# ----------------------------------------------------------------------------

import collections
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
QUARTER      = 4        # a band holding 3.2 GHz D/4 inside is kept at once
FLOOR        = 16       # no band is kept with 3.2 GHz under D/16 inside


class CalibrationFailure(Exception):
    """A failed calibration; band is the band it ended on, where known."""

    def __init__(self, message, band=None):
        super().__init__(message)
        self.band = band


Trial = collections.namedtuple("Trial", "band move code margin difference usable")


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
    if QUARTER * (COUNT_TARGET - n_lo) < difference:
        return +1
    if QUARTER * (n_hi - COUNT_TARGET) < difference:
        return -1
    return 0


def margin(n_lo, n_hi):
    """Steps by which 3.2 GHz lies inside the nearer end of the span,
    negative outside it."""
    _difference(n_lo, n_hi)
    return min(COUNT_TARGET - n_lo, n_hi - COUNT_TARGET)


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

def trial(measure, band):
    """The V_lo and V_hi windows of one band at the nominal code, judged."""
    n_lo = measure(band, CODE_NOMINAL, "lo")
    n_hi = measure(band, CODE_NOMINAL, "hi")
    try:
        move = span_move(n_lo, n_hi)
    except CalibrationFailure as error:
        raise CalibrationFailure(str(error), band) from error
    try:
        result = code(n_lo, n_hi)
    except CalibrationFailure:
        result = None
    inside = margin(n_lo, n_hi)
    difference = n_hi - n_lo
    return Trial(band, move, result, inside, difference,
                 result is not None and FLOOR * inside >= difference)


def sequence(measure, band):
    """The trial that calibration keeps from band, and every trial made.

    A band that holds the quarter with a code in range is kept at once.
    Otherwise its neighbour toward 3.2 GHz is tried, and where neither
    holds the quarter the deeper usable one is kept.
    """
    if not BAND_MIN <= band <= BAND_MAX:
        raise CalibrationFailure("band %d outside %d..%d" % (band, BAND_MIN, BAND_MAX), band)

    first = trial(measure, band)
    if not first.move and first.code is not None:
        return first, [first]
    tried = [first]
    if first.move and BAND_MIN <= band + first.move <= BAND_MAX:
        second = trial(measure, band + first.move)
        tried.append(second)
        if not second.move and second.code is not None:
            return second, tried

    # max keeps the first of equal margins, so a tie keeps the band moved to
    usable = [item for item in reversed(tried) if item.usable]
    if not usable:
        raise CalibrationFailure("no band holds 3.2 GHz a sixteenth of its span inside with a "
                                 "code in %d..%d (bands %s)"
                                 % (CODE_MIN, CODE_MAX, ", ".join(str(item.band) for item in tried)),
                                 tried[-1].band)
    return max(usable, key=lambda item: item.margin), tried


def calibrate(measure, band):
    """Band and trim code that calibration keeps from band.

    measure(band, code, level) returns the count at level "lo" or "hi".
    """
    kept, _ = sequence(measure, band)
    return kept.band, kept.code

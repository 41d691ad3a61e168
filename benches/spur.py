# ----------------------------------------------------------------------------
#  spur.py    reference spur from the pump's steady current
# ----------------------------------------------------------------------------

import math

import numpy as np


class SpurError(ValueError):
    pass


# a record may end this share of a period off a whole number of periods
PERIOD_TOLERANCE = 1e-3


def fundamental(time, current, fref):
    """Peak amplitude of the current's component at fref (A).

    The record must span a whole number of periods, because a part period
    leaks the mean current into the fundamental.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise SpurError("spur needs two equal records of at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise SpurError("record holds a non-finite point")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not increase")
    if not fref > 0:
        raise SpurError("reference frequency %r is not positive" % fref)

    periods = (time[-1] - time[0]) * fref
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
        raise SpurError("record spans %.4f reference periods, not a whole number" % periods)

    phasor = current * np.exp(-2j * math.pi * fref * time)
    span = time[-1] - time[0]
    return 2 * abs(np.trapezoid(phasor, time)) / span


def dbc(time, current, fref, zt, kvco):
    """First reference sideband of the VCO output relative to the carrier (dBc).

    The fundamental of the pump current through the filter's transimpedance
    zt (Ohm at fref) moves vctrl, and kvco (Hz/V) turns that into frequency
    modulation of index beta, whose first sideband is beta / 2.
    """
    amplitude = fundamental(time, current, fref)
    if not kvco > 0:
        raise SpurError("KVCO %r is not positive" % kvco)
    if not (abs(zt) > 0 and math.isfinite(abs(zt))):
        raise SpurError("transimpedance %r is not usable" % zt)
    if not amplitude > 0:
        raise SpurError("the current has no component at %.4g Hz" % fref)
    return 20 * math.log10(kvco * abs(zt) * amplitude / (2 * fref))

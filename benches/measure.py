# ----------------------------------------------------------------------------
#  measure.py    waveform measurements shared by the benches
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasureError("waveform needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a non-finite point")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("time does not increase")
    return times, values


def crossings(times, values, level, rising=True):
    """Times at which the waveform crosses level, linearly interpolated."""
    times, values = _arrays(times, values)
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential(times, positive, negative):
    times, positive = _arrays(times, positive)
    _, negative = _arrays(times, negative)
    return times, positive - negative


def window(times, values, start, stop):
    """Points with start <= t <= stop; at least two or MeasureError."""
    times, values = _arrays(times, values)
    keep = (times >= start) & (times <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("window %.4g to %.4g s holds fewer than two points" % (start, stop))
    return times[keep], values[keep]


def frequency(times, values, level, start=None, stop=None, min_cycles=4):
    """Mean frequency from the first to the last rising crossing in the window."""
    if start is not None or stop is not None:
        times, values = window(times, values,
                               times[0] if start is None else start,
                               times[-1] if stop is None else stop)
    edges = crossings(times, values, level, rising=True)
    if edges.size < min_cycles + 1:
        raise MeasureError("%d rising crossings, %d cycles needed" % (edges.size, min_cycles))
    return (edges.size - 1) / (edges[-1] - edges[0])


def swing(times, values, start, stop):
    """Peak-to-peak of the waveform in the window."""
    _, part = window(times, values, start, stop)
    return float(part.max() - part.min())


def duty(times, values, level, start, stop, min_cycles=4):
    """Share of each whole period spent above level, averaged over the window."""
    times, values = window(times, values, start, stop)
    rises = crossings(times, values, level, rising=True)
    falls = crossings(times, values, level, rising=False)
    if rises.size < min_cycles + 1:
        raise MeasureError("%d rising crossings, %d cycles needed" % (rises.size, min_cycles))
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError("period at %.4g s has %d falling crossings" % (first, fall.size))
        high += fall[0] - first
    return high / (rises[-1] - rises[0])


def pair_edges(reference, feedback, period):
    """Reference edges that have a feedback edge within half a period, and the
    feedback edge minus the reference edge for each. Positive means late."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    paired, errors = [], []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            paired.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return np.asarray(paired), np.asarray(errors)

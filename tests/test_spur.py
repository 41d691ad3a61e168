# ----------------------------------------------------------------------------
#  test_spur.py    reference spur from a pump current record
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import spur

FREF = 100e6
ZT = 1e3
KVCO = 100e6


def sine(amplitude, periods=3, points=3000, offset=2e-6, phase=0.4):
    time = np.linspace(0, periods / FREF, points + 1)
    return time, offset + amplitude * np.sin(2 * math.pi * FREF * time + phase)


# known levels

def test_sine_gives_half_the_modulation_index():
    time, current = sine(10e-6)
    # beta = 100 MHz/V * 1 kOhm * 10 uA / 100 MHz = 0.01
    assert spur.dbc(time, current, FREF, ZT, KVCO) == pytest.approx(20 * math.log10(0.005),
                                                                    abs=0.01)


def test_twice_the_current_is_six_db_more():
    low = spur.dbc(*sine(10e-6), FREF, ZT, KVCO)
    high = spur.dbc(*sine(20e-6), FREF, ZT, KVCO)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.01)


def test_complex_transimpedance_counts_by_magnitude():
    time, current = sine(10e-6)
    assert spur.dbc(time, current, FREF, 600 - 800j, KVCO) == pytest.approx(
        spur.dbc(time, current, FREF, ZT, KVCO), abs=1e-9)


def test_pulse_train_fundamental_on_an_uneven_grid():
    width, height, rise = 250e-12, 400e-6, 0.1e-12
    period = []
    for k in range(2):
        start = k / FREF
        period += [start + t for t in np.linspace(0, width, 251)]
        period += [start + t for t in np.linspace(width + rise, 1 / FREF - rise, 98)]
    time = np.array(period + [2 / FREF])
    current = np.where(np.mod(time, 1 / FREF) <= width + rise / 2, height, 0.0)
    current[-1] = height
    expected = 2 * height / math.pi * math.sin(math.pi * width * FREF)
    assert spur.fundamental(time, current, FREF) == pytest.approx(expected, rel=0.01)


def test_a_mean_current_has_no_spur():
    time = np.linspace(0, 2 / FREF, 101)
    level = spur.dbc(time, np.full_like(time, 5e-6), FREF, ZT, KVCO)
    assert level < -150


# broken records

def test_part_period_fails():
    time, current = sine(10e-6)
    keep = time <= 2.5 / FREF
    with pytest.raises(spur.SpurError):
        spur.dbc(time[keep], current[keep], FREF, ZT, KVCO)


def test_empty_record_fails():
    with pytest.raises(spur.SpurError):
        spur.dbc([], [], FREF, ZT, KVCO)


def test_garbled_record_fails():
    time, current = sine(10e-6)
    current[5] = float("nan")
    with pytest.raises(spur.SpurError):
        spur.dbc(time, current, FREF, ZT, KVCO)
    with pytest.raises(spur.SpurError):
        spur.dbc(time[::-1], current[::-1], FREF, ZT, KVCO)
    with pytest.raises(spur.SpurError):
        spur.dbc(time, current[:-1], FREF, ZT, KVCO)


def test_bad_gain_or_filter_fails():
    time, current = sine(10e-6)
    with pytest.raises(spur.SpurError):
        spur.dbc(time, current, FREF, ZT, 0.0)
    with pytest.raises(spur.SpurError):
        spur.dbc(time, current, FREF, 0.0, KVCO)
    with pytest.raises(spur.SpurError):
        spur.dbc(time, current, 0.0, ZT, KVCO)

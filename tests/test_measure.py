# ----------------------------------------------------------------------------
#  test_measure.py    shared waveform measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import measure


def square(frequency, duty, stop, points_per_period=200, delay=0.0, high=1.8):
    time = np.linspace(0, stop, int(stop * frequency * points_per_period) + 1)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def sine(frequency, stop, amplitude=1.0, offset=0.0, points_per_period=100):
    time = np.linspace(0, stop, int(stop * frequency * points_per_period) + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


# crossings

def test_crossings_interpolate_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(time, values, 0.25) == pytest.approx([0.25])
    assert measure.crossings(time, values, 0.25, rising=False) == pytest.approx([1.75])


def test_crossings_of_a_sine_fall_half_a_period_after_the_rises():
    time, values = sine(1e9, 5e-9)
    rises = measure.crossings(time, values, 0.0)
    falls = measure.crossings(time, values, 0.0, rising=False)
    assert rises[0] == pytest.approx(1e-9, abs=1e-12)
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-12)


@pytest.mark.parametrize("time, values", [
    ([0.0], [1.0]),
    ([0.0, 1.0], [1.0]),
    ([0.0, 0.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_crossings_refuse_a_broken_waveform(time, values):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, values, 0.5)


# frequency, swing, duty

def test_frequency_of_a_sine():
    time, values = sine(3.2e9, 20e-9, offset=1.05, amplitude=0.4)
    assert measure.frequency(time, values, 1.05) == pytest.approx(3.2e9, rel=1e-5)


def test_frequency_in_a_window_ignores_the_rest():
    slow_time, slow = sine(1e9, 10e-9)
    fast_time, fast = sine(2e9, 10e-9)
    time = np.concatenate([slow_time, fast_time[1:] + 10e-9])
    values = np.concatenate([slow, fast[1:]])
    assert measure.frequency(time, values, 0.0, 11e-9, 20e-9) == pytest.approx(2e9, rel=1e-4)
    assert measure.frequency(time, values, 0.0, 0, 9.5e-9) == pytest.approx(1e9, rel=1e-4)


def test_frequency_needs_cycles():
    time, values = sine(1e9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, values, 0.0)


def test_swing_of_a_sine():
    time, values = sine(1e9, 10e-9, amplitude=0.3, offset=1.0)
    assert measure.swing(time, values, 2e-9, 8e-9) == pytest.approx(0.6, rel=1e-3)


def test_swing_needs_points_in_its_window():
    time, values = sine(1e9, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.swing(time, values, 20e-9, 30e-9)


@pytest.mark.parametrize("share", [0.3, 0.5, 0.7])
def test_duty_of_a_square_wave(share):
    time, values = square(1e9, share, 20e-9, delay=0.1e-9)
    assert measure.duty(time, values, 0.9, 1e-9, 19e-9) == pytest.approx(share, abs=0.01)


def test_duty_is_not_its_complement():
    time, values = square(1e9, 0.3, 20e-9, delay=0.1e-9)
    assert measure.duty(time, 1.8 - values, 0.9, 1e-9, 19e-9) == pytest.approx(0.7, abs=0.01)


# edge pairing

def test_pair_edges_signs_a_late_feedback_positive():
    reference = np.arange(10) * 10e-9
    paired, errors = measure.pair_edges(reference, reference + 0.5e-9, 10e-9)
    assert errors == pytest.approx(np.full(10, 0.5e-9))
    paired, errors = measure.pair_edges(reference + 0.5e-9, reference, 10e-9)
    assert errors == pytest.approx(np.full(10, -0.5e-9))


def test_pair_edges_skips_an_edge_without_partner():
    reference = np.array([0.0, 10e-9, 20e-9])
    feedback = np.array([0.2e-9, 20.3e-9])
    paired, errors = measure.pair_edges(reference, feedback, 2e-9)
    assert paired == pytest.approx([0.0, 20e-9])
    assert errors == pytest.approx([0.2e-9, 0.3e-9])


def test_pair_edges_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.pair_edges([], [1.0], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.pair_edges([0.0], [5.0], 1.0)

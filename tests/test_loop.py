# ----------------------------------------------------------------------------
#  test_loop.py    figures of the closed-loop bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import loop
import measure

VDD = 1.8


def clock(edges, stop, step=10e-12, width=5e-9):
    """Square wave that rises at each edge time and stays high for width."""
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for edge in edges:
        values[(time >= edge) & (time < edge + width)] = VDD
    return time, values


def reference_and_feedback(errors, start=5e-9):
    ref_edges = start + np.arange(len(errors)) / loop.F_REF
    stop = ref_edges[-1] + 8e-9
    time, reference = clock(ref_edges, stop)
    _, feedback = clock(ref_edges + np.asarray(errors), stop)
    return time, reference, feedback


# settled phase

def test_settled_phase_finds_the_largest_error_late_in_the_run():
    errors = np.full(40, 20e-12)
    errors[-3] = -35e-12
    time, reference, feedback = reference_and_feedback(errors)
    assert loop.settled_phase(time, reference, feedback, VDD / 2) == \
        pytest.approx(35e-12, abs=11e-12)


def test_settled_phase_finds_the_largest_error_early_in_the_window():
    errors = np.full(40, 20e-12)
    errors[12] = 35e-12
    time, reference, feedback = reference_and_feedback(errors)
    assert loop.settled_phase(time, reference, feedback, VDD / 2) == \
        pytest.approx(35e-12, abs=11e-12)


def test_settled_phase_ignores_cycles_before_the_window():
    errors = np.full(40, 10e-12)
    errors[5] = 500e-12
    time, reference, feedback = reference_and_feedback(errors)
    assert loop.settled_phase(time, reference, feedback, VDD / 2) < 25e-12


def test_settled_phase_needs_thirty_cycles_of_both_clocks():
    time, reference, feedback = reference_and_feedback(np.zeros(20))
    with pytest.raises(measure.MeasureError):
        loop.settled_phase(time, reference, feedback, VDD / 2)
    time, reference, _ = reference_and_feedback(np.zeros(40))
    with pytest.raises(measure.MeasureError):
        loop.settled_phase(time, reference, np.zeros_like(time), VDD / 2)


def test_phase_errors_keep_their_sign():
    time, reference, feedback = reference_and_feedback(np.full(10, -0.5e-9))
    edges, errors = loop.phase_errors(time, reference, feedback, VDD / 2)
    assert errors == pytest.approx(np.full(10, -0.5e-9), abs=11e-12)
    assert edges[0] == pytest.approx(5e-9, abs=11e-12)


# output frequency

@pytest.mark.parametrize("ppm", [150.0, -150.0])
def test_frequency_error_has_its_sign(ppm):
    frequency = loop.F_OUT * (1 + ppm * 1e-6)
    time = np.linspace(0, 40e-9, 40001)
    positive = 1.2 + 0.2 * np.sin(2 * np.pi * frequency * time)
    negative = 1.2 - 0.2 * np.sin(2 * np.pi * frequency * time)
    error = loop.frequency_error_ppm(time, positive, negative, 1e-9, 40e-9)
    assert error == pytest.approx(ppm, abs=5)


# swings

def growing_sine(rising):
    time = np.linspace(0, 20e-9, 20001)
    envelope = 0.1 + 0.2 * time / time[-1]
    if not rising:
        envelope = envelope[::-1]
    return time, envelope * np.sin(2 * np.pi * 1e9 * time)


@pytest.mark.parametrize("rising", [True, False])
def test_smallest_cycle_swing_picks_the_smallest_in_either_order(rising):
    time, values = growing_sine(rising)
    swing = loop.smallest_cycle_swing(time, values, 0, 20e-9, 0.0)
    assert swing == pytest.approx(0.23, abs=0.01)


def test_smallest_cycle_swing_needs_whole_periods():
    time, values = growing_sine(True)
    with pytest.raises(measure.MeasureError):
        loop.smallest_cycle_swing(time, values, 0, 1.5e-9, 0.0)


# power

def test_mean_power_from_the_supply_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(np.arange(101) % 2 == 0, -8e-3, -12e-3)
    assert loop.mean_power(time, current, VDD, 0, 10e-9) == pytest.approx(18e-3, rel=0.02)


def test_mean_power_refuses_a_supply_that_sinks():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        loop.mean_power(time, np.full(101, 1e-3), VDD, 0, 10e-9)


# alignment

def test_align_puts_the_reference_edge_after_a_feedback_edge():
    fb_edges = 3e-9 + np.arange(12) / loop.F_REF
    ref_edges = 5e-9 + 0.8e-9 + np.arange(12) / loop.F_REF
    stop = 125e-9
    time, feedback = clock(fb_edges, stop)
    _, reference = clock(ref_edges, stop)
    ref_delay, enable_at = loop.align({"time": time, "fb": feedback, "clk_ref": reference}, VDD)
    edge_at_pfd = ref_delay + 0.8e-9
    assert (edge_at_pfd - fb_edges[0]) % (1 / loop.F_REF) == \
        pytest.approx(loop.PHASE_STEP, abs=2e-11)
    assert (enable_at - fb_edges[0]) % (1 / loop.F_REF) == pytest.approx(5e-9, abs=2e-11)

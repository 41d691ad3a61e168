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


# settled mean and drift

def settling(start_ps, final_ps, cycles=160, per_cycle_ps=0.0):
    """Reference edges and errors that step from start to final, then move
    by per_cycle_ps each cycle."""
    edges = 5e-9 + np.arange(cycles) / loop.F_REF
    errors = np.full(cycles, final_ps) + per_cycle_ps * np.arange(cycles)
    errors[:20] = start_ps
    return edges, errors * 1e-12


def test_settled_mean_keeps_the_sign():
    edges, errors = settling(500, -12)
    assert loop.settled_mean(edges, errors) == pytest.approx(-12e-12)
    edges, errors = settling(-500, 7)
    assert loop.settled_mean(edges, errors) == pytest.approx(7e-12)


def test_settled_mean_averages_the_last_ten():
    edges, errors = settling(0, 0)
    errors[-10:] = np.arange(10) * 1e-12
    errors[-11] = 100e-12
    assert loop.settled_mean(edges, errors) == pytest.approx(4.5e-12)


def test_steady_error_has_no_drift():
    edges, errors = settling(300, -25)
    assert loop.phase_drift(edges, errors) == pytest.approx(0, abs=1e-18)


def test_drift_over_thirty_cycles_either_way():
    # 0.3 us is 30 cycles, so 0.05 ps a cycle moves the mean by 1.5 ps
    edges, errors = settling(0, -20, per_cycle_ps=-0.05)
    assert loop.phase_drift(edges, errors) == pytest.approx(1.5e-12, rel=1e-6)
    edges, errors = settling(0, -20, per_cycle_ps=0.05)
    assert loop.phase_drift(edges, errors) == pytest.approx(1.5e-12, rel=1e-6)


def test_drift_finds_the_earlier_window_by_time():
    edges, errors = settling(0, -20, per_cycle_ps=0.1)
    keep = np.ones(edges.size, dtype=bool)
    keep[60] = False
    assert loop.phase_drift(edges[keep], errors[keep]) == pytest.approx(3e-12, rel=1e-6)


def test_drift_needs_the_earlier_cycles():
    edges, errors = settling(0, 0, cycles=35)
    with pytest.raises(measure.MeasureError):
        loop.phase_drift(edges, errors)
    edges, errors = settling(0, 0)
    keep = (edges < edges[-35]) | (edges > edges[-25])
    with pytest.raises(measure.MeasureError):
        loop.phase_drift(edges[keep], errors[keep])


def test_mean_and_drift_reject_garbled_input():
    edges, errors = settling(0, 0)
    with pytest.raises(measure.MeasureError):
        loop.settled_mean(edges[:5], errors[:5])
    with pytest.raises(measure.MeasureError):
        loop.settled_mean(edges, errors[:-1])
    errors[-2] = float("nan")
    with pytest.raises(measure.MeasureError):
        loop.settled_mean(edges, errors)
    edges, errors = settling(0, 0)
    errors[-32] = float("nan")
    with pytest.raises(measure.MeasureError):
        loop.phase_drift(edges, errors)

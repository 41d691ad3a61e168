# ----------------------------------------------------------------------------
#  test_reference.py    quiet reference bench measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import measure
import reference


def sweep(slope_mv_per_v=5.0, level=1.6, knee=1.62):
    """vq that follows VDD less 5 mV below the knee and sits on a sloped level above it."""
    vdd = np.arange(reference.SWEEP_START, reference.SWEEP_STOP + 1e-9, reference.SWEEP_STEP)
    flat = level + slope_mv_per_v * 1e-3 * (vdd - reference.NOMINAL_VDD)
    return vdd, np.minimum(vdd - 0.005, flat)


# ----------------------------------------------------------------------------
#  Pushing
# ----------------------------------------------------------------------------

def test_pushing_reads_the_slope():
    vdd, vq = sweep(slope_mv_per_v=5.0)
    assert reference.pushing(vdd, vq) == pytest.approx(5.0, abs=1e-6)


def test_pushing_keeps_the_sign():
    vdd, vq = sweep(slope_mv_per_v=-8.0)
    assert reference.pushing(vdd, vq) == pytest.approx(-8.0, abs=1e-6)


def test_pushing_interpolates_between_points():
    vdd = np.array([1.5, 1.7, 1.9, 1.95])
    vq = np.array([1.5, 1.60, 1.62, 1.625])
    # 1.601 at 1.71 V and 1.619 at 1.89 V
    assert reference.pushing(vdd, vq) == pytest.approx(100.0, rel=1e-9)


def test_pushing_needs_both_ends_in_the_sweep():
    vdd, vq = sweep()
    keep = vdd < 1.85
    with pytest.raises(measure.MeasureError):
        reference.pushing(vdd[keep], vq[keep])


def test_pushing_rejects_garbled_input():
    vdd, vq = sweep()
    with pytest.raises(measure.MeasureError):
        reference.pushing(vdd, vq[:-1])
    vq = vq.copy()
    vq[10] = np.nan
    with pytest.raises(measure.MeasureError):
        reference.pushing(vdd, vq)
    with pytest.raises(measure.MeasureError):
        reference.pushing(vdd[::-1], vq[::-1])


# ----------------------------------------------------------------------------
#  Dropout
# ----------------------------------------------------------------------------

def test_dropout_finds_the_band_edge():
    vdd, vq = sweep(slope_mv_per_v=0.0, level=1.6, knee=1.605)
    # vq = vdd - 5 mV below the knee, so it is 1 % low (1.584 V) at 1.589 V
    assert reference.dropout(vdd, vq) == pytest.approx(1.589, abs=1e-6)


def test_dropout_moves_with_the_level():
    vdd, vq = sweep(slope_mv_per_v=0.0, level=1.55)
    # 1 % low is 1.5345 V, reached at 1.5395 V
    assert reference.dropout(vdd, vq) == pytest.approx(1.5395, abs=1e-6)


def dented(first, second):
    """Flat 1.6 V with two points pulled down, at 1.65 V and at 1.70 V."""
    vdd, vq = sweep(slope_mv_per_v=0.0, level=1.6)
    vq = vq.copy()
    vq[np.argmin(np.abs(vdd - 1.65))] = first
    vq[np.argmin(np.abs(vdd - 1.70))] = second
    return vdd, vq


def test_dropout_takes_the_highest_excursion():
    # a deep dent low and a shallow one high, then the other way round
    for first, second in ((1.2, 1.57), (1.57, 1.2)):
        vdd, vq = dented(first, second)
        edge = reference.dropout(vdd, vq)
        assert 1.70 < edge < 1.70 + reference.SWEEP_STEP


def test_dropout_with_a_dead_point_late_in_the_sweep():
    vdd, vq = sweep(slope_mv_per_v=0.0, level=1.6)
    vq = vq.copy()
    vq[np.argmin(np.abs(vdd - 1.75))] = 0.0
    assert reference.dropout(vdd, vq) > 1.75


def test_dropout_fails_without_an_edge():
    vdd = np.linspace(1.5, 1.95, 91)
    vq = np.full_like(vdd, 1.2)
    with pytest.raises(measure.MeasureError):
        reference.dropout(vdd, vq)


def test_dropout_fails_when_nominal_is_out_of_band():
    vdd, vq = sweep(slope_mv_per_v=0.0, level=1.6)
    vq = vq.copy()
    vq[np.argmin(np.abs(vdd - reference.NOMINAL_VDD))] = 0.0
    with pytest.raises(measure.MeasureError):
        reference.dropout(vdd, vq)


def test_dropout_rejects_garbled_input():
    vdd, vq = sweep()
    with pytest.raises(measure.MeasureError):
        reference.dropout(vdd[:5], vq[:5])
    with pytest.raises(measure.MeasureError):
        reference.dropout(vdd, vq[:-3])


def coarse_and_fine(vdd, vq):
    """The coarse sweep and the fine one across its edge interval, as run."""
    coarse = np.arange(reference.SWEEP_START, reference.SWEEP_STOP + 1e-9, reference.COARSE_STEP)
    pick = [int(np.argmin(np.abs(vdd - point))) for point in coarse]
    coarse = np.column_stack([vdd[pick], vq[pick]])
    low, high = reference.edge_interval(coarse[:, 0], coarse[:, 1])
    inside = (vdd > low + 1e-9) & (vdd < high - 1e-9)
    return coarse, np.column_stack([vdd[inside], vq[inside]])


def test_coarse_grid_holds_the_nominal_and_pushing_supplies():
    steps = [(supply - reference.SWEEP_START) / reference.COARSE_STEP
             for supply in (reference.LOW_VDD, reference.NOMINAL_VDD, reference.HIGH_VDD,
                            reference.SWEEP_STOP)]
    assert steps == pytest.approx([round(step) for step in steps], abs=1e-9)
    ratio = reference.COARSE_STEP / reference.SWEEP_STEP
    assert ratio == pytest.approx(round(ratio), abs=1e-9)


def test_coarse_and_fine_sweeps_give_the_figures_of_the_fine_one():
    for level, knee in ((1.6, 1.62), (1.55, 1.57), (1.62, 1.70)):
        vdd, vq = sweep(slope_mv_per_v=3.0, level=level, knee=knee)
        coarse, fine = coarse_and_fine(vdd, vq)
        assert len(fine) == round(reference.COARSE_STEP / reference.SWEEP_STEP) - 1
        table = reference.merged(coarse, fine)
        assert reference.dropout(table[:, 0], table[:, 1]) == pytest.approx(
            reference.dropout(vdd, vq), abs=1e-12)
        assert reference.pushing(table[:, 0], table[:, 1]) == pytest.approx(
            reference.pushing(vdd, vq), abs=1e-12)


def test_edge_interval_brackets_the_edge():
    vdd, vq = sweep(slope_mv_per_v=0.0, level=1.6, knee=1.605)
    low, high = reference.edge_interval(vdd, vq)
    assert low < reference.dropout(vdd, vq) < high
    assert high - low == pytest.approx(reference.SWEEP_STEP)
    with pytest.raises(measure.MeasureError):
        reference.edge_interval(vdd, np.full_like(vdd, 1.2))


def test_merged_refuses_a_fine_sweep_across_a_coarse_point():
    vdd, vq = sweep()
    coarse, fine = coarse_and_fine(vdd, vq)
    wide = np.column_stack([vdd[(vdd > 1.55) & (vdd < 1.70)], vq[(vdd > 1.55) & (vdd < 1.70)]])
    with pytest.raises(measure.MeasureError):
        reference.merged(coarse, wide)
    with pytest.raises(measure.MeasureError):
        reference.merged(coarse, fine[::-1])


def test_read_sweep_needs_its_points_and_two_columns(tmp_path):
    path = tmp_path / "edge.txt"
    path.write_text("".join(" %.10e  %.10e \n" % (1.595 + 0.005 * k, 1.58 + 0.001 * k)
                            for k in range(5)))
    table = reference.read_sweep(path, 5)
    assert table.shape == (5, 2) and table[4, 0] == pytest.approx(1.615)
    with pytest.raises(measure.MeasureError):
        reference.read_sweep(path, 6)
    path.write_text("1.595 1.58 0.1\n1.600 1.59 0.1\n")
    with pytest.raises(measure.MeasureError):
        reference.read_sweep(path, 2)
    path.write_text("1.595 n/a\n")
    with pytest.raises(reference.sim.SimError):
        reference.read_sweep(path, 1)


# ----------------------------------------------------------------------------
#  Settling
# ----------------------------------------------------------------------------

def exponential(start=0.1e-6, tau=0.2e-6, final=1.6, stop=10e-6, rising=True):
    time = np.linspace(0.0, stop, 10001)
    part = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau))
    wave = final * part if rising else final * (2.0 - part)
    return time, wave


def test_settling_of_a_rise():
    time, wave = exponential(tau=0.2e-6)
    # within 1 % after tau ln 100
    assert reference.settling(time, wave, 0.1e-6) == pytest.approx(0.2e-6 * np.log(100), rel=2e-3)


def test_settling_of_a_fall():
    time, wave = exponential(tau=0.4e-6, rising=False)
    assert reference.settling(time, wave, 0.1e-6) == pytest.approx(0.4e-6 * np.log(100), rel=2e-3)


def test_settling_counts_from_the_start_given():
    time, wave = exponential(start=1e-6, tau=0.2e-6)
    assert reference.settling(time, wave, 1e-6) == pytest.approx(0.2e-6 * np.log(100), rel=2e-3)


def test_settling_sees_a_late_excursion():
    time, wave = exponential(tau=0.2e-6)
    wave = wave.copy()
    wave[(time > 3e-6) & (time < 3.1e-6)] = 1.5
    assert reference.settling(time, wave, 0.1e-6) == pytest.approx(3.0e-6, abs=2e-9)


def test_settling_fails_when_still_moving():
    time, wave = exponential(tau=3e-6)
    with pytest.raises(measure.MeasureError):
        reference.settling(time, wave, 0.1e-6)


def test_settling_rejects_garbled_input():
    time, wave = exponential()
    with pytest.raises(measure.MeasureError):
        reference.settling(time, wave, 20e-6)
    with pytest.raises(measure.MeasureError):
        reference.settling(time[:-1], wave, 0.1e-6)


# ----------------------------------------------------------------------------
#  One-shot
# ----------------------------------------------------------------------------

def logic(edges, stop=20e-6, high=1.8):
    time = np.linspace(0.0, stop, 20001)
    wave = np.zeros_like(time)
    for rise, fall in edges:
        wave[(time >= rise) & (time < fall)] = high
    return time, wave


def test_pulse_width_of_the_first_pulse():
    time, wave = logic([(0.1e-6, 1.1e-6), (14e-6, 16e-6)])
    assert reference.pulse_width(time, wave, 0.9, 0.0, 13e-6) == pytest.approx(1.0e-6, abs=2e-9)
    assert reference.pulse_width(time, wave, 0.9, 13e-6, 20e-6) == pytest.approx(2.0e-6, abs=2e-9)


def test_pulse_width_takes_the_first_of_two():
    time, wave = logic([(0.1e-6, 0.6e-6), (1e-6, 3e-6)])
    assert reference.pulse_width(time, wave, 0.9, 0.0, 10e-6) == pytest.approx(0.5e-6, abs=2e-9)
    time, wave = logic([(0.1e-6, 2.1e-6), (3e-6, 3.5e-6)])
    assert reference.pulse_width(time, wave, 0.9, 0.0, 10e-6) == pytest.approx(2.0e-6, abs=2e-9)


def test_pulse_width_fails_without_a_pulse():
    time, wave = logic([])
    with pytest.raises(measure.MeasureError):
        reference.pulse_width(time, wave, 0.9, 0.0, 10e-6)


def test_pulse_width_fails_on_an_open_pulse():
    time, wave = logic([(0.1e-6, 30e-6)])
    with pytest.raises(measure.MeasureError):
        reference.pulse_width(time, wave, 0.9, 0.0, 20e-6)
    with pytest.raises(measure.MeasureError):
        reference.pulse_width(time, wave, 0.9, 1e-6, 20e-6)


# ----------------------------------------------------------------------------
#  Charge step
# ----------------------------------------------------------------------------

def stepped(depth=0.013, tau=40e-9, step=200e-9, stop=700e-9, level=1.6, overshoot=0.0):
    time = np.linspace(0.0, stop, 7001)
    after = time >= step - 1e-15
    elapsed = np.maximum(time[after] - step, 0.0)
    wave = np.full_like(time, level)
    wave[after] += -depth * np.exp(-elapsed / tau) + overshoot * np.exp(-elapsed / (4 * tau)) * (
        1 - np.exp(-elapsed / tau))
    return time, wave


def test_dip_reads_the_depth_in_mv():
    time, wave = stepped(depth=0.013)
    assert reference.dip(time, wave, 200e-9, 100e-9) == pytest.approx(13.0, abs=1e-6)


def test_dip_is_zero_for_a_rise():
    time, wave = stepped(depth=-0.005)
    assert reference.dip(time, wave, 200e-9, 100e-9) == pytest.approx(0.0, abs=1e-3)
    time, wave = stepped(depth=0.004)
    assert reference.dip(time, wave, 200e-9, 100e-9) == pytest.approx(4.0, abs=1e-6)


def test_dip_takes_the_deepest_of_two():
    time, wave = stepped(depth=0.010)
    late = wave.copy()
    late[np.argmin(np.abs(time - 500e-9))] = 1.6 - 0.02
    assert reference.dip(time, late, 200e-9, 100e-9) == pytest.approx(20.0, abs=1e-6)
    early = wave.copy()
    early[np.argmin(np.abs(time - 500e-9))] = 1.6 - 0.005
    assert reference.dip(time, early, 200e-9, 100e-9) == pytest.approx(10.0, abs=1e-6)


def test_dip_rejects_garbled_input():
    time, wave = stepped()
    with pytest.raises(measure.MeasureError):
        reference.dip(time[:-1], wave, 200e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        reference.dip(time, wave, 800e-9, 100e-9)


def test_recovery_of_a_plain_dip():
    time, wave = stepped(depth=0.013, tau=40e-9)
    # back within 1 mV after tau ln 13
    assert reference.recovery(time, wave, 200e-9, 100e-9) == pytest.approx(40e-9 * np.log(13), abs=0.3e-9)


def test_recovery_waits_for_an_overshoot():
    time, wave = stepped(depth=0.013, tau=40e-9, overshoot=0.006)
    plain = reference.recovery(*stepped(depth=0.013, tau=40e-9), 200e-9, 100e-9)
    assert reference.recovery(time, wave, 200e-9, 100e-9) > 2 * plain


def test_recovery_fails_when_not_back():
    time, wave = stepped(depth=0.013, tau=400e-9)
    with pytest.raises(measure.MeasureError):
        reference.recovery(time, wave, 200e-9, 100e-9)


def test_recovery_rejects_garbled_input():
    time, wave = stepped()
    wave = wave.copy()
    wave[300] = np.inf
    with pytest.raises(measure.MeasureError):
        reference.recovery(time, wave, 200e-9, 100e-9)

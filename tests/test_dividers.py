# ----------------------------------------------------------------------------
#  test_dividers.py    divider, output and reference buffer measurements
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

import dividers
import measure
import sim

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def sine(frequency, stop, points_per_period=50):
    time = np.linspace(0, stop, int(stop * frequency * points_per_period) + 1)
    return time, np.sin(2 * np.pi * frequency * time)


def pulses(time, rises, falls, high=1.8, edge=1e-12):
    """Square wave from lists of rising and falling instants."""
    corners_t, corners_v = [time[0]], [0.0]
    for instant, level in sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls]):
        corners_t += [instant, instant + edge]
        corners_v += [corners_v[-1], level]
    corners_t.append(time[-1])
    corners_v.append(corners_v[-1])
    return np.interp(time, corners_t, corners_v)


def read_states(path):
    states = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            states.append(tuple(int(bit) for bit in line.split()))
    return states


# cycle_counts

def test_cycle_counts_of_an_exact_divide_by_32():
    time, clock = sine(3.2e9, 40e-9)
    period = 32 / 3.2e9
    divided = pulses(time, [1.1e-9 + k * period for k in range(4)],
                     [1.1e-9 + (k + 0.5) * period for k in range(4)])
    assert dividers.cycle_counts(time, clock, 0.0, divided, 0.9, 0.0) == [32, 32, 32]


def test_cycle_counts_follow_uneven_periods():
    time, clock = sine(1e9, 100e-9)
    rises = [0.5e-9, 31.5e-9, 64.5e-9, 80.5e-9]
    falls = [20.5e-9, 35.5e-9, 70.5e-9]
    divided = pulses(time, rises, falls)
    assert dividers.cycle_counts(time, clock, 0.0, divided, 0.9, 0.0) == [31, 33, 16]


def test_cycle_counts_use_rising_edges_of_the_divided_clock():
    time, clock = sine(1e9, 100e-9)
    # falling edges would give 37 and 28
    divided = pulses(time, [0.5e-9, 32.5e-9, 64.5e-9], [5.5e-9, 42.5e-9, 70.5e-9])
    assert dividers.cycle_counts(time, clock, 0.0, divided, 0.9, 0.0) == [32, 32]


def test_cycle_counts_ignore_edges_before_start():
    time, clock = sine(1e9, 100e-9)
    divided = pulses(time, [0.5e-9, 10.5e-9, 42.5e-9, 74.5e-9], [5.5e-9, 20.5e-9, 50.5e-9])
    assert dividers.cycle_counts(time, clock, 0.0, divided, 0.9, 8e-9) == [32, 32]


@pytest.mark.parametrize("divided", [
    np.zeros(5001),
    np.where(np.arange(5001) > 2500, 1.8, 0.0),
])
def test_cycle_counts_need_two_divided_edges(divided):
    time, clock = sine(1e9, 100e-9)
    with pytest.raises(measure.MeasureError):
        dividers.cycle_counts(time, clock, 0.0, divided, 0.9, 0.0)


def test_cycle_counts_refuse_a_garbled_clock():
    time, clock = sine(1e9, 100e-9)
    clock[100] = np.nan
    divided = pulses(time, [0.5e-9, 32.5e-9], [5.5e-9])
    with pytest.raises(measure.MeasureError):
        dividers.cycle_counts(time, clock, 0.0, divided, 0.9, 0.0)


# worst_count

@pytest.mark.parametrize("counts, worst", [
    ([32, 32, 32], 32),
    ([32, 31, 32], 31),
    ([31, 32], 31),
    ([32, 31], 31),
    ([31, 34], 34),
    ([34, 31], 34),
    ([16, 32], 16),
])
def test_worst_count_is_farthest_from_nominal(counts, worst):
    assert dividers.worst_count(counts, 32) == worst


def test_worst_count_needs_a_count():
    with pytest.raises(measure.MeasureError):
        dividers.worst_count([], 32)


# average

def test_average_of_a_ramp_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.15, 0.6, 1.0])
    assert dividers.average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)


def test_average_of_a_quarter_duty_pulse_train():
    time = np.linspace(0, 40e-9, 40001)
    wave = np.where((time * 1e8) % 1.0 < 0.25, -4e-3, 0.0)
    assert dividers.average(time, wave, 0.0, 40e-9) == pytest.approx(-1e-3, rel=1e-2)


def test_average_keeps_to_its_window():
    time = np.linspace(0, 2.0, 201)
    wave = np.where(time < 1.0, 5.0, 1.0)
    assert dividers.average(time, wave, 1.0, 2.0) == pytest.approx(1.0)


def test_average_needs_points_in_the_window():
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(measure.MeasureError):
        dividers.average(time, time, 0.42, 0.45)


# edge_delay

def reference_pair(rise_delay, fall_delay):
    time = np.linspace(0, 40e-9, 40001)
    rises = [2e-9 + k * 10e-9 for k in range(4)]
    falls = [7e-9 + k * 10e-9 for k in range(4)]
    source = pulses(time, rises, falls)
    target = pulses(time, [t + rise_delay for t in rises], [t + fall_delay for t in falls])
    return time, source, target


@pytest.mark.parametrize("rise_delay, fall_delay", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_edge_delay_is_the_slower_direction(rise_delay, fall_delay):
    time, source, target = reference_pair(rise_delay, fall_delay)
    assert dividers.edge_delay(time, source, target, 0.9, 5e-9) == pytest.approx(300e-12, abs=2e-12)


def test_edge_delay_refuses_an_inverted_output():
    time, source, target = reference_pair(100e-12, 100e-12)
    with pytest.raises(measure.MeasureError):
        dividers.edge_delay(time, source, 1.8 - target, 0.9, 5e-9)


def test_edge_delay_refuses_a_missing_output_edge():
    time, source, target = reference_pair(100e-12, 100e-12)
    target[(time > 21e-9) & (time < 28e-9)] = 0.0
    with pytest.raises(measure.MeasureError):
        dividers.edge_delay(time, source, target, 0.9, 5e-9)


# thresholds

def ramp_through(upper, lower):
    time = np.linspace(0, 2e-6, 4001)
    source = np.interp(time, [0, 1e-6, 2e-6], [0.0, 1.8, 0.0])
    rising = time < 1e-6
    target = np.where(rising, np.where(source > upper, 1.8, 0.0), np.where(source > lower, 1.8, 0.0))
    return time, source, target


def test_thresholds_of_a_schmitt_trigger():
    time, source, target = ramp_through(1.1, 0.7)
    upper, lower = dividers.thresholds(time, source, target, 0.9)
    assert upper == pytest.approx(1.1, abs=2e-3)
    assert lower == pytest.approx(0.7, abs=2e-3)


def test_thresholds_of_an_inverting_stage_come_out_negative():
    time, source, target = ramp_through(1.1, 0.7)
    upper, lower = dividers.thresholds(time, source, 1.8 - target, 0.9)
    assert upper - lower == pytest.approx(-0.4, abs=4e-3)


def test_thresholds_refuse_chatter():
    time, source, target = ramp_through(1.1, 0.7)
    target[(time > 0.3e-6) & (time < 0.31e-6)] = 1.8
    with pytest.raises(measure.MeasureError):
        dividers.thresholds(time, source, target, 0.9)


def test_thresholds_refuse_a_dead_output():
    time, source, _ = ramp_through(1.1, 0.7)
    with pytest.raises(measure.MeasureError):
        dividers.thresholds(time, source, np.zeros_like(time), 0.9)


# logic_states

def test_logic_states_read_each_phase():
    time = np.linspace(0, 4e-9, 401)
    phases = [np.where(time > 1e-9, 1.8, 0.0), np.where(time > 2e-9, 1.8, 0.0),
              np.zeros_like(time), np.where(time < 3e-9, 1.8, 0.0)]
    states = dividers.logic_states(time, phases, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], 1.8)
    assert states == [(0, 0, 0, 1), (1, 0, 0, 1), (1, 1, 0, 1), (1, 1, 0, 0)]


def test_logic_states_refuse_a_middle_level():
    time = np.linspace(0, 4e-9, 401)
    phases = [np.full_like(time, 0.9)] + [np.zeros_like(time)] * 3
    with pytest.raises(measure.MeasureError):
        dividers.logic_states(time, phases, [1e-9], 1.8)


def test_logic_states_refuse_a_sample_outside_the_run():
    time = np.linspace(0, 4e-9, 401)
    phases = [np.zeros_like(time)] * 4
    with pytest.raises(measure.MeasureError):
        dividers.logic_states(time, phases, [5e-9], 1.8)


# recovery_clocks

def test_recovery_of_a_recorded_sequence():
    states = read_states(CASES / "div_recovery_sequence.txt")
    assert dividers.recovery_clocks(states) == 4


def test_recovery_is_zero_on_the_main_cycle():
    states = list(dividers.MAIN_CYCLE) + list(dividers.MAIN_CYCLE[:3])
    assert dividers.recovery_clocks(states) == 0


def test_recovery_ignores_a_main_state_passed_on_the_way():
    # 0000 is on the main cycle but is followed by 1010, not 1000
    states = [(0, 0, 0, 0), (1, 0, 1, 0)] + list(dividers.MAIN_CYCLE[2:]) + [(0, 0, 0, 0)]
    assert dividers.recovery_clocks(states) == 2


def test_recovery_refuses_the_plain_johnson_second_cycle():
    second = [(0, 1, 0, 0), (1, 0, 1, 0), (1, 1, 0, 1), (0, 1, 1, 0),
              (1, 0, 1, 1), (0, 1, 0, 1), (0, 0, 1, 0), (1, 0, 0, 1)]
    with pytest.raises(measure.MeasureError):
        dividers.recovery_clocks(second + second)


def test_recovery_refuses_a_join_too_late_to_confirm():
    states = [(0, 1, 0, 0)] * 6 + [(1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1)]
    with pytest.raises(measure.MeasureError):
        dividers.recovery_clocks(states)


@pytest.mark.parametrize("bad", [
    [],
    [(0, 1, 0)] + list(dividers.MAIN_CYCLE),
    [(0, 2, 0, 0)] + list(dividers.MAIN_CYCLE),
])
def test_recovery_refuses_garbled_states(bad):
    with pytest.raises(measure.MeasureError):
        dividers.recovery_clocks(bad)


# state tables and presets

def test_unused_states_are_the_other_eight():
    assert len(dividers.UNUSED_STATES) == 8
    assert not set(dividers.UNUSED_STATES) & set(dividers.MAIN_CYCLE)
    assert len(set(dividers.UNUSED_STATES) | set(dividers.MAIN_CYCLE)) == 16


def test_main_cycle_changes_one_bit_a_clock():
    cycle = dividers.MAIN_CYCLE
    for state, following in zip(cycle, cycle[1:] + cycle[:1]):
        assert sum(a != b for a, b in zip(state, following)) == 1


def test_div8_preset_follows_the_stage_polarities():
    line = dividers.div8_state_ic("xd0", (1, 0, 1, 0), 1.8)
    assert line.startswith(".ic ")
    levels = dict(item.split("=") for item in line[4:].split())
    assert float(levels["v(xd0.s0)"]) == 1.8
    assert float(levels["v(xd0.s1)"]) == 1.8
    assert float(levels["v(xd0.s2)"]) == 0.0
    assert float(levels["v(xd0.s3)"]) == 1.8
    assert float(levels["v(xd0.y2)"]) == 1.8
    assert float(levels["v(xd0.sb1)"]) == 0.0


# columns

def test_columns_refuse_ragged_rows():
    with pytest.raises(measure.MeasureError):
        dividers.columns(CASES / "div_garbled_columns.txt", 2)


def test_columns_refuse_a_wrong_count(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 1 2\n1e-12 1 2\n")
    with pytest.raises(measure.MeasureError):
        dividers.columns(path, 3)
    time, waves = dividers.columns(path, 2)
    assert list(time) == [0.0, 1e-12]
    assert list(waves[1]) == [2.0, 2.0]


def test_columns_refuse_text(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 1\nnot a number\n")
    with pytest.raises(sim.SimError):
        dividers.columns(path, 1)


# ----------------------------------------------------------------------------
#  Chain delay
# ----------------------------------------------------------------------------

def toggles(time, edges, first=-1.0):
    """Square wave of +-1 that changes sign at each edge time."""
    flips = np.searchsorted(np.sort(edges), time, side="right")
    return np.where(flips % 2 == 0, first, -first)


def chain_waves(delays, f_vco=3.2e9, stop=40e-9, step=0.5e-12):
    time = np.arange(0, stop, step)
    vco = np.sin(2 * np.pi * f_vco * time)
    rises = np.arange(1, int(stop * f_vco)) / f_vco
    half = rises + delays[0]
    clk1g6 = half + delays[1]
    clk800 = clk1g6[::2] + delays[2]
    fb = clk800[::8] + delays[3]
    waves = [vco, toggles(time, half), toggles(time, clk1g6), toggles(time, clk800),
             toggles(time, fb)]
    return time, waves


def test_chain_delay_adds_every_stage():
    delays = (40e-12, 90e-12, 120e-12, 200e-12)
    time, waves = chain_waves(delays)
    found = dividers.chain_delay(time, waves, [0.0] * 5, 5e-9)
    assert found == pytest.approx(sum(delays), abs=2e-12)


def test_chain_delay_sees_a_slower_last_stage():
    time, waves = chain_waves((40e-12, 90e-12, 120e-12, 400e-12))
    found = dividers.chain_delay(time, waves, [0.0] * 5, 5e-9)
    assert found == pytest.approx(650e-12, abs=2e-12)


def test_chain_delay_needs_edges_and_stages():
    time, waves = chain_waves((40e-12, 90e-12, 120e-12, 200e-12))
    with pytest.raises(measure.MeasureError):
        dividers.chain_delay(time, waves[:1], [0.0], 5e-9)
    with pytest.raises(measure.MeasureError):
        dividers.chain_delay(time, waves, [0.0] * 5, time[-1])
    silent = list(waves)
    silent[2] = np.full_like(time, -1.0)
    with pytest.raises(measure.MeasureError):
        dividers.chain_delay(time, silent, [0.0] * 5, 5e-9)

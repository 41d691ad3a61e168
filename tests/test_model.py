# ----------------------------------------------------------------------------
#  test_model.py    model parameters and loop figures
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model    # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

DESIGN = (11e3, 60e-12, 0.6e-12, 2e3, 0.8e-12)
V_PARK = 0.85
WINDOW = {"v_lo": 0.45, "v_mid": 0.85, "v_hi": 1.25}


def responses(values):
    freq = model.sweep()
    z_in, h = model.network(freq, values)
    return freq, z_in, h


def linear_curves(centres, slope=100e6, trims=None):
    """Straight curves over 0.45..1.25 V through centres at V_PARK, with
    nominal points that put one trim unit at 4 MHz/V."""
    controls = np.linspace(0.45, 1.25, 7)
    curves = {}
    for band, centre in enumerate(centres):
        code = 8 if trims is None else trims[band]
        freq = centre + slope * (controls - V_PARK)
        nominal = [(v, centre + (slope - (code - 8) * 4e6) * (v - V_PARK)) for v in (0.45, 1.25)]
        curves[band] = {"trim": code, "vctrl": controls, "freq": freq, "nominal": nominal}
    return curves


# ----------------------------------------------------------------------------
#  Filter fit
# ----------------------------------------------------------------------------

def test_fit_returns_the_design_network():
    values, error = model.fit_filter(*responses(DESIGN))
    assert values == pytest.approx(DESIGN, rel=1e-3)
    assert error < 1e-3


@pytest.mark.parametrize("element", range(5))
def test_fit_follows_a_factor_of_two_in_each_element(element):
    changed = list(DESIGN)
    changed[element] *= 2
    values, _ = model.fit_filter(*responses(changed))
    assert values == pytest.approx(changed, rel=1e-3)
    assert values[element] == pytest.approx(2 * DESIGN[element], rel=1e-3)


def test_fit_keeps_r1_and_r3_apart():
    swapped = (2e3, 60e-12, 0.6e-12, 11e3, 0.8e-12)
    values, _ = model.fit_filter(*responses(swapped))
    assert values[0] == pytest.approx(2e3, rel=1e-3)
    assert values[3] == pytest.approx(11e3, rel=1e-3)


def test_fit_reports_a_response_it_cannot_follow():
    freq, z_in, h = responses(DESIGN)
    z_in = z_in * (1 + 0.2 * (freq > 1e6))
    _, error = model.fit_filter(freq, z_in, h)
    assert error > model.FIT_LIMIT


def test_fit_refuses_bad_sweeps():
    freq, z_in, h = responses(DESIGN)
    with pytest.raises(measure.MeasureError):
        model.fit_filter(freq[:5], z_in[:5], h[:5])
    with pytest.raises(measure.MeasureError):
        model.fit_filter(freq, z_in[:-1], h)
    broken = z_in.copy()
    broken[4] = np.nan
    with pytest.raises(measure.MeasureError):
        model.fit_filter(freq, broken, h)
    with pytest.raises(measure.MeasureError):
        model.fit_filter(freq[::-1], z_in[::-1], h[::-1])


def test_filter_between_levels_is_linear():
    fits = {0.6: (1.0, 2.0, 3.0, 4.0, 5.0), 1.0: (3.0, 2.0, 1.0, 4.0, 9.0)}
    assert model.filter_at(fits, 0.8) == pytest.approx((2.0, 2.0, 2.0, 4.0, 7.0))
    assert model.filter_at(fits, 0.5) == pytest.approx(fits[0.6])


# ----------------------------------------------------------------------------
#  Curves and trim unit
# ----------------------------------------------------------------------------

def test_read_curves_case():
    curves = model.read_curves(CASES / "model_curves_three_bands.csv")
    assert sorted(curves) == [0, 1, 2]
    assert [curves[b]["trim"] for b in range(3)] == [9, 8, 6]
    assert list(curves[1]["vctrl"]) == pytest.approx([0.45, 0.65, 0.85, 1.05, 1.25])
    assert curves[2]["nominal"] == [(0.45, 3.1552e9), (1.25, 3.2448e9)]


def cube_curves(scale, trims):
    """Straight curves whose nominal points put a unit at scale * f_mid**3."""
    centres = [3.40e9, 3.30e9, 3.20e9, 3.10e9]
    curves = linear_curves(centres, trims=trims)
    for band, centre in enumerate(centres):
        unit = scale * centre ** 3
        steps = trims[band] - 8
        curves[band]["nominal"] = [(v, centre + (100e6 - steps * unit) * (v - V_PARK))
                                   for v in (0.45, 1.25)]
    return curves


def test_unit_slopes_follow_the_cube_law():
    scale = 4e6 / 3.2e9 ** 3
    slopes = model.unit_slopes(cube_curves(scale, [9, 8, 6, 11]), V_PARK)
    expected = [scale * centre ** 3 for centre in (3.40e9, 3.30e9, 3.20e9, 3.10e9)]
    assert slopes == pytest.approx(expected, rel=1e-9)
    # band 2 sits two codes under the nominal and band 3 three above, so a
    # sign slip in either would show
    assert slopes[2] == pytest.approx(4e6, rel=1e-9)


def test_unit_slopes_of_the_case_file():
    curves = model.read_curves(CASES / "model_curves_three_bands.csv")
    slopes = model.unit_slopes(curves, V_PARK)
    # band 0 gives 4 MHz/V at one code and band 2 6 MHz/V at two codes down
    cubes = np.asarray([3.44e9, 3.32e9, 3.20e9]) ** 3
    xs = [(1 * 0.4 * cubes[0], 1.6e6), (2 * 0.4 * cubes[2], 4.8e6)]
    scale = sum(x * d for x, d in xs) / sum(x * x for x, _ in xs)
    assert slopes == pytest.approx(list(scale * cubes), rel=1e-6)


def test_unit_slopes_need_a_trimmed_band():
    curves = linear_curves([3.3e9, 3.2e9])
    with pytest.raises(measure.MeasureError):
        model.unit_slopes(curves, V_PARK)


def test_band_frequency_moves_slope_not_centre():
    curve = {"trim": 8, "vctrl": np.array([0.45, 1.25]), "freq": np.array([3.16e9, 3.24e9])}
    assert model.band_frequency(curve, 4e6, 10, V_PARK, V_PARK) == pytest.approx(3.2e9)
    assert model.band_frequency(curve, 4e6, 10, 1.25, V_PARK) == pytest.approx(3.24e9 + 3.2e6)
    assert model.band_frequency(curve, 4e6, 6, 1.25, V_PARK) == pytest.approx(3.24e9 - 3.2e6)


def test_read_curves_refuses_bad_files(tmp_path):
    good = (CASES / "model_curves_three_bands.csv").read_text().splitlines()
    cases = {
        "header": ["band,trim,vctrl,f_hz"] + good[1:],
        "garbled": good[:3] + ["0,9,0.7,fast"] + good[4:],
        "short": good[:3] + ["0,9"] + good[4:],
        "nominal": [line for line in good if not line.startswith("2,8,")],
        "gap": [line for line in good if not line.startswith("1,")],
        "falling": good[:2] + ["0,9,0.65,3.30e+09"] + good[3:],
    }
    with pytest.raises(measure.MeasureError):
        model.read_curves(tmp_path / "absent.csv")
    for name, lines in cases.items():
        path = tmp_path / (name + ".csv")
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(measure.MeasureError):
            model.read_curves(path)


# ----------------------------------------------------------------------------
#  Calibration and window
# ----------------------------------------------------------------------------

def test_calibration_picks_the_band_nearest_3g2_at_its_nominal_code():
    curves = linear_curves([3.30e9, 3.24e9, 3.19e9, 3.14e9])
    assert model.calibration(curves, WINDOW) == (2, 8)
    curves = linear_curves([3.14e9, 3.19e9, 3.24e9, 3.30e9])
    assert model.calibration(curves, WINDOW) == (1, 8)


def test_calibration_trims_a_steep_band_down():
    # 120 MHz/V gives 96 MHz over the window, six units of 2.64 MHz above 80 MHz
    curves = linear_curves([3.30e9, 3.20e9, 3.10e9], slope=120e6)
    assert model.calibration(curves, WINDOW) == (1, 2)


def test_calibration_reads_the_nominal_points_not_the_trimmed_curve():
    # trimmed at code 6 to 112 MHz/V; the nominal points rise 120 MHz/V
    curves = linear_curves([3.30e9, 3.20e9, 3.10e9], slope=112e6, trims=[6, 6, 6])
    assert model.calibration(curves, WINDOW) == (1, 2)


def test_calibration_failure_is_a_measurement_error():
    curves = linear_curves([3.30e9, 3.27e9], slope=20e6)
    with pytest.raises(measure.MeasureError):
        model.calibration(curves, WINDOW)


def test_lock_window_on_a_straight_curve():
    controls = np.linspace(0.45, 1.25, 9)
    freqs = 3.2e9 + 100e6 * (controls - 0.85)
    # a sixteenth of the 80 MHz span is 50 mV at 100 MHz/V
    low, high = model.lock_window(controls, freqs, WINDOW, supply=0.0)
    assert (low, high) == pytest.approx((0.5, 1.2))
    # the supply's 5 % takes the top past the curve's end, where it stops
    low, high = model.lock_window(controls, freqs, WINDOW)
    assert (low, high) == pytest.approx((0.5 * 0.95, 1.25))


def test_local_slope_takes_the_segment_that_holds_vctrl():
    controls = [0.45, 0.85, 1.25]
    freqs = [3.1e9, 3.2e9, 3.22e9]
    assert model.local_slope(controls, freqs, 0.6) == pytest.approx(250e6)
    assert model.local_slope(controls, freqs, 1.0) == pytest.approx(50e6)


# ----------------------------------------------------------------------------
#  Loop figures
# ----------------------------------------------------------------------------

def test_loop_figures_at_the_design_values():
    bandwidth, margin = model.loop_figures(DESIGN, 400e-6, 100e6, 5e-9)
    assert bandwidth == pytest.approx(2.106e6, rel=0.01)
    assert margin == pytest.approx(67.2, abs=0.5)


def test_loop_figures_follow_gain_and_delay():
    base, margin = model.loop_figures(DESIGN, 400e-6, 100e6, 5e-9)
    doubled, _ = model.loop_figures(DESIGN, 800e-6, 100e6, 5e-9)
    assert doubled > 1.6 * base
    _, undelayed = model.loop_figures(DESIGN, 400e-6, 100e6, 0.0)
    # 5 ns at 2.1 MHz is 3.8 deg of phase
    assert undelayed - margin == pytest.approx(360 * 2.106e6 * 5e-9, abs=0.3)


def test_ten_times_c2_loses_the_margin():
    changed = (11e3, 60e-12, 6e-12, 2e3, 0.8e-12)
    _, margin = model.loop_figures(changed, 400e-6, 100e6, 5e-9)
    assert margin == pytest.approx(43, abs=1.5)


def test_loop_figures_refuse_bad_input():
    with pytest.raises(measure.MeasureError):
        model.loop_figures(DESIGN, -400e-6, 100e6, 5e-9)
    with pytest.raises(measure.MeasureError):
        model.loop_figures(DESIGN, 400e-6, float("nan"), 5e-9)
    with pytest.raises(measure.MeasureError):
        model.loop_figures(DESIGN, 400e-6, 1e15, 5e-9)


def test_window_extremes_in_both_orders():
    points = [(2.0e6, 66.0), (1.6e6, 70.0), (2.8e6, 58.0)]
    assert model.window_extremes(points) == (1.6e6, 2.8e6, 58.0)
    assert model.window_extremes(points[::-1]) == (1.6e6, 2.8e6, 58.0)
    with pytest.raises(measure.MeasureError):
        model.window_extremes([])
    with pytest.raises(measure.MeasureError):
        model.window_extremes([(2.0e6, math.nan)])


def test_window_points_cover_gain_and_supply():
    controls = np.array([0.45, 0.85, 1.25])
    freqs = np.array([3.12e9, 3.2e9, 3.3e9])
    fits = {0.85: DESIGN}
    points = model.window_points(controls, freqs, (0.6, 1.1), fits, 400e-6, 5e-9)
    assert len(points) == 3 * (model.GRID_STEPS + 1)
    low, _ = model.loop_figures(DESIGN, 0.95 * 400e-6, 200e6, 5e-9)
    high, _ = model.loop_figures(DESIGN, 1.05 * 400e-6, 250e6, 5e-9)
    bw_min, bw_max, _ = model.window_extremes(points)
    assert bw_min == pytest.approx(low)
    assert bw_max == pytest.approx(high)


# ----------------------------------------------------------------------------
#  Pump offset
# ----------------------------------------------------------------------------

def pulses(net_charge, periods=3, step=0.1e-12, period=10e-9):
    """A 400 uA up pulse each period and a down pulse that leaves net_charge."""
    time = np.arange(0, periods * period + step / 2, step)
    phase = np.mod(time, period)
    width = 250e-12
    current = np.where(phase < width, 400e-6, 0.0)
    down = width - net_charge / 400e-6
    current -= np.where((phase >= 1e-9) & (phase < 1e-9 + down), 400e-6, 0.0)
    return time, current


def test_static_offset_sign_and_size():
    # net charge up at zero error means fb must sit early to cancel it
    time, current = pulses(4e-15)
    assert model.static_offset(time, current, 400e-6) == pytest.approx(-10e-12, abs=0.2e-12)
    time, current = pulses(-8e-15)
    assert model.static_offset(time, current, 400e-6) == pytest.approx(20e-12, abs=0.2e-12)


def test_static_offset_refuses_bad_records():
    time, current = pulses(4e-15)
    with pytest.raises(measure.MeasureError):
        model.static_offset(time[: len(time) // 2], current[: len(time) // 2], 400e-6)
    with pytest.raises(measure.MeasureError):
        model.static_offset(time, current[:-1], 400e-6)
    broken = current.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        model.static_offset(time, broken, 400e-6)
    with pytest.raises(measure.MeasureError):
        model.static_offset(time, current, 0.0)


# ----------------------------------------------------------------------------
#  Phase-step comparison
# ----------------------------------------------------------------------------

PERIOD = 10e-9
STEP = 0.5e-9


def response(cycles=40, decay=8.0, start=5.5e-9):
    times = start + PERIOD * np.arange(cycles)
    return times, -STEP * np.exp(-np.arange(cycles) / decay)


def test_identical_responses_agree():
    assert model.step_difference(response(), response(), STEP) == pytest.approx(0.0)


def test_known_difference_as_a_share_of_the_step():
    times, errors = response()
    other = errors.copy()
    other[7] += 0.1 * STEP
    assert model.step_difference((times, errors), (times, other), STEP) == pytest.approx(0.1)
    assert model.step_difference((times, other), (times, errors), STEP) == pytest.approx(0.1)


def test_shifted_response_shows_its_shift():
    times, errors = response()
    shifted = np.concatenate([[errors[0]], errors[:-1]])
    expected = np.max(np.abs(errors - shifted)) / STEP
    assert model.step_difference((times, errors), (times, shifted), STEP) == pytest.approx(expected)
    assert expected > 0.05


def test_unequal_lengths_compare_over_the_shorter():
    times, errors = response(40)
    late = errors.copy()
    late[30:] += 0.3 * STEP
    assert model.step_difference((times[:25], errors[:25]), (times, late), STEP) == pytest.approx(0.0)
    assert model.step_difference((times, late), (times[:25], errors[:25]), STEP) == pytest.approx(0.0)


def test_edges_align_by_time_not_by_position():
    times, errors = response(40)
    # the second run starts three cycles later, so its first error is the fourth
    value = model.step_difference((times, errors), (times[3:], errors[3:]), STEP)
    assert value == pytest.approx(0.0)


def test_missing_cycles_and_garbled_runs_fail():
    times, errors = response()
    gap = np.delete(np.arange(times.size), 12)
    with pytest.raises(measure.MeasureError):
        model.step_difference((times[gap], errors[gap]), (times, errors), STEP)
    with pytest.raises(measure.MeasureError):
        model.step_difference((times + 0.3 * PERIOD, errors), (times, errors), STEP)
    with pytest.raises(measure.MeasureError):
        model.step_difference((times, errors[:-1]), (times, errors), STEP)
    with pytest.raises(measure.MeasureError):
        model.step_difference((times[:5], errors[:5]), (times, errors), STEP)
    broken = errors.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasureError):
        model.step_difference((times, broken), (times, errors), STEP)
    jittered = times.copy()
    jittered[6] += 0.2 * PERIOD
    with pytest.raises(measure.MeasureError):
        model.step_difference((jittered, errors), (times, errors), STEP)


# ----------------------------------------------------------------------------
#  Steady pump record and spur
# ----------------------------------------------------------------------------

def write_record(path, time, current, header="time_s,current_a"):
    lines = [header] + ["%.9e,%.9e" % pair for pair in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")


def test_spur_of_a_known_current(tmp_path):
    time = np.linspace(0, 2 * PERIOD, 2001)
    current = 10e-6 * np.sin(2 * np.pi * model.F_REF * time)
    write_record(tmp_path / "steady_current.csv", time, current)
    record = model.steady_record(tmp_path)
    # 100 MHz/V x 100 Ohm x 10 uA / (2 x 100 MHz) is 5e-4, or -66.0 dBc
    assert model.spur_dbc(record, 100.0, 100e6) == pytest.approx(-66.02, abs=0.05)
    doubled = (record[0], 2 * record[1])
    assert model.spur_dbc(doubled, 100.0, 100e6) == pytest.approx(-66.02 + 6.02, abs=0.05)


def test_missing_record_gives_no_spur(tmp_path):
    assert model.steady_record(tmp_path) is None


def test_garbled_records_fail(tmp_path):
    time = np.linspace(0, 2 * PERIOD, 2001)
    current = 10e-6 * np.sin(2 * np.pi * model.F_REF * time)
    write_record(tmp_path / "steady_current.csv", time, current, header="t,i")
    with pytest.raises(measure.MeasureError):
        model.steady_record(tmp_path)
    write_record(tmp_path / "steady_current.csv", time, current)
    path = tmp_path / "steady_current.csv"
    path.write_text(path.read_text() + "1e-8,2e-6,7\n")
    with pytest.raises(measure.MeasureError):
        model.steady_record(tmp_path)
    part = time < 1.5 * PERIOD
    with pytest.raises(measure.MeasureError):
        model.spur_dbc((time[part], current[part]), 100.0, 100e6)
    with pytest.raises(measure.MeasureError):
        model.spur_dbc((time, current), 100.0, -100e6)


# ----------------------------------------------------------------------------
#  Cold start
# ----------------------------------------------------------------------------

def test_cold_start_prints_the_lock_time(monkeypatch, tmp_path):
    result = {"lock_time_us": 36.5, "band": 7, "trim": 8, "cal_fail": 0, "lock": 1}
    monkeypatch.setattr(model.model_run, "lock_time", lambda params, workdir: dict(result))
    figures = model.cold_start({}, tmp_path)
    assert figures["lock_time_us"] == 36.5
    assert (figures["cold_band"], figures["cold_trim"], figures["cold_lock"]) == (7, 8, 1)


def test_cold_start_without_lock_prints_no_lock_time(monkeypatch, tmp_path):
    result = {"lock_time_us": None, "band": 15, "trim": 8, "cal_fail": 1, "lock": 0}
    monkeypatch.setattr(model.model_run, "lock_time", lambda params, workdir: dict(result))
    figures = model.cold_start({}, tmp_path)
    assert "lock_time_us" not in figures
    assert figures["cold_cal_fail"] == 1


def test_cold_start_model_error_fails(monkeypatch, tmp_path):
    def broken(params, workdir):
        raise model.model_run.ModelError("assertion fired")
    monkeypatch.setattr(model.model_run, "lock_time", broken)
    with pytest.raises(model.sim.SimError):
        model.cold_start({}, tmp_path)

# ----------------------------------------------------------------------------
#  test_vco.py    VCO and varactor measurements, trim rule
# ----------------------------------------------------------------------------

import csv
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure   # noqa: E402
import varactor  # noqa: E402
import vco       # noqa: E402

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
#  Varactor charge
# ----------------------------------------------------------------------------

def driven_branch(capacitance, frequency=3.2e9, amplitude=0.5, cycles=10, points=400):
    """Current into an ideal capacitor driven by amplitude * sin(2 pi f t)."""
    time = np.linspace(0.0, cycles / frequency, cycles * points + 1)
    omega = 2 * math.pi * frequency
    current = capacitance * amplitude * omega * np.cos(omega * time)
    return time, current


def test_fundamental_capacitance_known():
    time, current = driven_branch(5e-15)
    found = varactor.fundamental_capacitance(time, current, 3.2e9, 0.5, 5 / 3.2e9)
    assert found == pytest.approx(5e-15, rel=1e-3)


def test_fundamental_capacitance_ignores_loss_and_harmonics():
    time, current = driven_branch(5e-15)
    omega = 2 * math.pi * 3.2e9
    current = current + 1e-4 * np.sin(omega * time) + 3e-5 * np.cos(2 * omega * time)
    found = varactor.fundamental_capacitance(time, current, 3.2e9, 0.5, 5 / 3.2e9)
    assert found == pytest.approx(5e-15, rel=2e-3)


def test_fundamental_capacitance_sign_and_amplitude():
    time, current = driven_branch(5e-15, amplitude=0.25)
    found = varactor.fundamental_capacitance(time, -current, 3.2e9, 0.25, 5 / 3.2e9)
    assert found == pytest.approx(-5e-15, rel=1e-3)
    halved = varactor.fundamental_capacitance(time, current, 3.2e9, 0.5, 5 / 3.2e9)
    assert halved == pytest.approx(2.5e-15, rel=1e-3)


def test_fundamental_capacitance_bad_input():
    time, current = driven_branch(5e-15, cycles=2)
    with pytest.raises(measure.MeasureError):
        varactor.fundamental_capacitance(time, current, 3.2e9, 0.5, 1.5 / 3.2e9)
    with pytest.raises(measure.MeasureError):
        varactor.fundamental_capacitance(time, current, 3.2e9, 0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        varactor.fundamental_capacitance(time[:1], current[:1], 3.2e9, 0.5, 0.0)


def test_describe_known_curve():
    controls = np.linspace(0.45, 1.25, 9)
    capacitance = (7.0 - 5.0 * (controls - 0.45)) * 1e-15
    shape = varactor.describe(controls, capacitance, 1.8)
    assert shape["slope_ff_per_v"] == pytest.approx(5.0)
    assert shape["slope_ratio"] == pytest.approx(1.0)
    assert shape["c_mid_ff"] == pytest.approx(7.0 - 5.0 * (0.8496 - 0.45), rel=1e-6)
    assert shape["centre_offset_mv"] == pytest.approx((0.85 - 0.8496) * 1e3, abs=1e-6)


def test_describe_centre_and_ratio_both_ways():
    controls = np.linspace(0.45, 1.25, 9)
    centre = 0.75
    falling = 1e-15 * (5.0 - 2.0 * np.tanh((controls - centre) / 0.3))
    shape = varactor.describe(controls, falling, 1.8)
    assert shape["slope_ff_per_v"] > 0
    # ends are 6.523 and 3.138 fF, so the mean of 4.830 fF lies 25.6 mV above the tanh centre
    assert shape["centre_offset_mv"] == pytest.approx((centre + 0.0256 - 0.8496) * 1e3, abs=3)
    rising = falling[::-1].copy()
    mirrored = varactor.describe(controls, rising, 1.8)
    assert mirrored["slope_ff_per_v"] == pytest.approx(-shape["slope_ff_per_v"])
    assert mirrored["centre_offset_mv"] == pytest.approx(
        (2 * 0.85 - centre - 0.0256 - 0.8496) * 1e3, abs=3)
    assert shape["slope_ratio"] > 1.1 and mirrored["slope_ratio"] > 1.1


def test_describe_bad_input():
    controls = np.linspace(0.45, 1.25, 9)
    with pytest.raises(measure.MeasureError):
        varactor.describe(controls, np.full(9, 3e-15), 1.8)
    with pytest.raises(measure.MeasureError):
        varactor.describe(controls[:5], np.ones(9) * 1e-15, 1.8)
    garbled = np.linspace(7e-15, 3e-15, 9)
    garbled[4] = np.nan
    with pytest.raises(measure.MeasureError):
        varactor.describe(controls, garbled, 1.8)


# ----------------------------------------------------------------------------
#  Oscillation
# ----------------------------------------------------------------------------

def tank_rows(frequency=3.2e9, amplitude=0.4, centre=1.05, supply=4e-3, stop=6e-9):
    time = np.arange(0.0, stop + 1e-15, 2e-12)
    phase = 2 * math.pi * frequency * time + 0.3
    p = centre + amplitude * np.sin(phase)
    n = centre - amplitude * np.sin(phase)
    tap = np.full_like(time, supply)
    return np.column_stack([time, p, n, tap, np.zeros_like(time)])


def test_oscillation_known():
    found = vco.oscillation(tank_rows(), 3e-9, 6e-9)
    assert found["f_hz"] == pytest.approx(3.2e9, rel=1e-4)
    assert found["swing_p"] == pytest.approx(0.8, rel=1e-3)
    assert found["swing_diff"] == pytest.approx(1.6, rel=1e-3)
    assert found["peak"] == pytest.approx(1.45, rel=1e-3)
    assert found["supply"] == pytest.approx(4e-3)


def test_oscillation_bad_input():
    rows = tank_rows()
    with pytest.raises(measure.MeasureError):
        vco.oscillation(rows[:, :3], 3e-9, 6e-9)
    flat = rows.copy()
    flat[:, 1] = flat[:, 2] = 1.05
    with pytest.raises(measure.MeasureError):
        vco.oscillation(flat, 3e-9, 6e-9)
    with pytest.raises(measure.MeasureError):
        vco.oscillation(rows[rows[:, 0] < 1e-9], 3e-9, 6e-9)


def test_charge_capacitance_known():
    period = 1 / 3.1e9
    time = np.arange(0.0, 12e-9, 1e-12)
    step_at, load, step = 7.6e-9, 600e-15, 0.025
    tau = 20e-12
    # source current is minus the load's: charge flows out of the source
    charging = np.where(time >= step_at, load * step / tau * np.exp(-(time - step_at) / tau), 0.0)
    ripple = 2e-4 * np.sin(2 * math.pi * 2 / period * time + 0.4)
    current = -(charging + ripple)
    found = vco.charge_capacitance(time, current, step_at, step, period, 6)
    assert found == pytest.approx(load, rel=0.01)
    assert vco.charge_capacitance(time, -current, step_at, step, period, 6) == pytest.approx(
        -load, rel=0.01)


def test_charge_capacitance_bad_input():
    time = np.arange(0.0, 8e-9, 1e-12)
    current = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        vco.charge_capacitance(time, current, 7.6e-9, 0.025, 1 / 3.1e9, 6)
    with pytest.raises(measure.MeasureError):
        vco.charge_capacitance(time, current, 4e-9, 0.0, 1 / 3.1e9, 6)


# ----------------------------------------------------------------------------
#  Curves and picks
# ----------------------------------------------------------------------------

def test_staircase_windows():
    corners, windows, step_at, stop = vco.staircase([0.45, 1.25])
    first = vco.T_START + vco.T_SETTLE + vco.T_MEASURE
    second = first + vco.T_SETTLE + vco.T_MEASURE
    assert np.ravel(windows) == pytest.approx([first - vco.T_MEASURE, first, second - vco.T_MEASURE, second])
    assert stop == pytest.approx(second)
    assert step_at is None
    assert corners == pytest.approx([0.0, 0.45, first, 0.45, first + 20e-12, 1.25, second, 1.25])


def test_staircase_load_step_between_levels():
    _, plain, _, plain_stop = vco.staircase([0.45, 0.85, 1.25])
    corners, windows, step_at, stop = vco.staircase([0.45, 0.85, 1.25], load_after=1)
    assert step_at == pytest.approx(plain[1][1] + 0.1e-9)
    hold = stop - plain_stop
    assert hold == pytest.approx(0.1e-9 + (vco.LOAD_CYCLES + 1) / vco.F_SLOWEST)
    assert np.ravel(windows[:2]) == pytest.approx(np.ravel(plain[:2]))
    assert np.ravel(windows[2]) == pytest.approx(np.ravel(plain[2]) + hold)
    assert np.interp(step_at + 0.2e-9, corners[0::2], corners[1::2]) == pytest.approx(
        0.85 + vco.LOAD_STEP)
    assert np.interp(windows[2][0], corners[0::2], corners[1::2]) == pytest.approx(1.25)


def test_levels_scale_with_vdd():
    points = vco.levels(1.8)
    assert points[0] == pytest.approx(0.45)
    assert points[3] == pytest.approx(0.8496)
    assert points[-1] == pytest.approx(1.2492)
    assert points[1] == pytest.approx(0.5996)
    low = vco.levels(1.71)
    assert low[1] == pytest.approx(0.472 * 1.71 - 0.25 * 1.71 / 1.8)


def test_local_slopes_known_and_unordered():
    controls = [0.45, 0.6, 0.725, 0.85, 0.975, 1.1, 1.25]
    freqs = [3.0e9, 3.02e9, 3.03e9, 3.045e9, 3.06e9, 3.07e9, 3.1e9]
    slopes = vco.local_slopes(controls, freqs, 0.85, 0.25)
    assert slopes == pytest.approx([80e6, 120e6, 120e6, 80e6])
    shuffled = vco.local_slopes(controls[::-1], freqs[::-1], 0.85, 0.25)
    assert shuffled == pytest.approx(slopes)


def test_local_slopes_bad_input():
    with pytest.raises(measure.MeasureError):
        vco.local_slopes([0.45, 1.25], [3.0e9, 3.1e9], 0.85, 0.25)
    with pytest.raises(measure.MeasureError):
        vco.local_slopes([0.6, 0.85, 1.1], [3.0e9, float("nan"), 3.1e9], 0.85, 0.25)
    with pytest.raises(measure.MeasureError):
        vco.local_slopes([0.6, 0.85], [3.0e9, 3.05e9, 3.1e9], 0.85, 0.25)


def test_band_overlaps_worst_in_both_orders():
    f_lo = [3.40e9, 3.35e9, 3.30e9]
    f_hi = [3.48e9, 3.41e9, 3.37e9]
    overlaps = vco.band_overlaps(f_lo, f_hi)
    assert overlaps == pytest.approx([10e6, 20e6])
    f_hi_other = [3.48e9, 3.42e9, 3.36e9]
    assert vco.band_overlaps(f_lo, f_hi_other) == pytest.approx([20e6, 10e6])
    with pytest.raises(measure.MeasureError):
        vco.band_overlaps(f_lo, f_hi[:2])


def test_nearest_band_both_orders():
    assert vco.nearest_band([3.3e9, 3.21e9, 3.18e9]) == 1
    assert vco.nearest_band([3.18e9, 3.21e9, 3.3e9][::-1]) == 1
    assert vco.nearest_band([3.195e9, 3.21e9]) == 0
    assert vco.nearest_band([3.21e9, 3.195e9]) == 1
    with pytest.raises(measure.MeasureError):
        vco.nearest_band([])


def read_case_curves():
    curves = {}
    with open(CASES / "vco_curves_three_bands.csv") as handle:
        for row in csv.DictReader(handle):
            band = int(row["band"])
            entry = curves.setdefault(band, {"code": int(row["trim"]), "controls": [], "f_hz": [],
                                             "swing_p": 0.8 + 0.1 * band, "swing_diff": 1.7 - 0.1 * band,
                                             "peak": 1.5 + 0.02 * band, "supply": 4e-3,
                                             "load_f": (500 + 50 * band) * 1e-15})
            entry["controls"].append(float(row["vctrl"]))
            entry["f_hz"].append(float(row["f_hz"]))
    return curves


def test_summarise_case():
    figures = vco.summarise(read_case_curves(), 1.8)
    assert figures["vco_f_low_ghz"] == pytest.approx(3.20)
    assert figures["vco_f_high_ghz"] == pytest.approx(3.48)
    # band 1 reaches 3.42 GHz against band 0's 3.40 GHz, band 2 3.28 against 3.35
    assert figures["vco_overlap_min_mhz"] == pytest.approx(-70.0)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(120.0)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(96.0)
    assert figures["kvco_spread"] == pytest.approx(1.25)
    assert figures["kvco_secant_max_mhz_per_v"] == pytest.approx(80 / 0.7992)
    assert figures["kvco_secant_min_mhz_per_v"] == pytest.approx(70 / 0.7992)
    assert figures["trim_code_min"] == 6
    assert figures["trim_code_max"] == 9
    assert figures["band_3g2"] == 2
    assert figures["f_mid_3g2_ghz"] == pytest.approx(3.243)
    assert figures["trim_3g2"] == 6
    assert figures["vco_swing_mv"] == pytest.approx(800.0)
    assert figures["div_in_swing_mv"] == pytest.approx(1500.0)
    assert figures["vco_peak_v"] == pytest.approx(1.54)
    assert figures["vctrl_load_min_ff"] == pytest.approx(500.0)
    assert figures["vctrl_load_max_ff"] == pytest.approx(600.0)


def test_summarise_rejects_falling_curve_and_gaps():
    curves = read_case_curves()
    curves[1]["f_hz"] = curves[1]["f_hz"][::-1]
    with pytest.raises(measure.MeasureError):
        vco.summarise(curves, 1.8)
    curves = read_case_curves()
    del curves[1]
    with pytest.raises(measure.MeasureError):
        vco.summarise(curves, 1.8)


def test_lock_point_known():
    controls = [0.45, 0.6, 0.85, 1.1, 1.25]
    freqs = [3.15e9, 3.17e9, 3.19e9, 3.22e9, 3.24e9]
    vctrl, slope = vco.lock_point(controls, freqs)
    assert vctrl == pytest.approx(0.85 + 0.25 / 3)
    assert slope == pytest.approx(120e6)
    again = vco.lock_point(controls[::-1], freqs[::-1])
    assert again == pytest.approx((vctrl, slope))


def test_lock_point_bad_input():
    with pytest.raises(measure.MeasureError):
        vco.lock_point([0.45, 1.25], [3.21e9, 3.3e9])
    with pytest.raises(measure.MeasureError):
        vco.lock_point([0.45, 0.85, 1.25], [3.1e9, 3.25e9, 3.22e9])
    with pytest.raises(measure.MeasureError):
        vco.lock_point([0.45], [3.2e9])


# ----------------------------------------------------------------------------
#  test_vco.py    VCO and varactor measurements, trim rule
# ----------------------------------------------------------------------------

import csv
import math
import pathlib
import sys
import time
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import amplitude  # noqa: E402
import measure   # noqa: E402
import sim       # noqa: E402
import trim      # noqa: E402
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


# moves the 1.8 V window's test curves onto the fixed window, so V_mid
# keeps its place between the points
SHIFT = 0.8075 - 0.8496


def test_describe_known_curve():
    controls = np.linspace(0.45, 1.25, 9) + SHIFT
    capacitance = (7.0 - 5.0 * (controls - controls[0])) * 1e-15
    shape = varactor.describe(controls, capacitance)
    assert shape["slope_ff_per_v"] == pytest.approx(5.0)
    assert shape["slope_ratio"] == pytest.approx(1.0)
    assert shape["c_mid_ff"] == pytest.approx(7.0 - 5.0 * (0.8496 - 0.45), rel=1e-6)
    assert shape["centre_offset_mv"] == pytest.approx((0.85 - 0.8496) * 1e3, abs=1e-6)


def test_describe_centre_and_ratio_both_ways():
    controls = np.linspace(0.45, 1.25, 9) + SHIFT
    centre = 0.75 + SHIFT
    falling = 1e-15 * (5.0 - 2.0 * np.tanh((controls - centre) / 0.3))
    shape = varactor.describe(controls, falling)
    assert shape["slope_ff_per_v"] > 0
    # ends are 6.523 and 3.138 fF, so the mean of 4.830 fF lies 25.6 mV above the tanh centre
    assert shape["centre_offset_mv"] == pytest.approx((0.75 + 0.0256 - 0.8496) * 1e3, abs=3)
    rising = falling[::-1].copy()
    mirrored = varactor.describe(controls, rising)
    assert mirrored["slope_ff_per_v"] == pytest.approx(-shape["slope_ff_per_v"])
    assert mirrored["centre_offset_mv"] == pytest.approx(
        (2 * 0.85 - 0.75 - 0.0256 - 0.8496) * 1e3, abs=3)
    assert shape["slope_ratio"] > 1.1 and mirrored["slope_ratio"] > 1.1


def test_describe_secant_ratio_of_a_steep_middle():
    controls = np.asarray(varactor.controls())
    # 3 fF/V outside V_mid +- 0.25 V and 6 fF/V inside, falling with the control
    capacitance = 1e-15 * (8.0 - np.concatenate([[0.0], np.cumsum(
        np.where(np.abs(0.5 * (controls[1:] + controls[:-1]) - 0.8075) <= 0.25, 6.0, 3.0)
        * np.diff(controls))]))
    shape = varactor.describe(controls, capacitance)
    secant = (0.13 * 3 + 0.5 * 6 + 0.13 * 3) / 0.76
    assert shape["slope_ff_per_v"] == pytest.approx(secant)
    assert shape["secant_ratio_max"] == pytest.approx(6 / secant)
    assert shape["secant_ratio_min"] == pytest.approx(6 / secant)


def test_operating_point_reads_earlier_parts():
    figures = {"vtap_v": 1.05, "vco_swing_min_mv": 312.0, "vco_swing_max_mv": 540.0,
               "vco_vbh_v": 1.55, "vco_vbl_v": 0.88}
    tank_dc, low, high, bias = varactor.operating_point(figures)
    assert (tank_dc, low, high) == pytest.approx((1.05, 0.312, 0.54))
    assert bias == pytest.approx((1.55, 0.88))
    for missing in figures:
        partial = dict(figures)
        del partial[missing]
        with pytest.raises(measure.MeasureError):
            varactor.operating_point(partial)
    swapped = dict(figures, vco_swing_min_mv=540.0, vco_swing_max_mv=312.0)
    with pytest.raises(measure.MeasureError):
        varactor.operating_point(swapped)
    swapped = dict(figures, vco_vbh_v=0.88, vco_vbl_v=1.55)
    with pytest.raises(measure.MeasureError):
        varactor.operating_point(swapped)


def test_coupled_unit_is_two_biased_halves():
    text = varactor.unit_lines("coupled", 1.55, 0.88)
    assert "vbh bh 0 1.55000" in text and "vbl bl 0 0.88000" in text
    assert text.count("sky130_fd_pr__pfet_01v8 w=0.8 l=1") == 2
    assert text.count("cap_mim_m3_1") == 2
    with pytest.raises(ValueError):
        varactor.unit_lines("floating")


def test_describe_bad_input():
    controls = np.linspace(0.4275, 1.1875, 9)
    with pytest.raises(measure.MeasureError):
        varactor.describe(controls, np.full(9, 3e-15))
    with pytest.raises(measure.MeasureError):
        varactor.describe(controls[:5], np.ones(9) * 1e-15)
    garbled = np.linspace(7e-15, 3e-15, 9)
    garbled[4] = np.nan
    with pytest.raises(measure.MeasureError):
        varactor.describe(controls, garbled)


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


def test_oscillation_takes_the_smaller_side():
    rows = tank_rows()
    rows[:, 2] = 1.05 - 0.38 * np.sin(2 * math.pi * 3.2e9 * rows[:, 0] + 0.3)
    found = vco.oscillation(rows, 3e-9, 6e-9)
    assert found["amplitude"] == pytest.approx(0.38, rel=1e-3)
    rows[:, 1], rows[:, 2] = rows[:, 2].copy(), rows[:, 1].copy()
    assert vco.oscillation(rows, 3e-9, 6e-9)["amplitude"] == pytest.approx(0.38, rel=1e-3)


def chirp(drift, frequency=3.2e9, start=3e-9, stop=5.6e-9, step=2e-12):
    """A tone whose frequency moves by drift (a fraction) from start to stop."""
    time = np.arange(0.0, stop + step / 2, step)
    rate = frequency * drift / (stop - start)
    phase = 2 * math.pi * (frequency * time + 0.5 * rate * np.clip(time - start, 0, None) ** 2)
    return time, np.sin(phase)


def test_settled_frequency_known():
    time, wave = chirp(0.0)
    assert vco.settled_frequency(time, wave, 3e-9, 5.6e-9) == pytest.approx(3.2e9, rel=1e-5)
    time, wave = chirp(2e-4)
    assert vco.settled_frequency(time, wave, 3e-9, 5.6e-9) == pytest.approx(3.2e9 * 1.0001, rel=1e-4)


def test_settled_frequency_fails_while_drifting():
    for drift in (2e-3, -2e-3):
        time, wave = chirp(drift)
        with pytest.raises(measure.MeasureError):
            vco.settled_frequency(time, wave, 3e-9, 5.6e-9)


def test_settled_frequency_too_short():
    time, wave = chirp(0.0)
    with pytest.raises(measure.MeasureError):
        vco.settled_frequency(time, wave, 3e-9, 3.5e-9)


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

def test_window_and_load_timing():
    start, stop = vco.window()
    assert start == pytest.approx(vco.T_START + vco.T_SETTLE)
    assert stop - start == pytest.approx(vco.T_MEASURE)
    step_at, load_stop = vco.load_timing()
    assert step_at > stop
    assert load_stop - step_at >= (vco.LOAD_CYCLES + 1) / vco.F_SLOWEST


def test_deck_runs_every_level_from_its_own_start():
    class Context:
        vdd = 1.71

        def includes(self):
            return ""

    text = vco.deck(Context(), 15, 8, [0.4275, 0.8071, 1.1867], 0.9123, load_at=1)
    assert "v(xamp.vint)=0.91230" in text
    assert text.count("reset") == 3
    assert text.count("tran ") == 3
    assert "alterparam vc = 0.80710\nalterparam dv = %g" % vco.LOAD_STEP in text
    assert "alterparam vc = 1.18670\nalterparam dv = 0" in text
    assert "xconv  divp divn clk1g6 vdd 0 cml2cmos" in text
    assert text.count("print vco_vbh vco_vbl vco_oxide") == 1
    assert "cdivp" not in text
    assert "tran %.4g" % vco.T_STEP in text and vco.T_STEP <= 5e-12


def test_deck_starts_the_divider_without_an_ic():
    class Context:
        vdd = 1.89

        def includes(self):
            return ""

    text = vco.deck(Context(), 15, 8, [0.8075], 0.85)
    assert vco.DIVIDER_START in text
    assert "v(divp)=" not in text and "v(divn)=" not in text
    assert "gminsteps" not in text
    assert ".ic v(xamp.vint)=0.85000" in text

    # the pulse runs from divn through the source into divp, so divp starts high
    assert vco.DIVIDER_START.split()[1:3] == ["divn", "divp"]


def test_levels_fixed_window():
    assert vco.levels() == pytest.approx([0.4275, 0.5575, 0.6825, 0.8075, 0.9325, 1.0575,
                                          1.1875])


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
            entry = curves.setdefault(band, {
                "code": int(row["trim"]), "failed": band == 1, "controls": [], "f_hz": [],
                "amplitude": [0.35 + 0.05 * band + 0.01 * k for k in range(7)],
                "swing_diff": 1.7 - 0.1 * band, "peak": 1.5 + 0.02 * band, "supply": 4e-3,
                "load_f": (500 + 50 * band) * 1e-15})
            entry["controls"].append(float(row["vctrl"]))
            entry["f_hz"].append(float(row["f_hz"]))
    return curves


def test_summarise_case():
    figures = vco.summarise(read_case_curves())
    assert figures["vco_f_low_ghz"] == pytest.approx(3.20)
    assert figures["vco_f_high_ghz"] == pytest.approx(3.48)
    # band 1 reaches 3.42 GHz against band 0's 3.40 GHz, band 2 3.28 against 3.35
    assert figures["vco_overlap_min_mhz"] == pytest.approx(-70.0)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(120.0)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(96.0)
    assert figures["kvco_spread"] == pytest.approx(1.25)
    assert figures["kvco_secant_max_mhz_per_v"] == pytest.approx(80 / 0.76)
    assert figures["kvco_secant_min_mhz_per_v"] == pytest.approx(70 / 0.76)
    # band 0: 120 over 105.3 MHz/V; band 2: 100 over 105.3 MHz/V
    assert figures["kvco_ratio_max"] == pytest.approx(120 * 0.76 / 80)
    assert figures["kvco_ratio_min"] == pytest.approx(100 * 0.76 / 80)
    assert figures["trim_code_min"] == 6
    assert figures["trim_code_max"] == 9
    assert figures["vco_trim_failures"] == 1
    assert figures["band_nearest"] == 2
    assert figures["f_mid_nearest_ghz"] == pytest.approx(3.243)
    assert figures["vco_swing_min_mv"] == pytest.approx(350.0)
    assert figures["vco_swing_max_mv"] == pytest.approx(510.0)
    assert figures["vco_swing_b00_mv"] == pytest.approx(350.0)
    assert figures["vco_swing_b02_mv"] == pytest.approx(450.0)
    assert figures["div_in_swing_mv"] == pytest.approx(1500.0)
    assert figures["vco_peak_v"] == pytest.approx(1.54)
    assert figures["vctrl_load_min_ff"] == pytest.approx(500.0)
    assert figures["vctrl_load_max_ff"] == pytest.approx(600.0)


def test_summarise_worst_picks_in_both_orders():
    curves = read_case_curves()
    forward = vco.summarise(curves)

    # the same band properties handed out in the reverse band order
    swapped = read_case_curves()
    for name in ("code", "failed", "amplitude", "swing_diff", "peak", "load_f"):
        for band in range(3):
            swapped[band][name] = curves[2 - band][name]

    # band 0 and band 2 trade curve shapes, each kept at its own frequency
    for band, other in ((0, 2), (2, 0)):
        shift = curves[band]["f_hz"][0] - curves[other]["f_hz"][0]
        swapped[band]["f_hz"] = [f + shift for f in curves[other]["f_hz"]]
    backward = vco.summarise(swapped)
    for name in ("kvco_max_mhz_per_v", "kvco_min_mhz_per_v", "kvco_spread", "kvco_ratio_max",
                 "kvco_ratio_min", "kvco_secant_max_mhz_per_v", "kvco_secant_min_mhz_per_v",
                 "trim_code_min", "trim_code_max", "vco_trim_failures", "vco_swing_min_mv",
                 "vco_swing_max_mv", "div_in_swing_mv", "vco_peak_v", "vctrl_load_min_ff",
                 "vctrl_load_max_ff"):
        assert backward[name] == pytest.approx(forward[name]), name
    assert backward["vco_swing_b00_mv"] == pytest.approx(forward["vco_swing_b02_mv"])


def test_summarise_rejects_falling_curve_and_gaps():
    curves = read_case_curves()
    curves[1]["f_hz"] = curves[1]["f_hz"][::-1]
    with pytest.raises(measure.MeasureError):
        vco.summarise(curves)
    curves = read_case_curves()
    del curves[1]
    with pytest.raises(measure.MeasureError):
        vco.summarise(curves)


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


# ----------------------------------------------------------------------------
#  Calibration and curves file
# ----------------------------------------------------------------------------

def counted_curves(entries):
    return {band: {"counts": {"lo": lo, "hi": hi}} for band, (lo, hi) in entries.items()}


def test_lock_calibration_known():
    # D = 110, m = 4095, u = 53: 8 + (2 * (1638 - 1760) + 53) // 106 = 6
    curves = counted_curves({5: (4040, 4150)})
    assert vco.lock_calibration(curves, 5) == (5, 6)


def test_lock_calibration_moves_band_both_ways():
    # 4 * (4096 - 4080) = 64 < 100, so one band up in code
    curves = counted_curves({5: (4080, 4180), 6: (4040, 4150), 4: (3990, 4100)})
    assert vco.lock_calibration(curves, 5) == (6, 6)
    # 4 * (4110 - 4096) = 56 < 100, so one band down in code
    curves = counted_curves({5: (4010, 4110), 6: (4040, 4150), 4: (4040, 4150)})
    assert vco.lock_calibration(curves, 5) == (4, 6)


def test_lock_calibration_failures():
    # 3.2 GHz 6 and 4 steps inside spans of 100, both under a sixteenth
    curves = counted_curves({5: (4090, 4190), 6: (4092, 4192)})
    with pytest.raises(trim.CalibrationFailure):
        vco.lock_calibration(curves, 5)
    with pytest.raises(measure.MeasureError):
        vco.lock_calibration(counted_curves({5: (4080, 4180)}), 5)


def test_write_curves_rows(tmp_path):
    curves = read_case_curves()
    for band in curves:
        curves[band]["cal_controls"] = [0.4275, 1.1875]
        curves[band]["cal_f_hz"] = [3.3e9 - 1e8 * band, 3.38e9 - 1e8 * band]
    path = tmp_path / "vco_curves.csv"
    vco.write_curves(path, curves)
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["band", "trim", "vctrl_v", "freq_hz"]
    assert len(rows) == 3 * 9
    nominal = [row for row in rows if row["band"] == "2" and row["trim"] == "8"]
    assert [float(row["freq_hz"]) for row in nominal] == pytest.approx([3.1e9, 3.18e9])
    trimmed = [row for row in rows if row["band"] == "2" and row["trim"] == "6"]
    assert len(trimmed) == 7
    assert float(trimmed[0]["vctrl_v"]) == pytest.approx(0.4275)


# ----------------------------------------------------------------------------
#  Band pool
# ----------------------------------------------------------------------------

def slow_square(band):
    # later bands finish first, so the pool returns them out of order
    time.sleep(0.02 * (5 - band))
    return band * band


def test_each_band_keeps_band_order(monkeypatch):
    for jobs in ("1", "2", "4"):
        monkeypatch.setenv("SNIB_JOBS", jobs)
        assert vco.each_band(slow_square, range(5)) == [0, 1, 4, 9, 16]


def test_each_band_raises_the_lowest_failure(monkeypatch):
    def work(band):
        time.sleep(0.02 * (6 - band))
        if band in (2, 4):
            raise measure.MeasureError("band %d" % band)
        return band

    for jobs in ("1", "3", "6"):
        monkeypatch.setenv("SNIB_JOBS", jobs)
        with pytest.raises(measure.MeasureError, match="band 2"):
            vco.each_band(work, range(6))


def test_each_band_stops_starting_bands_after_a_failure(monkeypatch):
    started = []

    def work(band):
        started.append(band)
        if band == 0:
            raise measure.MeasureError("band 0")
        time.sleep(0.05)
        return band

    monkeypatch.setenv("SNIB_JOBS", "2")
    with pytest.raises(measure.MeasureError):
        vco.each_band(work, range(16))
    assert len(started) <= 3


def test_jobs_refuses_a_bad_setting(monkeypatch):
    monkeypatch.delenv("SNIB_JOBS", raising=False)
    assert sim.jobs() == 1
    monkeypatch.setenv("SNIB_JOBS", "3")
    assert sim.jobs() == 3
    for setting in ("0", "-1", "two", ""):
        monkeypatch.setenv("SNIB_JOBS", setting)
        with pytest.raises(sim.SimError):
            sim.jobs()


def synthetic_curve(ctx, band, preset):
    """A rising curve a band, with counts for the calibration, after a delay that
    makes the higher bands finish first."""
    time.sleep(0.005 * (vco.BANDS - band))
    points = vco.levels()
    base = 3.55e9 - 25e6 * band
    freqs = [base + 110e6 * (point - points[0]) + 3e6 * (point - points[0]) ** 2 for point in points]
    counts = {"lo": trim.count(freqs[0]), "hi": trim.count(freqs[-1])}
    return {"code": 8 - band % 3, "failed": band == 11, "counts": counts,
            "cal_controls": [points[0], points[-1]], "cal_f_hz": [freqs[0], freqs[-1]],
            "controls": points, "f_hz": freqs,
            "amplitude": [0.3 + 0.01 * band + 0.002 * k for k in range(7)],
            "swing_diff": 1.2 + 0.01 * band, "peak": 1.5 + 0.001 * band, "supply": 4e-3 + 1e-5 * band,
            "load_f": (480 + band) * 1e-15, "vbh": 1.5 + 0.001 * band, "vbl": 0.9 - 0.001 * band,
            "oxide": 1.1 + 0.002 * band, "vint": 0.8 + 0.01 * band, "detector": 1.3,
            "preset_swing": 0.4}


def test_run_figures_and_curves_do_not_depend_on_the_pool(tmp_path, monkeypatch):
    starts = []

    def anchors(ctx, known=None, nodes=None):
        starts.append(nodes)
        return {band: {"vint": 0.8, "detector": 1.3, "swing": 0.4, "position": 0.5,
                       "tail_drain": 0.4, "levels": [0.95, 0.7, 0.8],
                       "inputs": [-0.1, 0.05, 0.0], "swings": [0.5, 0.3, 0.4]}
                for band in vco.ANCHORS}

    monkeypatch.setattr(vco, "band_curve", synthetic_curve)
    monkeypatch.setattr(vco, "band_operating_point",
                        lambda ctx, band, vint, tag: {"band": band, "vint": vint, "tag": tag})
    monkeypatch.setattr(vco, "anchor_presets", anchors)
    found = {}
    for jobs in ("1", "4"):
        monkeypatch.setenv("SNIB_JOBS", jobs)
        ctx = types.SimpleNamespace(vdd=1.8, workdir=tmp_path / jobs)
        ctx.workdir.mkdir()
        figures = vco.run(ctx)
        del figures["vco_cpu_s"]
        found[jobs] = (figures, (ctx.workdir / "vco_curves.csv").read_text())
    assert found["1"] == found["4"]
    assert found["1"][0]["trim_code_min"] == 6 and found["1"][0]["vco_trim_failures"] == 1

    # the anchors' runs start from an operating point of their own
    assert starts == [{"band": 0, "vint": amplitude.VINT_FIRST, "tag": "anchor_op"}] * 2

    # the anchors go on to the amplitude part
    anchors = amplitude.read_found(tmp_path / "1" / vco.ANCHOR_FILE, (0, 15), 8, vco.V_MID)
    assert anchors[15]["levels"] == [0.95, 0.7, 0.8]


def test_anchor_presets_guide_the_inner_anchors(monkeypatch):
    calls = {}

    def fake(ctx, band, code, vctrl, instances=None, guess=None, nodes=None):
        calls[band] = guess
        starts[band] = nodes
        return {"vint": 0.70 + 0.04 * band, "detector": 1.3, "swing": 0.4}

    starts = {}
    monkeypatch.setattr(amplitude, "preset", fake)
    found = vco.anchor_presets(None)
    assert sorted(found) == list(vco.ANCHORS)
    assert calls[0] is None and calls[15] is None
    assert calls[5] == pytest.approx(0.90) and calls[10] == pytest.approx(1.10)
    assert all(nodes is None for nodes in starts.values())

    # an operating point given starts every anchor, and a known end is not run
    known = {15: {"vint": 1.30, "detector": 1.3, "swing": 0.4}}
    calls.clear()
    starts.clear()
    found = vco.anchor_presets(None, known=known, nodes={"ct": 1.06})
    assert sorted(calls) == [0, 5, 10]
    assert all(nodes == {"ct": 1.06} for nodes in starts.values())
    assert found[15] is known[15]


def test_presets_round_trip_and_bad_input(tmp_path):
    curves = {band: {"vint": 0.6 + 0.01 * band, "detector": 1.3, "preset_swing": 0.4}
              for band in range(vco.BANDS)}
    path = tmp_path / "amp_presets.csv"
    vco.write_presets(path, curves)
    presets = vco.read_presets(path)
    assert presets[0]["vint"] == pytest.approx(0.6) and presets[15]["vint"] == pytest.approx(0.75)
    assert presets[3]["detector"] == pytest.approx(1.3)
    lines = path.read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError):
        vco.read_presets(tmp_path / "short.csv")
    (tmp_path / "garbled.csv").write_text("\n".join(lines[:3] + ["4,high,1.3,0.4"] + lines[4:]) + "\n")
    with pytest.raises(measure.MeasureError):
        vco.read_presets(tmp_path / "garbled.csv")


def test_interpolate_presets_between_anchors_both_orders():
    found = {0: {"vint": 0.7, "detector": 1.30, "swing": 0.40},
             5: {"vint": 0.9, "detector": 1.32, "swing": 0.41},
             15: {"vint": 1.3, "detector": 1.36, "swing": 0.39}}
    presets = vco.interpolate_presets(found)
    assert presets[0]["vint"] == pytest.approx(0.7)
    assert presets[2]["vint"] == pytest.approx(0.78)
    assert presets[10]["vint"] == pytest.approx(1.1)
    assert presets[10]["detector"] == pytest.approx(1.34)
    assert presets[15]["swing"] == pytest.approx(0.39)
    reordered = vco.interpolate_presets(dict(reversed(list(found.items()))))
    assert reordered == presets


def test_interpolate_presets_bad_input():
    with pytest.raises(measure.MeasureError):
        vco.interpolate_presets({0: {"vint": 0.7, "detector": 1.3, "swing": 0.4},
                                 10: {"vint": 0.9, "detector": 1.3, "swing": 0.4}})
    with pytest.raises(measure.MeasureError):
        vco.interpolate_presets({0: {"vint": 0.7, "detector": 1.3, "swing": 0.4},
                                 15: {"vint": float("nan"), "detector": 1.3, "swing": 0.4}})


# operating point by gmin stepping, then by source stepping

def test_source_stepping_deck_turns_gmin_stepping_off(tmp_path):
    ctx = sim.Context(header="header.spice", netlist="cells.spice", workdir=tmp_path,
                      corner="tt", vdd=1.8, temp=27.0, root=tmp_path)
    assert "gminsteps=0" not in vco.deck(ctx, 6, 8, [vco.V_MID], 0.9)
    assert ".options gminsteps=0" in vco.deck(ctx, 6, 8, [vco.V_MID], 0.9, stepping="source")
    with pytest.raises(sim.SimError):
        vco.deck(ctx, 6, 8, [vco.V_MID], 0.9, stepping="none")


def test_simulate_runs_again_with_source_stepping_only_after_a_failure(monkeypatch):
    calls = []

    def fake(ctx, band, code, controls, tag, vint, load_at, ladder, stepping, nodeset=""):
        calls.append((tag, stepping))
        if stepping == "gmin" and band == 1:
            raise measure.MeasureError("0 rising crossings, 2 cycles needed")
        return [{"f_hz": 3.2e9, "stepping": stepping}]

    monkeypatch.setattr(vco, "simulate_once", fake)
    assert vco.simulate(None, 2, 8, [0.8], "b02_t08", 0.9)[0]["stepping"] == "gmin"
    assert calls == [("b02_t08", "gmin")]
    calls.clear()
    assert vco.simulate(None, 1, 8, [0.8], "b01_t08", 0.9)[0]["stepping"] == "source"
    assert calls == [("b01_t08", "gmin"), ("b01_t08_source", "source")]


def test_simulate_fails_when_both_steppings_fail(monkeypatch):
    def fake(ctx, band, code, controls, tag, vint, load_at, ladder, stepping, nodeset=""):
        raise sim.SimError("%s failed" % stepping)

    monkeypatch.setattr(vco, "simulate_once", fake)
    with pytest.raises(sim.SimError, match="gmin failed, and with source stepping: source failed"):
        vco.simulate(None, 1, 8, [0.8], "b01_t08", 0.9)


def test_search_nearest_finds_the_band_of_a_whole_sweep():
    # falling frequencies with unequal steps, the target inside, at and beyond the ends
    curve = [3.45e9 - 35e6 * band - 0.4e6 * band * band for band in range(vco.BANDS)]
    targets = [3.2e9, curve[0] + 1e6, curve[-1] - 1e6, curve[6], curve[7],
               0.5 * (curve[6] + curve[7]) + 1.0, 0.5 * (curve[6] + curve[7]) - 1.0]
    for target in targets:
        runs = []

        def frequency_of(band):
            runs.append(band)
            return curve[band]

        assert vco.search_nearest(frequency_of, target=target) == vco.nearest_band(curve, target)
        assert len(runs) <= 6 and len(set(runs)) == len(runs)


def test_search_nearest_takes_the_lower_band_on_a_tie():
    curve = [3.3e9, 3.25e9, 3.15e9, 3.1e9]
    assert vco.search_nearest(lambda band: curve[band], bands=4, target=3.2e9) == 1
    assert vco.nearest_band(curve, 3.2e9) == 1


def test_search_nearest_refuses_a_curve_that_does_not_fall():
    rising = [3.0e9 + 20e6 * band for band in range(vco.BANDS)]
    with pytest.raises(measure.MeasureError, match="does not fall"):
        vco.search_nearest(lambda band: rising[band])
    with pytest.raises(measure.MeasureError, match="finite"):
        vco.search_nearest(lambda band: float("nan"))


# ----------------------------------------------------------------------------
#  Band operating point
# ----------------------------------------------------------------------------

OP_PRINT = """b0 = 0.0000000000e+00
ct = 1.0631885895e+00
l.xcoil.ln#branch = -4.706516667e-03
m.xamp.xaa.msky130_fd_pr__nfet_01v8_lvt#body = 1.5318289618e-11
vdd = 1.8000000000e+00
xamp.vint = 8.9080000000e-01

xtail.gate = 7.4645579518e-01
"""


def test_read_operating_point_known(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(OP_PRINT)
    nodes = vco.read_operating_point(path, 1.8)
    assert nodes == {"b0": 0.0, "ct": pytest.approx(1.0631885895), "vdd": 1.8,
                     "xamp.vint": pytest.approx(0.8908), "xtail.gate": pytest.approx(0.74645579518)}


def test_read_operating_point_fails_on_a_wild_node_either_side(tmp_path):
    path = tmp_path / "op.txt"
    for value, vdd in (("1.6550000000e+03", 1.8), ("-1.2000000000e-01", 1.8),
                       ("1.8600000000e+00", 1.71), ("nan", 1.8)):
        path.write_text(OP_PRINT.replace("7.4645579518e-01", value))
        with pytest.raises(sim.SimError, match="xtail.gate"):
            vco.read_operating_point(path, vdd)

    # just inside the margin on both sides
    path.write_text(OP_PRINT.replace("7.4645579518e-01", "1.89").replace("0.0000000000e+00", "-0.09"))
    assert vco.read_operating_point(path, 1.8)["xtail.gate"] == pytest.approx(1.89)


def test_read_operating_point_bad_input(tmp_path):
    path = tmp_path / "op.txt"
    with pytest.raises(sim.SimError, match="missing"):
        vco.read_operating_point(path, 1.8)
    for text in ("ct 1.06\n", "ct = one\n", "ct = 1.06 V\n", "", "l.xcoil.ln#branch = 1e-3\n"):
        path.write_text(text)
        with pytest.raises(sim.SimError):
            vco.read_operating_point(path, 1.8)


def test_stored_operating_point_prefers_the_gmin_run(tmp_path):
    with pytest.raises(sim.SimError, match="band 6"):
        vco.stored_operating_point(tmp_path, 6, 1.8)
    source = tmp_path / "b06_op_source"
    source.mkdir()
    (source / vco.OP_FILE).write_text(OP_PRINT.replace("7.4645579518e-01", "0.7"))
    assert vco.stored_operating_point(tmp_path, 6, 1.8)["xtail.gate"] == pytest.approx(0.7)
    gmin = tmp_path / "b06_op"
    gmin.mkdir()
    (gmin / vco.OP_FILE).write_text(OP_PRINT)
    assert vco.stored_operating_point(tmp_path, 6, 1.8)["xtail.gate"] == pytest.approx(0.74645579518)
    with pytest.raises(sim.SimError):
        vco.stored_operating_point(tmp_path, 7, 1.8)
    (gmin / vco.OP_FILE).write_text("ct 1.06\n")
    with pytest.raises(sim.SimError):
        vco.stored_operating_point(tmp_path, 6, 1.8)


def test_nodeset_lines_sorted_and_exact():
    text = vco.nodeset_lines({"xtail.gate": 0.74645579518, "ct": 1.0631885895})
    assert text == ".nodeset v(ct)=1.063188589\n.nodeset v(xtail.gate)=0.7464557952\n"
    with pytest.raises(sim.SimError):
        vco.nodeset_lines({})


def test_operating_point_deck_holds_vint_and_prints_every_node(tmp_path):
    ctx = sim.Context(header="header.spice", netlist="cells.spice", workdir=tmp_path,
                      corner="tt", vdd=1.8, temp=27.0, root=tmp_path)
    text = vco.operating_point_deck(ctx, 6, 8, 0.9123)
    control = text.split(".control\n")[1]
    assert control.startswith("op\nprint all > %s\n.endc" % vco.OP_FILE)
    assert "tran" not in control
    assert "vophold xamp.vint 0 0.91230\n.control" in text
    assert "alterparam vc = %.5f" % vco.V_MID not in text
    assert ".param vc=%.5f" % vco.V_MID in text
    assert ".options gminsteps=0" in vco.operating_point_deck(ctx, 6, 8, 0.9, "source")


def test_deck_takes_the_band_nodeset_instead_of_the_cold_one(tmp_path):
    ctx = sim.Context(header="header.spice", netlist="cells.spice", workdir=tmp_path,
                      corner="tt", vdd=1.8, temp=27.0, root=tmp_path)
    nodeset = vco.nodeset_lines({"ct": 1.0632, "xtail.gate": 0.7465})
    text = vco.deck(ctx, 6, 9, [vco.V_LO, vco.V_HI], 0.9, nodeset=nodeset)
    assert nodeset in text and vco.NODESET not in text
    assert vco.NODESET in vco.deck(ctx, 6, 9, [vco.V_LO], 0.9)


def test_band_operating_point_falls_back_to_source_stepping(tmp_path, monkeypatch):
    ctx = sim.Context(header="header.spice", netlist="cells.spice", workdir=tmp_path,
                      corner="tt", vdd=1.8, temp=27.0, root=tmp_path)
    runs = []

    def fake_run(deck, name, workdir):
        runs.append(name)
        if "gminsteps=0" not in deck:
            raise sim.SimError("%s failed" % name)
        pathlib.Path(workdir).mkdir(parents=True, exist_ok=True)
        (pathlib.Path(workdir) / vco.OP_FILE).write_text(OP_PRINT)
        return ""

    monkeypatch.setattr(sim, "run", fake_run)
    assert vco.band_operating_point(ctx, 6, 0.9)["ct"] == pytest.approx(1.0631885895)
    assert runs == ["b06_op", "b06_op_source"]

    def failing(deck, name, workdir):
        raise sim.SimError("%s failed" % name)

    monkeypatch.setattr(sim, "run", failing)
    with pytest.raises(sim.SimError, match="no operating point of band 6"):
        vco.band_operating_point(ctx, 6, 0.9)


def test_band_curve_starts_every_deck_from_the_band_operating_point(monkeypatch):
    seen = []

    def fake_simulate(ctx, band, code, controls, tag, vint, load_at=None, ladder=False,
                      nodeset=""):
        seen.append((tag, nodeset))
        return [{"f_hz": 3.2e9 + 140e6 * (level - vco.V_MID), "amplitude": 0.4, "swing_diff": 0.8,
                 "peak": 1.46, "supply": 6e-3, "load_f": 1e-12, "vbh": 1.5, "vbl": 0.9,
                 "oxide": 1.4} for level in controls]

    monkeypatch.setattr(vco, "simulate", fake_simulate)
    monkeypatch.setattr(vco, "band_operating_point", lambda ctx, band, vint, tag=None: {"ct": 1.06})
    vco.band_curve(None, 6, {"vint": 0.9, "detector": 0.76, "swing": 0.4})
    assert len(seen) >= 2
    assert all(nodeset == ".nodeset v(ct)=1.06\n" for _, nodeset in seen)


def test_lock_band_starts_every_deck_from_an_operating_point(monkeypatch):
    ops, decks, presets_seen = [], [], []

    def fake_op(ctx, band, vint, tag=None, nodeset=""):
        ops.append((band, tag, nodeset))
        return {"ct": 1.06} if tag == "lock_start" else {"ct": 1.07}

    def fake_presets(ctx, nodes=None):
        presets_seen.append(nodes)
        return {band: {"vint": 0.9, "detector": 1.3, "swing": 0.4} for band in range(16)}

    def fake_simulate(ctx, band, code, controls, tag, vint, load_at=None, ladder=False,
                      nodeset=""):
        decks.append((tag, nodeset))
        return [{"f_hz": 4.0e9 - 0.12e9 * band + 0.2e9 * (level - vco.V_MID)}
                for level in controls]

    def fake_counts(ctx, band, vint, nodeset=""):
        decks.append(("b%02d_cal" % band, nodeset))
        return None, None, {"lo": 300, "hi": 340}

    def fake_calibrate(count, band):
        count(band, trim.CODE_NOMINAL, "lo")
        return band, 9

    monkeypatch.setattr(vco, "band_operating_point", fake_op)
    monkeypatch.setattr(vco, "band_presets", fake_presets)
    monkeypatch.setattr(vco, "simulate", fake_simulate)
    monkeypatch.setattr(vco, "calibration_counts", fake_counts)
    monkeypatch.setattr(trim, "calibrate", fake_calibrate)
    choice = vco.lock_band(None)

    start = ".nodeset v(ct)=1.06\n"
    assert choice["band"] == 7 and choice["trim"] == 9
    assert ops == [(0, "lock_start", ""), (7, "lock_b07_op", start)]
    assert presets_seen == [{"ct": 1.06}]
    searched = [nodeset for tag, nodeset in decks if tag != "lock_b07_t09"]
    assert len(searched) >= 4 and set(searched) == {start}
    assert dict(decks)["lock_b07_t09"] == ".nodeset v(ct)=1.07\n"
    assert choice["nodeset"] == ".nodeset v(ct)=1.07\n"

# ----------------------------------------------------------------------------
#  test_sizing.py    per-band tank sizing against a hand-worked band
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import sizing  # noqa: E402

# Hand-worked band: L = 2 nH differential, 3.2 GHz, 80 MHz over 0.8 V.
# A side resonates with half the coil, C = 2 / ((2 pi f)^2 L).
#   V_lo end, 3.16 GHz: (2 pi 3.16e9)^2 = 3.94216e20, C = 2 / 7.88431e11 = 2.53668 pF
#   V_hi end, 3.24 GHz: (2 pi 3.24e9)^2 = 4.14429e20, C = 2 / 8.28857e11 = 2.41296 pF
#   centre,   3.20 GHz: (2 pi 3.20e9)^2 = 4.04259e20, C = 2 / 8.08518e11 = 2.47366 pF
#   varactor share 2.53668 - 2.41296 = 0.12372 pF, 154.65 fF/V over 0.8 V
#   fixed remainder 2.47366 - 0.12372 = 2.34994 pF
HAND = {"c_max": 2.53668e-12, "c_min": 2.41296e-12, "c_total": 2.47366e-12,
        "c_var": 0.12372e-12, "c_fixed": 2.34994e-12}


def test_hand_band():
    band = sizing.size_band(3.2e9, 2.0e-9, kvco=100e6, window=0.8)
    for name, value in HAND.items():
        assert getattr(band, name) == pytest.approx(value, rel=2e-4), name
    assert band.slope == pytest.approx(154.65e-15, rel=5e-4)


def test_extremes_are_not_swapped():
    band = sizing.size_band(3.2e9, 2.0e-9, kvco=100e6, window=0.8)
    assert band.c_max > band.c_total > band.c_min
    assert band.c_var > 0
    assert band.c_max == pytest.approx(sizing.side_capacitance(3.16e9, 2.0e-9))


def test_missing_coil_raises():
    with pytest.raises(ValueError):
        sizing.size_band(3.2e9, None)
    with pytest.raises(ValueError):
        sizing.size_band(3.2e9, 0.0)


def test_bad_window_raises():
    with pytest.raises(ValueError):
        sizing.size_band(3.2e9, 2.0e-9, kvco=100e6, window=None)
    with pytest.raises(ValueError):
        sizing.size_band(3.2e9, 2.0e-9, kvco=-1.0, window=0.8)


def test_band_set_ends_and_order():
    freqs = sizing.band_frequencies()
    assert len(freqs) == 16
    assert freqs[0] == pytest.approx(3.45e9)
    assert freqs[-1] == pytest.approx(2.95e9)
    assert all(a > b for a, b in zip(freqs, freqs[1:]))


def test_plan_slopes_match_architecture():
    result = sizing.plan(5.5e-15)
    assert result.bands[0].slope == pytest.approx(123.4e-15, rel=0.01)
    assert result.bands[-1].slope == pytest.approx(197.4e-15, rel=0.01)
    assert result.bank_step == pytest.approx(52.2e-15, rel=0.01)
    assert result.bit_units == (1, 2, 4, 7)
    assert result.base_units == 14


def test_plan_needs_unit_slope():
    with pytest.raises(ValueError):
        sizing.plan(None)
    with pytest.raises(ValueError):
        sizing.plan(0.0)

# ----------------------------------------------------------------------------
#  test_pushing.py    supply pushing of the VCO
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE.parent / "model"))
import measure  # noqa: E402
import pushing  # noqa: E402

CASES = HERE / "cases"


def test_pushing_known_answer_and_sign():
    assert pushing.pushing((1.71, 3200e6), (1.89, 3201.8e6)) == pytest.approx(10.0)
    assert pushing.pushing((1.71, 3201.8e6), (1.89, 3200e6)) == pytest.approx(-10.0)


def test_pushing_bad_input():
    with pytest.raises(measure.MeasureError):
        pushing.pushing((1.89, 3200e6), (1.71, 3201e6))
    with pytest.raises(measure.MeasureError):
        pushing.pushing((1.71, 0.0), (1.89, 3201e6))


def curves_file(tmp_path, old="", new=""):
    """The three-band case in the VCO part's own column names."""
    text = (CASES / "vco_curves_three_bands.csv").read_text()
    text = text.replace("band,trim,vctrl,f_hz", "band,trim,vctrl_v,freq_hz").replace(old, new)
    path = tmp_path / "vco_curves.csv"
    path.write_text(text)
    return path


def test_lock_curve_picks_band_and_code(tmp_path):
    path = curves_file(tmp_path)
    controls, freqs = pushing.lock_curve(path, 2, 6)
    assert controls[0] == pytest.approx(0.4275) and controls[-1] == pytest.approx(1.1875)
    assert len(controls) == 7 and freqs[3] == pytest.approx(3.243e9)
    with pytest.raises(measure.MeasureError):
        pushing.lock_curve(path, 2, 8)


def test_lock_curve_garbled(tmp_path):
    path = curves_file(tmp_path, "2,6,0.8075", "2,6,high")
    with pytest.raises(measure.MeasureError):
        pushing.lock_curve(path, 2, 6)
    (tmp_path / "garbled.csv").write_text("band,code\n2,6\n")
    with pytest.raises(measure.MeasureError):
        pushing.lock_curve(tmp_path / "garbled.csv", 2, 6)

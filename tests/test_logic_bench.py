# ----------------------------------------------------------------------------
#  test_logic_bench.py    expected calibration of the logic bench
# ----------------------------------------------------------------------------

import json
import pathlib

import pytest

import logic
import run

CASES  = pathlib.Path(__file__).resolve().parent / "cases"
LINEAR = json.loads((CASES / "model_params_linear.json").read_text())


def test_exact_band_and_nominal_code():
    assert logic.expected(LINEAR) == (7, 8, False, 4147 - 4044)


def test_between_bands_in_both_orders():
    assert logic.expected(logic.between(LINEAR, 7, 0.3))[0] == 7
    assert logic.expected(logic.between(LINEAR, 7, 0.7))[0] == 8
    assert logic.expected(logic.between(LINEAR, 4, 0.7))[0] == 5
    assert logic.expected(logic.between(LINEAR, 4, 0.3))[0] == 4


def test_every_band_too_fast_fails_at_band_15():
    mids = logic.mid_frequencies(LINEAR)
    band, code, moved, _ = logic.expected(logic.scaled(LINEAR, (3.2e9 + 60e6) / mids[15]))
    assert (band, code) == (15, None)


def test_band_15_near_enough_calibrates():
    # scaling band 15 up by 8.4% raises its gain as well, so fewer units are needed
    mids = logic.mid_frequencies(LINEAR)
    assert logic.expected(logic.scaled(LINEAR, (3.2e9 + 8e6) / mids[15]))[:2] == (15, 5)


def test_half_the_gain_is_a_trim_failure():
    band, code, moved, _ = logic.expected(logic.flattened(LINEAR, 0.5))
    assert code is None


def test_less_gain_raises_the_code():
    band, code, moved, _ = logic.expected(logic.flattened(LINEAR, 0.9))
    # 8 MHz short of 80 MHz is about three units of 2.64 MHz
    assert (band, code) == (7, 11)


def test_bent_curves_move_one_band_down():
    curved = logic.bent(LINEAR, 1.0)
    mids = logic.mid_frequencies(curved)
    band, code, moved, _ = logic.expected(logic.scaled(curved, 3.2e9 / (mids[7] + 10e6)))
    assert moved and band == 6 and code is not None


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="model_params_tt"):
        logic.load_corner(tmp_path, "tt")


def test_garbled_corner_file_fails(tmp_path):
    (tmp_path / "model_params_tt.json").write_text('{"vco": {"bands": []}}')
    with pytest.raises(run.ModelError):
        logic.load_corner(tmp_path, "tt")

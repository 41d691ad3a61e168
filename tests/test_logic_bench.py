# ----------------------------------------------------------------------------
#  test_logic_bench.py    expected calibration of the logic bench
# ----------------------------------------------------------------------------

import copy
import json
import pathlib

import numpy as np
import pytest

import logic
import run

CASES  = pathlib.Path(__file__).resolve().parent / "cases"
LINEAR = json.loads((CASES / "model_params_linear.json").read_text())


def test_exact_band_and_nominal_code():
    assert logic.expected(LINEAR) == (7, 8, False, 4147 - 4044, 7)
    assert logic.outcome(logic.expected(LINEAR)) == "one band"


def test_between_bands_in_both_orders():
    assert logic.expected(logic.between(LINEAR, 7, 0.3))[0] == 7
    assert logic.expected(logic.between(LINEAR, 7, 0.7))[0] == 8
    assert logic.expected(logic.between(LINEAR, 4, 0.7))[0] == 5
    assert logic.expected(logic.between(LINEAR, 4, 0.3))[0] == 4


def test_every_band_too_fast_fails_at_band_15():
    mids = logic.mid_frequencies(LINEAR)
    result = logic.expected(logic.scaled(LINEAR, (3.2e9 + 60e6) / mids[15]))
    assert result[:2] == (15, None)
    assert logic.outcome(result) == "fails"


def test_band_15_near_enough_calibrates():
    # scaling band 15 up by 8.4% raises its gain as well, so fewer units are needed
    mids = logic.mid_frequencies(LINEAR)
    assert logic.expected(logic.scaled(LINEAR, (3.2e9 + 8e6) / mids[15]))[:2] == (15, 5)


def test_half_the_gain_is_a_trim_failure():
    assert logic.expected(logic.flattened(LINEAR, 0.5))[1] is None


def test_less_gain_raises_the_code():
    # 8 MHz short of 80 MHz is about three units of 2.64 MHz
    assert logic.expected(logic.flattened(LINEAR, 0.9))[:2] == (7, 11)


def test_bent_curves_move_one_band_down():
    curved = logic.bent(LINEAR, 1.0)
    mids = logic.mid_frequencies(curved)
    result = logic.expected(logic.scaled(curved, 3.2e9 / (mids[7] + 10e6)))
    assert result[2] and result[0] == 6 and result[1] is not None
    assert logic.outcome(result) == "moved"


def stepped(params, step):
    """LINEAR with a band step of step Hz about band 7."""
    moved = copy.deepcopy(params)
    for entry in moved["vco"]["bands"]:
        shift = (entry["band"] - 7) * (step - 30e6)
        entry["freq"] = [f - shift for f in entry["freq"]]
    return moved


def outcomes(params, low, high, points=200):
    """Outcome at each place of 3.2 GHz from low to high on the unscaled curves."""
    return [logic.outcome(logic.expected(logic.scaled(params, 3.2e9 / place)))
            for place in np.linspace(low, high, points)]


def test_gaps_between_middle_halves_calibrate():
    # 50 MHz steps against 80 MHz spans leave 10 MHz gaps between middle halves
    found = outcomes(stepped(LINEAR, 50e6), 3.0e9, 3.4e9)
    assert "fails" not in found
    assert {"back", "moved"} <= set(found)


def test_bands_apart_fail():
    # 90 MHz steps leave 10 MHz that no band reaches
    assert "fails" in outcomes(stepped(LINEAR, 90e6), 3.0e9, 3.4e9)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="model_params_tt"):
        logic.load_corner(tmp_path, "tt")


def test_garbled_corner_file_fails(tmp_path):
    (tmp_path / "model_params_tt.json").write_text('{"vco": {"bands": []}}')
    with pytest.raises(run.ModelError):
        logic.load_corner(tmp_path, "tt")


# ----------------------------------------------------------------------------
#  Case verdicts
# ----------------------------------------------------------------------------

PASSED = ["lock_time_us = 35.07", "band = 7", "trim = 8", "checks_failed = 0", "result = pass",
          "done"]


def verdict(monkeypatch, tmp_path, lines):
    monkeypatch.setattr(run, "compile_model", lambda *args, **kwargs: tmp_path / "x.vvp")
    monkeypatch.setattr(run, "controller_sources", lambda: [])
    monkeypatch.setattr(run, "simulate", lambda *args, **kwargs: (lines, 1.0))
    return logic.run_case("cold", "cold_start", LINEAR, {}, "one band", {}, tmp_path)


def test_clean_run_passes(monkeypatch, tmp_path):
    passed, detail, cpu = verdict(monkeypatch, tmp_path, PASSED)
    assert passed and "band 7" in detail


@pytest.mark.parametrize("extra", ["check failed at 3.000 us: no lock",
                                   "ASSERT 1200 vctrl 1.9 V outside",
                                   "VVP ERROR: %cmp/u operand width mismatch"])
def test_any_problem_line_fails(monkeypatch, tmp_path, extra):
    passed, detail, _ = verdict(monkeypatch, tmp_path, [extra] + PASSED)
    assert not passed and extra[:10] in detail


def test_run_without_result_fails(monkeypatch, tmp_path):
    assert not verdict(monkeypatch, tmp_path, PASSED[:-2])[0]
    assert not verdict(monkeypatch, tmp_path, [line for line in PASSED
                                               if not line.startswith("checks")])[0]


def test_wrong_case_build_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "simulate", lambda *args, **kwargs: (PASSED, 1.0))
    passed, detail, _ = logic.run_case("moved", "cold_start", LINEAR, {}, "moved", {}, tmp_path)
    assert not passed and "intended" in detail

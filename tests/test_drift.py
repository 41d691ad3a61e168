# ----------------------------------------------------------------------------
#  test_drift.py    held calibration codes across a temperature move
# ----------------------------------------------------------------------------

import pathlib
import shutil

import numpy as np
import pytest

import drift
import model
import run
import vco

CASES  = pathlib.Path(__file__).resolve().parent / "cases"
LINEAR = CASES / "model_params_linear.json"
UP     = CASES / "drift_params_linear_up.json"
FAR    = CASES / "drift_params_linear_far.json"
HIGH   = CASES / "drift_params_linear_high.json"


def figures(calibrate_at, run_at, workdir=None):
    return drift.drift(drift.read_params(calibrate_at), drift.read_params(run_at), workdir)


# ----------------------------------------------------------------------------
#  Same corner at both ends
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_one_corner_gives_the_model_row(corner):
    path = CASES / ("model_params_%s.json" % corner)
    params = run.load(path)
    found = figures(path, path)

    # the model row: the calibrated band at its own code, the filter at the lock point
    band, code = found["band"], found["trim"]
    assert code == params["vco"]["bands"][band]["trim"]
    entry = params["vco"]["bands"][band]
    controls, freqs = np.asarray(entry["vctrl"]), np.asarray(entry["freq"])
    v_lock, kvco = vco.lock_point(controls, freqs)
    values, icp, delay = drift.loop_setting(params)
    bandwidth, margin = model.loop_figures(values, icp, kvco, delay)
    window = {key: params["window"][key] for key in ("v_lo", "v_mid", "v_hi")}
    # the model's window stops at the curve's ends, the drift's at the clamps
    low, high = model.lock_window(controls, freqs, window)
    low, high = max(low, window["v_lo"]), min(high, window["v_hi"])

    assert found["lock"] == 1 and found["window_held"] == 1
    assert found["vctrl_v"] == pytest.approx(v_lock, abs=1e-9)
    assert found["vctrl_shift_mv"] == pytest.approx(0, abs=1e-6)
    assert found["kvco_mhz_per_v"] == pytest.approx(kvco / 1e6, rel=1e-9)
    assert found["loop_bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-9)
    assert found["phase_margin_deg"] == pytest.approx(margin, rel=1e-9)
    assert (found["window_lo_v"], found["window_hi_v"]) == pytest.approx((low, high), abs=1e-9)
    assert drift.misses(found) == []


def test_controller_picks_the_rule_codes(tmp_path):
    params = drift.read_params(LINEAR)
    assert drift.cold_start(params, tmp_path / "cold") == drift.calibrate(params) == (7, 8)
    assert figures(LINEAR, UP, tmp_path / "drift")["band"] == 7


def test_relative_folder_holds_the_cold_start(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    assert drift.main([str(LINEAR), str(LINEAR), "--workdir", "cold"]) == 0
    assert (tmp_path / "cold" / "cold_start.log").is_file()


def test_controller_disagreeing_with_the_rule_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(drift, "cold_start", lambda params, workdir: (8, 8))
    with pytest.raises(drift.DriftError, match="controller ends with band 8 trim 8"):
        figures(LINEAR, UP, tmp_path)
    with pytest.raises(drift.DriftError, match="rule with cal_fail"):
        figures(HIGH, UP, tmp_path)


def test_failed_calibration_is_a_miss(tmp_path):
    found = figures(HIGH, LINEAR, tmp_path)
    assert found["cal_fail"] == 1 and "band" not in found
    assert drift.misses(found) == ["the calibration fails at the calibration corner"]
    assert drift.main([str(HIGH), str(LINEAR), "--no-cold-start"]) == 1


# ----------------------------------------------------------------------------
#  Moved curves
# ----------------------------------------------------------------------------

def test_faster_run_corner_locks_lower():
    found = figures(LINEAR, UP)
    assert found["cal_fail"] == 0
    assert (found["cal_temp_c"], found["run_temp_c"]) == (27, 125)
    assert found["cal_vctrl_v"] == pytest.approx(0.85, abs=1e-9)
    assert found["vctrl_v"] == pytest.approx(0.75, abs=1e-9)
    assert found["vctrl_shift_mv"] == pytest.approx(-100, abs=1e-6)
    assert found["f_mid_shift_mhz"] == pytest.approx(10, abs=1e-6)
    assert found["secant_run_mhz_per_v"] == pytest.approx(100, rel=1e-9)
    assert found["lock_margin_mv"] == pytest.approx(300, abs=1e-6)
    # a sixteenth of the span, 5 MHz, from each end at calibration lies at
    # 0.4 and 1.1 V once 10 MHz faster, and the lower one is out of reach
    assert (found["window_lo_v"], found["window_hi_v"]) == pytest.approx((0.45, 1.1 * 1.05))
    assert found["window_held"] == 0


def test_slower_run_corner_locks_higher():
    found = figures(UP, LINEAR)
    assert (found["cal_temp_c"], found["run_temp_c"]) == (125, 27)
    assert found["cal_vctrl_v"] == pytest.approx(0.75, abs=1e-9)
    assert found["vctrl_shift_mv"] == pytest.approx(100, abs=1e-6)
    assert found["f_mid_shift_mhz"] == pytest.approx(-10, abs=1e-6)
    assert (found["window_lo_v"], found["window_hi_v"]) == pytest.approx((0.6 * 0.95, 1.25))
    assert found["window_held"] == 0


def test_band_out_of_reach_loses_lock():
    found = figures(UP, FAR)
    assert found["lock"] == 0
    assert found["lock_miss_mhz"] == pytest.approx(20, abs=1e-6)
    assert "above" in drift.misses(found)[0]
    assert drift.main([str(UP), str(FAR), "--no-cold-start"]) == 1

    found = figures(FAR, LINEAR)
    assert (found["band"], found["lock"]) == (9, 0)
    assert found["lock_miss_mhz"] == pytest.approx(-20, abs=1e-6)
    assert "below" in drift.misses(found)[0]


def test_lock_margin_takes_the_nearer_end():
    assert drift.lock_margin(0.5, (0.45, 1.25)) == pytest.approx(0.05)
    assert drift.lock_margin(1.15, (0.45, 1.25)) == pytest.approx(0.10)


def test_window_leaving_the_band_is_flagged():
    calibrated = (np.array([0.45, 1.25]), np.array([3.16e9, 3.24e9]))
    window = {"v_lo": 0.45, "v_mid": 0.85, "v_hi": 1.25}
    # a sixteenth of the 80 MHz span is 5 MHz
    for shift, held in ((4e6, True), (6e6, False), (-6e6, False)):
        moved = (calibrated[0], calibrated[1] + shift)
        assert drift.drift_window(calibrated, moved, window, (0.45, 1.25))[2] is held


def test_window_misses_are_reported():
    found = figures(LINEAR, LINEAR)
    assert drift.misses(dict(found, loop_bw_min_mhz=1.49))[0].startswith("bandwidth falls")
    assert drift.misses(dict(found, loop_bw_max_mhz=3.01))[0].startswith("bandwidth rises")
    assert drift.misses(dict(found, phase_margin_min_deg=54.9))[0].startswith("phase margin")
    assert drift.misses(dict(found, window_held=0))[0].startswith("the window")


# ----------------------------------------------------------------------------
#  Command and input
# ----------------------------------------------------------------------------

def test_command_prints_figures(capsys):
    # the window carried from calibration leaves the band, a miss
    assert drift.main([str(LINEAR), str(UP), "--no-cold-start"]) == 1
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["vctrl_v"]) == pytest.approx(0.75)
    assert lines["lock"] == "1"


@pytest.mark.parametrize("name", ["drift_params_truncated.json", "absent.json"])
def test_unreadable_file_fails(name):
    assert drift.main([str(CASES / name), str(LINEAR), "--no-cold-start"]) == 2
    assert drift.main([str(LINEAR), str(CASES / name), "--no-cold-start"]) == 2


def test_file_short_of_a_band_fails(tmp_path):
    text = LINEAR.read_text().replace('"band": 15', '"band": 16')
    (tmp_path / "params.json").write_text(text)
    with pytest.raises(drift.DriftError, match="band 15"):
        drift.read_params(tmp_path / "params.json")


def test_missing_temperature_fails(tmp_path):
    shutil.copy(LINEAR, tmp_path / "params.json")
    text = (tmp_path / "params.json").read_text().replace('"temp": 27.0,', "")
    (tmp_path / "params.json").write_text(text)
    with pytest.raises(drift.DriftError, match="temp"):
        drift.read_params(tmp_path / "params.json")

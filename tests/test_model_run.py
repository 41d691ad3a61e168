# ----------------------------------------------------------------------------
#  test_model_run.py    real-number model runner
# ----------------------------------------------------------------------------

import copy
import json
import pathlib
import shutil

import numpy as np
import pytest

import run

CASES  = pathlib.Path(__file__).resolve().parent / "cases"
LINEAR = json.loads((CASES / "model_params_linear.json").read_text())
PERIOD = 1e-8

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


# ----------------------------------------------------------------------------
#  Parameters and filter modes
# ----------------------------------------------------------------------------

def test_missing_parameter_fails():
    params = copy.deepcopy(LINEAR)
    del params["filter"]["r3"]
    with pytest.raises(run.ModelError, match="filter.r3"):
        run.package(params)


def test_garbled_parameter_fails():
    params = copy.deepcopy(LINEAR)
    params["pump"]["i_up"] = "fast"
    with pytest.raises(run.ModelError, match="pump.i_up"):
        run.package(params)


def test_missing_band_fails():
    params = copy.deepcopy(LINEAR)
    params["vco"]["bands"] = params["vco"]["bands"][:15]
    with pytest.raises(run.ModelError, match="16 bands"):
        run.package(params)


def test_falling_control_points_fail():
    params = copy.deepcopy(LINEAR)
    params["vco"]["bands"][3]["vctrl"] = params["vco"]["bands"][3]["vctrl"][::-1]
    with pytest.raises(run.ModelError, match="band 3"):
        run.package(params)


def test_trim_code_must_be_a_code():
    params = copy.deepcopy(LINEAR)
    params["vco"]["bands"][2]["trim"] = 8.0
    run.package(params)
    params["vco"]["bands"][2]["trim"] = 8.5
    with pytest.raises(run.ModelError, match="band 2"):
        run.package(params)
    params["vco"]["bands"][2]["trim"] = 16
    with pytest.raises(run.ModelError, match="band 2"):
        run.package(params)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(run.ModelError):
        run.load(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(run.ModelError):
        run.load(tmp_path / "bad.json")


FILTER = dict(r1=11e3, c1=60e-12, c2=0.6e-12, r3=2e3, c3=0.65e-12, rout=355.0)


def steady(lambdas, vecs, gains, inputs):
    rest = np.zeros(3)
    for mode in range(3):
        if lambdas[mode] != 0:
            rest[mode] = -gains[mode] @ inputs / lambdas[mode]
    return vecs @ rest


def test_clamp_settles_to_its_level():
    lambdas, vecs, invs, gains = run.filter_modes(**FILTER)
    assert steady(lambdas[1], vecs[1], gains[1], np.array([0.0, 0.85])) == pytest.approx(
        [0.85, 0.85, 0.85], abs=1e-9)


def test_pump_current_against_clamp_drops_on_rout():
    lambdas, vecs, invs, gains = run.filter_modes(**FILTER)
    level = steady(lambdas[1], vecs[1], gains[1], np.array([100e-6, 0.85]))
    assert level == pytest.approx([0.85 + 100e-6 * 355] * 3, abs=1e-9)


def test_clamp_time_constant_is_rout_on_c1():
    lambdas, _, _, _ = run.filter_modes(**FILTER)
    slowest = min(abs(value) for value in lambdas[1] if value != 0)
    tied = FILTER["rout"] * (FILTER["c1"] + FILTER["c2"] + FILTER["c3"])
    assert slowest == pytest.approx(1 / tied, rel=0.02)


def test_free_filter_integrates_charge():
    lambdas, vecs, invs, gains = run.filter_modes(**FILTER)
    zero = [mode for mode in range(3) if lambdas[0][mode] == 0]
    assert len(zero) == 1
    # a current I for time T adds I T / (C1 + C2 + C3) to every node in the end
    rate = vecs[0][:, zero[0]] * (gains[0][zero[0]] @ np.array([1e-4, 0.0]))
    total = FILTER["c1"] + FILTER["c2"] + FILTER["c3"]
    assert rate == pytest.approx([1e-4 / total] * 3, rel=1e-6)


def test_clamp_shares_charge_of_c1_and_c2():
    _, vecs, invs, _ = run.filter_modes(**FILTER)
    x = vecs[1] @ (invs[1] @ np.array([1.0, 0.0, 0.5]))
    share = FILTER["c1"] / (FILTER["c1"] + FILTER["c2"])
    assert x == pytest.approx([share, share, 0.5], rel=1e-9)


# ----------------------------------------------------------------------------
#  Output parsing
# ----------------------------------------------------------------------------

def test_figures_and_edges_parse():
    lines = ["lock_time_us = 31.25", "band = 7", "ref 1.5e-08", "fb 1.49e-08", "noise", "done"]
    assert run.figures(lines) == {"lock_time_us": 31.25, "band": 7.0}
    reference, feedback = run.edges(lines)
    assert reference.tolist() == [1.5e-8] and feedback.tolist() == [1.49e-8]


def test_garbled_figure_is_not_read():
    assert run.figures(["lock_time_us = 3x1", "band = "]) == {}


def test_assertion_fails_the_run():
    with pytest.raises(run.ModelError, match="assertion"):
        run.check(["ASSERT 120 vctrl 1.9 V outside", "done"])


def test_simulator_error_fails_the_run():
    with pytest.raises(run.ModelError, match="simulator"):
        run.check(["VVP ERROR: %cmp/u operand width mismatch", "done"])


def test_run_without_end_fails():
    with pytest.raises(run.ModelError, match="end"):
        run.check(["ref 1e-08"])


def test_pairing_signs_and_gaps():
    reference = np.array([1e-8, 2e-8, 3e-8])
    feedback = np.array([1.02e-8, 1.99e-8, 4.6e-8])
    times, errors = run.pair(reference, feedback, PERIOD)
    assert times.tolist() == [1e-8, 2e-8]
    assert errors * 1e12 == pytest.approx([200.0, -100.0])
    with pytest.raises(run.ModelError):
        run.pair(reference, np.array([]), PERIOD)


def test_lock_time_reports_missing_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "compile_model", lambda *args, **kwargs: tmp_path / "x.vvp")
    monkeypatch.setattr(run, "controller_sources", lambda: [])
    monkeypatch.setattr(run, "simulate", lambda *args, **kwargs: (
        ["band = 7", "trim = 8", "cal_fail = 0", "lock = 1", "done"], 0.0))
    with pytest.raises(run.ModelError, match="lock_time_us"):
        run.lock_time(LINEAR, tmp_path)


def test_lock_time_without_lock_has_no_time(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "compile_model", lambda *args, **kwargs: tmp_path / "x.vvp")
    monkeypatch.setattr(run, "controller_sources", lambda: [])
    monkeypatch.setattr(run, "simulate", lambda *args, **kwargs: (
        ["band = 15", "trim = 8", "cal_fail = 1", "lock = 0", "done"], 0.0))
    assert run.lock_time(LINEAR, tmp_path) == {"band": 15, "trim": 8, "cal_fail": 1, "lock": 0,
                                               "lock_time_us": None}


def test_lock_time_missing_code_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run, "compile_model", lambda *args, **kwargs: tmp_path / "x.vvp")
    monkeypatch.setattr(run, "controller_sources", lambda: [])
    monkeypatch.setattr(run, "simulate", lambda *args, **kwargs: (
        ["lock_time_us = 30.1", "trim = 8", "cal_fail = 0", "lock = 1", "done"], 0.0))
    with pytest.raises(run.ModelError, match="band"):
        run.lock_time(LINEAR, tmp_path)


# ----------------------------------------------------------------------------
#  Known answers in Icarus
# ----------------------------------------------------------------------------

@needs_icarus
def test_open_loop_holds_the_step(tmp_path):
    times, errors = run.phase_step(LINEAR, 7, 8, 0.85, -0.5e-9, 0.5e-6, tmp_path, pump=False)
    assert times[0] == pytest.approx(5.5e-9, abs=1e-15)
    assert errors.size >= 48
    assert errors == pytest.approx(np.full(errors.size, -0.5e-9), abs=0.01e-12)


@needs_icarus
def test_open_loop_fast_vco_walks_early(tmp_path):
    # 10 mV above V_mid is 1 MHz fast, so fb comes 3.125 ps earlier a cycle
    times, errors = run.phase_step(LINEAR, 7, 8, 0.86, 0.0, 0.3e-6, tmp_path, pump=False)
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    assert slope * 1e12 == pytest.approx(-10e-9 * (1 - 1 / (1 + 1e6 / 3.2e9)) * 1e12,
                                         rel=0.01)


@needs_icarus
def test_closed_loop_pulls_an_early_fb_back(tmp_path):
    times, errors = run.phase_step(LINEAR, 7, 8, 0.85, -0.5e-9, 1.0e-6, tmp_path)
    assert errors[0] == pytest.approx(-0.5e-9, abs=1e-15)
    assert errors[8] > -0.25e-9
    assert abs(errors[-5:]).max() < 20e-12


@needs_icarus
def test_more_pump_current_settles_faster(tmp_path):
    strong = copy.deepcopy(LINEAR)
    strong["pump"]["i_up"] *= 1.5
    strong["pump"]["i_dn"] *= 1.5
    _, nominal = run.phase_step(LINEAR, 7, 8, 0.85, -0.5e-9, 0.2e-6, tmp_path / "nominal")
    _, faster = run.phase_step(strong, 7, 8, 0.85, -0.5e-9, 0.2e-6, tmp_path / "strong")
    assert abs(faster[4]) < 0.9 * abs(nominal[4])


@needs_icarus
@pytest.mark.parametrize("offset", [5e-12, -5e-12])
def test_static_offset_is_held(tmp_path, offset):
    params = copy.deepcopy(LINEAR)
    params["pump"]["offset"] = offset
    _, errors = run.phase_step(params, 7, 8, 0.85, offset, 0.3e-6, tmp_path)
    assert errors == pytest.approx(np.full(errors.size, offset), abs=0.3e-12)


@needs_icarus
def test_step_beyond_range_fails(tmp_path):
    with pytest.raises(run.ModelError):
        run.phase_step(LINEAR, 7, 8, 0.85, 5e-9, 0.3e-6, tmp_path)


@needs_icarus
def test_pump_stops_at_the_rail(tmp_path):
    # band 0 runs 105 MHz fast even at 0 V, so the pump sinks into the rail
    times, errors = run.phase_step(LINEAR, 0, 8, 0.85, 0.0, 1.0e-6, tmp_path)
    assert times.size >= 98
    log = (tmp_path / "tb_phase.log").read_text()
    assert "ASSERT" not in log


def test_frequency_twin_on_straight_curves():
    assert run.frequency(LINEAR, 7, 8, 0.85) == pytest.approx(3.2e9)
    assert run.frequency(LINEAR, 8, 8, 0.95) == pytest.approx(3.2e9 - 30e6 + 10e6)
    # beyond the last point the end segment goes on
    assert run.frequency(LINEAR, 7, 8, 1.65) == pytest.approx(3.2e9 + 80e6)
    # two units above the band's trim add twice the unit slope about V_mid
    assert run.frequency(LINEAR, 7, 10, 1.25) == pytest.approx(3.24e9 + 2 * 3.3e6 * 0.4)
    assert run.frequency(LINEAR, 7, 10, 0.85) == pytest.approx(3.2e9)


@needs_icarus
def test_cold_start_finds_the_exact_band(tmp_path):
    result = run.lock_time(LINEAR, tmp_path)
    assert (result["band"], result["trim"], result["cal_fail"], result["lock"]) == (7, 8, 0, 1)
    assert 30 < result["lock_time_us"] < 50


@needs_icarus
def test_cold_start_out_of_range_does_not_lock(tmp_path):
    params = copy.deepcopy(LINEAR)
    for entry in params["vco"]["bands"]:
        entry["freq"] = [f * 1.2 for f in entry["freq"]]
    result = run.lock_time(params, tmp_path)
    assert (result["cal_fail"], result["lock"], result["lock_time_us"]) == (1, 0, None)


def test_frequency_twin_reads_a_file():
    assert run.frequency(CASES / "model_params_linear.json", 7, 8, 0.85) == pytest.approx(3.2e9)

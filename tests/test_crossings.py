# ----------------------------------------------------------------------------
#  test_crossings.py    crossing tables from make crossings' runs
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = CASES / "crossing_runs"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CORNERS = [{"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high"},
           {"name": "ff_hot", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low"}]


def rows():
    return crossings.read_rows([CASES / "crossing_rows.toml"])


# ----------------------------------------------------------------------------
#  Reading
# ----------------------------------------------------------------------------

def test_rows_keep_blocks_rows_of_every_corner():
    found = rows()
    assert [row["name"] for row in found] == ["tap_voltage", "tail_headroom", "vco_peak"]
    assert (found[0]["min"], found[0]["max"]) == (1.0, 1.1)
    assert (found[1]["min"], found[1]["max"]) == (0.25, None)
    assert (found[2]["min"], found[2]["max"]) == (None, 1.6)


def test_finished_run():
    run = crossings.read_run(RUNS, "ss_cold")
    assert run["failure"] is None
    assert run["figures"]["vtap_v"] == pytest.approx(0.911027)
    assert run["figures"]["tail_current_ma"] == pytest.approx(2.4075)
    assert run["wall_min"] == pytest.approx(25.0)
    assert run["cpu_min"] == pytest.approx(50.0)


def test_stopped_run_keeps_its_message():
    run = crossings.read_run(RUNS, "ff_hot")
    assert run["failure"] == "band 15 did not oscillate"
    assert run["figures"] == {"vtap_v": pytest.approx(1.10876), "tail_drain_v": pytest.approx(0.482889)}
    assert run["cpu_min"] == pytest.approx(20.0)


def test_run_without_error_or_parameters_is_stopped(tmp_path):
    spec_folder = tmp_path / "tt_rc_low" / "spec" / "blocks" / "tt_rc_low"
    spec_folder.mkdir(parents=True)
    (spec_folder / "command.log").write_text("vtap_v = 1.05\n")
    (tmp_path / "tt_rc_low.time").write_text("60.00 s wall, 60.00 s user, 0.00 s system\n")
    assert crossings.read_run(tmp_path, "tt_rc_low")["failure"] == "no model parameters were written"


def test_missing_run_fails():
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.read_run(RUNS, "tt_rc_high")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError, match="tail_drain_v"):
        crossings.parse_log((CASES / "crossing_log_garbled.txt").read_text())


def test_garbled_time_fails():
    with pytest.raises(crossings.CrossingError, match="time file"):
        crossings.parse_time((CASES / "crossing_time_garbled.txt").read_text())


# ----------------------------------------------------------------------------
#  Judging
# ----------------------------------------------------------------------------

def test_misses_on_either_side():
    tap, tail, peak = rows()
    assert crossings.misses(tap, 0.911)
    assert crossings.misses(tap, 1.109)
    assert not crossings.misses(tap, 1.05)
    assert crossings.misses(tail, 0.171)
    assert not crossings.misses(tail, 0.483)
    assert crossings.misses(peak, 1.75)
    assert not crossings.misses(peak, 1.42)


def test_find_misses_per_corner():
    runs = {name: crossings.read_run(RUNS, name) for name in ("ss_cold", "ff_hot")}
    found = [(name, row["name"], value) for name, row, value in crossings.find_misses(rows(), CORNERS, runs)]
    assert found == [("ss_cold", "tap_voltage", pytest.approx(0.911027)),
                     ("ss_cold", "tail_headroom", pytest.approx(0.171053)),
                     ("ff_hot", "tap_voltage", pytest.approx(1.10876)),
                     ("ff_hot", "vco_peak", None)]


def test_limit_text():
    tap, tail, peak = rows()
    assert crossings.limit_text(tap) == "1 to 1.1 V"
    assert crossings.limit_text(tail) == "at least 0.25 V"
    assert crossings.limit_text(peak) == "at most 1.6 V"


# ----------------------------------------------------------------------------
#  Writing
# ----------------------------------------------------------------------------

def test_render_marks_misses_and_gaps():
    runs = {name: crossings.read_run(RUNS, name) for name in ("ss_cold", "ff_hot")}
    text = crossings.render(CORNERS, rows(), runs)
    assert "written by doc/crossings.py" in text.splitlines()[2]
    assert "     - 0.911 miss\n     - 1.109 miss" in text
    assert "     - 1.42\n     - none" in text
    assert "stopped: band 15 did not oscillate" in text
    assert "   * - tail_current_ma\n     - 2.408\n     - none" in text


def test_corner_not_asked_for_is_listed_as_not_run():
    runs = {"ss_cold": crossings.read_run(RUNS, "ss_cold")}
    text = crossings.render(CORNERS, rows(), runs)
    assert "   * - ff_hot\n     - ff\n     - 1.71 V\n     - 125 C\n     - low\n     - not run" in text
    assert "     - 0.911 miss\n" in text and "1.109" not in text
    assert [name for name, _, _ in crossings.find_misses(rows(), CORNERS, runs)] == ["ss_cold", "ss_cold"]


def test_unknown_corner_fails(tmp_path, capsys):
    assert crossings.main([str(RUNS), str(tmp_path / "out.rst"), "--corners", "ss_cold,ss_warm"]) == 1
    assert "ss_warm" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


def test_render_lists_misses():
    runs = {name: crossings.read_run(RUNS, name) for name in ("ss_cold", "ff_hot")}
    text = crossings.render(CORNERS, rows(), runs)
    misses = text.split("2.4 Misses")[1]
    assert "   * - ss_cold\n     - tail_headroom\n     - 0.1711\n     - at least 0.25 V" in misses
    assert "   * - ff_hot\n     - vco_peak\n     - none\n     - at most 1.6 V" in misses


@pytest.mark.parametrize("text", ["", "Segmentation fault\n1.00 s wall, 1.00 s user, 0.00 s system\n"])
def test_time_with_foreign_lines_fails(text):
    with pytest.raises(crossings.CrossingError, match="time file"):
        crossings.parse_time(text)

# ----------------------------------------------------------------------------
#  test_case_params.py    logic bench parameter sets
# ----------------------------------------------------------------------------

import json
import pathlib

import pytest

import case_params
import run

LINEAR = pathlib.Path(__file__).resolve().parent / "cases" / "model_params_linear.json"


def test_marker_comes_first(tmp_path):
    target = tmp_path / "model_params_tt.json"
    case_params.main(LINEAR, "tt", target)
    written = json.loads(target.read_text())
    assert list(written)[0] == "generated"
    assert "tt" in written["generated"]
    assert written["filter"] == json.loads(LINEAR.read_text())["filter"]


def test_wrong_corner_fails(tmp_path):
    with pytest.raises(run.ModelError, match="ss_hot"):
        case_params.main(LINEAR, "ss_hot", tmp_path / "out.json")


def test_garbled_source_fails(tmp_path):
    source = tmp_path / "params.json"
    source.write_text(LINEAR.read_text().replace('"r1"', '"r_one"'))
    with pytest.raises(run.ModelError, match="filter.r1"):
        case_params.main(source, "tt", tmp_path / "out.json")
    assert not (tmp_path / "out.json").exists()

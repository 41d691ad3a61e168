# ----------------------------------------------------------------------------
#  test_logic_reset.py    count of outputs unknown after reset
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

import logic_reset

CASES = logic_reset.ROOT / "tests" / "cases"


def test_controller_leaves_nothing_unknown(tmp_path):
    assert logic_reset.unknown_outputs(tmp_path) == 0


def test_unknown_in_reset_and_after_release_both_count(tmp_path):
    assert logic_reset.unknown_outputs(tmp_path, [CASES / "ctrl_stub_unknown.sv"]) == 3


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_reset.ResetError):
        logic_reset.unknown_outputs(tmp_path, [CASES / "no_such_file.sv"])


def test_garbled_source_fails(tmp_path):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("module snib_ctrl (input logic clk_ref;\n")
    with pytest.raises(logic_reset.ResetError):
        logic_reset.unknown_outputs(tmp_path, [garbled])


def test_bench_refuses_to_run_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(logic_reset.ROOT / "benches" / "logic_reset.py")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout

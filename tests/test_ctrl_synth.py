# ----------------------------------------------------------------------------
#  test_ctrl_synth.py    synthesis script refuses latches
# ----------------------------------------------------------------------------

import re

from icarus import ROOT, synthesise


def test_controller_maps_to_library_cells(tmp_path):
    result = synthesise(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    stat = (tmp_path / "snib_ctrl.stat").read_text()
    cells = int(re.search(r"^\s+(\d+)\s+\S+\s+cells$", stat, re.MULTILINE).group(1))
    assert 500 < cells < 5000
    netlist = (tmp_path / "snib_ctrl.v").read_text()
    assert "sky130_fd_sc_hd__lpflow" not in netlist


def test_latch_fails(tmp_path):
    result = synthesise(tmp_path, SOURCES=str(ROOT / "tests" / "cases" / "latch.sv"), TOP="latch")
    assert result.returncode != 0
    assert "selection is not empty" in result.stdout + result.stderr

# ----------------------------------------------------------------------------
#  test_ctrl_gates.py    synthesised controller against its RTL
# ----------------------------------------------------------------------------

import pytest

import icarus

BENCH = icarus.ROOT / "tests" / "rtl" / "ctrl_tb.sv"
KEYS = ("lock", "lock_time_us", "band", "trim", "lock_rises", "en", "cp_en", "cal_mid", "unknown")


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("gates")
    result = icarus.synthesise(workdir)
    assert result.returncode == 0, result.stdout + result.stderr
    return (icarus.compile_bench(BENCH, workdir),
            icarus.compile_gates(workdir / "snib_ctrl.v", BENCH, workdir))


@pytest.mark.parametrize("plusargs", [
    (),
    ("stall=1", "run_us=40"),
    ("bow=187.5e6", "f_top=3.4564e9", "run_us=55"),
    ("stop_ref_us=40", "start_ref_us=45", "run_us=90"),
])
def test_netlist_calibrates_as_rtl(images, plusargs):
    rtl, gates = images
    expected = icarus.run(rtl, *plusargs)
    found = icarus.run(gates, *plusargs)
    for key in KEYS:
        assert key in found, "netlist run printed no %s" % key
        assert found[key] == expected[key], key

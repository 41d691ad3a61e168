# ----------------------------------------------------------------------------
#  test_core.py    coverage margin and runs of the core bench
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import shutil

import numpy as np
import pytest

import core
import measure
import sim
import vco

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PRINTED = "vco_vbh = 1.1\nvco_vbl = 0.45\nvco_oxide = 1.2\n"


# ----------------------------------------------------------------------------
#  Margin
# ----------------------------------------------------------------------------

def test_coverage_known_answer():
    figures = core.coverage(3.300e9, 3.050e9)
    assert figures["f_band0_vhi_mhz"] == pytest.approx(3300.0)
    assert figures["f_band15_vlo_mhz"] == pytest.approx(3050.0)
    assert figures["coverage_margin_mhz"] == pytest.approx(30.0)


def test_coverage_takes_the_smaller_margin_in_both_orders():
    assert core.coverage(3.300e9, 3.050e9)["coverage_margin_mhz"] == pytest.approx(30.0)
    assert core.coverage(3.350e9, 3.100e9)["coverage_margin_mhz"] == pytest.approx(30.0)


def test_coverage_sign_of_each_end():
    assert core.coverage(3.250e9, 3.000e9)["coverage_margin_mhz"] == pytest.approx(-20.0)
    assert core.coverage(3.400e9, 3.200e9)["coverage_margin_mhz"] == pytest.approx(-70.0)


def test_coverage_bad_input():
    for top, bottom in ((math.nan, 3.0e9), (3.3e9, math.inf), (0.0, 3.0e9), (3.3e9, -3.0e9)):
        with pytest.raises(measure.MeasureError):
            core.coverage(top, bottom)


# ----------------------------------------------------------------------------
#  Cells around the core
# ----------------------------------------------------------------------------

def test_surroundings_adds_every_missing_schematic():
    paths = core.surroundings(ROOT / "spice" / "vco_core.spice", ROOT)
    assert [path.stem for path in paths] == list(core.SURROUNDINGS)
    assert all(path.is_file() for path in paths)


def test_surroundings_keeps_a_cell_the_netlist_defines():
    paths = core.surroundings(CASES / "core_netlist_with_coil.spice", ROOT)
    assert "coil" not in [path.stem for path in paths]
    assert len(paths) == len(core.SURROUNDINGS) - 1


def test_surroundings_refuses_a_netlist_without_the_core(tmp_path):
    with pytest.raises(sim.SimError):
        core.surroundings(CASES / "core_netlist_no_core.spice", ROOT)
    with pytest.raises(sim.SimError):
        core.surroundings(CASES / "core_netlist_with_coil.spice", tmp_path)
    with pytest.raises(OSError):
        core.surroundings(tmp_path / "absent.spice", ROOT)


# ----------------------------------------------------------------------------
#  Runs on a stand-in simulator
# ----------------------------------------------------------------------------

def tank_table(frequency, drift=0.0, stop=None, step=2e-12):
    """wrdata table of a settled tank tone, time repeated before every vector."""
    start, end = vco.window()
    stop = stop or end
    time = np.arange(0.0, stop + step / 2, step)
    rate = frequency * drift / (end - start)
    phase = 2 * math.pi * (frequency * time + 0.5 * rate * np.clip(time - start, 0, None) ** 2)
    p = 1.05 + 0.4 * np.sin(phase)
    n = 1.05 - 0.4 * np.sin(phase)
    tap = np.full_like(time, 4e-3)
    return np.column_stack([time, p, time, n, time, tap, time, np.zeros_like(time)])


class Simulator:
    """Stands in for ngspice: records each deck and leaves the given table."""

    def __init__(self, tables, printed=PRINTED):
        self.tables = tables
        self.printed = printed
        self.decks = {}

    def __call__(self, deck, name, workdir):
        band = int(re.search(r"^\* vco band (\d+) trim (\d+)", deck).group(1))
        self.decks[band] = deck
        printed = self.printed(band) if callable(self.printed) else self.printed
        workdir = pathlib.Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        table = self.tables[band]
        if isinstance(table, pathlib.Path):
            shutil.copy(table, workdir / "level0.txt")
        elif table is not None:
            np.savetxt(workdir / "level0.txt", table, fmt="%.9e")
        return printed


@pytest.fixture(autouse=True)
def balanced(monkeypatch):
    """The amplitude loop's preset, which runs decks of its own."""
    monkeypatch.setattr(core.amplitude, "preset",
                        lambda ctx, band, code, vctrl: {"vint": 0.9512, "swing": 0.4})


def context(tmp_path, vdd=1.8):
    return core.CoreContext(header="header.spice", netlist="cells.spice", workdir=tmp_path,
                            corner="tt", vdd=vdd, temp=27.0, root=ROOT)


def test_run_known_answer(tmp_path, monkeypatch):
    simulator = Simulator({0: tank_table(3.31e9), 15: tank_table(3.05e9)})
    monkeypatch.setattr(sim, "run", simulator)
    figures = core.run(context(tmp_path))
    assert figures["f_band0_vhi_mhz"] == pytest.approx(3310.0, abs=0.5)
    assert figures["f_band15_vlo_mhz"] == pytest.approx(3050.0, abs=0.5)
    assert figures["coverage_margin_mhz"] == pytest.approx(40.0, abs=0.5)


def test_run_prints_the_bias_lines_of_band_15_at_v_lo(tmp_path, monkeypatch):
    printed = {0: "vco_vbh = 1.5\nvco_vbl = 0.9\nvco_oxide = 1.4\n",
               15: "vco_vbh = 1.55\nvco_vbl = 0.89\nvco_oxide = 1.54\n"}
    simulator = Simulator({0: tank_table(3.31e9), 15: tank_table(3.05e9)})
    simulator.printed = lambda band: printed[band]
    monkeypatch.setattr(sim, "run", simulator)
    figures = core.run(context(tmp_path))
    assert figures["core_vbh_v"] == pytest.approx(1.55)
    assert figures["core_vbl_v"] == pytest.approx(0.89)
    assert figures["core_oxide_v"] == pytest.approx(1.54)


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_run_drives_band_level_and_trim(tmp_path, monkeypatch, vdd):
    simulator = Simulator({0: tank_table(3.31e9), 15: tank_table(3.05e9)})
    monkeypatch.setattr(sim, "run", simulator)
    core.run(context(tmp_path, vdd=vdd))
    assert sorted(simulator.decks) == [0, 15]
    for band, level in ((0, 1.1875), (15, 0.4275)):
        deck = simulator.decks[band]
        assert ".param vc=%.5f " % level in deck
        for bit in range(4):
            assert "vb%d b%d 0 %g\n" % (bit, bit, vdd * ((band >> bit) & 1)) in deck
            assert "vt%d t%d 0 %g\n" % (bit, bit, vdd * (bit == 3)) in deck


@pytest.mark.parametrize("vdd", [1.71, 1.89])
def test_run_holds_the_core_on_the_quiet_rail(tmp_path, monkeypatch, vdd):
    simulator = Simulator({0: tank_table(3.31e9), 15: tank_table(3.05e9)})
    monkeypatch.setattr(sim, "run", simulator)
    core.run(context(tmp_path, vdd=vdd))
    for deck in simulator.decks.values():
        assert "xqref vdd 0 en ib_ref vq ibase qref" in deck
        assert "v(xamp.vint)=0.95120" in deck
        assert re.search(r"^vpark\s+vpark\s+0\s+0\.80750\s*$", deck, re.MULTILINE)
        assert re.search(r"^vdd\s+vdd\s+0\s+%g\s*$" % vdd, deck, re.MULTILINE)
        cores = re.findall(r"^xcore\s.*$", deck, re.MULTILINE)
        assert cores == ["xcore  p n tail vctrl vpark b0 b1 b2 b3 t0 t1 t2 t3 vq 0 vco_core"]


def test_run_fails_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", Simulator({0: tank_table(3.31e9), 15: None}))
    with pytest.raises(OSError):
        core.run(context(tmp_path))


def test_run_fails_on_a_garbled_table(tmp_path, monkeypatch):
    for case in ("core_level_garbled.txt", "core_level_four_columns.txt"):
        simulator = Simulator({0: CASES / case, 15: tank_table(3.05e9)})
        monkeypatch.setattr(sim, "run", simulator)
        with pytest.raises(sim.SimError):
            core.run(context(tmp_path / case))


def test_run_fails_on_missing_printed_values(tmp_path, monkeypatch):
    simulator = Simulator({0: tank_table(3.31e9), 15: tank_table(3.05e9)}, printed="")
    monkeypatch.setattr(sim, "run", simulator)
    with pytest.raises(sim.SimError):
        core.run(context(tmp_path))


def test_run_fails_on_an_unsettled_or_short_tone(tmp_path, monkeypatch):
    for index, table in enumerate((tank_table(3.05e9, drift=2e-3),
                                   tank_table(3.05e9, stop=1e-9))):
        simulator = Simulator({0: tank_table(3.31e9), 15: table})
        monkeypatch.setattr(sim, "run", simulator)
        with pytest.raises(measure.MeasureError):
            core.run(context(tmp_path / str(index)))

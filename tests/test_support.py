# ----------------------------------------------------------------------------
#  test_support.py    bias, centre tap and tail figures
# ----------------------------------------------------------------------------

import pathlib
import re

import numpy as np
import pytest

import measure
import sim
import support

CASES = pathlib.Path(__file__).resolve().parent / "cases"

FIGURES = ["ib_ref_ua", "ib_cml_ua", "ib_buf_ua", "ib_reg_ua", "ib_cp_ua",
           "bias_startup_ua", "bias_supply_ma", "vtap_v", "tap_amp_headroom_v",
           "tail_drain_v", "tail_current_ma", "tap_supply_ma"]


def oscillating(stop=support.T_STOP, frequency=3e9, step=2e-12):
    time = np.arange(0.0, stop + step / 2, step)
    phase = 2 * np.pi * frequency * time
    return {
        "time": time,
        "vtap": 1.08 + 0.01 * np.sin(2 * phase),
        "gate": 1.2 + 0.001 * np.sin(2 * phase),
        "tail": 0.4 + 0.05 * np.sin(2 * phase),
        "tail_current": np.full_like(time, 4e-3),
        "tap_supply": np.full_like(time, -4.16e-3),
        "p": 1.08 + 0.4 * np.sin(phase),
        "n": 1.08 - 0.4 * np.sin(phase),
    }


def table(wave):
    """The wave as wrdata writes it, time before every vector."""
    return np.column_stack([column for name in support.COLUMNS
                            for column in (wave["time"], wave[name])]).tolist()


def context(tmp_path, vdd=1.8):
    return sim.Context(header="header.spice", netlist="netlist.spice", workdir=tmp_path,
                       corner="tt", vdd=vdd, temp=27.0, root=tmp_path)


# columns

def test_columns_split_a_wrdata_table():
    wave = support.columns([[0.0, 1.0, 0.0, 2.0], [1.0, 3.0, 1.0, 4.0]], ("a", "b"))
    assert wave["time"].tolist() == [0.0, 1.0]
    assert wave["a"].tolist() == [1.0, 3.0]
    assert wave["b"].tolist() == [2.0, 4.0]


def test_columns_raise_for_a_short_table():
    rows = sim.read_table(CASES / "support_short_table.txt")
    with pytest.raises(measure.MeasureError):
        support.columns(rows, support.COLUMNS)


def test_columns_raise_for_a_skewed_time_column():
    rows = sim.read_table(CASES / "support_skewed_time.txt")
    with pytest.raises(measure.MeasureError):
        support.columns(rows, support.COLUMNS)


# mean

def test_mean_weights_uneven_steps_by_time():
    assert support.mean([0.0, 1.0, 3.0], [0.0, 1.0, 1.0], 0.0, 3.0) == pytest.approx(2.5 / 3)


def test_mean_keeps_to_its_window():
    time = np.linspace(0.0, 4.0, 401)
    values = np.where(time < 2.0, 0.0, 1.0)
    assert support.mean(time, values, 2.0, 4.0) == pytest.approx(1.0)
    assert support.mean(time, values, 0.0, 1.9) == pytest.approx(0.0)


@pytest.mark.parametrize("values", [[1.0, np.nan, 1.0], [1.0, 1.0]])
def test_mean_raises_for_bad_input(values):
    with pytest.raises(measure.MeasureError):
        support.mean([0.0, 1.0, 2.0], values, 0.0, 2.0)


def test_mean_raises_for_an_empty_window():
    with pytest.raises(measure.MeasureError):
        support.mean([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 5.0, 6.0)


# headroom

@pytest.mark.parametrize("spike_at", [10, 90])
def test_headroom_takes_the_highest_gate_in_either_order(spike_at):
    time = np.linspace(0.0, 1.0, 101)
    gate = np.full_like(time, 1.2)
    gate[spike_at] = 1.3
    assert support.headroom(time, gate, 1.71, 0.25, 0.0, 1.0) == pytest.approx(0.16)


def test_headroom_ignores_a_spike_outside_the_window():
    time = np.linspace(0.0, 1.0, 101)
    gate = np.full_like(time, 1.2)
    gate[5] = 1.6
    assert support.headroom(time, gate, 1.8, 0.25, 0.5, 1.0) == pytest.approx(0.35)


def test_headroom_goes_negative_when_the_gate_is_too_high():
    time = np.linspace(0.0, 1.0, 11)
    gate = np.full_like(time, 1.5)
    assert support.headroom(time, gate, 1.71, 0.25, 0.0, 1.0) == pytest.approx(-0.04)


def test_headroom_raises_for_a_non_finite_supply():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(measure.MeasureError):
        support.headroom(time, np.full_like(time, 1.2), float("nan"), 0.25, 0.0, 1.0)


# oscillator figures

def test_oscillator_figures_of_a_known_wave():
    figures = support.oscillator_figures(oscillating(), 1.8, support.T_STOP)
    assert figures["vtap_v"] == pytest.approx(1.08, abs=1e-4)
    assert figures["tap_amp_headroom_v"] == pytest.approx(1.8 - 1.201 - 0.25, abs=1e-5)
    assert figures["tail_drain_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["tail_current_ma"] == pytest.approx(4.0, rel=1e-6)
    assert figures["tap_supply_ma"] == pytest.approx(4.16, rel=1e-6)


def test_oscillator_figures_use_only_the_last_window():
    wave = oscillating()
    early = wave["time"] < support.T_STOP - support.T_MEASURE - 1e-9
    wave["vtap"] = np.where(early, 0.9, wave["vtap"])
    wave["gate"] = np.where(early, 1.6, wave["gate"])
    figures = support.oscillator_figures(wave, 1.8, support.T_STOP)
    assert figures["vtap_v"] == pytest.approx(1.08, abs=1e-4)
    assert figures["tap_amp_headroom_v"] == pytest.approx(0.349, abs=1e-5)


def test_oscillator_figures_raise_without_oscillation():
    wave = oscillating()
    wave["p"] = np.full_like(wave["time"], 1.08)
    wave["n"] = np.full_like(wave["time"], 1.08)
    with pytest.raises(measure.MeasureError):
        support.oscillator_figures(wave, 1.8, support.T_STOP)


def test_oscillator_figures_raise_for_a_missing_column():
    wave = oscillating()
    del wave["tail"]
    with pytest.raises(measure.MeasureError):
        support.oscillator_figures(wave, 1.8, support.T_STOP)


# decks

def test_lines_deck_holds_one_unit_per_line_at_the_set_drain_voltage(tmp_path):
    deck = support.lines_deck(context(tmp_path))
    for line in support.LINES:
        assert "vm_%s d_%s 0 0.6\n" % (line, line) in deck
        assert re.search(r"xm_%s d_%s %s 0 0 sky130_fd_pr__nfet_01v8 w=%s " % (
            line, line, line, "4 l=0.5" if line in ("ib_cml", "ib_buf") else "2 l=1"), deck)


def test_startup_deck_reads_two_microseconds_after_the_ramp(tmp_path):
    deck = support.startup_deck(context(tmp_path, vdd=1.71))
    assert "pwl(0 0 1e-05 1.71)" in deck
    assert "find i(vm_ib_reg) at=1.2e-05" in deck


def test_oscillator_deck_sets_band_15_trim_8_clamped_at_v_mid(tmp_path):
    deck = support.oscillator_deck(context(tmp_path, vdd=1.89), 0.71)
    assert "v(xamp.vint)=0.71000" in deck
    for bit in range(4):
        assert "vb%d b%d 0 1.89\n" % (bit, bit) in deck
    assert "vt3 t3 0 1.89\n" in deck
    for bit in range(3):
        assert "vt%d t%d 0 0\n" % (bit, bit) in deck
    assert "vcal  cal_mid 0 1.89\n" in deck
    assert "xlf    pump vctrl 0 cal_mid 0 vlo vpark vhi vicp ib_reg vq vdd 0 lf" in deck
    assert "vctrl vctrl" not in deck


# whole run, simulator replaced

LINES_TEXT = ("ib_ref_ua = 5.0\nib_cml_ua = 25.1\nib_buf_ua = 24.9\nib_reg_ua = 5.0\n"
              "ib_cp_ua = 5.1\nbias_supply_ma = 0.4\n")
STARTUP_TEXT = "bias_startup        =  -4.9e-06\n"


def fake_simulator(monkeypatch, texts, rows):
    monkeypatch.setattr(support.amplitude, "preset", lambda ctx, band, code, vctrl: {"vint": 0.7, "swing": 0.4})
    monkeypatch.setattr(support.sim, "run", lambda deck, name, workdir: texts[name])
    monkeypatch.setattr(support.sim, "read_table", lambda path: rows)


def test_run_reports_every_figure_in_order(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, {"bias_lines": LINES_TEXT, "bias_startup": STARTUP_TEXT,
                                 "oscillator": ""}, table(oscillating()))
    figures = support.run(context(tmp_path))
    assert list(figures) == FIGURES
    assert figures["ib_cml_ua"] == pytest.approx(25.1)
    assert figures["ib_cp_ua"] == pytest.approx(5.1)
    assert figures["bias_startup_ua"] == pytest.approx(4.9)
    assert figures["bias_supply_ma"] == pytest.approx(0.4)
    assert figures["tap_supply_ma"] == pytest.approx(4.16, rel=1e-6)


@pytest.mark.parametrize("name, text", [
    ("bias_lines", LINES_TEXT.replace("ib_cp_ua = 5.1\n", "")),
    ("bias_lines", LINES_TEXT.replace("bias_supply_ma = 0.4\n", "bias_supply_ma = n/a\n")),
    ("bias_startup", "bias_startup = failed\n"),
])
def test_run_raises_for_a_missing_value(monkeypatch, tmp_path, name, text):
    texts = {"bias_lines": LINES_TEXT, "bias_startup": STARTUP_TEXT, "oscillator": ""}
    texts[name] = text
    fake_simulator(monkeypatch, texts, table(oscillating()))
    with pytest.raises(sim.SimError):
        support.run(context(tmp_path))


def test_run_raises_for_a_garbled_table(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, {"bias_lines": LINES_TEXT, "bias_startup": STARTUP_TEXT,
                                 "oscillator": ""},
                   sim.read_table(CASES / "support_short_table.txt"))
    with pytest.raises(measure.MeasureError):
        support.run(context(tmp_path))

# ----------------------------------------------------------------------------
#  test_startup.py    start-up figures of the VCO from rest
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

import measure
import sim
import startup

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def wave(name):
    return startup.columns(sim.read_table(CASES / name))


def test_growing_sine_known_answer():
    figures, unsettled = startup.startup_figures(wave("startup_growing_sine.txt"))
    assert unsettled == []

    # 90% of 1600 mVppd at 100 ns, tap into 1.0 V at 10 + 60 * 26 / 31 ns, tail at 50 ns
    assert figures["swing_diff_mv"] == pytest.approx(1600, rel=0.02)
    assert figures["swing_settled_us"] == pytest.approx(0.090, abs=0.003)
    assert figures["tap_settled_us"] == pytest.approx(0.0503, abs=0.003)
    assert figures["tail_settled_us"] == pytest.approx(0.0392, abs=0.003)
    assert figures["vtap_v"] == pytest.approx(1.05, abs=1e-3)
    assert figures["tail_current_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["startup_settled_us"] == figures["swing_settled_us"]


def test_latest_of_three_is_kept():
    data = wave("startup_growing_sine.txt")
    late = dict(data)
    late["tail_current"] = np.interp(data["time"], [0, 10e-9, 120e-9, 1], [0, 0, 4e-3, 4e-3])
    figures, _ = startup.startup_figures(late)
    assert figures["tail_settled_us"] == pytest.approx(0.108, abs=0.003)
    assert figures["startup_settled_us"] == figures["tail_settled_us"]
    assert figures["startup_settled_us"] > figures["swing_settled_us"]


def test_falling_tap_enters_from_above():
    data = wave("startup_growing_sine.txt")
    high = dict(data)
    high["vtap"] = np.interp(data["time"], [0, 10e-9, 70e-9, 1], [1.3, 1.3, 1.05, 1.05])
    assert startup.startup_figures(high)[0]["tap_settled_us"] == pytest.approx(0.048, abs=0.003)


def test_growing_to_the_end_has_no_figure():
    figures, unsettled = startup.startup_figures(wave("startup_growing_to_end.txt"))
    assert "swing_settled_us" not in figures and "startup_settled_us" not in figures
    assert len(unsettled) == 1 and unsettled[0].startswith("swing") and "last" in unsettled[0]


def test_tap_outside_at_the_end_has_no_figure():
    data = wave("startup_growing_sine.txt")
    data["vtap"] = np.full_like(data["time"], 0.98)
    figures, unsettled = startup.startup_figures(data)
    assert figures["vtap_v"] == pytest.approx(0.98)
    assert "tap_settled_us" not in figures and "startup_settled_us" not in figures
    assert len(unsettled) == 1 and "outside" in unsettled[0]


def test_reversed_tail_current_fails():
    data = wave("startup_growing_sine.txt")
    data["tail_current"] = -data["tail_current"]
    figures, unsettled = startup.startup_figures(data)
    assert "startup_settled_us" not in figures
    assert len(unsettled) == 1 and "tail current" in unsettled[0]


def test_no_oscillation_fails():
    data = wave("startup_growing_sine.txt")
    data["p"] = np.full_like(data["time"], 1.0)
    data["n"] = np.full_like(data["time"], 1.0)
    figures, unsettled = startup.startup_figures(data)
    assert "startup_settled_us" not in figures and "swing_settled_us" not in figures
    assert any("crossings" in reason for reason in unsettled)


def test_ringing_under_the_floor_is_no_oscillation():
    data = wave("startup_growing_sine.txt")
    for name in ("p", "n"):
        data[name] = 1.0 + 1e-4 * (data[name] - 1.0)
    figures, unsettled = startup.startup_figures(data)
    assert figures["swing_diff_mv"] == pytest.approx(0.16, rel=0.02)
    assert "startup_settled_us" not in figures and "swing_settled_us" not in figures
    assert any("under" in reason for reason in unsettled)


def test_garbled_table_fails():
    with pytest.raises(sim.SimError, match="unparsed"):
        sim.read_table(CASES / "startup_garbled.txt")


def test_missing_column_fails():
    rows = sim.read_table(CASES / "startup_growing_sine.txt")
    with pytest.raises(measure.MeasureError, match="columns"):
        startup.columns([row[:6] for row in rows])


def test_deck_holds_no_kick_and_enables_late():
    class Corner:
        vdd = 1.8

        def includes(self):
            return ".include header.spice\n"

    text = startup.deck(Corner(), 15, 2e-6)
    lines = [line.split()[0] for line in text.splitlines() if line.strip()]
    assert not any(line.startswith(("ikick", ".ic")) for line in lines)
    assert "pwl(0 0 1e-08 0 1.01e-08 1.8)" in text
    assert "vb0 b0 0 1.8" in text and "vt3 t3 0 1.8" in text and "vt0 t0 0 0" in text
    assert "tran 5e-12 2e-06 0 5e-12" in text
    assert "vb0 b0 0 0\n" in startup.deck(Corner(), 0, 2e-6)


def test_trial_stop_must_be_a_time(monkeypatch):
    monkeypatch.setenv("SNIB_STARTUP_STOP", "soon")
    with pytest.raises(sim.SimError):
        startup.stop_time()
    monkeypatch.setenv("SNIB_STARTUP_STOP", "200e-9")
    assert startup.stop_time() == pytest.approx(200e-9)
    monkeypatch.delenv("SNIB_STARTUP_STOP")
    assert startup.stop_time() == startup.T_STOP

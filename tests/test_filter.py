# ----------------------------------------------------------------------------
#  test_filter.py    loop filter bench against the design's VCO gain
# ----------------------------------------------------------------------------

import math

import pytest

import filter as bench
import measure
import pump
import sim


def admittance(freq, r1, c1, c2, r3):
    w = 2 * math.pi * freq
    return 1 / r3 + 1j * w * c2 + 1 / (r1 + 1 / (1j * w * c1))


def network(r1=11e3, c1=60e-12, c2=0.6e-12, r3=2e3, c3=0.2e-12):
    low = admittance(pump.F_LOW, r1, c1, c2, r3)
    high = admittance(pump.F_HIGH, r1, c1, c2, r3)
    return {"r3": r3, "y_low_re": low.real, "y_low_im": low.imag,
            "y_high_re": high.real, "y_high_im": high.imag,
            "y_c3_im": 2 * math.pi * pump.F_C3 * c3}


def test_elements_known_network():
    r1, c1, c2, r3, c3 = bench.elements(network())
    assert r1 == pytest.approx(11e3, rel=1e-3)
    assert c1 == pytest.approx(60e-12, rel=1e-3)
    assert c2 == pytest.approx(0.6e-12, rel=1e-2)
    assert r3 == pytest.approx(2e3) and c3 == pytest.approx(0.2e-12)


def test_elements_garbled():
    found = network()
    del found["y_c3_im"]
    with pytest.raises(sim.SimError):
        bench.elements(found)
    found = network()
    found["y_c3_im"] = -1e-6
    with pytest.raises(measure.MeasureError):
        bench.elements(found)


def test_pump_current_mean_of_up_and_down():
    found = {}
    for label, _ in pump.WINDOW:
        found["up_%s" % label] = 400e-6
        found["net_%s" % label] = 10e-6
    assert bench.pump_current(found) == pytest.approx(395e-6)
    found["net_mid"] = 500e-6
    with pytest.raises(measure.MeasureError):
        bench.pump_current(found)


def test_bandwidth_known_answer():
    # C2, C3 and the delay out of the way: f = Icp R1 KVCO / (2 pi N)
    values = (11e3, 60e-12, 1e-17, 1.0, 1e-17)
    found = bench.figures(400e-6, values, kvco=100e6, load=0.0, delay=0.0)
    expected = 400e-6 * 11e3 * 100e6 / (2 * math.pi * 32)
    assert found["filter_bw_mhz"] * 1e6 == pytest.approx(expected, rel=0.02)
    assert found["filter_phase_margin_deg"] > 80


def test_larger_c2_lowers_the_margin():
    good = bench.figures(395e-6, (11e3, 60e-12, 0.6e-12, 2e3, 0.2e-12))
    bad = bench.figures(395e-6, (11e3, 60e-12, 6e-12, 2e3, 0.2e-12))
    assert good["filter_phase_margin_deg"] > 55 > bad["filter_phase_margin_deg"]
    assert bad["filter_c2_pf"] == pytest.approx(6.0)


def run_with(monkeypatch, tmp_path, currents):
    texts = {"filter_currents": currents, "filter_network": network()}
    monkeypatch.setattr(sim, "run", lambda deck, name, workdir: name)
    monkeypatch.setattr(sim, "values", lambda name: dict(texts[name]))
    monkeypatch.setattr(pump, "current_deck", lambda ctx: "currents")
    monkeypatch.setattr(pump, "filter_deck", lambda ctx: "network")
    ctx = type("Ctx", (), {"workdir": tmp_path})()
    return bench.run(ctx)


def pump_found(up, net_by_level):
    found = {}
    for label, _ in pump.WINDOW:
        found["up_%s" % label] = up
        found["net_%s" % label] = net_by_level.get(label, 0.0)
    return found


def test_run_prints_the_match_and_the_loop(monkeypatch, tmp_path):
    # down is up less net: 400 and 390 uA at the middle, 400 and 380 at the low end
    figures = run_with(monkeypatch, tmp_path, pump_found(400e-6, {"mid": 10e-6, "lo": 20e-6}))
    assert figures["filter_icp_mismatch_pct"] == pytest.approx(100 * 20 / 390)
    assert figures["filter_icp_ua"] == pytest.approx(395)
    assert "filter_phase_margin_deg" in figures


def test_run_without_a_sinking_pump_prints_the_match_alone(monkeypatch, tmp_path):
    # a down current of -2 uA, as the swapped replica amplifier gives
    figures = run_with(monkeypatch, tmp_path, pump_found(400e-6, {"mid": 402e-6}))
    assert figures["filter_icp_mismatch_pct"] == pytest.approx(100 * 402 / 199)
    assert set(figures) == {"filter_icp_mismatch_pct"}


def test_run_fails_on_garbled_currents(monkeypatch, tmp_path):
    found = pump_found(400e-6, {})
    del found["net_hi"]
    with pytest.raises(sim.SimError):
        run_with(monkeypatch, tmp_path, found)

# ----------------------------------------------------------------------------
#  test_amplitude.py    amplitude loop measurements and decks
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import amplitude  # noqa: E402
import measure    # noqa: E402
import sim        # noqa: E402
import vco        # noqa: E402


def context(tmp_path):
    return sim.Context(header="header.spice", netlist="netlist.spice", workdir=tmp_path,
                       corner="tt", vdd=1.8, temp=27, root=ROOT)


# ----------------------------------------------------------------------------
#  Swing
# ----------------------------------------------------------------------------

def test_amplitude_is_half_the_smaller_side():
    time = np.linspace(0, 2e-9, 2001)
    p = 1.06 + 0.40 * np.sin(2 * np.pi * 3.2e9 * time)
    n = 1.06 - 0.30 * np.sin(2 * np.pi * 3.2e9 * time)
    assert amplitude.amplitude(p, n) == pytest.approx(0.30, abs=1e-3)
    assert amplitude.amplitude(n, p) == pytest.approx(0.30, abs=1e-3)


@pytest.mark.parametrize("p, n", [
    ([1.0, 1.2, 1.1], [1.0, 1.2]),
    ([1.0, np.nan, 1.1], [1.0, 1.2, 1.1]),
    ([1.0], [1.0]),
    ([], []),
])
def test_amplitude_rejects_bad_waveforms(p, n):
    with pytest.raises(measure.MeasureError):
        amplitude.amplitude(p, n)


# ----------------------------------------------------------------------------
#  Balance of the amplifier's input
# ----------------------------------------------------------------------------

def test_balance_finds_the_zero_and_its_swing():
    # input falls 0.5 V per volt of vint and crosses zero at 1.02 V
    levels = [0.95, 1.30, 1.04]
    inputs = [0.5 * (1.02 - level) for level in levels]
    swings = [0.40 + 0.8 * (level - 1.02) for level in levels]
    vint, swing = amplitude.balance(levels, inputs, swings)
    assert vint == pytest.approx(1.02, abs=1e-9)
    assert swing == pytest.approx(0.40, abs=1e-9)


def test_balance_takes_the_narrowest_bracket():
    # a curved input: the wide bracket alone would put the zero at 0.825 V
    levels = np.array([0.70, 0.95, 0.80])
    inputs = np.array([0.10, -0.15, 0.0])
    inputs[2] = -0.001
    vint, _ = amplitude.balance(levels, inputs, [0.3, 0.5, 0.4])
    assert 0.70 < vint < 0.80
    assert vint == pytest.approx(0.70 + 0.10 / 0.101 * 0.10, abs=1e-9)


def test_balance_does_not_depend_on_order():
    levels = [0.70, 0.95, 0.80]
    inputs = [0.12, -0.20, 0.02]
    swings = [0.30, 0.55, 0.38]
    forward = amplitude.balance(levels, inputs, swings)
    backward = amplitude.balance(levels[::-1], inputs[::-1], swings[::-1])
    assert forward == pytest.approx(backward)


def test_balance_sign_matters():
    # the same magnitudes with the sign swapped move the zero to the other pair
    levels = [0.7, 0.9, 1.1]
    first, _ = amplitude.balance(levels, [0.1, -0.1, -0.3], [0.3, 0.4, 0.5])
    second, _ = amplitude.balance(levels, [0.3, 0.1, -0.1], [0.3, 0.4, 0.5])
    assert first == pytest.approx(0.8)
    assert second == pytest.approx(1.0)


@pytest.mark.parametrize("levels, inputs, swings", [
    ([0.7, 0.9, 1.1], [0.1, 0.2, 0.3], [0.3, 0.4, 0.5]),
    ([0.7, 0.9, 1.1], [-0.1, -0.2, -0.3], [0.3, 0.4, 0.5]),
    ([0.7, 0.7, 1.1], [0.1, -0.2, -0.3], [0.3, 0.4, 0.5]),
    ([0.7, 0.9], [0.1, -0.2, -0.3], [0.3, 0.4, 0.5]),
    ([0.7, 0.9, 1.1], [0.1, np.nan, -0.3], [0.3, 0.4, 0.5]),
    ([0.7], [0.1], [0.3]),
])
def test_balance_rejects_unbracketed_or_garbled_input(levels, inputs, swings):
    with pytest.raises(measure.MeasureError):
        amplitude.balance(levels, inputs, swings)


def test_next_level_goes_toward_the_balance():
    assert amplitude.next_level(0.95, 0.05) == amplitude.VINT_HIGH
    assert amplitude.next_level(0.95, -0.05) == amplitude.VINT_LOW
    assert amplitude.next_level(0.95, 0.1, 1.30, -0.25) == pytest.approx(1.05)
    assert amplitude.next_level(1.30, -0.25, 0.95, 0.1) == pytest.approx(1.05)


def test_next_level_keeps_clear_of_the_first():
    assert amplitude.next_level(0.95, 0.001, 1.30, -0.25) == pytest.approx(0.97)
    assert amplitude.next_level(0.95, -0.001, 0.70, 0.25) == pytest.approx(0.93)


def test_next_level_refuses_a_railed_loop():
    with pytest.raises(measure.MeasureError):
        amplitude.next_level(0.95, 0.1, 1.30, 0.02)


# ----------------------------------------------------------------------------
#  Position and fit
# ----------------------------------------------------------------------------

def test_next_guided_steps_toward_the_balance_both_ways():
    assert amplitude.next_guided([0.90], [0.03]) == pytest.approx(0.95)
    assert amplitude.next_guided([0.90], [-0.03]) == pytest.approx(0.85)
    assert amplitude.next_guided([0.90, 0.95], [0.03, -0.01]) is None
    assert amplitude.next_guided([0.90, 0.85], [-0.03, 0.0]) is None


def test_next_guided_goes_past_the_secant_then_to_the_end():
    # input falls 0.2 V per volt of vint and crosses zero at 1.10 V
    assert amplitude.next_guided([0.90, 0.95], [0.04, 0.03]) == pytest.approx(1.15)
    assert amplitude.next_guided([0.90, 0.95, 1.15], [0.04, 0.03, 0.005]) == \
        pytest.approx(amplitude.VINT_HIGH)
    # a secant that turns back gives way to the end of the range
    assert amplitude.next_guided([0.90, 0.85], [-0.03, -0.04]) == \
        pytest.approx(amplitude.VINT_LOW)


def test_next_guided_keeps_inside_the_range_and_refuses_a_rail():
    assert amplitude.next_guided([1.28], [0.05]) == pytest.approx(amplitude.VINT_HIGH)
    with pytest.raises(measure.MeasureError):
        amplitude.next_guided([1.28, amplitude.VINT_HIGH], [0.05, 0.02])
    with pytest.raises(measure.MeasureError):
        amplitude.next_guided([amplitude.VINT_LOW], [-0.05])
    with pytest.raises(measure.MeasureError):
        amplitude.next_guided([0.9, 0.95], [0.05])


def test_preset_from_a_guess_brackets_in_two_runs(tmp_path, monkeypatch):
    # input falls 0.5 V per volt of vint and crosses zero at 1.02 V
    held = []
    starts = set()

    def fake(ctx, band, code, vctrl, level, instances, nodeset=""):
        held.append(level)
        starts.add(nodeset)
        return {"input": 0.5 * (1.02 - level), "swing": 0.40 + 0.8 * (level - 1.02),
                "reference": 1.3, "vsref": 1.0, "tail_drain": 0.4}

    monkeypatch.setattr(amplitude, "held", fake)
    found = amplitude.preset(context(tmp_path), 5, 8, 0.8075, guess=1.00)
    assert held == pytest.approx([1.00, 1.05])
    assert found["vint"] == pytest.approx(1.02, abs=1e-9)
    assert found["swing"] == pytest.approx(0.40, abs=1e-9)
    held.clear()
    found = amplitude.preset(context(tmp_path), 5, 8, 0.8075, guess=1.20)
    # the secant lands on 1.02 V and the third run GUESS_STEP past it
    assert held == pytest.approx([1.20, 1.15, 0.97])
    assert found["vint"] == pytest.approx(1.02, abs=1e-9)
    held.clear()
    amplitude.preset(context(tmp_path), 5, 8, 0.8075)
    assert len(held) == 3 and held[0] == amplitude.VINT_FIRST
    with pytest.raises(measure.MeasureError):
        amplitude.preset(context(tmp_path), 5, 8, 0.8075, guess=float("nan"))
    assert starts == {""}


def test_preset_starts_every_run_from_the_given_nodes(tmp_path, monkeypatch):
    starts = []

    def fake(ctx, band, code, vctrl, level, instances, nodeset=""):
        starts.append(nodeset)
        return {"input": 0.5 * (0.90 - level), "swing": 0.40, "reference": 1.3,
                "vsref": 1.0, "tail_drain": 0.4}

    monkeypatch.setattr(amplitude, "held", fake)
    nodes = {"ct": 1.06, "xamp.vint": 0.95, "xtail.gate": 0.75}
    amplitude.preset(context(tmp_path), 5, 8, 0.8075, nodes=nodes)
    amplitude.preset(context(tmp_path), 5, 8, 0.8075, guess=0.88, nodes=nodes)
    # vint is held by its own source in every run, so it is never set
    assert starts == [".nodeset v(ct)=1.06\n.nodeset v(xtail.gate)=0.75\n"] * 5
    starts.clear()
    amplitude.preset(context(tmp_path), 5, 8, 0.8075)
    assert starts == [""] * 3


def test_preset_deck_takes_the_nodesets_in_place_of_a_cold_start(tmp_path):
    cold = amplitude.preset_deck(context(tmp_path), 15, 8, 0.85, 0.70)
    assert vco.NODESET in cold
    lines = amplitude.start_lines({"ct": 1.06, "xamp.vint": 0.95})
    warm = amplitude.preset_deck(context(tmp_path), 15, 8, 0.85, 0.70, nodeset=lines)
    assert vco.NODESET not in warm
    assert ".nodeset v(ct)=1.06\n" in warm and "v(xamp.vint)=0.95" not in warm
    assert "vpreset xamp.vint 0 0.70000" in warm
    assert amplitude.start_lines(None) == ""


def test_position_spans_the_steering_range():
    assert amplitude.position(0.65, 1.0, 0.35) == pytest.approx(0.0)
    assert amplitude.position(1.0, 1.0, 0.35) == pytest.approx(0.5)
    assert amplitude.position(1.35, 1.0, 0.35) == pytest.approx(1.0)
    assert amplitude.position(1.175, 1.0, 0.35) == pytest.approx(0.75)


@pytest.mark.parametrize("vint, vsref, span", [(np.nan, 1.0, 0.35), (1.0, np.inf, 0.35),
                                                (1.0, 1.0, 0.0), (1.0, 1.0, -0.3)])
def test_position_rejects_bad_input(vint, vsref, span):
    with pytest.raises(measure.MeasureError):
        amplitude.position(vint, vsref, span)


def test_line_fit_recovers_slope_and_offset():
    currents = np.array([2e-3, 4e-3, 6e-3])
    slope, offset = amplitude.line_fit(currents, 0.1 + 80.0 * currents)
    assert slope == pytest.approx(80.0)
    assert offset == pytest.approx(0.1)
    slope, _ = amplitude.line_fit(currents[::-1], (0.9 - 80.0 * currents)[::-1])
    assert slope == pytest.approx(-80.0)


@pytest.mark.parametrize("currents, swings", [
    ([2e-3, 2e-3, 2e-3], [0.3, 0.4, 0.5]),
    ([2e-3, 4e-3], [0.3, 0.4, 0.5]),
    ([2e-3, np.nan, 6e-3], [0.3, 0.4, 0.5]),
    ([2e-3], [0.3]),
])
def test_line_fit_rejects_bad_input(currents, swings):
    with pytest.raises(measure.MeasureError):
        amplitude.line_fit(currents, swings)


# ----------------------------------------------------------------------------
#  Step response
# ----------------------------------------------------------------------------

def second_order(zeta, tau, rising=True, step_at=0.2e-6):
    """Unit-natural-frequency step of a second-order loop, scaled in time by tau."""
    time = np.linspace(0, 3e-6, 30001)
    after = np.clip(time - step_at, 0, None) / tau
    if zeta < 1:
        damped = np.sqrt(1 - zeta ** 2)
        response = 1 - np.exp(-zeta * after) * (np.cos(damped * after)
                                                + zeta / damped * np.sin(damped * after))
    else:
        response = 1 - np.exp(-after)
    sign = 1 if rising else -1
    return time, 0.40 + sign * 0.01 * response


def test_step_overshoot_of_a_known_loop():
    # damping 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %
    time, values = second_order(0.5, 0.1e-6)
    overshoot, _ = amplitude.step_response(time, values, 0.2e-6)
    assert overshoot == pytest.approx(16.3, abs=0.3)


def test_step_overshoot_either_direction():
    time, values = second_order(0.7, 0.1e-6, rising=False)
    overshoot, _ = amplitude.step_response(time, values, 0.2e-6)
    assert overshoot == pytest.approx(4.6, abs=0.3)


def test_step_rise_of_a_first_order_loop():
    time, values = second_order(1.0, 0.16e-6)
    overshoot, rise = amplitude.step_response(time, values, 0.2e-6)
    assert overshoot == pytest.approx(0.0, abs=1e-3)
    assert rise == pytest.approx(0.16e-6, rel=0.01)


def test_step_lost_in_ripple_fails():
    time = np.linspace(0, 3e-6, 30001)
    values = 0.40 + 0.005 * np.sin(2 * np.pi * 50e6 * time)
    with pytest.raises(measure.MeasureError):
        amplitude.step_response(time, values, 0.2e-6)


def test_step_needs_points_on_both_sides():
    time, values = second_order(0.7, 0.1e-6)
    with pytest.raises(measure.MeasureError):
        amplitude.step_response(time, values, 3.5e-6)
    with pytest.raises(measure.MeasureError):
        amplitude.step_response(time[:5], values[:5], 0.2e-6)


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def test_oscillator_takes_the_given_instances(tmp_path):
    lines = "xamp p n vtap vq ibase itail en vdd 0 amp_reg\nxmarker a b my_wiring\n"
    deck = amplitude.oscillator(context(tmp_path), 3, 8, 0.85, instances=lines)
    assert "xmarker a b my_wiring" in deck
    assert "xbias" not in deck
    assert "vb0 b0 0 1.8" in deck and "vb1 b1 0 1.8" in deck and "vb2 b2 0 0" in deck
    assert "vctrl vctrl 0  0.85000" in deck


def test_preset_deck_holds_vint_at_its_level(tmp_path):
    deck = amplitude.preset_deck(context(tmp_path), 15, 8, 0.85, 1.125)
    assert "vpreset xamp.vint 0 1.12500" in deck
    assert "wrdata preset.txt" in deck


def found_presets():
    return {band: {"vint": 0.80 + 0.02 * band, "swing": 0.40, "position": 0.45,
                   "detector": 1.30, "tail_drain": 0.41, "levels": [0.95, 0.70, 0.81],
                   "inputs": [-0.12, 0.08, 0.01], "swings": [0.52, 0.31, 0.39]}
            for band in (0, 5, 10, 15)}


def test_found_presets_round_trip(tmp_path):
    path = tmp_path / "anchors.json"
    amplitude.write_found(path, found_presets(), 8, 0.8075)
    found = amplitude.read_found(path, (15, 0), 8, 0.8075)
    assert sorted(found) == [0, 15]
    assert found[15]["vint"] == pytest.approx(1.10)
    assert found[0]["inputs"] == [-0.12, 0.08, 0.01]


def test_found_presets_refuse_another_code_level_or_band(tmp_path):
    path = tmp_path / "anchors.json"
    amplitude.write_found(path, found_presets(), 8, 0.8075)
    with pytest.raises(measure.MeasureError):
        amplitude.read_found(path, (0, 15), 9, 0.8075)
    with pytest.raises(measure.MeasureError):
        amplitude.read_found(path, (0, 15), 8, 0.9325)
    with pytest.raises(measure.MeasureError):
        amplitude.read_found(path, (0, 14), 8, 0.8075)


def test_found_presets_refuse_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        amplitude.read_found(tmp_path / "none.json", (0, 15), 8, 0.8075)
    path = tmp_path / "anchors.json"
    amplitude.write_found(path, found_presets(), 8, 0.8075)
    text = path.read_text()
    (tmp_path / "cut.json").write_text(text[:len(text) // 2])
    with pytest.raises(measure.MeasureError):
        amplitude.read_found(tmp_path / "cut.json", (0, 15), 8, 0.8075)
    broken = found_presets()
    broken[15]["vint"] = float("nan")
    amplitude.write_found(tmp_path / "nan.json", broken, 8, 0.8075)
    with pytest.raises(measure.MeasureError):
        amplitude.read_found(tmp_path / "nan.json", (0, 15), 8, 0.8075)
    del broken[0]["levels"]
    amplitude.write_found(tmp_path / "short.json", broken, 8, 0.8075)
    with pytest.raises(measure.MeasureError):
        amplitude.read_found(tmp_path / "short.json", (0,), 8, 0.8075)


def test_preset_deck_starts_the_divider_without_an_ic(tmp_path):
    deck = amplitude.preset_deck(context(tmp_path), 15, 8, 0.85, 0.70)
    assert vco.DIVIDER_START in deck
    assert ".ic" not in deck
    assert "gminsteps" not in deck


def test_preset_deck_takes_a_nodeset_instead_of_the_cold_one(tmp_path):
    nodeset = vco.nodeset_lines({"ct": 1.0632, "xtail.gate": 0.7465})
    deck = amplitude.preset_deck(context(tmp_path), 15, 8, 0.85, 0.70, nodeset=nodeset)
    assert nodeset in deck and vco.NODESET not in deck
    assert vco.NODESET in amplitude.preset_deck(context(tmp_path), 15, 8, 0.85, 0.70)


def test_noise_hold_uses_large_inductors():
    lines = amplitude.noise_hold(0.9123, 0.7456)
    assert "lhold xamp.vint vholdsrc 1e6" in lines
    assert "vhold vholdsrc 0 0.91230" in lines
    assert "ldet xamp.det vdetsrc 1e6" in lines
    assert "vdet vdetsrc 0 0.74560" in lines


@pytest.mark.parametrize("vint, detector", [(float("nan"), 0.7), (0.9, float("inf"))])
def test_noise_hold_rejects_a_missing_preset(vint, detector):
    with pytest.raises(measure.MeasureError):
        amplitude.noise_hold(vint, detector)


# ----------------------------------------------------------------------------
#  Model loop's own balance
# ----------------------------------------------------------------------------

def model_fit():
    return {"slope": 91.0, "offset": 0.034, "vtap": 1.06, "tail": 0.4064, "swing": 0.4064}


RAILS = {"vq": 1.60143, "ibase": 39.8e-6}


def test_held_current_reads_the_last_window():
    time = np.linspace(0, 40e-9, 4001)
    # settles from 1 uA to -2 uA, with a 3.2 GHz ripple of whole cycles
    current = -2e-6 + 3e-6 * np.exp(-time / 2e-9) + 1e-6 * np.sin(2 * np.pi * 3.2e9 * time)
    detector = 0.80 + 0.01 * (time > 20e-9)
    mean, level = amplitude.held_current(time, current, detector)
    assert mean == pytest.approx(-2e-6, abs=2e-8)
    assert level == pytest.approx(0.81, abs=1e-6)


@pytest.mark.parametrize("time, current", [
    (np.linspace(0, 15e-9, 1501), np.zeros(1501)),
    (np.linspace(0, 40e-9, 4001), np.full(4001, np.nan)),
    (np.linspace(0, 40e-9, 4001), np.zeros(4000)),
])
def test_held_current_rejects_short_or_garbled_runs(time, current):
    with pytest.raises(measure.MeasureError):
        amplitude.held_current(time, current, np.zeros_like(time))


def test_secant_lands_on_the_zero_from_either_side():
    # current falls 40 uA per volt of vint and is zero at 1.157 V
    def current(level):
        return 40e-6 * (1.157 - level)
    assert amplitude.secant([1.256], [current(1.256)]) == pytest.approx(1.236)
    for levels in ([1.256, 1.236], [1.10, 1.20]):
        assert amplitude.secant(levels, [current(v) for v in levels]) == pytest.approx(1.157)


def test_secant_refuses_a_flat_current():
    with pytest.raises(measure.MeasureError):
        amplitude.secant([1.0, 1.02], [1e-6, 1e-6])
    with pytest.raises(measure.MeasureError):
        amplitude.secant([], [])


def fake_balance(tmp_path, monkeypatch, current):
    """model_balance over held runs that write current(level) and a detector
    level of 0.7 V plus a tenth of vint."""
    runs = []

    def fake_run(deck, name, workdir, timeout=3600):
        level = float(deck.split("vhold xamp.vint 0 ")[1].split()[0])
        runs.append(level)
        time = np.linspace(0, amplitude.T_BALANCE, 401)
        rows = ["%.6e %.6e %.6e %.6e" % (t, current(level), t, 0.7 + 0.1 * level)
                for t in time]
        pathlib.Path(workdir).mkdir(parents=True, exist_ok=True)
        (pathlib.Path(workdir) / "balance.txt").write_text("\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(amplitude.sim, "run", fake_run)
    return runs, amplitude.model_balance(context(tmp_path), model_fit(), RAILS, 1.256)


def test_model_balance_finds_the_zero(tmp_path, monkeypatch):
    runs, found = fake_balance(tmp_path, monkeypatch, lambda v: 40e-6 * (1.157 - v))
    assert found["vint"] == pytest.approx(1.157, abs=1e-6)
    assert found["detector"] == pytest.approx(0.8157, abs=1e-6)
    assert runs[:2] == pytest.approx([1.256, 1.236])
    assert len(runs) == 3


def test_model_balance_of_a_bent_current_converges(tmp_path, monkeypatch):
    runs, found = fake_balance(tmp_path, monkeypatch,
                               lambda v: 40e-6 * (1.157 - v) + 100e-6 * (1.157 - v) ** 2)
    assert found["vint"] == pytest.approx(1.157, abs=amplitude.BALANCE_TOL)
    assert len(runs) <= amplitude.BALANCE_RUNS


@pytest.mark.parametrize("current", [lambda v: 1e-6, lambda v: 1e-6 * np.sin(200 * v) + 2e-6])
def test_model_balance_without_a_zero_fails(tmp_path, monkeypatch, current):
    with pytest.raises(measure.MeasureError):
        fake_balance(tmp_path, monkeypatch, current)


def test_lead_drift_known_answer():
    time = np.linspace(0, 2.1e-6, 21001)
    # drifts 0.1 mV in the 50 ns before a step of 8 mV
    values = np.where(time <= 0.1e-6, 0.39 + 0.1e-3 * time / 50e-9, 0.39 + 0.2e-3 + 8e-3)
    assert amplitude.lead_drift(time, values, 0.1e-6) == pytest.approx(0.1 / 8.0, rel=1e-3)
    falling = 0.78 - values
    assert amplitude.lead_drift(time, falling, 0.1e-6) == pytest.approx(0.1 / 8.0, rel=1e-3)


def test_lead_drift_needs_a_lead_and_a_step():
    time = np.linspace(0, 2.1e-6, 21001)
    with pytest.raises(measure.MeasureError):
        amplitude.lead_drift(time, np.full(time.size, 0.4), 0.1e-6)
    with pytest.raises(measure.MeasureError):
        amplitude.lead_drift(time, time, 0.02e-6)


def test_settled_step_refuses_a_loop_still_moving():
    time, values = second_order(1.0, 0.16e-6, step_at=0.1e-6)
    overshoot, rise = amplitude.settled_step(time, values, 0.1e-6)
    assert rise == pytest.approx(0.16e-6, rel=0.01)
    # a lead that falls by a tenth of the step in its last 50 ns
    moving = values - np.where(time < 0.1e-6, 0.001 * (time - 0.1e-6) / 50e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        amplitude.settled_step(time, moving, 0.1e-6)
    rising = values + np.where(time < 0.1e-6, 0.001 * (time - 0.1e-6) / 50e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        amplitude.settled_step(time, rising, 0.1e-6)


def test_model_deck_holds_the_rails_in_place_of_the_references(tmp_path):
    start = {"vint": 1.15733, "detector": 0.81234}
    deck = amplitude.step_deck(context(tmp_path), model_fit(), RAILS, start)
    assert "xbias" not in deck and "xqref" not in deck
    assert "vqrail vq 0 1.601430" in deck
    assert "iibase 0 ibin 3.98e-05" in deck
    assert "xamp  p n vtap vq ibin itail en vdd 0 amp_reg" in deck
    assert ".ic v(xamp.vint)=1.15733 v(xamp.det)=0.81234" in deck
    assert "vseen seen 0 pwl(0 1 %.4g 1 " % amplitude.STEP_AT in deck
    assert "tran 1e-11 %.4g 0 1e-11" % amplitude.STEP_STOP in deck
    # the tank's swing grows with the tail's current, which leaves through vtail
    assert "cur = {0.034 + 91 * -i(vtail)}" in deck


def test_rails_deck_reads_the_references_own_point(tmp_path):
    deck = amplitude.rails_deck(context(tmp_path), model_fit(), 1.256)
    assert "xbias" in deck and "xqref" in deck
    assert "vibase ibase ibin 0" in deck
    assert "vhold xamp.vint 0 1.25600" in deck
    assert "let rail_ibase = i(vibase)" in deck


def test_balance_deck_holds_vint_and_starts_the_detector(tmp_path):
    deck = amplitude.balance_deck(context(tmp_path), model_fit(), RAILS, 1.2, 0.81)
    assert "vhold xamp.vint 0 1.20000" in deck
    assert ".ic v(xamp.det)=0.81000" in deck
    assert "vseen seen 0 1" in deck
    assert "ic v(xamp.det)" not in amplitude.balance_deck(context(tmp_path), model_fit(),
                                                          RAILS, 1.2)


@pytest.mark.parametrize("text", ["rail_vq = 1.6\n", "rail_vq = 0.2\nrail_ibase = 4e-05\n",
                                  "rail_vq = 1.6\nrail_ibase = -4e-05\n"])
def test_reference_point_missing_or_out_of_place_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(amplitude.sim, "run", lambda deck, name, workdir: text)
    with pytest.raises((sim.SimError, measure.MeasureError)):
        amplitude.reference_point(context(tmp_path), model_fit(), 1.256)

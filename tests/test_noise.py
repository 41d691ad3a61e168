# ----------------------------------------------------------------------------
#  test_noise.py    tests of the jitter estimate's measurements
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

import noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"

FREQ   = 3.2e9
CHARGE = 10e-15
STEP   = 1e-12


# ----------------------------------------------------------------------------
#  Impulse sensitivity
# ----------------------------------------------------------------------------

def sensitivity(phase):
    """A known, lopsided sensitivity in rad/C: odd and even parts both."""
    return 2.0e11 * np.sin(phase) - 0.6e11 * np.cos(2 * phase) + 0.3e11


def kicked_record(count=24, spacing=noise.SPACING, width=0.0):
    """v(p) - v(n) of a noiseless oscillator whose phase moves by
    h(x) * CHARGE at each kick, evenly over width either side of it, and the
    kick times."""
    period = 1 / FREQ
    kicks = [3e-9 + index * spacing * period + (index / count) * period for index in range(count)]
    time = np.arange(0, kicks[-1] + (spacing + 2) * period, STEP)
    phase = 2 * math.pi * FREQ * time
    offset = 0.0
    for kick in kicks:
        step = sensitivity((2 * math.pi * FREQ * kick + offset) % (2 * math.pi)) * CHARGE
        if width:
            phase = phase + step * np.clip((time - kick + width) / (2 * width), 0.0, 1.0)
        else:
            phase = phase + np.where(time >= kick, step, 0.0)
        offset += step
    return time, 0.9 * np.sin(phase), kicks


def test_isf_recovers_known_sensitivity():
    time, diff, kicks = kicked_record()
    coefficients, phases, steps, period = noise.isf(time, diff, kicks, CHARGE, 5)
    assert period == pytest.approx(1 / FREQ, rel=1e-6)
    check = np.linspace(0, 2 * math.pi, 50)
    assert noise.fourier_eval(coefficients, check) == pytest.approx(sensitivity(check),
                                                                   abs=0.01e11)
    # a phase lead is positive
    assert steps[np.argmin(np.abs(phases - math.pi / 2))] > 0
    assert steps[np.argmin(np.abs(phases - 3 * math.pi / 2))] < 0


def test_isf_scales_with_charge():
    time, diff, kicks = kicked_record()
    single, *_ = noise.isf(time, diff, kicks, CHARGE, 5)
    double, *_ = noise.isf(time, diff, kicks, 2 * CHARGE, 5)
    assert double == pytest.approx(single / 2, rel=1e-9)


def test_isf_crossing_inside_a_kick_counts_after_it():
    # a 40 ps pulse, wide enough that a crossing falls inside most of them
    width = 20e-12
    time, diff, kicks = kicked_record(width=width)
    check = np.linspace(0, 2 * math.pi, 50)
    coefficients, *_ = noise.isf(time, diff, kicks, CHARGE, 5, width)
    assert noise.fourier_eval(coefficients, check) == pytest.approx(sensitivity(check),
                                                                   abs=0.01e11)
    # counting a crossing inside the pulse as before the kick misreads it
    coefficients, *_ = noise.isf(time, diff, kicks, CHARGE, 5)
    assert np.max(np.abs(noise.fourier_eval(coefficients, check) - sensitivity(check))) > 0.1e11


def test_isf_kick_without_crossings_fails():
    time, diff, kicks = kicked_record()
    with pytest.raises(noise.NoiseError):
        noise.isf(time, diff, kicks + [time[-1] - 0.2e-9], CHARGE, 5)


def test_isf_too_few_kicks_fail():
    time, diff, kicks = kicked_record()
    with pytest.raises(noise.NoiseError):
        noise.isf(time, diff, kicks[:8], CHARGE, 5)


# ----------------------------------------------------------------------------
#  Integration and shaping
# ----------------------------------------------------------------------------

def flat(level_dbc):
    freq = noise.grid(1e3, 1e8)
    return freq, np.full(freq.size, 2 * 10 ** (level_dbc / 10))


def test_flat_spectrum_jitter():
    freq, s_phi = flat(-100)
    expected = math.sqrt(2e-10 * (50e6 - 10e3)) / (2 * math.pi * 3.2e9)
    assert noise.jitter(freq, s_phi) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(4.973e-12, rel=1e-3)


def test_falling_spectrum_jitter():
    freq = noise.grid(1e3, 1e8)
    s_phi = 2e-10 * (1e6 / freq) ** 2
    expected = math.sqrt(2e-10 * 1e12 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 3.2e9)
    assert noise.jitter(freq, s_phi) == pytest.approx(expected, rel=2e-3)


def test_integration_needs_the_whole_band():
    freq = noise.grid(20e3, 1e8)
    with pytest.raises(noise.NoiseError):
        noise.integrate(freq, np.ones(freq.size))


def test_integration_rejects_negative_density():
    freq, s_phi = flat(-100)
    s_phi[3] = -1e-12
    with pytest.raises(noise.NoiseError):
        noise.integrate(freq, s_phi)


def test_dbc_is_single_sideband():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)


def test_shaping_ends():
    freq = np.array([10e3, 1e9])
    gain = noise.loop_gain(freq, 400e-6, 100e6, (11e3, 60e-12, 0.6e-12, 2e3, 0.7e-12), 5e-9)
    high_pass, low_pass = noise.shaping(gain)
    assert high_pass[0] < 1e-3
    assert low_pass[0] == pytest.approx(1.0, abs=0.01)
    assert high_pass[1] == pytest.approx(1.0, abs=0.01)
    assert low_pass[1] < 1e-3


# ----------------------------------------------------------------------------
#  Noise files
# ----------------------------------------------------------------------------

def test_raw_elements():
    total, flicker = noise.element_densities(noise.read_raw(CASES / "noise_two_elements.txt"))
    assert sorted(total) == ["xcp.xm1", "xlf.xr1"]
    assert total["xcp.xm1"] == pytest.approx([25e-18, 9e-18])
    assert total["xlf.xr1"] == pytest.approx([144e-18, 16e-18])
    assert flicker["xcp.xm1"] == pytest.approx([16e-18, 0.0])
    assert noise.group(total, include=("xlf.",)) == pytest.approx([144e-18, 16e-18])
    assert noise.group(total, exclude=("xlf.",)) == pytest.approx([25e-18, 9e-18])


def port_raw(tmp_path, low="1.0e+04", carrier="3.2e+09"):
    text = (CASES / "noise_two_elements.txt").read_text()
    text = text.replace(" 0\t1.0e+04", " 0\t" + low).replace(" 1\t1.0e+06", " 1\t" + carrier)
    (tmp_path / "port_00.raw").write_text(text)
    return tmp_path


def test_port_point_reads_each_frequency(tmp_path):
    # white from the carrier's point, flicker from the 10 kHz point
    white, low = noise.port_point(port_raw(tmp_path), "port_00")
    assert white == pytest.approx(25e-18)
    assert low == {"xcp.xm1": pytest.approx(16e-18)}


@pytest.mark.parametrize("low, carrier", [("1.0e+04", "1.0e+06"), ("3.2e+09", "1.0e+04"),
                                          ("2.0e+04", "3.2e+09")])
def test_port_point_at_other_frequencies_fails(tmp_path, low, carrier):
    with pytest.raises(noise.NoiseError):
        noise.port_point(port_raw(tmp_path, low, carrier), "port_00")


def test_port_point_missing_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.port_point(tmp_path, "port_00")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")


def test_truncated_raw_fails(tmp_path):
    text = (CASES / "noise_two_elements.txt").read_text().splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_garbled_raw_value_fails(tmp_path):
    text = (CASES / "noise_two_elements.txt").read_text().replace("1.2e-08", "1.2e-O8", 1)
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_elements_that_do_not_add_up_fail(tmp_path):
    text = (CASES / "noise_two_elements.txt").read_text().replace("1.3e-08", "2.6e-08", 1)
    path = tmp_path / "sum.raw"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.element_densities(noise.read_raw(path))


# ----------------------------------------------------------------------------
#  Lock point
# ----------------------------------------------------------------------------

def test_lock_point_on_trimmed_curve():
    curves = noise.read_curves(CASES / "noise_curves_two_codes.csv")
    point = noise.lock_point(curves, 7)
    assert point["trim"] == 10
    # 3.2 GHz lies four fifths of the way from 0.85 V to 0.975 V, a slope of 200 MHz/V
    assert point["vctrl"] == pytest.approx(0.95)
    assert point["kvco"] == pytest.approx(200e6)


def test_lock_point_of_absent_band_fails():
    curves = noise.read_curves(CASES / "noise_curves_two_codes.csv")
    with pytest.raises(noise.NoiseError):
        noise.lock_point(curves, 5)


def test_curves_with_wrong_header_fail(tmp_path):
    path = tmp_path / "curves.csv"
    path.write_text("band,code,v,f\n0,8,0.45,3.1e9\n")
    with pytest.raises(noise.NoiseError):
        noise.read_curves(path)


# ----------------------------------------------------------------------------
#  Pump window and edges
# ----------------------------------------------------------------------------

def test_window_weights_of_half_duty():
    weights, remainder = noise.window_weights(0.5, 200)
    assert weights[0] == pytest.approx(0.25)
    assert weights[1] == pytest.approx(0.25 * (2 / math.pi) ** 2)
    assert weights[2] == pytest.approx(0.0, abs=1e-20)
    assert weights[0] + 2 * np.sum(weights[1:]) + remainder == pytest.approx(0.5)


def test_white_noise_through_a_window_scales_with_duty():
    duty = 0.025
    weights, remainder = noise.window_weights(duty, noise.HARMONICS)
    harmonics = np.full(noise.HARMONICS, 4e-22)
    assert noise.folded(np.full(3, 4e-22), harmonics, weights, remainder) == \
        pytest.approx(np.full(3, duty * 4e-22))


def test_slow_noise_through_a_window_scales_with_duty_squared():
    duty = 0.025
    weights, remainder = noise.window_weights(duty, noise.HARMONICS)
    harmonics = np.zeros(noise.HARMONICS)
    assert noise.folded(np.full(3, 4e-22), harmonics, weights, 0.0) == \
        pytest.approx(np.full(3, duty ** 2 * 4e-22))


def test_slew_of_a_sine():
    time = np.arange(0, 5e-9, 1e-12)
    values = 0.9 + 0.9 * np.sin(2 * math.pi * 1e9 * time)
    expected = 0.9 * 2 * math.pi * 1e9
    assert noise.slew(time, values, 0.9, 0.5e-9) == pytest.approx(expected, rel=1e-3)
    assert noise.slew(time, values, 0.9, 0.5e-9, rising=False) == pytest.approx(expected, rel=1e-3)


def test_slew_without_edges_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.slew(time, np.full(time.size, 0.2), 0.9, 0.0)


def test_edge_timing_white_and_flicker():
    sweep = noise.grid(1e3, 1e8)
    freq = noise.grid()
    white = np.full(sweep.size, 1e-22)
    slow = 1e-17 / sweep
    timing = noise.edge_timing(freq, sweep, white + slow, slow, 1e-3, 10e9, 1.8)
    t_mid = 90e-12
    sigma_square = 1e-22 * t_mid / (2 * 1e-6)
    expected = 2 * sigma_square / 100e6 + 1e-17 / freq * t_mid ** 2 / 1e-6
    assert timing == pytest.approx(expected, rel=1e-3)


def test_edge_timing_needs_drive():
    sweep = noise.grid(1e3, 1e8)
    with pytest.raises(noise.NoiseError):
        noise.edge_timing(noise.grid(), sweep, np.ones(sweep.size), 0.0, 0.0, 10e9, 1.8)


def test_worst_edge_in_both_orders():
    low, high = np.full(4, 1.0), np.full(4, 3.0)
    assert noise.worst([low, high]) == 1
    assert noise.worst([high, low]) == 0
    with pytest.raises(noise.NoiseError):
        noise.worst([])


# ----------------------------------------------------------------------------
#  Loop values
# ----------------------------------------------------------------------------

FIGURES = {"icp_up_ua": 390.0, "icp_dn_ua": 410.0, "r1_kohm": 11.0, "c1_pf": 60.0, "c2_pf": 0.6,
           "r3_kohm": 2.0, "c3_pf": 0.2, "vctrl_load_min_ff": 300.0, "vctrl_load_max_ff": 500.0}


def test_loop_values_from_figures(tmp_path):
    icp, values, source = noise.loop_values(FIGURES, tmp_path / "params.json")
    assert source == "figures"
    assert icp == pytest.approx(400e-6)
    assert values == pytest.approx((11e3, 60e-12, 0.6e-12, 2e3, 0.6e-12))


def test_loop_values_from_model_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"pump": {"i_up": 3.9e-4, "i_dn": 4.1e-4}, "filter": {"r1": 1.1e4, '
                    '"c1": 6e-11, "c2": 6e-13, "r3": 2e3, "c3": 7e-13}}')
    icp, values, source = noise.loop_values({}, path)
    assert source == "model"
    assert icp == pytest.approx(400e-6)
    assert values == pytest.approx((1.1e4, 6e-11, 6e-13, 2e3, 7e-13))


def test_loop_values_missing_figure_fails(tmp_path):
    figures = dict(FIGURES)
    del figures["c2_pf"]
    with pytest.raises(noise.NoiseError):
        noise.loop_values(figures, tmp_path / "params.json")


def test_loop_values_garbled_model_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"pump": {"i_up": 3.9e-4}, "filter": {}}')
    with pytest.raises(noise.NoiseError):
        noise.loop_values(FIGURES, path)


def test_missing_curves_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_curves(tmp_path / "vco_curves.csv")


def test_lock_point_with_repeated_end_points():
    curves = noise.read_curves(CASES / "noise_curves_code_eight.csv")
    point = noise.lock_point(curves, 3)
    assert point["trim"] == 8
    assert point["vctrl"] == pytest.approx(0.9)
    assert point["kvco"] == pytest.approx(200e6)


def test_isf_kicks_at_one_phase_fail():
    period = 1 / FREQ
    time, diff, kicks = kicked_record()
    same = [3e-9 + index * noise.SPACING * period for index in range(24)]
    with pytest.raises(noise.NoiseError):
        noise.isf(time, diff, same, CHARGE, 5)


def test_record_without_cycles_fails():
    time = np.arange(0, 2e-10, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.zero_crossings(time, np.sin(2 * math.pi * 3.2e9 * time))


def test_other_corners_print_nothing():
    class Context:
        corner = "ss_hot"
    assert noise.run(Context()) == {}


# ----------------------------------------------------------------------------
#  Quiet rail step
# ----------------------------------------------------------------------------

def test_step_source_raises_the_minus_node():
    line = noise.step_source("vqstep", "vqr", "vq", 1e-7, 0.01)
    name, plus, minus, wave = line.split(None, 3)
    assert (name, plus, minus) == ("vqstep", "vqr", "vq")
    # v(plus) - v(minus) falls to -step, so vq ends 10 mV above qref's output
    assert wave.strip().endswith("-0.01000)")
    assert " 1e-07 0 " in wave


def test_references_rename_only_the_rail():
    plain = noise.window.references()
    moved = noise.window.references(rail="vqr")
    assert "xqref vdd 0 en ib_ref vq ibase qref" in plain
    assert "xqref vdd 0 en ib_ref vqr ibase qref" in moved
    assert moved.splitlines()[0] == plain.splitlines()[0]
    copy = noise.window.references(suffix="c")
    assert "xqrefc vdd 0 en ib_refc vqc ibasec qref" in copy


def test_oscillator_joins_qref_to_the_rail_through_the_link():
    link = "vqstep vqr vq 0\n"
    linked = noise.vco.oscillator(rail_link=link)
    assert " vqr ibase qref" in linked and link in linked
    # every block still hangs on vq
    assert "xtap   vdd 0 ib_reg vq vtap tap_reg" in linked
    assert " t3 vq 0 vco_core" in linked
    assert " vqr " not in noise.vco.oscillator()


LOCK = {"vctrl": 0.8, "band": 7, "trim": 8, "freq": 3.2e9, "tap_v": 1.06, "kvco": 400e6,
        "preset": {"vint": 0.9123, "detector": 0.7456}}


class DeckContext:
    vdd = 1.8

    @staticmethod
    def includes():
        return "* models"


def test_isf_deck_holds_vq_at_its_offset_below_every_load():
    period = 1 / noise.F_TARGET
    full = noise.isf_deck(DeckContext(), LOCK)
    short = noise.isf_deck(DeckContext(), LOCK, rail=noise.RAIL_V, short=True)
    assert "vqrail vqr vq dc 0.00000" in full
    # v(vqr) - v(vq) = -10 mV, so vq sits 10 mV above qref's output
    assert "vqrail vqr vq dc -0.01000" in short
    assert "wrdata isf.txt v(p) v(n) v(tail) v(ct) v(vq)" in full
    assert "wrdata isf_rail.txt v(p) v(n) v(tail) v(ct) v(vq)" in short
    stop = noise.schedule(period)[-1]
    assert ("tran %.4g %.6g " % (period / noise.STEPS, stop)) in full
    assert ("tran %.4g %.6g " % (period / noise.STEPS, noise.T_SETTLE + period)) in short
    # the two runs differ in the rail's offset, the table and the stop time only
    differ = [pair for pair in zip(full.splitlines(), short.splitlines()) if pair[0] != pair[1]]
    assert len(differ) == 3


def test_port_deck_reads_both_frequencies_in_one_run():
    lock = dict(LOCK, freq=3.2e9, tap_v=1.06)
    deck = noise.port_deck(DeckContext(), lock, [(1.2, 0.9), (0.9, 1.2)])
    runs = [line for line in deck.splitlines() if line.startswith("noise ")]
    assert runs == ["noise v(sd) vhp lin 2 10000 3.2e+09 1"] * 2
    assert "setplot noise1\nwrite port_00.raw" in deck
    assert "setplot noise3\nwrite port_01.raw" in deck
    assert deck.index("alter vhp dc=0.900000") > deck.index("write port_00.raw")


def test_isf_table_columns(tmp_path):
    path = tmp_path / "isf.txt"
    path.write_text("1e-9 0.1 1e-9 0.2 1e-9 0.3 1e-9 1.05 1e-9 1.6\n"
                    "2e-9 0.4 2e-9 0.5 2e-9 0.6 2e-9 1.06 2e-9 1.61\n")
    time, p, n, tail, tap, rail = noise.isf_table(path)
    assert time == pytest.approx([1e-9, 2e-9])
    assert (p[1], n[1], tail[1], tap[1], rail[1]) == pytest.approx((0.4, 0.5, 0.6, 1.06, 1.61))


def test_isf_table_of_the_old_width_fails(tmp_path):
    path = tmp_path / "isf.txt"
    path.write_text("1e-9 0.1 1e-9 0.2 1e-9 0.3 1e-9 1.05\n")
    with pytest.raises(noise.NoiseError):
        noise.isf_table(path)


def settled_record(freq, level):
    time = np.arange(0, noise.T_SETTLE + 1e-9, 1e-12)
    return time, 0.4 * np.sin(2 * math.pi * freq * time), -0.4 * np.sin(2 * math.pi * freq * time), \
        np.full(time.size, level)


def test_settled_point_known_answer():
    freq, level = noise.settled_point(*settled_record(3.2e9, 1.6))
    assert freq == pytest.approx(3.2e9, rel=1e-5)
    assert level == pytest.approx(1.6)


def test_rail_sensitivity_known_answer():
    k = noise.rail_sensitivity((3.2e9, 1.600), (3.2e9 - 2.4e6, 1.610))
    assert k == pytest.approx(-240e6, rel=1e-6)


def test_rail_sensitivity_divides_by_the_measured_move():
    k = noise.rail_sensitivity((3.2e9, 1.600), (3.2e9 + 2.4e6, 1.608))
    assert k == pytest.approx(300e6, rel=1e-6)


@pytest.mark.parametrize("moved", [1.600, 1.590, 1.620])
def test_rail_that_does_not_move_fails(moved):
    with pytest.raises(noise.NoiseError):
        noise.rail_sensitivity((3.2e9, 1.600), (3.2e9 + 1e6, moved))


# ----------------------------------------------------------------------------
#  Decks of the bias lines
# ----------------------------------------------------------------------------

TANK = {"slope": 95.0, "offset": 0.08, "swing": 0.405}


def test_tail_deck_gives_amp_reg_a_copy_of_the_rail():
    deck = noise.tail_deck(DeckContext(), LOCK, 0.3, TANK)
    assert "xamp   drive drive vtap vqc ibase itail en vdd 0 amp_reg" in deck
    # the followers' gates follow the replica's at DC only
    assert "epk    pk0 0 xamp.g 0 1" in deck
    assert "lpk    pk0 pk 1e6" in deck and "cpk    pk 0 1" in deck
    assert "xqrefc vdd 0 en ib_refc vqc ibasec qref" in deck
    assert "vtap   vtap 0 1.06000" in deck
    for name in ("tail_vint", "tail_det", "tail_input", "tail_peak", "tail_swing",
                 "tail_current"):
        assert "print %s" % name in deck
    assert deck.index("\nop\n") < deck.index("noise v(st)")


def test_tail_deck_closes_the_loop_through_the_tank():
    deck = noise.tail_deck(DeckContext(), LOCK, 0.3, TANK)
    # nothing holds vint or the detector any more
    assert "vhold" not in deck and "ldet" not in deck
    # the swing rises with the current into the tail, through the envelope pole
    assert "genv   0 env cur = {0.08 + 95 * i(vst)}" in deck
    assert "cenv   env 0 2e-08" in deck and "renv   env 0 1 noisy=0" in deck
    assert "vst    ht tail 0" in deck
    # the followers rise with the swing above its balance
    assert "bdrive drive 0 v = v(pk) + v(seen) - 0.40500" in deck
    assert "vloop  seen env dc 0\n" in deck
    assert "vht    ht 0 dc 0.30000 ac 1" in deck


def test_loop_break_deck_drives_the_break_alone():
    deck = noise.loop_break_deck(DeckContext(), LOCK, 0.3, TANK)
    assert "vloop  seen env dc 0 ac 1" in deck
    assert "vht    ht 0 dc 0.30000\n" in deck
    assert "let gain = -v(env) / v(seen)" in deck
    assert "wrdata amp_loop.txt gain_re gain_im" in deck
    # the circuit is the noise deck's
    body = noise.tail_circuit(DeckContext(), LOCK, 0.3, TANK)
    differ = [pair for pair in zip(body.splitlines(), noise.tail_circuit(
        DeckContext(), LOCK, 0.3, TANK, loop_break=True).splitlines()) if pair[0] != pair[1]]
    assert len(differ) == 2


@pytest.mark.parametrize("key, value", [("slope", -95.0), ("slope", 0.0), ("swing", 0.0),
                                        ("offset", float("nan"))])
def test_tank_model_out_of_place_fails(key, value):
    tank = dict(TANK)
    tank[key] = value
    with pytest.raises(noise.NoiseError):
        noise.tank_lines(tank)


def test_tank_model_from_the_presets_own_runs(monkeypatch, tmp_path):
    found = {"vint": 0.91, "detector": 0.75, "swing": 0.41, "levels": [0.95, 0.7, 0.9],
             "swings": [0.44, 0.2, 0.40], "tail_drain": 0.42}
    calls = []

    def preset(ctx, band, code, vctrl, nodes=None):
        calls.append((ctx.workdir, band, code, vctrl, nodes))
        return found

    monkeypatch.setattr(noise.amplitude, "preset", preset)
    monkeypatch.setattr(noise.vco, "stored_operating_point",
                        lambda folder, band, vdd: {"folder": folder, "band": band})
    monkeypatch.setattr(noise.amplitude, "step_fit",
                        lambda ctx, given: {"slope": 90.0, "offset": 0.1, "swing": 0.41})
    context = noise.sim.Context(header="h", netlist="n", workdir=tmp_path, corner="tt",
                                vdd=1.8, temp=27.0, root=tmp_path)
    preset_found, tank = noise.tank_model(context, LOCK, tmp_path / "preset")
    # the runs start from the VCO part's own operating point of the band
    assert calls == [(tmp_path / "preset", 7, 8, 0.8,
                      {"folder": tmp_path.parent / "vco", "band": 7})]
    assert preset_found == {"vint": 0.91, "detector": 0.75, "swing": 0.41}
    assert tank == {"slope": 90.0, "offset": 0.1, "swing": 0.41}


# ----------------------------------------------------------------------------
#  Amplitude loop gain
# ----------------------------------------------------------------------------

def write_gain(path, freq, gain):
    path.write_text("".join("%.6e %.6e %.6e %.6e\n" % (f, g.real, f, g.imag)
                            for f, g in zip(freq, gain)))


def test_amplitude_unity_of_an_integrator(tmp_path):
    freq = np.logspace(3, 9, 121)
    # an integrator crossing at 1.2 MHz with a pole at 6 MHz
    gain = 1.2e6 / (1j * freq) / (1 + 1j * freq / 6e6) * abs(1 + 1.2e6j / 6e6)
    write_gain(tmp_path / "amp_loop.txt", freq, gain)
    unity, margin = noise.amplitude_unity(*noise.loop_break_gain(tmp_path / "amp_loop.txt"))
    assert unity == pytest.approx(1.2e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.2)), abs=0.5)
    doubled, _ = noise.amplitude_unity(freq, 2 * gain)
    assert doubled > 2.0e6


def test_amplitude_gain_of_the_wrong_sign_fails():
    freq = np.logspace(3, 9, 121)
    gain = 80 / (1 + 1j * freq / 15e3)
    assert noise.amplitude_unity(freq, gain)[0] == pytest.approx(1.2e6, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.amplitude_unity(freq, -gain)
    integrator = 1.2e6 / (1j * freq)
    assert noise.amplitude_unity(freq, integrator)[1] == pytest.approx(90, abs=0.5)
    with pytest.raises(noise.NoiseError):
        noise.amplitude_unity(freq, -integrator)


def test_amplitude_gain_that_never_crosses_fails():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(noise.NoiseError):
        noise.amplitude_unity(freq, 0.5 / (1 + 1j * freq / 1e6))


def test_loop_gain_file_garbled_fails(tmp_path):
    path = tmp_path / "amp_loop.txt"
    path.write_text("1e3 2.0 1e3\n2e3 1.0 2e3\n")
    with pytest.raises(noise.NoiseError):
        noise.loop_break_gain(path)
    path.write_text("1e3 nan 1e3 0.0\n2e3 1.0 2e3 0.0\n")
    with pytest.raises(noise.NoiseError):
        noise.loop_break_gain(path)
    path.write_text("1e3 x 1e3 0.0\n")
    with pytest.raises(noise.sim.SimError):
        noise.loop_break_gain(path)


# ----------------------------------------------------------------------------
#  Tail deck's element table
# ----------------------------------------------------------------------------

def test_element_table_known_answer(tmp_path):
    sweep = np.logspace(4, 8, 41)
    densities = {"xamp.xdi1": np.full(sweep.size, 4e-22),
                 "xqref.xa4": 9e-22 * (1e6 / sweep),
                 "xtail.xtail": np.full(sweep.size, 1e-22),
                 "xqrefc.xl1": np.full(sweep.size, 16e-22)}
    rows = noise.element_table(sweep, densities)
    assert [row[0] for row in rows] == ["xqrefc.xl1", "xamp.xdi1", "xqref.xa4", "xtail.xtail"]
    assert [row[1] for row in rows] == ["none", "bias_amplitude", "bias_tail", "vco"]
    flicker = dict((row[0], row[2]) for row in rows)["xqref.xa4"]
    assert flicker == pytest.approx(np.sqrt(9e-22 * 1e6 / np.array(noise.SPOTS)), rel=1e-6)
    noise.write_elements(tmp_path / "tail_elements.csv", rows)
    lines = (tmp_path / "tail_elements.csv").read_text().splitlines()
    assert lines[0] == "element,line,pa_rthz_100k,pa_rthz_1000k,pa_rthz_3000k,pa_rthz_10000k"
    assert lines[2] == "xamp.xdi1,bias_amplitude,20.00,20.00,20.00,20.00"


def test_element_table_needs_the_spots():
    with pytest.raises(noise.NoiseError):
        noise.element_table(np.logspace(5.5, 8, 11), {"xamp.xdi1": np.ones(11)})
    with pytest.raises(noise.NoiseError):
        noise.element_table(np.logspace(4, 8, 11), {})


def test_tap_deck_keeps_qref_out_of_the_tap():
    deck = noise.tap_deck(DeckContext(), LOCK)
    assert "xtap   vdd 0 ib_reg vqc vtap tap_reg" in deck
    assert " t3 vqc 0 vco_core" in deck and "xamp   p n vtap vqc ibasec " in deck
    densities = {"xtap.xm": 1.0, "xbias.xm": 2.0, "xqref.xm": 4.0, "xqrefc.xm": 8.0,
                 "xbiasc.xm": 16.0, "xamp.xm": 32.0}
    assert noise.group(densities, include=noise.TAP_GROUP) == 3.0


def test_rail_deck_loads_vq_with_every_block():
    deck = noise.rail_deck(DeckContext(), LOCK)
    for load in ("xtap   vdd 0 ib_reg vq vtap tap_reg", "xamp   p n vtap vq ibase ",
                 " t3 vq 0 vco_core", " ib_reg vq vdd 0 lf"):
        assert load in deck
    assert "xqrefc" not in deck
    assert "noise v(vq) vnin dec" in deck
    densities = {"xtap.xm": 1.0, "xbias.xm": 2.0, "xqref.xm": 4.0, "xlf.xr": 8.0}
    assert noise.group(densities, include=noise.REFERENCES) == 6.0


# ----------------------------------------------------------------------------
#  Tail deck's operating point
# ----------------------------------------------------------------------------

POINT = {"tail_vint": 0.9170, "tail_det": 0.7452, "tail_input": 0.003, "tail_peak": 0.31,
         "tail_current": 6.1e-3}


def test_tail_point_known_answer():
    current, balance, peak = noise.tail_point(POINT, LOCK["preset"])
    assert current == pytest.approx(6.1e-3)
    assert balance == pytest.approx(0.003)
    assert peak == pytest.approx(0.31)


@pytest.mark.parametrize("name, value", [("tail_vint", 0.9700), ("tail_vint", 0.8500),
                                         ("tail_input", -0.008), ("tail_input", 0.008),
                                         ("tail_current", -6.1e-3), ("tail_current", 0.0),
                                         ("tail_peak", -0.02)])
def test_tail_point_out_of_place_fails(name, value):
    found = dict(POINT)
    found[name] = value
    with pytest.raises(noise.NoiseError):
        noise.tail_point(found, LOCK["preset"])


@pytest.mark.parametrize("name", ["tail_vint", "tail_input", "tail_peak", "tail_current"])
def test_tail_point_missing_value_fails(name):
    found = dict(POINT)
    del found[name]
    with pytest.raises(noise.sim.SimError):
        noise.tail_point(found, LOCK["preset"])


# ----------------------------------------------------------------------------
#  Bias lines
# ----------------------------------------------------------------------------

def write_noise(path, elements, freq=(5e3, 1e8)):
    """An ASCII noise file of flat densities (V^2/Hz), one resistor an element."""
    names = ["frequency"] + ["onoise_r.%s.rbody" % element for element in elements]
    names.append("onoise_spectrum")
    densities = list(elements.values())
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % len(freq), "Variables:"]
    lines += ["\t%d\t%s\tvoltage-density" % (index, name) for index, name in enumerate(names)]
    lines.append("Values:")
    for index, value in enumerate(freq):
        column = [value] + [math.sqrt(density) for density in densities]
        column.append(math.sqrt(sum(densities)))
        lines.append(" %d\t%.6e" % (index, column[0]))
        lines += ["\t%.6e" % entry for entry in column[1:]]
    path.write_text("\n".join(lines) + "\n")


TAIL_ELEMENTS = {"xtail.xtail.xm": 64e-18, "xamp.xaa": 4e-18, "xbias.xm": 1e-18,
                 "xqref.xq": 2e-18, "xqrefc.xq": 8e-18, "xbiasc.xm": 16e-18}


def test_tail_lines_split_the_amplitude_loop(tmp_path):
    write_noise(tmp_path / "tail_offset.raw", TAIL_ELEMENTS)
    freq = noise.grid()
    isf_tail = (np.array([2e9, 0.0, 0.0]),)
    tail = noise.tail_bias_spectrum(freq, isf_tail, tmp_path,
                                    exclude=noise.AMPLITUDE_PATH + noise.COPIES)
    amplitude = noise.tail_bias_spectrum(freq, isf_tail, tmp_path, include=noise.AMPLITUDE_PATH)
    omega = 2 * math.pi * freq
    assert tail == pytest.approx(4e18 * 3e-18 / omega ** 2, rel=1e-6)
    assert amplitude == pytest.approx(4e18 * 4e-18 / omega ** 2, rel=1e-6)


def test_tail_line_with_no_element_fails(tmp_path):
    write_noise(tmp_path / "tail_offset.raw", {"xtail.xtail.xm": 64e-18})
    with pytest.raises(noise.NoiseError):
        noise.tail_bias_spectrum(noise.grid(), (np.array([2e9]),), tmp_path,
                                 include=noise.AMPLITUDE_PATH)


def test_rail_line_known_answer(tmp_path):
    write_noise(tmp_path / "rail_offset.raw", {"xqref.xr": 3e-16, "xbias.xm": 1e-16,
                                               "xlf.xr": 5e-16})
    freq = noise.grid()
    rail = noise.voltage_spectrum(freq, tmp_path, "rail", noise.REFERENCES, -250e6)
    assert rail == pytest.approx(6.25e16 * 4e-16 / freq ** 2, rel=1e-6)


def test_rail_line_without_its_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.voltage_spectrum(noise.grid(), tmp_path, "rail", noise.REFERENCES, -250e6)


# ----------------------------------------------------------------------------
#  Spectra file
# ----------------------------------------------------------------------------

def test_spectra_columns_follow_the_parts(tmp_path):
    freq = np.array([1e4, 1e6])
    parts = {"vco": {"vco": np.array([2e-10, 2e-12])},
             "bias": {"bias_tail": np.array([1e-10, 1e-12]),
                      "bias_vq": np.array([3e-10, 3e-12])}}
    total = np.array([6e-10, 6e-12])
    noise.write_spectra(tmp_path / "pn.csv", freq, parts, total)
    rows = (tmp_path / "pn.csv").read_text().splitlines()
    assert rows[0] == ("freq_hz,vco_dbc_hz,bias_dbc_hz,bias_tail_dbc_hz,bias_vq_dbc_hz,"
                       "total_dbc_hz")
    first = [float(value) for value in rows[1].split(",")]
    assert first[2] == pytest.approx(10 * math.log10(2e-10), abs=1e-3)
    assert first[3] == pytest.approx(10 * math.log10(0.5e-10), abs=1e-3)
    assert first[5] == pytest.approx(10 * math.log10(3e-10), abs=1e-3)


def test_spectra_columns_with_a_repeated_name_fail():
    parts = {"vco": {"vco": 1.0}, "bias": {"vco": 1.0, "bias_vq": 1.0}}
    with pytest.raises(noise.NoiseError):
        noise.spectra_columns(parts, 3.0)


def test_spectra_columns_of_an_empty_part_fail():
    with pytest.raises(noise.NoiseError):
        noise.spectra_columns({"vco": {}}, 1.0)

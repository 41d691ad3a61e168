# ----------------------------------------------------------------------------
#  test_pump.py    figures of the pump and phase error benches
# ----------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np
import pytest

import measure
import pfd_cp
import pump
import sim

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8


# pump currents

def held_currents(up_ua, down_ua):
    """What the holding sources read: up alone, then both on."""
    found = {}
    for label, _ in pump.WINDOW:
        found["up_%s" % label] = up_ua * 1e-6
        found["net_%s" % label] = (up_ua - down_ua) * 1e-6
    return found


def test_pump_currents_recovers_up_and_down():
    currents = pump.pump_currents(held_currents(400.0, 380.0))
    assert currents["mid"][0] == pytest.approx(400.0)
    assert currents["mid"][1] == pytest.approx(380.0)


def test_pump_currents_keeps_the_sign_of_the_net_current():
    currents = pump.pump_currents(held_currents(380.0, 400.0))
    assert currents["lo"] == pytest.approx((380.0, 400.0))


def test_pump_currents_needs_every_voltage():
    found = held_currents(400.0, 400.0)
    del found["net_hi"]
    with pytest.raises(sim.SimError):
        pump.pump_currents(found)


def test_mismatch_takes_the_worst_pair_in_either_order():
    pairs = [(400.0, 396.0), (400.0, 420.0), (410.0, 410.0)]
    assert pump.mismatch_pct(pairs) == pytest.approx(100 * 20 / 410)
    assert pump.mismatch_pct(pairs[::-1]) == pytest.approx(100 * 20 / 410)
    assert pump.mismatch_pct([(420.0, 400.0)]) == pytest.approx(100 * 20 / 410)


def test_mismatch_rejects_missing_or_dead_currents():
    with pytest.raises(sim.SimError):
        pump.mismatch_pct([])
    with pytest.raises(sim.SimError):
        pump.mismatch_pct([(0.0, 0.0)])


# pulse widths and ripple

def pulse_train(widths, period=10e-9, first=2e-9, step=1e-12):
    stop = first + period * len(widths) + period / 2
    times = np.arange(0, stop, step)
    values = np.zeros_like(times)
    for index, width in enumerate(widths):
        start = first + index * period
        values[(times >= start) & (times < start + width)] = VDD
    return times, values


def test_pulse_widths_reads_each_pulse():
    times, values = pulse_train([250e-12, 300e-12, 350e-12])
    widths = pump.pulse_widths(times, values, VDD / 2, 0)
    assert widths == pytest.approx([250e-12, 300e-12, 350e-12], abs=2e-12)


def test_pulse_widths_skips_pulses_before_start():
    times, values = pulse_train([900e-12, 200e-12])
    widths = pump.pulse_widths(times, values, VDD / 2, 5e-9)
    assert widths == pytest.approx([200e-12], abs=2e-12)


def test_pulse_widths_needs_a_whole_pulse():
    times = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        pump.pulse_widths(times, np.zeros_like(times), VDD / 2, 0)


def ripple_table(up_width, down_width, ripple):
    times, up = pulse_train([up_width] * 8)
    _, down = pulse_train([down_width] * 8)
    vctrl = 0.85 + ripple / 2 * np.sin(2 * np.pi * times / 10e-9)
    return np.column_stack([times, vctrl, times, up, times, down])


def test_ripple_figures_reads_swing_and_narrower_pulse_in_either_order():
    ripple, reset = pump.ripple_figures(ripple_table(250e-12, 400e-12, 2e-3), VDD)
    assert ripple == pytest.approx(2e-3, rel=0.01)
    assert reset == pytest.approx(250e-12, abs=2e-12)
    _, reset = pump.ripple_figures(ripple_table(400e-12, 250e-12, 2e-3), VDD)
    assert reset == pytest.approx(250e-12, abs=2e-12)


def test_ripple_figures_rejects_a_short_table():
    table = sim.read_table(CASES / "pump_ripple_two_columns.txt")
    with pytest.raises(measure.MeasureError):
        pump.ripple_figures(table, VDD)


# filter values

def admittance(frequency, r1, c1, c2, r3):
    w = 2 * math.pi * frequency
    return 1 / r3 + 1j * w * c2 + 1 / (r1 + 1 / (1j * w * c1))


def test_filter_values_recovers_the_network():
    r1, c1, c2, r3 = 11e3, 60e-12, 0.6e-12, 2e3
    low, high = admittance(pump.F_LOW, r1, c1, c2, r3), admittance(pump.F_HIGH, r1, c1, c2, r3)
    found = pump.filter_values(low, pump.F_LOW, high, pump.F_HIGH, r3)
    assert found == pytest.approx((r1, c1, c2), rel=1e-3)


def test_filter_values_sees_a_tenfold_c2():
    low = admittance(pump.F_LOW, 11e3, 60e-12, 6e-12, 2e3)
    high = admittance(pump.F_HIGH, 11e3, 60e-12, 6e-12, 2e3)
    _, _, c2 = pump.filter_values(low, pump.F_LOW, high, pump.F_HIGH, 2e3)
    assert c2 == pytest.approx(6e-12, rel=1e-3)


def test_filter_values_rejects_swapped_frequencies():
    low = admittance(pump.F_LOW, 11e3, 60e-12, 0.6e-12, 2e3)
    high = admittance(pump.F_HIGH, 11e3, 60e-12, 0.6e-12, 2e3)
    with pytest.raises(sim.SimError):
        pump.filter_values(high, pump.F_HIGH, low, pump.F_LOW, 2e3)


def test_filter_values_rejects_a_node_without_c1():
    low = 1 / 2e3 + 1 / 11e3 + 1j * 2 * math.pi * pump.F_LOW * 0.6e-12
    high = 1 / 2e3 + 1 / 11e3 + 1j * 2 * math.pi * pump.F_HIGH * 0.6e-12
    with pytest.raises(sim.SimError):
        pump.filter_values(low, pump.F_LOW, high, pump.F_HIGH, 2e3)


def test_filter_values_rejects_not_a_number():
    nan = complex(float("nan"), 0)
    high = admittance(pump.F_HIGH, 11e3, 60e-12, 0.6e-12, 2e3)
    with pytest.raises(sim.SimError):
        pump.filter_values(nan, pump.F_LOW, high, pump.F_HIGH, 2e3)


# static phase error

def charge(offset, zero=12e-12, current=400e-6):
    """Net charge into the held node; a late fb pumps charge out of it."""
    return -current * (offset - zero)


def test_zero_offset_finds_a_late_zero():
    points = [(offset, charge(offset)) for offset in (-50e-12, 50e-12, 12.5e-12)]
    assert pfd_cp.zero_offset(points) == (pytest.approx(12e-12, abs=0.1e-12), True)


def test_zero_offset_finds_an_early_zero_in_any_order():
    points = [(offset, charge(offset, zero=-30e-12)) for offset in (50e-12, -29e-12, -50e-12)]
    assert pfd_cp.zero_offset(points) == (pytest.approx(-30e-12, abs=0.1e-12), True)
    assert pfd_cp.zero_offset(points[::-1]) == (pytest.approx(-30e-12, abs=0.1e-12), True)


def test_zero_offset_flags_swapped_edges_in_any_order():
    points = [(offset, -charge(offset, zero=20e-12)) for offset in (-50e-12, 50e-12)]
    assert pfd_cp.zero_offset(points) == (pytest.approx(20e-12, abs=0.1e-12), False)
    assert pfd_cp.zero_offset(points[::-1]) == (pytest.approx(20e-12, abs=0.1e-12), False)


def test_zero_offset_fails_on_a_flat_charge():
    with pytest.raises(sim.SimError):
        pfd_cp.zero_offset([(-50e-12, 1e-15), (50e-12, 1e-15)])


def test_zero_offset_needs_two_distinct_runs():
    with pytest.raises(sim.SimError):
        pfd_cp.zero_offset([(0.0, 1e-15)])
    with pytest.raises(sim.SimError):
        pfd_cp.zero_offset([(10e-12, 1e-15), (10e-12, 2e-15)])


def test_worst_is_the_largest_magnitude_in_either_order():
    assert pfd_cp.worst([-30e-12, 12e-12, 5e-12]) == pytest.approx(30e-12)
    assert pfd_cp.worst([5e-12, 12e-12, -30e-12]) == pytest.approx(30e-12)
    assert pfd_cp.worst([12e-12, -3e-12]) == pytest.approx(12e-12)


def test_worst_needs_an_error():
    with pytest.raises(sim.SimError):
        pfd_cp.worst([])


# enable step

def enable_record(step_mv, at=40e-9, stop=100e-9, settle=5e-9, ripple_mv=0.0):
    times = np.arange(0, stop + 1e-9, 0.1e-9)
    vctrl = 0.85 + ripple_mv * 1e-3 * np.sin(2 * np.pi * times / 10e-9)
    after = times >= at
    vctrl[after] += step_mv * 1e-3 * np.exp(-(times[after] - at) / settle)
    return np.column_stack([times, vctrl])


def test_enable_step_reads_a_kick_of_either_sign():
    assert pump.enable_step(enable_record(8.0), 40e-9, 100e-9) == pytest.approx(8e-3, rel=0.01)
    assert pump.enable_step(enable_record(-3.0), 40e-9, 100e-9) == pytest.approx(3e-3, rel=0.01)


def test_enable_step_measures_from_the_mean_before_enable():
    # ripple averages out of the level, so only its peak adds to the step
    step = pump.enable_step(enable_record(0.0, ripple_mv=1.0), 40e-9, 100e-9)
    assert step == pytest.approx(1e-3, rel=0.02)


def test_enable_step_ignores_what_follows_the_window():
    table = enable_record(2.0)
    table[table[:, 0] > 80e-9, 1] += 0.05
    assert pump.enable_step(table, 40e-9, 75e-9) == pytest.approx(2e-3, rel=0.01)


def test_enable_step_needs_the_whole_window():
    with pytest.raises(measure.MeasureError):
        pump.enable_step(enable_record(2.0, stop=60e-9), 40e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        pump.enable_step(enable_record(2.0), 5e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        pump.enable_step(enable_record(2.0), 60e-9, 40e-9)
    with pytest.raises(measure.MeasureError):
        pump.enable_step(enable_record(2.0)[:, :1], 40e-9, 100e-9)


# periodic steady state and the current record

def test_settled_returns_the_last_period():
    assert pfd_cp.settled(-3.70e-15, -3.69e-15, 0.1e-15) == (pytest.approx(-3.70e-15), True)
    assert pfd_cp.settled(2.0e-15, 2.05e-15, 0.1e-15) == (pytest.approx(2.0e-15), True)


def test_settled_flags_a_charge_that_still_moves_either_way():
    assert pfd_cp.settled(19.09e-15, 18.94e-15, 0.1e-15) == (pytest.approx(19.09e-15), False)
    assert pfd_cp.settled(18.94e-15, 19.09e-15, 0.1e-15) == (pytest.approx(18.94e-15), False)


def test_settled_fails_on_a_charge_that_is_not_a_number():
    with pytest.raises(sim.SimError):
        pfd_cp.settled(float("nan"), 1e-15, 0.1e-15)


def test_period_windows_are_whole_and_quiet():
    start, stop = pfd_cp.period_window(pfd_cp.PERIODS - 1)
    assert stop - start == pytest.approx(pfd_cp.PERIOD)
    assert stop <= pfd_cp.STOP + 1e-15
    assert (start - pfd_cp.FIRST_EDGE) % pfd_cp.PERIOD == pytest.approx(pfd_cp.PERIOD - 1e-9)


def test_last_period_cuts_exactly_and_interpolates_the_ends():
    times = np.linspace(0, 31e-9, 311)
    table = np.column_stack([times, 1e-6 * times / 1e-9])
    cut_times, current = pfd_cp.last_period(table, 20.95e-9, 30.95e-9)
    assert cut_times[0] == pytest.approx(20.95e-9) and cut_times[-1] == pytest.approx(30.95e-9)
    assert current[0] == pytest.approx(20.95e-6) and current[-1] == pytest.approx(30.95e-6)


def test_last_period_needs_the_whole_period():
    times = np.linspace(0, 25e-9, 251)
    with pytest.raises(sim.SimError):
        pfd_cp.last_period(np.column_stack([times, times]), 20.95e-9, 30.95e-9)
    with pytest.raises(sim.SimError):
        pfd_cp.last_period(np.column_stack([times]), 1e-9, 11e-9)


# one run of the pump a window level

def pump_context(tmp_path):
    return sim.Context(header="header.spice", netlist="cells.spice", workdir=tmp_path,
                       corner="tt", vdd=VDD, temp=27.0, root=tmp_path)


def test_level_deck_holds_its_own_level_only(tmp_path):
    (label, level), other = pfd_cp.WINDOW[0], pfd_cp.WINDOW[1][0]
    text = pfd_cp.deck(pump_context(tmp_path), ((label, level),))
    assert "alterparam vout = %.6g" % level in text
    assert "q_%s_2" % label in text
    assert "q_%s_" % other not in text
    assert "wrdata steady_%s.txt" % label in text


def control_lines(text):
    return text.split(".control\n")[1].split(".endc")[0].splitlines()


def test_level_runs_stop_two_ns_after_the_third_edge(tmp_path):
    lines = control_lines(pfd_cp.deck(pump_context(tmp_path), (("lo", pfd_cp.window.V_LO),)))
    assert [line for line in lines if line.startswith("tran")] == ["tran 1e-11 2.4e-08"] * 3
    assert lines.count("meas tran charge integ i(vsense) from=1.4e-08 to=2.4e-08") == 3
    assert lines.count("meas tran previous integ i(vsense) from=4e-09 to=1.4e-08") == 3
    assert lines.count("meas tran skew trig v(ref) val=0.9 rise=3 targ v(fb) val=0.9 rise=3") == 3
    assert lines.count("reset") == 3


def test_steady_run_keeps_its_periods(tmp_path):
    lines = control_lines(pfd_cp.steady_deck(pump_context(tmp_path), pfd_cp.window.V_MID,
                                             "steady.txt"))
    assert "tran 1e-11 3.1e-08" in lines
    assert "meas tran charge integ i(vsense) from=2.1e-08 to=3.1e-08" in lines
    assert "meas tran previous integ i(vsense) from=1.1e-08 to=2.1e-08" in lines


def test_level_windows_are_whole_periods_after_the_first_edge():
    assert pfd_cp.level_window(pfd_cp.PERIODS - 1) == (14e-9, 24e-9)
    assert pfd_cp.level_window(pfd_cp.PERIODS - 2) == (4e-9, 14e-9)
    for edge in (1, 2, 5):
        start, stop = pfd_cp.level_window(edge)
        assert stop - start == pytest.approx(pfd_cp.PERIOD)
        assert start > pfd_cp.FIRST_EDGE
        assert stop - (pfd_cp.FIRST_EDGE + edge * pfd_cp.PERIOD) == pytest.approx(pfd_cp.TAIL)


def charge_pulses(charges_fc, stop, width=1.5e-9, step=10e-12):
    """Current of one square pulse of each charge, starting at each reference edge."""
    times = np.round(np.arange(0, stop + step / 2, step), 15)
    current = np.zeros_like(times)
    for index, charge in enumerate(charges_fc):
        edge = pfd_cp.FIRST_EDGE + index * pfd_cp.PERIOD
        on = (times > edge) & (times < edge + width)
        current[on] = charge * 1e-15 / width
    return np.column_stack([times, current])


def test_level_windows_hold_one_whole_pulse_each():
    # an edge that still drifts must show in the earlier window, not leak into the last
    table = charge_pulses([9.0, 3.0, 1.0], pfd_cp.level_window(2)[1])
    charges = []
    for edge in (1, 2):
        times, current = pfd_cp.last_period(table, *pfd_cp.level_window(edge))
        charges.append(np.trapezoid(current, times) * 1e15)
    assert charges == [pytest.approx(3.0, rel=0.01), pytest.approx(1.0, rel=0.01)]


def test_level_window_needs_the_whole_run():
    table = charge_pulses([1.0, 1.0, 1.0], 23e-9)
    with pytest.raises(sim.SimError):
        pfd_cp.last_period(table, *pfd_cp.level_window(2))


def start_raw(nodes, time=0.0):
    """An ASCII raw file as ngspice writes it, with one point of nodes and a
    branch current, then a second point that must not be read."""
    names = ["time"] + ["v(%s)" % name for name in nodes] + ["i(vdd)"]
    kinds = ["time"] + ["voltage"] * len(nodes) + ["current"]
    first = [time] + list(nodes.values()) + [-1.3e-3]
    second = [1e-13] + [value + 0.5 for value in nodes.values()] + [-1.2e-3]
    lines = ["Title: * pfd and cp, operating points of the window levels",
             "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: 2", "Variables:"]
    lines += ["\t%d\t%s\t%s" % (index, name, kind)
              for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for index, point in enumerate((first, second)):
        lines.append(" %d\t%.15e" % (index, point[0]))
        lines += ["\t%.15e" % value for value in point[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


START_NODES = {"vdd": 1.8, "xcp.dum": 0.4256991234567891,
               "m.xcp.xa1.msky130_fd_pr__nfet_01v8#body": 0.0, "xpfd.qu": 0.0}


def test_read_start_takes_the_first_point_less_internal_nodes(tmp_path):
    path = tmp_path / "start_lo.raw"
    path.write_text(start_raw(START_NODES))
    assert pfd_cp.read_start(path) == {"vdd": 1.8, "xcp.dum": 0.4256991234567891,
                                       "xpfd.qu": 0.0}


def test_read_start_fails_on_a_missing_or_broken_file(tmp_path):
    path = tmp_path / "start_lo.raw"
    with pytest.raises(sim.SimError):
        pfd_cp.read_start(path)
    text = start_raw(START_NODES)
    for broken in (text.split("Values:")[0],
                   text.replace("4.256991234567891e-01", "4.2569912x4567891e-01"),
                   text.split("\t1.800000000000000e+00")[0],
                   start_raw(START_NODES, time=1e-13),
                   start_raw({"xcp.dum": float("nan")}),
                   start_raw({})):
        path.write_text(broken)
        with pytest.raises(sim.SimError):
            pfd_cp.read_start(path)


def test_held_nets_are_the_top_level_sources_nets():
    assert pfd_cp.held_nets(pfd_cp.circuit()) == {"vdd", "refs", "fbs", "hold", "out",
                                                  "lfcp", "lfvc"}
    assert pfd_cp.held_nets("xbias vdd 0 vdd a b c d e bias\nr1 a 0 1k\n") == set()


def test_pin_lines_choose_each_levels_value_to_the_last_digit():
    points = [{"a": 0.1, "b": 1.8, "c": 1 / 3}, {"a": 0.2, "b": 1.8, "c": 2 / 3},
              {"a": 0.3, "b": 1.8, "c": 0.123456789012345678}]
    lines = pfd_cp.pin_lines(points, {"b"}).splitlines()
    assert [line.split("=")[0] for line in lines] == [".ic v(a)", ".ic v(c)"]
    expression = lines[1].split("={")[1].rstrip("}")
    for index, nodes in enumerate(points):
        # numparam's own ternary, written the Python way
        text = expression.replace(pfd_cp.START_LEVEL, str(index))
        while "?" in text:
            text = re.sub(r"(\d+)==(\d+) \? ([^ ]+) : \((.*)\)$",
                          lambda match: match.group(3) if match.group(1) == match.group(2)
                          else match.group(4), text)
        assert float(text) == nodes["c"]


def test_pin_lines_need_the_same_nodes_at_every_level():
    with pytest.raises(sim.SimError):
        pfd_cp.pin_lines([{"a": 0.1}, {"b": 0.1}], set())
    with pytest.raises(sim.SimError):
        pfd_cp.pin_lines([], set())
    with pytest.raises(sim.SimError):
        pfd_cp.pin_lines([{}], set())


def test_start_deck_shares_the_level_decks_circuit(tmp_path):
    ctx = pump_context(tmp_path)
    start = pfd_cp.start_deck(ctx)
    level = pfd_cp.deck(ctx, pfd_cp.WINDOW, ".ic v(xpfd.qu)={start_level==0 ? 0 : (0)}\n")
    # the mismatch of a sample follows the order of the devices
    assert pfd_cp.circuit() in start
    assert pfd_cp.circuit("") in level and pfd_cp.PFD_START not in level
    lines = control_lines(start)
    for label, value in pfd_cp.WINDOW:
        at = lines.index("alterparam vout = %.6g" % value)
        assert lines[at + 1:at + 4] == ["reset", "tran 1e-11 1e-11", "write start_%s.raw" % label]
    for index, (label, value) in enumerate(pfd_cp.WINDOW):
        lines = control_lines(level)
        at = lines.index("alterparam vout = %.6g" % value)
        assert lines[at + 1] == "alterparam start_level = %d" % index


def test_start_runs_read_and_remove_each_levels_operating_point(tmp_path, monkeypatch):
    seen = []

    def fake_run(deck, name, workdir):
        seen.append(name)
        if name == "pfd_cp_filter":
            return "zt_re = 1200\nzt_im = -300\n"
        for index, (label, _) in enumerate(pfd_cp.WINDOW):
            nodes = {"xcp.dum": 0.4 + index / 10, "vdd": 1.8}
            (pathlib.Path(workdir) / ("start_%s.raw" % label)).write_text(start_raw(nodes))
        return ""

    monkeypatch.setattr(pfd_cp.sim, "run", fake_run)
    found, points = pfd_cp.start_runs(pump_context(tmp_path))
    assert sorted(seen) == ["pfd_cp_filter", "pfd_cp_start"]
    assert found == {"zt_re": 1200, "zt_im": -300}
    assert [nodes["xcp.dum"] for nodes in points] == pytest.approx([0.4, 0.5, 0.6])
    assert not list(tmp_path.glob("*.raw"))


def test_start_runs_fail_without_a_levels_operating_point(tmp_path, monkeypatch):
    # a file left by an earlier run in the folder must not stand in
    (tmp_path / "start_hi.raw").write_text(start_raw({"a": 0.7}))

    def fake_run(deck, name, workdir):
        if name == "pfd_cp_start":
            for label in ("lo", "mid"):
                path = pathlib.Path(workdir) / ("start_%s.raw" % label)
                path.write_text(start_raw({"a": 0.5}))
        return "zt_re = 1\nzt_im = 0\n"

    monkeypatch.setattr(pfd_cp.sim, "run", fake_run)
    with pytest.raises(sim.SimError):
        pfd_cp.start_runs(pump_context(tmp_path))


def test_level_runs_pin_every_node_that_no_source_holds(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, name, workdir):
        decks.append(deck)
        return "charge = 9\nq_lo_0 = 1e-15\nq_hi_2 = 2e-17\n"

    monkeypatch.setattr(pfd_cp.sim, "run", fake_run)
    points = [{"vdd": 1.8, "xcp.dum": value} for value in (0.4, 0.5, 0.6)]
    found = pfd_cp.level_runs(pump_context(tmp_path), points)
    assert found["q_lo_0"] == 1e-15 and found["q_hi_2"] == 2e-17
    assert ".ic v(xcp.dum)={start_level==0 ? 0.40000000000000002 : (start_level==1 ? " \
        "0.5 : (0.59999999999999998))}" in decks[0]
    assert ".ic v(vdd)" not in decks[0]


def test_level_runs_fail_with_a_failed_run(tmp_path, monkeypatch):
    def fake_run(deck, name, workdir):
        raise sim.SimError("pfd_cp failed")

    monkeypatch.setattr(pfd_cp.sim, "run", fake_run)
    with pytest.raises(sim.SimError):
        pfd_cp.level_runs(pump_context(tmp_path), [{"a": 0.1}] * 3)


# parts for the loop model

def canned_runs(monkeypatch, tmp_path, currents):
    """sim.run answered from canned figures, with the names of the decks run."""
    network = {"r3": 2e3, "rout": 360.0, "vlo_v": 0.43, "vmid_v": 0.81, "vhi_v": 1.19,
               "vicp_v": 0.2, "y_c3_im": 2 * math.pi * pump.F_C3 * 0.2e-12}
    for name, frequency in (("low", pump.F_LOW), ("high", pump.F_HIGH)):
        value = admittance(frequency, 11e3, 60e-12, 0.6e-12, 2e3)
        network["y_%s_re" % name], network["y_%s_im" % name] = value.real, value.imag
    answers = {"pump_currents": currents, "pump_filter": network,
               "pump_clamp": {"pump_at": 1.19, "c1_at": 1.18, "vhi_at": 1.19}}
    names = []

    def run(deck, name, workdir):
        names.append(name)
        return "".join("%s = %.9g\n" % item for item in answers.get(name, {}).items())

    monkeypatch.setattr(sim, "run", run)
    monkeypatch.setattr(sim, "read_table", lambda path: [[0.0, 0.0]])
    monkeypatch.setattr(pump, "ripple_figures", lambda table, vdd: (2e-3, 230e-12))
    monkeypatch.setattr(pump, "enable_step", lambda table, start, stop: 0.3e-3)
    monkeypatch.setattr(pump, "steady_current", lambda ctx, pulses=False: -0.5e-15)
    monkeypatch.setattr(pump, "steady_reset", lambda ctx: 232e-12)
    ctx = sim.Context(header="header.spice", netlist="cells.spice", workdir=tmp_path,
                      corner="tt", vdd=VDD, temp=27, root=tmp_path)
    return ctx, names


def test_model_parts_give_the_model_its_figures_without_the_clamp_and_enable_runs(
        monkeypatch, tmp_path):
    ctx, names = canned_runs(monkeypatch, tmp_path, held_currents(400.0, 380.0))
    figures = pump.model_parts(ctx)
    assert names == ["pump_currents", "pump_ripple", "pump_filter"]
    assert (figures["icp_up_ua"], figures["icp_dn_ua"]) == pytest.approx((400.0, 380.0))
    assert figures["pfd_reset_ps"] == pytest.approx(230)
    assert figures["clamp_rout_ohm"] == pytest.approx(360)
    assert figures["c1_pf"] == pytest.approx(60, rel=1e-3)
    assert figures["c2_pf"] == pytest.approx(0.6, rel=1e-3)
    assert (figures["vlo_v"], figures["vmid_v"], figures["vhi_v"]) == \
        pytest.approx((0.43, 0.81, 1.19))
    assert figures["steady_charge_fc"] == pytest.approx(-0.5)


def test_model_parts_without_ripple_read_the_reset_from_the_steady_run(monkeypatch, tmp_path):
    ctx, names = canned_runs(monkeypatch, tmp_path, held_currents(400.0, 380.0))
    seen = []
    monkeypatch.setattr(pump, "steady_current",
                        lambda ctx, pulses=False: seen.append(pulses) or -0.5e-15)
    figures = pump.model_parts(ctx, ripple=False)
    assert names == ["pump_currents", "pump_filter"]
    assert seen == [True]
    assert figures["pfd_reset_ps"] == pytest.approx(232)
    assert "cp_ripple_mv" not in figures
    assert figures["steady_charge_fc"] == pytest.approx(-0.5)


def test_filter_deck_is_solved_by_klu(tmp_path):
    text = pump.filter_deck(pump_context(tmp_path))
    assert "\n.options klu\n" in text.split(".control")[0]


def test_steady_deck_writes_the_pfd_outputs_only_when_asked(tmp_path):
    plain = control_lines(pfd_cp.steady_deck(pump_context(tmp_path), pfd_cp.window.V_MID,
                                             "steady.txt"))
    asked = control_lines(pfd_cp.steady_deck(pump_context(tmp_path), pfd_cp.window.V_MID,
                                             "steady.txt", pump.PULSE_FILE))
    assert [line for line in asked if line not in plain] == \
        ["wrdata %s v(up) v(dn)" % pump.PULSE_FILE]
    assert "wrdata steady.txt -i(vsense)" in plain


def test_steady_run_clears_an_old_pulse_file(tmp_path, monkeypatch):
    (tmp_path / pump.PULSE_FILE).write_text("0 0 0 0\n")
    decks = []

    def run(deck, name, workdir):
        decks.append(deck)
        raise sim.SimError("pump_steady failed")

    monkeypatch.setattr(sim, "run", run)
    with pytest.raises(sim.SimError):
        pump.steady_current(pump_context(tmp_path), pulses=True)
    assert not (tmp_path / pump.PULSE_FILE).exists()
    assert "wrdata %s v(up) v(dn)" % pump.PULSE_FILE in decks[0]


def test_steady_reset_reads_the_last_period(tmp_path):
    # the pulses of the last period are narrower than the first ones
    times, up = pulse_train([300e-12, 300e-12, 240e-12], first=pfd_cp.FIRST_EDGE)
    _, down = pulse_train([420e-12, 420e-12, 430e-12], first=pfd_cp.FIRST_EDGE)
    np.savetxt(tmp_path / pump.PULSE_FILE, np.column_stack([times, up, times, down]))
    ctx = pump_context(tmp_path)
    assert pump.steady_reset(ctx) == pytest.approx(240e-12, abs=2e-12)
    np.savetxt(tmp_path / pump.PULSE_FILE, np.column_stack([times, up]))
    with pytest.raises(sim.SimError):
        pump.steady_reset(ctx)
    (tmp_path / pump.PULSE_FILE).unlink()
    with pytest.raises(sim.SimError, match="wrote no"):
        pump.steady_reset(ctx)


def test_run_adds_the_clamp_and_enable_figures(monkeypatch, tmp_path):
    ctx, names = canned_runs(monkeypatch, tmp_path, held_currents(400.0, 380.0))
    figures = pump.run(ctx)
    assert names == ["pump_currents", "pump_ripple", "pump_filter", "pump_clamp", "pump_enable"]
    assert figures["clamp_c1_error_mv"] == pytest.approx(10)
    assert figures["vctrl_enable_step_mv"] == pytest.approx(0.3)
    assert set(pump.model_parts(ctx)) < set(figures)


def test_model_parts_fail_on_a_missing_current(monkeypatch, tmp_path):
    currents = held_currents(400.0, 380.0)
    del currents["up_mid"]
    ctx, _ = canned_runs(monkeypatch, tmp_path, currents)
    with pytest.raises(sim.SimError):
        pump.model_parts(ctx)

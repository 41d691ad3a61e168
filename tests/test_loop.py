# ----------------------------------------------------------------------------
#  test_loop.py    figures of the closed-loop bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import loop
import measure
import sim

VDD = 1.8


def clock(edges, stop, step=10e-12, width=5e-9):
    """Square wave that rises at each edge time and stays high for width."""
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for edge in edges:
        values[(time >= edge) & (time < edge + width)] = VDD
    return time, values


def reference_and_feedback(errors, start=5e-9):
    ref_edges = start + np.arange(len(errors)) / loop.F_REF
    stop = ref_edges[-1] + 8e-9
    time, reference = clock(ref_edges, stop)
    _, feedback = clock(ref_edges + np.asarray(errors), stop)
    return time, reference, feedback


# settled phase

def test_settled_phase_finds_the_largest_error_late_in_the_run():
    errors = np.full(40, 20e-12)
    errors[-3] = -35e-12
    time, reference, feedback = reference_and_feedback(errors)
    assert loop.settled_phase(time, reference, feedback, VDD / 2) == \
        pytest.approx(35e-12, abs=11e-12)


def test_settled_phase_finds_the_largest_error_early_in_the_window():
    errors = np.full(40, 20e-12)
    errors[12] = 35e-12
    time, reference, feedback = reference_and_feedback(errors)
    assert loop.settled_phase(time, reference, feedback, VDD / 2) == \
        pytest.approx(35e-12, abs=11e-12)


def test_settled_phase_ignores_cycles_before_the_window():
    errors = np.full(40, 10e-12)
    errors[5] = 500e-12
    time, reference, feedback = reference_and_feedback(errors)
    assert loop.settled_phase(time, reference, feedback, VDD / 2) < 25e-12


def test_settled_phase_needs_thirty_cycles_of_both_clocks():
    time, reference, feedback = reference_and_feedback(np.zeros(20))
    with pytest.raises(measure.MeasureError):
        loop.settled_phase(time, reference, feedback, VDD / 2)
    time, reference, _ = reference_and_feedback(np.zeros(40))
    with pytest.raises(measure.MeasureError):
        loop.settled_phase(time, reference, np.zeros_like(time), VDD / 2)


def test_phase_errors_keep_their_sign():
    time, reference, feedback = reference_and_feedback(np.full(10, -0.5e-9))
    edges, errors = loop.phase_errors(time, reference, feedback, VDD / 2)
    assert errors == pytest.approx(np.full(10, -0.5e-9), abs=11e-12)
    assert edges[0] == pytest.approx(5e-9, abs=11e-12)


# output frequency

@pytest.mark.parametrize("ppm", [150.0, -150.0])
def test_frequency_error_has_its_sign(ppm):
    frequency = loop.F_OUT * (1 + ppm * 1e-6)
    time = np.linspace(0, 40e-9, 40001)
    positive = 1.2 + 0.2 * np.sin(2 * np.pi * frequency * time)
    negative = 1.2 - 0.2 * np.sin(2 * np.pi * frequency * time)
    error = loop.frequency_error_ppm(time, positive, negative, 1e-9, 40e-9)
    assert error == pytest.approx(ppm, abs=5)


# swings

def growing_sine(rising):
    time = np.linspace(0, 20e-9, 20001)
    envelope = 0.1 + 0.2 * time / time[-1]
    if not rising:
        envelope = envelope[::-1]
    return time, envelope * np.sin(2 * np.pi * 1e9 * time)


@pytest.mark.parametrize("rising", [True, False])
def test_smallest_cycle_swing_picks_the_smallest_in_either_order(rising):
    time, values = growing_sine(rising)
    swing = loop.smallest_cycle_swing(time, values, 0, 20e-9, 0.0)
    assert swing == pytest.approx(0.23, abs=0.01)


def test_smallest_cycle_swing_needs_whole_periods():
    time, values = growing_sine(True)
    with pytest.raises(measure.MeasureError):
        loop.smallest_cycle_swing(time, values, 0, 1.5e-9, 0.0)


# power

def test_mean_power_from_the_supply_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(np.arange(101) % 2 == 0, -8e-3, -12e-3)
    assert loop.mean_power(time, current, VDD, 0, 10e-9) == pytest.approx(18e-3, rel=0.02)


def test_mean_power_refuses_a_supply_that_sinks():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        loop.mean_power(time, np.full(101, 1e-3), VDD, 0, 10e-9)


# alignment

def test_align_puts_the_reference_edge_after_a_feedback_edge():
    fb_edges = 3e-9 + np.arange(12) / loop.F_REF
    ref_edges = 5e-9 + 0.8e-9 + np.arange(12) / loop.F_REF
    stop = 125e-9
    time, feedback = clock(fb_edges, stop)
    _, reference = clock(ref_edges, stop)
    ref_delay, enable_at = loop.align({"time": time, "fb": feedback, "clk_ref": reference}, VDD)
    edge_at_pfd = ref_delay + 0.8e-9
    assert (edge_at_pfd - fb_edges[0]) % (1 / loop.F_REF) == \
        pytest.approx(loop.PHASE_STEP, abs=2e-11)
    assert (enable_at - fb_edges[0]) % (1 / loop.F_REF) == pytest.approx(5e-9, abs=2e-11)


# settled mean and drift

def settling(start_ps, final_ps, cycles=160, per_cycle_ps=0.0):
    """Reference edges and errors that step from start to final, then move
    by per_cycle_ps each cycle."""
    edges = 5e-9 + np.arange(cycles) / loop.F_REF
    errors = np.full(cycles, final_ps) + per_cycle_ps * np.arange(cycles)
    errors[:20] = start_ps
    return edges, errors * 1e-12


def test_settled_mean_keeps_the_sign():
    edges, errors = settling(500, -12)
    assert loop.settled_mean(edges, errors) == pytest.approx(-12e-12)
    edges, errors = settling(-500, 7)
    assert loop.settled_mean(edges, errors) == pytest.approx(7e-12)


def test_settled_mean_averages_the_last_ten():
    edges, errors = settling(0, 0)
    errors[-10:] = np.arange(10) * 1e-12
    errors[-11] = 100e-12
    assert loop.settled_mean(edges, errors) == pytest.approx(4.5e-12)


def test_steady_error_has_no_drift():
    edges, errors = settling(300, -25)
    assert loop.phase_drift(edges, errors) == pytest.approx(0, abs=1e-18)


def test_drift_over_thirty_cycles_either_way():
    # 0.3 us is 30 cycles, so 0.05 ps a cycle moves the mean by 1.5 ps
    edges, errors = settling(0, -20, per_cycle_ps=-0.05)
    assert loop.phase_drift(edges, errors) == pytest.approx(1.5e-12, rel=1e-6)
    edges, errors = settling(0, -20, per_cycle_ps=0.05)
    assert loop.phase_drift(edges, errors) == pytest.approx(1.5e-12, rel=1e-6)


def test_drift_finds_the_earlier_window_by_time():
    edges, errors = settling(0, -20, per_cycle_ps=0.1)
    keep = np.ones(edges.size, dtype=bool)
    keep[60] = False
    assert loop.phase_drift(edges[keep], errors[keep]) == pytest.approx(3e-12, rel=1e-6)


def test_drift_needs_the_earlier_cycles():
    edges, errors = settling(0, 0, cycles=35)
    with pytest.raises(measure.MeasureError):
        loop.phase_drift(edges, errors)
    edges, errors = settling(0, 0)
    keep = (edges < edges[-35]) | (edges > edges[-25])
    with pytest.raises(measure.MeasureError):
        loop.phase_drift(edges[keep], errors[keep])


def test_mean_and_drift_reject_garbled_input():
    edges, errors = settling(0, 0)
    with pytest.raises(measure.MeasureError):
        loop.settled_mean(edges[:5], errors[:5])
    with pytest.raises(measure.MeasureError):
        loop.settled_mean(edges, errors[:-1])
    errors[-2] = float("nan")
    with pytest.raises(measure.MeasureError):
        loop.settled_mean(edges, errors)
    edges, errors = settling(0, 0)
    errors[-32] = float("nan")
    with pytest.raises(measure.MeasureError):
        loop.phase_drift(edges, errors)


# decks and the aligning run

def context(tmp_path):
    return sim.Context(header="header.spice", netlist="cells.spice", workdir=tmp_path,
                       corner="tt", vdd=VDD, temp=27.0, root=tmp_path)


def test_deck_starts_from_a_given_operating_point_less_its_ic_nodes(tmp_path):
    state = {"xsnib.vctrl": 0.72, "xsnib.pump": 0.72, "xsnib.xlf.c1": 0.72}
    start = {"xsnib.vctrl": 0.5, "xsnib.half_p": 1.0, "xsnib.xamp.vint": 0.9,
             "xsnib.xdiv8.m0": 1.8, "vdd": 1.8}
    text = loop.deck(context(tmp_path), 6, 9, 0.72, 0.89, 5e-9, 62e-9, 31e-9, "align.txt",
                     state=state, start=start)
    assert ".nodeset v(vdd)=1.8\n.nodeset v(xsnib.xdiv8.m0)=1.8\n" in text
    assert text.count(".nodeset") == 2
    assert "\nrun\n" in text
    cold = loop.deck(context(tmp_path), 6, 9, 0.72, 0.89, 5e-9, 62e-9, 31e-9, "align.txt",
                     state=state)
    assert ".nodeset" not in cold and "stop when" not in cold


def test_deck_stops_at_its_conditions(tmp_path):
    text = loop.deck(context(tmp_path), 6, 9, 0.72, 0.89, 5e-9, 62e-9, 31e-9, "align.txt",
                     stops=("v(fb) > 0.9",))
    control = text.split(".control\n")[1]
    assert control.startswith("stop when v(fb) > 0.9\nrun\nset wr_singlescale\n")


def aligning(monkeypatch, tmp_path, fb_edges, ref_edges, stop):
    seen = {}
    time, feedback = clock(fb_edges, stop)
    _, reference = clock(ref_edges, stop)

    def fake_simulate(ctx, name, **settings):
        seen.update(settings)
        (tmp_path / "align.log").write_text(SOLUTION)
        return {"time": time, "fb": feedback, "clk_ref": reference}, 40.0

    monkeypatch.setattr(loop, "simulate", fake_simulate)
    choice = {"band": 6, "trim": 9, "vint": 0.89}
    result = loop.align_run(context(tmp_path), choice, {"xsnib.vctrl": 0.72})
    return result, seen


SOLUTION = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
xsnib.xdiv8.m0                             1.8
vdd#branch                          -0.0106889

"""


def test_align_run_stops_after_the_last_edges(monkeypatch, tmp_path):
    fb_edges = 6.8e-9 + np.arange(3) / loop.F_REF
    ref_edges = 5.64e-9 + np.arange(3) / loop.F_REF
    (anchor, lag, start), seen = aligning(monkeypatch, tmp_path, fb_edges, ref_edges, 26.9e-9)
    assert anchor == pytest.approx(26.8e-9, abs=2e-11)
    assert lag == pytest.approx(0.64e-9, abs=2e-11)
    assert start == {"xsnib.xdiv8.m0": 1.8}
    assert seen["stop"] == loop.ALIGN_TIME
    assert seen["stops"] == ("v(fb) < 0.9 when time > 2.110000e-08", "v(fb) > 0.9",
                             "v(clk_ref) > 0.9 when time > 2.500000e-08")


def test_align_run_refuses_a_stop_before_the_last_fb_edge(monkeypatch, tmp_path):
    # fb at 9.6 ns a period would have one more edge before ALIGN_TIME
    fb_edges = 2.2e-9 + np.arange(3) * 9.6e-9
    ref_edges = 5.64e-9 + np.arange(3) / loop.F_REF
    with pytest.raises(measure.MeasureError, match="before fb's last edge"):
        aligning(monkeypatch, tmp_path, fb_edges, ref_edges, 25.9e-9)
    # a run that reached ALIGN_TIME saw every edge
    (anchor, _, _), _ = aligning(monkeypatch, tmp_path, fb_edges, ref_edges,
                                 loop.ALIGN_TIME + 5e-12)
    assert anchor == pytest.approx(21.4e-9, abs=2e-11)

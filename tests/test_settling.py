# ----------------------------------------------------------------------------
#  test_settling.py    two-run form of the closed-loop bench
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

import loop
import measure
import settling
import sim

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8

# lock band curve, V and Hz
CONTROLS = [0.6, 0.8, 1.0]
FREQS = [3.1e9, 3.2e9, 3.32e9]


# ----------------------------------------------------------------------------
#  Behavioural oscillator
# ----------------------------------------------------------------------------

def oscillator_run(tmp_path, vctrl, offset=0.0, delay=1e-9, first_edge=5e-9, stop=120e-9):
    table = settling.frequency_table(CONTROLS, FREQS, offset)
    deck = f"""* behavioural oscillator at a held vctrl
vc vctrl 0 {vctrl}
{settling.oscillator(table, 400e-15, delay, first_edge, VDD)}
cl fb 0 {settling.FB_LOAD}
.tran 5p {stop} 0 20p
.control
run
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(fb)
.endc
.end
"""
    sim.run(deck, "osc", tmp_path)
    columns = sim.read_columns(tmp_path / "osc.txt")
    time, fb = np.asarray(columns["time"]), np.asarray(columns["v(fb)"])
    return measure.crossings(time, fb, VDD / 2)


@pytest.mark.parametrize("vctrl, frequency", [(0.7, 3.15e9), (0.95, 3.29e9)])
def test_oscillator_follows_the_curve(tmp_path, vctrl, frequency):
    edges = oscillator_run(tmp_path, vctrl)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    assert 32 / period == pytest.approx(frequency, rel=5e-6)


def test_oscillator_takes_the_fitted_offset(tmp_path):
    edges = oscillator_run(tmp_path, 0.8, offset=-2e6)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    assert 32 / period == pytest.approx(3.198e9, rel=5e-6)


def test_fb_edge_at_lock_lands_on_its_place(tmp_path):
    # the output's RC lag is taken at its step value, which is some 7 ps
    # short of the lag on this edge
    edges = oscillator_run(tmp_path, 0.8, first_edge=5e-9, stop=40e-9)
    assert edges[0] == pytest.approx(5e-9, abs=10e-12)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 10e-9), abs=1e-13)


@pytest.mark.parametrize("delay", [3e-9, 6e-9])
def test_fb_takes_a_frequency_step_the_chain_delay_late(tmp_path, delay):
    # vctrl moves the oscillator from 3.2 to 3.29 GHz at 22 ns, and fb's
    # phase must start to gain only once the step has passed the chain
    step_at, gain = 22e-9, 0.09e9 / 32
    steady = oscillator_run(tmp_path, 0.8, delay=delay, stop=100e-9)
    stepped = oscillator_run(tmp_path, "pwl(0 0.8 %g 0.8 %g 0.95)" % (step_at, step_at + 1e-12),
                             delay=delay, stop=100e-9)
    late = np.maximum(steady - step_at - (delay - settling.rc_delay()), 0)
    expected = steady - gain * late / (settling.F_REF + gain)
    assert stepped.size == steady.size
    assert stepped == pytest.approx(expected, abs=2e-12)
    assert stepped[-1] < steady[-1] - 50e-12


def test_oscillator_needs_a_delay_past_the_rc_lag():
    table = settling.frequency_table(CONTROLS, FREQS)
    with pytest.raises(measure.MeasureError):
        settling.oscillator(table, 400e-15, 0.5 * settling.rc_delay(), 5e-9, VDD)


def test_table_extends_the_end_segments():
    table = settling.frequency_table(CONTROLS, FREQS, reach=0.5)
    assert table[0] == pytest.approx((0.1, 2.85))
    assert table[-1] == pytest.approx((1.5, 3.62))
    assert len(table) == 5


def test_table_rejects_a_bad_curve():
    with pytest.raises(measure.MeasureError):
        settling.frequency_table(CONTROLS, FREQS[::-1])
    with pytest.raises(measure.MeasureError):
        settling.frequency_table(CONTROLS, FREQS[:2])
    with pytest.raises(measure.MeasureError):
        settling.frequency_table(CONTROLS, [3.1e9, float("nan"), 3.3e9])


# ----------------------------------------------------------------------------
#  Settling run data
# ----------------------------------------------------------------------------

def test_settling_data_and_end_state():
    data = settling.load_settling(CASES / "settling_good.txt")
    assert settling.end_state(data) == {"xsnib.vctrl": 0.9, "xsnib.pump": 0.9,
                                        "xsnib.xlf.c1": 0.9, "xsnib.xcp.dum": 0.85}


@pytest.mark.parametrize("name", ["settling_no_dum.txt", "settling_garbled.txt",
                                  "settling_absent.txt"])
def test_settling_data_must_be_whole(name):
    with pytest.raises(sim.SimError):
        settling.load_settling(CASES / name)


# ----------------------------------------------------------------------------
#  Count and correction
# ----------------------------------------------------------------------------

def test_count_of_a_clean_run():
    assert settling.cycle_counts([32] * 12) == (32, 12)


@pytest.mark.parametrize("counts, worst", [([32] * 5 + [31] + [32] * 6, 31),
                                           ([32] * 5 + [33] + [32] * 6, 33),
                                           ([32, 30, 33] + [32] * 9, 30),
                                           ([32, 33, 30] + [32] * 9, 30)])
def test_count_finds_a_missing_or_extra_cycle(counts, worst):
    assert settling.cycle_counts(counts)[0] == worst


def test_count_needs_ten_cycles():
    with pytest.raises(measure.MeasureError):
        settling.cycle_counts([32] * 9)


def test_right_sign_both_ways():
    assert settling.sign_errors([40e-12, -40e-12], [16e-15, -16e-15]) == 0


def test_wrong_sign_is_counted():
    assert settling.sign_errors([40e-12, -40e-12], [-16e-15, 16e-15]) == 2
    assert settling.sign_errors([40e-12, -40e-12], [16e-15, 16e-15]) == 1
    assert settling.sign_errors([-40e-12, 40e-12], [16e-15, -16e-15]) == 2


def test_sign_needs_clean_input():
    with pytest.raises(measure.MeasureError):
        settling.sign_errors([0.0, -40e-12], [1e-15, -1e-15])
    with pytest.raises(measure.MeasureError):
        settling.sign_errors([40e-12], [1e-15, -1e-15])
    with pytest.raises(measure.MeasureError):
        settling.sign_errors([40e-12, float("nan")], [1e-15, -1e-15])


def test_net_charge_counts_every_capacitor():
    # 16 fC enter at 12 ns and share between the nodes after it
    time = np.linspace(0, 30e-9, 3001)
    caps = {"c1": 60e-12, "pump": 0.6e-12, "vctrl": 0.6e-12}
    after = time > 12e-9
    share = np.where(after, np.exp(-(time - 12e-9) / 6e-9), 0.0)
    total = 16e-15
    v_pump = 0.9 + np.where(after, total / 0.6e-12 * share * 0.5, 0.0)
    v_vctrl = 0.9 + np.where(after, total / 0.6e-12 * share * 0.5, 0.0)
    v_c1 = 0.9 + np.where(after, total * (1 - share) / 60e-12, 0.0)
    voltages = {"c1": v_c1, "pump": v_pump, "vctrl": v_vctrl}
    charges = settling.net_charges(time, voltages, caps, [5e-9, 10e-9, 25e-9])
    assert charges == pytest.approx([0.0, 16e-15], abs=0.2e-15)


def test_net_charge_needs_a_capacitance_for_each_node():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        settling.net_charges(time, {"c1": time * 0}, {"pump": 1e-12}, [1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        settling.net_charges(time, {"c1": time * 0}, {"c1": 1e-12}, [1e-9, 20e-9])


# ----------------------------------------------------------------------------
#  Transistor run plan
# ----------------------------------------------------------------------------

def test_plan_places_the_reference_by_the_settled_error():
    plan = loop.transistor_plan(17.3e-9, loop.F_OUT, -12e-12, 0.84e-9)
    edges = plan["pfd_edges"]
    assert plan["enable_at"] == pytest.approx(32.3e-9)
    assert edges[0] == pytest.approx(37.3e-9 + 12e-12)
    assert edges[loop.LOCKED] - edges[loop.LOCKED - 1] == \
        pytest.approx(10e-9 - settling.DISPLACE)
    assert edges[loop.LOCKED + 2] - edges[loop.LOCKED + 1] == \
        pytest.approx(10e-9 + settling.DISPLACE)
    assert plan["sources"][-1] == pytest.approx(edges[-1] - 0.84e-9)
    assert plan["sources"][0] >= 0


def test_plan_moves_fb_with_the_frequency_change():
    slow = loop.transistor_plan(17.3e-9, loop.F_OUT * (1 - 300e-6), 0.0, 0.84e-9)
    assert slow["pfd_edges"][0] == pytest.approx(37.3e-9 - 17.3e-9 * 300e-6)


def test_reference_source_edges():
    source = settling.reference_pwl([2e-9, 12e-9], VDD)
    assert source.startswith("pwl(0 0 2.000000e-09 0 2.500000e-09 1.8")
    with pytest.raises(measure.MeasureError):
        settling.reference_pwl([2e-9, 6e-9], VDD)


# ----------------------------------------------------------------------------
#  Handover of the settled state
# ----------------------------------------------------------------------------

def test_subcircuit_nodes_leave_out_ports():
    nodes = settling.subcircuit_nodes(CASES / "handover_blocks.spice", "divider")
    assert nodes == ["mid", "tap", "gate"]


@pytest.mark.parametrize("name", ["ideal", "nested", "absent"])
def test_subcircuit_nodes_refuse_what_they_cannot_read(name):
    with pytest.raises(sim.SimError):
        settling.subcircuit_nodes(CASES / "handover_blocks.spice", name)


def test_subcircuit_nodes_need_the_file():
    with pytest.raises(sim.SimError):
        settling.subcircuit_nodes(CASES / "handover_missing.spice", "divider")


def test_handed_nodes_of_the_loop_blocks():
    nodes = settling.handed_nodes(pathlib.Path(loop.__file__).resolve().parent.parent / "spice")
    for node in ("pump", "vctrl", "xcp.dum", "xcp.vbn", "xcp.ab", "xlf.c1", "xbias.vg"):
        assert node in nodes
    assert "xcp.enb" not in nodes
    assert "xcp.out" not in nodes and "xlf.cp" not in nodes
    assert len(nodes) == len(set(nodes))


def test_state_printed_by_ngspice(tmp_path):
    nodes = ["top", "x1.mid"]
    deck = f"""* end state of a loaded divider
v1 top 0 pwl(0 0 1n 1.5)
x1 top 0 half
.subckt half a b
r1 a mid 1k
r2 mid b 2k
c1 mid b 1p
.ends half
.tran 10p 40n
.control
run
{settling.state_commands(nodes)}
.endc
.end
"""
    state = settling.read_state(sim.run(deck, "handover", tmp_path), nodes)
    assert state["xsnib.top"] == pytest.approx(1.5, abs=1e-5)
    assert state["xsnib.x1.mid"] == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("text", ["handover a 0.5\n",
                                  "handover a 0.5\nhandover b\n",
                                  "handover a 0.5\nhandover b volts\n",
                                  "handover a 0.5\nhandover b nan\n",
                                  ""])
def test_read_state_refuses_a_short_or_garbled_print(text):
    with pytest.raises(sim.SimError):
        settling.read_state(text, ["a", "b"])


def test_end_state_prefers_the_data_columns():
    data = settling.load_settling(CASES / "settling_good.txt")
    printed = {"xsnib.vctrl": 0.8, "xsnib.xcp.vbn": 0.61}
    state = settling.end_state(data, printed)
    assert state["xsnib.vctrl"] == 0.9
    assert state["xsnib.xcp.vbn"] == 0.61
    assert state["xsnib.xcp.dum"] == 0.85

# ----------------------------------------------------------------------------
#  test_sim.py    ngspice runner and printed values
# ----------------------------------------------------------------------------

import dataclasses

import pytest

import sim

DIVIDER = """* divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.tran 0.1n 2n
.control
run
meas tran half find v(b) at=1n
.endc
.end
"""


def test_values_reads_printed_lines():
    text = "noise\nv(b) = 1.2\nswing_mv = -3.5e+02 at= 1e-9\nname = word\n"
    assert sim.values(text) == {"swing_mv": -350.0}


def test_values_keeps_the_last_value_of_a_name():
    assert sim.values("x = 1\nx = 2\n") == {"x": 2.0}


def test_need_raises_for_a_missing_value():
    with pytest.raises(sim.SimError):
        sim.need({"a": 1.0}, "a", "b")
    assert sim.need({"a": 1.0, "b": 2.0}, "b", "a") == [2.0, 1.0]


def test_run_returns_what_ngspice_printed(tmp_path):
    text = sim.run(DIVIDER, "divider", tmp_path)
    assert sim.values(text)["half"] == pytest.approx(1.2)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_run_raises_on_a_failed_measure(tmp_path):
    deck = DIVIDER.replace("find v(b) at=1n", "when v(b)=5")
    with pytest.raises(sim.SimError):
        sim.run(deck, "divider", tmp_path)


def test_run_raises_on_a_missing_model(tmp_path):
    deck = DIVIDER.replace("r2 b 0 2k", "x2 b 0 nokit_resistor")
    with pytest.raises(sim.SimError):
        sim.run(deck, "divider", tmp_path)


def test_model_parameter_dump_is_not_an_error():
    assert not sim.is_error("    lintnoi <<NAN, error = 7>> <<NAN, error = 7>>")
    assert sim.is_error("Error: measure  t1  when(WHEN) : out of interval")
    assert sim.is_error(" meas tran t1 when v(a)=2 rise=1 failed!")


def test_a_homotopy_that_hands_over_is_not_an_error():
    assert not sim.is_error("Warning: Dynamic gmin stepping failed")
    assert not sim.is_error("Warning: singular matrix:  check node xsnib.xconv.bp")
    assert sim.is_error("Error: Transient op failed, timestep too small")


def test_an_error_inside_an_abandoned_homotopy_is_dropped():
    text = ("Note: Starting dynamic gmin stepping\n"
            "Error: 8.06562e+261, 2 out of range for ^\n"
            "    in line b.xtail.xbleed.brbody\n"
            "Warning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\n"
            "Note: True gmin stepping completed\n")
    assert sim.errors(text) == []


def test_an_overflow_that_hands_over_to_a_homotopy_is_dropped():
    text = ("Note: True gmin stepping completed\n\n"
            "Error: 9.81743e+255, 2 out of range for ^\n"
            "    in line b.xtail.xbleed.brbody\n\n"
            "Note: Starting dynamic gmin stepping\n"
            "Warning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\n"
            "Note: True gmin stepping completed\n")
    assert sim.errors(text) == []
    other = text.replace("2 out of range for ^", "unknown subckt")
    assert sim.errors(other) == ["Error: 9.81743e+255, unknown subckt"]


def test_an_error_outside_an_abandoned_homotopy_stands():
    completed = ("Note: Starting true gmin stepping\n"
                 "Error: 8.06562e+261, 2 out of range for ^\n"
                 "Note: True gmin stepping completed\n")
    assert sim.errors(completed) == ["Error: 8.06562e+261, 2 out of range for ^"]
    later = ("Note: Starting dynamic gmin stepping\n"
             "Warning: Dynamic gmin stepping failed\n"
             "Error: 8.06562e+261, 2 out of range for ^\n")
    assert sim.errors(later) == ["Error: 8.06562e+261, 2 out of range for ^"]
    unfinished = ("Note: Starting source stepping\n"
                  "Error: Transient op failed, timestep too small\n")
    assert sim.errors(unfinished) == ["Error: Transient op failed, timestep too small"]


def test_read_table_refuses_garbled_and_empty_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1\n1 2\n")
    assert sim.read_table(good) == [[0.0, 1.0], [1.0, 2.0]]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(sim.SimError):
        sim.read_table(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(sim.SimError):
        sim.read_table(empty)


def test_context_refuses_a_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(sim.SimError):
        sim.Context.from_env()


def test_includes_carry_the_context_options(tmp_path):
    plain = sim.Context(header="h.spice", netlist="n.spice", workdir=tmp_path, corner="tt",
                        vdd=1.8, temp=27.0, root=tmp_path)
    assert plain.includes() == ".include h.spice\n.include n.spice\n"
    solved = dataclasses.replace(plain, options="klu")
    assert solved.includes() == ".include h.spice\n.include n.spice\n.options klu\n"
    assert plain.options == ""


def test_options_reach_ngspice(tmp_path):
    ctx = sim.Context(header="h.spice", netlist="n.spice", workdir=tmp_path, corner="tt",
                      vdd=1.8, temp=27.0, root=tmp_path, options="klu")
    deck = DIVIDER.replace(".tran", ctx.includes().split("\n")[2] + "\n.tran", 1)
    text = sim.run(deck, "divider_klu", tmp_path)
    assert sim.values(text)["half"] == pytest.approx(1.2)
    assert "KLU" in text


SOLUTION = """Circuit: * snib loop bench at tt
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xsnib.xbias.vp                        0.588883
XSNIB.FB                               1.8
l.xsnib.xcoil.ln#branch             -0.0018559
vdd#branch                          -0.0106889


No. of Data Rows : 5223
"""


def test_initial_solution_reads_the_node_voltages():
    nodes = sim.initial_solution(SOLUTION)
    assert nodes == {"vdd": 1.8, "xsnib.xbias.vp": 0.588883, "xsnib.fb": 1.8}


def test_initial_solution_refuses_a_missing_or_garbled_table():
    with pytest.raises(sim.SimError, match="no initial"):
        sim.initial_solution("No. of Data Rows : 5223\n")
    with pytest.raises(sim.SimError, match="unparsed"):
        sim.initial_solution(SOLUTION.replace("0.588883", "0.58 8883"))
    with pytest.raises(sim.SimError, match="unparsed"):
        sim.initial_solution(SOLUTION.replace("0.588883", "high"))
    with pytest.raises(sim.SimError, match="puts"):
        sim.initial_solution(SOLUTION.replace("0.588883", "nan"))
    branches = "\n".join(line for line in SOLUTION.splitlines()
                         if "#" in line or not line.startswith(("vdd ", "xsnib", "XSNIB")))
    with pytest.raises(sim.SimError, match="no node"):
        sim.initial_solution(branches)


def test_stop_lines_without_conditions_only_run():
    assert sim.stop_lines((), 3.1e-08) == "run\n"


def test_stop_lines_resume_only_an_unfinished_run():
    lines = sim.stop_lines(("v(a) < 0.9 when time > 2e-08", "v(a) > 0.9"), 3.1e-08).splitlines()
    assert lines == ["stop when v(a) < 0.9 when time > 2e-08", "run",
                     "if time[length(time) - 1] < 3.1e-08", "delete all",
                     "stop when v(a) > 0.9", "resume", "end"]


STOPPED = """* stopped divider
v1 a 0 pulse(0 1.8 1n 0.5n 0.5n 4.5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 2p 31n 0 6p
.control
{control}set wr_singlescale
wrdata {name}.txt v(b)
.endc
.end
"""


@pytest.mark.parametrize("after, stop_at", [(21.1e-9, 21.95e-9), (29.1e-9, 31e-9)])
def test_stop_lines_keep_the_run_as_it_was(tmp_path, after, stop_at):
    sim.run(STOPPED.format(control="run\n", name="whole"), "whole", tmp_path)
    conditions = ("v(b) < 0.9 when time > %.6e" % after, "v(b) > 0.9")
    text = sim.run(STOPPED.format(control=sim.stop_lines(conditions, 31e-9), name="cut"), "cut",
                   tmp_path)
    whole = sim.read_table(tmp_path / "whole.txt")
    cut = sim.read_table(tmp_path / "cut.txt")
    assert cut == whole[:len(cut)]
    assert cut[-1][0] == pytest.approx(stop_at, abs=0.1e-9)
    # a run that ended at its stop time is not started again
    assert text.count("Initial Transient Solution") == 1


def test_read_columns_by_name(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(" time  v(a)  v(b)\n 0 1 2\n 1 3 4\n")
    assert sim.read_columns(table) == {"time": [0.0, 1.0], "v(a)": [1.0, 3.0], "v(b)": [2.0, 4.0]}
    table.write_text(" time  v(a)  v(b)\n 0 1 2\n 1 3\n")
    with pytest.raises(sim.SimError):
        sim.read_columns(table)
    table.write_text(" time  v(a)\n")
    with pytest.raises(sim.SimError):
        sim.read_columns(table)


def test_step_prints_start_and_end_with_times():
    import io
    stream = io.StringIO()
    with sim.step("vco part", stream=stream):
        pass
    lines = stream.getvalue().splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("progress:") and lines[0].endswith("vco part started")
    assert lines[1].startswith("progress:") and "vco part ended after" in lines[1]


def test_step_says_when_an_error_stops_it():
    import io
    stream = io.StringIO()
    with pytest.raises(sim.SimError):
        with sim.step("noise part", stream=stream):
            raise sim.SimError("broken")
    assert "noise part stopped by an error" in stream.getvalue().splitlines()[-1]


def test_pool_keeps_to_the_jobs(monkeypatch):
    monkeypatch.setenv("SNIB_JOBS", "3")
    with sim.pool(8) as pool:
        assert pool._max_workers == 3
    with sim.pool(2) as pool:
        assert pool._max_workers == 2
    monkeypatch.delenv("SNIB_JOBS")
    with sim.pool(8) as pool:
        assert pool._max_workers == 1


def test_report_cpu_prints_a_growing_figure(capsys):
    sim.report_cpu()
    first = sim.values(capsys.readouterr().out)["bench_cpu_s"]
    total = 0
    for number in range(300000):
        total += number * number
    sim.report_cpu()
    second = sim.values(capsys.readouterr().out)["bench_cpu_s"]
    assert 0 <= first < second

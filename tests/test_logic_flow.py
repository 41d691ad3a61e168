# ----------------------------------------------------------------------------
#  test_logic_flow.py    report parsers of the controller flow bench
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import pytest

import logic_flow

CASES = logic_flow.ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
#  Slack
# ----------------------------------------------------------------------------

def test_known_slacks_are_read():
    text = case("logic_flow_sta_slow.txt")
    assert logic_flow.worst_slack(text, "max") == pytest.approx(1.6617)
    assert logic_flow.worst_slack(text, "min") == pytest.approx(0.3812)


def test_worst_corner_is_picked_in_both_orders():
    slow = case("logic_flow_sta_slow.txt")
    fast = case("logic_flow_sta_fast.txt")
    setup = {"slow": logic_flow.worst_slack(slow, "max"), "fast": logic_flow.worst_slack(fast, "max")}
    hold = {"slow": logic_flow.worst_slack(slow, "min"), "fast": logic_flow.worst_slack(fast, "min")}
    assert logic_flow.worst(setup) == ("slow", pytest.approx(1.6617))
    assert logic_flow.worst(hold) == ("fast", pytest.approx(0.1420))
    assert logic_flow.worst(dict(reversed(list(setup.items())))) == ("slow", pytest.approx(1.6617))
    assert logic_flow.worst(dict(reversed(list(hold.items())))) == ("fast", pytest.approx(0.1420))


def test_negative_slack_keeps_its_sign():
    text = "worst slack max -0.4500\nworst slack min 0.1000\n"
    assert logic_flow.worst_slack(text, "max") == pytest.approx(-0.45)
    assert logic_flow.worst({"slow": -0.45, "fast": 0.2}) == ("slow", pytest.approx(-0.45))


def test_unconstrained_design_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst_slack(case("logic_flow_sta_unconstrained.txt"), "max")


def test_missing_or_repeated_slack_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst_slack("worst slack min 0.38\n", "max")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst({})


# ----------------------------------------------------------------------------
#  Power and layout
# ----------------------------------------------------------------------------

def test_known_power_report_is_read():
    text = case("logic_flow_typical.txt")
    assert logic_flow.total_power(text) == pytest.approx(1.665437e-3)
    assert logic_flow.annotated_share(text) == pytest.approx(10824 / 11060)
    assert logic_flow.antenna_violations(text) == (2, 3)
    assert logic_flow.design_area(text) == (pytest.approx(33068), pytest.approx(52))
    assert logic_flow.logic_cells(text) == 3179


def test_power_row_that_does_not_add_up_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.total_power(case("logic_flow_power_garbled.txt"))


def test_missing_power_and_annotation_fail():
    text = case("logic_flow_sta_slow.txt")
    for parser in (logic_flow.total_power, logic_flow.annotated_share,
                   logic_flow.antenna_violations, logic_flow.design_area, logic_flow.logic_cells):
        with pytest.raises(logic_flow.FlowError):
            parser(text)


# ----------------------------------------------------------------------------
#  Routing
# ----------------------------------------------------------------------------

def test_route_violations_are_counted():
    assert logic_flow.route_violations(case("logic_flow_drc_two.rpt")) == 2
    assert logic_flow.route_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(case("logic_flow_drc_garbled.rpt"))


def test_router_metric_is_read_and_checked():
    assert logic_flow.route_metric(json.dumps({"detailedroute__route__drc_errors": 2})) == 2
    for bad in ("", "{}", json.dumps({"detailedroute__route__drc_errors": "2"}),
                json.dumps({"detailedroute__route__drc_errors": -1})):
        with pytest.raises(logic_flow.FlowError):
            logic_flow.route_metric(bad)


def test_missing_report_fails(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read(tmp_path / "5_route_drc.rpt", "the router's DRC report")


def test_bench_refuses_to_run_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(logic_flow.ROOT / "benches" / "logic_flow.py")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0

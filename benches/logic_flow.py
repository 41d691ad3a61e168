# ----------------------------------------------------------------------------
#  logic_flow.py    routed snib_ctrl: violations, slack and power
# ----------------------------------------------------------------------------

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "model"))

import run    # noqa: E402
import sim    # noqa: E402

BUILD   = ROOT / "build" / "flow"
RESULTS = BUILD / "results" / "sky130hd" / "snib_ctrl" / "base"
REPORTS = BUILD / "reports" / "sky130hd" / "snib_ctrl" / "base"
LOGS    = BUILD / "logs" / "sky130hd" / "snib_ctrl" / "base"
SDC     = ROOT / "flow" / "snib_ctrl.sdc"
SCRIPT  = ROOT / "benches" / "logic_flow.tcl"
PARAMS  = ROOT / "tests" / "cases" / "model_params_tt.json"

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS    = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY  = {
    "slow":    CELLS / "lib" / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast":    CELLS / "lib" / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
CELL_MODELS = [CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v"]

FLOW_TIMEOUT  = 1800
SIM_TIMEOUT   = 900
STA_TIMEOUT   = 300
VCD_SCOPE     = "tb_snib/u_model/u_ctrl"
HOLD_US       = 10.0
MIN_ANNOTATED = 0.9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Report parsers
# ----------------------------------------------------------------------------

def finite(text, what):
    try:
        number = float(text)
    except ValueError as error:
        raise FlowError("%s is not a number: %r" % (what, text)) from error
    if not math.isfinite(number):
        raise FlowError("%s is not finite: %r" % (what, text))
    return number


def only(pattern, text, what):
    """The groups of the single match of pattern in text."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("%s: expected one line, found %d" % (what, len(found)))
    return found[0]


def worst_slack(text, check):
    """Worst slack (ns) of report_worst_slack -max (setup) or -min (hold)."""
    if check not in ("max", "min"):
        raise ValueError("check must be max or min")
    return finite(only(r"^worst slack %s (\S+)\s*$" % check, text, "worst slack " + check),
                  "worst slack " + check)


def worst(slacks):
    """Least slack of a {corner: slack} map, with its corner."""
    if not slacks:
        raise FlowError("no corner to pick from")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def total_power(text):
    """Total power (W) from the Total row of report_power."""
    row = only(r"^Total\s+(%s)\s+(%s)\s+(%s)\s+(%s)\s+[\d.]+%%\s*$"
               % (NUMBER, NUMBER, NUMBER, NUMBER), text, "power total")
    internal, switching, leakage, total = [finite(item, "power") for item in row]
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise FlowError("power row has a negative or zero entry: %s" % (row,))
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError("power row does not add up: %s" % (row,))
    return total


def annotated_share(text):
    """Share of pins and ports whose activity came from the VCD."""
    annotated = only(r"^Annotated (\d+) pin activities\.?\s*$", text, "vcd annotation")
    total = only(r"^pins and ports = (\d+)\s*$", text, "pins and ports")
    if int(total) == 0:
        raise FlowError("no pins to annotate")
    return int(annotated) / int(total)


def antenna_violations(text):
    """Net and pin violations of check_antennas."""
    nets = int(only(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", text, "antenna nets"))
    pins = int(only(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$", text, "antenna pins"))
    return nets, pins


def route_violations(report):
    """Violations in the detailed router's DRC report, counted by entry."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line.startswith((" ", "\t")):
            raise FlowError("unexpected line in the DRC report: %r" % line)
    return count


def route_metric(metrics):
    """The router's own DRC count from its metrics file."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError("no DRC count in the router's metrics") from error
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError("DRC count in the metrics is not a count: %r" % (count,))
    return count


def design_area(text):
    """Cell area (um^2) and utilisation (%) of report_design_area."""
    area, utilisation = only(r"^Design area (%s) um\^2 (%s)%% utilization\.?\s*$" % (NUMBER, NUMBER),
                             text, "design area")
    return finite(area, "area"), finite(utilisation, "utilisation")


def logic_cells(text):
    return int(only(r"^logic cells = (\d+)\s*$", text, "logic cells"))


# ----------------------------------------------------------------------------
#  Flow
# ----------------------------------------------------------------------------

def sources():
    found = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "flow").glob("*"))
    if not found:
        raise FlowError("no sources for the flow")
    return found


def up_to_date():
    final = RESULTS / "6_final.odb"
    if not final.is_file():
        return False
    built = final.stat().st_mtime
    return all(path.stat().st_mtime < built for path in sources())


def run_flow(workdir):
    """The stock flow through make flow, from a clean folder when a source is newer."""
    if up_to_date():
        return "reused"
    shutil.rmtree(BUILD, ignore_errors=True)
    try:
        result = subprocess.run(["make", "flow"], cwd=ROOT, capture_output=True, text=True,
                                timeout=FLOW_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError("make flow did not finish: %s" % error) from error
    (workdir / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError("make flow exited with %d, log flow.log" % result.returncode)
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowError("the flow left no %s" % name)
    return "built"


def read(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError("%s is missing: %s" % (what, error)) from error


# ----------------------------------------------------------------------------
#  Activities
# ----------------------------------------------------------------------------

DUMP = """`timescale 1ns / 1ps

module snib_dump;
  initial begin
    $dumpfile("gate.vcd");
    wait (tb_snib.holding);
    $dumpvars(2, tb_snib.u_model.u_ctrl);
  end
endmodule
"""


def gate_activity(workdir):
    """VCD of the routed netlist in the model bench while lock is held.

    The dump starts once the bench holds lock with the serial port idle, as
    the analog power row is taken while locked, and covers HOLD_US.
    """
    folder = workdir / "gate"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "snib_params.sv").write_text(run.package(run.load(PARAMS)))
    (folder / "snib_dump.sv").write_text(DUMP)
    files = ([folder / "snib_params.sv"] + [run.MODEL / name for name in run.BLOCKS]
             + [run.MODEL / "top.sv"] + CELL_MODELS
             + [folder / "snib_dump.sv", RESULTS / "6_final.v", run.MODEL / "tb_snib.sv"])
    for path in files:
        if not path.is_file():
            raise FlowError("%s is missing" % path)
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0",
               "-s", "tb_snib", "-s", "snib_dump", "-o", "gate.vvp"] + [str(path) for path in files]
    try:
        built = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                               timeout=SIM_TIMEOUT)
        (folder / "iverilog.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0:
            raise FlowError("iverilog failed on the routed netlist, log gate/iverilog.log")
        result = subprocess.run(["vvp", "-n", "gate.vvp", "+case=cold_start",
                                 "+hold_us=%g" % HOLD_US], cwd=folder,
                                capture_output=True, text=True, timeout=SIM_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError("gate-level run did not finish: %s" % error) from error
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    lines = (result.stdout + result.stderr).splitlines()
    if result.returncode != 0:
        raise FlowError("vvp exited with %d, log gate/vvp.log" % result.returncode)
    try:
        run.check(lines)
    except run.ModelError as error:
        raise FlowError("gate-level cold start: %s" % error) from error
    found = run.figures(lines)
    if found.get("lock") != 1 or found.get("checks_failed") != 0:
        raise FlowError("the routed netlist did not lock cleanly, log gate/vvp.log")
    vcd = folder / "gate.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError("the gate-level run wrote no VCD")
    return vcd, found["lock_time_us"]


# ----------------------------------------------------------------------------
#  Static timing and power
# ----------------------------------------------------------------------------

def session(workdir, corner, extra):
    """One openroad session at one Liberty corner; returns its output."""
    environment = dict(os.environ, TMPDIR="/tmp", SNIB_LIBERTY=str(LIBERTY[corner]),
                       SNIB_ODB=str(RESULTS / "6_final.odb"), SNIB_SPEF=str(RESULTS / "6_final.spef"),
                       SNIB_SDC=str(SDC), **extra)
    for key in ("SNIB_LIBERTY", "SNIB_ODB", "SNIB_SPEF", "SNIB_SDC"):
        if not pathlib.Path(environment[key]).is_file():
            raise FlowError("%s is missing" % environment[key])
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(SCRIPT)], cwd=workdir, env=environment,
                                capture_output=True, text=True, timeout=STA_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError("openroad at %s did not finish: %s" % (corner, error)) from error
    text = result.stdout + result.stderr
    (workdir / ("sta_%s.log" % corner)).write_text(text)
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError("openroad at %s failed, log sta_%s.log" % (corner, corner))
    return text


def measure(workdir):
    figures = {}
    with sim.step("stock flow"):
        figures["flow_reused"] = 1 if run_flow(workdir) == "reused" else 0

    # routing and antennas
    drc = route_violations(read(REPORTS / "5_route_drc.rpt", "the router's DRC report"))
    if drc != route_metric(read(LOGS / "5_2_route.json", "the router's metrics")):
        raise FlowError("the DRC report and the router's metrics disagree")

    # setup and hold at each corner
    setup, hold = {}, {}
    for corner in ("slow", "fast"):
        with sim.step("timing at the %s corner" % corner):
            text = session(workdir, corner, {})
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")

    # power at typical with the gate-level activities
    with sim.step("gate-level activity and power"):
        vcd, lock_us = gate_activity(workdir)
        text = session(workdir, "typical", {"SNIB_VCD": str(vcd), "SNIB_SCOPE": VCD_SCOPE,
                                            "SNIB_LAYOUT": "1"})
    share = annotated_share(text)
    if share < MIN_ANNOTATED:
        raise FlowError("only %.0f%% of pins took an activity from the VCD" % (100 * share))
    antenna_nets, antenna_pins = antenna_violations(text)
    area, utilisation = design_area(text)

    figures.update({
        "violations":          drc + antenna_nets,
        "route_drc":           drc,
        "antenna_nets":        antenna_nets,
        "antenna_pins":        antenna_pins,
        "setup_slack_ns":      worst(setup)[1],
        "hold_slack_ns":       worst(hold)[1],
        "setup_slack_slow_ns": setup["slow"],
        "setup_slack_fast_ns": setup["fast"],
        "hold_slack_slow_ns":  hold["slow"],
        "hold_slack_fast_ns":  hold["fast"],
        "power_mw":            1e3 * total_power(text),
        "annotated_share":     share,
        "gate_lock_time_us":   lock_us,
        "cells":               logic_cells(text),
        "area_um2":            area,
        "utilisation_pct":     utilisation,
    })
    return figures


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        sys.exit("logic_flow: SIGNOFF_DIR unset, not run by signoff")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(workdir)
    except (FlowError, run.ModelError, OSError) as error:
        sys.exit("logic_flow: %s" % error)
    for name, number in figures.items():
        print("%s = %s" % (name, number if isinstance(number, int) else "%.6g" % number))
    sim.report_cpu()


if __name__ == "__main__":
    main()

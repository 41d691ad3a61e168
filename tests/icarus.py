# ----------------------------------------------------------------------------
#  icarus.py    controller RTL and netlist runs in Icarus
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["snib_clock_gate", "snib_sync", "snib_reset_sync", "snib_fb_domain", "snib_phase",
       "snib_trim", "snib_regs", "snib_seq", "snib_ctrl"]
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LINE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


class SimulationError(Exception):
    pass


def compile_bench(bench, workdir, modules=RTL):
    """Build a vvp image of a testbench and the RTL modules it needs."""
    image = pathlib.Path(workdir) / (pathlib.Path(bench).stem + ".vvp")
    sources = [str(ROOT / "rtl" / (name + ".sv")) for name in modules] + [str(bench)]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise SimulationError("iverilog failed:\n" + result.stderr)
    return image


def synthesise(output, **overrides):
    """Run the make rtl script into output and return the finished process."""
    environment = dict(os.environ, LIBERTY=str(LIBERTY), OUTPUT=str(output), TMPDIR="/tmp")
    environment.update(overrides)
    return subprocess.run(["yosys", "-q", "-c", str(ROOT / "rtl" / "snib_ctrl.tcl")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)


def compile_gates(netlist, bench, workdir):
    """Build a vvp image of a testbench around a netlist of the kit's cells."""
    image = pathlib.Path(workdir) / (pathlib.Path(bench).stem + "_gates.vvp")
    models = [str(CELLS / "verilog" / name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-DGATES",
                             "-s", pathlib.Path(bench).stem, "-o", str(image)]
                            + models + [str(netlist), str(bench)],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise SimulationError("iverilog failed:\n" + result.stderr[-4000:])
    return image


def run(image, *plusargs, timeout=300):
    """Run a vvp image and return its "name = number" lines as a dict."""
    result = subprocess.run(["vvp", "-n", str(image)] + ["+" + arg for arg in plusargs],
                            capture_output=True, text=True, timeout=timeout,
                            cwd=pathlib.Path(image).parent)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise SimulationError("vvp failed:\n" + result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            text = match.group(2)
            values[match.group(1)] = float(text) if "." in text else int(text)
    return values

# ----------------------------------------------------------------------------
#  icarus.py    compile and run the controller RTL in Icarus
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["snib_clock_gate", "snib_sync", "snib_reset_sync", "snib_fb_domain", "snib_phase", "snib_trim",
       "snib_regs", "snib_seq", "snib_ctrl"]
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

# ----------------------------------------------------------------------------
#  core.py    tuning range of the vco_core cell alone
# ----------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import measure  # noqa: E402
import sim      # noqa: E402
import vco      # noqa: E402

TRIM_CODE     = 8
F_TOP_MHZ     = 3270.0
F_BOTTOM_MHZ  = 3130.0

# quiet rail on the core's vdd pin, and the control window fixed on it
QUIET_RAIL    = 1.60
V_LO          = 0.4275
V_MID         = 0.8075
V_HI          = 1.1875

# cells of the VCO deck around the core, from the schematics
SURROUNDINGS  = ("bias", "tap_reg", "vco_tail", "coil", "outbuf", "div2_cml", "cml2cmos",
                 "div2_tspc")

SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUPPLY     = re.compile(r"^vdd\s+vdd\s+0\s+\S+\n", re.MULTILINE)
PARK       = re.compile(r"^vpark\s+vpark\s+0\s+\S+$", re.MULTILINE)
CORE_PIN   = re.compile(r"^(xcore\s.*\s)vdd(\s+0\s+vco_core)$", re.MULTILINE)


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class CoreContext(sim.Context):
    schematics: tuple = ()

    def includes(self):
        return super().includes() + "".join(".include %s\n" % path for path in self.schematics)


def surroundings(netlist, root):
    """Schematic files of the deck's cells that the netlist does not define."""
    defined = {name.lower() for name in SUBCIRCUIT.findall(pathlib.Path(netlist).read_text())}
    if "vco_core" not in defined:
        raise sim.SimError("%s defines no vco_core" % netlist)
    paths = []
    for cell in SURROUNDINGS:
        if cell in defined:
            continue
        path = pathlib.Path(root) / "spice" / (cell + ".spice")
        if not path.is_file():
            raise sim.SimError("no schematic for %s at %s" % (cell, path))
        paths.append(path)
    return tuple(paths)


def quiet_deck(text):
    """The VCO bench's deck with the core's vdd pin on the quiet rail and vpark at V_mid.

    The rest of the deck (bias, tap, tail and loads) stays on VDD. Each edit
    must land exactly once, so a change to the VCO deck stops the bench.
    """
    edits = ((SUPPLY, lambda found: found.group(0) + "vq    vq    0  %g\n" % QUIET_RAIL),
             (PARK, lambda found: "vpark vpark 0  %.5f" % V_MID),
             (CORE_PIN, lambda found: found.group(1) + "vq" + found.group(2)))
    for pattern, change in edits:
        text, count = pattern.subn(change, text)
        if count != 1:
            raise sim.SimError("VCO deck has %d lines for %r, 1 expected" % (count, pattern.pattern))
    return text


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def coverage(f_band0_vhi_hz, f_band15_vlo_hz):
    """Both band ends in MHz and the smaller of their margins to 3.13 and 3.27 GHz."""
    top = f_band0_vhi_hz / 1e6
    bottom = f_band15_vlo_hz / 1e6
    if not (math.isfinite(top) and math.isfinite(bottom) and top > 0 and bottom > 0):
        raise measure.MeasureError("band ends %r and %r Hz are not both positive"
                                   % (f_band0_vhi_hz, f_band15_vlo_hz))
    return {
        "f_band0_vhi_mhz": top,
        "f_band15_vlo_mhz": bottom,
        "coverage_margin_mhz": min(top - F_TOP_MHZ, F_BOTTOM_MHZ - bottom),
    }


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def band_end(ctx, band, level, name):
    """Settled frequency of one band at one control level, trim code 8, with
    the bias lines and the upper halves' oxide."""
    tag = "b%02d_%s" % (band, name)
    workdir = pathlib.Path(ctx.workdir) / tag
    (workdir / "level0.txt").unlink(missing_ok=True)
    text = quiet_deck(vco.deck(ctx, band, TRIM_CODE, [level]))
    printed = sim.values(sim.run(text, tag, workdir))
    bias = sim.need(printed, "vco_vbh", "vco_vbl", "vco_oxide")
    table = np.asarray(sim.read_table(workdir / "level0.txt"))
    if table.ndim != 2 or table.shape[1] != 8:
        raise sim.SimError("%s/level0.txt holds %s, 8 columns expected" % (tag, table.shape))

    # wrdata repeats time before every vector
    start, stop = vco.window()
    result = vco.oscillation(table[:, [0, 1, 3, 5, 7]], start, stop)
    return result["f_hz"], bias


def run(ctx):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=2) as pool:
        top = pool.submit(band_end, ctx, 0, V_HI, "vhi")
        bottom = pool.submit(band_end, ctx, vco.BANDS - 1, V_LO, "vlo")
        (f_top, _), (f_bottom, bias) = top.result(), bottom.result()
    figures = coverage(f_top, f_bottom)

    # V_lo puts the most voltage across the upper halves' oxide
    figures["core_vbh_v"], figures["core_vbl_v"], figures["core_oxide_v"] = bias
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["core_cpu_s"] = (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime)
    return figures


def main():
    base = sim.Context.from_env()
    ctx = CoreContext(**dataclasses.asdict(base),
                      schematics=surroundings(base.netlist, base.root))
    sim.report(run(ctx))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, OSError) as error:
        print("core bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

# ----------------------------------------------------------------------------
#  core.py    tuning range of the vco_core cell alone
# ----------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import re
import resource
import sys


HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import measure  # noqa: E402
import sim      # noqa: E402
import vco      # noqa: E402
import window   # noqa: E402
import amplitude  # noqa: E402

TRIM_CODE     = 8
F_TOP_MHZ     = 3270.0
F_BOTTOM_MHZ  = 3130.0

# cells of the VCO deck around the core, from the schematics
SURROUNDINGS  = ("bias", "qref", "tap_reg", "amp_reg", "vco_tail", "coil", "outbuf",
                 "div2_cml", "cml2cmos", "div2_tspc")

SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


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
    the bias lines and the upper halves' oxide, the amplitude loop at its
    balance."""
    tag = "b%02d_%s" % (band, name)
    vint = amplitude.preset(ctx, band, TRIM_CODE, level)["vint"]
    result = vco.simulate(ctx, band, TRIM_CODE, [level], tag, vint)[0]
    return result["f_hz"], (result["vbh"], result["vbl"], result["oxide"])


def run(ctx):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with sim.step("band ends"), sim.pool(2) as pool:
        top = pool.submit(band_end, ctx, 0, window.V_HI, "vhi")
        bottom = pool.submit(band_end, ctx, vco.BANDS - 1, window.V_LO, "vlo")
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
    sim.report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, OSError) as error:
        print("core bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

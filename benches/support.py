# ----------------------------------------------------------------------------
#  support.py    bias lines, centre tap and VCO tail figures
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import measure  # noqa: E402
import sim      # noqa: E402
import vco      # noqa: E402
import amplitude  # noqa: E402
import trim     # noqa: E402

# unit devices of the lines
LINES = ("ib_ref", "ib_cml", "ib_buf", "ib_reg", "ib_cp")
WIDE  = "w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
LONG  = "w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
UNITS = {"ib_ref": LONG, "ib_cml": WIDE, "ib_buf": WIDE, "ib_reg": LONG, "ib_cp": LONG}

UNIT_VDS   = 0.6
RAMP       = 10e-6
AFTER_RAMP = 2e-6
HEADROOM   = 0.25
T_STEP     = 5e-12
T_STOP     = 70e-9
T_MEASURE  = 20e-9
MIN_CYCLES = 20
COLUMNS    = ("vtap", "gate", "tail", "tail_current", "tap_supply", "p", "n")
TAIL_SENSE = "vtsense tail tailm 0\n"


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def unit_mirrors():
    """One unit device per line, drain held at UNIT_VDS by its own source."""
    text = ""
    for line in LINES:
        text += "vm_%s d_%s 0 %g\n" % (line, line, UNIT_VDS)
        text += "xm_%s d_%s %s 0 0 sky130_fd_pr__nfet_01v8 %s\n" % (line, line, line, UNITS[line])
    return text


def lines_deck(ctx):
    prints = "".join("let %s_ua = -i(vm_%s) * 1e6\nprint %s_ua\n" % (line, line, line)
                     for line in LINES)
    return f"""* bias lines
{ctx.includes()}
vdd   vdd 0 {ctx.vdd}
ven   en  0 {ctx.vdd}
xbias vdd 0 en ib_ref ib_cml ib_buf ib_reg ib_cp bias
{unit_mirrors()}
.control
op
{prints}let bias_supply_ma = -i(vdd) * 1e3
print bias_supply_ma
.endc
.end
"""


def startup_deck(ctx):
    at = RAMP + AFTER_RAMP
    return f"""* bias start-up from a supply ramp
{ctx.includes()}
vdd   vdd 0 pwl(0 0 {RAMP:g} {ctx.vdd})
xbias vdd 0 vdd ib_ref ib_cml ib_buf ib_reg ib_cp bias
{unit_mirrors()}
.tran 10n {at + 0.2e-6:g} 0 10n
.meas tran bias_startup find i(vm_ib_reg) at={at:g}
.end
"""


def oscillator_deck(ctx, vint):
    """Band 15 at V_mid, trim 8, with the tank's and ib_reg's real loads.

    A short current pulse into p starts the oscillation from the balanced
    operating point, so the regulator and the tail start settled.
    """
    vdd = ctx.vdd
    bits = "".join("vb%d b%d 0 %g\n" % (k, k, vdd) for k in range(4))
    bits += "".join("vt%d t%d 0 %g\n" % (k, k, vdd if k == 3 else 0.0) for k in range(4))
    return f"""* centre tap and tail under oscillation
{ctx.includes()}
* supplies and controls
vddb  vddb  0  {vdd}
vddt  vddt  0  {vdd}
vdd   vdd   0  {vdd}
ven   en    0  {vdd}
vcal  cal_mid 0 {vdd}
{bits}
* oscillator
{vco.oscillator(tail_link=TAIL_SENSE, bias_supply="vddb", tap_supply="vddt")}
* ib_reg also feeds the filter's clamp buffer, which holds vctrl at V_mid as
* at the start of calibration
xlf    pump vctrl 0 cal_mid 0 vlo vpark vhi vicp ib_reg vq vdd 0 lf
ikick  p 0 pulse(0 1m 0.1n 20p 20p 100p 1)
.nodeset v(vtap)=1.08 v(p)=1.08 v(n)=1.08 v(tail)=0.2 v(xtap.vgt)=1.2

* Gmin stepping is left on ahead of source stepping, because each of them
* fails on this deck at one corner or another where the other succeeds.

* tank loads
{vco.TANK_LOADS}{vco.DIVIDER_START}.ic v(xamp.vint)={vint:.5f}

.control
tran {T_STEP:g} {T_STOP:g} 0 {T_STEP:g}
wrdata oscillator.txt v(vtap) v(xtap.vgt) v(tail) i(vtsense) i(vddt) v(p) v(n)
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Measurements
# ----------------------------------------------------------------------------

def columns(rows, names):
    """Split a wrdata table (time before every vector) into named arrays."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * len(names):
        raise measure.MeasureError("table needs %d columns for %s" % (2 * len(names), ", ".join(names)))
    result = {"time": table[:, 0]}
    for index, name in enumerate(names):
        if not np.array_equal(table[:, 2 * index], result["time"]):
            raise measure.MeasureError("time column of %s differs" % name)
        result[name] = table[:, 2 * index + 1]
    return result


def mean(times, values, start, stop):
    """Time-weighted mean over the window, for unevenly spaced points."""
    times, values = measure.window(times, values, start, stop)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def headroom(times, gate, vdd, needed, start, stop):
    """Smallest distance of the follower gate from vdd, less the needed headroom.

    The amplifier's output pfet works between vdd and the gate, so this is the
    margin left over the HEADROOM it needs at the highest point of the gate.
    """
    if not np.isfinite(vdd) or not np.isfinite(needed):
        raise measure.MeasureError("vdd and needed headroom must be finite")
    _, part = measure.window(times, gate, start, stop)
    return float(vdd - part.max() - needed)


def oscillator_figures(wave, vdd, stop):
    """Tap, headroom, tail and supply figures over the last T_MEASURE before stop."""
    missing = [name for name in ("time",) + COLUMNS if name not in wave]
    if missing:
        raise measure.MeasureError("waveform lacks %s" % ", ".join(missing))
    start = stop - T_MEASURE
    time = wave["time"]
    diff_time, diff = measure.differential(time, wave["p"], wave["n"])
    measure.frequency(diff_time, diff, 0.0, start, stop, min_cycles=MIN_CYCLES)
    return {
        "vtap_v": mean(time, wave["vtap"], start, stop),
        "tap_amp_headroom_v": headroom(time, wave["gate"], vdd, HEADROOM, start, stop),
        "tail_drain_v": mean(time, wave["tail"], start, stop),
        "tail_current_ma": mean(time, wave["tail_current"], start, stop) * 1e3,
        "tap_supply_ma": -mean(time, wave["tap_supply"], start, stop) * 1e3,
    }


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def run(ctx):
    workdir = pathlib.Path(ctx.workdir)
    figures = {}

    lines = sim.values(sim.run(lines_deck(ctx), "bias_lines", workdir))
    for line, value in zip(LINES, sim.need(lines, *("%s_ua" % line for line in LINES))):
        figures["%s_ua" % line] = value

    found = sim.values(sim.run(startup_deck(ctx), "bias_startup", workdir))
    figures["bias_startup_ua"] = -sim.need(found, "bias_startup")[0] * 1e6
    figures["bias_supply_ma"] = sim.need(lines, "bias_supply_ma")[0]

    found = amplitude.preset(ctx, vco.ANCHORS[-1], trim.CODE_NOMINAL, vco.V_MID)
    # the VCO part takes this preset as its band-15 anchor instead of running it again
    amplitude.write_found(workdir / vco.SUPPORT_FILE, {vco.ANCHORS[-1]: found},
                          trim.CODE_NOMINAL, vco.V_MID)
    vint = found["vint"]
    sim.run(oscillator_deck(ctx, vint), "oscillator", workdir)
    wave = columns(sim.read_table(workdir / "oscillator.txt"), COLUMNS)
    figures.update(oscillator_figures(wave, ctx.vdd, T_STOP))
    return figures

# ----------------------------------------------------------------------------
#  varactor.py    swing-averaged C-V of one varactor unit
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim      # noqa: E402
from window import V_HI, V_LO, V_MID  # noqa: E402

# unit, as placed in vco_core: the direct unit of the first array, and the
# coupled pair of halves now built
UNIT_W          = 1.0
UNIT_L          = 1.0
HALF_W          = 0.8
COUPLING_W      = 5.0
GATE_BIAS_L     = 20.0

# tank
TANK_HZ         = 3.2e9
PROBE           = 0.01

# the VCO bench's levels around V_mid
OFFSETS         = (-0.25, -0.125, 0.0, 0.125, 0.25)
LINEAR          = 0.25

SETTLE_CYCLES   = 5
MEASURE_CYCLES  = 5
STEPS_PER_CYCLE = 200

CONNECTIONS = ("direct", "coupled")


def junction(w):
    return "ad=%.4g as=%.4g pd=%.4g ps=%.4g" % (0.29 * w, 0.29 * w, 2 * (w + 0.29), 2 * (w + 0.29))


def unit_lines(connection, bias_high=None, bias_low=None):
    if connection == "direct":
        return "xunit c t c c sky130_fd_pr__pfet_01v8 w=%g l=%g %s\n" % (UNIT_W, UNIT_L,
                                                                         junction(UNIT_W))
    if connection == "coupled":
        text = ""
        for half, level in (("h", bias_high), ("l", bias_low)):
            text += ("vb%s b%s 0 %.5f\n"
                     "xk%s t g%s sky130_fd_pr__cap_mim_m3_1 w=%g l=%g\n"
                     "xr%s g%s b%s 0 sky130_fd_pr__res_xhigh_po w=0.35 l=%g\n"
                     "xu%s c g%s c c sky130_fd_pr__pfet_01v8 w=%g l=%g %s\n"
                     % (half, half, level, half, half, COUPLING_W, COUPLING_W, half, half, half,
                        GATE_BIAS_L, half, half, HALF_W, UNIT_L, junction(HALF_W)))
        return text
    raise ValueError("unknown connection %r" % connection)


def controls():
    return [V_LO] + [V_MID + offset for offset in OFFSETS] + [V_HI]


def deck(ctx, connection, tank_dc, amplitude, tag, bias=(None, None)):
    period = 1.0 / TANK_HZ
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
    step = period / STEPS_PER_CYCLE
    sweep = "".join(
        "alterparam vc = %.4f\nreset\ntran %.4g %.4g 0 %.4g\nwrdata %s_%s_%d.txt i(vtank)\n"
        % (level, step, stop, step, connection, tag, index)
        for index, level in enumerate(controls()))
    return f"""* varactor unit, {connection} connection
{ctx.includes()}
.param vc={V_MID:.5f}
vtank t 0 sin({tank_dc:.5f} {amplitude:.5f} {TANK_HZ})
vctrl c 0 {{vc}}
{unit_lines(connection, *bias)}
.control
{sweep}.endc
.end
"""


def fundamental_capacitance(times, current, frequency, amplitude, start):
    """Swing-averaged capacitance of a branch driven by amplitude*sin(2 pi f t).

    The current is the one flowing into the branch. Its component in phase
    with cos(2 pi f t) over whole cycles from start is the fundamental charge
    per volt of swing.
    """
    if amplitude <= 0 or frequency <= 0:
        raise measure.MeasureError("amplitude and frequency must be positive")
    times, current = measure.window(times, current, start, times[-1] if len(times) else start)
    cycles = int(np.floor((times[-1] - start) * frequency + 1e-6))
    if cycles < 1:
        raise measure.MeasureError("less than one whole cycle after %.4g s" % start)
    stop = start + cycles / frequency
    times, current = measure.window(times, current, start, stop * (1 + 1e-9))
    omega = 2 * np.pi * frequency
    charge = np.trapezoid(current * np.cos(omega * times), times)
    return 2.0 * charge / (amplitude * omega * (times[-1] - times[0]))


def curve(ctx, connection, tank_dc, amplitude, tag, bias=(None, None)):
    workdir = pathlib.Path(ctx.workdir)
    points = len(controls())
    for index in range(points):
        (workdir / ("%s_%s_%d.txt" % (connection, tag, index))).unlink(missing_ok=True)
    sim.run(deck(ctx, connection, tank_dc, amplitude, tag, bias), "%s_%s" % (connection, tag),
            workdir)
    start = SETTLE_CYCLES / TANK_HZ
    result = []
    for index in range(points):
        name = "%s_%s_%d.txt" % (connection, tag, index)
        rows = np.asarray(sim.read_table(workdir / name))
        if rows.shape[1] != 2:
            raise sim.SimError("%s holds %d columns, 2 expected" % (name, rows.shape[1]))
        # source current is positive into its plus node, so the unit draws minus it
        result.append(fundamental_capacitance(rows[:, 0], -rows[:, 1], TANK_HZ, amplitude, start))
    return np.asarray(result)


def describe(controls_v, capacitance):
    """Figures of one C-V curve: ends, secant and local slopes, and centre.

    Slopes are positive when capacitance falls as the control rises, which
    is the sense that gives a positive KVCO. The centre is the control
    voltage at which the curve crosses the mean of its two ends, given
    relative to V_mid.
    """
    controls_v = np.asarray(controls_v, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if controls_v.shape != capacitance.shape or controls_v.size < 3:
        raise measure.MeasureError("C-V curve needs matching arrays of three points or more")
    if not np.all(np.isfinite(capacitance)) or np.any(np.diff(controls_v) <= 0):
        raise measure.MeasureError("C-V curve is not finite or not ordered")
    span = controls_v[-1] - controls_v[0]
    secant = (capacitance[0] - capacitance[-1]) / span
    if secant == 0:
        raise measure.MeasureError("capacitance does not move over the window")
    local = -np.diff(capacitance) / np.diff(controls_v)
    middles = 0.5 * (controls_v[1:] + controls_v[:-1])
    mid = V_MID
    linear = np.abs(middles - mid) <= LINEAR + 1e-9
    if np.count_nonzero(linear) < 2:
        raise measure.MeasureError("fewer than two local slopes in the linear window")
    half = 0.5 * (capacitance[0] + capacitance[-1])
    # first crossing of the mid level, since a curve can turn near a corner's edge
    centres = measure.crossings(controls_v, capacitance, half, rising=secant < 0)
    if centres.size == 0:
        raise measure.MeasureError("C-V curve never crosses the mean of its ends")
    centre = centres[0]
    return {
        "c_lo_ff": capacitance[0] * 1e15,
        "c_mid_ff": np.interp(mid, controls_v, capacitance) * 1e15,
        "c_hi_ff": capacitance[-1] * 1e15,
        "slope_ff_per_v": secant * 1e15,
        "slope_max_ff_per_v": local[linear].max() * 1e15,
        "slope_min_ff_per_v": local[linear].min() * 1e15,
        "slope_ratio": np.abs(local[linear]).max() / np.abs(local[linear]).min(),
        "secant_ratio_max": (local[linear] / secant).max(),
        "secant_ratio_min": (local[linear] / secant).min(),
        "centre_offset_mv": (centre - mid) * 1e3,
    }


def operating_point(figures):
    """Tank DC level, smallest and largest swing and the two gate biases, from the
    earlier parts."""
    names = ("vtap_v", "vco_swing_min_mv", "vco_swing_max_mv", "vco_vbh_v", "vco_vbl_v")
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError("varactor needs %s from the support and vco parts"
                                   % ", ".join(missing))
    tank_dc = figures["vtap_v"]
    low = figures["vco_swing_min_mv"] * 1e-3
    high = figures["vco_swing_max_mv"] * 1e-3
    bias = (figures["vco_vbh_v"], figures["vco_vbl_v"])
    if not (0.5 < tank_dc < 1.8 and 0 < low <= high < 1.0):
        raise measure.MeasureError("tap %.4g V and swing %.4g to %.4g V out of range"
                                   % (tank_dc, low, high))
    if not 0 < bias[1] < bias[0] < 1.9:
        raise measure.MeasureError("gate biases %.4g and %.4g V out of order" % bias)
    return tank_dc, low, high, bias


def run(ctx):
    tank_dc, low, high, bias = operating_point(ctx.figures)
    figures = {}
    levels = controls()
    for connection in CONNECTIONS:
        for tag, amplitude in (("low", low), ("high", high), ("probe", PROBE)):
            shape = describe(levels, curve(ctx, connection, tank_dc, amplitude, tag, bias))
            for name, value in shape.items():
                figures["varactor_%s_%s_%s" % (connection, tag, name)] = value
    return figures

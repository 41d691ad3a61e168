# ----------------------------------------------------------------------------
#  reference.py    quiet reference, tap and control ladder figures
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import sim      # noqa: E402

NOMINAL_VDD  = 1.80
LOW_VDD      = 1.71
HIGH_VDD     = 1.89
SWEEP_START  = 1.50
SWEEP_STOP   = 1.95
SWEEP_STEP   = 0.005
COARSE_STEP  = 0.03
TOLERANCE    = 0.01
TAIL_BASE    = 4.5e-3
TAIL_CEILING = 9.0e-3
IBASE_DRAIN  = 0.5
STRING_LOAD  = 53e3
EN_RISE      = 0.1e-6
REARM_AT     = 14e-6
REARM_LOW    = 50e-9
STARTUP_STOP = 20e-6
STEP_AT      = 200e-9
STEP_CHARGE  = 0.8e-12
STEP_WIDTH   = 1e-9
STEP_STOP    = 700e-9
RECOVERY_MV  = 1.0


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def blocks(ctx, enable, tail):
    """bias, qref, tap_reg and lf with the loads that vq and vtap see in the top.

    The resistor on vq stands for the varactor string and the amplitude
    reference (30 uA); ibase is held at the lowest drain voltage it must serve.
    """
    return f"""{ctx.includes()}
xbias  vdd 0 {enable} ib_ref ib_cml ib_buf ib_reg ib_cp bias
xqref  vdd 0 {enable} ib_ref vq ibase qref
vibase ibase 0 {IBASE_DRAIN}
xtap   vdd 0 ib_reg vq vtap tap_reg
itail  vtap 0 {tail:g}
vcp    cp 0 0.8
xlf    cp vctrl 0 0 0 vlo vmid vhi vicp ib_reg vq vdd 0 lf
rload  vq 0 {STRING_LOAD:g}
"""


def operating_deck(ctx):
    return f"""* reference operating point
{blocks(ctx, "vdd", TAIL_CEILING)}
vdd    vdd 0 {ctx.vdd}
.control
op
let vq_v = v(vq)
let ibase_ua = i(vibase) * 1e6
let vtap_ref_v = v(xtap.vref)
let vtap_load_v = v(vtap)
let tap_load_headroom_v = v(vdd) - v(xtap.vgt)
let ladder_vlo_v = v(vlo)
let ladder_vmid_v = v(vmid)
let ladder_vhi_v = v(vhi)
let ladder_vicp_v = v(vicp)
print vq_v ibase_ua vtap_ref_v vtap_load_v tap_load_headroom_v
print ladder_vlo_v ladder_vmid_v ladder_vhi_v ladder_vicp_v
alter itail dc = {TAIL_BASE:g}
op
let vtap_base_v = v(vtap)
print vtap_base_v
.endc
.end
"""


# Every point of the sweep falls back to gmin stepping, so each one costs a
# fresh operating point and gives the same vq whatever point comes before it.
# The whole range is therefore swept at COARSE_STEP, which holds the nominal
# and both pushing supplies, and only the coarse interval that holds the
# dropout edge is swept again at SWEEP_STEP.
def sweep_deck(ctx, start=SWEEP_START, stop=SWEEP_STOP, step=COARSE_STEP, name="sweep"):
    return f"""* vq against the supply
{blocks(ctx, "vdd", TAIL_BASE)}
vdd    vdd 0 {ctx.vdd}
.control
dc vdd {start:.4f} {stop:.4f} {step:g}
wrdata {name}.txt v(vq)
.endc
.end
"""


def startup_deck(ctx):
    rise = 1e-9
    back = REARM_AT + REARM_LOW
    return f"""* start-up from en and re-arming by a short low pulse
{blocks(ctx, "en", TAIL_BASE)}
vdd    vdd 0 {ctx.vdd}
ven    en 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + rise:g} {ctx.vdd} {REARM_AT:g} {ctx.vdd}
+      {REARM_AT + rise:g} 0 {back:g} 0 {back + rise:g} {ctx.vdd})
.control
tran 10n {STARTUP_STOP:g} 0 10n
wrdata startup.txt v(vq) v(xqref.pulse)
.endc
.end
"""


def step_deck(ctx):
    current = STEP_CHARGE / STEP_WIDTH
    edge = 0.1e-9
    return f"""* vq under the bit inverters' gate charge
{blocks(ctx, "vdd", TAIL_BASE)}
vdd    vdd 0 {ctx.vdd}
istep  vq 0 pulse(0 {current:g} {STEP_AT:g} {edge:g} {edge:g} {STEP_WIDTH - edge:g} 1)
.control
tran 0.1n {STEP_STOP:g} 0 0.5n
wrdata step.txt v(vq)
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Measurements
# ----------------------------------------------------------------------------

def at(xs, ys, x):
    """ys linearly interpolated at x, which must lie inside the sweep."""
    xs, ys = measure._arrays(xs, ys)
    if not np.isfinite(x) or x < xs[0] or x > xs[-1]:
        raise measure.MeasureError("%g lies outside the sweep %g to %g" % (x, xs[0], xs[-1]))
    return float(np.interp(x, xs, ys))


def pushing(vdd, vq, low=LOW_VDD, high=HIGH_VDD):
    """Change of vq from the low to the high supply, in mV per volt of VDD."""
    if not high > low:
        raise measure.MeasureError("high supply must exceed the low one")
    return (at(vdd, vq, high) - at(vdd, vq, low)) / (high - low) * 1e3


def band_exit(vdd, vq, nominal=NOMINAL_VDD, tolerance=TOLERANCE):
    """Index of the last point outside the band, walking down from the
    nominal supply, and each point's distance outside the band."""
    vdd, vq = measure._arrays(vdd, vq)
    reference = at(vdd, vq, nominal)
    error = np.abs(vq - reference) - tolerance * abs(reference)
    below = np.nonzero(vdd <= nominal)[0]
    outside = below[error[below] > 0]
    if outside.size == 0:
        raise measure.MeasureError("vq stays within the band down to the sweep's start")
    if outside[-1] == below[-1]:
        raise measure.MeasureError("vq is outside the band at the nominal supply")
    return int(outside[-1]), error


def dropout(vdd, vq, nominal=NOMINAL_VDD, tolerance=TOLERANCE):
    """Lowest supply above which vq stays within tolerance of its value at nominal.

    The edge is interpolated between the last point outside the band and the
    first one inside it, walking down from the nominal supply.
    """
    last, error = band_exit(vdd, vq, nominal, tolerance)
    vdd = np.asarray(vdd, dtype=float)
    first = last + 1
    share = error[last] / (error[last] - error[first])
    return float(vdd[last] + share * (vdd[first] - vdd[last]))


def edge_interval(vdd, vq, nominal=NOMINAL_VDD, tolerance=TOLERANCE):
    """The two sweep points on either side of the dropout edge."""
    last, _ = band_exit(vdd, vq, nominal, tolerance)
    return float(vdd[last]), float(vdd[last + 1])


def read_sweep(path, points):
    """Supply and vq columns of a sweep that must hold the given number of points."""
    table = np.asarray(sim.read_table(path), dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise measure.MeasureError("%s needs two columns" % path.name)
    if table.shape[0] != points:
        raise measure.MeasureError("%s holds %d points, %d expected"
                                   % (path.name, table.shape[0], points))
    return table


def merged(coarse, fine):
    """Both sweeps as one, in supply order. The fine one lies strictly
    between two neighbouring coarse points."""
    inside = (coarse[:, 0] > fine[0, 0]) & (coarse[:, 0] < fine[-1, 0])
    if np.any(inside) or np.any(np.diff(fine[:, 0]) <= 0):
        raise measure.MeasureError("fine sweep does not fit between two coarse points")
    table = np.concatenate([coarse, fine])
    return table[np.argsort(table[:, 0], kind="stable")]


def settling(times, values, start, tolerance=TOLERANCE):
    """Time from start until the waveform stays within tolerance of its final value.

    The final value is the last point, so the waveform must have settled well
    before its end: a settling in the last tenth of the run raises.
    """
    times, values = measure._arrays(times, values)
    if not times[0] <= start < times[-1]:
        raise measure.MeasureError("start %g lies outside the run" % start)
    final = values[-1]
    outside = np.nonzero((np.abs(values - final) > tolerance * abs(final)) & (times >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    settled = times[last + 1]
    if settled > times[-1] - 0.1 * (times[-1] - start):
        raise measure.MeasureError("waveform has not settled by the end of the run")
    return float(settled - start)


def pulse_width(times, values, level, start, stop):
    """Width of the first high pulse of a logic node inside the window."""
    times, values = measure.window(times, values, start, stop)
    rises = measure.crossings(times, values, level, rising=True)
    falls = measure.crossings(times, values, level, rising=False)
    if values[0] >= level:
        raise measure.MeasureError("node is high at the window's start")
    if rises.size == 0:
        raise measure.MeasureError("no pulse in the window")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasureError("pulse does not end in the window")
    return float(falls[0] - rises[0])


def quiet_level(times, values, step, before):
    """Mean over the window that ends just before the step."""
    times, values = measure._arrays(times, values)
    keep = (times >= step - before) & (times < step)
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError("fewer than two points before the step at %g" % step)
    return float(values[keep].mean())


def dip(times, values, step, before):
    """Deepest fall below the level before the step, in mV."""
    level = quiet_level(times, values, step, before)
    _, after = measure.window(times, values, step, times[-1])
    return float((level - after.min()) * 1e3)


def recovery(times, values, step, before, band_mv=RECOVERY_MV):
    """Time after the step until the waveform stays within band_mv of its level before it."""
    level = quiet_level(times, values, step, before)
    times, values = measure._arrays(times, values)
    late = times >= step
    outside = np.nonzero(late & (np.abs(values - level) > band_mv * 1e-3))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise measure.MeasureError("waveform has not come back by the end of the run")
    return float(times[last + 1] - step)


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def run(ctx):
    workdir = pathlib.Path(ctx.workdir)
    figures = {}

    found = sim.values(sim.run(operating_deck(ctx), "reference_op", workdir))
    for name in ("vq_v", "ibase_ua", "vtap_ref_v", "vtap_load_v", "vtap_base_v", "tap_load_headroom_v",
                 "ladder_vlo_v", "ladder_vmid_v", "ladder_vhi_v", "ladder_vicp_v"):
        figures[name] = sim.need(found, name)[0]

    for name in ("sweep.txt", "edge.txt"):
        (workdir / name).unlink(missing_ok=True)
    sim.run(sweep_deck(ctx), "reference_sweep", workdir)
    coarse = read_sweep(workdir / "sweep.txt",
                        round((SWEEP_STOP - SWEEP_START) / COARSE_STEP) + 1)
    low, high = edge_interval(coarse[:, 0], coarse[:, 1])
    sim.run(sweep_deck(ctx, low + SWEEP_STEP, high - SWEEP_STEP, SWEEP_STEP, "edge"),
            "reference_edge", workdir)
    fine = read_sweep(workdir / "edge.txt", round((high - low) / SWEEP_STEP) - 1)
    sweep = merged(coarse, fine)
    figures["vq_pushing_mv_per_v"] = pushing(sweep[:, 0], sweep[:, 1])
    figures["vq_dropout_vdd_v"] = dropout(sweep[:, 0], sweep[:, 1])

    sim.run(startup_deck(ctx), "reference_startup", workdir)
    wave = np.asarray(sim.read_table(workdir / "startup.txt"), dtype=float)
    if wave.ndim != 2 or wave.shape[1] != 4:
        raise measure.MeasureError("start-up table needs four columns")
    time, vq, pulse = wave[:, 0], wave[:, 1], wave[:, 3]
    start = measure.window(time, vq, 0.0, REARM_AT)
    figures["vq_startup_us"] = settling(*start, EN_RISE) * 1e6
    half = ctx.vdd / 2
    figures["oneshot_us"] = pulse_width(time, pulse, half, 0.0, REARM_AT) * 1e6
    figures["oneshot_rearm_us"] = pulse_width(time, pulse, half, REARM_AT + REARM_LOW / 2,
                                              STARTUP_STOP) * 1e6

    sim.run(step_deck(ctx), "reference_step", workdir)
    wave = np.asarray(sim.read_table(workdir / "step.txt"), dtype=float)
    if wave.ndim != 2 or wave.shape[1] != 2:
        raise measure.MeasureError("step table needs two columns")
    figures["vq_step_mv"] = dip(wave[:, 0], wave[:, 1], STEP_AT, 100e-9)
    figures["vq_recovery_ns"] = recovery(wave[:, 0], wave[:, 1], STEP_AT, 100e-9) * 1e9
    return figures

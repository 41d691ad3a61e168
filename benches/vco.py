# ----------------------------------------------------------------------------
#  vco.py    tuning curves, trim and swing of the VCO
# ----------------------------------------------------------------------------

import concurrent.futures
import csv
import math
import pathlib
import re
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import measure  # noqa: E402
import sim      # noqa: E402
import trim     # noqa: E402
import amplitude  # noqa: E402
from window import V_HI, V_LO, V_MID, references  # noqa: E402

# curve points around V_mid
OFFSETS = (-0.25, -0.125, 0.0, 0.125, 0.25)
LINEAR  = 0.25

BANDS       = 16
F_TARGET    = 3.2e9
KICK        = 10e-3
T_STEP      = 5e-12
T_START     = 1.8e-9
T_SETTLE    = 0.8e-9
T_MEASURE   = 2.6e-9
SETTLED     = 5e-4
HALF_CYCLES = 2
LOAD_STEP   = 0.025
LOAD_CYCLES = 5
F_SLOWEST   = 2.6e9


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def levels():
    """The seven curve points: V_lo, the linear window around V_mid, V_hi."""
    return [V_LO] + [V_MID + offset for offset in OFFSETS] + [V_HI]


def bit_sources(prefix, code, vdd):
    return "".join("v%s%d %s%d 0 %g\n" % (prefix, k, prefix, k, vdd * ((code >> k) & 1))
                   for k in range(4))


def oscillator(tap_link="", tail_link="", bias_supply="vdd", tap_supply="vdd", en="en",
               rail_link=""):
    """bias, qref, tap_reg, amp_reg, vco_tail, coil and vco_core as in the top.

    tap_link joins vtap to the coil's centre tap ct, tail_link joins the
    mirror's output tailm to the pair's tail and rail_link joins qref's
    output vqr to the quiet rail vq (a sense source or a step); without them
    each pair of nodes is one.
    """
    coil_tap = "ct" if tap_link else "vtap"
    mirror = "tailm" if tail_link else "tail"
    rail = "vqr" if rail_link else None
    return (references(en=en, supply=bias_supply, rail=rail) + rail_link
            + f"xtap   {tap_supply} 0 ib_reg vq vtap tap_reg\n{tap_link}"
            + f"xamp   p n {coil_tap} vq ibase itail {en} vdd 0 amp_reg\n"
            + f"xtail  {mirror} itail {en} 0 vco_tail\n{tail_link}"
            + f"xcoil  p n {coil_tap} 0 coil\n"
            + "xcore  p n tail vctrl vpark b0 b1 b2 b3 t0 t1 t2 t3 vq 0 vco_core\n")


TAP_SENSE = "vsense vtap ct 0\n"

# Source stepping can pass through a varactor body resistor's overflow on
# its way from zero, so the operating point starts near the oscillator's own.
NODESET = (".nodeset v(vq)=1.6 v(vtap)=1.06 v(ct)=1.06 v(p)=1.06 v(n)=1.06 v(tail)=0.4"
           " v(itail)=0.8\n")

# bands whose amplitude loop is preset by its own runs; the others lie between
ANCHORS     = (0, 5, 10, 15)
ANCHOR_FILE = "amp_anchors.json"
SUPPORT_FILE = "amp_b15.json"
PARK_SOURCE = "vpark vpark 0  %.5f\n" % V_MID
PARK_LADDER = ("xlf   lfcp lfvc 0 0 0 vlo vpark vhi vicp ib_reg vq vdd 0 lf\n"
               "vlfcp lfcp 0 {vc}\nvlfvc lfvc 0 {vc}\n")


# The divider's latch is tipped by a short pulse rather than by an .ic on divp
# and divn, because with that .ic source stepping fails at ss_hot and ff_cold
# and leaves ngspice to its slow transient operating point.
DIVIDER_START = "idiv   divn divp pwl(0 0 20p 0 30p 1m 130p 1m 140p 0)\n"

# tank loads as in the top
TANK_LOADS = """xbuf   p n bufp bufn ib_buf vdd 0 outbuf
cbufp  bufp 0 100f
cbufn  bufn 0 100f
xdiv   p n divp divn ib_cml vdd 0 div2_cml
cwdivp divp 0 5f
cwdivn divn 0 5f
xconv  divp divn clk1g6 vdd 0 cml2cmos
cclk   clk1g6 0 150f
xtspc  clk1g6 clk800 vdd 0 div2_tspc
cw800  clk800 0 6f
"""


# Gmin stepping is tried first and source stepping after it. Either one can
# end on a dead or failed operating point where the other finds the running one.
STEPPINGS = {"gmin": "", "source": ".options gminsteps=0\n"}

# band operating point
OP_FILE   = "op.txt"
OP_MARGIN = 0.1
OP_LINE   = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def window():
    """Measuring window of every level, from the start of its own transient."""
    start = T_START + T_SETTLE
    return start, start + T_MEASURE


def load_timing():
    """Time of the vctrl load step and the stop time of the level that carries it."""
    step_at = window()[1] + 0.1e-9
    return step_at, step_at + 0.1e-9 + (LOAD_CYCLES + 1) / F_SLOWEST


def deck(ctx, band, code, controls, vint, load_at=None, ladder=False, stepping="gmin",
         nodeset="", control=None):
    """One band at one trim code, one transient from its own operating point per level.

    Every level starts afresh, so no level inherits the settling tail of the
    one before it. The level load_at ends with a LOAD_STEP rise of vctrl for
    the charge measurement of the vctrl load. The amplitude loop's integrator
    starts at vint, its balance at V_mid, because a level is far shorter
    than the loop's settling. With ladder set, vpark comes from lf's ladder
    on the deck's supply instead of a source. stepping "source" finds the
    operating point by source stepping alone. nodeset, the band's own
    operating point from nodeset_lines, replaces the few nodesets of a cold
    start, and control replaces the levels' runs.
    """
    # An .ic on the tank would drive amperes through the coil from the tap, so
    # the oscillation is started by a short current pulse across the tank.
    if stepping not in STEPPINGS:
        raise sim.SimError("stepping must be one of %s, not %r" % (", ".join(STEPPINGS), stepping))
    vdd = ctx.vdd
    step_at, load_stop = load_timing()
    plain_stop = window()[1]
    runs = ""
    for index, level in enumerate(controls):
        loaded = index == load_at
        runs += ("alterparam vc = %.5f\nalterparam dv = %g\nreset\n"
                 "tran %.4g %.6g 0 %.4g\nwrdata level%d.txt v(p) v(n) i(vsense) i(vctrl)\n"
                 % (level, LOAD_STEP if loaded else 0.0, T_STEP,
                    load_stop if loaded else plain_stop, T_STEP, index))
        if index == 0:
            # the lowest level puts the most voltage across the upper halves' oxide
            runs += ("let vco_vbh = mean(v(xcore.vbh))\nlet vco_vbl = mean(v(xcore.vbl))\n"
                     "let vco_oxide = vecmax(v(xcore.gcbph) - v(vctrl))\n"
                     "print vco_vbh vco_vbl vco_oxide\n")
    return f"""* vco band {band} trim {code}
{ctx.includes()}
.param vc={controls[0]:.5f} dv=0
* supplies and controls
vdd   vdd   0  {vdd}
ven   en    0  {vdd}
vctrl vctrl 0  pwl(0 {{vc}} {step_at:.6g} {{vc}} {step_at + 0.1e-9:.6g} {{vc+dv}})
{PARK_LADDER if ladder else PARK_SOURCE}{bit_sources("b", band, vdd)}{bit_sources("t", code, vdd)}
* oscillator
{oscillator(tap_link=TAP_SENSE)}
* tank loads as in the top
{TANK_LOADS}{DIVIDER_START}.ic v(xamp.vint)={vint:.5f}
{nodeset or NODESET}{STEPPINGS[stepping]}

* start-up kick
ikick  p n pwl(0 0 20p 0 30p {KICK} 130p {KICK} 140p 0)

.control
{runs if control is None else control}.endc
.end
"""


def operating_point_deck(ctx, band, code, vint, stepping="gmin", nodeset=""):
    """The band's operating point at V_mid, every node printed to OP_FILE.

    A plain op ignores .ic, so vint is held by a source, as the level's .ic
    holds it for the operating point that starts its transient.
    """
    text = deck(ctx, band, code, [V_MID], vint, stepping=stepping, nodeset=nodeset,
                control="op\nprint all > %s\n" % OP_FILE)
    return text.replace("\n.control\n", "\nvophold xamp.vint 0 %.5f\n.control\n" % vint, 1)


# ----------------------------------------------------------------------------
#  Measurements
# ----------------------------------------------------------------------------

def settled_frequency(times, values, start, stop):
    """Mean frequency over the window, once both halves agree within SETTLED."""
    middle = 0.5 * (start + stop)
    first = measure.frequency(times, values, 0.0, start, middle, min_cycles=HALF_CYCLES)
    second = measure.frequency(times, values, 0.0, middle, stop, min_cycles=HALF_CYCLES)
    if abs(second - first) > SETTLED * 0.5 * (first + second):
        raise measure.MeasureError("not settled: %.6g Hz then %.6g Hz in %.4g to %.4g s"
                                   % (first, second, start, stop))
    return measure.frequency(times, values, 0.0, start, stop, min_cycles=5)


def oscillation(rows, start, stop):
    """Frequency, swings, peak and tap current from start to stop."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] < 5:
        raise measure.MeasureError("oscillation table needs time, p, n, tap and vctrl columns")
    time, p, n, tap = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    diff_time, diff = measure.differential(time, p, n)
    _, p_part = measure.window(time, p, start, stop)
    _, n_part = measure.window(time, n, start, stop)
    _, tap_part = measure.window(time, tap, start, stop)
    return {
        "f_hz": settled_frequency(diff_time, diff, start, stop),
        "swing_p": float(p_part.max() - p_part.min()),
        "amplitude": 0.5 * float(min(p_part.max() - p_part.min(), n_part.max() - n_part.min())),
        "swing_diff": measure.swing(diff_time, diff, start, stop),
        "peak": float(max(p_part.max(), n_part.max())),
        "supply": float(tap_part.mean()),
    }


def read_operating_point(path, vdd, margin=OP_MARGIN):
    """Node voltages of an operating point printed by 'print all', less the
    branch currents and device-internal nodes (names holding #).

    A node outside -margin to vdd + margin fails with its name: the kit's
    high-value resistors lose resistance at very high voltage, so an
    operating point can converge on a node at hundreds of volts with no
    warning from ngspice.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise sim.SimError("operating point file %s is missing" % path)
    nodes = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = OP_LINE.match(line)
        try:
            name, value = match.group(1), float(match.group(2))
        except (AttributeError, ValueError) as error:
            raise sim.SimError("unparsed line in %s: %r" % (path, line[:80])) from error
        if "#" in name:
            continue
        if not math.isfinite(value) or not -margin <= value <= vdd + margin:
            raise sim.SimError("operating point in %s puts %s at %.6g V, outside %.2f to %.2f V"
                               % (path, name, value, -margin, vdd + margin))
        nodes[name.lower()] = value
    if not nodes:
        raise sim.SimError("no node voltage in %s" % path)
    return nodes


def stored_operating_point(folder, band, vdd):
    """The node voltages that band_operating_point left in folder for band,
    from its gmin stepping run or else its source stepping one."""
    for name in ("b%02d_op" % band, "b%02d_op_source" % band):
        path = pathlib.Path(folder) / name / OP_FILE
        if path.is_file():
            return read_operating_point(path, vdd)
    raise sim.SimError("no operating point of band %d in %s" % (band, folder))


def nodeset_lines(nodes):
    """One .nodeset line a node, in name order."""
    if not nodes:
        raise sim.SimError("no nodes to set")
    return "".join(".nodeset v(%s)=%.10g\n" % (name, nodes[name]) for name in sorted(nodes))


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop, with the ends interpolated."""
    time, values = measure.window(time, values, -np.inf, np.inf)
    if start < time[0] or stop > time[-1] or not stop > start:
        raise measure.MeasureError("waveform does not cover %.4g to %.4g s" % (start, stop))
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points)


def charge_capacitance(time, current, step_at, step, period, cycles):
    """Capacitance from the charge a source delivers for a voltage step.

    current is the source's branch current (positive into its plus node, so
    the load draws minus it). The charge over whole periods across the step
    less the same span just before it removes the ripple of the oscillation.
    """
    if not step or not period > 0 or cycles < 1:
        raise measure.MeasureError("step, period and cycles must be set")
    span = cycles * period
    delivered = (integral(time, current, step_at - span, step_at)
                 - integral(time, current, step_at, step_at + span))
    return delivered / step


def local_slopes(controls, freqs, mid, half_width):
    """Finite-difference slopes between adjacent points inside mid +- half_width."""
    controls = np.asarray(controls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if controls.shape != freqs.shape or controls.ndim != 1:
        raise measure.MeasureError("curve needs matching 1-D arrays")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(freqs))):
        raise measure.MeasureError("curve holds a non-finite point")
    order = np.argsort(controls)
    controls, freqs = controls[order], freqs[order]
    inside = np.abs(controls - mid) <= half_width + 1e-9
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("fewer than three curve points in the linear window")
    points, values = controls[inside], freqs[inside]
    if np.any(np.diff(points) <= 0):
        raise measure.MeasureError("repeated control level in the curve")
    return np.diff(values) / np.diff(points)


def band_overlaps(f_lo, f_hi):
    """Overlap of each band with the next lower one: f(k+1, V_hi) - f(k, V_lo).

    Band 0 is the highest band, so band k+1 must reach up past band k's bottom.
    """
    f_lo = np.asarray(f_lo, dtype=float)
    f_hi = np.asarray(f_hi, dtype=float)
    if f_lo.shape != f_hi.shape or f_lo.ndim != 1 or f_lo.size < 2:
        raise measure.MeasureError("overlap needs two equal lists of two bands or more")
    if not (np.all(np.isfinite(f_lo)) and np.all(np.isfinite(f_hi))):
        raise measure.MeasureError("band edge is not finite")
    return f_hi[1:] - f_lo[:-1]


def nearest_band(f_mid, target=F_TARGET):
    f_mid = np.asarray(f_mid, dtype=float)
    if f_mid.ndim != 1 or f_mid.size == 0 or not np.all(np.isfinite(f_mid)):
        raise measure.MeasureError("no finite V_mid frequencies")
    return int(np.argmin(np.abs(f_mid - target)))


def search_nearest(frequency_of, bands=BANDS, target=F_TARGET):
    """The band whose frequency lies nearest target, as nearest_band finds it
    over every band, from a binary search as the controller's own: the
    highest band still at or above target, then the nearer of it and the
    band after it. frequency_of(band) runs once a band. The frequency falls
    as the band rises, and a measured pair that does not raises."""
    found = {}

    def frequency(band):
        if band not in found:
            value = float(frequency_of(band))
            if not np.isfinite(value):
                raise measure.MeasureError("band %d has no finite frequency" % band)
            found[band] = value
            ordered = sorted(found)
            if any(found[a] <= found[b] for a, b in zip(ordered, ordered[1:])):
                raise measure.MeasureError("the frequency does not fall band by band: %s"
                                           % ", ".join("%d: %.6g" % (k, found[k])
                                                       for k in ordered))
        return found[band]

    # frequency(low) >= target > frequency(high), with the ends outside the range
    low, high = -1, bands
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            low = middle
        else:
            high = middle
    candidates = [band for band in (low, high) if 0 <= band < bands]
    return min(candidates, key=lambda band: (abs(frequency(band) - target), band))


def summarise(curves):
    """Figures over all bands from each band's trimmed curve.

    curves maps band to a dict with code, failed, controls, f_hz (ordered as
    levels()), amplitude (one a level), swing_diff, peak, supply and load_f.
    """
    bands = sorted(curves)
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise measure.MeasureError("curves must hold bands 0..n-1, two or more")
    mid = V_MID
    f_lo = [curves[b]["f_hz"][0] for b in bands]
    f_hi = [curves[b]["f_hz"][-1] for b in bands]
    f_mid = [np.interp(mid, curves[b]["controls"], curves[b]["f_hz"]) for b in bands]
    secant = np.asarray([(curves[b]["f_hz"][-1] - curves[b]["f_hz"][0])
                         / (curves[b]["controls"][-1] - curves[b]["controls"][0])
                         for b in bands])
    local = [local_slopes(curves[b]["controls"], curves[b]["f_hz"], mid, LINEAR) for b in bands]
    ratio = np.concatenate([slopes / slope for slopes, slope in zip(local, secant)])
    local = np.concatenate(local)
    if np.any(local <= 0) or np.any(secant <= 0):
        raise measure.MeasureError("a curve does not rise with vctrl")
    codes = [curves[b]["code"] for b in bands]
    amplitudes = np.concatenate([np.asarray(curves[b]["amplitude"], dtype=float) for b in bands])
    loads = [curves[b]["load_f"] for b in bands]
    pick = nearest_band(f_mid)
    figures = {
        "vco_f_low_ghz": min(f_lo) / 1e9,
        "vco_f_high_ghz": max(f_hi) / 1e9,
        "vco_overlap_min_mhz": band_overlaps(f_lo, f_hi).min() / 1e6,
        "kvco_max_mhz_per_v": local.max() / 1e6,
        "kvco_min_mhz_per_v": local.min() / 1e6,
        "kvco_spread": local.max() / local.min(),
        "kvco_secant_max_mhz_per_v": secant.max() / 1e6,
        "kvco_secant_min_mhz_per_v": secant.min() / 1e6,
        "kvco_ratio_max": ratio.max(),
        "kvco_ratio_min": ratio.min(),
        "trim_code_min": min(codes),
        "trim_code_max": max(codes),
        "vco_trim_failures": sum(1 for b in bands if curves[b]["failed"]),
        "band_nearest": pick,
        "f_mid_nearest_ghz": f_mid[pick] / 1e9,
        "vco_swing_min_mv": amplitudes.min() * 1e3,
        "vco_swing_max_mv": amplitudes.max() * 1e3,
        "div_in_swing_mv": min(curves[b]["swing_diff"] for b in bands) * 1e3,
        "vco_peak_v": max(curves[b]["peak"] for b in bands),
        "vco_supply_ma": curves[pick]["supply"] * 1e3,
        "vctrl_load_min_ff": min(loads) * 1e15,
        "vctrl_load_max_ff": max(loads) * 1e15,
    }
    for b in bands:
        figures["vco_swing_b%02d_mv" % b] = min(curves[b]["amplitude"]) * 1e3
    return figures


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def simulate(ctx, band, code, controls, tag, vint, load_at=None, ladder=False, nodeset=""):
    """Every level of one deck, found by gmin stepping, or by source stepping
    where the first run fails or a level does not oscillate."""
    try:
        return simulate_once(ctx, band, code, controls, tag, vint, load_at, ladder, "gmin",
                             nodeset=nodeset)
    except (sim.SimError, measure.MeasureError) as first:
        print("%s: %s; run again with source stepping" % (tag, first), file=sys.stderr)
        try:
            return simulate_once(ctx, band, code, controls, tag + "_source", vint, load_at,
                                 ladder, "source", nodeset=nodeset)
        except (sim.SimError, measure.MeasureError) as second:
            raise type(second)("%s, and with source stepping: %s" % (first, second)) from second


def simulate_once(ctx, band, code, controls, tag, vint, load_at, ladder, stepping, nodeset=""):
    workdir = pathlib.Path(ctx.workdir) / tag
    for index in range(len(controls)):
        (workdir / ("level%d.txt" % index)).unlink(missing_ok=True)
    printed = sim.values(sim.run(deck(ctx, band, code, controls, vint, load_at, ladder,
                                      stepping, nodeset), tag, workdir))
    bias = sim.need(printed, "vco_vbh", "vco_vbl", "vco_oxide")
    start, stop = window()
    results = []
    for index in range(len(controls)):
        name = "level%d.txt" % index
        table = np.asarray(sim.read_table(workdir / name))
        if table.shape[1] != 8:
            raise sim.SimError("%s/%s holds %d columns, 8 expected" % (tag, name, table.shape[1]))
        # wrdata repeats time before every vector
        table = table[:, [0, 1, 3, 5, 7]]
        result = oscillation(table, start, stop)
        if index == load_at:
            step_at, _ = load_timing()
            result["load_f"] = charge_capacitance(table[:, 0], table[:, 4], step_at, LOAD_STEP,
                                                  1.0 / result["f_hz"], LOAD_CYCLES)
        results.append(result)
    results[0]["vbh"], results[0]["vbl"], results[0]["oxide"] = bias
    return results


def band_operating_point(ctx, band, vint, tag=None, nodeset=""):
    """Node voltages of the band's operating point at the nominal code and
    V_mid, by gmin stepping or else by source stepping, checked by
    read_operating_point. A deck of the band that sets them all as nodesets
    finds its own operating point in a few Newton steps instead of a
    stepping homotopy. nodeset starts the search itself."""
    tag = tag or "b%02d_op" % band
    failures = []
    for stepping in STEPPINGS:
        name = tag if stepping == "gmin" else "%s_%s" % (tag, stepping)
        workdir = pathlib.Path(ctx.workdir) / name
        (workdir / OP_FILE).unlink(missing_ok=True)
        try:
            sim.run(operating_point_deck(ctx, band, trim.CODE_NOMINAL, vint, stepping, nodeset),
                    name, workdir)
            return read_operating_point(workdir / OP_FILE, ctx.vdd)
        except sim.SimError as error:
            failures.append(str(error))
            print("%s: %s" % (name, error), file=sys.stderr)
    raise sim.SimError("no operating point of band %d: %s" % (band, "; ".join(failures)))


def calibration_counts(ctx, band, vint, nodeset=""):
    """V_lo and V_hi frequencies at the nominal code, and their counts."""
    edges = simulate(ctx, band, trim.CODE_NOMINAL, [V_LO, V_HI], "b%02d_cal" % band, vint,
                     nodeset=nodeset)
    freqs = (edges[0]["f_hz"], edges[1]["f_hz"])
    return edges, freqs, {"lo": trim.count(freqs[0]), "hi": trim.count(freqs[1])}


def interpolate_presets(found, bands=range(BANDS)):
    """Preset of every band, linear in the band number between the anchors' own.

    found maps an anchor band to its preset (vint, detector and swing). The
    tail current that a band needs changes smoothly with its bank code, so
    the levels of a band between anchors start close to its balance and the
    swing rows read what they then give.
    """
    anchors = sorted(found)
    if len(anchors) < 2 or anchors[0] > min(bands) or anchors[-1] < max(bands):
        raise measure.MeasureError("anchors %s do not span bands %d to %d"
                                   % (anchors, min(bands), max(bands)))
    result = {}
    for band in bands:
        result[band] = {}
        for name in ("vint", "detector", "swing"):
            values = [found[anchor][name] for anchor in anchors]
            if not np.all(np.isfinite(values)):
                raise measure.MeasureError("preset %s is not finite" % name)
            result[band][name] = float(np.interp(band, anchors, values))
    return result


def anchor_presets(ctx, code=trim.CODE_NOMINAL, vctrl=V_MID, known=None, nodes=None):
    """amplitude.preset of every anchor band, by band. The outer anchors search
    the whole range, and the inner ones start from the line between them.
    known holds outer anchors already found at code and vctrl by the same
    search (the support part's band 15), which are not run again. nodes, an
    operating point of the oscillator, starts every run."""
    ends = (ANCHORS[0], ANCHORS[-1])
    found = {band: preset for band, preset in (known or {}).items() if band in ends}
    missing = [band for band in ends if band not in found]
    found.update(zip(missing, each_band(lambda band: amplitude.preset(ctx, band, code, vctrl,
                                                                      nodes=nodes),
                                        missing)))

    def guided(band):
        guess = float(np.interp(band, ends, [found[end]["vint"] for end in ends]))
        return amplitude.preset(ctx, band, code, vctrl, guess=guess, nodes=nodes)

    inner = ANCHORS[1:-1]
    found.update(zip(inner, each_band(guided, inner)))
    return {band: found[band] for band in ANCHORS}


def band_presets(ctx, code=trim.CODE_NOMINAL, vctrl=V_MID, nodes=None):
    """The amplitude loop's balance on every band: the anchors' own runs, then
    interpolate_presets."""
    return interpolate_presets(anchor_presets(ctx, code, vctrl, nodes=nodes))


def band_curve(ctx, band, preset):
    """Trim code by the calibration's rule, then the curve at that code.

    A band whose code leaves 0..15 is untrimmable. It is measured at the
    nominal code and marked failed, never clamped.
    """
    points = levels()
    vint = preset["vint"]
    nodeset = nodeset_lines(band_operating_point(ctx, band, vint))
    cal_results, cal_freqs, counts = calibration_counts(ctx, band, vint, nodeset)
    try:
        code = trim.code(counts["lo"], counts["hi"], c0=trim.CODE_NOMINAL)
        failed = False
    except trim.CalibrationFailure:
        code = trim.CODE_NOMINAL
        failed = True

    # at the nominal code the calibration run already holds V_lo and V_hi
    mid_index = 3
    if code == trim.CODE_NOMINAL:
        inner = simulate(ctx, band, code, points[1:-1], "b%02d_t%02d" % (band, code), vint,
                         load_at=mid_index - 1, nodeset=nodeset)
        results = [cal_results[0]] + inner + [cal_results[1]]
    else:
        results = simulate(ctx, band, code, points, "b%02d_t%02d" % (band, code), vint,
                           load_at=mid_index, nodeset=nodeset)
    return {
        "code": code,
        "failed": failed,
        "counts": counts,
        "cal_controls": [points[0], points[-1]],
        "cal_f_hz": list(cal_freqs),
        "controls": points,
        "f_hz": [r["f_hz"] for r in results],
        "amplitude": [r["amplitude"] for r in results],
        "swing_diff": results[mid_index]["swing_diff"],
        "peak": max(r["peak"] for r in results),
        "supply": results[mid_index]["supply"],
        "load_f": results[mid_index]["load_f"],
        "vbh": cal_results[0]["vbh"],
        "vbl": cal_results[0]["vbl"],
        "oxide": max(cal_results[0]["oxide"], results[0]["oxide"]),
        "vint": vint,
        "detector": preset["detector"],
        "preset_swing": preset["swing"],
    }


def write_curves(path, curves):
    """Trimmed curve of every band, then its V_lo and V_hi at the nominal code."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "trim", "vctrl_v", "freq_hz"])
        for band in sorted(curves):
            curve = curves[band]
            for control, freq in zip(curve["controls"], curve["f_hz"]):
                writer.writerow([band, curve["code"], "%.5f" % control, "%.6e" % freq])
            for control, freq in zip(curve["cal_controls"], curve["cal_f_hz"]):
                writer.writerow([band, trim.CODE_NOMINAL, "%.5f" % control, "%.6e" % freq])


def write_presets(path, curves):
    """The amplitude loop's integrator preset and the swing there, a band a row."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vint_v", "detector_v", "swing_v"])
        for band in sorted(curves):
            writer.writerow([band, "%.5f" % curves[band]["vint"], "%.5f" % curves[band]["detector"],
                             "%.5f" % curves[band]["preset_swing"]])


def read_presets(path):
    """{band: {"vint": V, "detector": V}} from write_presets' file."""
    presets = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                presets[int(row["band"])] = {"vint": float(row["vint_v"]),
                                             "detector": float(row["detector_v"])}
            except (KeyError, TypeError, ValueError) as error:
                raise measure.MeasureError("unreadable row in %s: %r" % (path, row)) from error
    if sorted(presets) != list(range(BANDS)):
        raise measure.MeasureError("%s does not hold every band" % path)
    return presets


def lock_calibration(curves, band):
    """Band and code that the calibration reaches from band, on the nominal-code counts."""
    def counted(band, code, level):
        if code != trim.CODE_NOMINAL or band not in curves:
            raise measure.MeasureError("no count for band %d at code %d" % (band, code))
        return curves[band]["counts"][level]
    return trim.calibrate(counted, band)


def each_band(work, bands=range(BANDS)):
    """work(band) for every band on a small pool, the results in band order.

    On a failure the bands not started yet are dropped, the running ones end,
    and the failure of the lowest band is raised, as a serial run would.
    """
    bands = list(bands)
    with sim.pool(len(bands)) as pool:
        futures = [pool.submit(work, band) for band in bands]
        concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        for future in futures:
            future.cancel()
        concurrent.futures.wait(futures)

        # bands start in order, so none before a failed band was dropped
        return [future.result() for future in futures]


def run(ctx):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    # in the blocks bench the support part has already found band 15's preset
    support = pathlib.Path(ctx.workdir).parent / "support" / SUPPORT_FILE
    known = (amplitude.read_found(support, (ANCHORS[-1],), trim.CODE_NOMINAL, V_MID)
             if support.is_file() else None)
    nodes = band_operating_point(ctx, ANCHORS[0], amplitude.VINT_FIRST, "anchor_op")
    anchors = anchor_presets(ctx, known=known, nodes=nodes)
    presets = interpolate_presets(anchors)
    curves = dict(zip(range(BANDS), each_band(lambda band: band_curve(ctx, band, presets[band]))))
    amplitude.write_found(pathlib.Path(ctx.workdir) / ANCHOR_FILE, anchors, trim.CODE_NOMINAL,
                          V_MID)
    write_curves(pathlib.Path(ctx.workdir) / "vco_curves.csv", curves)
    write_presets(pathlib.Path(ctx.workdir) / "amp_presets.csv", curves)
    figures = summarise(curves)
    try:
        band, code = lock_calibration(curves, figures["band_nearest"])
        figures.update({"vco_cal_failures": 0, "band_3g2": band, "trim_3g2": code})
    except trim.CalibrationFailure:
        figures["vco_cal_failures"] = 1
    figures["vco_vbh_v"] = float(np.mean([curves[b]["vbh"] for b in curves]))
    figures["vco_vbl_v"] = float(np.mean([curves[b]["vbl"] for b in curves]))
    figures["vco_oxide_v"] = max(curves[b]["oxide"] for b in curves)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["vco_cpu_s"] = (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime)
    return figures


def lock_band(ctx):
    """Band, trim and vctrl at which the VCO sits at 3.2 GHz, with the local slope there.

    The search ends on the band whose V_mid frequency lies nearest 3.2 GHz,
    found by search_nearest in four or five runs at V_mid rather than one a
    band, and the calibration's span check and trim rule take it from there.
    The result also holds the lock band's operating point as nodeset lines.
    """
    # A cold start takes a stepping homotopy of a few seconds in every deck,
    # so the first held run's operating point starts all of them.
    start_nodes = band_operating_point(ctx, ANCHORS[0], amplitude.VINT_FIRST, "lock_start")
    start = nodeset_lines(start_nodes)
    presets = band_presets(ctx, nodes=start_nodes)
    nearest = search_nearest(lambda band: simulate(ctx, band, trim.CODE_NOMINAL, [V_MID],
                                                   "lock_b%02d" % band, presets[band]["vint"],
                                                   nodeset=start)[0]["f_hz"])
    counted = {}

    def count(band, code, level):
        if (band, code) not in counted:
            counted[band, code] = calibration_counts(ctx, band, presets[band]["vint"], start)[2]
        return counted[band, code][level]

    try:
        band, code = trim.calibrate(count, nearest)
    except trim.CalibrationFailure as error:
        raise measure.MeasureError("calibration fails: %s" % error) from error
    points = levels()
    vint = presets[band]["vint"]
    nodeset = nodeset_lines(band_operating_point(ctx, band, vint, "lock_b%02d_op" % band, start))
    freqs = [r["f_hz"] for r in simulate(ctx, band, code, points,
                                         "lock_b%02d_t%02d" % (band, code), vint,
                                         nodeset=nodeset)]
    vctrl, slope = lock_point(points, freqs)
    return {"band": band, "trim": code, "vctrl": vctrl, "slope": slope, "vint": vint,
            "detector": presets[band]["detector"], "nodeset": nodeset,
            "curve": {"code": code, "controls": points, "f_hz": freqs}}


def lock_point(controls, freqs, target=F_TARGET):
    """Control voltage at which the curve crosses target, and the slope of
    the segment that holds it."""
    controls = np.asarray(controls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if controls.shape != freqs.shape or controls.size < 2:
        raise measure.MeasureError("curve needs matching arrays of two points or more")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(freqs))):
        raise measure.MeasureError("curve holds a non-finite point")
    order = np.argsort(controls)
    controls, freqs = controls[order], freqs[order]
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("curve does not rise with vctrl")
    if not freqs[0] <= target <= freqs[-1]:
        raise measure.MeasureError("curve from %.4g to %.4g Hz misses %.4g Hz"
                                   % (freqs[0], freqs[-1], target))
    vctrl = float(np.interp(target, freqs, controls))
    segment = int(np.clip(np.searchsorted(controls, vctrl), 1, controls.size - 1))
    slope = (freqs[segment] - freqs[segment - 1]) / (controls[segment] - controls[segment - 1])
    return vctrl, float(slope)

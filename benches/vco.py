# ----------------------------------------------------------------------------
#  vco.py    tuning curves, trim and swing of the VCO
# ----------------------------------------------------------------------------

import csv
import pathlib
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import measure  # noqa: E402
import sim      # noqa: E402
import trim     # noqa: E402

# control window, fractions of VDD
V_LO  = 0.25
V_MID = 0.472
V_HI  = 0.694

# curve points around V_mid, volts, scaled with VDD
OFFSETS = (-0.25, -0.125, 0.0, 0.125, 0.25)
LINEAR  = 0.25

BANDS       = 16
F_TARGET    = 3.2e9
KICK        = 10e-3
T_STEP      = 5.6e-12
T_START     = 1.8e-9
T_SETTLE    = 0.8e-9
T_MEASURE   = 2.6e-9
LOAD_STEP   = 0.025
LOAD_CYCLES = 5
F_SLOWEST   = 2.6e9


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def levels(vdd):
    """The seven curve points: V_lo, the linear window around V_mid, V_hi."""
    scale = vdd / 1.8
    mid = V_MID * vdd
    return [V_LO * vdd] + [mid + offset * scale for offset in OFFSETS] + [V_HI * vdd]


def bit_sources(prefix, code, vdd):
    return "".join("v%s%d %s%d 0 %g\n" % (prefix, k, prefix, k, vdd * ((code >> k) & 1))
                   for k in range(4))


def staircase(controls, load_after=None):
    """PWL corners of vctrl, the measuring window of each level, the time of
    the load step (or None) and the stop time.

    Every level holds for T_SETTLE then T_MEASURE, after the oscillator's
    start-up. After level load_after, vctrl first steps up by LOAD_STEP and
    holds long enough for the charge windows of the vctrl load.
    """
    corners = []
    windows = []
    step_at = None
    time = 0.0
    for index, level in enumerate(controls):
        end = time + (T_START if index == 0 else 0.0) + T_SETTLE + T_MEASURE
        edge = 0.0 if index == 0 else time + 20e-12
        corners += [edge, level, end, level]
        windows.append((end - T_MEASURE, end))
        time = end
        if index == load_after:
            step_at = time + 0.1e-9
            time = step_at + (LOAD_CYCLES + 1) / F_SLOWEST
            corners += [step_at, level, step_at + 0.1e-9, level + LOAD_STEP, time, level + LOAD_STEP]
    return corners, windows, step_at, time


def deck(ctx, band, code, controls, load_after=None):
    """One band at one trim code, vctrl stepped through the levels in one transient."""
    # An .ic on the tank would drive amperes through the coil from the tap, so
    # the oscillation is started by a short current pulse across the tank.
    vdd = ctx.vdd
    corners, _, _, stop = staircase(controls, load_after)
    pwl = " ".join("%.6g" % value for value in corners)
    return f"""* vco band {band} trim {code}
{ctx.includes()}
* supplies and controls
vdd   vdd   0  {vdd}
ven   en    0  {vdd}
vctrl vctrl 0  pwl({pwl})
vpark vpark 0  {V_MID * vdd:.5f}
{bit_sources("b", band, vdd)}{bit_sources("t", code, vdd)}
* oscillator
xbias  vdd 0 en ib_vco ib_cml ib_buf ib_reg ib_cp bias
xtap   vdd 0 ib_reg vtap tap_reg
vsense vtap ct 0
xtail  tail ib_vco en 0 vco_tail
xcoil  p n ct 0 coil
xcore  p n tail vctrl vpark b0 b1 b2 b3 t0 t1 t2 t3 vdd 0 vco_core

* tank loads
xbuf   p n bufp bufn ib_buf vdd 0 outbuf
cbufp  bufp 0 100f
cbufn  bufn 0 100f
xdiv   p n divp divn ib_cml vdd 0 div2_cml
cdivp  divp 0 20f
cdivn  divn 0 20f

* Source stepping finds the operating point where dynamic gmin stepping fails
* (ff_cold with every bank bit set).
.options gminsteps=0

* start-up kick
ikick  p n pwl(0 0 20p 0 30p {KICK} 130p {KICK} 140p 0)

.control
tran {T_STEP:.4g} {stop:.6g} 0 {T_STEP:.4g}
wrdata waves.txt v(p) v(n) i(vsense) i(vctrl)
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Measurements
# ----------------------------------------------------------------------------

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
        "f_hz": measure.frequency(diff_time, diff, 0.0, start, stop, min_cycles=5),
        "swing_p": float(p_part.max() - p_part.min()),
        "swing_diff": measure.swing(diff_time, diff, start, stop),
        "peak": float(max(p_part.max(), n_part.max())),
        "supply": float(tap_part.mean()),
    }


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


def summarise(curves, vdd):
    """Figures over all bands from each band's trimmed curve.

    curves maps band to a dict with code, controls, f_hz (ordered as levels()),
    swing_p, swing_diff, peak, supply, load_f.
    """
    bands = sorted(curves)
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise measure.MeasureError("curves must hold bands 0..n-1, two or more")
    mid = V_MID * vdd
    half = LINEAR * vdd / 1.8
    f_lo = [curves[b]["f_hz"][0] for b in bands]
    f_hi = [curves[b]["f_hz"][-1] for b in bands]
    f_mid = [np.interp(mid, curves[b]["controls"], curves[b]["f_hz"]) for b in bands]
    local = np.concatenate([local_slopes(curves[b]["controls"], curves[b]["f_hz"], mid, half)
                            for b in bands])
    secant = np.asarray([(curves[b]["f_hz"][-1] - curves[b]["f_hz"][0])
                         / (curves[b]["controls"][-1] - curves[b]["controls"][0])
                         for b in bands])
    if np.any(local <= 0) or np.any(secant <= 0):
        raise measure.MeasureError("a curve does not rise with vctrl")
    codes = [curves[b]["code"] for b in bands]
    pick = nearest_band(f_mid)
    loads = [curves[b]["load_f"] for b in bands]
    return {
        "vco_f_low_ghz": min(f_lo) / 1e9,
        "vco_f_high_ghz": max(f_hi) / 1e9,
        "vco_overlap_min_mhz": band_overlaps(f_lo, f_hi).min() / 1e6,
        "kvco_max_mhz_per_v": local.max() / 1e6,
        "kvco_min_mhz_per_v": local.min() / 1e6,
        "kvco_spread": local.max() / local.min(),
        "kvco_secant_max_mhz_per_v": secant.max() / 1e6,
        "kvco_secant_min_mhz_per_v": secant.min() / 1e6,
        "trim_code_min": min(codes),
        "trim_code_max": max(codes),
        "band_3g2": pick,
        "f_mid_3g2_ghz": f_mid[pick] / 1e9,
        "trim_3g2": codes[pick],
        "vco_swing_mv": min(curves[b]["swing_p"] for b in bands) * 1e3,
        "div_in_swing_mv": min(curves[b]["swing_diff"] for b in bands) * 1e3,
        "vco_peak_v": max(curves[b]["peak"] for b in bands),
        "vco_supply_ma": curves[pick]["supply"] * 1e3,
        "vctrl_load_min_ff": min(loads) * 1e15,
        "vctrl_load_max_ff": max(loads) * 1e15,
    }


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def simulate(ctx, band, code, controls, tag, load_after=None):
    workdir = pathlib.Path(ctx.workdir) / tag
    (workdir / "waves.txt").unlink(missing_ok=True)
    sim.run(deck(ctx, band, code, controls, load_after), tag, workdir)
    table = np.asarray(sim.read_table(workdir / "waves.txt"))
    if table.shape[1] != 8:
        raise sim.SimError("%s/waves.txt holds %d columns, 8 expected" % (tag, table.shape[1]))
    # wrdata repeats time before every vector
    table = table[:, [0, 1, 3, 5, 7]]
    _, windows, step_at, _ = staircase(controls, load_after)
    results = [oscillation(table, start, stop) for start, stop in windows]
    if load_after is not None:
        results[load_after]["load_f"] = charge_capacitance(
            table[:, 0], table[:, 4], step_at, LOAD_STEP, 1.0 / results[load_after]["f_hz"],
            LOAD_CYCLES)
    return results


def band_curve(ctx, band):
    """Trim code by the calibration's rule, then the curve at that code."""
    vdd = ctx.vdd
    points = levels(vdd)
    edges = simulate(ctx, band, trim.CODE_NOMINAL, [points[0], points[-1]], "b%02d_cal" % band)
    try:
        code = trim.code(trim.count(edges[0]["f_hz"]), trim.count(edges[1]["f_hz"]))
    except trim.CalibrationFailure as error:
        raise measure.MeasureError("band %d: %s" % (band, error)) from error

    mid_index = points.index(V_MID * vdd)
    results = simulate(ctx, band, code, points, "b%02d_t%02d" % (band, code), load_after=mid_index)
    return {
        "code": code,
        "controls": points,
        "f_hz": [r["f_hz"] for r in results],
        "swing_p": results[mid_index]["swing_p"],
        "swing_diff": results[mid_index]["swing_diff"],
        "peak": max(r["peak"] for r in results),
        "supply": results[mid_index]["supply"],
        "load_f": results[mid_index]["load_f"],
        "nominal": [(points[0], edges[0]["f_hz"]), (points[-1], edges[1]["f_hz"])],
    }


def write_curves(path, curves):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "trim", "vctrl_v", "freq_hz"])
        for band in sorted(curves):
            for control, freq in zip(curves[band]["controls"], curves[band]["f_hz"]):
                writer.writerow([band, curves[band]["code"], "%.5f" % control, "%.6e" % freq])

            # the V_lo and V_hi points at the code the trim was measured at
            for control, freq in curves[band]["nominal"]:
                writer.writerow([band, trim.CODE_NOMINAL, "%.5f" % control, "%.6e" % freq])


def run(ctx):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    curves = {band: band_curve(ctx, band) for band in range(BANDS)}
    write_curves(pathlib.Path(ctx.workdir) / "vco_curves.csv", curves)
    figures = summarise(curves, ctx.vdd)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["vco_cpu_s"] = (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime)
    return figures


def lock_band(ctx):
    """Band, trim and vctrl at which the VCO sits at 3.2 GHz, with the local slope there.

    The band is the one whose V_mid frequency lies nearest 3.2 GHz, as the
    calibration's search ends.
    """
    vdd = ctx.vdd
    f_mid = [simulate(ctx, band, trim.CODE_NOMINAL, [V_MID * vdd], "lock_b%02d" % band)[0]["f_hz"]
             for band in range(BANDS)]
    band = nearest_band(f_mid)
    curve = band_curve(ctx, band)
    vctrl, slope = lock_point(curve["controls"], curve["f_hz"])
    return {"band": band, "trim": curve["code"], "vctrl": vctrl, "slope": slope, "curve": curve}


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

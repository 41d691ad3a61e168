# ----------------------------------------------------------------------------
#  model.py    model parameters and loop figures from block benches
# ----------------------------------------------------------------------------

import csv
import importlib.util
import json
import math
import pathlib
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import measure  # noqa: E402
import run as model_run  # noqa: E402
import sim      # noqa: E402
import spur     # noqa: E402
import trim     # noqa: E402
import vco      # noqa: E402
import window   # noqa: E402
import amplitude  # noqa: E402


def _load(name, path):
    # model/loop.py shares its module name with the loop bench, so it is
    # loaded from its path under a name of its own
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


equations = _load("loop_equations", HERE.parent / "model" / "loop.py")

F_REF      = 100e6
DIVIDE     = 32
CURVE_KEYS = ("band", "trim", "vctrl_v", "freq_hz")

# filter sweep
F_START    = 10e3
F_STOP     = 100e6
F_FIT_STOP = 30e6
PER_DECADE = 10
FIT_LIMIT  = 0.03

# loop figures
F_GRID     = np.logspace(4, 9, 2001)
SUPPLY     = 0.05
GRID_STEPS = 16


# ----------------------------------------------------------------------------
#  VCO curves
# ----------------------------------------------------------------------------

def read_curves(path):
    """Each band's trimmed curve and its two points at the nominal code.

    Returns {band: {"trim", "vctrl", "freq", "nominal": [(v, f), (v, f)]}}.
    The trimmed code is the one with the most points; a point measured
    twice (the nominal pair of a band trimmed to the nominal code) is
    averaged.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError("no VCO curves at %s" % path)
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(field.strip() for field in header) != CURVE_KEYS:
            raise measure.MeasureError("%s: header %r, not %s" % (path, header, ",".join(CURVE_KEYS)))
        for number, row in enumerate(reader, start=2):
            if not row:
                continue
            try:
                band, code = int(row[0]), int(row[1])
                vctrl, freq = float(row[2]), float(row[3])
            except (ValueError, IndexError) as error:
                raise measure.MeasureError("%s line %d unparsed: %r" % (path, number, row)) from error
            if len(row) != 4 or not (math.isfinite(vctrl) and math.isfinite(freq)) or freq <= 0:
                raise measure.MeasureError("%s line %d garbled: %r" % (path, number, row))
            rows.setdefault(band, {}).setdefault(code, []).append((vctrl, freq))

    if sorted(rows) != list(range(len(rows))) or len(rows) < 2:
        raise measure.MeasureError("%s: bands %s, not 0..n-1" % (path, sorted(rows)))
    curves = {}
    for band, codes in rows.items():
        code = max(codes, key=lambda key: len(codes[key]))
        points = merge_repeats(codes[code])
        if len(points) < 3:
            raise measure.MeasureError("band %d has %d curve points" % (band, len(points)))
        vctrl, freq = (np.asarray(column) for column in zip(*points))
        if np.any(np.diff(freq) <= 0):
            raise measure.MeasureError("band %d does not rise with vctrl" % band)
        nominal = codes.get(trim.CODE_NOMINAL, [])
        nominal = merge_repeats(nominal)
        if len(nominal) < 2:
            raise measure.MeasureError("band %d lacks its V_lo and V_hi points at code %d"
                                       % (band, trim.CODE_NOMINAL))
        curves[band] = {"trim": code, "vctrl": vctrl, "freq": freq,
                        "nominal": [nominal[0], nominal[-1]]}
    return curves


def merge_repeats(points):
    merged = {}
    for vctrl, freq in points:
        merged.setdefault(round(vctrl, 6), []).append(freq)
    return sorted((vctrl, float(np.mean(freqs))) for vctrl, freqs in merged.items())


def unit_slopes(curves, v_park):
    """Hz/V of slope that one trim unit adds, per band.

    A unit's share of KVCO grows with the cube of frequency, so one scale
    k gives every band's slope as k f_mid**3. k is fitted by least squares
    to the V_lo and V_hi differences between each band's trimmed curve and
    its points at the nominal code, over all bands at once: one band's
    difference is a single code's worth, near the VCO bench's own
    resolution.
    """
    cubes = {band: float(np.interp(v_park, curve["vctrl"], curve["freq"])) ** 3
             for band, curve in curves.items()}
    numerator = denominator = 0.0
    for band, curve in curves.items():
        steps = curve["trim"] - trim.CODE_NOMINAL
        for vctrl, freq in curve["nominal"]:
            x = steps * (vctrl - v_park) * cubes[band]
            numerator += x * (np.interp(vctrl, curve["vctrl"], curve["freq"]) - freq)
            denominator += x * x
    if not denominator > 0:
        raise measure.MeasureError("every band is trimmed to code %d, so no unit slope can be fitted"
                                   % trim.CODE_NOMINAL)
    scale = numerator / denominator
    return [scale * cubes[band] for band in sorted(curves)]


def band_frequency(curve, unit_slope, code, vctrl, v_park):
    """f(b, t, v) = interp(curve_b, v) + (t - trim_b) * unit_slope_b * (v - v_park)."""
    vctrl = np.asarray(vctrl, dtype=float)
    return (np.interp(vctrl, curve["vctrl"], curve["freq"])
            + (code - curve["trim"]) * unit_slope * (vctrl - v_park))


# ----------------------------------------------------------------------------
#  Calibration and lock point
# ----------------------------------------------------------------------------

def calibration(curves, window):
    """Band and code that the calibration picks, from the curves' counts.

    Band search ends on the band nearest 3.2 GHz at V_mid, and the trim
    rule then runs its whole sequence on counts of the measured points at
    the nominal code, taken at the clamp levels.
    """
    bands = sorted(curves)
    f_mid = [float(np.interp(window["v_mid"], curves[b]["vctrl"], curves[b]["freq"])) for b in bands]
    start = vco.nearest_band(f_mid)

    def count(band, code, level):
        if band not in curves or code != trim.CODE_NOMINAL:
            raise trim.CalibrationFailure("no measured points for band %d at code %d" % (band, code))
        (v_lo, f_lo), (v_hi, f_hi) = curves[band]["nominal"]
        level_v = window["v_" + level]
        return trim.count(f_lo + (f_hi - f_lo) * (level_v - v_lo) / (v_hi - v_lo))

    try:
        return trim.calibrate(count, start)
    except trim.CalibrationFailure as error:
        raise measure.MeasureError("calibration fails on the measured curves: %s" % error) from error


def lock_curve(curves, slopes, band, code, v_park):
    curve = curves[band]
    return curve["vctrl"], band_frequency(curve, slopes[band], code, curve["vctrl"], v_park)


def local_slope(controls, freqs, vctrl):
    """Slope of the curve segment that holds vctrl."""
    controls = np.asarray(controls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    segment = int(np.clip(np.searchsorted(controls, vctrl), 1, controls.size - 1))
    return float((freqs[segment] - freqs[segment - 1]) / (controls[segment] - controls[segment - 1]))


def lock_window(controls, freqs, window, supply=SUPPLY):
    """vctrl range the loop can sit in after calibration.

    The calibration keeps no band with 3.2 GHz less than a sixteenth of the
    V_lo..V_hi span inside either end, which bounds the lock point on the
    curve. A supply move after calibration takes the clamps and the tap
    with it, and is taken to move the lock point by the same share.
    """
    controls = np.asarray(controls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    f_lo, f_hi = np.interp([window["v_lo"], window["v_hi"]], controls, freqs)
    span = f_hi - f_lo
    if not span > 0:
        raise measure.MeasureError("lock band's span %.4g Hz is not positive" % span)
    inside = span / trim.FLOOR
    low, high = np.interp([f_lo + inside, f_hi - inside], freqs, controls)
    low, high = low * (1 - supply), high * (1 + supply)
    return float(max(low, controls[0])), float(min(high, controls[-1]))


# ----------------------------------------------------------------------------
#  Filter
# ----------------------------------------------------------------------------

def sweep():
    decades = math.log10(F_STOP / F_START)
    return np.logspace(math.log10(F_START), math.log10(F_STOP), int(round(decades * PER_DECADE)) + 1)


def network(freq, values):
    """Pump-node impedance and vctrl over the pump node of R1 C1 C2 R3 C3."""
    r1, c1, c2, r3, c3 = values
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    h = 1 / (1 + s * r3 * c3)
    admittance = 1 / (r1 + 1 / (s * c1)) + s * c2 + s * c3 * h
    return 1 / admittance, h


def first_guess(freq, z_in, h):
    """Element values from the asymptotes, to start the fit."""
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    y = 1 / np.asarray(z_in)
    h = np.asarray(h)
    tau3 = float(np.sum(w * np.imag(1 / h)) / np.sum(w * w))
    total = float(np.imag(y[0]) / w[0])

    # above the zero C1 is nearly a short: y = 1/R1 + jwC2 + jwC3 h
    upper = freq >= np.sqrt(freq[0] * freq[-1])
    wu, yu, hu = w[upper], y[upper], h[upper]
    rows = np.concatenate([np.column_stack([np.ones_like(wu), np.zeros_like(wu), -wu * hu.imag]),
                           np.column_stack([np.zeros_like(wu), wu, wu * hu.real])])
    target = np.concatenate([yu.real, yu.imag])
    g1, c2, c3 = np.linalg.lstsq(rows, target, rcond=None)[0]
    c1 = total - c2 - c3
    guess = np.asarray([1 / g1, c1, c2, tau3 / c3, c3])
    if not np.all(np.isfinite(guess)) or np.any(guess <= 0):
        raise measure.MeasureError("filter response gives no positive starting values: %s" % guess)
    return guess


def residuals(freq, z_in, h, values):
    z_model, h_model = network(freq, values)
    parts = np.concatenate([z_model / z_in - 1, h_model / h - 1])
    return np.concatenate([parts.real, parts.imag])


def fit_filter(freq, z_in, h):
    """R1 C1 C2 R3 C3 fitted to the pump-node impedance and the vctrl
    transfer, by damped Gauss-Newton on the logarithms of the values.

    Returns (values, largest relative error over the sweep).
    """
    freq = np.asarray(freq, dtype=float)
    z_in = np.asarray(z_in, dtype=complex)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.size < 8 or z_in.shape != freq.shape or h.shape != freq.shape:
        raise measure.MeasureError("filter fit needs matching sweeps of eight points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z_in)) and np.all(np.isfinite(h))):
        raise measure.MeasureError("filter sweep holds a non-finite point")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0 or np.any(z_in == 0) or np.any(h == 0):
        raise measure.MeasureError("filter sweep is not a rising sweep of non-zero responses")

    params = np.log(first_guess(freq, z_in, h))
    damping = 1e-3
    cost = np.sum(residuals(freq, z_in, h, np.exp(params)) ** 2)
    for _ in range(200):
        base = residuals(freq, z_in, h, np.exp(params))
        jacobian = np.empty((base.size, params.size))
        for k in range(params.size):
            moved = params.copy()
            moved[k] += 1e-6
            jacobian[:, k] = (residuals(freq, z_in, h, np.exp(moved)) - base) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = params + step
        trial_cost = np.sum(residuals(freq, z_in, h, np.exp(trial)) ** 2)
        if trial_cost < cost:
            params, damping = trial, max(damping / 10, 1e-12)
            converged = cost - trial_cost < 1e-14 * max(cost, 1e-30) or np.max(np.abs(step)) < 1e-10
            cost = trial_cost
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break

    values = np.exp(params)
    z_model, h_model = network(freq, values)
    error = float(max(np.max(np.abs(z_model / z_in - 1)), np.max(np.abs(h_model / h - 1))))
    return values, error


def filter_deck(ctx, band, code, levels, hold):
    """lf with the pump on its node and vco_core on vctrl, one copy a DC
    level. A source with AC holds each pump node; the copies share nothing,
    because each oscillator needs its own bias, tap and tail."""
    vdd = ctx.vdd
    bits = "".join("vb%d b%d 0 %g\nvt%d t%d 0 %g\n" % (k, k, vdd * ((band >> k) & 1),
                                                        k, k, vdd * ((code >> k) & 1))
                   for k in range(4))
    copies = []
    for index, level in enumerate(levels):
        copies.append(f"""
* copy {index}, pump node at {level:.4f} V
{window.references(en="vdd", suffix=str(index))}xtap{index}  vdd 0 ib_reg{index} vq{index} vtap{index} tap_reg
xamp{index}  p{index} n{index} vtap{index} vq{index} ibase{index} itail{index} vdd vdd 0 amp_reg
{amplitude.noise_hold(hold["vint"], hold["detector"], "xamp%d" % index)}xtail{index} tail{index} itail{index} vdd 0 vco_tail
xcoil{index} p{index} n{index} vtap{index} 0 coil
xcore{index} p{index} n{index} tail{index} vctrl{index} vmid{index} b0 b1 b2 b3 t0 t1 t2 t3 vq{index} 0 vco_core
xcp{index}   low vdd low vdd pump{index} vicp{index} ib_cp{index} vdd vdd 0 cp
xlf{index}   pump{index} vctrl{index} low low low vlo{index} vmid{index} vhi{index} vicp{index}
+ ib_reg{index} vq{index} vdd 0 lf
cw_vctrl{index} vctrl{index} 0 10f
vpump{index} pump{index} 0 dc {level:.6f} ac 1
""")
    saves = " ".join("zr%d zi%d hr%d hi%d" % (k, k, k, k) for k in range(len(levels)))
    lets = "".join("let zr{0} = real(1 / (-i(vpump{0})))\nlet zi{0} = imag(1 / (-i(vpump{0})))\n"
                   "let hr{0} = real(v(vctrl{0}))\nlet hi{0} = imag(v(vctrl{0}))\n".format(k)
                   for k in range(len(levels)))
    freq = sweep()
    return f"""* lf loaded by vco_core, band {band} trim {code}
{ctx.includes()}
vdd vdd 0 {vdd}
vlow low 0 0
{bits}{"".join(copies)}
* Source stepping finds the oscillators' operating point.
.options gminsteps=0

.control
ac dec {PER_DECADE} {freq[0]:g} {freq[-1]:g}
{lets}set wr_singlescale
set wr_vecnames
wrdata filter_ac.txt {saves}
.endc
.end
"""


def filter_responses(ctx, band, code, levels, hold, tag="filter"):
    """Sweep, pump-node impedance and vctrl transfer of each copy."""
    workdir = pathlib.Path(ctx.workdir)
    (workdir / "filter_ac.txt").unlink(missing_ok=True)
    sim.run(filter_deck(ctx, band, code, levels, hold), tag, workdir)
    columns = sim.read_columns(workdir / "filter_ac.txt")
    if "frequency" not in columns:
        raise sim.SimError("filter_ac.txt has no frequency column")
    freq = np.asarray(columns["frequency"])
    responses = []
    for k in range(len(levels)):
        names = ["zr%d" % k, "zi%d" % k, "hr%d" % k, "hi%d" % k]
        missing = [name for name in names if name not in columns]
        if missing:
            raise sim.SimError("filter_ac.txt lacks %s" % ", ".join(missing))
        z_in = np.asarray(columns[names[0]]) + 1j * np.asarray(columns[names[1]])
        h = np.asarray(columns[names[2]]) + 1j * np.asarray(columns[names[3]])
        responses.append((z_in, h))
    return freq, responses


def fitted_filters(ctx, band, code, levels, hold):
    """{level: (r1, c1, c2, r3, c3)}, the largest fit error, and each copy's
    transimpedance at the reference frequency."""
    freq, responses = filter_responses(ctx, band, code, levels, hold)
    fits, worst, at_ref = {}, 0.0, {}
    # The lumped network is fitted up to ten times the widest loop bandwidth.
    # Above that the coupled varactors' resistive load bends the response
    # (5 % at 100 MHz), so the spur takes the measured response instead.
    inside = freq <= F_FIT_STOP
    for level, (z_in, h) in zip(levels, responses):
        values, error = fit_filter(freq[inside], z_in[inside], h[inside])
        if error > FIT_LIMIT:
            raise measure.MeasureError("R1 C1 C2 R3 C3 miss the filter at %.3f V by %.1f %%"
                                       % (level, 100 * error))
        fits[level] = tuple(float(value) for value in values)
        worst = max(worst, error)
        at_ref[level] = complex(np.interp(F_REF, freq, (z_in * h).real)
                                + 1j * np.interp(F_REF, freq, (z_in * h).imag))
    return fits, worst, at_ref


def filter_at(fits, vctrl):
    """Element values at vctrl, linear between the fitted levels."""
    levels = sorted(fits)
    return tuple(float(np.interp(vctrl, levels, [fits[level][k] for level in levels]))
                 for k in range(5))


# ----------------------------------------------------------------------------
#  Loop figures
# ----------------------------------------------------------------------------

def loop_figures(values, icp, kvco, delay, divide=DIVIDE):
    """Unity-gain frequency (Hz) and phase margin (deg)."""
    if not (icp > 0 and kvco > 0 and delay >= 0):
        raise measure.MeasureError("Icp %.4g A, KVCO %.4g Hz/V and delay %.4g s must be positive"
                                   % (icp, kvco, delay))
    r1, c1, c2, r3, c3 = values
    zt = equations.transimpedance(F_GRID, r1, c1, c2, r3, c3)
    gain = equations.open_loop(F_GRID, icp, zt, kvco, divide, delay)
    try:
        return equations.crossover(F_GRID, gain)
    except ValueError as error:
        raise measure.MeasureError(str(error)) from error


def window_extremes(points):
    """Smallest and largest bandwidth and smallest margin over
    (bandwidth, margin) pairs."""
    points = list(points)
    if not points:
        raise measure.MeasureError("no loop points to judge")
    bandwidths = [bandwidth for bandwidth, _ in points]
    margins = [margin for _, margin in points]
    if not all(math.isfinite(value) for value in bandwidths + margins):
        raise measure.MeasureError("a loop point is not finite")
    return min(bandwidths), max(bandwidths), min(margins)


def window_points(controls, freqs, span, fits, icp, delay, supply=SUPPLY):
    """(bandwidth, margin) at every vctrl of the span, with Icp moved by the
    supply both ways and left alone."""
    points = []
    for vctrl in np.linspace(span[0], span[1], GRID_STEPS + 1):
        kvco = local_slope(controls, freqs, vctrl)
        for factor in (1 - supply, 1.0, 1 + supply):
            points.append(loop_figures(filter_at(fits, vctrl), icp * factor, kvco, delay))
    return points


# ----------------------------------------------------------------------------
#  Pump offset
# ----------------------------------------------------------------------------

def static_offset(time, current, icp, fref=F_REF):
    """Phase offset (s, fb late positive) at which the pump's net charge a
    period is zero, from a steady record at zero phase error.

    A late fb adds Icp for the lateness, so the loop settles where that
    cancels the record's own net charge.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise measure.MeasureError("steady current needs two equal arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("steady current record is garbled")
    periods = (time[-1] - time[0]) * fref
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise measure.MeasureError("steady current spans %.4f reference periods" % periods)
    if not icp > 0:
        raise measure.MeasureError("Icp must be positive")
    charge = np.trapezoid(current, time) / round(periods)
    return -charge / icp


def read_current(path):
    """time_s and current_a columns of the pump's steady current file."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [field.strip() for field in header] != ["time_s", "current_a"]:
            raise measure.MeasureError("%s: header %r, not time_s,current_a" % (path, header))
        rows = []
        for row in reader:
            if not row:
                continue
            try:
                if len(row) != 2:
                    raise ValueError("%d fields" % len(row))
                rows.append((float(row[0]), float(row[1])))
            except ValueError as error:
                raise measure.MeasureError("%s: unparsed row %r (%s)" % (path, row, error)) from error
    if len(rows) < 3:
        raise measure.MeasureError("%s holds %d rows" % (path, len(rows)))
    time, current = (np.asarray(column) for column in zip(*rows))
    return time, current


# ----------------------------------------------------------------------------
#  Phase-step comparison
# ----------------------------------------------------------------------------

def cycle_index(times, period, name):
    """Whole reference periods of each edge from the first one's phase."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)):
        raise measure.MeasureError("%s needs two reference edges or more" % name)
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("%s reference edges do not rise" % name)
    phase = times[0] % period
    cycles = (times - phase) / period
    index = np.round(cycles).astype(int)
    if np.max(np.abs(cycles - index)) > 0.05:
        raise measure.MeasureError("%s reference edges are off the reference period" % name)
    if np.any(np.diff(index) != 1):
        raise measure.MeasureError("%s misses a reference cycle" % name)
    return index, phase


def step_difference(first, second, step, period=1 / F_REF, min_cycles=10):
    """Largest difference of two phase-step responses as a share of the step.

    first and second are (reference edge times from the pump enable, phase
    errors). They are aligned by reference edge time and compared over the
    cycles that both hold, so runs of unequal length compare over the
    shorter. A missing cycle inside either run, edges off the reference
    period, or runs whose reference edges fall at different phases fail.
    """
    (times_a, errors_a), (times_b, errors_b) = first, second
    errors_a = np.asarray(errors_a, dtype=float)
    errors_b = np.asarray(errors_b, dtype=float)
    index_a, phase_a = cycle_index(times_a, period, "first run")
    index_b, phase_b = cycle_index(times_b, period, "second run")
    if errors_a.shape != index_a.shape or errors_b.shape != index_b.shape:
        raise measure.MeasureError("each run needs one phase error a reference edge")
    if not (np.all(np.isfinite(errors_a)) and np.all(np.isfinite(errors_b))):
        raise measure.MeasureError("a phase error is not finite")
    apart = abs((phase_a - phase_b + period / 2) % period - period / 2)
    if apart > 0.05 * period:
        raise measure.MeasureError("the runs' reference edges are %.3g s apart" % apart)
    if not step:
        raise measure.MeasureError("step must not be zero")
    common, at_a, at_b = np.intersect1d(index_a, index_b, return_indices=True)
    if common.size < min_cycles:
        raise measure.MeasureError("the runs share %d reference cycles, %d needed"
                                   % (common.size, min_cycles))
    return float(np.max(np.abs(errors_a[at_a] - errors_b[at_b])) / abs(step))


# ----------------------------------------------------------------------------
#  Part
# ----------------------------------------------------------------------------

def parameter_set(ctx, window, curves, slopes, pump, values, rout, div_delay):
    """The model's parameter file as a dict, SI units."""
    return {
        "corner": ctx.corner, "vdd": ctx.vdd, "temp": ctx.temp,
        "fref": F_REF, "divide": DIVIDE,
        "window": {key: float(value) for key, value in window.items()},
        "vco": {
            "bands": [{"band": b, "trim": int(curves[b]["trim"]),
                       "vctrl": [float(v) for v in curves[b]["vctrl"]],
                       "freq": [float(f) for f in curves[b]["freq"]]} for b in sorted(curves)],
            "unit_slope": [float(slope) for slope in slopes],
        },
        "pump": {key: float(value) for key, value in pump.items()},
        "filter": dict(zip(("r1", "c1", "c2", "r3", "c3"), (float(v) for v in values))),
        "clamp": {"rout": float(rout)},
        "divider": {"delay": float(div_delay)},
    }


def cold_start(params, workdir):
    """Lock time of the model with the controller from reset release.

    A run that fails to calibrate or to lock prints no lock_time_us, so
    the lock_time row fails as not measured."""
    try:
        result = model_run.lock_time(params, workdir)
    except model_run.ModelError as error:
        raise sim.SimError("model cold start: %s" % error) from error
    figures = {"cold_band": result["band"], "cold_trim": result["trim"],
               "cold_cal_fail": result["cal_fail"], "cold_lock": result["lock"]}
    if result["lock_time_us"] is None:
        print("model: the cold start did not lock (cal_fail %d)" % result["cal_fail"],
              file=sys.stderr)
    else:
        figures["lock_time_us"] = float(result["lock_time_us"])
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError("earlier parts printed no %s" % ", ".join(missing))
    return [float(figures[name]) for name in names]


def measured(figures, pump_dir):
    """Pump, window, clamp and divider values from the earlier parts' figures
    and the pump's steady current file, SI units."""
    (i_up, i_dn, reset, rout, v_lo, v_mid, v_hi, div_delay) = need(
        figures, "icp_up_ua", "icp_dn_ua", "pfd_reset_ps", "clamp_rout_ohm",
        "vlo_v", "vmid_v", "vhi_v", "div_delay_ps")
    pump = {"i_up": i_up * 1e-6, "i_dn": i_dn * 1e-6, "offset": 0.0, "reset": reset * 1e-12}
    record = steady_record(pump_dir)
    if record is not None:
        pump["offset"] = static_offset(*record, (pump["i_up"] + pump["i_dn"]) / 2)
    window = {"v_lo": v_lo, "v_mid": v_mid, "v_hi": v_hi}
    return pump, window, rout, div_delay * 1e-12, record


def steady_record(pump_dir):
    """Time and current of the pump part's steady run, or None where the
    part writes none. Without it the offset stays zero and no spur is
    printed, so the spur row shows as not measured."""
    path = pathlib.Path(pump_dir) / "steady_current.csv"
    if not path.is_file():
        print("model: no %s, so no spur and a zero static offset" % path, file=sys.stderr)
        return None
    return read_current(path)


def spur_dbc(record, zt, kvco):
    try:
        return spur.dbc(record[0], record[1], F_REF, zt, kvco)
    except spur.SpurError as error:
        raise measure.MeasureError("reference spur: %s" % error) from error


def lock_band_parameters(ctx, band, code, controls, freqs, vctrl, hold, pump_dir):
    """Parameter set from one band's curve at its own code, the pump part's
    figures and the filter at vctrl, the amplitude loop held at its preset."""
    pump, window, rout, div_delay, _ = measured(ctx.figures, pump_dir)
    fits, _, _ = fitted_filters(ctx, band, code, [round(vctrl, 4)], hold)

    # phase_step holds the band's own codes, so only its curve is read and
    # the unit slope never acts; the model's reader wants all 16 bands, so
    # the others repeat it
    curve = {"trim": code, "vctrl": np.asarray(controls), "freq": np.asarray(freqs)}
    curves = {b: curve for b in range(16)}
    return parameter_set(ctx, window, curves, [0.0] * 16, pump, fits[round(vctrl, 4)],
                         rout, div_delay)


def run(ctx):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    workdir = pathlib.Path(ctx.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    blocks = workdir.parent
    pump, window, rout, div_delay, record = measured(ctx.figures, blocks / "pump")
    icp = (pump["i_up"] + pump["i_dn"]) / 2

    # VCO
    curves = read_curves(blocks / "vco" / "vco_curves.csv")
    presets = vco.read_presets(blocks / "vco" / "amp_presets.csv")
    v_park = vco.V_MID
    slopes = unit_slopes(curves, v_park)
    band, code = calibration(curves, window)
    controls, freqs = lock_curve(curves, slopes, band, code, v_park)
    v_lock, _ = vco.lock_point(controls, freqs)
    kvco = local_slope(controls, freqs, v_lock)
    span = lock_window(controls, freqs, window)

    # filter at the window's ends and the lock point
    levels = sorted({round(span[0], 4), round(v_lock, 4), round(span[1], 4)})
    fits, fit_error, zt_ref = fitted_filters(ctx, band, code, levels, presets[band])
    lock_filter = filter_at(fits, v_lock)

    # The reset pulse is left out of the delay: up and down both carry it,
    # so it does not move the net charge that the filter integrates.
    delay = 0.5 / F_REF + div_delay
    bandwidth, margin = loop_figures(lock_filter, icp, kvco, delay)
    bw_min, bw_max, pm_min = window_extremes(window_points(controls, freqs, span, fits, icp, delay))

    params = parameter_set(ctx, window, curves, slopes, pump, lock_filter, rout, div_delay)
    (workdir / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    r1, c1, c2, r3, c3 = lock_filter
    figures = {}
    if record is not None:
        figures["ref_spur_dbc"] = spur_dbc(record, zt_ref[round(v_lock, 4)], kvco)
    figures.update(cold_start(params, workdir / "lock_time"))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return figures | {
        "lock_band": band,
        "lock_trim": code,
        "lock_vctrl_v": v_lock,
        "kvco_lock_mhz_per_v": kvco / 1e6,
        "lock_window_lo_v": span[0],
        "lock_window_hi_v": span[1],
        "fit_r1_kohm": r1 / 1e3,
        "fit_c1_pf": c1 * 1e12,
        "fit_c2_pf": c2 * 1e12,
        "fit_r3_kohm": r3 / 1e3,
        "fit_c3_pf": c3 * 1e12,
        "fit_error_pct": fit_error * 100,
        "pump_offset_ps": pump["offset"] * 1e12,
        "loop_delay_ns": delay * 1e9,
        "loop_bw_mhz": bandwidth / 1e6,
        "phase_margin_deg": margin,
        "loop_bw_min_mhz": bw_min / 1e6,
        "loop_bw_max_mhz": bw_max / 1e6,
        "phase_margin_min_deg": pm_min,
        "model_cpu_s": (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime),
    }

# ----------------------------------------------------------------------------
#  drift.py    held calibration codes across a temperature move
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

# benches/model.py puts model/ ahead of benches/ on the path, where
# model/loop.py would shadow the loop bench, so the path is put back after
# the imports
SEARCH_PATH = list(sys.path)
sys.path[:0] = [str(HERE.parent / "benches"), str(HERE)]
import run      # noqa: E402
import trim     # noqa: E402
import measure  # noqa: E402
import model    # noqa: E402
sys.path[:] = SEARCH_PATH

F_TARGET = 3.2e9
SUPPLY   = model.SUPPLY

# specification's loop rows
BW_MIN = 1.5e6
BW_MAX = 3.0e6
PM_MIN = 55.0


class DriftError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Parameter sets
# ----------------------------------------------------------------------------

def read_params(path):
    """A blocks run's model parameter set, checked as the model checks it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DriftError("no parameter file at %s" % path)
    try:
        params = run.load(path)
        run.package(params)
        for key in ("vdd", "temp"):
            run.value(params, key)
    except run.ModelError as error:
        raise DriftError("%s: %s" % (path, error)) from error
    return params


def window_of(params):
    return {key: run.value(params, "window", key) for key in ("v_lo", "v_mid", "v_hi")}


def held_curve(params, band, code):
    """Control points of a band and the model's frequency there at a code."""
    controls = np.asarray(params_band(params, band)["vctrl"], dtype=float)
    freqs = np.asarray([run.frequency(params, band, code, v) for v in controls])
    if np.any(np.diff(freqs) <= 0):
        raise DriftError("band %d at code %d does not rise with vctrl" % (band, code))
    return controls, freqs


def params_band(params, band):
    for entry in params["vco"]["bands"]:
        if entry.get("band") == band:
            return entry
    raise DriftError("band %d is missing" % band)


def reach(params, controls):
    """Control range that the pump can hold, inside the measured curve."""
    window = window_of(params)
    return max(window["v_lo"], float(controls[0])), min(window["v_hi"], float(controls[-1]))


# ----------------------------------------------------------------------------
#  Calibration
# ----------------------------------------------------------------------------

def calibration_curves(params):
    """Curves as benches/model.py reads them, with the nominal-code points
    at the clamp levels taken from the model's own unit slope."""
    window = window_of(params)
    curves = {}
    for band, (controls, freqs, code, _) in enumerate(run.curves(params)):
        nominal = [(window[level], float(run.frequency(params, band, trim.CODE_NOMINAL, window[level])))
                   for level in ("v_lo", "v_hi")]
        curves[band] = {"trim": code, "vctrl": controls, "freq": freqs, "nominal": nominal}
    return curves


def calibrate(params):
    """Band and trim code of the rule, or None where the rule fails."""
    try:
        return model.calibration(calibration_curves(params), window_of(params))
    except measure.MeasureError as error:
        if isinstance(error.__cause__, trim.CalibrationFailure):
            return None
        raise DriftError(str(error)) from error


def cold_start(params, workdir):
    """Band and trim that the controller picks on the model from reset, or
    None where it sets cal_fail."""
    try:
        result = run.lock_time(params, workdir)
    except run.ModelError as error:
        raise DriftError("model cold start: %s" % error) from error
    if result["cal_fail"]:
        return None
    if not result["lock"]:
        raise DriftError("model cold start calibrates to band %d trim %d but does not lock"
                         % (result["band"], result["trim"]))
    return result["band"], result["trim"]


# ----------------------------------------------------------------------------
#  Lock point and window
# ----------------------------------------------------------------------------

def lock_point(controls, freqs, limits):
    """vctrl at 3.2 GHz, or None where the held band cannot reach it inside
    the limits."""
    f_low, f_high = np.interp(limits, controls, freqs)
    if not f_low <= F_TARGET <= f_high:
        return None
    return float(np.interp(F_TARGET, freqs, controls))


def secant(curve, limits):
    f_low, f_high = np.interp(limits, *curve)
    return (f_high - f_low) / (limits[1] - limits[0])


def lock_margin(v_lock, limits):
    """Distance of the lock point from the nearer end of the held range."""
    return min(v_lock - limits[0], limits[1] - v_lock)


def drift_window(calibrated, held, window, limits, supply=SUPPLY):
    """vctrl range of the loop at the run corner.

    The calibration keeps no band with 3.2 GHz less than a sixteenth of
    the V_lo..V_hi span inside either end, so at the calibration corner the
    VCO can sit anywhere between those two frequencies of the held curve. Each
    such point is carried to the run corner at its own frequency, and the
    supply share then widens the range as in the model's own window.
    Returns (low, high, held) with held false where the carried range
    leaves the held range.
    """
    cal_controls, cal_freqs = calibrated
    run_controls, run_freqs = held
    f_lo, f_hi = np.interp([window["v_lo"], window["v_hi"]], cal_controls, cal_freqs)
    span = f_hi - f_lo
    if not span > 0:
        raise DriftError("calibrated band's span %.4g Hz is not positive" % span)
    f_inner = np.array([f_lo + span / trim.FLOOR, f_hi - span / trim.FLOOR])
    reach_f = np.interp(limits, run_controls, run_freqs)
    inside = bool(reach_f[0] <= f_inner[0] and f_inner[1] <= reach_f[1])
    low, high = np.interp(f_inner, run_freqs, run_controls)
    low, high = low * (1 - supply), high * (1 + supply)
    return max(float(low), limits[0]), min(float(high), limits[1]), inside


# ----------------------------------------------------------------------------
#  Loop figures
# ----------------------------------------------------------------------------

def loop_setting(params):
    """Filter, mean pump current and loop delay of a parameter set."""
    values = tuple(run.value(params, "filter", key) for key in ("r1", "c1", "c2", "r3", "c3"))
    icp = (run.value(params, "pump", "i_up") + run.value(params, "pump", "i_dn")) / 2
    delay = 0.5 / run.value(params, "fref") + run.value(params, "divider", "delay")
    return values, icp, delay


def drift(cal_params, run_params, workdir=None, supply=SUPPLY):
    """Figures of the loop at run_params with the codes calibrated at cal_params."""
    codes = calibrate(cal_params)
    figures = {"cal_temp_c": run.value(cal_params, "temp"),
               "run_temp_c": run.value(run_params, "temp"),
               "cal_vdd_v": run.value(cal_params, "vdd"),
               "run_vdd_v": run.value(run_params, "vdd")}

    if workdir is not None:
        cold = cold_start(cal_params, pathlib.Path(workdir).resolve())
        if cold != codes:
            raise DriftError("the controller ends with %s, the rule with %s"
                             % (describe(cold), describe(codes)))
    if codes is None:
        figures["cal_fail"] = 1
        return figures
    band, code = codes
    figures.update(cal_fail=0, band=band, trim=code)

    calibrated = held_curve(cal_params, band, code)
    cal_limits = reach(cal_params, calibrated[0])
    v_cal = lock_point(*calibrated, cal_limits)
    if v_cal is None:
        raise DriftError("the calibrated band misses 3.2 GHz at the calibration corner")
    figures["cal_vctrl_v"] = v_cal

    held = held_curve(run_params, band, code)
    limits = reach(run_params, held[0])
    f_low, f_high = np.interp(limits, *held)
    cal_mid = window_of(cal_params)["v_mid"]
    run_mid = window_of(run_params)["v_mid"]
    figures.update(run_f_lo_ghz=f_low / 1e9, run_f_hi_ghz=f_high / 1e9,
                   f_mid_shift_mhz=(np.interp(run_mid, *held) - np.interp(cal_mid, *calibrated)) / 1e6,
                   secant_cal_mhz_per_v=secant(calibrated, cal_limits) / 1e6,
                   secant_run_mhz_per_v=secant(held, limits) / 1e6)
    v_lock = lock_point(*held, limits)
    if v_lock is None:
        short = f_low - F_TARGET if f_low > F_TARGET else f_high - F_TARGET
        figures.update(lock=0, lock_miss_mhz=short / 1e6)
        return figures

    values, icp, delay = loop_setting(run_params)
    kvco = model.local_slope(*held, v_lock)
    bandwidth, margin = model.loop_figures(values, icp, kvco, delay)
    low, high, inside = drift_window(calibrated, held, window_of(cal_params), limits, supply)
    points = model.window_points(*held, (low, high), {v_lock: values}, icp, delay, supply)
    bw_min, bw_max, pm_min = model.window_extremes(points)
    figures.update({
        "lock": 1,
        "vctrl_v": v_lock,
        "vctrl_shift_mv": (v_lock - v_cal) * 1e3,
        "lock_margin_mv": lock_margin(v_lock, limits) * 1e3,
        "kvco_mhz_per_v": kvco / 1e6,
        "loop_bw_mhz": bandwidth / 1e6,
        "phase_margin_deg": margin,
        "window_held": int(inside),
        "window_lo_v": low,
        "window_hi_v": high,
        "loop_bw_min_mhz": bw_min / 1e6,
        "loop_bw_max_mhz": bw_max / 1e6,
        "phase_margin_min_deg": pm_min,
    })
    return figures


def describe(codes):
    return "cal_fail" if codes is None else "band %d trim %d" % codes


def misses(figures):
    """Reasons that the held codes fail the loop rows, empty when they pass."""
    if figures.get("cal_fail"):
        return ["the calibration fails at the calibration corner"]
    if not figures.get("lock"):
        miss = figures["lock_miss_mhz"]
        side = "lowest frequency lies %.1f MHz above" if miss > 0 else "highest frequency lies %.1f MHz below"
        return ["the held band's " + side % abs(miss) + " 3.2 GHz"]
    found = []
    if not figures["window_held"]:
        found.append("the window carried from calibration leaves the held band's reach")
    if figures["loop_bw_min_mhz"] * 1e6 < BW_MIN:
        found.append("bandwidth falls to %.3f MHz" % figures["loop_bw_min_mhz"])
    if figures["loop_bw_max_mhz"] * 1e6 > BW_MAX:
        found.append("bandwidth rises to %.3f MHz" % figures["loop_bw_max_mhz"])
    if figures["phase_margin_min_deg"] < PM_MIN:
        found.append("phase margin falls to %.2f deg" % figures["phase_margin_min_deg"])
    return found


# ----------------------------------------------------------------------------
#  Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="loop at one corner with codes calibrated at another")
    parser.add_argument("calibrate_at", help="params.json of the calibration corner")
    parser.add_argument("run_at", help="params.json of the corner the loop then runs at")
    parser.add_argument("--workdir", help="folder for the model's cold start (a temporary one by default)")
    parser.add_argument("--no-cold-start", action="store_true",
                        help="take the codes from the rule alone, without the controller's run")
    args = parser.parse_args(argv)

    try:
        cal_params = read_params(args.calibrate_at)
        run_params = read_params(args.run_at)
        if args.no_cold_start:
            figures = drift(cal_params, run_params)
        elif args.workdir:
            figures = drift(cal_params, run_params, pathlib.Path(args.workdir))
        else:
            with tempfile.TemporaryDirectory(prefix="drift_") as workdir:
                figures = drift(cal_params, run_params, pathlib.Path(workdir))
    except (DriftError, run.ModelError, measure.MeasureError) as error:
        print("drift: %s" % error, file=sys.stderr)
        return 2

    for name, number in figures.items():
        if isinstance(number, int):
            print("%s = %d" % (name, number))
        else:
            print("%s = %.6g" % (name, number))
    found = misses(figures)
    for reason in found:
        print("drift: %s" % reason, file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())

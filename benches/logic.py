# ----------------------------------------------------------------------------
#  logic.py    self-checking controller bench around the model
# ----------------------------------------------------------------------------

import argparse
import copy
import json
import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "model"))

import run    # noqa: E402
import sim    # noqa: E402
import trim   # noqa: E402

CORNERS      = ("tt", "ss_hot", "ff_cold")
# crossing sets with a cold start of their own
CROSSINGS    = ("ff_warm_rc_high",)
TARGET       = 3.2e9
SEARCH_CYCLE = 256
CASE_TIMEOUT = 300

# the clamp buffer's largest output resistance that the architecture allows
CLAMP_ROUT_MAX = 500.0


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Parameter sets
# ----------------------------------------------------------------------------

def load_corner(folder, corner):
    path = pathlib.Path(folder) / ("model_params_%s.json" % corner)
    if not path.is_file():
        raise BenchError("%s is missing; make model-cases or make crossing-cases writes it" % path)
    params = run.load(path)
    run.curves(params)
    return params


def mid_frequencies(params):
    v_mid = run.value(params, "window", "v_mid")
    return np.array([run.frequency(params, band, entry["trim"], v_mid)
                     for band, entry in enumerate(sorted(params["vco"]["bands"],
                                                         key=lambda item: item["band"]))])


def scaled(params, factor):
    """Every band's curve moved by a common factor, as the MIM spread does."""
    moved = copy.deepcopy(params)
    for entry in moved["vco"]["bands"]:
        entry["freq"] = [f * factor for f in entry["freq"]]
    return moved


def between(params, band, share):
    """3.2 GHz placed share of the way from band to band + 1 at V_mid."""
    mids = mid_frequencies(params)
    return scaled(params, TARGET / (mids[band] + share * (mids[band + 1] - mids[band])))


def flattened(params, gain):
    """Every curve's slope about V_mid multiplied by gain."""
    moved = copy.deepcopy(params)
    v_mid = run.value(params, "window", "v_mid")
    for entry in moved["vco"]["bands"]:
        middle = run.frequency(params, entry["band"], entry["trim"], v_mid)
        entry["freq"] = [middle + gain * (f - middle) for f in entry["freq"]]
        moved["vco"]["unit_slope"][entry["band"]] *= gain
    return moved


def bent(params, curvature):
    """Curves bent about V_mid: f = f_mid + slope (dv - curvature dv^2)."""
    moved = copy.deepcopy(params)
    window = [run.value(params, "window", key) for key in ("v_lo", "v_mid", "v_hi")]
    for entry in moved["vco"]["bands"]:
        band, code = entry["band"], entry["trim"]
        middle = run.frequency(params, band, code, window[1])
        slope = ((run.frequency(params, band, code, window[2])
                  - run.frequency(params, band, code, window[0])) / (window[2] - window[0]))
        entry["freq"] = [middle + slope * ((v - window[1]) - curvature * (v - window[1]) ** 2)
                         for v in entry["vctrl"]]
    return moved


# ----------------------------------------------------------------------------
#  Expected calibration
# ----------------------------------------------------------------------------

def expected(params):
    """Band and code that the calibration rule gives on exact counts.

    Returns (band, code, second, difference, searched): code is None for a
    calibration that must fail, second tells whether a second band was
    trimmed, difference is the V_hi minus V_lo count of the last band
    trimmed, which KMEAS reads (None where calibration fails), and searched
    is the band that the search ended on.
    """
    fref = run.positive(params, "fref")
    window = {"lo": run.value(params, "window", "v_lo"),
              "hi": run.value(params, "window", "v_hi")}
    mids = mid_frequencies(params)
    fast = [band for band in range(16) if mids[band] >= TARGET]
    kept = max(fast) if fast else 0
    pair = [kept, kept + 1] if fast and kept < 15 else [kept]
    band = min(pair, key=lambda b: abs(trim.count(mids[b], SEARCH_CYCLE, fref)
                                       - trim.count(TARGET, SEARCH_CYCLE, fref)))

    # a search that ends on the last band must be within a band step
    if band == 0 and mids[0] < TARGET - (mids[0] - mids[1]):
        return band, None, False, None, band
    if band == 15 and mids[15] > TARGET + (mids[14] - mids[15]):
        return band, None, False, None, band

    def measure(b, code, level):
        return trim.count(run.frequency(params, b, code, window[level]), trim.WINDOW, fref)

    try:
        chosen, tried = trim.sequence(measure, band)
    except trim.CalibrationFailure as error:
        return error.band, None, error.band != band, None, band
    return chosen.band, chosen.code, len(tried) > 1, tried[-1].difference, band


def outcome(result):
    """How expected's result ends: "one band", "moved" (a second band trimmed
    and kept), "back" (a second band trimmed, the searched one kept) or
    "fails"."""
    band, code, second, _, searched = result
    if code is None:
        return "fails"
    if not second:
        return "one band"
    return "back" if band == searched else "moved"


# ----------------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------------

def cases(sets):
    """(name, scenario, parameter set, plusargs, intended outcome) of every case."""
    typical = sets["tt"]
    listed = []

    def add(name, scenario, params, intent=None, **plusargs):
        listed.append((name, scenario, params, plusargs, intent))

    for corner in CORNERS:
        add("cold_start_" + corner, "cold_start", sets[corner], "one band")
    add("between_bands_nearer_upper", "cold_start", between(typical, 7, 0.3), "one band")
    add("between_bands_nearer_lower", "cold_start", between(typical, 7, 0.7), "one band")
    mids = mid_frequencies(typical)
    add("band_0_end", "cold_start", scaled(typical, (TARGET - 8e6) / mids[0]), "one band")
    add("band_15_end", "cold_start", scaled(typical, (TARGET + 8e6) / mids[15]), "one band")
    curved = bent(typical, 1.0)
    curved_mids = mid_frequencies(curved)
    add("second_trim", "cold_start", scaled(curved, TARGET / (curved_mids[7] + 10e6)), "moved")

    # 3.2 GHz between the middle halves of bands 7 and 8, where the 51 MHz
    # carry step leaves neither band a quarter, and at a crossing where
    # bands 3 and 4 leave the same gap
    add("middle_gap_moved", "cold_start", scaled(typical, TARGET / 3151.4e6), "moved")
    for corner in CROSSINGS:
        add("cold_start_" + corner, "cold_start", sets[corner], "back")
    clamp_limit = copy.deepcopy(typical)
    clamp_limit["clamp"]["rout"] = CLAMP_ROUT_MAX
    add("trim_with_clamp_at_limit", "cold_start", clamp_limit, "one band")
    add("band_search_out_of_range", "cold_start", scaled(typical, (TARGET + 60e6) / mids[15]))
    add("trim_out_of_range", "cold_start", flattened(typical, 0.5))
    add("loss_of_lock", "loss_of_lock", typical, auto_recal=0)
    add("loss_of_lock_auto_recal", "loss_of_lock", typical, auto_recal=1)
    add("reference_stop", "ref_stop", typical)
    unknown = dict(expect_band=-1, expect_trim=-1, expect_kmeas=-1)
    add("vco_stalled", "vco_stall", typical, **unknown)
    add("vco_stalled_ring_1g6", "vco_stall", typical, ring_mhz=1600, **unknown)
    add("vco_stalled_ring_2g1", "vco_stall", typical, ring_mhz=2100, **unknown)
    add("vco_stop_after_lock", "vco_stop", typical)
    add("reset_in_calibration", "reset_in_calibration", typical)
    add("registers_manual", "registers", typical)
    add("no_reference", "no_reference", typical)
    return listed


def run_case(name, scenario, params, plusargs, intent, images, workdir):
    """One case in Icarus; returns (passed, detail, cpu seconds)."""
    result = expected(params)
    band, code, _, difference, _ = result
    if intent is not None and outcome(result) != intent:
        return False, ("parameter set does not give the intended case (%s, not %s)"
                       % (outcome(result), intent)), 0.0
    settings = {"case": scenario, "expect_band": band, "trim_slack": 1}
    settings["expect_lock"] = 0 if code is None else 1
    if code is not None:
        settings["expect_trim"] = code
        settings["expect_kmeas"] = difference
    settings.update(plusargs)

    key = json.dumps(params, sort_keys=True)
    if key not in images:
        folder = workdir / ("build%d" % len(images))
        images[key] = run.compile_model(params, folder, "tb_snib", run.controller_sources())
    lines, cpu = run.simulate(images[key], settings, name + ".log", timeout=CASE_TIMEOUT)
    found = run.figures(lines)
    problems = [line for line in lines if line.startswith(("check failed", "ASSERT"))]
    problems += run.simulator_errors(lines)
    if "done" not in lines or "result = pass" not in lines and "result = fail" not in lines:
        return False, "run did not finish", cpu
    passed = "result = pass" in lines and not problems and found.get("checks_failed") == 0
    summary = ", ".join("%s %g" % (key, found[key]) for key in
                        ("lock_time_us", "band", "trim", "kmeas", "cal_fail", "phase_error_ps")
                        if key in found)
    detail = "; ".join(problems[:3]) if problems else summary
    wanted = [] if settings["expect_lock"] else ["calibration failure"]
    wanted += ["%s %d" % (key, settings["expect_" + key]) for key in ("band", "trim", "kmeas")
               if settings.get("expect_" + key, -1) >= 0]
    if wanted:
        detail += " (expected %s)" % ", ".join(wanted)
    return passed, detail, cpu


def main():
    parser = argparse.ArgumentParser(description="Controller cases around the model")
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"),
                        help="folder of model_params_CORNER.json")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--only", nargs="*", help="case names to run")
    options = parser.parse_args()
    if not options.workdir:
        raise BenchError("no work folder: SIGNOFF_DIR is unset and --workdir not given")
    workdir = pathlib.Path(options.workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    sets = {corner: load_corner(options.cases, corner) for corner in CORNERS + CROSSINGS}
    listed = cases(sets)
    if options.only:
        listed = [item for item in listed if item[0] in options.only]
        if not listed:
            raise BenchError("no case matches %s" % options.only)

    images = {}
    failures = 0
    broken = 0
    total_cpu = 0.0
    for name, scenario, params, plusargs, intent in listed:
        try:
            with sim.step("case %s" % name):
                passed, detail, cpu = run_case(name, scenario, params, plusargs, intent, images,
                                               workdir)
        except run.ModelError as error:
            passed, detail, cpu = False, "model error: %s" % error, 0.0
            broken += 1
        total_cpu += cpu
        failures += 0 if passed else 1
        print("case %-28s %s  %s" % (name, "pass" if passed else "FAIL", detail))
        sys.stdout.flush()

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu of the simulations %.1f s, with compiles %.1f s"
          % (total_cpu, usage.ru_utime + usage.ru_stime))
    print("failures = %d" % failures)
    print("cases = %d" % len(listed))
    sim.report_cpu()
    if broken:
        raise BenchError("%d of %d cases could not be simulated" % (broken, len(listed)))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, run.ModelError) as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

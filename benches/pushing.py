# ----------------------------------------------------------------------------
#  pushing.py    VCO frequency against supply at the lock point
# ----------------------------------------------------------------------------

import csv
import dataclasses
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import amplitude  # noqa: E402
import measure    # noqa: E402
import vco        # noqa: E402

# the specification's supply range
SUPPLIES = (1.71, 1.89)


def lock_curve(path, band, code):
    """Controls and frequencies of band at code from the VCO part's curves file."""
    controls, freqs = [], []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                if int(row["band"]) == band and int(row["trim"]) == code:
                    controls.append(float(row["vctrl_v"]))
                    freqs.append(float(row["freq_hz"]))
            except (KeyError, TypeError, ValueError) as error:
                raise measure.MeasureError("unreadable row in %s: %r" % (path, row)) from error
    if len(controls) < 3:
        raise measure.MeasureError("%s holds no curve of band %d at code %d" % (path, band, code))
    # the trimmed curve and the calibration's ends can share a level
    points = sorted(dict(zip(controls, freqs)).items())
    return [point[0] for point in points], [point[1] for point in points]


def pushing(low, high):
    """Frequency change per volt of supply, in MHz/V, from (supply, Hz) pairs."""
    (v_low, f_low), (v_high, f_high) = low, high
    if not v_high > v_low:
        raise measure.MeasureError("supplies %.4g and %.4g V are not in order" % (v_low, v_high))
    if not (f_low > 0 and f_high > 0):
        raise measure.MeasureError("frequencies must be positive")
    return (f_high - f_low) / (v_high - v_low) / 1e6


def run(ctx):
    figures = ctx.figures
    missing = [name for name in ("band_3g2", "trim_3g2") if name not in figures]
    if missing:
        raise measure.MeasureError("pushing needs %s from the VCO part" % ", ".join(missing))
    band, code = int(figures["band_3g2"]), int(figures["trim_3g2"])
    folder = pathlib.Path(ctx.workdir).parent / "vco"
    controls, freqs = lock_curve(folder / "vco_curves.csv", band, code)
    vctrl, _ = vco.lock_point(controls, freqs)
    guess = vco.read_presets(folder / "amp_presets.csv")[band]["vint"]
    nodes = vco.stored_operating_point(folder, band, ctx.vdd)

    # every block, reference and the ladder on the moved supply, vctrl held
    points = []
    for supply in SUPPLIES:
        moved = dataclasses.replace(ctx, vdd=supply)
        vint = amplitude.preset(moved, band, code, vctrl, guess=guess, nodes=nodes)["vint"]
        tag = "push_%dmv" % round(supply * 1e3)
        result = vco.simulate(moved, band, code, [vctrl], tag, vint, ladder=True)[0]
        points.append((supply, result["f_hz"]))
    return {
        "pushing_vctrl_v": vctrl,
        "pushing_f_low_mhz": points[0][1] / 1e6,
        "pushing_f_high_mhz": points[1][1] / 1e6,
        "vco_pushing_mhz_per_v": pushing(*points),
    }

# ----------------------------------------------------------------------------
#  startup.py    VCO start-up from rest over the start step
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import measure  # noqa: E402
import sim      # noqa: E402
import trim     # noqa: E402
import vco      # noqa: E402

BANDS      = (15, 0)
T_STEP     = 5e-12
T_ENABLE   = 10e-9
T_RISE     = 0.1e-9
T_STOP     = 2.0e-6
T_FINAL    = 50e-9
BIN        = 2e-9
SWING_PART = 0.9
MIN_SWING  = 0.1
TAP_LOW    = 1.0
TAP_HIGH   = 1.1
TAIL_BAND  = 0.02
MIN_CYCLES = 20
TIMEOUT    = 4 * 3600
COLUMNS    = ("p", "n", "vtap", "tail_current")
TAIL_SENSE = "vtsense tail tailm 0\n"


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def stop_time():
    """Stop time in seconds, shortened by SNIB_STARTUP_STOP for a trial run."""
    setting = os.environ.get("SNIB_STARTUP_STOP")
    if setting is None:
        return T_STOP
    try:
        stop = float(setting)
    except ValueError:
        stop = 0.0
    if not stop > T_ENABLE + T_FINAL + BIN:
        raise sim.SimError("SNIB_STARTUP_STOP must be a time in seconds past %g, not %r"
                           % (T_ENABLE + T_FINAL + BIN, setting))
    return stop


def deck(ctx, band, stop):
    vdd = ctx.vdd
    bits = vco.bit_sources("b", band, vdd) + vco.bit_sources("t", trim.CODE_NOMINAL, vdd)
    return f"""* vco start-up from rest, band {band} trim {trim.CODE_NOMINAL}
{ctx.includes()}
* supplies and controls
vdd   vdd   0  {vdd}
ven   en    0  pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + T_RISE:g} {vdd})
vctrl vctrl 0  {vco.V_MID:.5f}
vpark vpark 0  {vco.V_MID:.5f}
{bits}
* oscillator
{vco.oscillator(tail_link=TAIL_SENSE)}
* tank loads as in the top
{vco.TANK_LOADS}
* Source stepping finds the operating point where gmin stepping fails.
.options gminsteps=0

* No kick and no .ic on the tank, so the oscillation grows from the
* operating point's own imbalance and the solver's noise.
.control
save v(p) v(n) v(vtap) i(vtsense)
tran {T_STEP:g} {stop:.6g} 0 {T_STEP:g}
wrdata startup_b{band:02d}.txt v(p) v(n) v(vtap) i(vtsense)
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Measurements
# ----------------------------------------------------------------------------

def columns(rows):
    """Split a wrdata table (time before every vector) into named arrays."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * len(COLUMNS):
        raise measure.MeasureError("table needs %d columns for %s"
                                   % (2 * len(COLUMNS), ", ".join(COLUMNS)))
    result = {"time": table[:, 0]}
    for index, name in enumerate(COLUMNS):
        if not np.array_equal(table[:, 2 * index], result["time"]):
            raise measure.MeasureError("time column of %s differs" % name)
        result[name] = table[:, 2 * index + 1]
    return result


def bins(times, values, width=BIN):
    """Centre, mean and peak-to-peak of each whole bin of the given width."""
    times, values = measure.window(times, values, -np.inf, np.inf)
    count = int((times[-1] - times[0]) / width)
    if count < 2:
        raise measure.MeasureError("waveform is shorter than two bins of %g s" % width)
    index = np.minimum(((times - times[0]) / width).astype(int), count)
    centres, means, spans = [], [], []
    for k in range(count):
        part = values[index == k]
        if part.size < 2:
            raise measure.MeasureError("bin at %.4g s holds fewer than two points"
                                       % (times[0] + (k + 0.5) * width))
        centres.append(times[0] + (k + 0.5) * width)
        means.append(part.mean())
        spans.append(part.max() - part.min())
    return np.array(centres), np.array(means), np.array(spans)


def final_value(centres, values, stop, final=T_FINAL):
    """Mean of the bins inside the last final seconds before stop."""
    inside = centres >= stop - final
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("fewer than two bins in the last %g s" % final)
    return float(values[inside].mean())


def settle_time(centres, values, low, high, stop, final=T_FINAL):
    """Time after which the binned values stay inside low..high.

    The time is interpolated between the last bin outside and the first bin
    after it. A quantity still outside in the last final seconds is not
    settled, so it has no figure.
    """
    if not low < high:
        raise measure.MeasureError("settling band %g to %g is empty" % (low, high))
    outside = np.nonzero((values < low) | (values > high))[0]
    if outside.size == 0:
        return float(centres[0])
    last = outside[-1]
    if last == centres.size - 1:
        raise measure.MeasureError("still outside %.4g to %.4g at the end" % (low, high))
    before, after = values[last], values[last + 1]
    edge = low if before < low else high
    fraction = (edge - before) / (after - before)
    fraction = float(np.clip(fraction, 0.0, 1.0))
    settled = float(centres[last] + fraction * (centres[last + 1] - centres[last]))
    if settled > stop - final:
        raise measure.MeasureError("settles inside %.4g to %.4g only at %.4g s, in the last %g s"
                                   % (low, high, settled, final))
    return settled


def startup_figures(wave, enable=T_ENABLE, stop=None, final=T_FINAL):
    """Start-up times from enable and the final swing, tap and tail current.

    Returns the figures and a list of the quantities that did not settle.
    A quantity that did not settle has no time, and no start-up time is given.
    """
    missing = [name for name in ("time",) + COLUMNS if name not in wave]
    if missing:
        raise measure.MeasureError("waveform lacks %s" % ", ".join(missing))
    time = np.asarray(wave["time"], dtype=float)
    if stop is None:
        stop = float(time[-1])
    if not stop - final > enable:
        raise measure.MeasureError("run ends at %.4g s, too soon after enable at %.4g s"
                                   % (stop, enable))
    figures, unsettled = {}, []

    def settled(name, centres, values, low, high):
        try:
            at = settle_time(centres, values, low, high, stop, final)
        except measure.MeasureError as error:
            unsettled.append("%s %s" % (name, error))
            return
        figures[name + "_settled_us"] = max(at - enable, 0.0) * 1e6

    # swing envelope
    diff_time, diff = measure.differential(time, wave["p"], wave["n"])
    centres, _, spans = bins(diff_time, diff)
    swing = final_value(centres, spans, stop, final)
    figures["swing_diff_mv"] = swing * 1e3
    # The operating point's imbalance leaves microvolts of ringing that crosses
    # zero, so a swing under MIN_SWING counts as no oscillation.
    try:
        measure.frequency(diff_time, diff, 0.0, stop - final, stop, min_cycles=MIN_CYCLES)
        if swing < MIN_SWING:
            raise measure.MeasureError("%.4g Vppd is under %g Vppd" % (swing, MIN_SWING))
    except measure.MeasureError as error:
        unsettled.append("swing no oscillation at the end: %s" % error)
    else:
        settled("swing", centres, spans, SWING_PART * swing, np.inf)

    # tap and tail, ripple averaged over each bin
    centres, taps, _ = bins(time, wave["vtap"])
    figures["vtap_v"] = final_value(centres, taps, stop, final)
    settled("tap", centres, taps, TAP_LOW, TAP_HIGH)
    centres, tails, _ = bins(time, wave["tail_current"])
    tail = final_value(centres, tails, stop, final)
    figures["tail_current_ma"] = tail * 1e3
    if not tail > 0:
        unsettled.append("tail current %.4g A does not flow into the tail" % tail)
    else:
        settled("tail", centres, tails, (1 - TAIL_BAND) * tail, (1 + TAIL_BAND) * tail)

    if not unsettled:
        figures["startup_settled_us"] = max(figures[name + "_settled_us"]
                                            for name in ("swing", "tap", "tail"))
    return figures, unsettled


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def band_figures(ctx, band, stop):
    workdir = pathlib.Path(ctx.workdir)
    name = "startup_b%02d" % band
    (workdir / (name + ".txt")).unlink(missing_ok=True)
    sim.run(deck(ctx, band, stop), name, workdir, timeout=TIMEOUT)
    return startup_figures(columns(sim.read_table(workdir / (name + ".txt"))), stop=stop)


def run(ctx):
    """Every band in turn, its figures printed as soon as it ends.

    A band that fails or does not settle still lets the next band run, and
    the bench fails at the end with every reason.
    """
    stop = stop_time()
    figures, problems = {}, []
    for band in BANDS:
        try:
            found, unsettled = band_figures(ctx, band, stop)
        except (sim.SimError, measure.MeasureError) as error:
            problems.append("band %d: %s" % (band, error))
            continue
        found = {"b%02d_%s" % (band, name): value for name, value in found.items()}
        sim.report(found)
        figures.update(found)
        problems += ["band %d: %s" % (band, reason) for reason in unsettled]
    if problems:
        raise measure.MeasureError("; ".join(problems))
    figures["startup_settled_us"] = max(figures["b%02d_startup_settled_us" % band]
                                        for band in BANDS)
    return figures


def main():
    ctx = sim.Context.from_env()
    figures = run(ctx)
    print("startup_settled_us = %.6g" % figures["startup_settled_us"], flush=True)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print("startup bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

# ----------------------------------------------------------------------------
#  amplitude.py    amplitude loop preset, detector and step
# ----------------------------------------------------------------------------

import json
import math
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
import window   # noqa: E402

VINT        = "xamp.vint"
VINT_FIRST  = 0.95
VINT_LOW    = 0.70
VINT_HIGH   = 1.30
VINT_SPAN   = 0.35
GUESS_STEP  = 0.05
TARGET      = 0.40
DRIVES      = (0.35, 0.40, 0.45)
F_DRIVE     = 3.2e9
T_STEP      = 5e-12
T_PRESET    = 10e-9
T_AVERAGE   = 2e-9
T_DETECT    = 40e-9
# The detector's 3.2 GHz drive is followed at 31 points a cycle: against
# 5 ps, the overshoot moved by less than 0.0001 % and the rise by less
# than 0.06 ns at tt, ss_hot and ff_cold, for half the CPU. The step is
# read for 2.0 us, because ss_hot's loop answers with a 0.34 MHz crossover.
STEP_AT      = 0.1e-6
STEP_STOP    = 2.1e-6
T_STEP_RESP  = 10e-12
STEP_SIZE    = 0.02
ENVELOPE     = 20e-9
HOLD         = "1e6"

# The step starts from the tank model's own balance, which can lie 40 mV of
# swing from the oscillator's preset (ss_hot), so vint is first held at the
# levels of a secant search. The detector's node takes tens of ns to settle,
# so each held run lasts 40 ns and is read over its last 10 ns.
T_BALANCE    = 40e-9
T_READ       = 10e-9
BALANCE_TRY  = 0.02
BALANCE_TOL  = 0.2e-3
BALANCE_RUNS = 6

# largest move just before the step, as a share of the step's answer
LEAD_SPAN    = 50e-9
LEAD_LIMIT   = 0.05

# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def oscillator(ctx, band, code, vctrl, instances=None, extra="", control="", nodeset=""):
    """The oscillator at one band, code and vctrl, wired by instances.

    instances holds every block line of the oscillator and its references,
    with the tank on p and n and the amplitude loop as xamp. extra adds
    element lines and control the .control body. By default the blocks are
    wired as in the top. nodeset, from vco.nodeset_lines, replaces the few
    nodesets of a cold start.
    """
    vdd = ctx.vdd
    if instances is None:
        instances = vco.oscillator(tap_link=vco.TAP_SENSE)
    return f"""* oscillator band {band} trim {code} vctrl {vctrl:.4f}
{ctx.includes()}
* supplies and controls
vdd   vdd   0  {vdd}
ven   en    0  {vdd}
vctrl vctrl 0  {vctrl:.5f}
vpark vpark 0  {vco.V_MID:.5f}
{vco.bit_sources("b", band, vdd)}{vco.bit_sources("t", code, vdd)}
* oscillator
{instances}
* tank loads as in the top
{vco.TANK_LOADS}{vco.DIVIDER_START}{nodeset or vco.NODESET}ikick  p n pwl(0 0 20p 0 30p {vco.KICK} 130p {vco.KICK} 140p 0)
{extra}
.control
{control}.endc
.end
"""


def preset_deck(ctx, band, code, vctrl, level, instances=None, nodeset=""):
    """vint held at level, the detector and tank written out."""
    run = ("tran %.4g %.6g 0 %.4g\n"
           "wrdata preset.txt v(xamp.rs) v(xamp.det) v(p) v(n) v(xamp.vsref) v(tail)\n"
           % (T_STEP, T_PRESET, T_STEP))
    extra = "vpreset %s 0 %.5f\n" % (VINT, level)
    return oscillator(ctx, band, code, vctrl, instances, extra, run, nodeset)


def noise_hold(vint, detector, instance="xamp"):
    """Lines that hold vint and the detector's node at their balance for .noise.

    Each inductor is a short at DC and open at every offset of interest, so
    the operating point sits at the balance while the loop's own noise still
    reaches the tail. The detector is held too because a tank at rest gives
    it no swing, which would leave the amplifier's input pair switched over.
    """
    if not (np.isfinite(vint) and np.isfinite(detector)):
        raise measure.MeasureError("preset vint and detector level must be finite")
    suffix = instance[len("xamp"):] if instance.startswith("xamp") else instance
    return ("lhold{s} {x}.vint vholdsrc{s} {h}\nvhold{s} vholdsrc{s} 0 {v:.5f}\n"
            "ldet{s} {x}.det vdetsrc{s} {h}\nvdet{s} vdetsrc{s} 0 {d:.5f}\n"
            .format(s=suffix, x=instance, h=HOLD, v=vint, d=detector))


def detector_deck(ctx, vtap=1.06):
    """amp_reg alone, p and n driven by sines at each drive level."""
    runs = ""
    for index, amplitude in enumerate(DRIVES):
        runs += ("alterparam drive = %g\nreset\ntran %.4g %.6g 0 %.4g\n"
                 "wrdata drive%d.txt v(xamp.rs) v(xamp.det)\n"
                 % (amplitude, T_STEP, T_DETECT, T_STEP, index))
    return f"""* amplitude detector against a driven sine
{ctx.includes()}
.param drive={DRIVES[0]}
vdd   vdd  0 {ctx.vdd}
ven   en   0 {ctx.vdd}
{window.references()}vtap  vtap 0 {vtap}
vp    p    0 sin({vtap} {{drive}} {F_DRIVE:g})
vn    n    0 sin({vtap} {{-drive}} {F_DRIVE:g})
xamp  p n vtap vq ibase itail en vdd 0 amp_reg
xtail tail itail en 0 vco_tail
vtail tail 0 0.4
.control
{runs}.endc
.end
"""


def model_deck(ctx, fit, rails, title, lines, control):
    """The loop closed around a tank model: the preset's own fit of swing
    against tail current with an envelope pole, so a run needs no oscillator
    start. With rails, bias and qref give way to sources at their operating
    point (vq and the current into ibase), which the loop never moves and
    which cost more than the loop itself in every step."""
    vtap = fit["vtap"]
    slope, offset = fit["slope"], fit["offset"]
    if rails is None:
        references = window.references() + "vibase ibase ibin 0\n"
    else:
        references = "vqrail vq 0 %.6f\niibase 0 ibin %.6g\n" % (rails["vq"], rails["ibase"])
    return f"""* {title}
{ctx.includes()}
vdd   vdd  0 {ctx.vdd}
ven   en   0 {ctx.vdd}
{references}vtap  vtap 0 {vtap:.5f}
xamp  p n vtap vq ibin itail en vdd 0 amp_reg
xtail tail itail en 0 vco_tail
vtail tail 0 {fit["tail"]:.4f}

* tank: swing follows the tail current through the envelope pole
genv  0 env cur = {{{offset:.6g} + {slope:.6g} * -i(vtail)}}
renv  env 0 1
cenv  env 0 {ENVELOPE:g}
bp    p 0 v = {{{vtap:.5f} + v(env) * v(seen) * sin(2 * pi * {F_DRIVE:g} * time)}}
bn    n 0 v = {{{vtap:.5f} - v(env) * v(seen) * sin(2 * pi * {F_DRIVE:g} * time)}}
{lines}.control
{control}.endc
.end
"""


def rails_deck(ctx, fit, vint):
    """Operating point of bias and qref with the model loop as their load."""
    lines = "vseen seen 0 1\nvhold %s 0 %.5f\n" % (VINT, vint)
    control = ("op\nlet rail_vq = v(vq)\nlet rail_ibase = i(vibase)\n"
               "print rail_vq\nprint rail_ibase\n")
    return model_deck(ctx, fit, None, "references under the amplitude loop", lines, control)


def balance_deck(ctx, fit, rails, level, detector=None):
    """vint held at level, the amplifier's output current written out."""
    lines = "vseen seen 0 1\nvhold %s 0 %.5f\n" % (VINT, level)
    if detector is not None:
        lines += ".ic v(xamp.det)=%.5f\n" % detector
    control = ("tran %g %.4g 0 %g\nwrdata balance.txt i(vhold) v(xamp.det)\n"
               % (T_STEP_RESP, T_BALANCE, T_STEP_RESP))
    return model_deck(ctx, fit, rails, "amplitude loop held at %.4f V" % level, lines, control)


def step_deck(ctx, fit, rails, start):
    """The model loop from its own balance, and a step of the detector's input.

    The detector sees the swing scaled up by STEP_SIZE from STEP_AT, which
    the loop answers like a step of its reference down by the same share.
    vq stays fixed because it also sets the steering reference.
    """
    lines = ("vseen seen 0 pwl(0 1 %.4g 1 %.4g %g)\n.ic v(%s)=%.5f v(xamp.det)=%.5f\n"
             % (STEP_AT, STEP_AT + 1e-9, 1 + STEP_SIZE, VINT, start["vint"],
                start["detector"]))
    control = ("tran %g %.4g 0 %g\nwrdata step.txt v(env) v(%s)\n"
               % (T_STEP_RESP, STEP_STOP, T_STEP_RESP, VINT))
    return model_deck(ctx, fit, rails, "amplitude loop step", lines, control)


# ----------------------------------------------------------------------------
#  Measurements
# ----------------------------------------------------------------------------

def amplitude(p, n):
    """Single-ended peak: half the smaller peak-to-peak of the two sides."""
    p = np.asarray(p, dtype=float)
    n = np.asarray(n, dtype=float)
    if p.ndim != 1 or p.shape != n.shape or p.size < 2:
        raise measure.MeasureError("amplitude needs two equal 1-D arrays")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(n))):
        raise measure.MeasureError("tank waveform holds a non-finite point")
    return 0.5 * float(min(np.ptp(p), np.ptp(n)))


def balance(levels, inputs, swings):
    """vint at which the amplifier's input (reference minus detector) is zero,
    and the swing there, linearly interpolated in the narrowest pair of
    levels whose inputs bracket the zero."""
    levels = np.asarray(levels, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or levels.shape != inputs.shape \
            or levels.shape != swings.shape:
        raise measure.MeasureError("balance needs equal lists of two levels or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(inputs))
            and np.all(np.isfinite(swings))):
        raise measure.MeasureError("balance input holds a non-finite point")
    order = np.argsort(levels)
    levels, inputs, swings = levels[order], inputs[order], swings[order]
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("repeated vint level")
    pairs = [index for index in range(levels.size - 1)
             if inputs[index] * inputs[index + 1] <= 0]
    if not pairs:
        raise measure.MeasureError("amplifier input keeps one sign from %.3f to %.3f V of vint "
                                   "(%.4g to %.4g V)" % (levels[0], levels[-1], inputs[0],
                                                         inputs[-1]))
    index = min(pairs, key=lambda k: levels[k + 1] - levels[k])
    if inputs[index] == inputs[index + 1]:
        return float(levels[index]), float(swings[index])
    share = inputs[index] / (inputs[index] - inputs[index + 1])
    vint = levels[index] + share * (levels[index + 1] - levels[index])
    swing = swings[index] + share * (swings[index + 1] - swings[index])
    return float(vint), float(swing)


def position(vint, vsref, span=VINT_SPAN):
    """vint's place in the steering range vsref +- span, 0 at the floor."""
    if not (np.isfinite(vint) and np.isfinite(vsref)) or not span > 0:
        raise measure.MeasureError("position needs finite vint, vsref and a positive span")
    return float((vint - vsref + span) / (2 * span))


def line_fit(currents, swings):
    """Least-squares swing = offset + slope x tail current."""
    currents = np.asarray(currents, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if currents.ndim != 1 or currents.shape != swings.shape or currents.size < 2:
        raise measure.MeasureError("fit needs equal lists of two points or more")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(swings))):
        raise measure.MeasureError("fit input holds a non-finite point")
    if np.ptp(currents) <= 0:
        raise measure.MeasureError("tail current does not change between levels")
    slope, offset = np.polyfit(currents, swings, 1)
    return float(slope), float(offset)


def step_response(times, values, step_at):
    """Overshoot in percent of the step and the 63 % rise time of a step
    response, either direction."""
    times, values = measure.window(times, values, -np.inf, np.inf)
    before = values[times <= step_at]
    after = values[times > step_at]
    if before.size < 2 or after.size < 10:
        raise measure.MeasureError("step response needs points before and after the step")
    initial = before[-1]
    tail = after[-max(after.size // 10, 2):]
    final = float(tail.mean())
    change = final - initial
    if abs(change) <= 10 * float(np.ptp(tail)) or change == 0:
        raise measure.MeasureError("step of %.4g is lost in its own ripple" % change)
    excursion = (after - initial) / change
    overshoot = max(0.0, float(excursion.max()) - 1.0) * 100.0
    rising = times[times > step_at][excursion >= 1 - np.exp(-1)]
    if rising.size == 0:
        raise measure.MeasureError("step response never reaches 63 %")
    return overshoot, float(rising[0] - step_at)


def held_current(times, current, detector, read=T_READ):
    """Mean output current of the held amplifier and its detector's level
    over the last read seconds."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    detector = np.asarray(detector, dtype=float)
    if times.ndim != 1 or times.shape != current.shape or times.shape != detector.shape:
        raise measure.MeasureError("held run needs equal columns of time, current and detector")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(detector))):
        raise measure.MeasureError("held run holds a non-finite point")
    keep = times >= times[-1] - read
    if times[-1] - times[0] < 2 * read or np.count_nonzero(keep) < 10:
        raise measure.MeasureError("held run too short to read its last %g s" % read)
    part = times[keep]
    weight = np.gradient(part)
    return (float(np.sum(current[keep] * weight) / np.sum(weight)),
            float(np.sum(detector[keep] * weight) / np.sum(weight)))


def secant(levels, currents):
    """Next vint level: the secant's zero through the last two held runs,
    or BALANCE_TRY below the first."""
    if len(levels) != len(currents) or not levels:
        raise measure.MeasureError("secant needs one current a level")
    if len(levels) == 1:
        return levels[0] - BALANCE_TRY
    slope = (currents[-1] - currents[-2]) / (levels[-1] - levels[-2])
    if not np.isfinite(slope) or slope == 0:
        raise measure.MeasureError("held current does not change from %.4f to %.4f V of vint"
                                   % (levels[-2], levels[-1]))
    return levels[-1] - currents[-1] / slope


def lead_drift(times, values, step_at, span=LEAD_SPAN):
    """Move of a step response over span just before the step, as a share of
    the step's own change."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times[0] > step_at - span:
        raise measure.MeasureError("step response starts less than %g s before the step" % span)
    before = np.interp([step_at - span, step_at], times, values)
    after = values[times > step_at]
    if after.size < 10:
        raise measure.MeasureError("step response needs points after the step")
    change = float(after[-max(after.size // 10, 2):].mean()) - before[1]
    if not abs(change) > 1e-6 * abs(before[1]):
        raise measure.MeasureError("step response does not move")
    return float(abs(before[1] - before[0]) / abs(change))


def settled_step(times, values, step_at=STEP_AT):
    """step_response of a loop that is at rest when the step comes."""
    drift = lead_drift(times, values, step_at)
    if drift > LEAD_LIMIT:
        raise measure.MeasureError("the loop moves by %.1f %% of the step in the %g s before it"
                                   % (drift * 100, LEAD_SPAN))
    return step_response(times, values, step_at)


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def held(ctx, band, code, vctrl, level, instances, nodeset=""):
    """Amplifier input, swing, steering reference and tail drain with vint
    held at level."""
    tag = "preset_b%02d_t%02d_v%04d_i%04d" % (band, code, round(vctrl * 1e4), round(level * 1e4))
    workdir = pathlib.Path(ctx.workdir) / tag
    (workdir / "preset.txt").unlink(missing_ok=True)
    sim.run(preset_deck(ctx, band, code, vctrl, level, instances, nodeset), tag, workdir)
    columns = np.asarray(sim.read_table(workdir / "preset.txt"))
    if columns.ndim != 2 or columns.shape[1] != 12:
        raise sim.SimError("%s/preset.txt does not hold 12 columns" % tag)
    keep = columns[:, 0] >= T_PRESET - T_AVERAGE
    if np.count_nonzero(keep) < 10:
        raise measure.MeasureError("%s: too few points in the last %g s" % (tag, T_AVERAGE))
    rs, det, p, n, ref, tail = (columns[keep, k] for k in (1, 3, 5, 7, 9, 11))
    return {"input": float(rs.mean() - det.mean()), "swing": amplitude(p, n),
            "reference": float(rs.mean()),
            "vsref": float(ref.mean()), "tail_drain": float(tail.mean())}


def next_level(first, input_first, second=None, input_second=None):
    """The second level is the range's end on the side of the balance, the
    third the secant's zero through the first two."""
    if second is None:
        return VINT_HIGH if input_first > 0 else VINT_LOW
    if input_first * input_second > 0:
        raise measure.MeasureError("no balance from %.3f to %.3f V of vint (input %.4g and "
                                   "%.4g V): the loop would rail" % (first, second, input_first,
                                                                     input_second))
    third = first - input_first * (second - first) / (input_second - input_first)
    # a third run on top of the first would add nothing to the bracket
    if abs(third - first) < 0.02:
        third = first + 0.02 * np.sign(second - first)
    return third


def next_guided(levels, inputs):
    """Next level of a search that starts at a guess: GUESS_STEP toward the
    balance, then GUESS_STEP past the secant's zero through those two, then
    the range's end. None once the last two levels bracket the balance."""
    if len(levels) != len(inputs) or not levels:
        raise measure.MeasureError("guided search needs one input a level")
    end = VINT_HIGH if inputs[0] > 0 else VINT_LOW
    toward = np.sign(end - levels[0])
    if len(levels) > 1 and inputs[-1] * inputs[-2] <= 0:
        return None
    if abs(levels[-1] - end) < 1e-6 or toward == 0:
        raise measure.MeasureError("no balance from %.3f to %.3f V of vint (input %.4g and "
                                   "%.4g V): the loop would rail" % (levels[0], levels[-1],
                                                                     inputs[0], inputs[-1]))
    if len(levels) == 1:
        step = levels[0] + toward * GUESS_STEP
    elif len(levels) > 2:
        step = end
    else:
        last, before = levels[-1], levels[-2]
        slope = (inputs[-1] - inputs[-2]) / (last - before)
        step = last - inputs[-1] / slope + toward * GUESS_STEP if slope else end
        # a secant that turns back or stalls gives way to the range's end
        if not np.isfinite(step) or (step - last) * toward <= 0:
            step = end
    return float(np.clip(step, min(end, levels[0]), max(end, levels[0])))


def start_lines(nodes):
    """Nodesets of a held run from an operating point of the oscillator, less
    vint, which the run holds by a source."""
    if nodes is None:
        return ""
    return vco.nodeset_lines({name: value for name, value in nodes.items()
                              if name != VINT})


def preset(ctx, band, code, vctrl, instances=None, guess=None, nodes=None):
    """vint at the loop's balance for the band, code and vctrl, with the swing,
    tail drain and vint's position there.

    Three runs hold vint in turn at VINT_FIRST, at the end of the range on
    the side of the balance and at the secant's zero. With a guess the runs
    follow next_guided instead, which usually brackets the balance in two. A
    deck then starts from the result with .ic v(xamp.vint)=vint, or holds it
    in .noise through noise_hold(vint, detector). nodes, an operating point
    of the oscillator at any band, code, vctrl or supply near these, starts
    every run in a few Newton steps instead of a gmin stepping homotopy.
    """
    nodeset = start_lines(nodes)
    if guess is None:
        levels = [VINT_FIRST]
        found = [held(ctx, band, code, vctrl, VINT_FIRST, instances, nodeset)]
        levels.append(next_level(levels[0], found[0]["input"]))
        found.append(held(ctx, band, code, vctrl, levels[1], instances, nodeset))
        levels.append(next_level(levels[0], found[0]["input"], levels[1], found[1]["input"]))
        found.append(held(ctx, band, code, vctrl, levels[2], instances, nodeset))
    else:
        if not np.isfinite(guess):
            raise measure.MeasureError("vint guess is not finite")
        levels = [float(np.clip(guess, VINT_LOW, VINT_HIGH))]
        found = [held(ctx, band, code, vctrl, levels[0], instances, nodeset)]
        while True:
            level = next_guided(levels, [point["input"] for point in found])
            if level is None:
                break
            levels.append(level)
            found.append(held(ctx, band, code, vctrl, level, instances, nodeset))
    inputs = [point["input"] for point in found]
    vint, swing = balance(levels, inputs, [point["swing"] for point in found])
    order = np.argsort(levels)
    drains = np.asarray([point["tail_drain"] for point in found])[order]
    vsref = float(np.mean([point["vsref"] for point in found]))
    references = np.asarray([point["reference"] for point in found])[order]
    return {"vint": vint, "swing": swing, "position": position(vint, vsref),
            "detector": float(np.interp(vint, np.asarray(levels)[order], references)),
            "tail_drain": float(np.interp(vint, np.asarray(levels)[order], drains)),
            "levels": levels, "inputs": inputs, "swings": [point["swing"] for point in found]}


def write_found(path, found, code, vctrl):
    """preset's results by band, with the code and vctrl they hold for."""
    record = {"code": code, "vctrl": vctrl,
              "bands": {str(band): result for band, result in sorted(found.items())}}
    pathlib.Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_found(path, bands, code, vctrl):
    """The presets of bands from write_found's file, which must hold them at
    code and vctrl."""
    try:
        record = json.loads(pathlib.Path(path).read_text())
        held = (int(record["code"]), float(record["vctrl"]))
        stored = record["bands"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError("no presets readable from %s" % path) from error
    if held[0] != code or abs(held[1] - vctrl) > 1e-6:
        raise measure.MeasureError("%s holds code %d at %.4f V, not code %d at %.4f V"
                                   % (path, held[0], held[1], code, vctrl))
    found = {}
    for band in bands:
        try:
            result = stored[str(band)]
            numbers = [result[name] for name in ("vint", "swing", "position", "detector",
                                                  "tail_drain")]
            numbers += result["levels"] + result["inputs"] + result["swings"]
        except (KeyError, TypeError) as error:
            raise measure.MeasureError("%s holds no whole preset of band %d" % (path, band)) \
                from error
        if not all(isinstance(number, (int, float)) and math.isfinite(number)
                   for number in numbers):
            raise measure.MeasureError("%s: preset of band %d is not finite" % (path, band))
        found[band] = result
    return found


def detector_error(ctx):
    """Detector reading less its reference at each drive, in volts."""
    workdir = pathlib.Path(ctx.workdir) / "detector"
    for index in range(len(DRIVES)):
        (workdir / ("drive%d.txt" % index)).unlink(missing_ok=True)
    sim.run(detector_deck(ctx), "detector", workdir)
    errors = []
    for index in range(len(DRIVES)):
        columns = np.asarray(sim.read_table(workdir / ("drive%d.txt" % index)))
        if columns.ndim != 2 or columns.shape[1] != 4:
            raise sim.SimError("detector/drive%d.txt does not hold 4 columns" % index)
        keep = columns[:, 0] >= T_DETECT / 2
        errors.append(float(columns[keep, 3].mean() - columns[keep, 1].mean()))
    return errors


def run(ctx):
    vdd = ctx.vdd
    errors = detector_error(ctx)
    figures = {"amp_detector_error_mv": errors[DRIVES.index(TARGET)] * 1e3,
               "amp_detector_gain": (errors[-1] - errors[0]) / (DRIVES[-1] - DRIVES[0])}
    # the VCO part's anchors already hold these presets
    presets = read_found(pathlib.Path(ctx.workdir).parent / "vco" / vco.ANCHOR_FILE,
                         (0, vco.BANDS - 1), trim.CODE_NOMINAL, vco.V_MID)
    positions = [presets[band]["position"] for band in presets]
    figures.update({"amp_vint_position_min": min(positions),
                    "amp_vint_position_max": max(positions),
                    "amp_tail_drain_min_v": min(presets[b]["tail_drain"] for b in presets)})
    for band, found in presets.items():
        figures["amp_swing_b%02d_mv" % band] = found["swing"] * 1e3

    # the step runs at band 15, where the loop gain is least
    found = presets[vco.BANDS - 1]
    fit = step_fit(ctx, found)
    rails = reference_point(ctx, fit, found["vint"])
    start = model_balance(ctx, fit, rails, found["vint"])
    workdir = pathlib.Path(ctx.workdir) / "step"
    (workdir / "step.txt").unlink(missing_ok=True)
    sim.run(step_deck(ctx, fit, rails, start), "step", workdir)
    columns = np.asarray(sim.read_table(workdir / "step.txt"))
    if columns.ndim != 2 or columns.shape[1] != 4:
        raise sim.SimError("step/step.txt does not hold 4 columns")
    overshoot, rise = settled_step(columns[:, 0], columns[:, 1])
    figures["amp_step_overshoot_pct"] = overshoot
    figures["amp_loop_ugf_mhz"] = 1e-6 / (2 * np.pi * rise)
    return figures


def reference_point(ctx, fit, vint):
    """vq and the current into ibase that bias and qref give the model loop."""
    workdir = pathlib.Path(ctx.workdir) / "rails"
    found = sim.values(sim.run(rails_deck(ctx, fit, vint), "rails", workdir))
    vq, ibase = sim.need(found, "rail_vq", "rail_ibase")
    if not (1.0 < vq < ctx.vdd and 0 < ibase < 1e-3):
        raise measure.MeasureError("references give vq = %.4g V and ibase = %.4g A" % (vq, ibase))
    return {"vq": vq, "ibase": ibase}


def model_balance(ctx, fit, rails, guess):
    """vint and the detector's level at which the model loop's amplifier
    gives no current, by a secant search of held runs from guess."""
    workdir = pathlib.Path(ctx.workdir) / "balance"
    levels, currents, detectors = [], [], []
    level, detector = float(guess), None
    for _ in range(BALANCE_RUNS):
        (workdir / "balance.txt").unlink(missing_ok=True)
        sim.run(balance_deck(ctx, fit, rails, level, detector), "balance", workdir)
        columns = np.asarray(sim.read_table(workdir / "balance.txt"))
        if columns.ndim != 2 or columns.shape[1] != 4:
            raise sim.SimError("balance/balance.txt does not hold 4 columns")
        current, detector = held_current(columns[:, 0], columns[:, 1], columns[:, 3])
        levels.append(level)
        currents.append(current)
        detectors.append(detector)
        level = secant(levels, currents)
        if len(levels) > 1 and abs(level - levels[-1]) < BALANCE_TOL:
            share = (level - levels[-1]) / (levels[-1] - levels[-2])
            return {"vint": level,
                    "detector": detectors[-1] + share * (detectors[-1] - detectors[-2]),
                    "levels": levels, "currents": currents}
        if not VINT_LOW - 0.2 < level < VINT_HIGH + 0.2:
            raise measure.MeasureError("model loop balance runs off to %.3f V of vint" % level)
    raise measure.MeasureError("model loop balance not found in %d runs (vint %s)"
                               % (BALANCE_RUNS, ", ".join("%.4f" % v for v in levels)))


def tail_deck(ctx, drain, levels):
    """Tail current at each vint level, the tail's drain held at drain."""
    listed = " ".join("%.4f" % level for level in levels)
    return f"""* tail current against vint
{ctx.includes()}
.param vhold={levels[0]:.4f}
vdd     vdd  0 {ctx.vdd}
ven     en   0 {ctx.vdd}
{window.references()}vtap    vtap 0 1.06
xamp    vtap vtap vtap vq ibase itail en vdd 0 amp_reg
vpreset {VINT} 0 {{vhold}}
xtail   tail itail en 0 vco_tail
vtail   tail 0 {drain:.4f}
.control
foreach level {listed}
alterparam vhold = $level
reset
op
let tail_current = -i(vtail)
print tail_current
end
.endc
.end
"""


def step_fit(ctx, found):
    """Tank model for the step: swing against tail current through the two
    preset levels nearest the balance, so the model has the local gain."""
    order = sorted(range(len(found["levels"])),
                   key=lambda index: abs(found["levels"][index] - found["vint"]))
    # the secant can land on a level already run, which gives no slope
    nearest = [order[0]] + [index for index in order[1:]
                            if abs(found["levels"][index] - found["levels"][order[0]]) > 0.02][:1]
    if len(nearest) < 2:
        raise measure.MeasureError("preset levels lie within 20 mV of each other")
    levels = [found["levels"][index] for index in nearest]
    workdir = pathlib.Path(ctx.workdir) / "tail"
    text = sim.run(tail_deck(ctx, found["tail_drain"], levels), "tail", workdir)
    currents = [float(line.split("=")[1]) for line in text.splitlines()
                if line.strip().startswith("tail_current")]
    if len(currents) != len(levels):
        raise sim.SimError("tail deck printed %d currents, %d expected"
                           % (len(currents), len(levels)))
    slope, offset = line_fit(currents, [found["swings"][index] for index in nearest])
    return {"slope": slope, "offset": offset, "vtap": 1.06, "tail": found["tail_drain"],
            "swing": found["swing"]}

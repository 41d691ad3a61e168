# ----------------------------------------------------------------------------
#  noise.py    random-jitter estimate from .noise and the VCO's ISF
# ----------------------------------------------------------------------------

import csv
import dataclasses
import importlib.util
import json
import math
import pathlib
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dividers  # noqa: E402
import measure  # noqa: E402
import pump     # noqa: E402
import sim      # noqa: E402
import vco      # noqa: E402
import amplitude  # noqa: E402
import window   # noqa: E402

# The loop bench in benches/ is also named loop, so the model's equations
# are loaded from their path.
_SPEC = importlib.util.spec_from_file_location("loop_equations", HERE.parent / "model" / "loop.py")
loop = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(loop)

CORNER         = "tt"
F_TARGET       = 3.2e9
F_REF          = 100e6
DIVIDE         = 32
V_MID          = window.V_MID

# integration band and grid
F_START        = 10e3
F_STOP         = 50e6
POINTS_DEC     = 20

# Kicks, in one transient at 150 steps a cycle. The tail's DC term, which
# carries the upconversion of its flicker noise, moved by 2.6 % against 200
# steps, as much as it moves when the kicks come 20 cycles earlier in the
# run, and by 5 % at 125 steps and 11 % at 100.
STEPS          = 150
T_SETTLE       = 6e-9
SPACING        = 11
KICK           = 10e-15
KICK_RISE      = 2e-12
KICK_FLAT      = 4e-12
KICKS_DIFF     = 20
KICKS_TAIL     = 16
HARMONICS_DIFF = 5
HARMONICS_TAIL = 4

# crossings fitted around each kick, in half periods; the amplitude takes
# about eight cycles to settle, and its AM-to-PM share is part of the ISF
BEFORE         = 6
SETTLE         = 16
AFTER          = 6
FIT_LIMIT      = 0.1e-12

# sensitivity steps after the kicks
STEP_V         = 10e-3
STEP_HOLD      = 4e-9
STEP_MEASURE   = 3e-9

# The varactor gates follow vq through 147 kOhm (about 0.15 us), so a step
# of vq would need a microsecond at 200 steps a cycle. vq is moved instead
# in a second, short start of the same deck, whose operating point already
# holds every node at the moved rail. vint starts at its preset in both, so
# the amplitude loop's slow answer is left out; its reference reaches the
# integrator only through a 40 kHz filter.
RAIL_V         = 10e-3

# frozen operating points over one cycle
INSTANTS       = 12
F_FLICKER      = 10e3
SPOT_WIDTH     = 1e-3
HARMONICS      = 200

# tail deck's element table, ordered at the PLL's bandwidth
SPOTS          = (100e3, 1e6, 3e6, 10e6)
SPOT_ORDER     = 2e6

# element groups by instance path
TAIL_PATH      = ("xtail.xtail",)
AMPLITUDE_PATH = ("xamp.",)
SWITCHED       = ("xbias.", "xqref.", "xamp.", "xtail.")
REFERENCES     = ("xbias.", "xqref.")
TAP_GROUP      = ("xtap.", "xbias.")
PARK_GROUP     = ("xlf.", "xbias.", "xqref.")

# tail deck's operating point and the amplitude loop's gain
BALANCE_VINT   = 50e-3
BALANCE_LIMIT  = 5e-3
LOOP_START     = 1e3
LOOP_STOP      = 1e9

# A deck gives a block a separate copy of the references under this suffix
# where the block's path through vq is already in the rail's sensitivity.
COPY           = "c"
COPIES         = ("xbias%s." % COPY, "xqref%s." % COPY)


class NoiseError(measure.MeasureError):
    pass


# ----------------------------------------------------------------------------
#  Spectra and integration
# ----------------------------------------------------------------------------

def grid(start=F_START, stop=F_STOP, per_decade=POINTS_DEC):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def integrate(freq, density, start=F_START, stop=F_STOP):
    """Integral of a one-sided density from start to stop, trapezoidal on
    log frequency, with the density interpolated log-log at the ends."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise NoiseError("spectrum needs two equal 1-D arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds a non-finite point")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise NoiseError("spectrum frequencies must rise from above zero")
    if np.any(density < 0):
        raise NoiseError("spectrum holds a negative density")
    if start < freq[0] * (1 - 1e-9) or stop > freq[-1] * (1 + 1e-9):
        raise NoiseError("spectrum from %.4g to %.4g Hz does not cover %.4g to %.4g Hz"
                         % (freq[0], freq[-1], start, stop))
    inside = (freq > start) & (freq < stop)
    points = np.concatenate([[start], freq[inside], [stop]])
    floor = np.finfo(float).tiny
    log_density = np.interp(np.log(points), np.log(freq), np.log(np.maximum(density, floor)))
    values = np.exp(log_density) * points
    return float(np.trapezoid(values, np.log(points)))


def jitter(freq, s_phi, carrier=F_TARGET):
    """rms jitter in s from a one-sided phase density in rad^2/Hz."""
    return math.sqrt(integrate(freq, s_phi)) / (2 * math.pi * carrier)


def dbc(s_phi):
    """Single-sideband phase noise in dBc/Hz from a one-sided phase density."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float) / 2, 1e-300))


# ----------------------------------------------------------------------------
#  Loop shaping
# ----------------------------------------------------------------------------

def loop_gain(freq, icp, kvco, filter_values, delay):
    r1, c1, c2, r3, c3 = filter_values
    zt = loop.transimpedance(freq, r1, c1, c2, r3, c3)
    return loop.open_loop(freq, icp, zt, kvco, DIVIDE, delay)


def shaping(gain):
    """|1/(1+G)|^2 for sources at the VCO and |G/(1+G)|^2 for sources at the
    PFD input."""
    gain = np.asarray(gain)
    if not np.all(np.isfinite(gain)):
        raise NoiseError("open-loop gain holds a non-finite point")
    return np.abs(1 / (1 + gain)) ** 2, np.abs(gain / (1 + gain)) ** 2


# ----------------------------------------------------------------------------
#  Impulse sensitivity
# ----------------------------------------------------------------------------

def zero_crossings(time, values):
    """Rising and falling zero crossings in order, with a flag for rising."""
    rising = measure.crossings(time, values, 0.0, rising=True)
    falling = measure.crossings(time, values, 0.0, rising=False)
    times = np.concatenate([rising, falling])
    flags = np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])
    order = np.argsort(times)
    times, flags = times[order], flags[order]
    if times.size < 4 or np.any(flags[1:] == flags[:-1]):
        raise NoiseError("zero crossings of the tank do not alternate")
    return times, flags


def kick_response(times, flags, kick, width=0.0):
    """Phase x of a kick in the cycle (rad from the rising zero crossing of
    v(p) - v(n)), the phase it leaves behind (rad, a lead positive) and the
    local period.

    The crossings before the kick and those after it has settled are fitted
    with one smooth run of half periods plus a step at the kick. A crossing
    less than width before the kick's centre falls inside its pulse, so it
    counts as after.
    """
    first_after = int(np.searchsorted(times, kick - width))
    before = np.arange(first_after - BEFORE, first_after)
    after = np.arange(first_after + SETTLE, first_after + SETTLE + AFTER)
    if before[0] < 0 or after[-1] >= times.size:
        raise NoiseError("kick at %.4g s lacks crossings around it" % kick)
    index = np.concatenate([before, after]) - first_after
    design = np.column_stack([np.ones(index.size), index, index ** 2.0,
                              (index >= 0).astype(float),
                              flags[index + first_after].astype(float)])
    observed = times[index + first_after]
    scale = times[first_after]
    solution, *_ = np.linalg.lstsq(design, observed - scale, rcond=None)
    residual = observed - scale - design @ solution
    if np.max(np.abs(residual)) > FIT_LIMIT:
        raise NoiseError("crossings around the kick at %.4g s do not fit (%.3g s)"
                         % (kick, np.max(np.abs(residual))))
    period = 2 * solution[1]
    last_rise = times[before][flags[before]][-1]
    phase = 2 * math.pi * ((kick - last_rise) / period % 1.0)
    return phase, -2 * math.pi * solution[3] / period, period


def fourier_fit(phases, values, harmonics):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a Fourier series through
    samples at the given phases, which must leave no gap wider than half
    the period of the highest harmonic."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2:
        raise NoiseError("%d samples are too few for %d harmonics" % (phases.size, harmonics))
    ordered = np.sort(np.mod(phases, 2 * math.pi))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))
    if gaps.max() > math.pi / harmonics:
        raise NoiseError("kicks leave a gap of %.2f rad in the cycle" % gaps.max())
    return np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)[0]


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.column_stack(columns)


def fourier_eval(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


def isf(time, diff, kicks, charge, harmonics, width=0.0):
    """Sensitivity h(x) in rad/C from kicks of a known charge, centred at
    kicks and width either side: Fourier coefficients, sampled phases, phase
    steps and the mean period."""
    times, flags = zero_crossings(time, diff)
    results = [kick_response(times, flags, kick, width) for kick in kicks]
    phases = np.array([r[0] for r in results])
    steps = np.array([r[1] for r in results])
    period = float(np.mean([r[2] for r in results]))
    return fourier_fit(phases, steps / charge, harmonics), phases, steps, period


# ----------------------------------------------------------------------------
#  Noise raw files
# ----------------------------------------------------------------------------

PART_SUFFIXES = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps",
                 "rbsb", "rd", "rg", "rs", "thermal", "shot")


def read_raw(path):
    """An ASCII ngspice raw file as {vector name: array}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError("noise file %s is missing" % path)
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError("%s is not an ASCII raw file" % path) from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise NoiseError("%s: unparsed variable line %r" % (path, line[:60]))
        names.append(fields[1])
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError("%s holds %d values, %d expected" % (path, len(tokens), points * (count + 1)))
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError("%s: unparsed value" % path) from error
    if not np.all(np.isfinite(table)):
        raise NoiseError("%s holds a non-finite density" % path)
    return {name: table[:, index] for index, name in enumerate(names)}


def element_densities(vectors):
    """Output density of each element (V^2/Hz) and its flicker part, keyed by
    instance path (xcore.xmp, xlf.xr1, ...)."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("noise file holds no onoise_spectrum")
    total, flicker = {}, {}
    for name, values in vectors.items():
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum":
            continue
        kind, _, rest = name[len("onoise."):].partition(".")
        parts = rest.split(".")
        tail = parts[-1].rsplit("_", 1)
        if kind == "m" and len(parts) > 2 and parts[-1] in PART_SUFFIXES:
            path, part = ".".join(parts[:-2]), parts[-1]
        elif kind != "m" and len(tail) == 2 and tail[1] in PART_SUFFIXES:
            path, part = ".".join(parts[:-1]), tail[1]
        else:
            path, part = ".".join(parts[:-1]) if len(parts) > 1 else parts[0], None
        if part is None:
            total[path] = total.get(path, 0.0) + values ** 2
        elif part == "1overf":
            flicker[path] = flicker.get(path, 0.0) + values ** 2
    if not total:
        raise NoiseError("noise file lists no element (run noise with a summary count)")
    spectrum = vectors["onoise_spectrum"] ** 2
    summed = sum(total.values())
    if np.any(np.abs(summed - spectrum) > 0.05 * spectrum + 1e-40):
        raise NoiseError("element densities do not add up to the output density")
    return total, flicker


def group(densities, include=None, exclude=()):
    """Sum of the densities whose path starts with one of include (all if
    None) and with none of exclude."""
    result = 0.0
    for path, value in densities.items():
        if exclude and path.startswith(tuple(exclude)):
            continue
        if include is None or path.startswith(tuple(include)):
            result = result + value
    return result


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def controls(ctx, lock):
    """Supplies, vctrl at the lock point, vpark and the band and trim bits."""
    vdd = ctx.vdd
    text = (f"vdd   vdd   0  {vdd}\n"
            f"ven   en    0  {vdd}\n"
            f"vctrl vctrl 0  {lock['vctrl']:.5f}\n")
    text += vco.bit_sources("b", lock["band"], vdd) + vco.bit_sources("t", lock["trim"], vdd)
    return text


LOADS = """xbuf   p n bufp bufn ib_buf vdd 0 outbuf
cbufp  bufp 0 100f
cbufn  bufn 0 100f
xdiv   p n divp divn ib_cml vdd 0 div2_cml
cdivp  divp 0 20f
cdivn  divn 0 20f
"""


def hold(lock):
    """The amplitude loop held at the lock band's preset, for decks whose VCO
    does not swing. The tap, rail and port decks use it for their operating
    point alone, because no element of amp_reg is in their groups."""
    return amplitude.noise_hold(lock["preset"]["vint"], lock["preset"]["detector"])


def kick_pwl(times, current):
    points = ["0 0"]
    for start in times:
        points += ["%.6g 0" % start, "%.6g %.6g" % (start + KICK_RISE, current),
                   "%.6g %.6g" % (start + KICK_RISE + KICK_FLAT, current),
                   "%.6g 0" % (start + 2 * KICK_RISE + KICK_FLAT)]
    return "pwl(%s)" % " ".join(points)


def schedule(period):
    """Kick times on the differential tank and on the tail, the two step
    times and the stop time. The kicks walk through the cycle, SPACING
    cycles apart."""
    time = T_SETTLE
    diff, tail = [], []
    for index in range(KICKS_DIFF):
        diff.append(time + (index / KICKS_DIFF) * period)
        time += SPACING * period
    for index in range(KICKS_TAIL):
        tail.append(time + (index / KICKS_TAIL) * period)
        time += SPACING * period
    tap_step = time + STEP_HOLD
    park_step = tap_step + STEP_HOLD
    return diff, tail, tap_step, park_step, park_step + STEP_HOLD


def step_source(name, plus, minus, at, step):
    """A source that raises v(minus) above v(plus) by step at time at."""
    edge = T_SETTLE / 1000
    return "%s %s %s pwl(0 0 %.6g 0 %.6g %.5f)\n" % (name, plus, minus, at, at + edge, -step)


def isf_deck(ctx, lock, rail=0.0, short=False):
    """The VCO at the lock point with its real loads: charge kicks across
    the tank and into the tail, then small steps of the tap and of vpark.
    vq sits rail above qref's output, below every block that vq feeds. A
    short run stops at the first kick."""
    period = 1 / F_TARGET
    diff, tail, tap_step, park_step, stop = schedule(period)
    if short:
        stop = T_SETTLE + period
    current = KICK / (KICK_RISE + KICK_FLAT)
    vpark = V_MID
    edge = T_SETTLE / 1000
    tap_link = step_source("vtstep", "vtap", "ct", tap_step, STEP_V)
    rail_link = "vqrail vqr vq dc %.5f\n" % (0.0 - rail)
    table = "isf_rail.txt" if short else "isf.txt"
    # The amplitude loop runs free from its preset, but it cannot move within
    # the run's few tens of ns. The tail's sensitivity is then that of a held
    # loop, and the loop's answer to the tail is left to the tail deck.
    return f"""* vco kicks and steps at the lock point
{ctx.includes()}
{controls(ctx, lock)}vpark vpark 0  pwl(0 {vpark:.5f} {park_step:.6g} {vpark:.5f} {park_step + edge:.6g} {vpark + STEP_V:.5f})
{vco.oscillator(tap_link=tap_link, rail_link=rail_link)}.ic v(xamp.vint)={lock["preset"]["vint"]:.5f}
{LOADS}
* Source stepping finds the operating point where gmin stepping fails.
.options gminsteps=0

* start-up, then the kicks
ikick  p n pwl(0 0 20p 0 30p 10m 130p 10m 140p 0)
ikd    n p {kick_pwl(diff, current)}
ikt    0 tail {kick_pwl(tail, current)}

.control
tran {period / STEPS:.4g} {stop:.6g} 0 {period / STEPS:.4g}
wrdata {table} v(p) v(n) v(tail) v(ct) v(vq)
.endc
.end
"""


def port_deck(ctx, lock, instants):
    """The tank's devices with p and n held at the cycle's instants; the
    output is the differential short-circuit current (1 V per A). The coil
    is left out, because at DC it would short the held nodes to the tap."""
    script = NoiseScript()
    for index, (vp, vn) in enumerate(instants):
        script.lines += ["alter vhp dc=%.6f" % vp, "alter vhn dc=%.6f" % vn]
        script.run("v(sd)", "vhp", "lin 2 %.6g %.6g" % (F_FLICKER, lock["freq"]),
                   "port_%02d" % index)
    control = script.text()
    return f"""* tank devices at frozen instants of the cycle
{ctx.includes()}
{controls(ctx, lock)}vpark vpark 0  {V_MID:.5f}
{window.references()}xamp   p n vtap vq ibase itail en vdd 0 amp_reg
{hold(lock)}vtap   vtap 0 {lock["tap_v"]:.5f}
xtail  tail itail en 0 vco_tail
xcore  p n tail vctrl vpark b0 b1 b2 b3 t0 t1 t2 t3 vq 0 vco_core
{LOADS}
vhp    hp 0 dc {instants[0][0]:.6f} ac 1
vsp    hp p 0
vhn    hn 0 dc {instants[0][1]:.6f}
vsn    hn n 0
hsp    sd sx vsp 0.5
hsn    sx 0  vsn -0.5

.control
{control}
.endc
.end
"""


def coil_deck(ctx, freq):
    """The coil between held ends: its loss as a differential current at the
    carrier, and its differential reactance. The centre tap is left to the
    coil alone, as it is a virtual ground for the differential mode."""
    return f"""* coil loss at the carrier
{ctx.includes()}
xcoil  p n ct 0 coil
vhp    hp 0 dc 0 ac 1
vsp    hp p 0
vhn    hn 0 0
vsn    hn n 0
hsp    sd sx vsp 0.5
hsn    sx 0  vsn -0.5
.control
{NoiseScript().spot("v(sd)", "vhp", freq, "coil").text()}
ac lin 1 {freq:g} {freq:g}
let coil_x = imag(1 / i(vsp))
print coil_x
.endc
.end
"""


class NoiseScript:
    """Noise runs in one deck, each written to a raw file of its own. A run
    of two points or more makes a density plot and an integrated plot, so
    every run here has at least two points to keep the count simple."""

    def __init__(self):
        self.lines = []
        self.plots = 0

    def run(self, output, source, sweep, name):
        self.lines += ["noise %s %s %s 1" % (output, source, sweep),
                       "setplot noise%d" % (self.plots + 1), "write %s.raw" % name]
        self.plots += 2
        return self

    def spot(self, output, source, freq, name):
        return self.run(output, source, "lin 2 %.6g %.6g" % (freq, freq * (1 + SPOT_WIDTH)), name)

    def text(self):
        return "set filetype=ascii\n" + "\n".join(self.lines) + "\n"


def sweep_lines(output, source, name, freq):
    script = NoiseScript()
    script.run(output, source, "dec %d %g %g" % (POINTS_DEC, F_START / 2, F_STOP * 2),
               name + "_offset")
    return script.spot(output, source, freq, name + "_carrier").text()


def tank_lines(tank, break_ac=0):
    """The tank as the amplitude loop sees it, at DC and at every offset.

    The swing follows the tail current through the preset's own fit and the
    envelope pole, as in the amplitude part's step. Both followers' gates sit
    above the replica's (held at its DC level) by the swing less its balance
    value, so at balance they carry the sink's current as they do at the
    peaks. vloop breaks the loop for its gain, and carries 0 V elsewhere.
    """
    values = [tank[key] for key in ("slope", "offset", "swing")]
    if not all(np.isfinite(values)) or not tank["slope"] > 0 or not tank["swing"] > 0:
        raise NoiseError("tank model needs a rising fit and a positive swing")
    ac = " ac %g" % break_ac if break_ac else ""
    return f"""epk    pk0 0 xamp.g 0 1
lpk    pk0 pk {amplitude.HOLD}
cpk    pk 0 1
genv   0 env cur = {{{tank["offset"]:.6g} + {tank["slope"]:.6g} * i(vst)}}
renv   env 0 1 noisy=0
cenv   env 0 {amplitude.ENVELOPE:g}
vloop  seen env dc 0{ac}
bdrive drive 0 v = v(pk) + v(seen) - {tank["swing"]:.5f}
"""


def tail_circuit(ctx, lock, tail_v, tank, loop_break=False):
    ac = "" if loop_break else " ac 1"
    return f"""{ctx.includes()}
vdd   vdd   0  {ctx.vdd}
ven   en    0  {ctx.vdd}
{window.references()}{window.references(suffix=COPY)}{tank_lines(tank, 1 if loop_break else 0)}xamp   drive drive vtap vq{COPY} ibase itail en vdd 0 amp_reg
vtap   vtap 0 {lock["tap_v"]:.5f}
xtail  tail itail en 0 vco_tail
vht    ht 0 dc {tail_v:.5f}{ac}
vst    ht tail 0
hst    st 0 vst 1
.nodeset v(xamp.vint)={lock["preset"]["vint"]:.5f} v(env)={tank["swing"]:.5f}
"""


def tail_deck(ctx, lock, tail_v, tank):
    """Bias lines, amplitude loop and tail mirror, the tail held at its mean
    voltage in the cycle and the loop closed around the tank model; the
    output is the tail's noise current (1 V per A). amp_reg's vq comes from
    a copy of the references, because its path through vq is in the rail's
    sensitivity."""
    return f"""* tail current noise
{tail_circuit(ctx, lock, tail_v, tank)}.control
op
let tail_vint = v(xamp.vint)
let tail_det = v(xamp.det)
let tail_input = v(xamp.rs) - v(xamp.det)
let tail_peak = v(drive) - v(vtap)
let tail_swing = v(env)
let tail_current = i(vst)
print tail_vint
print tail_det
print tail_input
print tail_peak
print tail_swing
print tail_current
{sweep_lines("v(st)", "vht", "tail", lock["freq"])}.endc
.end
"""


def loop_break_deck(ctx, lock, tail_v, tank):
    """The tail deck's amplitude loop broken at the tank model's swing; the
    loop gain is what returns to env for a volt driven into the followers."""
    return f"""* amplitude loop gain
{tail_circuit(ctx, lock, tail_v, tank, loop_break=True)}.control
ac dec {POINTS_DEC} {LOOP_START:g} {LOOP_STOP:g}
let gain = -v(env) / v(seen)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata amp_loop.txt gain_re gain_im
.endc
.end
"""


def loop_break_gain(path):
    """Frequency and complex gain of the loop-break run."""
    table = np.asarray(sim.read_table(path))
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 2:
        raise NoiseError("%s does not hold the loop gain's two columns"
                         % pathlib.Path(path).name)
    if not np.all(np.isfinite(table)):
        raise NoiseError("%s holds a non-finite point" % pathlib.Path(path).name)
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def amplitude_unity(freq, gain):
    """Unity-gain frequency and phase margin (deg) of the amplitude loop."""
    # a finite DC gain starts near 0 degrees and an integrator near -90
    start = math.degrees(np.angle(gain[0]))
    if not -120 < start < 30:
        raise NoiseError("amplitude loop gain starts at %.0f degrees, not negative feedback"
                         % start)
    try:
        return loop.crossover(freq, gain)
    except ValueError as error:
        raise NoiseError("amplitude loop: %s" % error) from error


def tank_model(ctx, lock, workdir):
    """The amplitude loop's preset at the lock point and the tank model
    through it (swing against tail current), from the amplitude part's own
    runs."""
    local = dataclasses.replace(ctx, workdir=pathlib.Path(workdir))
    nodes = vco.stored_operating_point(pathlib.Path(ctx.workdir).parent / "vco", lock["band"],
                                       ctx.vdd)
    found = amplitude.preset(local, lock["band"], lock["trim"], lock["vctrl"], nodes=nodes)
    fit = amplitude.step_fit(local, found)
    preset = {key: found[key] for key in ("vint", "detector", "swing")}
    return preset, {"slope": fit["slope"], "offset": fit["offset"], "swing": found["swing"]}


def tail_point(found, preset):
    """Operating point of the closed tail deck: the loop amplifier at balance
    and vint near the preset, which the deck no longer holds. Returns the
    tail current (A), the amplifier's input and the followers' gate above
    the tap (V)."""
    vint, offset, current, peak = sim.need(found, "tail_vint", "tail_input", "tail_current",
                                           "tail_peak")
    if abs(vint - preset["vint"]) > BALANCE_VINT:
        raise NoiseError("vint balances at %.4f V, preset %.4f V" % (vint, preset["vint"]))
    if abs(offset) > BALANCE_LIMIT:
        raise NoiseError("loop amplifier input %.1f mV from balance" % (offset * 1e3))
    if not current > 0:
        raise NoiseError("tail draws %.4g A" % current)
    if not peak > 0:
        raise NoiseError("followers' gate sits %.1f mV from the tap" % (peak * 1e3))
    return current, offset, peak


def tap_deck(ctx, lock):
    """The tap with the VCO at its DC point as load. The tap's vq and every
    other block hang on a copy of the references, so this run sees only the
    tap's own devices and its bias line; its path through vq is in the
    rail's sensitivity. The amplitude loop is held, because its answer to
    the tap is slow beside the tap's sensitivity, which is taken over a few
    ns with vint at its preset."""
    return f"""* tap noise
{ctx.includes()}
{controls(ctx, lock)}vpark vpark 0  {V_MID:.5f}
vnin  nin 0 dc 0 ac 1
{window.references()}{window.references(suffix=COPY)}xtap   vdd 0 ib_reg vq{COPY} vtap tap_reg
xamp   p n vtap vq{COPY} ibase{COPY} itail en vdd 0 amp_reg
{hold(lock)}xtail  tail itail en 0 vco_tail
xcoil  p n vtap 0 coil
xcore  p n tail vctrl vpark b0 b1 b2 b3 t0 t1 t2 t3 vq{COPY} 0 vco_core
xbuf   p n bufp bufn ib_buf{COPY} vdd 0 outbuf
cbufp  bufp 0 100f
cbufn  bufn 0 100f
xdiv   p n divp divn ib_cml{COPY} vdd 0 div2_cml
cdivp  divp 0 20f
cdivn  divn 0 20f
.nodeset v(vtap)=1.05 v(p)=1.05 v(n)=1.05 v(tail)=0.4
.options gminsteps=0
.control
{sweep_lines("v(vtap)", "vnin", "tap", lock["freq"])}.endc
.end
"""


def rail_deck(ctx, lock):
    """The quiet rail with every block on it as load: tap, amplitude loop and
    core at the VCO's DC point, and the ladder. The amplitude loop is held as
    in the tap deck: the rail's sensitivity leaves the loop's answer out."""
    return f"""* quiet rail noise
{ctx.includes()}
{controls(ctx, lock)}vpark vpark 0  {V_MID:.5f}
vnin  nin 0 dc 0 ac 1
{window.references()}xtap   vdd 0 ib_reg vq vtap tap_reg
xamp   p n vtap vq ibase itail en vdd 0 amp_reg
{hold(lock)}xtail  tail itail en 0 vco_tail
xcoil  p n vtap 0 coil
xcore  p n tail vctrl vpark b0 b1 b2 b3 t0 t1 t2 t3 vq 0 vco_core
{LOADS}xlf   lfcp lfvc 0 0 0 vlo vmid vhi vicp ib_reg vq vdd 0 lf
vlfcp lfcp 0 {V_MID:.5f}
vlfvc lfvc 0 {V_MID:.5f}
.nodeset v(vtap)=1.05 v(p)=1.05 v(n)=1.05 v(tail)=0.4
.options gminsteps=0
.control
{sweep_lines("v(vq)", "vnin", "rail", F_TARGET)}.endc
.end
"""


def pump_lines(state):
    script = NoiseScript()
    script.run("v(so)", "vho", "dec %d %g %g" % (POINTS_DEC, F_START / 2, F_STOP * 2),
               "pump_%s_offset" % state)
    script.run("v(so)", "vho", "lin %d %g %g" % (HARMONICS, F_REF, HARMONICS * F_REF),
               "pump_%s_harmonics" % state)
    return script.text()


def pump_deck(ctx, state):
    """Pump in lock at V_mid with both switches on or both off, its output
    held; the output is the pump's noise current (1 V per A)."""
    level = ctx.vdd if state == "on" else 0.0
    vmid = V_MID
    return f"""* pump noise, switches {state}
{ctx.includes()}
vdd   vdd   0  {ctx.vdd}
{window.references(en="vdd")}xlf   lfcp lfvc 0 0 0 vlo vmid vhi vicp ib_reg vq vdd 0 lf
vlfcp lfcp 0 {vmid:.5f}
vlfvc lfvc 0 {vmid:.5f}
vup   up  0 {level:g}
vupb  upb 0 {ctx.vdd - level:g}
vdn   dn  0 {level:g}
vdnb  dnb 0 {ctx.vdd - level:g}
xcp   up upb dn dnb out vicp ib_cp vdd vdd 0 cp
vho   ho 0 dc {vmid:.5f} ac 1
vso   ho out 0
hso   so 0 vso 1
.control
{pump_lines(state)}.endc
.end
"""


def filter_deck(ctx):
    """The filter in lock: pump enabled with both switches off, the pump
    node held at V_mid through a noiseless 1 TOhm, vctrl loaded as by the
    varactors. The output is the open-loop noise at vctrl."""
    vmid = V_MID
    return f"""* filter noise at vctrl
{ctx.includes()}
vdd   vdd   0  {ctx.vdd}
vnin  nin 0 dc 0 ac 1
{window.references(en="vdd")}vlow  low 0 0
xcp   low vdd low vdd pump vicp ib_cp vdd vdd 0 cp
xlf   pump vctrl low low low vlo vmid vhi vicp ib_reg vq vdd 0 lf
{pump.vctrl_load("vctrl")}vhold hold 0 {vmid:.5f}
rhold hold pump 1e12 noisy=0
.control
{sweep_lines("v(vctrl)", "vnin", "filter", F_TARGET)}.endc
.end
"""


def switch_deck(ctx, name, instance, gate, level):
    """A block halfway through an output edge: the output held at VDD/2 and
    the gate of its output stage held at a rail, so the stage drives with
    its full current. The output is the short-circuit current into the
    block's output (1 V per A)."""
    script = NoiseScript().run("v(so)", "vho",
                               "dec %d %g %g" % (POINTS_DEC, F_START / 2, F_STOP * 2), name)
    return f"""* {name} halfway through an edge
{ctx.includes()}
vdd   vdd 0 {ctx.vdd}
{instance}
vgate {gate} 0 {level:.5f}
vho   ho 0 dc {ctx.vdd / 2:.5f} ac 1
vso   ho out 0
hso   so 0 vso 1
.control
op
let i_hold = i(vso)
print i_hold
{script.text()}.endc
.end
"""


def park_deck(ctx):
    """The ladder's filtered V_mid, which parks the idle varactor units."""
    vmid = V_MID
    return f"""* vpark noise
{ctx.includes()}
vdd   vdd   0  {ctx.vdd}
vnin  nin 0 dc 0 ac 1
{window.references(en="vdd")}xlf   lfcp lfvc 0 0 0 vlo vmid vhi vicp ib_reg vq vdd 0 lf
vlfcp lfcp 0 {vmid:.5f}
vlfvc lfvc 0 {vmid:.5f}
.control
{sweep_lines("v(vmid)", "vnin", "park", F_TARGET)}.endc
.end
"""


# ----------------------------------------------------------------------------
#  Inputs from the earlier parts
# ----------------------------------------------------------------------------

def read_curves(path):
    """{band: {trim: [(vctrl, freq), ...]}} from the VCO part's curves file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError("VCO curves file %s is missing" % path)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        columns = {("band", "trim", "vctrl", "f_hz"), ("band", "trim", "vctrl_v", "freq_hz")}
        if header is None or tuple(header) not in columns:
            raise NoiseError("%s: unexpected header %r" % (path, header))
        curves = {}
        for row in reader:
            if not row:
                continue
            try:
                band, code, control, freq = int(row[0]), int(row[1]), float(row[2]), float(row[3])
            except (ValueError, IndexError) as error:
                raise NoiseError("%s: unparsed row %r" % (path, row)) from error
            curves.setdefault(band, {}).setdefault(code, []).append((control, freq))
    if not curves:
        raise NoiseError("%s holds no curve" % path)
    return curves


def lock_point(curves, band):
    """Trim, vctrl at 3.2 GHz and the local slope there, on the band's
    trimmed curve (the code with the most points). A level listed twice, as
    the trim's end points can be, counts once at its mean."""
    if band not in curves:
        raise NoiseError("no curve for band %d" % band)
    code = max(curves[band], key=lambda c: len(curves[band][c]))
    levels = {}
    for control, freq in curves[band][code]:
        levels.setdefault(round(control, 6), []).append(freq)
    controls = sorted(levels)
    freqs = [float(np.mean(levels[control])) for control in controls]
    vctrl, slope = vco.lock_point(controls, freqs, F_TARGET)
    return {"band": band, "trim": code, "vctrl": vctrl, "kvco": slope, "freq": F_TARGET}


def loop_values(figures, params_path):
    """Icp, the filter (C3 with the vctrl load) and where they came from: the
    model part's parameter file if there is one, else the pump part's figures
    with the VCO part's mean vctrl load."""
    path = pathlib.Path(params_path)
    if path.is_file():
        try:
            params = json.loads(path.read_text())
            icp = (params["pump"]["i_up"] + params["pump"]["i_dn"]) / 2
            values = tuple(params["filter"][key] for key in ("r1", "c1", "c2", "r3", "c3"))
        except (ValueError, KeyError, TypeError) as error:
            raise NoiseError("%s lacks pump or filter values" % path) from error
        source = "model"
    else:
        needed = ("icp_up_ua", "icp_dn_ua", "r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_pf",
                  "vctrl_load_min_ff", "vctrl_load_max_ff")
        missing = [name for name in needed if name not in figures]
        if missing:
            raise NoiseError("figures missing for the loop: %s" % ", ".join(missing))
        icp = (figures["icp_up_ua"] + figures["icp_dn_ua"]) / 2 * 1e-6
        load = (figures["vctrl_load_min_ff"] + figures["vctrl_load_max_ff"]) / 2 * 1e-15
        values = (figures["r1_kohm"] * 1e3, figures["c1_pf"] * 1e-12, figures["c2_pf"] * 1e-12,
                  figures["r3_kohm"] * 1e3, figures["c3_pf"] * 1e-12 + load)
        source = "figures"
    if not icp > 0 or not all(value > 0 for value in values):
        raise NoiseError("pump current and filter values must be positive")
    return icp, values, source


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def isf_table(path):
    """Time, v(p), v(n), v(tail), v(ct) and v(vq) of a kick run."""
    table = np.asarray(sim.read_table(path))
    if table.ndim != 2 or table.shape[1] != 10:
        raise NoiseError("%s holds %d columns, 10 expected"
                         % (pathlib.Path(path).name, table.shape[1] if table.ndim == 2 else 0))
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7], table[:, 9]


def settled_point(time, p, n, rail):
    """Frequency and vq over the last cycles before the first kick."""
    start, stop = T_SETTLE - STEP_MEASURE, T_SETTLE
    freq = measure.frequency(time, p - n, 0.0, start, stop, min_cycles=5)
    return freq, mean_between(time, rail, start, stop)


def isf_run(ctx, lock, workdir):
    sim.run(isf_deck(ctx, lock), "isf", workdir)
    sim.run(isf_deck(ctx, lock, rail=RAIL_V, short=True), "isf_rail", workdir)
    time, p, n, tail, tap, rail = isf_table(workdir / "isf.txt")
    moved = isf_table(workdir / "isf_rail.txt")
    diff = p - n
    period = 1 / F_TARGET
    kicks_diff, kicks_tail, tap_step, park_step, stop = schedule(period)
    centre = KICK_RISE + KICK_FLAT / 2
    result = {}
    result["diff"] = isf(time, diff, np.array(kicks_diff) + centre, KICK, HARMONICS_DIFF, centre)
    result["tail"] = isf(time, diff, np.array(kicks_tail) + centre, KICK, HARMONICS_TAIL, centre)

    # sensitivities to the tap, to vpark and to vq
    def before(stop):
        return measure.frequency(time, diff, 0.0, stop - STEP_MEASURE, stop, min_cycles=5)
    base = before(tap_step)
    result["freq"] = base
    result["k_tap"] = (before(park_step) - base) / STEP_V
    result["k_park"] = (before(stop) - before(park_step)) / STEP_V
    result["k_vq"] = rail_sensitivity(settled_point(time, p, n, rail),
                                      settled_point(moved[0], moved[1], moved[2], moved[5]))

    # operating points of one settled cycle before the first kick
    rises = measure.crossings(time, diff, 0.0, rising=True)
    start = rises[rises < kicks_diff[0] - period][-1]
    cycle = result["diff"][3]
    at = start + cycle * np.arange(INSTANTS) / INSTANTS
    result["instants"] = list(zip(np.interp(at, time, p), np.interp(at, time, n)))
    result["tail_v"] = mean_between(time, tail, T_SETTLE - 3e-9, T_SETTLE)
    result["tap_v"] = mean_between(time, tap, T_SETTLE - 3e-9, T_SETTLE)
    result["swing"] = measure.swing(time, diff, T_SETTLE - 3e-9, T_SETTLE) / 2
    return result


def rail_sensitivity(base, moved):
    """Frequency change per volt of vq between two runs, each given as
    (frequency, vq), over the rail's measured move rather than the one
    asked for."""
    move = moved[1] - base[1]
    if not abs(move - RAIL_V) < 0.5 * RAIL_V:
        raise NoiseError("vq moved %.4g V for a %.4g V offset" % (move, RAIL_V))
    return (moved[0] - base[0]) / move


def mean_between(time, values, start, stop):
    time, values = measure.window(time, values, start, stop)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def densities(workdir, name):
    return element_densities(read_raw(pathlib.Path(workdir) / (name + ".raw")))


def offsets(workdir, name):
    """Frequencies of a swept noise file."""
    vectors = read_raw(pathlib.Path(workdir) / (name + ".raw"))
    if "frequency" not in vectors:
        raise NoiseError("%s.raw holds no frequency" % name)
    return vectors["frequency"]


def on_grid(freq, sweep, density):
    """A swept density interpolated log-log onto freq."""
    density = np.maximum(np.asarray(density, dtype=float), np.finfo(float).tiny)
    if freq[0] < sweep[0] * (1 - 1e-9) or freq[-1] > sweep[-1] * (1 + 1e-9):
        raise NoiseError("noise sweep does not cover the integration band")
    return np.exp(np.interp(np.log(freq), np.log(sweep), np.log(density)))


def port_point(workdir, name):
    """White density at the carrier and each element's flicker density at
    F_FLICKER, the switched blocks left out, from a port run whose two
    points are those frequencies."""
    vectors = read_raw(pathlib.Path(workdir) / (name + ".raw"))
    freq = vectors.get("frequency")
    if freq is None or freq.size != 2 or abs(freq[0] / F_FLICKER - 1) > 1e-6 \
            or not freq[1] > 1e8:
        raise NoiseError("%s.raw is not listed at %g Hz and the carrier" % (name, F_FLICKER))
    total, flicker = element_densities(vectors)
    white = float(group(total, exclude=SWITCHED)[1])
    low = {path: float(value[0]) for path, value in flicker.items()
           if not path.startswith(SWITCHED)}
    return white, low


def vco_spectrum(freq, isf_diff, isf_tail, workdir, count):
    """Free-running phase noise (rad^2/Hz) of the tank devices, the coil and
    the tail device, and the flicker corner of the tank devices."""
    coefficients = isf_diff[0]
    phases = 2 * math.pi * np.arange(count) / count
    h = fourier_eval(coefficients, phases)
    white = np.zeros(count)
    flicker = {}
    for index in range(count):
        white[index], low = port_point(workdir, "port_%02d" % index)
        for path, value in low.items():
            flicker.setdefault(path, np.zeros(count))[index] = value * F_FLICKER
    white_term = float(np.mean(h ** 2 * white))
    flicker_term = sum(float(np.mean(h * np.sqrt(values))) ** 2 for values in flicker.values())

    dense = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    h_square = float(np.mean(fourier_eval(coefficients, dense) ** 2))
    coil, _ = densities(workdir, "coil")
    coil_term = h_square * float(group(coil)[0])

    tail_mean = float(isf_tail[0][0])
    tail_square = float(np.mean(fourier_eval(isf_tail[0], dense) ** 2))
    tail_total, _ = densities(workdir, "tail_offset")
    carrier_total, _ = densities(workdir, "tail_carrier")
    sweep = offsets(workdir, "tail_offset")
    tail_device = on_grid(freq, sweep, group(tail_total, include=TAIL_PATH))
    tail_carrier = float(group(carrier_total, include=TAIL_PATH)[0])

    omega = 2 * math.pi * freq
    tank = (white_term + coil_term + flicker_term / freq) / omega ** 2
    tail = (tail_mean ** 2 * tail_device
            + (tail_square - tail_mean ** 2) * tail_carrier) / omega ** 2
    corner = flicker_term / (white_term + coil_term)
    return tank + tail, corner, math.sqrt(h_square)


def tail_bias_spectrum(freq, isf_tail, workdir, include=None, exclude=()):
    """A group of the tail deck's elements other than the tail device,
    through the tail's mean sensitivity (the gate filter removes them near
    the carrier)."""
    tail_total, _ = densities(workdir, "tail_offset")
    sweep = offsets(workdir, "tail_offset")
    found = group(tail_total, include=include, exclude=tuple(exclude) + TAIL_PATH)
    if isinstance(found, float):
        raise NoiseError("tail noise file lists no element of the group")
    density = on_grid(freq, sweep, found)
    return float(isf_tail[0][0]) ** 2 * density / (2 * math.pi * freq) ** 2


def line_of(path):
    """The jitter line that counts an element of the tail deck."""
    if path.startswith(TAIL_PATH):
        return "vco"
    if path.startswith(AMPLITUDE_PATH):
        return "bias_amplitude"
    if path.startswith(COPIES):
        return "none"
    return "bias_tail"


def element_table(sweep, densities, spots=SPOTS):
    """Rows of element, line and current density (A/rtHz) at each spot, the
    largest at the PLL's bandwidth first."""
    sweep = np.asarray(sweep, dtype=float)
    if not densities:
        raise NoiseError("no element to list")
    if spots[0] < sweep[0] or spots[-1] > sweep[-1]:
        raise NoiseError("noise sweep does not cover the spot frequencies")
    rows = []
    for path, values in densities.items():
        spot = on_grid(np.asarray(spots, dtype=float), sweep, values)
        rows.append((path, line_of(path), np.sqrt(spot)))
    middle = int(np.argmin(np.abs(np.log(np.asarray(spots) / SPOT_ORDER))))
    return sorted(rows, key=lambda row: -row[2][middle])


def write_elements(path, rows, spots=SPOTS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["element", "line"] + ["pa_rthz_%gk" % (spot / 1e3) for spot in spots])
        for element, line, values in rows:
            writer.writerow([element, line] + ["%.2f" % (value * 1e12) for value in values])


def voltage_spectrum(freq, workdir, name, include, gain):
    """Phase noise (rad^2/Hz) of a noise voltage that moves the frequency by
    gain Hz/V."""
    total, _ = densities(workdir, name + "_offset")
    found = group(total, include=include)
    if isinstance(found, float):
        raise NoiseError("%s noise file lists no element of the group" % name)
    density = on_grid(freq, offsets(workdir, name + "_offset"), found)
    return gain ** 2 * density / freq ** 2


def folded(offset, harmonics, weights, remainder):
    """Density near DC of a noise current passed through a periodic window:
    the window's DC weight on the density itself, and its harmonics' weights
    on the density at each harmonic of the reference. What the listed
    harmonics leave of the window's power is put at the last one."""
    return (weights[0] * offset + 2 * np.sum(weights[1:] * harmonics)
            + remainder * harmonics[-1])


def window_weights(duty, count):
    """|W_k|^2 of a pulse train of the given duty, k = 0 .. count, and the
    power the harmonics beyond count carry."""
    k = np.arange(count + 1)
    weights = duty ** 2 * np.sinc(k * duty) ** 2
    return weights, duty - weights[0] - 2 * np.sum(weights[1:])


def pump_spectrum(freq, workdir, duty, include=None, exclude=()):
    """Pump output noise current (A^2/Hz) over the reference cycle. The
    sources reach the output while both switches are on, and the off state's
    own noise reaches it for the rest of the cycle."""
    result = 0.0
    for state, share in (("on", duty), ("off", 1 - duty)):
        offset_total, _ = densities(workdir, "pump_%s_offset" % state)
        harmonic_total, _ = densities(workdir, "pump_%s_harmonics" % state)
        sweep = offsets(workdir, "pump_%s_offset" % state)
        harmonic_freq = offsets(workdir, "pump_%s_harmonics" % state)
        if harmonic_freq.size != HARMONICS or not np.allclose(
                harmonic_freq, F_REF * np.arange(1, HARMONICS + 1), rtol=1e-6):
            raise NoiseError("pump noise is not listed at the reference harmonics")
        offset = group(offset_total, include, exclude)
        harmonics = group(harmonic_total, include, exclude)
        if isinstance(offset, float) or isinstance(harmonics, float):
            raise NoiseError("pump noise files list no element of the group")
        weights, remainder = window_weights(duty, HARMONICS)
        # the off window is one less the on window: the same weights beside DC
        weights = weights.copy()
        weights[0] = share ** 2
        remainder = max(remainder, 0.0)
        result = result + folded(on_grid(freq, sweep, offset), harmonics, weights, remainder)
    return result


def slew(time, values, level, start, rising=True):
    """Mean |dv/dt| at the crossings of level after start, from the two
    samples around each crossing."""
    time, values = measure.window(time, values, start, time[-1])
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise NoiseError("no %s crossing of %.3g V after %.4g s"
                         % ("rising" if rising else "falling", level, start))
    rates = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    return float(np.mean(np.abs(rates)))


def edge_timing(freq, sweep, total, flicker, current, rate, vdd):
    """One-sided density (s^2/Hz) of an edge's timing at the reference rate.

    The driving stage's current noise is integrated from the start of the
    edge to its midpoint, t_mid = VDD / (2 slew), so white noise gives
    sigma^2 = S t_mid / (2 I^2) once an edge. Slow (flicker) noise moves
    the midpoint by t_mid dI / I.
    """
    if not (current > 0 and rate > 0):
        raise NoiseError("edge needs a positive drive current and slew")
    total = np.asarray(total, dtype=float)
    flicker = np.zeros_like(total) if np.isscalar(flicker) else np.asarray(flicker, dtype=float)
    t_mid = vdd / (2 * rate)
    white = max(float(total[-1] - flicker[-1]), 0.0)
    sigma_square = white * t_mid / (2 * current ** 2)
    return 2 * sigma_square / F_REF + on_grid(freq, sweep, flicker) * t_mid ** 2 / current ** 2


def worst(spectra):
    """Index of the spectrum with the largest sum."""
    if len(spectra) == 0:
        raise NoiseError("no spectrum to pick from")
    sums = [float(np.sum(spectrum)) for spectrum in spectra]
    return int(np.argmax(sums))


def edge_blocks(chain_path, ripple_path, vdd):
    """Blocks whose output edges set the times of the pfd's inputs and of its
    outputs: name, source class, instance with the inputs grounded, the gate
    of the output stage and the output's slew from the earlier parts' runs."""
    count = len(dividers.PROBES) + len(dividers.SUPPLIES)
    time, waves = dividers.columns(chain_path, count)
    named = dict(zip(dividers.PROBES + dividers.SUPPLIES, waves))
    start = dividers.SETTLE
    ripple = np.asarray(sim.read_table(ripple_path))
    if ripple.ndim != 2 or ripple.shape[1] < 6:
        raise NoiseError("%s needs time, vctrl, up and dn columns" % ripple_path)
    ripple_start = ripple[-1, 0] / 2
    return [
        ("refbuf", "ref_div", "xblock 0 out vdd 0 refbuf", "xblock.y2",
         slew(time, named["clk_ref"], vdd / 2, start)),
        ("cml2cmos", "ref_div", "xblock 0 0 out vdd 0 cml2cmos", "xblock.dp",
         slew(time, named["clk1g6"], vdd / 2, start)),
        ("div8", "ref_div", "xblock 0 out ph0 ph1 ph2 ph3 vdd 0 div8", "xblock.s3",
         slew(time, named["fb"], vdd / 2, start)),
        ("pfd_up", "pump", "xblock 0 0 out upb dn dnb vdd 0 pfd", "xblock.ux3",
         slew(ripple[:, 0], ripple[:, 3], vdd / 2, ripple_start)),
        ("pfd_dn", "pump", "xblock 0 0 up upb out dnb vdd 0 pfd", "xblock.dx3",
         slew(ripple[:, 0], ripple[:, 5], vdd / 2, ripple_start)),
    ]


def edge_spectra(ctx, freq, workdir, blocks):
    """Timing density (s^2/Hz) of each class from the blocks' output stages
    halfway through their edges, the worse of the rising and falling edge
    counted for each block."""
    result = {}
    for name, kind, instance, gate, rate in blocks:
        spectra = []
        for index, level in enumerate((0.0, ctx.vdd)):
            tag = "%s_%d" % (name, index)
            found = sim.values(sim.run(switch_deck(ctx, tag, instance, gate, level), tag, workdir))
            current = abs(sim.need(found, "i_hold")[0])
            total, flicker = densities(workdir, tag)
            spectra.append(edge_timing(freq, offsets(workdir, tag), group(total), group(flicker),
                                       current, rate, ctx.vdd))
        result[kind] = result.get(kind, 0.0) + spectra[worst(spectra)]
    return result


def spectra_columns(parts, total):
    """Every part, each line of a part that has more than one, and the total,
    in the order of the parts, as {name: phase density}."""
    columns = {}
    for name, share in parts.items():
        if not share:
            raise NoiseError("part %s has no line" % name)
        columns[name] = sum(share.values())
        if len(share) > 1:
            for line, values in share.items():
                if line in columns or line in parts:
                    raise NoiseError("line %s repeats a name" % line)
                columns[line] = values
    columns["total"] = total
    return columns


def write_spectra(path, freq, parts, total):
    columns = spectra_columns(parts, total)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_hz"] + ["%s_dbc_hz" % name for name in columns])
        columns = [dbc(values) for values in columns.values()]
        for index, value in enumerate(freq):
            writer.writerow(["%.6e" % value] + ["%.3f" % column[index] for column in columns])


def run(ctx):
    # The estimate is judged at the typical corner only.
    if ctx.corner != CORNER:
        return {}
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    workdir = pathlib.Path(ctx.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    figures = ctx.figures

    # results of an earlier run must never stand in for a failed one
    for stale in list(workdir.glob("*.raw")) + [workdir / name for name in
                                               ("isf.txt", "isf_rail.txt", "amp_loop.txt",
                                                "phase_noise.csv", "tail_elements.csv")]:
        stale.unlink(missing_ok=True)

    if "band_3g2" not in figures:
        raise NoiseError("the VCO part printed no band_3g2")
    curves = read_curves(workdir.parent / "vco" / "vco_curves.csv")
    lock = lock_point(curves, int(figures["band_3g2"]))
    lock["preset"], tank = tank_model(ctx, lock, workdir / "preset")
    icp, filter_values, _ = loop_values(figures, workdir.parent / "model" / "params.json")
    if "pfd_reset_ps" not in figures:
        raise NoiseError("the pump part printed no pfd_reset_ps")
    duty = figures["pfd_reset_ps"] * 1e-12 * F_REF

    # VCO kicks and steps, then the frozen cycle
    kicked = isf_run(ctx, lock, workdir)
    lock["freq"] = kicked["freq"]
    lock["tap_v"] = kicked["tap_v"]
    sim.run(port_deck(ctx, lock, kicked["instants"]), "port", workdir)
    found = sim.values(sim.run(coil_deck(ctx, lock["freq"]), "coil", workdir))
    reactance = sim.need(found, "coil_x")[0]
    if not reactance > 0:
        raise NoiseError("coil reactance %.4g Ohm is not inductive" % reactance)
    found = sim.values(sim.run(tail_deck(ctx, lock, kicked["tail_v"], tank), "tail", workdir))
    tail_current, balance, peak = tail_point(found, lock["preset"])
    sim.run(loop_break_deck(ctx, lock, kicked["tail_v"], tank), "amp_loop", workdir)
    amp_unity, amp_margin = amplitude_unity(*loop_break_gain(workdir / "amp_loop.txt"))
    sim.run(tap_deck(ctx, lock), "tap", workdir)
    sim.run(rail_deck(ctx, lock), "rail", workdir)
    sim.run(park_deck(ctx), "park", workdir)
    sim.run(pump_deck(ctx, "on"), "pump_on", workdir)
    sim.run(pump_deck(ctx, "off"), "pump_off", workdir)
    sim.run(filter_deck(ctx), "filter", workdir)
    blocks = edge_blocks(workdir.parent / "dividers" / "chain_nominal.txt",
                         workdir.parent / "pump" / "ripple.txt", ctx.vdd)

    # free-running and input-referred spectra
    freq = grid()
    vco_free, corner, isf_rms = vco_spectrum(freq, kicked["diff"], kicked["tail"], workdir,
                                             INSTANTS)
    tail_free = tail_bias_spectrum(freq, kicked["tail"], workdir,
                                   exclude=AMPLITUDE_PATH + COPIES)
    amplitude_free = tail_bias_spectrum(freq, kicked["tail"], workdir, include=AMPLITUDE_PATH)
    tail_total, _ = densities(workdir, "tail_offset")
    write_elements(workdir / "tail_elements.csv",
                   element_table(offsets(workdir, "tail_offset"), tail_total))
    tap_free = voltage_spectrum(freq, workdir, "tap", TAP_GROUP, kicked["k_tap"])
    rail_free = voltage_spectrum(freq, workdir, "rail", REFERENCES, kicked["k_vq"])
    park_free = voltage_spectrum(freq, workdir, "park", PARK_GROUP, kicked["k_park"])
    filter_free = voltage_spectrum(freq, workdir, "filter", ("xlf.",), lock["kvco"])
    pump_current = pump_spectrum(freq, workdir, duty, include=("xcp.",))
    vicp_current = pump_spectrum(freq, workdir, duty, exclude=("xcp.",))
    timing = edge_spectra(ctx, freq, workdir, blocks)

    # loop shaping
    gain = loop_gain(freq, icp, lock["kvco"], filter_values, 0.5 / F_REF)
    high_pass, low_pass = shaping(gain)
    to_output = (2 * math.pi * DIVIDE / icp) ** 2 * low_pass
    edge_to_output = (2 * math.pi * F_TARGET) ** 2 * low_pass
    parts = {
        "vco": {"vco": vco_free * high_pass},
        "pump": {"pump_current": pump_current * to_output,
                 "pump_pfd": timing["pump"] * edge_to_output},
        "ref_div": {"ref_div": timing["ref_div"] * edge_to_output},
        "bias": {"bias_tail": tail_free * high_pass,
                 "bias_amplitude": amplitude_free * high_pass,
                 "bias_tap": tap_free * high_pass,
                 "bias_vq": rail_free * high_pass,
                 "bias_park": park_free * high_pass,
                 "bias_pump": vicp_current * to_output},
        "filter": {"filter": filter_free * high_pass},
    }
    sources = {name: sum(share.values()) for name, share in parts.items()}
    total = sum(sources.values())
    write_spectra(workdir / "phase_noise.csv", freq, parts, total)

    result = {"rj_ps": jitter(freq, total) * 1e12}
    for name, values in sources.items():
        result["rj_%s_ps" % name] = jitter(freq, values) * 1e12
    for share in parts.values():
        if len(share) > 1:
            for name, values in share.items():
                result["rj_%s_ps" % name] = jitter(freq, values) * 1e12
    result["noise_loop_unity_mhz"] = loop.crossover(freq, gain)[0] / 1e6
    one_mhz = int(np.argmin(np.abs(freq - 1e6)))
    result["vco_pn_1mhz_dbc"] = float(dbc(vco_free[one_mhz]))
    result["vco_flicker_corner_khz"] = corner / 1e3
    # charge swing of the differential tank, C = 1 / (w X)
    charge = kicked["swing"] / (2 * math.pi * lock["freq"] * reactance)
    result["vco_isf_rms"] = isf_rms * charge
    result["vco_k_tap_mhz_per_v"] = kicked["k_tap"] / 1e6
    result["vco_k_park_mhz_per_v"] = kicked["k_park"] / 1e6
    result["vco_k_vq_mhz_per_v"] = kicked["k_vq"] / 1e6
    result["noise_tail_ma"] = tail_current * 1e3
    result["noise_amp_balance_mv"] = balance * 1e3
    result["noise_amp_peak_mv"] = peak * 1e3
    result["noise_amp_unity_mhz"] = amp_unity / 1e6
    result["noise_amp_margin_deg"] = amp_margin
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["noise_cpu_s"] = (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime)
    return result

# ----------------------------------------------------------------------------
#  pfd_cp.py    static phase error of the PFD and pump
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sim     # noqa: E402
import spur    # noqa: E402
import window  # noqa: E402

WINDOW = window.LEVELS

PERIOD = 10e-9
FIRST_EDGE = 2e-9
EDGE = 100e-12
PIN_LOAD = 20e-15
STEP = 10e-12

# fb is offset by these two, then once more at their linear zero
PROBES = (-50e-12, 50e-12)

# Whole periods are measured from 1 ns before a reference edge, where the
# pump is quiet, and the last two must agree. The probes only give the
# slope, and the replica loop is still taking up their 20 fC a period, so
# they are held to a looser bound than the run at the zero.
PERIODS    = 3
QUIET      = 1e-9
STOP       = FIRST_EDGE - QUIET + PERIODS * PERIOD
SETTLED_FC = 0.1
PROBE_FC   = 1.0

# The window levels' runs stop TAIL after their third reference edge, where
# the pump has gone quiet (0.002 fC more follows at ss_hot), and compare the
# two whole periods that end there. They read the same edges as periods 1
# and 2 above, to within 0.001 fC, and each run is 7 ns shorter.
TAIL       = 2e-9

# spur: the largest KVCO the specification allows, and the smallest vctrl
# load of vco_core over the bands (0.32 pF at tt) as a MIM stand-in
KVCO_MAX    = 140e6
VCTRL_LOAD  = 12.3
F_REF       = 1 / PERIOD


def driver(name, source, pin):
    """Two kit inverters between an ideal clock and a pin, so the pin sees a
    gate's output impedance and edges."""
    junction = "ad=%g as=%g pd=%g ps=%g"
    p = junction % (0.58, 0.58, 4.58, 4.58)
    n = junction % (0.29, 0.29, 2.58, 2.58)
    return (f"x{name}1p {name}i {source} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 {p}\n"
            f"x{name}1n {name}i {source} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {n}\n"
            f"x{name}2p {pin} {name}i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 {p}\n"
            f"x{name}2n {pin} {name}i 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {n}\n"
            f"c{name}pin {pin} 0 {PIN_LOAD:g}\n")


def clocks():
    """ref and fb at 100 MHz, fb later by the parameter toff."""
    return (f"vrefs refs 0 pulse(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} "
            f"{PERIOD / 2 - EDGE:g} {PERIOD:g})\n"
            f"vfbs fbs 0 pulse(0 {{vdd}} {{{FIRST_EDGE:g}+toff}} {EDGE:g} {EDGE:g} "
            f"{PERIOD / 2 - EDGE:g} {PERIOD:g})\n"
            + driver("dref", "refs", "ref") + driver("dfb", "fbs", "fb"))


def references():
    """Bias lines, the quiet rail and the lf ladder with its clamp off, as in the top level."""
    return (window.references(en="vdd")
            + "xlf lfcp lfvc 0 0 0 vlo vmid vhi vicp ib_reg vq vdd 0 lf\n"
            + "vlfcp lfcp 0 %.5f\n" % window.V_MID
            + "vlfvc lfvc 0 %.5f\n" % window.V_MID)


# The PFD's flip-flops start reset, as after any idle cycle. Without this
# the operating point can settle with both half set, and the first cycle
# then upsets the replica loop for tens of ns.
PFD_START = ".ic v(xpfd.qu)=0 v(xpfd.qd)=0\n"


def circuit(start=PFD_START, level=window.V_MID):
    """Supply, references, clocks, pfd and pump with the output held at the
    parameter vout, first at level, and the lines that set the transient's
    start."""
    return f""".param toff=0 vout={level:.6g}
vdd vdd 0 {{vdd}}
{references()}
{clocks()}
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb out vicp ib_cp vdd vdd 0 cp
vout hold 0 {{vout}}
vsense hold out 0
{start}"""


def deck(ctx, levels=WINDOW, start=PFD_START):
    # Measures live in the plot of their own run, so each result is kept in
    # a control variable before the next run replaces the plot.
    lines = []
    names = []
    for index, (label, level) in enumerate(levels):
        lines.append("alterparam vout = %.6g" % level)
        lines.append("alterparam %s = %d" % (START_LEVEL, index))
        for probe, offset in enumerate(PROBES):
            lines += run_lines("%s_%d" % (label, probe), "%.6g" % offset, ctx.vdd / 2,
                               level_window)
        lines.append("let zero = %.6g - $q_%s_0 * %.6g / ($q_%s_1 - $q_%s_0)"
                     % (PROBES[0], label, PROBES[1] - PROBES[0], label, label))
        lines.append("set t_%s = $&zero" % label)
        lines += run_lines("%s_2" % label, "$t_%s" % label, ctx.vdd / 2, level_window)
        lines.append("wrdata steady_%s.txt -i(vsense)" % label)
        names += ["%s_%d" % (label, probe) for probe in range(3)]
    lines += ["echo q_%s = $q_%s\necho p_%s = $p_%s\necho d_%s = $d_%s"
              % ((name,) * 6) for name in names]
    control = "\n".join(lines)
    return f"""* pfd and cp, net charge against fb offset
{ctx.includes()}
.param {START_LEVEL}=0
{circuit(start)}
.control
{control}
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Operating points
# ----------------------------------------------------------------------------

# Every run of a level starts from the same operating point. The start deck
# finds it once by gmin stepping, and the level deck pins every node to it
# with .ic, so that the runs' own operating points take a few Newton steps.
# Nodesets are not enough, because Newton then stops at another point
# within its tolerance (tens of uV at xcp.dum) and the replica loop carries
# that into the read periods.
START_LEVEL = "start_level"
START_FILE  = "start_%s.raw"


def start_deck(ctx, levels=WINDOW):
    """The operating point of each level's runs, from a run of one step,
    written with all its vectors to START_FILE."""
    lines = ["set filetype=ascii"]
    for label, level in levels:
        lines += ["alterparam vout = %.6g" % level,
                  "reset",
                  "tran %g %g" % (STEP, STEP),
                  "write %s" % (START_FILE % label)]
    control = "\n".join(lines)
    return f"""* pfd and cp, operating points of the window levels
{ctx.includes()}
{circuit()}
.control
{control}
.endc
.end
"""


def read_start(path):
    """Node voltages of the first point of an ASCII raw file, less the
    device-internal nodes (names holding #)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise sim.SimError("operating point file %s is missing" % path)
    lines = path.read_text().splitlines()
    try:
        first = lines.index("Variables:") + 1
        last = lines.index("Values:")
        names = [line.split()[1] for line in lines[first:last]]
        fields = " ".join(lines[last + 1:]).split()
        # the point's index comes first, then one value a vector
        values = [float(field) for field in fields[1:len(names) + 1]]
    except (ValueError, IndexError) as error:
        raise sim.SimError("unreadable raw file %s" % path) from error
    if len(values) < len(names) or not names or names[0] != "time" or values[0] != 0:
        raise sim.SimError("%s does not start with a point at time 0" % path)
    nodes = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if not match:
            continue
        if not math.isfinite(value):
            raise sim.SimError("operating point in %s puts %s at %r" % (path, name, value))
        nodes[match.group(1).lower()] = value
    if not nodes:
        raise sim.SimError("no node voltage in %s" % path)
    return nodes


def held_nets(text):
    """Nets of the top level's voltage sources, ground left out."""
    nets = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower().startswith("v") and "." not in fields[0]:
            nets.update(field.lower() for field in fields[1:3])
    nets.discard("0")
    return nets


def pin_lines(points, held):
    """One .ic line a node that holds it at each level's operating point,
    chosen by the parameter START_LEVEL. points are the levels' node
    voltages in level order, and held the nets that a source sets already."""
    if not points or not points[0]:
        raise sim.SimError("no operating point to start from")
    names = sorted(points[0])
    if any(sorted(nodes) != names for nodes in points):
        raise sim.SimError("the levels' operating points have different nodes")
    lines = []
    for name in names:
        if name in held:
            continue
        value = "%.17g" % points[-1][name]
        for index in range(len(points) - 2, -1, -1):
            value = "%s==%d ? %.17g : (%s)" % (START_LEVEL, index, points[index][name], value)
        lines.append(".ic v(%s)={%s}\n" % (name, value))
    return "".join(lines)


def steady_deck(ctx, level, data_file, pulse_file=None):
    """One run at zero fb offset with the output held at level, writing the
    current into the filter, and the pfd's outputs to pulse_file if given."""
    lines = run_lines("steady", "0", ctx.vdd / 2)
    lines += ["wrdata %s -i(vsense)" % data_file]
    if pulse_file:
        lines += ["wrdata %s v(up) v(dn)" % pulse_file]
    lines += ["echo q_steady = $q_steady\necho p_steady = $p_steady"]
    control = "\n".join(lines)
    return f"""* pfd and cp in steady state at zero fb offset
{ctx.includes()}
{circuit(level=level)}
.control
{control}
.endc
.end
"""


def period_window(index):
    """Start and end of whole period index (0 is the first)."""
    start = FIRST_EDGE - QUIET + index * PERIOD
    return start, start + PERIOD


def level_window(index):
    """Start and end of the whole period of a window level's run that ends
    TAIL after reference edge index (0 is the first)."""
    # rounded to the femtosecond, so that the end is exactly the run's stop
    stop = FIRST_EDGE + index * PERIOD + TAIL
    return round(stop - PERIOD, 15), round(stop, 15)


def run_lines(tag, offset, level, window=period_window):
    last = window(PERIODS - 1)
    before = window(PERIODS - 2)
    return ["alterparam toff = %s" % offset,
            "reset",
            "tran %g %g" % (STEP, last[1]),
            "meas tran charge integ i(vsense) from=%g to=%g" % last,
            "meas tran previous integ i(vsense) from=%g to=%g" % before,
            "meas tran skew trig v(ref) val=%g rise=%d targ v(fb) val=%g rise=%d"
            % (level, PERIODS, level, PERIODS),
            "set q_%s = $&charge" % tag,
            "set p_%s = $&previous" % tag,
            "set d_%s = $&skew" % tag]


def settled(charge, previous, tolerance):
    """Net charge of the last period (C), and whether it agrees with the one
    before within tolerance (C)."""
    charge, previous = float(charge), float(previous)
    if not (math.isfinite(charge) and math.isfinite(previous)):
        raise sim.SimError("net charge is not a number")
    return charge, abs(charge - previous) <= tolerance


# ----------------------------------------------------------------------------
#  Reference spur
# ----------------------------------------------------------------------------

def filter_deck(ctx):
    """AC run of lf from pump current to vctrl, loaded as in the top level."""
    vmid = window.V_MID
    return f"""* lf transimpedance at the reference frequency
{ctx.includes()}
vdd vdd 0 {{vdd}}
{window.references(en="vdd")}vlow low 0 0
xlf pump vctrl low low low vlo vmid vhi vicp ib_reg vq vdd 0 lf
xcp low vdd low vdd pump vicp ib_cp low vdd 0 cp
xvcl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={VCTRL_LOAD:g} l={VCTRL_LOAD:g}
vbias bias 0 {vmid:.6g}
rbias bias pump 1e12
iac 0 pump dc 0 ac 1
.control
ac lin 1 {F_REF:g} {F_REF:g}
let zt_re = real(v(vctrl))
let zt_im = imag(v(vctrl))
print zt_re zt_im
.endc
.end
"""


def last_period(table, start, stop):
    """Time and current of a wrdata table cut to exactly [start, stop]."""
    data = np.asarray(table, dtype=float)
    if data.ndim != 2 or data.shape[1] < 2:
        raise sim.SimError("current table needs time and current")
    time, current = data[:, 0], data[:, 1]
    if time[0] > start or time[-1] < stop:
        raise sim.SimError("current table covers %.4g to %.4g s, not %.4g to %.4g s"
                           % (time[0], time[-1], start, stop))
    keep = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, current)
    return (np.concatenate([[start], time[keep], [stop]]),
            np.concatenate([[ends[0]], current[keep], [ends[1]]]))


def zero_offset(points):
    """Offset at which the net charge per cycle crosses zero.

    points holds (offset, charge) pairs from runs of one circuit. The line
    through the point of least charge and its nearest neighbour in offset
    gives the zero. A late fb must pump less charge into the held node,
    so the second value is False where the charge rises with the offset
    (swapped edges, or a pump that does not work).
    """
    points = sorted((float(offset), float(charge)) for offset, charge in points)
    if len(points) < 2:
        raise sim.SimError("a zero needs two runs, got %d" % len(points))
    best = min(range(len(points)), key=lambda index: abs(points[index][1]))
    others = [index for index in range(len(points)) if index != best]
    other = min(others, key=lambda index: abs(points[index][0] - points[best][0]))
    (x0, y0), (x1, y1) = points[best], points[other]
    if x1 == x0:
        raise sim.SimError("two runs at the same offset %.4g s" % x0)
    slope = (y1 - y0) / (x1 - x0)
    if slope == 0:
        raise sim.SimError("net charge does not move with the fb offset")
    return x0 - y0 / slope, slope < 0


def worst(errors):
    """Largest magnitude of the signed errors."""
    errors = [float(error) for error in errors]
    if not errors:
        raise sim.SimError("no phase errors to compare")
    return max(abs(error) for error in errors)


def start_runs(ctx):
    """The filter's AC run and the levels' operating points, side by side
    as far as SNIB_JOBS allows."""
    workdir = pathlib.Path(ctx.workdir)
    paths = [workdir / (START_FILE % label) for label, _ in WINDOW]
    for path in paths:
        path.unlink(missing_ok=True)
    jobs = [(filter_deck(ctx), "pfd_cp_filter", workdir),
            (start_deck(ctx), "pfd_cp_start", workdir)]
    with sim.pool(len(jobs)) as pool:
        texts = list(pool.map(lambda job: sim.run(*job), jobs))
    points = []
    for path in paths:
        points.append(read_start(path))
        # the level deck's .ic lines hold the same values
        path.unlink()
    return sim.values(texts[0]), points


def level_runs(ctx, points):
    """All runs of the window levels, in one deck that starts each level
    from its operating point. The values each run echoes carry its level's
    name; the measures' own lines repeat, and are not read."""
    held = held_nets(circuit())
    text = sim.run(deck(ctx, WINDOW, pin_lines(points, held)), "pfd_cp",
                   ctx.workdir)
    return sim.values(text)


def run(ctx):
    with sim.step("filter and operating point runs"):
        found, points = start_runs(ctx)
    with sim.step("window level runs"):
        found.update(level_runs(ctx, points))
    zt = complex(*sim.need(found, "zt_re", "zt_im"))
    figures = {}
    signed = []
    spurs = []
    unsettled = 0
    rising = 0
    for label, _ in WINDOW:
        points = []
        for index in range(3):
            charge, previous, offset = sim.need(found, *("%s_%s_%d" % (kind, label, index)
                                                         for kind in "qpd"))
            bound = (PROBE_FC if index < len(PROBES) else SETTLED_FC) * 1e-15
            charge, steady = settled(charge, previous, bound)
            if not steady:
                print("pfd_cp: %s run %d not in periodic steady state: %.3f fC then %.3f fC"
                      % (label, index, previous * 1e15, charge * 1e15), file=sys.stderr)
                unsettled += 1
            points.append((offset, charge))
        error, falling = zero_offset(points)
        if not falling:
            print("pfd_cp: %s net charge rises as fb moves late" % label, file=sys.stderr)
            rising += 1
        signed.append(error)
        figures["spe_%s_ps" % label] = error * 1e12

        table = sim.read_table(pathlib.Path(ctx.workdir) / ("steady_%s.txt" % label))
        time, current = last_period(table, *level_window(PERIODS - 1))
        try:
            spurs.append(spur.dbc(time, current, F_REF, zt, KVCO_MAX))
        except spur.SpurError as failure:
            raise sim.SimError("spur at %s: %s" % (label, failure)) from failure
    figures = {"static_phase_error_ps": worst(signed) * 1e12, **figures}
    figures["ref_spur_dbc"] = max(spurs)
    figures["zt_ref_ohm"] = abs(zt)
    figures["unsettled_runs"] = unsettled
    figures["rising_charge_levels"] = rising
    return figures


if __name__ == "__main__":
    try:
        sim.report(run(sim.Context.from_env()))
        sim.report_cpu()
    except (sim.SimError, OSError) as error:
        print("pfd_cp: %s" % error, file=sys.stderr)
        sys.exit(1)

# ----------------------------------------------------------------------------
#  pfd_cp.py    static phase error of the PFD and pump
# ----------------------------------------------------------------------------

import math
import pathlib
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


def deck(ctx, levels=WINDOW):
    # Measures live in the plot of their own run, so each result is kept in
    # a control variable before the next run replaces the plot.
    lines = []
    names = []
    for label, level in levels:
        lines.append("alterparam vout = %.6g" % level)
        for index, offset in enumerate(PROBES):
            lines += run_lines("%s_%d" % (label, index), "%.6g" % offset, ctx.vdd / 2,
                               level_window)
        lines.append("let zero = %.6g - $q_%s_0 * %.6g / ($q_%s_1 - $q_%s_0)"
                     % (PROBES[0], label, PROBES[1] - PROBES[0], label, label))
        lines.append("set t_%s = $&zero" % label)
        lines += run_lines("%s_2" % label, "$t_%s" % label, ctx.vdd / 2, level_window)
        lines.append("wrdata steady_%s.txt -i(vsense)" % label)
        names += ["%s_%d" % (label, index) for index in range(3)]
    lines += ["echo q_%s = $q_%s\necho p_%s = $p_%s\necho d_%s = $d_%s"
              % ((name,) * 6) for name in names]
    control = "\n".join(lines)
    return f"""* pfd and cp, net charge against fb offset
{ctx.includes()}
.param toff=0 vout={window.V_MID:.6g}
vdd vdd 0 {{vdd}}
{references()}
{clocks()}
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb out vicp ib_cp vdd vdd 0 cp
vout hold 0 {{vout}}
vsense hold out 0
{PFD_START}
.control
{control}
.endc
.end
"""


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
.param toff=0 vout={level:.6g}
vdd vdd 0 {{vdd}}
{references()}
{clocks()}
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb out vicp ib_cp vdd vdd 0 cp
vout hold 0 {{vout}}
vsense hold out 0
{PFD_START}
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
op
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


def level_runs(ctx):
    """The filter's AC run and one run of the pump a window level, side by
    side as far as SNIB_JOBS allows, each in its own folder. The values each run echoes carry its
    level's name; the measures' own lines repeat, and are not read."""
    workdir = pathlib.Path(ctx.workdir)
    jobs = [(filter_deck(ctx), "pfd_cp_filter", workdir)]
    jobs += [(deck(ctx, ((label, level),)), "pfd_cp", workdir / label)
             for label, level in WINDOW]
    with sim.pool(len(jobs)) as pool:
        texts = list(pool.map(lambda job: sim.run(*job), jobs))
    found = {}
    for text in texts:
        found.update(sim.values(text))
    return found


def run(ctx):
    with sim.step("filter and window level runs"):
        found = level_runs(ctx)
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

        table = sim.read_table(pathlib.Path(ctx.workdir) / label / ("steady_%s.txt" % label))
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

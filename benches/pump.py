# ----------------------------------------------------------------------------
#  pump.py    pump currents, ripple, filter values and clamp
# ----------------------------------------------------------------------------

import cmath
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import pfd_cp   # noqa: E402
import sim      # noqa: E402
import window   # noqa: E402

WINDOW = pfd_cp.WINDOW
MID = window.V_MID

# pump current runs
SWITCH_EDGE = 50e-12
SWITCH_SOURCE_OHM = 100
BOTH_ON = (20e-9, 24e-9)
UP_ON = (60e-9, 64e-9)
SAMPLE = 1e-9

# locked-like run
RIPPLE_CYCLES = 8
RIPPLE_LAST = 3
RIPPLE_STEP = 5e-12

# the pfd's outputs in the steady run
PULSE_FILE = "steady_pulses.txt"

# stand-in for the varactors on vctrl, within their 0.45 to 0.75 pF
VCTRL_LOAD_W = 17.17

# filter runs
F_LOW = 10e3
F_HIGH = 20e6
F_C3 = 1e6
R3_STEP = 0.05
ROUT_STEP = 10e-6

# clamp run
CLAMP_SWITCH = 20e-9
CLAMP_WAIT = 0.3e-6
DIGITAL_EDGE = 100e-12

# Pump enable as the controller releases the loop: cp_en rises just after
# a reference edge and the clamp lets go two reference cycles later. The
# enable step is read up to the release, and the release step after it.
ENABLE_AT    = 4 * pfd_cp.PERIOD + pfd_cp.FIRST_EDGE + 0.5e-9
RELEASE_LEAD = 2 * pfd_cp.PERIOD
ENABLE_WATCH = 6 * pfd_cp.PERIOD
ENABLE_STEP  = 10e-12


def vctrl_load(node):
    return "xvcl %s 0 sky130_fd_pr__cap_mim_m3_1 w=%g l=%g\n" % (node, VCTRL_LOAD_W, VCTRL_LOAD_W)


def switch_drive(name, before, after, windows):
    """A pump input driven through a source resistance. It sits at before
    and takes after within each (start, stop) of windows."""
    points = ["0 %.6g" % before]
    for start, stop in windows:
        points += ["%g %.6g" % (start, before), "%g %.6g" % (start + SWITCH_EDGE, after),
                   "%g %.6g" % (stop, after), "%g %.6g" % (stop + SWITCH_EDGE, before)]
    return ("v%s %s_s 0 pwl(%s)\nr%s %s_s %s %d\n"
            % (name, name, " ".join(points), name, name, name, SWITCH_SOURCE_OHM))


# ----------------------------------------------------------------------------
#  Pump currents
# ----------------------------------------------------------------------------

def current_deck(ctx):
    """One pump a control voltage, each output held by a source. Both
    currents go to the output first, while the replica loop still holds its
    idle setting, then up alone."""
    up_windows = [BOTH_ON, UP_ON]
    dn_windows = [BOTH_ON]
    pumps = []
    measures = []
    for label, level in WINDOW:
        pumps.append("xcp_%s up upb dn dnb out_%s vicp ib_cp vdd vdd 0 cp\n"
                     "vhold_%s out_%s 0 %.6g\n" % (label, label, label, label, level))
        measures.append(".meas tran net_%s avg i(vhold_%s) from=%g to=%g\n"
                        % (label, label, BOTH_ON[1] - SAMPLE, BOTH_ON[1]))
        measures.append(".meas tran up_%s avg i(vhold_%s) from=%g to=%g\n"
                        % (label, label, UP_ON[1] - SAMPLE, UP_ON[1]))
    return f"""* pump currents at the window's three voltages
{ctx.includes()}
vdd vdd 0 {{vdd}}
{pfd_cp.references()}
{switch_drive("up", 0, ctx.vdd, up_windows)}{switch_drive("upb", ctx.vdd, 0, up_windows)}
{switch_drive("dn", 0, ctx.vdd, dn_windows)}{switch_drive("dnb", ctx.vdd, 0, dn_windows)}
{"".join(pumps)}
.tran 20p {UP_ON[1] + SAMPLE:g}
{"".join(measures)}
.end
"""


def pump_currents(found):
    """Up and down currents in uA from the holding sources' currents, which
    read positive while the pump sources current into them."""
    currents = {}
    for label, _ in WINDOW:
        net, up = sim.need(found, "net_%s" % label, "up_%s" % label)
        currents[label] = (up * 1e6, (up - net) * 1e6)
    return currents


def mismatch_pct(pairs):
    """Largest |up - dn| over their mean, in percent, over (up, dn) pairs."""
    worst = None
    for up, down in pairs:
        mean = (up + down) / 2
        if not mean > 0:
            raise sim.SimError("pump currents %.4g and %.4g uA have no positive mean" % (up, down))
        share = 100 * abs(up - down) / mean
        worst = share if worst is None else max(worst, share)
    if worst is None:
        raise sim.SimError("no pump currents to compare")
    return worst


# ----------------------------------------------------------------------------
#  Locked-like run
# ----------------------------------------------------------------------------

def ripple_deck(ctx):
    stop = RIPPLE_CYCLES * pfd_cp.PERIOD
    vmid = MID
    return f"""* pfd, cp and lf in lock, vctrl preset to V_mid
{ctx.includes()}
.param toff=0
vdd vdd 0 {{vdd}}
{window.references(en="vdd")}{pfd_cp.clocks()}
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb pump vicp ib_cp vdd vdd 0 cp
xlf pump vctrl 0 0 0 vlo vmid vhi vicp ib_reg vq vdd 0 lf
{vctrl_load("vctrl")}
{pfd_cp.PFD_START}.ic v(pump)={vmid:.6g} v(xlf.c1)={vmid:.6g} v(vctrl)={vmid:.6g}
.control
tran {RIPPLE_STEP:g} {stop:g}
wrdata ripple.txt v(vctrl) v(up) v(dn)
.endc
.end
"""


def pulse_widths(times, values, level, start):
    """Widths of the high pulses that rise at or after start and fall
    before the end of the record."""
    rises = measure.crossings(times, values, level, rising=True)
    falls = measure.crossings(times, values, level, rising=False)
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise measure.MeasureError("no whole pulse after %.4g s" % start)
    return np.asarray(widths)


def reset_width(times, up, down, vdd, start):
    """The pfd's reset pulse: the narrower of the mean up and the mean dn
    pulse widths after start."""
    up = pulse_widths(times, up, vdd / 2, start)
    down = pulse_widths(times, down, vdd / 2, start)
    return min(up.mean(), down.mean())


def ripple_figures(table, vdd):
    """Ripple of vctrl over the last cycles and the reset pulse there."""
    data = np.asarray(table, dtype=float)
    if data.ndim != 2 or data.shape[1] < 6:
        raise measure.MeasureError("ripple table needs time and three signals")
    times = data[:, 0]
    stop = times[-1]
    start = stop - RIPPLE_LAST * pfd_cp.PERIOD
    ripple = measure.swing(times, data[:, 1], start, stop)
    return ripple, reset_width(times, data[:, 3], data[:, 5], vdd, start)


# ----------------------------------------------------------------------------
#  Filter values and ladder
# ----------------------------------------------------------------------------

def filter_deck(ctx):
    """Three copies of lf, each loaded by a disabled pump: one for the ladder
    and R3, one with AC at vctrl for C3, one clamped to V_hi for the
    buffer's output resistance. The first also gets AC at the pump node."""
    vmid = MID
    return f"""* lf values, ladder and clamp resistance
{ctx.includes()}
vdd vdd 0 {{vdd}}
{window.references(en="vdd")}vlow low 0 0

xlfa pa vca low low low vlo vmid vhi vicp ib_reg vq vdd 0 lf
xcpa low vdd low vdd pa vicp ib_cp low vdd 0 cp
vpa pa 0 dc {vmid + R3_STEP:.6g} ac 1
vvca vca 0 {vmid:.6g}

xlfb pb vcb low low low vlob vmidb vhib vicpb ib_reg vq vdd 0 lf
xcpb low vdd low vdd pb vicpb ib_cp low vdd 0 cp
vpb pb 0 {vmid:.6g}
vvcb vcb 0 dc {vmid:.6g} ac 1

xlfc pc vcc low low vdd vloc vmidc vhic vicpc ib_reg vq vdd 0 lf
xcpc low vdd low vdd pc vicpc ib_cp low vdd 0 cp
{vctrl_load("vcc")}iinj 0 xlfc.c1 0

* Every analysis below finds its own operating point, and KLU finds it
* in fewer iterations than the default solver.
.options klu

.control
op
let vlo_v = v(vlo)
let vmid_v = v(vmid)
let vhi_v = v(vhi)
let vicp_v = v(vicp)
let r3 = {R3_STEP:g} / i(vvca)
print vlo_v vmid_v vhi_v vicp_v r3
dc iinj {-ROUT_STEP:g} {ROUT_STEP:g} {2 * ROUT_STEP:g}
let rout = (v(xlfc.c1)[1] - v(xlfc.c1)[0]) / {2 * ROUT_STEP:g}
print rout
ac lin 1 {F_LOW:g} {F_LOW:g}
let y_low_re = real(-i(vpa))
let y_low_im = imag(-i(vpa))
print y_low_re y_low_im
ac lin 1 {F_HIGH:g} {F_HIGH:g}
let y_high_re = real(-i(vpa))
let y_high_im = imag(-i(vpa))
print y_high_re y_high_im
ac lin 1 {F_C3:g} {F_C3:g}
let y_c3_im = imag(-i(vvcb))
print y_c3_im
.endc
.end
"""


def filter_values(y_low, f_low, y_high, f_high, r3):
    """R1, C1 and C2 from the admittance at the pump node with vctrl held.

    Y = 1/R3 + jwC2 + 1/(R1 + 1/(jwC1)). At f_high C1 is nearly a short,
    which gives R1 and C2, and at f_low R1 is nearly nothing beside C1,
    which gives C1; a few rounds remove what each end leaves behind.
    """
    if not (f_high > f_low > 0 and r3 > 0):
        raise sim.SimError("filter fit needs 0 < f_low < f_high and R3 > 0")
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    branch_low = complex(y_low) - 1 / r3
    branch_high = complex(y_high) - 1 / r3
    c2 = branch_high.imag / w_high
    r1 = c1 = None
    for _ in range(6):
        series_high = 1 / (branch_high - 1j * w_high * c2)
        series_low = 1 / (branch_low - 1j * w_low * c2)
        r1 = series_high.real
        if not series_low.imag < 0:
            raise sim.SimError("pump node shows no series capacitor at %.4g Hz" % f_low)
        c1 = -1 / (w_low * series_low.imag)
        c2 = (branch_high - 1 / (r1 + 1 / (1j * w_high * c1))).imag / w_high
    if not (r1 > 0 and c1 > 0 and c2 > 0) or any(map(cmath.isnan, (r1, c1, c2))):
        raise sim.SimError("filter fit gave R1 %.4g, C1 %.4g, C2 %.4g" % (r1, c1, c2))
    return r1, c1, c2


# ----------------------------------------------------------------------------
#  Clamp move from V_lo to V_hi
# ----------------------------------------------------------------------------

def clamp_deck(ctx):
    vlo = window.V_LO
    at = CLAMP_SWITCH + CLAMP_WAIT
    low_to_high = "pwl(0 {vdd} %g {vdd} %g 0)" % (CLAMP_SWITCH, CLAMP_SWITCH + DIGITAL_EDGE)
    high_from_low = "pwl(0 0 %g 0 %g {vdd})" % (CLAMP_SWITCH, CLAMP_SWITCH + DIGITAL_EDGE)
    return f"""* clamp moves the filter from V_lo to V_hi
{ctx.includes()}
vdd vdd 0 {{vdd}}
{window.references(en="vdd")}vlow low 0 0
vcallo cal_lo 0 {low_to_high}
vcalhi cal_hi 0 {high_from_low}
xlf pump vctrl cal_lo low cal_hi vlo vmid vhi vicp ib_reg vq vdd 0 lf
xcp low vdd low vdd pump vicp ib_cp low vdd 0 cp
{vctrl_load("vctrl")}
.ic v(pump)={vlo:.6g} v(xlf.c1)={vlo:.6g} v(vctrl)={vlo:.6g}
.tran 0.5n {at + 1e-9:g}
.meas tran pump_at find v(pump) at={at:g}
.meas tran c1_at find v(xlf.c1) at={at:g}
.meas tran vhi_at find v(vhi) at={at:g}
.end
"""


# ----------------------------------------------------------------------------
#  Pump enable at V_mid
# ----------------------------------------------------------------------------

def enable_deck(ctx):
    vmid = MID
    release = ENABLE_AT + RELEASE_LEAD
    stop = ENABLE_AT + ENABLE_WATCH
    rise = "pwl(0 0 %g 0 %g {vdd})" % (ENABLE_AT, ENABLE_AT + DIGITAL_EDGE)
    fall = "pwl(0 {vdd} %g {vdd} %g 0)" % (release, release + DIGITAL_EDGE)
    return f"""* pump enabled at V_mid with fb aligned, then the clamp released
{ctx.includes()}
.param toff=0
vdd vdd 0 {{vdd}}
{window.references(en="vdd")}{pfd_cp.clocks()}
vens ens 0 {rise}
vmids mids 0 {fall}
{pfd_cp.driver("den", "ens", "cp_en")}{pfd_cp.driver("dmid", "mids", "cal_mid")}
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb pump vicp ib_cp cp_en vdd 0 cp
xlf pump vctrl 0 cal_mid 0 vlo vmid vhi vicp ib_reg vq vdd 0 lf
{vctrl_load("vctrl")}
{pfd_cp.PFD_START}.ic v(pump)={vmid:.6g} v(xlf.c1)={vmid:.6g} v(vctrl)={vmid:.6g}
.control
tran {ENABLE_STEP:g} {stop:g}
wrdata enable.txt v(vctrl)
.endc
.end
"""


def enable_step(table, enable_at, stop, before=pfd_cp.PERIOD):
    """Largest deviation of vctrl from its mean over the period before
    enable_at, from enable_at to stop (V)."""
    data = np.asarray(table, dtype=float)
    if data.ndim != 2 or data.shape[1] < 2:
        raise measure.MeasureError("enable table needs time and vctrl")
    times, vctrl = data[:, 0], data[:, 1]
    if not stop > enable_at:
        raise measure.MeasureError("enable window ends before it starts")
    if times[0] > enable_at - before or times[-1] < stop:
        raise measure.MeasureError("enable record covers %.4g to %.4g s, not %.4g to %.4g s"
                                   % (times[0], times[-1], enable_at - before, stop))
    held_times, held = measure.window(times, vctrl, enable_at - before, enable_at)
    level = np.trapezoid(held, held_times) / (held_times[-1] - held_times[0])
    _, after = measure.window(times, vctrl, enable_at, stop)
    return float(np.max(np.abs(after - level)))


# ----------------------------------------------------------------------------
#  Steady current for the model
# ----------------------------------------------------------------------------

def steady_current(ctx, pulses=False):
    """Last whole period of the current into the held output at V_mid and
    zero fb offset, written as steady_current.csv. With pulses the pfd's
    outputs go to PULSE_FILE."""
    if pulses:
        (pathlib.Path(ctx.workdir) / PULSE_FILE).unlink(missing_ok=True)
    deck = pfd_cp.steady_deck(ctx, MID, "steady.txt", PULSE_FILE if pulses else None)
    found = sim.values(sim.run(deck, "pump_steady", ctx.workdir))
    charge, previous = sim.need(found, "q_steady", "p_steady")
    pfd_cp.settled(charge, previous, pfd_cp.SETTLED_FC * 1e-15)
    table = sim.read_table(pathlib.Path(ctx.workdir) / "steady.txt")
    times, current = pfd_cp.last_period(table, *pfd_cp.period_window(pfd_cp.PERIODS - 1))
    np.savetxt(pathlib.Path(ctx.workdir) / "steady_current.csv",
               np.column_stack([times, current]), delimiter=",",
               header="time_s,current_a", comments="", fmt="%.9e")
    return -charge


def steady_reset(ctx):
    """Reset pulse of the steady run's last whole period."""
    path = pathlib.Path(ctx.workdir) / PULSE_FILE
    if not path.is_file():
        raise sim.SimError("the steady run wrote no %s" % PULSE_FILE)
    data = np.asarray(sim.read_table(path), dtype=float)
    if data.ndim != 2 or data.shape[1] != 4:
        raise sim.SimError("%s does not hold time, up and dn" % PULSE_FILE)
    start, _ = pfd_cp.period_window(pfd_cp.PERIODS - 1)
    return reset_width(data[:, 0], data[:, 1], data[:, 3], ctx.vdd, start)


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

def model_parts(ctx, ripple=True):
    """Currents, reset pulse, filter, window and steady current, which the
    loop model reads.

    Without ripple the locked-like run, which gives only the ripple beyond
    what the model reads, is left out, and the reset pulse comes from the
    steady run at the same zero offset.
    """
    figures = {}

    found = sim.values(sim.run(current_deck(ctx), "pump_currents", ctx.workdir))
    currents = pump_currents(found)
    figures["icp_up_ua"], figures["icp_dn_ua"] = currents["mid"]
    figures["icp_mismatch_pct"] = mismatch_pct(currents.values())

    if ripple:
        sim.run(ripple_deck(ctx), "pump_ripple", ctx.workdir)
        swing, reset = ripple_figures(sim.read_table(pathlib.Path(ctx.workdir) / "ripple.txt"),
                                      ctx.vdd)
        figures["pfd_reset_ps"] = reset * 1e12
        figures["cp_ripple_mv"] = swing * 1e3

    found = sim.values(sim.run(filter_deck(ctx), "pump_filter", ctx.workdir))
    (r3, low_re, low_im, high_re, high_im, c3_im, rout, vlo, vmid, vhi, vicp) = sim.need(
        found, "r3", "y_low_re", "y_low_im", "y_high_re", "y_high_im", "y_c3_im", "rout",
        "vlo_v", "vmid_v", "vhi_v", "vicp_v")
    r1, c1, c2 = filter_values(complex(low_re, low_im), F_LOW,
                               complex(high_re, high_im), F_HIGH, r3)
    figures["r1_kohm"] = r1 / 1e3
    figures["c1_pf"] = c1 * 1e12
    figures["c2_pf"] = c2 * 1e12
    figures["r3_kohm"] = r3 / 1e3
    figures["c3_pf"] = c3_im / (2 * math.pi * F_C3) * 1e12
    figures["vlo_v"], figures["vmid_v"], figures["vhi_v"], figures["vicp_v"] = vlo, vmid, vhi, vicp
    figures["clamp_rout_ohm"] = rout

    figures["steady_charge_fc"] = steady_current(ctx, pulses=not ripple) * 1e15
    if not ripple:
        figures["pfd_reset_ps"] = steady_reset(ctx) * 1e12
    return figures


def run(ctx):
    figures = model_parts(ctx)

    found = sim.values(sim.run(clamp_deck(ctx), "pump_clamp", ctx.workdir))
    pump_at, c1_at, vhi_at = sim.need(found, "pump_at", "c1_at", "vhi_at")
    figures["clamp_pump_error_mv"] = abs(pump_at - vhi_at) * 1e3
    figures["clamp_c1_error_mv"] = abs(c1_at - vhi_at) * 1e3

    sim.run(enable_deck(ctx), "pump_enable", ctx.workdir)
    table = sim.read_table(pathlib.Path(ctx.workdir) / "enable.txt")
    release = ENABLE_AT + RELEASE_LEAD
    figures["vctrl_enable_step_mv"] = enable_step(table, ENABLE_AT, release) * 1e3
    figures["vctrl_release_step_mv"] = enable_step(table, release,
                                                   ENABLE_AT + ENABLE_WATCH) * 1e3
    return figures

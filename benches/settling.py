# ----------------------------------------------------------------------------
#  settling.py    two-run form of the closed-loop bench
# ----------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np

import measure
import sim

F_REF      = 100e6
DIVIDE     = 32
F_OUT      = F_REF * DIVIDE
PERIOD     = 1 / F_REF

# behavioural fb output stage, as div8's output inverter drives the pfd
FB_OHMS    = 1000
FB_LOAD    = 37e-15
FB_SHARP   = 40
LINE_OHMS  = 1000

# transistor run
DISPLACE   = 40e-12
SAMPLE_AT  = 0.5 * PERIOD

SETTLE_COLUMNS = {"time": "time", "v(clk_ref)": "clk_ref", "v(fb)": "fb", "v(vctrl)": "vctrl",
                  "v(pump)": "pump", "v(xlf.c1)": "c1", "v(xcp.dum)": "dum"}

# end state handed to the whole deck, settling node to top node
HANDOVER = {"vctrl": "xsnib.vctrl", "pump": "xsnib.pump", "c1": "xsnib.xlf.c1",
            "dum": "xsnib.xcp.dum"}

# handed over from every node of these blocks
HANDED_BLOCKS = {"xcp": "cp", "xlf": "lf", "xbias": "bias", "xqref": "qref"}
SHARED_NETS   = ("pump", "vctrl", "vicp", "ib_cp", "ib_reg", "vlo", "vmid", "vhi")

# The pump's enable inverter follows cp_en, which the transistor run holds
# low at first, so its output is left to the operating point.
NOT_HANDED    = ("xcp.enb",)


# ----------------------------------------------------------------------------
#  Behavioural oscillator and dividers
# ----------------------------------------------------------------------------

def frequency_table(controls, freqs, offset=0.0, reach=1.0):
    """Curve points for the oscillator's pwl, in V and GHz, with the end
    segments carried on by reach volts each way."""
    controls = np.asarray(controls, dtype=float)
    freqs = np.asarray(freqs, dtype=float) + offset
    if controls.ndim != 1 or controls.shape != freqs.shape or controls.size < 2:
        raise measure.MeasureError("curve needs matching arrays of two points or more")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(freqs))):
        raise measure.MeasureError("curve holds a non-finite point")
    order = np.argsort(controls)
    controls, freqs = controls[order], freqs[order]
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("curve does not rise with vctrl")
    low = freqs[0] - reach * (freqs[1] - freqs[0]) / (controls[1] - controls[0])
    high = freqs[-1] + reach * (freqs[-1] - freqs[-2]) / (controls[-1] - controls[-2])
    controls = np.concatenate([[controls[0] - reach], controls, [controls[-1] + reach]])
    freqs = np.concatenate([[low], freqs, [high]])
    return list(zip(controls, freqs / 1e9))


def rc_delay(ohms=FB_OHMS, load=FB_LOAD):
    return math.log(2) * ohms * load


def oscillator(table, load, delay, first_edge, vdd, vctrl="vctrl", fb="fb"):
    """Behavioural oscillator and dividers as netlist lines.

    The oscillator's phase against 3.2 GHz is integrated on vco_dev in VCO
    cycles, so the node stays near zero and keeps its precision over a
    long run. fb rises at each 32nd cycle of that phase, delay late.
    """
    points = ", ".join("%.6f, %.9f" % point for point in table)
    shift = delay - rc_delay()
    if shift <= 0:
        raise measure.MeasureError("divider delay %.3g s is shorter than fb's own RC lag" % delay)
    return f"""* behavioural oscillator, frequency in GHz from the lock band's curve
bvco_f    vco_f    0        v = pwl(v({vctrl}), {points})
cvco      {vctrl} 0        {load:.4g}
bvco_dev  0        vco_dev  i = 1e-3 * (v(vco_f) - {F_OUT / 1e9:.6f})
cvco_dev  vco_dev  0        1p
.ic v(vco_dev)=0

* The chain's delay is a matched lossless line from vco_dev, so fb's edge
* reads the phase of an earlier time point and is not solved together with
* vctrl. Read at the same time point, it cost a third of the run's Newton
* iterations at ff_cold.
evco_late vco_send 0        vco_dev 0 2
rvco_send vco_send vco_line {LINE_OHMS}
tvco_late vco_line 0        vco_late 0 z0={LINE_OHMS} td={shift:.6e}
rvco_late vco_late 0        {LINE_OHMS}

* behavioural dividers, fb driven through a source resistance
bdiv      fb_src   0        v = {vdd / 2:.4f} * (1 + tanh({FB_SHARP} * sin(2 * pi *
+ ({F_REF:.6g} * (time - {first_edge - rc_delay():.6e}) + v(vco_late) / {DIVIDE}))))
rdiv      fb_src   {fb}     {FB_OHMS}
"""


# ----------------------------------------------------------------------------
#  Settling run deck
# ----------------------------------------------------------------------------

def settling_deck(ctx, table, load, delay, vctrl, ref_delay, first_edge, enable_at, stop,
                  data_file, step_max, handed=()):
    vdd = ctx.vdd
    enable = "0 0 %g 0 %g %g" % (enable_at, enable_at + 100e-12, vdd)
    return f"""* snib settling run at {ctx.corner}, behavioural oscillator and dividers
{ctx.includes()}
vdd vdd 0 {vdd}
vss vss 0 0

* reference pad
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay:.6e} 0.5n 0.5n 4.5n 10n)
rref refsrc ref_in 50
cpad ref_in 0 1p

* transistor blocks
xbias  vdd vss en ib_ref ib_cml ib_buf ib_reg ib_cp                bias
xqref  vdd vss en ib_ref vq ibase                                  qref
xrefb  ref_in clk_ref vdd vss                                      refbuf
xpfd   clk_ref fb up upb dn dnb vdd vss                            pfd
xcp    up upb dn dnb pump vicp ib_cp cp_en vdd vss                 cp
xlf    pump vctrl cal_lo cal_mid cal_hi vlo vmid vhi vicp
+      ib_reg vq vdd vss                                           lf

* wire estimates and pin loads as in the top
cw_vctrl  vctrl   0 10f
cw_vmid   vmid    0 15f
cw_refclk clk_ref 0 12f
cw_fb     fb      0 12f
cl_ref    clk_ref 0 20f
cl_fb     fb      0 20f

{oscillator(table, load, delay, first_edge, vdd)}
* controls
vcal_lo  cal_lo  0 0
vcal_mid cal_mid 0 0
vcal_hi  cal_hi  0 0
ven      en      0 {vdd}
vcp_en   cp_en   0 pwl({enable})

.ic v(vctrl)={vctrl:.6f} v(pump)={vctrl:.6f} v(xlf.c1)={vctrl:.6f}

.options method=trap klu
.tran 2p {stop:.6e} 0 {step_max:.3g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} {" ".join(name for name in SETTLE_COLUMNS if name != "time")}
{state_commands(handed)}
.endc
.end
"""


def load_settling(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise sim.SimError("no settling run data at %s" % path)
    columns = sim.read_columns(path)
    missing = [name for name in SETTLE_COLUMNS if name not in columns]
    if missing:
        raise sim.SimError("%s lacks %s" % (path, ", ".join(missing)))
    time = np.asarray(columns["time"])
    keep = np.concatenate([[True], np.diff(time) > 0])
    data = {short: np.asarray(columns[name])[keep] for name, short in SETTLE_COLUMNS.items()}
    for name, values in data.items():
        if not np.all(np.isfinite(values)):
            raise sim.SimError("%s: %s holds a non-finite value" % (path, name))
    return data


def subcircuit_nodes(path, name):
    """Internal nodes of one subcircuit of a hand-written deck, in order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise sim.SimError("no netlist at %s" % path)
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"[;$]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise sim.SimError("%s starts with a continuation line" % path)
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    nodes, ports, inside, found = [], [], False, False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            inside, found, ports = True, True, tokens[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kind = keyword[0]
        if kind == "x":
            plain = [token for token in tokens[1:] if "=" not in token]
            if len(plain) < 2 or not plain[-1].startswith("sky130_"):
                raise sim.SimError("%s: %s is not a kit device" % (path, tokens[0]))
            terminals = plain[:-1]
        elif kind in "rc" and len(tokens) >= 4:
            terminals = tokens[1:3]
        else:
            raise sim.SimError("%s: cannot read %r" % (path, line))
        for node in terminals:
            if node not in ports and node not in nodes and node.lower() not in ("0", "gnd"):
                nodes.append(node)
    if not found:
        raise sim.SimError("%s holds no subcircuit %s" % (path, name))
    return nodes


def handed_nodes(spice_dir):
    """Settling-run names of the nodes whose end values start the whole deck."""
    names = list(SHARED_NETS)
    for instance, block in HANDED_BLOCKS.items():
        for node in subcircuit_nodes(pathlib.Path(spice_dir) / (block + ".spice"), block):
            name = "%s.%s" % (instance, node)
            if name not in NOT_HANDED:
                names.append(name)
    return names


def state_commands(nodes):
    """Control lines that print each node's value at the run's last point."""
    lines = ["let last = length(time) - 1"]
    for index, node in enumerate(nodes):
        lines.append("let state%d = v(%s)[last]" % (index, node))
        lines.append("echo handover %s $&state%d" % (node, index))
    return "\n".join(lines)


def read_state(text, nodes):
    """End values printed by state_commands, by top node."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "handover":
            continue
        if len(fields) != 3:
            raise sim.SimError("unreadable handover line %r" % line)
        try:
            value = float(fields[2])
        except ValueError as error:
            raise sim.SimError("unreadable handover line %r" % line) from error
        if not math.isfinite(value):
            raise sim.SimError("handover value of %s is not finite" % fields[1])
        values[fields[1]] = value
    missing = [node for node in nodes if node not in values]
    if missing:
        raise sim.SimError("no end value for %s" % ", ".join(missing))
    return {"xsnib." + node: values[node] for node in nodes}


def end_state(data, printed=None):
    """Last value of each node that the whole deck takes over, by top node.

    The printed values carry six digits, so the columns of the data file
    replace them where both exist.
    """
    state = dict(printed or {})
    state.update({top: float(data[node][-1]) for node, top in HANDOVER.items()})
    return state


# ----------------------------------------------------------------------------
#  Transistor run
# ----------------------------------------------------------------------------

def reference_pwl(edges, vdd, rise=0.5e-9, high=4.5e-9):
    """Reference source with its rising edges starting at the given times."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or np.any(np.diff(edges) < rise + high + rise):
        raise measure.MeasureError("reference edges must rise and leave room for a pulse")
    points = ["0 0"] if edges[0] > 0 else []
    for edge in edges:
        points += ["%.6e 0" % edge, "%.6e %g" % (edge + rise, vdd),
                   "%.6e %g" % (edge + rise + high, vdd), "%.6e 0" % (edge + 2 * rise + high)]
    return "pwl(%s)" % " ".join(points)


def source_edges(pfd_edges, lag, start=0.0):
    """Source edge times for wanted reference edges at the pfd, the whole
    period train carried back to start."""
    pfd_edges = np.asarray(pfd_edges, dtype=float)
    first = pfd_edges[0] - lag
    back = math.floor((first - start) / PERIOD)
    earlier = first - PERIOD * np.arange(back, 0, -1)
    return np.concatenate([earlier, pfd_edges - lag])


def cycle_counts(counts, needed=10, divide=DIVIDE):
    """Worst count and the number of fb cycles counted; fewer than needed
    cycles fails."""
    counts = [int(count) for count in counts]
    if len(counts) < needed:
        raise measure.MeasureError("%d fb cycles counted, %d needed" % (len(counts), needed))
    errors = [abs(count - divide) for count in counts]
    return counts[int(np.argmax(errors))], len(counts)


def net_charges(time, voltages, capacitances, instants):
    """Charge that enters the filter between consecutive instants (C).

    The sum of C v over the filter's capacitors changes only by what the
    pump delivers, so it can be read between any two instants, even while
    C2 is still sharing its charge with C1.
    """
    if set(voltages) != set(capacitances):
        raise measure.MeasureError("each filter node needs its capacitance")
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size < 2 or np.any(np.diff(instants) <= 0):
        raise measure.MeasureError("two or more rising instants are needed")
    total = np.zeros(instants.size)
    for node, values in voltages.items():
        times, values = measure.window(time, values, -np.inf, np.inf)
        if instants[0] < times[0] or instants[-1] > times[-1]:
            raise measure.MeasureError("instants fall outside the run")
        total += capacitances[node] * np.interp(instants, times, values)
    return np.diff(total)


def sign_errors(phase_errors, charges):
    """Cycles whose net charge does not follow the phase error's sign.

    A late fb (positive error) must add charge, so vctrl and the
    frequency rise.
    """
    phase_errors = np.asarray(phase_errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phase_errors.shape != charges.shape or phase_errors.size == 0:
        raise measure.MeasureError("one charge a phase error is needed")
    if not (np.all(np.isfinite(phase_errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("a phase error or charge is not finite")
    if np.any(phase_errors == 0):
        raise measure.MeasureError("a zero phase error has no sign to follow")
    return int(np.count_nonzero(np.sign(charges) != np.sign(phase_errors)))

# ----------------------------------------------------------------------------
#  dividers.py    divider chain, output buffer and reference buffer
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import sim      # noqa: E402

F_NOMINAL  = 3.2e9
F_LOW      = 2.95e9
F_HIGH     = 3.45e9
RATIO      = 32
F_REF      = 100e6

# tank stand-in, per side
TANK_DC    = 1.06
TANK_PEAK  = 0.3
TANK_OHMS  = 25

SETTLE     = 8e-9
FB_CYCLES  = 2
POINTS     = 50

# div8 alone
F_DIV8        = 800e6
DIV8_CLOCKS   = 12
DIV8_FIRST    = 1e-9
DIV8_CONFIRM  = 4
SAMPLE        = 0.8

# reference ramp for the hysteresis
RAMP       = 1e-6

# Johnson sequence of (ph0, ph1, ph2, ph3)
MAIN_CYCLE = ((0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0),
              (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1))
UNUSED_STATES = tuple(state for state in
                      ((code >> 0 & 1, code >> 1 & 1, code >> 2 & 1, code >> 3 & 1)
                       for code in range(16))
                      if state not in MAIN_CYCLE)

SUPPLIES = ("outbuf", "div2_cml", "cml2cmos", "div2_tspc", "div8", "refbuf")
PROBES   = ("p", "n", "half_p", "half_n", "clk1g6", "fb", "clk3g2_p", "clk3g2_n",
            "ref_in", "clk_ref", "clk800")


# ----------------------------------------------------------------------------
#  Measurements
# ----------------------------------------------------------------------------

def cycle_counts(time, clock, clock_level, divided, divided_level, start):
    """Rising crossings of clock in each period of divided after start."""
    _, clock = measure.window(time, clock, start, time[-1])
    time, divided = measure.window(time, divided, start, time[-1])
    edges = measure.crossings(time, divided, divided_level)
    if edges.size < 2:
        raise measure.MeasureError("%d divided edges, two or more needed" % edges.size)
    ticks = measure.crossings(time, clock, clock_level)
    return [int(np.count_nonzero((ticks >= first) & (ticks < second)))
            for first, second in zip(edges[:-1], edges[1:])]


def worst_count(counts, nominal):
    """The count farthest from nominal, the first of equals."""
    if len(counts) == 0:
        raise measure.MeasureError("no divided cycles to judge")
    errors = [abs(count - nominal) for count in counts]
    return counts[int(np.argmax(errors))]


def average(time, values, start, stop):
    """Time average over the window, trapezoidal on the simulator's steps."""
    time, values = measure.window(time, values, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def edge_delay(time, source, target, level, span):
    """Larger of the mean rising and mean falling delays from source to target.

    Every source edge at least span before the end must be followed by a
    target edge of the same direction within span.
    """
    delays = []
    for rising in (True, False):
        starts = measure.crossings(time, source, level, rising)
        ends = measure.crossings(time, target, level, rising)
        starts = starts[starts + span <= time[-1]]
        if starts.size == 0:
            raise measure.MeasureError("no %s source edge" % ("rising" if rising else "falling"))
        pairs = []
        for edge in starts:
            later = ends[(ends > edge) & (ends < edge + span)]
            if later.size == 0:
                raise measure.MeasureError("source edge at %.4g s does not pass through" % edge)
            pairs.append(later[0] - edge)
        delays.append(float(np.mean(pairs)))
    return max(delays)


def chain_delay(time, stages, levels, start):
    """Mean delay from a VCO edge to the fb edge it makes, over the fb
    rising edges after start.

    stages runs from the VCO to fb. Each stage's output edge is taken back
    to the latest crossing of its input, of either direction, so the
    delay of every stage must stay under half its input period.
    """
    if len(stages) != len(levels) or len(stages) < 2:
        raise measure.MeasureError("chain delay needs two stages or more, each with a level")
    edges = [np.sort(np.concatenate([measure.crossings(time, wave, level, True),
                                     measure.crossings(time, wave, level, False)]))
             for wave, level in zip(stages[:-1], levels[:-1])]
    outputs = measure.crossings(time, stages[-1], levels[-1], True)
    outputs = outputs[outputs >= start]
    if outputs.size == 0:
        raise measure.MeasureError("no fb edge after %.4g s" % start)
    delays = []
    for output in outputs:
        moment = output
        for inputs in reversed(edges):
            earlier = inputs[inputs < moment]
            if earlier.size == 0:
                raise measure.MeasureError("fb edge at %.4g s has no input edge before it" % output)
            moment = earlier[-1]
        delays.append(output - moment)
    return float(np.mean(delays))


def fb_delay(time, waves, vdd, start):
    """VCO edge to fb edge through the chain, from a chain run's waveforms."""
    stages = [waves["p"] - waves["n"], waves["half_p"] - waves["half_n"], waves["clk1g6"],
              waves["clk800"], waves["fb"]]
    return chain_delay(time, stages, [0.0, 0.0, 0.5 * vdd, 0.5 * vdd, 0.5 * vdd], start)


def thresholds(time, source, target, level):
    """Source voltage at the single rising and the single falling crossing of
    target, as (rising threshold, falling threshold)."""
    time, source = measure.window(time, source, time[0], time[-1])
    result = []
    for rising in (True, False):
        edges = measure.crossings(time, target, level, rising)
        if edges.size != 1:
            raise measure.MeasureError("%d %s output edges on one ramp"
                                       % (edges.size, "rising" if rising else "falling"))
        result.append(float(np.interp(edges[0], time, source)))
    return tuple(result)


def logic_states(time, phases, instants, vdd):
    """Johnson state at each instant, one bit per phase; a level between 20
    and 80 % of VDD is no logic state."""
    states = []
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise measure.MeasureError("sample at %.4g s lies outside the run" % instant)
        bits = []
        for phase in phases:
            value = float(np.interp(instant, time, phase))
            if 0.2 * vdd < value < 0.8 * vdd:
                raise measure.MeasureError("phase at %.3f V at %.4g s" % (value, instant))
            bits.append(int(value > 0.5 * vdd))
        states.append(tuple(bits))
    return states


def recovery_clocks(states, cycle=MAIN_CYCLE, confirm=DIV8_CONFIRM):
    """Clocks until the sequence is on the cycle for good.

    states[0] is the state before the first clock. The sequence must follow
    the cycle for at least confirm clocks after it joins.
    """
    if not states or any(len(state) != 4 or set(state) - {0, 1} for state in states):
        raise measure.MeasureError("a state is not four bits")
    successor = {cycle[k]: cycle[(k + 1) % len(cycle)] for k in range(len(cycle))}
    join = None
    for index in range(len(states) - 1, -1, -1):
        if states[index] not in successor:
            break
        if index + 1 < len(states) and states[index + 1] != successor[states[index]]:
            break
        join = index
    if join is None or len(states) - 1 - join < confirm:
        raise measure.MeasureError("sequence not on the cycle for %d clocks at its end" % confirm)
    return join


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def supplies(vdd):
    return "".join("v%-10s vdd_%-10s 0 %g\n" % (name, name, vdd)
                   for name in ("bias", "pfd") + SUPPLIES)


def reference_path(source):
    """ref_in pad, refbuf and the clk_ref pin; each deck adds the pfd."""
    return f"""vref  ref_src 0 {source}
rref  ref_src ref_in 50
cpad  ref_in  0 1p
xrefb ref_in  clk_ref vdd_refbuf 0 refbuf
cpin_ref  clk_ref 0 20f
cw_refclk clk_ref 0 12f
"""


def chain_deck(ctx, frequency, stop, name):
    vdd = ctx.vdd
    step = 1.0 / (frequency * POINTS)
    period = 1.0 / F_REF
    edge = 0.5e-9
    pulse = "pulse(0 %g 2n %g %g %g %g)" % (vdd, edge, edge, period / 2 - edge, period)
    return f"""* divider chain at {frequency / 1e9:.3f} GHz
{ctx.includes()}
{supplies(vdd)}
xbias vdd_bias 0 vdd_bias ib_ref ib_cml ib_buf ib_reg ib_cp bias

* tank stand-in
vtank_p tank_p 0 sin({TANK_DC:.4f} {TANK_PEAK} {frequency:.6g})
vtank_n tank_n 0 sin({TANK_DC:.4f} {-TANK_PEAK} {frequency:.6g})
rtank_p tank_p p {TANK_OHMS}
rtank_n tank_n n {TANK_OHMS}

* 3.2 GHz output
xout  p n clk3g2_p clk3g2_n ib_buf vdd_outbuf 0 outbuf
cpin_p clk3g2_p 0 100f
cpin_n clk3g2_n 0 100f

* divider chain
xdiv2 p n half_p half_n ib_cml vdd_div2_cml 0 div2_cml
cw_half_p half_p 0 5f
cw_half_n half_n 0 5f
xconv half_p half_n clk1g6 vdd_cml2cmos 0 cml2cmos
cpin_1g6 clk1g6 0 150f
xtspc clk1g6 clk800 vdd_div2_tspc 0 div2_tspc
cw_clk800 clk800 0 6f
xdiv8 clk800 fb ph0 ph1 ph2 ph3 vdd_div8 0 div8
cpin_ph0 ph0 0 20f
cpin_ph1 ph1 0 20f
cpin_ph2 ph2 0 20f
cpin_ph3 ph3 0 20f
cw_fb fb 0 12f

* reference
{reference_path(pulse)}
xpfd  clk_ref fb up upb dn dnb vdd_pfd 0 pfd

* A noiseless run holds the CML latches at their balanced point, so the
* divider's outputs start apart.
.ic v(half_p)={vdd - 0.15:.4f} v(half_n)={vdd - 0.35:.4f}

.control
tran {step:.4g} {stop:.4g} 0 {step:.4g}
set wr_singlescale
wrdata {name}.txt {" ".join("v(%s)" % probe for probe in PROBES)}
+ {" ".join("i(v%s)" % supply for supply in SUPPLIES)}
.endc
.end
"""


def div8_state_ic(instance, state, vdd):
    """Slave nodes of div8 for a state: s0 holds q0, and sK holds not qK for
    the other stages; sbK, sfK and yK follow."""
    nodes = []
    for stage, bit in enumerate(state):
        slave = bit if stage == 0 else 1 - bit
        for node, level in (("s", slave), ("sf", slave), ("sb", 1 - slave), ("y", 1 - slave)):
            nodes.append("v(%s.%s%d)=%g" % (instance, node, stage, level * vdd))
    return ".ic " + " ".join(nodes)


def div8_deck(ctx, name):
    vdd = ctx.vdd
    period = 1.0 / F_DIV8
    edge = 50e-12
    stop = DIV8_FIRST + DIV8_CLOCKS * period
    # The clock starts low, so every slave holds its preset state until the
    # first rising edge.
    lines = ["* div8 started from every unused state", ctx.includes(),
             "vdd vdd 0 %g" % vdd,
             "vclk clk_src 0 pulse(0 %g %g %g %g %g %g)"
             % (vdd, DIV8_FIRST - edge / 2, edge, edge, period / 2 - edge, period)]
    probes = []
    for index, state in enumerate(UNUSED_STATES):
        lines.append("rclk%d clk_src clk%d 100" % (index, index))
        lines.append("xd%d clk%d fb%d q%d_0 q%d_1 q%d_2 q%d_3 vdd 0 div8"
                     % ((index,) * 7))
        lines += ["cpin%d_%d q%d_%d 0 20f" % (index, k, index, k) for k in range(4)]
        lines.append("cw_fb%d fb%d 0 12f" % (index, index))
        lines.append(div8_state_ic("xd%d" % index, state, vdd))
        probes += ["v(clk%d)" % index] + ["v(q%d_%d)" % (index, k) for k in range(4)]
    step = period / 50
    lines += [".control", "tran %.4g %.4g 0 %.4g" % (step, stop, step),
              "set wr_singlescale", "wrdata %s.txt %s" % (name, " ".join(probes)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def hysteresis_deck(ctx, name):
    vdd = ctx.vdd
    ramp = "pwl(0 0 %g %g %g 0)" % (RAMP, vdd, 2 * RAMP)
    step = RAMP / 2000
    return f"""* refbuf thresholds on a slow ramp
{ctx.includes()}
{supplies(vdd)}
{reference_path(ramp)}
xpfd  clk_ref 0 up upb dn dnb vdd_pfd 0 pfd

.control
tran {step:.4g} {2 * RAMP:.4g} 0 {step:.4g}
set wr_singlescale
wrdata {name}.txt v(ref_in) v(clk_ref)
.endc
.end
"""


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def columns(path, count):
    """Time and count value columns of a wrdata file with one time scale."""
    rows = sim.read_table(path)
    widths = {len(row) for row in rows}
    if widths != {count + 1}:
        raise measure.MeasureError("%s has rows of %s values, %d expected"
                                   % (path, sorted(widths), count + 1))
    table = np.asarray(rows)
    return table[:, 0], [table[:, k] for k in range(1, count + 1)]


def chain(ctx, frequency, name):
    """Waveforms of the chain by probe and supply name, and the fb count."""
    stop = SETTLE + (FB_CYCLES + 1.1) * RATIO / frequency
    sim.run(chain_deck(ctx, frequency, stop, name), name, ctx.workdir)
    time, waves = columns(ctx.workdir / (name + ".txt"), len(PROBES) + len(SUPPLIES))
    named = dict(zip(PROBES + SUPPLIES, waves))
    counts = cycle_counts(time, named["p"] - named["n"], 0.0, named["fb"], 0.5 * ctx.vdd, SETTLE)
    if len(counts) < FB_CYCLES:
        raise measure.MeasureError("%d fb cycles at %.3g GHz" % (len(counts), frequency / 1e9))
    return time, named, worst_count(counts, RATIO)


def recovery(ctx):
    """Largest number of clocks that div8 takes from an unused state."""
    vdd = ctx.vdd
    name = "div8_unused"
    sim.run(div8_deck(ctx, name), name, ctx.workdir)
    time, waves = columns(ctx.workdir / (name + ".txt"), 5 * len(UNUSED_STATES))
    period = 1.0 / F_DIV8
    worst = 0
    for index, state in enumerate(UNUSED_STATES):
        clock, phases = waves[5 * index], waves[5 * index + 1:5 * index + 5]
        rises = measure.crossings(time, clock, 0.5 * vdd)
        if rises.size < DIV8_CLOCKS:
            raise measure.MeasureError("div8 copy %d saw %d clock edges" % (index, rises.size))
        # each state is read late in its clock period, where the outputs settle
        rises = rises[:DIV8_CLOCKS]
        instants = [rises[0] - period / 2] + list(rises + SAMPLE * period)
        states = logic_states(time, phases, instants, vdd)
        if states[0] != state:
            raise measure.MeasureError("div8 copy %d started in %s, not %s" % (index, states[0], state))
        worst = max(worst, recovery_clocks(states))
    return worst


def run(ctx):
    vdd = ctx.vdd
    figures = {}

    time, waves, figures["div_ratio"] = chain(ctx, F_NOMINAL, "chain_nominal")
    figures["div_ratio_low"] = chain(ctx, F_LOW, "chain_low")[2]
    figures["div_ratio_high"] = chain(ctx, F_HIGH, "chain_high")[2]

    # whole fb periods, which are whole reference periods at 3.2 GHz
    edges = measure.crossings(*measure.window(time, waves["fb"], SETTLE, time[-1]), 0.5 * vdd)
    start, stop = edges[0], edges[-1]
    half = waves["half_p"] - waves["half_n"]
    output = waves["clk3g2_p"] - waves["clk3g2_n"]
    figures["div2_cml_out_swing_mv"] = 1e3 * measure.swing(time, half, start, stop)
    figures["clk1g6_swing_pct"] = 100 * measure.swing(time, waves["clk1g6"], start, stop) / vdd
    figures["duty_1g6_pct"] = 100 * measure.duty(time, waves["clk1g6"], 0.5 * vdd, start, stop)
    figures["outbuf_swing_mv"] = 1e3 * measure.swing(time, output, start, stop)
    figures["div_delay_ps"] = 1e12 * fb_delay(time, waves, vdd, start)

    figures["div8_recovery_max_clocks"] = recovery(ctx)
    figures["div8_unused_states_tried"] = len(UNUSED_STATES)

    figures["refbuf_delay_ps"] = 1e12 * edge_delay(time, waves["ref_in"], waves["clk_ref"],
                                                   0.5 * vdd, 0.5 / F_REF)
    name = "refbuf_ramp"
    sim.run(hysteresis_deck(ctx, name), name, ctx.workdir)
    time_ramp, (ramp_in, ramp_out) = columns(ctx.workdir / (name + ".txt"), 2)
    upper, lower = thresholds(time_ramp, ramp_in, ramp_out, 0.5 * vdd)
    figures["refbuf_hysteresis_mv"] = 1e3 * (upper - lower)

    for supply in SUPPLIES:
        figures[supply + "_ma"] = -1e3 * average(time, waves[supply], start, stop)
    return figures

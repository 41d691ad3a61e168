# ----------------------------------------------------------------------------
#  loop.py    closed loop of the whole transistor deck
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import pathlib
import resource
import sys

import numpy as np

import dividers
import measure
import model
import pump
import settling
import sim
import vco

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import run as model_run  # noqa: E402

F_REF      = 100e6
DIVIDE     = 32
F_OUT      = F_REF * DIVIDE
PHASE_STEP = 0.5e-9
RUN_TIME   = 2.2e-6
OPEN_TIME  = 120e-9
SETTLED    = 30
AVERAGED   = 10
DRIFT_GAP  = 0.3e-6
T_STEP_MAX = 6e-12
PRESET_PPM = 300

# two-run form
PRE_TIME      = 40e-9
PRE_FROM      = 15e-9
PRE_REF_DELAY = 5e-9
ALIGN_TIME    = 31e-9
# fb's last edge before ALIGN_TIME comes less than this before it
FB_SPAN       = 0.99 / F_REF
# fb must sit low at the operating point, or the pfd can start a cycle out of step
FB_FIRST      = 2.5e-9
SETTLE_STEP   = 30e-12
SETTLE_TIME   = 3.5e-6
ENABLE_FROM   = 20e-9
LOCKED        = 10
MEASURED      = 5
C3_DESIGN     = 0.2e-12

REF_LOADS = ("clk_ref", "fb", "ph0", "ph1", "ph2", "ph3")

# nodes that every deck sets by .ic besides the state
IC_NODES = ("xsnib.xamp.vint", "xsnib.half_p", "xsnib.half_n")


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def deck(ctx, band, trim, vctrl, vint, ref_delay, enable_at, stop, data_file, state=None,
         reference=None, probes=(), start=None, stops=()):
    vdd = ctx.vdd
    bits = {"band%d" % k: (band >> k) & 1 for k in range(4)}
    bits.update({"trim%d" % k: (trim >> k) & 1 for k in range(4)})
    sources = "\n".join("v%s %s 0 %g" % (name, name, vdd * level) for name, level in bits.items())
    loads = "\n".join("cl_%s %s 0 20f" % (name, name) for name in REF_LOADS)
    enable = "0 0 %g 0 %g %g" % (enable_at, enable_at + 100e-12, vdd)
    if reference is None:
        reference = "pulse(0 %s %s 0.5n 0.5n 4.5n 10n)" % (vdd, ref_delay)
    if state is None:
        state = {"xsnib.vctrl": vctrl, "xsnib.pump": vctrl, "xsnib.xlf.%s" % LF_C1_TOP: vctrl}
    preset = " ".join("v(%s)=%.6f" % item for item in state.items())
    preset += " v(xsnib.xamp.vint)=%.6f" % vint
    nodeset = ""
    if start:
        held = {name.lower() for name in state} | set(IC_NODES)
        nodeset = vco.nodeset_lines({node: value for node, value in start.items()
                                     if node not in held})
    return f"""* snib loop bench at {ctx.corner}
{ctx.includes()}.include {ctx.root}/spice/snib.spice

vdd vdd 0 {vdd}
vss vss 0 0

* reference pad
vrefsrc refsrc 0 {reference}
rref refsrc ref_in 50
cpad ref_in 0 1p

xsnib vdd vss ref_in clk3g2_p clk3g2_n clk1g6 clk_ref fb ph0 ph1 ph2 ph3
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 cal_lo cal_mid cal_hi cp_en en snib_analog

* pin loads
cl_p clk3g2_p 0 100f
cl_n clk3g2_n 0 100f
cl_1g6 clk1g6 0 150f
{loads}

* static codes
{sources}
vcal_lo cal_lo 0 0
vcal_mid cal_mid 0 0
vcal_hi cal_hi 0 0
ven en 0 {vdd}
vcp_en cp_en 0 pwl({enable})

.ic {preset}

* A noiseless run can hold the CML divider at its balanced point.
.ic v(xsnib.half_p)={vdd - 0.15:.4f} v(xsnib.half_n)={vdd - 0.35:.4f}

* An .ic across the tank would drive amperes through the coil, so a short
* current pulse starts the oscillator.
ikick xsnib.p xsnib.n pwl(0 0 20p 0 30p 10m 130p 10m 140p 0)
{nodeset}
.options method=trap klu
.tran 2p {stop} 0 {T_STEP_MAX}
.control
{sim.stop_lines(stops, stop)}set wr_singlescale
set wr_vecnames
wrdata {data_file} v(clk_ref) v(fb) v(clk3g2_p) v(clk3g2_n) v(clk1g6) i(vdd) v(xsnib.vctrl) {" ".join(probes)}
.endc
.end
"""


LF_C1_TOP = "c1"


COLUMNS = {"time": "time", "v(clk_ref)": "clk_ref", "v(fb)": "fb", "v(clk3g2_p)": "clk3g2_p",
           "v(clk3g2_n)": "clk3g2_n", "v(clk1g6)": "clk1g6", "i(vdd)": "i_vdd",
           "v(xsnib.vctrl)": "vctrl"}


def load(path, probes=()):
    columns = sim.read_columns(path)
    names = dict(COLUMNS, **{probe: probe for probe in probes})
    missing = [name for name in names if name not in columns]
    if missing:
        raise sim.SimError("%s lacks %s" % (path, ", ".join(missing)))
    time = np.asarray(columns["time"])
    keep = np.concatenate([[True], np.diff(time) > 0])
    return {short: np.asarray(columns[name])[keep] for name, short in names.items()}


def cpu_since(before):
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def simulate(ctx, name, **settings):
    data_file = name + ".txt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    sim.run(deck(ctx, data_file=data_file, **settings), name, ctx.workdir)
    cpu = cpu_since(before)
    return load(ctx.workdir / data_file, settings.get("probes", ())), cpu


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def settled_phase(time, reference, feedback, level, cycles=SETTLED):
    """Largest |feedback edge - reference edge| over the last cycles (s)."""
    ref_edges = measure.crossings(time, reference, level)
    fb_edges = measure.crossings(time, feedback, level)
    if ref_edges.size < cycles:
        raise measure.MeasureError("%d reference edges, %d needed" % (ref_edges.size, cycles))
    _, errors = measure.pair_edges(ref_edges[-cycles:], fb_edges, 1 / F_REF)
    if errors.size < cycles:
        raise measure.MeasureError("only %d of %d reference edges have a feedback edge"
                                   % (errors.size, cycles))
    return float(np.max(np.abs(errors)))


def phase_errors(time, reference, feedback, level):
    ref_edges = measure.crossings(time, reference, level)
    fb_edges = measure.crossings(time, feedback, level)
    return measure.pair_edges(ref_edges, fb_edges, 1 / F_REF)


def settled_mean(edges, errors, cycles=AVERAGED):
    """Mean phase error of the last cycles (s), keeping its sign."""
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.shape != errors.shape or edges.ndim != 1:
        raise measure.MeasureError("edges and errors differ in shape")
    if errors.size < cycles:
        raise measure.MeasureError("%d phase errors, %d needed" % (errors.size, cycles))
    if not np.all(np.isfinite(errors[-cycles:])):
        raise measure.MeasureError("a settled phase error is not a number")
    return float(errors[-cycles:].mean())


def phase_drift(edges, errors, cycles=AVERAGED, gap=DRIFT_GAP, period=1 / F_REF):
    """Mean of the last cycles against the mean of as many cycles gap
    earlier, as an absolute difference (s).

    The earlier cycles are found by time, so a reference edge left unpaired
    can't shift the window; each must lie within a quarter period of its
    place.
    """
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    late = settled_mean(edges, errors, cycles)
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("reference edges do not increase")
    wanted = edges[-cycles:] - gap
    nearest = np.abs(edges[:, None] - wanted[None, :]).argmin(axis=0)
    if np.any(np.abs(edges[nearest] - wanted) > period / 4):
        raise measure.MeasureError("no paired edges %.3g us before the settled cycles" % (gap * 1e6))
    early = errors[nearest]
    if not np.all(np.isfinite(early)):
        raise measure.MeasureError("an earlier phase error is not a number")
    return abs(late - float(early.mean()))


def frequency_error_ppm(time, positive, negative, start, stop, target=F_OUT):
    time, difference = measure.differential(time, positive, negative)
    frequency = measure.frequency(time, difference, 0.0, start, stop)
    return (frequency / target - 1) * 1e6


def smallest_cycle_swing(time, values, start, stop, level):
    """Smallest peak-to-peak of a single period in the window."""
    time, values = measure.window(time, values, start, stop)
    edges = measure.crossings(time, values, level)
    if edges.size < 3:
        raise measure.MeasureError("fewer than two whole periods in the window")
    swings = []
    for first, second in zip(edges[:-1], edges[1:]):
        part = values[(time >= first) & (time <= second)]
        if part.size < 4:
            raise measure.MeasureError("period at %.4g s has %d points" % (first, part.size))
        swings.append(part.max() - part.min())
    return float(min(swings))


def mean_power(time, current, vdd, start, stop):
    """Supply power from the source current (ngspice's sign: into the + node)."""
    time, current = measure.window(time, current, start, stop)
    mean_current = np.trapezoid(current, time) / (time[-1] - time[0])
    if mean_current >= 0:
        raise measure.MeasureError("the supply sinks current: %g A" % mean_current)
    return -mean_current * vdd


# ----------------------------------------------------------------------------
#  Procedure
# ----------------------------------------------------------------------------

def preset(ctx, band, trim, vctrl, vint, slope):
    """Open-loop runs of the whole deck until the output is within PRESET_PPM."""
    runs = []
    for attempt in range(3):
        data, cpu = simulate(ctx, "open%d" % attempt, band=band, trim=trim, vctrl=vctrl,
                             vint=vint, ref_delay=5e-9, enable_at=2 * OPEN_TIME, stop=OPEN_TIME)
        error = frequency_error_ppm(data["time"], data["clk3g2_p"], data["clk3g2_n"],
                                    OPEN_TIME / 2, OPEN_TIME)
        runs.append((vctrl, error, data, cpu))
        print("open loop %d: vctrl %.4f V, %.0f ppm, %.0f s" % (attempt, vctrl, error, cpu),
              file=sys.stderr)
        if abs(error) < PRESET_PPM:
            return vctrl, data
        vctrl -= error * 1e-6 * F_OUT / slope
    raise sim.SimError("open loop still %.0f ppm off after three presets" % runs[-1][1])


def align(data, vdd):
    """Reference delay that puts its edge PHASE_STEP after a feedback edge,
    and an enable time between two feedback edges."""
    time = data["time"]
    fb_edges = measure.crossings(time, data["fb"], vdd / 2)
    ref_edges = measure.crossings(time, data["clk_ref"], vdd / 2)
    if fb_edges.size < 4 or ref_edges.size < 4:
        raise measure.MeasureError("open loop gave too few edges to align")
    ref_lag = (ref_edges[-1] - 5e-9) % (1 / F_REF)
    anchor = fb_edges[-2]
    enable_at = anchor + 0.5 / F_REF
    ref_delay = (anchor + PHASE_STEP - ref_lag) % (1 / F_REF)
    return ref_delay, enable_at


# ----------------------------------------------------------------------------
#  Model comparison
# ----------------------------------------------------------------------------

def block_figures(ctx):
    """Pump part figures and the divider chain's delay at this corner."""
    workdir = ctx.workdir / "model"
    figures = pump.model_parts(dataclasses.replace(ctx, workdir=workdir / "pump"), ripple=False)
    chain_ctx = dataclasses.replace(ctx, workdir=workdir / "dividers")
    time, waves, _ = dividers.chain(chain_ctx, dividers.F_NOMINAL, "chain_nominal")
    fb_edges = measure.crossings(*measure.window(time, waves["fb"], dividers.SETTLE, time[-1]),
                                 ctx.vdd / 2)
    if fb_edges.size == 0:
        raise measure.MeasureError("divider chain gave no fb edge")
    figures["div_delay_ps"] = 1e12 * dividers.fb_delay(time, waves, ctx.vdd, fb_edges[0])
    return figures


def model_comparison(ctx, choice, vctrl, ref_edges, errors, enable_at, figures=None):
    """The model's response to the same phase step from the same vctrl and
    codes, with its parameters from this corner's own block runs."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    workdir = ctx.workdir / "model"
    if figures is None:
        figures = block_figures(ctx)

    curve = choice["curve"]
    params = model.lock_band_parameters(
        dataclasses.replace(ctx, workdir=workdir, figures=figures), choice["band"],
        choice["trim"], curve["controls"], curve["f_hz"], vctrl,
        {"vint": choice["vint"], "detector": choice["detector"]}, workdir / "pump")
    (workdir / "params.json").write_text(model.json.dumps(params, indent=1) + "\n")
    try:
        times, model_errors = model_run.phase_step(params, choice["band"], choice["trim"], vctrl,
                                                   -PHASE_STEP, RUN_TIME, workdir / "phase_step")
    except model_run.ModelError as error:
        raise sim.SimError("model phase step: %s" % error) from error
    np.savetxt(workdir / "phase_error_model.csv", np.column_stack([times, model_errors]),
               delimiter=",", header="reference_edge_s,phase_error_s", comments="")

    after = ref_edges > enable_at
    share = model.step_difference((ref_edges[after] - enable_at, errors[after]),
                                  (times, model_errors), PHASE_STEP)
    after_run = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after_run.ru_utime + after_run.ru_stime) - (before.ru_utime + before.ru_stime)
    return {"model_error_pct": 100 * share, "model_cpu_s": cpu}


def search_context(ctx):
    """Context of the lock search's VCO decks, which run faster under KLU
    than under the default solver."""
    return dataclasses.replace(ctx, options="klu")


def whole_run(ctx):
    choice = vco.lock_band(search_context(ctx))
    vctrl, open_data = preset(ctx, choice["band"], choice["trim"], choice["vctrl"], choice["vint"],
                              choice["slope"])
    ref_delay, enable_at = align(open_data, ctx.vdd)
    stop = enable_at + RUN_TIME
    data, cpu = simulate(ctx, "closed", band=choice["band"], trim=choice["trim"], vctrl=vctrl,
                         vint=choice["vint"], ref_delay=ref_delay, enable_at=enable_at, stop=stop)

    time = data["time"]
    half = ctx.vdd / 2
    settled_from = stop - SETTLED / F_REF
    figures = {
        "band": choice["band"],
        "trim": choice["trim"],
        "vctrl_preset_v": vctrl,
        "settled_phase_ps": settled_phase(time, data["clk_ref"], data["fb"], half) * 1e12,
        "fout_error_ppm": abs(frequency_error_ppm(time, data["clk3g2_p"], data["clk3g2_n"],
                                                  settled_from, stop)),
        "power_mw": mean_power(time, data["i_vdd"], ctx.vdd, settled_from, stop) * 1e3,
        "clk3g2_swing_mv": smallest_cycle_swing(
            *measure.differential(time, data["clk3g2_p"], data["clk3g2_n"]),
            settled_from, stop, 0.0) * 1e3,
        "clk1g6_swing_pct": smallest_cycle_swing(time, data["clk1g6"], settled_from, stop,
                                                 half) / ctx.vdd * 100,
        "duty_1g6_pct": measure.duty(time, data["clk1g6"], half, settled_from, stop) * 100,
        "vctrl_final_v": float(measure.window(time, data["vctrl"], settled_from, stop)[1].mean()),
        "cpu_s_per_us": cpu / (stop * 1e6),
    }
    ref_edges, errors = phase_errors(time, data["clk_ref"], data["fb"], half)
    figures["phase_error_mean_ps"] = settled_mean(ref_edges, errors) * 1e12
    figures["phase_drift_ps"] = phase_drift(ref_edges, errors) * 1e12
    sim.report(figures)
    np.savetxt(ctx.workdir / "phase_error.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="reference_edge_s,phase_error_s", comments="")
    sim.report(model_comparison(ctx, choice, vctrl, ref_edges, errors, enable_at))


# ----------------------------------------------------------------------------
#  Two-run form
# ----------------------------------------------------------------------------

def pre_run(ctx, choice):
    """Open loop of the whole deck at the lock band's vctrl: the output
    frequency there, fb's edges and the reference path's lag."""
    data, cpu = simulate(ctx, "pre", band=choice["band"], trim=choice["trim"],
                         vctrl=choice["vctrl"], vint=choice["vint"], ref_delay=PRE_REF_DELAY,
                         enable_at=2 * PRE_TIME, stop=PRE_TIME)
    time = data["time"]
    error = frequency_error_ppm(time, data["clk3g2_p"], data["clk3g2_n"], PRE_FROM, PRE_TIME)
    fb_edges = measure.crossings(time, data["fb"], ctx.vdd / 2)
    ref_edges = measure.crossings(time, data["clk_ref"], ctx.vdd / 2)
    fb_edges = fb_edges[fb_edges >= PRE_FROM]
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise measure.MeasureError("open loop gave no fb or reference edge after %.3g s" % PRE_FROM)
    lag = (ref_edges[-1] - PRE_REF_DELAY) % (1 / F_REF)
    print("open loop: vctrl %.4f V, %.0f ppm, %.0f s" % (choice["vctrl"], error, cpu),
          file=sys.stderr)
    return F_OUT * (1 + error * 1e-6), fb_edges[0], lag, cpu


def align_run(ctx, choice, state):
    """The whole deck from the settled state, pump off, up to the enable:
    fb's last edge, the reference path's lag and the operating point.

    The transistor run starts its own operating point from this one,
    because the dividers' states there decide fb's phase (a different
    preset moved fb by two div8 steps at tt). The run ends once fb's and
    the reference's last edges before ALIGN_TIME have passed.
    """
    half = ctx.vdd / 2
    period = 1 / F_REF
    last_source = PRE_REF_DELAY + period * math.floor((ALIGN_TIME - PRE_REF_DELAY) / period)
    stops = ("v(fb) < %g when time > %.6e" % (half, ALIGN_TIME - FB_SPAN), "v(fb) > %g" % half,
             "v(clk_ref) > %g when time > %.6e" % (half, last_source))
    data, cpu = simulate(ctx, "align", band=choice["band"], trim=choice["trim"],
                         vctrl=state["xsnib.vctrl"], vint=choice["vint"], ref_delay=PRE_REF_DELAY,
                         enable_at=2 * ALIGN_TIME, stop=ALIGN_TIME, state=state, stops=stops)
    time = data["time"]
    fb_edges = measure.crossings(time, data["fb"], half)
    ref_edges = measure.crossings(time, data["clk_ref"], half)
    if fb_edges.size == 0 or fb_edges[-1] < PRE_FROM or ref_edges.size == 0:
        raise measure.MeasureError("the aligning run gave no fb edge after %.3g s" % PRE_FROM)
    stopped = time[-1] < ALIGN_TIME * (1 - 1e-9)
    if stopped and (fb_edges.size < 2 or 2 * fb_edges[-1] - fb_edges[-2] <= ALIGN_TIME):
        raise measure.MeasureError("the aligning run ended at %.4g s, before fb's last edge"
                                   % time[-1])
    lag = (ref_edges[-1] - PRE_REF_DELAY) % period
    start = sim.initial_solution((ctx.workdir / "align.log").read_text())
    print("aligning run: fb at %.4f ns, %.0f s" % (fb_edges[-1] * 1e9, cpu), file=sys.stderr)
    return fb_edges[-1], lag, start


def fitted_curve(choice, frequency):
    """The lock band's curve moved to pass through the whole deck's own
    frequency at the lock band's vctrl, and its lock point."""
    controls = np.asarray(choice["curve"]["controls"], dtype=float)
    freqs = np.asarray(choice["curve"]["f_hz"], dtype=float)
    offset = frequency - float(np.interp(choice["vctrl"], controls, freqs))
    vctrl, slope = vco.lock_point(controls, freqs + offset)
    return controls, freqs + offset, offset, vctrl, slope


def settling_run(ctx, table, load, delay, vctrl, lag):
    ref_delay = (FB_FIRST + PHASE_STEP - lag) % (1 / F_REF)
    enable_at = FB_FIRST + 2.5 / F_REF
    stop = enable_at + SETTLE_TIME
    name = "settling"
    handed = settling.handed_nodes(pathlib.Path(ctx.root) / "spice")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = sim.run(settling.settling_deck(ctx, table, load, delay, vctrl, ref_delay, FB_FIRST,
                                          enable_at, stop, name + ".txt", SETTLE_STEP, handed),
                   name, ctx.workdir)
    cpu = cpu_since(before)
    data = settling.load_settling(ctx.workdir / (name + ".txt"))
    state = settling.end_state(data, settling.read_state(text, handed))
    return data, state, enable_at, stop, cpu


def settling_figures(data, vdd, stop):
    time = data["time"]
    ref_edges, errors = phase_errors(time, data["clk_ref"], data["fb"], vdd / 2)
    figures = {
        "settled_phase_ps": settled_phase(time, data["clk_ref"], data["fb"], vdd / 2) * 1e12,
        "phase_error_mean_ps": settled_mean(ref_edges, errors) * 1e12,
        "phase_drift_ps": phase_drift(ref_edges, errors) * 1e12,
        "vctrl_settled_v": float(measure.window(time, data["vctrl"], stop - SETTLED / F_REF,
                                                stop)[1].mean()),
    }
    return figures, ref_edges, errors


def transistor_plan(fb_anchor, frequency, final_error, lag):
    """Times of the transistor run: fb's edges predicted from the open
    loop, the enable, the reference edges at the pfd and at the source, and
    the stop.

    An fb edge taken from a run at another frequency moves by the change
    since t = 0; the aligning run starts from the same state, so the bench
    passes F_OUT. The reference follows fb by the settled error for LOCKED cycles, then
    one edge comes DISPLACE early, one on time and one DISPLACE late.
    """
    period = 1 / F_REF
    first = fb_anchor * frequency / F_OUT
    first -= period * np.floor((first - ENABLE_FROM) / period)
    enable_at = first + period / 2
    fb_edges = first + period * np.arange(1, LOCKED + 4)
    pfd_edges = fb_edges - final_error
    pfd_edges[LOCKED] -= settling.DISPLACE
    pfd_edges[LOCKED + 2] += settling.DISPLACE
    sources = settling.source_edges(pfd_edges, lag)
    stop = pfd_edges[-1] + settling.SAMPLE_AT + 1e-9
    return {"enable_at": enable_at, "pfd_edges": pfd_edges, "sources": sources, "stop": stop}


def transistor_run(ctx, choice, state, plan, start=None):
    probes = ("v(xsnib.pump)", "v(xsnib.xlf.%s)" % LF_C1_TOP)
    reference = settling.reference_pwl(plan["sources"], ctx.vdd)
    return simulate(ctx, "transistor", band=choice["band"], trim=choice["trim"],
                    vctrl=state["xsnib.vctrl"], vint=choice["vint"], ref_delay=None, enable_at=plan["enable_at"],
                    stop=plan["stop"], state=state, reference=reference, probes=probes,
                    start=start)


def transistor_figures(data, vdd, plan, capacitances):
    time = data["time"]
    half = vdd / 2
    edges = plan["pfd_edges"]
    start, stop = edges[LOCKED - MEASURED], edges[LOCKED] - 1e-9
    diff_time, output = measure.differential(time, data["clk3g2_p"], data["clk3g2_n"])
    counts = dividers.cycle_counts(time, output, 0.0, data["fb"], half,
                                   plan["enable_at"] - 0.5 / F_REF)
    worst, cycles = settling.cycle_counts(counts)

    ref_edges, errors = phase_errors(time, data["clk_ref"], data["fb"], half)
    after = ref_edges > plan["enable_at"]
    ref_edges, errors = ref_edges[after], errors[after]
    if ref_edges.size != edges.size or np.any(np.abs(ref_edges - edges) > 2e-9):
        raise measure.MeasureError("%d paired reference edges after the enable, %d planned"
                                   % (ref_edges.size, edges.size))
    instants = np.concatenate([[edges[0] - 1 / F_REF], edges]) + settling.SAMPLE_AT
    voltages = {"c1": data["v(xsnib.xlf.%s)" % LF_C1_TOP], "pump": data["v(xsnib.pump)"],
                "vctrl": data["vctrl"]}
    charges = settling.net_charges(time, voltages, capacitances, instants)
    locked_error = errors[LOCKED - MEASURED:LOCKED].mean()
    locked_charge = charges[LOCKED - MEASURED:LOCKED].mean()
    moved = [LOCKED, LOCKED + 2]
    error_moves = errors[moved] - locked_error
    charge_moves = charges[moved] - locked_charge
    return {
        "fb_count": worst,
        "fb_cycles": cycles,
        "transistor_start_error_ps": errors[0] * 1e12,
        "transistor_phase_max_ps": float(np.max(np.abs(errors[:LOCKED]))) * 1e12,
        "fout_error_ppm": abs(frequency_error_ppm(time, data["clk3g2_p"], data["clk3g2_n"],
                                                  start, stop)),
        "power_mw": mean_power(time, data["i_vdd"], vdd, start, stop) * 1e3,
        "clk3g2_swing_mv": smallest_cycle_swing(diff_time, output, start, stop, 0.0) * 1e3,
        "clk1g6_swing_pct": smallest_cycle_swing(time, data["clk1g6"], start, stop,
                                                 half) / vdd * 100,
        "duty_1g6_pct": measure.duty(time, data["clk1g6"], half, start, stop) * 100,
        "correction_early_ps": error_moves[0] * 1e12,
        "correction_early_fc": charge_moves[0] * 1e15,
        "correction_late_ps": error_moves[1] * 1e12,
        "correction_late_fc": charge_moves[1] * 1e15,
        "correction_ua": float(np.mean(charge_moves / error_moves)) * 1e6,
        "correction_sign_errors": settling.sign_errors(error_moves, charge_moves),
    }


def two_run(ctx):
    """Settling run with behavioural oscillator and dividers, then ten
    reference cycles of the whole transistor deck started in lock."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with sim.step("lock band search, VCO runs"):
        search = search_context(ctx)
        choice = vco.lock_band(search)
        load = vco.simulate(search, choice["band"], choice["trim"], [choice["vctrl"]], "lock_load",
                            choice["vint"], load_at=0, nodeset=choice["nodeset"])[0]["load_f"]
    with sim.step("pump and divider runs"):
        parts = block_figures(ctx)
    with sim.step("open loop of the whole deck"):
        frequency, _, lag, _ = pre_run(ctx, choice)
    controls, freqs, offset, vctrl, _ = fitted_curve(choice, frequency)
    delay = parts["div_delay_ps"] * 1e-12
    sim.report({"band": choice["band"], "trim": choice["trim"], "vctrl_preset_v": vctrl,
                "vco_fit_offset_mhz": offset / 1e6, "vco_load_ff": load * 1e15,
                "div_delay_ps": parts["div_delay_ps"]})

    with sim.step("settling run, behavioural oscillator and dividers"):
        table = settling.frequency_table(controls, freqs)
        data, state, enable_at, stop, cpu = settling_run(ctx, table, load, delay, vctrl, lag)
    figures, ref_edges, errors = settling_figures(data, ctx.vdd, stop)
    figures["settling_cpu_s"] = cpu
    sim.report(figures)
    np.savetxt(ctx.workdir / "phase_error.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="reference_edge_s,phase_error_s", comments="")
    final_error = settled_mean(ref_edges, errors)
    settled = (ref_edges, errors, enable_at)

    with sim.step("transistor run, the whole deck started in lock"):
        fb_anchor, lag, operating_point = align_run(ctx, choice, state)
        plan = transistor_plan(fb_anchor, F_OUT, final_error, lag)
        data, cpu = transistor_run(ctx, choice, state, plan, operating_point)
    capacitances = {"c1": parts["c1_pf"] * 1e-12, "pump": parts["c2_pf"] * 1e-12,
                    "vctrl": C3_DESIGN + load}
    figures = transistor_figures(data, ctx.vdd, plan, capacitances)
    figures["cpu_s_per_us"] = cpu / (plan["stop"] * 1e6)
    figures["transistor_cpu_s"] = cpu
    sim.report(figures)

    # The model's comparison comes last, so that its failure leaves the
    # transistor run's figures printed.
    fitted = dict(choice, vctrl=vctrl, curve=dict(choice["curve"], f_hz=list(freqs)))
    try:
        with sim.step("settling run against the model"):
            sim.report(model_comparison(ctx, fitted, vctrl, *settled, parts))
    finally:
        sim.report({"loop_cpu_s": cpu_since(start)})


def main():
    ctx = sim.Context.from_env()
    if os.environ.get("SNIB_LOOP_FORM", "two") == "whole":
        with sim.step("whole run, every block as transistors"):
            whole_run(ctx)
    else:
        two_run(ctx)
    sim.report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

# ----------------------------------------------------------------------------
#  run.py    Icarus runs of the real-number model
# ----------------------------------------------------------------------------

import json
import pathlib
import re
import resource
import subprocess

import numpy as np

ROOT    = pathlib.Path(__file__).resolve().parent.parent
MODEL   = ROOT / "model"
RTL     = ROOT / "rtl"
BLOCKS  = ["refpfd.sv", "pump.sv", "filter.sv", "vco.sv", "divider.sv", "analog.sv"]
TIMEOUT = 120

NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
EDGE_LINE  = re.compile(rf"^(ref|fb)\s+({NUMBER})\s*$")


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Parameters
# ----------------------------------------------------------------------------

def load(params):
    """A parameter set as a dict, from a dict or a JSON file."""
    if isinstance(params, (str, pathlib.Path)):
        try:
            params = json.loads(pathlib.Path(params).read_text())
        except (OSError, ValueError) as error:
            raise ModelError("cannot read parameters: %s" % error) from error
    if not isinstance(params, dict):
        raise ModelError("parameters must be a dict")
    return params


def value(params, *keys):
    item = params
    for key in keys:
        if not isinstance(item, dict) or key not in item:
            raise ModelError("parameter %s is missing" % ".".join(keys))
        item = item[key]
    try:
        number = float(item)
    except (TypeError, ValueError) as error:
        raise ModelError("parameter %s is not a number: %r" % (".".join(keys), item)) from error
    if not np.isfinite(number):
        raise ModelError("parameter %s is not finite" % ".".join(keys))
    return number


def positive(params, *keys):
    number = value(params, *keys)
    if number <= 0:
        raise ModelError("parameter %s must be positive, got %g" % (".".join(keys), number))
    return number


def curves(params):
    """Control points, frequencies, trimmed code and unit slope of every band."""
    try:
        bands = params["vco"]["bands"]
        units = params["vco"]["unit_slope"]
    except (KeyError, TypeError) as error:
        raise ModelError("parameter vco.bands or vco.unit_slope is missing") from error
    if len(bands) != 16 or len(units) != 16:
        raise ModelError("16 bands and 16 unit slopes needed, got %d and %d"
                         % (len(bands), len(units)))
    table = []
    for index, entry in enumerate(sorted(bands, key=lambda item: item.get("band", -1))):
        if entry.get("band") != index:
            raise ModelError("band %d is missing from vco.bands" % index)
        vctrl = np.asarray(entry.get("vctrl", []), dtype=float)
        freq = np.asarray(entry.get("freq", []), dtype=float)
        if vctrl.size < 2 or vctrl.size != freq.size:
            raise ModelError("band %d needs matching vctrl and freq lists" % index)
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
            raise ModelError("band %d has a value that is not finite" % index)
        if np.any(np.diff(vctrl) <= 0):
            raise ModelError("band %d: vctrl must rise" % index)
        trim = entry.get("trim")
        if isinstance(trim, float) and trim.is_integer():
            trim = int(trim)
        if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= 15:
            raise ModelError("band %d: trim code %r is not a code from 0 to 15" % (index, trim))
        table.append((vctrl, freq, trim, float(units[index])))
    return table


def frequency(params, band, code, vctrl):
    """VCO frequency as the model computes it, for predictions."""
    params = load(params)
    vctrl_points, freq_points, trim, unit = curves(params)[band]
    segment = int(np.clip(np.searchsorted(vctrl_points, vctrl) - 1, 0, vctrl_points.size - 2))
    slope = ((freq_points[segment + 1] - freq_points[segment])
             / (vctrl_points[segment + 1] - vctrl_points[segment]))
    v_mid = value(params, "window", "v_mid")
    return (freq_points[segment] + slope * (vctrl - vctrl_points[segment])
            + (code - trim) * unit * (vctrl - v_mid))


def filter_modes(r1, c1, c2, r3, c3, rout):
    """Modes of the free and the clamped filter.

    States are (C1's top, pump node, vctrl) and inputs (pump current, clamp
    level). Returns lambda[2][3], vec[2][3][3], inv[2][3][3], gain[2][3][2]
    with x = vec z, z = inv x and dz/dt = lambda z + gain u.
    """
    free_a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0],
                       [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)],
                       [0, 1 / (r3 * c3), -1 / (r3 * c3)]])
    free_b = np.array([[0, 0], [1 / c2, 0], [0, 0]])
    tied = c1 + c2
    clamp_a = np.array([[-(1 / rout + 1 / r3) / tied, 1 / (r3 * tied)],
                        [1 / (r3 * c3), -1 / (r3 * c3)]])
    clamp_b = np.array([[1 / tied, 1 / (rout * tied)], [0, 0]])
    share = np.array([[c1 / tied, c2 / tied, 0], [0, 0, 1]])
    spread = np.array([[1, 0], [1, 0], [0, 1]])

    lambdas = np.zeros((2, 3))
    vecs = np.zeros((2, 3, 3))
    invs = np.zeros((2, 3, 3))
    gains = np.zeros((2, 3, 2))
    for index, (a, b, into, out) in enumerate(((free_a, free_b, np.eye(3), np.eye(3)),
                                               (clamp_a, clamp_b, share, spread))):
        roots, vectors = np.linalg.eig(a)
        if np.max(np.abs(roots.imag)) > 1e-9 * np.max(np.abs(roots)):
            raise ModelError("filter modes are not real")
        roots = roots.real
        vectors = vectors.real
        roots[np.abs(roots) < 1e-9 * np.max(np.abs(roots))] = 0.0
        inverse = np.linalg.inv(vectors)
        size = roots.size
        lambdas[index, :size] = roots
        vecs[index, :, :size] = out @ vectors
        invs[index, :size, :] = inverse @ into
        gains[index, :size, :] = inverse @ b
    return lambdas, vecs, invs, gains


# ----------------------------------------------------------------------------
#  Generated package
# ----------------------------------------------------------------------------

def table_function(name, kind, arguments, entries):
    width = ", ".join("input int %s" % argument for argument in arguments)
    key = ", ".join("%s[7:0]" % argument for argument in arguments)
    lines = ["  function automatic %s %s(%s);" % (kind, name, width),
             "    case ({%s})" % key]
    for indices, item in entries:
        label = ", ".join("8'd%d" % index for index in indices)
        text = "%d" % item if kind == "int" else "%.17e" % item
        lines.append("      {%s}: return %s;" % (label, text))
    lines += ["      default: return 0;", "    endcase", "  endfunction", ""]
    return "\n".join(lines)


def package(params):
    """SystemVerilog package snib_params from a parameter set."""
    params = load(params)
    table = curves(params)
    vdd = positive(params, "vdd")
    window = [value(params, "window", key) for key in ("v_lo", "v_mid", "v_hi")]
    if not 0 < window[0] < window[1] < window[2] < vdd:
        raise ModelError("window levels %s are not in order inside the supply" % window)
    divide = value(params, "divide")
    if divide != 32:
        raise ModelError("the model divides by 32, parameters say %g" % divide)
    filter_values = [positive(params, "filter", key) for key in ("r1", "c1", "c2", "r3", "c3")]
    rout = positive(params, "clamp", "rout")
    lambdas, vecs, invs, gains = filter_modes(*filter_values, rout)
    delay = positive(params, "divider", "delay")
    if delay >= 0.5 / positive(params, "fref"):
        raise ModelError("divider delay %g s is not under half a reference period" % delay)

    scalars = [
        ("VDD", vdd),
        ("FREF", positive(params, "fref")),
        ("V_LO", window[0]),
        ("V_MID", window[1]),
        ("V_HI", window[2]),
        ("PUMP_I_UP", positive(params, "pump", "i_up")),
        ("PUMP_I_DN", positive(params, "pump", "i_dn")),
        ("PUMP_OFFSET", value(params, "pump", "offset")),
        ("PFD_RESET", positive(params, "pump", "reset")),
        ("FILTER_R1", filter_values[0]),
        ("FILTER_C1", filter_values[1]),
        ("FILTER_C2", filter_values[2]),
        ("FILTER_R3", filter_values[3]),
        ("FILTER_C3", filter_values[4]),
        ("CLAMP_ROUT", rout),
        ("DIV_DELAY", delay),
    ]
    points = max(vctrl.size for vctrl, _, _, _ in table)
    text = ["// ----------------------------------------------------------------------------",
            "//  snib_params.sv    model parameters, generated by model/run.py",
            "// ----------------------------------------------------------------------------",
            "",
            "package snib_params;",
            "",
            "  localparam int  DIVIDE       = 32;",
            "  localparam int  CURVE_POINTS = %d;" % points]
    text += ["  localparam real %-12s = %.17e;" % item for item in scalars]
    text.append("")
    text.append(table_function("curve_points", "int", ["b"],
                               [((b,), row[0].size) for b, row in enumerate(table)]))
    text.append(table_function("curve_trim", "int", ["b"],
                               [((b,), row[2]) for b, row in enumerate(table)]))
    text.append(table_function("unit_slope", "real", ["b"],
                               [((b,), row[3]) for b, row in enumerate(table)]))
    text.append(table_function("curve_vctrl", "real", ["b", "k"],
                               [((b, k), v) for b, row in enumerate(table)
                                for k, v in enumerate(row[0])]))
    text.append(table_function("curve_freq", "real", ["b", "k"],
                               [((b, k), f) for b, row in enumerate(table)
                                for k, f in enumerate(row[1])]))
    text.append(table_function("filter_lambda", "real", ["s", "m"],
                               [((s, m), lambdas[s, m]) for s in range(2) for m in range(3)]))
    text.append(table_function("filter_vec", "real", ["s", "k", "m"],
                               [((s, k, m), vecs[s, k, m]) for s in range(2) for k in range(3)
                                for m in range(3)]))
    text.append(table_function("filter_inv", "real", ["s", "m", "k"],
                               [((s, m, k), invs[s, m, k]) for s in range(2) for m in range(3)
                                for k in range(3)]))
    text.append(table_function("filter_gain", "real", ["s", "m", "j"],
                               [((s, m, j), gains[s, m, j]) for s in range(2) for m in range(3)
                                for j in range(2)]))
    text.append("endpackage")
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
#  Icarus
# ----------------------------------------------------------------------------

def controller_sources():
    """The controller's RTL and the model top around it."""
    sources = sorted(RTL.glob("*.sv")) if RTL.is_dir() else []
    if not sources:
        raise ModelError("no controller sources in %s" % RTL)
    return sources + [MODEL / "top.sv"]


def compile_model(params, workdir, top, extra=()):
    """Write the package and compile the model with its testbench top."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "snib_params.sv").write_text(package(params))
    sources = [workdir / "snib_params.sv"] + [MODEL / name for name in BLOCKS]
    sources += list(extra) + [MODEL / (top + ".sv")]
    command = ["iverilog", "-g2012", "-s", top, "-o", str(workdir / (top + ".vvp"))]
    command += [str(path) for path in sources]
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError("iverilog did not run: %s" % error) from error
    (workdir / (top + ".compile.log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError("iverilog failed: %s" % (result.stderr.strip().splitlines() or ["?"])[0])
    return workdir / (top + ".vvp")


def simulate(image, plusargs, log_name, timeout=TIMEOUT):
    """Run a compiled model; return its output lines and the CPU seconds."""
    image = pathlib.Path(image)
    command = ["vvp", "-n", str(image)] + ["+%s=%s" % item for item in plusargs.items()]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(command, cwd=image.parent, capture_output=True, text=True,
                                timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError("vvp did not finish: %s" % error) from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = result.stdout + result.stderr
    (image.parent / log_name).write_text(text)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise ModelError("vvp exited with %d, log %s" % (result.returncode, log_name))
    return text.splitlines(), cpu


def simulator_errors(lines):
    return [line for line in lines if line.startswith(("ERROR", "FATAL"))
            or "error:" in line.lower()]


def check(lines):
    """Raise on a fired assertion, a simulator error or a run that did not end."""
    fired = [line for line in lines if line.startswith("ASSERT")]
    if fired:
        raise ModelError("assertion fired: %s" % fired[0])
    errors = simulator_errors(lines)
    if errors:
        raise ModelError("simulator error: %s" % errors[0])
    if "done" not in lines:
        raise ModelError("the run did not reach its end")


def figures(lines):
    """Every 'name = number' line of a run."""
    found = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def edges(lines):
    """Reference and fb rising edge times of a run, in seconds."""
    found = {"ref": [], "fb": []}
    for line in lines:
        match = EDGE_LINE.match(line)
        if match:
            found[match.group(1)].append(float(match.group(2)))
    return np.asarray(found["ref"]), np.asarray(found["fb"])


def pair(reference, feedback, period):
    """fb edge minus ref edge at each reference edge with an fb edge within half a period."""
    if reference.size == 0 or feedback.size == 0:
        raise ModelError("no edges to pair")
    times, errors = [], []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if not times:
        raise ModelError("no fb edge within half a period of a reference edge")
    return np.asarray(times), np.asarray(errors)


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def phase_step(params, band, trim, vctrl, step, stop, workdir, pump=True):
    """Phase error at each reference edge after a phase step at fixed codes.

    The pump is enabled at t = 0 with C1, C2 and C3 at vctrl, and the first
    fb edge comes half a reference period later. step is fb edge minus ref
    edge (s). Returns (reference edge times from the enable, fb minus ref).
    pump=False leaves the pump off, so that the loop stays open.
    """
    params = load(params)
    period = 1 / positive(params, "fref")
    if not (0 <= band <= 15 and 0 <= trim <= 15):
        raise ModelError("band %r and trim %r must lie in 0 to 15" % (band, trim))
    if not abs(step) < 0.4 * period:
        raise ModelError("step %g s is not under 0.4 of a reference period" % step)
    if not 0 < vctrl < value(params, "vdd"):
        raise ModelError("vctrl %g V is outside the supply" % vctrl)
    if not stop > period:
        raise ModelError("stop %g s is under one reference period" % stop)
    image = compile_model(params, workdir, "tb_phase")
    plusargs = {"band": int(band), "trim": int(trim), "vctrl": "%.12e" % vctrl,
                "step": "%.12e" % step, "stop": "%.12e" % stop, "pump": int(bool(pump))}
    lines, _ = simulate(image, plusargs, "tb_phase.log")
    check(lines)
    reference, feedback = edges(lines)
    if reference.size < int(stop / period) - 1:
        raise ModelError("%d reference edges in %g s" % (reference.size, stop))
    times, errors = pair(reference, feedback, period)
    if times.size != reference.size:
        raise ModelError("%d of %d reference edges have no fb edge"
                         % (reference.size - times.size, reference.size))
    return times, errors


def lock_time(params, workdir):
    """Cold start from reset release to the lock flag with the controller.

    lock_time_us is None when the calibration fails or lock never comes.
    """
    params = load(params)
    image = compile_model(params, workdir, "tb_snib", controller_sources())
    lines, _ = simulate(image, {"case": "cold_start"}, "cold_start.log")
    check(lines)
    found = figures(lines)
    result = {}
    for key in ("band", "trim", "cal_fail", "lock"):
        if key not in found:
            raise ModelError("the cold start printed no %s" % key)
        result[key] = int(found[key])
    result["lock_time_us"] = found.get("lock_time_us") if result["lock"] else None
    if result["lock"] and result["lock_time_us"] is None:
        raise ModelError("the cold start locked but printed no lock_time_us")
    return result

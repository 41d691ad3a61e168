# ----------------------------------------------------------------------------
#  sim.py    ngspice runs and printed figures for the benches
# ----------------------------------------------------------------------------

import concurrent.futures
import contextlib
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)")


class SimError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Jobs and progress
# ----------------------------------------------------------------------------

def jobs():
    """ngspice runs a bench may keep going at once, from SNIB_JOBS, one by
    default. signoff runs as many benches at once as it is given jobs, so a
    bench of its own keeps to one run unless told otherwise."""
    setting = os.environ.get("SNIB_JOBS", "1")
    try:
        count = int(setting)
    except ValueError:
        count = 0
    if count < 1:
        raise SimError("SNIB_JOBS must be a whole number of 1 or more, not %r" % setting)
    return count


def pool(work_count):
    """A thread pool of at most jobs() workers for work_count pieces of work."""
    return concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs(), work_count)))


STARTED = time.monotonic()


def cpu_seconds():
    """CPU seconds of this bench and of every run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def report_cpu():
    """The bench's CPU time as the figure bench_cpu_s, printed last."""
    report({"bench_cpu_s": cpu_seconds()})


def elapsed():
    return time.monotonic() - STARTED


@contextlib.contextmanager
def step(name, stream=None):
    """Lines 'progress: ... NAME started' and '... NAME ended after S s' on
    stderr, each with the bench's elapsed time, so that a long run shows
    where it stands. A step that raises says so and passes the error on."""
    stream = stream or sys.stderr
    began = time.monotonic()
    stream.write("progress: %7.1f s  %s started\n" % (elapsed(), name))
    stream.flush()
    try:
        yield
    except BaseException:
        stream.write("progress: %7.1f s  %s stopped by an error after %.1f s\n"
                     % (elapsed(), name, time.monotonic() - began))
        stream.flush()
        raise
    stream.write("progress: %7.1f s  %s ended after %.1f s\n"
                 % (elapsed(), name, time.monotonic() - began))
    stream.flush()


@dataclass
class Context:
    header: str
    netlist: str
    workdir: pathlib.Path
    corner: str
    vdd: float
    temp: float
    root: pathlib.Path
    figures: dict = field(default_factory=dict)
    options: str = ""

    @classmethod
    def from_env(cls):
        """Corner and files as signoff hands them to a command bench."""
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise SimError("not run by signoff: %s unset" % ", ".join(missing))
        return cls(header=os.environ["SIGNOFF_HEADER"],
                   netlist=os.environ["SIGNOFF_NETLIST"],
                   workdir=pathlib.Path(os.environ["SIGNOFF_DIR"]),
                   corner=os.environ["SIGNOFF_CORNER"],
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   temp=float(os.environ["SIGNOFF_TEMP"]),
                   root=pathlib.Path(__file__).resolve().parent.parent)

    def includes(self):
        text = ".include %s\n.include %s\n" % (self.header, self.netlist)
        return text + (".options %s\n" % self.options if self.options else "")


def run(deck, name, workdir, timeout=3600):
    """Run one deck in batch mode and return what ngspice printed.

    Any error line, a failed measure or a non-zero exit raises SimError,
    because a figure from a broken run must never be printed.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    path = workdir / (name + ".sp")
    path.write_text(deck)
    log = workdir / (name + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimError("%s: no answer after %d s" % (name, timeout)) from error
    text = result.stdout + result.stderr
    log.write_text(text)
    problems = errors(text)
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or "exit %d" % result.returncode
        raise SimError("%s failed (%s), log in %s" % (name, detail, log))
    return text


def errors(text):
    """Error lines of a run, less those printed inside an operating-point
    homotopy that ngspice gave up on.

    A kit resistor's body expression can overflow on a wild iterate of the
    first Newton attempt or of gmin stepping. ngspice prints the overflow,
    drops that attempt and starts the next homotopy from scratch, so the line
    says nothing of the result. A failure that stands ends in its own error.
    """
    lines = text.splitlines()
    dropped = set()
    start = None
    for index, line in enumerate(lines):
        lowered = line.strip().lower()
        if "stepping" not in lowered:
            continue
        if lowered.startswith("note: starting"):
            # an overflow just ahead of a homotopy ended the attempt before it
            back = index - 1
            while back >= 0 and (not lines[back].strip() or lines[back].startswith(" ")):
                back -= 1
            if back >= 0 and "out of range for" in lines[back].lower():
                dropped.add(back)
            start = index
        elif start is not None and ("failed" in lowered or "completed" in lowered):
            if "failed" in lowered:
                dropped.update(range(start + 1, index))
            start = None
    return [line for index, line in enumerate(lines) if index not in dropped and is_error(line)]


def is_error(line):
    lowered = line.lower()
    if "<<nan, error = 7>>" in lowered:
        # parameter dump of the kit's models, printed with every .op
        return False
    if lowered.startswith("warning:") and ("stepping failed" in lowered
                                           or "singular matrix" in lowered):
        # one operating-point homotopy gave up and the next is tried; a total
        # failure ends the run with an error line of its own
        return False
    return any(word in lowered for word in ("error", "failed", "fatal", "singular matrix",
                                            "timestep too small"))


def stop_lines(conditions, stop):
    """Control lines that run the deck's transient until each condition in
    turn holds and end it there, or at stop where one never holds.

    A finished run is never resumed, because resume would start it again
    from zero.
    """
    if not conditions:
        return "run\n"
    lines = ["stop when %s" % conditions[0], "run"]
    for condition in conditions[1:]:
        lines += ["if time[length(time) - 1] < %s" % stop, "delete all",
                  "stop when %s" % condition, "resume", "end"]
    return "\n".join(lines) + "\n"


def initial_solution(text):
    """Node voltages of the 'Initial Transient Solution' table that ngspice
    prints in batch mode, less the branch currents."""
    lines = text.splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError as error:
        raise SimError("no initial transient solution printed") from error
    nodes, rows = {}, False
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            if rows:
                break
            continue
        if fields == ["Node", "Voltage"] or set("".join(fields)) == {"-"}:
            continue
        rows = True
        try:
            name, value = fields
            value = float(value)
        except ValueError as error:
            raise SimError("unparsed solution line %r" % line[:80]) from error
        if not math.isfinite(value):
            raise SimError("the initial solution puts %s at %s" % (name, value))
        if "#" not in name:
            nodes[name.lower()] = value
    if not nodes:
        raise SimError("the initial transient solution holds no node")
    return nodes


def values(text):
    """Every 'name = number' line, the last one of a name standing."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, *names):
    """The named values, or SimError for the first one missing."""
    result = []
    for name in names:
        if name.lower() not in found:
            raise SimError("no value printed for %s" % name)
        result.append(found[name.lower()])
    return result


def read_table(path):
    """Columns of an ngspice wrdata file: x1 y1 x2 y2 ... as a list of rows."""
    return read_table_lines(pathlib.Path(path).read_text().splitlines(), path)


def read_table_lines(lines, path):
    rows = []
    for line in lines:
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as error:
            raise SimError("unparsed line in %s: %r" % (path, line[:80])) from error
    if not rows:
        raise SimError("empty table %s" % path)
    return rows


def read_columns(path):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, as
    {vector name: list of values}."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimError("no data in %s" % path)
    names = lines[0].split()
    rows = read_table_lines(lines[1:], path)
    if any(len(row) != len(names) for row in rows):
        raise SimError("%s: a row does not have %d columns" % (path, len(names)))
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def report(figures, prefix=""):
    """Print figures as signoff reads them."""
    # one write a line, so that parts running side by side never split one
    for name, value in figures.items():
        sys.stdout.write("%s%s = %.6g\n" % (prefix, name, value))
        sys.stdout.flush()

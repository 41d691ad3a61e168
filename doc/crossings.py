# ----------------------------------------------------------------------------
#  crossings.py    tables of the corner crossings' block figures
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "crossings.toml"
LIMITS = (ROOT / "signoff" / "snib.limits.toml", ROOT / "signoff" / "snib.toml")
FIGURE = re.compile(r"^([a-z]\w*) = (\S+)$")
LOOSE_FIGURE = re.compile(r"^\w+\s*=")
FAILURE = "blocks bench failed: "
TIME = re.compile(r"^([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system$")
EXIT = re.compile(r"^Command (exited with non-zero status|terminated by signal) \d+$")
PASSIVES = {None: "nominal", "high": "high", "low": "low"}


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Reading
# ----------------------------------------------------------------------------

def read_corners(path=CONFIG):
    """Crossing corners of the configuration, in its order, without tt."""
    config = tomllib.loads(pathlib.Path(path).read_text())
    return [corner for corner in config["corner"] if corner["name"] != "tt"]


def read_rows(paths=LIMITS):
    """Rows on a blocks figure that hold at every corner."""
    rows = []
    for path in paths:
        for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench != "blocks" or "corners" in row:
                continue
            if "min" not in row and "max" not in row:
                raise CrossingError("row %s has no limit" % row["name"])
            rows.append({"name": row["name"], "figure": figure, "min": row.get("min"),
                         "max": row.get("max"), "unit": row.get("unit", "")})
    return rows


def parse_log(text):
    """Figures and the bench's error message from a command log."""
    figures, failure = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(FAILURE):
            failure = line[len(FAILURE):]
            continue
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise CrossingError("figure line not understood: %r" % line) from None
        elif LOOSE_FIGURE.match(line):
            raise CrossingError("figure line not understood: %r" % line)
    return figures, failure


def parse_time(text):
    """Wall and CPU minutes from the time file of a run."""
    lines = text.strip().splitlines()
    match = TIME.match(lines[-1]) if lines else None
    if not match or not all(EXIT.match(line) for line in lines[:-1]):
        raise CrossingError("time file not understood: %r" % text.strip()[:80])
    wall, user, system = (float(value) for value in match.groups())
    return wall / 60, (user + system) / 60


def read_run(folder, name):
    """One corner's figures, result and time from its make crossings folder."""
    folder = pathlib.Path(folder)
    spec = folder / name / "spec" / "blocks" / name
    log = spec / "command.log"
    timing = folder / (name + ".time")
    for path in (log, timing):
        if not path.is_file():
            raise CrossingError("%s is missing" % path)
    figures, failure = parse_log(log.read_text(errors="replace"))
    if failure is None and not (spec / "model" / "params.json").is_file():
        failure = "no model parameters were written"
    wall, cpu = parse_time(timing.read_text())
    return {"figures": figures, "failure": failure, "wall_min": wall, "cpu_min": cpu}


# ----------------------------------------------------------------------------
#  Judging
# ----------------------------------------------------------------------------

def misses(row, value):
    """Whether a printed figure lies outside its row's limits."""
    if row["min"] is not None and value < row["min"]:
        return True
    return row["max"] is not None and value > row["max"]


def limit_text(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        text = "%g" % low if low == high else "%g to %g" % (low, high)
    elif low is not None:
        text = "at least %g" % low
    else:
        text = "at most %g" % high
    return (text + " " + row["unit"]).strip()


def number(value):
    return "%.4g" % value


def find_misses(rows, corners, runs):
    """(corner, row, value or None) for every row missed or not printed."""
    found = []
    for corner in corners:
        if corner["name"] not in runs:
            continue
        figures = runs[corner["name"]]["figures"]
        for row in rows:
            value = figures.get(row["figure"])
            if value is None or misses(row, value):
                found.append((corner["name"], row, value))
    return found


# ----------------------------------------------------------------------------
#  Writing
# ----------------------------------------------------------------------------

def table(widths, header, lines):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for cells in [header] + lines:
        out.append("   * - " + cells[0])
        out += ["     - " + cell for cell in cells[1:]]
    return out + [""]


def render(corners, rows, runs):
    names = [corner["name"] for corner in corners if corner["name"] in runs]
    out = ["..",
           "   " + "-" * 76,
           "    crossings_figures.rst    written by doc/crossings.py from make crossings",
           "   " + "-" * 76,
           ""]

    out += ["2.1 Runs", "--------", "",
            "Each corner below was run once by make crossings. Times are those of the whole run.", ""]
    lines = []
    for corner in corners:
        run = runs.get(corner["name"])
        if run is None:
            result, wall, cpu = "not run", "", ""
        else:
            result = "finished" if run["failure"] is None else "stopped: " + run["failure"]
            wall, cpu = "%.1f" % run["wall_min"], "%.1f" % run["cpu_min"]
        lines.append([corner["name"], corner["process"], "%.2f V" % corner["vdd"],
                      "%g C" % corner["temp"], PASSIVES[corner.get("res")], result, wall, cpu])
    out += table([14, 8, 8, 10, 10, 26, 10, 10],
                  ["Corner", "Process", "VDD", "Temperature", "Passives", "Result",
                   "Wall (min)", "CPU (min)"], lines)

    out += ["2.2 Rows", "--------", "",
            "The table below gives each row's figure at every crossing. A figure outside its "
            "limit is marked miss, and a figure the run did not print is marked none.", ""]
    lines = []
    for row in rows:
        cells = [row["name"], row["figure"], limit_text(row)]
        for name in names:
            value = runs[name]["figures"].get(row["figure"])
            if value is None:
                cells.append("none")
            else:
                cells.append(number(value) + (" miss" if misses(row, value) else ""))
        lines.append(cells)
    out += table([16, 16, 12] + [8] * len(names), ["Row", "Figure", "Limit"] + names, lines)

    judged = {row["figure"] for row in rows}
    others = []
    for name in names:
        for figure in runs[name]["figures"]:
            if figure not in judged and figure not in others:
                others.append(figure)
    out += ["2.3 Other figures", "-----------------", "",
            "The bench also printed the figures below, which no row holds. A name ends in "
            "its unit where it has one.", ""]
    lines = []
    for figure in others:
        cells = [figure]
        for name in names:
            value = runs[name]["figures"].get(figure)
            cells.append("none" if value is None else number(value))
        lines.append(cells)
    out += table([24] + [8] * len(names), ["Figure"] + names, lines)

    found = find_misses(rows, corners, runs)
    out += ["2.4 Misses", "----------", ""]
    if not found:
        out += ["No run missed a row.", ""]
    else:
        out += ["The table below repeats every miss of section 2.2, corner by corner.", ""]
        lines = [[name, row["name"], "none" if value is None else number(value), limit_text(row)]
                 for name, row, value in found]
        out += table([20, 30, 20, 30], ["Corner", "Row", "Figure", "Limit"], lines)
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the out folder of make crossings")
    parser.add_argument("output", help="the reStructuredText file to write")
    parser.add_argument("--corners", help="only these corners, with commas between them; "
                        "the others are listed as not run")
    args = parser.parse_args(argv)

    try:
        corners = read_corners()
        rows = read_rows()
        chosen = [corner["name"] for corner in corners]
        if args.corners:
            chosen = args.corners.split(",")
            unknown = set(chosen) - {corner["name"] for corner in corners}
            if unknown:
                raise CrossingError("no such crossing corner: %s" % ", ".join(sorted(unknown)))
        runs = {name: read_run(args.folder, name) for name in chosen}
    except CrossingError as error:
        print("crossings: %s" % error, file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(render(corners, rows, runs))

    for name, row, value in find_misses(rows, corners, runs):
        shown = "none" if value is None else number(value)
        print("%s %s %s against %s" % (name, row["name"], shown, limit_text(row)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
#  cpu_table.py    CPU minutes of each bench and corner of a sign-off run
# ----------------------------------------------------------------------------
#  python3 doc/cpu_table.py build/signoff/snib [more run folders]
#
#  Every bench prints its CPU time last, as bench_cpu_s, into the
#  command.log of its run folder, .../spec/BENCH/CORNER/ or
#  .../spec/BENCH/CORNER_sample_N/. This sums them by part of the run (the
#  spec checks, or a planted fault), bench and corner, and prints a Markdown
#  table in minutes. A run folder without its figure fails.

import collections
import pathlib
import re
import sys

FIGURE = re.compile(r"^bench_cpu_s\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"^(.+)_sample_\d+$")


class TableError(RuntimeError):
    pass


def run_cpu(log):
    """The one bench_cpu_s of a command.log, in seconds."""
    found = [float(match.group(1)) for line in pathlib.Path(log).read_text().splitlines()
             for match in [FIGURE.match(line.strip())] if match]
    if len(found) != 1:
        raise TableError("%s holds %d bench_cpu_s lines, one expected" % (log, len(found)))
    if found[0] < 0:
        raise TableError("%s gives a negative CPU time" % log)
    return found[0]


def collect(root):
    """{(part, bench, corner): (seconds, runs)} over every command.log under root."""
    root = pathlib.Path(root)
    logs = sorted(root.rglob("command.log"))
    if not logs:
        raise TableError("no command.log under %s" % root)
    table = collections.defaultdict(lambda: [0.0, 0])
    for log in logs:
        parts = log.relative_to(root).parts
        if len(parts) < 4 or parts[-4] != "spec":
            raise TableError("%s is not in a spec/BENCH/RUN folder" % log)
        part = "/".join(parts[:-4]) or "spec"
        bench, run = parts[-3], parts[-2]
        match = SAMPLE.match(run)
        corner = match.group(1) if match else run
        entry = table[(part, bench, corner)]
        entry[0] += run_cpu(log)
        entry[1] += 1
    return {key: tuple(value) for key, value in table.items()}


def markdown(table, title):
    lines = ["| %s | Bench | Corner | Runs | CPU minutes |" % title, "|---|---|---|---|---|"]
    total = 0.0
    for (part, bench, corner), (seconds, runs) in sorted(table.items()):
        lines.append("| %s | %s | %s | %d | %.1f |" % (part, bench, corner, runs, seconds / 60))
        total += seconds
    lines.append("| all | | | %d | %.1f |" % (sum(runs for _, runs in table.values()),
                                              total / 60))
    return "\n".join(lines)


def main(argv):
    if not argv:
        raise TableError("usage: cpu_table.py RUN_FOLDER [RUN_FOLDER ...]")
    for root in argv:
        print(markdown(collect(root), pathlib.Path(root).name))
        print()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TableError, OSError) as error:
        sys.exit("cpu_table: %s" % error)

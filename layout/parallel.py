# ----------------------------------------------------------------------------
#  parallel.py    folds identical parallel devices of an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def fold(text, cell):
    """The netlist with every set of subcircuit instances in cell that share
    nodes, model and parameters written once with m=N.

    Such devices are exactly in parallel and alike, so one instance with a
    multiplier simulates the same and costs one model evaluation instead of N.
    Capacitors, resistors and instances that already carry m= are left alone.
    """
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError("%d subcircuits named %s" % (len(starts), cell))
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise NetlistError("subcircuit %s has no .ends" % cell)
    stop = ends[0]

    groups, order, kept = {}, [], []
    for line in lines[start + 1:stop]:
        fields = line.split()
        if not fields or not fields[0][0] in "xX":
            kept.append(line)
            continue
        if any(field.lower().startswith("m=") for field in fields):
            kept.append(line)
            continue
        if len(fields) < 3:
            raise NetlistError("instance without nodes: %r" % line[:80])
        key = tuple(fields[1:])
        if key not in groups:
            groups[key] = [fields[0], 0]
            order.append(key)
        groups[key][1] += 1

    folded = []
    for key in order:
        name, count = groups[key]
        line = " ".join((name,) + key)
        folded.append(line + (" m=%d" % count if count > 1 else ""))
    return "\n".join(lines[:start + 1] + folded + kept + lines[stop:]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args()
    text = pathlib.Path(args.source).read_text()
    try:
        result = fold(text, args.cell)
    except NetlistError as error:
        print("%s: %s" % (args.source, error), file=sys.stderr)
        sys.exit(1)
    pathlib.Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.target).write_text(result)


if __name__ == "__main__":
    main()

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


def transistor_key(fields):
    """Nodes, model and sorted parameters of a MOS instance, drain first in
    name order.

    The kit's MOS models are symmetric, so a finger drawn source-first is
    the same device as its neighbour once ad, pd swap with as, ps.
    """
    drain, gate, source, body, model = fields[1:6]
    try:
        params = dict(field.split("=", 1) for field in fields[6:])
    except ValueError:
        raise NetlistError("unparsed parameter in %r" % " ".join(fields)[:80])
    if (source, params.get("as"), params.get("ps")) < (drain, params.get("ad"), params.get("pd")):
        drain, source = source, drain
        for one, other in (("ad", "as"), ("pd", "ps")):
            params[one], params[other] = params.get(other), params.get(one)
            if params[one] is None:
                del params[one]
            if params[other] is None:
                del params[other]
    return (drain, gate, source, body, model) + tuple(
        "%s=%s" % (name, params[name]) for name in sorted(params))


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
        if len(fields) > 5 and "fet" in fields[5].lower():
            key = transistor_key(fields)
        else:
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

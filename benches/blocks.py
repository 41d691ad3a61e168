# ----------------------------------------------------------------------------
#  blocks.py    block benches of every analog block at one corner
# ----------------------------------------------------------------------------

import dataclasses
import sys

import amplitude
import dividers
import measure
import model
import noise
import pump
import pushing
import reference
import sim
import support
import varactor
import vco

PARTS = (("reference", reference), ("support", support), ("vco", vco), ("pushing", pushing),
         ("amplitude", amplitude), ("varactor", varactor), ("dividers", dividers),
         ("pump", pump), ("model", model), ("noise", noise))


def main():
    ctx = sim.Context.from_env()
    measured = {}

    # later parts read the figures and files of the earlier ones
    for name, part in PARTS:
        figures = part.run(dataclasses.replace(ctx, workdir=ctx.workdir / name,
                                               figures=dict(measured)))
        sim.report(figures)
        measured.update(figures)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print("blocks bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

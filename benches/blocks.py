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

# Each stage reads the figures and files of the stages before it. The chains
# of one stage share nothing, so they run side by side when SNIB_JOBS allows
# more than one run, and each chain runs its parts one after the other.
STAGES = ((("reference", reference),),
          (("support", support),),
          (("vco", vco),),
          ((("pushing", pushing),),
           (("amplitude", amplitude),),
           (("varactor", varactor), ("dividers", dividers), ("pump", pump), ("model", model),
            ("noise", noise))))


def run_chain(ctx, chain, measured):
    """Parts one after the other, each seeing the figures of those before."""
    measured = dict(measured)
    found = {}
    for name, part in chain:
        with sim.step("%s part" % name):
            figures = part.run(dataclasses.replace(ctx, workdir=ctx.workdir / name,
                                                   figures=dict(measured)))
        sim.report(figures)
        measured.update(figures)
        found.update(figures)
    return found


def run_stage(ctx, stage, measured):
    """A stage is one chain, or a tuple of chains run side by side."""
    if isinstance(stage[0][0], str):
        return run_chain(ctx, stage, measured)
    found = {}
    with sim.pool(len(stage)) as pool:
        jobs = [pool.submit(run_chain, ctx, chain, measured) for chain in stage]
        for job in jobs:
            found.update(job.result())
    return found


def main():
    ctx = sim.Context.from_env()
    measured = {}
    for stage in STAGES:
        measured.update(run_stage(ctx, stage, measured))
    sim.report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print("blocks bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

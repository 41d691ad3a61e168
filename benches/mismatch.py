# ----------------------------------------------------------------------------
#  mismatch.py    tap and tail of the VCO under device mismatch
# ----------------------------------------------------------------------------

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import amplitude  # noqa: E402
import measure    # noqa: E402
import sim        # noqa: E402
import window     # noqa: E402

# The pair is a source from the tap to the tail's drain, so the tap carries
# the tail current at the drain voltage the pair leaves.
PAIR_DROP = 0.66


def deck(ctx):
    """bias, qref, tap_reg, amp_reg and vco_tail, vint held at each end of its range."""
    ends = []
    for label, level in (("floor", amplitude.VINT_LOW), ("ceiling", amplitude.VINT_HIGH)):
        ends.append("alter vhold dc = %.5f\nop\n"
                    "let %s_vtap = v(vtap)\nlet %s_tail = i(vpair) * 1e3\n"
                    "print %s_vtap %s_tail\n" % (level, label, label, label, label))
    return f"""* tap and tail at the ends of the amplitude loop's range
{ctx.includes()}
vdd    vdd  0 {ctx.vdd}
ven    en   0 {ctx.vdd}
{window.references()}xtap   vdd 0 ib_reg vq vtap tap_reg
xamp   vtap vtap vtap vq ibase itail en vdd 0 amp_reg
vhold  {amplitude.VINT} 0 {amplitude.VINT_LOW:.5f}
xtail  tail itail en 0 vco_tail
vpair  vtap tail {PAIR_DROP}
* Without the nodeset, an op that follows the last one can settle with the
* tail line's output below ground, a state no supply can hold.
.nodeset v(itail)=0.8
.options gminsteps=0
.control
op
let vq_level = v(vq)
print vq_level
{"".join(ends)}.endc
.end
"""


def figures(found):
    """The tap at the tail's ceiling and floor, the tail's two ends and their ratio."""
    vq, floor_vtap, floor_tail, ceiling_vtap, ceiling_tail = sim.need(
        found, "vq_level", "floor_vtap", "floor_tail", "ceiling_vtap", "ceiling_tail")
    if not (floor_tail > 0 and ceiling_tail > 0):
        raise measure.MeasureError("tail currents %.4g and %.4g mA are not both positive"
                                   % (floor_tail, ceiling_tail))
    return {
        "mismatch_vq_v": vq,
        "mismatch_vtap_floor_v": floor_vtap,
        "mismatch_vtap_ceiling_v": ceiling_vtap,
        "mismatch_tail_floor_ma": floor_tail,
        "mismatch_tail_ceiling_ma": ceiling_tail,
        "mismatch_tail_authority": ceiling_tail / floor_tail,
    }


def main():
    ctx = sim.Context.from_env()
    with sim.step("mismatch deck"):
        found = sim.values(sim.run(deck(ctx), "mismatch", ctx.workdir))
    sim.report(figures(found))
    sim.report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print("mismatch bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

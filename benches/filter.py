# ----------------------------------------------------------------------------
#  filter.py    loop filter and pump against the design's VCO gain
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import model    # noqa: E402
import pump     # noqa: E402
import sim      # noqa: E402

# design values of the VCO side, so the bench needs no oscillator
KVCO_DESIGN = 100e6
VCTRL_LOAD  = 0.60e-12
DELAY       = 0.5 / model.F_REF


def elements(found):
    """R1, C1, C2, R3 and lf's own C3 from the pump part's filter deck."""
    r3, low_re, low_im, high_re, high_im, c3_im = sim.need(
        found, "r3", "y_low_re", "y_low_im", "y_high_re", "y_high_im", "y_c3_im")
    r1, c1, c2 = pump.filter_values(complex(low_re, low_im), pump.F_LOW,
                                    complex(high_re, high_im), pump.F_HIGH, r3)
    c3 = c3_im / (2 * math.pi * pump.F_C3)
    if not c3 > 0:
        raise measure.MeasureError("C3 of %.4g F is not positive" % c3)
    return r1, c1, c2, r3, c3


def pump_current(found):
    """Mean of up and down at the window's middle, in A."""
    up, down = pump.pump_currents(found)["mid"]
    if not (up > 0 and down > 0):
        raise measure.MeasureError("pump currents %.4g and %.4g uA are not both positive"
                                   % (up, down))
    return (up + down) / 2 * 1e-6


def figures(icp, values, kvco=KVCO_DESIGN, load=VCTRL_LOAD, delay=DELAY):
    r1, c1, c2, r3, c3 = values
    bandwidth, margin = model.loop_figures((r1, c1, c2, r3, c3 + load), icp, kvco, delay)
    return {
        "filter_icp_ua": icp * 1e6,
        "filter_r1_kohm": r1 / 1e3,
        "filter_c1_pf": c1 * 1e12,
        "filter_c2_pf": c2 * 1e12,
        "filter_r3_kohm": r3 / 1e3,
        "filter_c3_pf": c3 * 1e12,
        "filter_bw_mhz": bandwidth / 1e6,
        "filter_phase_margin_deg": margin,
    }


def run(ctx):
    """The pump's current match, then the loop figures. A pump that does not
    both source and sink has no loop figures: the bench says why on stderr
    and prints the match alone, so the filter rows read no value and fail
    while the match row reads its figure."""
    with sim.step("pump currents"):
        currents = sim.values(sim.run(pump.current_deck(ctx), "filter_currents", ctx.workdir))
    found = {"filter_icp_mismatch_pct": pump.mismatch_pct(pump.pump_currents(currents).values())}
    with sim.step("filter network"):
        network = sim.values(sim.run(pump.filter_deck(ctx), "filter_network", ctx.workdir))
    try:
        icp = pump_current(currents)
    except measure.MeasureError as error:
        print("filter bench: no loop figures: %s" % error, file=sys.stderr)
        return found
    found.update(figures(icp, elements(network)))
    return found


if __name__ == "__main__":
    try:
        sim.report(run(sim.Context.from_env()))
        sim.report_cpu()
    except (sim.SimError, measure.MeasureError) as error:
        print("filter bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

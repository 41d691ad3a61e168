# ----------------------------------------------------------------------------
#  plots.py    datasheet plots from the bench outputs
# ----------------------------------------------------------------------------

import csv
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def tuning_curves(source, target):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        with open(source / ("vco_curves_%s.csv" % corner)) as handle:
            rows = [row for row in csv.DictReader(handle)]
        # the first rows of a band are its trimmed curve, the last two its nominal code
        trims = {}
        for row in rows:
            trims.setdefault(int(row["band"]), int(row["trim"]))
        for band in sorted(trims):
            points = sorted((float(row["vctrl_v"]), float(row["freq_hz"]))
                            for row in rows if int(row["band"]) == band
                            and int(row["trim"]) == trims[band])
            vctrl, frequency = zip(*points)
            axis.plot(vctrl, np.asarray(frequency) / 1e9, linewidth=0.8)
        axis.axhspan(3.13, 3.27, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle("VCO tuning curves of 16 bands after trim (schematic, blocks bench)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(target / "vco_curves.png", dpi=90)


def lock_transient(source, target):
    data = loop.load(source / "lock_tt.txt")
    edges, errors = loop.phase_errors(data["time"], data["clk_ref"], data["fb"], 0.9)
    period = 1 / loop.F_REF
    starts = np.arange(data["time"][0], data["time"][-1] - period, period)
    means = [np.mean(data["vctrl"][(data["time"] >= start) & (data["time"] < start + period)])
             for start in starts]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot((starts + period / 2) * 1e6, means, linewidth=0.8)
    upper.set_ylabel("vctrl, mean a cycle (V)")
    lower.plot(edges * 1e6, errors * 1e12, ".", markersize=2)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us)")
    lower.axhline(40, color="0.6", linewidth=0.6)
    lower.axhline(-40, color="0.6", linewidth=0.6)
    figure.suptitle("Lock from a 0.5 ns phase step at tt (schematic, loop bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target / "lock_transient.png", dpi=90)


if __name__ == "__main__":
    source, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    tuning_curves(source, target)
    lock_transient(source, target)

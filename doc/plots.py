# ----------------------------------------------------------------------------
#  plots.py    datasheet plots from the bench outputs
# ----------------------------------------------------------------------------

import csv
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.collections  # noqa: E402
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
import loop      # noqa: E402
import model     # noqa: E402
import settling  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def tuning_curves(source, target):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        curves = model.read_curves(source / ("vco_curves_%s.csv" % corner))
        for band in sorted(curves):
            axis.plot(curves[band]["vctrl"], curves[band]["freq"] / 1e9, linewidth=0.8)
        axis.axhspan(3.13, 3.27, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle("VCO tuning curves of 16 bands after trim (extracted core, blocks bench)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(target / "vco_curves.png", dpi=90)


def lock_transient(source, target):
    data = settling.load_settling(source / "lock_tt.txt")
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
    figure.suptitle("Lock from a 0.5 ns phase step at tt (loop bench, settling run: transistor pump\n"
                    "and filter, behavioural oscillator and dividers)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target / "lock_transient.png", dpi=90)


def phase_noise(source, target):
    with open(source / "phase_noise_tt.csv") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit("phase_noise_tt.csv holds no rows")
    freq = np.array([float(row["freq_hz"]) for row in rows])
    labels = [name[: -len("_dbc_hz")] for name in rows[0] if name.endswith("_dbc_hz")]
    colours = iter(plt.get_cmap("tab20").colors)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for label in labels:
        # a line of a part is drawn thin and dashed under its part
        line = any(label.startswith(part + "_") for part in labels if part != label)
        axis.semilogx(freq, [float(row[label + "_dbc_hz"]) for row in rows], label=label,
                      linewidth=1.6 if label == "total" else 0.7 if line else 1.0,
                      linestyle="--" if line else "-",
                      color="black" if label == "total" else next(colours))
    axis.set_xlabel("offset from 3.2 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_xlim(freq[0], freq[-1])
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left", ncol=2)
    figure.suptitle("Output phase noise by source at tt, estimated from .noise and the VCO's "
                    "ISF (model)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target / "phase_noise.png", dpi=80)


def core_layout(target):
    import klayout.db as db
    import vco_core

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("vco_core")
    vco_core.draw(layout, cell)
    layers = [(vco_core.NWELL, "#b8e0b0"), (vco_core.DIFF, "#40a040"), (vco_core.TAP, "#a0a000"),
              (vco_core.POLY, "#d03030"), (vco_core.MET1, "#4060ff"), (vco_core.MET2, "#c040c0"),
              (vco_core.MET3, "#30b0b0"), (vco_core.CAPM, "#a07000"), (vco_core.MET5, "#606060")]
    figure, axis = plt.subplots(figsize=(6, 6.4))
    for layer, colour in layers:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        region.merge()
        shapes = [[(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()]
                  for polygon in region.each()]
        axis.add_collection(matplotlib.collections.PolyCollection(
            shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    box = cell.dbbox()
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title("vco_core as drawn by make layout, %.0f x %.0f um (layout)" % (box.width(), box.height()),
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(target / "vco_core_layout.png", dpi=90)


if __name__ == "__main__":
    source, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    tuning_curves(source, target)
    lock_transient(source, target)
    phase_noise(source, target)
    core_layout(target)

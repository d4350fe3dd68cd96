# ----------------------------------------------------------------------------
# plot.py
# PNG view of the drawn multiplier core
# ----------------------------------------------------------------------------

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layers drawn, bottom first: (layer, datatype), colour, opacity
STYLE = [
    ((64, 20), "#b0b0b0", 0.25),   # nwell
    ((65, 20), "#2ca02c", 0.6),    # diff
    ((65, 44), "#17becf", 0.6),    # tap
    ((66, 20), "#d62728", 0.7),    # poly
    ((67, 20), "#9467bd", 0.35),   # li
    ((68, 20), "#1f77b4", 0.35),   # met1
    ((69, 20), "#ff7f0e", 0.35),   # met2
    ((70, 20), "#8c564b", 0.35),   # met3
    ((89, 44), "#e377c2", 0.35),   # capm
    ((71, 20), "#7f7f7f", 0.25),   # met4
    ((72, 20), "#bcbd22", 0.3),    # met5
]


def main(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(8, 5), dpi=110)
    for (layer, datatype), colour, alpha in STYLE:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.labels:
        if label.texttype == 5 and label.text in ("RF", "VOUT", "VSS"):
            axes.annotate(label.text, label.origin, fontsize=8, weight="bold")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"multiplier core, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

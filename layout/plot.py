# generates doc/layout.png and doc/vco_layout.png from the drawn cores, see make plots
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom first: (gds layer, datatype), name, colour, opacity
LAYERS = (
    ((64, 20), "nwell", "#c7c7c7", 0.3),
    ((65, 44), "tap", "#1b7837", 0.6),
    ((65, 20), "diff", "#5aae61", 0.6),
    ((66, 20), "poly", "#d73027", 0.7),
    ((67, 20), "li", "#8c6bb1", 0.35),
    ((68, 20), "met1", "#2166ac", 0.35),
    ((69, 20), "met2", "#e08214", 0.45),
    ((70, 20), "met3", "#01665e", 0.35),
    ((89, 44), "capm", "#fee090", 0.5),
    ((71, 20), "met4", "#b2182b", 0.25),
)
LABEL_LAYERS = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUTPUT.png")
    library = gdstk.read_gds(sys.argv[1])
    top = library.top_level()
    if len(top) != 1:
        sys.exit(f"{sys.argv[1]}: expected one top cell, found {len(top)}")
    cell = top[0]
    polygons = cell.get_polygons()
    if not polygons:
        sys.exit(f"{sys.argv[1]}: no shapes")

    figure, axes = plt.subplots(figsize=(9.0, 6.2))
    for key, name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                           label=name))

    # port names, one per port
    seen = set()
    for label in cell.get_labels():
        if (label.layer, label.texttype) in LABEL_LAYERS and label.text not in seen:
            seen.add(label.text)
            x, y = label.origin
            axes.annotate(label.text, (x, y), fontsize=8, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "black", "lw": 0.5})

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, drawn by layout/{cell.name}.py, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=110)


if __name__ == "__main__":
    main()

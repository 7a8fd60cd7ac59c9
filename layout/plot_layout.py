# ==============================================================================
# plot_layout.py  PNG view of a drawn cell
# ==============================================================================
"""Draw the main layers of a GDS top cell into a small PNG.

    python3 layout/plot_layout.py build/gds/kf_array.gds doc/kf_array_layout.png
"""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# name, layer and datatype, colour, opacity; drawn bottom up
LAYERS = [
    ("Activ",   (1, 0),   "#2e8b57", 0.55),
    ("GatPoly", (5, 0),   "#d62728", 0.60),
    ("PolyRes", (128, 0), "#ff9896", 0.70),
    ("Metal1",  (8, 0),   "#1f77b4", 0.35),
    ("Metal2",  (10, 0),  "#9467bd", 0.35),
    ("Metal3",  (30, 0),  "#17becf", 0.45),
    ("Metal4",  (50, 0),  "#bcbd22", 0.45),
    ("Metal5",  (67, 0),  "#8c564b", 0.20),
    ("MIM",     (36, 0),  "#e377c2", 0.25),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=float, default=11.0, help="inches")
    parser.add_argument("--dpi", type=int, default=130)
    args = parser.parse_args(argv)
    try:
        library = gdstk.read_gds(args.gds)
    except (OSError, RuntimeError) as error:
        sys.exit(f"plot_layout: {args.gds}: {error}")
    tops = library.top_level()
    if len(tops) != 1:
        sys.exit(f"plot_layout: {args.gds} has {len(tops)} top cells")
    top = tops[0]

    (x0, y0), (x1, y1) = top.bounding_box()
    height = args.width * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(args.width, height + 0.9))
    shown = []
    for name, (layer, datatype), colour, alpha in LAYERS:
        shapes = top.get_polygons(layer=layer, datatype=datatype)
        if shapes:
            axes.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
            shown.append(Patch(facecolor=colour, alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} um x {y1 - y0:.0f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(handles=shown, loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=len(shown),
                fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=args.dpi)


if __name__ == "__main__":
    main()

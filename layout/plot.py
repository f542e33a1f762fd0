# Block layout picture
#
# Made by: make layout-plots, which runs python3 layout/plot.py build/gds/BLOCK.gds doc/BLOCK_layout.png

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order and colours: wells and implants first, metals last
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9", 0.6),
    ((14, 0), "pSD", "#fff3c4", 0.5),
    ((1, 0), "Activ", "#4caf50", 0.8),
    ((5, 0), "GatPoly", "#e53935", 0.8),
    ((28, 0), "SalBlock", "#ffab91", 0.5),
    ((8, 0), "Metal1", "#1e88e5", 0.45),
    ((10, 0), "Metal2", "#8e24aa", 0.45),
    ((30, 0), "Metal3", "#fb8c00", 0.6),
    ((50, 0), "Metal4", "#00897b", 0.45),
    ((67, 0), "Metal5", "#6d4c41", 0.35),
    ((36, 0), "MIM", "#90a4ae", 0.6),
    ((126, 0), "TopMetal1", "#fdd835", 0.35),
]


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pucsen_core.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/pucsen_core_layout.png"
    print(f"plot: reading {source}")
    library = gdstk.read_gds(source)
    top = library.top_level()[0]
    polygons = top.get_polygons()

    # size the figure to the block's outline
    (left, bottom), (right, top_y) = top.bounding_box()
    aspect = (top_y - bottom + 4) / (right - left + 4)
    figure, axes = plt.subplots(figsize=(7.2, min(9.0, max(3.2, 7.2 * aspect + 1.2))), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    for label in top.labels:
        if label.texttype == 2:
            axes.annotate(label.text, label.origin, fontsize=5, ha="right", va="bottom", rotation=90)

    axes.set_xlim(left - 2, right + 2)
    axes.set_ylim(bottom - 2, top_y + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {right - left:.1f} x {top_y - bottom:.1f} um")
    axes.legend(loc="upper right", fontsize=6, ncol=2, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main()

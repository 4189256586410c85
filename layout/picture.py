"""Plot of a drawn cell from its GDS, layers coloured, for the documents.

    python3 layout/picture.py IN.gds OUT.png [x0 y0 x1 y1]
"""

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# bottom to top, with the colours of the usual layout view
LAYERS = [
    ("NWell", (31, 0), "#d8c47a", 0.35),
    ("Activ", (1, 0), "#2e9e3e", 0.55),
    ("pSD", (14, 0), "#c9a0dc", 0.12),
    ("ThickGateOx", (44, 0), "#999999", 0.10),
    ("GatPoly", (5, 0), "#d62828", 0.65),
    ("PolyRes", (128, 0), "#b5651d", 0.55),
    ("Metal1", (8, 0), "#2f6fd6", 0.45),
    ("Metal2", (10, 0), "#8c5cc8", 0.45),
    ("Metal3", (30, 0), "#e07b1f", 0.40),
    ("Metal4", (50, 0), "#1fa8a0", 0.45),
]


def main(source, target, window=None):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    box = top.dbbox()
    if window is None:
        window = (box.left - 1, box.bottom - 1, box.right + 1, box.top + 1)
    aspect = (window[3] - window[1]) / (window[2] - window[0])
    figure, axes = plt.subplots(figsize=(7.5 / max(aspect, 1.0) + 2.4, 7.5 * min(aspect, 1.0) + 1.0), dpi=100)
    for name, (layer, datatype), colour, alpha in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        polygons = []
        for polygon in region.each():
            points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.to_simple_polygon().each_point()]
            polygons.append(points)
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=alpha,
                                           label=name))
    axes.set_xlim(window[0], window[2])
    axes.set_ylim(window[1], window[3])
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {box.width():.0f} x {box.height():.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], [float(v) for v in sys.argv[3:7]] if len(sys.argv) > 3 else None)

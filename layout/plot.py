import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS DRAWN, bottom first
SHOWN = [
    ((14, 0), "pSD", "#f2d7a0"),
    ((5, 0), "GatPoly", "#d0473c"),
    ((28, 0), "SalBlock", "#7a4a9e"),
    ((1, 0), "Activ", "#3c9a46"),
    ((8, 0), "Metal1", "#2f63b8"),
    ((10, 0), "Metal2", "#b8862f"),
    ((30, 0), "Metal3", "#2fa6b8"),
    ((50, 0), "Metal4", "#9c9c9c"),
    ((67, 0), "Metal5", "#d94f8a"),
]


def plot(gds, png, cell_name="fold_core"):
    library = gdstk.read_gds(gds)
    cell = next(c for c in library.top_level() if c.name == cell_name)
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    figure, axes = plt.subplots(figsize=(12, 5), dpi=150)
    for key, name, colour in SHOWN:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=0.55,
                                               label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    plot(*sys.argv[1:])

"""Picture of the drawn core for the design notes, from the built GDS."""

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, colour, opacity; drawn bottom up
SHOWN = [
    ((31, 0), "#d9d9a0", 0.5),   # NWell
    ((1, 0), "#3c9c3c", 0.8),    # Activ
    ((5, 0), "#c83232", 0.9),    # GatPoly
    ((8, 0), "#3264c8", 0.5),    # Metal1
    ((10, 0), "#c8a032", 0.5),   # Metal2
    ((30, 0), "#8c32c8", 0.5),   # Metal3
    ((50, 0), "#32a0a0", 0.6),   # Metal4
    ((67, 0), "#c86432", 0.4),   # Metal5
    ((36, 0), "#202020", 0.7),   # MIM
    ((126, 0), "#a0a0a0", 0.3),  # TopMetal1
]


def draw(axis, path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()[0]
    for number, colour, alpha in SHOWN:
        index = layout.find_layer(*number)
        if index is None:
            continue
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in db.Region(top.begin_shapes_rec(index)).merged().each()]
        axis.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
    box = top.dbbox()
    axis.set_xlim(box.left - 1, box.right + 1)
    axis.set_ylim(box.bottom - 1, box.top + 1)
    axis.set_aspect("equal")
    axis.set_title(f"{top.name}, {box.width():.1f} x {box.height():.1f} um", fontsize=9)
    axis.tick_params(labelsize=7)


def main(paths, out):
    figure, axes = plt.subplots(1, len(paths), figsize=(13, 3.0))
    for axis, path in zip(axes, paths):
        draw(axis, path)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:-1], sys.argv[-1])

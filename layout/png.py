import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# drawn layers, bottom up
LAYERS = [
    ("diff", (65, 20), "#3cb043"),
    ("tap", (65, 44), "#a0522d"),
    ("poly", (66, 20), "#d62728"),
    ("li", (67, 20), "#9467bd"),
    ("met1", (68, 20), "#1f77b4"),
    ("met2", (69, 20), "#e377c2"),
    ("met3", (70, 20), "#17becf"),
    ("met4", (71, 20), "#bcbd22"),
    ("capm", (89, 44), "#ff7f0e"),
    ("met5", (72, 20), "#7f7f7f"),
]
WIDTH_PX = 900
DPI = 100
LEGEND = 0.3  # inches under the drawing


def main(source, target):
    top = gdstk.read_gds(source).top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = top.bounding_box()

    width = WIDTH_PX / DPI
    drawing = 0.98 * width * (y1 - y0) / (x1 - x0)
    height = drawing + LEGEND + 0.1
    figure = plt.figure(figsize=(width, height), dpi=DPI)
    axes = figure.add_axes((0.01, LEGEND / height, 0.98, drawing / height))
    for name, layer, colour in LAYERS:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=0.55))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")

    # legend
    handles = [Patch(facecolor=colour, alpha=0.55, label=name) for name, layer, colour in LAYERS if layer in shapes]
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), frameon=False, fontsize=8,
                  handlelength=1.2, columnspacing=1.2)
    figure.savefig(target, dpi=DPI)


if __name__ == "__main__":
    main(*sys.argv[1:3])

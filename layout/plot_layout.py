"""Plan view of a GDS cell as a small PNG: the whole cell, and its transistor rows enlarged."""
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom up, with their colours; contacts and implants are left out
LAYERS = [((64, 20), "#d8d8a0"), ((65, 20), "#3fa34d"), ((65, 44), "#8fd18f"), ((66, 20), "#d03030"),
          ((86, 20), "#f0c0c0"), ((67, 20), "#9a6fd0"), ((68, 20), "#3060d0"), ((69, 20), "#d070d0"),
          ((70, 20), "#30b0b0"), ((89, 44), "#808080"), ((71, 20), "#e0a030")]

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("--cell", required=True)
parser.add_argument("--out", required=True)
args = parser.parse_args()

cell = {one.name: one for one in gdstk.read_gds(args.gds).cells}[args.cell]
shapes = {}
for polygon in cell.get_polygons():
    shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

devices = [point for key in ((65, 20), (65, 44)) for points in shapes.get(key, []) for point in points]
xs, ys = [x for x, _ in devices], [y for _, y in devices]
(x0, y0), (x1, y1) = cell.bounding_box()
windows = [("whole cell", (x0, y0, x1, y1)),
           ("transistor rows", (min(xs) - 2, min(ys) - 2, max(xs) + 2, max(ys) + 2))]

figure, panels = plt.subplots(1, 2, figsize=(10, 5), dpi=100)
for axes, (title, (left, bottom, right, top)) in zip(panels, windows):
    for key, colour in LAYERS:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=0.55))
    for label in cell.labels:
        x, y = label.origin
        if label.layer in (70, 71) and left <= x <= right and bottom <= y <= top:
            axes.text(x, y, label.text, fontsize=5, rotation=90, ha="center", va="center")
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_title(f"{args.cell}: {title}", fontsize=9)
panels[0].set_ylabel("y (um)")
figure.tight_layout()
figure.savefig(args.out)

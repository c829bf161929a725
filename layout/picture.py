"""Cells drawn side by side from their GDS, on one scale, with each cell's size and the share its diffusion covers.

    .venv/bin/python layout/picture.py --out doc/dense_cell.png CELL.gds TITLE [CELL.gds TITLE ...]
"""

import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
from matplotlib import patches, pyplot  # noqa: E402

# drawing order and colours, bottom first
LAYERS = (
    ("NWell", (31, 0), "#c8e6c9"),
    ("ThickGateOx", (44, 0), "none"),
    ("pSD", (14, 0), "#fff3b0"),
    ("Activ", (1, 0), "#66bb6a"),
    ("GatPoly", (5, 0), "#e53935"),
    ("Cont", (6, 0), "#212121"),
    ("Metal1", (8, 0), "#1e88e5"),
    ("Metal2", (10, 0), "#8e24aa"),
    ("Metal3", (30, 0), "#fb8c00"),
    ("Metal4", (50, 0), "#00897b"),
)
ALPHA = {"NWell": 0.6, "pSD": 0.5, "Activ": 0.8, "GatPoly": 0.7, "Cont": 1.0, "Metal1": 0.35, "Metal2": 0.35,
         "Metal3": 0.3, "Metal4": 0.3}


def read(path):
    """(cell, layout) of the top cell of one GDS."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"picture: cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"picture: {path} has {len(tops)} top cells, not one")
    return tops[0], layout


def region(cell, layout, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def draw(axes, path, title, offset):
    cell, layout = read(path)
    box = cell.dbbox()
    scale = layout.dbu
    for name, number, colour in LAYERS:
        for polygon in region(cell, layout, number).each():
            points = [(point.x * scale - box.left + offset, point.y * scale - box.bottom) for point in polygon.each_point_hull()]
            axes.add_patch(patches.Polygon(points, closed=True, facecolor=colour, edgecolor=colour if colour != "none" else "#9e9e9e",
                                           alpha=ALPHA.get(name, 1.0), linewidth=0.3 if colour != "none" else 0.8,
                                           linestyle="-" if colour != "none" else "--"))
    activ = region(cell, layout, (1, 0)).area() * scale * scale
    area = box.width() * box.height()
    axes.add_patch(patches.Rectangle((offset, 0), box.width(), box.height(), fill=False, edgecolor="black", linewidth=0.8))
    axes.text(offset, box.height() + 0.4, f"{title}\n{box.width():.2f} x {box.height():.2f} um, {area:.1f} um2, "
              f"diffusion {100 * activ / area:.1f} %", fontsize=8, va="bottom")
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="the PNG to write")
    parser.add_argument("cells", nargs="+", help="pairs of GDS file and title")
    args = parser.parse_args()
    if len(args.cells) % 2:
        sys.exit("picture: give each GDS file with its title")
    figure, axes = pyplot.subplots(figsize=(12, 4))
    offset, tallest = 0.0, 0.0
    for path, title in zip(args.cells[::2], args.cells[1::2]):
        width, height = draw(axes, path, title, offset)
        offset += width + 1.5
        tallest = max(tallest, height)
    axes.set_xlim(-0.5, offset - 1.0)
    axes.set_ylim(-0.5, tallest + 1.6)
    axes.set_aspect("equal")

    # a figure 12 inches wide, as tall as the cells' shape asks
    figure.set_size_inches(12, min(9.0, max(3.0, 12 * (tallest + 2.1) / (offset - 0.5))))
    axes.set_xlabel("um")
    figure.tight_layout()
    figure.savefig(args.out, dpi=150)
    print(f"wrote {args.out}")


main()

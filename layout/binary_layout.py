"""The binary 6T cell, its 3 x 3 block and its 9 x 9 tiling, written as GDS with klayout.db beside their netlists.

llatrit/binary.py plans every box and label, and layout/dense_layout.py writes them.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from llatrit.gds import write  # noqa: E402
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from llatrit import binary, floorplan  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sizes", help="the 6T's device sizes, such as sizing/binary.toml")
    parser.add_argument("--out", required=True, help="folder of the GDS files")
    parser.add_argument("--netlists", help="folder of the SPICE netlists (default: the GDS folder)")
    parser.add_argument("--tile", action="store_true",
                        help="only the bare tile binary_tile, which has no ties and is drawn only for the pictures")
    args = parser.parse_args()
    if args.tile:
        try:
            drawing = binary.plan_tile(binary.load(args.sizes))[0]
        except (binary.SizeError, floorplan.PlanError) as error:
            sys.exit(f"binary layout: {error}")
        pathlib.Path(args.out).mkdir(parents=True, exist_ok=True)
        write(drawing, pathlib.Path(args.out))
        return
    try:
        sizes = binary.load(args.sizes)
        drawings = {"binary_cell": (binary.plan(sizes), 1),
                    "binary_tile_block": (binary.plan_block(sizes, 3, 3, "binary_tile_block")[0], 9),
                    "binary_tiling": (binary.plan_block(sizes, 9, 9, "binary_tiling")[0], 81)}
    except (binary.SizeError, floorplan.PlanError) as error:
        sys.exit(f"binary layout: {error}")
    netlists = {"binary_cell": binary.cell_netlist(sizes, args.sizes),
                "binary_tile_block": binary.block_netlist(sizes, 3, 3, "binary_tile_block", args.sizes),
                "binary_tiling": binary.block_netlist(sizes, 9, 9, "binary_tiling", args.sizes)}

    folder = pathlib.Path(args.out)
    spice = pathlib.Path(args.netlists or args.out)
    folder.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    _, pitch, _ = binary.plan_tile(sizes)
    print(f"binary tile pitch: {pitch.width:.3f} x {pitch.height:.3f} um, {pitch.width * pitch.height:.2f} um2; "
          f"{binary.area_per_bit(sizes):.2f} um2 a bit in an unbounded tiling; "
          f"cell ratio {binary.cell_ratio(sizes):.2f}")
    for name, (drawing, bits) in drawings.items():
        outline = drawing.outline()
        write(drawing, folder)
        print(f"{name}: {outline.width * outline.height / bits:.2f} um2 a bit")
        netlist = spice / f"{name}.spice"
        netlist.write_text(netlists[name])
        print(f"wrote {netlist}")


if __name__ == "__main__":
    main()

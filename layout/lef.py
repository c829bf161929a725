"""The LEF abstract of a drawn cell, read from its GDS with klayout.db.

Each port of the cell's subcircuit becomes a PIN: the metal connected to the port's label, on the label's layer.
All other metal, the same nets' metal on other layers included, is written as OBS. SIZE is the drawn outline,
or with --pitch the tile's pitch from the sizing's plan, so that a placer abuts tiles as the array does.

    .venv/bin/python layout/lef.py GDS NETLIST --out LEF [--ports SUBCKT] [--pitch SIZING]
"""

import argparse
import pathlib
import re
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "rules"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import rulecheck  # noqa: E402
from llatrit import dense, floorplan, sizing  # noqa: E402

# the kit's routing layers and the cuts between them, bottom up, as its tech LEF names them
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
# the purposes that a port's label may be drawn on
LABELS = ("label", "text")

SUPPLIES = {"VDD": "POWER", "MID": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"IN": "INPUT", "OUT": "OUTPUT", "SEL": "INPUT", "SELB": "INPUT", "BL": "INOUT"}


class LefError(Exception):
    pass


def read_ports(path, name):
    """The ports of .subckt name in a SPICE netlist, in order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LefError(f"no netlist at {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise LefError(f"{path}: .subckt {name} has no ports")
            return ports
    raise LefError(f"{path} has no .subckt {name}")


def read_gds(path):
    """The layout and its one top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LefError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path} cannot be read as GDS: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path} has {len(tops)} top cells, where one is needed")
    if tops[0].bbox().empty():
        raise LefError(f"{path}: {tops[0].name} is empty")
    return layout, tops[0]


def tile_pitch(sizing_path, top):
    """The pitch of the sizing's tile, in um, after checking that the GDS holds that tile."""
    try:
        drawing, pitch, _ = dense.plan_tile(sizing.load(sizing_path), top.name)
    except (sizing.SizingError, floorplan.PlanError) as error:
        raise LefError(f"no tile pitch from {sizing_path}: {error}") from error
    planned = db.DBox()
    for _, box in drawing.shapes:
        planned += db.DBox(box.left, box.bottom, box.right, box.top)
    drawn = top.dbbox()
    if drawn.to_itype(0.001) != planned.to_itype(0.001):
        raise LefError(f"{top.name} spans {drawn}, but the tile of {sizing_path} spans {planned}: "
                       "it was drawn from another sizing")
    return db.DBox(pitch.left, pitch.bottom, pitch.right, pitch.top)


class Wiring:
    """The metal of the top cell, flat, with the nets that the metals and cuts make."""

    def __init__(self, layout, top, layers):
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.metal, self.flat = {}, {}
        for name in METALS:
            index = layout.layer(*layers[f"{name}.drawing"])
            self.metal[name] = self.netlist.make_layer(index, name)
            self.flat[name] = db.Region(top.begin_shapes_rec(index)).merged()
            self.netlist.connect(self.metal[name])
        for index, name in enumerate(CUTS):
            cut = self.netlist.make_layer(layout.layer(*layers[f"{name}.drawing"]), name)
            self.netlist.connect(cut)
            self.netlist.connect(self.metal[METALS[index]], cut)
            self.netlist.connect(cut, self.metal[METALS[index + 1]])
        self.netlist.extract_netlist()

    def connected(self, metal, x, y):
        """The metal on one layer of the net at a point of that layer, or None."""
        net = self.netlist.probe_net(self.metal[metal], db.DPoint(x, y))
        if net is None:
            return None
        return db.Region(list(self.netlist.shapes_of_net(net, self.metal[metal], True).each())).merged()


def labels(layout, top, layers):
    """[(text, metal, x, y)] of the texts on the metals' label layers in the top cell alone."""
    found = []
    for metal in METALS:
        for purpose in LABELS:
            index = layout.find_layer(*layers[f"{metal}.{purpose}"])
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found.append((shape.text_string, metal, shape.text_dpos.x, shape.text_dpos.y))
    return found


def pins(wiring, ports, found, gds):
    """{port: {metal: Region}}, each port's metal on its labels' layers."""
    shapes = {}
    for port in ports:
        mine = [label for label in found if label[0] == port]
        if not mine:
            raise LefError(f"the port {port} has no label on metal in {gds}")
        shapes[port] = {}
        for _, metal, x, y in mine:
            region = wiring.connected(metal, x, y)
            if region is None:
                raise LefError(f"the label {port} at ({x:.3f}, {y:.3f}) in {gds} is on no {metal}")
            shapes[port][metal] = shapes[port].get(metal, db.Region()) + region
    return shapes


def number(value):
    """A coordinate in um from database units, with no trailing zeros."""
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".") if value else "0"


def rectangles(region, indent):
    """RECT lines of a region, cut into horizontal slabs, in a fixed order."""
    lines = []
    for piece in sorted(region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each(),
                        key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left, polygon.bbox().top)):
        if not piece.is_box():
            points = " ".join(f"{number(point.x)} {number(point.y)}" for point in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
            continue
        box = piece.bbox()
        lines.append(f"{indent}RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;")
    return lines


def edges_met(region, outline):
    """The outline's edges that a region reaches, where an abutting neighbour meets it."""
    sides = {"left": db.Box(outline.left, outline.bottom, outline.left + 1, outline.top),
             "right": db.Box(outline.right - 1, outline.bottom, outline.right, outline.top),
             "bottom": db.Box(outline.left, outline.bottom, outline.right, outline.bottom + 1),
             "top": db.Box(outline.left, outline.top - 1, outline.right, outline.top)}
    return [side for side, edge in sides.items() if not region.interacting(db.Region(edge)).is_empty()]


def abstract(gds, netlist, ports_of=None, pitch_sizing=None, layer_map=None):
    """The LEF text of the GDS's top cell."""
    try:
        layers = rulecheck.kit_layers(rulecheck.layer_map_path(layer_map),
                                      [f"{name}.{purpose}" for name in METALS for purpose in ("drawing", *LABELS)]
                                      + [f"{name}.drawing" for name in CUTS])
    except rulecheck.BadInput as error:
        raise LefError(str(error)) from error
    layout, top = read_gds(gds)
    name = top.name
    ports = read_ports(netlist, ports_of or name)
    wiring = Wiring(layout, top, layers)
    shapes = pins(wiring, ports, labels(layout, top, layers), pathlib.Path(gds).name)

    # the outline: the pitch of a tile, else all that is drawn
    outline = tile_pitch(pitch_sizing, top) if pitch_sizing else top.dbbox()
    outline = outline.to_itype(layout.dbu)

    lines = [f"# Generated by layout/lef.py from {pathlib.Path(gds).name} and {pathlib.Path(netlist).name}; "
             "edit the layout, not this file.",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;",
             f"  ORIGIN {number(-outline.left)} {number(-outline.bottom)} ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {number(outline.width())} BY {number(outline.height())} ;",
             "  SYMMETRY X Y ;"]
    for port in ports:
        use = SUPPLIES.get(port, "SIGNAL")
        direction = "INOUT" if use != "SIGNAL" else DIRECTIONS.get(port)
        if direction is None:
            raise LefError(f"no direction is known for the port {port}")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        met = sorted({side for region in shapes[port].values() for side in edges_met(region, outline)},
                     key=["left", "right", "bottom", "top"].index)
        if pitch_sizing and met:
            sides = met[0] + " edge" if len(met) == 1 else f"{', '.join(met[:-1])} and {met[-1]} edges"
            lines += ["    SHAPE ABUTMENT ;", f"    # a mirrored neighbour meets it at the {sides}"]
        lines.append("    PORT")
        for metal in METALS:
            if metal in shapes[port]:
                lines += [f"      LAYER {metal} ;", *rectangles(shapes[port][metal], "        ")]
        lines += ["    END", f"  END {port}"]

    # every other piece of metal
    obstructions = []
    for metal in METALS:
        pinned = sum((region[metal] for region in shapes.values() if metal in region), db.Region())
        rest = wiring.flat[metal] - pinned
        if not rest.is_empty():
            obstructions += [f"    LAYER {metal} ;", *rectangles(rest, "      ")]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="the cell's GDS, whose one top cell is the macro")
    parser.add_argument("netlist", help="the SPICE netlist that gives the cell's ports")
    parser.add_argument("--out", required=True, help="the LEF file to write")
    parser.add_argument("--ports", help="the subcircuit whose ports the cell has, by default the top cell's name")
    parser.add_argument("--pitch", metavar="SIZING", help="size the macro to the pitch of this sizing's tile")
    parser.add_argument("--layer-map", help=f"KLayout layer properties file, by default {rulecheck.LAYER_MAP}")
    args = parser.parse_args(argv)
    try:
        text = abstract(args.gds, args.netlist, args.ports, args.pitch, args.layer_map)
    except LefError as error:
        sys.exit(f"lef: {error}")
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()

"""Layout of trit_buffer and trit_cell on IHP SG13G2, drawn from a sizing file.

llatrit/floorplan.py plans every PCell, box and label; this script draws the plan with the kit's SG13_dev PCells
under `klayout -zz`, checks that each PCell drew the footprint that the plan assumed, and writes one GDS per
cell. With bodies=all it also draws trit_buffer with each of the eight body choices of N1, N3 and P2, and with
cells=dense it leaves trit_buffer and trit_cell to layout/dense_layout.py, which draws them as the dense cell.
"""

import pathlib
import sys

import pya

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from llatrit import floorplan, sizing as sizings  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "pSD": (14, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0), "Metal1.label": (8, 25), "Metal2.label": (10, 25),
}

# A PCell may differ from its planned footprint by rounding, not more.
TOLERANCE = 0.0005


class LayoutError(Exception):
    pass


def apart(first, second):
    """The largest distance between corresponding edges of two boxes."""
    return max(abs(a - b) for a, b in zip((first.left, first.bottom, first.right, first.top),
                                          (second.left, second.bottom, second.right, second.top)))


class Renderer:
    """Draws floorplan drawings into one layout, sharing PCell variants between cells."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}
        self.cells = {}

    def pcell(self, instance):
        key = (instance.pcell, tuple(sorted(instance.parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(instance.pcell, "SG13_dev", instance.parameters)
            if cell is None:
                raise LayoutError(f"the SG13_dev library has no PCell {instance.pcell}; "
                                  "KLAYOUT_PATH must be the kit's klayout folder")
            self.pcells[key] = cell
        return self.pcells[key]

    def measured(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    def check(self, drawing, instance, cell):
        """The PCell's shapes on every planned layer, and its whole outline, as the plan has them."""
        def local(box):
            return floorplan.rotated((box.left, box.bottom, box.right, box.top), instance.rotation)

        order = lambda box: (round(box.left, 3), round(box.bottom, 3))
        for layer, planned in instance.shapes.items():
            planned = sorted((box.moved(-instance.x, -instance.y) for box in planned), key=order)
            drawn = sorted((local(box) for box in self.measured(cell, layer)), key=order)
            if len(drawn) != len(planned) or any(apart(p, d) > TOLERANCE for p, d in zip(planned, drawn)):
                raise LayoutError(f"{drawing.name}: {instance.pcell} {instance.parameters} drew {layer} as "
                                  f"{[self.show(box) for box in drawn]}, the plan has {[self.show(box) for box in planned]}")
        outline, planned = local(cell.dbbox()), instance.outline().moved(-instance.x, -instance.y)
        if (outline.left < planned.left - TOLERANCE or outline.bottom < planned.bottom - TOLERANCE
                or outline.right > planned.right + TOLERANCE or outline.top > planned.top + TOLERANCE):
            raise LayoutError(f"{drawing.name}: {instance.pcell} {instance.parameters} reaches {self.show(outline)}, "
                              f"beyond its planned outline {self.show(planned)}")

    @staticmethod
    def show(box):
        return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"

    def draw(self, drawing):
        if drawing.name in self.cells:
            return self.cells[drawing.name]
        cell = self.layout.create_cell(drawing.name)
        for child, x, y in drawing.children:
            placed = self.draw(child)
            cell.insert(pya.DCellInstArray(placed.cell_index(), pya.DTrans(0, False, x, y)))
        for instance in drawing.instances:
            pcell = self.pcell(instance)
            self.check(drawing, instance, pcell)
            cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(instance.rotation, False, instance.x, instance.y)))
        for layer, box in drawing.shapes:
            cell.shapes(self.layers[layer]).insert(pya.DBox(box.left, box.bottom, box.right, box.top))
        for layer, text, x, y in drawing.labels:
            cell.shapes(self.layers[layer + ".label"]).insert(pya.DText(text, pya.DTrans(x, y)))

        # The drawn outline against the plan's, which the area model reports.
        drawn, planned = cell.dbbox(), drawing.outline()
        if apart(drawn, planned) > TOLERANCE:
            raise LayoutError(f"{drawing.name}: drawn outline {self.show(drawn)} differs from the plan's {self.show(planned)}")
        self.cells[drawing.name] = cell
        return cell

    def write(self, cell, folder):
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(cell.cell_index())
        path = folder / f"{cell.name}.gds"
        self.layout.write(str(path), options)
        box = cell.dbbox()
        print(f"wrote {path}: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.1f} um2")
        return f"[{cell.name}]\nwidth_um = {box.width():.3f}\nheight_um = {box.height():.3f}\n" \
               f"area_um2 = {box.width() * box.height():.4f}\n"


def main(path, out, bodies, suffix, cells):
    if not path or not out:
        raise LayoutError("run with -rd sizing=FILE -rd out=FOLDER [-rd bodies=all] [-rd suffix=_NAME] [-rd cells=dense]")
    if bodies not in ("", "all"):
        raise LayoutError(f"bodies={bodies}: only 'all' draws the body variants")
    if cells not in ("rows", "dense"):
        raise LayoutError(f"cells={cells}: rows draws trit_buffer and trit_cell here, dense leaves them to "
                          "layout/dense_layout.py")
    chosen = sizings.load(path)
    renderer = Renderer()
    try:
        # the dense cells are drawn by dense_layout.py alone
        drawings = list(floorplan.plan(chosen, suffix)) if cells == "rows" else []
        if bodies == "all":
            for code, variant in sizings.body_variants(chosen):
                drawings.append(floorplan.plan_buffer(variant, f"trit_buffer_{code}")[0])
    except floorplan.PlanError as error:
        raise LayoutError(f"{path}: {error}") from None

    folder = pathlib.Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = [f"# Generated by layout/trit_layout.py from {path}; the drawn outline of each cell.\n"]
    for drawing in drawings:
        sizes.append(renderer.write(renderer.draw(drawing), folder))
    (folder / f"drawn{suffix}.toml").write_text("\n".join(sizes))


main(globals().get("sizing"), globals().get("out"), globals().get("bodies", ""), globals().get("suffix", ""),
     globals().get("cells", "rows"))

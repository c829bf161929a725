"""Cell area of a sizing, from the floorplan that the layout generator draws, without drawing it.

A sizing that the dense two-row cell can draw (every body on its rail, one finger per device) is priced on it,
since that is how make layout draws it; any other on the row floorplan, which draws every option. The figure
that the search minimises is the area per trit of what the array repeats: the dense tile with its share of the
tap strips, or the row floorplan's cell, which carries its own ties."""

import dataclasses
import math
import sys
import tomllib
from pathlib import Path

from . import dense, floorplan, sizing as sizings

# The architecture holds the area model within this share of the drawn cell.
AGREEMENT = 0.10


class AreaError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Outline:
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height


@dataclasses.dataclass(frozen=True)
class Tile(Outline):
    """The pitch that the array repeats, with a tap strip of the given width every period columns; a period of 0
    where each cell carries its own ties."""

    strip: float = 0.0
    period: int = 0

    @property
    def per_trit(self):
        share = self.strip / self.period if self.period else 0.0
        return (self.width + share) * self.height


# the tiling that make layout draws to hold the area per trit to
TILING = ("trit_tiling", 9, 9)


def drawn_by(chosen):
    """The floorplan that draws a sizing: dense where it can, else rows."""
    return "dense" if dense.refuse(chosen) is None else "rows"


def model(chosen):
    """{cell: Outline} of trit_buffer and trit_cell as the generator would draw them, and the Tile that the array
    repeats as trit_tile."""
    try:
        if drawn_by(chosen) == "dense":
            buffer = dense.join(*dense.plan_tile(chosen, "trit_buffer_tile", access=False), "trit_buffer", access=False)
            tile, pitch, place = dense.plan_tile(chosen, "trit_cell_tile")
            cell = dense.join(tile, pitch, place, "trit_cell")
            repeated = Tile(pitch.width, pitch.height, dense.STRIP_WIDTH, dense.strip_period(pitch.width))
        else:
            buffer, cell = floorplan.plan(chosen)
            repeated = Tile(cell.outline().width, cell.outline().height)
    except floorplan.PlanError as error:
        raise AreaError(f"{chosen.name}: {error}") from None
    found = {drawing.name: Outline(drawing.outline().width, drawing.outline().height) for drawing in (buffer, cell)}
    return found | {"trit_tile": repeated}


def per_trit(chosen):
    """The area per trit of what the array repeats, the search's objective."""
    return model(chosen)["trit_tile"].per_trit


def disagreement(modelled, drawn):
    """How far the model's area lies from the drawn area, as a share of the drawn area."""
    if not drawn > 0 or not math.isfinite(drawn) or not math.isfinite(modelled):
        raise AreaError(f"no comparison with a drawn area of {drawn!r} um2")
    return (modelled - drawn) / drawn


def agrees(modelled, drawn):
    return abs(disagreement(modelled, drawn)) <= AGREEMENT


def read_drawn(path):
    """{cell: Outline} from the drawn.toml that layout/trit_layout.py writes beside its GDS."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no drawn sizes {path}; run make layout first")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise AreaError(f"{path}: not TOML ({error})") from None
    found = {}
    for cell, entry in table.items():
        values = (entry.get("width_um"), entry.get("height_um")) if isinstance(entry, dict) else (None, None)
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in values):
            raise AreaError(f"{path}: [{cell}] needs width_um and height_um in um")
        found[cell] = Outline(float(values[0]), float(values[1]))
    if not found:
        raise AreaError(f"{path}: no cells")
    return found


def drawn_per_trit(path):
    """The area per trit of the drawn tiling in a drawn_blocks.toml."""
    name, rows, columns = TILING
    drawn = read_drawn(path)
    if name not in drawn:
        raise AreaError(f"{path}: no [{name}]")
    return drawn[name].area / (rows * columns)


def held(label, modelled, drawn):
    """Print the model beside a drawn figure; whether they agree."""
    share = disagreement(modelled, drawn)
    print(f"{label}_drawn_um2 = {drawn:.4f}")
    print(f"{label}_disagreement_percent = {round(100 * share, 3) + 0.0:.3f}")
    if not agrees(modelled, drawn):
        print(f"area model of {label.replace('_', ' ')} off by {100 * share:+.1f} %, more than {100 * AGREEMENT:g} %",
              file=sys.stderr)
        return False
    return True


def main(args):
    chosen = sizings.load(args.sizing)
    outlines = model(chosen)
    cell, tile = outlines["trit_cell"], outlines["trit_tile"]
    print(f"area_um2 = {cell.area:.4f}")
    print(f"width_um = {cell.width:.3f}")
    print(f"height_um = {cell.height:.3f}")
    print(f"buffer_area_um2 = {outlines['trit_buffer'].area:.4f}")
    print(f"floorplan = {drawn_by(chosen)}")
    print(f"tile_width_um = {tile.width:.3f}")
    print(f"tile_height_um = {tile.height:.3f}")
    print(f"strip_period = {tile.period}")
    print(f"per_trit_um2 = {tile.per_trit:.4f}")
    good = True
    if args.drawn:
        drawn = read_drawn(args.drawn)
        if "trit_cell" not in drawn:
            raise AreaError(f"{args.drawn}: no [trit_cell]")
        good = held("cell", cell.area, drawn["trit_cell"].area)
    if getattr(args, "tiling", None):
        if not tile.period:
            raise AreaError(f"{chosen.name}: the row floorplan draws no tiling; its cell carries its own ties")
        good = held("per_trit", tile.per_trit, drawn_per_trit(args.tiling)) and good
    return 0 if good else 1

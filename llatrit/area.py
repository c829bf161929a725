"""Cell area of a sizing, from the floorplan that the layout generator draws, without drawing it.

A sizing that the dense two-row cell can draw (every body on its rail, one finger per device) is priced on it,
since that is how make layout draws it; any other on the row floorplan, which draws every option."""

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


def drawn_by(chosen):
    """The floorplan that draws a sizing: dense where it can, else rows."""
    return "dense" if dense.refuse(chosen) is None else "rows"


def model(chosen):
    """{cell: Outline} of trit_buffer and trit_cell as the generator would draw them."""
    try:
        if drawn_by(chosen) == "dense":
            buffer, cell = dense.plan(chosen, "trit_buffer", access=False), dense.plan(chosen)
        else:
            buffer, cell = floorplan.plan(chosen)
    except floorplan.PlanError as error:
        raise AreaError(f"{chosen.name}: {error}") from None
    return {drawing.name: Outline(drawing.outline().width, drawing.outline().height) for drawing in (buffer, cell)}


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


def main(args):
    chosen = sizings.load(args.sizing)
    outlines = model(chosen)
    cell = outlines["trit_cell"]
    print(f"area_um2 = {cell.area:.4f}")
    print(f"width_um = {cell.width:.3f}")
    print(f"height_um = {cell.height:.3f}")
    print(f"buffer_area_um2 = {outlines['trit_buffer'].area:.4f}")
    if not args.drawn:
        return 0
    drawn = read_drawn(args.drawn)
    if "trit_cell" not in drawn:
        raise AreaError(f"{args.drawn}: no [trit_cell]")
    share = disagreement(cell.area, drawn["trit_cell"].area)
    print(f"drawn_area_um2 = {drawn['trit_cell'].area:.4f}")
    print(f"disagreement_percent = {round(100 * share, 3) + 0.0:.3f}")
    if not agrees(cell.area, drawn["trit_cell"].area):
        print(f"area model off by {100 * share:+.1f} %, more than {100 * AGREEMENT:g} %", file=sys.stderr)
        return 1
    return 0

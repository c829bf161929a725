"""The summary that ends `make size`: where the sizing and its record went, its area, each row of its proof as
signoff gave it, and where its netlists and layout went.

Every figure and status is read back from the table that signoff left in the sizing's proof. Nothing here holds
a figure to a limit. A proof of other sizes than the sizing's, or one that cannot be read, is an error.
"""

from pathlib import Path

from . import area, netlist, prove, sizing as sizings


class SummaryError(ValueError):
    pass


def netlist_lines(text):
    """A netlist without its comment lines, which name the command that wrote it."""
    return [line for line in text.splitlines() if not line.startswith("*")]


def check_proven(chosen, sizing_path, cells_folder):
    """That the proof's netlists are those of the sizing."""
    for cell, text in netlist.render(chosen, Path(sizing_path).as_posix()).items():
        path = Path(cells_folder) / f"{cell}.spice"
        if not path.is_file() or netlist_lines(path.read_text()) != netlist_lines(text):
            raise SummaryError(f"the proof in {Path(cells_folder).parent} is not of {sizing_path}; "
                               f"`llatrit prove {sizing_path}` proves it")


def row_lines(rows):
    """Each row's worst figure, its point and status, in aligned columns."""
    table = [("row", "limit", "worst", "at", "status")]
    for row in rows:
        table.append((row.name, f"{row.limit} {row.unit}".strip(), prove.shown(row.worst, row.unit),
                      row.where or "no point", row.status))
    widths = [max(len(line[column]) for line in table) for column in range(4)]
    return ["  ".join([*(cell.ljust(width) for cell, width in zip(line, widths)), line[4]]) for line in table]


def folder_text(path, what):
    return f"{path.as_posix()} ({what})" if path.is_dir() else f"{path.as_posix()} (not made)"


def lines(sizing_path, proofs="build/prove", cells=None, build="build"):
    chosen = sizings.load(sizing_path)
    name = chosen.name
    proof_folder = Path(proofs) / name
    record = Path(sizing_path).with_suffix(".md")
    cells = Path(cells or f"cells/{name}")

    # proof
    check_proven(chosen, sizing_path, proof_folder / "cells")
    found = prove.read_table(proof_folder / "signoff" / "spec" / "table.md", prove.specification())
    rows = [found[entry["name"]] for entry in prove.specification() if entry["name"] in found]
    runs = prove.count_runs(proof_folder / "signoff")

    # area
    modelled = area.model(chosen)["trit_cell"]
    area_text = f"{modelled.area:.2f} um2 in the area model ({modelled.width:.2f} x {modelled.height:.2f} um)"
    drawn_path = Path(build) / name / "gds" / "drawn.toml"
    if drawn_path.is_file():
        drawn = area.read_drawn(drawn_path).get("trit_cell")
        if drawn is None:
            raise SummaryError(f"{drawn_path}: no [trit_cell]")
        area_text += f", {drawn.area:.2f} um2 drawn ({drawn.width:.2f} x {drawn.height:.2f} um)"
    else:
        area_text += f", not drawn (make layout VARIANT={name} draws it)"
    tile = area.model(chosen)["trit_tile"]
    tiled_text = f"{tile.per_trit:.2f} um2 a trit in the area model"
    if tile.period:
        tiled_text += f" (tile {tile.width:.3f} x {tile.height:.3f} um, a tap strip every {tile.period} columns)"
        blocks_path = Path(build) / name / "gds" / "drawn_blocks.toml"
        if blocks_path.is_file():
            tiled_text += f", {area.drawn_per_trit(blocks_path):.2f} um2 in the drawn 9 x 9 tiling"
    else:
        tiled_text += ", the row floorplan's cell with its own ties"

    return [f"Summary of the sizing {name}",
            f"  sizing file  {Path(sizing_path).as_posix()}",
            f"  record       {record.as_posix()}" + " (not written)" * (not record.is_file()),
            f"  area         {area_text}",
            f"  array        {tiled_text}",
            f"  proof        {prove.plural(runs, 'ngspice run')} in {(proof_folder / 'signoff').as_posix()}, "
            "each row's worst figure and point as signoff gave them:",
            *(f"    {line}" for line in row_lines(rows)),
            f"  netlists     {folder_text(cells, 'committed')} and "
            f"{folder_text(Path(build) / name / 'cells', 'rebuilt for signoff')}",
            f"  layout       {folder_text(Path(build) / name / 'gds', 'trit_cell.gds and the cells that signoff checks')}"]


def add_arguments(parser):
    parser.add_argument("sizing", help="a proven sizing, such as sizing/sized.toml")
    parser.add_argument("--proofs", default="build/prove", help="folder of the proofs (default: build/prove)")
    parser.add_argument("--cells", help="the sizing's committed netlists (default: cells/NAME)")
    parser.add_argument("--build", default="build", help="folder of make rebuild and make layout (default: build)")


def main(args):
    print("\n".join(lines(args.sizing, args.proofs, args.cells, args.build)))
    return 0

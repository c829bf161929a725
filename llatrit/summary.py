"""The summary that ends `make size`: where the sizing and its record went, its netlists and layout, each row
of its proof on the schematic as signoff gave it beside its area, and last the sizer's verdict.

Every figure and status of a row is read back from the table that signoff left in the sizing's proof. Nothing
here holds a figure to a limit. A proof of other sizes than the sizing's, or one that cannot be read, is an error.
"""

from pathlib import Path

from . import area, bench_points, equations, netlist, prove, score, search_settings, sizer, sizing as sizings, trials


# the variant whose extracted figures doc/datasheet.md gives
SIGNED_OFF = "sized"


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


def aligned(table):
    """Rows of cells in aligned columns, the last one left as it is."""
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]) - 1)]
    return ["  ".join([*(cell.ljust(width) for cell, width in zip(line, widths)), line[-1]]).rstrip() for line in table]


def row_cells(rows, temperatures):
    """(row, limit, worst, at, status) of each proven row."""
    return [(row.name, f"{row.limit} {row.unit}".strip(), prove.shown(row.worst, row.unit),
             prove.point_text(row.where, temperatures) or "no point", row.status) for row in rows]


def area_cells(chosen, name, build, entries):
    """The area rows of the specification with the drawn cell, then the area per trit in the array, as
    (row, limit, figure, of what, status). signoff judges the area rows on the layout; nothing here does."""
    modelled = area.model(chosen)
    cell, tile = modelled["trit_cell"], modelled["trit_tile"]
    drawn_path = Path(build) / name / "gds" / "drawn.toml"
    drawn = None
    if drawn_path.is_file():
        drawn = area.read_drawn(drawn_path).get("trit_cell")
        if drawn is None:
            raise SummaryError(f"{drawn_path}: no [trit_cell]")
    found = []
    for entry in entries:
        if not entry.get("figure", "").endswith(".area_um2"):
            continue
        limit = prove.limit_text(entry)
        if drawn is None:
            found.append((entry["name"], limit, f"{cell.area:.2f} um2", "area model",
                          f"trit_cell, not drawn (make layout VARIANT={name} draws it)"))
        else:
            found.append((entry["name"], limit, f"{drawn.area:.2f} um2", "drawn",
                          f"trit_cell, {drawn.width:.2f} x {drawn.height:.2f} um; judged on the layout by signoff run"))
    if tile.period:
        found.append(("area per trit", "objective", f"{tile.per_trit:.2f} um2", "area model",
                      f"tile {tile.width:.3f} x {tile.height:.3f} um, a tap strip every {tile.period} columns"))
        blocks_path = Path(build) / name / "gds" / "drawn_blocks.toml"
        if blocks_path.is_file():
            found.append(("area per trit", "none", f"{area.drawn_per_trit(blocks_path):.2f} um2", "drawn",
                          "the 9 x 9 tiling with its tap strips"))
    else:
        found.append(("area per trit", "objective", f"{tile.per_trit:.2f} um2", "area model",
                      "the row floorplan's cell with its own ties"))
    return found


def verdict_line(chosen, proof, proof_folder, settings_path, table_folder):
    """The sizer's verdict on the sizing, as `llatrit size` prints it: the guard bands on the equations, the
    proof's rows and its read times."""
    settings = search_settings.read_settings(settings_path)
    corner_tables = equations.load_tables(table_folder, sorted({process for process, _ in settings.points}))
    for process, loaded in corner_tables.items():
        if isinstance(loaded, Exception):
            raise SummaryError(f"the tables of {process} in {table_folder} cannot be read, so the guard bands "
                               f"cannot be evaluated: {loaded}")
    best = score.score(chosen, settings, corner_tables)
    slow = ()
    if proof.met and settings.refine.read_time is not None:
        try:
            slow = trials.slow_reads(proof_folder / "signoff", settings.refine.read_time)
        except bench_points.TrialFailed as error:
            raise SummaryError(str(error)) from None
    return sizer.verdict(chosen.name, best, proof, slow)[1]


def folder_text(path, what):
    return f"{path.as_posix()} ({what})" if path.is_dir() else f"{path.as_posix()} (not made)"


def lines(sizing_path, proofs="build/prove", cells=None, build="build", settings=search_settings.SETTINGS,
          table_folder="build/tables"):
    chosen = sizings.load(sizing_path)
    name = chosen.name
    proof_folder = Path(proofs) / name
    record = Path(sizing_path).with_suffix(".md")
    cells = Path(cells or f"cells/{name}")
    signoff_folder = proof_folder / "signoff"

    # proof
    check_proven(chosen, sizing_path, proof_folder / "cells")
    entries = prove.specification()
    found = prove.read_table(signoff_folder / "spec" / "table.md", entries)
    rows = [found[entry["name"]] for entry in entries if entry["name"] in found]
    left_out = tuple(entry["name"] for entry in prove.expected_rows(entries, prove.SAMPLES)[0]
                     if entry["name"] not in found)
    proof = prove.Proof(name, rows, prove.count_runs(signoff_folder), "", left_out)

    table = [("row", "limit", "worst", "at", "status"), *row_cells(rows, prove.corner_temperatures()),
             *area_cells(chosen, name, build, entries)]
    run = f"trit_cell-{name}"
    return [f"Summary of the sizing {name}",
            f"  sizing file  {Path(sizing_path).as_posix()}",
            f"  record       {record.as_posix()}" + " (not written)" * (not record.is_file()),
            f"  netlists     {folder_text(cells, 'committed')} and "
            f"{folder_text(Path(build) / name / 'cells', 'rebuilt for signoff')}",
            f"  layout       {folder_text(Path(build) / name / 'gds', 'trit_cell.gds and the cells that signoff checks')}",
            f"  proof        {prove.plural(proof.runs, 'ngspice run')} of `signoff sim --schematic` on the netlists "
            f"of {(proof_folder / 'cells').as_posix()}, in {signoff_folder.as_posix()}",
            f"  extracted    the rows on the RC-extracted layout come from `signoff run {prove.CONFIG} "
            f"-D variant={name}`, in build/signoff/{run}/spec/table.md; doc/datasheet.md gives those of "
            f"sizing/{SIGNED_OFF}.toml",
            "",
            "Each row's worst figure and point in the proof on the schematic netlists, as signoff gave them, and the "
            "area:",
            *(f"  {line}" for line in aligned(table)),
            "",
            verdict_line(chosen, proof, proof_folder, settings, table_folder)]


def add_arguments(parser):
    parser.add_argument("sizing", help="a proven sizing, such as sizing/sized.toml")
    parser.add_argument("--proofs", default="build/prove", help="folder of the proofs (default: build/prove)")
    parser.add_argument("--cells", help="the sizing's committed netlists (default: cells/NAME)")
    parser.add_argument("--build", default="build", help="folder of make rebuild and make layout (default: build)")
    parser.add_argument("--settings", default=search_settings.SETTINGS,
                        help=f"the guard bands of the verdict (default: {search_settings.SETTINGS})")
    parser.add_argument("--tables", default="build/tables",
                        help="device tables for the guard bands of the verdict (default: build/tables)")


def main(args):
    print("\n".join(lines(args.sizing, args.proofs, args.cells, args.build, args.settings, args.tables)))
    return 0

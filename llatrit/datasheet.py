"""The datasheet of trit_cell, doc/datasheet.md, from the files that the last `signoff run` of a variant left.

Each row's limit, worst figure and status are signoff's own, read from spec/table.md and held to the points
of spec/values.csv. The plots and the figures at the 3.0 V crossings come from bench runs that this module
starts with `signoff sim --out`, and the Monte Carlo from a summary of `make mc` committed beside the page.
Every line but the second is a function of these inputs alone, so that CI can rebuild the page and compare it
with the committed one, the second line excepted.
"""

import csv
import dataclasses
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

from . import area, bench_points, binary, compare, figures, floorplan, hold, netlist, outcomes, prove, sizing as sizings

CONFIG = "signoff/trit_cell.toml"
# the line that says which run made the page, which CI leaves out when it compares
IDENTITY = "<!-- signoff run "
STATES = {"neg": "-1", "mid": "0", "pos": "+1"}
# the write bench's transitions, in the order it makes them, with the time at which each select pulse starts
TRANSITIONS = (("neg", "mid", 43), ("mid", "pos", 83), ("pos", "neg", 123), ("neg", "pos", 163),
               ("pos", "mid", 203), ("mid", "neg", 243))
WRITE_TRAN = ("sel", "selb", "bl", "x")
# the two crossings that the ranges allow, each at 3.0 V with the mid rail at 1.5 V
CROSSINGS = (("ss", -40), ("ff", 125))
CROSSING_VDD = 3.0
# figures of the Monte Carlo summary, in the order of its table
MONTE_CARLO = (
    "hold.margin_min_mv", "hold.restore_min_na", "read.flips", "read.outcome_errors", "read.margin_mv",
    "read.swing_pos_mv", "read.swing_neg_mv", "read.read_time_pos_ns", "read.read_time_neg_ns", "write.writes_ok",
) + tuple(f"write.settle_{source}_to_{target}_ns" for source, target, _ in TRANSITIONS)
SUMMARY_HEADER = ["figure", "row", "status", "samples", "least", "least_sample", "greatest", "greatest_sample",
                  "mean", "sigma"]
# figures of the crossing runs, in the order of their table
CROSSING_FIGURES = ("hold.margin_min_mv", "hold.restore_min_na", "write.writes_ok", "read.flips",
                    "read.outcome_errors", "read.margin_mv", "read.read_time_pos_ns", "read.read_time_neg_ns",
                    "leak.states_held", "leak.hold_current_max_pa", "leak.current_sum_pa")


class DatasheetError(ValueError):
    pass


# the specification, from signoff's table and values

@dataclasses.dataclass(frozen=True)
class Line:
    """One row of the specification as the run left it."""

    name: str
    about: str
    limit: str
    worst: float
    where: str
    unit: str
    status: str
    stretch: bool
    points: int
    constant: bool
    simulated: bool


def pick_worst(points, entry):
    """(value, where) of the least point of a row with a lower limit, or the greatest of one with an upper limit.
    The first point in the file takes a tie, as signoff's table does."""
    if not points:
        raise DatasheetError(f"no values of the row {entry['name']}")
    if ("min" in entry) == ("max" in entry):
        raise DatasheetError(f"the row {entry['name']} needs one limit, min or max, to have a worst side")
    pick = min if "min" in entry else max
    chosen = pick(value for value, _ in points)
    return chosen, next(where for value, where in points if value == chosen)


def read_spec(run, config=CONFIG):
    """[Line] of every [[spec]] row, in the configuration's order, from a run folder's spec/table.md and
    spec/values.csv. A row missing from the table, or a worst figure that the values do not give, is an error."""
    entries = prove.specification(config)
    try:
        table = prove.read_table(Path(run) / "spec" / "table.md", entries)
        values = compare.read_values(Path(run) / "spec" / "values.csv")
    except (prove.ProofError, compare.CompareError) as error:
        raise DatasheetError(str(error)) from None
    lines = []
    for entry in entries:
        name = entry["name"]
        if name not in table:
            raise DatasheetError(f"{run}/spec/table.md has no row {name}")
        row = table[name]
        points = [(value, where) for row_name, where, value in values if row_name == name]
        if row.worst is None:
            raise DatasheetError(f"{run}/spec/table.md gives no figure of the row {name} ({row.status})")
        worst, where = pick_worst(points, entry)
        if f"{worst:.5g}" != f"{row.worst:.5g}" or where != row.where:
            raise DatasheetError(f"the worst of {name} is {row.worst:.5g} at '{row.where}' in table.md but "
                                 f"{worst:.5g} at '{where}' in values.csv")
        constant = len({value for value, _ in points}) == 1
        simulated = entry["figure"].split(".")[0] in bench_points.BENCHES
        lines.append(Line(name, row.about, row.limit, worst, where, row.unit, row.status, row.stretch, len(points),
                          constant, simulated))
    return lines


def corner_of(where):
    """(corner, {name: value}) of a point as signoff's values name it, such as 'fs temp=125'."""
    words = where.split()
    if not words or "=" in words[0] or any("=" not in word for word in words[1:]):
        raise DatasheetError(f"'{where}' is not a corner with NAME=VALUE settings")
    return words[0], dict(word.split("=", 1) for word in words[1:])


def identity(run):
    """The page's second line: which run made it. CI leaves it out when it compares the page."""
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        name, verdict, version, inputs = report["name"], report["verdict"], report["version"], report["inputs"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({error})") from None
    digest = hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()[:12]
    commit, changed = checkout()
    return (f"{IDENTITY}{name}: signoff {version}, verdict {verdict}, inputs {digest}, checkout {commit}"
            + " with local changes" * changed + " -->")


def checkout():
    """(commit, whether tracked files differ from it) of the working folder."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git could not name the checkout ({error})") from None
    return commit, bool(changed)


# the Monte Carlo summary

def sample_number(folder):
    match = re.fullmatch(r"tt_sample_(\d+)", Path(folder).name)
    return int(match[1]) if match else None


def summarise(run, config=CONFIG):
    """[{column: value}] of MONTE_CARLO over the samples of a `make mc` run folder. Every sample must give every
    figure, and the rows' statuses are signoff's, from the run's table."""
    run = Path(run)
    entries = prove.specification(config)
    try:
        table = prove.read_table(run / "spec" / "table.md", entries)
    except prove.ProofError as error:
        raise DatasheetError(str(error)) from None
    found = []
    counts = set()
    for name in MONTE_CARLO:
        bench, figure = name.split(".", 1)
        folders = sorted((folder for folder in (run / "spec" / bench).glob("tt_sample_*")), key=sample_number)
        if not folders or None in map(sample_number, folders):
            raise DatasheetError(f"{run}/spec/{bench} holds no Monte Carlo samples")
        samples = []
        for folder in folders:
            try:
                values = figures.of_run(folder)
            except figures.FigureError as error:
                raise DatasheetError(str(error)) from None
            if figure not in values:
                raise DatasheetError(f"{folder}: no figure {figure}")
            samples.append((values[figure], sample_number(folder)))
        counts.add(len(samples))
        rows = [entry for entry in entries if entry.get("figure") == name and entry.get("samples")]
        row = rows[0]["name"] if rows else ""
        if row and row not in table:
            raise DatasheetError(f"{run}/spec/table.md has no row {row}")
        numbers = [value for value, _ in samples]
        least, greatest = min(numbers), max(numbers)
        found.append({"figure": name, "row": row, "status": table[row].status if row else "",
                      "samples": len(samples),
                      "least": least, "least_sample": next(sample for value, sample in samples if value == least),
                      "greatest": greatest,
                      "greatest_sample": next(sample for value, sample in samples if value == greatest),
                      "mean": statistics.fmean(numbers), "sigma": statistics.stdev(numbers)})
    if len(counts) != 1:
        raise DatasheetError(f"{run}: the benches ran {sorted(counts)} samples, not one count")
    return found


def write_summary(path, found, source):
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by `llatrit datasheet --summarise {source}` from the run of `make mc` at checkout "
                     f"{checkout()[0]}.\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(SUMMARY_HEADER)
        for entry in found:
            table.writerow([entry[column] if isinstance(entry[column], (str, int)) else f"{entry[column]:.6g}"
                            for column in SUMMARY_HEADER])


def read_summary(path):
    """{figure: {column: value}} of a Monte Carlo summary. A missing file, column, figure or number is an error."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no Monte Carlo summary {path}; write it with llatrit datasheet --summarise")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by"):
        raise DatasheetError(f"{path}: the first line does not say what generated it")
    reader = csv.reader(lines[1:])
    if next(reader, None) != SUMMARY_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(SUMMARY_HEADER)}")
    found = {}
    for index, line in enumerate(reader, start=3):
        if len(line) != len(SUMMARY_HEADER):
            raise DatasheetError(f"{path}, line {index}: {len(line)} fields, not {len(SUMMARY_HEADER)}")
        entry = dict(zip(SUMMARY_HEADER, line))
        try:
            for column in ("samples", "least_sample", "greatest_sample"):
                entry[column] = int(entry[column])
            for column in ("least", "greatest", "mean", "sigma"):
                entry[column] = float(entry[column])
                if not math.isfinite(entry[column]):
                    raise ValueError(entry[column])
        except ValueError:
            raise DatasheetError(f"{path}, line {index}: '{column}' is not a number") from None
        found[entry["figure"]] = entry
    missing = [name for name in MONTE_CARLO if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return found


# bench runs

def simulate(benches, variant, out, corner, at, cores, command="signoff"):
    """Run `signoff sim` on the benches at one point into out, and return {bench: figures} of its one run each.
    The exit status 1 of a row missed is taken; the run's table then says so."""
    words = [command, "sim", CONFIG, *benches, "-D", f"variant={variant}", "--corner", corner, "--samples", "0",
             *(word for name, value in at.items() for word in ("--at", f"{name}={value}")), "-j", str(cores),
             "--out", str(out)]
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    print("datasheet: " + " ".join(words), flush=True)
    try:
        done = subprocess.run(words, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise DatasheetError(f"{command} could not be started ({error})") from None
    if done.returncode not in (0, 1):
        raise DatasheetError(f"{' '.join(words)} exited {done.returncode}:\n{(done.stdout + done.stderr)[-2000:]}")
    found = {}
    for bench in benches:
        folders = [folder for folder in sorted((Path(out) / "spec" / bench).glob("*")) if folder.is_dir()]
        if len(folders) != 1:
            raise DatasheetError(f"{out}/spec/{bench} holds {len(folders)} runs, not one")
        try:
            found[bench] = (folders[0], figures.of_run(folders[0]))
        except figures.FigureError as error:
            raise DatasheetError(str(error)) from None
    return found


def statuses(out, config=CONFIG):
    """{row: status} of a `signoff sim` run, from its table."""
    try:
        return {name: row.status for name, row in prove.read_table(Path(out) / "spec" / "table.md",
                                                                     prove.specification(config)).items()}
    except prove.ProofError as error:
        raise DatasheetError(str(error)) from None


def figure_of(runs, name):
    bench, figure = name.split(".", 1)
    folder, values = runs[bench]
    if figure not in values:
        raise DatasheetError(f"{folder}: no figure {figure}")
    return values[figure]


def slowest_write(runs):
    """(settle time, source, target) of the slowest of the six transitions of a write run."""
    settles = [(figure_of(runs, f"write.settle_{source}_to_{target}_ns"), source, target)
               for source, target, _ in TRANSITIONS]
    return max(settles, key=lambda settle: settle[0])


# plots

def pyplot():
    found = figures.pyplot("datasheet")
    if found is None:
        raise DatasheetError("matplotlib is needed for the datasheet's plots")
    return found


def save(figure, path):
    # no date or version in the PNG, so that a rebuild of the same runs gives the same file
    figure.savefig(path, dpi=110, metadata={"Software": None})


def hold_plot(folder, title, path):
    """The open-loop transfer beside the line f = x, f(x) - x with its lobes, and the closed loop's N-curve."""
    plt = pyplot()
    try:
        table = hold.read_table(Path(folder) / "hold.txt")
    except hold.CurveError as error:
        raise DatasheetError(str(error)) from None
    x, out = table["in"], table["out"]
    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(13, 4.2))
    left.plot(x, out, label="f(x), OUT of trit_buffer")
    left.plot(x, x, "--", color="grey", label="f = x")
    left.set(xlabel="IN (V)", ylabel="OUT (V)", title="open-loop transfer")
    left.legend(loc="upper left")
    middle.plot(x, 1e3 * (out - x))
    middle.set(xlabel="IN (V)", ylabel="f(x) - x (mV)", title="the lobes")
    right.plot(x, 1e6 * table["current"])
    right.set(xlabel="X forced to (V)", ylabel="current of the forcing source (uA)", title="N-curve of the closed loop")
    for axes in (middle, right):
        axes.axhline(0, color="grey", linewidth=0.8)
    for axes in (left, middle, right):
        axes.grid(alpha=0.3)
    figure.suptitle(title)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def write_plot(folder, title, path):
    """SEL, SELB, the bitline and X over the six transitions of the write bench."""
    plt = pyplot()
    try:
        data = outcomes.read_table(Path(folder) / "write_tran.txt", 1 + len(WRITE_TRAN))
    except outcomes.OutcomeError as error:
        raise DatasheetError(f"{error}; the write bench writes write_tran.txt for the datasheet") from None
    time = 1e9 * data[:, 0]
    traces = dict(zip(WRITE_TRAN, data[:, 1:].T))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(11, 5.5), sharex=True, height_ratios=(1, 2))
    top.plot(time, traces["sel"], label="SEL")
    top.plot(time, traces["selb"], label="SELB")
    top.set(ylabel="V", title="select pair")
    top.legend(loc="center right")
    bottom.plot(time, traces["bl"], color="grey", label="BL")
    bottom.plot(time, traces["x"], color="black", label="X")
    for source, target, start in TRANSITIONS:
        bottom.annotate(f"{STATES[source]} to {STATES[target]}", (start + 5, 3.45), ha="center", fontsize=9)
    bottom.set(xlabel="time (ns)", ylabel="V", ylim=(-0.2, 3.7), title="bitline and storage node")
    bottom.legend(loc="center right")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.suptitle(title)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def read_plot(folder, title, path):
    """X and the bitline of each stored state through a read at the mid select level."""
    plt = pyplot()
    try:
        data = outcomes.read_table(Path(folder) / "read_tran.txt", 1 + len(outcomes.TRAN))
    except outcomes.OutcomeError as error:
        raise DatasheetError(str(error)) from None
    time = 1e9 * data[:, 0]
    traces = dict(zip(outcomes.TRAN, data[:, 1:].T))
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.8), sharey=True)
    for panel, (state, label) in zip(axes, STATES.items()):
        panel.plot(time, traces["sel"], color="grey", linewidth=0.8, label="SEL")
        panel.plot(time, traces[f"bl_{state}"], label="BL")
        panel.plot(time, traces[f"x_{state}"], color="black", label="X")
        panel.set(xlabel="time (ns)", title=f"stored {label}")
        panel.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right")
    figure.suptitle(title)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


# area and rules

def outline_of(drawing):
    box = drawing.outline()
    return area.Outline(box.width, box.height)


def areas(sizing_path, binary_path, gds):
    """[(cell, width, height, area, area per trit or bit)] of the trit cell, tile and tiling and of the 6T's."""
    name, rows, columns = area.TILING
    try:
        chosen = sizings.load(sizing_path)
        outlines = area.model(chosen)
        drawn = area.read_drawn(Path(gds) / "drawn.toml")
        tiling = area.read_drawn(Path(gds) / "drawn_blocks.toml")
        sizes = binary.load(binary_path)
        cell = outline_of(binary.plan(sizes))
        _, pitch, _ = binary.plan_tile(sizes)
        binary_tiling = outline_of(binary.plan_block(sizes, rows, columns, "binary_tiling")[0])
        per_bit = binary.area_per_bit(sizes)
    except (sizings.SizingError, area.AreaError, binary.SizeError, floorplan.PlanError) as error:
        raise DatasheetError(str(error)) from None
    for cell_name, found in (("trit_cell", drawn), (name, tiling)):
        if cell_name not in found:
            raise DatasheetError(f"{gds}: no drawn outline of {cell_name}")
    tile = outlines["trit_tile"]
    if not tile.period:
        raise DatasheetError(f"{sizing_path} is drawn on the row floorplan, which has no tile")
    standalone, drawn_tiling = drawn["trit_cell"], tiling[name]
    return [
        ("trit_cell, standalone with its strip", standalone.width, standalone.height, standalone.area,
         standalone.area),
        ("trit tile, pitch", tile.width, tile.height, tile.area, tile.per_trit),
        (f"trit_tiling, {rows} x {columns} drawn", drawn_tiling.width, drawn_tiling.height, drawn_tiling.area,
         drawn_tiling.area / (rows * columns)),
        ("binary_cell, standalone with its strip", cell.width, cell.height, cell.area, cell.area),
        ("6T tile, pitch", pitch.width, pitch.height, pitch.width * pitch.height, per_bit),
        (f"binary_tiling, {rows} x {columns} drawn", binary_tiling.width, binary_tiling.height, binary_tiling.area,
         binary_tiling.area / (rows * columns)),
    ]


def rule_figures(path, rule=None):
    """The figures of one of our rule measurements' JSON, of one rule or all."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        found = [entry for entry in report["figures"] if rule is None or entry["rule"] == rule]
        for entry in found:
            entry["cell"], entry["limit_um"], entry["value_um"], entry["margin_um"], entry["note"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a rule measurement's JSON ({error}); run make rules") from None
    if not found:
        raise DatasheetError(f"{path}: no figure" + f" of {rule}" * bool(rule))
    if report.get("status") != 0:
        raise DatasheetError(f"{path}: the measurement ended with status {report.get('status')}")
    return found


def latchup(path, cells):
    """[(cell, farthest, margin)] of LU.b for the named cells, in their order."""
    found = {entry["cell"]: entry for entry in rule_figures(path, "LU.b")}
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise DatasheetError(f"{path}: no LU.b figure of {', '.join(missing)}")
    for cell in cells:
        if not isinstance(found[cell]["value_um"], (int, float)):
            raise DatasheetError(f"{path}: LU.b of {cell} has no figure")
    return [(cell, found[cell]["value_um"], found[cell]["margin_um"], found[cell]["limit_um"]) for cell in cells]


def wide_lines(path, cells):
    """(least margin, its rule and cell) of the wide-line spaces measured in the named cells, or None where no
    cell has a wide line beside another."""
    found = [entry for entry in rule_figures(path) if entry["cell"] in cells]
    if {entry["cell"] for entry in found} != set(cells):
        raise DatasheetError(f"{path}: no wide-line figures of "
                             + ", ".join(sorted(set(cells) - {entry["cell"] for entry in found})))
    measured = [entry for entry in found if entry["margin_um"] is not None]
    if not measured:
        return None
    least = min(measured, key=lambda entry: entry["margin_um"])
    return least["margin_um"], least["rule"], least["cell"]


# the page

def number(value):
    """A whole number as it is, anything else to four significant figures without an exponent."""
    return str(int(value)) if value == round(value) and abs(value) < 1e6 else compare.shown(value)


def shown(value, unit=""):
    return f"{number(value)} {unit}".strip()


def short_about(about):
    """The words of a row's about text before its first colon or semicolon."""
    return re.split(r"[:;]", about, maxsplit=1)[0].strip()


def spec_rows(lines, temperatures):
    found = []
    for line in lines:
        if not line.simulated:
            at = line.where
        elif line.points > 1 and line.constant:
            at = "every sample" if "sample" in line.where else "every point"
        else:
            at = prove.point_text(line.where, temperatures)
        found.append({"name": line.name, "about": short_about(line.about), "limit": f"{line.limit} {line.unit}".strip(),
                      "worst": shown(line.worst, line.unit), "at": at, "status": line.status})
    return found


def montecarlo_rows(summary):
    found = []
    for name in MONTE_CARLO:
        entry = summary[name]
        if entry["least"] == entry["greatest"]:
            spread = f"{number(entry['least'])} in every sample"
            least = greatest = ""
        else:
            spread = f"mean {number(entry['mean'])}, sigma {number(entry['sigma'])}"
            least = f"{number(entry['least'])} (sample {entry['least_sample']})"
            greatest = f"{number(entry['greatest'])} (sample {entry['greatest_sample']})"
        found.append({"figure": name, "row": entry["row"], "status": entry["status"], "least": least,
                      "greatest": greatest, "spread": spread})
    return found


def ratio(trit, bit):
    return f"{trit / (math.log2(3) * bit):.2f}"


def render(context):
    template = netlist.environment().get_template("datasheet.md.j2")
    return template.render(**context)


def binding_row(entries, figure):
    """The binding row of the corners that judges a figure, or None."""
    rows = [entry for entry in entries if entry.get("figure") == figure and not entry.get("samples")
            and not entry.get("stretch")]
    return rows[0] if rows else None


def crossings(variant, work, cores):
    """(column names, rows) of the table of every bench at the two crossings, each figure with the status that
    signoff gave its row there."""
    entries = prove.specification(CONFIG)
    names, columns = [], []
    for process, temperature in CROSSINGS:
        folder = Path(work) / f"crossing_{process}"
        runs = simulate(["hold", "write", "read", "leak"], variant, folder, process,
                        {"temp": temperature, "vdd": CROSSING_VDD}, cores)
        found = statuses(folder)
        column = {}
        for name in CROSSING_FIGURES:
            row = binding_row(entries, name)
            column[name] = (number(figure_of(runs, name)), found.get(row["name"], "") if row else "")
        settle, source, target = slowest_write(runs)
        column["slowest"] = (f"{number(settle)} ({STATES[source]} to {STATES[target]})", "")
        names.append(f"{process}, {temperature} C")
        columns.append(column)
    rows = []
    for name in CROSSING_FIGURES[:3] + ("slowest",) + CROSSING_FIGURES[3:]:
        row = binding_row(entries, name)
        rows.append({"figure": "slowest write settle (ns)" if name == "slowest" else name,
                     "limit": prove.limit_text(row) if row else "",
                     "cells": [text for column in columns for text in column[name]]})
    return names, rows


def area_rows(size_rows):
    """The area table, each trit row with its ratio to 1.585 times the 6T row of the same kind."""
    kinds = len(size_rows) // 2
    found = []
    for index, (cell, width, height, area_um2, per) in enumerate(size_rows):
        beside = ratio(per, size_rows[index + kinds][4]) if index < kinds else ""
        found.append({"cell": cell, "size": f"{width:.3f} x {height:.3f}", "area": f"{area_um2:.2f}",
                      "per": f"{per:.2f}", "ratio": beside})
    return found


def build(args):
    """The page's context, with the plots drawn and the bench runs made."""
    run = Path(args.signoff_run or f"build/signoff/trit_cell-{args.variant}")
    pictures = Path(args.out).parent
    work = Path(args.benches)
    temperatures = prove.corner_temperatures(CONFIG)
    lines = read_spec(run)
    summary = read_summary(args.montecarlo)
    size_rows = areas(args.sizing or f"sizing/{args.variant}.toml", args.binary,
                      args.gds or f"build/{args.variant}/gds")
    rules = Path(args.rules or f"build/{args.variant}/rules")
    cells = ("trit_cell", "trit_tile_block", "trit_tiling", "binary_cell", "binary_tile_block", "binary_tiling")
    lu = latchup(rules / "latchup.json", cells)
    wide = wide_lines(rules / "wide_metal.json", cells)
    head = identity(run)

    # the hold curve at the worst point of the hold margin
    margin = next(line for line in lines if line.name == "hold_margin")
    corner, settings = corner_of(margin.where)
    held = simulate(["hold"], args.variant, work / "hold", corner, settings, args.cores)
    hold_at = prove.point_text(margin.where, temperatures)
    hold_plot(held["hold"][0], f"hold curve of {args.variant} at {hold_at}, the worst point of the hold margin",
              pictures / "datasheet_hold.png")

    # the writes and reads at tt and 27 C
    typical = simulate(["write", "read"], args.variant, work / "typical", "tt", {"temp": 27}, args.cores)
    write_plot(typical["write"][0], f"the six writes of {args.variant} at tt, 27 C", pictures / "datasheet_write.png")
    read_plot(typical["read"][0], f"a read of each stored state of {args.variant} at tt, 27 C, BL on 60 fF",
              pictures / "datasheet_read.png")
    settles = [(STATES[source], STATES[target], number(figure_of(typical, f"write.settle_{source}_to_{target}_ns")))
               for source, target, _ in TRANSITIONS]
    slowest, source, target = slowest_write(typical)

    crossing_names, crossing_rows = crossings(args.variant, work, args.cores)
    return {
        "identity": head,
        "variant": args.variant,
        "spec": spec_rows(lines, temperatures),
        "hold_at": hold_at,
        "hold": {name: number(value) for name, value in held["hold"][1].items()},
        "write_slowest": (number(slowest), STATES[source], STATES[target]),
        "write_settles": settles,
        "read": {name: number(value) for name, value in typical["read"][1].items()},
        "montecarlo": montecarlo_rows(summary),
        "samples": summary["hold.margin_min_mv"]["samples"],
        "montecarlo_source": Path(args.montecarlo).as_posix(),
        "crossing_names": crossing_names,
        "crossings": crossing_rows,
        "crossing_vdd": f"{CROSSING_VDD:.1f}",
        "crossing_mid": f"{CROSSING_VDD / 2:.2f}",
        "areas": area_rows(size_rows),
        "latchup": [{"cell": cell, "farthest": f"{value:.3f}", "margin": f"{margin_um:.3f}", "limit": f"{limit:g}"}
                    for cell, value, margin_um, limit in lu],
        "wide": None if wide is None else {"margin": f"{wide[0]:.3f}", "rule": wide[1], "cell": wide[2]},
    }


def add_arguments(parser):
    parser.add_argument("--variant", default="sized", help="the signed-off variant (default: sized)")
    parser.add_argument("--run", dest="signoff_run", help="its signoff run folder (default: "
                        "build/signoff/trit_cell-VARIANT)")
    parser.add_argument("--montecarlo", default="doc/montecarlo_sized.csv", help="the Monte Carlo summary "
                        "(default: doc/montecarlo_sized.csv)")
    parser.add_argument("--sizing", help="the sizing (default: sizing/VARIANT.toml)")
    parser.add_argument("--binary", default="sizing/binary.toml", help="the 6T sizes (default: sizing/binary.toml)")
    parser.add_argument("--gds", help="the folder of make layout (default: build/VARIANT/gds)")
    parser.add_argument("--rules", help="the folder of make rules (default: build/VARIANT/rules)")
    parser.add_argument("--benches", default="build/datasheet", help="the folder of the bench runs "
                        "(default: build/datasheet)")
    parser.add_argument("--out", default="doc/datasheet.md", help="the page; the plots go beside it "
                        "(default: doc/datasheet.md)")
    parser.add_argument("--cores", type=int, default=1, help="ngspice runs at once, one thread each (default: 1)")
    parser.add_argument("--summarise", metavar="RUN", help="only write the Monte Carlo summary of a make mc run "
                        "folder, such as build/mc/sized, to the --montecarlo file")


def main(args):
    if args.summarise:
        found = summarise(args.summarise)
        write_summary(args.montecarlo, found, Path(args.summarise).as_posix())
        print(f"wrote {args.montecarlo}")
        return 0
    text = render(build(args))
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0

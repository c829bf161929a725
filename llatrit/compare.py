"""The signed-off variants side by side, from the files that `signoff run` and `signoff sim` leave behind.

Each row picks one variant's worst value of a figure over its points, with the point, so that the body options
can be compared on the same terms. Nothing here is held to a limit; the verdicts are the sign-off command's.
"""

import csv
import json
import math
from pathlib import Path


class CompareError(ValueError):
    pass


# (label, source, row or figure, pick, unit): source "values" is a spec row of the run, "hot" the same row in the
# 125 C run of the leak bench, "figures" a figure of the run's report.json.
ROWS = (
    ("area", "figures", "trit_cell.area_um2", None, "um2"),
    ("least hold margin", "values", "hold_margin", min, "mV"),
    ("Monte Carlo worst hold margin", "values", "mc_hold_margin", min, "mV"),
    ("least restoring current", "values", "restore_current", min, "nA"),
    ("hold current at 27 C", "values", "hold_current", max, "pA"),
    ("hold current at 125 C", "hot", "hold_current", max, "pA"),
    ("wiring capacitance of trit_cell", "figures", "trit_cell.wiring_fF", None, "fF"),
)


def read_values(path):
    """[(row, where, value)] from a spec/values.csv. A missing file, column or number is an error."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no values file {path}")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise CompareError(f"{path}: the header is not row, where, value, ...")
        found = []
        for number, line in enumerate(reader, start=2):
            if len(line) != len(header):
                raise CompareError(f"{path}, line {number}: {len(line)} fields, not {len(header)}")
            try:
                value = float(line[2])
            except ValueError:
                raise CompareError(f"{path}, line {number}: '{line[2]}' is not a number") from None
            if not math.isfinite(value):
                raise CompareError(f"{path}, line {number}: {line[0]} is {line[2]}")
            found.append((line[0], line[1], value))
    if not found:
        raise CompareError(f"{path}: no values")
    return found


def read_figures(path):
    """{figure: value} from a report.json."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no report {path}")
    try:
        figures = json.loads(path.read_text())["figures"]
        return {name: float(value) for name, value in figures.items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CompareError(f"{path}: not a signoff report ({error})") from None


def worst(values, row, pick):
    """(value, where) of a row's values picked by pick (min or max)."""
    points = [(value, where) for name, where, value in values if name == row]
    if not points:
        raise CompareError(f"no values of the row {row}")
    chosen = pick(value for value, _ in points)
    return chosen, next(where for value, where in points if value == chosen)


def column(run, hot):
    """{label: (value, where)} of one variant from its signoff run folder and its 125 C leak run folder."""
    values = read_values(Path(run) / "spec" / "values.csv")
    hot_values = read_values(Path(hot) / "spec" / "values.csv")
    figures = read_figures(Path(run) / "report.json")
    found = {}
    for label, source, name, pick, _ in ROWS:
        if source == "figures":
            if name not in figures:
                raise CompareError(f"{run}/report.json has no figure {name}")
            found[label] = (figures[name], "")
        else:
            found[label] = worst(hot_values if source == "hot" else values, name, pick)
    return found


def shown(value):
    """Four significant figures, without an exponent."""
    if value == 0:
        return "0"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def table(columns):
    """A markdown table of {variant: column}."""
    names = list(columns)
    lines = ["| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for label, _, _, _, unit in ROWS:
        cells = []
        for name in names:
            value, where = columns[name][label]
            cells.append(shown(value) + (f" ({where})" if where else ""))
        lines.append(f"| {label} ({unit}) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(args):
    columns = {variant: column(Path(args.runs) / f"trit_cell-{variant}", Path(args.hot) / variant)
               for variant in args.variants}
    print(table(columns))
    return 0

"""Stable and unstable points of a hold curve, and the margin or restoring current of each state.

The stable points of the tristable loop sit exactly on the rails and the mid rail, where the curve is zero
to within the solver's tolerance, so points are found by classifying runs of zeros and sign changes by the
sign on either side, never by counting sign changes (design review R5). Run as the hold bench's post step,
it reads the curves that benches/hold.sp wrote and prints the bench's figures.
"""

import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

STATES = ("neg", "mid", "pos")
VOLTAGE_ZERO = 10e-6
CURRENT_ZERO = 1e-12


class CurveError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    x: float
    kind: str  # stable or unstable


def points(x, y, zero):
    """The stable and unstable points of y(x), where y > 0 pushes x up. Either sweep direction is taken."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise CurveError("a curve needs matching x and y of three points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CurveError("the curve holds a value that is not a finite number")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise CurveError("the sweep repeats an x value")
    sign = np.where(np.abs(y) < zero, 0, np.sign(y)).astype(int)

    # sign changes between neighbours
    changes = np.nonzero((sign[:-1] != 0) & (sign[1:] == -sign[:-1]))[0]
    found = [(int(index), sign[index], sign[index + 1],
              x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])) for index in changes]

    # runs of zeros, each one point between the signs on either side
    edges = np.diff(np.concatenate(([0], (sign == 0).astype(int), [0])))
    for first, last in zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1):
        if first > 0 and last < len(x) - 1:
            found.append((int(first), sign[first - 1], sign[last + 1], 0.5 * (x[first] + x[last])))
    found = [entry[1:] for entry in sorted(found, key=lambda entry: entry[0])]

    # a zero run touched from one side only is no crossing
    return [Point(float(where), "stable" if left > 0 else "unstable") for left, right, where in found if left == -right]


def spans(x, y, zero, vdd):
    """{state: [(stable point, unstable point) of each lobe beside it]}, empty for a state that has none."""
    found = points(x, y, zero)
    levels = {"neg": 0.0, "mid": vdd / 2, "pos": vdd}
    result = {}
    for state, level in levels.items():
        near = [index for index, point in enumerate(found)
                if point.kind == "stable" and abs(point.x - level) < vdd / 4]
        result[state] = []
        if not near:
            continue
        index = min(near, key=lambda one: abs(found[one].x - level))
        for neighbour in (index - 1, index + 1):
            if 0 <= neighbour < len(found) and found[neighbour].kind == "unstable":
                result[state].append((found[index].x, found[neighbour].x))
    return result


def peak(x, y, span):
    """Greatest |y| strictly inside a lobe, and where it is; (0, None) for a lobe with no point inside."""
    low, high = sorted(span)
    inside = np.nonzero((x > low) & (x < high))[0]
    if len(inside) == 0:
        return 0.0, None
    index = inside[np.argmax(np.abs(y[inside]))]
    return float(abs(y[index])), float(x[index])


def lobes(x, y, zero, vdd):
    """{state: the least peak |y| of the lobes beside its stable point}, 0 for a state that has none."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    return {state: min((peak(x, y, span)[0] for span in found), default=0.0)
            for state, found in spans(x, y, zero, vdd).items()}


def figures(table, vdd):
    """The hold bench's figures from its columns: in, out, the forcing source's current."""
    margins = lobes(table["in"], table["out"] - table["in"], VOLTAGE_ZERO, vdd)
    currents = lobes(table["in"], table["current"], CURRENT_ZERO, vdd)
    values = {f"margin_{state}_mv": margins[state] * 1e3 for state in STATES}
    values["margin_min_mv"] = min(values[f"margin_{state}_mv"] for state in STATES)
    values |= {f"restore_{state}_na": currents[state] * 1e9 for state in STATES}
    values["restore_min_na"] = min(values[f"restore_{state}_na"] for state in STATES)
    return values


def read_table(path, names=("in", "out", "current", "vdd")):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no curve file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 4:
        raise CurveError(f"{path}: too few lines for a curve")
    header, rows = lines[0], lines[1:]
    if len(header) != len(names):
        raise CurveError(f"{path}: the header has {len(header)} columns, not {len(names)} ({' '.join(header)})")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise CurveError(f"{path}: a line is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise CurveError(f"{path}: a line has the wrong number of columns")
    return dict(zip(names, data.T))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / (argv[0] if argv else "hold.txt")
    try:
        table = read_table(path)
        supply = float(np.median(table["vdd"]))
        if not math.isfinite(supply) or supply <= 0:
            raise CurveError(f"{path}: the supply column reads {supply}")
        values = figures(table, supply)
    except CurveError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

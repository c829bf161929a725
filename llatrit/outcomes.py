"""What each stored state left in the leak and read benches: whether the state was held, and the read's outcome.

Run as the post step of benches/leak.sp and benches/read.sp, it reads the tables that the deck wrote and
prints the bench's figures. A state is held when X lies within a tenth of the supply of its level. A read
leaves its outcome when the bitline ends at least a tenth of the supply past the mid rail on the stored
state's side, or within a tenth of it for 0. Each read cell's margin and read time are taken against the
trip points of its own feedback stages, measured on that instance, so that Monte Carlo sees its mismatch.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

STATES = ("neg", "mid", "pos")
# a tenth of the supply, the band of every level
BAND = 0.1


class OutcomeError(ValueError):
    pass


# levels and bands

def level(state, supply):
    return {"neg": 0.0, "mid": supply / 2, "pos": supply}[state]


def held(state, x, supply):
    """Whether X lies within the band of the state's level."""
    return abs(x - level(state, supply)) < BAND * supply


def outcome(state, bitline, supply):
    """Whether a read of the state left its outcome on the bitline: down, unchanged or up."""
    offset = bitline - supply / 2
    if state == "neg":
        return -offset >= BAND * supply
    if state == "pos":
        return offset >= BAND * supply
    return abs(offset) < BAND * supply


def flipped(state, x, supply):
    """Whether X ended nearer another level than its own."""
    if state == "mid":
        return abs(x - supply / 2) > supply / 4
    return x > supply / 4 if state == "neg" else x < 3 * supply / 4


# tables

def read_table(path, columns):
    """The columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), its scale first, by position."""
    path = Path(path)
    if not path.is_file():
        raise OutcomeError(f"no table {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise OutcomeError(f"{path}: no data under the header")
    header, rows = lines[0], lines[1:]
    if len(header) != columns:
        raise OutcomeError(f"{path}: the header has {len(header)} columns, not {columns} ({' '.join(header)})")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise OutcomeError(f"{path}: a line is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise OutcomeError(f"{path}: a line has the wrong number of columns")
    if not np.all(np.isfinite(data)):
        raise OutcomeError(f"{path}: a value is not a finite number")
    return data


def supply_of(values, where):
    supply = float(np.median(values))
    if not math.isfinite(supply) or supply <= 0:
        raise OutcomeError(f"{where}: the supply reads {supply}")
    return supply


# leak

def leak_figures(data, where="leak"):
    """states_held from one row: the scale, the supply, and X of the cells meant to hold -1, 0 and +1."""
    if data.shape[0] != 1 or data.shape[1] != 5:
        raise OutcomeError(f"{where}: one operating point of the supply and three nodes, not {data.shape}")
    supply = supply_of(data[:, 1], where)
    nodes = dict(zip(STATES, data[0, 2:]))
    return {"states_held": sum(held(state, x, supply) for state, x in nodes.items())}


# read

def crossing(x, y, value, where):
    """The first x at which y passes value, by linear interpolation."""
    side = np.sign(y - value)
    if side[0] == 0:
        return float(x[0])
    changes = np.nonzero(side[1:] != side[0])[0]
    if len(changes) == 0:
        raise OutcomeError(f"{where}: never passes {value:.4g} V")
    index = int(changes[0])
    x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
    return float(x0 + (value - y0) * (x1 - x0) / (y1 - y0))


def trip_points(forced, v1, v2, supply, where):
    """(lower, upper) trip point of one cell's own stages: X where v2 and v1 cross the middle of their swings."""
    return (crossing(forced, v2, supply / 4, f"{where}: v2"),
            crossing(forced, v1, 3 * supply / 4, f"{where}: v1"))


def passing(time, trace, value, after, rising):
    """The first time after the given one at which the trace passes value going the given way, or None."""
    chosen = time >= after
    time, trace = time[chosen], trace[chosen]
    beyond = trace >= value if rising else trace <= value
    if not beyond.any():
        return None
    index = int(np.argmax(beyond))
    if index == 0:
        return float(time[0])
    t0, t1, y0, y1 = time[index - 1], time[index], trace[index - 1], trace[index]
    return float(t0 + (value - y0) * (t1 - t0) / (y1 - y0))


# tran columns after time, and trips columns after the forced X, in the deck's order
TRAN = ("vdd", "sel", "x_neg", "x_mid", "x_pos", "bl_neg", "bl_mid", "bl_pos", "bl_neg_short", "bl_pos_short")
CELLS = ("neg", "mid", "pos", "neg_short", "pos_short")


def read_figures(tran, trips, where="read"):
    """The read bench's figures from its transient and from the forced sweeps of each cell's X."""
    if tran.shape[1] != 1 + len(TRAN) or trips.shape[1] != 1 + 2 * len(CELLS):
        raise OutcomeError(f"{where}: {tran.shape[1]} transient and {trips.shape[1]} sweep columns, "
                           f"not {1 + len(TRAN)} and {1 + 2 * len(CELLS)}")
    time = tran[:, 0]
    traces = dict(zip(TRAN, tran[:, 1:].T))
    supply = supply_of(traces["vdd"], where)
    forced = trips[:, 0]
    trips = {cell: trip_points(forced, trips[:, 1 + 2 * index], trips[:, 2 + 2 * index], supply, f"{where}, cell {cell}")
             for index, cell in enumerate(CELLS)}

    # the read: from the select's rising edge to its falling edge, at half the read level
    sel = traces["sel"]
    start = passing(time, sel, supply / 4, time[0], True)
    if start is None:
        raise OutcomeError(f"{where}: the select never rises to the read level")
    end = passing(time, sel, supply / 4, start + 1e-12, False)
    if end is None:
        raise OutcomeError(f"{where}: the select never falls back to idle")

    values = {}
    at_end = {state: float(np.interp(end, time, traces[f"bl_{state}"])) for state in STATES}
    last = {state: float(traces[f"x_{state}"][-1]) for state in STATES}
    values["flips"] = sum(flipped(state, last[state], supply) for state in STATES)
    values["outcome_errors"] = sum(not outcome(state, at_end[state], supply) for state in STATES)

    # the least distance from each node to the nearer trip point of its own stages
    low_neg, _ = trips["neg"]
    low_mid, high_mid = trips["mid"]
    _, high_pos = trips["pos"]
    margins = [low_neg - np.max(traces["x_neg"]), np.min(traces["x_pos"]) - high_pos,
               high_mid - np.max(traces["x_mid"]), np.min(traces["x_mid"]) - low_mid]
    values["margin_mv"] = 1e3 * float(min(margins))
    values["swing_pos_mv"] = 1e3 * (at_end["pos"] - supply / 2)
    values["swing_neg_mv"] = 1e3 * (supply / 2 - at_end["neg"])

    # the read times, on the shorter column, to each cell's own trip point
    for state, rising, trip in (("pos", True, trips["pos_short"][1]), ("neg", False, trips["neg_short"][0])):
        passed = passing(time, traces[f"bl_{state}_short"], trip, start, rising)
        if passed is None:
            print(f"{where}: the bitline of the {state} read never passes its cell's trip point at {trip:.4g} V, "
                  f"so read_time_{state}_ns is not printed", file=sys.stderr)
            continue
        values[f"read_time_{state}_ns"] = 1e9 * (passed - start)
    values |= {f"trip_low_{cell}_v": trips[cell][0] for cell in STATES}
    values |= {f"trip_high_{cell}_v": trips[cell][1] for cell in STATES}
    return values


# post steps

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv == ["leak"]:
            values = leak_figures(read_table(folder / "leak.txt", 5), str(folder / "leak.txt"))
        elif argv == ["read"]:
            values = read_figures(read_table(folder / "read_tran.txt", 1 + len(TRAN)),
                                  read_table(folder / "read_trips.txt", 1 + 2 * len(CELLS)), str(folder))
        else:
            raise OutcomeError(f"give leak or read, not {' '.join(argv) or 'nothing'}")
    except OutcomeError as error:
        print(f"outcomes: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

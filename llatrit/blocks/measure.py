"""What the periphery's benches leave: the decoder's row lines over its address steps, and the select driver's
lines, driver gates and mid-rail current over its operations.

Run as the post step of benches/decoder.sp and benches/select.sp, it reads the tables that the deck wrote and
prints the bench's figures. A level counts as reached within 5% of the supply, the band of the array's rows.
Anything missing or garbled in a table, or an edge that never comes, is an error, never a zero.
"""

import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from ..outcomes import OutcomeError, read_table, supply_of
from . import operations
from .operations import Phase, Step

# the band of the array's rows, a share of the supply
BAND = 0.05
# A driver conducts from when its gate drive passes a quarter of the supply, a little above the hv devices'
# threshold without body bias, and counts as off once its drive falls back below it.
DRIVE = 0.25


class MeasureError(OutcomeError):
    pass


def settled_time(time, trace, target, band, start, end):
    """The first time after start from which the trace stays within band of target until end, or None."""
    chosen = (time >= start) & (time <= end)
    if not chosen.any():
        raise MeasureError(f"no sample between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    inside = np.abs(trace[chosen] - target) <= band
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return float(time[chosen][0])
    last = int(outside[-1])
    times, values = time[chosen], trace[chosen]
    # between the last sample outside and the first inside
    edge = target + band * np.sign(values[last] - target)
    t0, t1, y0, y1 = times[last], times[last + 1], values[last], values[last + 1]
    return float(t0 + (edge - y0) * (t1 - t0) / (y1 - y0)) if y1 != y0 else float(t1)


# decoder

def expected_row(a0, a1):
    """Thesis Table 6.1: the row line of address (a0, a1), A0 the more significant trit."""
    if a0 not in (-1, 0, 1) or a1 not in (-1, 0, 1):
        raise MeasureError(f"({a0}, {a1}) is not an address of two trits")
    return 3 * (a0 + 1) + (a1 + 1)


def trit_of(level, supply, where):
    """The trit that an address input sits at, or an error for a level in no band."""
    for trit in (-1, 0, 1):
        if abs(level - supply * (trit + 1) / 2) <= BAND * supply:
            return trit
    raise MeasureError(f"{where}: an address input at {level:.4g} V is at no trit's level")


def decoder_figures(table, steps, where="decoder"):
    """decoder.errors, the addresses of the nine whose row line was not the only high one in some step, and the
    slowest settle of the row lines after an address change, in ns. table holds time, VDD, A0, A1, R0 to R8."""
    if table.shape[1] != 13:
        raise MeasureError(f"{where}: {table.shape[1]} columns, not 13 (time, VDD, A0, A1, R0 to R8)")
    if not steps:
        raise MeasureError(f"{where}: no address steps")
    time = table[:, 0]
    supply = supply_of(table[:, 1], where)
    band = BAND * supply
    wrong, seen, slowest = set(), set(), 0.0
    for number, step in enumerate(steps):
        at = int(np.searchsorted(time, step.judged))
        if at >= len(time):
            raise MeasureError(f"{where}: the run ends before step {number + 1} is judged")
        a0 = trit_of(float(np.interp(step.judged, time, table[:, 2])), supply, f"{where}, step {number + 1}, A0")
        a1 = trit_of(float(np.interp(step.judged, time, table[:, 3])), supply, f"{where}, step {number + 1}, A1")
        chosen = expected_row(a0, a1)
        seen.add((a0, a1))
        rows = [float(np.interp(step.judged, time, table[:, 4 + index])) for index in range(9)]
        one_hot = all((value >= supply - band) if index == chosen else (value <= band)
                      for index, value in enumerate(rows))
        if not one_hot:
            wrong.add((a0, a1))
            continue
        if number == 0:
            continue
        settles = [settled_time(time, table[:, 4 + index], supply if index == chosen else 0.0, band, step.start,
                                step.judged) for index in range(9)]
        if None in settles:
            # a row line that only just reaches its band at the judged instant has not settled
            wrong.add((a0, a1))
            continue
        slowest = max(slowest, max(settles) - step.start)
    return {"errors": len(wrong), "addresses": len(seen), "delay_max_ns": 1e9 * slowest}


# literals

LITERALS = ("NEG", "ZERO", "POS", "NEGB", "ZEROB", "POSB")


def literal_levels(trit):
    """The level of each literal for a trit, as a share of the supply."""
    true = {"NEG": trit == -1, "ZERO": trit == 0, "POS": trit == 1}
    return {name: float(true[name]) if name in true else float(not true[name[:-1]]) for name in LITERALS}


def literal_figures(table, steps, where="literals"):
    """literals.errors, the steps whose six literals were not all at the levels of T's trit, and the slowest
    settle of all six after T moves, in ns. table holds time, VDD, T and the six literals of LITERALS."""
    if table.shape[1] != 3 + len(LITERALS):
        raise MeasureError(f"{where}: {table.shape[1]} columns, not {3 + len(LITERALS)} (time, VDD, T, literals)")
    if not steps:
        raise MeasureError(f"{where}: no steps")
    time = table[:, 0]
    supply = supply_of(table[:, 1], where)
    band = BAND * supply
    errors, slowest = 0, 0.0
    for number, step in enumerate(steps):
        if step.judged > time[-1]:
            raise MeasureError(f"{where}: the run ends before step {number + 1} is judged")
        trit = trit_of(float(np.interp(step.judged, time, table[:, 2])), supply, f"{where}, step {number + 1}, T")
        targets = literal_levels(trit)
        wrong = False
        settles = []
        for index, name in enumerate(LITERALS):
            target = targets[name] * supply
            if abs(float(np.interp(step.judged, time, table[:, 3 + index])) - target) > band:
                wrong = True
                continue
            settles.append(settled_time(time, table[:, 3 + index], target, band, step.start, step.judged))
        if wrong or None in settles:
            errors += 1
        elif number:
            slowest = max(slowest, max(settles) - step.start)
    return {"errors": errors, "delay_max_ns": 1e9 * slowest}


# select driver

# the drivers of each line: (name, gate column, conducts when the gate is high)
DRIVERS = {
    "SEL": (("up", "wr_enb", False), ("down", "id_en", True), ("mid", "rd_en", True), ("mid", "rd_enb", False)),
    "SELB": (("up", "id_enb", False), ("down", "wr_en", True), ("mid", "rd_en", True), ("mid", "rd_enb", False)),
}
GATES = ("wr_en", "wr_enb", "rd_en", "rd_enb", "id_en", "id_enb")


def drive(gate, high_on, supply):
    """The drive that a gate gives its device: its voltage for an n device, the supply less it for a p device."""
    return gate if high_on else supply - gate


def conducting(traces, line, supply):
    """{driver: drive over time} of a line's three drivers; the transmission gate's is the greater of its two."""
    found = {}
    for name, gate, high_on in DRIVERS[line]:
        value = drive(traces[gate], high_on, supply)
        found[name] = np.maximum(found[name], value) if name in found else value
    return found


def crossings(time, trace, threshold):
    """[(time, rising)] of every crossing of the threshold, by linear interpolation."""
    above = trace > threshold
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        y0, y1 = trace[index], trace[index + 1]
        found.append((float(time[index] + (threshold - y0) * (time[index + 1] - time[index]) / (y1 - y0)),
                      bool(above[index + 1])))
    return found


def handoffs(time, drives, threshold):
    """[(from, to, gap in s)] of every time one driver starts after another: the gap runs from the old driver's
    drive falling through the threshold to the new one's rising through it, negative where the old one is still
    on. A driver on from the start takes over from none."""
    events = sorted((t, rising, name) for name, trace in drives.items()
                    for t, rising in crossings(time, trace, threshold))
    on = {name for name, trace in drives.items() if trace[0] > threshold}
    last_off, found = None, []
    for position, (t, rising, name) in enumerate(events):
        if not rising:
            on.discard(name)
            last_off = (name, t)
            continue
        others = sorted(on - {name})
        if others:
            # an overlap: the gap runs to the moment the other driver stops, or to the end of the run
            stops = [next((u for u, up, who in events[position + 1:] if who == other and not up), float(time[-1]))
                     for other in others]
            late = max(range(len(others)), key=lambda index: stops[index])
            found.append((others[late], name, t - stops[late]))
        elif last_off is not None and last_off[0] != name:
            found.append((last_off[0], name, t - last_off[1]))
        on.add(name)
    return found


def least_gap(gaps):
    """The least of [(from, to, gap)], or an error where there is none."""
    if not gaps:
        raise MeasureError("no driver took over from another")
    return min(gaps, key=lambda one: one[2])


def select_figures(table, phases, where="select"):
    """The select bench's figures. table holds time, VDD, R, RD, WR, SEL, SELB, i(MID) and the gates of
    GATES, in that order."""
    columns = 8 + len(GATES)
    if table.shape[1] != columns:
        raise MeasureError(f"{where}: {table.shape[1]} columns, not {columns}")
    if not phases:
        raise MeasureError(f"{where}: no phases")
    time = table[:, 0]
    supply = supply_of(table[:, 1], where)
    band = BAND * supply
    traces = dict(zip(("R", "RD", "WR", "SEL", "SELB", "mid_current"), table[:, 2:8].T))
    traces |= dict(zip(GATES, table[:, 8:].T))
    values = {"errors": 0}
    previous = None
    for phase in phases:
        if phase.judged > time[-1]:
            raise MeasureError(f"{where}: the run ends before the {phase.name} phase is judged")
        for line, share in (("SEL", phase.sel), ("SELB", phase.selb)):
            level = float(np.interp(phase.judged, time, traces[line]))
            if abs(level - share * supply) > band:
                values["errors"] += 1
            # an edge's delay, where the line moves to a new level
            if previous is None or getattr(previous, line.lower()) == share:
                continue
            settled = settled_time(time, traces[line], share * supply, band, phase.start, phase.judged)
            if settled is not None:
                values[f"{phase.name}_{line.lower()}_ns"] = 1e9 * (settled - phase.start)
        previous = phase
    edges = [value for name, value in values.items() if name.endswith("_ns")]
    if not edges:
        raise MeasureError(f"{where}: no line moved to a new level")
    values["edge_max_ns"] = max(edges)
    for phase in phases:
        if phase.name.startswith("read"):
            edges = [values.get(f"{phase.name}_{line}_ns") for line in ("sel", "selb")]
            if None not in edges:
                values["rd_to_read_ns"] = max(values.get("rd_to_read_ns", 0.0), *edges)
    # each operation away from idle hands a line to another driver and back
    expected = 2 * sum(1 for phase in phases if (phase.sel, phase.selb) != (0.0, 1.0))
    gaps = []
    for line in ("SEL", "SELB"):
        found = handoffs(time, conducting(traces, line, supply), DRIVE * supply)
        if len(found) != expected:
            raise MeasureError(f"{where}: {line}'s drivers hand over {len(found)} times, not {expected}: an edge is "
                               "missing or doubled")
        gaps += found
    values["gap_min_ps"] = 1e12 * least_gap(gaps)[2]
    values["mid_current_max_ua"] = 1e6 * float(np.max(np.abs(traces["mid_current"])))
    return values


# post steps

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv == ["literals"]:
            values = literal_figures(read_table(folder / "literals_tran.txt", 3 + len(LITERALS)),
                                     operations.literal_steps(), str(folder))
        elif argv == ["decoder"]:
            values = decoder_figures(read_table(folder / "decoder_tran.txt", 13), operations.decoder_steps(),
                                     str(folder))
        elif argv == ["select"]:
            values = select_figures(read_table(folder / "select_tran.txt", 8 + len(GATES)), operations.select_phases(),
                                    str(folder))
        else:
            raise MeasureError(f"give literals, decoder or select, not {' '.join(argv) or 'nothing'}")
    except OutcomeError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"measure: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

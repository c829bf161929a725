"""A candidate as the search sees it, and the figures that the record predicts.

A candidate is a vector of finger widths, lengths and fingers about a base sizing. Its score is its area per trit
in what the array repeats (area.per_trit) and the worst of each guarded figure of the equations over the corner
points, with a penalty where a guard band is missed or the equations give no figure.
"""

import dataclasses
import math

import numpy as np

from . import area, equations, sizing as sizings

# A candidate that misses a constraint scores this much more than any cell can measure, plus its shortfall.
PENALTY = 1e4


# candidates

def base_sizing(settings, code, stacks):
    """The sizing that the search starts from and fills in: the start sizing, or every device at its least size."""
    if settings.start is not None:
        chosen = settings.start
    else:
        devices = {name: {"w": settings.width[0], "l": settings.length[model][0]}
                   for name, (model, *_) in {**sizings.DEVICES, **sizings.ACCESS}.items()}
        chosen = sizings.parse({"name": settings.name, "device": devices})
    devices = {name: dataclasses.replace(device, stack=stacks.get(name, device.stack))
               for name, device in chosen.devices.items()}
    return sizings.with_bodies(dataclasses.replace(chosen, name=settings.name, devices=devices), code)


def bounds(settings, base):
    """Bounds of the vector: per varied device its finger width, length and fingers; and which are whole."""
    low, high, whole = [], [], []
    for name in settings.vary:
        model = base.devices[name].model
        low += [settings.width[0], settings.length[model][0], settings.fingers[0]]
        high += [settings.width[1], settings.length[model][1], settings.fingers[1]]
        whole += [False, False, True]
    return np.array(low), np.array(high), np.array(whole)


def snap(value, step):
    return round(round(value / step) * step, 6)


def decode(vector, settings, base):
    """The sizing of a vector, each size on the search's step."""
    devices = dict(base.devices)
    for index, name in enumerate(settings.vary):
        finger, length, count = vector[3 * index: 3 * index + 3]
        count = int(round(count))
        finger = min(max(snap(finger, settings.step), settings.width[0]), settings.width[1])
        model = devices[name].model
        length = min(max(snap(length, settings.step), settings.length[model][0]), settings.length[model][1])
        devices[name] = dataclasses.replace(devices[name], w=round(finger * count, 6), l=length, ng=count)
    return dataclasses.replace(base, devices=devices)


def encode(chosen, settings):
    vector = []
    for name in settings.vary:
        device = chosen.devices[name]
        vector += [device.w / device.ng, device.l, device.ng]
    return np.array(vector, float)


@dataclasses.dataclass
class Score:
    """A candidate as the search sees it."""

    sizing: object
    area: float  # per trit, the objective
    worst: dict  # Constraint -> (value, point)
    shortfall: float
    reason: str = ""
    area_max: float = math.inf
    figures: dict = None
    cell_area: float = None  # the standalone trit_cell, which the area row limits

    def __post_init__(self):
        if self.cell_area is None:
            self.cell_area = self.area

    @property
    def feasible(self):
        return not self.reason and self.shortfall == 0 and self.cell_area <= self.area_max

    @property
    def cost(self):
        if self.reason:
            return 2 * PENALTY + self.area
        if self.shortfall > 0 or self.cell_area > self.area_max:
            return PENALTY + self.shortfall + max(0.0, self.cell_area - self.area_max)
        return self.area


def score(chosen, settings, corner_tables):
    """Area and the worst of every constrained figure of one sizing."""
    try:
        outlines = area.model(chosen)
    except area.AreaError as error:
        return Score(chosen, math.inf, {}, math.inf, f"no area: {error}", settings.area_max)
    tiled, cell = outlines["trit_tile"].per_trit, outlines["trit_cell"].area
    found = equations.evaluate(chosen, corner_tables, settings.points)
    if not found.made:
        return Score(chosen, tiled, {}, math.inf, found.reason, settings.area_max, cell_area=cell)
    worst, shortfall = {}, 0.0
    for constraint in settings.constraints:
        value, point = constraint.worst(found.value, settings.points)
        worst[constraint] = (value, point)
        shortfall += constraint.shortfall(value)
    return Score(chosen, tiled, worst, shortfall, "", settings.area_max, found.value, cell)


def misses(scored):
    """What a candidate misses on the equations: each guard band with its worst figure and point, the area
    bound, or the reason the equations give no figure."""
    found = [f"{constraint.row}: {constraint.text()}, the equations give {value:.4g} at {point[0]} {point[1]:g} C"
             for constraint, (value, point) in scored.worst.items() if constraint.shortfall(value) > 0]
    if scored.cell_area > scored.area_max:
        found.append(f"area: the area model gives {scored.cell_area:.2f} um2, over {scored.area_max:g} um2")
    if scored.reason:
        found.append(f"no prediction: {scored.reason}")
    return found


# the record's predictions

# each bench figure of a row, as the equations name it
EQUATION_FIGURES = {"hold.margin_min_mv": "margin_min_mv", "hold.restore_min_na": "restore_min_na",
                    "leak.hold_current_max_pa": "hold_current_max_pa", "write.writes_ok": "writes_ok",
                    "read.flips": "read_flips"}


def predicted(best, points, rows):
    """{row: (worst predicted figure, where)} for every row the equations or the area model give.

    A row without temperatures holds at 27 C; a Monte Carlo row is predicted at tt and 27 C without mismatch,
    which the equations cannot see."""
    found = {}
    for row in rows:
        kind = "min" if "min" in row else "max"
        if row["figure"].endswith(".area_um2"):
            found[row["name"]] = (best.cell_area, "area model")
            continue
        name = EQUATION_FIGURES.get(row["figure"])
        if name is None or best.figures is None:
            continue
        if "samples" in row:
            chosen = [index for index, point in enumerate(points) if point == ("tt", 27.0)]
            note = ", no mismatch"
        elif "at" in row:
            temperatures = [float(one) for one in row["at"].get("temp", [27])]
            chosen = [index for index, point in enumerate(points) if point[1] in temperatures]
            note = ""
        else:
            chosen = [index for index, point in enumerate(points) if point[1] == 27.0]
            note = ""
        if not chosen:
            continue
        values = np.asarray(best.figures[name], float)
        pick = min if kind == "min" else max
        index = pick(chosen, key=lambda one: values[one])
        process, temperature = points[index]
        found[row["name"]] = (float(values[index]), f"{process}, {temperature:g} C{note}")
    return found


def guard_texts(settings):
    """{row: the guard bands held on it}, for the record."""
    found = {}
    for constraint in settings.constraints:
        found.setdefault(constraint.row, []).append(constraint.text())
    found["area"] = [f"area model at most {settings.area_max:g} um2; its area per trit in the array is the objective"]
    return {row: "; ".join(texts) for row, texts in found.items()}

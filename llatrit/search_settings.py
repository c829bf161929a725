"""The sizer's settings, read from sizing/search.toml: bounds, guard bands, and the plans of its optuna studies."""

import dataclasses
import tomllib
from pathlib import Path

import numpy as np

from . import bench_points, equations, kit, sizing as sizings

SETTINGS = "sizing/search.toml"


class SearchError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Constraint:
    """One guard band: a figure of the equations, its worst over the points, and its bound."""

    row: str
    figure: str
    bound: float
    kind: str  # min or max
    scale: float
    unit: str
    at: float = None  # temperature, where the row holds at one

    def worst(self, figures, points):
        """(worst value, its point) over the points the row holds at."""
        values = np.asarray(figures[self.figure], float)
        chosen = [index for index, point in enumerate(points) if self.at is None or point[1] == self.at]
        if not chosen:
            raise SearchError(f"{self.row}: no corner point at {self.at:g} C")
        pick = min if self.kind == "min" else max
        index = pick(chosen, key=lambda one: values[one])
        return float(values[index]), points[index]

    def shortfall(self, value):
        """How far a worst value misses the bound, in units of scale; 0 when it holds."""
        missed = self.bound - value if self.kind == "min" else value - self.bound
        return max(0.0, missed) / self.scale

    def text(self):
        sign = "at least" if self.kind == "min" else "at most"
        where = "" if self.at is None else f" at {self.at:g} C"
        return f"{self.figure} {sign} {self.bound:g} {self.unit}{where}"


@dataclasses.dataclass(frozen=True)
class Settings:
    name: str
    seed: int
    population: int
    iterations: int
    polish: int
    step: float
    width: tuple
    fingers: tuple
    length: dict
    vary: tuple
    start: object
    points: tuple
    constraints: tuple
    area_max: float
    choices: object = None  # Choices
    refine: object = None  # Refine
    study: object = None  # StudySettings, or None where the file has no [study]
    path: str = ""


@dataclasses.dataclass(frozen=True)
class Choices:
    """The optuna study over body options and stacks: its trials, the stacks it may pick, and proofs at most."""

    trials: int
    stacks: tuple
    proofs: int


@dataclasses.dataclass(frozen=True)
class Refine:
    """The optuna study on ngspice about the equations' optimum: its trials, the span of each size, rounds,
    and the crossing points that a met proof is run at as well."""

    trials: int
    span: float
    rounds: int
    supply_margin: float = 0.0
    crossings: tuple = ()
    read_time: float = None  # ns, held on ngspice at every corner point


@dataclasses.dataclass(frozen=True)
class StudySettings:
    """The comparison of the equation-guided sizer with optuna on ngspice alone."""

    seeds: tuple
    runs: int
    trials: int
    points: tuple


# constraints of the guard table: key -> (row, figure, kind, scale, unit)
GUARDS = {
    "hold_margin_mv": ("hold_margin", "margin_min_mv", "min", 100.0, "mV"),
    "restore_current_na": ("restore_current", "restore_min_na", "min", 1000.0, "nA"),
    "hold_current_pa": ("hold_current", "hold_current_max_pa", "max", 100.0, "pA"),
    "writes": ("writes", "writes_ok", "min", 1.0, "of 6"),
    "write_push_na": ("writes", "write_push_min_na", "min", 1000.0, "nA"),
    "read_flips": ("read_flips", "read_flips", "max", 1.0, "states"),
    "read_margin_mv": ("read_flips", "read_margin_mv", "min", 100.0, "mV"),
    "read_time_ns": ("read_time", "read_time_max_ns", "max", 1.0, "ns"),
}
# figures held at one temperature only, as their rows are
AT = {"hold_current_pa": 27.0}


def _pair(where, value, kind=float):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(one, (int, float)) and not isinstance(one, bool) for one in value)
            or not value[0] <= value[1]):
        raise SearchError(f"{where} must be [least, greatest], not {value!r}")
    return kind(value[0]), kind(value[1])


def read_settings(path=SETTINGS):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"no search settings {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SearchError(f"{path}: not TOML ({error})") from None
    known = {"name", "seed", "population", "iterations", "polish", "step", "start", "vary", "points", "bounds", "guard",
             "choices", "refine", "study"}
    unknown = set(table) - known
    if unknown:
        raise SearchError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    try:
        counts = {key: table[key] for key in ("seed", "population", "iterations", "polish")}
        bounds, guard = table["bounds"], table["guard"]
        name, step = table["name"], table["step"]
    except KeyError as error:
        raise SearchError(f"{path}: no {error.args[0]}") from None
    for key, value in counts.items():
        if isinstance(value, bool) or not isinstance(value, int) or value < (1 if key == "population" else 0):
            raise SearchError(f"{path}: {key} must be a whole count, not {value!r}")
    if not isinstance(step, (int, float)) or isinstance(step, bool) or step <= 0 or abs(step / sizings.GRID - round(step / sizings.GRID)) > 1e-6:
        raise SearchError(f"{path}: step must be a multiple of the {1000 * sizings.GRID:g} nm grid, not {step!r}")
    if not isinstance(name, str) or not name.isidentifier():
        raise SearchError(f"{path}: name must be a plain word, not {name!r}")

    width = _pair(f"{path}: bounds.width", bounds.get("width"))
    fingers = _pair(f"{path}: bounds.fingers", bounds.get("fingers"), int)
    length = {kit.NMOS: _pair(f"{path}: bounds.length_nmos", bounds.get("length_nmos")),
              kit.PMOS: _pair(f"{path}: bounds.length_pmos", bounds.get("length_pmos"))}
    if width[0] < kit.WIDTH_RANGE[0] or width[1] > kit.WIDTH_RANGE[1]:
        raise SearchError(f"{path}: bounds.width is {list(width)} um; a finger's width must lie in "
                          f"{kit.WIDTH_RANGE[0]:g} to {kit.WIDTH_RANGE[1]:g} um")
    if fingers[0] < 1:
        raise SearchError(f"{path}: bounds.fingers is {list(fingers)}; a device has at least 1 finger")
    for model, (low, high) in length.items():
        if low < kit.LENGTH_RANGE[model][0] or high > kit.LENGTH_RANGE[model][1]:
            raise SearchError(f"{path}: the length bounds of {model} must lie in {kit.LENGTH_RANGE[model]} um")

    start = sizings.load(table["start"]) if "start" in table else None
    names = tuple(table.get("vary", [*sizings.DEVICES, *sizings.ACCESS]))
    unknown = [one for one in names if one not in {**sizings.DEVICES, **sizings.ACCESS}]
    if unknown or not names:
        raise SearchError(f"{path}: vary names no devices, or unknown ones: {', '.join(unknown)}")
    if len(names) < len(sizings.DEVICES) + len(sizings.ACCESS) and start is None:
        raise SearchError(f"{path}: devices left out of vary need a start sizing to take their sizes from")
    points = equations.POINTS
    if "points" in table:
        points = tuple((str(process), float(temperature)) for process, temperature in table["points"])
        bad = [process for process, temperature in points if process not in kit.PROCESSES]
        if bad:
            raise SearchError(f"{path}: unknown process corner {', '.join(bad)}")

    constraints = []
    for key, value in guard.items():
        if key == "area_um2":
            continue
        if key not in GUARDS:
            raise SearchError(f"{path}: unknown guard {key}; there are {', '.join(sorted(GUARDS))} and area_um2")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SearchError(f"{path}: guard {key} must be a number, not {value!r}")
        row, figure, kind, scale, unit = GUARDS[key]
        at = AT.get(key)
        if at is not None and not any(point[1] == at for point in points):
            raise SearchError(f"{path}: guard {key} holds at {at:g} C, which is not among the points")
        constraints.append(Constraint(row, figure, float(value), kind, scale, unit, at))
    if "area_um2" not in guard:
        raise SearchError(f"{path}: no guard area_um2")
    return Settings(name, counts["seed"], counts["population"], counts["iterations"], counts["polish"], float(step),
                    width, fingers, length, names, start, points, tuple(constraints), float(guard["area_um2"]),
                    read_choices(path, table), read_refine(path, table), read_study(path, table), str(path))


def _count(where, value, least=0):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SearchError(f"{where} must be a whole count of at least {least}, not {value!r}")
    return value


def _table(path, table, key, keys):
    found = table.get(key)
    if not isinstance(found, dict):
        raise SearchError(f"{path}: no [{key}] table")
    unknown = set(found) - set(keys)
    if unknown:
        raise SearchError(f"{path}: unknown keys in [{key}]: {', '.join(sorted(unknown))}")
    return found


def read_choices(path, table):
    found = _table(path, table, "choices", ("trials", "stacks", "proofs"))
    stacks = found.get("stacks")
    if (not isinstance(stacks, list) or not stacks or len(set(stacks)) != len(stacks)
            or any(isinstance(one, bool) or one not in sizings.STACKS for one in stacks)):
        raise SearchError(f"{path}: choices.stacks must list gates in series, some of {list(sizings.STACKS)}")
    return Choices(_count(f"{path}: choices.trials", found.get("trials"), 1), tuple(sorted(stacks)),
                   _count(f"{path}: choices.proofs", found.get("proofs"), 1))


def read_refine(path, table):
    found = _table(path, table, "refine", ("trials", "span", "rounds", "supply_margin", "crossings", "read_time_ns"))
    span = found.get("span")
    if isinstance(span, bool) or not isinstance(span, (int, float)) or not 0 < span < 1:
        raise SearchError(f"{path}: refine.span must be a share between 0 and 1, not {span!r}")
    margin = found.get("supply_margin")
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not 0 <= margin < 1:
        raise SearchError(f"{path}: refine.supply_margin must be a supply step in V, from 0 to 1, not {margin!r}")
    crossings = ()
    if found.get("crossings", []) != []:
        try:
            crossings = bench_points.read_points(found["crossings"], f"{path}: refine.crossings")
        except bench_points.TrialFailed as error:
            raise SearchError(str(error)) from None
    read_time = found.get("read_time_ns")
    if read_time is not None and (isinstance(read_time, bool) or not isinstance(read_time, (int, float))
                                  or not read_time > 0):
        raise SearchError(f"{path}: refine.read_time_ns must be a time in ns, not {read_time!r}")
    return Refine(_count(f"{path}: refine.trials", found.get("trials")), float(span),
                  _count(f"{path}: refine.rounds", found.get("rounds")), float(margin), crossings,
                  None if read_time is None else float(read_time))


def read_study(path, table):
    if "study" not in table:
        return None
    found = _table(path, table, "study", ("seeds", "runs", "trials", "points"))
    seeds = found.get("seeds")
    if not isinstance(seeds, list) or not seeds or any(isinstance(one, bool) or not isinstance(one, int) for one in seeds):
        raise SearchError(f"{path}: study.seeds must list whole numbers")
    try:
        points = bench_points.read_points(found.get("points"), f"{path}: study.points")
    except bench_points.TrialFailed as error:
        raise SearchError(str(error)) from None
    return StudySettings(tuple(seeds), _count(f"{path}: study.runs", found.get("runs"), 1),
                         _count(f"{path}: study.trials", found.get("trials"), 1), points)

"""The search of the cell's sizes on the hand equations.

Area from the floorplan (llatrit/area.py) is minimised over the width, length and fingers of each device with
scipy's differential evolution, with the binding rows held, with guard bands, at the worst of the corner
points. The evolution starts from a sizing grown from the least sizes until it is feasible, and a polish then
shrinks one size at a time while every constraint holds. llatrit/choices.py runs this search for each body
and stack choice that its optuna study picks, and the best choices found go on to the proof.
"""

import dataclasses
import functools
import itertools
import math
import multiprocessing
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import area, equations, kit, sizing as sizings, tables

SETTINGS = "sizing/search.toml"
# A candidate that misses a constraint scores this much more than any cell can measure, plus its shortfall.
PENALTY = 1e4
# halvings of the polish for each size
HALVINGS = 5
# the growth toward a feasible start: the factor on a finger's width, and a count of steps
GROWTH = 1.25
GROWTHS = 20
# A step that costs no area still counts as costing this much (um2), so that it wins only by a real gain;
# growth stops once no step takes off this share of the shortfall.
GROWTH_AREA = 0.5
STALL = 0.05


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
    if width[0] < kit.WIDTH_RANGE[0] or width[1] > kit.WIDTH_RANGE[1] or fingers[0] < 1:
        raise SearchError(f"{path}: bounds.width must lie in {kit.WIDTH_RANGE} um, and fingers start at 1")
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
    from . import trials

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
            crossings = trials.read_points(found["crossings"], f"{path}: refine.crossings")
        except trials.TrialFailed as error:
            raise SearchError(str(error)) from None
    read_time = found.get("read_time_ns")
    if read_time is not None and (isinstance(read_time, bool) or not isinstance(read_time, (int, float))
                                  or not read_time > 0):
        raise SearchError(f"{path}: refine.read_time_ns must be a time in ns, not {read_time!r}")
    return Refine(_count(f"{path}: refine.trials", found.get("trials")), float(span),
                  _count(f"{path}: refine.rounds", found.get("rounds")), float(margin), crossings,
                  None if read_time is None else float(read_time))


def read_study(path, table):
    from . import trials

    if "study" not in table:
        return None
    found = _table(path, table, "study", ("seeds", "runs", "trials", "points"))
    seeds = found.get("seeds")
    if not isinstance(seeds, list) or not seeds or any(isinstance(one, bool) or not isinstance(one, int) for one in seeds):
        raise SearchError(f"{path}: study.seeds must list whole numbers")
    try:
        points = trials.read_points(found.get("points"), f"{path}: study.points")
    except trials.TrialFailed as error:
        raise SearchError(str(error)) from None
    return StudySettings(tuple(seeds), _count(f"{path}: study.runs", found.get("runs"), 1),
                         _count(f"{path}: study.trials", found.get("trials"), 1), points)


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
    area: float
    worst: dict  # Constraint -> (value, point)
    shortfall: float
    reason: str = ""
    area_max: float = math.inf
    figures: dict = None

    @property
    def feasible(self):
        return not self.reason and self.shortfall == 0 and self.area <= self.area_max

    @property
    def cost(self):
        if self.reason:
            return 2 * PENALTY + self.area
        if self.shortfall > 0 or self.area > self.area_max:
            return PENALTY + self.shortfall + max(0.0, self.area - self.area_max)
        return self.area


def score(chosen, settings, corner_tables):
    """Area and the worst of every constrained figure of one sizing."""
    try:
        cell = area.model(chosen)["trit_cell"].area
    except area.AreaError as error:
        return Score(chosen, math.inf, {}, math.inf, f"no area: {error}", settings.area_max)
    found = equations.evaluate(chosen, corner_tables, settings.points)
    if not found.made:
        return Score(chosen, cell, {}, math.inf, found.reason, settings.area_max)
    worst, shortfall = {}, 0.0
    for constraint in settings.constraints:
        value, point = constraint.worst(found.value, settings.points)
        worst[constraint] = (value, point)
        shortfall += constraint.shortfall(value)
    return Score(chosen, cell, worst, shortfall, "", settings.area_max, found.value)


# workers: each process loads the tables once

_WORKER = {}


def _start_worker(settings, folder, code, stacks):
    _WORKER.update(settings=settings, tables=equations.load_tables(folder, sorted({p for p, _ in settings.points})),
                   base=base_sizing(settings, code, stacks), seen={})


def _cost(vector):
    settings, base = _WORKER["settings"], _WORKER["base"]
    chosen = decode(vector, settings, base)
    key = tuple(sorted((name, device.w, device.l, device.ng) for name, device in chosen.devices.items()))
    if key not in _WORKER["seen"]:
        _WORKER["seen"][key] = score(chosen, settings, _WORKER["tables"]).cost
    return _WORKER["seen"][key]


@dataclasses.dataclass
class Outcome:
    code: str
    best: object = None  # Score
    skipped: str = ""
    evaluations: int = 0


def least_area(settings, code, stacks):
    """Area with every varied device at its least size: no sizing of this body option is smaller."""
    base = base_sizing(settings, code, stacks)
    vector = np.concatenate([[settings.width[0], settings.length[base.devices[name].model][0], settings.fingers[0]]
                             for name in settings.vary])
    return area.model(decode(vector, settings, base))["trit_cell"].area


def grow(settings, code, stacks, pool, progress):
    """A feasible start for the evolution: from every varied device at its least size, widen the one device
    that buys the most of the constraints' shortfall for its area, by GROWTH at a time, until nothing falls
    short, growth stalls, or a count of steps is spent."""
    base = _WORKER["base"]
    low, _, _ = bounds(settings, base)
    current = decode(low, settings, base)
    best = score(current, settings, _WORKER["tables"])
    evaluations = 1
    for step in range(GROWTHS):
        if best.feasible or best.reason:
            break
        trials = []
        for name in settings.vary:
            device = best.sizing.devices[name]
            finger = min(settings.width[1], snap(device.w / device.ng * GROWTH, settings.step))
            if finger > device.w / device.ng + 1e-9:
                devices = dict(best.sizing.devices)
                devices[name] = dataclasses.replace(device, w=round(finger * device.ng, 6))
                trials.append(dataclasses.replace(best.sizing, devices=devices))
        scores = pool.map(_score, trials)
        evaluations += len(trials)

        def gain(trial):
            return (best.shortfall - trial.shortfall) / max(trial.area - best.area, GROWTH_AREA)

        useful = [trial for trial in scores if not trial.reason and trial.shortfall < (1 - STALL) * best.shortfall]
        if not useful:
            break
        best = max(useful, key=gain)
        progress(f"search {code}: growth {step + 1}, shortfall {best.shortfall:.3f}, area {best.area:.2f} um2")
    return best, evaluations


def _score(chosen):
    return score(chosen, _WORKER["settings"], _WORKER["tables"])


def search_option(settings, folder, code, stacks, cores=1, progress=print):
    """Growth to a feasible start, differential evolution from it, and then the polish, for one body option."""
    base = base_sizing(settings, code, stacks)
    low, high, whole = bounds(settings, base)
    generation = [0]

    def report(intermediate_result):
        generation[0] += 1
        progress(f"search {code}: generation {generation[0]} of {settings.iterations}, "
                 f"best cost {intermediate_result.fun:.2f}")

    context = multiprocessing.get_context("fork")
    # the forked workers start with the tables loaded here
    _start_worker(settings, folder, code, stacks)
    with context.Pool(max(1, cores)) as pool:
        start, evaluations = grow(settings, code, stacks, pool, progress)
        found = differential_evolution(
            _cost, list(zip(low, high)), integrality=whole, seed=settings.seed, popsize=settings.population,
            maxiter=settings.iterations, tol=0, atol=0, polish=False, init="latinhypercube", updating="deferred",
            workers=pool.map, callback=report,
            x0=np.clip(encode(start.sizing, settings), low + 1e-9, high - 1e-9))
    best = better(score(decode(found.x, settings, base), settings, _WORKER["tables"]), start)
    best, polished = polish(best, settings, _WORKER["tables"], progress, code)
    return Outcome(code, best, "", evaluations + found.nfev + polished)


def polish(best, settings, corner_tables, progress, code):
    """Shrink one size at a time while the candidate stays feasible and its area does not grow.

    Each finger width and length is bisected between its least value and its value now, and each device
    with fingers tries one fewer at the same total width. A count of passes, each over every varied size,
    and of halvings for each size."""
    evaluations = 0
    if not best.feasible:
        return best, evaluations

    def attempt(name, **changed):
        nonlocal best, evaluations
        devices = dict(best.sizing.devices)
        devices[name] = dataclasses.replace(devices[name], **changed)
        try:
            trial = score(dataclasses.replace(best.sizing, devices=devices), settings, corner_tables)
        except sizings.SizingError:
            return False
        evaluations += 1
        if trial.feasible and trial.area <= best.area + 1e-9:
            best = trial
            return True
        return False

    for turn in range(settings.polish):
        before = best.area
        for name in settings.vary:
            for part in ("w", "l"):
                device = best.sizing.devices[name]
                least = settings.width[0] if part == "w" else settings.length[device.model][0]
                value = device.w / device.ng if part == "w" else device.l

                def changed(size):
                    return {"w": round(size * best.sizing.devices[name].ng, 6)} if part == "w" else {"l": size}

                if value <= least + 1e-9 or attempt(name, **changed(least)):
                    continue
                low, high = least, value
                for _ in range(HALVINGS):
                    middle = snap(0.5 * (low + high), settings.step)
                    if middle <= low + 1e-9 or middle >= high - 1e-9:
                        break
                    if attempt(name, **changed(middle)):
                        high = middle
                    else:
                        low = middle
            device = best.sizing.devices[name]
            if device.ng > settings.fingers[0] and settings.width[0] <= device.w / (device.ng - 1) <= settings.width[1]:
                attempt(name, ng=device.ng - 1)
        progress(f"search {code}: polish pass {turn + 1} of {settings.polish}, area {best.area:.2f} um2")
        if best.area >= before - 1e-9:
            break
    return best, evaluations


# the search over body options

def better(one, other):
    """The better of two scores: feasible before infeasible, then the smaller area, or the smaller cost."""
    if other is None:
        return one
    if one is None:
        return other
    if one.feasible != other.feasible:
        return one if one.feasible else other
    key = (lambda score: score.area) if one.feasible else (lambda score: score.cost)
    return one if key(one) < key(other) else other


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
            found[row["name"]] = (best.area, "area model")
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
        found[row["name"]] = (float(values[index]), f"{process} {temperature:g} C{note}")
    return found


def guard_texts(settings):
    """{row: the guard bands held on it}, for the record."""
    found = {}
    for constraint in settings.constraints:
        found.setdefault(constraint.row, []).append(constraint.text())
    found["area"] = [f"area model at most {settings.area_max:g} um2, the objective"]
    return {row: "; ".join(texts) for row, texts in found.items()}


# output

def sizing_toml(chosen, header):
    """A sizing file: the header's comment lines, then the name, bodies and devices."""
    lines = [*header, f'name = "{chosen.name}"', "", "[body]"]
    lines += [f'{device} = "{chosen.bodies[device]}"' for device in sizings.MOVABLE_BODIES]
    lines += ["", "[device]"]
    for device_name, device in chosen.devices.items():
        parts = [f"w = {device.w:g}", f"l = {device.l:g}"]
        if device.ng != 1:
            parts.append(f"ng = {device.ng}")
        if device.stack != 1:
            parts.append(f"stack = {device.stack}")
        lines.append(f"{device_name} = {{{', '.join(parts)}}}")
    return "\n".join(lines) + "\n"


def sizing_text(best, name, command, settings):
    return sizing_toml(dataclasses.replace(best.sizing, name=name),
                       [f"# Generated by `{command}` with the settings of {settings.path}.",
                        f"# The area model gives {best.area:.2f} um2; {name}.md beside this file is its sizing record."])


def parse_stacks(entries):
    stacks = {}
    for entry in entries or ():
        device, _, count = entry.partition("=")
        if device not in {**sizings.DEVICES, **sizings.ACCESS} or not count.isdigit() or int(count) not in sizings.STACKS:
            raise SearchError(f"--stack {entry!r}: give DEVICE=COUNT, a device of the cell and 1 to {max(sizings.STACKS)} gates")
        stacks[device] = int(count)
    return stacks


def parse_codes(text):
    if text is None:
        return ["".join(letters) for letters in itertools.product("mr", repeat=len(sizings.MOVABLE_BODIES))]
    codes = [code.strip() for code in text.split(",") if code.strip()]
    bad = [code for code in codes if len(code) != len(sizings.MOVABLE_BODIES) or set(code) - {"m", "r"}]
    if bad or not codes:
        raise SearchError(f"--bodies {text!r}: body codes such as rrr or mmr, one letter for each of "
                          f"{', '.join(sizings.MOVABLE_BODIES)} (m mid rail, r own rail), with commas between")
    return codes


def add_arguments(parser):
    parser.add_argument("--out", required=True, help="the sizing to write, sizing/NAME.toml; its record goes beside it as NAME.md")
    parser.add_argument("--settings", default=SETTINGS, help=f"counts, bounds and guard bands (default: {SETTINGS})")
    parser.add_argument("--bodies", help="body codes the study may choose, such as rrr,rrm (default: all eight)")
    parser.add_argument("--stack", action="append", help="DEVICE=COUNT, a series stack fixed in every choice (may be repeated)")
    parser.add_argument("--tables", default="build/tables", help="folder of the device tables (default: build/tables)")
    parser.add_argument("--cores", type=int, default=1, help="processes for the search and ngspice runs for the proof")
    parser.add_argument("--no-prove", action="store_true", help="write the sizing and its record without the proof")


def command_line(args):
    words = ["llatrit size", f"--out {args.out}"]
    if args.settings != SETTINGS:
        words.append(f"--settings {args.settings}")
    if args.bodies:
        words.append(f"--bodies {args.bodies}")
    words += [f"--stack {entry}" for entry in args.stack or ()]
    if args.no_prove:
        words.append("--no-prove")
    return " ".join(words)


@dataclasses.dataclass
class Proven:
    """One sizing taken to the proof: where it came from, its area, the proof (None where it did not run), and
    the run at the crossings after a met proof (None where it did not run)."""

    source: str
    sizing: object
    area: float
    proof: object
    runs: int
    error: str = ""
    crossings: object = None  # trials.Trial
    refinement: object = None  # refine.Outcome of the refinement that followed, if any
    points: tuple = ()  # where that refinement ran
    reads: list = dataclasses.field(default_factory=list)  # the proof's read times, from trials.read_times
    slow: list = dataclasses.field(default_factory=list)  # trials.Slow of those over the sizer's bound

    @property
    def met(self):
        """Every binding row met in the proof, and every read time within the sizer's bound."""
        return self.proof is not None and self.proof.met and not self.slow

    @property
    def crossings_met(self):
        return self.crossings is not None and self.crossings.met


def prove_in_turn(settings, tried, out, corner_tables, cores, progress, prove_folder="build/prove", command="signoff"):
    """[Proven] for the best choices in turn, least area first, until one is met at every row and crossing.

    A met proof is run at the crossings as well. Where the proof or the crossings miss only rows that the
    equations cannot see, the sizes are refined on ngspice at the points that missed, and proven again."""
    from . import choices, prove, refine, trials

    name = Path(out).stem
    proven = []
    for one in choices.ranked(tried)[:settings.choices.proofs]:
        sizing_now, source = dataclasses.replace(one.outcome.best.sizing, name=name), one.choice.text()
        for round_number in range(settings.refine.rounds + 1):
            Path(out).write_text(sizing_toml(sizing_now, [f"# The sizing being proven, from {source}."]))
            try:
                proof, error = prove.prove(str(out), prove_folder, cores, command=command, progress=progress), ""
            except prove.ProofError as failure:
                proof, error = None, str(failure)
                progress(f"size: the proof of {source} did not run: {failure}")
            runs = proof.runs if proof is not None else prove.count_runs(Path(prove_folder) / name)
            now = Proven(source, sizing_now, area.model(sizing_now)["trit_cell"].area, proof, runs, error)
            proven.append(now)
            if proof is None:
                break
            if proof.met and settings.refine.read_time is not None:
                try:
                    now.reads = trials.read_times(Path(prove_folder) / name / "signoff")
                    now.slow = trials.slow_of(now.reads, settings.refine.read_time)
                except trials.TrialFailed as failure:
                    now.error = str(failure)
                    progress(f"size: {now.error}")
                    break
            if proof.met and now.slow:
                missed = ["read_time"]
                points = list(dict.fromkeys(trials.Point(("read",), one.corner, one.temperature) for one in now.slow))
                where, layout = "in the proof", False
            elif proof.met:
                if not settings.refine.crossings:
                    break
                here = Path(prove_folder) / f"{name}_crossings{round_number + 1}"
                try:
                    now.crossings = trials.judge(sizing_now, here, settings.refine.crossings, cores, settings.area_max,
                                                 command, layout=True)
                    now.runs += now.crossings.runs
                except trials.TrialFailed as failure:
                    now.runs += prove.count_runs(here)
                    now.error = f"the crossings did not run: {failure}"
                    progress(f"size: {now.error}")
                    break
                if now.crossings.met:
                    break
                missed = [row.name for _, row in now.crossings.unmet]
                points = refine.missed_points(now.crossings)
                where, layout = "at the crossings", True
            else:
                missed = [row.name for row in proof.unmet if not row.stretch]
                points = refine.points_of(proof, prove.specification())
                where, layout = "in the proof", False
            if not refine.refinable(missed) or round_number == settings.refine.rounds or settings.refine.trials == 0:
                break
            points = refine.guarded(points, settings.refine.supply_margin)
            progress(f"size: {source} misses {', '.join(missed)} {where}; refining on ngspice at "
                     f"{'; '.join(point.text() for point in points)}")
            found = refine.refine(sizing_now, points, settings, corner_tables,
                                  Path(prove_folder) / f"{name}_refine{round_number + 1}", cores, command, progress, layout)
            now.runs += found.runs
            now.refinement, now.points = found, tuple(points)
            if found.best is None:
                progress(f"size: no refinement of {source} met every point in {settings.refine.trials} trials")
                break
            sizing_now = dataclasses.replace(found.best.sizing, name=name)
            source = f"{one.choice.text()}, refined on ngspice (round {round_number + 1})"
        if any(one.met and (one.crossings_met or not settings.refine.crossings) for one in proven):
            break
    return proven


def chosen_of(proven):
    """The met proof of least area, those met at the crossings first; or else the last proof run, or None."""
    met = [one for one in proven if one.met]
    if met:
        return min(met, key=lambda one: (not one.crossings_met, one.area))
    return proven[-1] if proven else None


def proven_lines(proven):
    found = ["| Sizing | Area model, um2 | Proof | Crossings | ngspice runs |", "|---|---|---|---|---|"]
    for one in proven:
        if one.proof is None:
            state = f"did not run: {one.error.splitlines()[0]}"
        elif one.proof.met and one.slow:
            state = "every binding row met; " + "; ".join(slow.text() for slow in one.slow)
        elif one.proof.met:
            state = "every binding row met"
        else:
            state = "missed " + ", ".join(row.name for row in one.proof.unmet if not row.stretch)
        if one.crossings is not None:
            crossed = "every row met" if one.crossings.met else f"missed {one.crossings.missed()}"
        else:
            crossed = one.error.splitlines()[0] if one.error and one.proof is not None else "not run"
        found.append(f"| {one.source} | {one.area:.2f} | {state} | {crossed} | {one.runs} |")
    return found


def refinement_lines(proven):
    """The trials of each refinement on ngspice."""
    found = []
    for one in proven:
        if one.refinement is None:
            continue
        found += [f"After the proof of {one.source}, at {'; '.join(point.text() for point in one.points)}:", "",
                  "| Trial | State | Value | Outcome |", "|---|---|---|---|"]
        for number, state, value, note in one.refinement.trials:
            found.append(f"| {number + 1} | {state} | {'none' if value is None else f'{value:.2f}'} | {note} |")
        found.append("")
    return found[:-1]


def read_time_lines(chosen, bound, guard, best, points):
    """The proof's read times at each corner point beside the equations', against the sizer's bound."""
    from . import trials

    predicted = {point: index for index, point in enumerate(points)}
    found = [f"The time from the select edge until a 45 fF bitline passes the cell's own trip point, held at "
             f"{bound:g} ns or less on ngspice at every point (design review R22), and on the equations to "
             f"{guard}.", "",
             "| Point | +1 read, ns | predicted | -1 read, ns | predicted |", "|---|---|---|---|---|"]
    for corner, temperature, values in chosen.reads:
        cells = []
        for name in trials.READ_TIMES:
            value = values[name]
            index = predicted.get((corner, 27.0 if temperature is None else temperature))
            guess = best.figures[name][index] if best.figures is not None and index is not None else None
            cells += ["never" if value is None else f"{value:.3f}", "none" if guess is None else f"{guess:.3f}"]
        where = corner if temperature is None else f"{corner} {temperature:g} C"
        found.append(f"| {where} | {' | '.join(cells)} |")
    return found


def crossing_lines(chosen):
    """Every row at each crossing of the chosen sizing, as signoff gave it."""
    found = ["| Point | Row | Worst | Status |", "|---|---|---|---|"]
    for point, row in chosen.crossings.rows:
        found.append(f"| {point.corner} {point.temperature:g} C {point.vdd:g} V | {row.name} | "
                     f"{'none' if row.worst is None else f'{row.worst:.5g} {row.unit}'} | {row.status} |")
    return found


def main(args):
    from . import choices, prove

    def progress(line):
        print(line, file=sys.stderr, flush=True)

    out = Path(args.out)
    name = out.stem
    if not name.isidentifier():
        raise SearchError(f"--out {args.out}: the sizing's name, {name!r}, must be a plain word")
    settings = read_settings(args.settings)
    settings = dataclasses.replace(settings, name=name)
    codes, stacks = parse_codes(args.bodies), parse_stacks(args.stack)
    command = command_line(args)
    corner_tables = equations.load_tables(args.tables, sorted({p for p, _ in settings.points}))
    for process, loaded in corner_tables.items():
        if isinstance(loaded, tables.TableError):
            raise SearchError(f"the tables of {process} cannot be read: {loaded}")

    # choices
    tried = choices.study(settings, args.tables, codes, stacks, args.cores, progress)
    for one in tried:
        print(f"trial {one.number + 1}, {one.choice.text()}: {one.note}")
    ranked = choices.ranked(tried)
    searched = [one.outcome.best for one in tried if one.outcome is not None]
    best = ranked[0].outcome.best if ranked else functools.reduce(better, searched, None)
    out.parent.mkdir(parents=True, exist_ok=True)

    # proofs
    proven = []
    if not args.no_prove and ranked:
        proven = prove_in_turn(settings, tried, out, corner_tables, args.cores, progress)
    chosen = chosen_of(proven)
    if chosen is not None:
        best = score(chosen.sizing, settings, corner_tables)
    out.write_text(sizing_text(best, name, command, settings))
    print(f"wrote {out}")

    # record
    guesses = predicted(best, settings.points, prove.specification())
    guards = guard_texts(settings)
    unmet = [f"{constraint.row}: {constraint.text()}, the equations give {value:.4g} at {point[0]} {point[1]:g} C"
             for constraint, (value, point) in best.worst.items() if constraint.shortfall(value) > 0]
    if best.area > settings.area_max:
        unmet.append(f"area: the area model gives {best.area:.2f} um2, over {settings.area_max:g} um2")
    if best.reason:
        unmet.append(f"no prediction: {best.reason}")
    sections = [("Body and stack choices", ["The optuna study's trials, each a search on the equations.", "",
                                            *choices.lines(tried)])]
    if proven:
        sections.append(("Proofs", ["The choices taken to the proof, least area first. A met proof is run at the "
                                    "crossings of sizing/search.toml as well.", "", *proven_lines(proven)]))
    if any(one.refinement is not None for one in proven):
        sections.append(("Refinement on ngspice", ["Each trial's sizes are held to the guard bands on the equations "
                                                   "first; those that miss are not simulated.", "",
                                                   *refinement_lines(proven)]))
    if chosen is not None and chosen.reads:
        sections.append(("Read times", read_time_lines(chosen, settings.refine.read_time, guards.get("read_time", "no bound"),
                                                       best, settings.points)))
    if chosen is not None and chosen.crossings is not None:
        sections.append(("Crossings", ["The chosen sizing at the crossings, through `signoff sim` on the RC-extracted "
                                       "layout drawn for it.", "", *crossing_lines(chosen)]))
    proof = chosen.proof if chosen is not None else None
    record = out.with_suffix(".md")
    prove.write_record(record, proof, command, guesses, guards, unmet, sizing=name, sections=sections)
    print(f"wrote {record}")
    met = best.feasible and chosen is not None and chosen.met
    if proof is None:
        proven_text = "no proof"
    elif not proof.met:
        proven_text = "a row unmet in the proof"
    elif chosen.slow:
        proven_text = "every binding row met in the proof, a read time over its bound"
    else:
        proven_text = "every binding row met in the proof"
    print(f"{name}: {'met' if met else 'not met'}: area model {best.area:.2f} um2, "
          f"{'every guard band held on the equations' if best.feasible else 'a guard band missed on the equations'}, "
          f"{proven_text}")
    return 0 if met else 1

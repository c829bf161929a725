"""The search of the cell's sizes on the hand equations.

Area from the floorplan (llatrit/area.py) is minimised over the width, length and fingers of each device with
scipy's differential evolution, with the binding rows held, with guard bands, at the worst of the corner
points. The evolution starts from a sizing grown from the least sizes until it is feasible, and a polish then
shrinks one size at a time while every constraint holds. llatrit/choices.py runs this search for each body
and stack choice that its optuna study picks, and the best choices found go on to the proof.
"""

import dataclasses
import multiprocessing

import numpy as np
from scipy.optimize import differential_evolution

from . import area, equations, score, sizing as sizings

# halvings of the polish for each size
HALVINGS = 5
# the growth toward a feasible start: the factor on a finger's width, and a count of steps
GROWTH = 1.25
GROWTHS = 20
# A step that costs no area still counts as costing this much (um2), so that it wins only by a real gain;
# growth stops once no step takes off this share of the shortfall.
GROWTH_AREA = 0.5
STALL = 0.05


# workers: each process loads the tables once

_WORKER = {}


def _start_worker(settings, folder, code, stacks):
    _WORKER.update(settings=settings, tables=equations.load_tables(folder, sorted({p for p, _ in settings.points})),
                   base=score.base_sizing(settings, code, stacks), seen={})


def _cost(vector):
    settings, base = _WORKER["settings"], _WORKER["base"]
    chosen = score.decode(vector, settings, base)
    key = tuple(sorted((name, device.w, device.l, device.ng) for name, device in chosen.devices.items()))
    if key not in _WORKER["seen"]:
        _WORKER["seen"][key] = score.score(chosen, settings, _WORKER["tables"]).cost
    return _WORKER["seen"][key]


@dataclasses.dataclass
class Outcome:
    code: str
    best: object = None  # Score
    skipped: str = ""
    evaluations: int = 0


def least_area(settings, code, stacks):
    """Area per trit with every varied device at its least size: no sizing of this body option is smaller."""
    base = score.base_sizing(settings, code, stacks)
    vector = np.concatenate([[settings.width[0], settings.length[base.devices[name].model][0], settings.fingers[0]]
                             for name in settings.vary])
    return area.per_trit(score.decode(vector, settings, base))


def grow(settings, code, stacks, pool, progress):
    """A feasible start for the evolution: from every varied device at its least size, widen the one device
    that buys the most of the constraints' shortfall for its area, by GROWTH at a time, until nothing falls
    short, growth stalls, or a count of steps is spent."""
    base = _WORKER["base"]
    low, _, _ = score.bounds(settings, base)
    current = score.decode(low, settings, base)
    best = score.score(current, settings, _WORKER["tables"])
    evaluations = 1
    for step in range(GROWTHS):
        if best.feasible or best.reason:
            break
        trials = []
        for name in settings.vary:
            device = best.sizing.devices[name]
            finger = min(settings.width[1], score.snap(device.w / device.ng * GROWTH, settings.step))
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
    return score.score(chosen, _WORKER["settings"], _WORKER["tables"])


def search_option(settings, folder, code, stacks, cores=1, progress=print):
    """Growth to a feasible start, differential evolution from it, and then the polish, for one body option."""
    base = score.base_sizing(settings, code, stacks)
    low, high, whole = score.bounds(settings, base)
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
            x0=np.clip(score.encode(start.sizing, settings), low + 1e-9, high - 1e-9))
    best = better(score.score(score.decode(found.x, settings, base), settings, _WORKER["tables"]), start)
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
            trial = score.score(dataclasses.replace(best.sizing, devices=devices), settings, corner_tables)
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
                    middle = score.snap(0.5 * (low + high), settings.step)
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

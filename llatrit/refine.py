"""Sizes refined on ngspice where the equations run out.

When a proof misses only rows that the equations cannot see (the write within its 10 ns select pulse and the
Monte Carlo rows), a TPE study moves each finger width and length within a span about the equations' optimum.
A trial is first held to the equations' guard bands, which costs no ngspice run, and then simulated by signoff
at the points or samples where the proof missed. The least-area trial that signoff finds met there goes on to
be proven whole.
"""

import dataclasses
import re
from pathlib import Path

import optuna

from . import bench_points, prove, score, trials

# rows that the equations cannot see, and the sizer's own bound on the read times
REFINABLE = ("writes", "mc_hold_margin", "mc_read_flips", "read_time")
# a trial that misses a guard band on the equations scores this much over any trial simulated
UNSIMULATED = 100 * trials.PENALTY


@dataclasses.dataclass
class Outcome:
    best: object  # trials.Trial met at every point, or None
    trials: list  # Tried
    runs: int


@dataclasses.dataclass(frozen=True)
class Tried:
    """One trial as the record gives it: held back on the equations, met or missed on ngspice, or failed."""

    number: int
    state: str
    area: float  # um2, from the area model
    missed: int = None  # rows missed at the points, where the trial was simulated
    note: str = ""


def refinable(missed):
    """Whether the rows missed are all rows that the equations cannot see."""
    return bool(missed) and set(missed) <= set(REFINABLE)


def bench_of(entry):
    return entry["figure"].partition(".")[0]


def missed_points(found, entries=None):
    """The points of a trial at which rows missed, each with the benches of its missed rows only."""
    by_name = {entry["name"]: entry for entry in entries or prove.specification()}
    benches = {}
    for point, row in found.unmet:
        benches.setdefault(point, []).append(bench_of(by_name[row.name]))
    return [dataclasses.replace(point, benches=tuple(dict.fromkeys(names))) for point, names in benches.items()]


def points_of(proof, entries, samples=prove.SAMPLES):
    """Points where a proof missed its rows: the row's corner and temperature, or the row's samples."""
    by_name = {entry["name"]: entry for entry in entries}
    found = []
    for row in proof.rows:
        if row.stretch or row.met:
            continue
        entry = by_name[row.name]
        bench = bench_of(entry)
        if entry.get("samples"):
            corner = (entry.get("corners") or ["tt"])[0]
            point = bench_points.Point((bench,), corner, 27.0, samples)
        else:
            matched = re.fullmatch(r"(\w+)(?: temp=(-?[\d.]+))?", row.where.strip())
            if not matched:
                raise prove.ProofError(f"the row {row.name} missed at '{row.where}', which is no corner and temperature")
            temperature = matched.group(2)
            point = bench_points.Point((bench,), matched.group(1), None if temperature is None else float(temperature))
        if point not in found:
            found.append(point)
    return found


def guarded(points, margin, config=prove.CONFIG):
    """The points with the supply lowered by margin, from the point's own or its corner's."""
    supplies = {entry["name"]: entry.get("vdd") for entry in prove.specification(config, "corner")}
    found = []
    for point in points:
        supply = point.vdd if point.vdd is not None else supplies.get(point.corner)
        if supply is None:
            raise prove.ProofError(f"the corner {point.corner} has no supply in {config}")
        found.append(dataclasses.replace(point, vdd=round(supply - margin, 6)))
    return found


def around(value, span, least, greatest, step):
    low = max(least, score.snap(value * (1 - span), step))
    high = min(greatest, score.snap(value * (1 + span), step))
    return low, max(low, high)


def refine(chosen, points, settings, corner_tables, folder, cores=1, command="signoff", progress=print, layout=False):
    """An Outcome of settings.refine.trials trials about the sizing chosen, judged at the points, on the
    schematic or on the RC-extracted layout."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=settings.seed))
    folder = Path(folder)
    record, best, runs = [], [None], [0]

    # Each device's finger width at the top of its span goes first, the others kept: a designer's first look
    # at which device mends the miss.
    kept = {}
    for name in settings.vary:
        device = chosen.devices[name]
        kept[f"{name} width"] = score.snap(device.w / device.ng, settings.step)
        kept[f"{name} length"] = device.l
    for name in settings.vary[:settings.refine.trials]:
        device = chosen.devices[name]
        top = around(device.w / device.ng, settings.refine.span, *settings.width, settings.step)[1]
        if top > kept[f"{name} width"]:
            study.enqueue_trial(kept | {f"{name} width": top})

    def objective(trial):
        devices = dict(chosen.devices)
        for name in settings.vary:
            device = devices[name]
            width = trial.suggest_float(f"{name} width", *around(device.w / device.ng, settings.refine.span,
                                                                   *settings.width, settings.step), step=settings.step)
            length = trial.suggest_float(f"{name} length", *around(device.l, settings.refine.span,
                                                                     *settings.length[device.model], settings.step),
                                         step=settings.step)
            devices[name] = dataclasses.replace(device, w=round(score.snap(width, settings.step) * device.ng, 6),
                                                l=score.snap(length, settings.step))
        candidate = dataclasses.replace(chosen, devices=devices)
        scored = score.score(candidate, settings, corner_tables)
        if not scored.feasible:
            note = f"held back on the equations: {'; '.join(score.misses(scored))}"
            trial.set_user_attr("note", note)
            record.append(Tried(trial.number, "held back", scored.area, note=note))
            return UNSIMULATED + scored.cost
        try:
            found = trials.judge(candidate, folder / f"trial{trial.number}", points, cores, settings.area_max, command,
                                 layout=layout, read_time=settings.refine.read_time)
        except bench_points.TrialFailed as error:
            trial.set_user_attr("note", f"failed: {error}")
            record.append(Tried(trial.number, "failed", scored.area, note=f"failed: {error}"))
            raise
        runs[0] += found.runs
        note = "met at every point" if found.met else f"missed {found.missed()}"
        trial.set_user_attr("note", note)
        record.append(Tried(trial.number, "met" if found.met else "missed", found.area, found.misses, note))
        if found.met and (best[0] is None or found.area < best[0].area):
            best[0] = found
        progress(f"refine: trial {trial.number + 1} of {settings.refine.trials}, area {found.area:.2f} um2, {note}, "
                 f"{runs[0]} ngspice runs so far")
        return found.cost

    study.optimize(objective, n_trials=settings.refine.trials, catch=(bench_points.TrialFailed,))
    return Outcome(best[0], record, runs[0])

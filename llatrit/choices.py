"""The body connections and stacks, chosen by optuna over the search on the equations.

Each trial of a TPE study picks the body of N1, N3 and P2 and the stack of each device, and runs the search of
llatrit/search.py for that choice. A choice whose least possible area cannot beat the best sizing found is not
searched, and a choice met before is not searched again. The study starts from the choice of least possible
area, which is where a designer would look first.
"""

import dataclasses
import math

import optuna

from . import search, sizing as sizings


@dataclasses.dataclass(frozen=True)
class Choice:
    code: str
    stacks: tuple  # (device, gates) for every device with more than one gate

    @property
    def stack_map(self):
        return dict(self.stacks)

    def text(self):
        stacked = ", ".join(f"{device} {gates}" for device, gates in self.stacks)
        return self.code + (f" with stacks {stacked}" if stacked else "")


@dataclasses.dataclass
class Tried:
    """One trial of the study: its choice, the value optuna was given, and what became of it."""

    number: int
    choice: Choice
    value: float
    outcome: object  # search.Outcome, or None where the choice was not searched
    note: str


def choice_of(code, stacks):
    return Choice(code, tuple((device, gates) for device, gates in sorted(stacks.items()) if gates != 1))


def devices():
    return [*sizings.DEVICES, *sizings.ACCESS]


def start(settings, codes, fixed):
    """The choice of least possible area: stacks at their fewest gates, the body option of least area."""
    stacks = {device: fixed.get(device, settings.choices.stacks[0]) for device in devices()}
    code = min(codes, key=lambda one: (search.least_area(settings, one, stacks), one))
    return code, stacks


def value_of(outcome):
    """Area for a feasible sizing; the search's penalty, with its shortfall, for one that is not."""
    return outcome.best.area if outcome.best.feasible else outcome.best.cost


def study(settings, folder, codes, fixed=None, cores=1, progress=print, searcher=None):
    """[Tried] in trial order. searcher(settings, folder, code, stacks, cores, progress) stands in for the
    search of one choice in the tests."""
    fixed = fixed or {}
    searcher = searcher or search.search_option
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=settings.seed)
    chosen = optuna.create_study(direction="minimize", sampler=sampler)
    free = [device for device in devices() if device not in fixed]
    code, stacks = start(settings, codes, fixed)
    chosen.enqueue_trial({"bodies": code, **{f"stack {device}": stacks[device] for device in free}})
    tried, seen, best = [], {}, [None]

    def objective(trial):
        code = trial.suggest_categorical("bodies", list(codes))
        stacks = dict(fixed)
        for device in free:
            stacks[device] = trial.suggest_categorical(f"stack {device}", list(settings.choices.stacks))
        choice = choice_of(code, stacks)
        if choice in seen:
            value, note = seen[choice], "met before, not searched again"
            tried.append(Tried(trial.number, choice, value, None, note))
            progress(f"choices: trial {trial.number + 1} of {settings.choices.trials}, {choice.text()}: {note}")
            return value
        least = search.least_area(settings, code, stacks)
        if best[0] is not None and best[0].feasible and least >= best[0].area:
            value = least
            note = f"not searched, its least area {least:.2f} um2 is not below the best found, {best[0].area:.2f} um2"
            outcome = None
        else:
            progress(f"choices: trial {trial.number + 1} of {settings.choices.trials}, {choice.text()}: "
                     f"least area {least:.2f} um2, searching")
            outcome = searcher(settings, folder, code, stacks, cores, progress)
            value = value_of(outcome)
            best[0] = search.better(outcome.best, best[0])
            if outcome.best.feasible:
                note = f"area {outcome.best.area:.2f} um2, {outcome.evaluations} evaluations"
            else:
                reason = outcome.best.reason or "a guard band missed"
                note = f"nothing feasible ({reason}), penalty {value:.1f}, {outcome.evaluations} evaluations"
        seen[choice] = value
        trial.set_user_attr("note", note)
        tried.append(Tried(trial.number, choice, value, outcome, note))
        progress(f"choices: trial {trial.number + 1} of {settings.choices.trials}, {choice.text()}: {note}")
        return value

    chosen.optimize(objective, n_trials=settings.choices.trials)
    return tried


def ranked(tried):
    """The searched choices with a feasible sizing, least area first, each choice once."""
    found = {}
    for one in tried:
        if one.outcome is not None and one.outcome.best.feasible and one.choice not in found:
            found[one.choice] = one
    return sorted(found.values(), key=lambda one: (one.outcome.best.area, one.number))


def lines(tried):
    """The study's trials as a Markdown table, for the record."""
    found = ["| Trial | Bodies of N1, N3, P2 | Stacks | Value | Outcome |", "|---|---|---|---|---|"]
    for one in tried:
        stacked = ", ".join(f"{device} {gates}" for device, gates in one.choice.stacks) or "none"
        value = "none" if not math.isfinite(one.value) else f"{one.value:.2f}"
        found.append(f"| {one.number + 1} | {one.choice.code} | {stacked} | {value} | {one.note} |")
    return found

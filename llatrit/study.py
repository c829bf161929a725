"""The equation-guided sizer beside optuna on ngspice alone.

For each seed of the settings' [study], the sizer runs as `llatrit size` does, and a TPE study over the same
choices and sizes judges every trial by signoff at the worst points, proving whole each trial met there whose
area beats the best proven so far. Both stop at the same count of ngspice runs, counted from the run folders
that signoff leaves. Each run writes its history, and the summary sets the runs side by side in a table and a
plot.
"""

import csv
import dataclasses
import math
import sys
from pathlib import Path

import optuna

from . import area, bench_points, choices, equations, figures, prove, score, search_settings, sizer, tables, trials
from . import sizing as sizings

HISTORY = "history.csv"
COLUMNS = ["method", "seed", "event", "trial", "runs", "area", "state", "note"]
METHODS = ("guided", "alone")
DATA = "doc/search_study.csv"
PLOT = "doc/search_study.png"


class StudyError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Event:
    """A trial, a search or a proof, with the ngspice runs spent up to and including it."""

    method: str
    seed: int
    event: str  # search, trial, proof or end
    trial: int
    runs: int
    area: float
    state: str  # met, missed or failed
    note: str = ""


def write_history(path, events):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for one in events:
            writer.writerow([one.method, one.seed, one.event, one.trial, one.runs,
                             "" if math.isnan(one.area) else f"{one.area:.4f}", one.state, one.note])


def read_history(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no history {path}")
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.reader(rows)
    if next(reader, None) != COLUMNS:
        raise StudyError(f"{path}: the header is not {','.join(COLUMNS)}")
    events = []
    for number, row in enumerate(reader, start=2):
        if len(row) != len(COLUMNS):
            raise StudyError(f"{path}, line {number}: {len(row)} fields, not {len(COLUMNS)}")
        method, seed, event, trial, runs, size, state, note = row
        if method not in METHODS or event not in ("search", "trial", "proof", "end") or state not in ("met", "missed", "failed", ""):
            raise StudyError(f"{path}, line {number}: not an event of the study: {','.join(row)}")
        try:
            events.append(Event(method, int(seed), event, int(trial), int(runs),
                                float(size) if size else math.nan, state, note))
        except ValueError:
            raise StudyError(f"{path}, line {number}: a count or area is not a number: {','.join(row)}") from None
    return events


# the two methods

def guided(settings, seed, tables_folder, out, cores=1, progress=print, command="signoff"):
    """[Event] of the sizer: the choices searched on the equations, then the proofs in turn."""
    settings = dataclasses.replace(settings, seed=seed, name="guided")
    folder = Path(out) / f"guided_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    corner_tables = equations.load_tables(tables_folder, sorted({p for p, _ in settings.points}))
    tried = choices.study(settings, tables_folder, sizer.parse_codes(None), {}, cores, progress)
    events = [Event("guided", seed, "search", one.number, 0, one.outcome.best.area if one.outcome else math.nan,
                    "met" if one.outcome and one.outcome.best.feasible else "missed", one.note)
              for one in tried if one.outcome is not None]
    proven = sizer.prove_in_turn(settings, tried, folder / "guided.toml", corner_tables, cores, progress,
                                 folder / "prove", command)
    events += proof_events(seed, proven, len(tried))
    write_history(folder / HISTORY, events)
    return events


def proof_events(seed, proven, trials_run):
    """The sizer's proofs as events, and its end."""
    events, runs = [], 0
    for number, one in enumerate(proven):
        # The runs at the crossings and of a refinement come after the proof, so they count toward the next.
        state = "failed" if one.proof is None else ("met" if one.proof.met else "missed")
        note = one.error.splitlines()[0] if one.proof is None else one.source
        events.append(Event("guided", seed, "proof", number, runs + (one.runs if one.proof is None else one.proof.runs),
                            one.area, state, note))
        runs += one.runs
    events.append(Event("guided", seed, "end", trials_run, runs, math.nan, ""))
    return events


def alone(settings, seed, out, cores=1, progress=print, command="signoff"):
    """[Event] of a TPE study on ngspice alone, over the same choices and sizes, until the runs are spent."""
    plan = settings.study
    if plan is None:
        raise StudyError(f"{settings.path} has no [study]")
    folder = Path(out) / f"alone_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=seed))
    codes, devices = sizer.parse_codes(None), choices.devices()
    events, spent, best = [], [0], [math.inf]

    def happened(event):
        # the history is written after every event, so that a run cut short keeps what it spent
        events.append(event)
        write_history(folder / HISTORY, events)

    def candidate(trial):
        code = trial.suggest_categorical("bodies", codes)
        stacks = {device: trial.suggest_categorical(f"stack {device}", list(settings.choices.stacks)) for device in devices}
        base = score.base_sizing(dataclasses.replace(settings, name="alone"), code, stacks)
        vector = []
        for name in settings.vary:
            model = base.devices[name].model
            vector += [trial.suggest_float(f"{name} width", *settings.width, step=settings.step),
                       trial.suggest_float(f"{name} length", *settings.length[model], step=settings.step),
                       trial.suggest_int(f"{name} fingers", *settings.fingers)]
        return score.decode(vector, settings, base)

    def objective(trial):
        chosen = candidate(trial)
        here = folder / f"trial{trial.number}"
        try:
            found = trials.judge(chosen, here, plan.points, cores, settings.area_max, command)
        except bench_points.TrialFailed as error:
            spent[0] += prove.count_runs(here)
            reason = str(error).splitlines()[0]
            trial.set_user_attr("note", reason)
            happened(Event("alone", seed, "trial", trial.number, spent[0], math.nan, "failed", reason))
            progress(f"alone {seed}: trial {trial.number + 1} failed: {reason}")
            raise
        spent[0] += found.runs
        happened(Event("alone", seed, "trial", trial.number, spent[0], found.area,
                       "met" if found.met else "missed", "" if found.met else found.missed()))
        if found.met and found.area < best[0]:
            prove_trial(chosen, trial.number, found.area)
        return found.cost

    def prove_trial(chosen, number, size):
        path = folder / "proofs" / "alone.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sizings.sizing_toml(chosen, [f"# Trial {number} of the study on ngspice alone."]))
        try:
            proof = prove.prove(str(path), folder / "proofs", cores, command=command, progress=lambda line: None)
        except prove.ProofError as error:
            spent[0] += prove.count_runs(folder / "proofs" / "alone")
            happened(Event("alone", seed, "proof", number, spent[0], size, "failed", str(error).splitlines()[0]))
            return
        spent[0] += proof.runs
        missed = ", ".join(row.name for row in proof.unmet if not row.stretch)
        happened(Event("alone", seed, "proof", number, spent[0], size, "met" if proof.met else "missed", missed))
        if proof.met:
            best[0] = size
        progress(f"alone {seed}: trial {number + 1} proven, area {size:.2f} um2, "
                 f"{'met' if proof.met else 'missed ' + missed}, {spent[0]} ngspice runs")

    count = 0
    while count < plan.trials and spent[0] < plan.runs:
        study.optimize(objective, n_trials=1, catch=(bench_points.TrialFailed,))
        count += 1
        if count % 10 == 0:
            progress(f"alone {seed}: {count} trials, {spent[0]} ngspice runs, best proven "
                     f"{'none' if math.isinf(best[0]) else f'{best[0]:.2f} um2'}")
    happened(Event("alone", seed, "end", count, spent[0], math.nan, ""))
    return events


# the summary

def first_proven(events):
    """ngspice runs until the first met proof, or None."""
    found = [one.runs for one in events if one.event == "proof" and one.state == "met"]
    return min(found) if found else None


def best_proven(events):
    """The least area of a met proof, or None."""
    found = [one.area for one in events if one.event == "proof" and one.state == "met"]
    return min(found) if found else None


def spent(events):
    ends = [one.runs for one in events if one.event == "end"]
    if len(ends) != 1:
        raise StudyError("a run's history must end with one end line")
    return ends[0]


def runs_of(folder):
    """{(method, seed): [Event]} from the histories under folder."""
    found = {}
    for path in sorted(Path(folder).glob("*_*/" + HISTORY)):
        events = read_history(path)
        if not events:
            raise StudyError(f"{path} holds no event")
        found[(events[0].method, events[0].seed)] = events
    if not found:
        raise StudyError(f"no history under {folder}")
    return found


def table_lines(runs, cap):
    lines = ["| Seed | Sizer: runs to first proven | Sizer: best proven, um2 | ngspice alone: runs to first proven | "
             "ngspice alone: best proven, um2 | ngspice alone: runs spent | Ratio of runs |", "|---" * 7 + "|"]
    for seed in sorted({seed for _, seed in runs}):
        guided_events, alone_events = runs.get(("guided", seed)), runs.get(("alone", seed))
        if guided_events is None or alone_events is None:
            raise StudyError(f"seed {seed} lacks the run of {'the sizer' if guided_events is None else 'ngspice alone'}")
        ours, theirs = first_proven(guided_events), first_proven(alone_events)
        if ours is None:
            ratio = "none proven by the sizer"
        elif theirs is None:
            ratio = f"over {spent(alone_events) / ours:.1f}, none proven within {cap} runs"
        else:
            ratio = f"{theirs / ours:.1f}"
        lines.append(f"| {seed} | {shown(ours)} | {shown(best_proven(guided_events), '.2f')} | {shown(theirs)} | "
                     f"{shown(best_proven(alone_events), '.2f')} | {spent(alone_events)} | {ratio} |")
    return lines


def shown(value, form="d"):
    return "none" if value is None else format(value, form)


def write_data(runs, path, command):
    """The proofs and ends of every run, for the plot; the trials stay in the run folders."""
    events = [one for key in sorted(runs) for one in runs[key] if one.event in ("proof", "end")]
    write_history(path, events)
    text = Path(path).read_text()
    Path(path).write_text(f"# Generated by `{command}` from the run folders of `llatrit study`.\n" + text)


def plot(runs, path, cap, command):
    pyplot = figures.pyplot("llatrit study")
    if pyplot is None:
        return None
    figure, axes = pyplot.subplots(figsize=(7.5, 4.5))
    colours = {"guided": "tab:blue", "alone": "tab:orange"}
    labels = {"guided": "sizer on the equations, then proofs", "alone": "optuna on ngspice alone"}
    shown_labels = set()
    for (method, seed), events in sorted(runs.items()):
        xs, ys, best = [0], [math.nan], math.inf
        for one in events:
            if one.event == "proof" and one.state == "met":
                best = min(best, one.area)
            if one.event in ("proof", "end"):
                xs.append(one.runs)
                ys.append(best if math.isfinite(best) else math.nan)
        label = None if method in shown_labels else labels[method]
        shown_labels.add(method)
        axes.step(xs, ys, where="post", color=colours[method], label=label, alpha=0.8)
        for one in events:
            if one.event == "proof":
                filled = one.state == "met"
                axes.plot(one.runs, one.area, "o", color=colours[method],
                          markerfacecolor=colours[method] if filled else "none")
    axes.axvline(cap, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("ngspice runs, counted from signoff's run folders")
    axes.set_ylabel("area of the best proven sizing, um2")
    axes.set_title("Least proven area against ngspice runs (filled: proof met, hollow: missed)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, f"Generated by `{command}`", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Description": f"Generated by {command}"})
    pyplot.close(figure)
    return path


# command

def add_arguments(parser):
    parser.add_argument("--method", choices=METHODS, action="append", help="run only this method (may be repeated)")
    parser.add_argument("--seed", type=int, action="append", help="run only this seed of the settings (may be repeated)")
    parser.add_argument("--settings", default=search_settings.SETTINGS,
                        help=f"the search's settings (default: {search_settings.SETTINGS})")
    parser.add_argument("--tables", default="build/tables", help="folder of the device tables (default: build/tables)")
    parser.add_argument("--out", default="build/study", help="folder of the runs (default: build/study)")
    parser.add_argument("--cores", type=int, default=1, help="processes for the search and ngspice runs for signoff (default: 1)")
    parser.add_argument("--summary", action="store_true", help=f"only summarise the runs into {DATA} and {PLOT}")
    parser.add_argument("--data", default=DATA, help=f"the summary's data (default: {DATA})")
    parser.add_argument("--plot", default=PLOT, help=f"the summary's plot (default: {PLOT})")


def main(args):
    def progress(line):
        print(line, file=sys.stderr, flush=True)

    settings = search_settings.read_settings(args.settings)
    if settings.study is None:
        raise StudyError(f"{args.settings} has no [study]")
    if not args.summary:
        seeds = args.seed or list(settings.study.seeds)
        unknown = [seed for seed in seeds if seed not in settings.study.seeds]
        if unknown:
            raise StudyError(f"--seed {unknown[0]} is not a seed of {args.settings}")
        for process, loaded in equations.load_tables(args.tables, sorted({p for p, _ in settings.points})).items():
            if isinstance(loaded, tables.TableError):
                raise StudyError(f"the tables of {process} cannot be read: {loaded}")
        for seed in seeds:
            for method in args.method or METHODS:
                if method == "guided":
                    events = guided(settings, seed, args.tables, args.out, args.cores, progress)
                else:
                    events = alone(settings, seed, args.out, args.cores, progress)
                least = best_proven(events)
                print(f"{method} {seed}: first proven after {shown(first_proven(events))} ngspice runs, best proven "
                      f"{'none' if least is None else f'{least:.2f} um2'}, {spent(events)} runs spent")
        return 0
    runs = runs_of(args.out)
    command = "llatrit study --summary"
    write_data(runs, args.data, command)
    print(f"wrote {args.data}")
    if plot(runs, args.plot, settings.study.runs, command):
        print(f"wrote {args.plot}")
    print("\n".join(table_lines(runs, settings.study.runs)))
    return 0

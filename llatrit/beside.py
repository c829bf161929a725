"""The equations' hold margin, restoring current, hold current and read margin set beside ngspice.

Each committed case is measured by `signoff sim` on its own emitted netlists, at every corner point. The
figures are read from the lines that signoff prints, one for each run, since spec/values.csv holds only the
figures that a row judges and so lacks the read margin. Nothing is gated on the shares. The check fails only
when a measurement could not run or a figure it needs could not be read.
"""

import dataclasses
import math
import os
import random
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

from . import equations, figures, kit, netlist, predict, prove, search_settings, simulate, sizing

WIDENED = "tests/cases/beside_cases.toml"
CASES = (predict.CASES, WIDENED)
MARGIN_WITHIN = 20.0
CURRENT_WITHIN = 0.20
FAILED = "figures beside ngspice could not be measured"


class CheckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Figure:
    label: str
    bench: str
    printed: str
    unit: str
    temperatures: tuple = kit.TEMPERATURES
    # "min" where a larger value is safer, as for a margin; "max" for a current that must stay small
    sense: str = "min"

    @property
    def margin(self):
        return self.unit == "mV"

    @property
    def within(self):
        return f"{MARGIN_WITHIN:g} mV" if self.margin else f"{100 * CURRENT_WITHIN:g}%"


FIGURES = {
    "margin_min_mv": Figure("hold margin", "hold", "margin_min_mv", "mV"),
    "restore_min_na": Figure("restoring current", "hold", "restore_min_na", "nA"),
    "hold_current_max_pa": Figure("hold current", "leak", "hold_current_max_pa", "pA", temperatures=(27.0,),
                                  sense="max"),
    "read_margin_mv": Figure("read margin", "read", "margin_mv", "mV"),
}

# The read runs with the precharge kept on, so that the bitline is held at mid rail as in the equations.
RUNS = {
    "hold_leak": (("hold", "leak"), {}),
    "read": (("read",), {"held": 1.0}),
}


def point_name(point):
    process, temperature = point
    return f"{process} {temperature:g} C"


@dataclasses.dataclass(frozen=True)
class Result:
    case: str
    point: tuple
    figure: str
    predicted: float = None
    measured: float = None
    reason: str = ""

    @property
    def error(self):
        """Predicted less measured, in mV for a margin and as a fraction of the measurement for a current."""
        if self.predicted is None or self.measured is None:
            return None
        if FIGURES[self.figure].margin:
            return self.predicted - self.measured
        if self.measured == 0:
            return 0.0 if self.predicted == 0 else math.inf
        return (self.predicted - self.measured) / abs(self.measured)

    @property
    def unsafe(self):
        """How far the prediction lies on the unsafe side of the measurement, in the error's units; 0 when safe."""
        if self.error is None:
            return 0.0
        return max(0.0, self.error if FIGURES[self.figure].sense == "min" else -self.error)

    @property
    def hit(self):
        if self.error is None:
            return False
        limit = MARGIN_WITHIN if FIGURES[self.figure].margin else CURRENT_WITHIN
        return abs(self.error) <= limit

    def __str__(self):
        figure = FIGURES[self.figure]
        where = f"{self.case} {point_name(self.point)} {figure.label}"
        measured = f"measured {self.measured:.5g} {figure.unit}"
        if self.predicted is None:
            return f"{where}: no prediction ({self.reason}), {measured}"
        off = f"{self.error:+.1f} mV" if figure.margin else f"{100 * self.error:+.1f}%"
        return f"{where}: predicted {self.predicted:.5g} {figure.unit}, {measured}, off by {off}"


# drawn cases

PULL_DOWNS = ("N1", "N2", "N4")


def draw(count, seed, settings, bodies=None, prefix="drawn"):
    """Sizings spread over the search's bounds, every size and body drawn on a log scale. In every third the
    access devices are drawn from the widest quarter of the widths, and in the next the pull-downs from the
    longest quarter of the lengths. bodies, such as "mid", puts every movable body there instead of drawing it."""
    chance = random.Random(seed)
    low_width, high_width = settings.width[0], settings.width[1] * settings.fingers[1]

    def spread(low, high, top=False):
        share = 0.75 + 0.25 * chance.random() if top else chance.random()
        return low * (high / low) ** share

    drawn = []
    for index in range(count):
        devices = {}
        for name, (model, *_) in {**sizing.DEVICES, **sizing.ACCESS}.items():
            low_length = max(kit.LENGTH_RANGE[model][0], settings.length[model][0])
            high_length = settings.length[model][1]
            wide = index % 3 == 1 and name in sizing.ACCESS
            long = index % 3 == 2 and name in PULL_DOWNS
            width = spread(low_width, high_width, wide)
            fingers = min(math.ceil(width / settings.width[1] - 1e-9), settings.fingers[1])
            devices[name] = {"w": round(width / fingers / sizing.GRID) * sizing.GRID * fingers,
                             "l": round(spread(low_length, high_length, long) / sizing.GRID) * sizing.GRID,
                             "ng": fingers}
        drawn_bodies = {name: chance.choice(sizing.BODY_CHOICES) for name in sizing.MOVABLE_BODIES}
        if bodies is not None:
            drawn_bodies = dict.fromkeys(sizing.MOVABLE_BODIES, bodies)
        drawn.append({"name": f"{prefix}{index + 1}", "body": drawn_bodies, "device": devices})
    return drawn


def write_cases(path, count, seed, settings, extra=(), mid=0):
    """The drawn sizings, then mid more with every movable body on the mid rail, drawn from the next seed,
    then the sizings of the files in extra, as one case list."""
    command = " ".join([f"llatrit beside --draw {count} --seed {seed}", *[f"--mid {mid}"] * bool(mid),
                        *(f"--with {name}" for name in extra)])
    lines = [f"# Generated by `{command}` from the bounds of {settings.path}.",
             "# Every size and body is drawn; in every third the access devices are wide, in the next the",
             "# pull-downs long."]
    if mid:
        lines.append(f"# The {mid} cases named mid have N1, N3 and P2 on the mid rail, drawn from seed {seed + 1}.")
    entries = draw(count, seed, settings) + draw(mid, seed + 1, settings, "mid", "mid")
    for path_extra in extra:
        table = tomllib.loads(Path(path_extra).read_text())
        entries.append({"name": table["name"], "body": table.get("body", {}), "device": table["device"],
                        "from": path_extra})
    for entry in entries:
        lines += ["", "[[sizing]]"]
        if "from" in entry:
            lines.append(f"# from {entry['from']}")
        lines += [f'name = "{entry["name"]}"',
                  "body = {" + ", ".join(f'{key} = "{value}"' for key, value in entry["body"].items()) + "}"]
        for name, size in entry["device"].items():
            parts = [f"w = {round(size['w'], 3):g}", f"l = {round(size['l'], 3):g}"]
            parts += [f"{key} = {size[key]}" for key in ("ng", "stack") if size.get(key, 1) != 1]
            lines.append(f"device.{name} = {{{', '.join(parts)}}}")
    Path(path).write_text("\n".join(lines) + "\n")


# predictions

def predictions(chosen, corner_tables):
    """{point: Prediction of {figure: value}} of one sizing. When the points together give no prediction,
    each point is tried alone, so that only the points that fail are without one."""
    together = equations.evaluate(chosen, corner_tables)
    if together.made:
        found = {point: (together, index) for index, point in enumerate(equations.POINTS)}
    else:
        found = {point: (equations.evaluate(chosen, corner_tables, points=[point]), 0) for point in equations.POINTS}
    points = {}
    for point, (guess, index) in found.items():
        if not guess.made:
            points[point] = guess
            continue
        values = {figure: float(guess.value[figure][index]) for figure in FIGURES}
        bad = [figure for figure, value in values.items() if not math.isfinite(value)]
        if bad:
            points[point] = equations.Prediction(None, f"{', '.join(bad)} not a number")
        else:
            points[point] = equations.Prediction(values)
    return points


# measurements

def corners(config=simulate.CONFIG):
    """{corner: (process, temperature)} from the configuration and the files it includes."""
    try:
        entries = prove.specification(config, "corner")
    except prove.ProofError as error:
        raise CheckError(f"cannot read {config}: {error}") from None
    found = {}
    for entry in entries:
        try:
            found[entry["name"]] = (entry["process"], float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{config}: corner {entry.get('name')} has no process or temperature") from None
    if not found:
        raise CheckError(f"{config}: no [[corner]] entries")
    return found


LINE = re.compile(r"^(\w+) ([^:]+): (.*)$")
FIGURE = re.compile(rf"^(\w+)=({figures.NUMBER})$")


def read_output(text, benches, corner_points, where, held=None):
    """{bench: {(process, temperature): {figure: value}}} from what `signoff sim` printed.

    Every line that starts with a bench's name must be a point and a list of figures that are all numbers;
    anything else there is a failed or cut run, and an error. So is a point without the settings in held."""
    found = {bench: {} for bench in benches}
    for line in text.splitlines():
        words = line.split(" ", 1)
        if words[0] not in benches:
            continue
        match = LINE.match(line)
        if not match:
            raise CheckError(f"{where}: cannot read '{line[:160]}'")
        bench, place, listed = match.groups()
        corner, *conditions = place.split()
        if corner not in corner_points:
            raise CheckError(f"{where}: '{line[:80]}' names no corner of the configuration")
        settings = {}
        for condition in conditions:
            name, _, value = condition.partition("=")
            try:
                settings[name] = float(value)
            except ValueError:
                raise CheckError(f"{where}: cannot read the point '{place}'") from None
        for name, value in (held or {}).items():
            if settings.get(name) != value:
                raise CheckError(f"{where}: {bench} {place} did not run with {name}={value:g}")
        process, temperature = corner_points[corner]
        point = (process, settings.get("temp", temperature))
        values = {}
        for item in listed.split(", "):
            figure = FIGURE.match(item)
            if not figure or not math.isfinite(float(figure[2])):
                raise CheckError(f"{where}: {bench} {place}: '{item[:80]}' is not a figure and a number")
            values[figure[1]] = float(figure[2])
        if point in found[bench]:
            raise CheckError(f"{where}: {bench} printed {point_name(point)} twice")
        found[bench][point] = values
    return found


def explained(text):
    """Whether an exit of 1 comes from a row that was measured and missed its limit, not from a failed run."""
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    return any(re.match(r"row \S+, missed", line) for line in rows) and not any(
        re.match(r"row \S+, not measured", line) for line in rows)


def run_signoff(case, cells, out, benches, held, cores, signoff="signoff"):
    """What one `signoff sim` printed; an exit that a missed row does not explain is an error."""
    command = [signoff, "sim", simulate.CONFIG, *benches, "--schematic", "-D", f"variant={case}",
               "-D", f"cells={cells}", "--samples", "0", "-j", str(cores)]
    for name, value in held.items():
        command += ["--at", f"{name}={value:g}"]
    command += ["--out", str(out)]
    # the hold bench's post step runs python3 -m llatrit.hold, which needs this interpreter's packages
    path = os.path.dirname(sys.executable) + os.pathsep + os.environ.get("PATH", "")
    try:
        done = subprocess.run(command, capture_output=True, text=True,
                              env=os.environ | {"PATH": path, "OPENBLAS_NUM_THREADS": "1"})
    except OSError as error:
        raise CheckError(f"{case}: cannot start {signoff}: {error}") from None
    log = Path(out).with_name(Path(out).name + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 and not (done.returncode == 1 and explained(done.stdout)):
        tail = " | ".join(done.stdout.strip().splitlines()[-3:] + done.stderr.strip().splitlines()[-3:])
        raise CheckError(f"{case}: {shlex.join(command)} exited {done.returncode}; see {log}: {tail[:400]}")
    return done.stdout


def measured_figures(found, case):
    """{figure: {point: value}} of one case. A figure missing at any of its points is an error."""
    chosen = {}
    for name, figure in FIGURES.items():
        values = {}
        for point in equations.POINTS:
            if point[1] not in figure.temperatures:
                continue
            value = found.get(figure.bench, {}).get(point, {}).get(figure.printed)
            if value is None:
                raise CheckError(f"{case}: signoff printed no {figure.bench}.{figure.printed} at {point_name(point)}")
            values[point] = value
        chosen[name] = values
    return chosen


def emit(chosen, folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in netlist.render(chosen, source).items():
        (folder / f"{name}.spice").write_text(text)


def measure(chosen, work, cores, corner_points, source, signoff="signoff"):
    """{figure: {point: value}} of one sizing, from its own netlists in work/NAME."""
    if not re.fullmatch(r"\w+", chosen.name):
        raise CheckError(f"the case name {chosen.name!r} is not one word, so it cannot name a variant")
    folder = Path(work) / chosen.name
    emit(chosen, folder / "cells", source)
    found = {}
    for run, (benches, held) in RUNS.items():
        text = run_signoff(chosen.name, folder / "cells", folder / run, benches, held, cores, signoff)
        found |= read_output(text, benches, corner_points, f"{chosen.name}, signoff sim {' '.join(benches)}", held)
    return measured_figures(found, chosen.name)


# verdict

def share_within(results):
    return sum(result.hit for result in results) / len(results) if results else 0.0


def worst(results):
    """The miss farthest from its measurement; a point with no prediction counts as the worst of all."""
    misses = [result for result in results if not result.hit]
    if not misses:
        return None
    return max(misses, key=lambda result: math.inf if result.error is None else abs(result.error))


def most_unsafe(results):
    """The result whose prediction lies farthest on the unsafe side of its measurement, or None."""
    unsafe = [result for result in results if result.unsafe > 0]
    return max(unsafe, key=lambda result: result.unsafe) if unsafe else None


def compare(name, guesses, measured):
    """Results of one case from {point: Prediction} and {figure: {point: value}}."""
    results = []
    for figure, values in measured.items():
        for point, value in values.items():
            guess = guesses[point]
            predicted = guess.value[figure] if guess.made else None
            results.append(Result(name, point, figure, predicted, value, guess.reason))
    return results


def case_sizings(case_paths):
    """{name: (sizing, case list)} over the case lists; a name given twice is an error."""
    found = {}
    for path in case_paths:
        # predict.cases gives each sizing once for every point
        listed = {}
        for case in predict.cases(path):
            listed.setdefault(case.name, []).append(case.sizing)
        for name, entries in listed.items():
            if name in found or len(entries) > len(kit.PROCESSES) * len(kit.TEMPERATURES):
                where = path if name not in found else f"{found[name][1]} and {path}"
                raise CheckError(f"case {name} is named twice, in {where}")
            found[name] = (entries[0], path)
    return found


def run(case_paths=CASES, table_folder="build/tables", work="build/beside", cores=1, signoff="signoff",
        progress=print):
    """(results, failures) over the cases; a failure is a case that could not be measured or read."""
    if not Path(table_folder).is_dir():
        raise CheckError(f"no table folder {table_folder}")
    listed = case_sizings(case_paths)
    corner_points = corners()
    corner_tables = equations.load_tables(table_folder)
    results, failures = [], []
    for count, (name, (chosen, path)) in enumerate(listed.items(), 1):
        guesses = predictions(chosen, corner_tables)
        try:
            measured = measure(chosen, work, cores, corner_points, f"{path}, {name}", signoff)
        except CheckError as error:
            failures.append(f"{name}: not measured ({error})")
            continue
        results += compare(name, guesses, measured)
        progress(f"beside: measured {name} ({count} of {len(listed)})")
    return results, failures


def report(results, failures, out=print):
    """Print the misses, the share of each figure and the overall line; True when every case was measured."""
    for line in failures:
        out(line)
    for result in results:
        if not result.hit:
            out(f"miss: {result}")
    for name, figure in FIGURES.items():
        chosen = [result for result in results if result.figure == name]
        hits = sum(result.hit for result in chosen)
        out(f"{figure.label}: {hits} of {len(chosen)} within {figure.within} ({100 * share_within(chosen):.1f}%)")
        if (missed := worst(chosen)) is not None:
            out(f"worst {figure.label} miss: {missed}")
        if (unsafe := most_unsafe(chosen)) is not None:
            out(f"largest {figure.label} error on the unsafe side: {unsafe}")
    hits = sum(result.hit for result in results)
    if failures:
        out(f"{FAILED}: {len(failures)} cases not measured; {hits} of {len(results)} within")
        return False
    if not results:
        out(f"{FAILED}: no figures")
        return False
    out(f"overall: {hits} of {len(results)} within ({100 * share_within(results):.1f}%)")
    return True


def plot(results, path):
    pyplot = figures.pyplot("beside")
    if pyplot is None:
        return None
    figure, grid = pyplot.subplots(2, 2, figsize=(10, 10))
    for axes, (name, shown) in zip(grid.ravel(), FIGURES.items()):
        chosen = [result for result in results if result.figure == name]
        made = [result for result in chosen if result.error is not None]
        for temperature, colour in zip(kit.TEMPERATURES, ("tab:blue", "tab:green", "tab:red")):
            at = [result for result in made if result.point[1] == temperature]
            if at:
                axes.scatter([r.measured for r in at], [r.predicted for r in at], s=12, color=colour,
                             label=f"{temperature:g} C")
        values = [value for result in made for value in (result.measured, result.predicted)]
        if values:
            low, high = min(values), max(values)
            axes.plot([low, high], [low, high], color="grey", linewidth=0.8)
        if values and not shown.margin and low > 0 and high > 10 * low:
            axes.set_xscale("log")
            axes.set_yscale("log")
        axes.set_xlabel(f"measured in ngspice ({shown.unit})")
        axes.set_ylabel(f"predicted from the tables ({shown.unit})")
        axes.set_title(f"{shown.label}, {100 * share_within(chosen):.1f}% within {shown.within}")
        if made:
            axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    return path


def add_arguments(parser):
    parser.add_argument("--cases", action="append",
                        help=f"case list, may be repeated (default: {' and '.join(CASES)})")
    parser.add_argument("--draw", type=int, help=f"draw this many sizings into {WIDENED} and stop")
    parser.add_argument("--mid", type=int, default=0,
                        help="with --draw, this many more sizings with N1, N3 and P2 on the mid rail (default: 0)")
    parser.add_argument("--seed", type=int, default=20261225, help="seed of the drawing (default: 20261225)")
    parser.add_argument("--with", dest="extra", action="append", default=[],
                        help="a sizing file whose sizing joins the drawn ones (may be repeated)")
    parser.add_argument("--tables", default="build/tables", help="folder of the device tables (default: build/tables)")
    parser.add_argument("--work", default="build/beside",
                        help="netlists and signoff runs of each case (default: build/beside)")
    parser.add_argument("--cores", type=int, default=1, help="cores for each signoff run (default: 1)")
    parser.add_argument("--plot", help="also draw predicted against measured into this PNG")


def main(args):
    if args.draw:
        try:
            write_cases(WIDENED, args.draw, args.seed, search_settings.read_settings(), args.extra, args.mid)
        except (OSError, KeyError, tomllib.TOMLDecodeError, search_settings.SearchError) as error:
            print(f"beside: cannot write {WIDENED}: {error}")
            return 1
        print(f"wrote {WIDENED}")
        return 0
    try:
        results, failures = run(args.cases or CASES, args.tables, args.work, args.cores,
                                progress=lambda line: print(line, file=sys.stderr))
    except (CheckError, predict.CheckError, sizing.SizingError) as error:
        print(f"{FAILED}: {error}")
        return 1
    measured = report(results, failures)
    if args.plot and results:
        plot(results, args.plot)
    return 0 if measured else 1

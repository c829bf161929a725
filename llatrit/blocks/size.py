"""The periphery's sizer, `llatrit periphery`: each block widened on ngspice until its bench meets its target at
the binding points, then proven at every point, and written to sizing/blocks with a record.

A block starts from the base sizes of sizing/periphery.toml. Each round tries every knob, a group of devices
widened together by one step, through `signoff sim` of the block's bench on its schematic at the binding points,
and keeps the knob that brings the bench's figure down most. It stops when the figure meets its target or the
rounds run out. The level shifters' ratio is held on the device tables first, so that no trial starts with a
shifter that cannot flip. The search is a count of trials with no seed, so the same tables and ngspice give the
same sizes.
"""

import concurrent.futures
import dataclasses
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import equations, figures, kit, prove
from ..floorplan import GRID
from ..floorplan import PlanError
from . import benches, circuits, layouts, netlists, rows

SETTINGS = "sizing/periphery.toml"
CONFIG = "signoff/trit_array.toml"


class SizeError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temperature: float
    vdd: float

    def text(self):
        return f"{self.corner}, {self.temperature:g} C, {self.vdd:.1f} V"

    def arguments(self):
        return ["--corner", self.corner, "--at", f"temp={self.temperature:g}", "--at", f"vdd={self.vdd:g}"]


@dataclasses.dataclass(frozen=True)
class Target:
    """One block's target: its bench's figure at most max at every binding point, and its knobs."""
    block: str
    bench: str
    figure: str
    max: float  # on the extracted layout
    knobs: dict  # {knob: {"wider": (device, ...), "shorter": (device, ...)}}
    base: dict  # {device: (w, l, ng)}
    also: dict  # {figure: (least, greatest)} that must hold as well, such as a gap; None for no bound
    goal: float = None  # the schematic's first goal


@dataclasses.dataclass(frozen=True)
class Settings:
    path: str
    points: tuple
    rounds: int
    step: float
    ratio: float
    targets: tuple
    layouts: int = 2


def number(where, value, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or \
            (low is not None and value < low):
        raise SizeError(f"{where} must be a number{'' if low is None else f' of at least {low:g}'}, not {value!r}")
    return float(value)


def read_settings(path=SETTINGS):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no periphery settings {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: not TOML ({error})") from None
    try:
        points = tuple(Point(entry["corner"], number(f"{path}: points temp", entry["temp"]),
                             number(f"{path}: points vdd", entry["vdd"], 0.0)) for entry in table["points"])
        rounds, checks = table["rounds"], table["layout_checks"]
        step = number(f"{path}: step", table["step"], 1.0)
        ratio = number(f"{path}: shifter_ratio", table["shifter_ratio"], 1.0)
        entries = table["block"]
    except (KeyError, TypeError) as error:
        raise SizeError(f"{path}: no {error}") from None
    for key, value, least in (("rounds", rounds, 0), ("layout_checks", checks, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise SizeError(f"{path}: {key} must be a whole count of at least {least}, not {value!r}")
    if not points or any(point.corner not in kit.PROCESSES for point in points):
        raise SizeError(f"{path}: points name the corners {', '.join(kit.PROCESSES)}")
    targets = []
    for name, entry in entries.items():
        where = f"{path}: block.{name}"
        if name not in circuits.BLOCKS:
            raise SizeError(f"{where}: no such block")
        block = circuits.BLOCKS[name]
        try:
            knobs = {}
            for knob, turns in entry["knobs"].items():
                turns = {"wider": turns} if isinstance(turns, list) else turns
                if not isinstance(turns, dict) or not turns or set(turns) - {"wider", "shorter"}:
                    raise SizeError(f"{where}.knobs.{knob}: a list of devices to widen, or a table of wider and "
                                    "shorter devices")
                knobs[knob] = {way: tuple(devices) for way, devices in turns.items()}
            base = entry["base"]
            most = number(f"{where}.max", entry["max"])
            target = Target(name, entry["bench"], entry["figure"], most, knobs, {},
                            {figure: tuple(bounds) for figure, bounds in entry.get("also", {}).items()},
                            number(f"{where}.goal", entry.get("goal", most)))
        except (KeyError, TypeError, AttributeError) as error:
            raise SizeError(f"{where}: no {error}") from None
        if target.bench not in benches.BENCHES:
            raise SizeError(f"{where}: bench {target.bench} is none of {', '.join(benches.BENCHES)}")
        unknown = sorted({device for turns in knobs.values() for devices in turns.values() for device in devices}
                         - set(block.roles))
        if unknown:
            raise SizeError(f"{where}: the knobs name devices that {name} does not have: {', '.join(unknown)}")
        sizes = {}
        for device, (kind, *_) in block.roles.items():
            width, length = base.get(device, base.get(kind, (None, None)))
            sizes[device] = (number(f"{where}.base {device} w", width, kit.WIDTH_RANGE[0]),
                             number(f"{where}.base {device} l", length, 0.0), 1)
        targets.append(dataclasses.replace(target, base=fingered(sizes, block)))
    return Settings(str(path), points, rounds, step, ratio, tuple(targets), checks)


def fingered(sizes, block):
    """Sizes with each device cut into as many fingers as its row in the tile's frame needs."""
    heights = dict(zip("pn", rows.tile_frame().heights()))
    found = {}
    for device, (width, length, _) in sizes.items():
        kind = block.roles[device][0]
        fingers = max(1, math.ceil(width / heights[kind] - 1e-9))
        each = math.floor(width / fingers / GRID + 1e-9) * GRID
        found[device] = (round(each * fingers, 3), length, fingers)
    return found


def turned(sizes, turns, step, block):
    """Sizes with a knob's wider devices widened by step and its shorter ones shortened by it, down to the kit's
    least length, on the grid; None where the knob has nothing left to shorten."""
    changed = dict(sizes)
    for device in turns.get("wider", ()):
        width, length, _ = sizes[device]
        changed[device] = (math.ceil(width * step / GRID - 1e-9) * GRID, length, 1)
    for device in turns.get("shorter", ()):
        width, length, _ = changed[device]
        least = kit.LENGTH_RANGE[kit.NMOS if block.roles[device][0] == "n" else kit.PMOS][0]
        shorter = max(least, math.floor(length / step / GRID + 1e-9) * GRID)
        if shorter >= length:
            return None
        changed[device] = (width, shorter, 1)
    return fingered(changed, block)


# the shifters' ratio on the device tables

SHIFTERS = {"trit_literals": (("PA", "NA", "p"), ("NC", "PC", "n"))}


def shifter_ratio(block, sizes, corner_tables, points):
    """The least ratio, over points, of a level shifter's input device's current at its half-supply drive to its
    cross-coupled device's at full drive, both at half the supply across them. Below 1 it cannot flip."""
    least = math.inf
    for input_device, pair_device, kind in SHIFTERS.get(block.name, ()):
        for process, temperature, vdd in points:
            loaded = corner_tables[process]
            if isinstance(loaded, Exception):
                raise SizeError(f"the tables of {process} cannot be read: {loaded}")
            mid = vdd / 2
            input_width, input_length, input_fingers = sizes[input_device]
            pair_width, pair_length, pair_fingers = sizes[pair_device]
            input_model = kit.PMOS if kind == "p" else kit.NMOS
            pair_model = kit.NMOS if kind == "p" else kit.PMOS
            drive = input_fingers * loaded[(input_model, temperature)].slab(input_width / input_fingers, input_length)
            fight = pair_fingers * loaded[(pair_model, temperature)].slab(pair_width / pair_fingers, pair_length)
            table = loaded[(input_model, temperature)]
            current = equations.tables.read(drive[None], [0], table.body, table.gate, table.drain, [mid], [mid],
                                            [0.0])[0]
            other = loaded[(pair_model, temperature)]
            opposed = equations.tables.read(fight[None], [0], other.body, other.gate, other.drain, [vdd], [mid],
                                            [0.0])[0]
            least = min(least, float(current / opposed))
    return least


# trials on ngspice

def run_bench(bench, cells, point, out, signoff="signoff", gds=None):
    """{figure: value} of one bench at one point, on the netlists in cells, through `signoff sim`: on the
    schematic, or with gds on the blocks' layouts there, extracted with R and C."""
    where = ["--schematic"] if gds is None else ["-D", f"gds={gds}"]
    command = [signoff, "sim", CONFIG, bench, *where, "-D", f"cells={cells}", "--samples", "0", "-j", "1",
               *point.arguments(), "--out", str(out)]
    path = os.path.dirname(sys.executable) + os.pathsep + os.environ.get("PATH", "")
    if Path(out).exists():
        shutil.rmtree(out)
    done = subprocess.run(command, capture_output=True, text=True, env=os.environ | {"PATH": path})
    runs = sorted((Path(out) / "spec" / bench).glob("*"))
    if done.returncode not in (0, 1) or len(runs) != 1:
        tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
        raise SizeError(f"{bench} at {point.text()} did not run ({done.returncode}): {tail[:300]}")
    try:
        return figures.of_run(runs[0])
    except figures.FigureError as error:
        raise SizeError(f"{bench} at {point.text()}: {error}") from None


@dataclasses.dataclass
class Trial:
    """One trial's worst figure and where, its least figures of also, what else it missed (errors, a bound of
    also), and whether it ran on the extracted layout."""
    number: int
    knob: str
    sizes: dict
    worst: float
    where: str
    also: dict
    note: str = ""
    layout: bool = False
    goal: float = math.inf

    def met(self, goal):
        return not self.note and self.worst <= goal

    def notes(self, goal):
        over = [f"{'on the layout, ' * self.layout}{self.worst:.4g} over {goal:.4g}"] * (self.worst > goal)
        return "; ".join([*([self.note] * bool(self.note)), *over])


def evaluate(target, sizes, settings, work, folder_sizes, number, knob, signoff="signoff", cores=1, layout=False):
    """A Trial of one block's sizes: its netlists beside the other blocks' current ones, its bench at each
    binding point, cores runs at a time; with layout, on every block's layout extracted with R and C."""
    block = circuits.BLOCKS[target.block]
    folder = Path(work) / f"trial{number}"
    sizing_folder = folder / "sizing"
    sizing_folder.mkdir(parents=True, exist_ok=True)
    for name, their in folder_sizes.items():
        chosen = sizes if name == target.block else their
        (sizing_folder / f"{name}.toml").write_text(circuits.sizes_text(circuits.BLOCKS[name], chosen, ["a trial"]))
    netlists.emit(folder / "cells", sizing_folder)
    gds = None
    if layout:
        gds = folder / "gds"
        try:
            layouts.write(gds, sizing_folder, say=lambda line: None)
        except PlanError as error:
            raise SizeError(f"{target.block}: the layout of trial {number} cannot be planned: {error}") from None
    worst, where, also, notes = -math.inf, "", {}, []
    with concurrent.futures.ThreadPoolExecutor(max(1, cores)) as pool:
        runs = list(pool.map(lambda pair: run_bench(target.bench, folder / "cells", pair[1],
                                                    folder / f"point{pair[0] + 1}", signoff, gds),
                             enumerate(settings.points)))
    for point, found in zip(settings.points, runs):
        if target.figure not in found:
            raise SizeError(f"{target.bench} at {point.text()} printed no {target.figure}")
        if found.get("errors", 0) != 0:
            notes.append(f"{found['errors']:g} errors at {point.text()}")
        if found[target.figure] > worst:
            worst, where = found[target.figure], point.text()
        for figure, (least, greatest) in target.also.items():
            value = found.get(figure)
            if value is None:
                raise SizeError(f"{target.bench} at {point.text()} printed no {figure}")
            also[figure] = value if figure not in also else min(also[figure], value)
            if (least is not None and value < least) or (greatest is not None and value > greatest):
                notes.append(f"{figure} {value:.4g} at {point.text()}")
    return Trial(number, knob, sizes, worst, where, also, "; ".join(notes), layout)


def area(block, sizes):
    """Gate area, a plain measure of what a knob costs."""
    return sum(width * length for width, length, _ in sizes.values())


def search(target, settings, work, folder_sizes, corner_tables, progress, signoff="signoff", cores=1):
    """(sizes, [Trial]) of one block.

    The knobs are turned on the schematic until the bench meets its goal, at first the settings' goal. Each round
    tries every knob alone and then every knob that helped turned together, and keeps the best; its trials run
    side by side, cores ngspice runs at a time in all. The sizes met are then drawn and simulated on every
    block's layout extracted with R and C. Where the layout misses the target, the wiring has slowed the block,
    and the schematic's goal is tightened by the same share for more rounds. The chosen sizes always end on
    the layout, settings.layouts times at most."""
    block = circuits.BLOCKS[target.block]
    sizes = dict(target.base)
    ratio = shifter_ratio(block, sizes, corner_tables, shifter_points(settings))
    if ratio < settings.ratio:
        raise SizeError(f"{target.block}: the base sizes give a shifter ratio of {ratio:.3g} on the tables, under "
                        f"{settings.ratio:g}; lengthen the cross-coupled devices in {settings.path}")
    best, goal, rounds = evaluate(target, sizes, settings, work, folder_sizes, 0, "base", signoff,
                                  len(settings.points)), target.goal, 0
    best.goal = goal
    trials = [best]
    say(progress, target, "base", best, goal)
    for check in range(settings.layouts):
        while rounds < settings.rounds and not best.met(goal):
            rounds += 1
            found = step(target, settings, work, folder_sizes, corner_tables, best, signoff, cores, len(trials))
            if not found:
                break
            for trial in found:
                trial.goal = goal
            trials += found
            chosen = min(found, key=lambda trial: (trial.worst, area(block, trial.sizes)))
            say(progress, target, f"round {rounds}: {chosen.knob} turned", chosen, goal)
            if chosen.worst >= best.worst and not (best.note and not chosen.note):
                break
            best = chosen
        drawn = evaluate(target, best.sizes, settings, work, folder_sizes, len(trials), "the same on the layout",
                         signoff, cores, layout=True)
        drawn.goal = target.max
        trials.append(drawn)
        say(progress, target, "on its extracted layout", drawn, target.max)
        if drawn.met(target.max) or not best.met(goal) or check == settings.layouts - 1:
            break
        goal = round(best.worst * target.max / drawn.worst, 4)
        progress(f"periphery: {target.block}: the wiring slows it, so the schematic's goal is now {goal:.4g}")
    return best.sizes, trials


def step(target, settings, work, folder_sizes, corner_tables, best, signoff, cores, number):
    """[Trial] of one round: every knob turned alone, then those that helped turned together."""
    block = circuits.BLOCKS[target.block]
    candidates = []
    for knob, turns in target.knobs.items():
        candidate = turned(best.sizes, turns, settings.step, block)
        if candidate is None or shifter_ratio(block, candidate, corner_tables, shifter_points(settings)) < \
                settings.ratio:
            continue
        candidates.append((number + len(candidates), knob, candidate))
    # each trial runs its points side by side, so the pool gives each trial as many cores as points
    with concurrent.futures.ThreadPoolExecutor(max(1, cores // len(settings.points))) as pool:
        tried = list(pool.map(lambda one: evaluate(target, one[2], settings, work, folder_sizes, one[0], one[1],
                                                   signoff, len(settings.points)), candidates))
    helped = [one[1] for one, trial in zip(candidates, tried) if trial.worst < best.worst]
    if len(helped) > 1:
        together = dict(best.sizes)
        for knob in helped:
            together = turned(together, target.knobs[knob], settings.step, block) or together
        if shifter_ratio(block, together, corner_tables, shifter_points(settings)) >= settings.ratio:
            tried.append(evaluate(target, together, settings, work, folder_sizes, number + len(tried),
                                  "+".join(helped), signoff, len(settings.points)))
    return tried


def say(progress, target, what, trial, goal):
    notes = trial.notes(goal)
    progress(f"periphery: {target.block} {what}: {target.figure} {trial.worst:.4g} at {trial.where}"
             + f" ({notes})" * bool(notes))


def shifter_points(settings):
    """Every point of the tables and the binding points, where a shifter must flip."""
    return [(process, temperature, kit.VDD) for process in kit.PROCESSES for temperature in kit.TEMPERATURES] + \
        [(point.corner, point.temperature, point.vdd) for point in settings.points]


# the record

def chosen_trial(trials, sizes):
    """The trial that judges the chosen sizes: their run on the layout."""
    drawn = [trial for trial in trials if trial.sizes == sizes and trial.layout]
    if not drawn:
        raise SizeError("the chosen sizes were never run on their layout")
    return drawn[-1]


def record_text(settings, results, command):
    lines = [f"Generated by `{command}`; edit {settings.path}, not this file.", "", "# The row periphery's sizes", "",
             "Each block starts from the base sizes of the settings and is turned knob by knob on ngspice, "
             "through `signoff sim` of its bench on its schematic at "
             f"{' and at '.join(point.text() for point in settings.points)}, until the bench's figure meets its "
             "goal on the schematic. The sizes met are then drawn and run again on the layouts extracted with R and "
             "C, where the target holds; where the wiring slows the block past its target, the schematic's goal is "
             "tightened by the same share.", ""]
    for target, sizes, trials in results:
        best = chosen_trial(trials, sizes)
        lines += [f"## {target.block}", "",
                  f"Target: {target.bench}.{target.figure} at most {target.max:g} at every binding point on the "
                  f"extracted layout, from a first goal of {target.goal:g} on the schematic"
                  + "".join(f"; {figure} within {bounds}" for figure, bounds in target.also.items()) + ".",
                  f"Chosen: trial {best.number}, {target.figure} {best.worst:.4g} at {best.where}"
                  + (", met." if best.met(target.max) else f", not met: {best.notes(target.max)}."), "",
                  "| Trial | Knobs turned | Netlist | Worst figure | At | Held to | Notes |",
                  "|---|---|---|---|---|---|---|"]
        for trial in trials:
            netlist = "extracted layout" if trial.layout else "schematic"
            lines.append(f"| {trial.number} | {trial.knob} | {netlist} | {trial.worst:.4g} | {trial.where} | "
                         f"{trial.goal:g} | {trial.notes(trial.goal) or 'met'} |")
        lines.append("")
    return "\n".join(lines)


def add_arguments(parser):
    parser.add_argument("--settings", default=SETTINGS, help=f"targets and knobs (default: {SETTINGS})")
    parser.add_argument("--tables", default="build/tables", help="device tables (default: build/tables)")
    parser.add_argument("--out", default=str(circuits.SIZINGS), help="folder of the block sizings (default: "
                        f"{circuits.SIZINGS})")
    parser.add_argument("--work", default="build/periphery", help="trial folders (default: build/periphery)")
    parser.add_argument("--cores", type=int, default=1, help="ngspice runs at once, one thread each (default: 1)")


def main(args):
    def progress(line):
        print(line, file=sys.stderr, flush=True)

    settings = read_settings(args.settings)
    kit.check("ngspice")
    corner_tables = equations.load_tables(args.tables)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    current = {}
    for name, block in circuits.BLOCKS.items():
        found = next((target for target in settings.targets if target.block == name), None)
        current[name] = found.base if found else circuits.read_sizes(out / f"{name}.toml", block)
    results = []
    command = "llatrit periphery" + f" --settings {args.settings}" * (args.settings != SETTINGS)
    for target in settings.targets:
        progress(f"periphery: sizing {target.block} on the {target.bench} bench")
        sizes, trials = search(target, settings, Path(args.work) / target.block, current, corner_tables, progress,
                               cores=args.cores)
        current[target.block] = sizes
        results.append((target, sizes, trials))
    for name, sizes in current.items():
        header = [f"Generated by `{command}` from {settings.path}; edit the settings, not this file."]
        (out / f"{name}.toml").write_text(circuits.sizes_text(circuits.BLOCKS[name], sizes, header))
        print(f"wrote {out / f'{name}.toml'}")
    record = out / "periphery.md"
    record.write_text(record_text(settings, results, command))
    print(f"wrote {record}")
    unmet = [target.block for target, sizes, trials in results if not chosen_trial(trials, sizes).met(target.max)]
    print("periphery: " + ("every block meets its target at the binding points" if not unmet
                           else f"{', '.join(unmet)} miss their targets"))
    return 1 if unmet else 0

"""The proof of a sizing: its netlists simulated by `signoff sim` over the hold, write, read and leak benches.

Every figure and status is signoff's own, read back from the spec/table.md that it leaves; nothing here holds a
figure to a limit. A proof that could not be read in full is an error, never a pass. The record written from a
proof holds no time or path of this machine, so that it is the same on every run.
"""

import dataclasses
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import area, bench_points, equations, kit, netlist, score, sizing as sizing_module

CONFIG = "signoff/trit_cell.toml"
SAMPLES = 40
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# seconds between progress lines while signoff works
POLL = 30
LOG_LINES = 20
# what ngspice prints as it starts an analysis, which a deck that stopped while it was read never reaches
ANALYSIS = re.compile(r"Doing analysis at TEMP")


class ProofError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    """One row of signoff's table. The figures are None where signoff gave none."""

    name: str
    about: str
    limit: str
    worst: float
    unit: str
    where: str
    status: str
    stretch: bool = False
    least: float = None
    greatest: float = None

    @property
    def met(self):
        return self.status.split()[:1] == ["met"]

    @property
    def best(self):
        """The most favourable value over the points, from the side of the limit."""
        if self.worst is None:
            return None
        return self.least if self.limit.startswith("at most") else self.greatest


@dataclasses.dataclass(frozen=True)
class Proof:
    sizing: str
    rows: list
    runs: int
    command: str
    left_out: tuple = ()

    @property
    def met(self):
        """Every binding row was run and met."""
        return not self.left_out and all(row.met for row in self.rows if not row.stretch)

    @property
    def unmet(self):
        return [row for row in self.rows if not row.met]


# rows of the specification

def expanded(text, variables):
    """A path of a configuration with its $NAME entries of [vars] put in, longest name first."""
    for name in sorted(variables, key=len, reverse=True):
        text = text.replace(f"${name}", str(variables[name]))
    return text


def specification(config=CONFIG, key="spec"):
    """[[spec]] entries, or the entries of another key such as corner or fault, of a signoff configuration and
    the files that it includes, with the [vars] of the configuration put into the included paths."""
    found, todo, seen, variables = [], [Path(config)], set(), None
    while todo:
        path = todo.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        if not path.is_file():
            raise ProofError(f"no signoff configuration {path}; llatrit prove runs from the project's root")
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ProofError(f"{path}: not TOML ({error})") from None
        if variables is None:
            variables = table.get("vars", {})
        included = table.get("include", [])
        todo += [Path(expanded(other, variables)) for other in ([included] if isinstance(included, str) else included)]
        found += table.get(key, [])
    return found


def corner_temperatures(config=CONFIG):
    """{corner: its temperature, or None} of a configuration's corners."""
    return {entry["name"]: entry.get("temp") for entry in specification(config, "corner")}


def point_text(where, temperatures):
    """A point as the records and the datasheet name it, such as 'fs, 125 C' for signoff's 'fs temp=125', 'ff, 27 C'
    for a corner's own temperature or 'tt, sample 32'."""
    words = where.split()
    if not words:
        return ""
    corner, rest = words[0], words[1:]
    if rest[:1] == ["sample"]:
        return f"{corner}, sample {' '.join(rest[1:])}"
    settings = dict(word.split("=", 1) for word in rest if "=" in word)
    if len(settings) != len(rest):
        raise ProofError(f"'{where}' is not a corner with NAME=VALUE settings")
    temperature = settings.pop("temp", temperatures.get(corner))
    parts = [corner] + [f"{float(temperature):g} C"] * (temperature is not None)
    parts += [f"{float(value):g} V" if name == "vdd" else f"{name} {value}" for name, value in settings.items()]
    return ", ".join(parts)


def about_text(entry):
    """The words by which signoff's table names a row."""
    return entry.get("about") or entry["name"]


def names_by_about(entries):
    """{about text: row name}. Two rows with the same words could not be told apart in the table."""
    found = {}
    for entry in entries:
        about = about_text(entry)
        if about in found:
            raise ProofError(f"the rows {found[about]} and {entry['name']} have the same about text '{about}'")
        found[about] = entry["name"]
    return found


def expected_rows(entries, samples):
    """(rows that a run of the benches gives, rows left out for want of samples). The area rows need a layout."""
    chosen = [entry for entry in entries if entry.get("figure", "").rpartition(".")[0] in bench_points.BENCHES]
    if samples == 0:
        return [entry for entry in chosen if not entry.get("samples")], [entry for entry in chosen if entry.get("samples")]
    return chosen, []


# signoff's table

def table_cells(line):
    """The cells of one Markdown table line; a | inside a cell is written \\|."""
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")) or line.endswith("\\|"):
        return None
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def number(text, where):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ProofError(f"{where}: '{text}' is not a number")
    return value


def read_table(path, entries):
    """{row name: Row} from a spec/table.md. A line that does not read is an error."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"signoff left no table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or table_cells(lines[0]) != HEADER or not re.fullmatch(r"(\|-+)+\|", lines[1].strip()):
        raise ProofError(f"{path}: the header is not {' | '.join(HEADER)}")
    named = names_by_about(entries)
    stretch = {entry["name"]: bool(entry.get("stretch")) for entry in entries}
    rows = {}
    for index, line in enumerate(lines[2:], start=3):
        where = f"{path}, line {index}"
        found = table_cells(line)
        if found is None or len(found) != len(HEADER):
            raise ProofError(f"{where}: not a table line of {len(HEADER)} cells: {line}")
        about, limit, worst, unit, point, least, greatest, status = found
        if about not in named:
            raise ProofError(f"{where}: no [[spec]] row is about '{about}'")
        name = named[about]
        if name in rows:
            raise ProofError(f"{where}: the row {name} is in the table twice")
        if not status:
            raise ProofError(f"{where}: the row {name} has no status")
        worst = number(worst, where)
        if worst is None and status.split()[0] == "met":
            raise ProofError(f"{where}: the row {name} is met with no figure")
        rows[name] = Row(name, about, limit, worst, unit, point, status, stretch[name],
                         number(least, where), number(greatest, where))
    return rows


def table_of(code, signoff_folder, log, entries, where="", tail=LOG_LINES):
    """{row name: Row} of a finished `signoff sim`. An exit other than 0 or 1, or no table, is an error."""
    table = Path(signoff_folder) / "spec" / "table.md"
    if code not in (0, 1) or not table.is_file():
        raise ProofError(f"signoff exited {code}{where}" + " and left no table" * (not table.is_file())
                         + f"; the end of {log}:\n{log_tail(log, tail)}")
    return read_table(table, entries)


def started_runs(folder):
    """(ngspice runs started, those that ran an analysis) in a signoff folder.

    signoff writes each command line beside its run's log before the run starts. A run counts as run only when
    its log shows ngspice doing an analysis, so that a deck that stopped on a missing model file is not counted."""
    started = ran = 0
    for path in Path(folder).rglob("*.cmd"):
        try:
            if not re.search(r"(^|\s)ngspice\s", path.read_text()):
                continue
            started += 1
            ran += bool(ANALYSIS.search(path.with_suffix("").read_text(errors="replace")))
        except FileNotFoundError:
            # signoff empties its folder as it starts, and opens a run's log after writing its command line
            continue
    return started, ran


def count_runs(folder):
    """ngspice runs that ran an analysis."""
    return started_runs(folder)[1]


def log_tail(path, count=LOG_LINES):
    lines = Path(path).read_text(errors="replace").splitlines()[-count:]
    return "\n".join(f"  {line}" for line in lines)


def cause_of(log):
    """The first error line of signoff's output, or else its last lines."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b|\bfatal\b", line, re.I)]
    return errors[0] if errors else f"no error line; the end of {log}:\n{log_tail(log)}"


def run_signoff(benches, variant, cells_folder, signoff_folder, log, cores, extra=(), command="signoff",
                config=CONFIG, progress=print, gds=None):
    """`signoff sim` of the benches on the netlists in cells_folder, or on the layout in the folder gds, its output
    into log; (exit code, command line)."""
    # The hold bench's post step calls python3, which must be this interpreter to find llatrit and numpy.
    environment = os.environ | {"PATH": os.pathsep.join([str(Path(sys.executable).parent), os.environ.get("PATH", "")])}
    executable = shutil.which(command, path=environment["PATH"])
    if executable is None:
        raise ProofError(f"no command '{command}'; the proof needs signoff on the PATH")
    netlists = ["--schematic"] if gds is None else ["-D", f"gds={Path(gds).as_posix()}"]
    argv = [command, "sim", str(config), *benches, *netlists, "-D", f"variant={variant}",
            "-D", f"cells={Path(cells_folder).as_posix()}", *extra, "-j", str(cores),
            "--out", Path(signoff_folder).as_posix()]
    line = shlex.join(argv)
    progress(f"prove: {line}")
    started = time.monotonic()
    with open(log, "w") as stream:
        try:
            running = subprocess.Popen(argv, executable=executable, stdout=stream, stderr=subprocess.STDOUT,
                                       env=environment)
        except OSError as error:
            raise ProofError(f"cannot start {command}: {error}") from None
        while True:
            try:
                code = running.wait(timeout=POLL)
                break
            except subprocess.TimeoutExpired:
                progress(f"prove: {count_runs(signoff_folder)} ngspice runs so far")
    minutes = (time.monotonic() - started) / 60
    progress(f"prove: signoff exited {code} after {minutes:.1f} minutes; its output is in {log}")
    return code, line


# the proof

def prove(sizing_path, out="build/prove", cores=1, samples=SAMPLES, command="signoff", config=CONFIG, progress=print):
    chosen = sizing_module.load(sizing_path)
    if not re.fullmatch(r"[\w.+-]+", chosen.name):
        raise ProofError(f"the sizing's name {chosen.name!r} cannot name a signoff variant")
    entries = specification(config)
    wanted, left_out = expected_rows(entries, samples)
    folder = Path(out) / chosen.name
    cells_folder, signoff_folder, log = folder / "cells", folder / "signoff", folder / "signoff.log"

    # netlists
    netlist.emit(sizing_path, cells_folder)

    # signoff
    code, line = run_signoff(bench_points.BENCHES, chosen.name, cells_folder, signoff_folder, log, cores,
                             ["--samples", str(samples)], command, config, progress)

    # rows
    table = signoff_folder / "spec" / "table.md"
    found = table_of(code, signoff_folder, log, entries)
    missing = [entry["name"] for entry in wanted if entry["name"] not in found]
    if missing:
        raise ProofError(f"{table} lacks the rows {', '.join(missing)}")
    extra = [name for name in found if name not in {entry["name"] for entry in wanted}]
    if extra:
        raise ProofError(f"{table} has rows that these benches do not give: {', '.join(extra)}")
    rows = [found[entry["name"]] for entry in wanted]

    # signoff exits 1 for a missed row, and also for a failed run that no binding row shows.
    if code != 0 and all(row.met for row in rows if not row.stretch):
        raise ProofError(f"signoff exited {code} though every binding row is met; the end of {log}:\n{log_tail(log)}")

    # runs
    started, runs = started_runs(signoff_folder)
    if runs == 0:
        stopped = (f"every one of its {plural(started, 'ngspice run')} stopped" if started
                   else "it started no ngspice run")
        raise ProofError(f"signoff simulated nothing in {signoff_folder}, as {stopped} before an analysis; "
                         f"the first error in {log}: {cause_of(log)}")
    progress(f"prove: {plural(runs, 'ngspice run')}"
             + f", and {started - runs} more that stopped before their analysis" * (started > runs))
    blank = [row.name for row in rows if row.worst is None]
    if blank:
        progress(f"prove: signoff gave no figure for {', '.join(blank)}; the first error in {log}: {cause_of(log)}")
    return Proof(chosen.name, rows, runs, line, tuple(entry["name"] for entry in left_out))


def plural(count, noun):
    return f"{count} {noun}{'s' * (count != 1)}"


# the record

def shown(value, unit=""):
    """Five significant figures, as signoff's table gives them."""
    return "none" if value is None else f"{value:.5g} {unit}".strip()


def limit_text(entry):
    unit = entry.get("unit", "")
    parts = []
    if "min" in entry:
        parts.append(f"at least {entry['min']:g} {unit}".strip())
    if "max" in entry:
        parts.append(f"at most {entry['max']:g} {unit}".strip())
    return " and ".join(parts)


def write_record(path, proof, command, predicted=None, guards=None, notes=(), config=CONFIG, sizing=None,
                 sections=(), runs=""):
    """The sizing record: every row of the specification with its guard band, prediction and proof.

    proof is None where the proof was not run; notes are lines of the search's own, such as the guard bands
    that the equations say are missed; sections are (heading, lines) added at the end; runs is the sentence
    that counts the ngspice runs, where the proof's own count is not the whole."""
    predicted, guards = predicted or {}, guards or {}
    name = proof.sizing if proof is not None else sizing
    entries = specification(config)
    temperatures = corner_temperatures(config)
    proven = {row.name: row for row in proof.rows} if proof is not None else {}
    if proof is None:
        verdict = f"The sizing {name} is not proven: its proof was not run."
    elif proof.met:
        verdict = f"Every binding row of the sizing {name} is met in its proof through signoff."
    elif proof.left_out:
        verdict = f"The sizing {name} is not proven, as the rows {', '.join(proof.left_out)} were left out of its proof."
    else:
        binding = [row for row in proof.rows if not row.stretch]
        missed = sum(not row.met for row in binding)
        verdict = f"The sizing {name} misses {missed} of {len(binding)} binding rows in its proof through signoff."
    lines = [f"Generated by `{command}`; edit the sizing, not this file.", "", f"# Sizing {name}", "", verdict, "",
             "| Row | Limit | Guard band | Predicted | Predicted at | Proven | Proven at | Status |",
             "|---" * 8 + "|"]
    for entry in entries:
        row = proven.get(entry["name"])
        unit = entry.get("unit", "")
        value, where = predicted.get(entry["name"], (None, ""))
        if row is not None:
            proof_cells = f"{shown(row.worst, row.unit)} | {point_text(row.where, temperatures)} | {row.status}"
        elif entry.get("figure", "").rpartition(".")[0] not in bench_points.BENCHES:
            proof_cells = " |  | judged on the layout by signoff run"
        else:
            proof_cells = " |  | not proven"
        lines.append(f"| {entry['name']} | {limit_text(entry)} | {guards.get(entry['name'], '')} | "
                     f"{shown(value, unit)} | {where} | {proof_cells} |")
    if notes:
        lines += ["", "## Missed on the equations", ""] + [f"- {note}" for note in notes]
    if proof is not None and proof.unmet:
        lines += ["", "## Unmet rows", ""]
        for row in proof.unmet:
            kind = "stretch row" if row.stretch else "row"
            if row.worst is None:
                lines.append(f"- The {kind} {row.name} gave no figure ({row.status}).")
            else:
                lines.append(f"- The {kind} {row.name} reaches {shown(row.worst, row.unit)} at its worst point "
                             f"({point_text(row.where, temperatures)}) and {shown(row.best, row.unit)} at its best, "
                             f"against {row.limit} {row.unit}.")
    if proof is not None:
        lines += ["", runs or f"The proof took {plural(proof.runs, 'ngspice run')}."]
    for heading, body in sections:
        lines += ["", f"## {heading}", "", *body]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# command

def shown_path(path):
    """The path from the project's root where it lies inside, so that the record is the same on every machine."""
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(Path.cwd()):
        path = path.relative_to(Path.cwd())
    return path.as_posix()


def predictions(sizing_path, folder):
    """{row: (worst predicted figure, where)} from the equations, or none with a note when they give none."""
    chosen = sizing_module.load(sizing_path)
    found = equations.evaluate(chosen, equations.load_tables(folder))
    if not found.made:
        print(f"llatrit prove: no predictions for the record: {found.reason}", file=sys.stderr)
        return {}
    outlines = area.model(chosen)
    best = score.Score(chosen, outlines["trit_tile"].per_trit, {}, 0.0, figures=found.value,
                       cell_area=outlines["trit_cell"].area)
    return score.predicted(best, equations.POINTS, specification())


def add_arguments(parser):
    parser.add_argument("sizing", help="a sizing file, such as sizing/first.toml")
    parser.add_argument("--tables", default="build/tables", help="device tables for the record's predictions")
    parser.add_argument("--out", default="build/prove", help="folder of the proofs (default: build/prove)")
    parser.add_argument("--cores", type=int, default=1, help="cores for signoff (default: 1)")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help=f"Monte Carlo samples (default: {SAMPLES}); 0 leaves those rows out and the sizing unproven")
    parser.add_argument("--record", help="the record to write (default: NAME.md beside the sizing)")


def main(args):
    try:
        kit.check("ngspice")
        proof = prove(args.sizing, args.out, args.cores, args.samples,
                      progress=lambda line: print(line, file=sys.stderr))
    except (ProofError, sizing_module.SizingError, kit.KitError) as error:
        print(f"llatrit prove: {error}", file=sys.stderr)
        return 2
    invoked = ["llatrit", "prove", shown_path(args.sizing)] + ["--samples", str(args.samples)] * (args.samples != SAMPLES)
    record = args.record or Path(args.sizing).with_name(f"{proof.sizing}.md")
    write_record(record, proof, shlex.join(invoked), predictions(args.sizing, args.tables))
    temperatures = corner_temperatures()
    for row in proof.rows:
        print(f"{row.name}: {shown(row.worst, row.unit)} at {point_text(row.where, temperatures) or 'no point'}, "
              f"{row.status}")
    print(f"wrote {record}")
    return 0 if proof.met else 1

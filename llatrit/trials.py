"""Candidates judged by `signoff sim` at a few points, for the optuna studies that see ngspice.

A trial writes the candidate's sizing and netlists, runs signoff at each of its points and reads the statuses
from the tables that signoff leaves. Its cost is the area where signoff finds every binding row met. Otherwise
it is a penalty for each unmet row, less as the row's figure moves the way its limit points. A trial that
cannot run is a failure with its reason, never a cost.
"""

import dataclasses
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import area, bench_points, figures, netlist, prove, sizing as sizings

# a trial that misses a row costs this much more than any cell can measure, for each row missed
PENALTY = 1e4
# scale of a figure's pull toward its limit, by unit
SCALES = {"mV": 100.0, "nA": 1000.0, "pA": 100.0, "ns": 1.0}
# the read bench's times, which the sizer holds to a bound of its own (design review R22)
READ_TIMES = ("read_time_pos_ns", "read_time_neg_ns")


@dataclasses.dataclass(frozen=True)
class Slow:
    """A read time over the sizer's bound at one corner and temperature, or missing where the bitline never
    passed the cell's trip point."""

    corner: str
    temperature: float
    figure: str
    value: float
    bound: float

    def text(self):
        shown = "never" if self.value is None else f"{self.value:.3g} ns"
        where = self.corner if self.temperature is None else f"{self.corner} {self.temperature:g} C"
        return f"{self.figure} {shown} at {where}, over {self.bound:g} ns"


def point_of(folder_name):
    """(corner, temperature or None, sample or None) of a signoff run folder such as ss_temp_125."""
    corner = folder_name.split("_")[0]
    temperature = re.search(r"_temp_(-?[\d.]+)", folder_name)
    sample = re.search(r"_sample_(\d+)", folder_name)
    return (corner, None if temperature is None else float(temperature.group(1)),
            None if sample is None else int(sample.group(1)))


def read_times(folder):
    """[(corner, temperature or None, {figure: value or None})] of every read bench run without mismatch in a
    signoff folder. A run whose log does not read is an error."""
    found = []
    runs = Path(folder) / "spec" / "read"
    for point in sorted(path for path in runs.glob("*") if path.is_dir()):
        corner, temperature, sample = point_of(point.name)
        if sample is not None:
            continue
        try:
            values = figures.of_run(point)
        except (OSError, figures.FigureError) as error:
            raise bench_points.TrialFailed(f"the read times of {point} cannot be read: {error}") from None
        found.append((corner, temperature, {name: values.get(name) for name in READ_TIMES}))
    if not found:
        raise bench_points.TrialFailed(f"{runs} holds no run of the read bench")
    return found


def slow_of(times, bound):
    """[Slow] of the read times over bound, or missing."""
    return [Slow(corner, temperature, name, value, bound) for corner, temperature, values in times
            for name, value in values.items() if value is None or value > bound]


def slow_reads(folder, bound):
    return slow_of(read_times(folder), bound)


@dataclasses.dataclass
class Trial:
    sizing: object
    area: float  # per trit, the objective
    area_max: float
    rows: list  # (Point, Row) for every row signoff judged
    runs: int
    slow: list = dataclasses.field(default_factory=list)  # Slow, where read times were held
    cell_area: float = None  # the standalone trit_cell, which the area row limits

    def __post_init__(self):
        if self.cell_area is None:
            self.cell_area = self.area

    @property
    def unmet(self):
        return [(point, row) for point, row in self.rows if not row.stretch and not row.met]

    @property
    def met(self):
        return not self.unmet and not self.slow and self.cell_area <= self.area_max

    @property
    def cost(self):
        if self.met:
            return self.area
        late = sum(PENALTY + (1.0 if one.value is None else pull_time(one)) for one in self.slow)
        return (PENALTY * len(self.unmet) + sum(pull(row) for _, row in self.unmet) + late
                + max(0.0, self.cell_area - self.area_max))

    def missed(self):
        over = [f"area {self.cell_area:.2f} um2, over {self.area_max:g} um2"] * (self.cell_area > self.area_max)
        return "; ".join([f"{row.name} {prove.shown(row.worst, row.unit)} at {row.where or point.text()}"
                          for point, row in self.unmet] + [one.text() for one in self.slow] + over) or "none"

    @property
    def misses(self):
        """Rows missed, read times over their bound, and the area bound if it is passed."""
        return len(self.unmet) + len(self.slow) + (self.cell_area > self.area_max)


def pull_time(slow):
    """Between 0 and 1, less as a read time comes down toward its bound."""
    return 1.0 / (1.0 + math.exp(-max(-50.0, min(50.0, slow.value - slow.bound))))


def pull(row):
    """Between 0 and 1, less as an unmet row's figure moves the way its limit points; 1 with no figure."""
    if row.worst is None:
        return 1.0
    scaled = row.worst / SCALES.get(row.unit, 1.0)
    scaled = -scaled if row.limit.startswith("at least") else scaled
    return 1.0 / (1.0 + math.exp(-max(-50.0, min(50.0, scaled))))


def draw(path, gds):
    """The layout of a sizing, drawn into the folder gds as make layout draws it: layout/trit_layout.py on the
    row floorplan, then layout/dense_layout.py over it wherever the dense cell can draw the sizing."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise bench_points.TrialFailed("PDK_ROOT is not set, so the layout of a trial cannot be drawn")
    log = Path(gds).parent / "layout.log"
    with tempfile.TemporaryDirectory(dir=Path(gds).parent) as scratch, open(log, "w") as stream:
        # The kit's PCell library writes its modules to fixed names in TMPDIR, so each drawing has its own.
        environment = os.environ | {"KLAYOUT_PATH": f"{kit}/ihp-sg13g2/libs.tech/klayout", "TMPDIR": scratch}
        try:
            code = subprocess.run(["klayout", "-zz", "-r", "layout/trit_layout.py", "-rd", f"sizing={path}",
                                   "-rd", f"out={gds}"], stdout=stream, stderr=subprocess.STDOUT, env=environment).returncode
            if code == 0:
                code = subprocess.run([sys.executable, "layout/dense_layout.py", str(path), "--out", str(gds)],
                                      stdout=stream, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise bench_points.TrialFailed(f"cannot start klayout: {error}") from None
    if code != 0 or not (Path(gds) / "trit_cell.gds").is_file():
        raise bench_points.TrialFailed(f"the layout of {path} was not drawn (klayout exited {code}); the end of "
                                       f"{log}:\n{prove.log_tail(log, 5)}")


def judge(chosen, folder, points, cores=1, area_max=math.inf, command="signoff", config=prove.CONFIG,
          layout=False, read_time=None, progress=None):
    """A Trial of one sizing at each point, its runs in folder, on the schematic or on the RC-extracted layout,
    with the read times held to read_time in ns where it is given. A run that fails raises TrialFailed."""
    progress = progress or (lambda line: None)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{chosen.name}.toml"
    path.write_text(sizings.sizing_toml(chosen, ["# A trial's sizing, written by llatrit.trials."]))
    netlist.emit(path, folder / "cells")
    gds = None
    if layout:
        gds = folder / "gds"
        progress(f"drawing the layout into {gds}")
        draw(path, gds)
    try:
        outlines = area.model(chosen)
    except area.AreaError as error:
        raise bench_points.TrialFailed(f"no area: {error}") from None
    tiled, cell = outlines["trit_tile"].per_trit, outlines["trit_cell"].area
    entries = prove.specification(config)
    rows, runs, slow = [], 0, []
    for index, point in enumerate(points):
        out, log = folder / f"point{index + 1}", folder / f"point{index + 1}.log"
        progress(f"{point.text()}, point {index + 1} of {len(points)}"
                 + ", extracted from the layout" * layout + f"; signoff's output goes to {log}")
        try:
            code, _ = prove.run_signoff(point.benches, chosen.name, folder / "cells", out, log, cores,
                                        point.arguments(), command, config, progress=lambda line: None, gds=gds)
        except prove.ProofError as error:
            raise bench_points.TrialFailed(str(error)) from None
        runs += prove.count_runs(out)
        try:
            found = prove.table_of(code, out, log, entries, f" at {point.text()}", 5)
        except prove.ProofError as error:
            raise bench_points.TrialFailed(str(error)) from None
        if not found:
            raise bench_points.TrialFailed(f"{out / 'spec' / 'table.md'} has no row")
        if code != 0 and all(row.met for row in found.values() if not row.stretch):
            raise bench_points.TrialFailed(f"signoff exited {code} at {point.text()} though every row is met; "
                                           f"the end of {log}:\n{prove.log_tail(log, 5)}")
        rows += [(point, row) for row in found.values()]
        if read_time is not None and "read" in point.benches and not point.samples:
            slow += slow_reads(out, read_time)
    if runs == 0:
        raise bench_points.TrialFailed(f"signoff left no ngspice run in {folder}")
    return Trial(chosen, tiled, area_max, rows, runs, slow, cell)

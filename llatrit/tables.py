"""Drain-current tables of the hv devices, swept in ngspice, and lookups that refuse to leave their axes.

One ngspice process per process corner loads the kit's models once and sweeps every width and length of the
grid in parallel, over gate, drain and source-body bias at each temperature. A p-channel device is stored by
magnitudes (source-gate, source-drain, body-source), so that both kinds read alike. A lookup outside any axis
is an error that names the table and the value, never a clamp (design review R2).
"""

import concurrent.futures
import dataclasses
import os
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from . import kit

# Source-body bias from 1.8 V forward to the whole supply reversed: the output stage's solve tries the mid
# path's node anywhere between X and the mid rail, which takes N3 and P4 that far. Most lookups fall at 0 V,
# just forward of it and at the mid rail, so the points are closest there. With 0.9 V steps in forward bias
# the beside check loses 26 of its 60 hold margins. P4's body bias in state 0 lies just past the mid rail,
# and with no point between 1.65 V and 3.6 V the restoring current of state 0 reads 8 % low.
FULL_BODY = (-1.8, -1.2, -0.6, -0.3, 0.0, 0.6, 1.2, 1.65, 2.1, 3.6)


@dataclasses.dataclass(frozen=True)
class Grid:
    widths: tuple
    lengths: dict  # {model: lengths}
    gate: tuple  # start, stop, step
    drain: tuple
    body: tuple
    processes: tuple = kit.PROCESSES
    temperatures: tuple = kit.TEMPERATURES

    def axis(self, sweep):
        start, stop, step = sweep
        return np.round(start + step * np.arange(round((stop - start) / step) + 1), 6)


# A drain step of 0.2 V takes 2 % off the restoring current of state 0 at tt and 27 C, which
# tests/test_equations.py holds to 5 %, and a gate step of 0.15 V would take another 2 %. A drain step of
# 0.3 V loses read margins in the beside check.
FULL = Grid(widths=(0.3, 0.5, 1.0, 2.0, 4.0, 10.0),
            lengths={kit.NMOS: (0.45, 0.6, 0.8, 1.2, 2.0, 4.0, 10.0), kit.PMOS: (0.4, 0.6, 0.8, 1.2, 2.0, 4.0, 10.0)},
            gate=(-2.1, 3.6, 0.1), drain=(0.0, 3.6, 0.2), body=FULL_BODY)

# The committed table of the unit tests: one corner and temperature, two widths and lengths.
SMALL = Grid(widths=(0.5, 1.0), lengths={kit.NMOS: (0.45, 0.9), kit.PMOS: (0.4, 0.8)},
             gate=(-0.3, 3.6, 0.1), drain=(0.0, 3.6, 0.1), body=(0.0, 1.65), processes=("tt",), temperatures=(27.0,))

GRIDS = {"full": FULL, "small": SMALL}


class TableError(ValueError):
    pass


@dataclasses.dataclass
class Table:
    """Drain current of one model at one process corner and temperature, on axes w, l, vsb, vgs, vds."""

    model: str
    process: str
    temperature: float
    kit: str
    widths: np.ndarray
    lengths: np.ndarray
    body: np.ndarray
    gate: np.ndarray
    drain: np.ndarray
    current: np.ndarray

    @property
    def name(self):
        return f"{self.model} {self.process} {self.temperature:g} C"

    def _where(self, axis, value, what, shown=None):
        """Lower index and weight of value on an axis, or an error past either end."""
        low, high = axis[0], axis[-1]
        tolerance = _tolerance(low, high)
        if not np.isfinite(value) or value < low - tolerance or value > high + tolerance:
            shown = shown or f"{what} = {value:.6g} (axis {low:g} to {high:g})"
            raise TableError(f"table {self.name}: {shown} is outside its axis")
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        weight = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, float(np.clip(weight, 0.0, 1.0))

    def slab(self, w, l):
        """Drain current of one device of width w and length l over the body, gate and drain axes.

        Current per square is interpolated linearly in W and in 1/L between the four devices of the grid around
        (w, l). A candidate sizing cuts each device once and then reads every bias from its own slab."""
        key = (float(w), float(l))
        cache = self.__dict__.setdefault("_slabs", {})
        if key in cache:
            return cache[key]
        wi, ww = self._where(self.widths, w, "w")
        last = len(self.lengths) - 1
        span = f"l = {l:.6g} (axis {self.lengths[0]:g} to {self.lengths[-1]:g})"
        ji, jw = self._where(1.0 / self.lengths[::-1], 1.0 / l if l > 0 else np.inf, "l", span)
        total = np.zeros(self.current.shape[2:])
        for width, width_share in ((wi, 1 - ww), (wi + 1, ww)):
            for length, length_share in ((last - ji, 1 - jw), (last - ji - 1, jw)):
                share = width_share * length_share
                if share:
                    total += share * self.current[width, length].astype(np.float64) * self.lengths[length] / self.widths[width]
        found = total * w / l
        if len(cache) > 64:
            cache.clear()
        cache[key] = found
        return found

    def current_at(self, w, l, vgs, vds, vsb):
        """Drain current in A at one bias; vgs, vds and vsb are magnitudes for a p-channel device.

        The current is interpolated linearly in drain bias, and geometrically in gate and body bias."""
        slab = self.slab(w, l)
        for axis, value, what in ((self.body, vsb, "vsb"), (self.gate, vgs, "vgs"), (self.drain, vds, "vds")):
            self._where(axis, value, what)
        return float(read(slab[None], np.zeros(1, int), self.body, self.gate, self.drain, np.array([vgs], float),
                          np.array([vds], float), np.array([vsb], float))[0])

    def threshold(self, w, l, vds, vsb, per_square=1e-7):
        """Gate bias at which the current reaches per_square * W / L, by log interpolation along the gate axis."""
        target = per_square * w / l
        currents = np.array([self.current_at(w, l, vgs, vds, vsb) for vgs in self.gate])
        above = np.nonzero(currents >= target)[0]
        if len(above) == 0 or above[0] == 0:
            raise TableError(f"table {self.name}: the threshold at w = {w:g}, l = {l:g}, vds = {vds:g}, vsb = {vsb:g} "
                             "is outside the gate axis")
        high = above[0]
        low = high - 1
        lower, upper = np.log(max(currents[low], 1e-30)), np.log(currents[high])
        share = (np.log(target) - lower) / (upper - lower)
        return float(self.gate[low] + share * (self.gate[high] - self.gate[low]))


def conducting(model, drain, gate, source, body):
    """(gate drive, channel bias, body bias, sign) of a device as its table reads them, with the source on the
    side that conducts; sign turns the table's current into current from the netlist's drain to its source."""
    if model == kit.NMOS:
        if drain >= source:
            return gate - source, drain - source, source - body, 1.0
        return gate - drain, source - drain, drain - body, -1.0
    if source >= drain:
        return source - gate, source - drain, body - source, -1.0
    return drain - gate, drain - source, body - drain, 1.0


_STEPS = {}


def _fraction(axis, values):
    """Lower index and weight of each value on an axis that it must not leave (the caller checks)."""
    key = axis.tobytes()
    if key not in _STEPS:
        steps = np.diff(axis)
        _STEPS[key] = (float(steps[0]) if np.allclose(steps, steps[0], rtol=1e-9, atol=0) else None, steps)
    step, steps = _STEPS[key]
    if step is not None:
        index = np.minimum(np.maximum(((values - axis[0]) / step).astype(np.intp), 0), len(axis) - 2)
    else:
        index = np.minimum(np.maximum(np.searchsorted(axis, values, side="right") - 1, 0), len(axis) - 2)
    weight = np.minimum(np.maximum((values - axis[index]) / steps[index], 0.0), 1.0)
    return index, weight


def _blend(low, high, share):
    """Between two currents: geometric where both are positive, since below threshold the current grows
    exponentially with gate and body bias; straight otherwise."""
    positive = (low > 0) & (high > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        geometric = np.exp(np.log(np.where(positive, low, 1.0)) * (1 - share) + np.log(np.where(positive, high, 1.0)) * share)
    return np.where(positive, geometric, low * (1 - share) + high * share)


def _tolerance(low, high):
    """How far past an axis's end a value may lie and still be on it."""
    return 1e-9 * max(1.0, abs(high - low))


def inside(axis, values):
    """Whether every value lies on the axis, checked at less cost than outside."""
    tolerance = _tolerance(axis[0], axis[-1])
    return bool(values.min() >= axis[0] - tolerance and values.max() <= axis[-1] + tolerance) if values.size else True


def outside(axis, values):
    """Mask of the values past either end of an axis."""
    tolerance = _tolerance(axis[0], axis[-1])
    return ~np.isfinite(values) | (values < axis[0] - tolerance) | (values > axis[-1] + tolerance)


def read(slabs, points, body, gate, drain, vgs, vds, vsb):
    """Currents from slabs [point, body, gate, drain] at the biases of each element, all inside the axes;
    points holds each element's point.

    Linear in drain bias, then geometric in gate and body bias (_blend). Where all four corners are positive
    the two geometric steps are one bilinear step in the logarithm, which is the same number for less work."""
    bi, bw = _fraction(body, vsb)
    gi, gw = _fraction(gate, vgs)
    di, dw = _fraction(drain, vds)
    _, count_body, count_gate, count_drain = slabs.shape
    flat = slabs.reshape(-1)
    base = ((points * count_body + bi) * count_gate + gi) * count_drain + di
    corners = []
    for b in (0, 1):
        for g in (0, 1):
            start = base + (b * count_gate + g) * count_drain
            corners.append(flat.take(start) * (1 - dw) + flat.take(start + 1) * dw)
    positive = (corners[0] > 0) & (corners[1] > 0) & (corners[2] > 0) & (corners[3] > 0)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        logs = [np.log(corner) for corner in corners]
        found = np.exp((1 - bw) * ((1 - gw) * logs[0] + gw * logs[1]) + bw * ((1 - gw) * logs[2] + gw * logs[3]))
    if not positive.all():
        rest = ~positive
        low = _blend(corners[0][rest], corners[1][rest], gw[rest])
        high = _blend(corners[2][rest], corners[3][rest], gw[rest])
        found[rest] = _blend(low, high, bw[rest])
    return found


# Sweeps

def deck(grid, process):
    """One deck that sweeps every device of the grid at every temperature and body bias."""
    lines = [f"* device tables, {process}", f".lib cornerMOShv.lib mos_{process}",
             "vgs g 0 0", "vds d 0 0", "vsb sb 0 0",
             "* the p-channel devices see the same magnitudes, mirrored", "egp gp 0 g 0 -1", "edp dp 0 d 0 -1",
             "enb nb 0 sb 0 -1"]
    vectors = []
    for model, kind in ((kit.NMOS, "n"), (kit.PMOS, "p")):
        gate, drain, body = ("g", "d", "nb") if kind == "n" else ("gp", "dp", "sb")
        for wi, w in enumerate(grid.widths):
            for li, l in enumerate(grid.lengths[model]):
                name = f"{kind}{wi}_{li}"
                lines.append(f"v{name} {drain} d{name} 0")
                lines.append(f"x{name} d{name} {gate} 0 {body} {model} w={w}u l={l}u ng=1")
                vectors.append(f"i(v{name})")
    gate, drain = grid.gate, grid.drain
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for ti, temperature in enumerate(grid.temperatures):
        lines.append(f"option temp={temperature:g}")
        for bi, vsb in enumerate(grid.body):
            lines.append(f"alter vsb dc = {vsb:g}")
            lines.append(f"dc vgs {gate[0]:g} {gate[1]:g} {gate[2]:g} vds {drain[0]:g} {drain[1]:g} {drain[2]:g}")
            lines.append(f"wrdata sweep_{ti}_{bi}.txt {' '.join(vectors)}")
    lines += ["echo tables done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_sweep(path, grid, columns):
    if not path.is_file():
        raise TableError(f"no sweep output {path}")
    rows = path.read_text().splitlines()
    header = rows[0].split()
    if len(header) != columns + 1:
        raise TableError(f"{path}: {len(header)} columns, not {columns + 1}")
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise TableError(f"{path}: a line is not all numbers") from None
    gate, drain = grid.axis(grid.gate), grid.axis(grid.drain)
    if data.shape != (len(gate) * len(drain), columns + 1) or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: {data.shape[0]} rows, not {len(gate) * len(drain)}, or a value that is not finite")
    if not np.allclose(data[: len(gate), 0], gate, atol=1e-6):
        raise TableError(f"{path}: the inner sweep is not the gate axis")
    # outer sweep is the drain: rows run gate-fastest
    return data[:, 1:].reshape(len(drain), len(gate), columns).transpose(2, 1, 0)


def sweep(grid, process, folder):
    """Run one corner's deck in its own folder and return {(model, temperature): current array}."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "tables.sp").write_text(deck(grid, process))
    environment = os.environ | {"PDK": kit.KIT, "OMP_NUM_THREADS": "1"}
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "ngspice.log").read_text(errors="replace")
    problems = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or problems or "tables done" not in text:
        raise TableError(f"ngspice failed on the {process} tables (exit {done.returncode}): "
                         f"{problems[0] if problems else 'no end marker'}; see {folder / 'ngspice.log'}")

    counts = {model: len(grid.widths) * len(grid.lengths[model]) for model in (kit.NMOS, kit.PMOS)}
    columns = sum(counts.values())
    gate, drain = grid.axis(grid.gate), grid.axis(grid.drain)
    found = {}
    for ti, temperature in enumerate(grid.temperatures):
        per_body = [_read_sweep(folder / f"sweep_{ti}_{bi}.txt", grid, columns) for bi in range(len(grid.body))]
        stack = np.stack(per_body, axis=1)  # device, body, gate, drain
        start = 0
        for model, sign in ((kit.NMOS, 1.0), (kit.PMOS, -1.0)):
            part = stack[start:start + counts[model]] * sign
            start += counts[model]
            shape = (len(grid.widths), len(grid.lengths[model]), len(grid.body), len(gate), len(drain))
            found[(model, float(temperature))] = part.reshape(shape)
    return found


def build(grid, folder, cores=1, command="llatrit tables", progress=print, runs="build/runs/tables"):
    """Sweep every corner of the grid, each in its own run folder, and store one .npz a corner in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started, written, total = [], [], len(grid.processes)
    lock = threading.Lock()

    def corner(process):
        with lock:
            started.append(process)
            progress(f"tables: {process} started, one ngspice run ({len(started)} of {total} started)")
        found = sweep(grid, process, Path(runs) / process)
        arrays = {"kit": np.array(kit.KIT), "process": np.array(process), "generated": np.array(command),
                  "widths": np.array(grid.widths), "body": np.array(grid.body),
                  "gate": grid.axis(grid.gate), "drain": grid.axis(grid.drain),
                  "temperatures": np.array(grid.temperatures, float)}
        for model in (kit.NMOS, kit.PMOS):
            arrays[f"lengths/{model}"] = np.array(grid.lengths[model])
            for temperature in grid.temperatures:
                arrays[f"current/{model}/{float(temperature):g}"] = found[(model, float(temperature))].astype(np.float32)

        # A reader of the folder meets the old table or the new one, never half of one.
        path, partial = folder / f"{process}.npz", folder / f".{process}.npz.partial"
        with open(partial, "wb") as stream:
            np.savez_compressed(stream, **arrays)
        os.replace(partial, path)
        with lock:
            written.append(path)
            progress(f"tables: {process} done ({len(written)} of {total} done)")
        return path

    progress(f"tables: {total} process corner{'s' * (total != 1)} to sweep, {min(total, max(1, cores))} at a time")
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        jobs = [pool.submit(corner, process) for process in grid.processes]
        for job in concurrent.futures.as_completed(jobs):
            job.result()

    # manifest
    manifest = folder / "tables.txt"
    manifest.write_text(f"# Generated by `{command}`; the .npz files beside this one are its tables.\n"
                        f"kit {kit.KIT}\nprocesses {' '.join(grid.processes)}\n"
                        f"temperatures {' '.join(f'{t:g}' for t in grid.temperatures)}\n"
                        f"widths {' '.join(f'{w:g}' for w in grid.widths)}\n"
                        + "".join(f"lengths {model} {' '.join(f'{l:g}' for l in grid.lengths[model])}\n" for model in grid.lengths)
                        + f"vgs {grid.gate[0]:g} to {grid.gate[1]:g} by {grid.gate[2]:g}\n"
                        f"vds {grid.drain[0]:g} to {grid.drain[1]:g} by {grid.drain[2]:g}\n"
                        f"vsb {' '.join(f'{b:g}' for b in grid.body)}\n")
    return sorted(written)


def load(folder, process):
    """{(model, temperature): Table} of one process corner."""
    path = Path(folder) / f"{process}.npz"
    if not path.is_file():
        raise TableError(f"no table {path}; run `llatrit tables` first")
    try:
        data = np.load(path)
        found = {}
        for temperature in data["temperatures"]:
            for model in (kit.NMOS, kit.PMOS):
                found[(model, float(temperature))] = Table(
                    model, str(data["process"]), float(temperature), str(data["kit"]), data["widths"],
                    data[f"lengths/{model}"], data["body"], data["gate"], data["drain"],
                    data[f"current/{model}/{float(temperature):g}"])
    except (KeyError, ValueError, OSError) as error:
        raise TableError(f"{path}: not a table file ({error})") from None
    if str(data["kit"]) != kit.KIT:
        raise TableError(f"{path}: made for kit {data['kit']}, not {kit.KIT}")
    return found


def main(args):
    kit.check("ngspice")
    grid = GRIDS[args.grid]
    if args.process:
        unknown = [name for name in args.process if name not in kit.PROCESSES]
        if unknown:
            raise TableError(f"unknown process corner {', '.join(unknown)}; there are {', '.join(kit.PROCESSES)}")
        grid = dataclasses.replace(grid, processes=tuple(args.process))
    command = " ".join(["llatrit tables", f"--grid {args.grid}", *(f"--process {name}" for name in args.process or ()),
                        f"--out {args.out}"])
    for path in build(grid, args.out, args.cores, command, progress=lambda line: print(line, file=sys.stderr)):
        print(f"wrote {path}")
    return 0

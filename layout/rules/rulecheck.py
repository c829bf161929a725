"""The frame that latchup.py and wide_metal.py share: the kit's layer map, a GDS flattened, and the command line.

Each measurement takes the one top cell of every GDS given, flattened, and gives one figure a rule: the worst
value found, its place and its margin to the limit. The command line prints one line a GDS and rule and a last
line for the run, and exits 1 on a violation and 2 when a GDS or the layer map cannot be read or a measurement
breaks, so that make and CI fail either way.
"""

import argparse
import dataclasses
import json
import math
import os
import pathlib
import re
import sys
import traceback
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = "ihp-sg13g2"
LAYER_MAP = pathlib.Path("libs.tech/klayout/tech/sg13g2.lyp")
PASS, VIOLATION, BAD_INPUT = 0, 1, 2


class BadInput(Exception):
    pass


@dataclasses.dataclass
class Figure:
    """One rule's worst figure on one GDS, in um, with no value when the rule found nothing to measure."""
    gds: str
    rule: str
    measure: str
    limit_um: float
    value_um: float | None
    cell: str
    x_um: float | None = None
    y_um: float | None = None
    violation: bool = False
    note: str = ""
    limit_is_least: bool = False

    @property
    def margin_um(self):
        if self.value_um is None:
            return None
        if self.limit_is_least:
            return self.value_um - self.limit_um
        return self.limit_um - self.value_um

    def line(self):
        status = "FAIL" if self.violation else "pass"
        if self.value_um is None:
            return f"{status} {self.rule} {self.gds}: {self.note}"
        if self.value_um == float("inf"):
            return f"{status} {self.rule} {self.gds}: {self.note}, {self.measure} unbounded at " \
                   f"({self.x_um:.3f}, {self.y_um:.3f}) in {self.cell}"
        return f"{status} {self.rule} {self.gds}: {self.measure} {self.value_um:.3f} um at " \
               f"({self.x_um:.3f}, {self.y_um:.3f}) in {self.cell}, limit {self.limit_um:.3f}, " \
               f"margin {self.margin_um:+.3f}"

    def record(self):
        record = dataclasses.asdict(self) | {"margin_um": self.margin_um}
        for key in ("value_um", "margin_um", "x_um", "y_um"):
            if record[key] is not None:
                record[key] = None if math.isinf(record[key]) else round(record[key], 6)
        return record


def layer_map_path(given=None):
    if given:
        return pathlib.Path(given)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BadInput(f"PDK_ROOT is not set, so the kit's layer map {KIT}/{LAYER_MAP} cannot be found")
    return pathlib.Path(root) / KIT / LAYER_MAP


def read_layer_map(path):
    """Layer name, such as Metal1.drawing, to (layer, datatype), from a KLayout layer properties file."""
    if not path.is_file():
        raise BadInput(f"no layer map at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BadInput(f"layer map {path} cannot be read: {error}") from error
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        numbers = re.match(r"\s*(\d+)/(\d+)", source or "")
        if name and numbers:
            layers[name.strip()] = (int(numbers[1]), int(numbers[2]))
    if not layers:
        raise BadInput(f"layer map {path} names no layers")
    return layers


def kit_layers(path, names):
    layers = read_layer_map(path)
    missing = [name for name in names if name not in layers]
    if missing:
        raise BadInput(f"layer map {path} lacks {', '.join(missing)}")
    return {name: layers[name] for name in names}


class Flat:
    """The top cell of a GDS, read whole, from which each layer is taken flat and merged."""

    def __init__(self, path, layers):
        path = pathlib.Path(path)
        if not path.is_file():
            raise BadInput(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise BadInput(f"{path} cannot be read as GDS: {error}") from error
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise BadInput(f"{path} has {len(tops)} top cells, where one is needed")
        self.top = tops[0]
        self.name = path.name
        self.layers = layers
        self.dbu = self.layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def to_um(self, value):
        return value * self.dbu

    def to_dbu(self, value_um):
        return round(value_um / self.dbu)


def run(tool, description, layer_names, measure, argv=None):
    """The command line of one measurement; returns the exit status."""
    parser = argparse.ArgumentParser(prog=tool, description=description)
    parser.add_argument("gds", nargs="+", help="GDS files, each measured on its one top cell")
    parser.add_argument("--layer-map", help=f"KLayout layer properties file, by default the kit's {LAYER_MAP}")
    parser.add_argument("--json", help="file to write the figures to")
    args = parser.parse_args(argv)

    figures, errors = [], []
    try:
        layers = kit_layers(layer_map_path(args.layer_map), layer_names)
    except BadInput as error:
        layers = None
        errors.append({"gds": None, "error": str(error)})
        print(f"ERROR {tool}: {error}")

    for path in args.gds if layers else []:
        try:
            found = measure(Flat(path, layers))
        except BadInput as error:
            errors.append({"gds": str(path), "error": str(error)})
            print(f"ERROR {tool} {path}: {error}")
            continue
        except Exception as error:  # noqa: BLE001, a broken measurement must fail the run, not stop it
            traceback.print_exc()
            errors.append({"gds": str(path), "error": f"{type(error).__name__}: {error}"})
            print(f"ERROR {tool} {path}: the measurement broke: {type(error).__name__}: {error}")
            continue
        for figure in found:
            print(figure.line())
        figures.extend(found)

    violations = sum(figure.violation for figure in figures)
    if errors:
        status = BAD_INPUT
        print(f"{tool}: FAIL, {len(errors)} input(s) not measured and {violations} violation(s) "
              f"in {len(args.gds)} GDS")
    elif violations:
        status = VIOLATION
        print(f"{tool}: FAIL, {violations} violation(s) in {len(args.gds)} GDS")
    else:
        status = PASS
        print(f"{tool}: pass on {len(args.gds)} GDS")

    if args.json:
        record = {"tool": tool, "status": status, "figures": [figure.record() for figure in figures],
                  "errors": errors}
        pathlib.Path(args.json).write_text(json.dumps(record, indent=1) + "\n")
    return status


def main(tool, description, layer_names, measure):
    sys.exit(run(tool, description, layer_names, measure))

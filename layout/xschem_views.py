"""The xschem schematic of trit_cell, written from a sizing, and xschem's netlist of it held to the jinja2 one.

xschem/trit_buffer.sym and xschem/trit_cell.sym are committed as written, not generated; tests/test_xschem.py
holds their pins to the subcircuits' order. trit_cell.sch places the trit_buffer symbol
and the kit's sg13_hv_nmos and sg13_hv_pmos at the sizing's sizes, so it is written by this script. xschem
netlists it in batch mode with the kit's rc file, and the comparison resolves the trit_buffer instance against
the jinja2 subcircuit and holds every device's model, nets, w, l, ng and m to the jinja2 netlist.
layout/xschem_periphery.py draws the row periphery's schematics and runs them through the same netlisting,
comparison and SVG export.
"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from llatrit import kit, sizing as sizings  # noqa: E402

VIEWS = pathlib.Path(__file__).resolve().parents[1] / "xschem"
SYMBOLS = {kit.NMOS: "sg13g2_pr/sg13_hv_nmos.sym", kit.PMOS: "sg13g2_pr/sg13_hv_pmos.sym"}
PORTS = (("BL", "iopin"), ("SEL", "ipin"), ("SELB", "ipin"), ("VDD", "iopin"), ("MID", "iopin"), ("VSS", "iopin"))
# x of the drain and source line of TN and of TP, and the pitch of a stack's gates
TN_X, TP_X, PITCH = 360, 720, 100
# What xschem prints when a symbol, schematic or rc file is not found or a net has no driver, and what it
# writes in place of a missing symbol. Its messages hold paths, so a bare "error" would match a folder's name.
FAULTS = re.compile(r"(?i)^\s*error\b|\berror:|error opening|symbol not found|unable to open|can not|couldn't|"
                    r"is missing")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
TERMINALS = ("drain", "gate", "source", "body")
# the margin round a picture, wider on the right for labels that run right of their pins, in xschem's units
MARGIN = 100
# the netlists beside a cell's own that define the subcircuits it places
PARTS = {"trit_cell": ("trit_buffer",)}


class ViewError(RuntimeError):
    pass


class Drawing:
    """The element lines of a schematic, with its labels numbered."""

    def __init__(self):
        self.lines = []
        self.labels = 0

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def label(self, net, x, y, right=False):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{self.labels} lab={net}}}")

    def place(self, symbol, x, y, rotation, attributes):
        self.lines.append(f"C {{{symbol}}} {x} {y} {rotation} 0 {{{attributes}}}")


def access_column(drawing, device, x):
    """A pass device, or its series stack, from X at the top to BL at the bottom on the line x; TN has its gate
    on the left and TP, turned half round, on the right. The y of its lowest source."""
    nmos = device.model == kit.NMOS
    nodes = [device.source, *device.inner_nodes, device.drain]
    for row, index in enumerate(range(device.stack, 0, -1)):
        y = PITCH * row
        name = device.name if device.stack == 1 else f"{device.name}_{index}"
        drawing.place(SYMBOLS[device.model], x - 20 if nmos else x + 20, y, 0 if nmos else 2,
                      f"name={name} l={device.l:.3f}u w={device.w:.3f}u ng={device.ng} m=1 model={device.model} "
                      "spiceprefix=X")
        drawing.label(device.gate, x - 40 if nmos else x + 40, y, right=not nmos)

        # body wire past the symbol's size texts
        side = x + 110 if nmos else x - 110
        drawing.wire((x, y), (side, y))
        drawing.label(device.body, side, y, right=nmos)
        if index > 1:
            drawing.wire((x, y + 30), (x, y + PITCH // 2), (x, y + PITCH - 30))
            drawing.label(nodes[index - 1], x, y + PITCH // 2, right=not nmos)
    return PITCH * (device.stack - 1) + 30


def schematic(chosen, source):
    """The text of trit_cell.sch for a sizing."""
    drawing = Drawing()
    drawing.lines.append(f"T {{trit_cell of {source}}} -360 -200 0 0 0.4 0.4 {{}}")

    # ports
    for row, (port, kind) in enumerate(PORTS):
        drawing.place(f"devices/{kind}.sym", -320, -120 + 40 * row, 0, f"name=p{row + 1} lab={port}")

    # buffer closed on X
    drawing.place("trit_buffer.sym", 0, 0, 0, "name=x1")
    drawing.label("VDD", 0, -60, right=True)
    drawing.label("MID", -20, 60)
    drawing.label("VSS", 20, 60, right=True)
    drawing.wire((80, 0), (160, 0), (160, -80), (160, -120), (-160, -120), (-160, 0), (-80, 0))
    drawing.label("X", 160, -120, right=True)

    # pass devices from X to BL
    tn, tp = chosen.devices["TN"], chosen.devices["TP"]
    drawing.wire((160, -80), (TN_X, -80), (TP_X, -80))
    drawing.wire((TN_X, -80), (TN_X, -30))
    drawing.wire((TP_X, -80), (TP_X, -30))
    lowest = {TN_X: access_column(drawing, tn, TN_X), TP_X: access_column(drawing, tp, TP_X)}
    bitline = max(lowest.values()) + 40
    for x, y in lowest.items():
        drawing.wire((x, y), (x, bitline))
    drawing.wire((TN_X, bitline), (TP_X, bitline))
    drawing.label("BL", TP_X, bitline, right=True)

    header = [f"v {{xschem version=3.4.7 file_version=1.2 * Generated by layout/xschem_views.py from {source}; "
              "edit the sizing, not this file.", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + drawing.lines) + "\n"


def run(schematic_path, folder, options, target, what, library=VIEWS):
    """Run xschem in batch mode on a schematic, its symbols looked up in the kit's libraries and in library, and
    fail on any message of a fault or when target is not written."""
    if shutil.which("xschem") is None:
        raise ViewError("xschem is not on PATH; the xschem views need it")
    kit.check("xschem")
    schematic_path = pathlib.Path(schematic_path).resolve()
    if not schematic_path.is_file():
        raise ViewError(f"no schematic {schematic_path}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = pathlib.Path(target)
    target.unlink(missing_ok=True)

    # xschem makes ~/.xschem on its first run and the kit's rc file adds a library from there, so each run gets
    # a home of its own. The kit's rc file reads PDK, which may name another kit in the caller's shell.
    home = folder / "home"
    home.mkdir(exist_ok=True)
    environment = {**os.environ, "HOME": str(home), "PDK": kit.KIT,
                   "XSCHEM_USER_LIBRARY_PATH": str(pathlib.Path(library).resolve())}
    command = ["xschem", "-q", "-x", "-r", "--rcfile", str(kit.pdk_root() / "libs.tech/xschem/xschemrc"),
               *options, str(schematic_path)]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise ViewError(f"xschem took over 120 s to {what} {schematic_path}") from None

    said = done.stdout + done.stderr
    if target.is_file() and target.suffix == ".spice":
        said += target.read_text()
    faults = [line for line in said.splitlines() if FAULTS.search(line)]
    if done.returncode or faults or not target.is_file():
        missing = "" if target.is_file() else f", no {target.name}"
        raise ViewError(f"xschem failed to {what} {schematic_path} (exit {done.returncode}{missing}):\n"
                        + "\n".join(faults or said.splitlines()))
    return target


def netlist(schematic_path, folder, library=VIEWS):
    """Netlist a schematic with xschem in batch mode. The path of the SPICE netlist, named after the schematic,
    in folder."""
    folder = pathlib.Path(folder).resolve()
    target = folder / f"{pathlib.Path(schematic_path).stem}.spice"
    return run(schematic_path, folder, ["-n", "-s", "--tcl", "set top_is_subckt 1", "-o", str(folder), "-N",
                                        target.name], target, "netlist", library)


def extent(schematic_path):
    """(left, top, right, bottom) of the box round the wires, instances and texts' anchors of a schematic, in
    xschem's units."""
    if not pathlib.Path(schematic_path).is_file():
        raise ViewError(f"no schematic {schematic_path}")
    xs, ys = [], []
    for line in pathlib.Path(schematic_path).read_text().splitlines():
        words = re.sub(r"^(C|T) \{[^}]*\}", r"\1 -", line).split(" ")
        if words[0] == "N":
            xs += words[1:5:2]
            ys += words[2:5:2]
        elif words[0] in ("C", "T"):
            xs.append(words[2])
            ys.append(words[3])
    if not xs:
        raise ViewError(f"{schematic_path} draws nothing")
    try:
        xs, ys = [float(x) for x in xs], [float(y) for y in ys]
    except ValueError as error:
        raise ViewError(f"{schematic_path}: unparsed coordinate ({error})") from None
    return min(xs), min(ys), max(xs), max(ys)


def picture(schematic_path, target, folder, library=VIEWS, note=None):
    """Draw a schematic into an SVG file with xschem in batch mode, on a white ground, one pixel a unit of the
    schematic with a margin round it, with folder for xschem's home. A note becomes the file's first line, as an
    XML comment."""
    target = pathlib.Path(target).resolve()
    target.parent.mkdir(parents=True, exist_ok=True)
    left, top, right, bottom = extent(schematic_path)
    box = [round(left) - MARGIN, round(top) - MARGIN, round(right) + 2 * MARGIN, round(bottom) + MARGIN]
    area = f"{box[2] - box[0]} {box[3] - box[1]} {' '.join(str(value) for value in box)}"
    # xschem exports its own colours, which are dark unless the rc file says otherwise
    run(schematic_path, folder, ["--tcl", "set dark_colorscheme 0", "--command",
                                 f"xschem print svg {{{target}}} {area}"], target, "draw", library)
    if note:
        if "--" in note:
            raise ViewError(f"an XML comment cannot hold '--': {note}")
        target.write_text(f"<!-- {note} -->\n" + target.read_text())
    return target


def number(value):
    found = NUMBER.fullmatch(value)
    if not found:
        return value
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def read_netlist(path):
    """{subcircuit: (ports, {instance: (nodes, model, parameters)})} of a netlist of our cells, every name in
    lower case."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ViewError(f"no netlist {path}")
    lines = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((line_number, line))

    cells, current = {}, None
    for line_number, line in lines:
        words = line.lower().split()
        where = f"{path}:{line_number}"
        if not words or words[0].startswith("*") or words[0] in (".include", ".end"):
            continue
        if words[0] == ".subckt" and current is None and len(words) >= 2:
            current = words[1]
            cells[current] = (words[2:], {})
        elif words[0] == ".ends" and current is not None:
            current = None
        elif words[0].startswith("x") and current is not None:
            positional = [word for word in words if "=" not in word]
            if len(positional) < 3 or words[:len(positional)] != positional:
                raise ViewError(f"{where}: unparsed instance line: {line.strip()}")
            pairs = [word.split("=", 1) for word in words[len(positional):]]
            if any(not key or not value for key, value in pairs):
                raise ViewError(f"{where}: unparsed parameter in: {line.strip()}")
            instances = cells[current][1]
            if words[0] in instances:
                raise ViewError(f"{where}: {words[0]} is placed twice in {current}")
            instances[words[0]] = (positional[1:-1], positional[-1], {key: number(value) for key, value in pairs})
        else:
            raise ViewError(f"{where}: unparsed line: {line.strip()}")
    if current is not None:
        raise ViewError(f"{path}: subcircuit {current} has no .ends")
    return cells


def flatten(cells, name, library, prefix="", mapping=None):
    """{device: (model, nets, sizes)} of a subcircuit down to the kit's devices, its subcircuits taken from
    cells first and then from library."""
    ports, instances = cells[name] if name in cells else library[name]
    mapping = mapping or {port: port for port in ports}
    devices = {}
    for instance, (nodes, model, parameters) in instances.items():
        nets = [mapping.get(node, f"{prefix}{node}") for node in nodes]
        if model in SYMBOLS:
            if len(nets) != len(TERMINALS):
                raise ViewError(f"{prefix}{instance} is a {model} with {len(nets)} nodes, not 4")
            sizes = {"ng": 1.0, "m": 1.0} | parameters
            devices[f"{prefix}{instance}"] = (model, tuple(nets), sizes)
        elif model in cells or model in library:
            inner = (cells[model] if model in cells else library[model])[0]
            if len(inner) != len(nets):
                raise ViewError(f"{prefix}{instance} joins {len(nets)} nodes to {model}, which has {len(inner)} ports")
            if parameters:
                raise ViewError(f"{prefix}{instance}: our subcircuit {model} takes no parameters, but has "
                                f"{', '.join(parameters)}")
            devices |= flatten(cells, model, library, f"{prefix}{instance}.", dict(zip(inner, nets)))
        else:
            raise ViewError(f"{prefix}{instance} is a {model}, which is neither a kit device nor a known subcircuit")
    return devices


def same(first, second):
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-9)
    return first == second


def differences(drawn_path, cells_folder, cell="trit_cell"):
    """Each way in which the cell of xschem's netlist differs from the jinja2 netlist of cells_folder. Its
    instances of our subcircuits are resolved against the subcircuits that xschem's netlist defines and then
    against the jinja2 ones, whose ports the former must have in the same order."""
    cells_folder = pathlib.Path(cells_folder)
    drawn = read_netlist(drawn_path)
    emitted = read_netlist(cells_folder / f"{cell}.spice")
    library = {}
    for part in PARTS.get(cell, ()):
        library |= read_netlist(cells_folder / f"{part}.spice")
    library |= emitted
    for cells, where in ((drawn, drawn_path), (emitted, cells_folder / f"{cell}.spice")):
        if cell not in cells:
            raise ViewError(f"{where} holds no subcircuit {cell}")

    found = []
    for name in sorted(set(drawn) & set(library)):
        if drawn[name][0] != library[name][0]:
            found.append(f"{name} ports are {' '.join(drawn[name][0])} in xschem's netlist and "
                         f"{' '.join(library[name][0])} in the jinja2 netlist")
    ours, theirs = flatten(drawn, cell, library), flatten(library, cell, library)
    for name in sorted(set(ours) | set(theirs)):
        if name not in ours:
            found.append(f"{name} is missing from xschem's netlist")
            continue
        if name not in theirs:
            found.append(f"{name} is in xschem's netlist but not in the jinja2 netlist")
            continue
        (model, nets, sizes), (model_, nets_, sizes_) = ours[name], theirs[name]
        if model != model_:
            found.append(f"{name} is a {model} in xschem's netlist and a {model_} in the jinja2 netlist")
        for terminal, net, net_ in zip(TERMINALS, nets, nets_):
            if net != net_:
                found.append(f"{name} has its {terminal} on {net} in xschem's netlist and on {net_} in the jinja2 "
                             "netlist")
        for key in sorted(set(sizes) | set(sizes_)):
            value, value_ = sizes.get(key), sizes_.get(key)
            if value is None or value_ is None or not same(value, value_):
                found.append(f"{name} has {key}={value} in xschem's netlist and {key}={value_} in the jinja2 netlist")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sizing")
    parser.add_argument("--views", default=str(VIEWS), help="folder of the symbols, where trit_cell.sch is written")
    parser.add_argument("--out", required=True, help="folder of xschem's netlist")
    parser.add_argument("--cells", help="folder of the jinja2 netlists of the same sizing, to hold xschem's to")
    args = parser.parse_args()
    try:
        chosen = sizings.load(args.sizing)
        path = pathlib.Path(args.views) / "trit_cell.sch"
        path.write_text(schematic(chosen, pathlib.Path(args.sizing).as_posix()))
        print(f"wrote {path}")
        written = netlist(path, args.out, args.views)
        print(f"xschem wrote {written}")
        found = args.cells and differences(written, args.cells)
    except (sizings.SizingError, kit.KitError, ViewError) as error:
        sys.exit(f"xschem views: {error}")
    if found:
        sys.exit("xschem views: xschem's netlist differs from the jinja2 netlist:\n" + "\n".join(found))
    if args.cells:
        print(f"xschem's netlist has the devices, sizes and connections of {args.cells}/trit_cell.spice")


if __name__ == "__main__":
    main()

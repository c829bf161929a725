"""The loads that the array's lines put on the periphery, read from the RC-extracted 9 x 9 tiling.

A select line or a bitline of the tiling is many pieces joined by resistors, with capacitors from its pieces to
everything else. A line's capacitance is the sum of every capacitor that touches one of its pieces, and its
resistance the largest resistance from its port to the gate or drain terminal of a device on it, solved on the
resistor network. The benches set these beside the tiles' own devices, so that no wiring is estimated.
"""

import dataclasses
import re
from pathlib import Path

import numpy as np


class LoadError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Line:
    net: str
    capacitance: float  # F, every capacitor on the line's pieces
    resistance: float  # ohm, from the port to the farthest device terminal
    terminals: int  # device terminals on the line

    def text(self):
        return (f"{self.net}: {self.capacitance * 1e15:.3f} fF, {self.resistance:.2f} ohm to the farthest of "
                f"{self.terminals} device terminals")


NUMBER = re.compile(r"^([0-9.+-eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text, where):
    """A SPICE number, with its scale letter if any."""
    match = NUMBER.match(text)
    if not match or match[2].lower() not in SCALE:
        raise LoadError(f"{where}: '{text}' is not a number")
    try:
        return float(match[1]) * SCALE[match[2].lower()]
    except ValueError:
        raise LoadError(f"{where}: '{text}' is not a number") from None


def read(path):
    """(resistors, capacitors, devices) of a flat extracted netlist: [(a, b, value)] and [(name, pins)]."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"no extracted netlist {path}; `signoff extract` writes it")
    resistors, capacitors, devices = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        where = f"{path}, line {number}"
        kind = words[0][0].upper()
        if kind in "RC":
            if len(words) < 4:
                raise LoadError(f"{where}: '{line}' has no value")
            (resistors if kind == "R" else capacitors).append((words[1], words[2], value(words[3], where)))
        elif kind == "X":
            pins = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], pins[:-1]))
        else:
            raise LoadError(f"{where}: cannot read '{line[:80]}'")
    return resistors, capacitors, devices


def on_line(node, net):
    """Whether a node is a piece of the net: the net itself or one of its NET__ pieces."""
    return node == net or node.startswith(net + "__")


def line(path, net, terminals=(0, 1)):
    """The Line of one net. terminals are the device pins counted as its loads: drain and gate by default, so
    that a select line counts its gates and a bitline its pass devices' drains."""
    resistors, capacitors, devices = read(path)
    if not any(on_line(node, net) for _, pins in devices for node in pins):
        raise LoadError(f"{path}: no device is on the net {net}")
    capacitance = sum(c for a, b, c in capacitors if on_line(a, net) != on_line(b, net))
    ends = sorted({pins[index] for _, pins in devices for index in terminals
                   if index < len(pins) and on_line(pins[index], net)})
    if not ends:
        raise LoadError(f"{path}: no device pin of {terminals} is on the net {net}")
    return Line(net, capacitance, farthest(resistors, net, ends, path), len(ends))


def farthest(resistors, net, ends, where=""):
    """The largest resistance from the port node net to any of ends, through the net's resistors."""
    pieces = sorted({node for a, b, _ in resistors for node in (a, b) if on_line(node, net)} | {net} | set(ends))
    index = {node: number for number, node in enumerate(pieces)}
    laplacian = np.zeros((len(pieces), len(pieces)))
    for a, b, r in resistors:
        if on_line(a, net) and on_line(b, net):
            if r <= 0:
                raise LoadError(f"{where}: a resistor of {r} ohm on {net}")
            i, j = index[a], index[b]
            laplacian[i, i] += 1 / r
            laplacian[j, j] += 1 / r
            laplacian[i, j] -= 1 / r
            laplacian[j, i] -= 1 / r
        elif on_line(a, net) != on_line(b, net):
            raise LoadError(f"{where}: a resistor joins {a} of {net} to {b} of another net")
    # the port held at 0 V; each end's resistance is its voltage with 1 A into it
    keep = [number for node, number in index.items() if node != net]
    reduced = laplacian[np.ix_(keep, keep)]
    try:
        inverse = np.linalg.inv(reduced)
    except np.linalg.LinAlgError:
        raise LoadError(f"{where}: a piece of {net} is not joined to its port by resistors") from None
    position = {pieces[number]: row for row, number in enumerate(keep)}
    return max((0.0 if end == net else float(inverse[position[end], position[end]])) for end in ends)


# the benches' loads

TILES = 9
EXTRACTED = Path("build/extracted/trit_tiling.spice")


def ladder(prefix, port, tile_pins, line):
    """A line cut into one segment a tile: R/9 into each tile's node and C/9 on it, the driver at the port."""
    lines = []
    previous = port
    for index in range(TILES):
        node = tile_pins[index]
        lines.append(f"r{prefix}{index} {previous} {node} {line.resistance / TILES:.6g}")
        lines.append(f"c{prefix}{index} {node} 0 {line.capacitance / TILES:.6g}")
        previous = node
    return lines


def loads_text(sel, selb, cells, command):
    """benches/array_loads.spice: the sized cell renamed for the benches, and select_row, a row of nine tiles on
    the extracted resistance and capacitance of one select pair. cells is {cell: netlist text}."""
    renamed = {name: f"load_{name}" for name in cells}
    lines = [f"* Generated by `{command}`; edit nothing here.",
             "* The select lines of row 0 of the RC-extracted 9 x 9 tiling, and the sized cell renamed so that it",
             "* stands apart from any cell that signoff supplies.",
             f"* {sel.text()}", f"* {selb.text()}"]
    for name in ("trit_buffer", "trit_cell"):
        for text_line in cells[name].splitlines():
            if text_line.startswith("*") or text_line.lower().startswith(".include"):
                continue
            for old, new in renamed.items():
                text_line = re.sub(rf"\b{old}\b", new, text_line)
            lines.append(text_line)
    lines.append(".subckt select_row SEL SELB BL VDD MID VSS")
    lines += ladder("sel", "SEL", [f"sel{index}" for index in range(TILES)], sel)
    lines += ladder("selb", "SELB", [f"selb{index}" for index in range(TILES)], selb)
    lines += [f"xtile{index} BL sel{index} selb{index} VDD MID VSS load_trit_cell" for index in range(TILES)]
    lines.append(".ends select_row")
    return "\n".join(lines) + "\n"


def add_arguments(parser):
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help=f"the tiling extracted by signoff extract (default: {EXTRACTED})")
    parser.add_argument("--sizing", default="sizing/sized.toml", help="the cell's sizing (default: sizing/sized.toml)")
    parser.add_argument("--out", default="benches/array_loads.spice",
                        help="the file to write (default: benches/array_loads.spice)")


def main(args):
    from .. import netlist, sizing

    sel, selb = (line(args.extracted, net) for net in ("SEL0", "SELB0"))
    chosen = sizing.load(args.sizing)
    command = f"llatrit loads --extracted {Path(args.extracted).as_posix()} --sizing {args.sizing}"
    Path(args.out).write_text(loads_text(sel, selb, netlist.render(chosen, args.sizing), command))
    print(f"wrote {args.out}: {sel.text()}; {selb.text()}")
    return 0

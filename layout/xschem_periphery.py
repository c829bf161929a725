"""The xschem schematics of the row periphery, written from the blocks' sizings, and xschem's netlists of them
held to the jinja2 ones.

Each flat block of llatrit/blocks/circuits.py is drawn gate by gate, a gate being the devices joined through
their channels. A gate stands in columns in the block's column order, its p devices above its n devices and
series devices stacked, and the gates of one stage stand in one row. trit_decoder places the committed symbols
xschem/trit_literals.sym and xschem/decoder_row.sym, and xschem netlists it through their schematics.
layout/xschem_views.py runs xschem and holds each netlist to the jinja2 one device by device.
"""

import argparse
import collections
import itertools
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import xschem_views  # noqa: E402
from xschem_views import Drawing, ViewError  # noqa: E402
from llatrit import kit  # noqa: E402
from llatrit.blocks import circuits, netlists  # noqa: E402

FLAT = ("trit_literals", "decoder_row", "select_driver")
CELLS = (*FLAT, "trit_decoder")
PICTURES = {name: f"periphery_{name}.svg" for name in CELLS}
RAILS = ("VDD", "MID", "VSS")
# The first device of each stage after the first; a stage's gates stand in a row of their own.
STAGES = {"trit_literals": ("P2", "PZ1"), "decoder_row": (), "select_driver": ("PWO1", "PS")}
# a column's width, the space between gates and between stages, the pitch of a stack and the y of the devices
# nearest a gate's output line, all in xschem's units
COLUMN, GAP, STAGE, PITCH, NEAREST = 280, 80, 160, 100, 80
# a label's stub off a wire, and a body wire, long enough to clear the symbol's size texts
STUB, BODY = 40, 100
# The pitch of the decoder's row gates, and the x of its literal blocks and of its row gates.
ROW_PITCH, LITERALS_X, ROWS_X = 200, 0, 600


class Joins:
    """Devices or points joined into sets, each set known by one of its members."""

    def __init__(self):
        self.parent = {}

    def root(self, point):
        self.parent.setdefault(point, point)
        while self.parent[point] != point:
            point = self.parent[point]
        return point

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def gates(block):
    """The block's devices joined through their channels, off the rails, each gate in the order of the block's
    columns and the gates in the order of their first column."""
    rank = {name: index for index, pair in enumerate(block.order) for name in pair if name}
    unplaced = sorted(set(block.roles) - set(rank))
    if unplaced:
        raise ViewError(f"{block.name}: {', '.join(unplaced)} stand in no column")
    joins = Joins()
    on_net = collections.defaultdict(list)
    for name, (_, drain, _, source) in block.roles.items():
        joins.root(name)
        for net in (drain, source):
            if net not in RAILS:
                on_net[net].append(name)
    for names in on_net.values():
        for name in names[1:]:
            joins.join(name, names[0])
    found = collections.defaultdict(list)
    for name in sorted(block.roles, key=rank.get):
        found[joins.root(name)].append(name)
    return list(found.values())


def stacks(block, names, kind):
    """The devices of one kind in a gate as series stacks, each listed from the gate's output toward its rail.
    A net inside a stack is the source of one device and the drain of the next and on nothing else."""
    uses = collections.Counter(net for role in block.roles.values() for net in role[1:])
    devices = [name for name in names if block.roles[name][0] == kind]
    below = {}
    for name in devices:
        source = block.roles[name][3]
        if source in RAILS or source in block.ports or uses[source] != 2:
            continue
        under = [other for other in devices if other != name and block.roles[other][1] == source]
        if len(under) == 1:
            below[name] = under[0]
    found = []
    for name in devices:
        if name in below.values():
            continue
        stack = [name]
        while stack[-1] in below:
            stack.append(below[stack[-1]])
        found.append(stack)
    return found


def kind_of(block, p_stacks, n_stacks):
    """The gate's name, when it is an inverter, a NAND or a NOR; else None."""
    roles = block.roles
    if len(p_stacks) == len(n_stacks) == 1 and len(p_stacks[0]) == len(n_stacks[0]) == 1:
        p, n = p_stacks[0][0], n_stacks[0][0]
        if roles[p][1:3] == roles[n][1:3] and roles[p][3] in RAILS and roles[n][3] in RAILS:
            return "inverter"
    for series, parallel, name in ((p_stacks, n_stacks, "NOR"), (n_stacks, p_stacks, "NAND")):
        if len(series) == 1 and len(series[0]) == len(parallel) > 1 and all(len(one) == 1 for one in parallel):
            if sorted(roles[one][2] for one in series[0]) == sorted(roles[one[0]][2] for one in parallel):
                return f"{name}{len(parallel)}"
    return None


def draw_device(drawing, name, role, sizes, x, y):
    """One device with its channel on the line x, its gate on the left at x - 40 and its body wired to the
    right past the symbol's size texts."""
    kind, _, _, _ = role
    model = kit.NMOS if kind == "n" else kit.PMOS
    width, length, fingers = sizes[name]
    drawing.place(xschem_views.SYMBOLS[model], x - 20, y, 0,
                  f"name={name} l={length:.3f}u w={width:.3f}u ng={fingers} m=1 model={model} spiceprefix=X")
    drawing.wire((x, y), (x + BODY, y))
    drawing.label("VDD" if kind == "p" else "VSS", x + BODY, y, right=True)


def draw_stack(drawing, block, sizes, stack, x, top, up):
    """A stack from a gate's output line at y = top, up (p) or down (n), its inner nets and rail labelled, and
    the gate label of each device but the nearest, whose gate the caller draws. The point of its output end."""
    sign = -1 if up else 1
    for index, name in enumerate(stack):
        y = top + sign * (NEAREST + PITCH * index)
        draw_device(drawing, name, block.roles[name], sizes, x, y)
        if index:
            drawing.label(block.roles[name][2], x - 40, y)
        source = block.roles[name][3]
        far = y + sign * 30
        if index + 1 < len(stack):
            middle = y + sign * PITCH // 2
            drawing.wire((x, far), (x, middle), (x, far + sign * (PITCH - 60)))
            drawing.label(source, x, middle)
        else:
            drawing.wire((x, far), (x, far + sign * 20))
            drawing.label(source, x, far + sign * 20, right=True)
    # the output end clear of the size texts, for a line along the gate's ends
    end = top + sign * (NEAREST - 50)
    drawing.wire((x, top + sign * (NEAREST - 30)), (x, end))
    return x, end


def draw_gate(drawing, block, sizes, names, left, top):
    """One gate with its first column on the line left + 80 and its output line at y = top. Its width."""
    p_stacks, n_stacks = stacks(block, names, "p"), stacks(block, names, "n")
    columns = list(itertools.zip_longest(p_stacks, n_stacks))
    joins, nets, crossings = Joins(), {}, []

    for column, (p_stack, n_stack) in enumerate(columns):
        x = left + 80 + COLUMN * column
        ends = {}
        for stack, up in ((p_stack, True), (n_stack, False)):
            if stack:
                end = draw_stack(drawing, block, sizes, stack, x, top, up)
                ends[up] = end
                nets[end] = block.roles[stack[0]][1]
                joins.root(end)

        # the nearest devices' gates, wired together when they are one net
        nearest = [block.roles[stack[0]][2] if stack else None for stack in (p_stack, n_stack)]
        if nearest[0] == nearest[1]:
            drawing.wire((x - 40, top - NEAREST), (x - 40, top), (x - 40, top + NEAREST))
            drawing.wire((x - 40, top), (x - 40 - STUB, top))
            drawing.label(nearest[0], x - 40 - STUB, top)
        else:
            for gate, y in zip(nearest, (top - NEAREST, top + NEAREST)):
                if gate:
                    drawing.label(gate, x - 40, y)

        # p and n output ends of one net joined across the column
        if len(ends) == 2 and nets[ends[True]] == nets[ends[False]]:
            drawing.wire(ends[True], (x, top), ends[False])
            joins.join(ends[True], ends[False])
            crossings.append((x, top))
            joins.join((x, top), ends[True])

    # output ends of one net joined along the p and the n line
    for y in (top - NEAREST + 50, top + NEAREST - 50):
        line = sorted(point for point in nets if point[1] == y)
        for first, second in zip(line, line[1:]):
            if nets[first] == nets[second] and second[0] - first[0] == COLUMN:
                drawing.wire(first, second)
                joins.join(first, second)

    # one label a net: on a stub right of its last crossing, else at its first end
    labelled = set()
    net_of = {joins.root(point): net for point, net in nets.items()}
    for x, y in reversed(crossings):
        root = joins.root((x, y))
        if root not in labelled:
            labelled.add(root)
            drawing.wire((x, y), (x + STUB, y))
            drawing.label(net_of[root], x + STUB, y, right=True)
    for point in sorted(nets):
        root = joins.root(point)
        if root not in labelled:
            labelled.add(root)
            drawing.label(nets[point], *point, right=True)

    kind = kind_of(block, p_stacks, n_stacks)
    outputs = list(dict.fromkeys(nets[point] for point in sorted(nets)))
    height = max((len(stack) for stack in p_stacks), default=1)
    title = f"{kind or ''} to {', '.join(outputs)}".strip()
    drawing.lines.append(f"T {{{title}}} {left + 20} {top - NEAREST - PITCH * (height - 1) - 100} 0 0 0.4 0.4 {{}}")
    return COLUMN * len(columns)


def direction(block, port):
    """A port's pin: in when it is on gates alone, out when it is on a channel, and inout for a rail."""
    if port in RAILS:
        return "iopin"
    on_channel = any(port in (drain, source) for _, drain, _, source in block.roles.values())
    return "opin" if on_channel else "ipin"


def header(name, source):
    return [f"v {{xschem version=3.4.7 file_version=1.2 * Generated by layout/xschem_periphery.py from {source}; "
            "edit the sizing, not this file.", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def ports(drawing, names, kinds):
    """The schematic's pins in a column at the left, in the subcircuit's order."""
    for row, (port, kind) in enumerate(zip(names, kinds)):
        drawing.place(f"devices/{kind}.sym", -240, -120 + 40 * row, 0, f"name=p{row + 1} lab={port}")


def reach(block, names):
    """How far a gate's stacks reach above and below its output line, their rail labels included."""
    heights = [max((len(stack) for stack in stacks(block, names, kind)), default=1) for kind in "pn"]
    return tuple(NEAREST + PITCH * (height - 1) + 50 for height in heights)


def schematic(name, folder=circuits.SIZINGS):
    """The text of the schematic of a flat block from its sizing file in folder."""
    block, sizes = circuits.load(name, folder)
    source = (pathlib.Path(folder) / f"{name}.toml").as_posix()
    breaks = STAGES.get(name, ())
    unknown = [device for device in breaks if device not in block.roles]
    if unknown:
        raise ViewError(f"{name}: the stages begin at {', '.join(unknown)}, which {name} does not have")
    stages = []
    for names in gates(block):
        if not stages or any(device in breaks for device in names):
            stages.append([])
        stages[-1].append(names)

    # each stage's output line below the last stage's lowest rail and its own gates' titles
    drawing = Drawing()
    tops, bottom = [], None
    for stage in stages:
        above = max(reach(block, names)[0] for names in stage)
        tops.append(0 if bottom is None else bottom + STAGE + above)
        bottom = tops[-1] + max(reach(block, names)[1] for names in stage)
    first = max(reach(block, names)[0] for names in stages[0])
    drawing.lines.append(f"T {{{name} of {source}}} -280 {-first - 150} 0 0 0.5 0.5 {{}}")
    ports(drawing, block.ports, [direction(block, port) for port in block.ports])
    for stage, top in zip(stages, tops):
        left = 0
        for names in stage:
            left += draw_gate(drawing, block, sizes, names, left, top) + GAP
    return "\n".join(header(name, source) + drawing.lines) + "\n"


def symbol_pins(path):
    """{pin: (x, y)} of a committed symbol, in its order."""
    pins = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("B 5 ") and "name=" in line:
            x1, y1, x2, y2 = (float(word) for word in line.split()[2:6])
            pin = line.split("name=")[1].split()[0].rstrip("}")
            pins[pin] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    return pins


def decoder_schematic(folder=circuits.SIZINGS, views=xschem_views.VIEWS):
    """The text of trit_decoder.sch: its two literal blocks on the left and its nine row gates on the right,
    each pin labelled with its net."""
    source = f"{pathlib.Path(folder).as_posix()}/trit_literals.toml and decoder_row.toml"
    drawing = Drawing()
    drawing.lines.append(f"T {{trit_decoder of {source}}} -360 -320 0 0 0.5 0.5 {{}}")
    kinds = ["ipin" if port in netlists.ADDRESS_TRITS else "iopin" if port in RAILS else "opin"
             for port in netlists.DECODER_PORTS]
    ports(drawing, netlists.DECODER_PORTS, kinds)

    pins = {}
    for cell in ("trit_literals", "decoder_row"):
        path = pathlib.Path(views) / f"{cell}.sym"
        if not path.is_file():
            raise ViewError(f"no symbol {path}")
        pins[cell] = symbol_pins(path)
    literals = rows = 0
    for instance in netlists.decoder_instances():
        if instance.cell == "trit_literals":
            x, y = LITERALS_X, 360 * literals
            literals += 1
        else:
            x, y = ROWS_X, ROW_PITCH * rows - 120
            rows += 1
        drawing.place(f"{instance.cell}.sym", x, y, 0, f"name={instance.name}")
        if len(pins[instance.cell]) != len(instance.nets):
            raise ViewError(f"{instance.cell}.sym has {len(pins[instance.cell])} pins and {instance.name} joins "
                            f"{len(instance.nets)} nets")
        for (px, py), net in zip(pins[instance.cell].values(), instance.nets):
            if abs(px) > abs(py):
                drawing.label(net, x + px, y + py, right=px > 0)
            else:
                # a stub off the top or bottom, so the label stands clear of the symbol's texts
                end = y + py + (20 if py > 0 else -20)
                drawing.wire((x + px, y + py), (x + px, end))
                drawing.label(net, x + px, end, right=px > 0)
    return "\n".join(header("trit_decoder", source) + drawing.lines) + "\n"


def write(views, folder=circuits.SIZINGS):
    """Write every schematic into views. Their paths."""
    written = []
    for name in CELLS:
        path = pathlib.Path(views) / f"{name}.sch"
        path.write_text(decoder_schematic(folder, views) if name == "trit_decoder" else schematic(name, folder))
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizings", default=str(circuits.SIZINGS), help="folder of the blocks' sizing files")
    parser.add_argument("--views", default=str(xschem_views.VIEWS),
                        help="folder of the symbols, where the schematics are written")
    parser.add_argument("--out", required=True, help="folder of xschem's netlists")
    parser.add_argument("--cells", required=True, help="folder of the jinja2 netlists of the same sizings")
    parser.add_argument("--pictures", help="folder for an SVG picture of each schematic")
    args = parser.parse_args()
    found = []
    try:
        for path in write(args.views, args.sizings):
            print(f"wrote {path}")
            drawn = xschem_views.netlist(path, args.out, args.views)
            print(f"xschem wrote {drawn}")
            found += [f"{path.stem}: {line}" for line in xschem_views.differences(drawn, args.cells, path.stem)]
            if args.pictures:
                picture = pathlib.Path(args.pictures) / PICTURES[path.stem]
                note = (f"Generated by layout/xschem_periphery.py from xschem/{path.name} with xschem's SVG export; "
                        "edit the sizing, not this file.")
                xschem_views.picture(path, picture, pathlib.Path(args.out) / "pictures", args.views, note)
                print(f"xschem drew {picture}")
    except (circuits.BlockError, kit.KitError, ViewError) as error:
        sys.exit(f"xschem periphery views: {error}")
    if found:
        sys.exit("xschem periphery views: xschem's netlists differ from the jinja2 netlists:\n" + "\n".join(found))
    print(f"xschem's netlists have the devices, sizes and connections of {args.cells}")


if __name__ == "__main__":
    main()

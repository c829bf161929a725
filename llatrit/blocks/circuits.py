"""The row periphery's circuits: each block's devices by role, its ports and its column order, with the sizes
read from its sizing file, sizing/blocks/NAME.toml. One description serves the netlist, the layout and the sizer.

trit_literals turns a trit into three one-hot full-swing literals and their complements: the cell's two
detector stages (no static current at any input level), each into a level shifter, and "is 0" as the NOR of the
other two. decoder_row is one row's AND of two literals, a NOR of their complements. select_driver takes a row
line and the strobes to the idle, read or write levels of SEL and SELB through three drivers a line, each
enabled only once the other two have been seen off (break-before-make).
"""

import dataclasses
import tomllib
from pathlib import Path

from .. import dense, kit
from ..floorplan import PlanError
from . import rows

SIZINGS = Path("sizing/blocks")


class BlockError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Block:
    """A flat block: {device: (kind, drain, gate, source)}, its ports in order and its columns, left to right,
    as (p device, n device) pairs with a device of ng fingers named once for each finger."""

    name: str
    roles: dict
    ports: tuple
    order: tuple
    about: str = ""

    def devices(self, sizes):
        """[rows.Device] at the sizes {device: (w, l, ng)}."""
        missing = sorted(set(self.roles) - set(sizes))
        extra = sorted(set(sizes) - set(self.roles))
        if missing or extra:
            raise BlockError(f"{self.name}: " + "; ".join(part for part in (
                f"no size for {', '.join(missing)}" * bool(missing), f"no device {', '.join(extra)}" * bool(extra))
                if part))
        return [rows.Device(name, kind, *sizes[name][:2], drain, gate, source, sizes[name][2])
                for name, (kind, drain, gate, source) in self.roles.items()]

    def columns(self, sizes):
        """The order with each device of ng fingers given ng columns, the extra ones paired with nothing."""
        found = []
        for p, n in self.order:
            count = max(sizes[name][2] for name in (p, n) if name)
            for finger in range(count):
                found.append(tuple(name if name and finger < sizes[name][2] else None for name in (p, n)))
        return tuple(found)


def inverter(prefix, out, into, high="VDD", low="VSS"):
    return {f"P{prefix}": ("p", out, into, high), f"N{prefix}": ("n", out, into, low)}


def nand(prefix, out, inputs):
    """Parallel p devices to VDD, a series n stack to VSS, the first input nearest the output."""
    roles = {f"P{prefix}{index + 1}": ("p", out, net, "VDD") for index, net in enumerate(inputs)}
    nodes = [out] + [f"{prefix.lower()}{index + 1}" for index in range(len(inputs) - 1)] + ["VSS"]
    roles |= {f"N{prefix}{index + 1}": ("n", nodes[index], net, nodes[index + 1]) for index, net in enumerate(inputs)}
    return roles


def nor(prefix, out, inputs):
    """A series p stack from VDD, the last input nearest the output, and parallel n devices to VSS."""
    nodes = ["VDD"] + [f"{prefix.lower()}{index + 1}" for index in range(len(inputs) - 1)] + [out]
    roles = {f"P{prefix}{index + 1}": ("p", nodes[index + 1], net, nodes[index]) for index, net in enumerate(inputs)}
    roles |= {f"N{prefix}{index + 1}": ("n", out, net, "VSS") for index, net in enumerate(inputs)}
    return roles


LITERALS = Block(
    "trit_literals",
    {
        # stage 1, between MID and VDD: v1 at MID only for +1; v1b its complement in the same span
        **inverter("1", "v1", "T", "VDD", "MID"), **inverter("I1", "v1b", "v1", "VDD", "MID"),
        # the p-input shifter: its inputs' sources at VDD, gates at MID or VDD, over a cross-coupled n pair
        "PA": ("p", "POS", "v1", "VDD"), "PB": ("p", "POSB", "v1b", "VDD"),
        "NA": ("n", "POS", "POSB", "VSS"), "NB": ("n", "POSB", "POS", "VSS"),
        # stage 2, between VSS and MID: v2 at MID only for -1; v2b its complement
        **inverter("2", "v2", "T", "MID", "VSS"), **inverter("I2", "v2b", "v2", "MID", "VSS"),
        # the n-input shifter under a cross-coupled p pair
        "NC": ("n", "NEGB", "v2", "VSS"), "ND": ("n", "NEG", "v2b", "VSS"),
        "PC": ("p", "NEGB", "NEG", "VDD"), "PD": ("p", "NEG", "NEGB", "VDD"),
        # is 0: neither +1 nor -1, and its complement
        **nor("Z", "ZERO", ["POS", "NEG"]), **inverter("ZB", "ZEROB", "ZERO"),
    },
    ("T", "NEG", "ZERO", "POS", "NEGB", "ZEROB", "POSB", "VDD", "MID", "VSS"),
    (("P1", "N1"), ("PI1", "NI1"), ("PA", "NA"), ("PB", "NB"), ("P2", "N2"), ("PI2", "NI2"), ("PC", "NC"),
     ("PD", "ND"), ("PZ1", "NZ1"), ("PZ2", "NZ2"), ("PZB", "NZB")),
    "one trit to three one-hot literals and their complements",
)

DECODER_ROW = Block(
    "decoder_row",
    nor("R", "R", ["A", "B"]),
    ("A", "B", "R", "VDD", "VSS"),
    (("PR1", "NR1"), ("PR2", "NR2")),
    "one row line, high when the complements of its two literals are both low",
)

SELECT = Block(
    "select_driver",
    {
        **inverter("RD", "rdb", "RD"), **inverter("WR", "wrb", "WR"),
        # the requests: this row, with one strobe and not the other
        **nand("WQ", "wrq_b", ["R", "WR", "rdb"]), **nand("RQ", "rdq_b", ["R", "RD", "wrb"]),
        **nand("IQ", "idq_b", ["wrq_b", "rdq_b"]),
        # Each enable waits until the other two are seen off at the far end of their buffers.
        **nor("WO", "wr_on", ["wrq_b", "rd_en", "id_en"]), **nor("RO", "rd_on", ["rdq_b", "wr_en", "id_en"]),
        **nor("IO", "id_on", ["idq_b", "wr_en", "rd_en"]),
        **inverter("W1", "wr_enb", "wr_on"), **inverter("W2", "wr_en", "wr_enb"),
        **inverter("R1", "rd_enb", "rd_on"), **inverter("R2", "rd_en", "rd_enb"),
        **inverter("I1", "id_enb", "id_on"), **inverter("I2", "id_en", "id_enb"),
        # SEL: to VDD in a write, to VSS when idle, to MID in a read; SELB the other way
        "PS": ("p", "SEL", "wr_enb", "VDD"), "NS": ("n", "SEL", "id_en", "VSS"),
        "NTS": ("n", "SEL", "rd_en", "MID"), "PTS": ("p", "SEL", "rd_enb", "MID"),
        "PSB": ("p", "SELB", "id_enb", "VDD"), "NSB": ("n", "SELB", "wr_en", "VSS"),
        "NTB": ("n", "SELB", "rd_en", "MID"), "PTB": ("p", "SELB", "rd_enb", "MID"),
    },
    ("R", "RD", "WR", "SEL", "SELB", "VDD", "MID", "VSS"),
    # Each enable's NOR stands beside its own buffers, so that its output is short and an enable's track can
    # share a slot with it. The drivers of SEL, MID and SELB end in the order of their lines' levels, so that
    # each line bends from its track to its level clear of the others.
    (("PRD", "NRD"), ("PWR", "NWR"),
     ("PWQ1", "NWQ1"), ("PWQ2", "NWQ2"), ("PWQ3", "NWQ3"), ("PRQ1", "NRQ1"), ("PRQ2", "NRQ2"), ("PRQ3", "NRQ3"),
     ("PIQ1", "NIQ1"), ("PIQ2", "NIQ2"),
     ("PWO1", "NWO1"), ("PWO2", "NWO2"), ("PWO3", "NWO3"), ("PW1", "NW1"), ("PW2", "NW2"),
     ("PRO1", "NRO1"), ("PRO2", "NRO2"), ("PRO3", "NRO3"), ("PR1", "NR1"), ("PR2", "NR2"),
     ("PIO1", "NIO1"), ("PIO2", "NIO2"), ("PIO3", "NIO3"), ("PI1", "NI1"), ("PI2", "NI2"),
     ("PS", "NS"), ("PTS", "NTS"), ("PTB", "NTB"), ("PSB", "NSB")),
    "a row line and the strobes RD and WR to the idle, read or write levels of SEL and SELB",
)

BLOCKS = {block.name: block for block in (LITERALS, DECODER_ROW, SELECT)}


# layouts

# The row line R runs on Metal3 from a decoder row's right edge into its select driver's left edge, on the
# frame's highest slot, where neither cell's tracks bend round it. The decoder column's six literal lines run
# on Metal4 over the decoder rows, 0.41 um apart from BUSES[0], each measured from a row's left edge; a row lands
# one of the first three on A and one of the last three on B. The select column's RD and WR lines land on each
# driver at RD_LAND and WR_LAND.
R_LINE = 0.435
BUSES = tuple(round(0.76 + 0.41 * index, 3) for index in range(6))
RD_LAND, WR_LAND = 1.18, 2.01
# The decoder's Metal4 straps past the literal lines: VDD over every row, and MID over the literal blocks, which
# land the literal lines and MID on their tracks.
VDD_STRAP = round(BUSES[-1] + 0.5, 3)
MID_STRAP = round(VDD_STRAP + 0.5, 3)


@dataclasses.dataclass(frozen=True)
class Layout:
    """How a block stands in the array: its tap strips, the edge that abuts a tile row, if any, and where each
    port meets its neighbours (rows.Port)."""

    tap: str
    ports: dict
    tile_edge: str = None


def rails(block):
    return {net: rows.Port("rail") if net in rows.SUPPLIES else rows.Port() for net in block.ports}


LAYOUTS = {
    "trit_literals": Layout("left", rails(LITERALS) | {
        net: rows.Port(reach=(BUSES[0], BUSES[-1])) for net in ("NEGB", "ZEROB", "POSB")} | {
        "MID": rows.Port(reach=(MID_STRAP - 0.1, MID_STRAP + 0.1))}),
    "decoder_row": Layout("left", rails(DECODER_ROW) | {
        "A": rows.Port(reach=(BUSES[0], BUSES[2])), "B": rows.Port(reach=(BUSES[3], BUSES[5])),
        "R": rows.Port("metal3", "right", R_LINE)}),
    "select_driver": Layout("left", rails(SELECT) | {
        "R": rows.Port("metal3", "left", R_LINE), "RD": rows.Port(land=(RD_LAND,)), "WR": rows.Port(land=(WR_LAND,)),
        "SEL": rows.Port("metal3", "right", dense.LEVELS[0]), "MID": rows.Port("metal3", "right", dense.LEVELS[1]),
        "SELB": rows.Port("metal3", "right", dense.LEVELS[2])}, "right"),
}


def cell(name, folder=SIZINGS):
    """A block as a rows.Cell at its sizes, with its layout's ports in the block's port order."""
    block, sizes = load(name, folder)
    layout = LAYOUTS[name]
    try:
        devices = tuple(block.devices(sizes))
    except PlanError as error:
        raise BlockError(str(error)) from None
    return rows.Cell(name, devices, block.columns(sizes), layout.ports, layout.tap, layout.tile_edge)


# sizes

def read_sizes(path, block):
    """{device: (w, l, ng)} of a block's sizing file, every device checked against the kit's ranges."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no sizing file {path}; `llatrit periphery` writes it")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: not TOML ({error})") from None
    if table.get("name") != block.name or not isinstance(table.get("device"), dict):
        raise BlockError(f"{path}: not the sizing of {block.name} (name = \"{block.name}\" and a [device] table)")
    sizes = {}
    for name, entry in table["device"].items():
        where = f"{path}: {name}"
        if name not in block.roles:
            raise BlockError(f"{where}: {block.name} has no device {name}")
        if not isinstance(entry, dict) or set(entry) - {"w", "l", "ng"} or not {"w", "l"} <= set(entry):
            raise BlockError(f"{where} takes w and l in um, and ng if it has fingers")
        model = kit.NMOS if block.roles[name][0] == "n" else kit.PMOS
        fingers = entry.get("ng", 1)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise BlockError(f"{where}: ng must be a whole number of fingers, not {fingers!r}")
        width, length = entry["w"], entry["l"]
        low, high = kit.LENGTH_RANGE[model]
        for what, value, least, most in (("w / ng", width / fingers if isinstance(width, (int, float)) else width,
                                          *kit.WIDTH_RANGE), ("l", length, low, high)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not least <= value <= most:
                raise BlockError(f"{where}: {what} = {value!r} um is outside the model's range {least} to {most} um")
        sizes[name] = (float(width), float(length), fingers)
    missing = sorted(set(block.roles) - set(sizes))
    if missing:
        raise BlockError(f"{path}: no size for {', '.join(missing)}")
    return sizes


def sizes_text(block, sizes, header):
    """A block's sizing file: header lines, its name and each device's sizes in the block's order."""
    lines = [*(f"# {line}" for line in header), f'name = "{block.name}"', "", "[device]"]
    for name in block.roles:
        width, length, fingers = sizes[name]
        lines.append(f"{name} = {{w = {width:g}, l = {length:g}" + f", ng = {fingers}" * (fingers != 1) + "}")
    return "\n".join(lines) + "\n"


def load(name, folder=SIZINGS):
    """(block, sizes) of one block from its sizing file."""
    if name not in BLOCKS:
        raise BlockError(f"no block {name}; the blocks are {', '.join(BLOCKS)}")
    block = BLOCKS[name]
    return block, read_sizes(Path(folder) / f"{name}.toml", block)


def netlist(block, sizes, source):
    try:
        return rows.netlist(block.name, block.devices(sizes), block.ports, source)
    except PlanError as error:
        raise BlockError(str(error)) from None

"""The binary 6T SRAM cell, drawn as a tile on the dense trit tile's templates, rules and tap strips, as the
reference that a trit's area is held to.

The n row is one unbroken diffusion, BL, AX1, Q, PD1, VSS, PD2, QB, AX2, BLB, and the p row holds PU1 and PU2
over the pull-downs whose gates they share. Both edges are bitlines ending in half a diffusion break, so the
tap strips stand at any column boundary. The cross-coupling stays on Metal1 in the gap between the rows, the
word line runs along the row on Metal3 and the bitlines across it on Metal2.
"""

import dataclasses
import math
import tomllib
from pathlib import Path

from . import dense, kit
from .floorplan import GRID, SPACING, Box, Drawing, on_grid, snap, snap_down

ROLES = {"PD": kit.NMOS, "AX": kit.NMOS, "PU": kit.PMOS}
# The pull-down's W / L over the access device's, below which a read may flip the cell.
LEAST_CELL_RATIO = 1.5

# Each column's p and n device as (name, role, left net, right net); the access columns hold an n device alone.
COLUMNS = (
    (None, ("AX1", "AX", "BL", "Q")),
    (("PU1", "PU", "Q", "VDD"), ("PD1", "PD", "Q", "VSS")),
    (("PU2", "PU", "VDD", "QB"), ("PD2", "PD", "VSS", "QB")),
    (None, ("AX2", "AX", "QB", "BLB")),
)
GATES = {"AX1": "WL", "PU1": "QB", "PD1": "QB", "PU2": "Q", "PD2": "Q", "AX2": "WL"}
SOURCES = ("VDD", "VSS", "BL", "BLB")

# Levels in the gap. Q's jog on the low level and QB's on the high one each cross a supply strip, so they keep
# the Metal1 space from the rows; the gate contacts keep Cnt.e. The word line's contacts share the low level.
LOW_LEVEL = on_grid(max(SPACING["M1.b"] + dense.STRIP_METAL_HALF, SPACING["Cnt.e"] + dense.CONTACT / 2))
LEVEL_SPACE = dense.STRIP_METAL_HALF + SPACING["M1.b"] + dense.GATE_METAL[1]  # a jog past the other level's pad
GAP = snap(max(SPACING["NW.c1"] + SPACING["NW.d1"], 2 * LOW_LEVEL + LEVEL_SPACE))
HIGH_LEVEL = on_grid(GAP - LOW_LEVEL)


class SizeError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    w: float
    l: float

    @property
    def strength(self):
        return self.w / self.l


def parse(table, where="sizes"):
    """{role: Size} of a [device] table of PD, AX and PU, refused outside the kit's range, off the grid or below
    the least cell ratio."""
    entries = table.get("device") if isinstance(table, dict) else None
    if not isinstance(entries, dict):
        raise SizeError(f"{where}: no [device] table")
    missing = [role for role in ROLES if role not in entries]
    extra = sorted(set(entries) - set(ROLES))
    if missing or extra:
        parts = [f"missing devices {', '.join(missing)}" * bool(missing),
                 f"unknown devices {', '.join(extra)}" * bool(extra)]
        raise SizeError(f"{where}: " + "; ".join(part for part in parts if part))

    sizes = {}
    for role, model in ROLES.items():
        entry = entries[role]
        if not isinstance(entry, dict) or set(entry) != {"w", "l"}:
            raise SizeError(f"{where}: {role} takes w and l in um, not {entry!r}")
        values = {}
        for key, (low, high) in (("w", kit.WIDTH_RANGE), ("l", kit.LENGTH_RANGE[model])):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizeError(f"{where}: {role}.{key} must be a number in um, not {value!r}")
            if not low - 1e-9 <= value <= high + 1e-9:
                raise SizeError(f"{where}: {role}.{key} = {value:g} um is outside {model}'s range {low:g} to "
                                f"{high:g} um")
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise SizeError(f"{where}: {role}.{key} = {value:g} um is not on the kit's {1000 * GRID:g} nm grid")
            values[key] = float(value)
        sizes[role] = Size(**values)

    ratio = cell_ratio(sizes)
    if ratio < LEAST_CELL_RATIO - 1e-9:
        raise SizeError(f"{where}: the pull-down is {ratio:.3f} times the access device's W / L; a read may flip a "
                        f"cell below {LEAST_CELL_RATIO:g}")
    return sizes


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no sizes file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: not TOML ({error})") from None
    return parse(table, str(path))


def cell_ratio(sizes):
    return sizes["PD"].strength / sizes["AX"].strength


class Rows(dense.Rows):
    """The x of every strip and gate. dense.Rows places columns of a p and an n device; here the access columns
    hold an n device alone, and the n row has no break."""

    def __init__(self, sizes):
        self.devices, self.columns, self.strips, self.breaks = {}, [], [0.0], ()
        for index, pair in enumerate(COLUMNS):
            column = [None, None]
            for row, entry in enumerate(pair):
                if entry is not None:
                    name, role, left, right = entry
                    size = sizes[role]
                    column[row] = dense.Placed(name, ROLES[role], size.w, size.l, left, right, row, index)
                    self.devices[name] = column[row]
            self.columns.append(column)

        x = 0.0
        for column in self.columns:
            pair = [device for device in column if device is not None]
            span = max(device.span for device in pair)
            gate = on_grid(x + dense.CONTACT / 2 + max(self.space(device, "left") for device in pair))
            x = on_grid(gate + span + max(self.space(device, "right") for device in pair) + dense.CONTACT / 2)
            self.strips.append(x)
            for device in pair:
                device.gate_left = on_grid(gate + (span - device.span) / 2)
                device.left, device.right = len(self.strips) - 2, len(self.strips) - 1

    def gate_centre(self, name):
        device = self.devices[name]
        return on_grid((device.gate_left + device.gate_right) / 2)


def geometry(rows):
    """The rows in y, and rails M1.b clear of the strips that do not drop into them. The VSS rail also keeps the
    substrate ties of two tap strips mirrored about it Act.b apart, each of which dense.plan_strip puts TGO.a
    inside the n row's thick oxide."""
    p_top = on_grid(GAP + max(device.width for device in rows.devices.values() if device.row == 0))
    n_bottom = -max(device.width for device in rows.devices.values() if device.row == 1)
    vdd_bottom = snap(p_top + SPACING["M1.b"])
    tie_bottom = n_bottom - dense.GATE_EXTENSION - dense.OXIDE_OVER_GATE + dense.OXIDE_OVER_ACTIV
    vss_middle = min(snap_down(n_bottom - SPACING["M1.b"]) - dense.RAIL_WIDTH / 2,
                     snap_down(tie_bottom - SPACING["Act.b"] / 2))
    return dense.Geometry(GAP, p_top, 0.0, n_bottom, (vdd_bottom, on_grid(vdd_bottom + dense.RAIL_WIDTH)),
                          (on_grid(vss_middle - dense.RAIL_WIDTH / 2), on_grid(vss_middle + dense.RAIL_WIDTH / 2)))


def tie_top(place):
    """The top of a tap strip's n-well tie. It spans the p row, and a row narrower than the Activ area rule allows
    for the tie raises it; it stays clear of the tie mirrored about the VDD rail."""
    return on_grid(max(place.p_top, place.p_bottom + snap(SPACING["Act.d"] / dense.TIE_WIDTH)))


def plan_tile(sizes, name="binary_tile"):
    """The tile that an array repeats. Returns (drawing, pitch, place): pitch runs from half a diffusion break
    before the BL strip to half one past the BLB strip, and from the VSS rail's centre to the VDD rail's; wells,
    implant, oxide and rails that merge with a mirrored neighbour reach beyond it."""
    rows = Rows(sizes)
    place = geometry(rows)
    drawing = Drawing(name)
    activs, metal = dense.draw_devices(drawing, rows, place)
    # the oxide as high as a tap strip's over a raised tie, for TGO.f at a block's outer edge
    drawing.box("ThickGateOx", Box(on_grid(min(box.left for box in activs) - dense.OXIDE_OVER_ACTIV), place.p_bottom,
                                   on_grid(max(box.right for box in activs) + dense.OXIDE_OVER_ACTIV),
                                   on_grid(tie_top(place) + dense.GATE_EXTENSION + dense.OXIDE_OVER_GATE)))
    strips = rows.strips
    bl, q, supply, qb, blb = strips
    pitch = Box(on_grid(bl - dense.EDGE), on_grid(sum(place.vss_rail) / 2), on_grid(blb + dense.EDGE),
                on_grid(sum(place.vdd_rail) / 2))

    # shared gates straight across the gap; the wider stops where the narrower's own extension begins
    for column in (1, 2):
        narrow, wide = sorted(rows.columns[column], key=lambda device: device.length)
        drawing.box("GatPoly", Box(narrow.gate_left, place.n_top, narrow.gate_right, place.p_bottom))
        if wide.row == 0:
            bottom, top = on_grid(place.n_top + dense.GATE_EXTENSION), place.p_bottom
        else:
            bottom, top = place.n_top, on_grid(place.p_bottom - dense.GATE_EXTENSION)
        drawing.box("GatPoly", Box(wide.gate_left, bottom, wide.gate_right, top))

    # cross-coupling on Metal1: each storage node through the gap, and a jog to the other inverter's gate. The
    # nmos's least length keeps every gate contact's pad M1.b from its strips, so none is turned upright.
    for strip, gate, level in ((q, "PD2", LOW_LEVEL), (qb, "PD1", HIGH_LEVEL)):
        x = rows.gate_centre(gate)
        dense.square(drawing, "GatPoly", x, level, 2 * dense.POLY_PAD)
        dense.square(drawing, "Cont", x, level, dense.CONTACT)
        dense.pad(drawing, "Metal1", x, level, dense.GATE_METAL)
        dense.vertical(drawing, "Metal1", strip, place.n_top, place.p_bottom, dense.STRIP_METAL_HALF)
        dense.horizontal(drawing, "Metal1", level, strip, x, dense.STRIP_METAL_HALF)

    # supply strips to their rails
    dense.vertical(drawing, "Metal1", supply, metal[(0, 2)][1], place.vdd_rail[0], dense.STRIP_METAL_HALF)
    dense.vertical(drawing, "Metal1", supply, metal[(1, 2)][0], place.vss_rail[1], dense.STRIP_METAL_HALF)

    # the word line: each access gate up to a contact on the low level, a Via2 onto Metal3 along the row, and the
    # Metal2 between them grown into the gap to the Metal2 area rule
    grown = snap(SPACING["M2.d"] / (2 * dense.VIA_METAL2[0]))
    for name in ("AX1", "AX2"):
        device, x = rows.devices[name], rows.gate_centre(name)
        drawing.box("GatPoly", Box(device.gate_left, place.n_top, device.gate_right,
                                   on_grid(LOW_LEVEL + dense.POLY_PAD)))
        dense.gate_contact(drawing, x, LOW_LEVEL)
        near = on_grid(LOW_LEVEL - dense.VIA_METAL2[1])
        dense.vertical(drawing, "Metal2", x, near, near + grown, dense.VIA_METAL2[0])
        dense.via2(drawing, x, LOW_LEVEL)
    dense.horizontal(drawing, "Metal3", LOW_LEVEL, pitch.left, pitch.right, dense.METAL3_HALF)

    # Bitlines on Metal2 at the edges, half the Metal2 space inside them. A bitline strip is as short as its
    # access device is wide, so its Metal1 is grown into the gap to the Metal1 area rule.
    shortest = snap(SPACING["M1.d"] / dense.CONTACT)
    lines = {}
    for net, strip, index, outward in (("BL", bl, 0, -1), ("BLB", blb, 4, 1)):
        bottom, top = metal[(1, index)]
        if top - bottom < shortest:
            dense.vertical(drawing, "Metal1", strip, bottom, on_grid(bottom + shortest), dense.STRIP_METAL_HALF)
        dense.via1(drawing, strip, on_grid((bottom + top) / 2))
        lines[net] = on_grid(strip + outward * dense.BITLINE_OFFSET)
        dense.vertical(drawing, "Metal2", lines[net], pitch.bottom, pitch.top, dense.METAL2_HALF)

    # rails, and the n-well across the whole pitch so that the row's wells merge and reach the tap strips
    drawing.box("Metal1", Box(pitch.left, place.vdd_rail[0], pitch.right, place.vdd_rail[1]))
    drawing.box("Metal1", Box(pitch.left, place.vss_rail[0], pitch.right, place.vss_rail[1]))
    drawing.box("NWell", Box(pitch.left, on_grid(place.p_bottom - SPACING["NW.c1"]), pitch.right,
                             on_grid(place.p_top + SPACING["NW.c1"])))

    labels = {"BL": ("Metal2", lines["BL"], place.n_top), "BLB": ("Metal2", lines["BLB"], place.n_top),
              "WL": ("Metal3", pitch.center_x, LOW_LEVEL), "VDD": ("Metal1", pitch.center_x, pitch.top),
              "VSS": ("Metal1", pitch.center_x, pitch.bottom)}
    for net, (layer, x, y) in labels.items():
        drawing.label(layer, net, x, y)
    return drawing, pitch, place


def plan_strip(place, pitch, name="binary_tap"):
    """The trit tile's tap strip, with the word line across it. Returns (drawing, pitch)."""
    drawing, box = dense.plan_strip(dataclasses.replace(place, p_top=tie_top(place)), pitch, name, access=False)
    dense.horizontal(drawing, "Metal3", LOW_LEVEL, box.left, box.right, dense.METAL3_HALF)
    return drawing, box


def plan(sizes, name="binary_cell"):
    """One tile with a tap strip at its BLB edge, which LVS needs to find its wells tied."""
    tile, pitch, place = plan_tile(sizes, f"{name}_tile")
    return dense.abut(tile, pitch, *plan_strip(place, pitch, f"{name}_tap"), name)


def strip_boundaries(columns, period):
    """The boundaries, after column j, that carry a tap strip. Every edge is a bitline, so the first stands half a
    period in and no column lies more than half a period from one; a block of two columns or more has one."""
    half = period // 2
    boundaries = [min(half, math.ceil(columns / 2)) - 1] if columns > 1 else []
    while boundaries and columns - 1 - boundaries[-1] > half:
        boundaries.append(min(boundaries[-1] + period, columns - 2))
    return boundaries


def plan_block(sizes, rows=3, columns=3, name="binary_tile_block"):
    """A block of tiles in every flip: odd columns mirrored about their vertical axis, so that neighbours face
    each other's bitlines across a diffusion break, and odd rows about their horizontal axis, so that rows share
    their rails. Returns (drawing, outline)."""
    tile, pitch, place = plan_tile(sizes, f"{name}_tile")
    strip, strip_pitch = plan_strip(place, pitch, f"{name}_tap")
    drawing = Drawing(name)
    x_of, outline = dense.place_tiles(drawing, tile, pitch, strip, strip_pitch, rows, columns,
                                      strip_boundaries(columns, dense.strip_period(pitch.width)))
    for net, (layer, lx, ly) in block_labels(tile, pitch, rows, columns, x_of).items():
        drawing.label(layer, net, lx, ly)
    return drawing, outline


def block_labels(tile, pitch, rows, columns, x_of):
    """{port: (layer, x, y)}: a bitline pair for each column, a word line for each row, a VDD for each pair of rows
    that shares its rail, and one VSS, which the tap strips join by metal."""
    found = {}
    tile_labels = {text: (layer, x, y) for layer, text, x, y in tile.labels}

    def placed(net, column, row):
        layer, x, y = tile_labels[net]
        placement = dense.Placement(tile, pitch, x_of[column], row * pitch.height, column % 2 == 1, row % 2 == 1)
        return layer, *placement.point(x, y)

    for column in range(columns):
        found[f"BL{column}"] = placed("BL", column, 0)
        found[f"BLB{column}"] = placed("BLB", column, 0)
    for row in range(rows):
        found[f"WL{row}"] = placed("WL", 0, row)
        if row % 2 == 0:
            found[f"VDD{row // 2}"] = placed("VDD", 0, row)
    found["VSS"] = placed("VSS", 0, 0)
    return found


def area_per_bit(sizes):
    """um2 of a bit in an unbounded tiling: the tile's pitch with its share of the tap strips."""
    _, pitch, _ = plan_tile(sizes)
    return pitch.height * (pitch.width + dense.STRIP_WIDTH / dense.strip_period(pitch.width))


def cell_netlist(sizes, source="sizing/binary.toml"):
    """binary_cell's schematic, its six devices as the kit's hv devices."""
    lines = [f"* Generated by layout/binary_layout.py from {source}.",
             "* Binary 6T SRAM cell: two cross-coupled hv inverters and two n-channel access devices.",
             ".subckt binary_cell BL BLB WL VDD VSS"]
    for pair in COLUMNS:
        for entry in pair:
            if entry is None:
                continue
            name, role, left, right = entry
            drain, source_net = (right, left) if left in SOURCES else (left, right)
            body = "VDD" if ROLES[role] == kit.PMOS else "VSS"
            size = sizes[role]
            lines.append(f"x{name.lower()} {drain} {GATES[name]} {source_net} {body} {ROLES[role]} "
                         f"w={size.w:.3f}u l={size.l:.3f}u ng=1")
    lines.append(".ends binary_cell")
    return "\n".join(lines) + "\n"


def block_netlist(sizes, rows=3, columns=3, name="binary_tile_block", source="sizing/binary.toml"):
    """The block's schematic: binary_cell, then a subcircuit of one binary_cell per tile on the ports of
    block_labels."""
    ports = [*(f"BL{column}" for column in range(columns)), *(f"BLB{column}" for column in range(columns)),
             *(f"WL{row}" for row in range(rows)), *(f"VDD{index}" for index in range((rows + 1) // 2)), "VSS"]
    lines = [f"* Generated by layout/binary_layout.py from {source}: {rows} x {columns} binary_cell tiles.",
             *cell_netlist(sizes, source).splitlines()[1:], f".subckt {name} {' '.join(ports)}"]
    for row in range(rows):
        for column in range(columns):
            lines.append(f"x{row}_{column} BL{column} BLB{column} WL{row} VDD{row // 2} VSS binary_cell")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"

"""The dense trit_cell and trit_buffer: two device rows with shared diffusion, as an SRAM bitcell is drawn.

The p-channel devices stand in one n-well row and the n-channel devices in the substrate row below it, each
pair that shares a gate net in one column whose gate runs across both rows. Neighbours on one net share their
diffusion, and every edge of the cell is a supply or a diffusion break. The gap between the rows holds the
gate contacts and three levels of wiring, the rows carry Metal2 tracks, and SEL, SELB and MID run along the
rows on Metal3 with the bitline across them on Metal2. The plan is plain boxes, so the area model reads the
drawn outline without drawing it.
"""

import dataclasses
import math

import numpy as np

from . import kit, templates
from .floorplan import GRID, SPACING, Box, Drawing, PlanError, on_grid, snap

# The device order, with every body on its rail and one gate each (design review R24). Each column is a p and
# an n device on one gate net, each device given as (left net, right net); a break follows the marked columns.
COLUMNS = (
    (("P2", "MID", "v2"), ("N2", "VSS", "v2")),
    (("P1", "v1", "VDD"), ("N1", "v1", "MID")),
    (("P3", "VDD", "X"), ("N3", "MID", "na")),
    (("P4", "na", "X"), ("N4", "VSS", "X")),
    (("TP", "X", "BL"), ("TN", "X", "BL")),
)
BREAK_AFTER = (0, 2)
ACCESS_COLUMN = 4

# the hv transistors' own rules, as the kit's PCells draw them
GATE_TO_CONTACT = 0.11  # Cnt.f
GATE_EXTENSION = 0.18  # Gat.c
OXIDE_OVER_ACTIV = 0.27  # TGO.a
OXIDE_OVER_GATE = 0.34  # TGO.c
PMOS_IMPLANT_OVER_ACTIV = 0.18  # pSD.c
PMOS_IMPLANT_OVER_GATE = 0.40  # pSD.i1
# A shared strip beside a wider neighbour keeps Gat.d from the wider Activ, which reaches to the strip's edge.
GATE_TO_WIDER = SPACING["Gat.d"] + SPACING["Cnt.c"]

CONTACT = SPACING["Cnt.a"]
STRIP_HALF = CONTACT / 2 + SPACING["Cnt.c"]  # Activ beyond a strip's centre
BREAK = 2 * STRIP_HALF + SPACING["Act.b"]  # strip centre to strip centre across a diffusion break
INNER = 2 * GATE_TO_CONTACT + CONTACT  # gate to gate across a stack's inner strip

# Pads: contact on GatPoly, Via1 and Via2, each (half width, half height). The gate pad's Metal1 carries a Via1
# alone, so it is grown to the Metal1 area rule.
POLY_PAD = CONTACT / 2 + SPACING["Cnt.d"]
GATE_METAL = (0.15, 0.155)
GATE_METAL_NARROW = (0.105, 0.215)
VIA1_SIZE = 0.19
VIA2_SIZE = 0.19
VIA_METAL1 = (0.145, 0.105)
VIA_METAL2 = (0.145, 0.10)
VIA_METAL3 = (0.145, 0.10)
METAL2_HALF = SPACING["M2.a"] / 2
METAL3_HALF = 0.10
STRIP_METAL_HALF = CONTACT / 2
METAL1_ENDCAP = 0.05  # M1.c1, Metal1 beyond a contact at a strip's ends

# Levels in the gap, over the n row's top edge: a gate contact keeps Cnt.e from either row, and neighbouring
# levels keep a pad on one clear of a pad on the next by Metal1 and Metal2 spacing, corners included.
LEVEL_PITCH = 0.45
LOW_LEVEL = on_grid(SPACING["Cnt.e"] + CONTACT / 2 + 0.005)
LEVELS = tuple(on_grid(LOW_LEVEL + index * LEVEL_PITCH) for index in range(3))
GAP = max(on_grid(LEVELS[-1] + LOW_LEVEL), SPACING["NW.c1"] + SPACING["NW.d1"])

# Metal2 tracks over the rows, from the p row's bottom edge up and from the n row's top edge down
P_TRACKS = {"v1": 0.15, "X": 0.15 + LEVEL_PITCH}
N_TRACKS = {"v2": -0.20}

# The mos template draws these; one implant, well and oxide over each row replace its own.
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")

RAIL_WIDTH = 0.30
STRIP_WIDTH = on_grid(CONTACT + 2 * SPACING["Cnt.c"] + SPACING["Act.b"])  # a tap strip, the tie and Act.b
NWELL_OVER_TIE = 0.62  # NW.e1, inside thick oxide
# A substrate tie inside thick oxide keeps the n-well's space of N+ Activ inside it (NW.d1), for want of a
# rule of its own.
NWELL_TO_SUBSTRATE_TIE = 0.62
# a tile's right edge beyond its last strip: half a diffusion break, so that mirrored neighbours keep Act.b
EDGE = STRIP_HALF + SPACING["Act.b"] / 2
# the bitline's Metal2 beside the last strip, keeping half the Metal2 space from the edge and the Metal2 space
# from the select pads
BITLINE_OFFSET = 0.05
TIE_WIDTH = on_grid(CONTACT + 2 * SPACING["Cnt.c"])


@dataclasses.dataclass
class Placed:
    """One device in its row: its gate's left edge, its strips (indices into Rows.strips) and their nets."""

    name: str
    model: str
    width: float
    length: float
    left_net: str
    right_net: str
    row: int  # 0 the p row, 1 the n row
    column: int
    gates: int = 1  # a series stack's gates, which share their inner strips
    gate_left: float = 0.0
    left: int = 0
    right: int = 0

    @property
    def span(self):
        """From the first gate's left edge to the last gate's right edge."""
        return round(self.gates * self.length + (self.gates - 1) * INNER, 6)

    @property
    def gate_right(self):
        return round(self.gate_left + self.span, 6)

    def fingers(self):
        """(left, right) of each gate."""
        return [(round(self.gate_left + index * (self.length + INNER), 6),
                 round(self.gate_left + index * (self.length + INNER) + self.length, 6)) for index in range(self.gates)]

    def inner_strips(self):
        """The x of each strip between two gates of a stack."""
        return [round(left - GATE_TO_CONTACT - CONTACT / 2, 6) for left, _ in self.fingers()[1:]]


def owners(rows, row, strip):
    """The device that draws a strip's contacts: the wider of the two that share it, or the left one if equal."""
    touching = [device for device in rows.devices.values() if device.row == row and strip in (device.left, device.right)]
    touching.sort(key=lambda device: (-device.width, device.column))
    return touching[0].name


def refuse(chosen):
    """The reason the dense cell cannot draw a sizing, or None."""
    moved = [name for name in chosen.bodies if chosen.body_at_mid(name)]
    if moved:
        return (f"the dense cell has no isolated island, so it draws every body on its rail; {', '.join(moved)} "
                f"{'has' if len(moved) == 1 else 'have'} the mid rail")
    split = [name for name, device in chosen.devices.items() if device.ng != 1]
    if split:
        return (f"the dense cell draws one finger per device, with its stack in series; {', '.join(split)} "
                f"{'has' if len(split) == 1 else 'have'} fingers")

    # a tile too wide for the tap strip at its bitline edge to reach its far edge
    rows = Rows(chosen, COLUMNS, BREAK_AFTER)
    width = on_grid(rows.strips[-1] + EDGE - rows.strips[0])
    if width > strip_reach():
        return (f"the dense tile is {width:.3f} um wide, so its far edge lies beyond LU.a and LU.b "
                f"({SPACING['LU.b']:g} um) of the tap strip at its bitline edge")
    return None


class Rows:
    """The x of every strip and gate in the two rows, from the sizing and the order of the columns."""

    def __init__(self, chosen, columns, breaks):
        placed = []
        for index, pair in enumerate(columns):
            placed.append([])
            for row, (name, left, right) in enumerate(pair):
                device = chosen.devices[name]
                placed[-1].append(Placed(name, device.model, device.w, device.l, left, right, row, index, device.stack))
        self.arrange(placed, breaks)

    @classmethod
    def of(cls, columns, breaks, gaps=None):
        """Rows of columns of Placed devices, as arrange takes them."""
        rows = cls.__new__(cls)
        rows.arrange(columns, breaks, gaps)
        return rows

    def arrange(self, columns, breaks, gaps=None):
        """The strips of columns of Placed devices, [p, n] each, either of which may be None where its row has no
        device in that column, with a diffusion break after each column of breaks. gaps widens some of the
        breaks, {column: extra width}, for a tap strip between them."""
        gaps = gaps or {}
        self.devices = {}
        self.columns = []
        self.strips = [0.0]
        for pair in columns:
            self.columns.append(list(pair))
            self.devices |= {device.name: device for device in pair if device is not None}
        self.breaks = tuple(index for index in breaks if index < len(columns) - 1)

        x = 0.0
        for index, column in enumerate(self.columns):
            pair = [device for device in column if device is not None]
            if not pair:
                raise PlanError(f"column {index} holds no device")
            if index and index - 1 in self.breaks:
                x = on_grid(x + BREAK + gaps.get(index - 1, 0.0))
                self.strips.append(x)
            span = max(device.span for device in pair)
            gate = on_grid(x + CONTACT / 2 + max(self.space(device, "left") for device in pair))
            x = on_grid(gate + span + max(self.space(device, "right") for device in pair) + CONTACT / 2)
            self.strips.append(x)
            for device in pair:
                device.gate_left = on_grid(gate + (span - device.span) / 2)
                device.left, device.right = len(self.strips) - 2, len(self.strips) - 1

        # each strip's net and widest Activ in each row
        self.nets = [[None] * len(self.strips) for _ in range(2)]
        self.widths = [[0.0] * len(self.strips) for _ in range(2)]
        for device in self.devices.values():
            for strip, net in ((device.left, device.left_net), (device.right, device.right_net)):
                if self.nets[device.row][strip] not in (None, net):
                    raise PlanError(f"{device.name} shares a strip of {self.nets[device.row][strip]} with its "
                                    f"neighbour but brings {net}")
                self.nets[device.row][strip] = net
                self.widths[device.row][strip] = max(self.widths[device.row][strip], device.width)

    def neighbour(self, device, side):
        other = device.column - 1 if side == "left" else device.column + 1
        if not 0 <= other < len(self.columns):
            return None
        if min(other, device.column) in self.breaks:
            return None
        return self.columns[other][device.row]

    def space(self, device, side):
        other = self.neighbour(device, side)
        return GATE_TO_WIDER if other is not None and other.width > device.width + 1e-9 else GATE_TO_CONTACT

    def gate_x(self, column):
        pair = [device for device in self.columns[column] if device is not None]
        return on_grid((min(d.gate_left for d in pair) + max(d.gate_right for d in pair)) / 2)

    def crowded(self, x, column, row):
        """Whether a gate contact at x stands closer to a strip of its row than a wide pad allows."""
        device = self.columns[column][row]
        strips = [self.strips[device.left], self.strips[device.right], *device.inner_strips()]
        return min(abs(x - strip) for strip in strips) < GATE_METAL[0] + STRIP_METAL_HALF + SPACING["M1.b"] - 1e-9

    def contact_x(self, column, row):
        """The centre of the gate, of the device in the given row, nearest the column's centre: the gate contact
        sits on a gate, never over a stack's inner strip."""
        middle = self.gate_x(column)
        left, right = min(self.columns[column][row].fingers(), key=lambda finger: abs((finger[0] + finger[1]) / 2 - middle))
        return on_grid((left + right) / 2)


def pad(drawing, layer, x, y, half):
    drawing.box(layer, Box(on_grid(x - half[0]), on_grid(y - half[1]), on_grid(x + half[0]), on_grid(y + half[1])))


def square(drawing, layer, x, y, size):
    pad(drawing, layer, x, y, (size / 2, size / 2))


def via1(drawing, x, y, metal1=VIA_METAL1):
    """A Via1 with its pads; metal1 is the Metal1 pad's (half width, half height)."""
    square(drawing, "Via1", x, y, VIA1_SIZE)
    pad(drawing, "Metal1", x, y, metal1)
    pad(drawing, "Metal2", x, y, VIA_METAL2)


def via2(drawing, x, y):
    square(drawing, "Via2", x, y, VIA2_SIZE)
    pad(drawing, "Metal2", x, y, VIA_METAL2)
    pad(drawing, "Metal3", x, y, VIA_METAL3)


def gate_contact(drawing, x, y, narrow=False):
    """A contact on GatPoly with its Metal1 pad and a Via1 on top. A narrow one, for a gate shorter than 0.45 um
    between two strips, turns its pads upright so that they keep Metal1 spacing from the strips."""
    square(drawing, "GatPoly", x, y, 2 * POLY_PAD)
    square(drawing, "Cont", x, y, CONTACT)
    pad(drawing, "Metal1", x, y, GATE_METAL_NARROW if narrow else GATE_METAL)
    square(drawing, "Via1", x, y, VIA1_SIZE)
    pad(drawing, "Metal2", x, y, VIA_METAL2[::-1] if narrow else VIA_METAL2)


def vertical(drawing, layer, x, bottom, top, half):
    low, high = min(bottom, top), max(bottom, top)
    drawing.box(layer, Box(on_grid(x - half), on_grid(low), on_grid(x + half), on_grid(high)))


def horizontal(drawing, layer, y, left, right, half):
    low, high = min(left, right), max(left, right)
    drawing.box(layer, Box(on_grid(low), on_grid(y - half), on_grid(high), on_grid(y + half)))


@dataclasses.dataclass
class Geometry:
    """Where the rows and rails of a dense cell lie, in y."""

    p_bottom: float
    p_top: float
    n_top: float
    n_bottom: float
    vdd_rail: tuple
    vss_rail: tuple

    def p_track(self, net):
        return on_grid(self.p_bottom + P_TRACKS[net])

    def n_track(self, net):
        return on_grid(self.n_top + N_TRACKS[net])


def geometry(rows):
    p_widths = [device.width for device in rows.devices.values() if device.row == 0]
    n_widths = [device.width for device in rows.devices.values() if device.row == 1]
    p_top, n_bottom = GAP + max(p_widths), -max(n_widths)

    # rails clear of every strip that does not drop into them, and of the row tracks' pads
    reach_up = max(p_top + METAL1_ENDCAP, GAP + max(P_TRACKS.values()) + VIA_METAL1[1])
    reach_down = min(n_bottom - METAL1_ENDCAP, min(N_TRACKS.values()) - VIA_METAL1[1])
    vdd_bottom = snap(reach_up + SPACING["M1.b"])
    vss_top = -snap(-(reach_down - SPACING["M1.b"]))
    return Geometry(GAP, p_top, 0.0, n_bottom, (vdd_bottom, on_grid(vdd_bottom + RAIL_WIDTH)),
                    (on_grid(vss_top - RAIL_WIDTH), vss_top))


def placed_shapes(drawing, instance, layers):
    """The boxes of a placed template instance on the given layers, into the drawing."""
    for layer, (left, bottom, right, top) in templates.shapes(instance):
        if layer in layers:
            drawing.box(layer, Box(left, bottom, right, top))


def draw_devices(drawing, rows, place, apart=()):
    """Each device from the mos template, sharing its end strips with its neighbours; the implants, well and thick
    oxide over both rows. A shared strip carries the contacts of the wider of its two devices. The p row's implant
    stops on either side of each x of apart, where a tap strip stands between the devices."""
    library, _ = templates.load()
    activs = []
    drawn = {}  # {(row, strip): width} of the device that draws the strip's contacts
    for device in rows.devices.values():
        for strip in (device.left, device.right):
            key = (device.row, strip)
            if device.width > drawn.get(key, 0.0) + 1e-9:
                drawn[key] = device.width
    for device in rows.devices.values():
        left, right = rows.strips[device.left], rows.strips[device.right]
        reach = CONTACT / 2 + GATE_TO_CONTACT
        contacts = tuple(abs(drawn[(device.row, strip)] - device.width) < 1e-9 and owner == device.name
                         for strip, owner in ((device.left, owners(rows, device.row, device.left)),
                                              (device.right, owners(rows, device.row, device.right))))
        params = {"model": device.model, "w": device.width, "l": device.length, "stack": device.gates, "contacts": contacts,
                  "end_space": (round(device.gate_left - left - reach, 6), round(right - device.gate_right - reach, 6))}
        instance = library["mos"].generate(name=device.name, params=params)
        bottom = place.p_bottom if device.row == 0 else -device.width
        instance.xy = np.array([round(left * 1000), round(bottom * 1000)])
        placed_shapes(drawing, instance, DEVICE_LAYERS)

        # A stack's inner strip joins nothing; its Metal1 is grown into the gap to the Metal1 area rule.
        shortest = snap(SPACING["M1.d"] / CONTACT)
        if device.width < shortest:
            for x in device.inner_strips():
                if device.row == 0:
                    vertical(drawing, "Metal1", x, on_grid(place.p_bottom + device.width - shortest), place.p_bottom, STRIP_METAL_HALF)
                else:
                    vertical(drawing, "Metal1", x, 0.0, on_grid(shortest - device.width), STRIP_METAL_HALF)
        activs.append((device, Box(on_grid(left - STRIP_HALF), on_grid(bottom), on_grid(right + STRIP_HALF),
                                   on_grid(bottom + device.width))))

    # {(row, strip): (bottom, top)} of each strip's Metal1, which spans the Activ of the device that draws it
    metal = {}
    for (row, strip), width in drawn.items():
        metal[(row, strip)] = (place.p_bottom, on_grid(place.p_bottom + width)) if row == 0 else (on_grid(-width), 0.0)

    # p row implant and well, thick oxide over both rows
    cuts = sorted(apart)
    for low, high in zip([-math.inf, *cuts], [*cuts, math.inf]):
        p_activ = [box for device, box in activs if device.row == 0 and low < box.center_x < high]
        if p_activ:
            left, right = min(box.left for box in p_activ), max(box.right for box in p_activ)
            drawing.box("pSD", Box(on_grid(left - PMOS_IMPLANT_OVER_ACTIV),
                                   on_grid(place.p_bottom - PMOS_IMPLANT_OVER_GATE),
                                   on_grid(right + PMOS_IMPLANT_OVER_ACTIV),
                                   on_grid(place.p_top + PMOS_IMPLANT_OVER_GATE)))
    every = [box for _, box in activs]
    left, right = min(box.left for box in every), max(box.right for box in every)
    drawing.box("ThickGateOx", Box(on_grid(left - OXIDE_OVER_ACTIV),
                                   on_grid(place.n_bottom - GATE_EXTENSION - OXIDE_OVER_GATE),
                                   on_grid(right + OXIDE_OVER_ACTIV),
                                   on_grid(place.p_top + GATE_EXTENSION + OXIDE_OVER_GATE)))
    return every, metal


def cross_gap(drawing, p_device, n_device, place):
    """The gates of a column's p and n device joined straight across the gap. The wider gate stops where the
    narrower device's own gate extension begins."""
    narrow, wide = sorted((p_device, n_device), key=lambda device: device.length)
    drawing.box("GatPoly", Box(narrow.gate_left, place.n_top, narrow.gate_right, place.p_bottom))
    if wide.row == 0:
        drawing.box("GatPoly", Box(wide.gate_left, on_grid(place.n_top + GATE_EXTENSION), wide.gate_right, place.p_bottom))
    else:
        drawing.box("GatPoly", Box(wide.gate_left, place.n_top, wide.gate_right, on_grid(place.p_bottom - GATE_EXTENSION)))


def plan_tile(chosen, name="trit_tile", access=True):
    """The tile that the array repeats: trit_cell without ties, or with access=False trit_buffer with IN and OUT
    apart. Returns (drawing, pitch, place): pitch is the box that neighbours abut, from the shared MID and VSS
    strip at the left to half a diffusion break past the last strip, and from the VSS rail's centre to the VDD
    rail's; shapes that merge with a mirrored neighbour (wells, implant, oxide, the edge strip, rails) reach
    beyond it."""
    reason = refuse(chosen)
    if reason:
        raise PlanError(f"{chosen.name}: {reason}")
    columns = COLUMNS if access else COLUMNS[:ACCESS_COLUMN]
    rows = Rows(chosen, columns, BREAK_AFTER)
    place = geometry(rows)
    drawing = Drawing(name)
    activs, metal = draw_devices(drawing, rows, place)
    level_low, level_mid, level_high = LEVELS
    strips, nets = rows.strips, rows.nets

    def strip_end(row, index):
        """The end of a strip's Metal1 that faces the gap."""
        return metal[(row, index)][0] if row == 0 else metal[(row, index)][1]

    def far_end(row, index):
        return metal[(row, index)][1] if row == 0 else metal[(row, index)][0]

    # X's gates joined by a poly bar in the gap, contacted at the first
    gate_net = {0: "X", 1: "X", 2: "v1", 3: "v2"}
    x_columns = [column for column, net in gate_net.items() if net == "X"]
    for column in range(len(columns)):
        if column == ACCESS_COLUMN:
            continue
        p_device, n_device = rows.columns[column]
        if p_device.gates == n_device.gates == 1:
            cross_gap(drawing, p_device, n_device, place)
            continue
        # a stack's gates each reach a poly bar on the middle level, which joins them to the other row's
        for left, right in p_device.fingers():
            drawing.box("GatPoly", Box(left, on_grid(level_mid - POLY_PAD), right, place.p_bottom))
        for left, right in n_device.fingers():
            drawing.box("GatPoly", Box(left, place.n_top, right, on_grid(level_mid + POLY_PAD)))
        if column not in x_columns:
            drawing.box("GatPoly", Box(min(p_device.gate_left, n_device.gate_left), on_grid(level_mid - POLY_PAD),
                                       max(p_device.gate_right, n_device.gate_right), on_grid(level_mid + POLY_PAD)))
    x_left = min(device.gate_left for column in x_columns for device in rows.columns[column])
    x_right = max(device.gate_right for column in x_columns for device in rows.columns[column])
    drawing.box("GatPoly", Box(x_left, on_grid(level_mid - POLY_PAD), x_right, on_grid(level_mid + POLY_PAD)))

    # gate contacts: X and v1 on the high level with Metal2 up to their tracks, v2 on the low level down to its
    contact_x = {"X": rows.contact_x(x_columns[0], 0), "v1": rows.contact_x(2, 0), "v2": rows.contact_x(3, 1)}
    gate_contact(drawing, contact_x["X"], level_high, rows.crowded(contact_x["X"], x_columns[0], 0))
    gate_contact(drawing, contact_x["v1"], level_high, rows.crowded(contact_x["v1"], 2, 0))
    gate_contact(drawing, contact_x["v2"], level_low, rows.crowded(contact_x["v2"], 3, 1))
    # each as wide as the via pads it joins, which leaves no notch
    vertical(drawing, "Metal2", contact_x["v1"], level_high, place.p_track("v1"), VIA_METAL2[0])
    vertical(drawing, "Metal2", contact_x["v2"], level_low, place.n_track("v2"), VIA_METAL2[0])
    if access:
        vertical(drawing, "Metal2", contact_x["X"], level_high, place.p_track("X"), VIA_METAL2[0])

    # strips: through the gap where both rows carry one signal net, to the rails, or to a level in the gap
    gap_nets = {"MID": level_mid, "na": level_mid}
    spans = {}
    for index, x in enumerate(strips):
        p_net, n_net = nets[0][index], nets[1][index]
        if p_net == "VDD":
            vertical(drawing, "Metal1", x, far_end(0, index), place.vdd_rail[0], STRIP_METAL_HALF)
        if n_net == "VSS":
            vertical(drawing, "Metal1", x, far_end(1, index), place.vss_rail[1], STRIP_METAL_HALF)
        if p_net is not None and p_net == n_net:
            vertical(drawing, "Metal1", x, strip_end(1, index), strip_end(0, index), STRIP_METAL_HALF)
        for row, net in ((0, p_net), (1, n_net)):
            if net in gap_nets:
                vertical(drawing, "Metal1", x, strip_end(row, index), gap_nets[net], STRIP_METAL_HALF)
                via1(drawing, x, gap_nets[net])
                spans.setdefault(net, []).append(x)

    # strips onto the row tracks
    def to_track(net, x, y):
        via1(drawing, x, y)
        spans.setdefault(net, []).append(x)

    for index, x in enumerate(strips):
        p_net, n_net = nets[0][index], nets[1][index]
        if p_net == "v1" and n_net == "v1":
            to_track("v1", x, place.p_track("v1"))
        if p_net == "v2" and n_net == "v2":
            to_track("v2", x, place.n_track("v2"))
        if p_net == "X":
            to_track("X" if access else "OUT", x, place.p_track("X"))
    spans.setdefault("v1", []).append(contact_x["v1"])
    spans.setdefault("v2", []).append(contact_x["v2"])
    if access:
        spans["X"].append(contact_x["X"])

    # row tracks and gap tracks on Metal2
    track_y = {"v1": place.p_track("v1"), "v2": place.n_track("v2"), "X": place.p_track("X"), "OUT": place.p_track("X"),
               "MID": level_mid, "na": level_mid}
    for net, xs in spans.items():
        horizontal(drawing, "Metal2", track_y[net], min(xs) - VIA_METAL2[0], max(xs) + VIA_METAL2[0], METAL2_HALF)

    # the strips that reach a row track need Metal1 up to it
    for index, x in enumerate(strips):
        for row, net in ((0, nets[0][index]), (1, nets[1][index])):
            y = {("v1", 0): place.p_track("v1"), ("X", 0): place.p_track("X"), ("v2", 1): place.n_track("v2")}.get((net, row))
            if y is not None:
                vertical(drawing, "Metal1", x, strip_end(row, index), y, STRIP_METAL_HALF)

    # the pitch, and rails and wells across it
    pitch = Box(strips[0], on_grid(sum(place.vss_rail) / 2), on_grid(strips[-1] + EDGE), on_grid(sum(place.vdd_rail) / 2))
    # the rails reach over the shared strip at the left edge, which a mirrored neighbour shares too
    drawing.box("Metal1", Box(pitch.left - STRIP_METAL_HALF, place.vdd_rail[0], pitch.right, place.vdd_rail[1]))
    drawing.box("Metal1", Box(pitch.left - STRIP_METAL_HALF, place.vss_rail[0], pitch.right, place.vss_rail[1]))
    p_activ = [box for device, box in zip(rows.devices.values(), activs) if device.row == 0]
    drawing.box("NWell", Box(on_grid(min(box.left for box in p_activ) - SPACING["NW.c1"]), on_grid(place.p_bottom - SPACING["NW.c1"]),
                             on_grid(max(box.right for box in p_activ) + SPACING["NW.c1"]), on_grid(place.p_top + SPACING["NW.c1"])))

    # SEL, SELB and MID along the rows on Metal3, the bitline across them on Metal2
    if access:
        pair = rows.columns[ACCESS_COLUMN]
        p_device, n_device = pair
        # SELB's gates down to a bar on the high level, SEL's up to one on the low level, each contacted
        for device, level in ((p_device, level_high), (n_device, level_low)):
            for left, right in device.fingers():
                if device.row == 0:
                    drawing.box("GatPoly", Box(left, on_grid(level - POLY_PAD), right, place.p_bottom))
                else:
                    drawing.box("GatPoly", Box(left, place.n_top, right, on_grid(level + POLY_PAD)))
            drawing.box("GatPoly", Box(device.gate_left, on_grid(level - POLY_PAD), device.gate_right, on_grid(level + POLY_PAD)))
        for level, reach, row in ((level_high, 1, 0), (level_low, -1, 1)):
            x = rows.contact_x(ACCESS_COLUMN, row)
            gate_contact(drawing, x, level, rows.crowded(x, ACCESS_COLUMN, row))
            # the Metal2 pad grown away from the gap to the Metal2 area rule
            height = snap(SPACING["M2.d"] / (2 * VIA_METAL2[0]))
            near = level - reach * VIA_METAL2[1]
            vertical(drawing, "Metal2", x, near, near + reach * height, VIA_METAL2[0])
            via2(drawing, x, level)
        # The via sits on the strip, so that its Metal1 pad keeps half the Metal1 space from the edge.
        bitline = on_grid(strips[-1] + BITLINE_OFFSET)
        vertical(drawing, "Metal1", strips[-1], strip_end(0, len(strips) - 1), place.p_track("X"), STRIP_METAL_HALF)
        via1(drawing, strips[-1], place.p_track("X"))
        vertical(drawing, "Metal2", bitline, pitch.bottom, pitch.top, METAL2_HALF)
        middle = on_grid((min(spans["MID"]) + max(spans["MID"])) / 2)
        via2(drawing, middle, level_mid)
        for level in (level_high, level_mid, level_low):
            horizontal(drawing, "Metal3", level, pitch.left, pitch.right, METAL3_HALF)
        labels = {"BL": ("Metal2", bitline, 0.0), "SEL": ("Metal3", middle, level_low),
                  "SELB": ("Metal3", middle, level_high), "MID": ("Metal3", middle, level_mid)}
    else:
        vertical(drawing, "Metal2", contact_x["X"], level_high, on_grid(level_high + snap(SPACING["M2.d"] / SPACING["M2.a"])), METAL2_HALF)
        labels = {"IN": ("Metal2", contact_x["X"], level_high), "OUT": ("Metal2", (min(spans["OUT"]) + max(spans["OUT"])) / 2, place.p_track("X")),
                  "MID": ("Metal2", (min(spans["MID"]) + max(spans["MID"])) / 2, level_mid)}
    labels |= {"VDD": ("Metal1", pitch.center_x, pitch.top), "VSS": ("Metal1", pitch.center_x, pitch.bottom)}
    for net, (layer, x, y) in labels.items():
        drawing.label(layer, net, x, y)
    return drawing, pitch, place


def plan_strip(place, pitch, name="trit_tap", access=True, vss_line=True):
    """A tap strip between the bitline edges of two tiles: an n-well tie under VDD and a substrate tie over VSS,
    inside the thick oxide, with the rails and the Metal3 lines across it and, unless vss_line is False, a Metal2
    VSS line along it. Returns (drawing, pitch)."""
    library, _ = templates.load()
    drawing = Drawing(name)
    box = Box(0.0, pitch.bottom, STRIP_WIDTH, pitch.top)
    left = on_grid((STRIP_WIDTH - TIE_WIDTH) / 2)

    # ties from the template, their wells and oxide drawn here; an n-well tie inside thick oxide keeps NW.e1
    well_bottom = on_grid(place.p_bottom - SPACING["NW.c1"])
    well_top = on_grid(place.p_top + SPACING["NW.c1"])
    # the oxide of the tiles beside it, which the ties stay inside
    oxide = Box(on_grid(left - OXIDE_OVER_ACTIV), on_grid(place.n_bottom - GATE_EXTENSION - OXIDE_OVER_GATE),
                on_grid(left + TIE_WIDTH + OXIDE_OVER_ACTIV), on_grid(place.p_top + GATE_EXTENSION + OXIDE_OVER_GATE))
    for kind, bottom, top in (("ntap1", place.p_bottom, place.p_top),
                              ("ptap1", on_grid(oxide.bottom + OXIDE_OVER_ACTIV), on_grid(well_bottom - NWELL_TO_SUBSTRATE_TIE))):
        height = on_grid(top - bottom)
        if height < TIE_WIDTH - 1e-9:
            raise PlanError(f"{name}: no room for the {kind} between {bottom:.3f} and {top:.3f} um")
        instance = library["tie"].generate(name=kind, params={"kind": kind, "width": TIE_WIDTH, "height": height})
        instance.xy = np.array([round(left * 1000), round(bottom * 1000)])
        placed_shapes(drawing, instance, ("Activ", "Cont", "Metal1", "pSD"))
        if kind == "ptap1":
            # the implant down to the VSS edge, where it merges with the mirrored strip's (pSD.b)
            implant = [box for layer, box in drawing.shapes if layer == "pSD"][-1]
            drawing.box("pSD", Box(implant.left, box.bottom, implant.right, implant.top))
        rail = place.vdd_rail if kind == "ntap1" else place.vss_rail
        vertical(drawing, "Metal1", STRIP_WIDTH / 2, top if kind == "ptap1" else bottom, sum(rail) / 2, STRIP_METAL_HALF)
    drawing.box("NWell", Box(on_grid(left - NWELL_OVER_TIE), well_bottom, on_grid(left + TIE_WIDTH + NWELL_OVER_TIE), well_top))
    drawing.box("ThickGateOx", oxide)

    # rails and lines across
    drawing.box("Metal1", Box(box.left, place.vdd_rail[0], box.right, place.vdd_rail[1]))
    drawing.box("Metal1", Box(box.left, place.vss_rail[0], box.right, place.vss_rail[1]))
    if access:
        for level in LEVELS:
            horizontal(drawing, "Metal3", level, box.left, box.right, METAL3_HALF)

    # VSS on Metal2 across the VDD rail, which joins the VSS rails of a column of strips by metal, not only
    # through the substrate
    if vss_line:
        vertical(drawing, "Metal2", STRIP_WIDTH / 2, box.bottom, box.top, METAL2_HALF)
        via1(drawing, STRIP_WIDTH / 2, box.bottom)
    return drawing, box


@dataclasses.dataclass(frozen=True)
class Placement:
    """A child's pitch box placed with its lower left corner at (x, y), mirrored about its vertical axis (flip_x)
    or its horizontal axis (flip_y)."""

    drawing: Drawing
    pitch: Box
    x: float
    y: float
    flip_x: bool = False
    flip_y: bool = False

    def point(self, x, y):
        px = self.x + (self.pitch.right - x if self.flip_x else x - self.pitch.left)
        py = self.y + (self.pitch.top - y if self.flip_y else y - self.pitch.bottom)
        return on_grid(px), on_grid(py)

    def box(self, box):
        (x0, y0), (x1, y1) = self.point(box.left, box.bottom), self.point(box.right, box.top)
        return Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def flatten(drawing, placement, labels=True):
    """A placed child's boxes, and with labels its labels, into the drawing."""
    for layer, box in placement.drawing.shapes:
        drawing.box(layer, placement.box(box))
    if labels:
        for layer, text, x, y in placement.drawing.labels:
            drawing.label(layer, text, *placement.point(x, y))


def plan(chosen, name="trit_cell", access=True, tile_name=None):
    """The signed-off cell: one tile with its tap strip at the bitline's edge, as the array repeats them. With
    access=False it is trit_buffer, with IN and OUT apart."""
    return join(*plan_tile(chosen, tile_name or f"{name}_tile", access), name, access)


def join(tile, pitch, place, name, access=True):
    """A planned tile with its tap strip at the bitline's edge, as one cell."""
    return abut(tile, pitch, *plan_strip(place, pitch, f"{name}_tap", access), name)


def abut(tile, pitch, strip, strip_pitch, name):
    """A tile with a strip at its right edge, as one cell with the tile's labels."""
    drawing = Drawing(name)
    flatten(drawing, Placement(tile, pitch, pitch.left, pitch.bottom))
    flatten(drawing, Placement(strip, strip_pitch, pitch.right, pitch.bottom), labels=False)
    return drawing


def strip_reach():
    """The widest run of tiles that one tap strip serves on one side: LU.a and LU.b (20 um) less the tie's inset
    in its strip and the edge diffusion that reaches past a tile's pitch."""
    return SPACING["LU.b"] - STRIP_HALF - (STRIP_WIDTH - TIE_WIDTH) / 2


def strip_period(tile_width):
    """Columns from one tap strip to the next: an even count, since strips stand only between two bitline edges,
    and as many as LU.a and LU.b (20 um) allow from the farthest Activ to a tie."""
    half = math.floor(strip_reach() / tile_width)
    if half < 1:
        raise PlanError(f"a tile {tile_width:.3f} um wide leaves no device within {SPACING['LU.b']:g} um of a tap strip")
    return 2 * half


def strip_boundaries(columns, period):
    """The boundaries, after column j, that carry a tap strip. Strips stand only at bitline edges, after an even
    column, and no column lies more than half a period of columns from one."""
    half = period // 2
    inner = columns - 2 - columns % 2  # the last even boundary between two columns
    found, served = [], 0
    while served < columns:
        boundary = served + half - 1
        boundary -= boundary % 2
        if boundary > inner:
            # the last inner boundary if it reaches the last column, else the block's right edge, which is a
            # bitline edge when the count of columns is odd
            boundary = inner if inner >= 0 and inner + half >= columns - 1 else columns - 1
        found.append(boundary)
        served = boundary + half + 1
    return found


def plan_block(chosen, rows=3, columns=3, name="trit_tile_block", labels=True):
    """A block of tiles in every flip, as the array repeats them: odd columns mirrored about their vertical axis,
    so that bitline edges and shared MID and VSS edges alternate, and odd rows about their horizontal axis, so
    that rows share their rails. Tap strips stand between bitline edges (strip_period). Returns (drawing,
    outline)."""
    tile, pitch, place = plan_tile(chosen, f"{name}_tile")
    strip, strip_pitch = plan_strip(place, pitch, f"{name}_tap")
    drawing = Drawing(name)
    x_of, outline = place_tiles(drawing, tile, pitch, strip, strip_pitch, rows, columns,
                                strip_boundaries(columns, strip_period(pitch.width)))
    if labels:
        for net, (layer, lx, ly) in block_labels(tile, pitch, rows, columns, x_of).items():
            drawing.label(layer, net, lx, ly)
    return drawing, outline


def place_tiles(drawing, tile, pitch, strip, strip_pitch, rows, columns, boundaries):
    """Tiles into the drawing in every flip, odd columns mirrored about their vertical axis and odd rows about
    their horizontal axis, with a strip after each column of boundaries. Returns (x_of, outline): the left edge
    of each column, and the block's outline."""
    x_of = []
    x = 0.0
    for column in range(columns):
        x_of.append(x)
        x = on_grid(x + pitch.width)
        if column in boundaries:
            x = on_grid(x + strip_pitch.width)
    for row in range(rows):
        y = on_grid(row * pitch.height)
        for column in range(columns):
            flatten(drawing, Placement(tile, pitch, x_of[column], y, column % 2 == 1, row % 2 == 1), labels=False)
            if column in boundaries:
                flatten(drawing, Placement(strip, strip_pitch, on_grid(x_of[column] + pitch.width), y, False, row % 2 == 1),
                        labels=False)
    return x_of, Box(0.0, 0.0, x, on_grid(rows * pitch.height))


def block_labels(tile, pitch, rows, columns, x_of):
    """{port: (layer, x, y)}: a bitline for each column, a select pair and a MID line for each row, a VDD for each
    pair of rows that shares its rail, and one VSS, which the tap strips join by metal."""
    found = {}
    tile_labels = {text: (layer, x, y) for layer, text, x, y in tile.labels}
    for column in range(columns):
        layer, x, y = tile_labels["BL"]
        found[f"BL{column}"] = (layer, *Placement(tile, pitch, x_of[column], 0.0, column % 2 == 1, False).point(x, y))
    for row in range(rows):
        for net in ("SEL", "SELB", "MID"):
            layer, x, y = tile_labels[net]
            found[f"{net}{row}"] = (layer, *Placement(tile, pitch, x_of[0], row * pitch.height, False, row % 2 == 1).point(x, y))
        if row % 2 == 0:
            layer, x, y = tile_labels["VDD"]
            found[f"VDD{row // 2}"] = (layer, *Placement(tile, pitch, x_of[0], row * pitch.height, False, False).point(x, y))
    layer, x, y = tile_labels["VSS"]
    found["VSS"] = (layer, *Placement(tile, pitch, x_of[0], 0.0, False, False).point(x, y))
    return found


def block_netlist(cells, rows=3, columns=3, name="trit_tile_block"):
    """The block's schematic: the cell's netlists, then a subcircuit of one trit_cell per tile, on the ports of
    block_labels. cells is {cell: netlist text} from netlist.render."""
    ports = [*(f"BL{column}" for column in range(columns)), *(f"SEL{row}" for row in range(rows)),
             *(f"SELB{row}" for row in range(rows)), *(f"MID{row}" for row in range(rows)),
             *(f"VDD{index}" for index in range((rows + 1) // 2)), "VSS"]
    lines = [f"* Generated by `llatrit netlist --block`: {rows} x {columns} trit_cell tiles, with the cell's netlists"]
    lines += [line for text in (cells["trit_buffer"], cells["trit_cell"]) for line in text.splitlines()
              if not line.lower().startswith(".include")]
    lines.append(f".subckt {name} {' '.join(ports)}")
    for row in range(rows):
        for column in range(columns):
            lines.append(f"x{row}_{column} BL{column} SEL{row} SELB{row} VDD{row // 2} MID{row} VSS trit_cell")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


"""Placement and wiring of trit_buffer and trit_cell from a sizing, in plain Python.

The layout generator draws exactly what this module plans, and the area model reads the planned outline, so the
sizer sees the drawn cell's size without drawing it. Footprints follow the kit's SG13_dev PCells; the generator
measures every PCell it places and stops when one differs from its footprint here.
"""

import dataclasses
import math

from . import kit, sizing as sizings

GRID = sizings.GRID

# Spacings in um, each under the kit rule it meets.
SPACING = {
    "NW.b1": 1.80,  # PWell width between NWell regions of different nets
    "NW.c1": 0.62,  # NWell enclosure of P+ Activ inside ThickGateOx
    "NW.d1": 0.62,  # NWell space to N+ Activ inside ThickGateOx
    "NW.e": 0.24,  # NWell enclosure of an N+ tie outside ThickGateOx
    "NW.f": 0.24,  # NWell space to a P+ tie outside ThickGateOx
    "NBL.a": 1.00,  # nBuLay width; ntap1 draws its nBuLay 0.24 um around its Activ
    "NBL.c": 3.20,  # PWell width between nBuLay regions of different nets
    "NBL.d": 2.20,  # PWell width between nBuLay and an NWell of another net
    "NBL.e": 1.00,  # nBuLay space to unrelated N+ Activ
    "nmosi.b": 1.24,  # nBuLay enclosure of Activ in the isolated p-well
    "nmosi.c": 0.39,  # NWell space to Activ in the isolated p-well
    "TGO.b": 0.27,  # ThickGateOx space to Activ outside it
    "Act.b": 0.21,  # Activ space
    "Gat.d": 0.07,  # GatPoly space to Activ
    "Act.d": 0.122,  # Activ area, um2
    "pSD.c1": 0.03,  # pSD enclosure of P+ Activ in PWell
    "pSD.k": 0.25,  # pSD area, um2
    "Cnt.a": 0.16,  # Cont width
    "Cnt.b": 0.18,  # Cont space
    "Cnt.c": 0.07,  # Activ enclosure of Cont
    "Cnt.d": 0.07,  # GatPoly enclosure of Cont
    "Cnt.e": 0.14,  # Cont on GatPoly space to Activ
    "M1.b": 0.18,  # Metal1 space
    "M1.d": 0.09,  # Metal1 area, um2
    "LU.a": 20.0,  # largest distance from P+ Activ in NWell to an n-well tie
    "LU.b": 20.0,  # largest distance from N+ Activ in PWell to a substrate tie
    "LU.d": 6.00,  # largest run of an NWell tie's Activ beyond its nearest Cont
    "M2.a": 0.20,  # Metal2 width
    "M2.b": 0.21,  # Metal2 space
    "M2.c1": 0.05,  # Metal2 endcap enclosure of Via1 and Via2
    "M2.d": 0.144,  # Metal2 area, um2
}

# The deck derives nBuLay in an NWell this wide or wider, this far inside its edge; NBL.c sees it.
GENERATED_NBL_WIDTH = 2.99
GENERATED_NBL_INSET = 1.00

# The hv transistor PCells (nmosHV, pmosHV), from the kit's technology parameters.
GATE_TO_CONTACT = 0.11  # Cnt.f
GATE_EXTENSION = 0.18  # Gat.c
OXIDE_OVER_ACTIV = 0.27  # TGO.a
OXIDE_OVER_GATE = 0.34  # TGO.c
PMOS_IMPLANT_OVER_ACTIV = 0.18  # pSD.c
PMOS_IMPLANT_OVER_GATE = 0.40  # pSD.i1

# The isolbox PCell with its 1.05 um ring, about its hole's lower left corner.
ISOLBOX_RING = 1.05
ISOLBOX_BURIED_INSET = 0.40  # nBuLay inside the ring's outer edge
ISOLBOX_ACTIV_INSET = 0.24  # ring Activ inside the outer edge, and around the hole
ISOLBOX_METAL = 0.68  # the contact ring's Metal1 reaches this far beyond the hole
ISOLBOX_METAL_WIDTH = 0.28

# via_stack PCells of one cut, in their own frame: {layer: box}
VIAS = {
    "gate": {"GatPoly": (-0.15, -0.15, 0.15, 0.15), "Metal1": (-0.13, -0.08, 0.13, 0.08)},
    "via1": {"Metal1": (-0.145, -0.105, 0.145, 0.105), "Metal2": (-0.145, -0.10, 0.145, 0.10)},
    "via2": {"Metal2": (-0.145, -0.10, 0.145, 0.10), "Metal3": (-0.145, -0.10, 0.145, 0.10)},
    "contact": {"Activ": (-0.15, -0.15, 0.15, 0.15), "Metal1": (-0.13, -0.08, 0.13, 0.08)},
}
VIA_LAYERS = {"gate": ("GatPoly", "Metal1"), "via1": ("Metal1", "Metal2"), "via2": ("Metal2", "Metal3"),
              "contact": ("Activ", "Metal1")}

SUPPLIES = ("VDD", "MID", "VSS")
BUFFER_TRACKS = ("v1", "v2", "na", "IN", "OUT")

# trit_cell's nets on the buffer's track heights beside the buffer; X runs on IN's.
CELL_TRACKS = {"BL": "v1", "SEL": "v2", "SELB": "na", "X": "IN"}


class PlanError(Exception):
    pass


def snap(value):
    """Up to the manufacturing grid, so that no spacing shrinks."""
    return math.ceil(round(value / GRID, 6)) * GRID


def snap_down(value):
    return -snap(-value)


def on_grid(value):
    return round(round(value / GRID) * GRID, 6)


def floor_grid(value):
    return math.floor(round(value / GRID, 6)) * GRID


def microns(value):
    return f"{round(value, 3):g}u"


@dataclasses.dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center_x(self):
        return (self.left + self.right) / 2

    @property
    def center_y(self):
        return (self.bottom + self.top) / 2

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def enlarged(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def __or__(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def overlaps(self, other):
        return self.left < other.right and other.left < self.right and self.bottom < other.top and other.bottom < self.top

    def rounded(self):
        return Box(*(round(value, 6) for value in (self.left, self.bottom, self.right, self.top)))


def bounds(boxes):
    boxes = list(boxes)
    if not boxes:
        raise PlanError("no boxes to bound")
    total = boxes[0]
    for box in boxes[1:]:
        total = total | box
    return total


def farthest(activ, tie):
    """The distance from the farthest point of activ to the nearest point of tie."""
    def apart(x, y):
        return math.hypot(max(tie.left - x, 0.0, x - tie.right), max(tie.bottom - y, 0.0, y - tie.top))

    return max(apart(x, y) for x in (activ.left, activ.right) for y in (activ.bottom, activ.top))


@dataclasses.dataclass
class Instance:
    """A PCell placed in a cell, with the shapes it draws on the layers that the plan relies on."""

    pcell: str
    parameters: dict
    x: float
    y: float
    rotation: int
    shapes: dict  # {layer: [Box]}, merged, in the cell's coordinates

    def outline(self):
        return bounds(box for boxes in self.shapes.values() for box in boxes)


def rotated(box, rotation):
    """A box turned by rotation quarter turns counter-clockwise about the origin."""
    left, bottom, right, top = box
    for _ in range(rotation % 4):
        left, bottom, right, top = -top, left, -bottom, right
    return Box(left, bottom, right, top)


@dataclasses.dataclass
class Drawing:
    """One cell as the generator draws it: PCells, drawn boxes, labels and placed child cells."""

    name: str
    instances: list = dataclasses.field(default_factory=list)
    shapes: list = dataclasses.field(default_factory=list)  # (layer, Box)
    labels: list = dataclasses.field(default_factory=list)  # (layer, text, x, y)
    children: list = dataclasses.field(default_factory=list)  # (Drawing, x, y)

    def box(self, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise PlanError(f"{self.name}: an empty {layer} box {box}")
        self.shapes.append((layer, box.rounded()))

    def pcell(self, pcell, parameters, x, y, shapes, rotation=0):
        instance = Instance(pcell, parameters, on_grid(x), on_grid(y), rotation,
                            {layer: [box.moved(on_grid(x), on_grid(y)).rounded() for box in boxes]
                             for layer, boxes in shapes.items()})
        self.instances.append(instance)
        return instance

    def via(self, kind, x, y, rotation=0):
        shapes = {layer: [rotated(box, rotation)] for layer, box in VIAS[kind].items()}
        layers = VIA_LAYERS[kind]
        parameters = {"b_layer": layers[0], "t_layer": layers[1], "vn_columns": 1, "vn_rows": 1}
        return self.pcell("via_stack", parameters, x, y, shapes, rotation)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, on_grid(x), on_grid(y)))

    def outline(self):
        boxes = [box for _, box in self.shapes] + [instance.outline() for instance in self.instances]
        boxes += [child.outline().moved(x, y) for child, x, y in self.children]
        return bounds(boxes).rounded()


class Transistor:
    """One sized device as its hv PCell draws it, placed with its Activ's top edge on y = 0.

    A series stack of s gates is drawn as one PCell with s times the fingers, every finger the device's own width.
    Its strips carry the stack's nodes up from the source and back, so that each finger joins two neighbouring
    nodes of the stack."""

    def __init__(self, device):
        self.device = device
        self.pmos = device.model == kit.PMOS
        self.fingers = device.ng * device.stack
        self.finger_width = floor_grid(device.w / device.ng)
        self.pitch = device.l + 2 * GATE_TO_CONTACT + SPACING["Cnt.a"]
        self.length = 2 * SPACING["Cnt.c"] + SPACING["Cnt.a"] + self.fingers * self.pitch
        self.x = 0.0

    def put(self, x):
        self.x = on_grid(x)

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return round(self.x + self.length, 6)

    @property
    def bottom(self):
        return -self.finger_width

    @property
    def activ(self):
        return Box(self.left, self.bottom, self.right, 0.0)

    @property
    def strips(self):
        start = self.x + SPACING["Cnt.c"]
        return [Box(start + index * self.pitch, self.bottom, start + SPACING["Cnt.a"] + index * self.pitch, 0.0).rounded()
                for index in range(self.fingers + 1)]

    @property
    def gates(self):
        start = self.x + SPACING["Cnt.c"] + SPACING["Cnt.a"] + GATE_TO_CONTACT
        return [Box(start + index * self.pitch, self.bottom - GATE_EXTENSION, start + self.device.l + index * self.pitch,
                    GATE_EXTENSION).rounded() for index in range(self.fingers)]

    @property
    def oxide(self):
        if self.pmos:
            return self.activ.enlarged(SPACING["NW.c1"]).rounded()
        return self.activ.enlarged(OXIDE_OVER_ACTIV, GATE_EXTENSION + OXIDE_OVER_GATE).rounded()

    @property
    def well(self):
        return self.activ.enlarged(SPACING["NW.c1"]).rounded() if self.pmos else None

    @property
    def implant(self):
        return self.activ.enlarged(PMOS_IMPLANT_OVER_ACTIV, PMOS_IMPLANT_OVER_GATE).rounded() if self.pmos else None

    @property
    def nets(self):
        """The net of each strip from the left, zigzagging through the stack's nodes."""
        device, stack = self.device, self.device.stack
        nodes = [device.source, *device.inner_nodes, device.drain]
        found = []
        for index in range(self.fingers + 1):
            block, step = divmod(index, stack)
            found.append(nodes[step if block % 2 == 0 else stack - step])
        return found

    def draw(self, drawing):
        shapes = {"Activ": [self.activ], "GatPoly": self.gates, "Metal1": self.strips, "ThickGateOx": [self.oxide]}
        if self.pmos:
            shapes |= {"NWell": [self.well], "pSD": [self.implant]}
        shapes = {layer: [box.moved(-self.x, -self.bottom) for box in boxes] for layer, boxes in shapes.items()}
        parameters = {"w": microns(self.finger_width * self.fingers), "l": microns(self.device.l), "ng": str(self.fingers)}
        drawing.pcell("pmosHV" if self.pmos else "nmosHV", parameters, self.x, self.bottom, shapes)


def tap(drawing, kind, left, top, width, height):
    """A ptap1 or ntap1 with its Activ's top left corner at (left, top); its Activ box, and its nBuLay if any."""
    width, height = snap(width), snap(height)
    activ = Box(0.0, 0.0, width, height)
    shapes = {"Activ": [activ]}
    if kind == "ntap1":
        shapes |= {"NWell": [activ.enlarged(SPACING["NW.e"])], "nBuLay": [activ.enlarged(SPACING["NW.e"])]}
    else:
        shapes |= {"pSD": [activ.enlarged(SPACING["pSD.c1"])]}
    x, y = on_grid(left), on_grid(top - height)
    drawing.pcell(kind, {"w": microns(width), "l": microns(height)}, x, y, shapes)
    placed = activ.moved(x, y).rounded()
    return placed, placed.enlarged(SPACING["NW.e"]).rounded() if kind == "ntap1" else None


def contact_margins(width):
    """(left, right) distance from a tap's Activ ends to its outer contacts, as the PCells lay a row of contacts."""
    size, space, over = SPACING["Cnt.a"], SPACING["Cnt.b"], SPACING["Cnt.c"]
    count = math.floor((width - 2 * over + space + 0.001) / (size + space))
    span = count * (size + space) - space
    left = floor_grid((width - span - 2 * over) / 2) + over
    return round(left, 6), round(width - left - span, 6)


def contact_height():
    """Height of a gate contact's centre over the Activ's top edge."""
    return on_grid(max(SPACING["Cnt.e"], SPACING["Gat.d"] + SPACING["Cnt.d"]) + SPACING["Cnt.a"] / 2)


def via_half(kind, layer, rotation, axis):
    box = rotated(VIAS[kind][layer], rotation)
    return (box.width if axis == "x" else box.height) / 2


class Rail:
    """A supply's Metal1 rail below the row, grown to reach every strip that drops into it."""

    def __init__(self, net, bottom, top, left=None, right=None):
        self.net, self.bottom, self.top = net, bottom, top
        self.left, self.right = left, right

    @property
    def box(self):
        return Box(self.left, self.bottom, self.right, self.top).rounded()

    def reach(self, left, right):
        self.left = left if self.left is None else min(self.left, left)
        self.right = right if self.right is None else max(self.right, right)


class Router:
    """Metal1 columns up to one Metal2 track for each signal net, and down into a rail for each supply."""

    def __init__(self, drawing, track_y):
        self.drawing = drawing
        self.track_y = dict(track_y)
        self.spans = {}

    @staticmethod
    def buffer_tracks(nets=BUFFER_TRACKS):
        first = contact_height() + via_half("gate", "Metal1", 1, "y") + via_half("via1", "Metal1", 0, "x")
        return {net: on_grid(first + index * track_pitch()) for index, net in enumerate(nets)}

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def rise(self, net, x, bottom, half_width):
        """A Metal1 column from bottom up to the net's track, with its Via1."""
        if net not in self.track_y:
            raise PlanError(f"{self.drawing.name}: the net {net} has no track")
        y = self.track_y[net]
        self.drawing.box("Metal1", Box(x - half_width, bottom, x + half_width, y))
        self.drawing.via("via1", x, y, rotation=1)
        self.reach(net, x)

    def gate(self, net, gates):
        """Each finger extended to a poly bar, the bar's contact, and its column up to the track."""
        contact_y = contact_height()
        bar_bottom = contact_y - SPACING["Cnt.a"] / 2 - SPACING["Cnt.d"]
        bar_top = contact_y + SPACING["Cnt.a"] / 2 + SPACING["Cnt.d"]
        for finger in gates:
            self.drawing.box("GatPoly", Box(finger.left, finger.top - GRID, finger.right, bar_top))
        self.drawing.box("GatPoly", Box(gates[0].left, bar_bottom, gates[-1].right, bar_top))
        x = on_grid(gates[0].center_x)
        self.drawing.via("gate", x, contact_y, rotation=1)
        self.rise(net, x, contact_y, via_half("gate", "Metal1", 1, "x"))

    def transistor(self, device, rails):
        nets = device.nets
        for net, box in zip(nets, device.strips):
            if net in SUPPLIES:
                if net not in rails:
                    raise PlanError(f"{self.drawing.name}: {device.device.name} needs {net}, which has no rail in its region")
                rail = rails[net]
                self.drawing.box("Metal1", Box(box.left, rail.bottom, box.right, box.top))
                rail.reach(box.left, box.right)
            elif nets.count(net) == 1 and net in device.device.inner_nodes:
                # A stack's lone inner strip joins nothing; it only needs the Metal1 area rule.
                shortest = snap(SPACING["M1.d"] / box.width)
                if box.height < shortest:
                    self.drawing.box("Metal1", Box(box.left, box.top - shortest, box.right, box.top))
            else:
                self.rise(net, on_grid(box.center_x), box.top, box.width / 2)
        self.gate(device.device.gate, device.gates)

    def tracks(self):
        """Each net's Metal2 track over its pins, long enough for the Metal2 area rule."""
        overhang = via_half("via1", "Metal2", 1, "x") + SPACING["M2.c1"]
        half = SPACING["M2.a"] / 2
        shortest = snap(SPACING["M2.d"] / SPACING["M2.a"])
        for net, (low, high) in self.spans.items():
            low, high = on_grid(low - overhang), on_grid(high + overhang)
            low = min(low, high - shortest)
            y = self.track_y[net]
            self.drawing.box("Metal2", Box(low, y - half, high, y + half))
            self.spans[net] = (low, high)

    def label(self, net):
        low, high = self.spans[net]
        self.drawing.label("Metal2", net, (low + high) / 2, self.track_y[net])


def track_pitch():
    return snap(via_half("via1", "Metal1", 0, "x") + SPACING["M2.b"] + SPACING["M2.a"] / 2)


def inner_tracks(devices):
    """{net: level} for the inner nodes of stacks with fingers, which join several strips. Every device's first
    inner node shares one level, its second the next; their spans lie inside their own devices."""
    levels = {}
    for device in devices:
        nets = device.nets
        for index, net in enumerate(device.device.inner_nodes):
            if nets.count(net) > 1:
                levels[net] = index
    return levels


def add_inner_tracks(track_y, levels, top):
    return track_y | {net: on_grid(top + (level + 1) * track_pitch()) for net, level in levels.items()}


def ring_contacts(drawing, left, right, y):
    """Contacts on the ring's open top side, in every gap between the Metal1 columns that cross it.

    The ring's PCell contacts leave the top side bare so that the columns can leave the island; on a wide island
    that side would run further than LU.d from any contact.
    """
    half = snap(math.sqrt(SPACING["M1.d"])) / 2
    keep = half + SPACING["M1.b"]
    band = Box(left, y - keep, right, y + keep)
    # wires and vias; the ring's own Metal1 leaves its top side bare
    wires = [box for layer, box in drawing.shapes if layer == "Metal1"]
    wires += [box for instance in drawing.instances if instance.pcell == "via_stack"
              for box in instance.shapes.get("Metal1", [])]
    blocked = sorted((box.left - keep, box.right + keep) for box in wires if box.overlaps(band))
    start, placed = left + half, []
    for low, high in [*blocked, (right - half, right - half)]:
        if low - start >= 0:
            placed.append(on_grid((start + low) / 2))
        start = max(start, high)
    for x in placed:
        drawing.via("contact", x, y)
        drawing.box("Metal1", Box(x - half, y - half, x + half, y + half))
    if any(second - first > 2 * SPACING["LU.d"] for first, second in zip([left, *placed], [*placed, right])):
        raise PlanError(f"{drawing.name}: the island's columns leave no room for a contact on the ring within LU.d")


@dataclasses.dataclass
class Regions:
    """Which devices sit where, from the body choices."""

    vdd_well: tuple
    substrate: tuple
    island_pwell: tuple
    island_nwell: tuple
    mid_well: tuple

    @classmethod
    def of(cls, chosen):
        mid = {name for name in sizings.MOVABLE_BODIES if chosen.body_at_mid(name)}
        railed_nmos = tuple(name for name in ("N3", "N1") if name not in mid)
        island = tuple(name for name in ("N1", "N3") if name in mid)
        p2_mid = "P2" in mid
        # Substrate devices with MID sources stand next to the other MID rail: the island's or P2's well's
        # when there is one, else P2's strip at the VDD well's edge.
        beside_right = bool(island) or p2_mid
        substrate = ("N2", "N4", *railed_nmos) if beside_right else (*railed_nmos, "N2", "N4")
        return cls(vdd_well=("P1", "P3", "P4") + (() if p2_mid else ("P2",)),
                   substrate=substrate,
                   island_pwell=island,
                   island_nwell=("P2",) if p2_mid and island else (),
                   mid_well=("P2",) if p2_mid and not island else ())

    @property
    def mode(self):
        if self.island_pwell:
            return "island"
        return "mid_well" if self.mid_well else "rails"


def plan_buffer(chosen, name="trit_buffer"):
    """trit_buffer, and the places in it that trit_cell builds on."""
    drawing = Drawing(name)
    regions = Regions.of(chosen)
    names = (*regions.vdd_well, *regions.substrate, *regions.island_pwell, *regions.island_nwell, *regions.mid_well)
    devices = {name: Transistor(chosen.devices[name]) for name in names}
    tap_width = SPACING["Cnt.a"] + 2 * SPACING["Cnt.c"]
    ntap_height = SPACING["NBL.a"] - 2 * SPACING["NW.e"]

    # VDD well row
    x = SPACING["NW.c1"]
    for name in regions.vdd_well:
        devices[name].put(x)
        x = snap(devices[name].right + SPACING["Act.b"])
    well_right = snap(devices[regions.vdd_well[-1]].right + SPACING["NW.c1"])

    # substrate row
    x = snap(well_right + SPACING["NW.d1"])
    for name in regions.substrate:
        devices[name].put(x)
        x = snap(devices[name].right + SPACING["Act.b"])
    substrate_right = devices[regions.substrate[-1]].right

    # P2 in a MID well of its own, clear of the substrate row and of the VDD well and its nBuLay. The well's
    # derived nBuLay is counted whatever the well's height, since trit_cell may make the well taller.
    main_names = (*regions.vdd_well, *regions.substrate)
    vdd_strips = [box for name in regions.vdd_well for net, box in zip(devices[name].nets, devices[name].strips)
                  if net == "VDD"]
    ntap_right = snap(max(box.right for box in vdd_strips))
    buried_rights = [ntap_right + SPACING["NW.e"]]
    if well_right >= GENERATED_NBL_WIDTH:
        buried_rights.append(well_right - GENERATED_NBL_INSET)
    if regions.mid_well:
        mid_well_left = snap(max(substrate_right + SPACING["NW.d1"], substrate_right + SPACING["NBL.e"],
                                 well_right + SPACING["NW.b1"], well_right + SPACING["NBL.d"],
                                 *(right + SPACING["NBL.c"] for right in buried_rights),
                                 *(right + SPACING["NBL.d"] for right in buried_rights)))
        devices["P2"].put(mid_well_left + SPACING["NW.c1"])
        main_names += regions.mid_well
    main_oxide = bounds(devices[name].oxide for name in main_names)

    # tap rails under the row; the VDD tap under the VDD sources, on the far side from the island (R10)
    rail_top = snap_down(main_oxide.bottom - SPACING["TGO.b"])
    ntap = Box(SPACING["NW.e"], rail_top - snap(ntap_height), ntap_right, rail_top)
    vdd_activ, _ = tap(drawing, "ntap1", ntap.left, ntap.top, ntap.width, ntap.height)
    well = Box(0.0, snap_down(ntap.bottom - SPACING["NW.e"]), well_right,
               max(devices[name].well.top for name in regions.vdd_well))
    rails = {"VDD": Rail("VDD", vdd_activ.bottom, vdd_activ.top, vdd_activ.left, vdd_activ.right)}
    band = (snap_down(rail_top - tap_width), rail_top)

    ring_contacts_later = None
    if regions.mode == "island":
        rails["MID"], ring_contacts_later = plan_island(drawing, devices, regions, well, buried_rights, substrate_right,
                                                        tap_width, rail_top)
    elif regions.mode == "mid_well":
        p2 = devices["P2"]
        left, right = snap_down(p2.left - SPACING["NW.c1"]), snap(p2.right + SPACING["NW.c1"])
        mid_activ, _ = tap(drawing, "ntap1", left + SPACING["NW.e"], rail_top, right - left - 2 * SPACING["NW.e"], ntap_height)
        drawing.box("NWell", Box(left, snap_down(mid_activ.bottom - SPACING["NW.e"]), right, p2.well.top))
        rails["MID"] = Rail("MID", mid_activ.bottom, mid_activ.top, mid_activ.left, mid_activ.right)
    else:
        rails["MID"] = Rail("MID", *band)

    # P2 beside the VDD sources takes a MID rail of its own, strapped on Metal2 when the other is the island's
    railed_p2 = "P2" in regions.vdd_well
    well_rails = dict(rails)
    if railed_p2 and regions.mode == "island":
        well_rails["MID"] = Rail("MID", rails["MID"].bottom, rails["MID"].top)

    # substrate tap under the VSS devices
    vss_strips = [box for name in regions.substrate for net, box in zip(devices[name].nets, devices[name].strips)
                  if net == "VSS"]
    vss_left = max(snap_down(min(box.left for box in vss_strips)), snap(well.right + SPACING["NW.f"]))
    vss_right = snap(max(box.right for box in vss_strips))
    vss_activ, _ = tap(drawing, "ptap1", vss_left, rail_top, vss_right - vss_left, tap_width)
    rails["VSS"] = Rail("VSS", vss_activ.bottom, vss_activ.top, vss_activ.left, vss_activ.right)
    for name in regions.vdd_well:
        reach = farthest(devices[name].activ, vdd_activ)
        if reach > SPACING["LU.a"]:
            raise PlanError(f"{name} would lie {reach:.2f} um from the n-well tie under the VDD sources, beyond LU.a's "
                            f"{SPACING['LU.a']:g} um; the generator has no second tie in the VDD well")
    for name in regions.substrate:
        reach = farthest(devices[name].activ, vss_activ)
        if reach > SPACING["LU.b"]:
            raise PlanError(f"{name} would lie {reach:.2f} um from the substrate tie under N2 and N4, beyond LU.b's "
                            f"{SPACING['LU.b']:g} um; the generator has no second tie in the substrate row")

    # transistors, wells, implant and thick oxide
    for device in devices.values():
        device.draw(drawing)
    drawing.box("NWell", well)
    drawing.box("pSD", bounds(devices[name].implant for name in regions.vdd_well))
    drawing.box("ThickGateOx", main_oxide)

    # routing
    track_y = Router.buffer_tracks()
    track_y = add_inner_tracks(track_y, inner_tracks(devices.values()), max(track_y.values()))
    router = Router(drawing, track_y)
    for name in regions.vdd_well:
        router.transistor(devices[name], well_rails)
    for name in regions.substrate:
        router.transistor(devices[name], rails)
    for name in (*regions.island_pwell, *regions.island_nwell, *regions.mid_well):
        router.transistor(devices[name], {"MID": rails["MID"]})
    router.tracks()
    if ring_contacts_later:
        ring_contacts_later(drawing)

    # rails, and the Metal2 strap between MID's two rails
    for rail in {id(rail): rail for rail in (*rails.values(), *well_rails.values())}.values():
        if rail.left is not None:
            drawing.box("Metal1", rail.box)
    if well_rails["MID"] is not rails["MID"]:
        strap_y = on_grid(rails["MID"].box.center_y)
        start = on_grid(well_rails["MID"].box.center_x)
        end = on_grid(rails["MID"].left + via_half("via1", "Metal1", 0, "x"))
        drawing.via("via1", start, strap_y)
        drawing.via("via1", end, strap_y)
        drawing.box("Metal2", Box(start, strap_y - SPACING["M2.a"] / 2, end, strap_y + SPACING["M2.a"] / 2))

    # labels
    for net in BUFFER_TRACKS:
        router.label(net)
    for net in SUPPLIES:
        rail = rails[net].box
        drawing.label("Metal1", net, rail.center_x, rail.center_y)

    vss_landing = on_grid(next(box.center_x for net, box in zip(devices["N2"].nets, devices["N2"].strips) if net == "VSS"))
    places = {"well": well, "oxide": main_oxide, "ntap": ntap, "first": devices[regions.vdd_well[0]], "router": router,
              "rails": {net: rails[net].box for net in SUPPLIES}, "vss_tie": vss_activ, "vdd_tie": vdd_activ,
              "vss_landing": vss_landing}
    return drawing, places


def plan_island(drawing, devices, regions, well, buried_rights, substrate_right, tap_width, rail_top):
    """The isolated p-well of the MID-bodied n-channel devices, with P2's n-well band when P2 is at MID too."""
    ring, nbl_inset = ISOLBOX_RING, ISOLBOX_BURIED_INSET
    ring_left = snap(max(substrate_right + SPACING["NW.d1"], substrate_right + SPACING["NBL.e"] - nbl_inset,
                         well.right + SPACING["NW.b1"], well.right + SPACING["NBL.d"] - nbl_inset,
                         *(right + SPACING["NBL.c"] - nbl_inset for right in buried_rights),
                         *(right + SPACING["NBL.d"] for right in buried_rights)))
    hole_left = ring_left + ring

    # Activ in the isolated p-well keeps clear of the ring's n-well and of the nBuLay's edge outside it.
    buried_edge = ring - nbl_inset
    tie_inset = snap(max(SPACING["NW.f"], SPACING["nmosi.c"], SPACING["nmosi.b"] - buried_edge))
    device_inset = snap(max(SPACING["NW.d1"], SPACING["nmosi.c"], SPACING["nmosi.b"] - buried_edge))

    # island row: p-well tap, the n-channel devices, then P2 in n-well joined to the ring
    first = devices[regions.island_pwell[0]]
    oxide_side = first.left - first.oxide.left
    ptap_left = hole_left + tie_inset
    x = snap(max(ptap_left + tap_width + SPACING["TGO.b"] + oxide_side, hole_left + device_inset))
    for name in regions.island_pwell:
        devices[name].put(x)
        x = snap(devices[name].right + SPACING["Act.b"])
    band_left = None
    if regions.island_nwell:
        band_left = snap(devices[regions.island_pwell[-1]].right + SPACING["NW.d1"])
        x = band_left + SPACING["NW.c1"]
        for name in regions.island_nwell:
            devices[name].put(x)
            x = snap(devices[name].right + SPACING["Act.b"])
    island_names = (*regions.island_pwell, *regions.island_nwell)
    island_oxide = bounds(devices[name].oxide for name in island_names)

    # ring's hole, its Activ clear of the island's thick oxide
    ring_activ_inset = ISOLBOX_ACTIV_INSET
    last = devices[island_names[-1]]
    inset = SPACING["NW.c1"] if regions.island_nwell else device_inset
    hole_right = snap(max(island_oxide.right + SPACING["TGO.b"] - ring_activ_inset, last.right + inset))
    hole_top = snap(max(device_inset, island_oxide.top + SPACING["TGO.b"] - ring_activ_inset))
    hole_bottom = snap_down(min(min(devices[name].bottom for name in regions.island_pwell) - device_inset,
                                island_oxide.bottom - SPACING["TGO.b"] + ring_activ_inset))

    # hole tall enough for the p-well tap's Activ and pSD areas
    implant = tap_width + 2 * SPACING["pSD.c1"]
    tie_length = snap(max(SPACING["Act.d"] / tap_width, SPACING["pSD.k"] / implant - 2 * SPACING["pSD.c1"]))
    hole_bottom = min(hole_bottom, hole_top - 2 * tie_inset - tie_length)

    # The ring's rail no higher than the tap rails, so that the MID rail it lends the substrate row and P2 passes
    # below their devices.
    hole_bottom = min(hole_bottom, snap_down(rail_top + ISOLBOX_METAL - ISOLBOX_METAL_WIDTH))
    outer = Box(ring_left, hole_bottom - ring, hole_right + ring, hole_top + ring)

    # isolbox, its rail along the ring's bottom, and P2's n-well
    hole = Box(0.0, 0.0, hole_right - hole_left, hole_top - hole_bottom)
    activ_reach = ring - ring_activ_inset
    shapes = {"NWell": [hole.enlarged(ring)], "nBuLay": [hole.enlarged(ring - nbl_inset)],
              "Activ": [hole.enlarged(activ_reach)], "Metal1": [hole.enlarged(ISOLBOX_METAL)]}
    drawing.pcell("isolbox", {"l": microns(outer.width), "w": microns(outer.height), "wellwidth": microns(ring),
                              "cont_ring": "U"}, hole_left, hole_bottom, shapes)
    metal_bottom = hole_bottom - ISOLBOX_METAL
    mid_rail = Rail("MID", round(metal_bottom, 6), round(metal_bottom + ISOLBOX_METAL_WIDTH, 6), hole_left, hole_right)
    if band_left is not None:
        drawing.box("NWell", Box(band_left, hole_bottom - ring / 2, hole_right + ring / 2, hole_top + ring / 2))

    # p-well tap, tied down to the ring's rail
    ptap_activ, _ = tap(drawing, "ptap1", ptap_left, hole_top - tie_inset, tap_width, hole_top - hole_bottom - 2 * tie_inset)
    drawing.box("Metal1", ptap_activ)
    drawing.box("Metal1", Box(ptap_activ.left, mid_rail.bottom, ptap_activ.right, ptap_activ.bottom))
    drawing.box("ThickGateOx", island_oxide)

    return mid_rail, lambda target: ring_contacts(target, hole_left, hole_right, hole_top + ring / 2)


def plan_cell(chosen, buffer, places, name="trit_cell"):
    """trit_cell: the buffer as placed, OUT tied to IN, and TN and TP on the buffer's VDD side."""
    drawing = Drawing(name)
    drawing.children.append((buffer, 0.0, 0.0))
    tn, tp = Transistor(chosen.devices["TN"]), Transistor(chosen.devices["TP"])
    well, ntap, main_oxide = places["well"], places["ntap"], places["oxide"]

    # TP beside P1, and TN beyond TP's n-well
    def put(tp_right):
        tp.put(tp_right - tp.length)
        tn.put(snap_down(tp.well.left - SPACING["NW.d1"]) - tn.length)
        return bounds((tn.oxide, tp.oxide))

    oxide = put(snap_down(places["first"].left - SPACING["Act.b"]))

    # Both move left when their oxide would reach down beside the VDD tap.
    if oxide.bottom < ntap.top + SPACING["TGO.b"] - GRID / 2 and oxide.right > ntap.left - SPACING["TGO.b"] + GRID / 2:
        oxide = put(snap_down(tp.right - (oxide.right - (ntap.left - SPACING["TGO.b"]))))
    tn.draw(drawing)
    tp.draw(drawing)

    # TP's n-well and the VDD well as one box, since a step in their bottom edge leaves the deck's derived nBuLay
    # a notch against the VDD tap's (NBL.b); and the thick oxide joined to the buffer's.
    tp_well = tp.well
    well_bottom = min(tp_well.bottom, well.bottom)

    # TP's own n-well tie where the buffer's lies beyond LU.a, joined to the VDD rail below the row
    vdd_tie = places["vdd_tie"]
    if farthest(tp.activ, vdd_tie) > SPACING["LU.a"]:
        # It abuts the buffer's tie, so that their nBuLay is one (NBL.b); its width keeps the two PCells'
        # contacts apart across the joint.
        tie_top = min(vdd_tie.top, snap_down(tp.oxide.bottom - SPACING["TGO.b"]))
        width = snap(vdd_tie.left - tp.left)
        while contact_margins(width)[1] + contact_margins(vdd_tie.width)[0] < SPACING["Cnt.b"] - GRID / 2:
            width = round(width - GRID, 6)
        tie, _ = tap(drawing, "ntap1", vdd_tie.left - width, tie_top, width, vdd_tie.height)
        drawing.box("Metal1", tie)
        drawing.box("Metal1", Box(tie.right - SPACING["Cnt.a"], tie.bottom, vdd_tie.left + SPACING["Cnt.a"], vdd_tie.top))
        well_bottom = min(well_bottom, snap_down(tie.bottom - SPACING["NW.e"]))
    drawing.box("NWell", Box(tp_well.left, well_bottom, well.right, max(tp_well.top, well.top)))
    drawing.box("ThickGateOx", oxide)
    if oxide.right < main_oxide.left:
        drawing.box("ThickGateOx", Box(oxide.right - GRID, max(oxide.bottom, main_oxide.bottom),
                                       main_oxide.left + GRID, min(oxide.top, main_oxide.top)))

    # access pair on its tracks; X runs into the buffer's IN track
    buffer_router = places["router"]
    track_y = {net: buffer_router.track_y[on] for net, on in CELL_TRACKS.items()}
    track_y = add_inner_tracks(track_y, inner_tracks((tn, tp)), max(buffer_router.track_y.values()))
    router = Router(drawing, track_y)
    router.transistor(tn, {})
    router.transistor(tp, {})
    in_low, _ = buffer_router.spans["IN"]
    out_low, _ = buffer_router.spans["OUT"]
    router.reach("X", in_low)

    # OUT tied to IN by a Metal3 jumper left of the access pair's columns
    pad = rotated(VIAS["via2"]["Metal3"], 0)
    jumper_x = on_grid(router.spans["X"][0] - 2 * pad.width)
    router.reach("X", jumper_x)
    router.tracks()
    y_in, y_out = buffer_router.track_y["IN"], buffer_router.track_y["OUT"]
    half = SPACING["M2.a"] / 2
    drawing.box("Metal2", Box(router.spans["X"][0], y_out - half, out_low + SPACING["M2.a"], y_out + half))
    drawing.box("Metal3", Box(jumper_x + pad.left, min(y_in, y_out) + pad.bottom, jumper_x + pad.right, max(y_in, y_out) + pad.top))
    drawing.via("via2", jumper_x, y_in)
    drawing.via("via2", jumper_x, y_out)

    # TN's own substrate tie where the buffer's lies beyond LU.b, wired to VSS over the tracks on Metal3
    if farthest(tn.activ, places["vss_tie"]) > SPACING["LU.b"]:
        strap_y = on_grid(max(*buffer_router.track_y.values(), *router.track_y.values()) + track_pitch())
        strapped_tie(drawing, tn, strap_y, places["vss_landing"])

    # labels
    for net in CELL_TRACKS:
        router.label(net)
    for net, rail in places["rails"].items():
        drawing.label("Metal1", net, rail.center_x, rail.center_y)
    return drawing


def strapped_tie(drawing, device, strap_y, landing_x):
    """A substrate tie left of device, its Metal1 up past the tracks, and a Metal3 strap to a VSS strip at landing_x.

    The strip's column rises over its own device, where no other column stands."""
    tap_width = SPACING["Cnt.a"] + 2 * SPACING["Cnt.c"]
    implant = tap_width + 2 * SPACING["pSD.c1"]
    length = snap(max(device.finger_width, SPACING["Act.d"] / tap_width, SPACING["pSD.k"] / implant - 2 * SPACING["pSD.c1"]))
    right = snap_down(device.oxide.left - SPACING["TGO.b"])
    activ, _ = tap(drawing, "ptap1", right - tap_width, 0.0, tap_width, length)
    drawing.box("Metal1", Box(activ.left, activ.bottom, activ.right, strap_y))
    half = SPACING["Cnt.a"] / 2
    drawing.box("Metal1", Box(landing_x - half, -half, landing_x + half, strap_y))
    shortest = snap(SPACING["M2.d"] / SPACING["M2.a"]) / 2
    for x in (activ.center_x, landing_x):
        drawing.via("via1", x, strap_y)
        drawing.via("via2", x, strap_y)
        drawing.box("Metal2", Box(x - shortest, strap_y - SPACING["M2.a"] / 2, x + shortest, strap_y + SPACING["M2.a"] / 2))
    pad = rotated(VIAS["via2"]["Metal3"], 0)
    drawing.box("Metal3", Box(activ.center_x + pad.left, strap_y + pad.bottom, landing_x + pad.right, strap_y + pad.top))


def plan(chosen, suffix=""):
    """(trit_buffer, trit_cell) drawings of a sizing, their names ending in suffix."""
    buffer, places = plan_buffer(chosen, f"trit_buffer{suffix}")
    return buffer, plan_cell(chosen, buffer, places, f"trit_cell{suffix}")

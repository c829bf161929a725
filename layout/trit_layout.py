"""Layout of trit_buffer and trit_cell on IHP SG13G2, drawn from a sizing file.

Every transistor, tap, isolation box and via is one of the kit's SG13_dev PCells; the wells, thick oxide, routing
and labels are drawn here, and every size comes from the sizing, so that a resize regenerates both cells. The buffer
is one row: the VDD n-well, the VSS substrate and the mid-rail island side by side, each signal on a Metal2 track
above the row and each supply on a Metal1 rail below it. trit_cell places the buffer unchanged and adds the access
pair on the buffer's VDD side.
"""

import math
import pathlib
import sys

import pya

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from llatrit import kit, sizing as sizings  # noqa: E402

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
    "Cnt.c": 0.07,  # Activ enclosure of Cont
    "Cnt.d": 0.07,  # GatPoly enclosure of Cont
    "Cnt.e": 0.14,  # Cont on GatPoly space to Activ
    "M1.b": 0.18,  # Metal1 space
    "M1.d": 0.09,  # Metal1 area, um2
    "LU.d": 6.00,  # largest run of an NWell tie's Activ beyond its nearest Cont
    "M2.a": 0.20,  # Metal2 width
    "M2.b": 0.21,  # Metal2 space
    "M2.c1": 0.05,  # Metal2 endcap enclosure of Via1 and Via2
    "M2.d": 0.144,  # Metal2 area, um2
}

# The deck derives nBuLay in an NWell this wide or wider, this far inside its edge; NBL.c sees it.
GENERATED_NBL_WIDTH = 2.99
GENERATED_NBL_INSET = 1.00

GRID = 0.005
ISOLBOX_RING = "1.05u"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "pSD": (14, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0), "Metal1.label": (8, 25), "Metal2.label": (10, 25),
}

# Devices from left to right in each region, and tracks from the bottom up.
VDD_WELL = ("P1", "P3", "P4")
SUBSTRATE = ("N2", "N4")
ISLAND_PWELL = ("N1", "N3")
ISLAND_NWELL = ("P2",)
BUFFER_TRACKS = ("v1", "v2", "na", "IN", "OUT")
SUPPLIES = ("VDD", "MID", "VSS")

# trit_cell's nets on the buffer's track heights beside the buffer; X runs on IN's.
CELL_TRACKS = {"BL": "v1", "SEL": "v2", "SELB": "na", "X": "IN"}


class LayoutError(Exception):
    pass


def snap(value):
    """Up to the manufacturing grid, so that no spacing shrinks."""
    return math.ceil(round(value / GRID, 6)) * GRID


def snap_down(value):
    return -snap(-value)


def on_grid(value):
    return round(value / GRID) * GRID


def microns(value):
    return f"{round(value, 3):g}u"


def bounds(boxes):
    total = pya.DBox()
    for box in boxes:
        total += box
    return total


def generated_nbl(well):
    if min(well.width(), well.height()) < GENERATED_NBL_WIDTH:
        return None
    return well.enlarged(-GENERATED_NBL_INSET, -GENERATED_NBL_INSET)


class Kit:
    """The SG13_dev PCells in one layout, and the layers drawn beside them."""

    def __init__(self, layout):
        self.layout = layout
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise LayoutError(f"the SG13_dev library has no PCell {name}; KLAYOUT_PATH must be the kit's klayout folder")
            self.cells[key] = cell
        return self.cells[key]

    def region(self, cell, layer, x=0.0, y=0.0):
        found = pya.Region(cell.begin_shapes_rec(self.layers[layer]))
        return found.moved(pya.Vector(round(x / self.layout.dbu), round(y / self.layout.dbu)))

    def extent(self, cell, layer, x=0.0, y=0.0):
        return self.region(cell, layer, x, y).bbox().to_dtype(self.layout.dbu)

    def boxes(self, cell, layer):
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in self.region(cell, layer).merged().each()),
                      key=lambda box: box.left)

    def draw(self, cell, layer, box):
        cell.shapes(self.layers[layer]).insert(box)

    def place(self, parent, child, x, y, rotation=0):
        parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, False, on_grid(x), on_grid(y))))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layers[layer + ".label"]).insert(pya.DText(text, pya.DTrans(on_grid(x), on_grid(y))))


class Vias:
    """Gate contacts and Via1 and Via2, as the via_stack PCell draws them."""

    def __init__(self, tools):
        self.tools = tools
        self.gate = tools.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
        self.via1 = tools.pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
        self.via2 = tools.pcell("via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)

        # Gate contacts and Via1 stand upright, so that their Metal1 runs along the columns.
        gate_metal, metal1, metal2 = (tools.extent(cell, layer) for cell, layer in
                                      ((self.gate, "Metal1"), (self.via1, "Metal1"), (self.via1, "Metal2")))
        self.gate_half_width, self.gate_half_height = gate_metal.height() / 2, gate_metal.width() / 2
        self.via1_half_height = max(metal1.width(), metal2.width()) / 2
        self.via1_metal2_half_width = metal2.height() / 2
        self.via2_metal3 = tools.extent(self.via2, "Metal3")

    def place_gate(self, cell, x, y):
        self.tools.place(cell, self.gate, x, y, rotation=1)

    def place_via1(self, cell, x, y):
        self.tools.place(cell, self.via1, x, y, rotation=1)

    def place_via2(self, cell, x, y):
        self.tools.place(cell, self.via2, x, y)


def contact_height():
    """Height of a gate contact's centre over the Activ's top edge."""
    return on_grid(max(SPACING["Cnt.e"], SPACING["Gat.d"] + SPACING["Cnt.d"]) + SPACING["Cnt.a"] / 2)


class Transistor:
    """One sized device from its PCell, placed with its Activ's top edge on y = 0."""

    def __init__(self, tools, device):
        self.tools, self.device = tools, device
        self.pmos = device.model == kit.PMOS
        self.cell = tools.pcell("pmosHV" if self.pmos else "nmosHV", w=microns(device.w), l=microns(device.l),
                                ng=str(device.ng))
        self.activ = tools.extent(self.cell, "Activ")
        self.strips = tools.boxes(self.cell, "Metal1")
        self.gates = tools.boxes(self.cell, "GatPoly")
        if len(self.strips) != device.ng + 1 or len(self.gates) != device.ng:
            raise LayoutError(f"{device.name}: the {self.cell.name} PCell drew {len(self.strips)} source and drain strips "
                              f"and {len(self.gates)} gates for ng = {device.ng}")
        self.put(0.0)

    def put(self, x):
        self.dx, self.dy = on_grid(x - self.activ.left), on_grid(-self.activ.top)

    def extent(self, layer):
        return self.tools.extent(self.cell, layer, self.dx, self.dy)

    def moved(self, box):
        return box.moved(pya.DVector(self.dx, self.dy))

    @property
    def left(self):
        return self.activ.left + self.dx

    @property
    def right(self):
        return self.activ.right + self.dx

    @property
    def bottom(self):
        return self.activ.bottom + self.dy

    @property
    def oxide(self):
        return self.extent("ThickGateOx")

    def draw(self, cell):
        self.tools.place(cell, self.cell, self.dx, self.dy)

    def strips_with_nets(self):
        """Each source and drain strip with its net, the source first."""
        return [(self.device.source if index % 2 == 0 else self.device.drain, self.moved(box))
                for index, box in enumerate(self.strips)]


class Router:
    """Metal1 columns up to one Metal2 track for each signal net, and down into a rail for each supply."""

    def __init__(self, tools, vias, cell, track_y):
        self.tools, self.vias, self.cell = tools, vias, cell
        self.track_y = track_y
        self.spans = {}

    @staticmethod
    def buffer_tracks(vias):
        first = contact_height() + vias.gate_half_height + vias.via1_half_height
        pitch = snap(vias.via1_half_height + SPACING["M2.b"] + SPACING["M2.a"] / 2)
        return {net: on_grid(first + index * pitch) for index, net in enumerate(BUFFER_TRACKS)}

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def rise(self, net, x, bottom, half_width):
        """A Metal1 column from bottom up to the net's track, with its Via1."""
        if net not in self.track_y:
            raise LayoutError(f"{self.cell.name}: the net {net} has no track")
        y = self.track_y[net]
        self.tools.draw(self.cell, "Metal1", pya.DBox(x - half_width, bottom, x + half_width, y))
        self.vias.place_via1(self.cell, x, y)
        self.reach(net, x)

    def gate(self, net, gates):
        """Each finger extended to a poly bar, the bar's contact, and its column up to the track."""
        contact_y = contact_height()
        bar_bottom = contact_y - SPACING["Cnt.a"] / 2 - SPACING["Cnt.d"]
        bar_top = contact_y + SPACING["Cnt.a"] / 2 + SPACING["Cnt.d"]
        for finger in gates:
            self.tools.draw(self.cell, "GatPoly", pya.DBox(finger.left, finger.top - GRID, finger.right, bar_top))
        self.tools.draw(self.cell, "GatPoly", pya.DBox(gates[0].left, bar_bottom, gates[-1].right, bar_top))
        x = on_grid(gates[0].center().x)
        self.vias.place_gate(self.cell, x, contact_y)
        self.rise(net, x, contact_y, self.vias.gate_half_width)

    def transistor(self, device, rails):
        for net, box in device.strips_with_nets():
            if net in SUPPLIES:
                if net not in rails:
                    raise LayoutError(f"{self.cell.name}: {device.device.name} needs {net}, which has no rail in its region")
                rail = rails[net]
                self.tools.draw(self.cell, "Metal1", pya.DBox(box.left, rail.bottom, box.right, box.top))
                self.tools.draw(self.cell, "Metal1", pya.DBox(min(rail.left, box.left), rail.bottom,
                                                              max(rail.right, box.right), rail.top))
            else:
                self.rise(net, on_grid(box.center().x), box.top, box.width() / 2)
        self.gate(device.device.gate, [device.moved(box) for box in device.gates])

    def tracks(self):
        """Each net's Metal2 track over its pins, long enough for the Metal2 area rule."""
        overhang = self.vias.via1_metal2_half_width + SPACING["M2.c1"]
        half = SPACING["M2.a"] / 2
        shortest = snap(SPACING["M2.d"] / SPACING["M2.a"])
        for net, (low, high) in self.spans.items():
            low, high = on_grid(low - overhang), on_grid(high + overhang)
            low = min(low, high - shortest)
            y = self.track_y[net]
            self.tools.draw(self.cell, "Metal2", pya.DBox(low, y - half, high, y + half))
            self.spans[net] = (low, high)

    def label(self, net):
        low, high = self.spans[net]
        self.tools.label(self.cell, "Metal2", net, (low + high) / 2, self.track_y[net])


def tap(tools, cell, name, left, top, width, height):
    """A ptap1 or ntap1 with its Activ's top left corner at (left, top): its Metal1 and its nBuLay, if any."""
    tie = tools.pcell(name, w=microns(snap(width)), l=microns(snap(height)))
    activ = tools.extent(tie, "Activ")
    x, y = on_grid(left - activ.left), on_grid(top - activ.top)
    tools.place(cell, tie, x, y)
    buried = tools.region(tie, "nBuLay")
    return tools.extent(tie, "Metal1", x, y), None if buried.is_empty() else tools.extent(tie, "nBuLay", x, y)


def ring_contacts(tools, cell, left, right, y):
    """Contacts on the ring's open top side, in every gap between the Metal1 columns that cross it.

    The ring's PCell contacts leave the top side bare so that the columns can leave the island; on a wide island
    that side would run further than LU.d from any contact.
    """
    contact = tools.pcell("via_stack", b_layer="Activ", t_layer="Metal1", vn_columns=1, vn_rows=1)
    half = snap(math.sqrt(SPACING["M1.d"])) / 2
    keep = half + SPACING["M1.b"]
    band = pya.DBox(left, y - keep, right, y + keep).to_itype(tools.layout.dbu)
    metal = pya.Region(cell.begin_shapes_rec(tools.layers["Metal1"])) & pya.Region(band)
    blocked = sorted((box.left - keep, box.right + keep) for box in
                     (polygon.bbox().to_dtype(tools.layout.dbu) for polygon in metal.merged().each()))
    start, placed = left + half, []
    for low, high in [*blocked, (right - half, right - half)]:
        if low - start >= 0:
            placed.append(on_grid((start + low) / 2))
        start = max(start, high)
    for x in placed:
        tools.place(cell, contact, x, y)
        tools.draw(cell, "Metal1", pya.DBox(x - half, y - half, x + half, y + half))
    if any(second - first > 2 * SPACING["LU.d"] for first, second in zip([left, *placed], [*placed, right])):
        raise LayoutError(f"{cell.name}: the island's columns leave no room for a contact on the ring within LU.d")


def isolbox_geometry(tools):
    """Ring width and nBuLay inset of the isolbox PCell, measured on a throwaway instance."""
    probe = tools.layout.create_cell("isolbox", "SG13_dev", {"l": "3u", "w": "3u", "wellwidth": ISOLBOX_RING})
    well, buried = tools.extent(probe, "NWell"), tools.extent(probe, "nBuLay")
    tools.layout.delete_cell(probe.cell_index())
    return -well.left, buried.left - well.left


def build_buffer(tools, vias, chosen):
    """trit_buffer, and the places in it that trit_cell builds on."""
    cell = tools.layout.create_cell("trit_buffer")
    devices = {name: Transistor(tools, chosen.devices[name])
               for name in (*VDD_WELL, *SUBSTRATE, *ISLAND_PWELL, *ISLAND_NWELL)}
    tap_width = SPACING["Cnt.a"] + 2 * SPACING["Cnt.c"]
    ntap_height = SPACING["NBL.a"] - 2 * SPACING["NW.e"]

    # VDD well row
    x = SPACING["NW.c1"]
    for name in VDD_WELL:
        devices[name].put(x)
        x = snap(devices[name].right + SPACING["Act.b"])
    well_right = snap(devices[VDD_WELL[-1]].right + SPACING["NW.c1"])

    # substrate row
    x = snap(well_right + SPACING["NW.d1"])
    for name in SUBSTRATE:
        devices[name].put(x)
        x = snap(devices[name].right + SPACING["Act.b"])
    main_oxide = bounds(devices[name].oxide for name in (*VDD_WELL, *SUBSTRATE))

    # VDD tap under the VDD sources, on the far side from the island
    sources = [box for name in VDD_WELL for net, box in devices[name].strips_with_nets() if net == "VDD"]
    ntap_top = snap_down(main_oxide.bottom - SPACING["TGO.b"])
    ntap = pya.DBox(SPACING["NW.e"], ntap_top - snap(ntap_height), snap(max(box.right for box in sources)), ntap_top)
    vdd_rail, vdd_nbl = tap(tools, cell, "ntap1", ntap.left, ntap.top, ntap.width(), ntap.height())
    well = pya.DBox(0, snap_down(ntap.bottom - SPACING["NW.e"]), well_right,
                    max(devices[name].extent("NWell").top for name in VDD_WELL))
    vdd_buried = [box for box in (vdd_nbl, generated_nbl(well)) if box is not None]

    # island ring, clear of the substrate row and of the VDD well's n-well and nBuLay
    ring, nbl_inset = isolbox_geometry(tools)
    substrate_right = devices[SUBSTRATE[-1]].right
    ring_left = snap(max(substrate_right + SPACING["NW.d1"], substrate_right + SPACING["NBL.e"] - nbl_inset,
                         well.right + SPACING["NW.b1"], well.right + SPACING["NBL.d"] - nbl_inset,
                         *(box.right + SPACING["NBL.c"] - nbl_inset for box in vdd_buried),
                         *(box.right + SPACING["NBL.d"] for box in vdd_buried)))
    hole_left = ring_left + ring

    # Activ in the isolated p-well keeps clear of the ring's n-well and of the nBuLay's edge outside it.
    buried_edge = ring - nbl_inset
    tie_inset = snap(max(SPACING["NW.f"], SPACING["nmosi.c"], SPACING["nmosi.b"] - buried_edge))
    device_inset = snap(max(SPACING["NW.d1"], SPACING["nmosi.c"], SPACING["nmosi.b"] - buried_edge))

    # island row: p-well tap, N1 and N3, then P2 in n-well joined to the ring
    first = devices[ISLAND_PWELL[0]]
    oxide_side = first.left - first.oxide.left
    ptap_left = hole_left + tie_inset
    x = snap(max(ptap_left + tap_width + SPACING["TGO.b"] + oxide_side, hole_left + device_inset))
    for name in ISLAND_PWELL:
        devices[name].put(x)
        x = snap(devices[name].right + SPACING["Act.b"])
    band_left = snap(devices[ISLAND_PWELL[-1]].right + SPACING["NW.d1"])
    x = band_left + SPACING["NW.c1"]
    for name in ISLAND_NWELL:
        devices[name].put(x)
        x = snap(devices[name].right + SPACING["Act.b"])
    island_oxide = bounds(devices[name].oxide for name in (*ISLAND_PWELL, *ISLAND_NWELL))

    # ring's hole, its Activ clear of the island's thick oxide
    ring_activ_inset = SPACING["NW.e"]
    hole_right = snap(max(island_oxide.right + SPACING["TGO.b"] - ring_activ_inset,
                          max(devices[name].right for name in ISLAND_NWELL) + SPACING["NW.c1"]))
    hole_top = snap(max(device_inset, island_oxide.top + SPACING["TGO.b"] - ring_activ_inset))
    hole_bottom = snap_down(min(min(devices[name].bottom for name in ISLAND_PWELL) - device_inset,
                                island_oxide.bottom - SPACING["TGO.b"] + ring_activ_inset))

    # hole tall enough for the p-well tap's Activ and pSD areas
    implant = tap_width + 2 * SPACING["pSD.c1"]
    tie_length = snap(max(SPACING["Act.d"] / tap_width, SPACING["pSD.k"] / implant - 2 * SPACING["pSD.c1"]))
    hole_bottom = min(hole_bottom, hole_top - 2 * tie_inset - tie_length)
    outer = pya.DBox(ring_left, hole_bottom - ring, hole_right + ring, hole_top + ring)

    # isolbox, its rail along the ring's bottom, and P2's n-well
    isolbox = tools.pcell("isolbox", l=microns(outer.width()), w=microns(outer.height()), wellwidth=ISOLBOX_RING,
                          cont_ring="U")
    tools.place(cell, isolbox, hole_left, hole_bottom)
    centre = on_grid((hole_left + hole_right) / 2)
    below = pya.DBox(centre - GRID, outer.bottom, centre + GRID, hole_bottom).to_itype(tools.layout.dbu)
    mid_rail = (tools.region(isolbox, "Metal1", hole_left, hole_bottom) & pya.Region(below)).bbox().to_dtype(tools.layout.dbu)
    mid_rail = pya.DBox(hole_left, mid_rail.bottom, hole_right, mid_rail.top)
    tools.draw(cell, "NWell", pya.DBox(band_left, hole_bottom - ring / 2, hole_right + ring / 2, hole_top + ring / 2))

    # p-well tap, tied down to the ring's rail
    ptap_rail, _ = tap(tools, cell, "ptap1", ptap_left, hole_top - tie_inset, tap_width,
                       hole_top - hole_bottom - 2 * tie_inset)
    tools.draw(cell, "Metal1", pya.DBox(ptap_rail.left, mid_rail.bottom, ptap_rail.right, ptap_rail.bottom))

    # substrate tap under the substrate row
    vss_left, vss_right = snap(well.right + SPACING["NW.f"]), snap_down(ring_left - SPACING["NW.f"])
    vss_rail, _ = tap(tools, cell, "ptap1", vss_left, snap_down(main_oxide.bottom - SPACING["TGO.b"]),
                      vss_right - vss_left, tap_width)

    # transistors, wells, implant and thick oxide
    for device in devices.values():
        device.draw(cell)
    tools.draw(cell, "NWell", well)
    tools.draw(cell, "pSD", bounds(devices[name].extent("pSD") for name in VDD_WELL))
    tools.draw(cell, "ThickGateOx", main_oxide)
    tools.draw(cell, "ThickGateOx", island_oxide)

    # routing
    router = Router(tools, vias, cell, Router.buffer_tracks(vias))
    rails = {"VDD": vdd_rail, "VSS": vss_rail, "MID": mid_rail}
    for name in VDD_WELL:
        router.transistor(devices[name], {"VDD": vdd_rail})
    for name in SUBSTRATE:
        router.transistor(devices[name], {"VSS": vss_rail})
    for name in (*ISLAND_PWELL, *ISLAND_NWELL):
        router.transistor(devices[name], {"MID": mid_rail})
    router.tracks()
    ring_contacts(tools, cell, hole_left, hole_right, hole_top + ring / 2)

    # labels
    for net in BUFFER_TRACKS:
        router.label(net)
    for net, rail in rails.items():
        tools.label(cell, "Metal1", net, rail.center().x, rail.center().y)

    return cell, {"first": devices[VDD_WELL[0]], "well": well, "oxide": main_oxide, "ntap": ntap, "router": router,
                  "rails": rails}


def build_cell(tools, vias, chosen, buffer, places):
    """trit_cell: the buffer as placed, OUT tied to IN, and TN and TP on the buffer's VDD side."""
    cell = tools.layout.create_cell("trit_cell")
    tools.place(cell, buffer, 0, 0)
    tn, tp = Transistor(tools, chosen.devices["TN"]), Transistor(tools, chosen.devices["TP"])
    well, ntap, main_oxide = places["well"], places["ntap"], places["oxide"]

    # TP beside P1, and TN beyond TP's n-well
    def put(tp_right):
        tp.put(tp_right - (tp.right - tp.left))
        tn.put(snap_down(tp.extent("NWell").left - SPACING["NW.d1"]) - (tn.right - tn.left))
        return bounds((tn.oxide, tp.oxide))

    oxide = put(snap_down(places["first"].left - SPACING["Act.b"]))

    # Both move left when their oxide would reach down beside the VDD tap.
    if oxide.bottom < ntap.top + SPACING["TGO.b"] - GRID / 2 and oxide.right > ntap.left - SPACING["TGO.b"] + GRID / 2:
        oxide = put(snap_down(tp.right - (oxide.right - (ntap.left - SPACING["TGO.b"]))))
    tn.draw(cell)
    tp.draw(cell)

    # TP's n-well and the VDD well as one box, since a step in their bottom edge leaves the deck's derived nBuLay
    # a notch against the VDD tap's (NBL.b); and the thick oxide joined to the buffer's.
    tp_well = tp.extent("NWell")
    tools.draw(cell, "NWell", pya.DBox(tp_well.left, min(tp_well.bottom, well.bottom), well.right,
                                       max(tp_well.top, well.top)))
    tools.draw(cell, "ThickGateOx", oxide)
    if oxide.right < main_oxide.left:
        tools.draw(cell, "ThickGateOx", pya.DBox(oxide.right - GRID, max(oxide.bottom, main_oxide.bottom),
                                                 main_oxide.left + GRID, min(oxide.top, main_oxide.top)))

    # access pair on its tracks; X runs into the buffer's IN track
    buffer_router = places["router"]
    track_y = {net: buffer_router.track_y[on] for net, on in CELL_TRACKS.items()}
    router = Router(tools, vias, cell, track_y)
    router.transistor(tn, {})
    router.transistor(tp, {})
    in_low, _ = buffer_router.spans["IN"]
    out_low, _ = buffer_router.spans["OUT"]
    router.reach("X", in_low)

    # OUT tied to IN by a Metal3 jumper left of the access pair's columns
    jumper_x = on_grid(router.spans["X"][0] - 2 * vias.via2_metal3.width())
    router.reach("X", jumper_x)
    router.tracks()
    y_in, y_out = buffer_router.track_y["IN"], buffer_router.track_y["OUT"]
    half = SPACING["M2.a"] / 2
    tools.draw(cell, "Metal2", pya.DBox(router.spans["X"][0], y_out - half, out_low + SPACING["M2.a"], y_out + half))
    pad = vias.via2_metal3
    tools.draw(cell, "Metal3", pya.DBox(jumper_x + pad.left, min(y_in, y_out) + pad.bottom,
                                        jumper_x + pad.right, max(y_in, y_out) + pad.top))
    vias.place_via2(cell, jumper_x, y_in)
    vias.place_via2(cell, jumper_x, y_out)

    # labels
    for net in CELL_TRACKS:
        router.label(net)
    for net, rail in places["rails"].items():
        tools.label(cell, "Metal1", net, rail.center().x, rail.center().y)
    return cell


def write(layout, cell, folder):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    path = folder / f"{cell.name}.gds"
    layout.write(str(path), options)
    box = cell.dbbox()
    print(f"wrote {path}: {box.width():.3f} x {box.height():.3f} um, {box.area():.1f} um2")


def main(path, out):
    if not path or not out:
        raise LayoutError("run with -rd sizing=FILE -rd out=FOLDER")
    chosen = sizings.load(path)
    railed = [name for name in sizings.MOVABLE_BODIES if not chosen.body_at_mid(name)]
    if railed:
        raise LayoutError(f"{path}: the 'rail' body of {', '.join(railed)} is not drawn yet; "
                          "this layout draws only the mid-rail island")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    tools = Kit(layout)
    vias = Vias(tools)
    buffer, places = build_buffer(tools, vias, chosen)
    whole = build_cell(tools, vias, chosen, buffer, places)

    folder = pathlib.Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in (buffer, whole):
        write(layout, cell, folder)


main(globals().get("sizing"), globals().get("out"))

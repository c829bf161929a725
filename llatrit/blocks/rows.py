"""Small static CMOS cells of hv devices, laid out in the dense tile's row frame.

A cell's p devices stand in the tile's n-well row and its n devices in the substrate row, in the columns that its
order gives, on dense.py's strips, breaks and device templates, so that a cell abuts a row of tiles and mirrors
about its rails as the tiles do. Every net that joins two places, and every port, runs on one track along the
row, on Metal2 where it can and on Metal3 on the same slots where Metal2 runs out. Strips and gate contacts reach
their tracks on Metal1 at their own x, with a Via1 where they meet, and the tracks are found by a search that
keeps the p row's and the n row's Metal1 at one x apart. A cell wider than its end strips serve gets tap strips
between its columns, and a port may ask for its track to reach x where a Metal4 line above lands on it. A cell
that the frame cannot hold is refused with the nets that did not fit.
"""

import dataclasses
import functools
import math
import tomllib
from pathlib import Path

from .. import dense, kit, netlist as netlists, sizing as sizings
from ..floorplan import GRID, SPACING, Box, Drawing, PlanError, floor_grid, on_grid, snap, snap_down

KINDS = {"n": (kit.NMOS, "VSS"), "p": (kit.PMOS, "VDD")}
SUPPLIES = ("VDD", "VSS")
EDGES = ("left", "right")
TAPS = (None, *EDGES, "both")
PORT_KINDS = ("track", "metal3", "rail")
FRAME_SIZING = Path(__file__).resolve().parents[2] / "sizing" / "sized.toml"

# Every Via1 pad stands upright, so that it keeps the Metal1 space from a column at the next gate or strip.
VIA_PAD = dense.VIA_METAL1[::-1]
GATE_HALF = VIA_PAD[0]  # a gate's Metal1 column, as wide as the pads on it
STRIP_HALF = dense.STRIP_METAL_HALF
CONTACT_REACH = dense.CONTACT / 2 + dense.METAL1_ENDCAP  # Metal1 beyond a gate contact's centre, in y
GATE_LENGTH = snap(SPACING["M1.d"] / (2 * GATE_HALF))  # the shortest gate column, for the Metal1 area rule
STRIP_LENGTH = snap(SPACING["M1.d"] / (2 * STRIP_HALF))
VIA_SPACE = 0.22  # V1.b, V2.b and V3.b
VIA_PITCH = dense.VIA1_SIZE + VIA_SPACE
VIA3_SIZE = 0.19
METAL4_HALF = 0.10  # a Metal4 line as wide as M4.a, which encloses a Via3 by M4.c
TRACK_PITCH = SPACING["M2.a"] + SPACING["M2.b"]
TRACK_LENGTH = snap(SPACING["M2.d"] / SPACING["M2.a"])
TRACK_END = dense.VIA_METAL2[0]  # Metal2 beyond a track's last via
EDGE_SPACE = SPACING["M2.b"] / 2  # Metal2 kept from a cell's edge, half the space to a neighbour's
# steps of the track search before it gives up
SEARCH_STEPS = 200000
# the layers of the tracks, in the order the search takes them
METAL2, METAL3 = "Metal2", "Metal3"


class RoutingError(PlanError):
    """No choice of tracks routes the cell."""


class SlotError(RoutingError):
    """No slots pass through all the Metal3 ports' y."""


@dataclasses.dataclass(frozen=True)
class Device:
    """One transistor: kind n has its body on VSS and kind p on VDD; w is the total width of its ng fingers."""

    name: str
    kind: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    ng: int = 1

    @property
    def model(self):
        return KINDS[self.kind][0]

    @property
    def body(self):
        return KINDS[self.kind][1]

    @property
    def row(self):
        return 0 if self.kind == "p" else 1

    @property
    def finger(self):
        return on_grid(self.w / self.ng)

    @property
    def nets(self):
        return (self.drain, self.gate, self.source)


@dataclasses.dataclass(frozen=True)
class Port:
    """Where a port is labelled: on its track, on a Metal3 line at y across the left or right edge (or both, for a
    line that only passes through), or on its rail (VDD and VSS).

    A port on a track or a line may ask that its track reach a span, reach = (left, right), or the x of land,
    each measured from the cell's left edge (its pitch's, tap strip included), so that a Metal4 line above the
    cell can land on it through a Via3, a Metal3 pad and a Via2. The planner draws that stack at each x of land;
    over a span it keeps the track's Metal3 free for a stack that an assembly draws (landing). A reach beyond the
    devices widens the cell to the right."""

    on: str = "track"
    edge: str = None
    y: float = None
    reach: tuple = None
    land: tuple = ()

    def edges(self):
        return EDGES if self.edge == "both" else (self.edge,)


@dataclasses.dataclass(frozen=True)
class Frame:
    """The rows, rails and pitch of the cells in y: a dense.Geometry and the pitch's bottom and top."""

    place: dense.Geometry
    bottom: float
    top: float

    @property
    def low(self):
        """The lowest gate contact in the gap, Cnt.e over the n row."""
        return on_grid(self.place.n_top + dense.LOW_LEVEL)

    @property
    def high(self):
        return on_grid(self.place.p_bottom - dense.LOW_LEVEL)

    def heights(self):
        """The height of the p row and of the n row."""
        return (on_grid(self.place.p_top - self.place.p_bottom), on_grid(self.place.n_top - self.place.n_bottom))

    def span(self):
        """The lowest and the highest track: each Via1 pad M1.b from the rails, and each track half a track pitch
        inside the pitch, so that a neighbour mirrored about a rail keeps the Metal2 space."""
        low = max(self.place.vss_rail[1] + SPACING["M1.b"] + VIA_PAD[1], self.bottom + TRACK_PITCH / 2)
        high = min(self.place.vdd_rail[0] - SPACING["M1.b"] - VIA_PAD[1], self.top - TRACK_PITCH / 2)
        return snap(low), snap_down(high)


@functools.cache
def tile_frame(path=FRAME_SIZING):
    """The frame of the dense tile at a sizing, by default sizing/sized.toml's: the same rails, rows and pitch
    height, so that a cell abuts a row of tiles."""
    _, pitch, place = dense.plan_tile(sizings.load(path))
    return Frame(place, pitch.bottom, pitch.top)


def tracks(frame, anchors=()):
    """The y of the frame's Metal2 tracks, at least a track pitch apart: one through each anchor and as many as fit
    around them, or with no anchor as many as the span holds, centred in it."""
    low, high = frame.span()
    anchors = sorted(set(on_grid(y) for y in anchors))
    for y in anchors:
        if not low - 1e-9 <= y <= high + 1e-9:
            raise PlanError(f"a Metal3 port at y = {y:.3f} um lies outside the tracks' span, {low:.3f} to "
                            f"{high:.3f} um")
    for below, above in zip(anchors, anchors[1:]):
        if above - below < TRACK_PITCH - 1e-9:
            raise PlanError(f"Metal3 ports at y = {below:.3f} and {above:.3f} um are closer than the track pitch, "
                            f"{TRACK_PITCH:.2f} um")
    if not anchors:
        count = math.floor(round((high - low) / TRACK_PITCH, 6)) + 1
        start = on_grid(low + floor_grid((high - low - (count - 1) * TRACK_PITCH) / 2))
        return [on_grid(start + index * TRACK_PITCH) for index in range(count)]
    found = list(anchors)
    y = anchors[0] - TRACK_PITCH
    while y >= low - 1e-9:
        found.append(on_grid(y))
        y -= TRACK_PITCH
    y = anchors[-1] + TRACK_PITCH
    while y <= high + 1e-9:
        found.append(on_grid(y))
        y += TRACK_PITCH
    for below, above in zip(anchors, anchors[1:]):
        y = below + TRACK_PITCH
        while y <= above - TRACK_PITCH + 1e-9:
            found.append(on_grid(y))
            y += TRACK_PITCH
    return sorted(found)


# checks of the input

def number(where, value, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlanError(f"{where} must be a number in um, not {value!r}")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise PlanError(f"{where} = {value:g} um is not on the {1000 * GRID:g} nm grid")
    if low is not None and not low - 1e-9 <= value <= high + 1e-9:
        raise PlanError(f"{where} = {value:g} um is outside the model's range {low:g} to {high:g} um")
    return float(value)


def word(where, value):
    if not isinstance(value, str) or not value or any(character.isspace() for character in value):
        raise PlanError(f"{where} must be a name without spaces, not {value!r}")
    return value


def check_devices(name, devices, frame):
    """{name: Device}, each checked against the kit's ranges and the frame's rows."""
    found, lower = {}, set()
    heights = frame.heights()
    for device in devices:
        if not isinstance(device, Device):
            raise PlanError(f"{name}: {device!r} is not a Device")
        where = f"{name}: {device.name}"
        word(f"{name}: a device name", device.name)
        if "." in device.name:
            raise PlanError(f"{where}: a device name takes no '.', which names its fingers")
        if device.name.lower() in lower:
            raise PlanError(f"{name}: two devices are named {device.name} (names are compared without case)")
        lower.add(device.name.lower())
        if device.kind not in KINDS:
            raise PlanError(f"{where}: kind must be n or p, not {device.kind!r}")
        for role, net in zip(("drain", "gate", "source"), device.nets):
            word(f"{where}: {role}", net)
        if isinstance(device.ng, bool) or not isinstance(device.ng, int) or device.ng < 1:
            raise PlanError(f"{where}: ng must be a whole number from 1, not {device.ng!r}")
        number(f"{where}: l", device.l, *kit.LENGTH_RANGE[device.model])
        number(f"{where}: w", device.w)
        finger = device.w / device.ng
        number(f"{where}: w / ng", finger, *kit.WIDTH_RANGE)
        height = heights[device.row]
        if finger > height + 1e-9:
            raise PlanError(f"{where}: a finger {finger:g} um wide does not fit the frame's {device.kind} row, "
                            f"{height:.3f} um high; give it more fingers")
        found[device.name] = device
    if not found:
        raise PlanError(f"{name}: no devices")
    return found


def check_order(name, devices, order):
    """The order as a list of (p name or None, n name or None), each device in as many adjacent columns of its own
    row as it has fingers."""
    columns = []
    for index, column in enumerate(order):
        if not isinstance(column, (tuple, list)) or len(column) != 2:
            raise PlanError(f"{name}: column {index} must be a (p device, n device) pair, not {column!r}")
        pair = tuple(entry or None for entry in column)
        if pair == (None, None):
            raise PlanError(f"{name}: column {index} holds no device")
        for row, entry in enumerate(pair):
            if entry is None:
                continue
            if entry not in devices:
                raise PlanError(f"{name}: column {index} names {entry!r}, which is no device")
            if devices[entry].row != row:
                raise PlanError(f"{name}: column {index} puts the {devices[entry].kind} device {entry} in the "
                                f"{'p' if row == 0 else 'n'} row")
        columns.append(pair)
    for device in devices.values():
        places = [index for index, pair in enumerate(columns) if pair[device.row] == device.name]
        if not places:
            raise PlanError(f"{name}: {device.name} stands in no column")
        if places != list(range(places[0], places[0] + device.ng)):
            raise PlanError(f"{name}: {device.name} has {device.ng} finger{'s' * (device.ng > 1)}, so it takes "
                            f"{device.ng} adjacent column{'s' * (device.ng > 1)}, not columns "
                            f"{', '.join(map(str, places))}")
    return columns


def check_ports(name, devices, ports):
    used = {net for device in devices.values() for net in device.nets}
    found = {}
    for net, port in ports.items():
        word(f"{name}: a port", net)
        if not isinstance(port, Port) or port.on not in PORT_KINDS:
            raise PlanError(f"{name}: the port {net} must be a Port on {', '.join(PORT_KINDS)}, not {port!r}")
        if (port.on == "rail") != (net in SUPPLIES):
            raise PlanError(f"{name}: the port {net} is on {port.on}; VDD and VSS, and only they, are on their rails")
        if port.on == "metal3":
            if port.edge not in (*EDGES, "both"):
                raise PlanError(f"{name}: the Metal3 port {net} crosses the left, right or both edges, not "
                                f"{port.edge!r}")
            number(f"{name}: the Metal3 port {net}'s y", port.y)
            if net not in used and port.edge != "both":
                raise PlanError(f"{name}: the Metal3 port {net} joins no device, so it must cross both edges")
        elif net not in used and net not in SUPPLIES:
            raise PlanError(f"{name}: the port {net} joins no device")
        if port.reach is not None or port.land:
            if port.on == "rail" or net not in used:
                raise PlanError(f"{name}: the port {net} has no track of its own to reach or land on")
            if port.reach is not None:
                if not isinstance(port.reach, (tuple, list)) or len(port.reach) != 2:
                    raise PlanError(f"{name}: the port {net}'s reach is (left, right), not {port.reach!r}")
                left, right = (number(f"{name}: the port {net}'s reach", x) for x in port.reach)
                if not 0 <= left < right:
                    raise PlanError(f"{name}: the port {net}'s reach runs from left to right, from 0 on, not "
                                    f"{left:g} to {right:g} um")
            if not isinstance(port.land, (tuple, list)):
                raise PlanError(f"{name}: the port {net} lands at a list of x, not {port.land!r}")
            lands = sorted(number(f"{name}: the port {net}'s landing", x) for x in port.land)
            for first, second in zip(lands, lands[1:]):
                if second - first < VIA_PITCH - 1e-9:
                    raise PlanError(f"{name}: the port {net} lands at x = {first:g} and {second:g} um, closer than "
                                    f"the Via3 pitch, {VIA_PITCH:.2f} um")
        found[net] = port
    missing = [net for net in SUPPLIES if net not in found]
    if missing:
        raise PlanError(f"{name}: the bodies need {' and '.join(missing)} among the ports, on their rails")
    # Two lines that reach one edge overlap there, on whatever track each begins.
    lines = sorted((port.y, net) for net, port in found.items() if port.on == "metal3")
    for index, (y, net) in enumerate(lines):
        for other_y, other in lines[index + 1:]:
            edge = set(found[net].edges()) & set(found[other].edges())
            if edge and other_y - y < TRACK_PITCH - 1e-9:
                raise PlanError(f"{name}: the Metal3 lines of {net} and {other} at y = {y:.3f} and {other_y:.3f} um "
                                f"both cross the {' and '.join(sorted(edge))} edge closer than the track pitch, "
                                f"{TRACK_PITCH:.2f} um")
    return found


# device order

def finger_nets(device, finger, flipped):
    """(left, right) net of a finger: a device's fingers alternate source and drain, from its source, or from its
    drain when flipped."""
    first, second = (device.drain, device.source) if flipped else (device.source, device.drain)
    return (first, second) if finger % 2 == 0 else (second, first)


def strip_cost(pair, routed=()):
    """(blocked, crossed, bounds) of a strip's two nets. It is blocked where one row's net is the other row's rail
    (VDD in the n row, VSS in the p row), whose Metal1 must pass the other row's strip of another net; it is
    crossed where the two rows carry different signal nets, whose Metal1 then share its x. bounds counts the nets
    of routed whose track the strip bounds: a p net other than VDD over another net keeps its track above that
    net's Metal1, an n net other than VSS below."""
    p_net, n_net = pair
    if p_net is None or n_net is None or p_net == n_net:
        return 0, 0, 0
    bounds = int(p_net in routed and p_net != "VDD") + int(n_net in routed and n_net != "VSS")
    if p_net == "VSS" or n_net == "VDD":
        return 1, 0, bounds
    return 0, int(p_net not in SUPPLIES and n_net not in SUPPLIES), bounds


# the orders of orient's costs: as the planner has always turned devices, then with the fewest bounds on routed
# nets last, then with the fewest bounds before the fewest breaks
TURNS = ((0, 1, 2), (0, 1, 2, 3), (0, 3, 1, 2))


def routed_nets(devices, ports):
    """The nets that a cell likely routes on tracks: its ports, its gates and the nets of more than two of its
    fingers' strips. A stack's inner node has two and is left out."""
    counts = {}
    for device in devices.values():
        for finger in range(device.ng):
            for net in finger_nets(device, finger, False):
                counts[net] = counts.get(net, 0) + 1
    return {*ports, *(device.gate for device in devices.values()), *(net for net, count in counts.items() if count > 2)}


def orient(devices, columns, turn=0, routed=()):
    """The fingers of each column as dense.Placed devices, and the columns after which a break stands. Each
    device starts from its source or its drain, whichever gives the fewest blocked strips (strip_cost), then the
    fewest breaks, then the fewest crossed strips; turn 1 then takes the fewest bounds on the routed nets, and
    turn 2 the fewest bounds before the fewest breaks. Neighbours on one net share their strip."""
    slots = []
    for pair in columns:
        slot = []
        for row, entry in enumerate(pair):
            before = slots[-1][row] if slots else None
            if entry is None:
                slot.append(None)
            elif before is not None and before[0].name == entry:
                slot.append((before[0], before[1] + 1))
            else:
                slot.append((devices[entry], 0))
        slots.append(slot)
    order = TURNS[turn]

    def nets(slot, state, side):
        return [finger_nets(*entry, flip)[side] if entry else None for entry, flip in zip(slot, state)]

    def split(left, left_state, right, right_state):
        """Whether a break stands between two columns: a row whose nets differ there."""
        ends, starts = nets(left, left_state, 1), nets(right, right_state, 0)
        return any(end is not None and start is not None and end != start for end, start in zip(ends, starts))

    def boundary(left, left_state, right, right_state):
        """The costs, in the turn's order, of the strips between two columns."""
        ends, starts = nets(left, left_state, 1), nets(right, right_state, 0)
        if split(left, left_state, right, right_state):
            (blocked, crossed, bounds), (more, also, again) = strip_cost(ends, routed), strip_cost(starts, routed)
            costs = (blocked + more, 1, crossed + also, bounds + again)
        else:
            blocked, crossed, bounds = strip_cost([end if end is not None else start for end, start in
                                                   zip(ends, starts)], routed)
            costs = (blocked, 0, crossed, bounds)
        return tuple(costs[index] for index in order)

    def edge(slot, state, side):
        blocked, crossed, bounds = strip_cost(nets(slot, state, side), routed)
        return tuple((blocked, 0, crossed, bounds)[index] for index in order)

    def add(first, second):
        return tuple(a + b for a, b in zip(first, second))

    def states(slot):
        flips = [(False, True) if entry else (False,) for entry in slot]
        return [(p, n) for p in flips[0] for n in flips[1]]

    # the least cost up to each column, for each flip of its two devices
    best = [{state: (edge(slots[0], state, 0), None) for state in states(slots[0])}]
    for index in range(1, len(slots)):
        found = {}
        for state in states(slots[index]):
            for before, (cost, _) in best[-1].items():
                if any(slots[index][row] and slots[index][row][1] > 0 and state[row] != before[row] for row in (0, 1)):
                    continue
                total = add(cost, boundary(slots[index - 1], before, slots[index], state))
                if state not in found or total < found[state][0]:
                    found[state] = (total, before)
        best.append(found)
    last = len(slots) - 1
    state = min(best[-1], key=lambda key: add(best[-1][key][0], edge(slots[last], key, 1)))
    chosen = [state]
    for index in range(last, 0, -1):
        state = best[index][state][1]
        chosen.append(state)
    chosen.reverse()

    placed, breaks = [], []
    for index, (slot, state) in enumerate(zip(slots, chosen)):
        if index and split(slots[index - 1], chosen[index - 1], slot, state):
            breaks.append(index - 1)
        pair = []
        for row, (entry, flip) in enumerate(zip(slot, state)):
            if entry is None:
                pair.append(None)
                continue
            device, finger = entry
            left, right = finger_nets(device, finger, flip)
            name = device.name if device.ng == 1 else f"{device.name}.{finger + 1}"
            pair.append(dense.Placed(name, device.model, device.finger, device.l, left, right, row, index))
        placed.append(pair)
    return placed, breaks


# tap strips

# from a tap strip's edge to the far edge of the farthest Activ it serves: dense.strip_reach() is the width of a
# row of tiles that one strip serves, whose last Activ stops EDGE - STRIP_HALF short of its edge
STRIP_SERVES = dense.strip_reach() - (dense.EDGE - dense.STRIP_HALF)


def served(runs, left, right):
    """(missed, farthest): the devices with a part of their Activ that neither tap strip serves, the one whose
    edge is at left and the one whose edge is at right (either may be None), and the farthest that any part of an
    Activ lies from the nearer strip. runs is [(device, first x, last x)] of each finger's Activ."""
    left = -math.inf if left is None else left
    right = math.inf if right is None else right
    missed, farthest = set(), 0.0
    for device, first, last in runs:
        # the part farthest from both strips
        if math.isinf(left):
            point = first
        elif math.isinf(right):
            point = last
        else:
            point = min(max((left + right) / 2, first), last)
        far = min(point - left, right - point)
        farthest = max(farthest, far)
        if far > STRIP_SERVES + 1e-9:
            missed.add(device)
    return sorted(missed), farthest


def cuts_of(columns):
    """The columns after which a tap strip may stand: no device has fingers on both sides."""
    return [index for index in range(len(columns) - 1)
            if all(columns[index][row] is None or columns[index][row] != columns[index + 1][row] for row in (0, 1))]


def arrange(name, devices, columns, tap, turn=0, routed=()):
    """(placed, breaks, cuts): the devices oriented as orient does, and the columns after which an inner tap strip
    stands in a break. A cell that the strips at its ends, tap, cannot serve gets the fewest inner strips that
    serve every device, at column boundaries where both rows break if they can, else with a break forced there,
    then with the least distance from a device to its nearer strip."""
    placed, breaks = orient(devices, columns, turn, routed)
    ends = (tap in ("left", "both"), tap in ("right", "both"))
    whole = dense.Rows.of(placed, breaks)
    runs = [[(device.name.split(".")[0], whole.strips[device.left] - dense.STRIP_HALF,
              whole.strips[device.right] + dense.STRIP_HALF) for device in pair if device is not None]
            for pair in whole.columns]

    @functools.cache
    def part(first, last):
        """served() of columns first to last with strips beyond both ends, or at the cell's own ends as tap has
        them. A break at each end moves the columns apart but not within themselves."""
        left = min(whole.strips[device.left] for device in whole.columns[first] if device is not None)
        right = max(whole.strips[device.right] for device in whole.columns[last] if device is not None)
        return served([run for column in runs[first:last + 1] for run in column],
                      on_grid(left - dense.EDGE) if ends[0] or first > 0 else None,
                      on_grid(right + dense.EDGE) if ends[1] or last < len(columns) - 1 else None)

    if tap is None or not part(0, len(columns) - 1)[0]:
        return placed, breaks, ()

    # best[first]: (strips, forced breaks, farthest, cut) of the columns from first on, with a strip before first
    cuts = cuts_of(columns)
    best = {}
    for first in reversed([0, *(cut + 1 for cut in cuts)]):
        options = []
        missed, farthest = part(first, len(columns) - 1)
        if not missed:
            options.append((0, 0, farthest, None))
        for cut in cuts:
            if cut < first or cut + 1 not in best:
                continue
            missed, farthest = part(first, cut)
            if not missed:
                strips, forced, beyond, _ = best[cut + 1]
                options.append((strips + 1, forced + (cut not in breaks), max(farthest, beyond), cut))
        if options:
            best[first] = min(options, key=lambda option: option[:3])
    if 0 not in best:
        starts = [0, *(cut + 1 for cut in cuts)]
        missed = sorted({device for first, last in zip(starts, [*cuts, len(columns) - 1])
                         for device in part(first, last)[0]})
        raise PlanError(f"{name}: no tap strips between its columns keep {', '.join(missed)} within "
                        f"{STRIP_SERVES:.3f} um of one (LU.a, LU.b)")

    chosen, first = [], 0
    while best[first][3] is not None:
        chosen.append(best[first][3])
        first = best[first][3] + 1
    return placed, sorted({*breaks, *chosen}), tuple(chosen)

# Metal1 columns

@dataclasses.dataclass(frozen=True)
class Item:
    """One Metal1 column: a strip's (base is its own Metal1, bottom and top), a strip pair's through the gap, or a
    gate contact's. side is the row whose space it takes at its x, or both. A split gate's contact sits on a
    fixed level; any other gate's follows its track within the gap."""

    net: str
    x: float
    side: str
    base: tuple = None
    column: int = None
    contact: float = None

    @property
    def gate(self):
        return self.column is not None


def contact_level(item, target, frame):
    if item.contact is not None:
        return item.contact
    if target == "VDD":
        return frame.high
    if target == "VSS":
        return frame.low
    if target is None:
        return on_grid((frame.low + frame.high) / 2)
    return min(max(target, frame.low), frame.high)


def reach(item, target, frame):
    """(bottom, top) of an item's Metal1 that reaches target: a track's y, a rail (VDD or VSS), or None for a net
    that joins nothing else. A short column grows to the Metal1 area rule away from the gap."""
    place = frame.place
    if item.gate:
        contact = contact_level(item, target, frame)
        bottom, top, least = contact - CONTACT_REACH, contact + CONTACT_REACH, GATE_LENGTH
    else:
        (bottom, top), least = item.base, STRIP_LENGTH
    if target == "VDD":
        top = max(top, place.vdd_rail[0])
    elif target == "VSS":
        bottom = min(bottom, place.vss_rail[1])
    elif target is not None:
        bottom, top = min(bottom, target - VIA_PAD[1]), max(top, target + VIA_PAD[1])
    short = on_grid(least - (top - bottom))
    if short > 0:
        if item.side == "p":
            top += short
        elif item.side == "n":
            bottom -= short
        else:
            bottom -= floor_grid(short / 2)
            top += short - floor_grid(short / 2)
    return on_grid(bottom), on_grid(top)


def apart(top_item, top_target, bottom_item, bottom_target, frame):
    """Whether the p side's column stays M1.b over the n side's at one x."""
    return reach(top_item, top_target, frame)[0] - reach(bottom_item, bottom_target, frame)[1] >= SPACING["M1.b"] - 1e-9


def items_of(rows, owner, metal, frame):
    """Every Metal1 column of the rows: one for each strip, or one for a strip pair on one net, and one for each
    gate contact, or two where a column's gates differ."""
    found = []
    for index, x in enumerate(rows.strips):
        p_net, n_net = rows.nets[0][index], rows.nets[1][index]
        if p_net is not None and p_net == n_net:
            found.append(Item(p_net, x, "both", (metal[(1, index)][0], metal[(0, index)][1])))
            continue
        if p_net is not None:
            found.append(Item(p_net, x, "p", metal[(0, index)]))
        if n_net is not None:
            found.append(Item(n_net, x, "n", metal[(1, index)]))
    for column, pair in enumerate(rows.columns):
        x = rows.gate_x(column)
        gates = [owner[device.name].gate if device is not None else None for device in pair]
        if None not in gates and gates[0] != gates[1]:
            found.append(Item(gates[0], x, "p", column=column, contact=frame.high))
            found.append(Item(gates[1], x, "n", column=column, contact=frame.low))
        else:
            found.append(Item(gates[0] or gates[1], x, "both", column=column))
    return found


# tracks

def interval(xs, block):
    """A net's Metal2 from its first via to its last, grown to the Metal2 area rule inside the block."""
    return stretch(xs, block.left, block.right)


def stretch(xs, low, high):
    """A line from its first via to its last, grown to the area rule, half the space inside low and high."""
    left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
    short = TRACK_LENGTH - (right - left)
    if short > 1e-9:
        left, right = left - short / 2, right + short / 2
        inside = (low + EDGE_SPACE, high - EDGE_SPACE)
        if left < inside[0]:
            left, right = inside[0], inside[0] + TRACK_LENGTH
        if right > inside[1]:
            left, right = inside[1] - TRACK_LENGTH, inside[1]
    return on_grid(snap_down(left)), on_grid(snap(right))


def density(spans):
    """(count, x, nets) at the x where most nets' tracks overlap."""
    best = (0, None, [])
    for x in sorted({left for left, _ in spans.values()}):
        here = sorted(net for net, (left, right) in spans.items()
                      if left <= x + 1e-9 and x - 1e-9 <= right + SPACING["M2.b"])
        if len(here) > best[0]:
            best = (len(here), x, here)
    return best


def near(first, second, space=SPACING["M2.b"]):
    """Whether two (left, right) spans on one track come within the space of each other."""
    return first[0] < second[1] + space - 1e-9 and second[0] < first[1] + space - 1e-9


def metal3_boxes(taken, y):
    """The Metal3 boxes of a track at y, taken as (metal2 spans, metal3 spans, boxes off the track)."""
    return [Box(left, on_grid(y - dense.METAL3_HALF), right, on_grid(y + dense.METAL3_HALF))
            for left, right in taken[1]] + list(taken[2])


def clash(taken, y, other, other_y):
    """Whether two nets' tracks, each (metal2 spans, metal3 spans, Metal3 boxes off the track) at its y, bring
    their Metal2 or Metal3 within the space: spans on one track, and any Metal3 that a box reaches."""
    if y == other_y and any(near(first, second) for layer in (0, 1) for first in taken[layer]
                            for second in other[layer]):
        return True
    if not taken[2] and not other[2]:
        return False
    return any(distance(box, shape) < SPACING["M2.b"] - 1e-9 for box in metal3_boxes(taken, y)
               for shape in metal3_boxes(other, other_y) if box in taken[2] or shape in other[2])


def assign(name, routed, spans, levels, items, sites, fixed, anchored, frame, occupy, layers=(METAL2,), lines=(),
           bends=None):
    """{net: (y, layer)}, a track for each routed net. A net may take a track where, at each x that it shares with
    another net's column, the two columns stay M1.b apart, and where the Metal2 and Metal3 that it takes there,
    occupy(net, y, layer) as (metal2 spans, metal3 spans, Metal3 boxes off the track), keep their spaces from
    every other net's and from the fixed Metal3 lines, [(net, box)]. The search takes the net with the fewest
    tracks left first, and each net's tracks in order of layers, then of the Metal1 they add and, for a net whose
    line bends to its y in bends, the length of the bend."""
    bends = bends or {}
    held = " and ".join(f"{len(levels)} {layer}" for layer in layers)
    kinds = "Metal1 and Metal2" if layers == (METAL2,) else "Metal1, Metal2 and Metal3"
    domains = {}
    pairs = []  # (top item, bottom item) of two routed nets at one x
    for net in routed:
        domains[net] = [(y, layer) for layer in layers for y in ([anchored[net]] if net in anchored else levels)]
    blockers = {net: [] for net in domains}
    for top, bottom in sites:
        top_routed, bottom_routed = top.net in domains, bottom.net in domains
        if top_routed and bottom_routed:
            pairs.append((top, bottom))
        elif top_routed or bottom_routed:
            net, other, row = (top.net, bottom.net, "n") if top_routed else (bottom.net, top.net, "p")
            kept = [(y, layer) for y, layer in domains[net]
                    if (apart(top, y, bottom, fixed[other], frame) if top_routed
                        else apart(top, fixed[other], bottom, y, frame))]
            if len(kept) < len(domains[net]):
                blockers[net].append(f"the Metal1 of {other} from the {row} row at x = {top.x:.3f} um")
            domains[net] = kept
        elif not apart(top, fixed[top.net], bottom, fixed[bottom.net], frame):
            raise RoutingError(f"{name}: at x = {top.x:.3f} um the Metal1 of {top.net} from the p row and of "
                            f"{bottom.net} from the n row would meet")
    for net in domains:
        kept = []
        for y, layer in domains[net]:
            boxes = metal3_boxes(occupy(net, y, layer), y)
            hit = [(line_net, line) for line_net, line in lines
                   if any(distance(box, line) < SPACING["M2.b"] - 1e-9 for box in boxes)]
            if hit:
                blockers[net] += [f"the Metal3 line of {line_net} at y = {line.center_y:.3f} um"
                                  for line_net, line in hit]
            else:
                kept.append((y, layer))
        domains[net] = kept
    for net, domain in domains.items():
        if not domain:
            raise RoutingError(f"{name}: {net} reaches no {' or '.join(layers)} track past "
                            f"{', '.join(dict.fromkeys(blockers[net]))}")

    # the slots that a Metal3 track may take at the densest x, clear of the lines that pass through
    count, x, nets = density(spans)
    free = {layer: list(levels) for layer in layers}
    if METAL3 in free and x is not None:
        free[METAL3] = [y for y in levels if not any(
            distance(Box(x, on_grid(y - dense.METAL3_HALF), x, on_grid(y + dense.METAL3_HALF)), line)
            < SPACING["M2.b"] - 1e-9 for _, line in lines)]
    if count > sum(len(ys) for ys in free.values()):
        there = " and ".join(f"{len(ys)} {layer}" for layer, ys in free.items())
        raise RoutingError(f"{name}: {count} nets cross x = {x:.3f} um ({', '.join(nets)}), but the frame holds "
                        f"{there} tracks there")

    facing = {net: [] for net in domains}
    for top, bottom in pairs:
        facing[top.net].append((top, bottom))
        facing[bottom.net].append((top, bottom))
    net_items = {net: [item for item in items if item.net == net] for net in domains}
    taken = {(net, choice): occupy(net, *choice) for net in domains for choice in domains[net]}

    def crossing(net, other):
        """Whether some track of each of two nets brings their Metal2 or Metal3 within the space."""
        return any(clash(taken[(net, choice)], choice[0], taken[(other, other_choice)], other_choice[0])
                   for choice in domains[net] for other_choice in domains[other])

    # Nets whose spans meet are neighbours, as are those that a track's Metal3 or a Metal1 column brings together.
    neighbours = {net: {other for other in domains if other != net and near(spans[net], spans[other])}
                  for net in domains}
    for net in domains:
        neighbours[net] |= {other for other in domains if other != net and crossing(net, other)}
    for top, bottom in pairs:
        neighbours[top.net].add(bottom.net)
        neighbours[bottom.net].add(top.net)

    def consistent(net, choice, other, other_choice):
        (y, _), (other_y, _) = choice, other_choice
        if clash(taken[(net, choice)], y, taken[(other, other_choice)], other_y):
            return False
        for top, bottom in facing[net]:
            if other in (top.net, bottom.net):
                top_y, bottom_y = (y, other_y) if top.net == net else (other_y, y)
                if not apart(top, top_y, bottom, bottom_y, frame):
                    return False
        return True

    # each net's tracks pruned to those that some track of every neighbour allows (arc consistency)
    queue = [(net, other) for net in domains for other in sorted(neighbours[net])]
    while queue:
        net, other = queue.pop()
        kept = [choice for choice in domains[net]
                if any(consistent(net, choice, other, other_choice) for other_choice in domains[other])]
        if len(kept) < len(domains[net]):
            if not kept:
                raise RoutingError(f"{name}: no two tracks for {net} and {other} keep their {kinds} apart")
            domains[net] = kept
            queue += [(third, net) for third in sorted(neighbours[net]) if third != other]

    def added(net, y):
        """The Metal1 that the net's columns take to reach y."""
        return sum(top - bottom for bottom, top in (reach(item, y, frame) for item in net_items[net]))

    # Where Metal2 runs out, the longest of the nets at the densest x try Metal3 first: their vias lie far apart,
    # which leaves the Metal2 between them to the shorter nets. Any that Metal2 can take afterwards moves back.
    order = {net: layers for net in domains}
    excess = count - len(levels)
    if len(layers) > 1 and excess > 0:
        for net in sorted(nets, key=lambda net: (spans[net][0] - spans[net][1], net))[:excess]:
            order[net] = layers[::-1]

    def preference(net, choice):
        bend = abs(choice[0] - bends[net]) if net in bends else 0.0
        return order[net].index(choice[1]), added(net, choice[0]) + bend, choice[0]

    chosen = {}
    steps = 0

    def allowed(net):
        return [choice for choice in domains[net]
                if all(consistent(net, choice, other, chosen[other]) for other in neighbours[net] if other in chosen)]

    def search(group):
        """A track for each net of a group, the net with the fewest tracks left first."""
        nonlocal steps
        steps += 1
        if steps > SEARCH_STEPS:
            raise RoutingError(f"{name}: the track search stopped after {SEARCH_STEPS} steps without placing "
                            f"{', '.join(sorted(net for net in group if net not in chosen))}")
        left = [net for net in group if net not in chosen]
        if not left:
            return True
        options = {net: allowed(net) for net in left}
        net = min(left, key=lambda net: (len(options[net]), spans[net][0], net))
        for choice in sorted(options[net], key=lambda choice: preference(net, choice)):
            chosen[net] = choice
            if search(group):
                return True
            del chosen[net]
        return False

    # Nets that no constraint joins are placed apart, so that a net that fits nowhere is not retried against
    # every choice of the others.
    seen = set()
    for start in sorted(domains, key=lambda net: spans[net][0]):
        if start in seen:
            continue
        group, stack = [], [start]
        while stack:
            net = stack.pop()
            if net not in seen:
                seen.add(net)
                group.append(net)
                stack += sorted(neighbours[net] - seen)
        if not search(group):
            raise RoutingError(f"{name}: no choice of the frame's {held} tracks keeps apart the {kinds} of "
                            f"{', '.join(sorted(group))}")

    # a net left on Metal3 moves to Metal2 where the tracks chosen around it allow
    for net in sorted(chosen, key=lambda net: spans[net][0]):
        if chosen[net][1] != METAL2:
            before = chosen.pop(net)
            better = [choice for choice in allowed(net) if choice[1] == METAL2]
            chosen[net] = min(better, key=lambda choice: preference(net, choice)) if better else before
    return dict(chosen)


# the plan

@dataclasses.dataclass
class Plan:
    """A planned cell: its drawing and pitch (with its tap strips, if any), the block's own pitch without the end
    strips, the rows, each routed net's track y, the slots' y, the terminals: (net, layer, x, y) of each strip,
    gate and rail, each routed net's layer, the box of each tap strip, and the (left, right) of each routed net's
    track on its layer."""

    drawing: Drawing
    pitch: Box
    block: Box
    rows: dense.Rows
    tracks: dict
    levels: list
    terminals: list
    layers: dict = dataclasses.field(default_factory=dict)
    strips: list = dataclasses.field(default_factory=list)
    spans: dict = dataclasses.field(default_factory=dict)

    def landing(self, net, x):
        """A Drawing of the stack that lands a Metal4 line on the net's track x um from the cell's left edge,
        which must lie within the port's reach, for an assembly to place with the cell."""
        drawing = Drawing(f"{self.drawing.name}_{net}_landing")
        landing(drawing, on_grid(self.pitch.left + x), self.tracks[net], self.layers[net], self.block, self.pitch)
        return drawing

    def on(self, layer):
        """The routed nets whose tracks run on the layer."""
        return sorted(net for net, found in self.layers.items() if found == layer)


def plan(name, devices, order, ports, tap=None, frame=None, tile_edge=None, metal3=True):
    """(drawing, pitch) of a cell; see plan_cell."""
    found = plan_cell(name, devices, order, ports, tap, frame, tile_edge, metal3)
    return found.drawing, found.pitch


def metal2_pads(xs, block):
    """(left, right) of pads along a track, as the Metal2 under a Metal3 track: one at each via, grown to the area
    rule, and pads closer than the space merged into one."""
    pads = []
    for x in sorted(xs):
        left, right = interval([x], block)
        if pads and left < pads[-1][1] + SPACING["M2.b"] - 1e-9:
            pads[-1] = (min(pads[-1][0], left), max(pads[-1][1], right))
        else:
            pads.append((left, right))
    return pads


def edge_via(span, port):
    """The x of a Metal3 port's Via2 on its Metal2 track: at the track's end nearest the edge."""
    left, right = span
    return on_grid(left + TRACK_END) if port.edge == "left" else on_grid(right - TRACK_END)


def to_edges(ends, port, pitch):
    """A Metal3 line's (left, right) carried to the port's edges, at least as long as the Metal3 area rule."""
    left, right = ends
    if port.edge in ("left", "both"):
        left, right = pitch.left, max(right, on_grid(pitch.left + TRACK_LENGTH))
    if port.edge in ("right", "both"):
        left, right = min(left, on_grid(pitch.right - TRACK_LENGTH)), pitch.right
    return left, right


def landing(drawing, x, y, layer, block, pitch, pad=True):
    """Where a Metal4 line above a cell lands on a track of the layer at (x, y): a Via3 on a Metal4 pad grown to
    the area rule along the line, inside the pitch, and on a Metal2 track a Via2 and, unless pad is False, a
    Metal3 pad under it."""
    if layer == METAL2:
        dense.square(drawing, "Via2", x, y, dense.VIA2_SIZE)
        if pad:
            left, right = interval([x], block)
            drawing.box("Metal3", Box(left, on_grid(y - dense.METAL3_HALF), right, on_grid(y + dense.METAL3_HALF)))
    dense.square(drawing, "Via3", x, y, VIA3_SIZE)
    bottom, top = stretch([y], pitch.bottom, pitch.top)
    drawing.box("Metal4", Box(on_grid(x - METAL4_HALF), bottom, on_grid(x + METAL4_HALF), top))


def plan_cell(name, devices, order, ports, tap=None, frame=None, tile_edge=None, metal3=True):
    """A cell of devices (Device) in the row frame, by default the tile's (tile_frame). order lists the columns
    from left to right as (p device, n device) pairs, either None; a device of ng fingers names ng adjacent
    columns. ports is {net: Port}. tap puts a tap strip at the left or right end, at both, or none; a cell with
    wider than its end strips serve gets more between its columns (arrange). tile_edge names the edge, if
    any, that abuts the shared MID and VSS edge of a trit tile, whose strip reaches past its pitch: the cell keeps
    a whole diffusion break from it there, not half of one, and no strip.

    Each routed net takes a Metal2 track, on slots that pass through each Metal3 port's y. Where no choice of
    Metal2 tracks fits, the devices are turned again with fewer bounds on the tracks (orient's turns), and then
    the slots are spread evenly over the frame, as many as fit, with each Metal3 port's line bent from its
    track to its y near the edge. Where all that fails, and metal3 is set, a net may take a Metal3 track on one
    of the same slots instead, reached at each of its places through a Via1, a Metal2 pad and a Via2, in each of
    those ways. A cell that none of these routes is refused with the reason that the first turn gave on every
    layer with the slots through the ports, or with the lines bent where no slots pass through them all.
    Returns a Plan."""
    frame = frame or tile_frame()
    place = frame.place
    word("a cell name", name)
    if tap not in TAPS or tile_edge not in (None, *EDGES):
        raise PlanError(f"{name}: tap is left, right, both or None and tile_edge left, right or None, not {tap!r} "
                        f"and {tile_edge!r}")
    if tile_edge is not None and tap in (tile_edge, "both"):
        raise PlanError(f"{name}: a tap strip cannot abut a tile's shared MID and VSS edge; put it at the other end")
    devices = check_devices(name, devices, frame)
    columns = check_order(name, devices, order)
    ports = check_ports(name, devices, ports)
    layers = (METAL2, METAL3) if metal3 else (METAL2,)
    lines = any(port.on == "metal3" for port in ports.values())
    refusals = {}
    for allowed in dict.fromkeys(((METAL2,), layers)):
        for bent in (False, True)[:1 + lines]:
            for turn in range(len(TURNS)):
                try:
                    return build(name, devices, columns, ports, tap, frame, tile_edge, turn, allowed, bent)
                except RoutingError as error:
                    if (turn, allowed) == (0, layers):
                        refusals[bent] = error
    # Ports too close for slots through them all are refused for what stops their lines bending.
    raise refusals[True] if isinstance(refusals[False], SlotError) else refusals[False]


def build(name, devices, columns, ports, tap, frame, tile_edge, turn, allowed, bent=False):
    """plan_cell's Plan for checked devices, columns and ports, the devices turned as orient's turn has them, on
    tracks of the allowed layers, and on slots through the Metal3 ports' y or, bent, spread evenly."""
    place = frame.place

    # devices, with a tap strip in each widened break of cuts
    placed, breaks, cuts = arrange(name, devices, columns, tap, turn, routed_nets(devices, ports) if turn else ())
    rows = dense.Rows.of(placed, breaks, {cut: dense.STRIP_WIDTH for cut in cuts})
    owner = {finger.name: devices[finger.name.split(".")[0]] for pair in placed for finger in pair
             if finger is not None}
    inner = [on_grid(max(rows.strips[device.right] for device in rows.columns[cut] if device is not None)
                     + dense.EDGE) for cut in cuts]
    drawing = Drawing(name)
    activs, metal = dense.draw_devices(drawing, rows, place, [on_grid(x + dense.STRIP_WIDTH / 2) for x in inner])
    margins = [dense.BREAK if tile_edge == edge else dense.EDGE for edge in EDGES]
    block = Box(on_grid(rows.strips[0] - margins[0]), frame.bottom, on_grid(rows.strips[-1] + margins[1]), frame.top)

    # the x that ports reach and land at, from the cell's left edge; the block grows to hold the farthest
    origin = on_grid(block.left - (dense.STRIP_WIDTH if tap in ("left", "both") else 0.0))
    lands = {net: [on_grid(origin + x) for x in port.land] for net, port in ports.items() if port.land}
    reaches = {net: [on_grid(origin + x) for x in port.reach] for net, port in ports.items() if port.reach}
    wanted = {net: [*lands.get(net, ()), *reaches.get(net, ())] for net in {*lands, *reaches}}
    first = on_grid(block.left + EDGE_SPACE + TRACK_END)
    for net, xs in sorted(wanted.items()):
        if min(xs) < first - 1e-9:
            raise PlanError(f"{name}: the port {net} reaches x = {min(xs) - origin:.3f} um from the cell's left "
                            f"edge, short of {first - origin:.3f} um, where a track can begin")
    last = max([x for xs in wanted.values() for x in xs], default=-math.inf)
    if last + TRACK_END + EDGE_SPACE > block.right + 1e-9:
        block = Box(block.left, block.bottom, on_grid(last + TRACK_END + EDGE_SPACE), block.top)
    strip_xs = [*([on_grid(block.left - dense.STRIP_WIDTH)] if tap in ("left", "both") else []), *inner,
                *([block.right] if tap in ("right", "both") else [])]
    pitch = Box(min([block.left, *strip_xs]), block.bottom,
                max([block.right, *(on_grid(x + dense.STRIP_WIDTH) for x in strip_xs)]), block.top)

    # nets: the rails, those that join two places or are ports (on tracks), and the rest (alone)
    items = items_of(rows, owner, metal, frame)
    places = {}
    for item in items:
        places.setdefault(item.net, set()).add(item.x)
    routed = [net for net in places if net not in SUPPLIES and (len(places[net]) > 1 or net in ports)]
    fixed = {net: (net if net in SUPPLIES else None) for net in places if net not in routed}
    anchored = {net: on_grid(port.y) for net, port in ports.items() if port.on == "metal3" and net in places}
    bends = {}
    if bent:
        bends, anchored = anchored, {}
    # Ports too close for slots through both are routed with their lines bent.
    try:
        levels = tracks(frame, anchored.values())
        for y in bends.values():
            tracks(frame, [y])
    except PlanError as error:
        raise (RoutingError if bent else SlotError)(str(error)) from None
    spans = {net: interval([*places[net], *wanted.get(net, ())], block) for net in routed}
    by_x = {}
    for item in items:
        by_x.setdefault(item.x, []).append(item)
    sites = []
    for x, here in by_x.items():
        if len(here) == 2:
            top, bottom = sorted(here, key=lambda item: item.side != "p")
            if top.net != bottom.net:
                sites.append((top, bottom))
    # lines that pass through, joining no device
    lines = [(net, Box(pitch.left, on_grid(port.y - dense.METAL3_HALF), pitch.right,
                       on_grid(port.y + dense.METAL3_HALF)))
             for net, port in ports.items() if port.on == "metal3" and net not in places]

    def bend(net, y):
        """The Metal3 from a track at y to its port's line elsewhere: a jog at the track's end nearest the edge, from
        y to the line, and the line from there to the edge."""
        port = ports[net]
        x = edge_via(spans[net], port)
        jog = Box(on_grid(x - dense.VIA_METAL3[0]), on_grid(min(y, port.y) - dense.METAL3_HALF),
                  on_grid(x + dense.VIA_METAL3[0]), on_grid(max(y, port.y) + dense.METAL3_HALF))
        left, right = to_edges((jog.left, jog.right), port, pitch)
        return jog, Box(left, on_grid(port.y - dense.METAL3_HALF), right, on_grid(port.y + dense.METAL3_HALF))

    @functools.cache
    def occupy(net, y, layer):
        """(metal2 spans, metal3 spans, Metal3 boxes off the track) of a net's track at y on the layer: a Metal2
        track and, for a Metal3 port, the line from its Via2 to the edge; or a Metal3 track, carried to a port's
        edge, over Metal2 pads. A port's line away from y bends to it (bend)."""
        port = ports.get(net)
        if net in bends and abs(y - bends[net]) > 1e-9:
            boxes = bend(net, y)
            if layer == METAL3:
                return tuple(metal2_pads(places[net], block)), (spans[net],), boxes
            metal3 = metal2_pads(lands.get(net, ()), block)
            if net in reaches:
                metal3.append((interval(reaches[net][:1], block)[0], interval(reaches[net][1:], block)[1]))
            return (spans[net],), tuple(metal3), boxes
        edge = port is not None and port.on == "metal3"
        if layer == METAL2:
            metal3 = []
            if edge:
                x = edge_via(spans[net], port)
                metal3.append(to_edges((on_grid(x - dense.VIA_METAL3[0]), on_grid(x + dense.VIA_METAL3[0])), port,
                                       pitch))
            # the Metal3 pads of the landings, and over a reach the pads of any landing within it
            metal3 += metal2_pads(lands.get(net, ()), block)
            if net in reaches:
                metal3.append((interval(reaches[net][:1], block)[0], interval(reaches[net][1:], block)[1]))
            return (spans[net],), tuple(metal3), ()
        return tuple(metal2_pads(places[net], block)), (to_edges(spans[net], port, pitch) if edge else spans[net],), ()

    routes = assign(name, routed, spans, levels, items, sites, fixed, anchored, frame, occupy, allowed, lines, bends)
    chosen = {net: y for net, (y, _) in routes.items()}
    layers = {net: layer for net, (_, layer) in routes.items()}
    target = {**fixed, **chosen}

    # gates: poly from each row to its contact, a column's two gates on one net straight across the gap
    for item in items:
        if not item.gate:
            continue
        level = contact_level(item, target[item.net], frame)
        pair = [device for device in rows.columns[item.column] if device is not None]
        if item.side == "both" and len(pair) == 2:
            dense.cross_gap(drawing, *pair, place)
        else:
            for device in pair:
                if item.side not in ("both", "pn"[device.row]):
                    continue
                if device.row == 0:
                    bottom, top = on_grid(level - dense.POLY_PAD), place.p_bottom
                else:
                    bottom, top = place.n_top, on_grid(level + dense.POLY_PAD)
                drawing.box("GatPoly", Box(device.gate_left, bottom, device.gate_right, top))
        dense.square(drawing, "GatPoly", item.x, level, 2 * dense.POLY_PAD)
        dense.square(drawing, "Cont", item.x, level, dense.CONTACT)

    # Metal1 columns
    for item in items:
        bottom, top = reach(item, target[item.net], frame)
        if item.gate:
            drawing.box("Metal1", Box(on_grid(item.x - GATE_HALF), bottom, on_grid(item.x + GATE_HALF), top))
        elif item.side == "both" or (bottom, top) != tuple(item.base):
            drawing.box("Metal1", Box(on_grid(item.x - STRIP_HALF), bottom, on_grid(item.x + STRIP_HALF), top))

    # Via1 onto each track, a Metal1 bar instead where the last via stands closer than V1.b allows, with a Via2
    # on each Via1 of a Metal3 track
    for net, y in chosen.items():
        kept = None
        for x in sorted(places[net]):
            if kept is not None and x - kept < VIA_PITCH - 1e-9:
                drawing.box("Metal1", Box(on_grid(kept - VIA_PAD[0]), on_grid(y - VIA_PAD[1]), on_grid(x + VIA_PAD[0]),
                                          on_grid(y + VIA_PAD[1])))
                continue
            dense.via1(drawing, x, y, VIA_PAD)
            if layers[net] == METAL3:
                dense.square(drawing, "Via2", x, y, dense.VIA2_SIZE)
            kept = x
        metal2, metal3_spans, _ = occupy(net, y, layers[net])
        for left, right in metal2:
            drawing.box("Metal2", Box(left, on_grid(y - dense.METAL2_HALF), right, on_grid(y + dense.METAL2_HALF)))
        if layers[net] == METAL3 and (net not in anchored and net not in bends or occupy(net, y, METAL3)[2]):
            for left, right in metal3_spans:
                drawing.box("Metal3", Box(left, on_grid(y - dense.METAL3_HALF), right, on_grid(y + dense.METAL3_HALF)))

    # Metal4 lines land on the tracks, on Metal3 pads merged where they come close on a Metal2 track.
    stubs = []
    for net, xs in sorted(lands.items()):
        y = chosen[net]
        if layers[net] == METAL2:
            near_via = min(abs(x - edge_via(spans[net], ports[net])) for x in xs) < VIA_PITCH - 1e-9
            if ports[net].on == "metal3" and near_via:
                raise PlanError(f"{name}: the port {net} lands closer to the Via2 of its Metal3 line than the Via2 "
                                f"pitch, {VIA_PITCH:.2f} um")
            for left, right in metal2_pads(xs, block):
                drawing.box("Metal3", Box(left, on_grid(y - dense.METAL3_HALF), right,
                                          on_grid(y + dense.METAL3_HALF)))
        for x in xs:
            landing(drawing, x, y, layers[net], block, pitch, pad=False)
            stubs.append((net, drawing.shapes[-1][1]))
    for index, (net, box) in enumerate(stubs):
        for other_net, other in stubs[index + 1:]:
            if other_net != net and distance(box, other) < SPACING["M2.b"] - 1e-9:
                raise PlanError(f"{name}: the Metal4 landings of {net} at x = {box.center_x - origin:.3f} um and of "
                                f"{other_net} at x = {other.center_x - origin:.3f} um come closer than the Metal4 "
                                f"space")

    # Rails, well and oxide across the block. The oxide reaches the pitch's edges, where the devices' own stops
    # short of a tile edge, so that it merges with a neighbour's (TGO.e).
    drawing.box("Metal1", Box(block.left, place.vdd_rail[0], block.right, place.vdd_rail[1]))
    drawing.box("Metal1", Box(block.left, place.vss_rail[0], block.right, place.vss_rail[1]))
    drawing.box("ThickGateOx", Box(block.left, on_grid(place.n_bottom - dense.GATE_EXTENSION - dense.OXIDE_OVER_GATE),
                                   block.right, on_grid(place.p_top + dense.GATE_EXTENSION + dense.OXIDE_OVER_GATE)))
    # The well spans the block even without p devices, so that the wells of a row of cells merge (NW.b).
    p_activ = [box for box in activs if box.bottom >= place.p_bottom - 1e-9] or [block]
    well = SPACING["NW.c1"]
    drawing.box("NWell", Box(on_grid(min(block.left, min(box.left for box in p_activ) - well)),
                             on_grid(place.p_bottom - well),
                             on_grid(max(block.right, max(box.right for box in p_activ) + well)),
                             on_grid(place.p_top + well)))

    # Tap strips: those inside the cell draw no Metal2 VSS line, which would cut the tracks.
    for x in strip_xs:
        strip, strip_box = dense.plan_strip(place, block, f"{name}_tap", access=False, vss_line=x not in inner)
        dense.flatten(drawing, dense.Placement(strip, strip_box, x, block.bottom), labels=False)

    # Metal3 lines to the edge: from a Via2 at a Metal2 track's end, a Metal3 track carried on, or across for a
    # line that passes through
    for net, port in ports.items():
        if port.on == "rail":
            rail = place.vdd_rail if net == "VDD" else place.vss_rail
            drawing.label("Metal1", net, block.center_x, on_grid(sum(rail) / 2))
        elif port.on == "track":
            left, right = occupy(net, chosen[net], layers[net])[layers[net] == METAL3][0]
            drawing.label(layers[net], net, on_grid((left + right) / 2), chosen[net])
        elif net in chosen:
            y = chosen[net]
            if layers[net] == METAL2:
                dense.via2(drawing, edge_via(spans[net], port), y)
            bent_to = occupy(net, y, layers[net])[2]
            if bent_to:
                drawing.box("Metal3", bent_to[0])
                lines.append((net, bent_to[1]))
                continue
            left, right = occupy(net, y, layers[net])[1][0]
            lines.append((net, Box(left, on_grid(port.y - dense.METAL3_HALF), right,
                                   on_grid(port.y + dense.METAL3_HALF))))
    for index, (net, box) in enumerate(lines):
        for other_net, other in lines[index + 1:]:
            if other_net != net and distance(box, other) < SPACING["M2.b"] - 1e-9:
                raise RoutingError(f"{name}: the Metal3 lines of {net} and {other_net} come closer than the Metal3 "
                                   f"space")
        drawing.box("Metal3", box)
        drawing.label("Metal3", net, on_grid(box.center_x), on_grid(box.center_y))

    # terminals: each strip, gate and rail, where a check finds its net
    terminals = []
    for index, x in enumerate(rows.strips):
        for row in (0, 1):
            net = rows.nets[row][index]
            if net is not None:
                bottom, top = metal[(row, index)]
                terminals.append((net, "Metal1", x, on_grid((bottom + top) / 2)))
    for device in rows.devices.values():
        middle = place.p_bottom + device.width / 2 if device.row == 0 else -device.width / 2
        terminals.append((owner[device.name].gate, "GatPoly", on_grid((device.gate_left + device.gate_right) / 2),
                          on_grid(middle)))
    for net, rail in (("VDD", place.vdd_rail), ("VSS", place.vss_rail)):
        terminals.append((net, "Metal1", block.center_x, on_grid(sum(rail) / 2)))
    strips = [Box(x, block.bottom, on_grid(x + dense.STRIP_WIDTH), block.top) for x in strip_xs]
    lines = {net: occupy(net, chosen[net], layers[net])[layers[net] == METAL3][0] for net in chosen}
    return Plan(drawing, pitch, block, rows, chosen, levels, terminals, layers, strips, lines)


def distance(box, other):
    """The least distance between two boxes, 0 where they touch or overlap."""
    dx = max(other.left - box.right, box.left - other.right, 0.0)
    dy = max(other.bottom - box.top, box.bottom - other.top, 0.0)
    return math.hypot(dx, dy)


# the schematic

def netlist(name, devices, ports, source):
    """The cell's SPICE netlist from the same devices, through llatrit/templates/block.spice.j2."""
    template = netlists.environment().get_template("block.spice.j2")
    return template.render(name=name, ports=list(ports), devices=list(devices), source=source)


# cell lists

@dataclasses.dataclass(frozen=True)
class Cell:
    """One cell of a cell list, as plan_cell takes it."""

    name: str
    devices: tuple
    order: tuple
    ports: dict
    tap: str = None
    tile_edge: str = None

    def plan(self, frame=None):
        return plan_cell(self.name, self.devices, self.order, self.ports, self.tap, frame, self.tile_edge)

    def netlist(self, source):
        return netlist(self.name, self.devices, self.ports, source)


def read_port(where, entry):
    if not isinstance(entry, dict) or set(entry) - {"on", "edge", "y", "level", "reach", "land"}:
        raise PlanError(f"{where} takes on, edge, y or level, reach and land, not {entry!r}")
    y = entry.get("y")
    if "level" in entry:
        level = entry["level"]
        if y is not None or isinstance(level, bool) or level not in range(len(dense.LEVELS)):
            raise PlanError(f"{where}: level is 0, 1 or 2, one of the tile's Metal3 lines from the bottom, and takes "
                            f"no y; not {entry!r}")
        y = dense.LEVELS[level]
    reach, land = entry.get("reach"), entry.get("land", [])
    if not isinstance(land, list) or (reach is not None and not isinstance(reach, list)):
        raise PlanError(f"{where}: reach is [left, right] and land a list of x, in um; not {entry!r}")
    return Port(entry.get("on", "track"), entry.get("edge"), y, None if reach is None else tuple(reach), tuple(land))


def read_cells(path):
    """{name: Cell} of a TOML cell list: a table for each cell with tap (left, right, both or none), tile_edge if
    any, devices (name, kind, w, l, drain, gate, source and ng), order (pairs of device names, "" for none) and
    ports ({net: {on, edge, y or level, reach, land}}, where level names one of the tile's Metal3 lines)."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"no cell list {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PlanError(f"{path} is not TOML ({error})") from None
    cells = {}
    for name, entry in table.items():
        where = f"{path}: {name}"
        if not isinstance(entry, dict) or set(entry) - {"tap", "tile_edge", "devices", "order", "ports", "about"}:
            raise PlanError(f"{where} takes about, tap, tile_edge, devices, order and ports")
        for key in ("tap", "devices", "order", "ports"):
            if key not in entry:
                raise PlanError(f"{where} has no {key}")
        devices = []
        for device in entry["devices"]:
            if not isinstance(device, dict) or not {"name", "kind", "w", "l", "drain", "gate", "source"} <= set(device):
                raise PlanError(f"{where}: a device takes name, kind, w, l, drain, gate, source and ng, not {device!r}")
            try:
                devices.append(Device(**device))
            except TypeError as error:
                raise PlanError(f"{where}: {error}") from None
        if not isinstance(entry["ports"], dict):
            raise PlanError(f"{where}: ports is a table of nets")
        ports = {net: read_port(f"{where}: port {net}", port) for net, port in entry["ports"].items()}
        tap = None if entry["tap"] == "none" else entry["tap"]
        cells[name] = Cell(name, tuple(devices), tuple(tuple(column) for column in entry["order"]), ports, tap,
                           entry.get("tile_edge"))
    return cells

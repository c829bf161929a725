"""The two-row cell planner: every sample plans, joins each net and only it, and keeps its spaces; refusals."""

import dataclasses
import hashlib
import math
import re
import subprocess
import sys

import pytest

from llatrit import dense, sizing
from llatrit.blocks import circuits, rows
from llatrit.blocks.rows import Device, Port
from llatrit.floorplan import Box, PlanError, on_grid

CELLS = "tests/cases/rows_cells.toml"
RAILS = {"VDD": Port("rail"), "VSS": Port("rail")}
# same-layer spaces between shapes of different nets, and via and contact spaces between any two
SPACES = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "GatPoly": 0.18}
CUT_SPACES = {"Cont": 0.18, "Via1": 0.22, "Via2": 0.22, "Via3": 0.22}
JOINS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
         "Cont": ("GatPoly", "Metal1")}
# sha256 of sizing/sized.toml's trit_tile, trit_cell, trit_buffer, trit_tile_block and trit_tiling boxes and
# labels, as drawn before the planner came; rows.py's changes to dense.py leave them as they were
TILE_HASHES = {
    "trit_tile": "8bad7c162f3267e71c235a0586b117208ba78c52c2e5a0498c254ba410e35aee",
    "trit_cell": "a6f0db16f9fbf047e8d8d4ae29dbf1389e917d250116dad241ad12950fec7e03",
    "trit_buffer": "ca1bcc8a93b37ff8f6e77c5a0e86958049957b5db508ee9fabb7ea915807e536",
    "trit_tile_block": "40c2b3566af9caf1b5f64576911890c1a1b0ee51d07d07f0d097761d10b796e7",
    "trit_tiling": "2d89ad29478712e991e345d3873924fd6e82c673377a76c5355281c99534078d",
}

# sha256 of each sample cell's boxes and labels as the one-layer planner drew them, before Metal3 tracks, inner
# tap strips and landing ports; a cell that plans on Metal2 alone plans to the same shapes
SAMPLE_HASHES = {
    "inverter": "2cda26f8e54b5518f4d71570f9e588307b1ba5a674934a3c6bebe0f32a4d163d",
    "nor2": "43caedb2fdc91684421f87ed505ff2099dea257f410c956d350656ce69b4e477",
    "nor3": "ffc29226b6692c505dabd892096307de881720c329ea443192232107085b6a9e",
    "nand2": "015575530ed65a5aed3056b836fc250430b4937697feaee3275412635fcd7189",
    "tgate": "8779e9fb4e6946cf48b06401e27f610fc77348977d041d9411f55fa14034713d",
    "inverter3": "bcaecb3ef9f642595ac7efcb42a8032f3ab48da5d6d8ce420c8a1c527d12021c",
    "shifter": "82333196d889573d3aba54d78f963f9b29d5c3b29369218b414cfc8fe7a6ad1f",
    "chain": "f30b7116f98990665392739bc81a2ee6ba208677fda7c3c644827625211d80a0",
    "select": "32c6683afa1ca56cba5d48e48f339440d323b4000fce48e339e340bad3875e9f",
}


def digest(drawing):
    shapes = sorted((layer, box.left, box.bottom, box.right, box.top) for layer, box in drawing.shapes)
    return hashlib.sha256(repr((shapes, sorted(drawing.labels))).encode()).hexdigest()


@pytest.fixture(scope="module")
def cells():
    return rows.read_cells(CELLS)


@pytest.fixture(scope="module")
def plans(cells):
    return {name: cell.plan() for name, cell in cells.items()}


def distance(box, other):
    return math.hypot(max(other.left - box.right, box.left - other.right, 0.0),
                      max(other.bottom - box.top, box.bottom - other.top, 0.0))


def components(drawing):
    """{(layer, index): root} over the conducting layers' boxes, joined where they touch on one layer and where a
    via or contact overlaps boxes on the two layers it joins."""
    boxes = [(layer, box) for layer, box in drawing.shapes if layer in SPACES]
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def join(first, second):
        parent[root(first)] = root(second)

    for index, (layer, box) in enumerate(boxes):
        for other in range(index):
            if boxes[other][0] == layer and distance(box, boxes[other][1]) < 1e-9:
                join(index, other)
    for layer, cut in drawing.shapes:
        if layer in JOINS:
            touched = [index for index, (name, box) in enumerate(boxes) if name in JOINS[layer] and box.overlaps(cut)]
            if {boxes[index][0] for index in touched} == set(JOINS[layer]):
                for index in touched[1:]:
                    join(index, touched[0])
    return boxes, root


def find(boxes, root, layer, x, y):
    found = {root(index) for index, (name, box) in enumerate(boxes)
             if name == layer and box.left - 1e-9 <= x <= box.right + 1e-9 and box.bottom - 1e-9 <= y <= box.top + 1e-9}
    assert len(found) == 1, (layer, x, y, found)
    return found.pop()


def nets_of(plan):
    """{root: net} of the plan's terminals and labels, and the roots of each net; a short or an open fails."""
    boxes, root = components(plan.drawing)
    found = {}
    for net, layer, x, y in plan.terminals + [(text, layer, x, y) for layer, text, x, y in plan.drawing.labels]:
        found.setdefault(net, set()).add(find(boxes, root, layer, x, y))
    for net, roots in found.items():
        assert len(roots) == 1, f"{plan.drawing.name}: {net} is open"
    owner = {}
    for net, roots in found.items():
        for item in roots:
            assert item not in owner, f"{plan.drawing.name}: {net} and {owner[item]} are shorted"
            owner[item] = net
    return boxes, root, owner


def spaced(plan):
    """The quick checks of a plan: each net joined, no two nets touching, and every space kept."""
    boxes, root, _ = nets_of(plan)
    for index, (layer, box) in enumerate(boxes):
        for other in range(index):
            if boxes[other][0] == layer and root(index) != root(other):
                assert distance(box, boxes[other][1]) >= SPACES[layer] - 1e-9, (layer, box, boxes[other][1])
    for layer, space in CUT_SPACES.items():
        cuts = [box for name, box in plan.drawing.shapes if name == layer]
        for index, cut in enumerate(cuts):
            assert all(cut == other or distance(cut, other) >= space - 1e-9 for other in cuts[:index]), (layer, cut)


def test_every_sample_plans_and_is_within_the_tile_pitch(plans):
    assert set(plans) == {"inverter", "nor2", "nor3", "nand2", "tgate", "inverter3", "shifter", "chain", "select"}
    frame = rows.tile_frame()
    for name, plan in plans.items():
        assert plan.pitch.height == pytest.approx(3.65, abs=1e-9), name
        assert (plan.pitch.bottom, plan.pitch.top) == (frame.bottom, frame.top)
    assert sum(1 for pair in plans["chain"].rows.columns for device in pair if device is not None) == 20


def test_the_frame_holds_seven_tracks_and_six_through_the_tile_lines():
    frame = rows.tile_frame()
    free = rows.tracks(frame)
    assert len(free) == 7
    through = rows.tracks(frame, dense.LEVELS)
    assert len(through) == 6 and set(dense.LEVELS) <= set(through)
    for levels in (free, through):
        assert min(b - a for a, b in zip(levels, levels[1:])) >= rows.TRACK_PITCH - 1e-9


def test_each_net_is_joined_and_no_two_nets_touch(plans):
    for plan in plans.values():
        nets_of(plan)


def test_shapes_of_different_nets_keep_their_spaces(plans):
    for plan in plans.values():
        spaced(plan)


def test_the_planned_nets_are_the_netlists(cells, plans):
    for name, cell in cells.items():
        text = cell.netlist(CELLS)
        assert text.startswith("* Generated by ")
        lines = [line.split() for line in text.splitlines() if line.startswith("x")]
        header = next(line.split() for line in text.splitlines() if line.startswith(".subckt"))
        assert header[1:] == [name, *cell.ports]
        assert all(not any(word.startswith("m=") for word in line) for line in lines)
        netlist_nets = {word for line in lines for word in line[1:5]}
        plan = plans[name]
        planned = {net for net, _, _, _ in plan.terminals}
        assert planned == netlist_nets, name
        # one line a device, with its fingers and total width
        by_name = {line[0]: line for line in lines}
        for device in cell.devices:
            line = by_name[f"x{device.name.lower()}"]
            assert line[1:6] == [device.drain, device.gate, device.source, device.body, device.model]
            assert line[6:] == [f"w={device.w:.3f}u", f"l={device.l:.3f}u", f"ng={device.ng}"]


def test_the_edge_lines_land_on_the_tile_lines(cells, plans):
    tile, pitch, _ = dense.plan_tile(sizing.load("sizing/sized.toml"))
    tile_lines = {text: y for layer, text, x, y in tile.labels if layer == "Metal3"}
    plan = plans["select"]
    for net in ("SEL", "SELB", "MID"):
        lines = [box for layer, box in plan.drawing.shapes if layer == "Metal3" and box.right == plan.pitch.right
                 and box.bottom < tile_lines[net] < box.top]
        assert lines, net
        assert lines[0].center_y == pytest.approx(tile_lines[net], abs=1e-9)
        assert lines[0].height == pytest.approx(2 * dense.METAL3_HALF, abs=1e-9)
    assert plan.pitch.height == pytest.approx(pitch.height, abs=1e-9)


def test_the_tile_draws_as_it_did():
    chosen = sizing.load("sizing/sized.toml")
    drawings = {"trit_tile": dense.plan_tile(chosen)[0], "trit_cell": dense.plan(chosen),
                "trit_buffer": dense.plan(chosen, "trit_buffer", access=False),
                "trit_tile_block": dense.plan_block(chosen)[0],
                "trit_tiling": dense.plan_block(chosen, 9, 9, "trit_tiling")[0]}
    for name, drawing in drawings.items():
        assert digest(drawing) == TILE_HASHES[name], name


def test_the_sample_cells_draw_as_they_did(plans):
    assert set(plans) == set(SAMPLE_HASHES)
    for name, plan in plans.items():
        assert digest(plan.drawing) == SAMPLE_HASHES[name], name


def inverter(index, a, y, w=0.6):
    return [Device(f"P{index}", "p", w, 0.4, y, a, "VDD"), Device(f"N{index}", "n", 0.3, 0.45, y, a, "VSS")]


@pytest.mark.parametrize("kind, width, refused", [("p", 0.94, False), ("p", 0.945, True), ("n", 0.6, False),
                                                  ("n", 0.605, True)])
def test_a_finger_wider_than_its_row_is_refused_by_name(kind, width, refused):
    devices = [Device("MP", "p", 0.6, 0.4, "Y", "A", "VDD"), Device("MN", "n", 0.3, 0.45, "Y", "A", "VSS")]
    devices = [dataclasses.replace(device, w=width) if device.kind == kind else device for device in devices]
    ports = {"A": Port(), "Y": Port(), **RAILS}
    if refused:
        words = rf"M{kind.upper()}: a finger {width:g} um wide does not fit the frame's {kind} row"
        with pytest.raises(PlanError, match=words):
            rows.plan("wide", devices, [("MP", "MN")], ports, "left")
    else:
        rows.plan("wide", devices, [("MP", "MN")], ports, "left")

    # the same width in three fingers fits
    if kind == "p" and refused:
        split = [dataclasses.replace(device, ng=3) if device.kind == "p" else device for device in devices]
        rows.plan("split", split, [("MP", "MN"), ("MP", None), ("MP", None)], ports, "left")


def nested(count):
    """count inverters whose inputs each reach a gate at both ends of the cell, nested, so that all count nets
    cross the middle."""
    devices, order = [], []
    for index in range(count):
        devices += inverter(index, f"A{index}", f"Y{index}")
        devices += inverter(index + count, f"A{index}", f"Z{index}")
    for index in [*range(count), *reversed(range(count, 2 * count))]:
        order.append((f"P{index}", f"N{index}"))
    ports = {**{f"A{index}": Port() for index in range(count)}, **RAILS}
    return devices, order, ports


def test_a_cell_needing_more_tracks_than_the_frame_is_refused_by_name():
    devices, order, ports = nested(7)
    assert len(set(rows.plan_cell("nested7", devices, order, ports, None).tracks.values())) == 7
    devices, order, ports = nested(8)
    words = r"nested8: (\d+) nets cross .*A0, A1, A2, A3, A4, A5, A6, A7.* holds 7 Metal2 tracks"
    with pytest.raises(PlanError, match=words):
        rows.plan("nested8", devices, order, ports, None, metal3=False)


@pytest.mark.parametrize("count", [7, 8, 11, 14])
def test_nets_beyond_the_metal2_tracks_take_metal3_tracks(count):
    devices, order, ports = nested(count)
    plan = rows.plan_cell(f"nested{count}", devices, order, ports, None)
    spaced(plan)
    assert len(plan.on("Metal3")) == count - 7
    assert set(plan.on("Metal2")) | set(plan.on("Metal3")) == {f"A{index}" for index in range(count)}
    # a Metal3 net's pads block its slot's Metal2 only near its vias: an inner net shares the slot on Metal2
    for net in plan.on("Metal3"):
        assert [other for other in plan.on("Metal2") if plan.tracks[other] == plan.tracks[net]], net
    assert sum(1 for layer, _ in plan.drawing.shapes if layer == "Via2") == 2 * (count - 7)


def test_a_cell_needing_more_tracks_than_both_layers_is_refused_by_name():
    devices, order, ports = nested(15)
    words = r"nested15: 15 nets cross .*A0, A1, A10.* holds 7 Metal2 and 7 Metal3 tracks there"
    with pytest.raises(PlanError, match=words):
        rows.plan("nested15", devices, order, ports, None)


@pytest.mark.parametrize("count, refused", [(12, False), (13, True)])
def test_metal3_tracks_keep_clear_of_a_line_that_passes_through(count, refused):
    # a line at 0.675 um passes between the slots at 0.435 and 0.845 um, too near either for a Metal3 track
    devices, order, ports = nested(count)
    ports["Z"] = Port("metal3", "both", 0.675)
    if refused:
        with pytest.raises(PlanError, match=r"13 nets cross .* holds 7 Metal2 and 5 Metal3 tracks there"):
            rows.plan_cell("passed", devices, order, ports, None)
        return
    plan = rows.plan_cell("passed", devices, order, ports, None)
    spaced(plan)
    assert len(plan.on("Metal3")) == count - 7
    assert not {plan.tracks[net] for net in plan.on("Metal3")} & {0.435, 0.845}


def test_metal2_pads_merge_only_within_the_metal2_space():
    block = Box(0.0, -1.0, 10.0, 2.0)
    # pads 0.72 um long: 0.93 um apart they keep the 0.21 um space, 0.925 um apart they merge
    assert rows.metal2_pads([2.0, 2.93], block) == [(1.64, 2.36), (2.57, 3.29)]
    assert rows.metal2_pads([2.925, 2.0], block) == [(1.64, 3.285)]
    # a pad at the edge stays half the Metal2 space inside it
    assert rows.metal2_pads([0.2], block) == [(0.105, 0.825)]


@pytest.mark.parametrize("metal3, layers", [(False, "Metal2"), (True, "Metal2 or Metal3")])
def test_an_unplaceable_pair_of_columns_names_its_nets(metal3, layers):
    # an n gate tied to VDD across a split column, whose p gate's contact stands in the way
    devices = [Device("MP", "p", 0.6, 0.4, "Y", "A", "VDD"), Device("MN", "n", 0.3, 0.45, "Y", "VDD", "VSS")]
    words = rf"tied: A reaches no {layers} track past the Metal1 of VDD from the n row at x = 0.415 um"
    with pytest.raises(PlanError, match=words):
        rows.plan("tied", devices, [("MP", "MN")], {"A": Port(), "Y": Port(), **RAILS}, "left", metal3=metal3)


@pytest.mark.parametrize("change, words", [
    ({"order": [("MP", "MN"), ("MP", None)]}, "MP has 1 finger, so it takes 1 adjacent column"),
    ({"order": [("MN", "MP")]}, "puts the n device MN in the p row"),
    ({"order": [("MP", None)]}, "MN stands in no column"),
    ({"order": [(None, None), ("MP", "MN")]}, "column 0 holds no device"),
    ({"ports": {"A": Port(), "Y": Port(), "VDD": Port("rail")}}, "need VSS among the ports"),
    ({"ports": {"A": Port(), "Y": Port("rail"), **RAILS}}, "VDD and VSS, and only they"),
    ({"ports": {"A": Port(), "B": Port(), **RAILS}}, "the port B joins no device"),
    ({"ports": {"A": Port("metal3", "up", 0.225), **RAILS}}, "left, right or both edges"),
    ({"ports": {"A": Port("metal3", "right", 0.675), "Y": Port("metal3", "right", 0.9), **RAILS}},
     "closer than the track pitch"),
    ({"ports": {"A": Port("metal3", "right", 2.4), **RAILS}}, "outside the tracks' span"),
    ({"ports": {"A": Port("metal3", "right", 0.225), "Z": Port("metal3", "both", 0.5), **RAILS}},
     "the Metal3 lines of A and Z at y = 0.225 and 0.500 um both cross the right edge closer than the track pitch"),
    ({"ports": {"A": Port("metal3", "right", 0.225), "Y": Port("metal3", "left", 0.43), **RAILS}},
     "A and Y keep their Metal1, Metal2 and Metal3 apart"),
    ({"tap": "right", "tile_edge": "right"}, "cannot abut a tile's shared"),
    ({"tap": "both", "tile_edge": "left"}, "cannot abut a tile's shared"),
    ({"tap": "middle"}, "tap is left, right, both or None"),
    ({"devices": [Device("MP", "p", 0.6, 0.35, "Y", "A", "VDD"), Device("MN", "n", 0.3, 0.45, "Y", "A", "VSS")]},
     "MP: l = 0.35 um is outside"),
    ({"devices": [Device("MP", "p", 0.603, 0.4, "Y", "A", "VDD"), Device("MN", "n", 0.3, 0.45, "Y", "A", "VSS")]},
     "not on the 5 nm grid"),
    ({"devices": [Device("MP", "p", 0.6, 0.4, "Y", "A", "VDD"), Device("mp", "n", 0.3, 0.45, "Y", "A", "VSS")]},
     "two devices are named mp"),
    ({"devices": [Device("MP", "x", 0.6, 0.4, "Y", "A", "VDD"), Device("MN", "n", 0.3, 0.45, "Y", "A", "VSS")]},
     "kind must be n or p"),
    ({"devices": [Device("MP", "p", 0.6, 0.4, "Y", "A", "VDD", 0), Device("MN", "n", 0.3, 0.45, "Y", "A", "VSS")]},
     "ng must be a whole number"),
])
def test_a_garbled_cell_is_refused(change, words):
    cell = {"devices": inverter("", "A", "Y"), "order": [("P", "N")], "ports": {"A": Port(), "Y": Port(), **RAILS},
            "tap": "left", "tile_edge": None}
    cell["devices"] = [dataclasses.replace(device, name=f"M{device.kind.upper()}") for device in cell["devices"]]
    cell["order"] = [("MP", "MN")]
    cell |= change
    with pytest.raises(PlanError, match=re.escape(words)):
        rows.plan("garbled", cell["devices"], cell["order"], cell["ports"], cell["tap"], tile_edge=cell["tile_edge"])


def within_reach(plan):
    """Whether every part of every Activ lies within LU.a and LU.b of a tap strip, as dense.strip_reach() counts
    them for a row of tiles: from the strip's edge to EDGE - STRIP_HALF short of the far edge of the run."""
    reach = dense.strip_reach() - (dense.EDGE - dense.STRIP_HALF)
    for device in plan.rows.devices.values():
        first = plan.rows.strips[device.left] - dense.STRIP_HALF
        last = plan.rows.strips[device.right] + dense.STRIP_HALF
        covered = sorted((strip.left - reach, strip.right + reach) for strip in plan.strips)
        point = first
        for low, high in covered:
            if low <= point + 1e-9:
                point = max(point, high)
        assert point >= last - 1e-9, device.name


@pytest.mark.parametrize("count, inner", [(18, 0), (19, 1), (54, 1), (55, 2)])
def test_a_cell_too_wide_for_its_tap_strip_gets_strips_inside(count, inner):
    # 18 inverters are 19.53 um wide, 19 are 20.87 um; beyond that each strip serves about 20 um either side, so
    # that 54 inverters, 59.10 um wide, take one inner strip and 55 two
    devices, order = [], []
    for index in range(count):
        devices += inverter(index, "A", f"Y{index}")
        order.append((f"P{index}", f"N{index}"))
    ports = {"A": Port(), **RAILS}
    assert rows.plan_cell("long", devices, order, ports, None).strips == []
    plan = rows.plan_cell("long", devices, order, ports, "left")
    assert len(plan.strips) == 1 + inner
    assert plan.strips[0].right == plan.block.left
    within_reach(plan)
    spaced(plan)
    # Inner strips stand in breaks and keep the tile's edge from both neighbours; the p implant stops at each.
    for strip in plan.strips[1:]:
        assert plan.block.left < strip.left and strip.right < plan.block.right
        sides = [x for x in plan.rows.strips if strip.left - 1 < x < strip.right + 1]
        assert sides == [on_grid(strip.left - dense.EDGE), on_grid(strip.right + dense.EDGE)]
    implants = [box for layer, box in plan.drawing.shapes if layer == "pSD" and box.bottom > 0]
    assert len(implants) == inner + 1


def test_an_inner_strip_forces_a_break_where_none_stands():
    # 25 inverters on one shared output, 22.28 um wide, break nowhere, so the strip forces a break
    devices, order = [], []
    for index in range(25):
        devices += inverter(index, f"A{index}", "Y")
        order.append((f"P{index}", f"N{index}"))
    ports = {"Y": Port(), **RAILS}
    assert rows.plan_cell("shared", devices, order, ports, None).rows.breaks == ()
    plan = rows.plan_cell("shared", devices, order, ports, "right")
    assert len(plan.rows.breaks) == 1 and len(plan.strips) == 2
    within_reach(plan)
    spaced(plan)


@pytest.mark.parametrize("fingers, tap, refused", [(3, "both", False), (3, "left", True), (4, "both", True)])
def test_a_device_too_long_for_strips_at_its_ends_is_refused(fingers, tap, refused):
    # no strip stands inside a device: three 10 um fingers reach from strips at both ends, four do not
    devices = [Device("M", "n", 0.3 * fingers, 10.0, "Y", "A", "VSS", fingers)]
    order = [(None, "M")] * fingers
    ports = {"A": Port(), "Y": Port(), **RAILS}
    if refused:
        with pytest.raises(PlanError, match="long: no tap strips between its columns keep M within 19.640 um"):
            rows.plan_cell("long", devices, order, ports, tap)
    else:
        within_reach(rows.plan_cell("long", devices, order, ports, tap))


@pytest.mark.parametrize("anchors, words", [((2.195,), None), ((2.2,), "outside the tracks' span"),
                                            ((-0.505,), None), ((-0.51,), "outside the tracks' span"),
                                            ((0.225, 0.635), None), ((0.225, 0.63), "closer than the track pitch")])
def test_metal3_lines_anchor_tracks_inside_the_span(anchors, words):
    frame = rows.tile_frame()
    assert frame.span() == (-0.505, 2.195)
    if words:
        with pytest.raises(PlanError, match=words):
            rows.tracks(frame, anchors)
    else:
        assert set(anchors) <= set(rows.tracks(frame, anchors))


@pytest.mark.parametrize("spans, count, nets", [
    ({"A": (0.0, 1.0), "B": (0.5, 2.0), "C": (3.0, 5.0), "D": (3.5, 4.0), "E": (3.8, 6.0)}, 3, ["C", "D", "E"]),
    ({"A": (0.0, 2.0), "B": (0.5, 2.0), "C": (0.8, 1.0), "D": (3.5, 4.0), "E": (3.8, 6.0)}, 3, ["A", "B", "C"]),
])
def test_the_densest_cut_is_found_on_either_side(spans, count, nets):
    found, _, names = rows.density(spans)
    assert (found, names) == (count, nets)


@pytest.mark.parametrize("first", [0, 1])
def test_a_device_turns_to_share_its_net_with_either_neighbour(first):
    devices = [*inverter(0, "A", "Y"), Device("P1", "p", 0.6, 0.4, "B", "G", "Y"),
               Device("N1", "n", 0.3, 0.45, "B", "GB", "Y")]
    order = [("P0", "N0"), ("P1", "N1")][::1 if first == 0 else -1]
    ports = {net: Port() for net in ("A", "B", "G", "GB")} | RAILS
    plan = rows.plan_cell("turned", devices, order, ports, "left")
    assert plan.rows.breaks == ()
    assert plan.rows.nets[0][1] == plan.rows.nets[1][1] == "Y"
    nets_of(plan)


def test_neighbours_share_their_strips_and_break_only_between_nets():
    # two inverters on one output share it, and a transmission gate from C to D, which shares no net with
    # them, stands beyond a break
    devices = [*inverter(0, "A", "Y"), *inverter(1, "B", "Y"), Device("P2", "p", 0.6, 0.4, "D", "GB", "C"),
               Device("N2", "n", 0.3, 0.45, "D", "G", "C")]
    ports = {net: Port() for net in ("A", "B", "C", "D", "G", "GB", "Y")} | RAILS
    plan = rows.plan_cell("shared", devices, [("P0", "N0"), ("P1", "N1"), ("P2", "N2")], ports, "left")
    assert plan.rows.breaks == (1,)
    for row in ("P", "N"):
        assert plan.rows.devices[f"{row}0"].right == plan.rows.devices[f"{row}1"].left
    assert plan.rows.devices["P1"].right != plan.rows.devices["P2"].left
    assert len(plan.rows.strips) == 5
    nets_of(plan)


def test_a_cell_list_that_is_missing_or_garbled_is_refused(tmp_path):
    with pytest.raises(PlanError, match="no cell list"):
        rows.read_cells(tmp_path / "none.toml")
    path = tmp_path / "bad.toml"
    path.write_text("[cell\n")
    with pytest.raises(PlanError, match="is not TOML"):
        rows.read_cells(path)
    path.write_text('[cell]\ntap = "left"\norder = []\nports = {}\n')
    with pytest.raises(PlanError, match="has no devices"):
        rows.read_cells(path)
    path.write_text('[cell]\ntap = "left"\norder = []\ndevices = []\nports = {A = {level = 4}}\n')
    with pytest.raises(PlanError, match="level is 0, 1 or 2"):
        rows.read_cells(path)


def test_the_writer_draws_each_cell_and_its_netlist(tmp_path):
    result = subprocess.run([sys.executable, "layout/block_layout.py", CELLS, "--out", str(tmp_path / "gds"),
                             "--netlists", str(tmp_path / "cells"), "--only", "inverter", "--assemblies"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "gds").glob("*.gds")) == \
        ["inverter.gds", "inverter_mirror.gds", "inverter_pair.gds", "inverter_stack.gds"]
    text = (tmp_path / "cells" / "inverter.spice").read_text()
    assert text.splitlines()[1] == ".subckt inverter A Y VDD VSS"


@pytest.mark.parametrize("arguments, words", [(["--only", "nothing"], "has no cell nothing"),
                                              (["--cells-missing"], "unrecognized arguments")])
def test_the_writer_stops_on_a_wrong_cell(tmp_path, arguments, words):
    result = subprocess.run([sys.executable, "layout/block_layout.py", CELLS, "--out", str(tmp_path), *arguments],
                            capture_output=True, text=True)
    assert result.returncode != 0 and words in result.stderr


def test_the_writer_stops_on_a_garbled_cell_list(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[inverter]\ntap = 3\n")
    result = subprocess.run([sys.executable, "layout/block_layout.py", str(path), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "block layout:" in result.stderr


@pytest.mark.parametrize("devices, order, ports", [
    # a diode-connected load beside its mirror: a strip and the next gate on one net share a Via1
    ([Device("MA", "p", 0.6, 0.4, "G", "G", "VDD"), Device("MB", "p", 0.6, 0.4, "Y", "G", "VDD"),
      Device("NA", "n", 0.3, 0.45, "G", "A", "VSS"), Device("NB", "n", 0.3, 0.45, "Y", "B", "VSS")],
     [("MA", "NA"), ("MB", "NB")], {"A": Port(), "B": Port(), "Y": Port()}),
    # n devices alone, one gate tied to VDD and a five-finger device
    ([Device("NA", "n", 0.3, 0.45, "Y", "VDD", "VSS"), Device("NB", "n", 1.5, 0.6, "Z", "A", "Y", 5)],
     [(None, "NA"), *[(None, "NB")] * 5], {"A": Port(), "Z": Port()}),
    # p devices alone, a gate tied to VSS, and lines out on Metal3 at the left edge and through the cell
    ([Device("PA", "p", 0.94, 1.0, "Y", "VSS", "VDD"), Device("PB", "p", 0.4, 0.4, "Z", "A", "Y")],
     [("PA", None), ("PB", None)], {"A": Port("metal3", "left", 1.535), "Z": Port("metal3", "both", -0.185),
                                    "Y": Port()}),
    # a column of two devices on one gate beside columns of one device each
    ([Device("PA", "p", 0.5, 0.4, "Y", "A", "VDD"), Device("NA", "n", 0.5, 0.45, "Y", "A", "VSS"),
      Device("NB", "n", 0.3, 0.8, "Z", "Y", "VSS"), Device("PB", "p", 0.3, 0.4, "Z", "Y", "VDD")],
     [("PA", "NA"), (None, "NB"), ("PB", None)], {"A": Port(), "Z": Port()}),
])
def test_unusual_cells_join_their_nets_and_keep_their_spaces(devices, order, ports):
    plan = rows.plan_cell("unusual", devices, order, {**ports, **RAILS}, "right")
    spaced(plan)


@pytest.mark.parametrize("source", ["drain", "source"])
def test_a_rail_in_the_other_row_is_turned_under_its_own_rail(source):
    # an n device pulls Z up to VDD; turned either way round, its VDD strip stands under the p device's
    p_device = Device("P", "p", 0.6, 0.4, "Y", "A", "VDD") if source == "source" else \
        Device("P", "p", 0.6, 0.4, "VDD", "A", "Y")
    devices = [p_device, Device("N", "n", 0.3, 0.45, "Z", "B", "VDD")]
    ports = {"A": Port(), "B": Port(), "Y": Port(), "Z": Port(), **RAILS}
    plan = rows.plan_cell("pullup", devices, [("P", "N")], ports, "left")
    assert [plan.rows.nets[row][plan.rows.nets[0].index("VDD")] for row in (0, 1)] == ["VDD", "VDD"]
    spaced(plan)


@pytest.mark.parametrize("metal3, kinds", [(False, "Metal1 and Metal2"), (True, "Metal1, Metal2 and Metal3")])
def test_a_net_that_must_pass_both_over_and_under_another_is_refused(metal3, kinds):
    # one track a net: n3 stands under n2 at one strip and over it at one split gate, on either layer
    devices = [Device("M0", "p", 1.8, 0.5, "n2", "n3", "VSS", 3), Device("M1", "n", 0.4, 0.45, "n3", "n2", "VSS"),
               Device("M2", "p", 0.5, 0.4, "n3", "n1", "VDD"), Device("M3", "n", 1.8, 0.45, "n0", "n3", "VSS", 3)]
    order = [("M2", "M3"), ("M0", "M3"), ("M0", "M3"), ("M0", "M1")]
    with pytest.raises(PlanError, match=f"crossed: no two tracks for n(2|3) and n(2|3) keep their {kinds} apart"):
        rows.plan("crossed", devices, order, {"n1": Port(), "n2": Port(), "n3": Port(), **RAILS}, "left",
                  metal3=metal3)


def landed(plan, stacks):
    """The plan with the landing stacks of stacks, [(net, x)], drawn into a copy of its drawing, and each stack's
    Metal4 labelled with its net, so that nets_of finds it on its net."""
    drawing = dataclasses.replace(plan.drawing, shapes=list(plan.drawing.shapes), labels=list(plan.drawing.labels))
    for net, x in stacks:
        stack = plan.landing(net, x)
        drawing.shapes += stack.shapes
        metal4 = [box for layer, box in stack.shapes if layer == "Metal4"][0]
        drawing.labels.append(("Metal4", net, metal4.center_x, metal4.center_y))
    return dataclasses.replace(plan, drawing=drawing)


def test_a_port_reach_covers_its_span_for_stacks_an_assembly_draws():
    # eight nested nets, one on Metal3; four inner ones reach over the middle for Metal4 lines above the cell
    devices, order, ports = nested(8)
    reach = (7.0, 10.0)
    for index in range(4, 8):
        ports[f"A{index}"] = Port(reach=reach)
    plan = rows.plan_cell("reached", devices, order, ports, "left")
    origin = plan.pitch.left
    for index in range(4, 8):
        left, right = plan.spans[f"A{index}"]
        assert left <= origin + reach[0] - rows.TRACK_END + 1e-9 and right >= origin + reach[1] + rows.TRACK_END - 1e-9
    # two stacks on each, eight Metal4 lines 0.41 um apart from one end of the reach to the other
    stacks = [(f"A{index}", on_grid(x)) for index in range(4, 8)
              for x in (7.0 + 0.41 * (index - 4), 7.0 + 0.41 * (index - 4) + 1.64)]
    final = landed(plan, stacks)
    spaced(final)
    assert sum(1 for layer, _ in final.drawing.shapes if layer == "Via3") == len(stacks)


def test_ports_land_where_they_are_told():
    devices, order, ports = nested(9)
    ports["A8"] = Port(land=(8.0, 9.0))
    ports["A0"] = Port(land=(12.0,))
    plan = rows.plan_cell("landed", devices, order, ports, "left")
    assert "A0" in plan.on("Metal3")
    spaced(plan)
    boxes, root, owner = nets_of(plan)
    for net, xs in (("A8", (8.0, 9.0)), ("A0", (12.0,))):
        for x in xs:
            x = on_grid(plan.pitch.left + x)
            assert owner[find(boxes, root, "Metal4", x, plan.tracks[net])] == net
    vias = {layer: sum(1 for name, _ in plan.drawing.shapes if name == layer) for layer in ("Via2", "Via3")}
    # two Via2 under A8's landings on Metal2 and two at each Metal3 net's ends
    assert vias == {"Via2": 2 + 2 * 2, "Via3": 3}


def test_a_reach_beyond_the_devices_widens_the_cell():
    devices, order = inverter(0, "A", "Y"), [("P0", "N0")]
    short = rows.plan_cell("short", devices, order, {"A": Port(), "Y": Port(), **RAILS}, "left")
    wide = rows.plan_cell("wide", devices, order, {"A": Port(reach=(0.8, 3.0)), "Y": Port(), **RAILS}, "left")
    assert short.pitch.width < 3.0
    assert wide.pitch.right == pytest.approx(wide.pitch.left + 3.0 + rows.TRACK_END + rows.EDGE_SPACE)
    spaced(landed(wide, [("A", 3.0)]))


@pytest.mark.parametrize("ports, words", [
    ({"A": Port(reach=(0.76, 3.0)), "Y": Port()}, None),
    ({"A": Port(reach=(0.755, 3.0)), "Y": Port()}, "the port A reaches x = 0.755 um from the cell's left edge, short "
                                                    "of 0.760 um"),
    ({"A": Port(land=(1.0, 1.41)), "Y": Port()}, None),
    ({"A": Port(land=(1.0, 1.405)), "Y": Port()}, "lands at x = 1 and 1.405 um, closer than the Via3 pitch"),
    ({"A": Port(reach=(2.0, 1.0)), "Y": Port()}, "reach runs from left to right"),
    ({"A": Port(reach=(1.0,)), "Y": Port()}, "reach is (left, right)"),
    ({"A": Port(land=(1.0, 1.0031)), "Y": Port()}, "not on the 5 nm grid"),
    ({"A": Port(), "Y": Port(), "VDD": Port("rail", land=(1.0,))}, "VDD has no track of its own"),
    ({"A": Port(), "Y": Port(), "Z": Port("metal3", "both", 1.945, land=(1.0,))}, "Z has no track of its own"),
    # A's and Y's Metal4 pads 0.405 um apart, on tracks 0.41 um apart
    ({"A": Port(land=(1.0,)), "Y": Port(land=(1.405,))}, "the Metal4 landings of A at x = 1.000 um and of Y at "
                                                          "x = 1.405 um come closer than the Metal4 space"),
    ({"A": Port(land=(1.0,)), "Y": Port(land=(1.41,))}, None),
])
def test_landings_are_refused_past_their_limits(ports, words):
    devices, order = inverter(0, "A", "Y"), [("P0", "N0")]
    if words is None:
        spaced(rows.plan_cell("landing", devices, order, {**RAILS, **ports}, "left"))
        return
    with pytest.raises(PlanError, match=re.escape(words)):
        rows.plan_cell("landing", devices, order, {**RAILS, **ports}, "left")


def test_a_cell_list_reads_reach_and_land(tmp_path):
    path = tmp_path / "cells.toml"
    text = open(CELLS).read().split("[nor2]")[0]
    path.write_text(text.replace("ports = {A = {}, Y = {}", "ports = {A = {reach = [0.8, 2.0]}, Y = {land = [1.5]}"))
    cell = rows.read_cells(path)["inverter"]
    assert cell.ports["A"] == Port(reach=(0.8, 2.0)) and cell.ports["Y"] == Port(land=(1.5,))
    spaced(cell.plan())
    path.write_text(text.replace("ports = {A = {}", "ports = {A = {land = 1.5}"))
    with pytest.raises(PlanError, match="reach is \\[left, right\\] and land a list of x"):
        rows.read_cells(path)


def bounds(plan_rows):
    """{net: sides}: whether each net's strips stand over another row's net ('above') or under one ('below')."""
    found = {}
    for index in range(len(plan_rows.strips)):
        p_net, n_net = plan_rows.nets[0][index], plan_rows.nets[1][index]
        if p_net and n_net and p_net != n_net:
            if p_net != "VDD":
                found.setdefault(p_net, set()).add("above")
            if n_net != "VSS":
                found.setdefault(n_net, set()).add("below")
    return found


def test_a_later_turn_keeps_a_nand_output_to_one_side():
    # a NAND2 between two inverters: turned as always, its output Q stands over its stack's node m at one strip
    # and under a VDD strip at another, so that only a track between can take it; turn 2 breaks once more
    devices = {device.name: device for device in [
        *inverter(0, "A", "Y"), Device("PA", "p", 0.3, 0.4, "Q", "B", "VDD"),
        Device("PB", "p", 0.3, 0.4, "Q", "C", "VDD"),
        Device("NA", "n", 0.45, 0.45, "Q", "B", "m"), Device("NB", "n", 0.45, 0.45, "m", "C", "VSS"),
        *inverter(1, "Q", "Z")]}
    order = [("P0", "N0"), ("PA", "NA"), ("PB", "NB"), ("P1", "N1")]
    routed = rows.routed_nets(devices, {net: Port() for net in ("A", "B", "C", "Y", "Z")})
    assert "Q" in routed and "m" not in routed
    sides = {}
    for turn in range(len(rows.TURNS)):
        placed, breaks = rows.orient(devices, order, turn, routed)
        sides[turn] = (bounds(dense.Rows.of(placed, breaks))["Q"], len(breaks))
    assert sides == {0: ({"above", "below"}, 1), 1: ({"above", "below"}, 1), 2: ({"above"}, 2)}


def test_a_line_bends_to_its_level_where_slots_through_it_run_out():
    # seven nested nets fill the seven even slots; through a Metal3 port at 0.225 um only six fit
    devices, order, ports = nested(7)
    ports["A3"] = Port("metal3", "right", dense.LEVELS[0])
    plan = rows.plan_cell("bent", devices, order, ports, None)
    assert plan.levels == rows.tracks(rows.tile_frame())
    assert plan.on("Metal3") == [] and plan.tracks["A3"] != dense.LEVELS[0]
    spaced(plan)
    lines = [box for layer, box in plan.drawing.shapes if layer == "Metal3" and box.right == plan.pitch.right]
    assert [line.center_y for line in lines] == [dense.LEVELS[0]]
    jog = [box for layer, box in plan.drawing.shapes if layer == "Metal3" and box.height > 0.3]
    assert len(jog) == 1 and jog[0].bottom <= min(plan.tracks["A3"], dense.LEVELS[0]) - 0.1 + 1e-9
    assert jog[0].top >= max(plan.tracks["A3"], dense.LEVELS[0]) + 0.1 - 1e-9


@pytest.fixture(scope="module")
def blocks():
    """The array's row blocks at their committed sizes, planned as circuits.LAYOUTS places them."""
    return {name: circuits.cell(name).plan() for name in circuits.BLOCKS}


def test_the_row_blocks_plan_joined_spaced_and_within_reach_of_their_strips(blocks):
    for name, plan in blocks.items():
        spaced(plan)
        within_reach(plan)
        assert plan.pitch.height == pytest.approx(3.65, abs=1e-9), name
    # the literals and the select driver are too wide for one strip, and the select driver's enables run on
    # Metal3 where its NORs, buffers and lines leave no Metal2
    assert [len(blocks[name].strips) for name in circuits.BLOCKS] == [2, 1, 2]
    assert blocks["select_driver"].on("Metal3")
    assert blocks["select_driver"].strips[0].right == blocks["select_driver"].block.left


def test_the_select_driver_meets_its_tiles_and_its_decoder_row(blocks):
    select, decoder = blocks["select_driver"], blocks["decoder_row"]
    tile_lines = {text: y for layer, text, x, y in dense.plan_tile(sizing.load("sizing/sized.toml"))[0].labels
                  if layer == "Metal3"}
    for net in ("SEL", "MID", "SELB"):
        assert [box.center_y for layer, box in select.drawing.shapes
                if layer == "Metal3" and box.right == select.pitch.right and box.bottom < tile_lines[net] < box.top] \
            == [tile_lines[net]], net
    # R crosses the select driver's left edge and the decoder row's right edge at one y, and nothing else does
    left = [box for layer, box in select.drawing.shapes if layer == "Metal3" and box.left == select.pitch.left]
    right = [box for layer, box in decoder.drawing.shapes if layer == "Metal3" and box.right == decoder.pitch.right]
    assert [on_grid(box.center_y) for box in left] == [on_grid(box.center_y) for box in right] == [circuits.R_LINE]
    # RD and WR land where the select column's Metal4 lines run
    boxes, root, owner = nets_of(select)
    for net, x in (("RD", circuits.RD_LAND), ("WR", circuits.WR_LAND)):
        assert owner[find(boxes, root, "Metal4", on_grid(select.pitch.left + x), select.tracks[net])] == net


def test_a_decoder_row_lands_any_of_its_literal_lines(blocks):
    decoder = blocks["decoder_row"]
    for net, buses in (("A", circuits.BUSES[:3]), ("B", circuits.BUSES[3:])):
        left, right = decoder.spans[net]
        assert left <= decoder.pitch.left + buses[0] - rows.TRACK_END + 1e-9
        assert right >= decoder.pitch.left + buses[-1] + rows.TRACK_END - 1e-9
        for bus in buses:
            for other in circuits.BUSES[3:] if net == "A" else circuits.BUSES[:3]:
                spaced(landed(decoder, [(net, bus), ("B" if net == "A" else "A", other)]))


def test_the_writer_draws_the_row_blocks_and_their_assemblies(tmp_path):
    result = subprocess.run([sys.executable, "layout/block_layout.py", "sizing/blocks", "--out", str(tmp_path / "gds"),
                             "--netlists", str(tmp_path / "cells"), "--only", "decoder_row", "select_driver",
                             "--assemblies"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.stem for path in (tmp_path / "gds").glob("*.gds")) == \
        ["decoder_row", "decoder_row_stack", "decoder_select", "select_driver", "select_driver_stack",
         "select_driver_tiles"]
    text = (tmp_path / "cells" / "decoder_select.spice").read_text()
    assert "x0 A B R VDD VSS decoder_row" in text and "x1 R RD WR SEL SELB VDD MID VSS select_driver" in text


def test_the_writer_sets_no_cell_with_strips_at_both_ends_beside_itself(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(open(CELLS).read().split("[nor2]")[0].replace('tap = "left"', 'tap = "both"'))
    result = subprocess.run([sys.executable, "layout/block_layout.py", str(path), "--out", str(tmp_path / "gds"),
                             "--assemblies"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.stem for path in (tmp_path / "gds").glob("*.gds")) == ["inverter", "inverter_stack"]

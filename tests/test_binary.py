"""The binary 6T tile: its sizes, pitch, area per bit, tiling and refusals."""

import dataclasses

import pytest

from llatrit import binary, dense, floorplan
from llatrit.floorplan import SPACING

SIZES = "sizing/binary.toml"


@pytest.fixture(scope="module")
def sizes():
    return binary.load(SIZES)


@pytest.fixture(scope="module")
def tile(sizes):
    return binary.plan_tile(sizes)


def boxes(drawing, layer):
    return [box for name, box in drawing.shapes if name == layer]


def table(**changes):
    entries = {"PD": {"w": 0.6, "l": 0.45}, "AX": {"w": 0.4, "l": 0.45}, "PU": {"w": 0.3, "l": 0.4}}
    entries |= changes
    return {"device": {role: entry for role, entry in entries.items() if entry is not None}}


def test_the_committed_pull_down_is_at_least_one_and_a_half_access_devices(sizes):
    assert binary.cell_ratio(sizes) >= binary.LEAST_CELL_RATIO - 1e-9


@pytest.mark.parametrize("changes, accepted", [
    ({}, True),
    ({"PD": {"w": 0.595, "l": 0.45}}, False),
    ({"AX": {"w": 0.405, "l": 0.45}}, False),
    ({"PD": {"w": 0.6, "l": 0.455}}, False),
    ({"AX": {"w": 0.4, "l": 0.6}}, True),
])
def test_a_cell_ratio_just_below_the_least_is_refused(changes, accepted):
    if accepted:
        assert binary.cell_ratio(binary.parse(table(**changes))) >= binary.LEAST_CELL_RATIO - 1e-9
    else:
        with pytest.raises(binary.SizeError, match="a read may flip"):
            binary.parse(table(**changes))


@pytest.mark.parametrize("changes, words", [
    ({"PU": {"w": 0.295, "l": 0.4}}, "PU.w = 0.295 um is outside sg13_hv_pmos's range"),
    ({"AX": {"w": 0.4, "l": 0.4}}, "AX.l = 0.4 um is outside sg13_hv_nmos's range"),
    ({"PD": {"w": 0.6025, "l": 0.45}}, "not on the kit's 5 nm grid"),
    ({"PU": None}, "missing devices PU"),
    ({"XX": {"w": 1.0, "l": 1.0}}, "unknown devices XX"),
    ({"PD": {"w": 0.6}}, "PD takes w and l"),
    ({"AX": {"w": "wide", "l": 0.45}}, "AX.w must be a number"),
])
def test_a_bad_size_is_refused_with_its_reason(changes, words):
    with pytest.raises(binary.SizeError, match=words):
        binary.parse(table(**changes))


def test_a_missing_or_garbled_sizes_file_is_refused(tmp_path):
    with pytest.raises(binary.SizeError, match="no sizes file"):
        binary.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[device\nPD = {w = 0.6")
    with pytest.raises(binary.SizeError, match="not TOML"):
        binary.load(garbled)
    garbled.write_text('device = "PD"\n')
    with pytest.raises(binary.SizeError, match=r"no \[device\] table"):
        binary.load(garbled)


def test_the_n_row_is_one_unbroken_diffusion_between_its_bitline_strips(sizes, tile):
    drawing, pitch, place = tile
    n_row = sorted((box for box in boxes(drawing, "Activ") if box.top <= place.n_top), key=lambda box: box.left)
    assert all(first.right >= second.left for first, second in zip(n_row, n_row[1:]))
    # half a diffusion break at each edge
    assert n_row[0].left - pitch.left == pytest.approx(SPACING["Act.b"] / 2)
    assert pitch.right - max(box.right for box in n_row) == pytest.approx(SPACING["Act.b"] / 2)


def test_the_area_per_bit_and_pitch_agree_with_the_drawn_tiling(sizes, tile):
    _, pitch, _ = tile
    drawing, outline = binary.plan_block(sizes, 9, 9, "binary_tiling")
    drawn = drawing.outline()
    strips = len(binary.strip_boundaries(9, dense.strip_period(pitch.width)))
    assert outline.width == pytest.approx(9 * pitch.width + strips * dense.STRIP_WIDTH)
    assert outline.height == pytest.approx(9 * pitch.height)
    assert drawn.width * drawn.height / 81 == pytest.approx(binary.area_per_bit(sizes), rel=0.10)
    assert drawn.width == pytest.approx(outline.width, rel=0.10)
    assert drawn.height == pytest.approx(outline.height, rel=0.10)


def test_a_wider_pull_down_makes_a_taller_tile_in_either_order(sizes):
    wider = {**sizes, "PD": dataclasses.replace(sizes["PD"], w=0.9)}
    for first, second in ((sizes, wider), (wider, sizes)):
        heights = [binary.plan_tile(chosen)[1].height for chosen in (first, second)]
        assert (heights[0] < heights[1]) == (first is sizes)


@pytest.fixture(scope="module")
def block(sizes):
    return binary.plan_block(sizes, 3, 3)


def column_edges(pitch, columns):
    """The x of each tile's left and right edge in a row of a block, tap strips included."""
    period = dense.strip_period(pitch.width)
    edges, x = [], 0.0
    for column in range(columns):
        edges += [x, x + pitch.width]
        x += pitch.width + (dense.STRIP_WIDTH if column in binary.strip_boundaries(columns, period) else 0.0)
    return sorted(set(round(edge, 6) for edge in edges))


def test_mirrored_neighbours_keep_their_activ_apart_at_every_edge(tile, block):
    _, pitch, _ = tile
    drawing, _ = block
    activ = boxes(drawing, "Activ")
    for x in column_edges(pitch, 3)[1:-1]:
        assert not [box for box in activ if box.left < x < box.right], x
        left = max(box.right for box in activ if box.right <= x)
        right = min(box.left for box in activ if box.left >= x)
        assert right - left >= SPACING["Act.b"] - 1e-9, x
    for y in (pitch.height, 2 * pitch.height):
        assert not [box for box in activ if box.bottom < y < box.top], y
        below = max(box.top for box in activ if box.top <= y)
        above = min(box.bottom for box in activ if box.bottom >= y)
        assert above - below >= SPACING["Act.b"] - 1e-9, y


def test_facing_bitlines_keep_the_metal2_space(tile):
    drawing, pitch, _ = tile
    lines = [box for box in boxes(drawing, "Metal2") if box.bottom <= pitch.bottom and box.top >= pitch.top]
    assert len(lines) == 2
    # a neighbour mirrored about each edge puts its own line as far beyond it
    assert 2 * (min(box.left for box in lines) - pitch.left) >= SPACING["M2.b"] - 1e-9
    assert 2 * (pitch.right - max(box.right for box in lines)) >= SPACING["M2.b"] - 1e-9


def test_rows_mirrored_about_a_rail_share_it(tile):
    drawing, pitch, place = tile
    for rail, flipped_below in ((place.vdd_rail, False), (place.vss_rail, True)):
        below = dense.Placement(drawing, pitch, 0.0, 0.0, flip_y=flipped_below)
        above = dense.Placement(drawing, pitch, 0.0, pitch.height, flip_y=not flipped_below)
        box = next(box for box in boxes(drawing, "Metal1") if (box.bottom, box.top) == rail)
        assert below.box(box) == above.box(box)


@pytest.mark.parametrize("columns", [2, 3, 5, 6, 9, 10, 11, 14, 15, 21, 40])
def test_every_column_is_within_half_a_strip_period_of_a_strip(columns):
    period = 10
    found = binary.strip_boundaries(columns, period)
    # a strip after column j stands between columns j and j + 1
    farthest = max(min(abs(column - (j + 0.5)) + 0.5 for j in found) for column in range(columns))
    assert farthest <= period // 2
    assert found == sorted(set(found)) and all(0 <= j < columns - 1 for j in found)


def test_every_device_of_the_tiling_is_within_latch_up_reach_of_a_tie(sizes):
    drawing, _ = binary.plan_block(sizes, 9, 9, "binary_tiling")
    activ = boxes(drawing, "Activ")
    ties = [box for box in activ if box.width == pytest.approx(dense.TIE_WIDTH)]
    assert ties
    reach = max(min(floorplan.farthest(box, tie) for tie in ties) for box in activ)
    assert reach <= SPACING["LU.b"]


def test_the_block_netlist_has_the_ports_that_the_block_labels(sizes, block):
    drawing, _ = block
    netlist = binary.block_netlist(sizes, 3, 3)
    header = next(line for line in netlist.splitlines() if line.startswith(".subckt binary_tile_block"))
    assert set(header.split()[2:]) == {text for _, text, _, _ in drawing.labels}
    assert sum(line.startswith("x") and line.endswith("binary_cell") for line in netlist.splitlines()) == 9
    cell = binary.cell_netlist(sizes)
    devices = [line for line in cell.splitlines() if line.startswith("x")]
    assert len(devices) == 6
    assert "xpd1 Q QB VSS VSS sg13_hv_nmos w=0.600u l=0.450u ng=1" in devices
    assert "xax1 Q WL BL VSS sg13_hv_nmos w=0.400u l=0.450u ng=1" in devices
    assert not any(" m=" in line for line in netlist.splitlines())


def test_the_gap_is_the_well_rule_and_holds_both_levels(tile):
    _, _, place = tile
    assert place.p_bottom - place.n_top == pytest.approx(SPACING["NW.c1"] + SPACING["NW.d1"])
    assert binary.HIGH_LEVEL - binary.LOW_LEVEL >= binary.LEVEL_SPACE - 1e-9

"""The dense two-row cell: its order, shared diffusion, spacing at breaks and refusals."""

import dataclasses
import re
import subprocess
import sys

import pytest

from llatrit import area, dense, floorplan, sizing


@pytest.fixture(scope="module")
def sized():
    return sizing.load("sizing/sized.toml")


def boxes(drawing, layer):
    return [box for name, box in drawing.shapes if name == layer]


def activ_of(drawing, rows, name):
    """The Activ box drawn for one device: the one whose span holds the device's gate."""
    device = rows.devices[name]
    found = [box for box in boxes(drawing, "Activ")
             if box.left < device.gate_left and device.gate_right < box.right
             and (box.bottom >= dense.GAP if device.row == 0 else box.top <= 0.0)]
    assert len(found) == 1, name
    return found[0]


def test_every_edge_is_a_supply_or_a_break(sized):
    rows = dense.Rows(sized, dense.COLUMNS, dense.BREAK_AFTER)
    for row, supplies in ((0, {"VDD", "MID"}), (1, {"VSS", "MID"})):
        for end in (0, -1):
            assert rows.nets[row][end] in supplies or rows.nets[row][end] == "BL", (row, end)
    # the bitline's edge is a break: nothing of the row lies beyond its strip
    assert rows.strips[-1] == max(rows.strips)


def test_each_shared_gate_runs_straight_across_both_rows(sized):
    rows = dense.Rows(sized, dense.COLUMNS, dense.BREAK_AFTER)
    for p_device, n_device in rows.columns:
        centre = lambda device: device.gate_left + device.length / 2
        assert centre(p_device) == pytest.approx(centre(n_device), abs=0.0051)
        assert sizing.DEVICES.get(p_device.name, sizing.ACCESS.get(p_device.name))[2] in ("IN", "v1", "v2", "SELB")


def test_two_neighbours_on_one_net_share_one_diffusion(sized):
    drawing = dense.plan(sized)
    rows = dense.Rows(sized, dense.COLUMNS, dense.BREAK_AFTER)
    # P1 and P3 share VDD, N4 and TN share X: their Activ boxes meet with no gap
    for left, right in (("P1", "P3"), ("N4", "TN"), ("N1", "N3")):
        first, second = activ_of(drawing, rows, left), activ_of(drawing, rows, right)
        assert first.right >= second.left, (left, right)


def test_neighbours_on_different_nets_keep_the_activ_space_and_no_more(sized):
    drawing = dense.plan(sized)
    rows = dense.Rows(sized, dense.COLUMNS, dense.BREAK_AFTER)
    for left, right in (("P2", "P1"), ("P3", "P4"), ("N2", "N1"), ("N3", "N4")):
        space = activ_of(drawing, rows, right).left - activ_of(drawing, rows, left).right
        assert space == pytest.approx(floorplan.SPACING["Act.b"], abs=1e-6), (left, right)


def test_a_gate_beside_a_wider_shared_strip_keeps_gat_d(sized):
    rows = dense.Rows(sized, dense.COLUMNS, dense.BREAK_AFTER)
    drawing = dense.plan(sized)
    # P1 (0.3 um) shares VDD with P3 (0.64 um): P3's Activ reaches to the strip's edge
    gap = activ_of(drawing, rows, "P3").left - rows.devices["P1"].gate_right
    assert gap >= floorplan.SPACING["Gat.d"] - 1e-9
    # equal widths in both rows keep the PCells' gate to contact space
    even = dataclasses.replace(sized, devices={**sized.devices, "TP": dataclasses.replace(sized.devices["TP"], w=0.94)})
    rows = dense.Rows(even, dense.COLUMNS, dense.BREAK_AFTER)
    n4, tn = rows.devices["N4"], rows.devices["TN"]
    assert tn.gate_left - n4.gate_right == pytest.approx(2 * dense.GATE_TO_CONTACT + dense.CONTACT, abs=0.0051)


@pytest.mark.parametrize("change, words", [
    ({"bodies": {"N1": "mid", "N3": "rail", "P2": "rail"}}, "N1 has the mid rail"),
    ({"ng": ("P4", 2)}, "P4 has fingers"),
    ({"length": {"N3": 10.0, "P4": 10.0}}, "beyond LU.a and LU.b"),
])
def test_a_sizing_the_dense_cell_cannot_draw_is_refused_and_priced_on_the_rows(sized, change, words):
    chosen = sized
    if "bodies" in change:
        chosen = sizing.with_bodies(sized, "".join("m" if change["bodies"][name] == "mid" else "r"
                                                   for name in sizing.MOVABLE_BODIES))
    for key in ("ng", "stack"):
        if key in change:
            name, count = change[key]
            device = chosen.devices[name]
            width = device.w * count if key == "ng" else device.w
            chosen = dataclasses.replace(chosen, devices={**chosen.devices,
                                                          name: dataclasses.replace(device, w=width, **{key: count})})
    for name, length in change.get("length", {}).items():
        chosen = dataclasses.replace(chosen, devices={**chosen.devices,
                                                      name: dataclasses.replace(chosen.devices[name], l=length)})
    assert words in dense.refuse(chosen)
    with pytest.raises(floorplan.PlanError, match=words):
        dense.plan(chosen)
    assert area.drawn_by(chosen) == "rows"
    assert area.model(chosen)["trit_cell"].area == pytest.approx(floorplan.plan(chosen)[1].outline().width
                                                                 * floorplan.plan(chosen)[1].outline().height)


def test_the_area_model_prices_a_drawable_sizing_on_the_dense_cell(sized):
    outline = dense.plan(sized).outline()
    assert area.drawn_by(sized) == "dense"
    assert area.model(sized)["trit_cell"].area == pytest.approx(outline.width * outline.height)
    assert area.model(sized)["trit_cell"].area < 0.5 * floorplan.plan(sized)[1].outline().width * floorplan.plan(sized)[1].outline().height


@pytest.mark.parametrize("order", [1, -1])
def test_the_model_orders_two_sizings_of_unequal_area_as_drawn(sized, order):
    wider = dataclasses.replace(sized, devices={**sized.devices, "P4": dataclasses.replace(sized.devices["P4"], w=2.0)})
    pair = [sized, wider][::order]
    modelled = [area.model(chosen)["trit_cell"].area for chosen in pair]
    drawn = [dense.plan(chosen).outline() for chosen in pair]
    drawn = [outline.width * outline.height for outline in drawn]
    assert (modelled[0] < modelled[1]) == (drawn[0] < drawn[1])
    assert max(pair, key=lambda chosen: area.model(chosen)["trit_cell"].area) is wider


def test_a_stack_is_drawn_in_its_row_with_its_gates_in_series(sized):
    stacked = sizing.load("tests/cases/dense_stacked.toml")
    assert dense.refuse(stacked) is None and area.drawn_by(stacked) == "dense"
    rows = dense.Rows(stacked, dense.COLUMNS, dense.BREAK_AFTER)
    tp = rows.devices["TP"]
    assert tp.gates == 3 and len(tp.fingers()) == 3 and len(tp.inner_strips()) == 2
    # gates one inner strip apart, all inside the device's own strips
    lefts = [left for left, _ in tp.fingers()]
    assert [round(b - a, 6) for a, b in zip(lefts, lefts[1:])] == [round(tp.length + dense.INNER, 6)] * 2
    assert rows.strips[tp.left] < tp.gate_left and tp.gate_right < rows.strips[tp.right]
    # the single-gate device of a stacked column is centred in it
    p1, n1 = rows.columns[1]
    assert (p1.gate_left + p1.gate_right) / 2 == pytest.approx((n1.gate_left + n1.gate_right) / 2, abs=0.0051)


def test_a_lone_inner_strip_gets_metal1_to_the_area_rule():
    stacked = sizing.load("tests/cases/dense_stacked.toml")
    drawing = dense.plan(stacked)
    rows = dense.Rows(stacked, dense.COLUMNS, dense.BREAK_AFTER)
    for name in ("P1", "N4", "TP"):
        device = rows.devices[name]
        for x in device.inner_strips():
            metal = [box for box in boxes(drawing, "Metal1") if box.left <= x <= box.right
                     and (box.bottom >= dense.GAP - 0.6 if device.row == 0 else box.top <= 0.6)]
            assert sum(box.width * box.height for box in metal) >= floorplan.SPACING["M1.d"] - 1e-9, (name, x)


@pytest.mark.parametrize("period", [2, 4, 6, 8, 12])
def test_every_column_is_within_half_a_period_of_a_strip_at_a_bitline_edge(period):
    for columns in range(1, 41):
        found = dense.strip_boundaries(columns, period)
        # a strip after column j stands between columns j and j + 1, or at the right edge after the last
        farthest = max(min(abs(column - (j + 0.5)) + 0.5 for j in found) for column in range(columns))
        assert farthest <= period // 2, (columns, found)
        assert found == sorted(set(found)) and all(j % 2 == 0 and 0 <= j <= columns - 1 for j in found), found


@pytest.mark.parametrize("columns, period, boundaries", [
    (3, 6, [0]), (9, 6, [2, 6]), (7, 6, [2, 4]), (8, 6, [2, 6]), (9, 2, [0, 2, 4, 6, 8]), (1, 6, [0]),
])
def test_strip_places(columns, period, boundaries):
    assert dense.strip_boundaries(columns, period) == boundaries


@pytest.mark.parametrize("length, refused", [(7.55, False), (7.6, True)])
def test_the_widest_tile_that_a_strip_reaches(sized, length, refused):
    # N3 and P4 stand in two columns, so their length sets the tile's width about the reach of 19.745 um
    chosen = dataclasses.replace(sized, devices={**sized.devices, **{
        name: dataclasses.replace(sized.devices[name], l=length) for name in ("N3", "P4")}})
    width = dense.plan_tile(chosen)[1].width if not refused else None
    assert (dense.refuse(chosen) is not None) == refused
    if width is not None:
        assert width <= dense.strip_reach() and dense.strip_period(width) == 2


@pytest.mark.parametrize("path, floorplan", [("sizing/sized.toml", "dense"), ("sizing/first.toml", "rows")])
def test_the_layout_names_the_floorplan_that_draws_a_sizing(path, floorplan):
    done = subprocess.run([sys.executable, "layout/dense_layout.py", path, "--which"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == [floorplan]


def test_a_sizing_that_the_dense_cell_cannot_draw_stops_where_dense_is_insisted_on():
    done = subprocess.run([sys.executable, "layout/dense_layout.py", "sizing/first.toml", "--which",
                           "--floorplan", "dense"], capture_output=True, text=True)
    assert done.returncode != 0 and "no isolated island" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("variant, width", [("sized", "7.280"), ("first", "20.890")])
def test_make_layout_draws_each_cell_once(tmp_path, variant, width):
    done = subprocess.run(["make", "layout", f"VARIANT={variant}", f"GDS={tmp_path}", "BODIES=", "STACKED=",
                           "DENSE_CASES=", "BINARY=", "BLOCK_SIZING="], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    for cell in ("trit_buffer", "trit_cell"):
        written = [line for line in done.stdout.splitlines() if line.startswith(f"wrote {tmp_path}/{cell}.gds")]
        assert len(written) == 1, written
    assert re.search(rf"wrote {tmp_path}/trit_cell.gds: {width} x ", done.stdout)

"""The area model against the drawn trit_cell, and its refusals."""

import concurrent.futures
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest
from conftest import unit_sizing

from llatrit import area, floorplan, sizing

CASES = "tests/cases/area_sizings.toml"
DRAWN = Path("build/tests/area")


def cases():
    table = tomllib.loads(Path(CASES).read_text())
    return {entry["name"]: entry for entry in table["sizing"]}


@pytest.fixture(scope="module")
def drawn():
    """Each case drawn by make layout into its own folder: {name: (model, drawn)} of trit_cell."""
    paths = {}
    for name, entry in cases().items():
        folder = DRAWN / name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "sizing.toml"
        body = ", ".join(f'{device} = "{choice}"' for device, choice in entry["body"].items())
        devices = "".join(f"{device} = {{{', '.join(f'{key} = {value}' for key, value in sizes.items())}}}\n"
                          for device, sizes in entry["device"].items())
        path.write_text(f'name = "{name}"\nbody = {{{body}}}\n[device]\n{devices}')
        paths[name] = (path, folder)

    # one KLayout at a time on each core; the dense cases draw their 9 x 9 tiling too
    def draw(name):
        path, folder = paths[name]
        blocks = path if area.drawn_by(sizing.load(path)) == "dense" else ""
        return subprocess.run(["make", "-s", "layout", f"SIZING={path}", f"GDS={folder}", "BODIES=", "STACKED=", "DENSE_CASES=",
                               "BINARY=", f"BLOCK_SIZING={blocks}"], capture_output=True, text=True)

    with concurrent.futures.ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        done = dict(zip(paths, pool.map(draw, paths)))
    found = {}
    for name, (path, folder) in paths.items():
        assert done[name].returncode == 0, f"{name}: make layout failed\n{done[name].stdout[-800:]}\n{done[name].stderr[-800:]}"
        found[name] = (area.model(sizing.load(path))["trit_cell"], area.read_drawn(folder / "drawn.toml")["trit_cell"])
    return found


@pytest.fixture(scope="module")
def tiled(drawn):
    """{name: (model, drawn)} of the area per trit, for the cases that the dense cell draws."""
    found = {}
    for name in cases():
        path = DRAWN / name / "drawn_blocks.toml"
        if path.is_file():
            found[name] = (area.per_trit(sizing.load(DRAWN / name / "sizing.toml")), area.drawn_per_trit(path))
    return found


def test_the_list_spans_both_bodies_stacks_fingers_and_the_table_widths():
    entries = cases().values()
    assert len(entries) >= 12
    bodies = {tuple(entry["body"].values()) for entry in entries}
    assert ("mid", "mid", "mid") in bodies and ("rail", "rail", "rail") in bodies
    sizes = [device for entry in entries for device in entry["device"].values()]
    assert {2, 3} <= {device.get("stack", 1) for device in sizes}
    assert max(device.get("ng", 1) for device in sizes) >= 3
    assert {0.3, 0.5, 1.0, 2.0, 4.0, 10.0} <= {device["w"] for device in sizes}


@pytest.mark.parametrize("name", sorted(cases()))
def test_the_model_agrees_with_the_drawn_cell(drawn, name):
    modelled, drawn_outline = drawn[name]
    assert area.agrees(modelled.area, drawn_outline.area), \
        f"{name}: model {modelled.area:.2f} um2, drawn {drawn_outline.area:.2f} um2"


def test_worst_disagreement_is_printed(drawn):
    worst = max(drawn, key=lambda name: abs(area.disagreement(drawn[name][0].area, drawn[name][1].area)))
    share = area.disagreement(drawn[worst][0].area, drawn[worst][1].area)
    print(f"worst disagreement: {worst}, {100 * share:+.3f} %")
    assert abs(share) <= area.AGREEMENT


@pytest.mark.parametrize("drawn_area, agrees", [
    (100.0, True),
    (110.0 / 1.0999, True),
    (110.0 / 1.1001, False),
    (110.0 / 0.9001, True),
    (110.0 / 0.8999, False),
])
def test_agreement_stops_at_ten_percent_either_way(drawn_area, agrees):
    # the model says 110 um2; the drawn size is doctored to just inside and just past the limit
    assert area.agrees(110.0, drawn_area) is agrees


@pytest.mark.parametrize("drawn_area", [0.0, -5.0, float("nan"), float("inf")])
def test_a_drawn_size_that_is_no_area_fails(drawn_area):
    with pytest.raises(area.AreaError):
        area.disagreement(100.0, drawn_area)


@pytest.mark.parametrize("text, says", [
    (None, "no drawn sizes"),
    ("[trit_cell\n", "not TOML"),
    ("", "no cells"),
    ("[trit_cell]\nwidth_um = 20.0\n", "needs width_um and height_um"),
    ("[trit_cell]\nwidth_um = 'x'\nheight_um = 6.0\n", "needs width_um and height_um"),
    ("[trit_cell]\nwidth_um = 20.0\nheight_um = -6.0\n", "needs width_um and height_um"),
])
def test_a_missing_or_garbled_drawn_file_fails(tmp_path, text, says):
    path = tmp_path / "drawn.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(area.AreaError, match=says):
        area.read_drawn(path)


def test_a_missing_or_garbled_sizing_fails_clearly(tmp_path):
    done = subprocess.run([".venv/bin/python", "-m", "llatrit", "area", str(tmp_path / "none.toml")],
                          capture_output=True, text=True)
    assert done.returncode == 2 and "no sizing file" in done.stderr
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[device\n")
    done = subprocess.run([".venv/bin/python", "-m", "llatrit", "area", str(garbled)], capture_output=True, text=True)
    assert done.returncode == 2 and "not TOML" in done.stderr


def height(**changes):
    return area.model(unit_sizing(**changes))["trit_cell"].height


def test_the_taller_region_sets_the_height_in_either_order():
    # The main row and the island each take the cell's height when theirs is the greater.
    base = height()
    island_taller = height(N1={"w": 4.0, "l": 0.45})
    row_taller = height(P3={"w": 4.0, "l": 0.4})
    assert island_taller > base and row_taller > base
    both = height(N1={"w": 4.0, "l": 0.45}, P3={"w": 4.0, "l": 0.4})
    assert both == pytest.approx(max(island_taller, row_taller), abs=0.3)


def test_the_wider_device_of_a_row_sets_the_width_in_either_order():
    base = area.model(unit_sizing())["trit_cell"].width
    longer_first = area.model(unit_sizing(P1={"w": 1.0, "l": 2.0}))["trit_cell"].width
    longer_last = area.model(unit_sizing(P4={"w": 1.0, "l": 2.0}))["trit_cell"].width
    assert longer_first == pytest.approx(longer_last, abs=0.01)
    assert longer_first > base


def test_the_rail_bodies_cost_no_island():
    # on the row floorplan, which draws both
    mid = floorplan.plan(sizing.load("sizing/first.toml"))[1].outline()
    rail = floorplan.plan(sizing.load("sizing/rail.toml"))[1].outline()
    assert rail.height == pytest.approx(mid.height)
    assert mid.width - rail.width > 4.0
    # and the model prices the rail sizing on the dense cell, smaller again
    assert area.model(sizing.load("sizing/rail.toml"))["trit_cell"].area < 0.5 * rail.width * rail.height


def test_the_command_prints_the_area_and_fails_past_the_limit(tmp_path):
    done = subprocess.run([".venv/bin/python", "-m", "llatrit", "area", "sizing/first.toml"], capture_output=True, text=True)
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["area_um2"]) == pytest.approx(float(printed["width_um"]) * float(printed["height_um"]), rel=1e-3)
    doctored = tmp_path / "drawn.toml"
    modelled = area.model(sizing.load("sizing/first.toml"))["trit_cell"]
    doctored.write_text(f"[trit_cell]\nwidth_um = {modelled.width / 1.11:.4f}\nheight_um = {modelled.height:.4f}\n")
    done = subprocess.run([".venv/bin/python", "-m", "llatrit", "area", "sizing/first.toml", "--drawn", str(doctored)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "more than 10 %" in done.stderr


def test_the_dense_cases_draw_their_tiling(tiled):
    assert {"rail", "smallest_rail", "wide_rail", "stacked_dense"} <= set(tiled)


@pytest.mark.parametrize("name", ["rail", "smallest_rail", "wide_rail", "stacked_dense"])
def test_the_area_per_trit_agrees_with_the_drawn_tiling(tiled, name):
    modelled, drawn_per_trit = tiled[name]
    print(f"{name}: {modelled:.3f} um2 a trit modelled, {drawn_per_trit:.3f} um2 in the 9 x 9 tiling")
    assert area.agrees(modelled, drawn_per_trit)


@pytest.mark.parametrize("first, second", [("smallest_rail", "wide_rail"), ("wide_rail", "smallest_rail")])
def test_unequal_tiles_keep_their_order_either_way(tiled, first, second):
    assert tiled[first][0] != pytest.approx(tiled[second][0], rel=0.05)
    assert (tiled[first][0] < tiled[second][0]) == (tiled[first][1] < tiled[second][1])


def test_the_area_per_trit_by_hand():
    # sizing/rail.toml: the tile's pitch and a 0.51 um strip shared by six columns
    tile = area.model(sizing.load("sizing/rail.toml"))["trit_tile"]
    assert tile.period == 6 and tile.strip == pytest.approx(0.51)
    assert tile.per_trit == pytest.approx(tile.height * (tile.width + 0.51 / 6), rel=1e-9)
    # below the standalone cell, which carries a whole strip
    assert tile.per_trit < area.model(sizing.load("sizing/rail.toml"))["trit_cell"].area


@pytest.mark.parametrize("scale, code", [(1.0999, 0), (1.1001, 1), (0.9001, 0), (0.8999, 1)])
def test_the_tiling_agreement_stops_at_ten_percent(tmp_path, scale, code):
    # the drawn tiling doctored so that the model lies just inside or just past 10 % of it, either way
    modelled = area.per_trit(sizing.load("sizing/rail.toml"))
    side = (81 * modelled / scale) ** 0.5
    path = tmp_path / "drawn_blocks.toml"
    path.write_text(f"[trit_tiling]\nwidth_um = {side:.6f}\nheight_um = {side:.6f}\n")
    done = subprocess.run([".venv/bin/python", "-m", "llatrit", "area", "sizing/rail.toml", "--tiling", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == code, done.stdout + done.stderr


@pytest.mark.parametrize("sizing_path, text, says", [
    ("sizing/rail.toml", "[trit_tile_block]\nwidth_um = 18.0\nheight_um = 11.0\n", "no \\[trit_tiling\\]"),
    ("sizing/rail.toml", "[trit_tiling\n", "not TOML"),
    ("sizing/first.toml", "[trit_tiling]\nwidth_um = 50.0\nheight_um = 30.0\n", "draws no tiling"),
])
def test_a_missing_tiling_or_one_the_floorplan_cannot_draw_fails(tmp_path, sizing_path, text, says):
    path = tmp_path / "drawn_blocks.toml"
    path.write_text(text)
    done = subprocess.run([".venv/bin/python", "-m", "llatrit", "area", sizing_path, "--tiling", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 2 and re.search(says, done.stderr), done.stderr

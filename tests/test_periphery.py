"""The row periphery's description and sizer: block sizes read strictly, knobs that turn on the grid, the
shifters' ratio on the tables against ngspice, and the search's choices on a stand-in for ngspice."""

import math
import os
import shutil
import subprocess

import pytest

from llatrit import equations, kit
from llatrit.blocks import circuits, netlists, size

SETTINGS = "sizing/periphery.toml"


@pytest.fixture(scope="module")
def settings():
    return size.read_settings(SETTINGS)


@pytest.fixture(scope="module")
def corner_tables():
    return equations.load_tables("build/tables")


# block sizes

def test_every_block_reads_its_committed_sizes():
    for name in circuits.BLOCKS:
        block, sizes = circuits.load(name)
        assert set(sizes) == set(block.roles)
        assert len(block.devices(sizes)) == len(block.roles)


@pytest.mark.parametrize("old, new, message", [
    ("P1 = {", "PX = {", "has no device PX"),
    ("name = \"trit_literals\"", "name = \"other\"", "not the sizing of trit_literals"),
    ("N1 = {w = ", "N1 = {w = -", "outside the model's range"),
    ("N2 = {w = ", "N2 = {ng = 0, w = ", "whole number of fingers"),
])
def test_a_garbled_block_sizing_is_refused(tmp_path, old, new, message):
    text = (circuits.SIZINGS / "trit_literals.toml").read_text()
    assert old in text
    (tmp_path / "trit_literals.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(circuits.BlockError, match=message):
        circuits.load("trit_literals", tmp_path)


def test_a_missing_block_sizing_is_refused(tmp_path):
    with pytest.raises(circuits.BlockError, match="no sizing file"):
        circuits.load("select_driver", tmp_path)
    with pytest.raises(circuits.BlockError, match="no block"):
        circuits.load("nothing")


def test_the_decoder_takes_the_complements_of_table_6_1():
    rows = {instance.name: instance.nets for instance in netlists.decoder_instances() if instance.cell == "decoder_row"}
    literal = {-1: "NEGB", 0: "ZEROB", 1: "POSB"}
    for row in range(9):
        a0, a1 = row // 3 - 1, row % 3 - 1
        assert 3 * (a0 + 1) + (a1 + 1) == row
        assert rows[f"xrow{row}"][:3] == (f"{literal[a0]}0", f"{literal[a1]}1", f"R{row}")


# settings and knobs

@pytest.mark.parametrize("old, new, message", [
    ("rounds = 20", "rounds = -1", "rounds must be a whole count of at least 0"),
    ("layout_checks = 3", "layout_checks = 0", "layout_checks must be a whole count of at least 1"),
    ("step = 1.4", "step = 0.9", "step must be a number of at least 1"),
    ('bench = "select"', 'bench = "nothing"', "bench nothing is none of"),
    ('stage_up = ["P1", "PI1"]', 'stage_up = ["P1", "PX"]', "does not have: PX"),
    ('stage_up = ["P1", "PI1"]', 'stage_up = {faster = ["P1"]}', "a list of devices to widen"),
])
def test_garbled_settings_are_refused(tmp_path, old, new, message):
    text = open(SETTINGS).read()
    assert old in text
    (tmp_path / "settings.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(size.SizeError, match=message):
        size.read_settings(tmp_path / "settings.toml")


def test_missing_or_garbled_settings_fail(tmp_path):
    with pytest.raises(size.SizeError, match="no periphery settings"):
        size.read_settings(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("points = [\n")
    with pytest.raises(size.SizeError, match="not TOML"):
        size.read_settings(tmp_path / "bad.toml")


def test_a_knob_widens_on_the_grid_and_splits_fingers(settings):
    block = circuits.LITERALS
    base = dict(settings.targets[0].base)
    wider = size.turned(base, {"wider": ("P2",)}, 1.4, block)
    assert wider["P2"][0] == pytest.approx(math.ceil(base["P2"][0] * 1.4 / 0.005 - 1e-9) * 0.005, abs=0.006)
    many = size.turned(base, {"wider": ("P2",)}, 10.0, block)
    assert many["P2"][2] > 1 and many["P2"][0] / many["P2"][2] <= 0.94 + 1e-9


def test_a_shorter_knob_stops_at_the_least_length():
    block = circuits.LITERALS
    sizes = {name: (0.3, 0.45 if kind == "n" else 0.4, 1) for name, (kind, *_) in block.roles.items()}
    assert size.turned(sizes, {"shorter": ("NA",)}, 1.4, block) is None
    sizes["NA"] = (0.3, 0.6, 1)
    assert size.turned(sizes, {"shorter": ("NA",)}, 1.4, block)["NA"][1] == pytest.approx(0.45)


def test_a_wider_shifter_input_raises_its_ratio_in_either_order(settings, corner_tables):
    block = circuits.LITERALS
    base = dict(settings.targets[0].base)
    points = [("tt", 27.0, kit.VDD)]
    low = size.shifter_ratio(block, base, corner_tables, points)
    high = size.shifter_ratio(block, size.turned(base, {"wider": ("PA", "NC")}, 2.0, block), corner_tables, points)
    assert high > low
    assert size.shifter_ratio(block, base, corner_tables, points + [("ss", -40.0, 3.0)]) <= low


def test_the_shifter_ratio_agrees_with_ngspice(settings, corner_tables, tmp_path, monkeypatch):
    """A second simulation: the two currents of the p-input shifter at tt and 27 C by operating point."""
    block = circuits.LITERALS
    base = dict(settings.targets[0].base)
    only_p = circuits.Block("p_only", block.roles, block.ports, block.order)
    monkeypatch.setitem(size.SHIFTERS, "p_only", (("PA", "NA", "p"),))
    ratio = size.shifter_ratio(only_p, base, corner_tables, [("tt", 27.0, kit.VDD)])
    (pw, pl, pn), (nw, nl, nn) = base["PA"], base["NA"]
    deck = f"""* shifter currents
.lib cornerMOShv.lib mos_tt
vdd vdd 0 3.3
vmid mid 0 1.65
vp dp 0 1.65
vn dn 0 1.65
xpa dp mid vdd vdd sg13_hv_pmos w={pw}u l={pl}u ng={pn}
xna dn vdd 0 0 sg13_hv_nmos w={nw}u l={nl}u ng={nn}
.control
op
let ratio = abs(i(vp)) / abs(i(vn))
echo ratio = $&ratio
.endc
.end
"""
    (tmp_path / "ratio.sp").write_text(deck)
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "ratio.sp"], capture_output=True, text=True, cwd=tmp_path,
                          env=os.environ | {"PDK": kit.KIT})
    measured = float(next(line.split("=")[1] for line in done.stdout.splitlines() if line.startswith("ratio")))
    assert ratio == pytest.approx(measured, rel=0.05)


# the search, on a stand-in for ngspice

def stand_in(monkeypatch, worst_of, slower=1.0):
    """evaluate replaced by worst_of(sizes), so that the search runs without ngspice; the layout is slower by
    the factor slower."""
    def fake(target, sizes, settings, work, folder_sizes, number, knob, signoff="signoff", cores=1, layout=False):
        worst = worst_of(sizes) * (slower if layout else 1.0)
        return size.Trial(number, knob, sizes, worst, "made up", {}, "", layout)

    monkeypatch.setattr(size, "evaluate", fake)


def target_of(settings, name="trit_literals"):
    return next(target for target in settings.targets if target.block == name)


def test_the_search_stops_once_met(monkeypatch, settings, corner_tables, tmp_path):
    # met when P1 is four times its base width
    stand_in(monkeypatch, lambda sizes: 8.0 / sizes["P1"][0])
    target = target_of(settings)
    sizes, trials = size.search(target, settings, tmp_path, {}, corner_tables, lambda line: None)
    assert 8.0 / sizes["P1"][0] <= target.max
    # the sizes met are checked once on the layout, which meets the target too
    assert trials[-1].layout and trials[-1].met(target.max)


def test_a_layout_that_misses_tightens_the_schematic_goal(monkeypatch, settings, corner_tables, tmp_path):
    stand_in(monkeypatch, lambda sizes: 8.0 / sizes["P1"][0], slower=2.5)
    target = target_of(settings)
    lines = []
    sizes, trials = size.search(target, settings, tmp_path, {}, corner_tables, lines.append)
    drawn = [trial for trial in trials if trial.layout]
    assert len(drawn) >= 2 and not drawn[0].met(target.max) and drawn[-1].met(target.max)
    assert 2.5 * 8.0 / sizes["P1"][0] <= target.max
    assert any("the schematic's goal is now" in line for line in lines)


def test_a_layout_that_never_meets_stops_after_its_checks(monkeypatch, settings, corner_tables, tmp_path):
    stand_in(monkeypatch, lambda sizes: 8.0 / sizes["P1"][0], slower=1e6)
    target = target_of(settings)
    _, trials = size.search(target, settings, tmp_path, {}, corner_tables, lambda line: None)
    drawn = [trial for trial in trials if trial.layout]
    assert 1 <= len(drawn) <= settings.layouts and not drawn[-1].met(target.max)


def test_the_search_stops_when_no_knob_helps(monkeypatch, settings, corner_tables, tmp_path):
    stand_in(monkeypatch, lambda sizes: 5.0)
    target = target_of(settings)
    sizes, trials = size.search(target, settings, tmp_path, {}, corner_tables, lambda line: None)
    assert sizes == target.base
    # the base and one round of every knob, no more
    assert len(trials) <= 1 + len(target.knobs) + 1


@pytest.mark.parametrize("better", ["P2", "NC"])
def test_the_search_keeps_the_knob_that_helps_most_in_either_order(monkeypatch, settings, corner_tables, tmp_path,
                                                                  better):
    base = target_of(settings).base

    def worst(sizes):
        gain = {name: sizes[name][0] / base[name][0] for name in ("P2", "NC")}
        return 10.0 - (2.0 if gain[better] > 1 else 0.0) - (1.0 if gain[{"P2": "NC", "NC": "P2"}[better]] > 1 else 0.0)

    stand_in(monkeypatch, worst)
    target = target_of(settings)
    one_round = size.Settings(settings.path, settings.points, 1, settings.step, settings.ratio, settings.targets, 1)
    sizes, trials = size.search(target, one_round, tmp_path, {}, corner_tables, lambda line: None)
    # both knobs helped, so both turned together is tried, and it is the best
    assert "+" in min(trials, key=lambda trial: trial.worst).knob
    assert sizes["P2"][0] > base["P2"][0] and sizes["NC"][0] > base["NC"][0]

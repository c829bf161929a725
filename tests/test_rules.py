"""Our LU.b and wide-line spacing measurements on the cases of layout/rules/cases.py, and beside the kit's deck."""

import concurrent.futures
import json
import math
import pathlib
import subprocess
import sys

import klayout.rdb as rdb
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout" / "rules"))
import cases  # noqa: E402
import latchup  # noqa: E402
import rulecheck  # noqa: E402
import wide_metal  # noqa: E402

DIAGONAL_INSIDE = math.hypot(14.14, 14.14)
DIAGONAL_PAST = math.hypot(14.145, 14.145)


@pytest.fixture(scope="module")
def paths(tmp_path_factory):
    return cases.build(tmp_path_factory.mktemp("rules_cases"))


@pytest.fixture(scope="module")
def layers():
    return rulecheck.kit_layers(rulecheck.layer_map_path(), latchup.LAYERS + wide_metal.LAYERS)


def figures(module, path, layers):
    return {figure.rule: figure for figure in module.measure(rulecheck.Flat(path, layers))}


# case, farthest distance, violation, x and y of the place where it is fixed
LATCHUP = [
    ("lu_inside", 20.0, False, 20.0, None),
    ("lu_past", 20.01, True, 20.01, None),
    ("lu_diagonal_inside", DIAGONAL_INSIDE, False, 14.14, 14.14),
    ("lu_diagonal_past", DIAGONAL_PAST, True, 14.145, 14.145),
    ("lu_hair_inside", math.hypot(12.275, 15.79), False, 12.275, 15.79),
    ("lu_hair_past", math.hypot(12.815, 15.355), True, 12.815, 15.355),
    ("lu_between_inside", 20.0, False, None, 20.0),
    ("lu_between_past", 20.01, True, None, 20.01),
    ("lu_centre_inside", DIAGONAL_INSIDE, False, 0.0, 0.0),
    ("lu_centre_past", DIAGONAL_PAST, True, 0.0, 0.0),
    ("lu_two_right", 22.005, True, 23.005, None),
    ("lu_two_left", 22.005, True, -22.005, None),
    ("lu_wells", 25.0, True, 25.0, None),
]


@pytest.mark.parametrize("name, distance, violation, x, y", LATCHUP)
def test_latchup(paths, layers, name, distance, violation, x, y):
    # the search settles the figure to 0.5 nm and the verdict exactly
    figure = figures(latchup, paths[name], layers)["LU.b"]
    assert figure.value_um == pytest.approx(distance, abs=6e-4) and figure.value_um <= distance + 1e-9
    assert figure.violation == violation
    assert figure.margin_um == pytest.approx(20.0 - distance, abs=6e-4)
    if x is not None:
        assert figure.x_um == pytest.approx(x, abs=1e-3)
    if y is not None:
        assert figure.y_um == pytest.approx(y, abs=1e-3)


def test_latchup_without_tie(paths, layers):
    figure = figures(latchup, paths["lu_no_tie"], layers)["LU.b"]
    assert figure.violation and figure.value_um == float("inf") and "no ptap" in figure.note


# case, rule, least space or None, violation, words of the note when there is no space
WIDE = [
    ("m1_e_inside", "M1.e", 0.22, False, ""),
    ("m1_e_past", "M1.e", 0.215, True, ""),
    ("m1_e_width_at", "M1.e", None, False, "no wide line"),
    ("m1_e_width_past", "M1.e", 0.2, True, ""),
    ("m1_e_run_at", "M1.e", None, False, "no space under"),
    ("m1_e_run_past", "M1.e", 0.2, True, ""),
    *((f"mn_e_{side}", f"M{number}.e", space, side == "past", "")
      for number in range(2, 6) for side, space in (("inside", 0.24), ("past", 0.235))),
    ("m2_e_width_at", "M2.e", None, False, "no wide line"),
    ("m2_e_width_past", "M2.e", 0.22, True, ""),
    ("m3_e_run_at", "M3.e", None, False, "no space under"),
    ("m3_e_run_past", "M3.e", 0.22, True, ""),
    ("m1_f_inside", "M1.f", 0.6, False, ""),
    ("m1_f_past", "M1.f", 0.595, True, ""),
    ("m1_f_width_at", "M1.f", None, False, "no wide line"),
    ("m1_f_width_at", "M1.e", 0.3, False, ""),
    ("m1_f_width_past", "M1.f", 0.3, True, ""),
    ("m1_f_run_at", "M1.f", None, False, "no space under"),
    ("m1_f_run_past", "M1.f", 0.3, True, ""),
    *((f"mn_f_{side}", f"M{number}.f", space, side == "past", "")
      for number in range(2, 6) for side, space in (("inside", 0.6), ("past", 0.595))),
    ("tm2_inside", "TM2.bR", 5.0, False, ""),
    ("tm2_past", "TM2.bR", 4.995, True, ""),
    ("tm2_width_at", "TM2.bR", None, False, "no wide line"),
    ("tm2_width_past", "TM2.bR", 3.0, True, ""),
    ("tm2_run_at", "TM2.bR", None, False, "no space under"),
    ("tm2_run_past", "TM2.bR", 3.0, True, ""),
    ("tm2_inductor", "TM2.bR", None, False, "no wide line"),
]


@pytest.mark.parametrize("name, rule, space, violation, note", WIDE)
def test_wide_metal(paths, layers, name, rule, space, violation, note):
    found = figures(wide_metal, paths[name], layers)
    figure = found[rule]
    if space is None:
        assert figure.value_um is None and note in figure.note
    else:
        assert figure.value_um == pytest.approx(space, abs=1e-9)
        assert figure.margin_um == pytest.approx(space - figure.limit_um, abs=1e-9)
    assert figure.violation == violation

    # no other rule fails on a case made for one
    expected = {case_rule for case, case_rule, _, fails, _ in WIDE if case == name and fails}
    assert {figure.rule for figure in found.values() if figure.violation} == expected


@pytest.mark.parametrize("name, x", [("m1_e_two_right", 0.59), ("m1_e_two_left", -0.09)])
def test_wide_metal_worst_of_two(paths, layers, name, x):
    figure = figures(wide_metal, paths[name], layers)["M1.e"]
    assert figure.value_um == pytest.approx(0.18, abs=1e-9) and figure.violation
    assert (figure.x_um, figure.y_um) == pytest.approx((x, 1.0), abs=1e-6)


@pytest.mark.parametrize("module, inside, past", [(latchup, "lu_inside", "lu_past"),
                                                  (wide_metal, "m1_e_inside", "m1_e_past")])
def test_exit_status(paths, capsys, module, inside, past):
    assert module.main([str(paths[inside])]) == rulecheck.PASS
    assert module.main([str(paths[inside]), str(paths[past])]) == rulecheck.VIOLATION
    lines = capsys.readouterr().out.splitlines()
    failed = [line for line in lines if line.startswith("FAIL ")]
    assert len(failed) == 1 and past in failed[0] and "margin -" in failed[0]
    assert lines[-1].endswith("1 violation(s) in 2 GDS")


def test_place_printed(paths, capsys):
    assert latchup.main([str(paths["lu_two_left"]), str(paths["lu_two_right"])]) == rulecheck.VIOLATION
    out = capsys.readouterr().out
    assert "22.005 um at (-22.005, 0.000) in case" in out and "22.005 um at (23.005, 1.000) in case" in out


@pytest.mark.parametrize("module", [latchup, wide_metal])
@pytest.mark.parametrize("name", ["missing", "garbled", "two_tops"])
def test_bad_gds_fails(paths, module, name):
    assert module.main([str(paths["lu_inside"]), str(paths[name])]) == rulecheck.BAD_INPUT


def test_nothing_to_measure_fails(paths):
    assert latchup.main([str(paths["m1_e_inside"])]) == rulecheck.BAD_INPUT
    assert wide_metal.main([str(paths["lu_inside"])]) == rulecheck.BAD_INPUT


@pytest.mark.parametrize("module", [latchup, wide_metal])
def test_bad_layer_map_fails(paths, tmp_path, monkeypatch, module):
    gds = str(paths["lu_inside"] if module is latchup else paths["m1_e_inside"])
    assert module.main([gds, "--layer-map", str(tmp_path / "none.lyp")]) == rulecheck.BAD_INPUT

    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ.drawing")
    assert module.main([gds, "--layer-map", str(garbled)]) == rulecheck.BAD_INPUT

    short = tmp_path / "short.lyp"
    short.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0@1</source>"
                     "</properties></layer-properties>")
    assert module.main([gds, "--layer-map", str(short)]) == rulecheck.BAD_INPUT

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert module.main([gds]) == rulecheck.BAD_INPUT
    monkeypatch.delenv("PDK_ROOT")
    assert module.main([gds]) == rulecheck.BAD_INPUT


def test_broken_measurement_fails(paths, monkeypatch):
    def broken(pieces, ties):
        raise ValueError("broken on purpose")

    monkeypatch.setattr(latchup, "farthest", broken)
    assert latchup.main([str(paths["lu_inside"])]) == rulecheck.BAD_INPUT


def test_json(paths, tmp_path):
    output = tmp_path / "latchup.json"
    assert latchup.main([str(paths["lu_past"]), str(paths["lu_no_tie"]), "--json", str(output)]) == 1
    record = json.loads(output.read_text())
    assert record["status"] == 1 and not record["errors"]
    past, no_tie = record["figures"]
    assert past["rule"] == "LU.b" and past["cell"] == "case"
    assert (past["value_um"], past["margin_um"], past["x_um"]) == pytest.approx((20.01, -0.01, 20.01), abs=1e-6)
    assert no_tie["violation"] and no_tie["value_um"] is None

    output = tmp_path / "wide_metal.json"
    assert wide_metal.main([str(paths["m1_e_width_at"]), str(paths["missing"]), "--json", str(output)]) == 2
    record = json.loads(output.read_text())
    assert record["status"] == 2 and record["errors"][0]["gds"].endswith("missing.gds")
    assert {figure["rule"]: figure["note"] for figure in record["figures"]}["M1.e"] == "no wide line"


# the kit's deck beside ours, on cases where the kit's whole-area LU.b and ours must agree
KIT_CASES = {"lu_inside": ("latchup", "LU.b"), "lu_past": ("latchup", "LU.b"),
             "m1_e_inside": ("metal1", "M1.e"), "m1_e_past": ("metal1", "M1.e")}


@pytest.fixture(scope="module")
def kit_flags(paths, tmp_path_factory):
    deck = rulecheck.layer_map_path().parent / "drc" / "run_drc.py"
    assert deck.is_file(), f"the kit's DRC runner is not at {deck}"

    def run(name):
        table, rule = KIT_CASES[name]
        folder = tmp_path_factory.mktemp(f"kit_{name}")
        done = subprocess.run([sys.executable, str(deck), f"--path={paths[name]}", f"--table={table}",
                               f"--run_dir={folder}"], capture_output=True, text=True, timeout=600)
        reports = sorted(folder.glob("*.lyrdb"))
        assert reports, f"the kit's deck wrote no report on {name}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}"
        database = rdb.ReportDatabase("")
        database.load(str(reports[-1]))
        return sum(category.num_items() for category in database.each_category() if category.name() == rule)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(KIT_CASES, pool.map(run, KIT_CASES)))


@pytest.mark.parametrize("name", KIT_CASES)
def test_kit_flags_the_same_side(paths, layers, kit_flags, name):
    module = latchup if KIT_CASES[name][0] == "latchup" else wide_metal
    ours = figures(module, paths[name], layers)[KIT_CASES[name][1]]
    assert ours.violation == name.endswith("past")
    assert (kit_flags[name] > 0) == ours.violation

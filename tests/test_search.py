import dataclasses
import math

import numpy as np
import pytest

from llatrit import cli, equations, score, search, search_settings, sizing

POINTS = (("tt", 27.0), ("ff", 27.0), ("ss", -40.0))


def constraint(kind, bound=100.0, at=None):
    return search_settings.Constraint("row", "figure", bound, kind, 10.0, "mV", at)


@pytest.mark.parametrize("kind, inside, past", [("min", 100.0, 99.999), ("max", 100.0, 100.001)])
def test_a_figure_just_past_its_bound_falls_short(kind, inside, past):
    held = constraint(kind)
    assert held.shortfall(inside) == 0
    assert held.shortfall(past) > 0
    assert held.shortfall(past) == pytest.approx(0.001 / 10.0)


@pytest.mark.parametrize("values, index", [([3.0, 1.0, 2.0], 1), ([1.0, 3.0, 2.0], 0)])
def test_the_least_of_the_points_is_the_worst_of_a_lower_bound(values, index):
    assert constraint("min").worst({"figure": np.array(values)}, POINTS) == (min(values), POINTS[index])


@pytest.mark.parametrize("values, index", [([3.0, 1.0, 2.0], 0), ([1.0, 3.0, 2.0], 1)])
def test_the_greatest_of_the_points_is_the_worst_of_an_upper_bound(values, index):
    assert constraint("max").worst({"figure": np.array(values)}, POINTS) == (max(values), POINTS[index])


def test_a_row_at_one_temperature_looks_only_there():
    found = constraint("max", at=27.0).worst({"figure": np.array([1.0, 2.0, 9.0])}, POINTS)
    assert found == (2.0, ("ff", 27.0))


def test_a_missing_table_gives_no_prediction(tmp_path):
    found = equations.evaluate(sizing.load("sizing/rail.toml"), equations.load_tables(tmp_path))
    assert not found.made and "no table" in found.reason


def test_a_garbled_table_gives_no_prediction(tmp_path):
    (tmp_path / "tt.npz").write_bytes(b"not a table")
    found = equations.evaluate(sizing.load("sizing/rail.toml"), equations.load_tables(tmp_path, ["tt"]), (("tt", 27.0),))
    assert not found.made and "not a table" in found.reason


def test_a_garbled_start_sizing_is_refused(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text('name = "broken"\n[device\nP1 = {w = 1.0, l = 0.4}\n')
    settings = tmp_path / "settings.toml"
    settings.write_text(open("tests/cases/search/small.toml").read().replace("sizing/rail.toml", str(broken)))
    with pytest.raises(sizing.SizingError, match="not TOML"):
        search_settings.read_settings(settings)


@pytest.mark.parametrize("old, new, message", [
    ("population = 2", "population = 0", "population must be a whole count"),
    ("step = 0.01", "step = 0.012", "multiple of the 5 nm grid"),
    ("width = [0.3, 2.0]", "width = [0.2, 2.0]", r"bounds.width is \[0.2, 2.0\] um; a finger's width must lie in 0.3 to 10 um$"),
    ("width = [0.3, 2.0]", "width = [0.3, 10.5]", r"bounds.width is \[0.3, 10.5\] um; a finger's width must lie in"),
    ("fingers = [1, 2]", "fingers = [0, 2]", r"bounds.fingers is \[0, 2\]; a device has at least 1 finger$"),
    ("hold_margin_mv = 200", "hold_margin = 200", "unknown guard hold_margin"),
])
def test_garbled_settings_are_refused(tmp_path, old, new, message):
    text = open("tests/cases/search/small.toml").read()
    assert old in text
    path = tmp_path / "settings.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(search_settings.SearchError, match=message):
        search_settings.read_settings(path)


def test_missing_settings_are_refused(tmp_path):
    with pytest.raises(search_settings.SearchError, match="no search settings"):
        search_settings.read_settings(tmp_path / "none.toml")


def test_a_vector_decodes_onto_the_search_step():
    settings = search_settings.read_settings("tests/cases/search/small.toml")
    base = score.base_sizing(settings, "rrr", {})
    chosen = score.decode(np.array([0.734, 0.5049, 2.2, 1.0, 0.4, 1.0]), settings, base)
    assert (chosen.devices["N3"].w, chosen.devices["N3"].l, chosen.devices["N3"].ng) == (1.46, 0.5, 2)
    assert chosen.devices["P1"] == base.devices["P1"]
    assert chosen.bodies == {"N1": "rail", "N3": "rail", "P2": "rail"}


def test_the_least_area_is_a_bound_on_every_candidate():
    settings = search_settings.read_settings("sizing/search.toml")
    least = search.least_area(settings, "rrr", {})
    base = score.base_sizing(settings, "rrr", {})
    low, high, _ = score.bounds(settings, base)
    draw = np.random.default_rng(3)
    for _ in range(20):
        vector = low + (high - low) * draw.random(len(low))
        assert search.area.model(score.decode(vector, settings, base))["trit_cell"].area >= least - 1e-9


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_the_better_score_wins_in_either_order(first, second):
    scores = [score.Score(None, 80.0, {}, 0.0), score.Score(None, 70.0, {}, 0.5)]
    assert search.better(scores[first], scores[second]) is scores[0]
    small = [score.Score(None, 80.0, {}, 0.0), score.Score(None, 70.0, {}, 0.0)]
    assert search.better(small[first], small[second]) is small[1]


def run_size(tmp_path, settings, name):
    out = tmp_path / f"{name}.toml"
    code = cli.main(["size", "--out", str(out), "--settings", settings, "--bodies", "rrr", "--no-prove"])
    return code, out


def test_the_search_with_a_fixed_seed_repeats(tmp_path):
    first_code, first = run_size(tmp_path / "one", "tests/cases/search/small.toml", "small")
    second_code, second = run_size(tmp_path / "two", "tests/cases/search/small.toml", "small")
    # the first line names the command, whose --out differs
    assert first.read_text().splitlines()[1:] == second.read_text().splitlines()[1:]
    assert first_code == second_code == 1  # met only once proven
    chosen = sizing.load(first)
    assert chosen.devices["P1"] == sizing.load("sizing/rail.toml").devices["P1"]


def test_an_unmeetable_guard_band_still_writes_the_best_sizing(tmp_path):
    code, out = run_size(tmp_path, "tests/cases/search/unmeetable.toml", "unmeetable")
    assert code != 0
    assert out.is_file() and out.read_text().startswith("# Generated by `llatrit size")
    record = out.with_suffix(".md").read_text()
    assert "hold_margin" in record and "3000" in record and "not proven" in record


@pytest.mark.parametrize("content, says", [(None, "no table"), (b"garbled", "not a table")])
def test_the_size_command_refuses_missing_or_garbled_tables(tmp_path, capsys, content, says):
    if content is not None:
        (tmp_path / "tt.npz").write_bytes(content)
    code = cli.main(["size", "--out", str(tmp_path / "small.toml"), "--settings", "tests/cases/search/small.toml",
                     "--tables", str(tmp_path), "--no-prove"])
    assert code == 2
    assert says in capsys.readouterr().err
    assert not (tmp_path / "small.toml").exists()


def test_the_size_command_names_a_missing_kit_before_its_search(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code = cli.main(["size", "--out", str(tmp_path / "small.toml"), "--settings", "tests/cases/search/small.toml"])
    assert code == 2
    assert capsys.readouterr().err == f"llatrit: PDK_ROOT is {tmp_path}, which holds no ihp-sg13g2 kit\n"
    assert not (tmp_path / "small.toml").exists()

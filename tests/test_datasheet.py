"""The datasheet: signoff's table and values read strictly, the worst picks, the Monte Carlo summary, and the
page built from a made-up run with the bench runs stood in for."""

import argparse
import json
import math
import re
import subprocess

import numpy as np
import pytest

from llatrit import datasheet, prove

SPEC = prove.specification()
ENTRIES = {entry["name"]: entry for entry in SPEC}
CELLS = ("trit_cell", "trit_tile_block", "trit_tiling", "binary_cell", "binary_tile_block", "binary_tiling")


# a made-up signoff run of every row

def points_of(entry):
    """[(where, value)] of one row: the worst point second, so that a pick of the first would be wrong."""
    if entry.get("samples"):
        return [("tt sample 1", 530.0), ("tt sample 2", 517.0), ("tt sample 3", 540.0)]
    if entry["figure"].endswith("area_um2"):
        return [("the bounding box of trit_cell", 29.4112)]
    if entry["figure"] in ("write.writes_ok", "read.flips", "read.outcome_errors", "leak.states_held"):
        return [("tt", entry.get("min", entry.get("max"))), ("ss temp=-40", entry.get("min", entry.get("max")))]
    low, high = 480.0, 700.0
    return [("tt", high), ("fs temp=125", low), ("ff", high - 1)] if "min" in entry else \
        [("tt", low), ("ff", high), ("fs temp=125", low + 1)]


def worst_of(entry, points):
    pick = min if "min" in entry else max
    value = pick(value for _, value in points)
    return value, next(where for where, found in points if found == value)


def table_line(entry, worst, where, least, greatest, status="met"):
    limit = f"at least {entry['min']:g}" if "min" in entry else f"at most {entry['max']:g}"
    status += " (stretch)" * bool(entry.get("stretch"))
    return (f"| {prove.about_text(entry)} | {limit} | {worst:.5g} | {entry.get('unit', '')} | {where} | "
            f"{least:.5g} | {greatest:.5g} | {status} |")


def run_folder(tmp_path, skip=(), changed=None):
    """A run folder with spec/table.md, spec/values.csv and report.json, of every row but those skipped."""
    changed = changed or {}
    folder = tmp_path / "trit_cell-sized"
    (folder / "spec").mkdir(parents=True)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    values = ["row,where,value,unit,netlist"]
    for entry in SPEC:
        points = changed.get(entry["name"], points_of(entry))
        values += [f"{entry['name']},{where},{value},{entry.get('unit', '')},layout" for where, value in points]
        if entry["name"] not in skip:
            numbers = [value for _, value in points]
            lines.append(table_line(entry, *worst_of(entry, points), min(numbers), max(numbers)))
    (folder / "spec" / "table.md").write_text("\n".join(lines) + "\n")
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    (folder / "report.json").write_text(json.dumps({"version": "1.6c", "name": "trit_cell-sized", "verdict": "OPEN",
                                                    "inputs": {"a.gds": "00"}, "figures": {}}))
    return folder


def by_name(lines):
    return {line.name: line for line in lines}


def test_each_row_gives_its_worst_and_where(tmp_path):
    lines = by_name(datasheet.read_spec(run_folder(tmp_path)))
    assert [line.name for line in lines.values()] == [entry["name"] for entry in SPEC]
    assert (lines["hold_margin"].worst, lines["hold_margin"].where) == (480.0, "fs temp=125")
    assert (lines["hold_current"].worst, lines["hold_current"].where) == (700.0, "ff")
    assert (lines["mc_hold_margin"].worst, lines["mc_hold_margin"].where) == (517.0, "tt sample 2")
    assert lines["writes"].constant and not lines["hold_margin"].constant


@pytest.mark.parametrize("points, expected", [
    ([(480.0, "a"), (700.0, "b")], (480.0, "a")),
    ([(700.0, "b"), (480.0, "a")], (480.0, "a")),
])
def test_the_least_is_the_worst_of_a_lower_limit_in_either_order(points, expected):
    assert datasheet.pick_worst(points, ENTRIES["hold_margin"]) == expected


@pytest.mark.parametrize("points, expected", [
    ([(4.2, "ff"), (0.08, "ss")], (4.2, "ff")),
    ([(0.08, "ss"), (4.2, "ff")], (4.2, "ff")),
])
def test_the_greatest_is_the_worst_of_an_upper_limit_in_either_order(points, expected):
    assert datasheet.pick_worst(points, ENTRIES["hold_current"]) == expected


def test_a_tie_goes_to_the_first_point():
    assert datasheet.pick_worst([(6.0, "tt"), (6.0, "ss")], ENTRIES["writes"]) == (6.0, "tt")


def test_a_row_without_values_fails():
    with pytest.raises(datasheet.DatasheetError, match="no values of the row writes"):
        datasheet.pick_worst([], ENTRIES["writes"])


def test_a_row_missing_from_the_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="has no row restore_current"):
        datasheet.read_spec(run_folder(tmp_path, skip=("restore_current",)))


def test_a_missing_values_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no values file"):
        datasheet.read_spec(folder)


@pytest.mark.parametrize("text, message", [
    ("row;where;value\nhold_margin;tt;480\n", "header"),
    ("row,where,value,unit,netlist\nhold_margin,tt,lots,mV,layout\n", "not a number"),
    ("row,where,value,unit,netlist\nhold_margin,tt,480\n", "3 fields"),
    ("row,where,value,unit,netlist\nhold_margin,tt,nan,mV,layout\n", "hold_margin is nan"),
])
def test_a_garbled_values_file_fails(tmp_path, text, message):
    folder = run_folder(tmp_path)
    (folder / "spec" / "values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_spec(folder)


def test_a_missing_table_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="left no table"):
        datasheet.read_spec(folder)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("| Row | Limit |", "| Line | Limit |"), "header"),
    (lambda text: text.replace("| met |", "| met", 1), "not a table line"),
    (lambda text: text.replace("| 480 |", "| lots |", 1), "not a number"),
])
def test_a_garbled_table_fails(tmp_path, change, message):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "table.md"
    path.write_text(change(path.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_spec(folder)


def test_a_table_that_the_values_do_not_bear_out_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("hold_margin,fs temp=125,480.0", "hold_margin,fs temp=125,490.0"))
    with pytest.raises(datasheet.DatasheetError, match="the worst of hold_margin is 480"):
        datasheet.read_spec(folder)


@pytest.mark.parametrize("where, expected", [
    ("fs temp=125", "fs, 125 C"), ("ff", "ff, 27 C"), ("tt sample 32", "tt, sample 32"),
    ("ss temp=-40 vdd=3.0", "ss, -40 C, 3 V"), ("", ""),
])
def test_points_are_named_as_the_page_names_them(where, expected):
    assert prove.point_text(where, {"tt": 27, "ff": 27, "ss": 27, "fs": 27}) == expected


@pytest.mark.parametrize("where", ["fs temp", "ss temp=-40 vdd"])
def test_a_point_whose_settings_do_not_read_is_refused(where):
    with pytest.raises(prove.ProofError, match="NAME=VALUE"):
        prove.point_text(where, {"fs": 27, "ss": 27})


@pytest.mark.parametrize("where", ["fs temp", "temp=125"])
def test_a_point_that_does_not_read_fails(where):
    with pytest.raises(datasheet.DatasheetError, match="NAME=VALUE"):
        datasheet.corner_of(where)


def test_the_point_of_a_row_gives_the_corner_to_simulate():
    assert datasheet.corner_of("fs temp=125") == ("fs", {"temp": "125"})


# the Monte Carlo summary

def mc_folder(tmp_path, margins=(530.0, 517.0, 540.0), drop=None):
    """A make mc run folder of three samples, each printing every figure; drop leaves one figure out of one."""
    folder = tmp_path / "mc"
    (folder / "spec").mkdir(parents=True)
    for number, margin in enumerate(margins, start=1):
        for bench in ("hold", "read", "write"):
            run = folder / "spec" / bench / f"tt_sample_{number}"
            run.mkdir(parents=True)
            lines = []
            for name in datasheet.MONTE_CARLO:
                if name.startswith(bench + ".") and (number, name) != drop:
                    value = margin if name == "hold.margin_min_mv" else 6.0 if name == "write.writes_ok" else 1.5
                    lines.append(f"{name.split('.', 1)[1]} = {value}")
            (run / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "spec" / "hold" / "tt_temp_125").mkdir()
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    for name in ("mc_hold_margin", "mc_read_flips", "mc_read_outcomes", "mc_writes"):
        table.append(table_line(ENTRIES[name], 1.0, "tt sample 1", 1.0, 1.0))
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    return folder


@pytest.mark.parametrize("margins, least, greatest", [
    ((530.0, 517.0, 540.0), (517.0, 2), (540.0, 3)),
    ((540.0, 530.0, 517.0), (517.0, 3), (540.0, 1)),
])
def test_the_summary_gives_each_end_with_its_sample(tmp_path, margins, least, greatest):
    found = {entry["figure"]: entry for entry in datasheet.summarise(mc_folder(tmp_path, margins))}
    margin = found["hold.margin_min_mv"]
    assert (margin["least"], margin["least_sample"]) == least
    assert (margin["greatest"], margin["greatest_sample"]) == greatest
    assert margin["samples"] == 3 and margin["row"] == "mc_hold_margin" and margin["status"] == "met"
    assert math.isclose(margin["mean"], sum(margins) / 3)
    assert found["hold.restore_min_na"]["row"] == ""


def test_a_sample_without_a_figure_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="tt_sample_2: no figure margin_mv"):
        datasheet.summarise(mc_folder(tmp_path, drop=(2, "read.margin_mv")))


def test_a_sample_whose_log_has_an_error_fails(tmp_path):
    folder = mc_folder(tmp_path)
    (folder / "spec" / "write" / "tt_sample_3" / "run.log").write_text("Error: no such vector x\n")
    with pytest.raises(datasheet.DatasheetError, match="no such vector"):
        datasheet.summarise(folder)


def test_the_summary_reads_back_as_written(tmp_path):
    path = tmp_path / "summary.csv"
    datasheet.write_summary(path, datasheet.summarise(mc_folder(tmp_path)), "build/mc/sized")
    assert path.read_text().startswith("# Generated by `llatrit datasheet --summarise build/mc/sized`")
    found = datasheet.read_summary(path)
    assert found["hold.margin_min_mv"]["least"] == 517.0
    assert found["write.writes_ok"]["least_sample"] == 1


def test_a_missing_summary_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no Monte Carlo summary"):
        datasheet.read_summary(tmp_path / "none.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "first line"),
    (lambda lines: lines[:1] + ["figure;row"] + lines[2:], "header"),
    (lambda lines: lines[:3] + lines[4:], "no figure hold.restore_min_na"),
    (lambda lines: lines[:2] + [lines[2].replace(",517,", ",lots,")] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[2] + ",extra"] + lines[3:], "11 fields"),
])
def test_a_garbled_summary_fails(tmp_path, change, message):
    path = tmp_path / "summary.csv"
    datasheet.write_summary(path, datasheet.summarise(mc_folder(tmp_path)), "build/mc/sized")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_summary(path)


# our rule measurements

def rules_folder(tmp_path, wide=(None, None)):
    folder = tmp_path / "rules"
    folder.mkdir()
    figure = {"rule": "LU.b", "limit_um": 20.0, "note": ""}
    latch = [figure | {"cell": cell, "value_um": 5.0 + index, "margin_um": 15.0 - index}
             for index, cell in enumerate(CELLS)]
    (folder / "latchup.json").write_text(json.dumps({"tool": "latchup", "status": 0, "figures": latch}))
    spaces = [{"rule": "M1.e", "limit_um": 0.22, "cell": cell, "value_um": None, "margin_um": None,
               "note": "no wide line"} for cell in CELLS]
    for cell, margin in zip(("trit_cell", "binary_cell"), wide):
        if margin is not None:
            spaces.append({"rule": "M2.e", "limit_um": 0.24, "cell": cell, "value_um": 0.24 + margin,
                           "margin_um": margin, "note": ""})
    (folder / "wide_metal.json").write_text(json.dumps({"tool": "wide_metal", "status": 0, "figures": spaces}))
    return folder


def test_latchup_gives_each_cell_in_order(tmp_path):
    found = datasheet.latchup(rules_folder(tmp_path) / "latchup.json", ("trit_tiling", "trit_cell"))
    assert found == [("trit_tiling", 7.0, 13.0, 20.0), ("trit_cell", 5.0, 15.0, 20.0)]


def test_latchup_of_a_cell_not_measured_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no LU.b figure of trit_array"):
        datasheet.latchup(rules_folder(tmp_path) / "latchup.json", ("trit_cell", "trit_array"))


@pytest.mark.parametrize("wide, expected", [
    ((0.3, 0.1), (0.1, "M2.e", "binary_cell")),
    ((0.1, 0.3), (0.1, "M2.e", "trit_cell")),
])
def test_the_least_wide_line_margin_is_picked_in_either_order(tmp_path, wide, expected):
    assert datasheet.wide_lines(rules_folder(tmp_path, wide) / "wide_metal.json", CELLS) == expected


def test_no_wide_line_is_said_to_be_none(tmp_path):
    assert datasheet.wide_lines(rules_folder(tmp_path) / "wide_metal.json", CELLS) is None


@pytest.mark.parametrize("text, message", [
    (None, "not a rule measurement"), ("{", "not a rule measurement"),
    ('{"status": 0, "figures": [{"rule": "LU.b"}]}', "not a rule measurement"),
    ('{"status": 1, "figures": [{"rule": "LU.b", "cell": "a", "limit_um": 20, "value_um": 21, "margin_um": -1,'
     ' "note": ""}]}', "status 1"),
])
def test_a_missing_or_garbled_rule_file_fails(tmp_path, text, message):
    path = tmp_path / "latchup.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.latchup(path, ("a",))


# the page, with the bench runs stood in for

def bench_files(folder, bench):
    """The data files that each bench leaves, as small curves of the right shape."""
    folder.mkdir(parents=True, exist_ok=True)
    if bench == "hold":
        x = np.linspace(-0.2, 3.5, 50)
        rows = [f"{value} {np.clip(1.2 * value, 0, 3.3)} 1e-6 3.3" for value in x]
        (folder / "hold.txt").write_text("v-sweep v(out) i(vmeter) v(vdd)\n" + "\n".join(rows) + "\n")
    elif bench == "write":
        rows = [f"{time * 1e-9} 0 3.3 1.65 {1.65 + np.sin(time / 10)}" for time in range(0, 283, 2)]
        (folder / "write_tran.txt").write_text("time v(sel) v(selb) v(bl) v(xcell.x)\n" + "\n".join(rows) + "\n")
    elif bench == "read":
        rows = [" ".join([str(time * 1e-9), "3.3", "1.65", "0", "1.65", "3.3", "1", "1.65", "2.3", "1", "2.3"])
                for time in range(26)]
        (folder / "read_tran.txt").write_text("time " + " ".join(f"c{index}" for index in range(10)) + "\n"
                                              + "\n".join(rows) + "\n")


def bench_figures(bench):
    if bench == "hold":
        return {f"margin_{state}_mv": 500.0 + index for index, state in enumerate(datasheet.STATES)} | \
            {f"restore_{state}_na": 8000.0 + index for index, state in enumerate(datasheet.STATES)} | \
            {"margin_min_mv": 500.0, "restore_min_na": 8000.0}
    if bench == "write":
        return {"writes_ok": 6.0} | {f"settle_{source}_to_{target}_ns": 0.5 + index / 10
                                     for index, (source, target, _) in enumerate(datasheet.TRANSITIONS)}
    if bench == "read":
        return {"flips": 0.0, "outcome_errors": 0.0, "margin_mv": 250.0, "swing_pos_mv": 1600.0,
                "swing_neg_mv": 1640.0, "read_time_pos_ns": 3.2, "read_time_neg_ns": 2.2}
    return {"states_held": 3.0, "hold_current_max_pa": 2.1, "current_sum_pa": 0.001}


@pytest.fixture
def stood_in(tmp_path, monkeypatch):
    """The page's arguments, with signoff sim stood in for by the files that its benches leave."""
    asked = []

    def simulate(benches, variant, out, corner, at, cores, command="signoff"):
        asked.append((tuple(benches), corner, dict(at)))
        found = {}
        for bench in benches:
            folder = out / "spec" / bench / "point"
            bench_files(folder, bench)
            found[bench] = (folder, bench_figures(bench))
        return found

    monkeypatch.setattr(datasheet, "simulate", simulate)
    monkeypatch.setattr(datasheet, "statuses", lambda out: {name: "met" for name in ENTRIES})
    monkeypatch.setattr(datasheet, "identity", lambda run: "<!-- signoff run trit_cell-sized: made up -->")
    run = run_folder(tmp_path)
    summary = tmp_path / "summary.csv"
    datasheet.write_summary(summary, datasheet.summarise(mc_folder(tmp_path)), "build/mc/sized")
    (tmp_path / "doc").mkdir()
    args = argparse.Namespace(variant="sized", signoff_run=str(run), montecarlo=str(summary),
                              sizing="sizing/sized.toml", binary="sizing/binary.toml", gds=None,
                              rules=str(rules_folder(tmp_path)), benches=str(tmp_path / "benches"),
                              out=str(tmp_path / "doc" / "datasheet.md"), cores=1, summarise=None)
    return args, asked


@pytest.fixture
def drawn(tmp_path):
    """The drawn outlines of make layout, as doc/layout.md gives them."""
    folder = tmp_path / "gds"
    folder.mkdir()
    (folder / "drawn.toml").write_text("[trit_cell]\nwidth_um = 7.28\nheight_um = 4.04\n")
    (folder / "drawn_blocks.toml").write_text("[trit_tiling]\nwidth_um = 51.67\nheight_um = 33.24\n")
    return str(folder)


def test_the_page_is_built_from_its_inputs(stood_in, drawn, tmp_path):
    args, asked = stood_in
    args.gds = drawn
    assert datasheet.main(args) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by `llatrit datasheet`")
    assert text.splitlines()[1].startswith(datasheet.IDENTITY)
    assert ("| hold_margin | least hold margin over the three states | at least 100 mV | 480 mV | fs, 125 C "
            "| met |") in text
    assert "| writes |" in text and "| every point |" in text
    assert "| mc_hold_margin |" in text and "tt, sample 2" in text
    assert "| trit tile, pitch | 5.485 x 3.650 | 20.02 | 20.33 | 1.15 |" in text
    assert "| trit_tiling | 7.000 | 20 | 13.000 |" in text
    assert "| hold.margin_min_mv | mc_hold_margin | 517 (sample 2) | 540 (sample 3) |" in text
    assert "| slowest write settle (ns) |  | 1 (0 to -1) |  | 1 (0 to -1) |  |" in text
    assert asked[0] == (("hold",), "fs", {"temp": "125"})
    assert asked[2][1:] == ("ss", {"temp": -40, "vdd": 3.0}) and asked[3][1:] == ("ff", {"temp": 125, "vdd": 3.0})
    for name in ("hold", "write", "read"):
        assert (tmp_path / "doc" / f"datasheet_{name}.png").stat().st_size > 10000


def test_the_page_is_the_same_from_the_same_inputs(stood_in, drawn, tmp_path):
    args, _ = stood_in
    args.gds = drawn
    datasheet.main(args)
    first = (tmp_path / "doc" / "datasheet.md").read_text()
    datasheet.main(args)
    assert (tmp_path / "doc" / "datasheet.md").read_text() == first


def test_a_write_run_without_its_waveform_fails(stood_in, drawn, monkeypatch):
    args, _ = stood_in
    args.gds = drawn
    original = datasheet.simulate

    def without(benches, *rest, **named):
        found = original(benches, *rest, **named)
        if "write" in found:
            (found["write"][0] / "write_tran.txt").unlink()
        return found

    monkeypatch.setattr(datasheet, "simulate", without)
    with pytest.raises(datasheet.DatasheetError, match="no table .*write_tran.txt"):
        datasheet.main(args)


def test_a_crossing_run_without_a_figure_fails(stood_in, drawn, monkeypatch):
    args, _ = stood_in
    args.gds = drawn
    original = datasheet.simulate

    def without(benches, *rest, **named):
        found = original(benches, *rest, **named)
        if "leak" in found:
            del found["leak"][1]["states_held"]
        return found

    monkeypatch.setattr(datasheet, "simulate", without)
    with pytest.raises(datasheet.DatasheetError, match="no figure states_held"):
        datasheet.main(args)


def test_a_missing_drawn_outline_fails(stood_in, tmp_path):
    args, _ = stood_in
    args.gds = str(tmp_path / "nothing")
    with pytest.raises(datasheet.DatasheetError, match="no drawn sizes"):
        datasheet.main(args)


def test_the_identity_names_the_run(tmp_path):
    line = datasheet.identity(run_folder(tmp_path))
    assert line.startswith(datasheet.IDENTITY + "trit_cell-sized: signoff 1.6c, verdict OPEN, inputs ")
    assert line.endswith(" -->")


def committed_checkout(line):
    """The commit that a page's identity line names, or None where it names a checkout with local changes."""
    match = re.search(r", checkout ([0-9a-f]{7,40})( with local changes)? -->$", line)
    assert match, line
    return None if match[2] else match[1]


def test_the_committed_page_comes_from_a_run_of_a_committed_checkout():
    commit = committed_checkout(open("doc/datasheet.md").read().splitlines()[1])
    assert commit is not None, "doc/datasheet.md was made on a checkout with local changes"
    known = subprocess.run(["git", "merge-base", "--is-ancestor", commit, "HEAD"], capture_output=True, text=True)
    assert known.returncode == 0, f"checkout {commit} is not in the history of HEAD: {known.stderr}"


@pytest.mark.parametrize("line, commit", [
    ("<!-- signoff run trit_cell-sized: signoff 1.6c, verdict OPEN, inputs 4fc81843c54e, checkout 3a4a95c -->", "3a4a95c"),
    ("<!-- signoff run trit_cell-sized: signoff 1.6c, verdict OPEN, inputs 4fc81843c54e, checkout 3a4a95c with local "
     "changes -->", None),
])
def test_an_identity_line_tells_a_committed_checkout_from_local_changes(line, commit):
    assert committed_checkout(line) == commit


def test_a_run_without_its_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not a signoff report"):
        datasheet.identity(tmp_path)


# the bench runs, with a stand-in for signoff

def fake_signoff(tmp_path, code, folders=("fs_temp_125",), log="margin_min_mv = 492"):
    script = tmp_path / "signoff"
    lines = ["#!/bin/sh", 'while [ $# -gt 0 ]; do [ "$1" = --out ] && out="$2"; shift; done']
    for folder in folders:
        lines += [f'mkdir -p "$out/spec/hold/{folder}"', f'echo "{log}" > "$out/spec/hold/{folder}/run.log"']
    lines += ["echo 'the last line of the fake'", f"exit {code}"]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("code", [0, 1])
def test_a_run_gives_its_figures_whether_or_not_a_row_was_met(tmp_path, code):
    found = datasheet.simulate(["hold"], "sized", tmp_path / "out", "fs", {"temp": 125}, 1,
                               command=fake_signoff(tmp_path, code))
    folder, figures = found["hold"]
    assert folder.name == "fs_temp_125" and figures == {"margin_min_mv": 492.0}


def test_a_run_that_signoff_could_not_make_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=r"(?s)exited 2:.*the last line of the fake"):
        datasheet.simulate(["hold"], "sized", tmp_path / "out", "fs", {}, 1, command=fake_signoff(tmp_path, 2))


def test_a_run_of_more_than_one_point_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="holds 2 runs, not one"):
        datasheet.simulate(["hold"], "sized", tmp_path / "out", "fs", {}, 1,
                           command=fake_signoff(tmp_path, 0, ("fs_temp_27", "fs_temp_125")))


def test_a_run_whose_log_has_an_error_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="timestep too small"):
        datasheet.simulate(["hold"], "sized", tmp_path / "out", "fs", {}, 1,
                           command=fake_signoff(tmp_path, 1, log="doAnalyses: timestep too small"))


def test_a_missing_signoff_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="could not be started"):
        datasheet.simulate(["hold"], "sized", tmp_path / "out", "fs", {}, 1, command=str(tmp_path / "nothing"))

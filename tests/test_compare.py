"""The side-by-side table of the signed-off variants."""

import json

import pytest

from llatrit import compare

HEADER = "row,where,value,unit,netlist\n"


def values_file(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    path = folder / "spec" / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def run_folder(tmp_path, name, margins=(700.0, 650.0)):
    folder = tmp_path / name
    values_file(folder, [f"hold_margin,tt temp=27,{margins[0]},mV,layout", f"hold_margin,fs temp=-40,{margins[1]},mV,layout",
                         "mc_hold_margin,tt sample 3,720,mV,layout", "restore_current,ss temp=-40,10800,nA,layout",
                         "restore_current,tt temp=27,20000,nA,layout", "hold_current,ff,4.2,pA,layout",
                         "hold_current,ss,0.08,pA,layout"])
    (folder / "report.json").write_text(json.dumps({"figures": {"trit_cell.area_um2": 127.6, "trit_cell.wiring_fF": 16.2}}))
    hot = tmp_path / f"{name}_hot"
    values_file(hot, ["hold_current,ff temp=125.0,540,pA,layout", "hold_current,ss temp=125.0,80,pA,layout"])
    return folder, hot


@pytest.mark.parametrize("values, pick, expected", [
    ([("r", "a", 1.0), ("r", "b", 2.0)], min, (1.0, "a")),
    ([("r", "b", 2.0), ("r", "a", 1.0)], min, (1.0, "a")),
    ([("r", "a", 1.0), ("r", "b", 2.0)], max, (2.0, "b")),
    ([("r", "b", 2.0), ("r", "a", 1.0)], max, (2.0, "b")),
])
def test_the_worst_is_picked_in_either_order(values, pick, expected):
    assert compare.worst(values + [("other", "c", 9.0)], "r", pick) == expected


def test_a_row_with_no_values_fails():
    with pytest.raises(compare.CompareError, match="no values of the row r"):
        compare.worst([("s", "a", 1.0)], "r", min)


def test_the_column_takes_each_rows_worst(tmp_path):
    found = compare.column(*run_folder(tmp_path, "first"))
    assert found["least hold margin"] == (650.0, "fs temp=-40")
    assert found["least restoring current"] == (10800.0, "ss temp=-40")
    assert found["hold current at 27 C"] == (4.2, "ff")
    assert found["hold current at 125 C"] == (540.0, "ff temp=125.0")
    assert found["area"] == (127.6, "")


def test_the_table_has_a_column_per_variant(tmp_path):
    text = compare.table({"first": compare.column(*run_folder(tmp_path, "first")),
                          "rail": compare.column(*run_folder(tmp_path, "rail", (500.0, 480.0)))})
    lines = text.splitlines()
    assert lines[0] == "| figure | first | rail |"
    assert "| least hold margin (mV) | 650.0 (fs temp=-40) | 480.0 (fs temp=-40) |" in lines
    assert "| least restoring current (nA) | 10800 (ss temp=-40) | 10800 (ss temp=-40) |" in lines


@pytest.mark.parametrize("value, text", [(10837.6, "10838"), (704.519, "704.5"), (4.1942, "4.194"), (0.0781, "0.07810"),
                                         (0.0, "0")])
def test_figures_show_four_digits_without_an_exponent(value, text):
    assert compare.shown(value) == text


@pytest.mark.parametrize("text, says", [
    (None, "no values file"),
    ("row,where\n", "the header is not"),
    (HEADER, "no values"),
    (HEADER + "hold_margin,tt,abc,mV,layout\n", "'abc' is not a number"),
    (HEADER + "hold_margin,tt,nan,mV,layout\n", "hold_margin is nan"),
    (HEADER + "hold_margin,tt,1.0\n", "3 fields, not 5"),
])
def test_a_missing_or_garbled_values_file_fails(tmp_path, text, says):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(compare.CompareError, match=says):
        compare.read_values(path)


def test_a_report_without_a_figure_fails(tmp_path):
    run, hot = run_folder(tmp_path, "first")
    (run / "report.json").write_text(json.dumps({"figures": {"trit_cell.area_um2": 127.6}}))
    with pytest.raises(compare.CompareError, match="no figure trit_cell.wiring_fF"):
        compare.column(run, hot)
    (run / "report.json").write_text("{")
    with pytest.raises(compare.CompareError, match="not a signoff report"):
        compare.column(run, hot)

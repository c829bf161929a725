import pytest

from llatrit import record

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


@pytest.fixture
def limits():
    return record.rows()


def test_the_locked_rows_are_read(limits):
    assert limits["hold_current"].high == 1000
    assert limits["hold_margin"].low == 100
    assert limits["area_stretch"].stretch


def test_hold_current_just_past_one_nanoampere_fails(tmp_path, limits):
    path = values_file(tmp_path, ["hold_current,ff,1000.5,pA,layout"])
    verdict = record.judge(record.read_values(path), limits)["hold_current"]
    assert not verdict.met
    path = values_file(tmp_path, ["hold_current,ff,999.5,pA,layout"])
    assert record.judge(record.read_values(path), limits)["hold_current"].met


def test_hold_margin_just_under_its_bar_fails(tmp_path, limits):
    path = values_file(tmp_path, ["hold_margin,ss temp=-40,99.9,mV,layout"])
    assert not record.judge(record.read_values(path), limits)["hold_margin"].met


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_value_is_picked_in_either_order(tmp_path, limits, order):
    lines = ["hold_current,tt,12.0,pA,layout", "hold_current,ff,340.0,pA,layout"][::order]
    lines += ["hold_margin,tt,741.0,mV,layout", "hold_margin,fs temp=-40,704.5,mV,layout"][::order]
    verdicts = record.judge(record.read_values(values_file(tmp_path, lines)), limits)
    assert (verdicts["hold_current"].worst, verdicts["hold_current"].where) == (340.0, "ff")
    assert (verdicts["hold_margin"].worst, verdicts["hold_margin"].where) == (704.5, "fs temp=-40")


@pytest.mark.parametrize("text", [
    "",
    "name,value\nhold_current,1\n",
    HEADER + "hold_current,ff,abc,pA,layout\n",
    HEADER + "hold_current,ff,nan,pA,layout\n",
    HEADER + "hold_current,ff,1.0\n",
    HEADER,
])
def test_a_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(record.RecordError):
        record.read_values(path)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no values file"):
        record.read_values(tmp_path / "values.csv")


def test_an_unknown_row_fails(tmp_path, limits):
    with pytest.raises(record.RecordError, match="lacks"):
        record.judge([("hold_currents", "tt", 1.0)], limits)

import pytest

from llatrit import figures, predict, sizing

LOG = """Circuit: * trip points
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 6601
trip_low            =  7.556550e-01
trip_high           =  2.405655e+00
measured
"""

CASE = predict.Case("case1", sizing.load("sizing/first.toml"), "tt", 27.0)


def results(hits, total, miss_mv=80.0):
    return [predict.Result(CASE, "trip_low", 1.0 + (0.0 if index < hits else miss_mv * 1e-3), 1.0) for index in range(total)]


def test_a_whole_log_is_read():
    assert predict.read_log(LOG, "case") == {"trip_low": pytest.approx(0.755655), "trip_high": pytest.approx(2.405655)}


@pytest.mark.parametrize("text", [
    LOG.replace("measured\n", ""),
    LOG.split("trip_high")[0],
    LOG.replace("2.405655e+00", "2.40x"),
    LOG.replace("trip_low            =  7.556550e-01", " meas dc trip_low when v(x1.v2)=v(quarter) cross=1 failed!"),
    "",
])
def test_a_garbled_or_cut_log_is_an_error(text):
    with pytest.raises(figures.FigureError):
        predict.read_log(text, "case")


def test_eighty_percent_within_50_mv_passes():
    passed, line = predict.verdict(results(80, 100))
    assert passed and line.startswith(predict.PASSED)


def test_seventy_nine_percent_fails():
    passed, line = predict.verdict(results(79, 100))
    assert not passed and line.startswith(predict.FAILED)


def test_just_past_50_mv_is_a_miss():
    assert not predict.Result(CASE, "trip_low", 1.0501, 1.0).hit
    assert predict.Result(CASE, "trip_low", 1.0499, 1.0).hit


def test_no_prediction_counts_as_a_miss():
    found = [predict.Result(CASE, "trip_low", None, 1.0, "no sign change"), *results(1, 1)]
    assert predict.share_within(found) == 0.5
    assert predict.worst(found).predicted is None


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_miss_is_picked_in_either_order(order):
    small = predict.Result(CASE, "trip_low", 1.06, 1.0)
    large = predict.Result(CASE, "trip_high", 2.3, 2.42)
    hit = predict.Result(CASE, "trip_high", 2.41, 2.42)
    assert predict.worst([small, large, hit][::order]) is large


def test_a_case_not_measured_fails_the_check():
    passed, line = predict.verdict(results(100, 100), failures=["case1 tt 27 C: not measured"])
    assert not passed and "not measured" in line


def test_the_report_prints_each_miss_and_ends_with_the_verdict():
    lines = []
    predict.report(results(8, 10), [], out=lines.append)
    assert sum(line.startswith("miss: ") for line in lines) == 2
    assert lines[-2].startswith("worst miss: ")
    assert lines[-1].startswith(predict.PASSED)


def test_the_committed_cases_are_what_the_seed_draws(tmp_path):
    predict.write_cases(tmp_path / "cases.toml", 4, 20261223)
    assert (tmp_path / "cases.toml").read_text() == open(predict.CASES).read()
    assert len(predict.cases()) == 4 * 15


def test_a_missing_case_list_is_an_error(tmp_path):
    with pytest.raises(predict.CheckError, match="no case list"):
        predict.cases(tmp_path / "none.toml")

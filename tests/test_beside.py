import stat

import numpy as np
import pytest

from llatrit import beside, equations, kit, predict, search_settings, sizing

CORNERS = {process: (process, 27.0) for process in kit.PROCESSES}
FIRST = sizing.load("sizing/first.toml")


def hold_line(process, temperature):
    return f"hold {process} temp={temperature:g}: margin_neg_mv=600, margin_min_mv=500, restore_min_na=15000"


def leak_line(process):
    return f"leak {process}: x_neg_mv=2.0856e-06, hold_current_max_pa=0.8, current_sum_pa=0.0001"


def read_line(process, temperature):
    return f"read {process} held=1.0 temp={temperature:g}: supply=3.3, flips=0, margin_mv=300"


def hold_leak_output(changes=None):
    lines = [hold_line(process, temperature) for process, temperature in equations.POINTS]
    lines += [leak_line(process) for process in kit.PROCESSES]
    lines += ["row hold_margin, met on the schematic: 424.703 mV (at least 100) at fs temp=125",
              "Not a sign-off. Schematic of trit_buffer, trit_cell; runs in build/beside/case1/hold_leak/spec"]
    return "\n".join((changes or {}).get(index, line) for index, line in enumerate(lines)) + "\n"


def read_output():
    lines = [read_line(process, temperature) for process, temperature in equations.POINTS]
    return "\n".join(lines + ["row read_flips, met on the schematic: 0 states (at most 0)"]) + "\n"


def parsed(hold_leak, read=None):
    found = beside.read_output(hold_leak, ("hold", "leak"), CORNERS, "case1")
    found |= beside.read_output(read or read_output(), ("read",), CORNERS, "case1", {"held": 1.0})
    return beside.measured_figures(found, "case1")


def result(figure, predicted, measured):
    return beside.Result("case1", ("tt", 27.0), figure, predicted, measured)


# hit rules

@pytest.mark.parametrize("figure", ["margin_min_mv", "read_margin_mv"])
def test_a_margin_hits_within_20_mv(figure):
    assert result(figure, 519.9, 500.0).hit
    assert result(figure, 480.1, 500.0).hit
    assert not result(figure, 520.1, 500.0).hit
    assert not result(figure, 479.9, 500.0).hit


@pytest.mark.parametrize("figure", ["restore_min_na", "hold_current_max_pa"])
def test_a_current_hits_within_20_percent(figure):
    assert result(figure, 1199.0, 1000.0).hit
    assert result(figure, 801.0, 1000.0).hit
    assert not result(figure, 1201.0, 1000.0).hit
    assert not result(figure, 799.0, 1000.0).hit


def test_the_share_counts_hits_and_no_prediction_as_a_miss():
    found = [result("margin_min_mv", 510.0, 500.0), result("margin_min_mv", 530.0, 500.0),
             result("restore_min_na", 1100.0, 1000.0),
             beside.Result("case1", ("tt", 27.0), "read_margin_mv", None, 300.0, "no root")]
    assert beside.share_within(found) == 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_miss_is_picked_in_either_order(order):
    small = result("margin_min_mv", 530.0, 500.0)
    large = result("margin_min_mv", 440.0, 500.0)
    hit = result("margin_min_mv", 505.0, 500.0)
    assert beside.worst([small, large, hit][::order]) is large


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_current_miss_is_the_largest_fraction(order):
    small = result("restore_min_na", 1300.0, 1000.0)
    large = result("restore_min_na", 20.0, 10.0)
    assert beside.worst([small, large][::order]) is large


@pytest.mark.parametrize("order", [1, -1])
def test_the_unsafe_side_of_a_margin_is_a_prediction_above_the_measurement(order):
    above = result("read_margin_mv", 160.0, 100.0)
    further = result("read_margin_mv", 175.0, 100.0)
    below = result("read_margin_mv", -1100.0, 10.0)
    assert above.unsafe == pytest.approx(60.0) and below.unsafe == 0.0
    assert beside.most_unsafe([above, further, below][::order]) is further


@pytest.mark.parametrize("order", [1, -1])
def test_the_unsafe_side_of_a_hold_current_is_a_prediction_below_the_measurement(order):
    low = result("hold_current_max_pa", 0.5, 1.0)
    lower = result("hold_current_max_pa", 0.4, 1.0)
    high = result("hold_current_max_pa", 3.0, 1.0)
    assert high.unsafe == 0.0 and low.unsafe == pytest.approx(0.5)
    assert beside.most_unsafe([low, lower, high][::order]) is lower


def test_no_unsafe_error_and_no_prediction_give_no_unsafe_result():
    missing = beside.Result("case1", ("tt", 27.0), "margin_min_mv", None, 500.0, "no root")
    assert beside.most_unsafe([result("margin_min_mv", 400.0, 500.0), missing]) is None


def test_no_prediction_is_the_worst_miss():
    missing = beside.Result("case1", ("tt", 27.0), "margin_min_mv", None, 500.0, "no root")
    assert beside.worst([result("margin_min_mv", 900.0, 500.0), missing]) is missing


def test_the_report_gives_each_figure_and_the_overall_line():
    lines = []
    found = [result("margin_min_mv", 510.0, 500.0), result("margin_min_mv", 560.0, 500.0),
             result("restore_min_na", 1000.0, 1000.0), result("hold_current_max_pa", 1.0, 1.0),
             result("read_margin_mv", 300.0, 300.0)]
    assert beside.report(found, [], out=lines.append)
    assert lines[0].startswith("miss: case1 tt 27 C hold margin")
    assert "hold margin: 1 of 2 within 20 mV (50.0%)" in lines
    assert "restoring current: 1 of 1 within 20% (100.0%)" in lines
    assert any(line.startswith("largest hold margin error on the unsafe side: case1 tt 27 C hold margin: "
                               "predicted 560 mV") for line in lines)
    assert lines[-1] == "overall: 4 of 5 within (80.0%)"


def test_a_case_not_measured_fails_the_report():
    lines = []
    assert not beside.report([result("margin_min_mv", 500.0, 500.0)], ["case2: not measured (exit 2)"],
                             out=lines.append)
    assert lines[-1].startswith(beside.FAILED)


# predictions

def test_only_the_points_that_fail_alone_are_without_a_prediction(monkeypatch):
    def evaluate(chosen, corner_tables, points=equations.POINTS):
        if len(points) > 1:
            return equations.Prediction(None, "no root at ss -40 C")
        if points == [("ss", -40.0)]:
            return equations.Prediction(None, "no root")
        return equations.Prediction({figure: np.array([1.0]) for figure in beside.FIGURES})

    monkeypatch.setattr(equations, "evaluate", evaluate)
    found = beside.predictions(FIRST, {})
    assert [point for point, guess in found.items() if not guess.made] == [("ss", -40.0)]
    assert found[("ss", -40.0)].reason == "no root"
    assert found[("fs", 125.0)].value["read_margin_mv"] == 1.0


def test_no_tables_leave_every_point_without_a_prediction():
    found = beside.predictions(FIRST, {})
    assert len(found) == 15 and not any(guess.made for guess in found.values())
    assert found[("ff", 27.0)].reason == "no table of process corner ff"


# reading what signoff printed

def test_every_figure_is_read_at_every_point():
    found = parsed(hold_leak_output())
    assert {name: len(values) for name, values in found.items()} == {
        "margin_min_mv": 15, "restore_min_na": 15, "hold_current_max_pa": 5, "read_margin_mv": 15}
    assert found["margin_min_mv"][("ss", 125.0)] == 500.0
    assert found["hold_current_max_pa"][("ff", 27.0)] == 0.8


def test_a_missing_figure_fails():
    text = hold_leak_output({4: hold_line("ss", 27.0).replace(", restore_min_na=15000", "")})
    with pytest.raises(beside.CheckError, match="no hold.restore_min_na at ss 27 C"):
        parsed(text)


def test_a_missing_point_fails():
    text = hold_leak_output({15: "", 16: ""})
    with pytest.raises(beside.CheckError, match="no leak.hold_current_max_pa at tt 27 C"):
        parsed(text)


@pytest.mark.parametrize("line", [
    "hold tt temp=27: ngspice: ERROR: fatal error in ngspice, exit(1); see build/run.log",
    "hold tt temp=27: margin_min_mv=none, restore_min_na=15000",
    "hold tt temp=27: margin_min_mv=4.9x2, restore_min_na=15000",
    "hold tt temp=27: margin_min_mv=nan, restore_min_na=15000",
    "hold tt temp=27 margin_min_mv=500",
    "hold nokit temp=27: margin_min_mv=500, restore_min_na=15000",
    "hold tt temp=cold: margin_min_mv=500, restore_min_na=15000",
    "hold tt temp=-40: margin_min_mv=500, restore_min_na=15000",
])
def test_a_garbled_or_repeated_line_fails(line):
    with pytest.raises(beside.CheckError):
        parsed(hold_leak_output({1: line}))


def test_a_read_that_was_not_held_fails():
    text = read_output().replace("held=1.0 temp=27", "temp=27", 1)
    with pytest.raises(beside.CheckError, match="did not run with held=1"):
        parsed(hold_leak_output(), text)


# running signoff

def fake_signoff(tmp_path, output, code):
    (tmp_path / "printed.txt").write_text(output)
    script = tmp_path / "signoff"
    script.write_text(f"#!/bin/sh\necho \"$@\" >> {tmp_path / 'called.txt'}\ncat {tmp_path / 'printed.txt'}\n"
                      f"echo 'a message' >&2\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def test_a_failed_signoff_exit_fails(tmp_path):
    signoff = fake_signoff(tmp_path, hold_leak_output(), 2)
    with pytest.raises(beside.CheckError, match="exited 2"):
        beside.measure(FIRST, tmp_path / "work", 1, CORNERS, "sizing/first.toml", signoff)
    assert (tmp_path / "work" / "first" / "hold_leak.log").read_text().endswith("a message\n")


def test_an_exit_of_one_without_a_missed_row_fails(tmp_path):
    signoff = fake_signoff(tmp_path, hold_leak_output(), 1)
    with pytest.raises(beside.CheckError, match="exited 1"):
        beside.measure(FIRST, tmp_path / "work", 1, CORNERS, "sizing/first.toml", signoff)


def test_an_exit_of_one_from_a_missed_row_is_read(tmp_path):
    missed = "row hold_margin, missed on the schematic: 42 mV (at least 100) at fs temp=125"
    output = hold_leak_output() + read_output() + missed + "\n"
    signoff = fake_signoff(tmp_path, output, 1)
    found = beside.measure(FIRST, tmp_path / "work", 1, CORNERS, "sizing/first.toml", signoff)
    assert found["read_margin_mv"][("fs", 125.0)] == 300.0
    assert (tmp_path / "work" / "first" / "cells" / "trit_cell.spice").is_file()
    hold_leak, read = (tmp_path / "called.txt").read_text().splitlines()
    assert hold_leak.startswith("sim signoff/trit_cell.toml hold leak --schematic -D variant=first")
    assert f"-D cells={tmp_path / 'work' / 'first' / 'cells'} --samples 0 -j 1" in hold_leak
    assert "--at" not in hold_leak and "--at held=1 " in read


def test_a_signoff_that_printed_nothing_fails(tmp_path):
    signoff = fake_signoff(tmp_path, "", 0)
    with pytest.raises(beside.CheckError, match="printed no hold.margin_min_mv at tt -40 C"):
        beside.measure(FIRST, tmp_path / "work", 1, CORNERS, "sizing/first.toml", signoff)


def test_a_signoff_that_cannot_start_fails(tmp_path):
    with pytest.raises(beside.CheckError, match="cannot start"):
        beside.measure(FIRST, tmp_path / "work", 1, CORNERS, "sizing/first.toml", str(tmp_path / "nothing"))


def test_the_corners_come_from_the_included_limits():
    assert beside.corners() == {process: (process, 27.0) for process in kit.PROCESSES}


# drawn cases

@pytest.fixture(scope="module")
def settings():
    return search_settings.read_settings()


def test_the_drawn_cases_lie_inside_the_search_bounds(settings):
    for entry in beside.draw(12, 7, settings):
        chosen = sizing.parse(entry, entry["name"])
        for device in chosen.devices.values():
            assert settings.width[0] - 1e-9 <= device.w / device.ng <= settings.width[1] + 1e-9
            assert settings.fingers[0] <= device.ng <= settings.fingers[1]
            assert settings.length[device.model][0] <= device.l <= settings.length[device.model][1]


def test_every_third_drawn_case_has_wide_access_devices_and_the_next_long_pull_downs(settings):
    drawn = beside.draw(6, 7, settings)
    widest = settings.width[1] * settings.fingers[1]
    top = settings.width[0] * (widest / settings.width[0]) ** 0.75
    for index in (1, 4):
        assert all(drawn[index]["device"][name]["w"] >= top - 0.01 for name in sizing.ACCESS)
    for index in (2, 5):
        for name in beside.PULL_DOWNS:
            low, high = settings.length[kit.NMOS]
            assert drawn[index]["device"][name]["l"] >= low * (high / low) ** 0.75 - 0.01


def test_the_drawing_is_fixed_by_its_seed(settings):
    assert beside.draw(4, 11, settings) == beside.draw(4, 11, settings)
    assert beside.draw(4, 11, settings) != beside.draw(4, 12, settings)


def test_the_committed_widened_cases_are_what_the_command_makes(tmp_path, settings):
    extra = ["tests/cases/leak_lost_state.toml", "tests/cases/read_kick.toml"]
    first_line = open(beside.WIDENED).readline()
    assert first_line.startswith("# Generated by `llatrit beside --draw 9 --seed 20261225 --mid 6 "
                                 + " ".join(f"--with {path}" for path in extra) + "`")
    beside.write_cases(tmp_path / "cases.toml", 9, 20261225, settings, extra, mid=6)
    assert (tmp_path / "cases.toml").read_text() == open(beside.WIDENED).read()


def test_the_mid_draws_put_every_movable_body_on_the_mid_rail(settings):
    drawn = beside.draw(5, 3, settings, "mid", "mid")
    assert [entry["name"] for entry in drawn] == [f"mid{index}" for index in range(1, 6)]
    assert all(entry["body"] == dict.fromkeys(sizing.MOVABLE_BODIES, "mid") for entry in drawn)
    # the sizes are those of the same draw with its bodies drawn
    assert [entry["device"] for entry in drawn] == [entry["device"] for entry in beside.draw(5, 3, settings)]


def test_a_case_named_twice_is_refused(tmp_path):
    text = open(beside.WIDENED).read()
    (tmp_path / "again.toml").write_text(text)
    with pytest.raises(beside.CheckError, match="named twice"):
        beside.case_sizings([beside.WIDENED, tmp_path / "again.toml"])
    (tmp_path / "twice.toml").write_text(text + text.split("\n\n", 1)[1])
    with pytest.raises(beside.CheckError, match="named twice"):
        beside.case_sizings([tmp_path / "twice.toml"])


def test_a_missing_or_garbled_case_list_is_refused(tmp_path):
    with pytest.raises(predict.CheckError, match="no case list"):
        beside.case_sizings([tmp_path / "none.toml"])
    (tmp_path / "garbled.toml").write_text("[[sizing]\nname = ")
    with pytest.raises(predict.CheckError, match="not TOML"):
        beside.case_sizings([tmp_path / "garbled.toml"])

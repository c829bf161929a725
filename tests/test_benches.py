"""Second simulations of the bench figures, at the first sizing, through `signoff sim`."""

import pytest

from llatrit import equations, predict, simulate, sizing

POINT = "tt_temp_27"


def figures_of(benches, out, **options):
    return simulate.run(benches, f"build/tests/{out}", **options)


@pytest.fixture(scope="module")
def typical():
    found = figures_of(["hold", "hold_series", "restore_transient"], "typical", corner="tt", at=[("temp", 27)], cores=2)
    return {bench: next(iter(points.values())) for bench, points in found.items()}


def test_series_source_loses_each_state_at_its_printed_margin(typical):
    hold, series = typical["hold"], typical["hold_series"]
    # each loop started in the state it is meant to lose
    assert series["start_neg_v"] == pytest.approx(0, abs=0.33)
    assert series["start_mid_low_v"] == pytest.approx(1.65, abs=0.33)
    assert series["start_mid_high_v"] == pytest.approx(1.65, abs=0.33)
    assert series["start_pos_v"] == pytest.approx(3.3, abs=0.33)
    assert series["loss_neg_mv"] == pytest.approx(hold["margin_neg_mv"], abs=5)
    assert series["loss_pos_mv"] == pytest.approx(hold["margin_pos_mv"], abs=5)
    assert min(series["loss_mid_low_mv"], series["loss_mid_high_mv"]) == pytest.approx(hold["margin_mid_mv"], abs=5)


def test_restoring_currents_match_the_slew_of_a_loaded_loop(typical):
    hold, slew = typical["hold"], typical["restore_transient"]
    assert slew["slew_restore_neg_na"] == pytest.approx(hold["restore_neg_na"], rel=0.02)
    assert slew["slew_restore_pos_na"] == pytest.approx(hold["restore_pos_na"], rel=0.02)
    lesser = min(slew["slew_restore_low_na"], slew["slew_restore_high_na"])
    assert lesser == pytest.approx(hold["restore_mid_na"], rel=0.02)


def test_each_loaded_loop_ends_in_its_state(typical):
    slew = typical["restore_transient"]
    assert slew["end_neg"] == pytest.approx(0, abs=0.05)
    assert slew["end_low"] == pytest.approx(1.65, abs=0.05)
    assert slew["end_high"] == pytest.approx(1.65, abs=0.05)
    assert slew["end_pos"] == pytest.approx(3.3, abs=0.05)


@pytest.fixture(scope="module")
def leak():
    return figures_of(["leak"], "leak", cores=2)["leak"]


def test_leak_currents_sum_to_under_one_percent(leak):
    assert len(leak) == 5
    for point, values in leak.items():
        assert values["current_sum_pa"] < 0.01 * values["hold_current_max_pa"], point


def test_leak_states_hold_their_levels(leak):
    for point, values in leak.items():
        assert values["states_held"] == 3, point
        assert values["x_neg_mv"] == pytest.approx(0, abs=50), point
        assert values["x_mid_mv"] == pytest.approx(1650, abs=50), point
        assert values["x_pos_mv"] == pytest.approx(3300, abs=50), point


def test_leak_maximum_is_the_largest_state(leak):
    for values in leak.values():
        states = [values[f"hold_current_{state}_pa"] for state in ("neg", "mid", "pos")]
        assert values["hold_current_max_pa"] == pytest.approx(max(states))


@pytest.fixture(scope="module")
def reads():
    found = figures_of(["read"], "reads", corner="tt", at=[("temp", "-40,27,125")], cores=2, variant="sized")["read"]
    return {float(point.split("_temp_")[1]): values for point, values in found.items()}


def test_each_read_cell_s_own_trip_points_match_the_open_buffer(reads, tmp_path):
    # without mismatch every cell's forced sweep gives the trip points of one DC sweep of trit_buffer
    chosen = sizing.load("sizing/sized.toml")
    for temperature, values in reads.items():
        swept = predict.measure(predict.Case("sized", chosen, "tt", temperature), tmp_path / f"trip{temperature:g}")
        for cell in ("neg", "mid", "pos"):
            assert values[f"trip_low_{cell}_v"] == pytest.approx(swept["trip_low"], abs=2e-3), temperature
            assert values[f"trip_high_{cell}_v"] == pytest.approx(swept["trip_high"], abs=2e-3), temperature


def test_read_times_match_the_equations(reads):
    # the hand equation integrates the 45 fF bitline's charge over the access current at each level
    chosen = sizing.load("sizing/sized.toml")
    points = [("tt", temperature) for temperature in sorted(reads)]
    found = equations.evaluate(chosen, equations.load_tables("build/tables", ["tt"]), points)
    assert found.made, found.reason
    for index, (_, temperature) in enumerate(points):
        for state in ("pos", "neg"):
            measured = reads[temperature][f"read_time_{state}_ns"]
            assert found.value[f"read_time_{state}_ns"][index] == pytest.approx(measured, rel=0.1), (state, temperature)


def test_the_read_swings_are_printed_at_every_point(reads):
    for temperature, values in reads.items():
        assert values["swing_pos_mv"] > 1000, temperature
        assert values["swing_neg_mv"] > 1000, temperature
        assert values["outcome_errors"] == 0, temperature

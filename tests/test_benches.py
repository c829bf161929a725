"""Second simulations of the bench figures, at the first sizing, through `signoff sim`."""

import pytest

from llatrit import simulate

POINT = "tt_temp_27"


def figures_of(benches, out, **options):
    return simulate.run(benches, f"build/tests/{out}", **options)


@pytest.fixture(scope="module")
def typical():
    found = figures_of(["hold", "hold_series", "restore_transient"], "typical", corner="tt", at=[("temp", 27)], cores=2)
    return {bench: next(iter(points.values())) for bench, points in found.items()}


def test_series_source_loses_each_state_at_its_printed_margin(typical):
    hold, series = typical["hold"], typical["hold_series"]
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
        assert values["x_neg_mv"] == pytest.approx(0, abs=50), point
        assert values["x_mid_mv"] == pytest.approx(1650, abs=50), point
        assert values["x_pos_mv"] == pytest.approx(3300, abs=50), point


def test_leak_maximum_is_the_largest_state(leak):
    for values in leak.values():
        states = [values[f"hold_current_{state}_pa"] for state in ("neg", "mid", "pos")]
        assert values["hold_current_max_pa"] == pytest.approx(max(states))

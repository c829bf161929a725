import pytest
from conftest import unit_sizing

from llatrit import equations, kit, sizing, tables


def test_a_bracket_with_no_sign_change_gives_no_prediction(small, monkeypatch):
    buffer = equations.Buffer(unit_sizing(), small, 27.0)
    monkeypatch.setattr(buffer, "stage1", lambda x, v1: 1e-6 + x * 1e-9)
    found = buffer.trip_high()
    assert not found.made and found.value is None
    assert "no sign change" in found.reason and "stage 1" in found.reason


def test_a_bias_outside_the_table_gives_no_prediction(small):
    buffer = equations.Buffer(unit_sizing(P1={"w": 2.0, "l": 0.4}), small, 27.0)
    found = buffer.trip_high()
    assert not found.made
    assert "w = 2" in found.reason


def test_solve_refuses_an_unbracketed_root():
    with pytest.raises(equations.NoRoot, match="no sign change"):
        equations.solve(lambda x: x * x + 1, -1.0, 1.0, "test")


def test_a_missing_temperature_is_refused(small):
    with pytest.raises(tables.TableError, match="125"):
        equations.Buffer(unit_sizing(), small, 125.0)


def test_the_stage_1_trip_point_balances_two_table_reads(small):
    # At the trip point v1 sits at 2.475 V, so P1 sees Vsg = 3.3 - x and Vsd = 0.825 V, and N1 (body on MID)
    # sees Vgs = x - 1.65 and Vds = 0.825 V. Swapping N1's source and drain, or doubling either, moves x far.
    buffer = equations.Buffer(unit_sizing(), small, 27.0)
    trip = buffer.trip_high().value
    nmos, pmos = small[(kit.NMOS, 27.0)], small[(kit.PMOS, 27.0)]
    pull_up = pmos.current_at(1.0, 0.4, 3.3 - trip, 0.825, 0.0)
    pull_down = nmos.current_at(1.0, 0.45, trip - 1.65, 0.825, 0.0)
    assert pull_up == pytest.approx(pull_down, rel=0.01)
    assert pmos.current_at(1.0, 0.4, 3.3 - (trip - 0.05), 0.825, 0.0) > 1.2 * nmos.current_at(1.0, 0.45, trip - 0.05 - 1.65, 0.825, 0.0)
    assert pmos.current_at(1.0, 0.4, 3.3 - (trip + 0.05), 0.825, 0.0) < nmos.current_at(1.0, 0.45, trip + 0.05 - 1.65, 0.825, 0.0) / 1.2
    assert 1.65 < trip < 3.3


def test_the_stage_2_trip_point_sits_in_the_lower_half(small):
    trip = equations.Buffer(unit_sizing(), small, 27.0).trip_low().value
    assert 0.0 < trip < 1.65


def test_a_reversed_device_carries_the_opposite_current(small):
    buffer = equations.Buffer(unit_sizing(), small, 27.0)
    forward = buffer.current("N4", 1.0, 1.2, 0.0, 0.0)
    reverse = buffer.current("N4", 0.0, 1.2, 1.0, 0.0)
    assert forward > 0 and reverse < 0
    assert buffer.current("P3", 2.3, 1.8, 3.3, 3.3) < 0  # p-channel: from source to drain, so out of its drain
    assert buffer.current("P3", 3.3, 1.8, 2.3, 3.3) == pytest.approx(-buffer.current("P3", 2.3, 1.8, 3.3, 3.3), rel=0.2)


@pytest.mark.parametrize("name, model, length, bias", [
    ("N4", kit.NMOS, 0.45, (1.0, 1.2, 0.0, 0.0)),
    ("P3", kit.PMOS, 0.4, (2.3, 1.8, 3.3, 3.3)),
])
def test_a_stack_of_two_conducts_like_one_gate_twice_as_long(small, name, model, length, bias):
    stacked = equations.Buffer(unit_sizing(**{name: {"w": 1.0, "l": length, "stack": 2}}), small, 27.0)
    long = equations.Buffer(unit_sizing(**{name: {"w": 1.0, "l": 2 * length}}), small, 27.0)
    drive, channel, body, sign = tables.conducting(model, *bias)
    expected = sign * small[(model, 27.0)].current_at(1.0, 2 * length, drive, channel, body)
    assert stacked.current(name, *bias) == pytest.approx(expected, rel=1e-12)
    assert stacked.current(name, *bias) == pytest.approx(long.current(name, *bias), rel=1e-12)


def test_a_stack_longer_than_the_table_gives_no_prediction(small):
    # three gates of 0.4 um read as 1.2 um, past the small table's 0.8 um
    buffer = equations.Buffer(unit_sizing(P1={"w": 1.0, "l": 0.4, "stack": 3}), small, 27.0)
    with pytest.raises(tables.TableError, match="l = 1.2"):
        buffer.current("P1", 2.475, 2.0, 3.3, 3.3)
    found = buffer.trip_high()
    assert not found.made and found.value is None
    assert "P1, 3 gates of l = 0.4 in series" in found.reason and "l = 1.2" in found.reason


@pytest.fixture(scope="module")
def first():
    corner = tables.load("build/tables", "tt")
    return equations.Buffer(sizing.load("sizing/first.toml"), corner, 27.0)


def test_the_output_levels_of_the_first_sizing_are_the_rails(first):
    levels = first.levels().value
    assert levels["neg"] == pytest.approx(0.0, abs=0.01)
    assert levels["mid"] == pytest.approx(1.65, abs=0.01)
    assert levels["pos"] == pytest.approx(3.3, abs=0.01)


def test_the_hold_margins_of_the_first_sizing_land_on_the_hold_bench(first):
    # the hold bench printed 759.0, 747.6 and 887.0 mV at tt and 27 C
    margins = first.margins(equations.hold_inputs()).value
    assert 1e3 * margins["neg"] == pytest.approx(759.0, abs=15)
    assert 1e3 * margins["mid"] == pytest.approx(747.6, abs=15)
    assert 1e3 * margins["pos"] == pytest.approx(887.0, abs=15)

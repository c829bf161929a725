"""Every device in every stored state against the CMOS tristable paper's Table 1, at every corner and temperature."""

import pytest
from conftest import unit_sizing

from llatrit import kit, onoff, simulate, sizing, tables

POINTS = [(process, temperature) for process in kit.PROCESSES for temperature in kit.TEMPERATURES]


@pytest.fixture(scope="module", params=["first", "sized"])
def states(request):
    variant = request.param
    runs = simulate.run(["states"], f"build/tests/states/{variant}", at=[("temp", "-40,27,125")], cores=2,
                        schematic=False, variant=variant)["states"]
    by_point = {(point.split("_temp_")[0], float(point.split("_temp_")[1])): values for point, values in runs.items()}
    assert sorted(by_point) == sorted(POINTS)
    return variant, by_point


@pytest.fixture(scope="module")
def verdicts(states):
    variant, by_point = states
    chosen = sizing.load(f"sizing/{variant}.toml")
    found = {}
    for process, temperature in POINTS:
        values = by_point[(process, temperature)]
        if onoff.lost(values):
            continue
        for verdict in onoff.judge(chosen, tables.load("build/tables", process), temperature, values):
            found[(process, temperature, verdict.state, verdict.device)] = verdict
    return found


@pytest.mark.parametrize("process, temperature", POINTS)
def test_every_state_is_held(states, process, temperature):
    assert onoff.lost(states[1][(process, temperature)]) == []


@pytest.mark.parametrize("state", onoff.STATES)
@pytest.mark.parametrize("device", onoff.DEVICES)
@pytest.mark.parametrize("process, temperature", POINTS)
def test_each_device_is_in_its_state_with_guard(verdicts, process, temperature, state, device):
    verdict = verdicts.get((process, temperature, state, device))
    assert verdict is not None, f"{state} was not held at {process} {temperature:g} C"
    assert verdict.held, str(verdict)


@pytest.mark.parametrize("process, temperature", POINTS)
def test_no_pair_is_on_together(verdicts, process, temperature):
    chosen = [verdict for key, verdict in verdicts.items() if key[:2] == (process, temperature)]
    assert onoff.both_on(chosen) == []


def synthetic(**changes):
    values = {"supply": 3.3, "neg_x": 0.0, "neg_v1": 3.3, "neg_v2": 1.65, "neg_na": 1.65,
              "mid_x": 1.65, "mid_v1": 3.3, "mid_v2": 0.0, "mid_na": 1.65,
              "pos_x": 3.3, "pos_v1": 1.65, "pos_v2": 0.0, "pos_na": 3.3}
    return values | changes


@pytest.fixture(scope="module")
def unit():
    return unit_sizing()


@pytest.mark.parametrize("changes, lost", [({"mid_x": 1.65 + 0.34}, ["mid"]), ({"neg_x": 0.541, "mid_x": 0.541,
                                                                                 "pos_x": 0.541}, ["pos", "mid", "neg"])])
def test_a_state_that_was_not_held_is_not_judged(small, unit, changes, lost):
    assert onoff.lost(synthetic(**changes)) == lost
    with pytest.raises(onoff.StateLost, match=lost[0]):
        onoff.judge(unit, small, 27.0, synthetic(**changes))


def test_a_state_just_inside_its_band_is_judged(small, unit):
    assert onoff.lost(synthetic(mid_x=1.65 + 0.32)) == []


def test_ideal_levels_hold_every_device(small, unit):
    assert all(verdict.held for verdict in onoff.judge(unit, small, 27.0, synthetic()))


def test_a_weak_drive_is_caught(small, unit):
    # v2 risen to 0.3 V in state 0 leaves P4 1.35 V of drive against about 1.2 V of threshold
    found = {(v.state, v.device): v for v in onoff.judge(unit, small, 27.0, synthetic(mid_v2=0.3))}
    assert not found[("mid", "P4")].held
    assert found[("mid", "P4")].guard < 0


def test_a_pair_on_together_is_caught(small, unit):
    # v2 at the mid rail in state +1 turns N4 on while P4 is still on
    found = onoff.judge(unit, small, 27.0, synthetic(pos_v2=1.65))
    assert ("pos", "4") in onoff.both_on(found)


@pytest.fixture(scope="module")
def stacked():
    return unit_sizing(P4={"w": 1.0, "l": 0.4, "stack": 2})


def test_a_stack_takes_the_threshold_of_one_gate(small, stacked):
    # the element at na sees all of v2's drive, so the stack's bar is one 0.4 um gate's
    found = {(v.state, v.device): v for v in onoff.judge(stacked, small, 27.0, synthetic())}
    assert all(verdict.held for verdict in found.values())
    single = {(v.state, v.device): v for v in onoff.judge(unit_sizing(), small, 27.0, synthetic())}
    for state in onoff.STATES:
        assert found[(state, "P4")].threshold == single[(state, "P4")].threshold
        assert found[(state, "P4")].drive == single[(state, "P4")].drive


def test_a_weak_drive_on_a_stack_is_caught(small, stacked):
    found = {(v.state, v.device): v for v in onoff.judge(stacked, small, 27.0, synthetic(mid_v2=0.3))}
    assert found[("mid", "P4")].guard < 0

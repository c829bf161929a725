import os
import shutil
import subprocess

import numpy as np
import pytest
from conftest import unit_sizing

from llatrit import equations, kit, simulate, sizing, tables


def test_a_bracket_with_no_sign_change_gives_no_prediction(small, monkeypatch):
    buffer = equations.Buffer(unit_sizing(), small, 27.0)
    monkeypatch.setattr(buffer, "stage1", lambda x, v1, at: 1e-6 + x * 1e-9)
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


def test_two_fingers_conduct_like_two_devices_of_half_the_width(small):
    bias = (1.0, 1.2, 0.0, 0.0)
    fingers = equations.Buffer(unit_sizing(N4={"w": 1.0, "l": 0.45, "ng": 2}), small, 27.0)
    half = equations.Buffer(unit_sizing(N4={"w": 0.5, "l": 0.45}), small, 27.0)
    whole = equations.Buffer(unit_sizing(N4={"w": 1.0, "l": 0.45}), small, 27.0)
    assert fingers.current("N4", *bias) == pytest.approx(2 * half.current("N4", *bias), rel=1e-12)
    assert fingers.current("N4", *bias) != pytest.approx(whole.current("N4", *bias), rel=1e-6)


FINGERS = """* an access device of two fingers with its source raised, as in a read of a stored -1
.lib cornerMOShv.lib mos_fs
vd d 0 1.65
vg g 0 1.65
vs s 0 0.5
vmeter d dm 0
x1 dm g s 0 sg13_hv_nmos w=3.63u l=0.715u ng=2
.control
set num_threads=1
option temp=27
op
print i(vmeter)
.endc
.end
"""


def test_two_fingers_with_the_source_raised_land_on_ngspice(tmp_path):
    # ngspice gives 68.5 uA here, and one finger of the whole width 57.1 uA: the tables read as one finger
    # would be 17 % low, which made the read margin of a sizing with wide access devices 40 to 75 mV too high
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    (tmp_path / "fingers.sp").write_text(FINGERS)
    done = subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PDK": kit.KIT})
    assert done.returncode == 0, done.stdout[-400:]
    measured = float(next(line for line in done.stdout.splitlines() if line.startswith("i(vmeter)")).split("=")[1])
    chosen = unit_sizing(TN={"w": 3.63, "l": 0.715, "ng": 2})
    circuit = equations.Circuit(chosen, equations.load_tables("build/tables", ("fs",)), (("fs", 27.0),))
    predicted = float(circuit.current("TN", np.zeros(1, int), 0.5, 1.65, 1.65, 0.0)[0])
    assert -predicted == pytest.approx(measured, rel=0.05)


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


def test_a_bracket_narrower_than_the_tolerance_is_its_own_root():
    # both ends read the same sign after rounding: the case of OUT landing on the mid rail
    found = equations.roots(lambda x: np.full(np.shape(x), 1e-12), [1.65], [1.65 + 4e-16], (), lambda element: "test")
    assert found[0] == pytest.approx(1.65, abs=1e-12)


def test_the_root_finder_takes_scipys_steps_number_for_number():
    # A cubic with one root per bracket, a flat stretch that stops on a zero, a bracket with no sign change,
    # and one that needs every step; the roots and the bracket ends agree bit for bit.
    from scipy.optimize import elementwise

    def balance(x, shift, scale):
        return scale * (x - shift) ** 3 + 1e-3 * (x - shift)

    low = np.array([-1.0, 0.0, 0.5, 2.0, -3.0, 0.1])
    high = np.array([1.0, 2.0, 3.3, 2.5, 3.0, 0.2])
    shift = np.array([0.3, 1.7, 0.5, 3.0, -2.999, 0.15])
    scale = np.array([1.0, 1e-6, 5.0, 1.0, 1e9, 1.0])
    for tolerance in (1e-6, 1e-12):
        found = elementwise.find_root(balance, (low, high), args=(shift, scale), maxiter=equations.ITERATIONS,
                                      tolerances={"xatol": tolerance, "xrtol": 0.0, "fatol": 0.0, "frtol": 0.0})
        root, status, lower, upper = equations.chandrupatla(balance, low.copy(), high.copy(), (shift, scale), tolerance)
        assert status.tolist() == found.status.tolist()
        assert list(status).count(-1) == 1
        met = status == 0
        assert np.array_equal(root[met], found.x[met])
        assert np.array_equal(lower[~met], found.f_bracket[0][~met]) and np.array_equal(upper[~met], found.f_bracket[1][~met])


@pytest.mark.parametrize("offset", [0.0, 2.2e-16, -2.2e-16, 1e-13])
def test_na_is_found_when_out_lands_on_the_mid_rail(offset):
    # A check on unseen sizings found "na at OUT = 1.65 V: no sign change between 1.65 and 1.65 V" here.
    circuit = equations.Circuit(sizing.load("sizing/rail.toml"), equations.load_tables("build/tables", ["tt"]),
                                (("tt", 27.0),))
    na = circuit.mid_nodes(np.array([1.65 + offset]), np.array([3.3]), np.array([0.0]), np.zeros(1, int))
    assert na[0] == pytest.approx(1.65, abs=1e-3)


@pytest.fixture(scope="module")
def everything():
    found = equations.evaluate(sizing.load("sizing/first.toml"), equations.load_tables("build/tables"))
    assert found.made, found.reason
    return dict(zip(equations.POINTS, [dict(zip(found.value, values)) for values in zip(*found.value.values())]))


@pytest.fixture(scope="module")
def measured():
    static = simulate.run(["static"], "build/tests/static", corner="tt", cores=2)["static"]
    leak = simulate.run(["leak"], "build/tests/static_leak", corner="ff", cores=2)["leak"]
    return next(iter(static.values())), next(iter(leak.values()))


def test_the_read_level_of_a_stored_minus_one_lands_on_ngspice(everything, measured):
    # ngspice printed 0.179 V at tt and 27 C; a read with the access current's sign swapped would end at 0 V
    assert everything[("tt", 27.0)]["read_neg_v"] == pytest.approx(measured[0]["read_neg_v"], abs=0.02)
    assert measured[0]["settled_mv"] < 1


def test_the_level_of_a_write_of_zero_over_minus_one_lands_on_ngspice(everything, measured):
    assert everything[("tt", 27.0)]["write_neg_to_mid_v"] == pytest.approx(measured[0]["write_neg_to_mid_v"], abs=0.02)


def test_the_hold_current_of_a_stored_zero_lands_on_ngspice(everything, measured):
    # the leak bench printed 1.196 pA at ff and 27 C on the schematic; twice or half that would fail
    assert everything[("ff", 27.0)]["hold_current_mid_pa"] == pytest.approx(measured[1]["hold_current_mid_pa"], rel=0.2)


def test_the_first_sizing_meets_every_figure_the_equations_give(everything):
    worst = {name: min(point[name] for point in everything.values()) for name in ("margin_min_mv", "restore_min_na", "writes_ok")}
    assert worst["margin_min_mv"] > 600 and worst["restore_min_na"] > 1e4 and worst["writes_ok"] == 6
    assert max(point["read_flips"] for point in everything.values()) == 0


def test_the_hold_current_of_a_stored_minus_one_lands_on_ngspice(everything, measured):
    # 9.91 pA, nearly all of it P3's leakage into X, which leaves through N4 to VSS
    assert everything[("ff", 27.0)]["hold_current_neg_pa"] == pytest.approx(measured[1]["hold_current_neg_pa"], rel=0.2)


def test_the_restoring_currents_land_on_the_hold_bench(everything):
    hold = simulate.run(["hold"], "build/tests/restore", corner="tt", at=[("temp", 27)], cores=2)["hold"]
    measured = next(iter(hold.values()))
    for state in ("neg", "mid", "pos"):
        assert everything[("tt", 27.0)][f"restore_{state}_na"] == pytest.approx(measured[f"restore_{state}_na"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: at ss and 27 C the equations give about half the hold current "
                   "that the leak bench prints (0.037 against 0.071 pA for a stored -1); the missing tens of fA "
                   "are not found yet")
def test_the_hold_current_at_the_slow_corner_lands_on_ngspice(everything):
    leak = simulate.run(["leak"], "build/tests/static_leak_slow", corner="ss", cores=2)["leak"]
    measured = next(iter(leak.values()))
    assert everything[("ss", 27.0)]["hold_current_neg_pa"] == pytest.approx(measured["hold_current_neg_pa"], rel=0.2)

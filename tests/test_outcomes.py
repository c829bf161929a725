"""Held states and read outcomes: each band just inside and just past, and tables that must not read."""

import numpy as np
import pytest

from llatrit import outcomes

VDD = 3.3
BAND = 0.1 * VDD
# a little inside or past a band's edge, in V
NEAR = 1e-3


@pytest.mark.parametrize("state, level", [("neg", 0.0), ("mid", 1.65), ("pos", 3.3)])
@pytest.mark.parametrize("side", [-1, 1])
def test_a_state_is_held_just_inside_its_band_and_lost_just_past(state, level, side):
    assert outcomes.held(state, level + side * (BAND - NEAR), VDD)
    assert not outcomes.held(state, level + side * (BAND + NEAR), VDD)


def test_the_bands_scale_with_the_supply():
    assert outcomes.held("pos", 3.0 - 0.29, 3.0)
    assert not outcomes.held("pos", 3.0 - 0.31, 3.0)
    assert outcomes.held("mid", 1.79, 3.0)
    assert not outcomes.held("mid", 1.81, 3.0)


@pytest.mark.parametrize("state, sign", [("neg", -1), ("pos", 1)])
def test_a_read_leaves_its_outcome_at_a_tenth_of_the_supply_past_mid(state, sign):
    assert outcomes.outcome(state, 1.65 + sign * (BAND + NEAR), VDD)
    assert not outcomes.outcome(state, 1.65 + sign * (BAND - NEAR), VDD)
    # the other side is no outcome at all
    assert not outcomes.outcome(state, 1.65 - sign * (BAND + NEAR), VDD)


@pytest.mark.parametrize("side", [-1, 1])
def test_a_read_of_zero_leaves_the_bitline_within_a_tenth_of_mid(side):
    assert outcomes.outcome("mid", 1.65 + side * (BAND - NEAR), VDD)
    assert not outcomes.outcome("mid", 1.65 + side * (BAND + NEAR), VDD)


@pytest.mark.parametrize("state, stays, flips", [("neg", 0.82, 0.83), ("pos", 2.48, 2.47), ("mid", 2.47, 2.48),
                                                 ("mid", 0.83, 0.82)])
def test_a_flip_is_a_node_nearer_another_level(state, stays, flips):
    assert not outcomes.flipped(state, stays, VDD)
    assert outcomes.flipped(state, flips, VDD)


# leak

def leak_row(neg=0.0, mid=1.65, pos=3.3, supply=VDD):
    return np.array([[supply, supply, neg, mid, pos]])


def test_every_state_held_counts_three():
    assert outcomes.leak_figures(leak_row()) == {"states_held": 3}


@pytest.mark.parametrize("changes", [{"mid": 3.3}, {"neg": 0.541}, {"pos": 3.3 - BAND - NEAR}])
def test_each_lost_state_counts_out(changes):
    assert outcomes.leak_figures(leak_row(**changes)) == {"states_held": 2}


def test_three_cells_on_one_point_hold_one_state_at_most():
    # the lost nodesets of a failed first solve: every cell at the lower unstable point
    assert outcomes.leak_figures(leak_row(0.541, 0.541, 0.541)) == {"states_held": 0}


def test_a_leak_table_of_two_points_is_refused():
    with pytest.raises(outcomes.OutcomeError):
        outcomes.leak_figures(np.vstack([leak_row(), leak_row()]))


def test_a_supply_of_zero_is_refused():
    with pytest.raises(outcomes.OutcomeError, match="supply"):
        outcomes.leak_figures(leak_row(supply=0.0))


# read

def read_tables(drop=None, low=0.53, high=2.6, end=None, neg_peak=0.2, pos_dip=3.1, mid_swing=0.0,
                short_rate=0.3e9):
    """A synthetic read: the select at the read level from 2.1 to 12.1 ns, the bitlines moving linearly, and
    every cell's stages tripping at low and high (a dict by cell, or one value for all)."""
    time = np.linspace(0.0, 25e-9, 2501)
    sel = np.interp(time, [0, 2e-9, 2.2e-9, 12e-9, 12.2e-9, 25e-9], [0, 0, 1.65, 1.65, 0, 0])
    reading = np.clip((time - 2.1e-9) / 10e-9, 0, 1)
    end = end or {}
    swings = {"neg": -1.5, "mid": mid_swing, "pos": 1.4} | end
    columns = {"vdd": np.full_like(time, VDD), "sel": sel,
               "x_neg": neg_peak * np.sin(np.pi * reading), "x_mid": np.full_like(time, 1.65),
               "x_pos": 3.3 - (3.3 - pos_dip) * np.sin(np.pi * reading)}
    for state in outcomes.STATES:
        columns[f"bl_{state}"] = 1.65 + swings[state] * reading
    rising = np.clip((time - 2.1e-9) * short_rate, 0, 1.6)
    columns["bl_neg_short"] = 1.65 - rising
    columns["bl_pos_short"] = 1.65 + rising
    tran = np.column_stack([time] + [columns[name] for name in outcomes.TRAN])
    forced = np.arange(0.0, 3.5, 0.001)
    lows = low if isinstance(low, dict) else {}
    highs = high if isinstance(high, dict) else {}
    trips = [forced]
    for cell in outcomes.CELLS:
        cell_low = lows.get(cell, low if not isinstance(low, dict) else 0.53)
        cell_high = highs.get(cell, high if not isinstance(high, dict) else 2.6)
        trips.append(np.where(forced < cell_high, 3.3, 1.65) - (forced - cell_high) * 1e-3)
        trips.append(np.where(forced < cell_low, 1.65, 0.0) - (forced - cell_low) * 1e-3)
    trips = np.column_stack(trips)
    if drop is not None:
        trips = np.delete(trips, drop, axis=1)
    return tran, trips


def test_a_good_read_leaves_every_outcome_and_flips_nothing():
    found = outcomes.read_figures(*read_tables())
    assert found["flips"] == 0
    assert found["outcome_errors"] == 0
    assert found["swing_pos_mv"] == pytest.approx(1400, abs=1)
    assert found["swing_neg_mv"] == pytest.approx(1500, abs=1)


def test_a_read_that_moves_nothing_is_an_outcome_error():
    # the -1 read of a cell without TN moved its bitline by 2 mV
    found = outcomes.read_figures(*read_tables(end={"neg": -0.002}))
    assert found["outcome_errors"] == 1
    assert found["flips"] == 0


@pytest.mark.parametrize("state, inside, past", [("pos", BAND + NEAR, BAND - NEAR), ("neg", -BAND - NEAR, -BAND + NEAR),
                                                 ("mid", BAND - NEAR, BAND + NEAR)])
def test_each_outcome_band_just_inside_and_just_past(state, inside, past):
    assert outcomes.read_figures(*read_tables(end={state: inside}))["outcome_errors"] == 0
    assert outcomes.read_figures(*read_tables(end={state: past}))["outcome_errors"] == 1


def test_the_margin_is_the_least_over_cells_in_either_order():
    # the -1 cell is nearer its trip point in one table and the +1 cell in the other
    neg_worst = outcomes.read_figures(*read_tables(neg_peak=0.43, pos_dip=3.0))
    pos_worst = outcomes.read_figures(*read_tables(neg_peak=0.2, pos_dip=2.7))
    assert neg_worst["margin_mv"] == pytest.approx(100, abs=1)
    assert pos_worst["margin_mv"] == pytest.approx(100, abs=1)


def test_the_margin_takes_each_cell_s_own_trip_points():
    # the -1 cell's own lower trip point is 50 mV lower than the others'
    own = outcomes.read_figures(*read_tables(neg_peak=0.4, low={"neg": 0.48}))
    assert own["margin_mv"] == pytest.approx(80, abs=1)
    assert own["trip_low_neg_v"] == pytest.approx(0.48, abs=1e-3)
    assert own["trip_low_mid_v"] == pytest.approx(0.53, abs=1e-3)


def test_read_times_run_from_the_select_edge_to_the_cell_s_own_trip_point():
    # the short bitlines move 0.3 V per ns from the select edge at 2.1 ns
    found = outcomes.read_figures(*read_tables(high={"pos_short": 2.55}, low={"neg_short": 0.75}))
    assert found["read_time_pos_ns"] == pytest.approx((2.55 - 1.65) / 0.3, abs=0.02)
    assert found["read_time_neg_ns"] == pytest.approx((1.65 - 0.75) / 0.3, abs=0.02)


def test_a_bitline_that_never_arrives_prints_no_read_time(capsys):
    found = outcomes.read_figures(*read_tables(short_rate=0.02e9))
    assert "read_time_pos_ns" not in found and "read_time_neg_ns" not in found
    assert "never passes" in capsys.readouterr().err


def test_a_sweep_without_a_trip_point_is_refused():
    tran, trips = read_tables()
    trips[:, 2] = 1.65
    with pytest.raises(outcomes.OutcomeError, match="v2"):
        outcomes.read_figures(tran, trips)


def test_a_sweep_with_a_column_missing_is_refused():
    with pytest.raises(outcomes.OutcomeError, match="columns"):
        outcomes.read_figures(*read_tables(drop=3))


def test_a_select_that_never_rises_is_refused():
    tran, trips = read_tables()
    tran[:, 2] = 0.0
    with pytest.raises(outcomes.OutcomeError, match="select"):
        outcomes.read_figures(tran, trips)


# tables and the post step

def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_a_missing_table_fails_the_post_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert outcomes.main(["leak"]) == 1
    assert "no table" in capsys.readouterr().err


def test_a_garbled_line_fails_the_post_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "leak.txt", ["vddneg", "v(vddneg)", "v(xneg.x)", "v(xmid.x)", "v(xpos.x)"],
          [["3.3", "3.3", "0.0", "1.65", "nan"]])
    assert outcomes.main(["leak"]) == 1
    write(tmp_path / "leak.txt", ["vddneg", "v(vddneg)", "v(xneg.x)", "v(xmid.x)", "v(xpos.x)"],
          [["3.3", "3.3", "0.0", "1.65", "no"]])
    assert outcomes.main(["leak"]) == 1
    write(tmp_path / "leak.txt", ["vddneg", "v(vddneg)", "v(xneg.x)", "v(xmid.x)"], [["3.3", "3.3", "0.0", "1.65"]])
    assert outcomes.main(["leak"]) == 1
    assert capsys.readouterr().out == ""


def test_the_post_step_prints_states_held(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "leak.txt", ["vddneg", "v(vddneg)", "v(xneg.x)", "v(xmid.x)", "v(xpos.x)"],
          [["3.3", "3.3", "3e-8", "1.65", "3.3"]])
    assert outcomes.main(["leak"]) == 0
    assert capsys.readouterr().out == "states_held = 3\n"


def test_the_post_step_wants_a_bench(capsys):
    assert outcomes.main([]) == 1
    assert outcomes.main(["write"]) == 1

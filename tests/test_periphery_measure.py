"""The periphery benches' readings: the decoder's rows against thesis Table 6.1, the break-before-make gaps and
the select levels, on made-up waveforms."""

import numpy as np
import pytest

from llatrit.blocks import measure

SUPPLY = 3.3

# thesis Table 6.1: (a0, a1) to the row line that is high
TABLE_6_1 = {(-1, -1): 0, (-1, 0): 1, (-1, 1): 2, (0, -1): 3, (0, 0): 4, (0, 1): 5, (1, -1): 6, (1, 0): 7,
             (1, 1): 8}


def test_each_address_selects_the_row_of_table_6_1():
    assert {address: measure.expected_row(*address) for address in TABLE_6_1} == TABLE_6_1


@pytest.mark.parametrize("address", [(2, 0), (0, -2), (0.5, 0)])
def test_an_address_of_no_trits_is_refused(address):
    with pytest.raises(measure.MeasureError, match="not an address"):
        measure.expected_row(*address)


# the decoder

def decoder_run(addresses, rows_of=None, step=4e-9, delay=1e-9):
    """A made-up decoder run: each address held for a step, its row line rising after delay."""
    rows_of = rows_of or measure.expected_row
    time = np.arange(0, step * len(addresses) + 1e-12, 10e-12)
    table = np.zeros((len(time), 13))
    table[:, 0], table[:, 1] = time, SUPPLY
    steps = []
    for number, (a0, a1) in enumerate(addresses):
        start = number * step
        during = (time >= start) & (time < start + step + 1e-15)
        table[during, 2] = SUPPLY * (a0 + 1) / 2
        table[during, 3] = SUPPLY * (a1 + 1) / 2
        row = rows_of(a0, a1)
        after = during & (time >= start + delay)
        table[after, 4 + row] = SUPPLY
        # the previous row line falls at once, the new one rises after the delay
        steps.append(measure.Step(start, start + step - 0.2e-9))
    return table, steps


def test_a_good_decoder_has_no_error_and_its_delay():
    table, steps = decoder_run(list(TABLE_6_1))
    found = measure.decoder_figures(table, steps)
    assert found["errors"] == 0 and found["addresses"] == 9
    assert found["delay_max_ns"] == pytest.approx(1.0, abs=0.02)


def test_one_address_read_wrong_is_one_error():
    def swapped(a0, a1):
        return {4: 5, 5: 4}.get(measure.expected_row(a0, a1), measure.expected_row(a0, a1))

    table, steps = decoder_run(list(TABLE_6_1), swapped)
    assert measure.decoder_figures(table, steps)["errors"] == 2


@pytest.mark.parametrize("level, errors", [(SUPPLY * 0.951, 0), (SUPPLY * 0.949, 1)])
def test_a_row_line_just_inside_and_just_past_the_band(level, errors):
    table, steps = decoder_run(list(TABLE_6_1))
    judged = np.abs(table[:, 0] - steps[4].judged) < 0.5e-9
    table[judged, 4 + 4] = level
    assert measure.decoder_figures(table, steps)["errors"] == errors


def test_a_second_high_row_line_is_an_error():
    table, steps = decoder_run(list(TABLE_6_1))
    judged = np.abs(table[:, 0] - steps[2].judged) < 0.5e-9
    table[judged, 4 + 7] = 0.06 * SUPPLY
    assert measure.decoder_figures(table, steps)["errors"] == 1


def test_an_address_input_at_no_level_fails():
    table, steps = decoder_run(list(TABLE_6_1))
    table[:, 2] = 1.0
    with pytest.raises(measure.MeasureError, match="at no trit's level"):
        measure.decoder_figures(table, steps)


def test_a_table_without_its_row_lines_or_steps_fails():
    table, steps = decoder_run(list(TABLE_6_1))
    with pytest.raises(measure.MeasureError, match="not 13"):
        measure.decoder_figures(table[:, :12], steps)
    with pytest.raises(measure.MeasureError, match="no address steps"):
        measure.decoder_figures(table, [])
    with pytest.raises(measure.MeasureError, match="ends before"):
        measure.decoder_figures(table[: len(table) // 2], steps)


# break-before-make

def edge_trace(time, changes):
    """A drive that crosses the threshold exactly at each [(time, on)] change, with a ramp of a few ps; a change
    at time 0 is the starting state."""
    start = SUPPLY if changes[:1] == [(0, True)] else 0.0
    points = [(0.0, start)]
    for at, on in changes[1 if start else 0:]:
        low, high = (at - 1e-12, at + 3e-12) if on else (at + 1e-12, at - 3e-12)
        points += sorted([(low, 0.0), (high, SUPPLY)])
    xs, ys = zip(*points)
    return np.interp(time, xs, ys)


def drives(edges, end=10e-9, step=1e-12):
    """{driver: drive} that steps between 0 and the supply at the given [(time, on)] edges."""
    time = np.arange(0, end, step)
    return time, {name: edge_trace(time, changes) for name, changes in edges.items()}


@pytest.mark.parametrize("gap", [10e-12, -10e-12])
def test_a_gap_and_an_overlap_of_ten_picoseconds(gap):
    time, found = drives({"down": [(0, True), (2e-9, False)], "mid": [(2e-9 + gap, True), (6e-9, False)],
                          "up": []})
    gaps = measure.handoffs(time, found, measure.DRIVE * SUPPLY)
    assert [(old, new) for old, new, _ in gaps] == [("down", "mid")]
    assert gaps[0][2] == pytest.approx(gap, abs=1e-12)


@pytest.mark.parametrize("first, second", [(30e-12, 80e-12), (80e-12, 30e-12)])
def test_the_least_of_two_unequal_gaps_in_either_order(first, second):
    time, found = drives({"down": [(0, True), (2e-9, False), (4e-9 + second, True)],
                          "mid": [(2e-9 + first, True), (4e-9, False)], "up": []})
    gaps = measure.handoffs(time, found, measure.DRIVE * SUPPLY)
    assert len(gaps) == 2
    assert measure.least_gap(gaps)[2] == pytest.approx(min(first, second), abs=1e-12)


def test_no_handoff_is_an_error():
    time, found = drives({"down": [(0, True)], "mid": [], "up": []})
    assert measure.handoffs(time, found, measure.DRIVE * SUPPLY) == []
    with pytest.raises(measure.MeasureError, match="no driver took over"):
        measure.least_gap([])


# the select bench

PHASES = [measure.Phase("idle", 0.0, 1.9e-9, 0.0, 1.0), measure.Phase("read", 2e-9, 11.9e-9, 0.5, 0.5),
          measure.Phase("after", 12e-9, 13.9e-9, 0.0, 1.0), measure.Phase("write", 14e-9, 23.9e-9, 1.0, 0.0),
          measure.Phase("end", 24e-9, 27.9e-9, 0.0, 1.0)]


def select_run(gap=50e-12, missing=None, sel_level=None):
    """A made-up select run of PHASES with the gates switching gap apart."""
    time = np.arange(0, 28e-9, 5e-12)
    columns = {name: np.zeros_like(time) for name in ("R", "RD", "WR", "SEL", "SELB", "mid_current", *measure.GATES)}
    columns["R"][:] = SUPPLY

    def high(name, start, end):
        columns[name][(time >= start) & (time < end)] = SUPPLY

    high("RD", 2e-9, 12e-9)
    high("WR", 14e-9, 24e-9)
    # idle from the start, then read, idle, write and idle; each new driver starts gap after the old one stops
    high("id_en", 0, 2.2e-9)
    high("id_en", 12.2e-9 + gap, 14.2e-9)
    high("id_en", 24.2e-9 + gap, 28e-9)
    high("rd_en", 2.2e-9 + gap, 12.2e-9)
    high("wr_en", 14.2e-9 + gap, 24.2e-9)
    for name in ("id", "rd", "wr"):
        columns[f"{name}_enb"] = SUPPLY - columns[f"{name}_en"]
    if missing:
        columns[f"{missing}_en"][:] = 0.0
        columns[f"{missing}_enb"][:] = SUPPLY
    for line, levels in (("SEL", (0.0, 0.5, 0.0, 1.0, 0.0)), ("SELB", (1.0, 0.5, 1.0, 0.0, 1.0))):
        for phase, share in zip(PHASES, levels):
            columns[line][time >= phase.start + 0.5e-9] = share * SUPPLY
    if sel_level is not None:
        columns["SEL"][(time >= 2.5e-9) & (time < 12e-9)] = sel_level
    columns["mid_current"][(time > 2.2e-9) & (time < 2.4e-9)] = -120e-6
    table = np.column_stack([time, np.full_like(time, SUPPLY)]
                            + [columns[name] for name in ("R", "RD", "WR", "SEL", "SELB", "mid_current")]
                            + [columns[name] for name in measure.GATES])
    return table


def test_a_good_select_run():
    found = measure.select_figures(select_run(), PHASES)
    assert found["errors"] == 0
    assert found["gap_min_ps"] == pytest.approx(50, abs=6)
    assert found["mid_current_max_ua"] == pytest.approx(120)
    assert found["rd_to_read_ns"] == pytest.approx(0.5, abs=0.01)


def test_a_driver_that_never_starts_is_a_missing_edge():
    with pytest.raises(measure.MeasureError, match="an edge is missing"):
        measure.select_figures(select_run(missing="rd"), PHASES)


def test_an_overlap_reads_negative():
    assert measure.select_figures(select_run(gap=-40e-12), PHASES)["gap_min_ps"] == pytest.approx(-40, abs=6)


@pytest.mark.parametrize("share, errors", [(0.5 + 0.049, 0), (0.5 + 0.051, 1), (0.5 - 0.051, 1)])
def test_a_read_level_just_inside_and_just_past_the_band(share, errors):
    assert measure.select_figures(select_run(sel_level=share * SUPPLY), PHASES)["errors"] == errors


def test_a_garbled_select_table_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.select_figures(select_run()[:, :10], PHASES)
    with pytest.raises(measure.MeasureError, match="no phases"):
        measure.select_figures(select_run(), [])


def test_the_post_step_fails_on_a_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["select"]) == 1
    assert measure.main(["decoder"]) == 1
    assert measure.main(["nothing"]) == 1
    assert "measure:" in capsys.readouterr().err

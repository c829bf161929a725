import numpy as np
import pytest

from llatrit import hold

VDD = 3.3
ROOTS = (0.0, 0.76, 1.65, 2.4, 3.3)


def tristable(x, roots=ROOTS, scale=1.0):
    """A curve that pushes up below each stable root and down above it."""
    return -scale * np.prod([x - root for root in roots], axis=0)


def grid(step=0.01):
    # this grid lands on 0, 1.65 and 3.3 exactly
    return np.round(np.arange(-0.2, 3.5 + step / 2, step), 6)


def peak(x, y, low, high):
    inside = (x > low) & (x < high)
    return np.max(np.abs(y[inside]))


def expected(x, y, roots=ROOTS):
    s_neg, u_low, s_mid, u_high, s_pos = roots
    return {"neg": peak(x, y, s_neg, u_low),
            "mid": min(peak(x, y, u_low, s_mid), peak(x, y, s_mid, u_high)),
            "pos": peak(x, y, u_high, s_pos)}


def test_exact_zeros_on_the_levels_are_classified():
    x = grid()
    y = tristable(x)
    for root in ROOTS:
        y[np.isclose(x, root)] = 0.0
    assert np.count_nonzero(y == 0) == 5
    found = hold.points(x, y, hold.VOLTAGE_ZERO)
    assert [point.kind for point in found] == ["stable", "unstable", "stable", "unstable", "stable"]
    assert [point.x for point in found] == pytest.approx(ROOTS, abs=0.01)
    assert hold.lobes(x, y, hold.VOLTAGE_ZERO, VDD) == pytest.approx(expected(x, y))


def test_a_run_of_zeros_is_one_point():
    x = grid()
    y = tristable(x)
    y[np.abs(x - 1.65) < 0.035] = 0.0
    found = hold.points(x, y, hold.VOLTAGE_ZERO)
    assert [point.kind for point in found] == ["stable", "unstable", "stable", "unstable", "stable"]
    assert found[2].x == pytest.approx(1.65, abs=1e-9)


def test_values_under_the_zero_bar_count_as_zero():
    x = grid()
    y = tristable(x)
    y[np.isclose(x, 1.65)] = 9e-6
    y[np.isclose(x, 1.64)] = -9e-6
    found = hold.points(x, y, hold.VOLTAGE_ZERO)
    assert [point.kind for point in found] == ["stable", "unstable", "stable", "unstable", "stable"]


def test_zeros_at_both_sweep_ends_add_no_point():
    x = grid()
    y = tristable(x)
    y[:3] = 0.0
    y[-3:] = 0.0
    found = hold.points(x, y, hold.VOLTAGE_ZERO)
    assert [point.kind for point in found] == ["stable", "unstable", "stable", "unstable", "stable"]
    assert hold.lobes(x, y, hold.VOLTAGE_ZERO, VDD) == pytest.approx(expected(x, y))


def test_both_sweep_directions_agree():
    x = grid()
    y = tristable(x)
    y[np.isclose(x, 0.0)] = 0.0
    up = hold.lobes(x, y, hold.VOLTAGE_ZERO, VDD)
    down = hold.lobes(x[::-1], y[::-1], hold.VOLTAGE_ZERO, VDD)
    assert up == down


def test_a_touch_without_crossing_is_no_point():
    x = grid()
    y = np.abs(tristable(x))
    assert hold.points(x, y, hold.VOLTAGE_ZERO) == []


@pytest.mark.parametrize("roots", [(0.0, 0.6, 1.65, 2.3, 3.3), (0.0, 1.0, 1.65, 2.7, 3.3)])
def test_the_mid_state_takes_the_lesser_lobe_in_either_order(roots):
    x = grid()
    y = tristable(x, roots)
    margins = hold.lobes(x, y, hold.VOLTAGE_ZERO, VDD)
    low, high = peak(x, y, roots[1], 1.65), peak(x, y, 1.65, roots[3])
    assert low != pytest.approx(high, rel=0.05)
    assert margins["mid"] == pytest.approx(min(low, high))


def test_a_lost_state_prints_zero_for_that_state_only():
    x = grid()
    roots = (0.0, 1.2, 3.3)
    y = tristable(x, roots)
    margins = hold.lobes(x, y, hold.VOLTAGE_ZERO, VDD)
    assert margins["mid"] == 0.0
    assert margins["neg"] == pytest.approx(peak(x, y, 0.0, 1.2))
    assert margins["pos"] == pytest.approx(peak(x, y, 1.2, 3.3))
    assert margins["neg"] > 0.1 and margins["pos"] > 0.1


def test_a_lost_end_state_leaves_the_others():
    x = grid()
    roots = (1.65, 2.4, 3.3)
    y = tristable(x, roots)
    margins = hold.lobes(x, y, hold.VOLTAGE_ZERO, VDD)
    assert margins["neg"] == 0.0
    assert margins["mid"] == pytest.approx(peak(x, y, 1.65, 2.4))
    assert margins["pos"] == pytest.approx(peak(x, y, 2.4, 3.3))


def test_figures_are_in_millivolts_and_nanoamperes():
    x = grid()
    y = tristable(x, scale=0.1)
    table = {"in": x, "out": x + y, "current": y * 1e-6, "vdd": np.full_like(x, VDD)}
    values = hold.figures(table, VDD)
    margins = expected(x, y)
    assert values["margin_neg_mv"] == pytest.approx(1e3 * margins["neg"])
    assert values["margin_min_mv"] == pytest.approx(1e3 * min(margins.values()))
    assert values["restore_pos_na"] == pytest.approx(1e3 * margins["pos"])
    assert values["restore_min_na"] == pytest.approx(1e3 * min(margins.values()))


def write(path, rows, header="v-sweep v(out) i(vmeter) v(vdd)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def test_the_bench_file_is_read(tmp_path, capsys, monkeypatch):
    x = grid()
    y = tristable(x, scale=0.1)
    write(tmp_path / "hold.txt", zip(x, x + y, y * 1e-6, np.full_like(x, VDD)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hold.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {f"{kind}_{state}_{unit}" for kind, unit in (("margin", "mv"), ("restore", "na"))
                            for state in (*hold.STATES, "min")}


@pytest.mark.parametrize("damage", ["missing", "short", "header", "word", "columns", "nan"])
def test_a_missing_or_garbled_file_fails(tmp_path, capsys, monkeypatch, damage):
    x = grid()
    y = tristable(x, scale=0.1)
    rows = [list(row) for row in zip(x, x + y, y * 1e-6, np.full_like(x, VDD))]
    path = tmp_path / "hold.txt"
    if damage == "short":
        write(path, rows[:2])
    elif damage == "header":
        write(path, rows, header="v-sweep v(out)")
    elif damage == "word":
        write(path, rows)
        path.write_text(path.read_text().replace(path.read_text().splitlines()[5].split()[1], "abc", 1))
    elif damage == "columns":
        write(path, rows)
        path.write_text(path.read_text() + "1.0 2.0\n")
    elif damage == "nan":
        rows[100][1] = float("nan")
        write(path, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hold.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("hold: ")

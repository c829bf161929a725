"""Broken copies of the sized cell through `signoff sim` on the schematic: each row that counts a failure must
fail when the function it counts is taken away (design review R17 to R20)."""

from pathlib import Path

import pytest

from llatrit import figures, netlist, prove

SIZED = Path("cells/sized")


def broken_cells(folder, removed):
    """The sized cell's netlists in folder, without the device lines named in removed."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("trit_buffer", "trit_cell"):
        lines = (SIZED / f"{name}.spice").read_text().splitlines(keepends=True)
        kept = [line for line in lines if line.split()[:1] not in [[device] for device in removed]]
        (folder / f"{name}.spice").write_text("".join(kept))
    return folder


def signed(benches, cells, out, corner="tt", samples=0):
    """({row: Row}, {bench: {point: figures}}) of the benches run on the netlists in cells."""
    out.mkdir(parents=True, exist_ok=True)
    code, _ = prove.run_signoff(benches, "sized", cells, out / "signoff", out / "signoff.log", 2,
                                ["--corner", corner, "--samples", str(samples)], progress=lambda line: None)
    rows = prove.table_of(code, out / "signoff", out / "signoff.log", prove.specification())
    printed = {}
    for bench in benches:
        for point in sorted((out / "signoff" / "spec" / bench).iterdir()):
            printed.setdefault(bench, {})[point.name] = figures.of_run(point)
    return rows, printed


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("broken")


def test_without_p4_no_state_zero_is_held_and_nothing_restores_it(folder):
    rows, printed = signed(["hold", "leak"], broken_cells(folder / "no_p4" / "cells", ["xp4"]), folder / "no_p4")
    assert not rows["states_held"].met
    assert not rows["restore_current"].met
    # the cell meant to hold 0 is found at another level, so its hold current is not read as if it held
    assert printed["leak"]["tt"]["states_held"] < 3


def test_without_tn_the_minus_one_read_leaves_no_outcome_and_writes_fail(folder):
    rows, printed = signed(["read", "write"], broken_cells(folder / "no_tn" / "cells", ["xtn"]), folder / "no_tn",
                           samples=2)
    assert not rows["read_outcomes"].met
    assert not rows["mc_read_outcomes"].met
    assert not rows["writes"].met
    for values in printed["read"].values():
        assert abs(values["swing_neg_mv"]) < 10
        assert "read_time_neg_ns" not in values
    # the write to 0 after a -1 that was never written starts from the wrong level and is not counted
    for point, values in printed["write"].items():
        if "sample" not in point:
            assert "settle_neg_to_mid_ns" not in values, point


def test_without_p3_a_written_plus_one_floats_and_fails_after_the_push(folder):
    rows, printed = signed(["write"], broken_cells(folder / "no_p3" / "cells", ["xp3"]), folder / "no_p3")
    assert not rows["writes"].met
    for point, values in printed["write"].items():
        # X is kicked above the supply at release, inside the band, and the pull toward mid takes it out
        assert values["pushed_mid_to_pos_v"] < 0.9 * values["supply"], point


def test_the_lost_state_sizing_holds_every_state_at_ff_and_reads_its_own_leakage(folder):
    cells = folder / "lost" / "cells"
    netlist.emit("tests/cases/leak_lost_state.toml", cells)
    rows, printed = signed(["leak"], cells, folder / "lost", corner="ff")
    values = printed["leak"]["ff"]
    assert values["states_held"] == 3
    assert rows["states_held"].met
    # about 16 pA, where the bench that set X alone read 1.26 uA
    assert values["hold_current_max_pa"] == pytest.approx(16, rel=0.1)


def test_the_sized_cell_meets_every_row_at_tt(folder):
    rows, _ = signed(["hold", "leak", "write", "read"], SIZED, folder / "sized")
    assert {"states_held", "read_outcomes", "writes", "read_flips", "restore_current"} <= set(rows)
    unmet = [row.name for row in rows.values() if not row.stretch and not row.met]
    assert unmet == []

"""Broken copies of the row periphery through `signoff sim` on the schematic: each row that counts a failure must
fail when the function it counts is taken away."""

import re
import subprocess
from pathlib import Path

import pytest

from llatrit import figures, prove
from llatrit.blocks import netlists

CONFIG = "signoff/trit_array.toml"


def signed(bench, cells, out, corner="tt"):
    """({row: Row}, {point: figures}) of one bench on the netlists in cells."""
    out.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "-D", f"cells={cells}", "--corner", corner,
                           "--samples", "0", "-j", "2", "--out", str(out / "signoff")], capture_output=True, text=True)
    (out / "signoff.log").write_text(done.stdout + done.stderr)
    rows = prove.table_of(done.returncode, out / "signoff", out / "signoff.log", prove.specification(CONFIG))
    printed = {point.name: figures.of_run(point) for point in sorted((out / "signoff" / "spec" / bench).iterdir())}
    return rows, printed


def broken(folder, cell, change):
    """The committed netlists in folder, with change(text) applied to cell's."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in netlists.render().items():
        (folder / f"{name}.spice").write_text(change(text) if name == cell else text)
    return folder


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("broken_periphery")


def swapped_rows(text):
    """Rows 1 and 3 of the decoder trade the literal of A0 that they take."""
    row1 = re.search(r"^xrow1 (\S+) ", text, re.M)[1]
    row3 = re.search(r"^xrow3 (\S+) ", text, re.M)[1]
    assert row1 != row3
    text = re.sub(r"^xrow1 \S+ ", f"xrow1 {row3} ", text, flags=re.M)
    return re.sub(r"^xrow3 \S+ ", f"xrow3 {row1} ", text, flags=re.M)


def without(names):
    def change(text):
        kept = [line for line in text.splitlines() if line.split()[:1] not in [[name] for name in names]]
        assert len(kept) == len(text.splitlines()) - len(names)
        return "\n".join(kept) + "\n"
    return change


def test_a_decoder_with_two_inputs_swapped_fails_decoder_errors(folder):
    rows, printed = signed("decoder", broken(folder / "swapped" / "cells", "trit_decoder", swapped_rows),
                           folder / "swapped")
    assert not rows["decoder_errors"].met
    for values in printed.values():
        # Row 1 now takes the literal 0 of A0 and row 3 the literal -1: (-1, 0) and (0, -1) raise no row, and
        # (0, 0) and (-1, -1) raise two.
        assert values["errors"] == 4


def test_a_select_driver_without_its_mid_gates_fails_select_errors(folder):
    cells = broken(folder / "no_mid" / "cells", "select_driver", without(["xnts", "xpts", "xntb", "xptb"]))
    rows, printed = signed("select", cells, folder / "no_mid")
    assert not rows["select_errors"].met
    for values in printed.values():
        # the read levels of both lines in both reads
        assert values["errors"] >= 4


def test_a_select_driver_without_its_break_before_make_overlaps(folder):
    def unguarded(text):
        # each enable's NOR no longer waits for the other two enables: their inputs sit at VSS
        for net in ("wr_en", "rd_en", "id_en"):
            text = re.sub(rf"^(x[pn][wri]o\d \S+ ){net} ", r"\g<1>VSS ", text, flags=re.M)
        return text

    cells = broken(folder / "unguarded" / "cells", "select_driver", unguarded)
    gates = [line.split()[2] for line in (cells / "select_driver.spice").read_text().splitlines()
             if re.match(r"x[pn][wri]o\d ", line)]
    assert len(gates) == 18 and gates.count("VSS") == 12
    _, printed = signed("select", cells, folder / "unguarded")
    _, whole = signed("select", broken(folder / "whole" / "cells", "select_driver", lambda text: text),
                      folder / "whole")
    for point, values in printed.items():
        assert values["gap_min_ps"] < 0, point
        assert whole[point]["gap_min_ps"] > 0, point

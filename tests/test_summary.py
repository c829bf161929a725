"""The summary that ends make size, on a made-up proof folder and layout of the first sizing."""

import pytest

from llatrit import cli, netlist, prove, summary
from test_prove import SPEC, WANTED, table_line, table_text

FIRST = "sizing/first.toml"


@pytest.fixture
def made(tmp_path):
    """A proof of the first sizing as signoff leaves it, with one ngspice run, and a drawn outline."""
    proof = tmp_path / "prove" / "first"
    netlist.emit(FIRST, proof / "cells")
    writes = next(entry for entry in SPEC if entry["name"] == "writes")
    table = proof / "signoff" / "spec" / "table.md"
    table.parent.mkdir(parents=True)
    table.write_text(table_text(changed={"writes": table_line(writes, "5", "missed on the schematic")}))
    run = proof / "signoff" / "spec" / "hold" / "tt_temp_27"
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text(f"cd {run} && stdbuf -oL ngspice -b run.sp\n")
    (run / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    gds = tmp_path / "build" / "first" / "gds"
    gds.mkdir(parents=True)
    (gds / "drawn.toml").write_text("[trit_cell]\nwidth_um = 20.89\nheight_um = 6.11\n")
    return tmp_path


def lines_of(folder):
    return summary.lines(FIRST, folder / "prove", folder / "cells", folder / "build")


def test_each_row_is_given_as_signoff_gave_it(made):
    found = lines_of(made)
    # the first sizing has no record, since it was sized by hand
    assert found[:4] == ["Summary of the sizing first", "  sizing file  sizing/first.toml",
                         "  record       sizing/first.md (not written)",
                         "  area         127.64 um2 in the area model (20.89 x 6.11 um), 127.64 um2 drawn (20.89 x 6.11 um)"]
    assert found[4] == "  array        127.64 um2 a trit in the area model, the row floorplan's cell with its own ties"
    assert found[5].startswith(f"  proof        1 ngspice run in {made}/prove/first/signoff")
    rows = [line.split() for line in found[7:7 + len(WANTED)]]
    assert [words[0] for words in rows] == WANTED
    assert rows[0] == ["hold_margin", "at", "least", "100", "mV", "704.51", "mV", "tt", "temp=27", "met", "on", "the",
                       "schematic"]
    assert rows[WANTED.index("writes")][6:] == ["5", "of", "6", "tt", "temp=27", "missed", "on", "the", "schematic"]
    assert found[-2] == f"  netlists     {made}/cells (not made) and {made}/build/first/cells (not made)"
    assert found[-1] == f"  layout       {made}/build/first/gds (trit_cell.gds and the cells that signoff checks)"


def test_a_cell_not_drawn_is_said_to_be_so(made):
    (made / "build" / "first" / "gds" / "drawn.toml").unlink()
    assert lines_of(made)[3].endswith("(20.89 x 6.11 um), not drawn (make layout VARIANT=first draws it)")


def test_a_proof_of_other_sizes_is_refused(made):
    netlist.emit("sizing/rail.toml", made / "prove" / "first" / "cells")
    with pytest.raises(summary.SummaryError, match="is not of sizing/first.toml"):
        lines_of(made)


def test_a_proof_without_its_table_fails(made, capsys):
    (made / "prove" / "first" / "signoff" / "spec" / "table.md").unlink()
    with pytest.raises(prove.ProofError, match="left no table"):
        lines_of(made)
    assert cli.main(["summary", FIRST, "--proofs", str(made / "prove")]) == 2
    assert "left no table" in capsys.readouterr().err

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


def lines_of(folder, **options):
    return summary.lines(FIRST, folder / "prove", folder / "cells", folder / "build", **options)


def test_each_row_is_given_as_signoff_gave_it(made):
    found = lines_of(made)
    # the first sizing was chosen without the sizer, so it has no record
    assert found[:3] == ["Summary of the sizing first", "  sizing file  sizing/first.toml",
                         "  record       sizing/first.md (not written)"]
    assert found[3] == f"  netlists     {made}/cells (not made) and {made}/build/first/cells (not made)"
    assert found[4] == f"  layout       {made}/build/first/gds (trit_cell.gds and the cells that signoff checks)"
    assert found[5] == (f"  proof        1 ngspice run of `signoff sim --schematic` on the netlists of "
                        f"{made}/prove/first/cells, in {made}/prove/first/signoff")
    assert found[6].startswith("  extracted    the rows on the RC-extracted layout come from `signoff run "
                               "signoff/trit_cell.toml -D variant=first`, in build/signoff/trit_cell-first/spec/table.md")
    heading = found.index("Each row's worst figure and point in the proof on the schematic netlists, as signoff "
                          "gave them, and the area:")
    rows = [line.split() for line in found[heading + 2:heading + 2 + len(WANTED)]]
    assert [words[0] for words in rows] == WANTED
    assert rows[0] == ["hold_margin", "at", "least", "100", "mV", "704.51", "mV", "tt,", "27", "C", "met", "on", "the",
                       "schematic"]
    assert rows[WANTED.index("writes")][6:] == ["5", "of", "6", "tt,", "27", "C", "missed", "on", "the", "schematic"]


def test_the_area_rows_stand_in_the_table_and_the_verdict_comes_last(made):
    found = lines_of(made)
    areas = [line.split(maxsplit=1)[0] for line in found if line.startswith("  area")]
    assert areas == ["area", "area_stretch", "area"]
    assert "  area                  at most 250 um2   127.64 um2     drawn       trit_cell, 20.89 x 6.11 um; judged on " \
           "the layout by signoff run" in found
    assert any(line.startswith("  area per trit") and "127.64 um2" in line and "area model" in line for line in found)
    assert found[-2] == ""
    assert found[-1] == ("first: not met: area model 127.64 um2 a trit, every guard band held on the equations, "
                         "a row unmet in the proof")


def test_the_points_read_as_the_datasheet_names_them(made):
    table = made / "prove" / "first" / "signoff" / "spec" / "table.md"
    text = table.read_text()
    first_line = next(line for line in text.splitlines() if "tt temp=27" in line)
    text = text.replace(first_line, first_line.replace("tt temp=27", "fs temp=125"), 1)
    second = next(line for line in text.splitlines() if "tt temp=27" in line)
    text = text.replace(second, second.replace("tt temp=27", "ff"), 1)
    third = next(line for line in text.splitlines() if "tt temp=27" in line)
    table.write_text(text.replace(third, third.replace("tt temp=27", "tt sample 6"), 1))
    joined = "\n".join(lines_of(made))
    assert "fs, 125 C" in joined and "ff, 27 C" in joined and "tt, sample 6" in joined
    assert "temp=" not in joined


def test_a_cell_not_drawn_is_said_to_be_so(made):
    (made / "build" / "first" / "gds" / "drawn.toml").unlink()
    assert any(line.startswith("  area ") and line.endswith("trit_cell, not drawn (make layout VARIANT=first draws it)")
               for line in lines_of(made))


def test_a_met_proof_without_its_read_runs_has_no_verdict(made):
    (made / "prove" / "first" / "signoff" / "spec" / "table.md").write_text(table_text())
    with pytest.raises(summary.SummaryError, match="holds no run of the read bench"):
        lines_of(made)


def test_a_summary_without_tables_has_no_verdict(made, tmp_path):
    with pytest.raises(summary.SummaryError, match="the guard bands cannot be evaluated"):
        lines_of(made, table_folder=tmp_path / "no_tables")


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

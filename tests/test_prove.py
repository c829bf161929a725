"""The proof of a sizing through signoff: fake signoff scripts for the failures, one real run of the rail sizing."""

import argparse
import os
import stat
from pathlib import Path

import pytest

from llatrit import prove

FIRST = "sizing/first.toml"
SPEC = prove.specification()
WANTED = [entry["name"] for entry in prove.expected_rows(SPEC, prove.SAMPLES)[0]]


def table_line(entry, worst="704.51", status="met on the schematic", about=None):
    about = prove.about_text(entry) if about is None else about
    limit = f"at least {entry['min']:g}" if "min" in entry else f"at most {entry['max']:g}"
    status += " (stretch)" * bool(entry.get("stretch"))
    return f"| {about} | {limit} | {worst} | {entry.get('unit', '')} | tt temp=27 | {worst} | {worst} | {status} |"


def table_text(rows=None, changed=None):
    """signoff's table of the named rows (every row that the benches give), with some lines changed."""
    changed = changed or {}
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    for entry in SPEC:
        if entry["name"] in (WANTED if rows is None else rows):
            lines.append(changed.get(entry["name"], table_line(entry)))
    return "\n".join(lines) + "\n"


def fake_signoff(folder, table, code, name="signoff", ran=1, stopped=0):
    """A script that takes signoff's arguments, leaves the table in --out, and exits with code. It leaves ran
    ngspice runs that reached their analysis and stopped runs that ngspice left on a missing model file."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / name
    lines = ["#!/bin/sh", 'while [ $# -gt 0 ]; do [ "$1" = --out ] && out="$2"; shift; done']
    for index in range(ran + stopped):
        run = f'"$out/spec/hold/tt_sample_{index}"'
        log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" if index < ran
               else "Error: Could not find include file /nokit/models.lib")
        lines += [f"mkdir -p {run}", f'echo "cd $out && stdbuf -oL ngspice -b run.sp" > {run}/run.log.cmd',
                  f'echo "{log}" > {run}/run.log']
    if stopped:
        lines.append("echo 'hold tt sample 1: ngspice: Error: Could not find include file /nokit/models.lib'")
    if table is not None:
        (folder / "table.md").write_text(table)
        lines.append(f'cp {folder / "table.md"} "$out/spec/table.md"')
    lines += ["echo 'the last line of the fake'", f"exit {code}"]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def proof_with(tmp_path, table, code):
    return prove.prove(FIRST, tmp_path / "out", command=fake_signoff(tmp_path / "bin", table, code),
                       progress=lambda line: None)


# running signoff

def test_a_missing_signoff_fails(tmp_path):
    with pytest.raises(prove.ProofError, match="no command 'nosignoff'"):
        prove.prove(FIRST, tmp_path / "out", command="nosignoff", progress=lambda line: None)


def test_a_failed_signoff_fails_with_the_end_of_its_log(tmp_path):
    with pytest.raises(prove.ProofError, match="(?s)exited 1 and left no table.*the last line of the fake"):
        proof_with(tmp_path, None, 1)
    assert (tmp_path / "out" / "first" / "signoff.log").read_text().endswith("the last line of the fake\n")


def test_an_exit_of_two_fails_even_with_a_table(tmp_path):
    with pytest.raises(prove.ProofError, match="exited 2"):
        proof_with(tmp_path, table_text(), 2)


def test_an_exit_of_one_with_every_binding_row_met_fails(tmp_path):
    with pytest.raises(prove.ProofError, match="exited 1 though every binding row is met"):
        proof_with(tmp_path, table_text(), 1)


def test_a_table_without_a_row_fails(tmp_path):
    with pytest.raises(prove.ProofError, match="lacks the rows writes"):
        proof_with(tmp_path, table_text([name for name in WANTED if name != "writes"]), 0)


def test_a_table_with_an_area_row_fails(tmp_path):
    with pytest.raises(prove.ProofError, match="do not give: area"):
        proof_with(tmp_path, table_text(WANTED + ["area"]), 0)


def test_a_met_proof_is_read_from_the_table(tmp_path):
    proof = proof_with(tmp_path, table_text(), 0)
    assert [row.name for row in proof.rows] == WANTED
    assert proof.met and proof.runs == 1 and proof.sizing == "first"
    assert proof.rows[0].worst == 704.51 and proof.rows[0].status == "met on the schematic"
    assert "-D cells=" in proof.command and "--samples 40" in proof.command
    assert (tmp_path / "out" / "first" / "cells" / "trit_cell.spice").is_file()


def test_a_missed_row_is_a_proof_that_is_not_met(tmp_path):
    entry = next(entry for entry in SPEC if entry["name"] == "restore_current")
    table = table_text(changed={"restore_current": table_line(entry, "45.6", "missed on the schematic")})
    proof = proof_with(tmp_path, table, 1)
    assert not proof.met
    assert [row.name for row in proof.unmet] == ["restore_current"]


def test_a_missed_stretch_row_does_not_gate_the_proof(tmp_path):
    entry = next(entry for entry in SPEC if entry["name"] == "hold_current_stretch")
    table = table_text(changed={"hold_current_stretch": table_line(entry, "150", "missed on the schematic")})
    proof = proof_with(tmp_path, table, 0)
    assert proof.met and [row.name for row in proof.unmet] == ["hold_current_stretch"]


def test_no_samples_leaves_the_monte_carlo_rows_out_and_the_sizing_unproven(tmp_path):
    rows = [entry["name"] for entry in SPEC if entry["name"] in WANTED and not entry.get("samples")]
    proof = prove.prove(FIRST, tmp_path / "out", samples=0, command=fake_signoff(tmp_path / "bin", table_text(rows), 0),
                        progress=lambda line: None)
    assert proof.left_out == ("mc_hold_margin", "mc_read_flips", "mc_read_outcomes", "mc_writes")
    assert not proof.met


def test_a_run_with_no_ngspice_run_fails(tmp_path):
    script = fake_signoff(tmp_path / "bin", table_text(), 0)
    Path(script).write_text(Path(script).read_text().replace("ngspice -b", "true"))
    with pytest.raises(prove.ProofError, match="simulated nothing .* started no ngspice run"):
        prove.prove(FIRST, tmp_path / "out", command=script, progress=lambda line: None)


# signoff's table

def written(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, says", [
    (lambda line: line.replace(" 704.51 |", " 7o4.51 |", 1), "'7o4.51' is not a number"),
    (lambda line: line.replace(" 704.51 |", " nan |", 1), "'nan' is not a number"),
    (lambda line: line.rsplit("|", 2)[0] + "|", "not a table line of 8 cells"),
    (lambda line: line[:-1], "not a table line"),
    (lambda line: line.replace("least hold margin", "smallest hold margin"), "no \\[\\[spec\\]\\] row is about"),
    (lambda line: line.replace("met on the schematic", ""), "has no status"),
    (lambda line: line.replace("704.51", ""), "met with no figure"),
])
def test_a_garbled_line_fails(tmp_path, change, says):
    lines = table_text().splitlines()
    lines[2] = change(lines[2])
    with pytest.raises(prove.ProofError, match=f"line 3: .*{says}"):
        prove.read_table(written(tmp_path, "\n".join(lines) + "\n"), SPEC)


def test_another_header_fails(tmp_path):
    with pytest.raises(prove.ProofError, match="the header is not"):
        prove.read_table(written(tmp_path, table_text().replace("| Greatest |", "| Most |")), SPEC)


def test_a_row_given_twice_fails(tmp_path):
    lines = table_text().splitlines()
    with pytest.raises(prove.ProofError, match="hold_margin is in the table twice"):
        prove.read_table(written(tmp_path, "\n".join(lines + lines[2:3]) + "\n"), SPEC)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(prove.ProofError, match="left no table"):
        prove.read_table(tmp_path / "table.md", SPEC)


def test_a_row_not_measured_has_no_figure(tmp_path):
    entry = next(entry for entry in SPEC if entry["name"] == "writes")
    line = table_line(entry, "", "not measured")
    rows = prove.read_table(written(tmp_path, table_text(changed={"writes": line})), SPEC)
    assert rows["writes"].worst is None and not rows["writes"].met


# rows named by their about text

def test_every_about_text_names_its_row():
    named = prove.names_by_about(SPEC)
    assert named["least hold margin over the three states"] == "hold_margin"
    assert named["cell area, stretch"] == "area_stretch"
    assert {named[prove.about_text(entry)] for entry in SPEC} == {entry["name"] for entry in SPEC}


def test_a_row_without_about_is_named_by_its_name():
    assert prove.about_text({"name": "gain"}) == "gain"


def test_two_rows_with_the_same_words_fail():
    with pytest.raises(prove.ProofError, match="same about text"):
        prove.names_by_about([{"name": "one", "about": "hold"}, {"name": "two", "about": "hold"}])


def test_an_escaped_bar_stays_in_its_cell():
    assert prove.table_cells(r"| a \| b | at most 1 | 0.5 |") == ["a | b", "at most 1", "0.5"]


def test_the_rows_are_those_of_the_four_benches_without_area():
    assert WANTED == ["hold_margin", "mc_hold_margin", "restore_current", "hold_current", "writes", "read_flips",
                      "mc_read_flips", "read_outcomes", "mc_read_outcomes", "states_held", "hold_current_stretch",
                      "mc_writes"]


# counting runs

def test_only_ngspice_runs_that_reached_their_analysis_are_counted(tmp_path):
    logs = {"tt_temp_27": "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
            "tt_sample_1": "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
            "ss_temp_-40": "Error: Could not find include file /nokit/models.lib\n"}
    for point, text in logs.items():
        folder = tmp_path / "spec" / "hold" / point
        folder.mkdir(parents=True)
        (folder / "run.log.cmd").write_text(f"cd {folder} && stdbuf -oL ngspice -b {folder}/run.sp\n")
        (folder / "run.log").write_text(text)
        (folder / "post.log.cmd").write_text("cd /project && bash -e -o pipefail -c 'python3 -m llatrit.hold hold.txt'\n")
    assert prove.started_runs(tmp_path) == (3, 2)
    assert prove.count_runs(tmp_path) == 2


def not_measured(*names):
    """signoff's table with the named rows not measured, as after runs that stopped."""
    entries = {entry["name"]: entry for entry in SPEC}
    return table_text(changed={name: table_line(entries[name], "", "not measured") for name in names})


def test_a_failed_proof_counts_only_the_runs_that_ran_and_gives_the_cause(tmp_path, monkeypatch, capsys):
    script = fake_signoff(tmp_path / "bin", not_measured("writes"), 1, ran=1, stopped=2)
    monkeypatch.setenv("PATH", str(Path(script).parent) + ":" + os.environ["PATH"])
    record = tmp_path / "first.md"
    assert prove.main(arguments(FIRST, "--out", str(tmp_path / "out"), "--record", str(record))) == 1
    err = capsys.readouterr().err
    assert "prove: 1 ngspice run, and 2 more that stopped before their analysis" in err
    assert ("signoff gave no figure for writes; the first error in " in err
            and "signoff.log: hold tt sample 1: ngspice: Error: Could not find include file /nokit/models.lib" in err)
    assert "The proof took 1 ngspice run." in record.read_text().splitlines()


def test_a_proof_in_which_no_run_ran_fails_with_the_cause(tmp_path, monkeypatch, capsys):
    script = fake_signoff(tmp_path / "bin", not_measured(*WANTED), 1, ran=0, stopped=2)
    monkeypatch.setenv("PATH", str(Path(script).parent) + ":" + os.environ["PATH"])
    record = tmp_path / "first.md"
    assert prove.main(arguments(FIRST, "--out", str(tmp_path / "out"), "--record", str(record))) == 2
    err = capsys.readouterr().err
    assert "every one of its 2 ngspice runs stopped before an analysis" in err
    assert "Error: Could not find include file /nokit/models.lib" in err
    assert not record.exists()


@pytest.mark.parametrize("made, says", [
    ((), "which holds no ihp-sg13g2 kit"),
    (("ihp-sg13g2", "libs.tech", "klayout"), "which holds no ihp-sg13g2/libs.tech/ngspice"),
])
def test_a_missing_kit_is_named_before_the_proof(tmp_path, monkeypatch, capsys, made, says):
    (tmp_path / "kit").joinpath(*made).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert prove.main(arguments(FIRST, "--out", str(tmp_path / "out"), "--record", str(tmp_path / "first.md"))) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"llatrit prove: PDK_ROOT is {tmp_path / 'kit'}, {says}") and len(err.splitlines()) == 1
    assert not (tmp_path / "out").exists() and not (tmp_path / "first.md").exists()


# the record

def row(name, worst, status, limit="at least 100", unit="mV", stretch=False, least=None, greatest=None):
    return prove.Row(name, name, limit, worst, unit, "ss temp=125", status, stretch,
                     worst if least is None else least, worst if greatest is None else greatest)


MET = prove.Proof("first", [row("hold_margin", 704.51, "met on the schematic"),
                            row("hold_current_stretch", 9.9142, "met on the schematic (stretch)", "at most 100", "pA",
                                stretch=True)], 210, "signoff sim ...")
UNMET = prove.Proof("tiny", [row("hold_margin", 684.96, "met on the schematic"),
                             row("restore_current", 45.6, "missed on the schematic", "at least 1000", "nA",
                                 greatest=111.86),
                             row("writes", None, "not measured", "at least 6", "of 6")], 210, "signoff sim ...")


def test_the_record_of_a_met_proof(tmp_path):
    path = prove.write_record(tmp_path / "first.md", MET, "llatrit prove sizing/first.toml",
                              predicted={"hold_margin": (812.0, "ss, 125 C")}, guards={"hold_margin": "50 mV"})
    lines = path.read_text().splitlines()
    assert lines[0].startswith("Generated by `llatrit prove sizing/first.toml`")
    assert "Every binding row of the sizing first is met" in path.read_text()
    # signoff's point, ss temp=125, reads as the datasheet names it
    assert ("| hold_margin | at least 100 mV | 50 mV | 812 mV | ss, 125 C | 704.51 mV | ss, 125 C | "
            "met on the schematic |") in lines
    assert ("| hold_current_stretch | at most 100 pA |  | none |  | 9.9142 pA | ss, 125 C | "
            "met on the schematic (stretch) |") in lines
    assert "## Unmet rows" not in lines
    assert lines[-1] == "The proof took 210 ngspice runs."


def test_the_record_of_an_unmet_proof_names_the_missed_rows(tmp_path):
    text = prove.write_record(tmp_path / "tiny.md", UNMET, "llatrit prove tiny.toml").read_text()
    assert "The sizing tiny misses 2 of 3 binding rows" in text
    assert ("- The row restore_current reaches 45.6 nA at its worst point (ss, 125 C) and 111.86 nA at its best, "
            "against at least 1000 nA.") in text
    assert "- The row writes gave no figure (not measured)." in text
    assert "hold_margin reaches" not in text


def test_the_record_is_the_same_on_every_run(tmp_path):
    first = prove.write_record(tmp_path / "one.md", UNMET, "llatrit prove tiny.toml").read_text()
    second = prove.write_record(tmp_path / "two.md", UNMET, "llatrit prove tiny.toml").read_text()
    assert first == second and str(tmp_path) not in first


# the command

def arguments(*words):
    parser = argparse.ArgumentParser()
    prove.add_arguments(parser)
    return parser.parse_args(list(words))


def test_the_command_writes_the_record_and_exits_one_on_a_missed_row(tmp_path, monkeypatch, capsys):
    entry = next(entry for entry in SPEC if entry["name"] == "hold_margin")
    table = table_text(changed={"hold_margin": table_line(entry, "42", "missed on the schematic")})
    monkeypatch.setenv("PATH", str(Path(fake_signoff(tmp_path / "bin", table, 1)).parent) + ":" + os.environ["PATH"])
    record = tmp_path / "first.md"
    assert prove.main(arguments(FIRST, "--out", str(tmp_path / "out"), "--record", str(record))) == 1
    assert record.read_text().startswith("Generated by `llatrit prove sizing/first.toml`")
    assert "The row hold_margin reaches 42 mV" in record.read_text()


def test_the_command_exits_two_on_a_failed_proof(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(Path(fake_signoff(tmp_path / "bin", None, 1)).parent) + ":" + os.environ["PATH"])
    record = tmp_path / "first.md"
    assert prove.main(arguments(FIRST, "--out", str(tmp_path / "out"), "--record", str(record))) == 2
    assert "exited 1 and left no table" in capsys.readouterr().err
    assert not record.exists()


# a real proof, without the Monte Carlo rows so that it takes under a minute

def test_a_real_proof_of_a_starved_sizing():
    # No cells/starved exists, so signoff can have simulated only the netlists that the proof emitted.
    proof = prove.prove("tests/cases/prove/starved.toml", "build/tests/prove", cores=2, samples=0,
                        progress=lambda line: None)
    rows = {row.name: row for row in proof.rows}
    assert list(rows) == [name for name in WANTED if not name.startswith("mc_")]
    assert rows["hold_margin"].status == "met on the schematic"
    assert rows["restore_current"].status == "missed on the schematic" and rows["restore_current"].worst < 1000
    assert [row.name for row in proof.unmet] == ["restore_current"]
    # 15 points of each of hold, write and read at five corners and three temperatures, and 5 of leak
    assert proof.runs == 50
    assert not proof.met and proof.left_out == ("mc_hold_margin", "mc_read_flips", "mc_read_outcomes", "mc_writes")
    assert not Path("cells/starved").exists()


def test_a_record_without_a_proof_says_so_and_keeps_the_predictions(tmp_path):
    text = prove.write_record(tmp_path / "tiny.md", None, "llatrit size --out tiny.toml --no-prove",
                              predicted={"area": (81.5, "area model"), "hold_margin": (490.0, "fs, 125 C")},
                              notes=["hold_margin: margin_min_mv at least 3000 mV, the equations give 490 at fs 125 C"],
                              sizing="tiny").read_text()
    assert "The sizing tiny is not proven: its proof was not run." in text
    assert "| area | at most 250 um2 |  | 81.5 um2 | area model |  |  | judged on the layout by signoff run |" in text
    assert "| hold_margin | at least 100 mV |  | 490 mV | fs, 125 C |  |  | not proven |" in text
    assert "## Missed on the equations" in text and "at least 3000 mV" in text
    assert "ngspice runs" not in text


def test_the_specification_follows_an_include_named_by_a_variable(tmp_path):
    (tmp_path / "rows.toml").write_text('[[spec]]\nname = "deep"\nfigure = "hold.margin_min_mv"\nmin = 1\n')
    (tmp_path / "top.toml").write_text(f'include = ["$more"]\n[vars]\nmore = "{tmp_path}/rows.toml"\n'
                                       '[[spec]]\nname = "top"\nfigure = "hold.margin_min_mv"\nmin = 1\n')
    assert [entry["name"] for entry in prove.specification(tmp_path / "top.toml")] == ["top", "deep"]
    (tmp_path / "top.toml").write_text('include = ["$more"]\n[vars]\nmore = "nowhere.toml"\n')
    with pytest.raises(prove.ProofError, match="no signoff configuration nowhere.toml"):
        prove.specification(tmp_path / "top.toml")

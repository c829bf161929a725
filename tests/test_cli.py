"""The llatrit command's help and its messages on bad input."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from llatrit import cli

COMMANDS = ("netlist", "kit", "tables", "predict", "area", "compare", "size", "beside", "summary", "prove", "bench",
            "study", "datasheet", "periphery", "loads", "blocks")


def help_of(command, capsys):
    """The help of one command, with its lines joined."""
    return " ".join(help_text(command, capsys).split())


def help_text(command, capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main([command, "--help"])
    assert stopped.value.code == 0
    return capsys.readouterr().out


@pytest.mark.parametrize("command", COMMANDS)
def test_every_command_says_what_it_does(command, capsys):
    usage, description, *_ = help_text(command, capsys).split("\n\n")
    assert usage.startswith(f"usage: llatrit {command}")
    description = " ".join(description.split())
    assert description[0].isupper() and description.endswith(".") and "arguments:" not in description, description


@pytest.mark.parametrize("command", [one for one in COMMANDS if one not in ("netlist", "kit", "area", "compare",
                                                                            "summary", "bench", "loads", "blocks")])
def test_every_cores_option_gives_its_default(command, capsys):
    assert "--cores CORES" in help_of(command, capsys)
    assert re.search(r"--cores CORES [^-]*\(default: 1\)", help_of(command, capsys))


def test_netlist_gives_the_sizings_own_folder_as_its_default(capsys):
    assert "(default: cells/NAME, NAME the sizing's name)" in help_of("netlist", capsys)


def test_compare_offers_only_the_signed_off_variants(capsys):
    text = help_of("compare", capsys)
    assert "first sized" in text and "rail" not in text


def test_netlist_writes_into_the_sizings_own_folder(tmp_path, monkeypatch, capsys):
    sizing = Path("sizing/first.toml").resolve()
    monkeypatch.chdir(tmp_path)
    assert cli.main(["netlist", str(sizing)]) == 0
    assert sorted(path.name for path in (tmp_path / "cells" / "first").iterdir()) == ["trit_buffer.spice",
                                                                                     "trit_cell.spice"]


@pytest.mark.parametrize("old, new, message", [
    ("P1 = {w = 1.0, l = 0.4}", "P1 = {w = -0.3, l = 0.4}", "P1.w = -0.3 um is outside the model's range 0.3 to 10"),
    ("N4 = {w = 1.0, l = 0.45}", "N4 = {w = 1.0, l = 0.4}", "N4.l = 0.4 um is outside the model's range 0.45 to 10"),
    ("TP = {w = 1.0, l = 0.4}", "TP = {w = 1.0, l = 0.4025}", "TP.l = 0.4025 um is not on the kit's 5 nm grid"),
    ("P3 = {w = 2.0, l = 0.4}", "P3 = {w = 2.0, l = 0.4, ng = 0}", "P3.ng must be a whole number of fingers"),
])
def test_a_bad_size_names_its_file(tmp_path, capsys, old, new, message):
    text = Path("sizing/first.toml").read_text()
    assert old in text
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(old, new))
    assert cli.main(["netlist", str(path), "--out", str(tmp_path / "cells")]) == 2
    assert f"llatrit: {path}: {message}" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


def test_the_kit_check_names_pdk_root(tmp_path, capsys):
    assert cli.main(["kit"]) == 0
    assert "has libs.tech/ngspice and klayout" in capsys.readouterr().out
    empty = tmp_path / "empty"
    empty.mkdir()
    done = subprocess.run(["make", "kit"], capture_output=True, text=True, env=os.environ | {"PDK_ROOT": str(empty)})
    assert done.returncode != 0
    assert f"PDK_ROOT is {empty}, which holds no ihp-sg13g2 kit" in done.stderr


@pytest.mark.parametrize("target", ["test", "layout", "tables"])
def test_make_checks_the_kit_before_it_draws_or_simulates(tmp_path, target):
    """With PDK_ROOT at an empty folder the target stops at the kit's check, before anything is drawn."""
    empty = tmp_path / "empty"
    empty.mkdir()
    done = subprocess.run(["make", target, f"GDS={tmp_path / 'gds'}", "LAYOUTS="], capture_output=True, text=True,
                          env=os.environ | {"PDK_ROOT": str(empty)}, timeout=120)
    assert done.returncode != 0
    assert f"llatrit: PDK_ROOT is {empty}, which holds no ihp-sg13g2 kit" in done.stderr
    assert "pytest" not in done.stdout and "klayout" not in done.stdout and not (tmp_path / "gds").exists()

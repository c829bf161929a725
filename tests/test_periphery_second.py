"""The periphery benches' readings held to a second simulation: ngspice's own .meas of the same run, at tt.

Each bench runs through `signoff sim` on the schematic, and the deck that signoff assembled runs once more in
ngspice with measurements of the same edges appended. A delay read from the wrong edge, or a current read at
half or twice its value, would be caught."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from llatrit import figures, kit
from llatrit.blocks import operations

CONFIG = "signoff/trit_array.toml"


def bench_run(bench, out):
    """The run folder of one bench at tt and 27 C, on the committed schematic netlists."""
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", "tt", "--at", "temp=27",
                           "--samples", "0", "-j", "1", "--out", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-1500:] + done.stderr[-1500:]
    (folder,) = sorted((out / "spec" / bench).iterdir())
    return folder


def measured_again(folder, lines, tmp_path):
    """{name: value} of meas lines run in the bench's own deck, a copy of signoff's run.sp."""
    deck = (folder / "run.sp").read_text()
    deck = re.sub(r"^wrdata .*$", "\n".join(lines), deck, flags=re.M)
    work = tmp_path / "again"
    work.mkdir()
    (work / "run.sp").write_text(deck)
    for included in folder.glob("*.spice"):
        shutil.copy(included, work / included.name)
    shutil.copy(kit.spiceinit(), work / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=work,
                          env=os.environ | {"PDK": kit.KIT})
    found = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    assert found, done.stdout[-2000:] + done.stderr[-1000:]
    return found


def test_the_select_readings_agree_with_ngspice_measurements(tmp_path):
    folder = bench_run("select", tmp_path / "select")
    ours = figures.of_run(folder)
    read = next(phase for phase in operations.select_phases() if phase.name == "read")
    supply = kit.VDD
    lines = [
        # the read: from RD's edge until SEL last enters 5 % of the mid rail
        f"meas tran sel_in when v(sel)={supply * 0.45:g} rise=1 td={read.start * 1e9:g}n",
        f"meas tran selb_in when v(selb)={supply * 0.55:g} fall=1 td={read.start * 1e9:g}n",
        "meas tran mid_peak max i(vmid)", "meas tran mid_low min i(vmid)",
        # the handoff of SEL from its pull-down to the transmission gate at the first read
        f"meas tran down_off when v(xdriver.id_en)={supply * 0.25:g} fall=1 td={read.start * 1e9:g}n",
        f"meas tran mid_on when v(xdriver.rd_en)={supply * 0.25:g} rise=1 td={read.start * 1e9:g}n",
    ]
    again = measured_again(folder, lines, tmp_path)
    # a clean edge enters the band once, so the settle reading is ngspice's crossing
    assert ours["read_sel_ns"] == pytest.approx(1e9 * (again["sel_in"] - read.start), abs=0.005)
    assert ours["read_selb_ns"] == pytest.approx(1e9 * (again["selb_in"] - read.start), abs=0.005)
    assert ours["mid_current_max_ua"] == pytest.approx(1e6 * max(abs(again["mid_peak"]), abs(again["mid_low"])),
                                                       rel=0.02)
    # the least gap is at most this one handoff's
    assert ours["gap_min_ps"] <= 1e12 * (again["mid_on"] - again["down_off"]) + 1


def test_the_decoder_delay_agrees_with_ngspice_measurements(tmp_path):
    folder = bench_run("decoder", tmp_path / "decoder")
    ours = figures.of_run(folder)
    steps = operations.decoder_steps()
    addresses = operations.decoder_addresses()
    supply = kit.VDD
    lines = []
    for index in range(1, len(steps)):
        row = 3 * (addresses[index][0] + 1) + (addresses[index][1] + 1)
        lines.append(f"meas tran up{index} when v(r{row})={supply * 0.95:g} rise=1 td={steps[index].start * 1e9:g}n")
    again = measured_again(folder, lines, tmp_path)
    slowest_rise = max(again[f"up{index}"] - steps[index].start for index in range(1, len(steps)))
    # our delay also waits for the old row to fall, so it is no less than the slowest rise, and not far past it
    assert 1e9 * slowest_rise <= ours["delay_max_ns"] + 0.01
    assert ours["delay_max_ns"] < 1e9 * slowest_rise + 0.6
    assert ours["errors"] == 0

"""The array's line loads read from an extracted netlist, on small made-up netlists and against ngspice."""

import math
import os
import random
import subprocess

import pytest

from llatrit.blocks import loads

DEVICE = "sg13_hv_nmos w=0.3u l=0.45u"


def extracted(tmp_path, lines, name="tiling.spice"):
    path = tmp_path / name
    path.write_text("* made up, as Magic writes it\n.subckt tiling SEL BL VSS\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_a_line_sums_its_capacitors_and_takes_its_farthest_terminal(tmp_path):
    path = extracted(tmp_path, [
        f"X0 BL SEL__a1 x0 VSS {DEVICE}", f"X1 BL SEL__a2 x1 VSS {DEVICE}",
        "Rw0 SEL SEL__a1 10", "Rw1 SEL__a1 SEL__a2 20",
        "Cw0 SEL__a1 0 1f", "Cw1 SEL__a2 BL 2e-15", "Cw2 SEL SEL__a2 5f", "Cw3 BL 0 7f"])
    found = loads.line(path, "SEL")
    # the capacitor between two pieces of the line is not a load on it
    assert found.capacitance == pytest.approx(3e-15)
    assert found.resistance == pytest.approx(30.0)
    assert found.terminals == 2


@pytest.mark.parametrize("first, second", [(10.0, 40.0), (40.0, 10.0)])
def test_the_farthest_of_two_unequal_branches_in_either_order(tmp_path, first, second):
    path = extracted(tmp_path, [
        f"X0 BL SEL__a1 x0 VSS {DEVICE}", f"X1 BL SEL__a2 x1 VSS {DEVICE}",
        f"Rw0 SEL SEL__a1 {first}", f"Rw1 SEL SEL__a2 {second}", "Cw0 SEL__a1 0 1f"])
    assert loads.line(path, "SEL").resistance == pytest.approx(max(first, second))


def test_parallel_resistors_combine(tmp_path):
    path = extracted(tmp_path, [f"X0 BL SEL__a1 x0 VSS {DEVICE}", "Rw0 SEL SEL__a1 30", "Rw1 SEL SEL__a1 60",
                                "Cw0 SEL__a1 0 1f"])
    assert loads.line(path, "SEL").resistance == pytest.approx(20.0)


@pytest.mark.parametrize("lines, message", [
    ([f"X0 BL SEL__a1 x0 VSS {DEVICE}", "Rw0 SEL SEL__a1 ten"], "is not a number"),
    ([f"X0 BL SEL__a1 x0 VSS {DEVICE}", "Rw0 SEL SEL__a1"], "has no value"),
    ([f"X0 BL SEL__a1 x0 VSS {DEVICE}", "Q0 a b c"], "cannot read"),
    ([f"X0 BL SEL__a1 x0 VSS {DEVICE}", "Rw0 SEL__a9 SEL__a9 10"], "not joined to its port"),
    ([f"X0 BL x1 x0 VSS {DEVICE}"], "no device is on the net SEL"),
    ([f"X0 BL SEL__a1 x0 VSS {DEVICE}", "Rw0 SEL BL 10"], "joins SEL of SEL to BL"),
])
def test_a_garbled_or_unjoined_netlist_fails(tmp_path, lines, message):
    with pytest.raises(loads.LoadError, match=message):
        loads.line(extracted(tmp_path, lines), "SEL")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(loads.LoadError, match="no extracted netlist"):
        loads.line(tmp_path / "none.spice", "SEL")


def ngspice(deck, folder):
    path = folder / "check.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()
            if line.startswith(("far_", "cap"))}


def test_a_random_line_agrees_with_ngspice(tmp_path):
    """A second simulation: ngspice's resistance from the port to each terminal, with 1 A into the terminal and
    the port held at 0 V, and the capacitance from the port's current at a low frequency."""
    chance = random.Random(7)
    pieces = [f"SEL__n{index}" for index in range(12)]
    lines, resistors = [], []
    for index, piece in enumerate(pieces):
        parent = "SEL" if index == 0 else pieces[chance.randrange(index)]
        resistors.append(f"Rw{index} {parent} {piece} {chance.uniform(1, 100):.4f}")
    resistors.append(f"Rw99 {pieces[3]} {pieces[9]} {chance.uniform(1, 100):.4f}")
    ends = chance.sample(pieces, 4)
    lines += [f"X{index} BL {end} x{index} VSS {DEVICE}" for index, end in enumerate(ends)]
    capacitors = [f"Cw{index} {piece} {'0' if index % 2 else 'BL'} {chance.uniform(0.1, 3):.4f}f"
                  for index, piece in enumerate(pieces)]
    path = extracted(tmp_path, lines + resistors + capacitors)
    found = loads.line(path, "SEL")

    deck = ["* the line alone", *resistors, *capacitors, "vbl BL 0 0", "vport SEL 0 dc 0 ac 1"]
    deck += [f"ifar{index} 0 {end} 0" for index, end in enumerate(ends)]
    deck += [".control", "op"]
    for index, end in enumerate(ends):
        deck += [f"alter ifar{index} dc = 1", "op", f"echo far_{index} = $&v({end})", f"alter ifar{index} dc = 0"]
    deck += ["ac lin 1 1k 1k", "let cap = abs(imag(i(vport))) / (2 * pi * 1000)", "echo cap = $&cap",
             ".endc", ".end"]
    measured = ngspice("\n".join(deck) + "\n", tmp_path)
    assert found.resistance == pytest.approx(max(measured[f"far_{index}"] for index in range(len(ends))), rel=1e-4)
    assert found.capacitance == pytest.approx(measured["cap"], rel=1e-3)


def test_the_benches_load_holds_nine_tiles_on_the_extracted_line():
    text = loads.loads_text(loads.Line("SEL0", 18e-15, 54.0, 9), loads.Line("SELB0", 9e-15, 27.0, 9),
                            {"trit_buffer": ".subckt trit_buffer IN OUT VDD MID VSS\n.ends trit_buffer",
                             "trit_cell": ".include trit_buffer.spice\n.subckt trit_cell BL SEL SELB VDD MID VSS\n"
                                          "x1 X X VDD MID VSS trit_buffer\n.ends trit_cell"}, "made up")
    assert sum(line.startswith("xtile") and line.endswith(" load_trit_cell") for line in text.splitlines()) == 9
    assert "x1 X X VDD MID VSS load_trit_buffer" in text
    capacitance = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("csel"))
    resistance = sum(float(line.split()[3]) for line in text.splitlines()
                     if line.startswith("rsel") and "selb" not in line.split()[0])
    assert capacitance == pytest.approx(18e-15 + 9e-15) and resistance == pytest.approx(54.0)
    assert ".include" not in text and math.isclose(
        sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("cselb")), 9e-15)

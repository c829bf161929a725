"""trit_decoder's emitted netlist at DC over the nine addresses, held to thesis Table 6.1 as written here."""

import os
import re
import shutil
import subprocess

import pytest

from llatrit import kit
from llatrit.blocks import measure

SUPPLY = 3.3

# the ternary CMOS memory thesis, Table 6.1: (a0, a1) to the row line that is high
TABLE_6_1 = {(-1, -1): 0, (-1, 0): 1, (-1, 1): 2, (0, -1): 3, (0, 0): 4, (0, 1): 5, (1, -1): 6, (1, 0): 7,
             (1, 1): 8}

DECK = """* trit_decoder at DC over the nine addresses
.lib cornerMOShv.lib mos_tt
.include trit_decoder.spice
vdd vdd 0 {supply}
vmid mid 0 {mid}
vss vss 0 0
{sources}
x1 a0 a1 r0 r1 r2 r3 r4 r5 r6 r7 r8 vdd mid vss trit_decoder
.control
set num_threads=1
foreach a0 {levels}
  foreach a1 {levels}
{alters}
    op
    echo address $&v(a0) $&v(a1) rows $&v(r0) $&v(r1) $&v(r2) $&v(r3) $&v(r4) $&v(r5) $&v(r6) $&v(r7) $&v(r8)
  end
end
echo finished
.endc
.end
"""
LINE = re.compile(r"^address (\S+) (\S+) rows((?: \S+){9})$")


def decoded(text):
    """{(a0, a1): the row line that is high} of the deck's log. An address at no trit's level, a row that is
    not one-hot, a line that does not parse or a log that stops early is an error."""
    if "finished" not in text.split():
        raise measure.MeasureError("the DC run stopped before its end")
    found = {}
    for line in text.splitlines():
        if not line.startswith("address"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise measure.MeasureError(f"unparsed line: {line}")
        address = tuple(measure.trit_of(float(match[index]), SUPPLY, f"A{index - 1}") for index in (1, 2))
        rows = [float(word) for word in match[3].split()]
        high = [index for index, value in enumerate(rows) if value >= SUPPLY * (1 - measure.BAND)]
        low = [index for index, value in enumerate(rows) if value <= SUPPLY * measure.BAND]
        if len(high) != 1 or len(low) != 8:
            raise measure.MeasureError(f"address {address}: row lines {rows} are not one-hot")
        found[address] = high[0]
    if len(found) != len(TABLE_6_1):
        raise measure.MeasureError(f"{len(found)} of the nine addresses were run")
    return found


def dc_run(tmp_path, levels=(0, SUPPLY / 2, SUPPLY), driven=("a0", "a1")):
    """The log of the DC deck, with each input in driven stepped through the levels and the others at 0 V."""
    shutil.copy("cells/array/trit_decoder.spice", tmp_path)
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    deck = DECK.format(supply=SUPPLY, mid=SUPPLY / 2, levels=" ".join(f"{level:g}" for level in levels),
                       sources="\n".join(f"v{name} {name} 0 0" for name in ("a0", "a1")),
                       alters="\n".join(f"    alter v{name} dc = ${name}" for name in driven))
    (tmp_path / "dc.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "dc.sp"], capture_output=True, text=True, cwd=tmp_path,
                          env=os.environ | {"PDK": kit.KIT})
    return done.stdout


def test_each_address_selects_its_row_of_table_6_1(tmp_path):
    assert decoded(dc_run(tmp_path)) == TABLE_6_1


def test_a_garbled_address_level_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="at no trit's level"):
        decoded(dc_run(tmp_path, levels=(0, 0.8, SUPPLY)))


def test_an_input_that_never_moves_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="3 of the nine addresses"):
        decoded(dc_run(tmp_path, driven=("a0",)))


@pytest.mark.parametrize("text, message", [
    ("address 0 0 rows 3.3 0 0 0 0 0 0 0 0\n", "stopped before its end"),
    ("address 0 0 rows 3.3 3.3 0 0 0 0 0 0 0\nfinished\n", "not one-hot"),
    ("address 0 0 rows 3.3 0 0 0\nfinished\n", "unparsed"),
    ("finished\n", "0 of the nine"),
])
def test_a_short_or_garbled_log_fails(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        decoded(text)

"""The specification's rows held to the figures that `signoff sim` leaves in spec/values.csv."""

import csv
import dataclasses
import math
import tomllib
from pathlib import Path

LIMITS = "signoff/trit_cell.limits.toml"


class RecordError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    stretch: bool = False

    def margin(self, value):
        """How far inside the limits; negative when outside."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)


@dataclasses.dataclass(frozen=True)
class Verdict:
    row: Row
    worst: float
    where: str
    met: bool


def rows(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no limits file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not TOML ({error})") from None
    found = []
    for entry in table.get("spec", []):
        if "name" not in entry or "figure" not in entry or not ({"min", "max"} & set(entry)):
            raise RecordError(f"{path}: a [[spec]] row needs name, figure and min or max")
        found.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), bool(entry.get("stretch"))))
    if not found:
        raise RecordError(f"{path}: no [[spec]] rows")
    return {row.name: row for row in found}


def read_values(path):
    """[(row, where, value)] from a spec/values.csv. A missing file, column or number is an error."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no values file {path}")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise RecordError(f"{path}: the header is not row, where, value, ...")
        found = []
        for number, line in enumerate(reader, start=2):
            if len(line) != len(header):
                raise RecordError(f"{path}, line {number}: {len(line)} fields, not {len(header)}")
            try:
                value = float(line[2])
            except ValueError:
                raise RecordError(f"{path}, line {number}: '{line[2]}' is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}, line {number}: {line[0]} is {line[2]}")
            found.append((line[0], line[1], value))
    if not found:
        raise RecordError(f"{path}: no values")
    return found


def judge(values, limits):
    """{row: Verdict} with each row's worst value over its points."""
    verdicts = {}
    for name, where, value in values:
        if name not in limits:
            raise RecordError(f"values name the row {name}, which the specification lacks")
        row = limits[name]
        known = verdicts.get(name)
        if known is None or row.margin(value) < row.margin(known.worst):
            verdicts[name] = Verdict(row, value, where, row.margin(value) >= 0)
    return verdicts

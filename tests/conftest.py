import pytest

from llatrit import sizing, tables

SMALL_TABLES = "tests/cases/tables_small"


def unit_sizing(**changes):
    """Every device at W 1 um and its shortest length, which the small table holds, with changes."""
    devices = {name: {"w": 1.0, "l": 0.45 if name[0] in "NT" and name != "TP" else 0.4}
               for name in [*sizing.DEVICES, *sizing.ACCESS]}
    devices |= changes
    return sizing.parse({"device": devices})


@pytest.fixture(scope="session")
def small():
    return tables.load(SMALL_TABLES, "tt")

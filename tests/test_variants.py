"""Project tests beyond the specification's rows: skewed select edges and a read against a held bitline."""

import pytest

from llatrit import simulate

VARIANTS = ["first", "sized"]


@pytest.mark.parametrize("variant", VARIANTS)
def test_writes_land_with_selb_half_a_nanosecond_early_or_late(variant):
    # design review R4, at the slow cold and the fast hot corner
    found = {}
    for corner, temperature in (("ss", -40), ("ff", 125)):
        runs = simulate.run(["write"], f"build/tests/skew_{variant}_{corner}", corner=corner,
                            at=[("temp", temperature), ("skew", "-0.5e-9,0.5e-9")], cores=2, variant=variant)["write"]
        found |= {f"{corner} {point}": values for point, values in runs.items()}
    assert len(found) == 4
    for point, values in found.items():
        assert values["writes_ok"] == 6, point


@pytest.mark.parametrize("variant", VARIANTS)
def test_no_state_flips_against_a_bitline_held_at_mid_rail(variant):
    # A held bitline leaves no outcome, so signoff's read_outcomes row misses by design and its exit is not read.
    runs = simulate.run(["read"], f"build/tests/held_{variant}", at=[("held", 1)], cores=2, variant=variant,
                        check=False)["read"]
    assert len(runs) == 15
    for point, values in runs.items():
        assert abs(values["swing_pos_mv"]) < 10 and abs(values["swing_neg_mv"]) < 10, point
        assert values["flips"] == 0, point
        assert values["margin_mv"] > 0, point

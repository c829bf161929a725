"""Project tests beyond the specification's rows: skewed select edges and a read against a held bitline."""

from llatrit import simulate


def test_writes_land_with_selb_half_a_nanosecond_early_or_late():
    # design review R4, at the slow cold and the fast hot corner
    found = {}
    for corner, temperature in (("ss", -40), ("ff", 125)):
        runs = simulate.run(["write"], f"build/tests/skew_{corner}", corner=corner,
                            at=[("temp", temperature), ("skew", "-0.5e-9,0.5e-9")], cores=2)["write"]
        found |= {f"{corner} {point}": values for point, values in runs.items()}
    assert len(found) == 4
    for point, values in found.items():
        assert values["writes_ok"] == 6, point


def test_no_state_flips_against_a_bitline_held_at_mid_rail():
    runs = simulate.run(["read"], "build/tests/held", at=[("held", 1)], cores=2)["read"]
    assert len(runs) == 15
    for point, values in runs.items():
        assert values["flips"] == 0, point
        assert values["margin_mv"] > 0, point

"""The floorplan's footprints, regions and refusals, against the kit's PCells as measured and against distances
worked out from the boxes."""

import pytest
from conftest import unit_sizing

from llatrit import floorplan, sizing

FIRST = sizing.load("sizing/first.toml")


def test_footprints_match_the_pcells_as_measured():
    # nmosHV w=1u l=0.45u ng=1 drew Activ (0, 0; 1.13, 1.0) and strips at 0.07 and 0.90;
    # pmosHV w=2u l=0.4u ng=2 drew Activ (0, 0; 1.86, 1.0) and NWell 0.62 um around it.
    nmos = floorplan.Transistor(FIRST.devices["N2"])
    assert (nmos.length, nmos.finger_width) == pytest.approx((1.13, 1.0))
    assert [box.left for box in nmos.strips] == pytest.approx([0.07, 0.90])
    assert nmos.oxide == floorplan.Box(-0.27, -1.52, 1.40, 0.52)
    pmos = floorplan.Transistor(sizing.parse({"device": {**{name: {"w": 1.0, "l": 0.45} for name in "N1 N2 N3 N4 TN".split()},
                                                         **{name: {"w": 1.0, "l": 0.4} for name in "P1 P2 P4 TP".split()},
                                                         "P3": {"w": 2.0, "l": 0.4, "ng": 2}}}).devices["P3"])
    assert (pmos.length, pmos.finger_width) == pytest.approx((1.86, 1.0))
    assert pmos.well == floorplan.Box(-0.62, -1.62, 2.48, 0.62)


@pytest.mark.parametrize("width, margins", [(1.9, (0.19, 0.19)), (3.0, (0.23, 0.23)), (0.52, (0.18, 0.18))])
def test_tap_contact_margins_match_the_pcells(width, margins):
    # ntap1 1.9 um and ptap1 3.0 um wide put their first contact 0.19 um and 0.23 um in
    assert floorplan.contact_margins(width) == pytest.approx(margins)


@pytest.mark.parametrize("stack, fingers, nets", [
    (1, 1, ["VSS", "OUT"]),
    (1, 3, ["VSS", "OUT", "VSS", "OUT"]),
    (2, 1, ["VSS", "n4_1", "OUT"]),
    (3, 1, ["VSS", "n4_1", "n4_2", "OUT"]),
    (2, 2, ["VSS", "n4_1", "OUT", "n4_1", "VSS"]),
    (3, 2, ["VSS", "n4_1", "n4_2", "OUT", "n4_2", "n4_1", "VSS"]),
])
def test_a_stack_zigzags_through_its_nodes(stack, fingers, nets):
    chosen = unit_sizing(N4={"w": 1.0 * fingers, "l": 0.45, "ng": fingers, "stack": stack})
    device = floorplan.Transistor(chosen.devices["N4"])
    assert device.nets == nets
    assert device.fingers == stack * fingers
    # every finger joins two neighbouring nodes of the stack
    order = ["VSS", *chosen.devices["N4"].inner_nodes, "OUT"]
    assert all(abs(order.index(a) - order.index(b)) == 1 for a, b in zip(nets, nets[1:]))


def test_only_inner_nodes_on_several_strips_get_a_track():
    chosen = unit_sizing(N4={"w": 2.0, "l": 0.45, "ng": 2, "stack": 3}, P1={"w": 1.0, "l": 0.4, "stack": 2})
    levels = floorplan.inner_tracks([floorplan.Transistor(chosen.devices[name]) for name in ("N4", "P1")])
    assert levels == {"n4_1": 0, "n4_2": 1}


@pytest.mark.parametrize("code, mode, vdd_well, substrate", [
    ("mmm", "island", ("P1", "P3", "P4"), ("N2", "N4")),
    ("mmr", "island", ("P1", "P3", "P4", "P2"), ("N2", "N4")),
    ("mrm", "island", ("P1", "P3", "P4"), ("N2", "N4", "N3")),
    ("rrm", "mid_well", ("P1", "P3", "P4"), ("N2", "N4", "N3", "N1")),
    ("rrr", "rails", ("P1", "P3", "P4", "P2"), ("N3", "N1", "N2", "N4")),
])
def test_each_body_choice_puts_the_devices_in_their_wells(code, mode, vdd_well, substrate):
    regions = floorplan.Regions.of(sizing.with_bodies(FIRST, code))
    assert (regions.mode, regions.vdd_well, regions.substrate) == (mode, vdd_well, substrate)


def test_the_island_is_drawn_only_with_a_mid_body():
    for code, variant in sizing.body_variants(FIRST):
        buffer, _ = floorplan.plan(variant)
        pcells = {instance.pcell for instance in buffer.instances}
        assert ("isolbox" in pcells) == (code[0] == "m" or code[1] == "m"), code


@pytest.mark.parametrize("activ, tie, distance", [
    (floorplan.Box(0, 0, 1, 1), floorplan.Box(5, 0, 6, 1), 5.0),
    (floorplan.Box(5, 0, 6, 1), floorplan.Box(0, 0, 1, 1), 5.0),
    (floorplan.Box(0, 0, 3, 4), floorplan.Box(-1, -1, 0, 0), 5.0),
    (floorplan.Box(-3, -4, 0, 0), floorplan.Box(0, 0, 1, 1), 5.0),
])
def test_the_farthest_corner_counts_in_either_order(activ, tie, distance):
    assert floorplan.farthest(activ, tie) == pytest.approx(distance)


def test_a_substrate_device_beyond_latchup_reach_is_refused():
    chosen = sizing.with_bodies(unit_sizing(N1={"w": 1.0, "l": 10.0}, N3={"w": 1.0, "l": 10.0}), "rrr")
    with pytest.raises(floorplan.PlanError, match="LU.b"):
        floorplan.plan(chosen)


def test_a_vdd_well_device_beyond_latchup_reach_is_refused():
    chosen = unit_sizing(P4={"w": 4.0, "l": 10.0, "ng": 2})
    with pytest.raises(floorplan.PlanError, match="LU.a"):
        floorplan.plan(chosen)


def test_a_far_access_pair_gets_its_own_ties():
    chosen = unit_sizing(P1={"w": 2.0, "l": 4.0, "ng": 2}, P3={"w": 2.0, "l": 2.0}, TP={"w": 2.0, "l": 10.0, "ng": 2})
    _, cell = floorplan.plan(chosen)
    ties = [instance for instance in cell.instances if instance.pcell in ("ptap1", "ntap1")]
    assert {instance.pcell for instance in ties} == {"ptap1", "ntap1"}
    near = unit_sizing()
    _, cell = floorplan.plan(near)
    assert not [instance for instance in cell.instances if instance.pcell in ("ptap1", "ntap1")]

"""The laygo2 templates against the kit's PCells, measured in one klayout run, and pcells.toml against its generator."""

import json
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from laygo2.object.physical import Rect, VirtualInstance

from llatrit import floorplan, kit, sizing, templates

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "ThickGateOx": (44, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}

# Each PCell is drawn in a layout of its own, and its merged shapes are written in nm.
MEASURE = f"""
import json
import pya

LAYERS = {LAYERS!r}
found = {{}}
for name, (pcell, parameters) in json.loads(open(cases).read()).items():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"the SG13_dev library has no PCell {{pcell}}")
    shapes = {{}}
    for layer, number in LAYERS.items():
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*number))).merged()
        if any(not polygon.is_box() for polygon in region.each()):
            raise RuntimeError(f"{{name}} draws {{layer}} as a polygon that is not a box")
        boxes = sorted([box.left, box.bottom, box.right, box.top]
                       for box in (polygon.bbox() for polygon in region.each()))
        if boxes:
            shapes[layer] = boxes
    found[name] = shapes
open(out, "w").write(json.dumps(found))
"""

# Each end of the ranges that the search draws from.
FINGER_WIDTHS = (0.3, 10.0)
FINGERS = (1, 2)
STACKS = (1, 3)
MOS_CASES = [(model, width, length, fingers, stack) for model in (kit.NMOS, kit.PMOS) for width in FINGER_WIDTHS
             for length in kit.LENGTH_RANGE[model] for fingers in FINGERS for stack in STACKS]
# one contact, a row, a column, and arrays at the contact space and at the wider array space
TIE_CASES = [(kind, width, height) for kind in templates.TIES
             for width, height in ((0.3, 0.3), (1.0, 0.3), (0.3, 2.0), (1.0, 1.0), (1.36, 1.36), (2.0, 5.0))]
VIA_CASES = {"via1": ("Metal1", "Metal2"), "via2": ("Metal2", "Metal3")}


def microns(value):
    return f"{value:.3f}u"


def mos_key(model, width, length, fingers, stack):
    return f"mos {model} {width} {length} {fingers} {stack}"


def klayout_environment(folder):
    """The environment of a klayout run with the kit's PCells and a TMPDIR of its own."""
    temporary = folder / "tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    return os.environ | {"KLAYOUT_PATH": str(kit.pdk_root() / "libs.tech" / "klayout"), "TMPDIR": str(temporary)}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """{case: {layer: [[left, bottom, right, top] in nm]}} of every case, as the PCells draw them."""
    folder = tmp_path_factory.mktemp("pcells")
    cases = {}
    for model, width, length, fingers, stack in MOS_CASES:
        count = fingers * stack
        cases[mos_key(model, width, length, fingers, stack)] = (
            "pmosHV" if model == kit.PMOS else "nmosHV",
            {"w": microns(width * count), "l": microns(length), "ng": str(count)})
    for kind, width, height in TIE_CASES:
        cases[f"tie {kind} {width} {height}"] = (kind, {"w": microns(width), "l": microns(height)})
    for name, (bottom, top) in VIA_CASES.items():
        cases[name] = ("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
    (folder / "cases.json").write_text(json.dumps(cases))
    (folder / "measure.py").write_text(MEASURE)
    done = subprocess.run(["klayout", "-zz", "-r", str(folder / "measure.py"), "-rd", f"cases={folder / 'cases.json'}",
                           "-rd", f"out={folder / 'drawn.json'}"], capture_output=True, text=True,
                          env=klayout_environment(folder))
    if done.returncode != 0:
        pytest.fail(f"klayout could not draw the PCells:\n{done.stdout}\n{done.stderr}")
    return json.loads((folder / "drawn.json").read_text())


@pytest.fixture(scope="module")
def library():
    return templates.load()


def nanometres(boxes):
    """{layer: sorted [left, bottom, right, top] in nm} of shapes() output."""
    found = {}
    for layer, box in boxes:
        found.setdefault(layer, []).append([round(value * 1000) for value in box])
    return {layer: sorted(items) for layer, items in found.items()}


def covered(boxes, xs, ys):
    """The cells of the grid of xs by ys that boxes cover, so that two sets of boxes compare as merged shapes."""
    cells = set()
    for left, bottom, right, top in boxes:
        cells |= {(x, y) for x in range(xs.index(left), xs.index(right))
                  for y in range(ys.index(bottom), ys.index(top))}
    return cells


def same_merged(first, second):
    boxes = [*first, *second]
    xs = sorted({box[0] for box in boxes} | {box[2] for box in boxes})
    ys = sorted({box[1] for box in boxes} | {box[3] for box in boxes})
    return covered(first, xs, ys) == covered(second, xs, ys)


def centre_x(box):
    return (box[0] + box[2]) / 2


def mos_params(model, width, length, fingers, stack, **extra):
    return {"model": model, "w": width * fingers, "l": length, "fingers": fingers, "stack": stack, **extra}


@pytest.mark.parametrize("model, width, length, fingers, stack", MOS_CASES)
def test_mos_draws_what_the_pcell_draws(drawn, library, model, width, length, fingers, stack):
    measured = drawn[mos_key(model, width, length, fingers, stack)]
    mos = library[0]["mos"]
    params = mos_params(model, width, length, fingers, stack)
    strips = sorted(measured["Metal1"])
    activ = measured["Activ"][0]

    # placed with its origin on the PCell's first strip and Activ bottom
    instance = mos.generate(name="M0", params=params)
    instance.xy = np.array([round(centre_x(strips[0])), activ[1]])
    assert nanometres(templates.shapes(instance)) == measured

    # bbox from the first strip's centre to the last's, over the Activ
    assert mos.bbox(params).tolist() == [[0, 0], [centre_x(strips[-1]) - centre_x(strips[0]), activ[3] - activ[1]]]

    # a pin on each strip with its net, and one on each gate
    pins = instance.pins
    strip_pins = [pins[f"strip{index}"] for index in range(fingers * stack + 1)]
    assert [float(pin.xy[:, 0].mean()) for pin in strip_pins] == [centre_x(box) for box in strips]
    device = sizing.Device("inner", model, "drain", "gate", "source", "", width * fingers, length, fingers, stack)
    assert [pin.netname for pin in strip_pins] == floorplan.Transistor(device).nets
    gates = [pins[f"gate{index}"].xy.flatten().tolist() for index in range(fingers * stack)]
    assert gates == measured["GatPoly"] and {pins[f"gate{index}"].netname for index in range(len(gates))} == {"gate"}


@pytest.mark.parametrize("model", [kit.NMOS, kit.PMOS])
def test_two_instances_with_abutting_bboxes_share_a_strip(drawn, library, model):
    # Two one-finger devices side by side draw the PCell of two fingers, the left one leaving the shared strip bare.
    length = kit.LENGTH_RANGE[model][0]
    mos = library[0]["mos"]
    left = mos.generate(params=mos_params(model, 10.0, length, 1, 1, contacts=(True, False)))
    right = mos.generate(params=mos_params(model, 10.0, length, 1, 1))
    right.xy = np.array([left.bbox[1][0], 0])
    shapes = nanometres([*templates.shapes(left), *templates.shapes(right)])
    measured = drawn[mos_key(model, 10.0, length, 2, 1)]
    origin = round(centre_x(sorted(measured["Metal1"])[0]))
    measured = {layer: [[box[0] - origin, box[1], box[2] - origin, box[3]] for box in boxes]
                for layer, boxes in measured.items()}
    assert sorted(shapes) == sorted(measured)
    assert all(same_merged(shapes[layer], measured[layer]) for layer in measured)
    assert shapes["Cont"] == measured["Cont"]


def test_end_space_keeps_a_gate_off_a_wider_neighbour(library):
    # A narrow device right of a wide one, sharing the wide one's strip: its gate overhangs its own Activ by the
    # gate extension, so it must keep Gat.d from the wide Activ's corner at the shared strip.
    mos = library[0]["mos"]
    wide = mos.generate(params=mos_params(kit.NMOS, 2.0, 0.45, 1, 1))
    wide_activ = next(box for layer, box in templates.shapes(wide) if layer == "Activ")
    plain = mos.bbox(mos_params(kit.NMOS, 0.3, 0.45, 1, 1))[1][0]
    apart = {}
    for space in (0.0, 0.03):
        narrow = mos.generate(params=mos_params(kit.NMOS, 0.3, 0.45, 1, 1, contacts=(False, True),
                                                end_space=(space, 0.0)))
        narrow.xy = np.array([wide.bbox[1][0], 0])
        gate = next(box for layer, box in templates.shapes(narrow) if layer == "GatPoly")
        apart[space] = round(gate[0] - wide_activ[2], 6)
        assert narrow.bbox[1][0] - narrow.bbox[0][0] == plain + round(space * 1000)
        # the shared strip carries the wide device's contacts only
        strip = [box for layer, box in templates.shapes(narrow) if layer in ("Cont", "Metal1")]
        assert all(box[0] > wide.bbox[1][0] / 1000 for box in strip)
    assert apart[0.0] < floorplan.SPACING["Gat.d"] <= apart[0.03]


def test_bare_end_strips_keep_their_pins(library):
    mos = library[0]["mos"]
    params = mos_params(kit.PMOS, 1.0, 0.4, 2, 2, contacts=(False, False))
    instance = mos.generate(params=params)
    strips = sorted({box for layer, box in templates.shapes(instance) if layer == "Metal1"})
    assert len(strips) == 3 and len(instance.pins) == 5 + 4
    centres = [float(instance.pins[f"strip{index}"].xy[:, 0].mean()) / 1000 for index in range(5)]
    assert [round((box[0] + box[2]) / 2, 6) for box in strips] == pytest.approx(centres[1:4])


@pytest.mark.parametrize("kind, width, height", TIE_CASES)
def test_tie_draws_what_the_pcell_draws(drawn, library, kind, width, height):
    measured = drawn[f"tie {kind} {width} {height}"]
    tie = library[0]["tie"]
    params = {"kind": kind, "width": width, "height": height}
    instance = tie.generate(params=params)
    assert nanometres(templates.shapes(instance)) == measured
    assert tie.bbox(params).tolist() == [[0, 0], measured["Activ"][0][2:]]
    assert instance.pins["tie"].xy.flatten().tolist() == measured["Metal1"][0]


@pytest.mark.parametrize("name", VIA_CASES)
def test_via_draws_what_the_pcell_draws(drawn, library, name):
    measured = drawn[name]
    cut = measured["Via" + name[-1]][0]
    instance = library[0][name].generate()
    instance.xy = np.array([(cut[0] + cut[2]) // 2, (cut[1] + cut[3]) // 2])
    assert nanometres(templates.shapes(instance)) == measured


def test_pcells_toml_is_what_read_pcells_writes(tmp_path):
    written = tmp_path / "pcells.toml"
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "sg13g2" / "read_pcells.py"),
                           "-rd", f"out={written}"], capture_output=True, text=True, env=klayout_environment(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    committed = templates.PCELLS.read_text()
    assert written.read_text() == committed
    assert committed.splitlines()[0].startswith("# Generated by") and templates.REMAKE in committed.splitlines()[0]


def test_read_pcells_stops_without_the_kit(tmp_path):
    environment = klayout_environment(tmp_path) | {"KLAYOUT_PATH": str(tmp_path / "nokit")}
    written = tmp_path / "pcells.toml"
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "sg13g2" / "read_pcells.py"),
                           "-rd", f"out={written}"], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SG13_dev" in done.stdout + done.stderr and not written.exists()


def test_a_missing_pcells_toml_names_the_command_that_makes_it(tmp_path):
    with pytest.raises(templates.TemplateError, match="no .*none.toml.*read_pcells.py"):
        templates.load(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[mos]", "[mos", "not TOML"),
    ("gate_to_contact = 0.11\n", "", "mos.gate_to_contact must be a length"),
    ("size = 0.16", 'size = "0.16u"', "contact.size must be a length"),
    ("array_count = 4", "array_count = 4.5", "tap.array_count must be a whole number"),
    ("oxide_over_activ = [0.27, 0.52]", "oxide_over_activ = [0.27]", "nmos.oxide_over_activ must be a list of 2"),
    ("column_end = 0.07", "column_end = 0.0705", "mos.column_end = 0.0705 is not a whole number of nanometres"),
    ("[ntap]", "[ntap_renamed]", "ntap.well_over_activ must be a list of 2"),
])
def test_a_garbled_pcells_toml_is_refused(tmp_path, old, new, message):
    text = templates.PCELLS.read_text()
    assert old in text
    garbled = tmp_path / "pcells.toml"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(templates.TemplateError, match=message) as error:
        templates.load(garbled)
    assert str(garbled) in str(error.value) and "read_pcells.py" in str(error.value)


@pytest.mark.parametrize("changes, message", [
    ({"w": 0.25}, r"w / fingers = 0.25 um is outside the model's range 0.3 to 10"),
    ({"w": 20.2, "fingers": 2}, r"w / fingers = 10.1 um is outside the model's range 0.3 to 10"),
    ({"l": 0.4}, r"l = 0.4 um is outside the model's range 0.45 to 10"),
    ({"l": 10.05}, r"l = 10.05 um is outside the model's range 0.45 to 10"),
    ({"model": kit.PMOS, "l": 0.395}, r"l = 0.395 um is outside the model's range 0.4 to 10"),
    ({"l": 0.452}, "not on the 5 nm grid"),
    ({"w": 1.0, "fingers": 3}, "w / fingers = 0.333333 um is not on the 5 nm grid"),
    ({"fingers": 0}, "fingers must be a whole number"),
    ({"stack": 4}, "stack must be 1, 2, 3"),
    ({"model": "sg13_lv_nmos"}, "model must be"),
    ({"end_space": (-0.01, 0.0)}, r"end_space\[0\] = -0.01 um is outside its least"),
    ({"contacts": (True, 1)}, r"contacts\[1\] must be True or False"),
    ({"ng": 2}, "mos takes model, w, l, fingers"),
])
def test_a_transistor_outside_its_range_is_refused(library, changes, message):
    params = {"model": kit.NMOS, "w": 1.0, "l": 0.45} | changes
    with pytest.raises(templates.TemplateError, match=message):
        library[0]["mos"].generate(params=params)


@pytest.mark.parametrize("params, message", [
    ({"kind": "ptap1", "width": 0.25, "height": 1.0}, "width = 0.25 um is outside its least, 0.3 um"),
    ({"kind": "ntap1", "width": 1.0, "height": 0.2}, "height = 0.2 um is outside its least, 0.3 um"),
    ({"kind": "isolbox", "width": 1.0, "height": 1.0}, "kind must be ptap1 or ntap1"),
])
def test_a_tie_outside_its_range_is_refused(library, params, message):
    with pytest.raises(templates.TemplateError, match=message):
        library[0]["tie"].generate(params=params)


def test_routing_grids_keep_their_spaces_with_a_via_on_the_next_track(library):
    rules = templates.read()
    grids = library[1]
    spacing = floorplan.SPACING
    grid = round(floorplan.GRID * 1000)
    strip = rules["contact.size"] + 2 * rules["mos.metal_over_contact"]
    expected = {
        # (grid, direction): (layer, width, space, the via pad's half width across the track)
        ("routing_12", "v"): ("Metal1", strip, spacing["M1.b"], rules["via1.Metal1"][2]),
        ("routing_12", "h"): ("Metal2", spacing["M2.a"] * 1000, spacing["M2.b"], rules["via1.Metal2"][3]),
        ("routing_23", "v"): ("Metal3", spacing["M2.a"] * 1000, spacing["M2.b"], rules["via2.Metal3"][2]),
        ("routing_23", "h"): ("Metal2", spacing["M2.a"] * 1000, spacing["M2.b"], rules["via2.Metal2"][3]),
    }
    for (name, direction), (layer, width, space, pad) in expected.items():
        routing = grids[name]
        axis = routing.vgrid if direction == "v" else routing.hgrid
        pitch = int(axis.range[1] - axis.range[0])
        assert getattr(routing, f"{direction}layer")[0].tolist() == [layer, "drawing"]
        assert getattr(routing, f"{direction}width")[0] == round(width)
        assert pitch % grid == 0
        assert 0 <= pitch - pad - width / 2 - space * 1000 < grid
    assert grids["placement"].vgrid.range.tolist() == [0, grid] == grids["placement"].hgrid.range.tolist()

    # a route from Metal1 up to Metal2, its wires reaching over the via pads at their ends
    route = grids["routing_12"].route(mn=[[0, 0], [0, 2], [3, 2]], via_tag=[False, True, True])
    wires = [item for item in route if isinstance(item, Rect)]
    vias = [item for item in route if isinstance(item, VirtualInstance)]
    assert [wire.layer[0] for wire in wires] == ["Metal1", "Metal2"] and [via.cellname for via in vias] == ["via1"] * 2
    pads = sorted(box for via in vias for layer, box in templates.shapes(via) if layer == "Metal2")
    wire = wires[1]
    assert wire.xy[0][0] - wire.hextension <= round(pads[0][0] * 1000)
    assert wire.xy[1][0] + wire.hextension >= round(pads[-1][2] * 1000)


def test_shapes_follow_the_transform_and_the_array(library):
    via = library[0]["via2"].generate(shape=[2, 1], pitch=[1000, 0], transform="R0")
    via.xy = np.array([100, 200])
    pads = sorted(box for layer, box in templates.shapes(via) if layer == "Metal3")
    assert pads == [(-0.045, 0.1, 0.245, 0.3), (0.955, 0.1, 1.245, 0.3)]

    mos = library[0]["mos"]
    params = mos_params(kit.NMOS, 1.0, 0.45, 1, 1)
    plain = mos.generate(params=params)
    mirrored = mos.generate(params=params, transform="MY")
    flipped = sorted((layer, (-box[2], box[1], -box[0], box[3])) for layer, box in templates.shapes(plain))
    assert sorted(templates.shapes(mirrored)) == flipped


@pytest.mark.parametrize("model, width, length, fingers, stack", [
    (kit.NMOS, 1.0, 0.45, 2, 3),
    (kit.PMOS, 0.35, 2.0, 1, 2),
])
def test_mos_agrees_with_the_floorplans_transistor(library, model, width, length, fingers, stack):
    device = sizing.Device("N0", model, "drain", "gate", "source", "", width * fingers, length, fingers, stack)
    planned = floorplan.Transistor(device)
    # The floorplan puts the Activ's top edge on y = 0 and its left end on x = 0.
    dx, dy = planned.strips[0].center_x, planned.finger_width
    boxes = {"Activ": [planned.activ], "GatPoly": planned.gates, "Metal1": planned.strips,
             "ThickGateOx": [planned.oxide]}
    if model == kit.PMOS:
        boxes |= {"NWell": [planned.well], "pSD": [planned.implant]}
    expected = {layer: sorted([round((box.left - dx) * 1000), round((box.bottom + dy) * 1000),
                               round((box.right - dx) * 1000), round((box.top + dy) * 1000)] for box in items)
                for layer, items in boxes.items()}
    instance = library[0]["mos"].generate(params=mos_params(model, width, length, fingers, stack))
    drawn = nanometres(templates.shapes(instance))
    assert {layer: drawn[layer] for layer in expected} == expected


def test_tie_rows_agree_with_the_floorplans_contact_margins(library):
    tie = library[0]["tie"]
    for width in np.arange(300, 3001, 5) / 1000:
        instance = tie.generate(params={"kind": "ptap1", "width": float(width), "height": 0.3})
        contacts = [box for layer, box in templates.shapes(instance) if layer == "Cont"]
        margins = (min(box[0] for box in contacts), round(width - max(box[2] for box in contacts), 6))
        assert margins == pytest.approx(floorplan.contact_margins(width)), width

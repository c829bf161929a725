"""laygo2 templates and grids of IHP SG13G2: the hv transistors, the substrate and n-well ties and the vias of one
cut, each drawn as the kit's SG13_dev PCell draws it.

The constants come from layout/sg13g2/pcells.toml, which layout/sg13g2/read_pcells.py measures from the PCells, so
the templates draw without klayout. Coordinates are integer nanometres, as laygo2 keeps them, and the routing grids
take their widths and spaces from floorplan.SPACING.
"""

import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
from laygo2.object.database import GridLibrary, TemplateLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate
from laygo2.util.transform import Mt

from . import floorplan, kit, sizing

PCELLS = Path(__file__).resolve().parents[1] / "layout" / "sg13g2" / "pcells.toml"
REMAKE = "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sg13g2/read_pcells.py"
LIBRARY = "sg13g2"

# What pcells.toml holds: {section: {key: how many lengths, or 0 for a count}}
LENGTH, PAIR, BOX, COUNT = 1, 2, 4, 0
FIELDS = {
    "": {"grid": LENGTH},
    "contact": {"size": LENGTH, "space": LENGTH},
    "mos": {"activ_over_contact": LENGTH, "gate_to_contact": LENGTH, "gate_extension": LENGTH,
            "metal_over_contact": LENGTH, "metal_over_activ": LENGTH, "column_end": LENGTH, "column_space": LENGTH},
    "nmos": {"oxide_over_activ": PAIR},
    "pmos": {"oxide_over_activ": PAIR, "well_over_activ": PAIR, "implant_over_activ": PAIR},
    "tap": {"activ_over_contact": LENGTH, "array_count": COUNT, "array_space": LENGTH, "metal_over_contacts": PAIR},
    "ptap": {"implant_over_activ": PAIR},
    "ntap": {"well_over_activ": PAIR, "buried_over_activ": PAIR},
    "via1": {"Metal1": BOX, "Via1": BOX, "Metal2": BOX},
    "via2": {"Metal2": BOX, "Via2": BOX, "Metal3": BOX},
}
VIAS = {"via1": ("Metal1", "Via1", "Metal2"), "via2": ("Metal2", "Via2", "Metal3")}
TIES = ("ptap1", "ntap1")


class TemplateError(ValueError):
    pass


def nanometres(value):
    return round(value * 1000)


def field(name, value, kind):
    """A value of pcells.toml in nm, or the reason it is refused."""
    numbers = value if isinstance(value, list) else [value]
    real = all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
               for item in numbers)
    if kind == COUNT:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise TemplateError(f"{name} must be a whole number from 1, not {value!r}")
        return value
    if kind == LENGTH and (isinstance(value, list) or not real):
        raise TemplateError(f"{name} must be a length in um, not {value!r}")
    if kind in (PAIR, BOX) and not (isinstance(value, list) and len(value) == kind and real):
        raise TemplateError(f"{name} must be a list of {kind} lengths in um, not {value!r}")
    if any(abs(item * 1000 - nanometres(item)) > 1e-6 for item in numbers):
        raise TemplateError(f"{name} = {value!r} is not a whole number of nanometres")
    converted = tuple(nanometres(item) for item in numbers)
    return converted if kind in (PAIR, BOX) else converted[0]


def read(path=PCELLS):
    """{"section.key": value in nm} of pcells.toml, each value checked against FIELDS."""
    path = Path(path)
    remake = f"remake it from the repository's root with {REMAKE}"
    if not path.is_file():
        raise TemplateError(f"no {path}; {remake}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path} is not TOML ({error}); {remake}") from None

    rules = {}
    try:
        for section, keys in FIELDS.items():
            part = table.get(section, {}) if section else table
            if not isinstance(part, dict):
                raise TemplateError(f"[{section}] is not a table")
            for key, kind in keys.items():
                name = f"{section}.{key}" if section else key
                rules[name] = field(name, part.get(key), kind)
        if rules["contact.size"] % 2:
            raise TemplateError("contact.size must be an even number of nanometres, since a strip's centre is its "
                                "contact's")
    except TemplateError as error:
        raise TemplateError(f"{path}: {error}; {remake}") from None
    return rules


def floor_to(value, grid):
    return value // grid * grid


def column(length, rules):
    """Bottoms of the contacts that the transistors lay along a strip of this length: the end ones at the column's
    end space from the strip's ends and the others spread evenly between them, each floored to the grid; one
    contact sits in the middle."""
    size, space, end, grid = rules["contact.size"], rules["mos.column_space"], rules["mos.column_end"], rules["grid"]
    count = (length - 2 * end + space) // (size + space)
    if count == 1:
        return [floor_to((length - size) // 2, grid)]
    spread = length - 2 * end - count * size
    return [floor_to(end + index * size + index * spread // (count - 1), grid) for index in range(count)]


def contact_array(width, height, rules):
    """Lower left corners of the contacts that ptap1 and ntap1 lay over an Activ of this size: as many as fit at
    the contact space, or at the wider array space once they number the array count both ways, centred on the
    Activ and floored to the grid."""
    size, over, grid = rules["contact.size"], rules["tap.activ_over_contact"], rules["grid"]

    def counts(space):
        return [(length - 2 * over + space) // (size + space) for length in (width, height)]

    space = rules["contact.space"]
    if min(counts(space)) >= rules["tap.array_count"]:
        space = rules["tap.array_space"]
    starts = []
    for length, count in zip((width, height), counts(space)):
        span = count * (size + space) - space
        starts.append([floor_to((length - span - 2 * over) // 2, grid) + over + index * (size + space)
                       for index in range(count)])
    return [(x, y) for y in starts[1] for x in starts[0]]


def enlarged(box, pair):
    left, bottom, right, top = box
    return (left - pair[0], bottom - pair[1], right + pair[0], top + pair[1])


@dataclasses.dataclass
class Drawing:
    """One template's shapes and pins in nm, in its own frame, with the size of its bbox from the origin."""

    size: tuple
    boxes: list  # (layer, (left, bottom, right, top))
    pins: dict  # {name: (layer, box, net)}

    def rects(self):
        return {f"{layer}{index}": Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "drawing"])
                for index, (layer, box) in enumerate(self.boxes)}

    def pin_objects(self):
        return {name: Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "pin"], netname=net, name=name)
                for name, (layer, box, net) in self.pins.items()}


def parameters(params, needed, optional, template):
    """params with the optional ones' defaults filled in, refused when one is missing or unknown."""
    params = dict(params or {})
    unknown = sorted(set(params) - set(needed) - set(optional))
    missing = [key for key in needed if key not in params]
    if unknown or missing:
        taken = ", ".join([*needed, *optional]) or "no params"
        raise TemplateError(f"{template} takes {taken}; it was given {sorted(params) or 'none'}")
    return {**optional, **params}


def length(where, value, grid, low, high=None):
    """A length in um as nm, refused unless it is a number on the grid from low up to high um."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TemplateError(f"{where} must be a number in um, not {value!r}")
    if value < low - 1e-9 or (high is not None and value > high + 1e-9):
        limits = f"the model's range {low:g} to {high:g} um" if high is not None else f"its least, {low:g} um"
        raise TemplateError(f"{where} = {value:g} um is outside {limits}")
    if abs(value * 1000 - nanometres(value)) > 1e-6 or nanometres(value) % grid:
        raise TemplateError(f"{where} = {value:g} um is not on the {grid} nm grid")
    return nanometres(value)


def flag(where, value):
    if not isinstance(value, bool):
        raise TemplateError(f"{where} must be True or False, not {value!r}")
    return value


def pair(where, value, check, *args):
    """A (left, right) pair, each item checked."""
    if not isinstance(value, (tuple, list)) or len(value) != 2:
        raise TemplateError(f"{where} must be a (left, right) pair, not {value!r}")
    return tuple(check(f"{where}[{index}]", item, *args) for index, item in enumerate(value))


def roles(fingers, stack):
    """Each strip's net from the left: source, drain, or the stack's inner nodes inner_1 and inner_2, as
    floorplan.Transistor zigzags them."""
    device = sizing.Device("inner", kit.NMOS, "drain", "gate", "source", "", 1.0, 1.0, fingers, stack)
    return floorplan.Transistor(device).nets


def draw_mos(rules, params):
    params = parameters(params, ("model", "w", "l"),
                        {"fingers": 1, "stack": 1, "contacts": (True, True), "end_space": (0.0, 0.0)}, "mos")
    grid = rules["grid"]
    model = params["model"]
    if model not in kit.LENGTH_RANGE:
        raise TemplateError(f"mos: model must be {kit.NMOS} or {kit.PMOS}, not {model!r}")
    fingers, stack = params["fingers"], params["stack"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise TemplateError(f"mos: fingers must be a whole number from 1, not {fingers!r}")
    if isinstance(stack, bool) or stack not in sizing.STACKS:
        raise TemplateError(f"mos: stack must be {', '.join(map(str, sizing.STACKS))} gates in series, not {stack!r}")
    gate_length = length("mos: l", params["l"], grid, *kit.LENGTH_RANGE[model])
    total = params["w"]
    if isinstance(total, bool) or not isinstance(total, (int, float)):
        raise TemplateError(f"mos: w must be a number in um, not {total!r}")
    width = length("mos: w / fingers", total / fingers, grid, *kit.WIDTH_RANGE)
    contacts = pair("mos: contacts", params["contacts"], flag)
    end_space = pair("mos: end_space", params["end_space"], length, grid, 0.0)

    size, end = rules["contact.size"], rules["mos.activ_over_contact"]
    to_gate, extension = rules["mos.gate_to_contact"], rules["mos.gate_extension"]
    half = size // 2
    count = fingers * stack
    pitch = gate_length + 2 * to_gate + size
    centres = [0, *(end_space[0] + index * pitch for index in range(1, count)),
               end_space[0] + count * pitch + end_space[1]]
    activ = (-half - end, 0, centres[-1] + half + end, width)
    section = "pmos" if model == kit.PMOS else "nmos"

    boxes = [("Activ", activ)]
    for index, centre in enumerate(centres):
        if (index > 0 or contacts[0]) and (index < count or contacts[1]):
            boxes += [("Cont", (centre - half, y, centre + half, y + size)) for y in column(width, rules)]
            boxes.append(("Metal1", enlarged((centre - half, 0, centre + half, width),
                                             (rules["mos.metal_over_contact"], rules["mos.metal_over_activ"]))))
    gates = [(end_space[0] + half + to_gate + index * pitch, -extension,
              end_space[0] + half + to_gate + index * pitch + gate_length, width + extension) for index in range(count)]
    boxes += [("GatPoly", gate) for gate in gates]
    boxes.append(("ThickGateOx", enlarged(activ, rules[f"{section}.oxide_over_activ"])))
    if section == "pmos":
        boxes.append(("NWell", enlarged(activ, rules["pmos.well_over_activ"])))
        boxes.append(("pSD", enlarged(activ, rules["pmos.implant_over_activ"])))

    pins = {f"strip{index}": ("Metal1", (centre - half, 0, centre + half, width), net)
            for index, (centre, net) in enumerate(zip(centres, roles(fingers, stack)))}
    pins |= {f"gate{index}": ("GatPoly", gate, "gate") for index, gate in enumerate(gates)}
    return Drawing((centres[-1], width), boxes, pins)


def draw_tie(rules, params):
    params = parameters(params, ("kind", "width", "height"), {}, "tie")
    if params["kind"] not in TIES:
        raise TemplateError(f"tie: kind must be {' or '.join(TIES)}, not {params['kind']!r}")
    least = (rules["contact.size"] + 2 * rules["tap.activ_over_contact"]) / 1000
    width = length("tie: width", params["width"], rules["grid"], least)
    height = length("tie: height", params["height"], rules["grid"], least)

    size = rules["contact.size"]
    activ = (0, 0, width, height)
    contacts = [(x, y, x + size, y + size) for x, y in contact_array(width, height, rules)]
    span = (contacts[0][0], contacts[0][1], contacts[-1][2], contacts[-1][3])
    metal = enlarged(span, rules["tap.metal_over_contacts"])
    boxes = [("Activ", activ), *(("Cont", box) for box in contacts), ("Metal1", metal)]
    if params["kind"] == "ptap1":
        boxes.append(("pSD", enlarged(activ, rules["ptap.implant_over_activ"])))
    else:
        boxes.append(("NWell", enlarged(activ, rules["ntap.well_over_activ"])))
        boxes.append(("nBuLay", enlarged(activ, rules["ntap.buried_over_activ"])))
    return Drawing((width, height), boxes, {"tie": ("Metal1", metal, "tie")})


def draw_via(kind):
    def draw(rules, params):
        parameters(params, (), {}, kind)
        return Drawing((0, 0), [(layer, rules[f"{kind}.{layer}"]) for layer in VIAS[kind]], {})

    return draw


def template(cellname, draw, rules):
    """A UserDefinedTemplate whose bbox, pins and VirtualInstance all come from one Drawing."""
    def bbox(params=None):
        return np.array([[0, 0], draw(rules, params).size])

    def pins(params=None):
        return draw(rules, params).pin_objects()

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        drawing = draw(rules, params)
        return VirtualInstance(name=name, libname=LIBRARY, cellname=cellname, xy=np.array([0, 0]),
                               native_elements=drawing.rects(), shape=shape, pitch=pitch, transform=transform,
                               unit_size=np.array(drawing.size), pins=drawing.pin_objects(), params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=cellname)


def mos(rules):
    """The hv transistor as nmosHV or pmosHV draws it, a stack of s gates as s times the fingers.

    Params: model (kit.NMOS or kit.PMOS), w (total width, um), l (um), fingers, stack (1 to 3), and for use in a
    row contacts, whether each end strip carries its contacts and Metal1, and end_space, um added between each end
    gate and its end strip. The bbox runs from the first strip's centre to the last's and over the Activ, so that
    two instances with abutting bboxes share their end strip. Pins strip0 to stripN on Metal1 carry the nets source,
    drain, inner_1 and inner_2, and pins gate0 on GatPoly the net gate."""
    return template("mos", draw_mos, rules)


def tie(rules):
    """A substrate tie (ptap1: P+ Activ in pSD) or an n-well tie (ntap1: N+ Activ in NWell over nBuLay), with its
    contacts as the PCell lays them. Params: kind, width and height (um) of the Activ, whose lower left corner is
    the origin; its pin tie is the Metal1 over the contacts."""
    return template("tie", draw_tie, rules)


def via(rules, kind):
    """A via of one cut, via1 (Metal1 to Metal2) or via2 (Metal2 to Metal3), with its pads as via_stack draws them
    about the cut's centre, which is the origin. It takes no params."""
    return template(kind, draw_via(kind), rules)


def routing_grid(name, vertical, horizontal, via_template):
    """A laygo2 routing grid of one track each way; vertical and horizontal are (layer, width, pitch, extension)
    in nm."""
    def tracks(direction, layer, width, pitch, extension):
        return {"grid": OneDimGrid(f"{name}_{direction}", scope=[0, pitch], elements=[0]),
                "width": CircularMapping([width]), "extension": CircularMapping([extension]),
                "layer": CircularMapping([[layer, "drawing"]], dtype=object),
                "pin": CircularMapping([[layer, "pin"]], dtype=object)}

    v, h = tracks("x", *vertical), tracks("y", *horizontal)
    return RoutingGrid(name=name, vgrid=v["grid"], hgrid=h["grid"], vwidth=v["width"], hwidth=h["width"],
                       vextension=v["extension"], hextension=h["extension"], vlayer=v["layer"], hlayer=h["layer"],
                       pin_vlayer=v["pin"], pin_hlayer=h["pin"],
                       viamap=CircularMappingArray(elements=np.array([[via_template]], dtype=object), dtype=object),
                       primary_grid="horizontal")


def grids(rules, via1, via2):
    """The placement grid, on the manufacturing grid since the templates take any size on it, and two routing
    grids: routing_12 with Metal1 vertical and Metal2 horizontal, and routing_23 with Metal3 vertical over the same
    Metal2 tracks.

    Widths and spaces are floorplan.SPACING's. Metal1 takes the width of the transistors' strips, for which the
    table has no entry, and Metal3 the Metal2 rules, since the kit's deck checks Metal2 to Metal5 with one width
    and one space. Each pitch keeps a via pad on one track its space from a wire on the next, snapped up to the
    grid, and each wire reaches over the pad at its end."""
    grid = nanometres(floorplan.GRID)
    placement = PlacementGrid(name="placement", vgrid=OneDimGrid("placement_x", scope=[0, grid], elements=[0]),
                              hgrid=OneDimGrid("placement_y", scope=[0, grid], elements=[0]))

    def tracks(layer, width, space, pads, across):
        """(layer, width, pitch, extension) in nm of tracks whose via pads reach across them along axis across."""
        reach = max(max(-pad[across], pad[across + 2]) for pad in pads)
        along = max(max(-pad[1 - across], pad[3 - across]) for pad in pads)
        return layer, nanometres(width), nanometres(floorplan.snap(reach / 1000 + space + width / 2)), along

    spacing = floorplan.SPACING
    strip = (rules["contact.size"] + 2 * rules["mos.metal_over_contact"]) / 1000
    metal1 = tracks("Metal1", strip, spacing["M1.b"], [rules["via1.Metal1"]], 0)
    metal2 = tracks("Metal2", spacing["M2.a"], spacing["M2.b"], [rules["via1.Metal2"], rules["via2.Metal2"]], 1)
    metal3 = tracks("Metal3", spacing["M2.a"], spacing["M2.b"], [rules["via2.Metal3"]], 0)
    return placement, routing_grid("routing_12", metal1, metal2, via1), routing_grid("routing_23", metal3, metal2, via2)


def load(path=PCELLS):
    """(templates, grids) of pcells.toml as laygo2 libraries: the templates mos, tie, via1 and via2, and the grids
    placement, routing_12 and routing_23."""
    rules = read(path)
    templates = TemplateLibrary(LIBRARY)
    for item in (mos(rules), tie(rules), via(rules, "via1"), via(rules, "via2")):
        templates.append(item)
    library = GridLibrary(LIBRARY)
    for item in grids(rules, templates["via1"], templates["via2"]):
        library.append(item)
    return templates, library


def shapes(instance):
    """(layer, (left, bottom, right, top) in um) of every native element of a placed VirtualInstance, after its
    transform and for each member of an array, as laygo2's own GDS export places them."""
    matrix = Mt(instance.transform)
    members = [(0, 0)] if instance.shape is None else list(np.ndindex(*instance.shape))
    for member in members:
        origin = np.asarray(instance.xy) + matrix @ (np.asarray(instance.pitch) * np.array(member))
        for element in instance.native_elements.values():
            corners = np.sort(np.asarray(element.xy), axis=0)
            corners = corners + [[-element.hextension, -element.vextension], [element.hextension, element.vextension]]
            placed = np.sort(origin + corners @ matrix.T, axis=0)
            yield element.layer[0], tuple(float(value) / 1000 for value in placed.flatten())

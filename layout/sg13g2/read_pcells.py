"""Measures the kit's SG13_dev PCells and writes the constants that fix their drawing to pcells.toml.

It runs under `klayout -zz` with the kit's KLAYOUT_PATH, as the first line of pcells.toml says. It draws nmosHV
and pmosHV over their range of finger widths, lengths and finger counts, ptap1 and ntap1 from one contact up to
arrays with the wider contact space, and via_stack of one cut. It derives each constant from the samples, redraws
every sample from the constants alone and stops at the first one that differs, so that llatrit/templates.py, which
reads the file, draws what the PCells draw.
"""

import math
import pathlib

import pya

HERE = pathlib.Path(__file__).resolve().parent
COMMAND = "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sg13g2/read_pcells.py"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "ThickGateOx": (44, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}

# Samples in nm. The transistors lay their contacts alike, so nmosHV is drawn at every finger width and pmosHV at
# every one up to 2 um and then more sparsely; the kit's PCell code runs slower the more it has drawn.
MOS = {"nmosHV": 450, "pmosHV": 400}  # shortest length
WIDTHS = {"nmosHV": range(300, 10001, 5), "pmosHV": [*range(300, 2000, 5), *range(2000, 10001, 35)]}
LENGTHS = (0, 5, 600, 9550)  # over the shortest
FINGER_WIDTHS = (300, 345, 1370, 10000)
FINGERS = (1, 2, 3, 6)
TAP_SIDES = range(300, 2001, 5)
TAP_ARRAYS = (300, 640, 1000, 1320, 1360, 1500, 2000, 5000)
VIAS = {"via1": ("Metal1", "Metal2"), "via2": ("Metal2", "Metal3")}


class ReadError(Exception):
    pass


def microns(nm):
    return f"{nm / 1000:.3f}u"


def measure(layout, cell):
    """{layer: sorted boxes (left, bottom, right, top) in nm} of a cell's merged shapes, on every named layer."""
    found = {}
    for name, number in LAYERS.items():
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*number))).merged()
        boxes = []
        for polygon in region.each():
            if not polygon.is_box():
                raise ReadError(f"{cell.name} draws {name} as a polygon that is not a box: {polygon}")
            box = polygon.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
        if boxes:
            found[name] = sorted(boxes)
    return found


def draw_samples():
    samples = []

    # A layout of its own for each sample, since PCell variants make a growing layout slow to add to.
    def draw(key, pcell, parameters):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell = layout.create_cell(pcell, "SG13_dev", parameters)
        if cell is None:
            raise ReadError(f"the SG13_dev library has no PCell {pcell}; KLAYOUT_PATH must be the kit's klayout folder")
        samples.append((key, measure(layout, cell)))

    # transistors: every finger width at one finger, then lengths and finger counts
    for pcell, shortest in MOS.items():
        cases = {(width, shortest, 1) for width in WIDTHS[pcell]}
        cases |= {(width, shortest + extra, fingers)
                  for width in FINGER_WIDTHS for extra in LENGTHS for fingers in FINGERS}
        for width, length, fingers in sorted(cases):
            draw(("mos", pcell, width, length, fingers), pcell,
                 {"w": microns(width * fingers), "l": microns(length), "ng": str(fingers)})

    # taps: rows of every width and columns of every height of ptap1, rows of ntap1, then arrays of both
    for pcell in ("ptap1", "ntap1"):
        cases = {(side, 300) for side in TAP_SIDES} | {(width, height) for width in TAP_ARRAYS for height in TAP_ARRAYS}
        if pcell == "ptap1":
            cases |= {(300, side) for side in TAP_SIDES}
        for width, height in sorted(cases):
            draw(("tap", pcell, width, height), pcell, {"w": microns(width), "l": microns(height)})

    for name, (bottom, top) in VIAS.items():
        draw(("via", name), "via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
    return samples


def floor_to(value, grid):
    return value // grid * grid


def column(length, rules):
    """Bottoms of the contacts that the transistors lay along a strip: the end ones at the column's end space from
    the strip's ends, the others spread evenly between them, each floored to the grid."""
    size, space, end, grid = rules["contact.size"], rules["mos.column_space"], rules["mos.column_end"], rules["grid"]
    count = (length - 2 * end + space) // (size + space)
    if count == 1:
        return [floor_to((length - size) // 2, grid)]
    spread = length - 2 * end - count * size
    return [floor_to(end + index * size + index * spread // (count - 1), grid) for index in range(count)]


def array(width, height, rules):
    """Lower left corners of the contacts that the taps lay over their Activ: as many as fit at the contact space,
    or at the wider array space once they reach the array count both ways, centred and floored to the grid."""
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


def redraw(key, rules):
    """A sample's shapes from the constants alone, as measure() gives them."""
    size = rules["contact.size"]
    shapes = {}
    if key[0] == "mos":
        _, pcell, width, length, fingers = key
        end, to_gate = rules["mos.activ_over_contact"], rules["mos.gate_to_contact"]
        pitch = length + 2 * to_gate + size
        activ = (0, 0, 2 * end + size + fingers * pitch, width)
        lefts = [end + index * pitch for index in range(fingers + 1)]
        metal_x, metal_y = rules["mos.metal_over_contact"], rules["mos.metal_over_activ"]
        extension = rules["mos.gate_extension"]
        shapes["Activ"] = [activ]
        shapes["Cont"] = [(x, y, x + size, y + size) for x in lefts for y in column(width, rules)]
        shapes["Metal1"] = [(x - metal_x, -metal_y, x + size + metal_x, width + metal_y) for x in lefts]
        shapes["GatPoly"] = [(x + size + to_gate, -extension, x + size + to_gate + length, width + extension)
                             for x in lefts[:-1]]
        model = "pmos" if pcell == "pmosHV" else "nmos"
        shapes["ThickGateOx"] = [enlarged(activ, rules[f"{model}.oxide_over_activ"])]
        if model == "pmos":
            shapes["NWell"] = [enlarged(activ, rules["pmos.well_over_activ"])]
            shapes["pSD"] = [enlarged(activ, rules["pmos.implant_over_activ"])]
    elif key[0] == "tap":
        _, pcell, width, height = key
        activ = (0, 0, width, height)
        contacts = [(x, y, x + size, y + size) for x, y in array(width, height, rules)]
        span = (min(box[0] for box in contacts), min(box[1] for box in contacts),
                max(box[2] for box in contacts), max(box[3] for box in contacts))
        shapes["Activ"] = [activ]
        shapes["Cont"] = contacts
        shapes["Metal1"] = [enlarged(span, rules["tap.metal_over_contacts"])]
        if pcell == "ptap1":
            shapes["pSD"] = [enlarged(activ, rules["ptap.implant_over_activ"])]
        else:
            shapes["NWell"] = [enlarged(activ, rules["ntap.well_over_activ"])]
            shapes["nBuLay"] = [enlarged(activ, rules["ntap.buried_over_activ"])]
    else:
        shapes = {layer: [rules[f"{key[1]}.{layer}"]] for layer in (*VIAS[key[1]], cut_layer(key[1]))}
    return {layer: sorted(boxes) for layer, boxes in shapes.items()}


def cut_layer(via):
    return "Via" + via[-1]


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def moved(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def gaps(boxes, axis):
    """Spaces between neighbouring boxes of one row or column, along axis 0 (x) or 1 (y)."""
    ordered = sorted(boxes, key=lambda box: box[axis])
    return [second[axis] - first[axis + 2] for first, second in zip(ordered, ordered[1:])]


def derive(samples):
    """The constants, each read from the samples that show it."""
    found = dict(samples)
    rules = {}
    coordinates = [value for _, shapes in samples for boxes in shapes.values() for box in boxes for value in box]
    rules["grid"] = math.gcd(*coordinates)
    contacts = {box[2] - box[0] for _, shapes in samples for box in shapes.get("Cont", [])}
    contacts |= {box[3] - box[1] for _, shapes in samples for box in shapes.get("Cont", [])}
    if len(contacts) != 1:
        raise ReadError(f"the PCells draw contacts of several sizes: {sorted(contacts)} nm")
    rules["contact.size"] = contacts.pop()

    # a wide transistor of two fingers, whose strips carry many contacts
    wide = found[("mos", "nmosHV", FINGER_WIDTHS[-1], MOS["nmosHV"], 2)]
    activ = wide["Activ"][0]
    first_column = [box for box in wide["Cont"] if box[0] == wide["Cont"][0][0]]
    contact, gate, strip = first_column[0], wide["GatPoly"][0], wide["Metal1"][0]
    rules["mos.activ_over_contact"] = contact[0] - activ[0]
    rules["mos.gate_to_contact"] = gate[0] - contact[2]
    rules["mos.gate_extension"] = activ[1] - gate[1]
    rules["mos.metal_over_contact"] = contact[0] - strip[0]
    rules["mos.metal_over_activ"] = activ[1] - strip[1]
    rules["mos.column_end"] = contact[1] - activ[1]

    # The least space between contacts along a strip, over every finger width; the PCell spreads them wider.
    columns = [[box for box in shapes["Cont"] if box[0] == shapes["Cont"][0][0]]
               for key, shapes in samples if key[0] == "mos"]
    rules["mos.column_space"] = min(space for boxes in columns for space in gaps(boxes, 1))

    for model in ("nmos", "pmos"):
        shapes = found[("mos", f"{model}HV", FINGER_WIDTHS[-1], MOS[f"{model}HV"], 2)]
        activ = shapes["Activ"][0]
        layers = {"oxide": "ThickGateOx"} | ({"well": "NWell", "implant": "pSD"} if model == "pmos" else {})
        for name, layer in layers.items():
            rules[f"{model}.{name}_over_activ"] = (activ[0] - shapes[layer][0][0], activ[1] - shapes[layer][0][1])

    # Taps: the contact space of a row, the width at which a row takes its second contact, which fixes the
    # Activ's enclosure, and the wider space of the arrays.
    rows = {key[2]: shapes for key, shapes in samples if key[:2] == ("tap", "ptap1") and key[3] == 300}
    size = rules["contact.size"]
    rules["contact.space"] = min(space for shapes in rows.values() for space in gaps(shapes["Cont"], 0))
    second = min(width for width, shapes in rows.items() if len(shapes["Cont"]) == 2)
    rules["tap.activ_over_contact"] = (second - 2 * size - rules["contact.space"]) // 2
    over, space = rules["tap.activ_over_contact"], rules["contact.space"]
    wider = {}
    for key, shapes in samples:
        if key[0] == "tap" and len(shapes["Cont"]) > 1:
            spaces = set(gaps([box for box in shapes["Cont"] if box[1] == shapes["Cont"][0][1]], 0)) or \
                set(gaps([box for box in shapes["Cont"] if box[0] == shapes["Cont"][0][0]], 1))
            if spaces != {space}:
                least = min((length - 2 * over + space) // (size + space) for length in key[2:])
                wider[least] = spaces
    if not wider:
        raise ReadError("no tap sample drew its contacts at a wider space; the samples miss the contact arrays")
    rules["tap.array_count"] = min(wider)
    spaces = set.union(*wider.values())
    if len(spaces) != 1:
        raise ReadError(f"the taps' contact arrays take several spaces: {sorted(spaces)} nm")
    rules["tap.array_space"] = spaces.pop()
    row = rows[1000]
    contacts, metal = row["Cont"], row["Metal1"][0]
    rules["tap.metal_over_contacts"] = (contacts[0][0] - metal[0], contacts[0][1] - metal[1])
    ptap, ntap = found[("tap", "ptap1", 1000, 300)], found[("tap", "ntap1", 1000, 300)]
    rules["ptap.implant_over_activ"] = (-ptap["pSD"][0][0], -ptap["pSD"][0][1])
    rules["ntap.well_over_activ"] = (-ntap["NWell"][0][0], -ntap["NWell"][0][1])
    rules["ntap.buried_over_activ"] = (-ntap["nBuLay"][0][0], -ntap["nBuLay"][0][1])

    # via pads about the cut's centre
    for name in VIAS:
        shapes = found[("via", name)]
        x, y = centre(shapes[cut_layer(name)][0])
        for layer, boxes in shapes.items():
            rules[f"{name}.{layer}"] = moved(boxes[0], -x, -y)
    return rules


def check(samples, rules):
    """Every sample redrawn from the constants, on every layer, or the first that differs."""
    for key, shapes in samples:
        drawn = redraw(key, rules)
        if key[0] == "via":
            x, y = centre(shapes[cut_layer(key[1])][0])
            drawn = {layer: [moved(box, x, y) for box in boxes] for layer, boxes in drawn.items()}
        for layer in sorted(set(shapes) | set(drawn)):
            if shapes.get(layer, []) != drawn.get(layer, []):
                raise ReadError(f"the constants do not redraw {key}: the PCell drew {layer} as "
                                f"{shapes.get(layer, [])}, the constants give {drawn.get(layer, [])} (nm)")


def um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def toml(rules, count):
    """The file's text: the constants without a section first, then one table a section."""
    sections = {}
    for name, value in rules.items():
        section, _, key = name.rpartition(".")
        sections.setdefault(section, []).append((key, value))
    lines = [f"# Generated by layout/sg13g2/read_pcells.py; remake it from the repository's root with: {COMMAND}",
             f"# Read from the kit's SG13_dev PCells and checked against {count} samples. Lengths are in um, pairs",
             "# are enclosures in x and y, and boxes are (left, bottom, right, top) about a via's centre."]
    for section in ("", "contact", "mos", "nmos", "pmos", "tap", "ptap", "ntap", *VIAS):
        lines += ["", f"[{section}]"] if section else [""]
        for key, value in sections.pop(section):
            if key == "array_count":
                lines += ["# the contacts of a tap take the array space once they number this many both ways",
                          f"{key} = {value}"]
            elif isinstance(value, tuple):
                lines.append(f"{key} = [{', '.join(um(item) for item in value)}]")
            else:
                lines.append(f"{key} = {um(value)}")
    return "\n".join(lines) + "\n"


def main(out):
    samples = draw_samples()
    rules = derive(samples)
    check(samples, rules)
    path = pathlib.Path(out) if out else HERE / "pcells.toml"
    path.write_text(toml(rules, len(samples)))
    print(f"wrote {path}: {len(rules)} constants, every one of {len(samples)} samples redrawn")


main(globals().get("out"))

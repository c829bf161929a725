"""The decoder's layout: nine decoder rows on the array's row pitch over its two literal blocks.

The rows stand as the array's rows do, odd rows mirrored about their rails, with each row line R leaving on
Metal3 at the right edge where the row's select driver meets it. The literal blocks of A1 and A0 stand under
row 0, mirrored on, and their six complements rise on Metal4 lines over the rows, each row landing the two of
its address (the ternary CMOS memory thesis, Table 6.1). Metal4 straps join the VDD rails of every row pair and
the literal blocks' mid rails; the tap strips' Metal2 lines join the VSS rails.
"""

from .. import dense
from ..floorplan import Box, Drawing, on_grid
from . import circuits, netlists, rows


def row_y(row, height):
    """The bottom of row's pitch, row -1 and -2 for the literal blocks under row 0."""
    return on_grid(row * height)


def flipped(row):
    return row % 2 == 1


# A rail's stack: its Metal2 and Metal3 pads lie along the rail, low enough to keep the Metal2 space from the
# tracks nearest the rail, and long enough for the area rules.
STACK_PAD = (0.30, 0.12)


def stack(drawing, x, y):
    """A Via1, Via2 and Via3 with their pads from a Metal1 rail up to a Metal4 strap at (x, y)."""
    dense.square(drawing, "Via1", x, y, dense.VIA1_SIZE)
    dense.square(drawing, "Via2", x, y, dense.VIA2_SIZE)
    dense.square(drawing, "Via3", x, y, rows.VIA3_SIZE)
    for layer in ("Metal2", "Metal3"):
        dense.pad(drawing, layer, x, y, STACK_PAD)


def vertical(drawing, layer, x, bottom, top):
    drawing.box(layer, Box(on_grid(x - rows.METAL4_HALF), on_grid(bottom), on_grid(x + rows.METAL4_HALF), on_grid(top)))


def plan(folder=circuits.SIZINGS):
    """(drawing, outline) of trit_decoder."""
    row_cell, literal_cell = circuits.cell("decoder_row", folder), circuits.cell("trit_literals", folder)
    row_plan, literal_plan = row_cell.plan(), literal_cell.plan()
    height = row_plan.pitch.height
    drawing = Drawing("trit_decoder")
    placements = {}

    def place(name, plan, row):
        placement = dense.Placement(plan.drawing, plan.pitch, 0.0, row_y(row, height), False, flipped(row))
        dense.flatten(drawing, placement, labels=False)
        placements[name] = (placement, plan)
        return placement

    # the literal blocks under row 0, A1 nearer the rows
    for trit, row in ((1, -1), (0, -2)):
        placement = place(f"literal{trit}", literal_plan, row)
        for index, net in enumerate(("NEGB", "ZEROB", "POSB")):
            dense.flatten(drawing, dense.Placement(literal_plan.landing(net, circuits.BUSES[3 * trit + index]),
                                                   literal_plan.pitch, placement.x, placement.y, False,
                                                   placement.flip_y), labels=False)
        dense.flatten(drawing, dense.Placement(literal_plan.landing("MID", circuits.MID_STRAP), literal_plan.pitch,
                                               placement.x, placement.y, False, placement.flip_y), labels=False)
        drawing.label("Metal2", netlists.ADDRESS_TRITS[trit], *placement.point(*track_point(literal_plan, "T")))

    # the rows, each landing its two literals
    lines = {index: [] for index in range(6)}
    for row in range(9):
        placement = place(f"row{row}", row_plan, row)
        a0, a1 = row // 3 - 1, row % 3 - 1
        for net, bus in (("A", a0 + 1), ("B", 3 + a1 + 1)):
            landing = row_plan.landing(net, circuits.BUSES[bus])
            dense.flatten(drawing, dense.Placement(landing, row_plan.pitch, placement.x, placement.y, False,
                                                   placement.flip_y), labels=False)
            lines[bus].append(placement.point(circuits.BUSES[bus], row_plan.tracks[net])[1])
        drawing.label("Metal3", f"R{row}", *placement.point(row_plan.pitch.right - 0.1, circuits.R_LINE))

    # the literal lines, each from its literal block's landing to its highest row
    for trit, row in ((1, -1), (0, -2)):
        placement, plan_of = placements[f"literal{trit}"]
        for index, net in enumerate(("NEGB", "ZEROB", "POSB")):
            bus = 3 * trit + index
            low = placement.point(circuits.BUSES[bus], plan_of.tracks[net])[1]
            vertical(drawing, "Metal4", circuits.BUSES[bus], min([low, *lines[bus]]), max([low, *lines[bus]]))

    # the supplies: a VDD strap over every row pair's shared rail, a MID strap over the literal blocks
    vdd_ys = sorted({placement.point(0.0, plan_of.pitch.top)[1] for placement, plan_of in placements.values()})
    frame = rows.tile_frame()
    half = (frame.place.vdd_rail[1] - frame.place.vdd_rail[0]) / 2
    reach = on_grid(circuits.VDD_STRAP + STACK_PAD[0])
    for y in vdd_ys:
        stack(drawing, circuits.VDD_STRAP, y)
        # each row pair's VDD rail carried out under the strap, past the narrow rows
        drawing.box("Metal1", Box(row_plan.pitch.left, on_grid(y - half), reach, on_grid(y + half)))
    vertical(drawing, "Metal4", circuits.VDD_STRAP, vdd_ys[0] - 0.2, vdd_ys[-1] + 0.2)
    mid_ys = [placements[name][0].point(circuits.MID_STRAP, placements[name][1].tracks["MID"])[1]
              for name in ("literal0", "literal1")]
    vertical(drawing, "Metal4", circuits.MID_STRAP, min(mid_ys), max(mid_ys))
    drawing.label("Metal4", "VDD", circuits.VDD_STRAP, vdd_ys[0])
    drawing.label("Metal4", "MID", circuits.MID_STRAP, mid_ys[0])
    vss_y = placements["row0"][0].point(0.0, row_plan.pitch.bottom)[1]
    drawing.label("Metal1", "VSS", on_grid(row_plan.pitch.left + row_plan.pitch.width / 2), vss_y)
    outline = Box(0.0, row_y(-2, height), max(literal_plan.pitch.width, circuits.MID_STRAP + 0.5), row_y(9, height))
    return drawing, outline


def track_point(plan, net):
    """A point on a net's track, in the cell's coordinates."""
    left, right = plan.spans[net]
    return on_grid((left + right) / 2), plan.tracks[net]

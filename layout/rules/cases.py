"""Small GDS cases of our own for latchup.py and wide_metal.py, each just inside or just past a limit.

Every coordinate is on the 5 nm grid, so a case just past a limit is one grid step past it. The cases are written
to the folder given and are not committed. tests/test_rules.py holds what each case must give.

    .venv/bin/python layout/rules/cases.py build/rules_cases
"""

import argparse
import pathlib

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0), "IND": (27, 0),
}
METALS = ("Metal2", "Metal3", "Metal4", "Metal5")


def tie(left, bottom, right, top):
    """A substrate tie: Activ under pSD."""
    return [("Activ", (left, bottom, right, top)), ("pSD", (left, bottom, right, top))]


def nplus(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top))]


def beside(layer, width, space, run, neighbour=0.2, length=None, x=0.0):
    """A wide line and a narrow one beside it at the given space, overlapping over the run."""
    length = length or run + 2.0
    return [(layer, (x, 0.0, x + width, length)),
            (layer, (x + width + space, 1.0, x + width + space + neighbour, 1.0 + run))]


def two_spaces(left_space, right_space):
    """A wide Metal1 line with a narrow line on each side."""
    return [("Metal1", (0.0, 0.0, 0.5, 4.0)),
            ("Metal1", (-left_space - 0.2, 1.0, -left_space, 3.0)),
            ("Metal1", (0.5 + right_space, 1.0, 0.7 + right_space, 3.0))]


def corner_ties(half):
    """N+ with a tie at each corner of a square of side 2 half, farthest from them at the square's centre.

    The N+ reaches 3 um above the square, so that its own centre, where the search looks first, is elsewhere.
    """
    shapes = nplus(-half, -half, half, half + 3.0)
    for sx in (-1, 1):
        for sy in (-1, 1):
            x, y = sx * half, sy * half
            shapes += tie(min(x, x + sx), min(y, y + sy), max(x, x + sx), max(y, y + sy))
    return shapes


CASES = {
    # LU.b: a 5 nm N+ sliver level with the tie, so the kit's deck sees the same side
    "lu_inside": tie(-1.0, 0.0, 0.0, 1.0) + nplus(19.995, 0.0, 20.0, 1.0),
    "lu_past": tie(-1.0, 0.0, 0.0, 1.0) + nplus(20.005, 0.0, 20.01, 1.0),
    # a corner of N+ diagonal from the tie's corner, at 14.14 and 14.145 um each way
    "lu_diagonal_inside": tie(-1.0, -1.0, 0.0, 0.0) + nplus(13.64, 13.64, 14.14, 14.14),
    "lu_diagonal_past": tie(-1.0, -1.0, 0.0, 0.0) + nplus(13.645, 13.645, 14.145, 14.145),
    # a corner of N+ 7 pm inside and 6 pm past the limit, both far under the search's 0.5 nm
    "lu_hair_inside": tie(-1.0, -1.0, 0.0, 0.0) + nplus(11.775, 15.29, 12.275, 15.79),
    "lu_hair_past": tie(-1.0, -1.0, 0.0, 0.0) + nplus(12.315, 14.855, 12.815, 15.355),
    # N+ between two tie rows, farthest along the middle
    "lu_between_inside": tie(0.0, -1.0, 30.0, 0.0) + tie(0.0, 40.0, 30.0, 41.0) + nplus(10.0, 3.0, 20.0, 33.0),
    "lu_between_past": tie(0.0, -1.0, 30.0, 0.0) + tie(0.0, 40.02, 30.0, 41.02) + nplus(10.0, 3.0, 20.0, 33.0),
    # farthest inside the N+, at its centre, and not on its outline
    "lu_centre_inside": corner_ties(14.14),
    "lu_centre_past": corner_ties(14.145),
    # two N+ areas past the limit, the farther on the right and then on the left
    "lu_two_right": tie(0.0, 0.0, 1.0, 1.0) + nplus(-21.005, 0.0, -21.0, 1.0) + nplus(23.0, 0.0, 23.005, 1.0),
    "lu_two_left": tie(0.0, 0.0, 1.0, 1.0) + nplus(-22.005, 0.0, -22.0, 1.0) + nplus(22.0, 0.0, 22.005, 1.0),
    "lu_no_tie": nplus(0.0, 0.0, 2.0, 1.0),
    # N+ in an n-well 30 um away is a well tie, and pSD Activ in an n-well beside the N+ at 25 um is no ptap
    "lu_wells": tie(-1.0, 0.0, 0.0, 1.0) + nplus(24.5, 0.0, 25.0, 1.0) + nplus(29.5, 0.0, 30.0, 1.0)
    + [("NWell", (26.0, -2.0, 32.0, 3.0)), ("Activ", (26.5, 0.0, 27.0, 1.0)), ("pSD", (26.3, -0.2, 27.2, 1.2))],

    # M1.e: wider than 0.3 um, run above 1 um, space 0.22 um
    "m1_e_inside": beside("Metal1", 0.5, 0.22, 2.0),
    "m1_e_past": beside("Metal1", 0.5, 0.215, 2.0),
    "m1_e_width_at": beside("Metal1", 0.30, 0.2, 2.0),
    "m1_e_width_past": beside("Metal1", 0.305, 0.2, 2.0),
    "m1_e_run_at": beside("Metal1", 0.5, 0.2, 1.0),
    "m1_e_run_past": beside("Metal1", 0.5, 0.2, 1.005),
    "m1_e_two_right": two_spaces(0.2, 0.18),
    "m1_e_two_left": two_spaces(0.18, 0.2),
    # M2.e to M5.e: wider than 0.39 um, space 0.24 um, drawn on all four layers at once
    "mn_e_inside": sum((beside(layer, 0.5, 0.24, 2.0) for layer in METALS), []),
    "mn_e_past": sum((beside(layer, 0.5, 0.235, 2.0) for layer in METALS), []),
    "m2_e_width_at": beside("Metal2", 0.39, 0.22, 2.0),
    "m2_e_width_past": beside("Metal2", 0.395, 0.22, 2.0),
    "m3_e_run_at": beside("Metal3", 0.5, 0.22, 1.0),
    "m3_e_run_past": beside("Metal3", 0.5, 0.22, 1.005),
    # M1.f and Mn.f: wider than 10 um, run above 10 um, space 0.6 um
    "m1_f_inside": beside("Metal1", 10.005, 0.6, 10.005),
    "m1_f_past": beside("Metal1", 10.005, 0.595, 10.005),
    "m1_f_width_at": beside("Metal1", 10.0, 0.3, 20.0),
    "m1_f_width_past": beside("Metal1", 10.005, 0.3, 20.0),
    "m1_f_run_at": beside("Metal1", 12.0, 0.3, 10.0),
    "m1_f_run_past": beside("Metal1", 12.0, 0.3, 10.005),
    "mn_f_inside": sum((beside(layer, 10.005, 0.6, 10.005) for layer in METALS), []),
    "mn_f_past": sum((beside(layer, 10.005, 0.595, 10.005) for layer in METALS), []),
    # TM2.bR: wider than 5 um, run above 50 um, space 5 um
    "tm2_inside": beside("TopMetal2", 5.005, 5.0, 50.005, neighbour=2.0),
    "tm2_past": beside("TopMetal2", 5.005, 4.995, 50.005, neighbour=2.0),
    "tm2_width_at": beside("TopMetal2", 5.0, 3.0, 60.0, neighbour=2.0),
    "tm2_width_past": beside("TopMetal2", 5.005, 3.0, 60.0, neighbour=2.0),
    "tm2_run_at": beside("TopMetal2", 6.0, 3.0, 50.0, neighbour=2.0),
    "tm2_run_past": beside("TopMetal2", 6.0, 3.0, 50.005, neighbour=2.0),
    "tm2_inductor": beside("TopMetal2", 6.0, 3.0, 60.0, neighbour=2.0) + [("IND", (-1.0, -1.0, 7.0, 63.0))],
}


def write(path, shapes, tops=("case",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))


def build(folder):
    """Every case, and the broken inputs, written to folder; returns name to path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, shapes in CASES.items():
        paths[name] = folder / f"{name}.gds"
        write(paths[name], shapes)

    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream file\n" * 4)
    paths["two_tops"] = folder / "two_tops.gds"
    write(paths["two_tops"], CASES["lu_inside"], tops=("first", "second"))
    paths["missing"] = folder / "missing.gds"
    paths["missing"].unlink(missing_ok=True)
    return paths


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="where the GDS cases go")
    args = parser.parse_args()
    paths = build(args.folder)
    print(f"wrote {len(paths) - 1} cases to {args.folder}")


if __name__ == "__main__":
    main()

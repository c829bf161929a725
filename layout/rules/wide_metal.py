"""Wide-line spacing, our own measurement of the kit's rules M1.e, M1.f, M2.e to M5.f and TM2.bR.

Beside a line wider than the rule's width, over a parallel run longer than its run, the space must reach the rule's
space. As in the kit's deck (beol/5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc), the wide parts are what is
left of the layer after shrinking and growing it by half the width, which leaves nothing of a line exactly at the
width, and a space counts when the projection of one facing edge on the other passes the run. We report the least
such space a rule, with its place, looking out to four times the rule's space. TopMetal1 has no such rule in the
kit.

    .venv/bin/python layout/rules/wide_metal.py GDS [GDS ...] [--json FILE]
"""

import dataclasses
import math

import klayout.db as db

import rulecheck

WINDOW = 4.0


@dataclasses.dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    excluded: str = ""


RULES = (
    Rule("M1.e", "Metal1.drawing", 0.30, 1.0, 0.22),
    Rule("M1.f", "Metal1.drawing", 10.0, 10.0, 0.60),
    *(Rule(f"M{number}.{letter}", f"Metal{number}.drawing", width, run, space)
      for number in range(2, 6) for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))),
    # the kit keeps inductors out of TM2.bR, a recommended rule
    Rule("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0, excluded="IND.drawing"),
)
LAYERS = tuple(dict.fromkeys([rule.layer for rule in RULES] + [rule.excluded for rule in RULES if rule.excluded]))


def closest(first, second):
    """Least distance between two segments that do not cross, and the midpoint between the closest points."""
    def onto(point, start, end):
        dx, dy = end[0] - start[0], end[1] - start[1]
        length2 = dx * dx + dy * dy
        along = 0.0 if length2 == 0 else min(1.0, max(0.0, ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy)
                                                      / length2))
        return start[0] + along * dx, start[1] + along * dy

    options = []
    for point, (start, end) in ((first[0], second), (first[1], second), (second[0], first), (second[1], first)):
        foot = onto(point, start, end)
        options.append((math.dist(point, foot), ((point[0] + foot[0]) / 2, (point[1] + foot[1]) / 2)))
    return min(options)


def space_figure(flat, rule):
    figure = rulecheck.Figure(flat.name, rule.name, "least space beside a wide line", rule.space_um, None,
                              flat.top.name, limit_is_least=True)
    metal = flat.region(rule.layer)
    base = metal - flat.region(rule.excluded) if rule.excluded else metal
    half = flat.to_dbu(rule.width_um / 2)
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        figure.note = "no wide line"
        return figure

    window = flat.to_dbu(WINDOW * rule.space_um)
    pairs = metal.separation_check(wide, window, False, db.Metrics.Euclidian, None,
                                   flat.to_dbu(rule.run_um) + 1, None, True)
    least = None
    for pair in pairs.each():
        first = ((pair.first.p1.x, pair.first.p1.y), (pair.first.p2.x, pair.first.p2.y))
        second = ((pair.second.p1.x, pair.second.p1.y), (pair.second.p2.x, pair.second.p2.y))
        found = closest(first, second)
        if least is None or found[0] < least[0]:
            least = found
    if least is None:
        figure.note = f"no space under {WINDOW * rule.space_um:.2f} um beside a wide line over a run above " \
                      f"{rule.run_um:g} um"
        return figure

    distance, (x, y) = least
    figure.value_um, figure.x_um, figure.y_um = flat.to_um(distance), flat.to_um(x), flat.to_um(y)
    figure.violation = distance < flat.to_dbu(rule.space_um)
    return figure


def measure(flat):
    if all(flat.region(rule.layer).is_empty() for rule in RULES):
        raise rulecheck.BadInput(f"{flat.name} holds no metal, so the wide-line rules have nothing to measure")
    return [space_figure(flat, rule) for rule in RULES]


def main(argv=None):
    return rulecheck.run("wide_metal", __doc__.splitlines()[0], LAYERS, measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())

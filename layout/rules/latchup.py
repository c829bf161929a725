"""LU.b, our own measurement: every part of N+ Activ outside an n-well lies within 20 um of a substrate tie.

N+ Activ and the ties are formed as the kit's deck forms nact_fet and ptap in ihp-sg13g2.drc. N+ Activ is Activ
not under pSD or nSD.block, a tie is Activ under pSD, and both are taken outside NWell and PWell.block. The kit's
own LU.b (feol/7_2_latchup.drc) flags only an N+ area of which no part comes within 20 um of a tie, so it passes an
area whose far end is past 20 um. We report the largest Euclidean distance from any point of N+ Activ to the
nearest tie, with its place.

The distance to one convex tie is convex, so over a convex piece of N+ Activ it peaks at a vertex, but the
distance to the nearest of several ties can peak inside a piece, where the nearest tie changes. So both are cut
into convex pieces, and a piece of N+ Activ is halved until its bound, the largest vertex distance to one tie or
to a blend of two, is within 0.5 nm of the farthest point found. The figure is thus at most 0.5 nm short of the
true one, but the verdict is exact: a piece whose bound is past the limit is halved further until either its
bound comes within the limit or a point past the limit is found.

    .venv/bin/python layout/rules/latchup.py GDS [GDS ...] [--json FILE]
"""

import itertools

import numpy as np

import rulecheck

RULE = "LU.b"
LIMIT_UM = 20.0
LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block")

# search tolerance and size, in database units; EXACT absorbs the rounding of a bound that equals the limit
TOLERANCE = 0.5
EXACT = 1e-6
MOST_PIECES = 2_000_000
CHUNK = 4_000_000


def regions(flat):
    """N+ Activ and ptap outside the n-wells, as the kit forms them."""
    activ = flat.region("Activ.drawing")
    if activ.is_empty():
        raise rulecheck.BadInput(f"{flat.name} holds no Activ, so LU.b has nothing to measure")
    psd = flat.region("pSD.drawing")
    outside = flat.region("NWell.drawing") + flat.region("PWell.block")
    nact = activ - (psd + flat.region("nSD.block")) - outside
    ptap = (activ & psd) - outside
    return nact, ptap


def convex_pieces(region):
    pieces = []
    for polygon in region.decompose_convex_to_region().each():
        points = np.array([(point.x, point.y) for point in polygon.each_point_hull()], dtype=float)
        pieces.append(points)
    return pieces


class Ties:
    """The convex pieces of the ptap, as edges grouped by piece."""

    def __init__(self, pieces):
        starts, edges = [], []
        for points in pieces:
            starts.append(len(edges))
            edges.extend(np.hstack([points, np.roll(points, -1, axis=0)]))
        self.starts = np.array(starts)
        edges = np.array(edges)
        self.ax, self.ay = edges[:, 0], edges[:, 1]
        self.dx, self.dy = edges[:, 2] - self.ax, edges[:, 3] - self.ay
        self.length2 = self.dx ** 2 + self.dy ** 2

    def distances(self, points):
        """Distance from each point to each tie piece, points by ties."""
        rows = max(1, CHUNK // len(self.ax))
        parts = []
        for first in range(0, len(points), rows):
            x, y = points[first:first + rows, 0:1], points[first:first + rows, 1:2]
            along = np.clip(((x - self.ax) * self.dx + (y - self.ay) * self.dy) / self.length2, 0.0, 1.0)
            edge = np.hypot(self.ax + along * self.dx - x, self.ay + along * self.dy - y)
            parts.append(np.minimum.reduceat(edge, self.starts, axis=1))
        return np.vstack(parts)


def blended_bound(distances):
    """Least, over pairs of ties blended in any proportion, of the largest vertex distance of one piece.

    min(d1, d2) is at most any blend of d1 and d2, and a blend of convex functions is convex. Between two
    parallel ties the even blend is constant, so it settles the pieces along their midline, which neither tie's
    own bound does.
    """
    best = np.inf
    nearest = np.argsort(distances.max(axis=0))[:4]
    for first, second in itertools.combinations(nearest, 2):
        a, b = distances[:, first], distances[:, second]
        slope = a - b
        blends = [0.0, 1.0]
        for u, v in itertools.combinations(range(len(a)), 2):
            if slope[u] != slope[v]:
                blend = (b[v] - b[u]) / (slope[u] - slope[v])
                if 0.0 < blend < 1.0:
                    blends.append(blend)
        blends = np.array(blends)
        best = min(best, (b[:, None] + slope[:, None] * blends[None, :]).max(axis=0).min())
    return best


def halves(points):
    """A convex piece cut in two across its longer side."""
    axis = int(np.ptp(points[:, 1]) > np.ptp(points[:, 0]))
    cut = (points[:, axis].max() + points[:, axis].min()) / 2
    return [clipped(points, axis, cut, keep) for keep in (np.less_equal, np.greater_equal)]


def clipped(points, axis, cut, keep):
    inside = keep(points[:, axis], cut)
    result = []
    for index, point in enumerate(points):
        following = (index + 1) % len(points)
        if inside[index]:
            result.append(point)
        if inside[index] != inside[following]:
            other = points[following]
            result.append(point + (cut - point[axis]) / (other[axis] - point[axis]) * (other - point))
    return np.array(result)


def settled(bound, worst, limit):
    """A piece needs no more halving: its bound is near the worst found, and on the same side of the limit."""
    return bound <= worst + TOLERANCE and (worst > limit or bound <= limit + EXACT)


def farthest(pieces, ties, limit):
    """The largest distance from any point of the pieces to the nearest tie, and that point, in dbu, settled on
    which side of the limit it lies."""
    worst, place = -1.0, None
    searched = 0
    while pieces:
        searched += len(pieces)
        if searched > MOST_PIECES:
            raise RuntimeError(f"the LU.b search did not settle within {MOST_PIECES} pieces")

        # distances at the vertices and centre of every piece
        points = np.vstack([np.vstack([piece, piece.mean(axis=0)]) for piece in pieces])
        starts = np.cumsum([0] + [len(piece) + 1 for piece in pieces[:-1]])
        distances = ties.distances(points)
        nearest = distances.min(axis=1)
        index = int(nearest.argmax())
        if nearest[index] > worst:
            worst, place = float(nearest[index]), points[index]

        # bound of each piece, then the blended bound where that is not enough
        bounds = np.maximum.reduceat(distances, starts, axis=0).min(axis=1)
        ends = np.append(starts[1:], len(points))
        survivors = []
        for piece, bound, start, end in zip(pieces, bounds, starts, ends):
            if settled(bound, worst, limit):
                continue
            if settled(blended_bound(distances[start:end]), worst, limit):
                continue
            survivors.extend(halves(piece))
        pieces = [piece for piece in survivors if len(piece)]
    return worst, place


def measure(flat):
    nact, ptap = regions(flat)
    limit = flat.to_dbu(LIMIT_UM)
    figure = rulecheck.Figure(flat.name, RULE, "farthest N+ Activ from a ptap", LIMIT_UM, None, flat.top.name)
    if nact.is_empty():
        figure.note = "no N+ Activ outside an n-well"
        return [figure]
    if ptap.is_empty():
        centre = nact.bbox().center()
        figure.value_um, figure.x_um, figure.y_um = float("inf"), flat.to_um(centre.x), flat.to_um(centre.y)
        figure.violation, figure.note = True, "no ptap in the GDS"
        return [figure]

    distance, place = farthest(convex_pieces(nact), Ties(convex_pieces(ptap)), limit)
    figure.value_um = flat.to_um(distance)
    figure.x_um, figure.y_um = flat.to_um(place[0]), flat.to_um(place[1])
    figure.violation = distance > limit
    return [figure]


def main(argv=None):
    return rulecheck.run("latchup", __doc__.splitlines()[0], LAYERS, measure, argv)


if __name__ == "__main__":
    raise SystemExit(main())

"""Hand equations of the trit cell, on the device tables, at many corner points at once.

The stages feed forward, so each node is found by a bracketed root of its current balance: v1 and v2 alone,
then X with the mid path's node na inside it. Every solve runs on flat arrays that hold every corner point and
input at once, so that a candidate sizing is evaluated at all fifteen points in one pass. A solve that cannot
bracket its root, or a bias that leaves a table, gives "no prediction" with the reason; it never returns a
number it did not solve.
"""

import dataclasses

import numpy as np

from . import hold, kit, tables

TOLERANCE = 1e-6
LEAK_TOLERANCE = 1e-12
ITERATIONS = 100
POINTS = tuple((process, temperature) for process in kit.PROCESSES for temperature in kit.TEMPERATURES)
STATES = ("neg", "mid", "pos")
TRANSITIONS = (("neg", "mid"), ("mid", "pos"), ("pos", "neg"), ("neg", "pos"), ("pos", "mid"), ("mid", "neg"))
# Junction leakage can carry a node a little past its rail, so the stage and output solves look that far,
# and the solve of na that far past OUT and the mid rail.
BEYOND = 0.1
NODE_BEYOND = 0.02
# how far past the rails the closed loop's curves reach (figures explains the limit)
NODE_SPAN = 0.13
# The finer grid around each lobe's peak, so that the margins need not sit on the coarse grid.
FINE_STEP = 0.001
# the read bench's bitline for the read times, a 9-row column, and the steps of the bitline's rise or fall
READ_LOAD = 45e-15
READ_STEPS = 12
# The stored node stays this near its level in a read that does not flip, so the read times look no
# further for its balance.
READ_SPAN = 1.0


@dataclasses.dataclass(frozen=True)
class Prediction:
    value: object = None
    reason: str = ""

    @property
    def made(self):
        return self.value is not None


class NoRoot(Exception):
    pass


def chandrupatla(balance, low, high, args, tolerance):
    """(root, status, value at the lower end, value at the upper end) of balance in each bracket.

    The same steps as scipy.optimize.elementwise.find_root with xatol = tolerance and the other tolerances
    zero, number for number, without its general machinery, which cost more than the balances themselves.
    A status of 0 is a root, -1 a bracket with no sign change, -2 no root within ITERATIONS steps and -3 a
    value that is not a number."""
    count = len(low)
    x1, x2 = low.copy(), high.copy()
    f1, f2 = np.asarray(balance(x1, *args), float).copy(), np.asarray(balance(x2, *args), float).copy()
    root, status = np.zeros(count), np.ones(count, np.int32)
    lower, upper = np.zeros(count), np.zeros(count)
    active = np.arange(count)
    x3 = f3 = None
    t = 0.5
    steps = 0
    while True:
        # termination
        smaller = np.abs(f1) < np.abs(f2)
        xmin, fmin = np.where(smaller, x1, x2), np.where(smaller, f1, f2)
        stop = fmin == 0
        code = np.where(stop, 0, 1).astype(np.int32)
        unsigned = (np.sign(f1) == np.sign(f2)) & ~stop
        code[unsigned] = -1
        xmin[unsigned] = np.nan
        stop |= unsigned
        invalid = ~(np.isfinite(x1) & np.isfinite(x2)) | (np.isnan(f1) & np.isnan(f2))
        invalid &= ~stop
        code[invalid] = -3
        xmin[invalid] = np.nan
        stop |= invalid
        dx = np.abs(x2 - x1)
        near = (dx < tolerance) & ~stop
        code[near] = 0
        stop |= near
        if stop.any():
            done = active[stop]
            root[done], status[done] = xmin[stop], code[stop]
            ordered = x1[stop] < x2[stop]
            lower[done] = np.where(ordered, f1[stop], f2[stop])
            upper[done] = np.where(ordered, f2[stop], f1[stop])
            keep = ~stop
            active, x1, x2, f1, f2, dx = active[keep], x1[keep], x2[keep], f1[keep], f2[keep], dx[keep]
            xmin = xmin[keep]
            args = tuple(arg[keep] for arg in args)
            if x3 is not None:
                x3, f3 = x3[keep], f3[keep]
        if not len(active):
            break
        if steps == ITERATIONS:
            root[active], status[active] = xmin, -2
            ordered = x1 < x2
            lower[active], upper[active] = np.where(ordered, f1, f2), np.where(ordered, f2, f1)
            break

        # next abscissa, after the first step by inverse quadratic interpolation
        if steps:
            with np.errstate(divide="ignore", invalid="ignore"):
                xi1 = (x1 - x2) / (x3 - x2)
                phi1 = (f1 - f2) / (f3 - f2)
                alpha = (x3 - x1) / (x2 - x1)
                inverse = ((1 - np.sqrt(1 - xi1)) < phi1) & (phi1 < np.sqrt(xi1))
                t = np.full_like(alpha, 0.5)
                g1, g2, g3, ga = f1[inverse], f2[inverse], f3[inverse], alpha[inverse]
                t[inverse] = g1 / (g1 - g2) * g3 / (g3 - g2) - ga * g1 / (g3 - g1) * g2 / (g2 - g3)
                least = 0.5 * tolerance / dx
                t = np.clip(t, least, 1 - least)
        x = x1 + t * (x2 - x1)
        f = np.asarray(balance(x, *args), float)
        steps += 1

        # keep the bracket
        x3, f3 = x2.copy(), f2.copy()
        same = np.sign(f) == np.sign(f1)
        x3[same], f3[same] = x1[same], f1[same]
        x2[~same], f2[~same] = x1[~same], f1[~same]
        x1, f1 = x, f
    return root, status, lower, upper


def roots(balance, low, high, args, what, tolerance=None):
    """The root of balance(x, *args) in each bracket [low, high], where it must change sign, to within tolerance.

    Every argument is an array of elements, and balance sees only the elements still unsolved, with their own
    args (Chandrupatla's method). A bracket already narrower than the tolerance is its own root, whatever the
    signs at its ends read after rounding. what(element) names an element in an error."""
    tolerance = TOLERANCE if tolerance is None else tolerance
    low, high, *args = (np.array(value, float) for value in np.broadcast_arrays(low, high, *args))
    root = 0.5 * (low + high)
    open_ = high - low > tolerance
    if not open_.any():
        return root
    found, status, lower, upper = chandrupatla(balance, low[open_], high[open_], tuple(arg[open_] for arg in args),
                                               tolerance)
    if np.any(status != 0):
        bad = int(np.nonzero(status != 0)[0][0])
        element = int(np.nonzero(open_)[0][bad])
        if status[bad] == -1:
            raise NoRoot(f"{what(element)}: no sign change between {low[element]:.4g} and {high[element]:.4g} V "
                         f"({lower[bad]:.3g} and {upper[bad]:.3g} A)")
        raise NoRoot(f"{what(element)}: no root within {tolerance:g} V after {ITERATIONS} steps")
    root[open_] = found
    return root


def solve(balance, low, high, what):
    """The root of one scalar balance between low and high."""
    return float(roots(lambda x: balance(x), [low], [high], (), lambda element: what)[0])


class Circuit:
    """The ten devices of one sizing at a list of (process, temperature) points.

    Node voltages are flat arrays of elements, and the array at holds the point of each element, so that one
    solve serves every point and every input at once. Each device is cut from its tables once (Table.slab), on
    first use, as ng fingers of w / ng each: the model's narrow-width effects make two fingers of 1.8 um carry
    up to a fifth more than one of 3.6 um with the source raised. A series stack of s equal gates is read as one device of length s * l, and a length past the
    table's axis is a TableError, which ends as no prediction."""

    def __init__(self, sizing, corner_tables, points=POINTS, vdd=kit.VDD):
        self.sizing = sizing
        self.vdd, self.mid = vdd, vdd / 2
        self.points = tuple((process, float(temperature)) for process, temperature in points)
        self.tables = []
        for process, temperature in self.points:
            loaded = corner_tables.get(process)
            if isinstance(loaded, Exception):
                raise loaded
            if loaded is None:
                raise tables.TableError(f"no table of process corner {process}")
            if any((model, temperature) not in loaded for model in (kit.NMOS, kit.PMOS)):
                raise tables.TableError(f"no table at {temperature:g} C")
            self.tables.append(loaded)
        self.rails = {"VDD": vdd, "MID": self.mid, "VSS": 0.0}
        self._slabs = {}

    def name(self, point):
        process, temperature = self.points[point]
        return f"{process} {temperature:g} C"

    def spread(self, grid):
        """(inputs, at): the grid at every point, as flat arrays."""
        grid = np.asarray(grid, float)
        count = len(self.points)
        if grid.ndim == 2:
            return grid.ravel(), np.repeat(np.arange(count), grid.shape[1])
        return np.tile(grid, count), np.repeat(np.arange(count), len(grid))

    def _slab(self, name):
        if name not in self._slabs:
            device = self.sizing.devices[name]
            length = device.stack * device.l
            cut = []
            for loaded, (_, temperature) in zip(self.tables, self.points):
                try:
                    cut.append(device.ng * loaded[(device.model, temperature)].slab(device.w / device.ng, length))
                except tables.TableError as error:
                    if device.stack == 1:
                        raise
                    raise tables.TableError(f"{name}, {device.stack} gates of l = {device.l:g} in series: {error}") from None
            self._slabs[name] = (np.stack(cut), self.tables[0][(device.model, self.points[0][1])])
        return self._slabs[name]

    def current(self, name, at, drain, gate, source, body):
        """Current from the device's drain terminal to its source terminal, as named in the netlist."""
        slabs, table = self._slab(name)
        at, drain, gate, source, body = np.broadcast_arrays(at, *(np.asarray(v, float) for v in (drain, gate, source, body)))
        at = at.astype(np.intp)  # roots hands it back as floats
        model = self.sizing.devices[name].model
        if model == kit.NMOS:
            forward = drain >= source
            high, low = np.where(forward, drain, source), np.where(forward, source, drain)
            drive, channel, bias = gate - low, high - low, low - body
        else:
            forward = source >= drain
            high, low = np.where(forward, source, drain), np.where(forward, drain, source)
            drive, channel, bias = high - gate, high - low, body - high
        for axis, values, what in ((table.body, bias, "vsb"), (table.gate, drive, "vgs"), (table.drain, channel, "vds")):
            if tables.inside(axis, values):
                continue
            past = tables.outside(axis, values)
            if past.any():
                element = int(np.nonzero(past)[0][0])
                raise tables.TableError(f"table {model} {self.name(int(at[element]))}: {what} = {values[element]:.6g} "
                                        f"(axis {axis[0]:g} to {axis[-1]:g}) is outside its axis, for {name}")
        found = tables.read(slabs, at, table.body, table.gate, table.drain, drive, channel, bias)
        sign = 1.0 if model == kit.NMOS else -1.0
        return np.where(forward, sign, -sign) * found

    def body(self, name):
        return self.rails[self.sizing.devices[name].body]

    # detector stages

    def stage1(self, x, v1, at):
        """Current into v1: P1's from VDD less N1's down to the mid rail."""
        pull_up = -self.current("P1", at, v1, x, self.vdd, self.body("P1"))
        return pull_up - self.current("N1", at, v1, x, self.mid, self.body("N1"))

    def stage2(self, x, v2, at):
        """Current into v2: P2's from the mid rail less N2's down to VSS."""
        pull_up = -self.current("P2", at, v2, x, self.mid, self.body("P2"))
        return pull_up - self.current("N2", at, v2, x, 0.0, self.body("N2"))

    def trip_highs(self):
        """Input at which v1 crosses the middle of its swing, 3/4 of the supply: the upper trip point."""
        at = np.arange(len(self.points))
        return roots(lambda x, at: self.stage1(x, 0.75 * self.vdd, at), self.mid, self.vdd, (at,),
                     lambda element: f"stage 1 trip point, {self.name(int(element))}")

    def trip_lows(self):
        """Input at which v2 crosses the middle of its swing, 1/4 of the supply: the lower trip point."""
        at = np.arange(len(self.points))
        return roots(lambda x, at: self.stage2(x, 0.25 * self.vdd, at), 0.0, self.mid, (at,),
                     lambda element: f"stage 2 trip point, {self.name(int(element))}")

    def v1s(self, x, at, tolerance=None):
        return roots(lambda v, x, at: self.stage1(x, v, at), self.mid - BEYOND, self.vdd + BEYOND, (x, at),
                     lambda element: f"v1 at {np.broadcast_to(x, np.shape(at))[element]:.4g} V, {self.name(int(at[element]))}",
                     tolerance)

    def v2s(self, x, at, tolerance=None):
        return roots(lambda v, x, at: self.stage2(x, v, at), -BEYOND, self.mid + BEYOND, (x, at),
                     lambda element: f"v2 at {np.broadcast_to(x, np.shape(at))[element]:.4g} V, {self.name(int(at[element]))}",
                     tolerance)

    # output stage

    def mid_nodes(self, out, v1, v2, at, tolerance=None):
        """na, where N3 (drain na, source MID) and P4 (drain OUT, source na) carry one current.

        na lies between OUT and the mid rail but for junction leakage, which the tables hold at zero drain bias,
        so the bracket reaches NODE_BEYOND past both. It never closes when OUT lands on the mid rail."""
        out, v1, v2, at = np.broadcast_arrays(out, v1, v2, at)

        def balance(na, out, v1, v2, at):
            into = -self.current("N3", at, na, v1, self.mid, self.body("N3"))
            away = -self.current("P4", at, out, v2, na, self.body("P4"))
            return into - away

        return roots(balance, np.minimum(out, self.mid) - NODE_BEYOND, np.maximum(out, self.mid) + NODE_BEYOND,
                     (out, v1, v2, at), lambda element: f"na at OUT = {out[element]:.4g} V, {self.name(int(at[element]))}",
                     tolerance)

    def driven(self, out, v1, v2, at):
        """Current that the output stage drives out of OUT, held at out."""
        na = self.mid_nodes(out, v1, v2, at)
        into = (-self.current("P3", at, out, v1, self.vdd, self.body("P3"))
                - self.current("P4", at, out, v2, na, self.body("P4")))
        return into - self.current("N4", at, out, v2, 0.0, self.body("N4"))

    def outputs(self, v1, v2, at):
        """OUT, unloaded, for the given stage outputs."""
        v1, v2, at = np.broadcast_arrays(v1, v2, at)
        return roots(self.driven, -BEYOND, self.vdd + BEYOND, (v1, v2, at),
                     lambda element: f"OUT at v1 = {v1[element]:.4g}, v2 = {v2[element]:.4g} V, {self.name(int(at[element]))}")

    def stages(self, grid):
        """(v1, v2) over a grid at every point, flat; kept for the grid last asked for."""
        key = np.asarray(grid, float).tobytes()
        if getattr(self, "_stages", (None,))[0] != key:
            x, at = self.spread(grid)
            self._stages = (key, self.v1s(x, at), self.v2s(x, at))
        return self._stages[1:]

    def transfers(self, grid):
        """f(x), one row per point."""
        _, at = self.spread(grid)
        return self.outputs(*self.stages(grid), at).reshape(len(self.points), -1)

    def restoring(self, grid, within=None):
        """The closed loop's N-curve: current the buffer drives into its node, held at x; one row per point.
        Only the grid's inputs inside the span within, if given."""
        x, at = self.spread(grid)
        v1, v2 = self.stages(grid)
        keep = np.ones(x.shape, bool) if within is None else (x >= within[0]) & (x <= within[1])
        return self.driven(x[keep], v1[keep], v2[keep], at[keep]).reshape(len(self.points), -1)

    def access(self, grid, select, select_bar, bitline):
        """Current that TN and TP carry from the bitline into X, one row per point."""
        x, at = self.spread(grid)
        flowing = (self.current("TN", at, x, select, bitline, self.body("TN"))
                   + self.current("TP", at, x, select_bar, bitline, self.body("TP")))
        return -flowing.reshape(len(self.points), -1)

    # figures

    def margins(self, grid):
        """{state: hold margin in V, one per point} from the lobes of f(x) - x, each peak refined on a finer grid."""
        x = np.asarray(grid, float)
        curve = self.transfers(x)
        found = [hold.spans(x, curve[point] - x, hold.VOLTAGE_ZERO, self.vdd) for point in range(len(self.points))]
        step = float(np.min(np.diff(x)))
        offsets = np.arange(-step, step + FINE_STEP / 2, FINE_STEP)
        peaks, requests = {}, []
        for point, spans in enumerate(found):
            for state, lobes in spans.items():
                for span in lobes:
                    peaks[(point, state, span)], where = hold.peak(x, curve[point] - x, span)
                    if where is not None:
                        sign = np.sign(np.interp(where, x, curve[point] - x))
                        requests.append((point, state, span, where, sign))
        if requests:
            count = max(sum(1 for request in requests if request[0] == point) for point in range(len(self.points)))
            fine = np.full((len(self.points), count * len(offsets)), self.mid)
            slot = [0] * len(self.points)
            placed = []
            for point, state, span, where, sign in requests:
                start = slot[point] * len(offsets)
                fine[point, start:start + len(offsets)] = where + offsets
                placed.append((point, state, span, sign, slice(start, start + len(offsets))))
                slot[point] += 1
            finer = self.transfers(fine)
            # The coarse grid places the unstable point only roughly, so a fine point past the true crossing
            # could still lie inside the span; only the lobe's own sign counts.
            for point, state, span, sign, part in placed:
                gap = sign * (finer[point, part] - fine[point, part])
                value, _ = hold.peak(fine[point, part], np.maximum(gap, 0.0), span)
                peaks[(point, state, span)] = max(peaks[(point, state, span)], value)
        result = {state: np.zeros(len(self.points)) for state in STATES}
        for point, spans in enumerate(found):
            for state, lobes in spans.items():
                result[state][point] = min((peaks[(point, state, span)] for span in lobes), default=0.0)
        return result

    def restores(self, grid, curve=None):
        """{state: restoring current in A, one per point} from the lobes of the N-curve."""
        x = np.asarray(grid, float)
        curve = self.restoring(x) if curve is None else curve
        result = {state: np.zeros(len(self.points)) for state in STATES}
        for point in range(len(self.points)):
            for state, value in hold.lobes(x, curve[point], hold.CURRENT_ZERO, self.vdd).items():
                result[state][point] = value
        return result

    def hold_currents(self):
        """{state: the largest current of any supply or the bitline in A}, select idle and the bitline at mid
        rail, as the leak bench reads it.

        A table's drain current holds the drain junction's leakage too, and at zero drain bias it is that
        leakage alone. So each junction is read at zero drain and gate bias, with its node's reverse bias, and
        goes to the body's rail, and only the rest of the drain current to the source. X sits at its level, where
        the output device that holds the state carries nothing, so the leakage into X is sent on to that
        device's rail, as it is in the cell a few nV off the level. An ON device's current would carry the
        solve's error in its node at pA, so the nodes are solved to within LEAK_TOLERANCE."""
        levels, at = self.spread([0.0, self.mid, self.vdd])
        v1, v2 = self.v1s(levels, at, LEAK_TOLERANCE), self.v2s(levels, at, LEAK_TOLERANCE)
        na = self.mid_nodes(levels, v1, v2, at, LEAK_TOLERANCE)
        nodes = {"IN": levels, "OUT": levels, "X": levels, "v1": v1, "v2": v2, "na": na,
                 "SEL": 0.0, "SELB": self.vdd, "BL": self.mid, **self.rails}
        places = {"IN": "X", "OUT": "X", "X": "X", "VDD": "VDD", "MID": "MID", "VSS": "VSS", "BL": "BL"}
        arriving = {place: np.zeros(levels.shape) for place in ("X", "VDD", "MID", "VSS", "BL")}
        for name, device in self.sizing.devices.items():
            drain, gate, source = nodes[device.drain], nodes[device.gate], nodes[device.source]
            body = self.body(name)
            total = self.current(name, at, drain, gate, source, body)
            drain_junction = self.current(name, at, drain, drain, drain, body)
            source_junction = self.current(name, at, source, source, source, body)
            for terminal, flowing in ((device.drain, -total), (device.source, total - drain_junction - source_junction),
                                      (device.body, drain_junction + source_junction)):
                if terminal in places:
                    arriving[places[terminal]] = arriving[places[terminal]] + flowing
        holders = np.tile(np.arange(3), len(self.points))
        for index, rail in enumerate(("VSS", "MID", "VDD")):
            arriving[rail] = arriving[rail] + np.where(holders == index, arriving["X"], 0.0)
        rails = np.stack([arriving[rail] for rail in ("VDD", "MID", "VSS", "BL")])
        worst = np.max(np.abs(rails), axis=0).reshape(len(self.points), -1)
        return {state: worst[:, index] for index, state in enumerate(STATES)}

    def settled(self, x, curve, start):
        """Where the closed loop, pushed by curve, comes to rest from start at each point: the stable point
        between the unstable points around it."""
        found = []
        for point in range(len(self.points)):
            marks = hold.points(x, curve[point], hold.CURRENT_ZERO)
            below = [mark.x for mark in marks if mark.kind == "unstable" and mark.x < start]
            above = [mark.x for mark in marks if mark.kind == "unstable" and mark.x > start]
            low, high = max(below, default=-np.inf), min(above, default=np.inf)
            stable = [mark.x for mark in marks if mark.kind == "stable" and low < mark.x < high]
            if len(stable) != 1:
                raise NoRoot(f"{self.name(point)}: {len(stable)} stable points between the unstable points "
                             f"around {start:.4g} V")
            found.append(stable[0])
        return np.array(found)

    def reads(self, grid, restoring):
        """{state: level of X in a read}, with the select pair at the mid level and the bitline held at mid rail."""
        x = np.asarray(grid, float)
        curve = restoring + self.access(x, self.mid, self.mid, self.mid)
        return {state: self.settled(x, curve, level) for state, level in zip(STATES, (0.0, self.mid, self.vdd))}

    def read_times(self, grid, restoring, trips, load=READ_LOAD):
        """{state: time in s for the bitline to pass the cell's trip point}, for +1 and -1 read at the mid select
        level from a bitline at the mid rail.

        X is far lighter than the bitline, so at each bitline level it sits where the output stage's current
        balances the access devices', and the bitline moves at that current: t = C * integral of dV / I over
        the bitline's way from the mid rail to the trip point. A read whose current dies on the way never
        arrives and takes an infinite time."""
        x = np.asarray(grid, float)
        low, high = trips
        count = len(self.points)
        share = np.linspace(0.0, 1.0, READ_STEPS + 1)
        found = {}
        for state, target in (("pos", high), ("neg", low)):
            rising = state == "pos"
            keep = (x >= self.vdd - READ_SPAN) if rising else (x <= READ_SPAN)
            nodes, curve = x[keep], restoring[:, keep]
            if rising:
                nodes, curve = nodes[::-1], curve[:, ::-1]
            bitline = self.mid + share[None, :] * (target[:, None] - self.mid)
            at = np.repeat(np.arange(count), (READ_STEPS + 1) * len(nodes))
            flat_x = np.broadcast_to(nodes, (count, READ_STEPS + 1, len(nodes))).ravel()
            flat_b = np.repeat(bitline.ravel(), len(nodes))
            access = -(self.current("TN", at, flat_x, self.mid, flat_b, self.body("TN"))
                       + self.current("TP", at, flat_x, self.mid, flat_b, self.body("TP")))
            access = access.reshape(count, READ_STEPS + 1, len(nodes))
            # From the stored level inward, the first node where the total turns to push toward the level.
            total = (curve[:, None, :] + access) * (1.0 if rising else -1.0)
            toward = total > 0
            first = np.argmax(toward, axis=2)
            arrived = np.take_along_axis(toward, first[..., None], 2)[..., 0] & (first > 0)
            before = np.maximum(first - 1, 0)

            def take(values, index):
                return np.take_along_axis(values, index[..., None], 2)[..., 0]

            t0, t1 = take(total, before), take(total, first)
            weight = np.where(t1 != t0, t0 / np.where(t1 != t0, t0 - t1, 1.0), 0.0)
            current = np.abs(take(access, before) + weight * (take(access, first) - take(access, before)))
            flowing = arrived & (current > 0)
            inverse = np.where(flowing, 1.0 / np.where(flowing, current, 1.0), np.inf)
            span = np.abs(target - self.mid)
            found[state] = load * span * np.trapezoid(inverse, dx=1.0 / READ_STEPS, axis=1)
        return found

    def writes(self, grid, restoring, trips):
        """{(from, to): (level of X at the end of the select pulse, least current toward the target)}.

        The select pair is at the write level and the bitline held at the target. The current is the least
        push toward the target between the old level and the trip point where the target's state begins."""
        x = np.asarray(grid, float)
        low, high = trips
        levels = dict(zip(STATES, (0.0, self.mid, self.vdd)))
        result = {}
        for target in STATES:
            curve = restoring + self.access(x, self.vdd, 0.0, levels[target])
            for old, new in TRANSITIONS:
                if new != target:
                    continue
                start = levels[old]
                rising = levels[new] > start
                border = (low if new == "mid" else high) if rising else (high if new == "mid" else low)
                push = []
                for point in range(len(self.points)):
                    along = (x >= start) & (x <= border[point]) if rising else (x <= start) & (x >= border[point])
                    values = curve[point][along] * (1 if rising else -1)
                    push.append(float(np.min(values)) if values.size else -np.inf)
                result[(old, new)] = (self.settled(x, curve, start), np.array(push))
        return result

    def figures(self):
        """Every predicted figure, one value per point, in the units the benches print."""
        low, high = self.trip_lows(), self.trip_highs()
        found = {"trip_low_v": low, "trip_high_v": high}
        grid = hold_inputs(self.vdd)
        margins = self.margins(grid)
        found |= {f"margin_{state}_mv": 1e3 * margins[state] for state in STATES}
        found["margin_min_mv"] = np.min([found[f"margin_{state}_mv"] for state in STATES], axis=0)
        # N3's body may see na - MID, and the tables' body axis ends at 1.8 V forward, so the closed loop's
        # curves stop NODE_SPAN past the rails
        within = (-NODE_SPAN, self.vdd + NODE_SPAN)
        x = grid[(grid >= within[0]) & (grid <= within[1])]
        restoring = self.restoring(grid, within)
        restores = self.restores(x, restoring)
        found |= {f"restore_{state}_na": 1e9 * restores[state] for state in STATES}
        found["restore_min_na"] = np.min([found[f"restore_{state}_na"] for state in STATES], axis=0)
        leaks = self.hold_currents()
        found |= {f"hold_current_{state}_pa": 1e12 * leaks[state] for state in STATES}
        found["hold_current_max_pa"] = np.max([found[f"hold_current_{state}_pa"] for state in STATES], axis=0)
        reads = self.reads(x, restoring)
        found |= {f"read_{state}_v": reads[state] for state in STATES}
        distances = np.stack([low - reads["neg"], reads["pos"] - high, high - reads["mid"], reads["mid"] - low])
        found["read_margin_mv"] = 1e3 * np.min(distances, axis=0)
        found["read_flips"] = np.sum(np.stack([distances[0], distances[1], np.minimum(distances[2], distances[3])]) <= 0,
                                     axis=0)
        times = self.read_times(x, restoring, (low, high))
        found |= {f"read_time_{state}_ns": 1e9 * times[state] for state in ("pos", "neg")}
        found["read_time_max_ns"] = np.maximum(found["read_time_pos_ns"], found["read_time_neg_ns"])
        bands = {"neg": lambda level: level < low, "mid": lambda level: (level > low) & (level < high),
                 "pos": lambda level: level > high}
        landed = np.zeros(len(self.points), int)
        for (old, new), (level, push) in self.writes(x, restoring, (low, high)).items():
            found[f"write_{old}_to_{new}_v"] = level
            found[f"write_{old}_to_{new}_na"] = 1e9 * push
            landed += bands[new](level) & (push > 0)
        found["writes_ok"] = landed
        found["write_push_min_na"] = np.min([found[f"write_{old}_to_{new}_na"] for old, new in TRANSITIONS], axis=0)
        return found


class Buffer(Circuit):
    """One process corner and temperature, with results as single values."""

    def __init__(self, sizing, corner_tables, temperature, vdd=kit.VDD):
        super().__init__(sizing, {"one": corner_tables}, (("one", float(temperature)),), vdd)
        self.temperature = float(temperature)

    def name(self, point):
        return f"{self.temperature:g} C"

    def current(self, name, *nodes):
        """With four node voltages, one current; with the point array first, as in Circuit."""
        if len(nodes) == 4:
            return float(super().current(name, np.zeros(1, int), *nodes)[0])
        return super().current(name, *nodes)

    def trip_high(self):
        return self._predict(lambda: float(self.trip_highs()[0]))

    def trip_low(self):
        return self._predict(lambda: float(self.trip_lows()[0]))

    def levels(self):
        """{state: OUT} with the stage outputs of each stored state."""
        v1 = np.array([self.vdd, self.vdd, self.mid])
        v2 = np.array([self.mid, 0.0, 0.0])
        return self._predict(lambda: dict(zip(STATES, self.outputs(v1, v2, np.zeros(3, int)).tolist())))

    def transfer(self, inputs):
        return self._predict(lambda: self.transfers(inputs)[0])

    def margins(self, inputs):
        return self._predict(lambda: {state: float(value[0]) for state, value in super(Buffer, self).margins(inputs).items()})

    @staticmethod
    def _predict(work):
        try:
            return Prediction(work())
        except (NoRoot, tables.TableError, hold.CurveError) as error:
            return Prediction(None, str(error))


def evaluate(sizing, corner_tables, points=POINTS, vdd=kit.VDD):
    """Prediction of every figure at every point, or no prediction with the reason."""
    try:
        return Prediction(Circuit(sizing, corner_tables, points, vdd).figures())
    except (NoRoot, tables.TableError, hold.CurveError) as error:
        return Prediction(None, str(error))


def load_tables(folder, processes=kit.PROCESSES):
    """{process: tables} for evaluate, or the TableError that loading one gave."""
    found = {}
    for process in processes:
        try:
            found[process] = tables.load(folder, process)
        except tables.TableError as error:
            found[process] = error
    return found


def hold_inputs(vdd=kit.VDD, step=0.01):
    """A grid over the supply's range that misses 0 V, the mid rail and the supply."""
    return np.arange(0.00337 - 0.2, vdd + 0.2, step)


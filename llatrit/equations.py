"""Hand equations of the tristable buffer, on the device tables.

The stages feed forward, so each node is found by a bracketed root of its current balance: v1 and v2 alone,
then X with the mid path's node na inside it. A solve that cannot bracket its root, or a bias that leaves
a table, gives "no prediction" with the reason; it never raises and never returns a number it did not solve.
"""

import dataclasses

import numpy as np
from scipy.optimize import brentq

from . import hold, kit, tables

TOLERANCE = 1e-6


@dataclasses.dataclass(frozen=True)
class Prediction:
    value: object = None
    reason: str = ""

    @property
    def made(self):
        return self.value is not None


class NoRoot(Exception):
    pass


def solve(balance, low, high, what):
    """The root of balance between low and high, which must change sign there."""
    at_low, at_high = balance(low), balance(high)
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    if np.sign(at_low) == np.sign(at_high):
        raise NoRoot(f"{what}: no sign change between {low:.4g} and {high:.4g} V ({at_low:.3g} and {at_high:.3g} A)")
    return brentq(balance, low, high, xtol=TOLERANCE)


class Buffer:
    """The eight devices of one sizing, at one process corner and temperature."""

    def __init__(self, sizing, corner_tables, temperature, vdd=kit.VDD):
        self.sizing = sizing
        self.vdd, self.mid = vdd, vdd / 2
        self.temperature = float(temperature)
        self.tables = {model: corner_tables[(model, self.temperature)] for model in (kit.NMOS, kit.PMOS)
                       if (model, self.temperature) in corner_tables}
        if len(self.tables) < 2:
            raise tables.TableError(f"no table at {temperature:g} C")
        self.rails = {"VDD": vdd, "MID": self.mid, "VSS": 0.0}

    def current(self, name, drain, gate, source, body):
        """Current from the device's drain terminal to its source terminal, as named in the netlist.

        A series stack of s equal gates is read as one device of length s * l, and a length past the table's
        axis is a TableError, which ends as no prediction."""
        device = self.sizing.devices[name]
        drive, channel, bias, sign = tables.conducting(device.model, drain, gate, source, body)
        length = device.stack * device.l
        try:
            found = self.tables[device.model].current_at(device.w, length, drive, channel, bias)
        except tables.TableError as error:
            if device.stack == 1:
                raise
            raise tables.TableError(f"{name}, {device.stack} gates of l = {device.l:g} in series: {error}") from None
        return sign * found

    def body(self, name):
        return self.rails[self.sizing.devices[name].body]

    # detector stages

    def stage1(self, x, v1):
        """Current into v1: P1's from VDD less N1's down to the mid rail."""
        pull_up = -self.current("P1", v1, x, self.vdd, self.body("P1"))
        return pull_up - self.current("N1", v1, x, self.mid, self.body("N1"))

    def stage2(self, x, v2):
        """Current into v2: P2's from the mid rail less N2's down to VSS."""
        pull_up = -self.current("P2", v2, x, self.mid, self.body("P2"))
        return pull_up - self.current("N2", v2, x, 0.0, self.body("N2"))

    def trip_high(self):
        """Input at which v1 crosses the middle of its swing, 3/4 of the supply: the upper trip point."""
        middle = 0.75 * self.vdd
        return self._predict(lambda: solve(lambda x: self.stage1(x, middle), self.mid, self.vdd, "stage 1 trip point"))

    def trip_low(self):
        """Input at which v2 crosses the middle of its swing, 1/4 of the supply: the lower trip point."""
        middle = 0.25 * self.vdd
        return self._predict(lambda: solve(lambda x: self.stage2(x, middle), 0.0, self.mid, "stage 2 trip point"))

    def v1(self, x):
        return solve(lambda v: self.stage1(x, v), self.mid, self.vdd, f"v1 at {x:.4g} V")

    def v2(self, x):
        return solve(lambda v: self.stage2(x, v), 0.0, self.mid, f"v2 at {x:.4g} V")

    def mid_node(self, out, v1, v2):
        """na, where N3 (drain na, source MID) and P4 (drain OUT, source na) carry one current."""
        if out == self.mid:
            return self.mid

        def balance(na):
            into = -self.current("N3", na, v1, self.mid, self.body("N3"))
            away = -self.current("P4", out, v2, na, self.body("P4"))
            return into - away

        return solve(balance, min(out, self.mid), max(out, self.mid), f"na at OUT = {out:.4g} V")

    def output(self, v1, v2):
        """OUT, unloaded, for the given stage outputs."""

        def balance(out):
            na = self.mid_node(out, v1, v2)
            into = (-self.current("P3", out, v1, self.vdd, self.body("P3"))
                    - self.current("P4", out, v2, na, self.body("P4")))
            return into - self.current("N4", out, v2, 0.0, self.body("N4"))

        return solve(balance, 0.0, self.vdd, f"OUT at v1 = {v1:.4g}, v2 = {v2:.4g} V")

    def levels(self):
        """{state: OUT} with the stage outputs of each stored state."""
        stages = {"neg": (self.vdd, self.mid), "mid": (self.vdd, 0.0), "pos": (self.mid, 0.0)}
        return self._predict(lambda: {state: self.output(*pair) for state, pair in stages.items()})

    def transfer(self, inputs):
        """f(x) over the inputs, as an array."""
        return self._predict(lambda: np.array([self.output(self.v1(x), self.v2(x)) for x in inputs]))

    def margins(self, inputs):
        """{state: hold margin in V} from the lobes of f(x) - x."""
        curve = self.transfer(inputs)
        if not curve.made:
            return curve
        inputs = np.asarray(inputs, float)
        return self._predict(lambda: hold.lobes(inputs, curve.value - inputs, hold.VOLTAGE_ZERO, self.vdd))

    @staticmethod
    def _predict(work):
        try:
            return Prediction(work())
        except (NoRoot, tables.TableError, hold.CurveError, ValueError) as error:
            return Prediction(None, str(error))


def hold_inputs(vdd=kit.VDD, step=0.01):
    """A grid over the supply's range that misses 0 V, the mid rail and the supply."""
    return np.arange(0.00337 - 0.2, vdd + 0.2, step)

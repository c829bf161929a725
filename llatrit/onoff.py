"""Each device of the buffer held to the CMOS tristable paper's Table 1 (a) and (b) in each stored state.

A device is ON when its gate drive in the conducting sense (Vgs of an n-channel device, Vsg of a p-channel
one) exceeds its threshold at its own body bias by the guard, and OFF when the drive is at least the guard
below it. Thresholds come from the device tables: the gate bias at which the current is 100 nA per square,
with 0.1 V across the channel.

A series stack is judged as one device, with its drive and body bias taken at its outer terminals. Its
threshold is that of one element (w, l) at that body bias, since the element at the source sees the whole
gate drive and decides whether the stack conducts.
"""

import dataclasses

from . import outcomes, sizing as sizing_module, tables

GUARD = 0.2
THRESHOLD_VDS = 0.1

# The paper's Table 1: devices ON in each state (input and output at the same level); the rest are OFF.
ON = {
    "pos": {"N1", "N2", "P3", "P4"},
    "mid": {"P1", "N2", "N3", "P4"},
    "neg": {"P1", "P2", "N3", "N4"},
}
STATES = tuple(ON)
DEVICES = tuple(sizing_module.DEVICES)


class StateLost(ValueError):
    """A state that the states bench did not find held, whose devices cannot be judged against the table."""


@dataclasses.dataclass(frozen=True)
class Verdict:
    state: str
    device: str
    expected: str  # ON or OFF
    drive: float
    threshold: float

    @property
    def guard(self):
        """How far the drive clears its bar, in V; negative where the device misses its expected state."""
        if self.expected == "ON":
            return self.drive - (self.threshold + GUARD)
        return (self.threshold - GUARD) - self.drive

    @property
    def held(self):
        return self.guard >= 0

    @property
    def on(self):
        return self.drive > self.threshold + GUARD

    def __str__(self):
        return (f"{self.device} in state {self.state}: expected {self.expected}, drive {self.drive:.3f} V, "
                f"threshold {self.threshold:.3f} V, guard {1e3 * self.guard:+.0f} mV")


def nodes(values, state):
    """The node voltages of one state from the states bench's figures."""
    supply = values["supply"]
    x = values[f"{state}_x"]
    return {"VDD": supply, "MID": supply / 2, "VSS": 0.0, "IN": x, "OUT": x,
            "v1": values[f"{state}_v1"], "v2": values[f"{state}_v2"], "na": values[f"{state}_na"]}


def bias(device, voltages):
    """(drive, body bias) of a device in its conducting sense, with the source on the side that conducts."""
    drive, _, body, _ = tables.conducting(device.model, *(voltages[net] for net in
                                                           (device.drain, device.gate, device.source, device.body)))
    return drive, body


def lost(values):
    """The states whose X the states bench did not find within the band of their level."""
    return [state for state in STATES if not outcomes.held(state, values[f"{state}_x"], values["supply"])]


def judge(chosen, corner_tables, temperature, values):
    """[Verdict] for every device of the buffer in every state, at one corner and temperature. A state that
    was not held is an error, since its devices would be judged in another state's bias."""
    missing = lost(values)
    if missing:
        raise StateLost(f"the states bench did not hold {', '.join(missing)}: X at "
                        + ", ".join(f"{values[f'{state}_x']:.4g} V" for state in missing))
    verdicts = []
    for state in STATES:
        voltages = nodes(values, state)
        for name in DEVICES:
            device = chosen.devices[name]
            drive, body = bias(device, voltages)
            table = corner_tables[(device.model, float(temperature))]
            threshold = table.threshold(device.w, device.l, THRESHOLD_VDS, body)
            verdicts.append(Verdict(state, name, "ON" if name in ON[state] else "OFF", drive, threshold))
    return verdicts


def both_on(verdicts):
    """[(state, i)] where Pi and Ni are ON together."""
    on = {(verdict.state, verdict.device) for verdict in verdicts if verdict.on}
    return [(state, index) for state in STATES for index in "1234"
            if (state, f"P{index}") in on and (state, f"N{index}") in on]

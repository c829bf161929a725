"""Reading, checking and writing a sizing file."""

import dataclasses
import itertools
import math
import tomllib
from pathlib import Path

from . import kit

# Device, type, drain, gate, source and the body it has when not moved to the mid rail.
DEVICES = {
    "P1": (kit.PMOS, "v1", "IN", "VDD", "VDD"),
    "N1": (kit.NMOS, "v1", "IN", "MID", "VSS"),
    "P2": (kit.PMOS, "v2", "IN", "MID", "VDD"),
    "N2": (kit.NMOS, "v2", "IN", "VSS", "VSS"),
    "P3": (kit.PMOS, "OUT", "v1", "VDD", "VDD"),
    "N3": (kit.NMOS, "na", "v1", "MID", "VSS"),
    "P4": (kit.PMOS, "OUT", "v2", "na", "VDD"),
    "N4": (kit.NMOS, "OUT", "v2", "VSS", "VSS"),
}
ACCESS = {
    "TN": (kit.NMOS, "X", "SEL", "BL", "VSS"),
    "TP": (kit.PMOS, "X", "SELB", "BL", "VDD"),
}
# Bodies that may sit at the mid rail instead of their rail.
MOVABLE_BODIES = ("N1", "N3", "P2")
BODY_CHOICES = ("mid", "rail")
STACKS = (1, 2, 3)
# the manufacturing grid, to which the kit's PCells floor a finger's width and a length
GRID = 0.005


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    ng: int = 1
    stack: int = 1

    @property
    def inner_nodes(self):
        """Nodes between the gates of a series stack, from the source up."""
        return [f"{self.name.lower()}_{index}" for index in range(1, self.stack)]


@dataclasses.dataclass(frozen=True)
class Sizing:
    name: str
    devices: dict
    bodies: dict
    path: str = ""

    @property
    def buffer(self):
        return [self.devices[name] for name in DEVICES]

    @property
    def access(self):
        return [self.devices[name] for name in ACCESS]

    def body_at_mid(self, name):
        return self.bodies.get(name) == "mid"


def _number(where, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} must be a number in um, not {value!r}")
    if not low <= value <= high:
        raise SizingError(f"{where} = {value} um is outside the model's range {low} to {high} um")
    return float(value)


def _on_grid(where, value):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise SizingError(f"{where} = {value:.6g} um is not on the kit's {1000 * GRID:g} nm grid")


def parse(table, where="sizing"):
    if not isinstance(table, dict):
        raise SizingError(f"{where}: not a table")
    unknown = set(table) - {"name", "device", "body"}
    if unknown:
        raise SizingError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    entries = table.get("device")
    if not isinstance(entries, dict):
        raise SizingError(f"{where}: no [device] table")
    named = {**DEVICES, **ACCESS}
    missing = [name for name in named if name not in entries]
    extra = [name for name in entries if name not in named]
    if missing or extra:
        raise SizingError(f"{where}: " + "; ".join(
            part for part in (f"missing devices {', '.join(missing)}" * bool(missing),
                              f"unknown devices {', '.join(extra)}" * bool(extra)) if part))

    bodies = table.get("body", {})
    if not isinstance(bodies, dict):
        raise SizingError(f"{where}: [body] must be a table")
    for name, choice in bodies.items():
        if name not in MOVABLE_BODIES:
            raise SizingError(f"{where}: body of {name} cannot be chosen; only {', '.join(MOVABLE_BODIES)} can")
        if choice not in BODY_CHOICES:
            raise SizingError(f"{where}: body of {name} is {choice!r}; it takes one of {', '.join(BODY_CHOICES)}")
    bodies = {name: bodies.get(name, "mid") for name in MOVABLE_BODIES}

    devices = {}
    for name, (model, drain, gate, source, rail) in named.items():
        entry = entries[name]
        if not isinstance(entry, dict) or set(entry) - {"w", "l", "ng", "stack"} or not {"w", "l"} <= set(entry):
            raise SizingError(f"{where}: device {name} takes w and l in um, ng if it has fingers and stack "
                              "if it is a series stack")
        low, high = kit.LENGTH_RANGE[model]
        length = _number(f"{where}: {name}.l", entry["l"], low, high)
        fingers = entry.get("ng", 1)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizingError(f"{where}: {name}.ng must be a whole number of fingers, not {fingers!r}")
        width = _number(f"{where}: {name}.w", entry["w"], kit.WIDTH_RANGE[0] * fingers, kit.WIDTH_RANGE[1] * fingers)
        _on_grid(f"{where}: {name}.l", length)
        _on_grid(f"{where}: {name}.w / ng", width / fingers)
        stack = entry.get("stack", 1)
        if isinstance(stack, bool) or not isinstance(stack, int) or stack not in STACKS:
            raise SizingError(f"{where}: {name}.stack must be {', '.join(map(str, STACKS))} gates in series, not {stack!r}")
        body = "MID" if bodies.get(name) == "mid" else rail
        devices[name] = Device(name, model, drain, gate, source, body, width, length, fingers, stack)
    return Sizing(str(table.get("name", "unnamed")), devices, bodies)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not TOML ({error})") from None
    return dataclasses.replace(parse(table, str(path)), path=str(path))


def with_bodies(chosen, code):
    """The same sizes with the bodies of N1, N3 and P2 given as a body code."""
    if len(code) != len(MOVABLE_BODIES) or set(code) - {"m", "r"}:
        raise SizingError(f"body code {code!r}: one letter m or r for each of {', '.join(MOVABLE_BODIES)}")
    bodies = {name: "mid" if letter == "m" else "rail" for name, letter in zip(MOVABLE_BODIES, code)}
    devices = dict(chosen.devices)
    for name, choice in bodies.items():
        devices[name] = dataclasses.replace(devices[name], body="MID" if choice == "mid" else DEVICES[name][4])
    return dataclasses.replace(chosen, devices=devices, bodies=bodies)


def body_variants(chosen):
    """[(code, sizing)] for all eight body choices."""
    codes = ("".join(letters) for letters in itertools.product("mr", repeat=len(MOVABLE_BODIES)))
    return [(code, with_bodies(chosen, code)) for code in codes]


def sizing_toml(chosen, header):
    """A sizing file: the header's comment lines, then the name, bodies and devices."""
    lines = [*header, f'name = "{chosen.name}"', "", "[body]"]
    lines += [f'{device} = "{chosen.bodies[device]}"' for device in MOVABLE_BODIES]
    lines += ["", "[device]"]
    for device_name, device in chosen.devices.items():
        parts = [f"w = {device.w:g}", f"l = {device.l:g}"]
        if device.ng != 1:
            parts.append(f"ng = {device.ng}")
        if device.stack != 1:
            parts.append(f"stack = {device.stack}")
        lines.append(f"{device_name} = {{{', '.join(parts)}}}")
    return "\n".join(lines) + "\n"

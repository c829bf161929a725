"""Points at which signoff runs the cell's benches, as the settings and the trials name them."""

import dataclasses

BENCHES = ("hold", "write", "read", "leak")


# A trial that cannot run, or points that do not read
class TrialFailed(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    """Benches run at one process corner, at one temperature or the rows' own, at the corner's supply or
    another, with or without samples."""

    benches: tuple
    corner: str
    temperature: float = None
    samples: int = 0
    vdd: float = None

    def arguments(self):
        found = ["--corner", self.corner, "--samples", str(self.samples)]
        if self.temperature is not None:
            found += ["--at", f"temp={self.temperature:g}"]
        if self.vdd is not None:
            found += ["--at", f"vdd={self.vdd:g}"]
        return found

    def text(self):
        where = self.corner
        if self.temperature is not None:
            where += f" {self.temperature:g} C"
        if self.vdd is not None:
            where += f" {volts(self.vdd)}"
        if self.samples:
            where += f" with {self.samples} samples"
        return f"{', '.join(self.benches)} at {where}"


def volts(value):
    """A supply as the specification writes it, 3.0 V rather than 3 V."""
    return f"{value:.1f} V" if round(value, 1) == value else f"{value:g} V"


def read_points(entries, where):
    """Points from a list of tables {benches, corner, temp, samples, vdd}."""
    if not isinstance(entries, list) or not entries:
        raise TrialFailed(f"{where} must be a list of points")
    found = []
    for index, entry in enumerate(entries):
        here = f"{where}[{index}]"
        if not isinstance(entry, dict) or set(entry) - {"benches", "corner", "temp", "samples", "vdd"}:
            raise TrialFailed(f"{here}: a point has benches, a corner, and a temp, vdd or samples")
        benches = entry.get("benches")
        if not isinstance(benches, list) or not benches or set(benches) - set(BENCHES):
            raise TrialFailed(f"{here}: benches must name some of {', '.join(BENCHES)}")
        corner, temperature, samples = entry.get("corner"), entry.get("temp"), entry.get("samples", 0)
        if not isinstance(corner, str) or not corner:
            raise TrialFailed(f"{here}: no corner")
        if temperature is not None and (isinstance(temperature, bool) or not isinstance(temperature, (int, float))):
            raise TrialFailed(f"{here}: temp must be a number")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise TrialFailed(f"{here}: samples must be a whole count")
        vdd = entry.get("vdd")
        if vdd is not None and (isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or vdd <= 0):
            raise TrialFailed(f"{here}: vdd must be a supply in V")
        found.append(Point(tuple(benches), corner, None if temperature is None else float(temperature), samples,
                           None if vdd is None else float(vdd)))
    return tuple(found)

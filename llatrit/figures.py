"""Figures that benches print as 'name = number', read strictly."""

import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
_ERROR = re.compile(r"(?i)^\s*(error\b|fatal\b)|\bfailed!|no such vector|simulation\(s\) aborted|timestep too small")


class FigureError(ValueError):
    pass


def parse(text, wanted=(), where="log"):
    """{name: value} of the figure lines. An error line, a figure that is not a number or a wanted name
    that is absent is an error, never a zero."""
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise FigureError(f"{where}: {errors[0][:160]}")
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2].rstrip(",")
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise FigureError(f"{where}: {name} is '{word}', not a number")
        found[name] = float(word)
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise FigureError(f"{where}: no figure {', '.join(missing)}")
    return found


def of_run(folder):
    """{name: value} of one signoff run folder, from the deck's log and its post step's together."""
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise FigureError(f"{folder}: no log")
    return parse("".join(log.read_text(errors="replace") for log in logs), where=str(folder))


def pyplot(who):
    """matplotlib's pyplot on a file backend, or None with a note when matplotlib is not installed."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as found
    except ImportError:
        print(f"{who}: matplotlib is not installed, so no plot was drawn", file=sys.stderr)
        return None
    return found

"""Bench runs through `signoff sim`, so that the project has no simulation runner of its own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import figures

CONFIG = "signoff/trit_cell.toml"


class SimulationError(RuntimeError):
    pass


def point_folder(point):
    return re.sub(r"[^\w.+-]", "_", point)


def run(benches, out, corner=None, at=(), samples=0, schematic=True, cores=1, root=".", check=True, variant=None):
    """Run the benches of a signed-off variant (the configuration's default when None) and return
    {bench: {point: {figure: value}}} from every run's logs."""
    if not shutil.which("signoff"):
        raise SimulationError("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, *benches, "--out", str(out), "-j", str(cores), "--samples", str(samples)]
    command += ["--schematic"] * schematic + ["--corner", corner] * bool(corner) + ["-D", f"variant={variant}"] * bool(variant)
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
    if check and done.returncode != 0:
        tail = "\n".join(done.stdout.strip().splitlines()[-6:])
        raise SimulationError(f"{' '.join(command)} exited {done.returncode}:\n{tail}\n{done.stderr.strip()[-400:]}")
    results = {}
    for bench in benches:
        folder = Path(root, out, "spec", bench)
        if not folder.is_dir():
            raise SimulationError(f"{folder} was not written")
        for point in sorted(path for path in folder.iterdir() if path.is_dir()):
            results.setdefault(bench, {})[point.name] = figures.of_run(point)
    return results

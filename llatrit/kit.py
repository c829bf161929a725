"""The kit as the sizer sees it: paths, corners, devices and their legal sizes."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 125.0)
VDD = 3.3

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# The model card's valid range, in um.
LENGTH_RANGE = {NMOS: (0.45, 10.0), PMOS: (0.40, 10.0)}
WIDTH_RANGE = (0.30, 10.0)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"{KIT} is not under PDK_ROOT ({root})")
    return path


def model_folder():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def spiceinit():
    return pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"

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


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it names the folder that holds the ihp-sg13g2 kit")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"PDK_ROOT is {root}, which holds no {KIT} kit")
    return path


def check(*tools):
    """An error naming the first of the kit's folders under libs.tech, such as ngspice, that is missing."""
    for tool in tools:
        if not (pdk_root() / "libs.tech" / tool).is_dir():
            raise KitError(f"PDK_ROOT is {os.environ['PDK_ROOT']}, which holds no {KIT}/libs.tech/{tool}, "
                           f"where the kit keeps its {tool} files")


def model_folder():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def spiceinit():
    return pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"

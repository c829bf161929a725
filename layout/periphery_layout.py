"""The row periphery's blocks as GDS (llatrit/blocks/layouts.py)."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from llatrit.blocks import circuits, layouts  # noqa: E402
from llatrit.floorplan import PlanError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="folder of the GDS files")
    parser.add_argument("--sizings", default=str(circuits.SIZINGS), help="the blocks' sizing files")
    args = parser.parse_args()
    try:
        layouts.write(args.out, args.sizings)
    except (PlanError, circuits.BlockError) as error:
        sys.exit(f"periphery layout: {error}")


if __name__ == "__main__":
    main()
